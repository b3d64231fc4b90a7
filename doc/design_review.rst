=============
Design Review
=============

1 Findings of the review of the plan
====================================

Design review of the architecture plan records eighteen findings: ten from
the review before any design work, finding 11 from the first landing of the
cell, and findings 12 to 18 from the start-up repair and the plan's later
changes. A test is given as passing when ``make test`` runs it and
tests/misses does not list it, because tests/all.tcl fails on any other
result. A sign-off row is given with the worst figure of the named sign-off
run, and a row that stands on signoff/pending as a listed miss.

The findings are listed below with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 3 12 24 6 22 18 15

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - res_xhigh_po gives a second DC solution
     - A plain operating point of the rough design at tt, 27 C, VIN 1.8 V and
       1 uA converges to VOUT = 1.888 V with the feedback node at -7.7e14 V,
       and ngspice gives no warning.
     - high
     - ``.nodeset`` on VOUT and VSNS in every deck and bench. The
       operating-point reader refuses a node more than 0.1 V outside the
       rails and a VOUT more than 50 mV off target. The benches' guard also
       refuses a point off the divider ratio or not at rest (Sign-off Budget,
       Section 4).
     - tests/op.test (false_op_plain, false_op_nodeset), tests/spice.test
       (opread_false_point, opread_rough_guarded and the check cases),
       tests/rails.test
     - pass
   * - 2
     - Rc shorted does not fail the phase-margin row
     - Rc of 20 kOhm and Cc of 10 pF at 1 uA and 50 pF give 65.3 to 67.6 deg,
       and 55.9 to 58.3 deg with Rc shorted. Rc at or below 1/gp only
       cancels the right-half-plane zero.
     - high
     - Rc carries the margin with its zero near the light-load unity-gain
       frequency, Cc shrinks to a few pF, and the sizing prints the margin
       predicted with Rc = 0 before layout.
     - the Rc-shorted [[fault]] on spec:phase_margin, and the sizing's
       Rc = 0 printout (LDO Hand Sizing, Section 9.2)
     - Pass. The fault (Rc drawn with 1 um strips, since a metal bar fails
       LVS and loses the net names) gives 41.78 deg at worst after
       extraction, 6 of 108 points below 45 deg, in the sign-off run of the
       start-up clamp. The printout is made (43.00 to 54.66 deg, 4 of 18
       points below 45 deg, at nine corners with the model of the prediction
       report) and has no test.
   * - 3
     - The sequencer is powered by the rail it enables
     - At power-up with VIN 3.3 V the sequencer on VOUT holds ldo_en low, EN
       low keeps the pass gate at VIN, and VOUT stays at 0 V. The
       co-simulation hides it because its digital model has an ideal supply.
     - high
     - The LDO starts from VIN alone. The sequencer runs on VOUT, sequences
       only the oscillator and is held in reset by a power-on reset on VOUT.
       ldo_en is removed.
     - co-simulation from VIN = 0 V with the sequencer held in reset
     - Pending (rimtune:sequencer, rimtune:cosimulation). The LDO's own start
       from VIN is covered by finding 4.
   * - 4
     - A fast VIN ramp drives VOUT above 1.8 V
     - VIN rises from 0 V to 3.3 V in 10 us with EN high, and VOUT peaks at
       1.91 V at tt, 27 C and 2.07 V at ff, 125 C.
     - high
     - The EN switch holds the pass gate at VIN until a VIN-domain power-on
       reset and bias-ready release it. Row startup_peak (at most 1.8 V) is
       added to the specification table.
     - startup bench and row startup_peak at nine corners, VIN 1.8 V and
       3.3 V, and tests/startup.test
     - Pass, 1.2030 V worst in the sign-off run of 85a38a6 (Sign-off Budget,
       Section 2). Tests pass.
   * - 5
     - An allowed load step drops power-good and restarts the crystal
     - In READY at VOUT 1.164 V, a step with the allowed 150 mV undershoot
       reaches 1.014 V, below a 90 % pg level. The sequencer drops osc_en,
       and the crystal needs hundreds of ms to start again.
     - medium
     - pg rises at 1.0 V and falls at 0.9 V and is deglitched over clk_ref
       cycles. A loss of pg in READY drops clk_ok but keeps osc_en.
     - Icarus cases with pg pulses one cycle shorter and one longer than the
       deglitch, and a co-simulated load step in READY
     - Pending (rimtune:sequencer, rimtune:cosimulation).
   * - 6
     - The half-width fault cannot catch at the planned pass width
     - At ss, -40 C and VIN 1.8 V, a 200 um pass device gives 1.7 mV of load
       regulation and 100 um gives 2.0 mV. Only near 35 um does it rise
       steeply (7.3 mV, and 17.7 mV at 30 um).
     - medium
     - Pass width of 35 um to 60 um. The sizing finds the width at which load
       regulation reaches 10 mV and prints whether the sized width stays
       below twice that. Undershoot is met by the transient path, not by
       width.
     - the half-width [[fault]], and the sizing's printout (LDO Hand Sizing,
       Section 9.2)
     - Fault pending (rimtune:fault_half_width). The printout is made (10 mV
       at 38.5 um, 50 um drawn, below twice that) and has no test.
   * - 7
     - The divider's mismatch breaks the VOUT budget
     - Divider halves of res_xhigh_po 0.35 um wide give 11.2 mV sigma at
       VOUT and a 30.4 mV worst sample over 40 seeds before any OTA offset.
     - high
     - Divider halves drawn 1.41 um wide. The window is split into 9 mV for
       line, load and gain and 27 mV for 3.5 sigma of random error, which
       holds the OTA offset to 3.6 mV sigma.
     - row vout_mismatch, 40 samples at VIN 1.8 V and 3.3 V, 1 uA and
       200 uA
     - Unknown. The row runs in every sign-off and is not on
       signoff/pending, but no document records its figure.
   * - 8
     - The undershoot floor is far above the plan's estimate
     - The pass device's VSG changes by 311 mV at tt, 125 C from 3 uA to
       203 uA (248 mV at 27 C), against about 190 mV assumed, because n is
       about 1.9 and it leaves weak inversion at 200 uA.
     - high
     - A transient path budgeted by charge, within 0.5 uA static. Its first
       rule of a 20 uA peak was removed with finding 15.
     - row undershoot at nine corners after extraction, and the Transient
       Path Study
     - Pass since the gate routing, 144.19 mV worst at ff_hot_rchigh, 0 pF,
       VIN 1.8 V in the sign-off run of 9be3804 (Per-corner Regulation and
       Transient Path Study, Section 11). Before it the row was a listed miss
       at 166.35 mV (sign-off run of 511b3b0).
   * - 9
     - Model loading nearly fills the CI budget
     - Each deck that loads the kit library takes about 3 s before it
       simulates. The planned prediction step needs about 250 such starts and
       a re-simulating swapped-pole check about 430 more.
     - medium
     - One ngspice process per corner with every load point in one netlist,
       stored measurements reused while the netlist is unchanged, fault
       reruns counted, and the budget corrected from a timed full run.
     - the timed ``.ci/run`` on two cores
     - Partly. The first timed run at 6272398 took 8 min 51 s, and the run of
       the README, Section 3 took 355 s on cores 0 and 1. The prediction
       check runs a command bench through signoff sim, one run a corner and
       view with 24 decks of single points, 432 ngspice processes in all,
       and stores them; ``make prediction`` of 5cd5fe9 took 4 min 28 s on
       cores 2 and 3 from no stored runs, with the layout built. The
       swapped-poles fault reads the stored runs and simulates nothing.
   * - 10
     - The Pierce bias misses the gain margin at 125 C
     - nfet_01v8 at 160 nA gives 3.82 uS at 27 C but 2.96 uS at 125 C. With
       C1 = C2 = 14 pF and the 10 MOhm feedback resistor the gain margin is
       3.13 at 125 C against 5.
     - low
     - Size from the 125 C table with the feedback resistor included, about
       250 nA, with a 1:4 bias mirror to stay within 500 nA.
     - rows gain_margin and supply of signoff/pierce.limits.toml
     - Pending (rimtune:pierce_amplifier).
   * - 11
     - An EN edge at high VIN drives VOUT above 1.8 V
     - EN rises in 10 us at VIN 3.3 V, ff, 125 C. The bias core starts before
       the release, the OTA tail pulls the pass gate down against the hold
       switch, and nothing pulls the gate up while VOUT rises, so VOUT peaks
       at 3.43 V on the schematic. A VIN step from 1.8 V to 3.3 V at
       1.5 V/us gives 1.91 V to 2.08 V.
     - high, as finding 4 (the review gives none)
     - OTA tail and transient path held off until the release, and a pull-up
       on the pass gate for a fast-rising VOUT. Built as the tail switch on
       rel and the rise detector (LDO Hand Sizing, Section 8.1), whose place
       the start-up clamp has taken (Section 12.1).
     - rows startup_en_peak (enable bench) and vin_step_peak (vinstep bench)
       at nine corners after extraction, and the end checks of
       tests/startup.test
     - Pass, 1.3395 V and 1.5030 V worst in the sign-off run of the start-up
       clamp (LDO Hand Sizing, Section 12.2), 297 mV under 1.8 V on the VIN
       step. Tests pass.
   * - 12
     - The rise detector is a second path of the small-signal loop
     - The detector's standing current makes XMU1 a path from VOUT to the
       gate of about 2.3 uS against beta G of 1.9 uS. With its capacitors
       opened as well as the dynamic tail's, the margin moves by up to 17.70 deg (ss_cold, 1 uA,
       50 pF, 3.3 V) and the crossover by up to 1.423 (ss_cold, 200 uA,
       0 pF, 3.3 V). With Rc shorted the loop keeps 46.38 to 62.80 deg at
       1 uA and 50 pF, so the Rc-shorted fault cannot catch. A detector weak
       enough to leave the loop let VOUT reach 1.91 V to 2.35 V on a
       1.5 V/us VIN step (LDO Hand Sizing, Section 8.3).
     - high
     - The start-up clamp: a comparator on fb with a 1:4 pair that turns on a
       pull-up into the Cc node and a VOUT shunt past 70 mV to 130 mV above
       1.2 V, cut off in regulation (LDO Hand Sizing, Section 12).
     - benches/study/clamp_gm.tcl and benches/study/loop_isolation.tcl at
       the 108 points on the schematic; the Rc-shorted fault and the rows
       vin_step_peak, startup_en_peak and ring_back in the sign-off run of
       the start-up clamp
     - Fixed: the clamp leaves at most 49 pA at the gate and 0.42 % of beta
       G; with Rc shorted 6 points fall below 45 deg and the fault is caught.
       The loop criterion (9.37 deg, 1.099) is shown at 104 of 108 points, so
       rimtune:loop_isolation stays pending for the 4 points that the opened
       and shorted copies did not solve.
   * - 13
     - A linear OTA bounds the undershoot once Rc and Cc set the loop
     - The plateau of VOUT is dVSG / (1 + beta G Rc), at least half of dVSG
       while beta G Rc stays at or below 1, about 200 mV at 125 C (Transient
       Path Study, Section 7.4). After extraction the third sizing gave
       192.9 mV and the start-up repair 164.3 mV at worst, 12 of 36 points
       above 150 mV.
     - high
     - The three routes past the bound were run as candidates and fell
       short or broke the loop criterion (Transient Path Study, Sections
       11.1 to 11.4). After extraction the worst point is a dip 40 ns into
       the edge, set by the 102 fF of wiring on the pass gate, not the
       plateau. The layout now keeps the gate's tracks short and two free
       tracks from other nets (Section 11.5).
     - row undershoot after extraction at 36 points, and the half-width
       [[fault]] on spec:undershoot
     - Fixed: 144.19 mV worst at ff_hot_rchigh, 0 pF, VIN 1.8 V in the
       sign-off run of the gate routing, against 159.54 mV for the start-up
       clamp; the half-width fault gives 182.51 mV and is caught.
   * - 14
     - A level-driven sink fires at every start
     - The error is largest at VOUT = 0 V, so after the release the sink is
       fully on. With EN at 3.3 V, ff, 125 C, the gate reaches VSS in about
       30 ns and VOUT passes 1.8 V in about 7 ns.
     - high
     - The sink stays disabled after the release until the OTA first
       balances.
     - enable bench at VIN 3.3 V, ff, 125 C, 0 pF and 50 pF with the sink
     - Not applicable: no sink is drawn. The candidate sink of Transient
       Path Study, Section 11.4 had no start-up interlock and was run only
       with the step and loop benches.
   * - 15
     - A 20 uA sink overdrives the pass gate
     - Rc hides Cc for about Rc Cgate, so the bare gate of about 0.2 pF slews
       at 0.1 V/ns and is driven volts past its target before the sink turns
       off, and VOUT overshoots past 1.8 V (tt, 27 C, 3.3 V, 0 pF step).
     - high
     - Peak sized from the plateau current, about 1 uA at 125 C, with the
       overdrive (peak current times turn-off time over Cgate) held to about
       0.1 V. The 20 uA rule is removed.
     - stretch row overshoot of the step bench, at most 600 mV above the
       settled VOUT at VIN 1.8 V and 3.3 V, 0 pF and 50 pF
     - Pass without a sink, 309.15 mV worst at ff_hot_rchigh in the sign-off
       run of 511b3b0 (Per-corner Regulation), and 390.67 mV worst with the
       row step_peak at 1.5756 V against 1.8 V (ss_hot, 0 pF, VIN 3.3 V) in
       the sign-off run of the gate routing. No sink is drawn.
   * - 16
     - The gate-current allowance of the accuracy budget is too loose
     - The allowance used 15 uS of pair gm from the old 1.5 uA tail. With
       beta G of 1.9 uS, 0.1 uA of gate current is 53 mV at VOUT against a
       36 mV window.
     - medium
     - At most 10 nA of unbalanced gate current from the sink and the clamp
       together, at every corner and sample.
     - a row of the dc bench at nine corners and in the 40 samples
     - Pending. The dc bench prints only vout_v and iq_ua. With no sink
       drawn, the clamp leaves at most 49.25 pA at the gate at the 108 points
       of the phase_margin row on the schematic (LDO Hand Sizing, Section
       12.3); no sample was run.
   * - 17
     - The model's Cout leaves out the MiM capacitors on VOUT
     - The 6 pF output MiM and the 6 pF dynamic-tail MiM are missing. At tt,
       27 C, 1 uA and 0 pF the output pole is about 22 kHz, while a Cout of
       load, drain and divider predicts 1 MHz to 2 MHz.
     - medium
     - Cout includes the output MiM, and the dynamic-tail capacitor enters as
       a series R-C branch with R from the operating point.
     - the prediction report at the 0 pF points
     - Pass. The model of rimtune/model.tcl carries both, with R the sum of
       1/(gm + gmbs) of the pair and the on-resistance of XMX1 (about
       116 kOhm at tt, 27 C). Its output pole lies within 1.15x of the stage
       bench at all 108 points on the schematic and after extraction, 34.0 kHz
       against 37.7 kHz at tt, 27 C, 1 uA, 0 pF and VIN 1.8 V on the
       schematic (LDO Prediction Report of 5cd5fe9).
   * - 18
     - The loop is not measured while the sink conducts
     - Passing the bound needs an incremental sink gm of about 5 uS over the
       plateau, while (beta G + g_sink) Rc at most 1 allows about 1.7 uS. A
       two-node estimate gives 23 to 43 deg in that state, which the Tian
       bench at the operating point cannot see.
     - medium
     - The loop is also measured at the plateau point, with the sink biased
       on through an offset of VREF, and held to the loop criterion or listed
       as a miss.
     - a loop run at the plateau point
     - Not applicable: no sink is drawn, and no such run was made.

