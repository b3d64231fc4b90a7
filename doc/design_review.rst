=============
Design Review
=============

1 Design review of the architecture plan
========================================

Design review of the architecture plan records one review of the
architecture plan (rimtune architecture), made before any design work, and
its ten findings with their changes to the plan. This section is the
project's own table of those findings. The cover column was checked against
the repository by listing its files and reading the cell, the benches and the
sign-off configuration. Of the tests, only tests/op.test was run for this
document (``tclsh tests/op.test``, 4 passed and 0 failed). A cover marked
pending is not built yet.

The findings are listed below in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 3 14 22 6 22 14 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Cover now
   * - 1
     - res_xhigh_po gives a second DC solution
     - A plain operating point at tt, 27 C, VIN 1.8 V and 1 uA converges with
       VOUT above VIN and the feedback node far outside the rails, and ngspice
       gives no warning.
     - high
     - ``.nodeset`` on VOUT and VSNS in every deck and bench. The tool's
       operating-point reader refuses a node more than 0.1 V outside the rails
       and a VOUT more than 50 mV from 1.2 V.
     - tests/op.test with this case, and the nodeset of every bench
     - tests/op.test exists and passed. The dc, loop and step benches set the
       nodeset. On the extracted netlist the divider's resistor segments give
       further false points that the nodeset alone does not avoid, so the
       loop and step benches reject a point outside the rails, off the
       divider ratio or not at rest and solve it again (tests/rails.test),
       and the dc bench powers up from 0 V instead (tests/dc.test). The
       reader is pending with the rest of the tool.
   * - 2
     - Rc shorted does not fail the phase-margin row
     - With Rc at or below 1/gp the resistor only cancels the right-half-plane
       zero, so shorting it leaves the margin above 45 degrees and the planted
       fault cannot catch.
     - high
     - Rc carries the margin with its zero near the light-load unity-gain
       frequency, Cc shrinks to a few pF, and the sizing prints the margin
       predicted with Rc = 0 before layout.
     - the Rc-shorted fault on spec:phase_margin, and the sizing's Rc = 0
       printout
     - Pending, as neither the fault nor the sizing code is built. LDO Hand
       Sizing, Section 4.1, records that the hand-sized cell keeps more than
       45 degrees with Rc shorted at tt light load because the differentiator
       carries much of the margin (read here, not rerun). For the second
       sizing, LDO Hand Sizing, Section 6, gives 66.5 to 100.2 degrees with
       Rc shorted at tt on the schematic, so the fault still would not catch.
   * - 3
     - The sequencer is powered by the rail it enables
     - At power-up the sequencer on VOUT holds ldo_en low, EN low keeps the
       pass gate at VIN, and VOUT stays at 0 V. The co-simulation hides this
       because its digital model has an ideal supply.
     - high
     - The LDO starts from VIN alone with EN tied high. The sequencer runs on
       VOUT, sequences only the oscillator and is held in reset by a
       power-on reset on VOUT. ldo_en is removed.
     - co-simulation from VIN = 0 V with the sequencer held in reset
     - Pending (no sequencer or co-simulation). The LDO's own start from VIN
       with EN tied high is shown in Section 2.1.
   * - 4
     - A fast VIN ramp drives VOUT above 1.8 V
     - VIN rises from 0 V to 3.3 V in 10 us with EN high and VOUT follows it
       above the rating of the 1.8 V devices on VOUT.
     - high
     - The EN switch holds the pass gate at VIN until a VIN-domain power-on
       reset and bias-ready release it. The row startup_peak (at most 1.8 V)
       was added to the specification table.
     - the startup bench and the startup_peak row at 9 corners, VIN 1.8 V and
       3.3 V
     - The row is in the specification table, and the hold switch XMH with
       its power-on reset and bias-ready is in the cell. The startup bench is
       pending. Section 2.1 finds the 10 us ramp within the row but EN rising
       at VIN 3.3 V far above it. On the second sizing, Section 3.1 finds the
       same, with 1.31 V to 2.35 V for a 100 ns EN edge and 2.16 V to 3.43 V
       for a 10 us EN edge.
   * - 5
     - An allowed load step drops power-good and restarts the crystal
     - A load step with the allowed undershoot takes VOUT below a 90 %
       power-good level, the sequencer drops osc_en, and the crystal needs
       hundreds of milliseconds to start again.
     - medium
     - pg rises at 1.0 V and falls at 0.9 V and is deglitched over clk_ref
       cycles. A loss of pg in READY drops clk_ok but keeps osc_en.
     - Icarus cases with pg pulses one cycle shorter and one longer than the
       deglitch, and a co-simulated load step in READY
     - Pending (no sequencer).
   * - 6
     - The half-width fault cannot catch at the planned pass width
     - At ss, -40 C and VIN 1.8 V the load regulation of a pass device several
       hundred um wide barely changes when it is halved. It rises steeply only
       near 35 um.
     - medium
     - Pass width of 35 um to 60 um. The sizing finds the width at which load
       regulation reaches 10 mV and prints whether the sized width stays below
       twice that. Undershoot is met by the transient path, not by width.
     - the half-width fault, and the sizing printout
     - Pending, as the fault, the load bench and the sizing code are not
       built. The cell draws the pass device 50 um wide.
   * - 7
     - The divider's mismatch breaks the VOUT budget
     - Divider halves of res_xhigh_po drawn 0.35 um wide use most of the 36 mV
       window on their own, so a 40-sample set is likely to fail once the OTA
       offset is added.
     - high
     - Divider halves drawn 1.41 um wide. The window is split into 9 mV for
       line, load and gain and 27 mV for 3.5 sigma of random error, which
       holds the OTA offset to 3.6 mV sigma.
     - the vout_mismatch row with 40 samples
     - The cell draws the divider 1.41 um wide, and the vout_mismatch row and
       the dc bench are in the sign-off configuration. The row was not run for
       this document.
   * - 8
     - The undershoot floor is far above the plan's estimate
     - The pass device's VSG change from 3 uA to 203 uA is larger than the plan
       assumed and above the 150 mV of the row, because its subthreshold slope
       is poor and it leaves weak inversion at 200 uA.
     - high
     - A transient path budgeted by charge, as a class-AB sink of at least
       20 uA peak at 125 C and -40 C within 0.5 uA static.
     - the undershoot row, and the transient-path study
     - The undershoot row and the step bench are in the sign-off
       configuration. The study is recorded in Transient Path Study and its
       differentiator is in the cell. The first sizing missed the row after
       extraction with 162.6 mV, with a peak sink of about 2 uA rather than
       20 uA. The second sizing meets it after extraction with 148.2 mV at
       worst, a margin of 1.8 mV (Transient Path Study, Section 6).
   * - 9
     - Model loading nearly fills the CI budget
     - Every deck that loads the kit library pays a fixed start-up time, and
       the planned prediction step and a re-simulating swapped-pole check
       would need hundreds of such starts.
     - medium
     - One ngspice process per corner with every load point in one netlist,
       stored measurements reused while the netlist is unchanged, fault reruns
       counted, and the budget corrected from a timed full run.
     - the timed first CI run on 2 cores
     - Partly done. The first CI run on a clean clone, on 2 cores with an
       empty HOME at commit 6272398, took 8 min 51 s in all, with one whole
       signoff run. The prediction step and the fault reruns are not built,
       so the budget has not been corrected from a run that holds them.
   * - 10
     - The Pierce bias misses the gain margin at 125 C
     - nfet_01v8 at the planned bias loses transconductance at 125 C, so the
       gain margin falls below 5.
     - low
     - Size from the 125 C table with the feedback resistor included, with a
       1:4 bias mirror to stay within the 500 nA supply row.
     - the gain_margin and supply rows of pierce
     - The rows are in the oscillator's specification table. The amplifier,
       its benches and its sign-off configuration are pending.

