Pierce bias start-up
* ==============================================================================
* pierce_bias_startup.sp  Bias start-up on a VDD ramp and on an enable edge
* ==============================================================================

* The driver puts the corner's models, the cell and .param vdd above this
* deck. The crystal's shunt capacitance stands across the amplifier.
.param xc0=1.3e-12

* VDD ramps from 0 V in 100 us with OSC_EN tied to it, then OSC_EN falls at
* 400 us and rises again at 600 us.
Vdd  vdd 0  pwl(0 0 100u {vdd})
Ven  en  0  pwl(0 0 100u {vdd} 400u {vdd} 401u 0 600u 0 601u {vdd})
C0   xin xout {xc0}
Xdut xin xout vdd en 0 pierce

.control
option method=trap
tran 100n 900u 0 200n uic
let supply = -i(vdd)
meas tran ramp_na avg supply from=350u to=400u
meas tran off_na avg supply from=550u to=600u
meas tran edge_na avg supply from=850u to=900u
let ramp_na = ramp_na * 1e9
let off_na = off_na * 1e9
let edge_na = edge_na * 1e9
let level = 0.9 * edge_na * 1e-9
meas tran ramp_t90 when supply=level cross=1 from=0
meas tran edge_t90 when supply=level cross=1 from=600u
let ramp_t90_us = ramp_t90 * 1e6
let edge_t90_us = (edge_t90 - 600u) * 1e6
echo "ramp_na = $&ramp_na"
echo "off_na = $&off_na"
echo "edge_na = $&edge_na"
echo "ramp_t90_us = $&ramp_t90_us"
echo "edge_t90_us = $&edge_t90_us"
.endc
.end