2 Cases of the second review
============================

A second review of the plan raised four cases, which were run on the first
and second sizings (LDO Hand Sizing, Sections 10 and 11, and Transient Path
Study, Section 9) and judged again on the start-up repair (LDO Hand Sizing,
Section 8.5). They are listed below with their state on the present cell.

.. list-table::
   :header-rows: 1
   :widths: 3 14 27 12 24 20

   * - No.
     - Case
     - Failing case
     - Outcome
     - Covered by
     - State
   * - 1
     - Start-up from zero
     - The start-up node has no pull-up of its own once EN is high, so a
       regulator whose bias stays in its zero state could pass every row.
     - fixed
     - startup bench and row startup_peak, which print no figure unless VOUT
       ends within 3 % of 1.2 V, and startup_no_device of tests/startup.test
       (a copy without the start-up device)
     - Pass, 1.2030 V worst in the sign-off run of 85a38a6 (Sign-off Budget,
       Section 2). Tests pass.
   * - 2
     - VIN step in regulation
     - VIN rising from 1.8 V to 3.3 V at 1.5 V/us drove VOUT to 1.98 V to
       2.12 V on the first sizing and 1.91 V to 2.08 V on the second.
     - fixed by the rise detector, then by the start-up clamp
     - vinstep bench and row vin_step_peak at 0.33 V/us and 1.5 V/us, 1 uA
       and 200 uA
     - Pass, 1.7849 V worst at ff_hot_rchigh, 200 uA, 1.5 V/us in the
       sign-off run of 85a38a6 (Sign-off Budget, Section 2), and 1.5030 V at
       ss_hot, 1 uA, 1.5 V/us in the sign-off run of the start-up clamp.
   * - 3
     - Fast inner loop through the transient path
     - The Tian probe opens the loop only between VOUT and VSNS, so an inner
       loop of the transient path could ring while the margin reads high.
     - wrong on the first and second sizings, open on the start-up repair,
       whose rise detector closes a local loop that the probe does not break;
       with the start-up clamp the dynamic tail is the only such loop left
     - the ring bench and its row ring_back at the 108 points of the
       phase_margin row, a 10 % load step against the 0.233 swing-back of a
       45-degree loop (Transient Path Study, Section 9.4), and
       tests/ring.test
     - Pass, 0.0945 worst at ss_hot, 1 uA, 50 pF, 3.3 V in the sign-off run
       of the start-up clamp. Tests pass.
   * - 4
     - Quiescent current with the resistor temperature correction
     - ngspice-45 leaves out the temperature coefficient of res_xhigh_po, so
       the quiescent row is judged with resistors that do not change with
       temperature.
     - already handled
     - study runs of benches/study/review_iq.sp with every res_xhigh_po at
       0.77 of its value (LDO Hand Sizing, Sections 8.4, 10.3 and 11.3)
     - Study only, 3.42 uA against 6 uA at ff, 125 C and VIN 3.3 V. No
       sign-off row judges it.