2 Second review of the plan
===========================

A second review of the plan raised four cases. Each was simulated on the
schematic of the first sizing (cells/ldo.spice at commit 29c220d) in ngspice-45 with the kit's
combined library at one thread a run and three runs at once. Every figure in
this section was printed by the command below, run from the project root. The
script writes one deck a case to build/review/CASE/run.sp from the study decks
review_startup.sp, review_vin_step.sp, review_probe.sp and review_iq.sp in
benches/study, and each table names the deck of each figure within
build/review, as the script wrote it for the first sizing. Section 3 repeats
the runs on the second sizing, and the script now writes the decks of that
sizing to the same places. A deck that starts
from an operating point is refused when VOUT is more than 50 mV from 1.2 V or
the feedback node is outside the rails, and none was refused.

::

    tclsh benches/study/review.tcl

The status of each case is given below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Case
     - Status
     - In brief
   * - 1 Start-up from zero
     - fixed; EN edge still open
     - VOUT reaches 1.2 V and the bias starts in every run, and a 10 us VIN
       ramp stays within 1.8 V. The dc bench now reaches its operating point
       by powering up from 0 V at every corner, so a regulator that does not
       start fails the vout row. EN rising with a 100 ns edge at VIN 3.3 V
       drives VOUT to 2.73 V or more at every corner, which stays open on the
       pending list under startup_peak.
   * - 2 VIN step in regulation
     - still open
     - 0.33 V/us keeps VOUT at 1.366 V or less. A 1 us edge drives it to
       1.98 V to 2.12 V.
   * - 3 Fast inner loop through the transient path
     - wrong
     - No run swings back after a small load step, at margins of 79.5 to
       122.8 degrees.
   * - 4 Quiescent current with the resistor temperature correction
     - already handled
     - 5.59 uA with every res_xhigh_po at 0.77 of its value, against 6 uA. The
       bias follows the weak-inversion law.

2.1 Start-up from zero
----------------------

The start-up node xst has no pull-up of its own once EN is high. It is held at
VIN by XMSE while EN is low, and otherwise only the MOS capacitor XMSC couples
it up with VIN. The case asks whether VOUT still reaches 1.2 V and whether the
beta multiplier leaves its zero state.

Every run starts with every node at 0 V (``uic``, no nodeset). With EN tied
high, VIN and EN ramp together from 0 V to the final VIN. With EN rising, VIN
ramps in 10 us with EN low and EN rises at 100 us with a 100 ns edge. There is
no load and no load capacitor, and the 0.6 V reference is present from the
start. The peak is the highest VOUT of the whole run. The end level is VOUT
averaged over the last 5 us of the run, which is 295 us to 300 us after the
start of a 10 us or 3 us ramp, 195 us to 200 us after EN starts to rise, and
1295 us to 1300 us after the start of a 1 ms ramp. The start time runs from the
start of the ramp or of the EN edge to the first time VOUT reaches 1.164 V.
nbias and the supply current are read over the same last 5 us.

The cases of the review gave the figures below.

==============  ======  =====  ======  ======  =======  ======  =======  ======================================
Start           Corner  VIN    Peak    End     Start    nbias   Supply   Deck
                        V      V       V       us       V       uA
==============  ======  =====  ======  ======  =======  ======  =======  ======================================
ramp 10 us      ss -40  1.8    1.201   1.201   11.68    0.875   3.13     startup_ss_cold_1v8_ramp/run.sp
ramp 10 us      ss -40  3.3    1.339   1.200   6.18     0.880   3.30     startup_ss_cold_3v3_ramp/run.sp
ramp 10 us      tt 27   1.8    1.217   1.202   9.38     0.763   3.50     startup_tt_1v8_ramp/run.sp
ramp 10 us      tt 27   3.3    1.330   1.200   5.53     0.768   3.68     startup_tt_3v3_ramp/run.sp
ramp 10 us      ff 125  1.8    1.545   1.203   7.19     0.615   4.10     startup_ff_hot_1v8_ramp/run.sp
ramp 10 us      ff 125  3.3    1.323   1.202   4.43     0.620   4.32     startup_ff_hot_3v3_ramp/run.sp
EN, 100 ns      ss -40  1.8    1.201   1.201   6.58     0.875   3.13     startup_ss_cold_1v8_en/run.sp
EN, 100 ns      ss -40  3.3    2.734   1.200   0.075    0.880   3.30     startup_ss_cold_3v3_en/run.sp
EN, 100 ns      tt 27   1.8    1.202   1.202   6.06     0.763   3.50     startup_tt_1v8_en/run.sp
EN, 100 ns      tt 27   3.3    2.739   1.200   0.081    0.768   3.68     startup_tt_3v3_en/run.sp
EN, 100 ns      ff 125  1.8    1.776   1.203   0.107    0.615   4.10     startup_ff_hot_1v8_en/run.sp
EN, 100 ns      ff 125  3.3    2.826   1.202   0.084    0.620   4.32     startup_ff_hot_3v3_en/run.sp
==============  ======  =====  ======  ======  =======  ======  =======  ======================================

