* ==============================================================================
* ldo_guard.inc  Guarded operating point of the LDO benches
* ==============================================================================

* nodesets against the false operating points, the clamp's nodes in its off state
* The tail nodes follow VREF, which sets the common mode of the input pairs.
* The eighth attempt moves these values to the end of a settling transient.
.param ns_vout={vout} ns_fb={vref} ns_gate={vdd-1} ns_rcc={vdd-1} ns_da={vdd-1}
+ ns_tail={vref-0.15} ns_dtail={vref-0.15} ns_kout={vdd} ns_kmid={vdd} ns_ksh=0
+ ns_kss={vdd} ns_kd={vdd-1.1} ns_ktail={vref-0.23} ns_kg=0.85
.nodeset v(vout)={ns_vout} v(vsns)={ns_vout} v(xdut.fb)={ns_fb} v(xdut.gate)={ns_gate}
+ v(xdut.rcc)={ns_rcc} v(xdut.da)={ns_da} v(xdut.tail)={ns_tail} v(xdut.dtail)={ns_dtail}
+ v(xdut.kout)={ns_kout} v(xdut.kmid)={ns_kmid} v(xdut.ksh)={ns_ksh} v(xdut.kss)={ns_kss}
+ v(xdut.kd)={ns_kd} v(xdut.ktail)={ns_ktail} v(xdut.kg)={ns_kg}

* A Newton iterate of the res_xhigh_po model can run off to 1e150 V and
* overflow its expressions, which voids the run. A 100 GOhm shunt from every
* node keeps the iterates finite and draws at most 33 pA at 3.3 V.
.options rshunt=1e11

.control
* The res_xhigh_po segments have false DC solutions with inner segment nodes
* up to 1e8 V off the rails, which the first Newton iteration and either gmin
* stepping can reach while VOUT and fb look sound. A point is therefore
* refused when any named node of the cell lies more than 0.1 V outside the
* rails or fb is more than 50 mV from half of VSNS, and is solved again,
* with a gmin of 1e-10 S and of 1e-11 S, by source stepping alone, by fixed
* gmin stepping, by source stepping in finer steps and by gmin stepping in
* finer steps, whose options the later analyses keep.
* Each solve starts from the state that the one before left.
* A gmin of 1e-10 S found the point at ff, -40 C, VIN 3.3 V and 1 uA on the
* schematic of the start-up clamp, where the default solve and the three
* steppings reached VOUT of -82 V, 0.75 V, 3.30 V and 0.80 V. In the copy
* with Rc drawn short (tests/faults/rc_shorted.patch) at tt, -40 C, VIN 1.8 V
* and 200 uA, a gmin of 1e-11 S found the point where every other attempt
* ended outside the rails or started its transient 0.57 V away.
* Gmin stepping in 1000 steps found the point of the family's 1 mA member at
* tt, VIN 3.3 V, 100 uA and 100 pF on its schematic, where the six attempts
* before ended outside the rails or started the transient 2.4 mV away.
* At the corner crossings some mismatch samples defeat all seven solves, at
* reltol 1e-4, while the cell powers up to a sound point: sample 10 at ss,
* -40 C with high passives, VIN 3.3 V and 1 uA on the extracted cell moved
* VOUT 0.163 V in 20 us from the best of them. The eighth and ninth
* attempts solve from the end of a settling transient (tests/dc.test). A node that
* can't be read counts as outside.
* Where the steppings fail, ngspice ends with a short transient that can stop
* before the cell has settled, so a transient of 20 us from the point must
* start within 1 mV of it, move VOUT and the dynamic tail node by less than
* 2 mV together, a quarter of the 9 mV that the accuracy budget leaves for
* line, load and gain, and by less than 0.2 mV over its last 10 us. A true
* point can drift by about 1 mV in the first microseconds and then holds.
* The analyses after the guard solve the point again, and ngspice starts each
* solve from the state that the previous analysis left. With the options of
* a later attempt a second solve can move elsewhere: on the extracted cell at
* tt, -40 C, VIN 1.8 V and 20 uA, source stepping gave VOUT = 1.2002 V, then
* 0.0902 V on every further solve. A point is therefore kept only when two
* more solves after the transient reach it again, VOUT within 0.1 mV and
* every node within the rails, so that the next analysis starts on it.
* tolerances of the benches
* The benches' transients run at reltol 1e-4, and a change of reltol after
* the guard can let the next analysis converge on another point, so the
* guard solves at the same tolerances.
option reltol=1e-4 trtol=1

