LDO load step
* ==============================================================================
* ldo_step.sp  Load step from light to heavy load and back
* ==============================================================================

.param iload=1u cload=0 ilight=1u iheavy=200u vref=0.6 vout=1.2

* VOUT for the control block
* Control lines can't read a parameter, so it is copied into a vector. The
* vector needs a name of its own, because vout already names the node.
.csparam vout_nominal={vout}

* supply, reference and load
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  pwl(0 {ilight} 20u {ilight} 20.1u {iheavy} 60u {iheavy} 60.1u {ilight})
Cload vout 0  {cload}
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
* Accuracy options instead of a capped step
* A step capped at 5 ns to 10 ns cost 30 s to 50 s a run and still read the
* fast dips and peaks low, by up to 61 mV on the VIN step, because the
* truncation-error control does not see them at the default tolerances. reltol 1e-4 and trtol 1 let ngspice take
* steps up to 1 us between the breakpoints of the sources and still follow
* the dips (Sign-off Budget, Section 2).
option reltol=1e-4 trtol=1
tran 5n 110u 0 1u

* settled levels before each edge and at the end
meas tran vlight avg v(vout) from=18u to=20u
meas tran vheavy avg v(vout) from=58u to=60u
meas tran vend   avg v(vout) from=108u to=110u
meas tran vmin   min v(vout) from=20u to=60u
meas tran vmax   max v(vout) from=60u to=110u
let undershoot = (vlight - vmin) * 1e3
let overshoot  = (vmax - vend) * 1e3

* settling into 1 % after each edge
let band = 0.01 * vout_nominal
let errheavy = abs(v(vout) - vheavy) - band
let errlight = abs(v(vout) - vend) - band
meas tran trise when errheavy=0 fall=last from=20u to=60u
meas tran tfall when errlight=0 fall=last from=60u to=110u
let settle_rise = (trise - 20u) * 1e6
let settle_fall = (tfall - 60u) * 1e6
let settle = max(settle_rise, settle_fall)

echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "settle_us = $&settle"
echo "settle_rise_us = $&settle_rise"
echo "settle_fall_us = $&settle_fall"
.endc
.end