3 Misses of the prediction report
=================================

LDO Prediction Report of 5cd5fe9 holds the model against ngspice at the 108
points of the phase_margin row on the schematic and after extraction. Every
named pole, crossover and margin is inside its target, with the margin at
most 4.98 deg (schematic) and 9.40 deg (extracted) above ngspice and the
crossover within 1.058x. The 44 misses are compensated poles and zeros that
the fit of the ngspice curve cannot judge, and each is a row of
signoff/pending. They are listed below with their cause.

.. list-table::
   :header-rows: 1
   :widths: 3 20 30 30 17

   * - No.
     - Miss
     - Points
     - Cause
     - State
   * - 1
     - p2 beyond the fit's band
     - 200 uA and 0 pF at every corner and both VIN on both views (36
       rows), and after extraction 1 uA, 0 pF, VIN 1.8 V at tt and
       ss_cold_rclow and 20 uA, 0 pF, VIN 1.8 V at tt_cold, ss_cold and
       ff_cold (5 rows). The model's p2 is 0.83x to 1.62x the fitted one.
     - With no load capacitor p2 of the two-node model lies near gp / C2, at
       9 MHz to 23 MHz at 200 uA, past the 5 MHz to 18 MHz where the loop
       gain falls to 0.1. There the cell's poles that the paper's model
       leaves out set the curve, which the fit's extra pole px takes at
       1.2 MHz to 2.9 MHz at 200 uA. The mirror pole at da, gm of XML1 over
       the capacitance of da, is 6.9 MHz at tt, 27 C, VIN 1.8 V and 200 uA by
       hand from the operating point; no run separated it from the other
       terms.
     - Listed miss. No model term was added for it.
   * - 2
     - fit off the curve
     - ss_hot, 200 uA, 50 pF, VIN 1.8 V on the schematic (p1, p2 and the
       zero, 3 rows). The model's values are 1.011x, 1.205x and 0.949x the
       fitted ones.
     - The fit misses the phase by 11.7 deg at the band's top, 7.9 MHz,
       where more than one pole of the cell beyond the model acts and the
       single extra pole px cannot follow.
     - Listed miss. The cause past 5 MHz was not traced further.

