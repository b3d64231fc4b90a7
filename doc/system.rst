======
System
======

1 Chain
=======

The sensor node's clock comes from one chain. VIN rises, the LDO starts on
its own from VIN with EN tied high, its VOUT supplies the Pierce amplifier
and the sequencer, and the sequencer raises osc_en once VOUT is good,
counts the oscillator's cycles and raises clk_ok. The sequencer runs on
VOUT and is held in reset until VOUT is up, so it cannot be the block that
starts the LDO.

The co-simulation (cosim/system.sp) runs the whole chain in ngspice: the
extracted LDO in the sign-off, the Pierce amplifier's schematic with its
crystal, and the sequencer's RTL, compiled by Verilator through ngspice's
vlnggen script into a d_cosim library (cosim/build.sh, ``make cosim-lib``).

2 Bench
=======

The elements of the bench are listed below. Every one of them is ideal,
because none is part of a signed-off cell.

=====================  =========================================================
Element                Model
=====================  =========================================================
VIN                    source ramping from 0 V in 10 us, with an optional dip
VREF                   source of 0.6 V
load                   current sink of 1 uA, stepped to 200 uA in READY, faded
                       out below 0.1 V of VOUT
crystal                BVD elements, time-scaled by 100
power-good             hysteresis comparator on VOUT, 1.0 V rising, 0.9 V falling
power-on reset         hysteresis comparator on VOUT, 0.7 V rising, 0.6 V falling
clock squarer          hysteresis comparator on the crystal's voltage against
                       its mean over 100 us, 50 mV of hysteresis
clk_ref                digital clock of 100 kHz
enable                 digital 1
osc_en level           osc_en times VOUT into the amplifier's OSC_EN
=====================  =========================================================

A crystal needs seconds to start from noise, and one started near its final
amplitude rings down so slowly (about 129 ms with the amplifier off) that a
dead amplifier would still reach clk_ok. The bench therefore divides Lm by
100 and multiplies Cm by 100, keeping Rm and C0, so gm_crit and the gain
margin stay the same and the growth is 100 times faster. The scaled crystal
runs 2.065 % above the real one (33444.7 Hz against 32768 Hz). It starts
from 1 nA of motional current through the inductor's initial condition, and
every node starts at 0 V. The deck pins method=trap at a step of 0.2 us,
where the growth rate stays within 1 % of a 30 ns run.

The sequencer's library is built with OSC_COUNT = 64, DEGLITCH = 4 and
TIMEOUT = 500, which the deck prints. At 100 kHz the deglitch is 40 us and
the time-out 5 ms.

3 Rows
======

The LDO's sign-off configuration holds the co-simulation's rows, the
project's own, at tt, ss_cold and ff_hot. The passive corners move the
crystal's loop, which the Pierce amplifier's own sign-off holds. The rows
are listed below.

===================  =======================================================  ===========
Row                  Condition                                                Limit
===================  =======================================================  ===========
clk_ok_reached       VIN ramp to 1.8 V and to 3.3 V                           1
clk_ok_time          the same, VIN ramp to clk_ok                             9000 us
dead_crystal_faults  Rm of 600 kOhm                                           1
edges_held           load step in READY, 1 uA to 200 uA and back              1
osc_en_held_*        VIN dip in READY to 1.2 V (tt), 1.3 V (ss_cold), 1.1 V   1
                     (ff_hot) for 200 us
clk_ok_returned_*    the same                                                 1
===================  =======================================================  ===========

The bound of 9000 us is the sum of the LDO's start (under 40 us), the
deglitch and OSC_START (11 clk_ref cycles, 110 us), the scaled crystal's
growth from thermal noise at the slowest corner (668.3 ms of the Pierce
Amplifier's sign-off over 100, 6683 us) and the count (66 cycles of the
scaled crystal, 1973 us), 8806 us in all.

