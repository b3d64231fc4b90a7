LDO supply rejection
* ==============================================================================
* ldo_psrr.sp  Rejection of a VIN ripple at 10 kHz
* ==============================================================================

.param iload=1u

* supply with an AC ripple and EN tied to it, reference and load
Vin   vin  0  dc {vdd} ac 1
Ven   en   vin 0
Vref  vref 0  0.6
Vsns  vout vsns 0
Iload vout 0  {iload}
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

* gain from VIN to VOUT at 10 kHz
ac dec 20 1k 100k
meas ac gain_db find vdb(vout) at=10k
let psrr_10k_db = -gain_db
echo "psrr_10k_db = $&psrr_10k_db"
.endc
.end
