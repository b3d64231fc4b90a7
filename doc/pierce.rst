================
Pierce Amplifier
================

1 Design
========

The Pierce amplifier drives the 32.768 kHz watch crystal of the sensor
node from the LDO's output. An nfet_01v8 stage (XMA) inverts between XIN
and XOUT, a pfet_01v8 current source (XMB) feeds it from VDD, an
11.06 MOhm res_xhigh_po resistor (XRF) sets XIN to XOUT's DC level, and two
banks of cap_mim_m3_1 units (XC1 to VSS at XIN, XC2 at XOUT) load the
crystal. The crystal model and its values are those of Crystal Assumptions.

The bias is the cell's own. A beta multiplier in weak inversion
(XMND, four units XMK and the resistor XRB, with the pfet mirror XMPN and
XMPD) sets a current of n VT ln(K) / R, so that every device it biases has
a gm of about ln(K) / R times its share, which holds nearly flat over
process and temperature. XMB is 16 units of XMPD, so the amplifier carries
16 times the core's current and the two core branches add one eighth.
OSC_EN low opens the core's ground (XMSW), holds pb at VDD (XMOFF) and nb at
VSS (XMNOFF, through the inverter XMEP and XMEN), which leaves about
0.1 nA. The core has a zero-current state as well. The node st is held at
VDD while the amplifier is off and is lifted by XCST when VDD rises, so
XMST pulls pb down on every enable and every VDD rise until the core's
current turns XMSX on and st falls.

The pins are listed below.

=======  =========  ==============================================
Pin      Direction  Function
=======  =========  ==============================================
XIN      inout      crystal, amplifier input
XOUT     inout      crystal, amplifier output
VDD      supply     the LDO's VOUT, 1.164 V to 1.236 V
OSC_EN   input      enable, active high
VSS      supply     ground
=======  =========  ==============================================

The layout comes with the next release, so every figure below is of the
schematic, cells/pierce.spice.

2 Sizing from gm_crit
=====================

``bin/rimtune pierce specs/crystal_7pf.tcl`` sizes the cell
(rimtune/pierce.tcl). The crystal's critical transconductance,
gm_crit = 4 Rm w^2 (C0 + CL)^2, is 0.818 uS. With C1 = C2 = 2 CL and the
feedback resistor across the crystal, the impedance that the motional
branch sees reaches -5 Rm at 4.463 uS, so the resistor's loss costs about
9 % over 5 gm_crit. The amplifier is sized from the gm/ID table of
nfet_01v8 at 125 C, where gm/ID is lowest: 8 um by 1 um at 0.9 of its
weak-inversion plateau (18.46 at 125 C) carries the 4.463 uS at 241.7 nA,
272.0 nA with the bias. A crystal whose least current exceeds the supply
row is refused before any run, with the gm that it needs and that current.

The bias resistor and the load capacitors then follow from runs of the osc
bench (Section 3) on trial cells at every corner and at 1.164 V and
1.236 V. The resistor is set so that the worst gain margin, at the high
resistor and capacitor corner ff_hot_rchigh, lies within 3 % above 5, and
C1 = C2 so that the load capacitance that the crystal sees at tt is its
rated 7 pF within 0.05 pF. The chosen trial is the one with the longest
resistor, so the least current, that meets the gain margin, the supply and
the start-up rows and the load. The sizing of commit 28ccf84 took two
trials, listed below.

=====  ===========  ============  ================  ===========  =============  ============
Trial  XRB (um)     C1 = C2       Worst margin      Supply (nA)  Start-up (ms)  CL at tt (pF)
=====  ===========  ============  ================  ===========  =============  ============
1      730.71       14 x 22.21    2.396             192.1        1982.6         6.841
2      345.03       14 x 22.46    5.148             412.8        668.3          6.990
=====  ===========  ============  ================  ===========  =============  ============

Trial 2 is chosen, with XRB of 2.54 MOhm nominal and C1 = C2 = 14.31 pF.
The supply is highest at the hot corners of nominal resistance and lowest
at ss_cold_rclow, the opposite passive corner, where the sign-off holds it
too.

3 Bench
=======