4 Findings of the specification family
======================================

Sizing the six members of Specification Family and running their benches
on the schematic found the cases below. They are listed with the change
that each brought.

.. list-table::
   :header-rows: 1
   :widths: 3 20 32 28 17

   * - No.
     - Finding
     - Failing case
     - Change
     - Covered by
   * - 1
     - the sizing's operating points miss a true point that the benches find
     - The wide-VIN member (VOUT 1.0 V, VIN to 3.6 V) at ss_cold_rclow, VIN
       3.6 V and 1 uA: every attempt from the nodesets of VOUT, VSNS and fb
       alone ended with VOUT at 0.74 V and the pass gate at 2.55 V, so the
       sizing stopped. The 1 mA member at 1.8 V reached VOUT 1.485 V at
       ss, -40 C, VIN 2.5 V and 1 mA the same way.
     - A refused run of the sizing is solved once more with the benches'
       nodesets on the inner nodes (LDO Hand Sizing, Section 13.7), and the
       sizing's own attempts grew from two to six.
     - tests/spice.test (opread_all_again); both members size in the
       family run
   * - 2
     - the benches' guard finds no point at rest for the 1 mA member
     - tt, VIN 3.3 V, 100 uA, 100 pF on its schematic: the first five
       attempts ended with fb near 2.2e8 V or rcc at -65 V, and the sixth
       started its transient 2.4 mV off the point.
     - A seventh attempt, gmin stepping alone in 1000 steps (Sign-off Budget,
       Section 4). It found the point with 92.7 deg of margin.
     - the family run; no test plants such a point
   * - 3
     - the first transient-path rule left two members past their undershoot
       row
     - Sense capacitors scaled with (Cc + C_gate) (dVSG - undershoot_max)
       gave the low-power member 4 squares at a 7.5 um pass device and
       127.2 mV against 100 mV, and the wide-VIN member 130.0 mV against
       120 mV (ff_hot, VIN at its minimum, schematic).
     - The pass device is widened until its VSG change exceeds the
       undershoot row by no more than the hand sizing's, and the sense
       capacitors scale with the swing over the undershoot (LDO Hand Sizing,
       Section 13.4). The members give 98.2 mV and 115.8 mV.
     - the family run; tests/family.test (family_step_width_*,
       family_sense_*)
   * - 4
     - the guard's fallback options stay on and move a figure
     - The benches' VREF source became the parameter {vref}, which ngspice
       reads one ulp below the literal 0.6. At three tt points at 200 uA and
       VIN 1.8 V the guard's first solve is then accepted where it used to
       fall back to a gmin of 1e-10 S, which stays set for the bench's own
       analyses, and the loop's margin moved from 113.73 deg to 113.82 deg.
       The test step_fall_single, whose falling-edge overshoot read 168.67
       mV with the gmin left at 1e-10 S and 176.04 mV without it against
       175.06 mV in the step bench, now passes and left tests/misses.
     - None. A figure that depends on the attempt that the guard accepted by
       up to 4 % (the overshoot above) stays a property of the guard.
     - open; no test holds a figure against the attempt that found it