Three further starts were run at each corner to bound the case, a 3 us VIN
ramp to 3.3 V, an EN edge of 10 us at VIN 3.3 V, and a 1 ms VIN ramp to
1.8 V. Their figures are below.

==============  ======  =====  ======  ======  =======  ======  =======  ======================================
Start           Corner  VIN    Peak    End     Start    nbias   Supply   Deck
                        V      V       V       us       V       uA
==============  ======  =====  ======  ======  =======  ======  =======  ======================================
ramp 3 us       ss -40  3.3    1.676   1.200   2.00     0.880   3.30     startup_ss_cold_3v3_ramp3u/run.sp
ramp 3 us       tt 27   3.3    1.830   1.200   1.81     0.768   3.68     startup_tt_3v3_ramp3u/run.sp
ramp 3 us       ff 125  3.3    1.894   1.202   1.53     0.620   4.32     startup_ff_hot_3v3_ramp3u/run.sp
EN, 10 us       ss -40  3.3    2.447   1.200   5.59     0.880   3.30     startup_ss_cold_3v3_en10u/run.sp
EN, 10 us       tt 27   3.3    1.996   1.200   6.05     0.768   3.68     startup_tt_3v3_en10u/run.sp
EN, 10 us       ff 125  3.3    2.969   1.202   6.66     0.620   4.32     startup_ff_hot_3v3_en10u/run.sp
ramp 1 ms       ss -40  1.8    1.639   1.201   779.3    0.875   3.13     startup_ss_cold_1v8_ramp1m/run.sp
ramp 1 ms       tt 27   1.8    1.598   1.202   647.7    0.763   3.50     startup_tt_1v8_ramp1m/run.sp
ramp 1 ms       ff 125  1.8    1.552   1.203   647.4    0.615   4.10     startup_ff_hot_1v8_ramp1m/run.sp
==============  ======  =====  ======  ======  =======  ======  =======  ======================================

VOUT reaches 1.2 V in every run and ends between 1.200 V and 1.203 V. The beta
multiplier leaves its zero state in every run, with nbias at 0.615 V to 0.880 V,
xst below 40 uV and a supply current of 3.13 uA to 4.32 uA at the end. During
a ramp with EN high, xst rose by coupling alone to 0.79 V to 1.38 V in the 10 us
and 3 us ramps and to 0.36 V to 0.97 V in the 1 ms ramps, which was enough to
start the bias each time. Ramps slower than 1 ms were not run.

The 10 us ramp of the startup_peak row stays within 1.8 V at every corner run,
with 1.545 V as the highest peak (ff, 125 C, VIN 1.8 V). A 3 us ramp to 3.3 V
exceeds 1.8 V at tt (1.830 V) and at ff, 125 C (1.894 V). The 1 ms ramp to
1.8 V peaks at 1.55 V to 1.64 V, so VOUT rises up to 0.44 V past 1.2 V before
the loop takes over.

EN rising at VIN 3.3 V fails at every corner, with 2.734 V to 2.826 V for a
100 ns edge and 1.996 V to 2.969 V for a 10 us edge. At VIN 1.8 V the 100 ns
edge reaches 1.776 V at ff, 125 C. The gate release (rel above half of VIN)
comes 0.073 us to 0.084 us after the 100 ns edge starts at VIN 3.3 V, and VOUT
enters the 3 % window within 3 ns of it. At that moment nbias overshoots to
1.31 V to 1.41 V against its settled 0.62 V to 0.88 V, so the OTA tail and the
transient-path sinks, which are biased from nbias, run far above their settled
currents just as the gate is released. The release and the nbias peak are
printed by the same decks as t_release_us and nbias_peak_v.

The concern of the case, a regulator that never starts yet passes every row,
is closed in the sign-off benches. The dc bench ramps VIN and EN together from
0 V over 50 us and reads VOUT and the supply current after 300 us, so a bias
that stays in its zero-current state leaves VOUT near 0 V and fails the vout
row at every corner. The startup bench, not built yet, carries the rule of
the case on the pending list.

The EN edge at VIN 3.3 V is still open. The pass gate should be released only after nbias has
settled, by delaying the release a few microseconds after xst falls (for
example with a small current charging a MOS capacitor ahead of the release
NOR), and the start-up kick of XMS1 should be limited so that nbias does not
overshoot. The 3 us ramp is likely to need the fix of Section 2.2 as well. The
startup bench must run EN rising at VIN 3.3 V as well as the ramp of the row.

2.2 VIN step in regulation
--------------------------

VIN was settled at 1.8 V with the nodeset on VOUT and VSNS, a 1 uA load, no
load capacitor and EN tied to VIN. At 20 us VIN rises to 3.3 V over 4.5 us
(0.33 V/us, the rate of the case), 2 us (0.75 V/us) or 1 us (1.5 V/us). The
peak is the highest VOUT in the 100 us after the edge. The limit in question is
the 1.8 V rating of the devices on VOUT, for which the specification has no row
of its own.

The peaks are listed below.

======  =====  =======  ======  ======  ======  ============================
Corner  Edge   Slew     Before  Peak    Rise    Deck
        us     V/us     V       V       mV