benches/pierce_osc.sp places the crystal's C0 across XIN and XOUT and
injects a test current into each node in turn at the crystal's frequency.
From the two-port impedance it splits the network into the admittances to
ground, the admittance across and the amplifier's transconductance g, and
forms the impedance z(s) that the motional branch sees with g scaled by s.
Its figures are listed below.

=============  ======================================================================
Figure         Definition
=============  ======================================================================
gain_margin    -Re z(1) / Rm
supply_na      current from VDD at the operating point, taken as the mean while
               oscillating
startup_ms     2 Lm ln(0.9 I_final / I_start) / (-Re z(1) - Rm)
pull_ppm       loaded frequency against that at the rated CL, with the load
               C_eff = -1 / (w Im z(s)) at the s where Re z(s) = -Rm
cl_seen_pf     C_eff - C0
drive_nw       Rm I_final^2 / 2
=============  ======================================================================

I_start is the thermal noise current of Rm in the crystal's bandwidth,
Rm / (4 pi Lm), at 300 K (0.63 pA peak), and I_final is the final amplitude
across the crystal, 0.656 V peak from the transient of Section 5, over the
magnitude of z(s). A point whose operating point has the bias off, or whose impedance
from the admittances misses the direct one, fails the run.

4 Sign-off
==========

signoff/pierce.toml holds the locked table's three stretch rows at its nine
corners and at VDD 1.164 V and 1.236 V, a binding row of its own (gain
margin above 1, so that the crystal starts), and a stretch row of its own,
the gain margin over 20 fixed-seed mismatch samples at tt, because the
mirror's mismatch sets the amplifier's current. The sign-off run of commit
28ccf84 (``signoff run signoff/pierce.toml -j 2``, 8 s in the spec check)
ends SIGNOFF OPEN, because the cell has no layout and the binding row is
held on the schematic, which stands on signoff/pending. Its worst figures
are listed below.

====================  ===============  =========  ====================  ====================
Row                   Limit            Worst      Where                 Status
====================  ===============  =========  ====================  ====================
gain_margin           at least 5       5.148      ff_hot_rchigh, 1.164  met
startup               at most 1000 ms  668.3 ms   ff_hot_rchigh, 1.164  met
supply                at most 500 nA   412.8 nA   ff_hot, 1.236         met
starts                at least 1       5.148      ff_hot_rchigh, 1.164  met on the schematic
gain_margin_mismatch  at least 5       6.375      tt, 1.164, sample 6   met
====================  ===============  =========  ====================  ====================

.. include:: pierce_corners.rst

The pulling is some 25 ppm at ss_cold_rclow and -20 ppm at ff_hot_rchigh,
where the MiM capacitors move with the capacitor corner.

5 Second calculations
=====================

5.1 Gain margin against gm_crit
-------------------------------

At tt, 27 C and 1.2 V the amplifier's own gm is 6.421 uS at 268.9 nA, so
gm / gm_crit gives 7.853 where the bench gives 6.858, 12.7 % less, because
the bench counts the feedback resistor, the output conductance and Cgd as
well. tests/pierce.test (gain_margin_hand) holds the two within 15 %.

5.2 Time-scaled transient
-------------------------

benches/study/pierce_transient.tcl runs the cell of commit 28ccf84 at tt,
27 C and 1.2 V with the crystal time-scaled by 100 (Lm / 100 = 67.43 H,
Cm x 100 = 350 fF, Rm and C0 kept), which keeps gm_crit and the gain margin
and makes the growth 100 times faster. The scaling moves the loaded
frequency up by 2.065 % (33444.7 Hz against 32768 Hz). Every crystal deck
pins method=trap at a step of 30 ns. The run took 66 s, and its figures
are listed below.

==========================================  ===========  ==========  ========
Figure                                      Transient    Reference   Ratio
==========================================  ===========  ==========  ========
ring-down time constant, amplifier off      1.3751 ms    1.3707 ms   1.003
growth rate, bench's -Re z at 32.768 kHz    2837.7 /s    3040.8 /s   0.933
growth rate, -Re z at the scaled frequency  2837.7 /s    2870.9 /s   0.988
time to 90 % from 1 nA, bench's start-up    3.941 ms     2.263 ms    1.742
amplitude across the crystal                0.6557 V     0.656 V     1.000
drive level, Rm Irms^2 unscaled             41.0 nW      43.26 nW    0.948
frequency                                   33478.57 Hz  33445.5 Hz  +989 ppm
==========================================  ===========  ==========  ========

