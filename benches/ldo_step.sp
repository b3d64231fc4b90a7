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

* nodeset against the false operating point
.nodeset v(vout)=1.2 v(vsns)=1.2 v(xdut.fb)=0.6

* A Newton iterate of the res_xhigh_po model can run off to 1e150 V and
* overflow its expressions, which voids the run. A 100 GOhm shunt from every
* node keeps the iterates finite and draws at most 33 pA at 3.3 V.
.options rshunt=1e11

.control
* operating point
* The extracted res_xhigh_po segments have false DC solutions with inner
* segment nodes hundreds of volts off the rails, which the first Newton
* iteration and gmin stepping can reach. Such a point shows as VOUT or the
* feedback node outside the rails, or as a feedback node more than 50 mV from
* half of VSNS (the divider's equal halves), and is found again by source
* stepping alone, on the second pass, whose options the later analyses keep.
* Where the steppings fail, ngspice ends with a short transient that can stop
* before the dynamic tail has settled, so a transient of 20 us from a true
* point must move VOUT and the dynamic tail node by less than 1 mV together.
* The pass gate is left out because at no load the slow loop lets it creep by
* about 1 mV while VOUT holds. A node that can't be read counts as bad.
set attempt = 1
repeat 2
  if $attempt eq 2
    echo "note: operating point rejected, found again by source stepping"
    option noopiter
    option gminsteps=0
  end
  op
  let bad = 1
  let rails = v(vin) + 0.1
  let bad = (v(vout) lt -0.1) | (v(vout) gt rails) | (v(xdut.fb) lt -0.1) | (v(xdut.fb) gt rails) | (abs(v(xdut.fb) - v(vsns) / 2) gt 0.05)
  set op_plot = $curplot
  if bad eq 0
    tran 100n 20u
    let moved = abs(v(vout)[length(v(vout)) - 1] - v(vout)[0]) + abs(v(xdut.dtail)[length(v(xdut.dtail)) - 1] - v(xdut.dtail)[0])
    set rest_plot = $curplot
    setplot $op_plot
    let bad = 1
    let bad = {$rest_plot}.moved gt 1m
  end
  if bad eq 0
    break
  end
  set attempt = 2
end
if bad
  echo "error: no operating point within the rails and at rest"
  quit 1
end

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
let band = 0.01 * 1.2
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