5 Findings of the corner crossings
==================================

Findings 24 and 25 of Design review of the architecture plan came from runs
of the extracted cell of commit 54ad6f2 at eight corners outside the locked
table. Findings 19 to 23 of the same review concern the oscillator, the
sequencer and the model, and come with those blocks. Both findings below
were mended as the table says, and the crossings now run with ``make
crossings`` (LDO Corner Crossings).

.. list-table::
   :header-rows: 1
   :widths: 3 16 26 30 25

   * - No.
     - Finding
     - Failing case
     - Change
     - Covered by
   * - 24
     - VOUT misses its row at sf, -40 C
     - VIN 1.8 V and 200 uA: 1.1314 V extracted and 1.1376 V on the
       schematic of 77d588c, the pass gate at 0.404 V on a tail of 0.393 V,
       so the OTA had reached its floor; sf, 125 C gave 1.1773 V extracted.
     - The pass device must hold the sizing's load regulation at ss, 125 C
       and at sf and fs, -40 C and 125 C, which draws 100 um in place of
       50 um, and the tail follows that widening, 12 um in place of 6 um
       (LDO Hand Sizing, Section 14). sf_cold is kept as a corner of
       signoff/ldo.toml, and the pass_half_width fault now fails the
       load_regulation row there.
     - the sign-off run's vout and load_regulation rows at sf_cold; make
       crossings gives 1.19851 V at sf, -40 C, VIN 1.8 V and 200 uA (LDO
       Corner Crossings of c37876c)
   * - 25
     - mismatch samples at the crossings give no value
     - The guard refused samples at ss, -40 C with high passives, at sf and
       at fs, -40 C. Eleven refused samples of the cells of 77d588c, of a
       trial cell and of the mended cell were powered up by a VIN ramp in
       their own run folders, and each settles to a point inside the row
       and holds it to the end of the ramp, so the search was at fault, not
       the cell. Sample 10 at ss,
       -40 C with high passives, VIN 3.3 V and 1 uA moved VOUT 0.163 V in
       20 us from the best of seven solves.
     - An eighth attempt moves the nodesets to the end of a 250 us settling
       transient, a ninth solves from the settled state itself with up to
       1000 iterations, and every point must draw current from VIN beyond
       the load and the same current on every solve (Sign-off Budget,
       Section 4). Two samples at ff, -40 C with low passives and VIN 3.3 V
       (31 at 1 uA, 19 at 200 uA) are still refused, where a VIN ramp gives
       1.21038 V and 1.18648 V. At ss, -40 C with high passives, VIN
       3.3 V and no load the guard accepted a point that draws 18.30 uA,
       where a ramp draws 2.43 uA. That point holds ksh on with the clamp's
       comparator off, which the guard has refused since the metal1 strap
       of the guard ring (Sign-off Budget, Section 4): a signoff sim of the
       dc bench there on the extracted cell of 72c56a1 with the mended guard
       gives 2.43 uA, but refuses sample 27 at 1 uA on every attempt. The
       refused samples stand on signoff/pending.
     - tests/dc.test (dc_sample_against_powerup, sample 9 of the trial cell
       at sf, -40 C); tests/rails.test (guard_supply_*); the vout_mismatch
       row of make crossings, every sample measured at seven of the eight
       crossings and all but two at ff_cold_rclow

