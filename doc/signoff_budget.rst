===============
Sign-off Budget
===============

1 Design
========

``signoff run signoff/ldo.toml`` simulates every bench of the sign-off
configuration on the extracted layout at nine corners, 430 runs in all, 160 of
them mismatch samples of the dc bench. CI must end within 60 minutes on two
cores, and the sign-off may take 30 minutes of that with the faults still to
come. Each run is therefore made cheap by its own settings, not by fewer
corners, points or samples.

The bench settings that set the cost are listed below.

=========  ======================================================================
Bench      Setting
=========  ======================================================================
dc         guarded operating point (Section 4)
loop       guarded operating point and two AC sweeps
step       transient with reltol 1e-4 and trtol 1, step up to 1 us
startup    transient from 0 V with reltol 1e-4 and trtol 1, step up to 1 us
enable     as startup
vinstep    as startup
=========  ======================================================================

The dc bench used to power the cell up over 300 us. Since the startup bench
shows a live start at every corner and VIN, the operating point is solved
directly, and the guard refuses a point off the rails, off the divider ratio
or not at rest, so a false point fails the row instead of passing it.
tests/dc.test compares the bench with a power-up of 600 us at tt, 27 C, VIN
1.8 V and 1 uA.

2 Step size
===========

The transient benches used to cap the step at 5 ns (step) or 10 ns (startup,
enable, vinstep). Free steps at the default tolerances read the fast dips up
to 16 mV low, because the truncation-error control does not see them, and so
did the capped steps by a smaller amount. The figures below compare the new
settings with the old caps and with a cap of 1 ns, on the extracted decks of
the sign-off run at the worst corner of each row. Each run was made with
``ngspice -b run.sp`` on a copy of the run folder with only the tran line
changed.

.. table::

   ====================================  ===============  ==========  ==========  ==========
   Deck                                  Figure           Old cap     New         1 ns cap
   ====================================  ===============  ==========  ==========  ==========
   step, ff_hot_rchigh, 0 pF, 1.8 V      undershoot_mv    164.277     166.353     166.670
   step, ff_hot_rchigh, 0 pF, 1.8 V      overshoot_mv     309.678     309.146     309.659
   step, ff_hot_rchigh, 0 pF, 1.8 V      settle_us        7.914       7.882       7.913
   step, ff_hot_rchigh, 50 pF, 1.8 V     undershoot_mv    154.095     153.744     154.275
   step, ff_hot_rchigh, 50 pF, 1.8 V     overshoot_mv     218.043     218.107     217.996
   step, ff_hot_rchigh, 50 pF, 1.8 V     settle_us        13.571      13.600      13.568
   step, tt, 0 pF, 1.8 V                 undershoot_mv    121.709     125.948     126.481
   vinstep, ff_hot_rchigh, 200 uA, 1.5   peak_v           1.7235      1.7849      1.7870
   startup, ff_hot_rchigh, 3.3 V         peak_v           1.2030      1.2030      not run
   enable, ff_hot_rchigh, 10 us, 3.3 V   peak_v           1.20299     1.20299     not run
   ====================================  ===============  ==========  ==========  ==========

The new settings agree with the 1 ns runs within 0.6 mV, 2.1 mV on the VIN
step peak and 0.04 us. Against the old caps they agree within 1 mV and
0.2 us at the settling row's worst corner (50 pF), but not at the undershoot
row's worst corner, where the 5 ns cap read 2.1 mV low, nor at tt, where it
read 4.8 mV low, nor on the VIN step, where the 10 ns cap read 61 mV low.
There the old figures were the wrong ones. The VIN step run at 5 ns gave
1.7676 V and at 2 ns 1.7841 V, which converge on the 1 ns figure.

The sign-off figures moved as listed below, between the run of the start-up
repair and the run of this change, at the same layout.

==================  ======================================  ==========
Row                 Largest change and where                Worst now
==================  ======================================  ==========
undershoot          +4.24 mV, tt, 0 pF, 1.8 V               166.35 mV
vin_step_peak       +61.4 mV, ff_hot_rchigh, 200 uA, 1.5    1.7849 V
vout                0.55 mV, ss_cold_rclow, 200 uA, 1.8 V   1.1973 V
quiescent           0.26 nA, ss_cold, 1.8 V                 2.6997 uA
settling            0.093 us, ss_hot, 50 pF, 3.3 V          13.60 us
phase_margin        none                                    64.43 deg
startup_peak        none                                    1.2030 V
startup_en_peak     none                                    1.2030 V
==================  ======================================  ==========

3 Budget
========