let attempt = 1
repeat 9
  if attempt eq 2
    echo "note: operating point rejected, found again with gmin at 1e-10"
    option gmin=1e-10
  end
  if attempt eq 3
    echo "note: operating point rejected, found again with gmin at 1e-11"
    option gmin=1e-11
  end
  if attempt eq 4
    echo "note: operating point rejected, found again by source stepping"
    option gmin=1e-12
    option noopiter
    option gminsteps=0
  end
  if attempt eq 5
    echo "note: operating point rejected, found again by gmin stepping"
    option gminsteps=100
  end
  if attempt eq 6
    echo "note: operating point rejected, found again by finer source stepping"
    option gminsteps=0
    option srcsteps=1000
  end
  if attempt eq 7
    echo "note: operating point rejected, found again by finer gmin stepping"
    option srcsteps=1
    option gminsteps=1000
  end

  * settled state
  * Where every solve ends on a false point, the cell settles for 250 us
  * from the nodesets, as long as the start-up bench, and the nodesets are
  * moved to its end state. The reset drops the stepping options of the
  * attempts before and keeps the run's mismatch. Where the solve from those
  * nodesets still ends on a false point, the ninth attempt settles again,
  * clears the stepping options, solves from the settled state itself with
  * up to 1000 Newton iterations and rests for 20 us before the solve below.
  * Sample 9 at sf, -40 C, VIN 1.8 V and 1 uA on the trial cell of
  * tests/dc.test needs the eighth, and sample 30 at sf, -40 C, VIN 3.3 V and
  * 1 uA on the extracted cell the ninth. At fs, -40 C, VIN 3.3 V the solve
  * from the settled state left the bias core off after the default 100
  * iterations (sample 37 at 1 uA) and found the point within 1000. The
  * line and load benches change VIN or the load within the 250 us, so there
  * the state is only a start for the solve, which the checks still judge.
  if attempt eq 8
    echo "note: operating point rejected, found again from the end of a settling transient"
    tran 100n 250u 0 1u uic
    let last = length(time) - 1
    let settled = v(vout)[last]
    alterparam ns_vout = $&settled
    foreach node fb gate rcc da tail dtail kout kmid ksh kss kd ktail kg
      let settled = v(xdut.$node)[last]
      alterparam ns_$node = $&settled
    end
    reset
    option reltol=1e-4 trtol=1
  end
  if attempt eq 9
    echo "note: operating point rejected, found again from the settled state itself"
    tran 100n 250u 0 1u uic
    option gminsteps=0
    option srcsteps=0
    option noopiter=0
    option itl1=1000
    op
    tran 100n 20u
  end
  op
  set op_plot = $curplot
  let rails = v(vin) + 0.1
  let fb_off = 1e9
  let fb_off = abs(v(xdut.fb) - v(vsns) / 2)
  let bad = fb_off gt 0.05
  foreach node $cell_nodes
    let level = 1e9
    let level = v($node)
    if (level lt -0.1) | (level gt rails)
      echo "note: $node at $&level V, outside the rails"
      let bad = 1
    end
  end

  * clamp shunt
  * With the clamp's comparator off, kout sits near VIN and XMK14 feeds the
  * shunt's mirror nothing, so ksh can only rest near VSS. At ss, -40 C,
  * VIN 3.3 V and no load, gmin stepping on the extracted cell of commit
  * 4d8fc5b gave VOUT 1.20085 V and 18.5 uA drawn with ksh at 0.678 V,
  * where 0.53 nA left ksh through XMK15 and none came in, so the point
  * breaks the current law at ksh and is no solution of the cell. The
  * steppings keep finding such points, and at sf, -40 C, VIN 3.3 V and
  * 1 uA finer source stepping then fails in ngspice, so a point refused
  * here goes on to the settling transient of attempt 8.
  let kout_level = 0
  let kout_level = v(xdut.kout)
  let ksh_level = 1e9
  let ksh_level = v(xdut.ksh)
  let kout_off = v(vin) - 0.2
  if (kout_level gt kout_off) & (ksh_level gt 0.3)
    echo "note: xdut.ksh at $&ksh_level V with the clamp's comparator off"
    let bad = 1
    if attempt lt 8
      let attempt = 7
    end
  end

  * supply
  * A false point can hold every node within the rails and VOUT on its
  * target with a wrong supply current, so the current that the cell draws
  * from VIN beyond the load (Iload at the point) must be positive and must
  * come out the same from the solves below. At ss, -40 C with high
  * passives, VIN 3.3 V and no load, source stepping on the extracted cell
  * gave VOUT 1.20093 V with 18.3 uA drawn, and a second solve the same VOUT
  * with 13.4 uA flowing into VIN, where a power-up draws 2.43 uA. A point
  * that draws too much on every solve still passes this check; the one of
  * 18.3 uA that a later attempt reached there has ksh on with the clamp's
  * comparator off, which the check above refuses.
  let quiescent = -1
  let quiescent = -i(Vin) - @Iload[current]
  if quiescent le 0
    echo "note: the cell draws $&quiescent A from VIN beyond the load"
    let bad = 1
  end

  * rest
  if bad eq 0
    let start = v(vout)
    tran 100n 20u
    let start = 1e9
    let moved = 1e9
    let late = 1e9
    let last = length(v(vout)) - 1
    let half = vecmax((time le 10u) * vector(length(time)))
    let start = abs(v(vout)[0] - {$op_plot}.start)
    let moved = abs(v(vout)[last] - v(vout)[0]) + abs(v(xdut.dtail)[last] - v(xdut.dtail)[0])
    let late = abs(v(vout)[last] - v(vout)[half]) + abs(v(xdut.dtail)[last] - v(xdut.dtail)[half])
    set rest_plot = $curplot
    setplot $op_plot
    let start = {$rest_plot}.start
    let moved = {$rest_plot}.moved
    let late = {$rest_plot}.late
    let bad = (start gt 1m) | (moved gt 2m) | (late gt 0.2m)
    if bad
      echo "note: VOUT started $&start V off the point, VOUT and dtail moved $&moved V in 20 us, $&late V in the last 10 us"
    end
  end

  * solved again
  if bad eq 0
    set point = "$&v(vout)"
    set drawn = "$&quiescent"
    repeat 2
      op
      let again = 1e9
      let again = abs(v(vout) - $point)
      let moved = 1e9
      let moved = abs(-i(Vin) - @Iload[current] - $drawn)
      let rails = v(vin) + 0.1
      let bad = (again gt 0.1m) | (moved gt 0.1u + 0.01 * abs($drawn))
      foreach node $cell_nodes
        let level = 1e9
        let level = v($node)
        if (level lt -0.1) | (level gt rails)
          let bad = 1
        end
      end
      if bad
        echo "note: a second solve moved VOUT by $&again V or the current by $&moved A, or left a node outside the rails"
        break
      end
    end
    set op_plot = $curplot
  end
  if bad eq 0
    break
  end
  let attempt = attempt + 1
  if attempt gt 9
    break
  end
end
if bad
  echo "error: no operating point within the rails and at rest"
  quit 1
end
.endc