======  =====  =======  ======  ======  ======  ============================
ss -40  4.5    0.33     1.201   1.366   164.7   vin_step_ss_cold_4u5/run.sp
ss -40  2      0.75     1.201   1.852   651.1   vin_step_ss_cold_2u/run.sp
ss -40  1      1.5      1.201   2.124   923.1   vin_step_ss_cold_1u/run.sp
tt 27   4.5    0.33     1.201   1.361   159.7   vin_step_tt_4u5/run.sp
tt 27   2      0.75     1.201   1.756   554.2   vin_step_tt_2u/run.sp
tt 27   1      1.5      1.201   2.069   867.9   vin_step_tt_1u/run.sp
ff 125  4.5    0.33     1.203   1.359   156.5   vin_step_ff_hot_4u5/run.sp
ff 125  2      0.75     1.203   1.638   435.5   vin_step_ff_hot_2u/run.sp
ff 125  1      1.5      1.203   1.979   775.9   vin_step_ff_hot_1u/run.sp
======  =====  =======  ======  ======  ======  ============================

At the rate of the case VOUT stays at 1.366 V or below at every corner run.
At 0.75 V/us it reaches 1.852 V at ss, -40 C, and at 1.5 V/us it exceeds 1.8 V
at all three corners. The settled VOUT 100 us after the step differs from the
level before it by -1.06 mV to -1.13 mV (95 us to 100 us after the edge
starts). The rise grows with the slew rate,
which points to the pass gate lagging the VIN edge.

The case is still open for edges of 0.75 V/us and faster. A capacitor from VIN
to the pass gate, sized against the gate's capacitance to VOUT and VSS, would
let the gate follow a VIN edge. Without it the datasheet must limit the VIN
slew rate to 0.33 V/us, with these runs as the evidence.

2.3 Fast inner loop through the transient path
----------------------------------------------

The loop bench's Tian probe opens the loop only between VOUT and VSNS. The
transient path (XCD1 to XCD4 from VOUT into ds, and XMX1 onto the pass gate)
stays closed inside the measured loop, so a poorly damped inner loop could
ring while the margin reads high. The probe deck is a copy of the loop bench
that then steps the load by 10 % of its value (1 uA to 1.1 uA, or 20 uA to
22 uA) with 100 ns edges at 100 us and back at 250 us. A step of 10 % keeps the
1 uA point small-signal and positive. All runs are at VIN 1.8 V.

The ringing ratio is the second peak of the deviation over the first peak of
the same sign, measured from the level settled at the end of each 150 us
window, and the larger of the two edges is given. A swing smaller than a
thousandth of the first peak counts as none. On a computed load-step response
with the damping of a 45-degree loop the detector gives 0.0544, printed as
ring_detector_check = 0.054388.

A loop of an integrator and one pole is the reference. Its phase margin sets
the closed-loop damping z, and successive peaks of one sign are one damped
period apart.

::

    tan(PM) = 2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2)

    PM = 45 deg:  6 z^2 = sqrt(1 + 4 z^4),  so 32 z^4 = 1 and z = 0.4204

    ratio = exp(-2 pi z / sqrt(1 - z^2))
          = exp(-2 pi x 0.4204 / 0.9073) = exp(-2.911) = 0.0544

    z = 1 at PM = 76.3 deg, above which the reference does not swing back

The script prints the 45-degree figures as damping_45deg = 0.420448 and
ring_ratio_45deg = 0.054388. The margins and ratios are listed below, with the
ratio of the reference at the same margin.

=======  =====  =====  ======  =====  ========  =====  =========  ==========================
Corner   Load   Cload  PM      ugf    First     Ring   Reference  Deck
                       deg     kHz    peak uV
=======  =====  =====  ======  =====  ========  =====  =========  ==========================
ss -40   1u     0      119.5   200.8  712.0     0      0          probe_ss_cold_1u_c0/run.sp
ss -40   1u     50p    90.4    187.8  466.2     0      0          probe_ss_cold_1u_c50p/run.sp
ss -40   20u    0      122.8   208.0  2167      0      0          probe_ss_cold_20u_c0/run.sp
ss -40   20u    50p    117.8   210.6  1881      0      0          probe_ss_cold_20u_c50p/run.sp
tt 27    1u     0      116.7   181.4  890.9     0      0          probe_tt_1u_c0/run.sp
tt 27    1u     50p    85.6    166.7  558.7     0      0          probe_tt_1u_c50p/run.sp
tt 27    20u    0      121.1   190.4  2504      0      0          probe_tt_20u_c0/run.sp
tt 27    20u    50p    116.0   192.9  2139      0      0          probe_tt_20u_c50p/run.sp
ff 125   1u     0      114.1   168.1  1160      0      0          probe_ff_hot_1u_c0/run.sp
ff 125   1u     50p    79.5    148.9  685.9     0      0          probe_ff_hot_1u_c50p/run.sp
ff 125   20u    0      119.3   177.3  3047      0      0          probe_ff_hot_20u_c0/run.sp
ff 125   20u    50p    113.7   179.7  2547      0      0          probe_ff_hot_20u_c50p/run.sp
=======  =====  =====  ======  =====  ========  =====  =========  ==========================

The first peak is that of the rising load edge. The margins of the copy agree
with the loop bench itself, which gave 116.71 degrees at 1 uA without and
85.592 degrees with 50 pF at tt, 27 C and VIN 1.8 V
(``signoff sim signoff/ldo.toml loop --schematic --corner tt``).

No run swings back after either edge, so no case has a margin above 45 degrees
with ringing worse than the 45-degree reference. Every margin is above 76.3
degrees, where the reference does not ring either, so the transient and the
probe agree. The case is wrong for this cell in these conditions. It was not
run at 200 uA or at VIN 3.3 V, and the ringing check is a study rather than a
bench of the sign-off.

2.4 Quiescent current with the resistor temperature correction
--------------------------------------------------------------

ngspice-45 does not apply the temperature coefficient of res_xhigh_po. The
resistance of XRB read from the operating point is 294.82 kOhm at ff, 27 C and
294.79 kOhm at ff, 125 C (iq_ff/run.sp and iq_ff_hot/run.sp). The kit model
gives the body tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 per K and
tc2 = 2.7e-6 per K squared about 25 C, so at 125 C the body falls to
1 - 0.247 + 0.027 = 0.780 of its value. The case uses 0.77, which is slightly
pessimistic.