6 Guard ring of the input pair
==============================

The input pair, its dummies and the current mirror sit inside one p+ tap
ring tied to VSS, and no check of the kit asks for a closed ring. With the
ring and its tie left out, the layout passes LVS, and DRC reports only the
pair's n-diffusion lying more than 15 um from a p tap (LU.2), which any tap
within that distance would clear. The project's own check (layout/check_guard.py,
``make check-layout``) reads the GDS with KLayout and, for each group that
layout/guarded.txt names, finds the closed ring of tap diffusion and implant
whose hole holds every device of the group, traces its net through the
contacts and metals to the port labels, and measures its li and metal1
straps and the largest stretch of its centre line without a licon or an
mcon (at most 1.5 um, about four contact pitches). The file names the pair and its dummies (the cells drawn
without a ring of their own). The mirror stands inside the same ring, but
its cell is shared with the start-up capacitor XMSC, so no cell pattern
names it alone and it is not judged as a group. The ring drawn until
then was strapped in li alone; it now carries mcon strips on each side and
metal1 corners, which close the metal1 strap.

The finding is listed below with its check and the planted fault.

.. list-table::
   :header-rows: 1
   :widths: 3 16 26 30 25

   * - No.
     - Finding
     - Failing case
     - Change
     - Covered by
   * - 26
     - nothing checks the pair's guard ring
     - layout/ldo.tcl with the ring and its tie left out builds and passes
       LVS, and DRC reports only LU.2 (tests/faults/guard_ring_deleted.patch,
       run with ``signoff run --only drc,lvs`` on a copy).
     - the guard-ring check in ``make check-layout``, run by ``.ci/run`` on
       the built layout, and the metal1 strap of the ring
     - tests/guard.test (an intact ring, contact gaps of 1.49 um and
       1.51 um, a ring one tap short of the pair, a ring on VIN, an open
       ring, a broken metal1 strap, no ring, an empty, a garbled and a
       missing file); the guard_ring_deleted [[fault]] of signoff/ldo.toml,
       whose copy the check fails with no p+ ring