The ring-down reference is 2 Lm / (Rm + Roff), where Roff = 28.39 kOhm is
what the off amplifier and the feedback resistor add (2 Lm / Rm alone gives
1.927 ms), so the integration adds no measurable loss. The growth from a
motional current of 1 nA follows the bench's negative resistance within
7 %, and within 1.2 % once that is taken at the scaled frequency. The time
to 90 % is the bench's start-up figure over 100, carried to the
transient's start and final currents. It reads 1.74 times the bench's,
because the growth slows as the amplitude compresses the amplifier, which
the small-signal figure leaves out. At ff_hot_rchigh the bench's 668.3 ms
would stand near 1160 ms on the same ratio, past the row's 1000 ms, so
signoff/pending lists the start-up as an open item although the row is met
as the bench defines it.

The frequency sits 989 ppm above the bench's steady-state load taken at the
scaled frequency, which points to a load of 6.604 pF where the bench's s
scaling gives 6.990 pF: scaling the small-signal transconductance by a real
factor leaves out some 0.4 pF of the large-signal amplifier's reactance. On
the real crystal that is a pulling of about +10.6 ppm where the bench gives
+0.25 ppm. No row judges the pulling.

6 Resistor temperature drift
============================

ngspice-45 leaves the temperature coefficients of res_xhigh_po out of the
combined models that the sign-off uses, so XRB and XRF keep their 27 C
values. The kit model's tc1 = -1.47e-3 and tc2 = 2.7e-6 per K make them
1.1106 times their 27 C value at -40 C and 0.8819 times at 125 C.
benches/study/pierce_resistor_tc.tcl scales both by these factors on the
cell of commit 28ccf84 and runs the osc bench at the corners of each
temperature. The worst figures are listed below.

=====================  =============  ============  =====================
Figure                 With drift     Without       Where
=====================  =============  ============  =====================
gain margin at -40 C   5.742          6.339         ss_cold, 1.164
supply at 125 C        469.3 nA       412.8 nA      ff_hot, 1.236
start-up at -40 C      580.5 ms       515.5 ms      ss_cold, 1.164
gain margin, 125 C     5.818          5.148         ff_hot_rchigh, 1.164
=====================  =============  ============  =====================

With the drift the gain margin at -40 C falls to 5.742 and the supply at
125 C rises to 469.3 nA, both inside their rows. The mirror of 1:16 rather
than 1:8 leaves that room: with 1:8 the two core branches would add a
quarter and the supply at 125 C would pass 500 nA.

7 Bias start-up
===============

benches/study/pierce_bias_startup.tcl ramps VDD from 0 V in 100 us with
OSC_EN tied to it, turns OSC_EN off at 400 us and on again at 600 us, at
every corner and at 1.164 V and 1.236 V, on the cell of commit 28ccf84.
The bias starts in every case, within 0.5 us of the enable edge and before
the end of the ramp, and the current off is at most 0.14 nA (ff_hot,
1.236 V). The figures at -40 C and 1.164 V are listed below, the times to
90 % of the current counted from the start of the ramp and from the
enable edge.

=============  ============  ================  ============  ================
Corner         After ramp    90 % at           Off           After enable
=============  ============  ================  ============  ================
tt_cold        227.0 nA      88.7 us           0.025 nA      227.0 nA, 0.5 us
ss_cold        225.2 nA      89.6 us           0.024 nA      225.2 nA, 0.5 us
ff_cold        228.5 nA      87.8 us           0.025 nA      228.5 nA, 0.5 us
ss_cold_rclow  265.0 nA      90.3 us           0.025 nA      265.0 nA, 0.5 us
=============  ============  ================  ============  ================

8 Open items
============

The layout is not drawn (rimtune:oscillator_layout), so the rows hold the
schematic and the binding row stands on signoff/pending. The start-up row
is met by the bench's figure but not, on the transient's ratio, at
ff_hot_rchigh (Section 5.2), and stands on signoff/pending as well.