The operating point at ff, 125 C, VIN 3.3 V and no load was split by the
devices whose source is on VIN. The OTA's share of the supply was split by its
sinks, the tail XMT and the transient-path sinks XMX2 and XMX3, whose sum
matches the current of the mirror loads within 0.1 nA. A copy of the cell with the body of
every res_xhigh_po shortened to 0.77 of its length (XRB, Rc and the divider)
gives the same split with the resistors of 125 C. The groups are listed below.

===============================  ===================================  =========  =========
Group                            Devices                              Drawn      At 0.77
                                                                      uA         uA
===============================  ===================================  =========  =========
divider (pass device)            XMP                                  1.531      1.995
beta multiplier core             XMB1, XMB2                           0.492      0.637
OTA tail                         XMT                                  1.465      1.898
transient path                   XMX2, XMX3                           0.507      0.656
start-up, reset, gate release    XMP1, XMP3, XMR1, XMIE1, XMSE,       0.319      0.404
                                 XMD2, XMH
remainder (leakage)              none                                 0.007      0.001
total                            VIN source                           4.322      5.590
===============================  ===================================  =========  =========

The drawn figures come from iq_ff_hot/run.sp and the others from
iq_ff_hot_r077/run.sp, whose cell is build/review/ldo_r077.spice. The pass
device leaks 0.55 nA with EN low in both, which is part of none of the groups.

The correction of the case scales the divider by 1/0.77 and every current
mirrored from the beta multiplier (core, tail, transient path and reset
branches, 2.783 uA together) by 1/0.77 or 1/0.77^2. It leaves alone the
0.008 uA of leakage, which is the remainder and the off switches XMIE1, XMSE,
XMD2 and XMH.

::

    weak inversion    1.531 / 0.77 + 2.783 / 0.77   + 0.008 = 1.988 + 3.614 + 0.008 = 5.61 uA
    strong inversion  1.531 / 0.77 + 2.783 / 0.5929 + 0.008 = 1.988 + 4.694 + 0.008 = 6.69 uA

The script prints these as iq_weak_ua = 5.61036 and iq_strong_ua = 6.69006.
The weak-inversion total is within the 6 uA budget and the strong-inversion
total is not.

The shortened copy decides between them. XRB fell to 0.770 of its value
(227.03 kOhm against 294.79 kOhm) and the core current rose by 1.296, the tail
by 1.295. The exponent of the law is ln(1.296) / ln(1 / 0.770) = 0.99, so the
beta multiplier follows the weak-inversion law here although gm/ID of XMB3 and
XMB4 is about 14 per V. The simulated total with the resistors of 125 C is
5.59 uA, 0.41 uA under the budget, which agrees with the weak-inversion sum.

The case is already handled, because the reserve of the quiescent budget
absorbs the correction. Three shares are exceeded within that total (OTA tail
1.90 uA against 1.5 uA, bias core 0.64 uA against 0.5 uA, transient path
0.66 uA against 0.5 uA). The quiescent row of the sign-off is judged with
resistors that do not change with temperature, so only this study shows the
margin of 0.41 uA.

2.5 Not run
-----------

The items below were left out of these runs.

* Every run is on the schematic. None is on the extracted netlist.
* Start-up was not run with a load, with a load capacitor, or with VIN ramps
  slower than 1 ms.
* The ringing check was not run at 200 uA, at VIN 3.3 V or at the corners with
  low or high passives.
* The quiescent split was run only at ff, 125 C and VIN 3.3 V, and the
  correction was applied only there.

3 Second review on the second sizing
====================================

The runs of Section 2 were repeated on the second sizing (LDO Hand Sizing,
Section 6) with the same command and the same decks, on the schematic in
ngspice-45, at one thread a run and three runs at once. The script took
2 min 37 s on 8 cores. Every figure of this section was printed by that run,
and every deck named below is in build/review. As before, no deck that starts
from an operating point was refused.

::

    tclsh benches/study/review.tcl

The status of each case on the second sizing is given below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Case
     - Status
     - In brief
   * - 1 Start-up from zero
     - fixed; EN edge still open
     - VOUT reaches 1.2 V and the bias starts in every run, and the 10 us VIN
       ramps stay within 1.8 V. EN rising in 100 ns at VIN 3.3 V peaks at
       1.31 V at ss, -40 C but 1.82 V at tt and 2.35 V at ff, 125 C. A 10 us
       EN edge at VIN 3.3 V is worse, 2.16 V to 3.43 V, above VIN at ff, 125 C.
       The row stays open on the pending list under startup_peak.
   * - 2 VIN step in regulation
     - still open
     - 0.33 V/us keeps VOUT at 1.375 V or less. A 1 us edge drives it to
       1.91 V to 2.08 V.
   * - 3 Fast inner loop through the transient path
     - wrong
     - No run swings back after a small load step, at margins of 76.8 to
       110.2 degrees.
   * - 4 Quiescent current with the resistor temperature correction
     - already handled
     - 5.89 uA with every res_xhigh_po at 0.77 of its value, against 6 uA. The
       bias follows the weak-inversion law.

3.1 Start-up from zero
----------------------

The starts and the figures are defined as in Section 2.1. The cases of the
review gave the figures below.

==============  ======  =====  ======  ======  =======  ======  =======  ======================================
Start           Corner  VIN    Peak    End     Start    nbias   Supply   Deck
                        V      V       V       us       V       uA