7 Findings of the oscillator amplifier
======================================

Findings 20 and 21 of Design review of the architecture plan concern the
Pierce amplifier (Pierce Amplifier) and came with it, as the table below says.

.. list-table::
   :header-rows: 1
   :widths: 3 16 26 30 25

   * - No.
     - Finding
     - Failing case
     - Change
     - Covered by
   * - 20
     - the bias gm follows res_xhigh_po
     - A beta multiplier sized at nominal R leaves a gain margin of about
       4.5 at the high resistor corner, and ngspice-45 leaves the
       resistor's temperature coefficients out of the sign-off's models.
     - The bias resistor is sized at ff_hot_rchigh, the worst passive
       corner (gain margin 5.148), and the supply row is held at every
       corner, ss_cold_rclow included. The mirror is 1:16, which keeps the
       supply at 469.3 nA at 125 C with the resistors' drift, where 1:8
       would pass 500 nA. The drift leaves a gain margin of 5.742 at
       -40 C (Pierce Amplifier, Section 6).
     - the gain_margin and supply rows of signoff/pierce.toml at
       ff_hot_rchigh and ss_cold_rclow in the sign-off run of 28ccf84;
       benches/study/pierce_resistor_tc.tcl on the cell of 28ccf84
   * - 21
     - the transient checks cannot resolve what they compare
     - Trapezoidal steps of 1 us to 0.03 us read the loaded frequency
       -3,302 to +208 ppm against +211 ppm, Gear adds 2.4 Rm of loss, and
       an Lm from a series resonance at 32.768 kHz runs 211 ppm high.
     - Lm is derived so that the loaded resonance is at f, and the crystal
       reader refuses more than 5 ppm. The crystal decks pin method=trap at
       30 ns, are checked by a ring-down against 2 Lm / (Rm + Roff) (1.003),
       and measure frequency over 30 cycles. The transient's frequency sits
       989 ppm above the bench's steady-state load on the scaled crystal,
       about +10.6 ppm on the real one, and its time to 90 % is 1.74 times
       the bench's start-up, which stands on signoff/pending.
     - tests/crystal.test (the 4.9 ppm, 5.1 ppm and series-resonance
       cases); benches/study/pierce_transient.tcl on the cell of 28ccf84
       (Pierce Amplifier, Section 5.2)