``make bench-ci`` runs the sign-off of .ci/run on cores 0 and 1 (``taskset
-c 0,1``) and prints each bench's run count and seconds, the seconds being the
sum of its runs' times from deck to log. Its figures are given in the README,
Section 3.

4 Operating-point guard
=======================

The dc, loop, step, line, load and PSRR benches include the same guard
(benches/ldo_guard.inc) before their own analyses, with the list of the
cell's named nodes in benches/ldo_nodes.inc. The res_xhigh_po segments have
false DC solutions, some with VOUT and fb inside the rails and only the inner
nodes far off them, so the guard judges every named node of the cell. A point
is solved up to nine times at the benches' tolerances (reltol 1e-4), and the
options of the accepted attempt stay set for the bench's analyses, which
solve the same point again. A change of reltol after the guard once let the
load bench's transient converge on a point with VOUT at -4.3 V.

=======  ===============================================================
Attempt  Solver
=======  ===============================================================
1        op with the nodesets of the include, Newton then dynamic gmin
2        as 1 with gmin at 1e-10 S
3        as 1 with gmin at 1e-11 S
4        source stepping alone (noopiter, gminsteps=0), gmin back at
         1e-12 S
5        fixed gmin stepping of 100 steps, then source stepping
6        source stepping alone in 1000 steps
7        gmin stepping alone in 1000 steps (srcsteps=1)
8        nodesets moved to the end of a 250 us transient (uic), then a
         reset and op at the benches' tolerances
9        a 250 us transient (uic), the stepping options cleared, an op
         from its end state with itl1=1000 and a rest of 20 us, then
         the op
=======  ===============================================================

Attempt 2 came with the start-up clamp. At ff, -40 C, VIN 3.3 V and 1 uA on
the schematic of the clamp's candidate 7 (Transient Path Study, Section 10.1)
the other four solves reached VOUT of -82 V, 0.75 V, 3.30 V and 0.80 V, and a
gmin of 1e-10 S found 1.2006 V. Attempt 3 came with the gate routing of
Transient Path Study, Section 11.5. In the planted Rc-shorted copy of that
layout at tt, -40 C, VIN 1.8 V and 200 uA, the five other attempts ended
with nodes outside the rails or with a transient that started 0.57 V from
the point (source stepping gave VOUT = 1.19886 V, from which the transient's
own solve moved away), so the loop bench gave no value at two points and the
fault counted as not caught. A gmin of 1e-11 S found the point. Attempt 7
came with the specification family (Specification Family). On the schematic
of its 1 mA member at tt, VIN 3.3 V, 100 uA and 100 pF the first five
attempts ended with fb near 2.2e8 V or rcc at -65 V, and the sixth started
its transient 2.4 mV from the point, so the loop bench gave no value. Gmin
stepping in 1000 steps found the point, with a margin of 92.7 deg (the
run's deck run again with the seventh attempt). Every point of the
sign-off run of the sensor node's cell had a figure with six attempts, so
attempt 7 changes none of its figures; the planted faults' copies were not
checked for points that only attempt 7 finds.

An attempt is accepted only when every limit below holds.

=================================================  ===========
Check                                              Limit
=================================================  ===========
named node of the cell below VSS or above VIN      0.1 V
fb against half of VSNS                            50 mV
ksh while kout is within 0.2 V of VIN              0.3 V
VOUT at the start of a 20 us transient             1 mV
VOUT and dtail moved over the 20 us                2 mV
VOUT and dtail moved over its last 10 us           0.2 mV
VOUT on each of two more solves after the          0.1 mV
transient, and every named node within the rails
=================================================  ===========

ngspice starts each solve from the state that the analysis before it left,
so the same options can reach another point on a second solve. On the
extracted start-up clamp at tt, -40 C, VIN 1.8 V and 20 uA, source stepping
gave VOUT = 1.2002 V and then 0.0902 V on every further solve, and the loop
bench, whose ac analysis solves the point again, measured no crossover. The
two more solves keep only a point that solves to itself, so the bench's
analysis starts on it. The guard's accepted point was not compared with the
solve of the bench's analysis before this check; the runs before the start-up
clamp that took attempt 2 or later may have measured another point.

The ksh check came with the metal1 strap of the pair's guard ring (Design
Review, Section 6), which moved the extracted netlist enough that the dc
bench at ss, -40 C, VIN 3.3 V and no load accepted a point by gmin stepping
(attempt 5) with VOUT 1.20085 V and 18.5 uA drawn, in the ``.ci/run`` of
commit 4d8fc5b. There the clamp's comparator was off (kout at 3.256 V) but
ksh sat at 0.678 V, and 0.53 nA left ksh through XMK15 while none came in
through XMK14, so the point broke the current law and was no solution of the
cell. With the check the same deck refuses attempt 4 on ksh and accepts
attempt 8, 2.765 uA at 1.20085 V. A point refused on ksh goes straight on to
the settling transient of attempt 8, because at sf, -40 C, VIN 3.3 V and
1 uA the steppings after such a refusal ended in an operating point that
ngspice could not solve, which voids the run; attempt 8 accepts 1.20077 V
there.