A crystal of 420 kOhm has a gain margin of 1.07 to 1.19 on this amplifier,
not below 1, so it grows and reaches clk_ok at tt and ff_hot. The dead case
uses 600 kOhm, where the margin is 0.75 to 0.83. A load step in READY
cannot lose pg, because its lowest VOUT stays near 1 V, above the 0.9 V
falling level. The row counts the osc_clk edges over 60 clk_ref cycles from
10 before the step against 60 fosc / fref instead, so a lost or extra edge
fails it. The dip must lose pg without pulling VOUT below the power-on reset,
and the LDO's VOUT in dropout moves with the corner, so each corner has its
own level and row.

4 Results
=========

The sign-off run of ``.ci/run`` on a clean clone of commit 37d61c4 met every
row of the co-simulation at the three corners on the extracted LDO. Its
figures are listed below.

=======================================  ==========  ==========  ==========
Figure                                   tt          ss_cold     ff_hot
=======================================  ==========  ==========  ==========
VIN ramp to clk_ok, to 1.8 V             2435.0 us   2605.0 us   2365.0 us
VIN ramp to clk_ok, to 3.3 V             2425.0 us   2545.0 us   2365.0 us
VIN ramp to VOUT in 3 %, to 1.8 V        35.8 us     89.4 us     21.7 us
XIN amplitude at clk_ok, 1.8 V           0.253 V     0.205 V     0.281 V
motional current after the enable        44.4 nA     33.9 nA     53.7 nA
dead crystal: fault after osc_en         500 cycles  500 cycles  500 cycles
load step: osc_clk edges, counted        20          20          20
load step: osc_clk edges, expected       20.10       20.08       20.10
load step: lowest VOUT                   1.0325 V    1.0635 V    0.9980 V
VIN dip: lowest VOUT                     0.7289 V    0.7656 V    0.7595 V
VIN dip: clk_ok back after pg, cycles    5.16        5.14        5.22
=======================================  ==========  ==========  ==========

The co-simulation's load step has edges of 10 ns, ten times faster than
the undershoot row's, so its lowest VOUT sits below that row's figures, and
at ff_hot 2 mV below 1.0 V. It stays above the 0.9 V falling pg level at
every corner, so pg holds and the edge count is what the row judges.

The start-up from the VIN ramp to clk_ok at tt is plotted below from the
same run (VIN 1.8 V; osc_en and clk_ok offset for clarity).

.. image:: system_startup.png
   :width: 100%

5 Second calculation
====================

``tclsh cosim/run.tcl -corners tt -cases start_18`` on the schematic LDO of
commit 37d61c4 adds up the start-up at tt and VIN 1.8 V from its parts. The
LDO starts in 28.3 us (27.0 us in the start-up bench), the deglitch and
OSC_START take 11 clk_ref cycles (110 us) and the count 66 cycles of the
scaled crystal (1973.4 us). With the crystal's growth taken as the Pierce
bench's start-up over 100 (4698 us), from thermal noise to 90 % of the
final amplitude, the sum is 6809.7 us against the co-simulation's 2425 us,
a ratio of 0.356. The co-simulated crystal does not start from noise. The
step of osc_en kicks its motional current to 45.7 nA, about 100 times what
the real crystal would see because the kick scales as the square root of
Cm / Lm, and the count starts at the squarer's first edges, long before the
amplitude settles. Taking the growth from the kick to the squarer's
threshold (84.7 nA) at the bench's rate of 3041 /s gives 202.9 us, a sum
of 2314.6 us and a ratio of 1.048.

6 Cost
======

The 15 runs of the system bench in that sign-off took 555 s added up,
37 s a run (``tclsh benches/budget.tcl build/signoff/ldo/spec``), and the
spec check took 1254 s of wall clock on two cores against 945 s in the
``.ci/run`` of commit 4141ce0 before the co-simulation, which also carried
no Pierce amplifier, guard-ring check or sequencer. The faults check, with
the sequencer's fault added, took 193 s. The whole ``.ci/run`` of commit
37d61c4 on a clean clone with an empty HOME took 2592 s on two cores, inside
its 60 minutes.
