LDO start-up from zero
* ==============================================================================
* ldo_startup.sp  VIN ramp from 0 V with EN tied to VIN
* ==============================================================================

.param vref=0.6 vout=1.2

* 3 % window of VOUT for the control block
* Control lines can't read a parameter, so the limits are copied into
* vectors.
.csparam vout_low={0.97*vout} vout_high={1.03*vout}

* supply with EN tied to it, reference, no load
Vin   vin  0  pwl(0 0 10u {vdd})
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Xdut  vin vout vsns vref en 0 ldo

* A Newton iterate of the res_xhigh_po model can run off to 1e150 V and
* overflow its expressions, or a transient can settle on a false solution
* with VOUT far below the rails. A 100 GOhm shunt from every node prevents
* both and draws at most 33 pA at 3.3 V.
.options rshunt=1e11

* named nodes of the cell
.include $ROOT/benches/ldo_nodes.inc

.control
* Every node starts at 0 V, so no operating point is solved and no nodeset
* is needed (tests/startup.test compares the peak with a run at 1 ns).
* Accuracy options instead of a capped step
* A step capped at 5 ns to 10 ns cost 30 s to 50 s a run and still read the
* fast dips and peaks low, by up to 61 mV on the VIN step, because the
* truncation-error control does not see them at the default tolerances. reltol 1e-4 and trtol 1 let ngspice take
* steps up to 1 us between the breakpoints of the sources and still follow
* the dips (Sign-off Budget, Section 2).
option reltol=1e-4 trtol=1
tran 100n 250u 0 1u uic

* Figures are read only from a live end state. VOUT must sit within 3 % of
* its set value over the last 10 us, and every named node of the cell must
* end within 0.1 V of the rails, because a false transient solution of
* res_xhigh_po can end with VOUT above VIN and the supply sinking
* milliamperes.
meas tran vout_end avg v(vout) from=240u to=250u
meas tran peak     max v(vout)
let last = length(v(vin)) - 1
let top = v(vin)[last] + 0.1
let bad = (vout_end lt vout_low) | (vout_end gt vout_high)
foreach node $cell_nodes
  let level = 1e9
  let level = v($node)[last]
  if (level lt -0.1) | (level gt top)
    echo "error: $node ends at $&level V, outside the rails"
    let bad = 1
  end
end
if bad
  echo "error: VOUT ends at $&vout_end V, not a live start"
  quit 1
end

* first entry into the 3 % window, from the start of the ramp
meas tran tcross when v(vout)=$&vout_low rise=1
let t_start = tcross * 1e6

echo "peak_v = $&peak"
echo "t_start_us = $&t_start"
.endc
.end