The 2 mV is a quarter of the 9 mV that the accuracy budget leaves for line,
load and gain. A true point drifts by up to about 1.3 mV in the first
microseconds of the transient and then holds, while the points that failed
steppings leave behind start volts away or keep moving. A node that can't be
read counts as outside the rails. tests/rails.test runs the guard on a toy
cell with each limit just met and just missed, and the three start-up
benches, which have no operating point, judge the same node list at the end
of their transient (tests/startup.test, with two nodes of the cell renamed).

The draw below was made with four attempts and without the two more
solves, on the cell with the rise detector; Section 4.1 repeats it on the
start-up clamp.

The guard was checked against a Monte Carlo draw that CI does not run,
``signoff sim signoff/ldo.toml dc --samples 200 --seed 20261227 -j 3``
(800 runs at tt and the 54 runs of the nine corners). The samples below were
the guard's wrong answers at commit 8cc4fcf, where it judged only VOUT and fb
and allowed 1 mV of rest. The last column is the draw's run of this guard.

=========  ===========  ==================================  ====================
Sample     Point        At 8cc4fcf                          This guard
=========  ===========  ==================================  ====================
612270194  1 uA, 3.3 V  false point accepted, 3.2994 V      attempt 1, 1.18434 V
612270052  200 uA, 1.8  true point refused, moved 1.25 mV   attempt 1, 1.20559 V
612270188  200 uA, 1.8  true point refused                  attempt 1, 1.20394 V
612270031  200 uA, 3.3  true point refused                  attempt 2, 1.19167 V
612270199  200 uA, 3.3  true point refused                  attempt 1, 1.18380 V
=========  ===========  ==================================  ====================

Every one of the 854 runs of the draw gave a value, from 1.1811 V to
1.2278 V. Attempt 2 was reached in 53 runs, and attempts 3 and 4 in one,
sample 612270082 (200 uA, 3.3 V, accepted at 1.19286 V). In the sign-off run
of this guard, sample 33 of the dc bench (200 uA, 3.3 V) also took all four
attempts and was accepted at 1.21041 V.

Power-ups of samples 612270194 (1 uA), 612270031, 612270082 and 33 confirm
these points. Each is a copy of the sample's deck with VIN and EN ramped from
0 V to 3.3 V in 100 us and the load applied from 150 us, and each ends within
0.1 mV of the guard's point (1.1843 V, 1.19167 V, 1.19286 V and 1.21041 V).
Without the later load, the power-ups at 200 uA pull VOUT below 0 V before
the regulator starts and end on a false point near -6 V.

4.1 Draw on the start-up clamp
------------------------------

The same draw, ``signoff sim signoff/ldo.toml dc --samples 200 --seed
20261227 -j 4`` with its output outside the project tree, was run again on
the extracted start-up clamp with the five attempts of that commit (attempt 3
above did not
exist yet, so its attempts 3 to 5 are the steppings) and the two more
solves, before the gate routing. Section 4.2 repeats it on the gate routing
with the six attempts. The table below counts its 854 runs by the
attempt that was accepted.

=======================================  ========
Runs                                     Count
=======================================  ========
accepted at attempt 1                    781
accepted at attempt 2 (gmin 1e-10)       57
accepted at attempt 3 (source stepping)  16
reached attempt 4 or 5                   0
refused by the two more solves           0
no point accepted (error)                0
=======================================  ========

