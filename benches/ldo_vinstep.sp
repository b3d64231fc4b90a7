LDO VIN step in regulation
* ==============================================================================
* ldo_vinstep.sp  VIN rising from 1.8 V to 3.3 V while regulating
* ==============================================================================

.param slew=1.5 iload=1u vref=0.6 vout=1.2

* 3 % window of VOUT for the control block
* Control lines can't read a parameter, so the limits are copied into
* vectors.
.csparam vout_low={0.97*vout} vout_high={1.03*vout}

* supply with EN tied to it, reference and load
* The regulator starts from 0 V on the corner's VIN, the load follows once
* VOUT is up, and VIN rises to 3.3 V at the set slew in V/us from 250 us.
Vin   vin  0  pwl(0 0 10u {vdd} 250u {vdd} {250u+(3.3-vdd)*1u/slew} 3.3)
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  pwl(0 0 100u 0 110u {iload})
Xdut  vin vout vsns vref en 0 ldo

* A Newton iterate of the res_xhigh_po model can run off to 1e150 V and
* overflow its expressions, or a transient can settle on a false solution
* with VOUT far below the rails. A 100 GOhm shunt from every node prevents
* both and draws at most 33 pA at 3.3 V.
.options rshunt=1e11

* named nodes of the cell
.include $ROOT/benches/ldo_nodes.inc

.control
* no operating point, every node starts at 0 V
* Accuracy options instead of a capped step
* A step capped at 5 ns to 10 ns cost 30 s to 50 s a run and still read the
* fast dips and peaks low, by up to 61 mV on the VIN step, because the
* truncation-error control does not see them at the default tolerances. reltol 1e-4 and trtol 1 let ngspice take
* steps up to 1 us between the breakpoints of the sources and still follow
* the dips (Sign-off Budget, Section 2).
option reltol=1e-4 trtol=1
tran 100n 350u 0 1u uic

* Figures are read only from a live end state, as in the startup bench,
* with VOUT settled both before the step and at the end.
meas tran vbefore  avg v(vout) from=240u to=250u
meas tran vout_end avg v(vout) from=340u to=350u
meas tran peak     max v(vout) from=250u to=350u
let last = length(v(vin)) - 1
let top = v(vin)[last] + 0.1
let bad = (vout_end lt vout_low) | (vout_end gt vout_high) | (vbefore lt vout_low) | (vbefore gt vout_high)
foreach node $cell_nodes
  let level = 1e9
  let level = v($node)[last]
  if (level lt -0.1) | (level gt top)
    echo "error: $node ends at $&level V, outside the rails"
    let bad = 1
  end
end
if bad
  echo "error: VOUT at $&vbefore V before the step and $&vout_end V at the end, not regulating"
  quit 1
end
let rise = (peak - vbefore) * 1e3

echo "peak_v = $&peak"
echo "rise_mv = $&rise"
.endc
.end