8 Findings of the system and the model
======================================

Findings 19 and 22 of Design review of the architecture plan concern the
co-simulation (System), finding 23 the Verilog-A model (LDO Model), and
finding 27 came from the model's comparison with the cell. They are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 3 16 26 30 25

   * - No.
     - Finding
     - Failing case
     - Change
     - Covered by
   * - 19
     - the co-simulation reaches clk_ok with a dead amplifier
     - A crystal started near its amplitude rings down in 129 ms with the
       amplifier off, so a shortened count passes on a dead amplifier.
     - The bench time-scales the crystal by 100 (Lm / 100, Cm x 100),
       starts it from 1 nA and checks a dead crystal. A crystal of
       420 kOhm keeps a gain margin of 1.07 to 1.19 on this amplifier and
       starts, so the dead case is 600 kOhm (0.75 to 0.83).
     - the rows clk_ok_reached and dead_crystal_faults of signoff/ldo.toml
       at tt, ss_cold and ff_hot (System, Section 3)
   * - 22
     - the co-simulated load step cannot fail
     - The step's lowest VOUT stays above the 0.9 V falling pg level, so
       holding osc_en alone cannot fail, nor can the RTL fault that drops
       osc_en on a pg loss.
     - The step row counts osc_clk edges over 60 clk_ref cycles around the
       step against 60 fosc / fref, within one edge, with clk_ok held. A VIN
       dip in READY loses pg for 200 us, and osc_en must stay high while
       clk_ok falls and returns.
     - the rows edges_held, osc_en_held_* and clk_ok_returned_* of
       signoff/ldo.toml; the sequencer_drop_osc_en [[fault]], which must
       fail osc_en_held_tt
   * - 23
     - a linear model misses the load step
     - A pass device with one operating point's gp needs 3.3 V or 48 mV of
       gate swing for the step, so undershoot and settling miss by more
       than a factor of 2.
     - The model carries a pass device fitted to the dc sweep over
       saturation and triode, so gp, g2 and Rop follow the load, an
       exponential input pair whose tail acts only on a falling VOUT, and
       the two-node loop of the prediction model. It meets every target at
       tt, ss_cold and ff_hot, undershoot and settling included.
     - tests/vamodel.test (VOUT against VREF (R1 + R2) / R2, the parameter
       file's refusals, and the comparison at tt and 1.8 V); ``make
       check-model`` in ``.ci/run`` at tt, 1.8 V and 3.3 V
   * - 27
     - the disabled LDO draws current
     - With EN low the cell draws 27.4 uA at VIN 1.8 V and 140.9 uA at
       3.3 V (tt, 27 C, schematic), because XMSE holds xst at VIN, so XMS1
       pulls pbias down against XMD2.
     - None yet. No row of the specification holds the off state, and the
       system ties EN high. It stands on signoff/pending.
     - the model's off-state sweep (LDO Model) and an operating point of
       cells/ldo.spice with EN at 0 V