Every run gave a value: 1.1979 V to 1.2018 V at the nine corners and
1.1824 V to 1.2163 V in the 800 runs at tt, the least at sample 612270067
(200 uA, 1.8 V). The quiescent current of the corners is 2.3763 uA to
2.9221 uA, the most at ss_cold_rclow and VIN 3.3 V. Of the 16 runs accepted
by source stepping, 15 are samples at tt and one is ss_cold_rclow at 200 uA
and 3.3 V. Power-ups of four of them, copies of the run's deck with VIN and
EN ramped from 0 V to VIN in 100 us and the load applied from 150 us, end at
299 us within 0.25 mV of the guard's point: sample 612270106 (200 uA, 3.3 V)
at 1.19053 V against 1.19071 V, sample 612270157 (200 uA, 1.8 V) at 1.19210 V
against 1.19224 V, sample 612270162 (1 uA, 3.3 V) at 1.19725 V against
1.19749 V, and ss_cold_rclow at 1.19944 V against 1.19961 V. The five samples
of the table above were accepted at attempt 1, at 1.20019 V (612270194),
1.20060 V (612270052), 1.19616 V (612270188), 1.20619 V (612270031) and
1.20138 V (612270199). Their points differ from the table's last column
because the cell is another one. The other 850 runs were not powered up.

4.2 Draw on the gate routing
----------------------------

The draw was run a third time, ``signoff sim signoff/ldo.toml dc --samples
200 --seed 20261227 -j 5`` with its output outside the project tree, on the
extracted layout of the gate routing (commit 9be3804) with the six attempts.
The samples draw
their mismatch by device, and the extracted devices are another list on the
new layout, so a sample number does not name the same draw as in
Section 4.1. The table below counts its 854 runs by the attempt that was
accepted.

=======================================  ========
Runs                                     Count
=======================================  ========
accepted at attempt 1                    791
accepted at attempt 2 (gmin 1e-10)       55
accepted at attempt 3 (gmin 1e-11)       8
reached attempt 4 or later               0
refused by the two more solves           0
no point accepted (error)                0
=======================================  ========

Every run gave a value: 1.1979 V to 1.2018 V at the nine corners and
1.1821 V to 1.2170 V in the 800 runs at tt, the least at sample 612270153
(200 uA, 1.8 V). Power-ups of five of the eight runs accepted at attempt 3,
made as in Section 4.1, end within 0.21 mV of the guard's point:
ss_cold_rclow at 200 uA and 3.3 V at 1.19944 V against 1.19958 V, and
samples 612270096 (1 uA, 3.3 V) at 1.18968 V against 1.18988 V, 612270165
(1 uA, 3.3 V) at 1.21674 V against 1.21695 V, 612270103 (200 uA, 1.8 V) at
1.19972 V against 1.19982 V and 612270130 (200 uA, 3.3 V) at 1.19519 V
against 1.19535 V. The other 849 runs were not powered up.

5 Kept crossing
===============

The corner sf_cold (sf, -40 C) is kept in signoff/ldo.toml since the
crossing mend (LDO Hand Sizing, Section 14), so every bench runs there too.
Its cost was measured on the run of ``.ci/run`` of commit 0129fbe on a clean
clone with an empty HOME, on cores 0 and 1, which took 2095 s in all and
ended SIGNOFF PASS. The table below gives the spec check's share, from
``tclsh benches/budget.tcl build/signoff/ldo/spec`` and the times of the
runs at sf_cold.

==================================  ============  ============
Part                                Runs          Seconds
==================================  ============  ============
spec check, wall clock              650           924
every run, added up                 650           1819
runs at sf_cold, added up           49            217
faults check, wall clock            3 faults      186
==================================  ============  ============

The runs at sf_cold are 12 % of the spec check, about 110 s of its wall
clock on two cores. The ring bench takes 1056 s of the 1819 s, 8.8 s a run.

6 Checks of this release
========================

The ``.ci/run`` of commit 37d61c4 on a clean clone with an empty HOME, on
cores 0 and 1, took 2592 s and ended SIGNOFF PASS for the LDO and SIGNOFF
OPEN for the Pierce amplifier, whose rows hold its schematic. The parts that
this release added are listed below with their cost, from that run where it
prints one and otherwise from separate runs on two cores of the same
commit's tree.

==========================================  ==========  =====================================
Part                                        Seconds     Source
==========================================  ==========  =====================================
system bench, 15 runs added up              555         benches/budget.tcl on the run
LDO spec check, wall clock                  1254        the run (945 s at 4141ce0)
LDO faults check, five faults               193         the run (187 s for three at 4141ce0)
Pierce sizing in ``make``                   47          ``make pierce`` on cores 6 and 7
Pierce sign-off                             8           ``signoff run signoff/pierce.toml``
tests/cc_trend.test                         18          tclsh on cores 6 and 7
``make check-cc-trend``                     4           the same
tests/guard.test, ``make check-layout``     2, 0.2      the same
tests/pierce.test, tests/crystal.test       3.7, 0.7    the same
tests/sequencer.test                        0.7         the testbench alone 0.05 s
tests/vamodel.test                          26          taskset on cores 4 and 5
==========================================  ==========  =====================================