==============  ======  =====  ======  ======  =======  ======  =======  ======================================
ramp 10 us      ss -40  1.8    1.202   1.202   17.36    0.875   3.31     startup_ss_cold_1v8_ramp/run.sp
ramp 10 us      ss -40  3.3    1.293   1.200   6.48     0.880   3.50     startup_ss_cold_3v3_ramp/run.sp
ramp 10 us      tt 27   1.8    1.202   1.202   15.34    0.763   3.70     startup_tt_1v8_ramp/run.sp
ramp 10 us      tt 27   3.3    1.288   1.201   5.97     0.768   3.90     startup_tt_3v3_ramp/run.sp
ramp 10 us      ff 125  1.8    1.288   1.204   7.95     0.615   4.33     startup_ff_hot_1v8_ramp/run.sp
ramp 10 us      ff 125  3.3    1.315   1.202   5.20     0.620   4.55     startup_ff_hot_3v3_ramp/run.sp
EN, 100 ns      ss -40  1.8    1.202   1.202   12.91    0.875   3.31     startup_ss_cold_1v8_en/run.sp
EN, 100 ns      ss -40  3.3    1.307   1.200   0.095    0.880   3.50     startup_ss_cold_3v3_en/run.sp
EN, 100 ns      tt 27   1.8    1.202   1.202   10.08    0.763   3.70     startup_tt_1v8_en/run.sp
EN, 100 ns      tt 27   3.3    1.817   1.201   0.097    0.768   3.90     startup_tt_3v3_en/run.sp
EN, 100 ns      ff 125  1.8    1.294   1.204   0.213    0.615   4.33     startup_ff_hot_1v8_en/run.sp
EN, 100 ns      ff 125  3.3    2.353   1.202   0.100    0.620   4.55     startup_ff_hot_3v3_en/run.sp
==============  ======  =====  ======  ======  =======  ======  =======  ======================================

The three further starts of Section 2.1 gave the figures below.

==============  ======  =====  ======  ======  =======  ======  =======  ======================================
Start           Corner  VIN    Peak    End     Start    nbias   Supply   Deck
                        V      V       V       us       V       uA
==============  ======  =====  ======  ======  =======  ======  =======  ======================================
ramp 3 us       ss -40  3.3    3.668   3.659   1.42     0.880   -2908    startup_ss_cold_3v3_ramp3u/run.sp
ramp 3 us       tt 27   3.3    1.660   1.201   1.55     0.768   3.90     startup_tt_3v3_ramp3u/run.sp
ramp 3 us       ff 125  3.3    1.692   1.202   1.39     0.620   4.55     startup_ff_hot_3v3_ramp3u/run.sp
EN, 10 us       ss -40  3.3    2.155   1.200   5.58     0.880   3.50     startup_ss_cold_3v3_en10u/run.sp
EN, 10 us       tt 27   3.3    3.286   1.201   6.01     0.768   3.90     startup_tt_3v3_en10u/run.sp
EN, 10 us       ff 125  3.3    3.432   1.202   5.65     0.620   4.55     startup_ff_hot_3v3_en10u/run.sp
ramp 1 ms       ss -40  1.8    1.661   1.202   677.5    0.875   3.31     startup_ss_cold_1v8_ramp1m/run.sp
ramp 1 ms       tt 27   1.8    1.623   1.202   647.6    0.763   3.70     startup_tt_1v8_ramp1m/run.sp
ramp 1 ms       ff 125  1.8    1.583   1.204   647.4    0.615   4.33     startup_ff_hot_1v8_ramp1m/run.sp
==============  ======  =====  ======  ======  =======  ======  =======  ======================================

The 3 us ramp at ss, -40 C is not a solution of the circuit. It ends with VOUT
at 3.659 V, above VIN, the pass gate at -0.008 V and VIN sinking 2.9 mA, which
no device of the cell can do. The same deck with the largest time step cut from
10 ns to 1 ns (run_1n.sp beside run.sp, written by hand from it and run with
``ngspice -b run_1n.sp``) peaks at 1.627 V and ends at 1.200 V with 3.50 uA
from VIN, which is taken as the figure of that start. The script itself still
runs at 10 ns and still prints the false figure. A sign-off startup bench must
reject an end state outside the rails in the same way as the operating-point
guard does.

Leaving that run aside, VOUT reaches 1.2 V in every run and ends between
1.200 V and 1.204 V, with nbias at 0.615 V to 0.880 V and a supply current of
3.31 uA to 4.55 uA. The 10 us ramp of the startup_peak row peaks at 1.202 V to
1.315 V, and the 100 ns EN edge at VIN 1.8 V at 1.202 V to 1.294 V, so both
stay within 1.8 V at every corner run. The start is slower than on the first
sizing, up to 17.4 us to reach the window after a 10 us ramp against 11.7 us.
The nbias bypass of the second sizing, which the bias current must charge, is
the likely cause; that was not checked.

EN rising at VIN 3.3 V still fails at tt and ff, 125 C: 1.817 V and 2.353 V
for a 100 ns edge, and 3.286 V and 3.432 V for a 10 us edge. The slower EN
edge is the worse one. The waveform of the 10 us edge at ff, 125 C (the same
deck with ``wrdata`` of the internal nodes from 100 us to 120 us, wave.sp in
startup_ff_hot_3v3_en10u, run the same way) shows why, and is summarised
below.

* From 104.5 us, with EN at 1.5 V, enb falls through the inverter's threshold
  and the bias core starts. nbias overshoots to 1.31 V within 0.5 us.
* rel is still low, so XMH still holds the gate, but the OTA tail at that
  nbias pulls the gate down to 2.64 V against it. The pass device conducts and
  VOUT rises to 1.93 V before the release.
* At 106.6 us rel rises, XMH lets go, and the gate falls to 0.50 V. VOUT reaches
  3.30 V.
* The loop then drives the gate back to 2.97 V within 0.75 us, and the rise of
  rcc couples VOUT through Cc to 3.432 V at 107.8 us, above VIN. VOUT then
  falls at about 0.2 V/us through the divider and the loop.

The hold switch XMH (1 um by 0.5 um) is too weak against the OTA once nbias
runs ahead of the release, so the gate is not held at VIN during the start.
The fix of Section 2.1 still applies, and in addition the OTA tail must stay
off, or the hold switch must win, until the release. Neither is built; the
row stays open.

3.2 VIN step in regulation
--------------------------

The runs are those of Section 2.2. The peaks are listed below.

======  =====  =======  ======  ======  ======  ============================
Corner  Edge   Slew     Before  Peak    Rise    Deck
        us     V/us     V       V       mV
