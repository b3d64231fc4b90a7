LDO load step
* ==============================================================================
* ldo_step.sp  Load step of 1 uA to 200 uA and back
* ==============================================================================

.param iload=1u cload=0

* supply, reference and load
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  0.6
Vsns  vout vsns 0
Iload vout 0  pwl(0 1u 20u 1u 20.1u 200u 60u 200u 60.1u 1u)
Cload vout 0  {cload}
Xdut  vin vout vsns vref en 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

* Gmin stepping can land on the negative-body solution of the extracted
* resistor segments, so the operating point uses source stepping alone.
.options gminsteps=0

.control
tran 5n 110u

* settled levels before each edge and at the end
meas tran vlight avg v(vout) from=18u to=20u
meas tran vheavy avg v(vout) from=58u to=60u
meas tran vend   avg v(vout) from=108u to=110u
meas tran vmin   min v(vout) from=20u to=60u
meas tran vmax   max v(vout) from=60u to=110u
let undershoot = (vlight - vmin) * 1e3
let overshoot  = (vmax - vend) * 1e3

* settling into 1 % after each edge
let band = 0.01 * 1.2
let errheavy = abs(v(vout) - vheavy) - band
let errlight = abs(v(vout) - vend) - band
meas tran trise when errheavy=0 fall=last from=20u to=60u
meas tran tfall when errlight=0 fall=last from=60u to=110u
let settle = max(trise - 20u, tfall - 60u) * 1e6

echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "settle_us = $&settle"
.endc
.end
