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

* Nodeset
* VOUT and VSNS against the false operating point, the rest of the bias
* nodes so that the first Newton iteration starts next to the live point.
.nodeset v(vout)=1.2 v(vsns)=1.2 v(xdut.fb)=0.6
.nodeset v(xdut.nbias)=0.75 v(xdut.rbs)=0.05 v(xdut.tail)=0.4 v(xdut.ds)=0.56
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.pa)={vdd-1.1} v(xdut.da)={vdd-1.15}
.nodeset v(xdut.gate)={vdd-0.8} v(xdut.rcc)={vdd-0.8}
.nodeset v(xdut.enb)=0 v(xdut.xst)=0 v(xdut.pc)=0
.nodeset v(xdut.rel)={vdd} v(xdut.rl1)={vdd} v(xdut.rl2)={vdd}

.control
* operating point
* The extracted res_xhigh_po segments have false DC solutions with inner
* segment nodes hundreds of volts off the rails, which the first Newton
* iteration and gmin stepping can reach. Such a point shows as VOUT or the
* feedback node outside the rails, or as a feedback node more than 50 mV from
* half of VSNS (the divider's equal halves), and is found again by source
* stepping alone, on the second pass, whose options the later analyses keep.
* Where the steppings fail, ngspice ends with a short transient that can stop
* before the differentiator has settled, so a transient of 20 us from a true
* point must move VOUT and the differentiator node by less than 1 mV together.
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
    let moved = abs(v(vout)[length(v(vout)) - 1] - v(vout)[0]) + abs(v(xdut.ds)[length(v(xdut.ds)) - 1] - v(xdut.ds)[0])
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