======  =====  =======  ======  ======  ======  ============================
ss -40  4.5    0.33     1.201   1.375   173.6   vin_step_ss_cold_4u5/run.sp
ss -40  2      0.75     1.201   1.752   550.7   vin_step_ss_cold_2u/run.sp
ss -40  1      1.5      1.201   2.078   876.2   vin_step_ss_cold_1u/run.sp
tt 27   4.5    0.33     1.202   1.368   166.3   vin_step_tt_4u5/run.sp
tt 27   2      0.75     1.202   1.653   451.6   vin_step_tt_2u/run.sp
tt 27   1      1.5      1.202   2.015   813.5   vin_step_tt_1u/run.sp
ff 125  4.5    0.33     1.203   1.365   161.5   vin_step_ff_hot_4u5/run.sp
ff 125  2      0.75     1.203   1.555   351.6   vin_step_ff_hot_2u/run.sp
ff 125  1      1.5      1.203   1.914   711.1   vin_step_ff_hot_1u/run.sp
======  =====  =======  ======  ======  ======  ============================

At the rate of the case VOUT stays at 1.375 V or below. At 0.75 V/us it
stays below 1.8 V at the three corners, unlike the first sizing, and at
1.5 V/us it exceeds 1.8 V at all three. The settled VOUT differs from the level
before the step by -1.40 mV to -1.47 mV. The case is still open for edges of
1.5 V/us, on the pending list under vin_step, and the remedy of Section 2.2
stands.

3.3 Fast inner loop through the transient path
----------------------------------------------

The runs are those of Section 2.3. The margins and ratios are listed below.

=======  =====  =====  ======  =====  ========  =====  =========  ==========================
Corner   Load   Cload  PM      ugf    First     Ring   Reference  Deck
                       deg     kHz    peak uV
=======  =====  =====  ======  =====  ========  =====  =========  ==========================
ss -40   1u     0      107.3   173.7  561.9     0      0          probe_ss_cold_1u_c0/run.sp
ss -40   1u     50p    85.4    159.9  416.8     0      0          probe_ss_cold_1u_c50p/run.sp
ss -40   20u    0      110.2   178.3  1740      0      0          probe_ss_cold_20u_c0/run.sp
ss -40   20u    50p    106.2   177.6  1553      0      0          probe_ss_cold_20u_c50p/run.sp
tt 27    1u     0      106.0   160.7  712.3     0      0          probe_tt_1u_c0/run.sp
tt 27    1u     50p    81.8    146.2  506.4     0      0          probe_tt_1u_c50p/run.sp
tt 27    20u    0      109.5   166.1  2021      0      0          probe_tt_20u_c0/run.sp
tt 27    20u    50p    105.4   165.5  1782      0      0          probe_tt_20u_c50p/run.sp
ff 125   1u     0      104.6   151.6  934.3     0      0          probe_ff_hot_1u_c0/run.sp
ff 125   1u     50p    76.8    133.7  628.9     0      0          probe_ff_hot_1u_c50p/run.sp
ff 125   20u    0      108.9   157.6  2483      0      0          probe_ff_hot_20u_c0/run.sp
ff 125   20u    50p    104.1   156.9  2154      0      0          probe_ff_hot_20u_c50p/run.sp
=======  =====  =====  ======  =====  ========  =====  =========  ==========================

No run swings back after either edge. Every margin is above 76.3 degrees, the
margin above which the reference of Section 2.3 does not swing back either, by
0.5 degree at ff, 125 C, 1 uA and 50 pF. The case is wrong for the second
sizing in these conditions too, with the limits of Section 2.3.

3.4 Quiescent current with the resistor temperature correction
--------------------------------------------------------------

The split of Section 2.4 on the second sizing is given below, drawn and with
every res_xhigh_po at 0.77 of its value, at ff, 125 C, VIN 3.3 V and no load.

===============================  ===================================  =========  =========
Group                            Devices                              Drawn      At 0.77
                                                                      uA         uA
===============================  ===================================  =========  =========
divider (pass device)            XMP                                  1.545      1.959
beta multiplier core             XMB1, XMB2                           0.492      0.637
OTA tail                         XMT                                  1.465      1.898
transient path                   XMX2, XMX3                           1.008      1.304
start-up, reset, gate release    XMP1, XMP3, XMR1, XMIE1, XMSE,       0.074      0.093
                                 XMD2, XMH
remainder                        none                                 -0.037     -0.001
total                            VIN source                           4.546      5.890
===============================  ===================================  =========  =========

The drawn figures come from iq_ff_hot/run.sp and the others from
iq_ff_hot_r077/run.sp. The remainder is negative on the drawn cell by 37 nA,
so the groups add up to more than the VIN source there. Its origin was not
traced; it is within 1 % of the total.

The script prints the corrected sums as iq_weak_ua = 5.91536 and
iq_strong_ua = 7.09411. XRB fell to 0.770 of its value (227.04 kOhm against
294.79 kOhm), the core current rose by 1.296 and the tail by 1.295, so the
exponent of the law is 0.99 and the bias follows the weak-inversion law, with
gm/ID of XMB3 and XMB4 at 13.8 to 13.9 per V. The simulated total with the
resistors of 125 C is 5.89 uA, 0.11 uA under the 6 uA budget.

The case stays already handled, with a margin a quarter of the first sizing's.
The transient path now takes 1.30 uA at 0.77 against its 0.5 uA share, paid for
by the start-up and reset branches and by the reserve. Any further current in
the cell must be checked against this figure.

3.5 Not run
-----------

The items of Section 2.5 were left out again. In addition, the 3 us ramp at
ss, -40 C was run at 1 ns only by hand, and the EN edges were not run with a
load or a load capacitor.

4 Loop set by the transient path
================================

The block is specified as a single stage with series Rc-Cc Miller
compensation, whose poles and zero the Rc-Cc model of "Effect of R-C
Compensation on Switching Regulation of CMOS Low Dropout Regulator" (Section
2.1) predicts. In the second sizing the sense capacitors XCD1 to XCD4 fed the
common-gate device XMX1, whose drain was the pass gate, so at small signal
they formed a current-buffer compensation path from VOUT to the gate that the
model does not hold. The finding was raised on the second sizing with loop
runs of the loop bench on the schematic at tt, ss_cold and ff_hot, VIN
1.8 V, 1 uA and 200 uA, 0 pF and 50 pF, on copies of cells/ldo.spice with one
change each. Its figures are listed below.

==========================================  ==========  ==================  ================
Copy of the second sizing                   Worst PM    PM range            UGF range
==========================================  ==========  ==================  ================
as committed                                76.8 deg    76.8 to 109.2 deg   134 to 174 kHz
Rc shorted                                  64.3 deg    64.3 to 99.8 deg    143 to 174 kHz
XCC1 to XCC3 removed (no Cc at all)         90.9 deg    90.9 to 126.8 deg   282 to 389 kHz
XCD1 to XCD4 removed                        51.3 deg    51.3 to 146.1 deg   188 to 764 kHz
XCD removed and Rc shorted                  28.3 deg    28.3 to 87.8 deg    182 to 376 kHz
==========================================  ==========  ==================  ================

A loop that stays stable with no Cc at all is not set by Cc and Rc. The
severity is high, because the prediction model and the Rc-shorted fault both
rest on Rc and Cc setting the loop.

The third sizing (LDO Hand Sizing, Section 7) moves the transient path into
the OTA tail, where it acts in common mode, and sizes Rc and Cc so that beta G
Rc stays near 0.5. ``tclsh benches/study/loop_isolation.tcl`` covers the
finding. On the schematic, at the 108 points of the phase_margin row, opening
the sense capacitors moves the margin by 8.23 degrees at most and the
crossover by a factor of 1.111 at most, and Rc shorted brings 5 of the 18
points at 1 uA and 50 pF below 45 degrees. The change loses the undershoot row
at the hot corners, 192.9 mV at worst after extraction (Transient Path Study,
Section 7), which stands on the pending list.

5 Start-up, EN edge and VIN step on the start-up repair
=======================================================

The start-up repair (LDO Hand Sizing, Section 8) was judged with three
benches of the sign-off configuration, all on the extracted layout at the
nine corners. The startup bench ramps VIN from 0 V in 10 us with EN tied to
VIN, the enable bench raises EN in 100 ns or 10 us after VIN has settled at
3.3 V, and the vinstep bench raises VIN from 1.8 V to 3.3 V at 0.33 V/us or
1.5 V/us at 1 uA or 200 uA once the regulator has started. Each starts every
node at 0 V and prints its peak only when VOUT ends within 3 % of 1.2 V and
every named node of the cell ends within the rails. The figures come from the
sign-off run of the commit that brought this section.

The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Case
     - Status
     - In brief
   * - Second review, case 1: a regulator that never starts passes
     - fixed
     - The startup bench leaves peak_v missing unless VOUT has settled, so
       a start that fails fails startup_peak. A copy of the cell without the
       start-up device XMS1 (tests/faults/no_startup_device.patch) gives no
       figure at ss, -40 C and VIN 1.8 V (tests/startup.test). The cell
       gives 1.2014 V to 1.2030 V at the 18 points.
   * - Second review, case 2: a VIN rise in regulation overstresses VOUT
     - fixed
     - The rise detector pulls the gate up while VOUT rises fast. The row
       vin_step_peak gives 1.3398 V to 1.7235 V, the worst at
       ff_hot_rchigh, 200 uA and 1.5 V/us, against 1.914 V to 2.078 V
       on the second sizing's schematic at 1 uA.
   * - Later finding 11: EN edge at high VIN
     - fixed
     - The bias core started before the release and the OTA tail pulled the
       pass gate down against the weak hold switch, so VOUT reached 3.43 V
       on a 10 us EN edge at VIN 3.3 V (ff, 125 C, schematic of the second
       sizing). The tail switch XMX1 now takes its gate from the release
       signal, so nothing pulls the gate down before the release. The row
       startup_en_peak gives 1.2014 V to 1.2030 V at the 18 points.

The two other cases of the second review stand as listed below on the start-up
repair.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Case
     - Status
     - In brief
   * - Second review, case 3: the probe does not break a fast inner loop
     - still open, listed
     - The dynamic tail acts in common mode, but the rise detector closes a
       local loop from VOUT through XMU1 and the mirror to the pass gate that
       the Tian probe between VOUT and VSNS does not break, and its standing
       current makes it a small-signal path (LDO Hand Sizing, Section 8.3).
       No small-step ringing check at the points of the phase_margin row is
       built; it stands on the pending list as rimtune:ringing_check.
   * - Second review, case 4: the quiescent correction for the resistors
     - already handled
     - With every res_xhigh_po at 0.77 of its value the cell draws 3.42 uA at
       ff, 125 C and VIN 3.3 V against 6 uA (LDO Hand Sizing, Section 8.4).

The repair has two costs that stand on the pending list. The detector's
standing current makes it a small-signal path of its own, so the Rc-shorted
fault can no longer catch, and the undershoot row, already missed by the
third sizing, is missed at 12 of 36 points with 164.3 mV at worst.

5.1 VIN ramps of 1 us and 1 ms
------------------------------

The startup bench ramps VIN in 10 us. Ramps of 1 us and 1 ms were run once,
outside CI, on the extracted layout at ff_hot and ss_cold with ``tclsh
benches/study/ramps.tcl``, which runs benches/study/startup_ramp.sp (the
startup bench with the ramp time as a parameter) through ``signoff sim``.
The peaks are listed below.

=========  =====  ==========  ==========
Corner     Ramp   VIN 1.8 V   VIN 3.3 V
=========  =====  ==========  ==========
ff_hot     1 us   1.2029 V    1.2029 V
ff_hot     1 ms   1.4797 V    1.4928 V
ss_cold    1 us   1.2016 V    1.2015 V
ss_cold    1 ms   1.2016 V    1.2052 V
=========  =====  ==========  ==========

No ramp exceeds 1.8 V. The 1 ms ramp at ff_hot overshoots by up to 293 mV,
because VIN keeps rising for most of a millisecond after the release while
the loop follows it slowly. At ss_cold and VIN 3.3 V the 1 us ramp brings
VOUT into the window 1.2 us after the start of the ramp, before the bias and
the release can have acted; the peak stays at 1.2015 V, and the cause was not
traced.
