===============
LDO Hand Sizing
===============

1 Design
========

The cell ``ldo`` is a capacitor-less regulator with a single gain stage and
series Rc-Cc Miller compensation. It turns VIN (1.8 V to 3.3 V) into 1.2 V
against an ideal 0.6 V reference, and it is sized for the light load of the
32.768 kHz Pierce oscillator.

The gain stage is a five-transistor OTA. Its input pair is the native
nfet_05v0_nvt, its mirror load is pfet_g5v0d10v5 and its tail is
nfet_g5v0d10v5. The OTA output drives the gate of a pfet_g5v0d10v5 pass device
whose drain is VOUT. A series Rc (res_xhigh_po, 0.35 um wide) and Cc
(cap_mim_m3_1) run from the pass gate to VOUT. The feedback divider is two
equal res_xhigh_po halves drawn 1.41 um wide, fed from VSNS.

The tail and every other bias current come from a self-biased beta multiplier
with a start-up device. EN is a VIN-level input. When EN is low the bias core
is off and a pfet_g5v0d10v5 switch holds the pass gate at VIN. The same switch
keeps holding the gate after EN rises until a VIN power-on reset and a
bias-ready signal release it through a three-input NOR.

In the first and second sizings a current-mode differentiator formed the
transient path. A MiM capacitor from VOUT fed the source of a native
common-gate device whose drain was the pass gate, so a fast fall of VOUT pulled
the gate down by more than VOUT fell, and a balance sink drew the common-gate
device's static current from the mirror's diode side. The third sizing
replaces it with a dynamic tail, whose sense capacitors push charge out of the
OTA tail while VOUT falls.

Sections 2 to 5 give the first sizing, which the sign-off run of commit
29c220d judged. Section 6 gives the second sizing, which changes five devices
and adds one to meet the undershoot row. Section 7 gives the third sizing,
which takes the transient path out of the small-signal loop, and Section 8
the start-up repair on top of it. Section 14 gives the mend for the corner
crossings, which cells/ldo.spice now holds.

The sized devices of the first sizing are listed below with the subsection that
sizes each.

========================  ==================  ==========================  =======
Instance                  Device              Size (um)                   Section
========================  ==================  ==========================  =======
XR1, XR2                  res_xhigh_po_1p41   w 1.41, l 270               2.1
XMB1, XMB2                pfet_g5v0d10v5      W/L 2/4                     2.2
XMB3                      nfet_g5v0d10v5      W/L 4/2                     2.2
XMB4                      nfet_g5v0d10v5      W/L 16/2, nf 4              2.2
XRB                       res_xhigh_po_0p35   w 0.35, l 40                2.2
XMT                       nfet_g5v0d10v5      W/L 24/2                    2.2
XMP                       pfet_g5v0d10v5      W/L 50/0.5, nf 10           2.3
XMA, XMB                  nfet_05v0_nvt       W/L 10/2                    2.4
XML1, XML2                pfet_g5v0d10v5      W/L 4/4                     2.4
XCC1 to XCC3              cap_mim_m3_1        22.2 x 22.2                 2.5
XRC                       res_xhigh_po_0p35   w 0.35, l 17                2.5
XCD1 to XCD4              cap_mim_m3_1        22.2 x 22.2                 2.6
XMX1                      nfet_05v0_nvt       W/L 2/1                     2.6
XMX2, XMX3                nfet_g5v0d10v5      W/L 4/2                     2.6
========================  ==================  ==========================  =======

The enable inverter, start-up, release gate and gate hold are not sized by hand
here, because they carry no static current in regulation. The operating point
of run O1 gives 1.3 pA in the start-up device XMS1 and 12 pA in the release
gate. The power-on reset carries two mirrored branch currents, which Section
2.2 counts.

2 Sizing
========

Every resistor and MiM capacitor value below is computed from the kit's model
equations at the tt corner. The runs named in parentheses are listed in Section
5.

2.1 Feedback divider
--------------------

VOUT is twice the reference, so the two halves are equal. The kit model of
res_xhigh_po has a sheet resistance of 2000 ohm per square, an effective width
of w - 0.056 um, an effective length of l - 0.059 um and a head of 188.2 ohm um
/ (weff + 1.41 um) at each end. For the drawn halves this gives the figures
below.

::

    R_half = 2000 * (270 - 0.059) / 1.354 + 2 * 68.1  = 398.9 kOhm
    I_div  = 1.2 V / (2 * 398.9 kOhm)                  = 1.504 uA

The operating point gives 1.506 uA at VOUT = 1.2014 V (run O1).

The length is set by the divider's share of 2.0 uA at 125 C. The kit's
temperature coefficients (tc1 = -2.47e-3 /K, tc2 = 2.7e-6 /K2, tnom 25 C) lower
the resistance to 1 + 100 tc1 + 100^2 tc2 = 1 - 0.247 + 0.027 = 0.780 of its 25
C value at 125 C. The divider must therefore be at least 1.2 V / (2.0 uA x
0.780) = 769 kOhm, or 384.6 kOhm a half, which needs l = 260.4 um. The drawn
270 um leaves 3.7 % of margin and draws 1.93 uA at 125 C in silicon. The
simulation does not apply this coefficient, and the divider current stays at
1.506 uA at 27 C and 1.508 uA at 125 C (runs O2 and O4).

The width comes from the accuracy budget (rimtune architecture, Section 3.5,
and Design review of the architecture plan, finding 7). With the kit's mismatch
coefficient of 4.64 % um each half varies by 4.64 / sqrt(1.41 x 270) = 0.238 %
sigma, which moves VOUT by 1.2 V x 0.5 x sqrt(2) x 0.238 % = 2.0 mV sigma. The
two halves cover 761 um2.

2.2 Bias current and quiescent shares
-------------------------------------

The beta multiplier mirrors one current I_b into two branches through the 1:1
PMOS pair XMB1 and XMB2. XMB4 is four times as wide as XMB3 at the same length,
and XRB sets the current through the difference of their gate-source voltages.

::

    RB    = 2000 * (40 - 0.059) / 0.2712 + 2 * 112.0   = 294.8 kOhm
    dVGS  = I_b * RB = n * Ut * ln(4)

The effective width 0.2712 um of the 0.35 um strip includes the kit's
current-crowding term 0.0672 x (0.69 - w). The operating point gives dVGS =
53.5 mV and I_b = 0.181 uA at tt and 27 C, which corresponds to n = 1.49
against Ut ln(4) = 35.8 mV (run O1). The ratio of 53.5 mV to 0.1814 uA
reproduces RB to better than 0.1 %. The current is proportional to absolute
temperature while the simulated resistor is flat, so I_b rises to 0.181 x 398 K
/ 300 K = 0.241 uA at 125 C. The operating points give 0.237 uA at tt, 125 C
and 1.8 V, and 0.242 uA at ff, 125 C and 3.3 V (runs O4 and O3).

Every other bias current is a mirror ratio of I_b, as listed below. The budget
column is the share of rimtune architecture, Section 3.3.

==================  ==================================  ========  ==========
Consumer            Devices and ratio                   Current   Budget (uA)
==================  ==================================  ========  ==========
OTA tail            XMT 24/2 against XMB3 4/2           6 I_b     1.5
Transient path      XMX2 and XMX3, 4/2 each             2 I_b     0.5
Bias core           XMB1 and XMB2 branches              2 I_b     0.5
Power-on reset      XMP2 2/2 and XMP3 1/4 against 2/4   1 I_b     reserve
==================  ==================================  ========  ==========

The ratios make the three budgeted shares meet their budgets together at I_b =
0.25 uA, which the hot corner nearly reaches. The reset branches have no share
of their own and are drawn from the 1.5 uA reserve.

In silicon XRB loses the same 22 % at 125 C as the divider, which lifts I_b by
a further 1 / 0.780. Scaling the simulated currents of run O3 by that factor
gives 4.306 / 0.780 + 0.054 = 5.57 uA at ff, 125 C and 3.3 V. This is an
estimate, since ngspice-45 does not simulate the coefficient. It stays within 6
uA, but the tail then draws about 1.9 uA against its 1.5 uA share.

2.3 Pass device
---------------

The pass width comes from the load-regulation table of rimtune architecture,
Section 3.1, for a rough design at ss, -40 C and VIN = 1.8 V. Interpolating
that table on a log scale, load regulation reaches 10 mV at the width below.

::

    W_10mV = 30 + 5 * ln(17.7 / 10) / ln(17.7 / 7.3)   = 33.2 um

The drawn 50 um lies inside the 35 um to 60 um window that headroom needs and
below twice that width (66.4 um), as the rimtune architecture requires in
Section 2.4. The half-width fault (25 um) then falls below the 30 um row of the
table, where the rough design gave 17.7 mV (Design review of the architecture
plan, finding 6). The length is 0.5 um and the width is split into ten 5 um
fingers.

At 1 uA of load the device carries 2.51 uA with VSG = 0.882 V, gm = 47.6 uS
(gm/ID = 19.0 /V) and gds = 1.50 uS (run O1). Load regulation of this cell is
not simulated here, because the project has no load bench yet.

2.4 Input pair and mirror
-------------------------

The native pair needs little gate-source voltage, which leaves headroom for the
tail at the low reference common mode of 0.6 V. Each device carries 0.55 uA at
VGS = 0.206 V, so the tail node sits at 0.395 V with 0.052 V of saturation
voltage in XMT (run O1). At ss, -40 C and 1.8 V the tail node falls to 0.324 V
(saturation voltage 0.040 V) and the pair keeps 0.167 V from drain to source
(run O5). The length of 2 um raises output resistance and area for matching.

The mirror is 4/4 so that its gm stays low against the pair's and its area is
large. It runs at VSG = 1.194 V with gm = 6.99 uS and gds = 19.3 nS (run O1).
The OTA output conductance is 19.27 nS + 14.18 nS = 33.45 nS from XML2 and XMB,
which gives a stage gain of 14.42 uS x 29.9 MOhm = 431.

The input offset is estimated from the kit's threshold mismatch coefficients
(6.0 mV um for nfet_05v0_nvt, 12.0 mV um for pfet_g5v0d10v5 and 8.2 mV um for
nfet_g5v0d10v5). Each pair's difference is sqrt(2) times the single-device
sigma, and the load and sink pairs are referred to the input by their gm over
the pair gm. The contributions are listed below.

==================  ==============================  ===============  ===========
Pair                Difference sigma (mV)           Gain to input    Input sigma
==================  ==============================  ===============  ===========
XMA, XMB 10/2       6.0 / sqrt(20) x 1.41 = 1.90    1                1.90 mV
XML1, XML2 4/4      12.0 / sqrt(16) x 1.41 = 4.24   6.99 / 14.42     2.06 mV
XMX2, XMX3 4/2      8.2 / sqrt(8) x 1.41 = 4.10     3.32 / 14.42     0.94 mV
Total                                                                2.95 mV
==================  ==============================  ===============  ===========

The total stays below the 3.6 mV that rimtune architecture, Section 3.5,
allows. With the divider's 2.0 mV the VOUT sigma is sqrt((2 x 2.95)^2 + 2.0^2)
= 6.2 mV, and 3.5 sigma is 21.8 mV against the 27 mV share. The mismatch row
was not simulated for this document.

2.5 Compensation
----------------

Each MiM square of 22.2 um holds 2.0 fF/um2 x (22.2 + 0.15 um)^2 = 0.999 pF,
because the kit adds 0.15 um to each side. Three squares give Cc = 2.997 pF,
the low end of the 3 pF to 6 pF that rimtune architecture, Section 3.4, expects
once Rc carries the margin.

Rc is 17 um of the 0.35 um strip, which is 48.6 squares or 97.1 kOhm at the
nominal 2000 ohm per square. The narrower effective width of 0.2712 um and the
two heads raise it to 125.2 kOhm, the same equation that reproduces RB in
Section 2.2. The voltage terms of the model change these values by less than
0.1 %.

Rc is six times 1/gp = 21.0 kOhm, so it turns the right-half-plane zero of
plain Miller compensation into a left-half-plane zero.

::

    f_z = 1 / (2 pi Cc (Rc - 1/gp)) = 1 / (2 pi * 2.997 pF * 104.2 kOhm) = 509.8 kHz

Without the 1/gp term the zero would be 1 / (2 pi Rc Cc) = 424 kHz. Either way
it sits at about three times the light-load crossover of 171 kHz (run L1),
where it still returns 17 degrees (Section 3).

2.6 Transient path
------------------

The differentiator capacitor CD is sized by charge (rimtune architecture,
Section 3.2). During a 1 uA to 200 uA step the pass device's VSG must rise by
up to 311 mV at tt and 125 C (Design review of the architecture plan, finding
8). That figure was measured on a 200 um device, and the narrower drawn device
leaves weak inversion earlier, so the bound below is optimistic. VOUT may fall
by 150 mV, and the gate follows that fall through Cc. The remaining 161 mV must
come from charge pumped into the gate node, and CD delivers CD x dVOUT of it.

::

    CD >= (Cc + C1) * 161 mV / 150 mV = (2.997 + 0.042) pF * 1.073 = 3.26 pF

Four squares give CD = 3.996 pF. C1 is the gate capacitance without Cc from
Section 3.1. A peak sink current of 20 uA needs VOUT to fall at 20 uA / 3.996
pF = 5.0 V/us. That peak and the undershoot it buys are not simulated here.

The common-gate device is a native 2/1 so that its low VGS keeps the
differentiator node well above ground. The node sits at 0.560 V with nbias =
0.765 V (run O1), which keeps the sink XMX2 saturated and leaves room for the
node to swing down during a step. XMX2 and XMX3 are 4/2 against XMB3, so each
carries I_b. XMX1 and XMX3 carry 0.1796 uA and 0.1800 uA, and their difference
of 0.4 nA is 0.03 mV at the input against the pair gm. In small signal XMX1
presents gx = gm + gmbs = 5.61 uS at the differentiator node, so the path stops
acting as a capacitance above gx / (2 pi CD) = 223.5 kHz.

3 Phase margin by hand
======================

The margin is computed at tt, 27 C, VIN = 1.8 V, 1 uA and 50 pF, with Rc as
drawn and with Rc shorted.

3.1 Operating point
-------------------

The small-signal values come from ``benches/study/hand_op.sp`` (run O1). They
are listed below. The capacitances of the pass device are the magnitudes of the
reported intrinsic cgs and cgb plus its source overlap, because its source and
bulk are both at VIN.

======  ==================================================  ==========
Symbol  Source                                              Value
======  ==================================================  ==========
G       pair gm, mean of XMA (14.47 uS) and XMB (14.36 uS)  14.42 uS
g1      gds of XML2 (19.27 nS) and XMB (14.18 nS)           33.45 nS
Rop     1 / g1                                              29.9 MOhm
C1      pass 15.57 + 10.31 + 10.80 fF, drains 5.45 fF       42.13 fF
gp      gm of XMP                                           47.60 uS
g2      gds of XMP (1.501 uS) and divider 1/797.6 kOhm      2.755 uS
Rx      1 / g2                                              363.0 kOhm
C2      load 50 pF, XMP drain 6.4 fF, divider end 19.5 fF   50.03 pF
gx      gm and gmbs of XMX1 (4.784 and 0.829 uS)            5.61 uS
beta    v(fb) / v(vout) = 0.6008 / 1.2014                   0.5001
Cc      Section 2.5                                         2.997 pF
CD      Section 2.6                                         3.996 pF
Rc      Section 2.5                                         125.2 kOhm
======  ==================================================  ==========

The drain terms in C1 are the overlap and junction capacitances of XML2, XMB,
XMX1 and XMH. The gate-drain overlap of the pass device (10.7 fF) is left out
of the hand formulas, as it is 0.36 % of Cc.

3.2 Model
---------

The model is the two-node small-signal model of "Effect of R-C Compensation on
Switching Regulation of CMOS Low Dropout Regulator", Section 2.1, with Rc and
Cc between the nodes. The differentiator enters as an extra feedback
capacitance CD from VOUT to the gate that has no feed-forward path, as the
rimtune architecture prescribes in Section 3.2. The Miller capacitance is then
Cm = Cc + CD, and the second-order term of the denominator becomes C1 (C2 + Cm)
+ Cc C2. The output pole therefore rises by about 1 + CD/Cc over the plain
Miller value gp / (2 pi C2).

::

    A0  = beta G Rop gp Rx
    p1  = 1 / (2 pi Rop gp Rx Cm)
    fu  = beta G / (2 pi Cm)
    p2  = gp Cm / (2 pi (C1 (C2 + Cm) + Cc C2))
    z   = 1 / (2 pi Cc (Rc - 1/gp))          left half-plane, Rc as drawn
    z   = gp / (2 pi Cc)                     right half-plane, Rc shorted
    p3  = 1 / (2 pi Rc C1)                   Rc as drawn only

The output pole lies close to fu, so the crossover fc is solved from abs(T) = 1
with p2 and z instead of being taken as fu. The zero's magnitude term is the
same in either half-plane, which gives a quadratic in fc^2.

::

    b    = 1 - (fu / z)^2
    fc^2 = (p2^2 / 2) (sqrt(b^2 + 4 fu^2 / p2^2) - b)
    PM   = 90 - atan(fc / p2) + atan(fc / z) - atan(fc / p3)    Rc as drawn
    PM   = 90 - atan(fc / p2) - atan(fc / z)                    Rc shorted

3.3 Poles, zeros and margin
---------------------------

The arithmetic is given below, with angles in degrees.

==========  ================================================  ===========  ===========
Quantity    Arithmetic                                        Rc drawn     Rc shorted
==========  ================================================  ===========  ===========
A0          0.5001 x 14.42 uS x 29.9 MOhm x 47.60 uS x        3724         3724
            363.0 kOhm                                        (71.4 dB)    (71.4 dB)
Cm          2.997 pF + 3.996 pF                               6.993 pF     6.993 pF
p1          1 / (2 pi x 29.9 MOhm x 17.28 x 6.993 pF)         44.1 Hz      44.1 Hz
fu          7.209 uS / (2 pi x 6.993 pF)                      164.1 kHz    164.1 kHz
p2          47.60 uS x 6.993 pF / (2 pi x (42.13 fF x         347.8 kHz    347.8 kHz
            57.02 pF + 2.997 pF x 50.03 pF))
z           1 / (2 pi x 2.997 pF x 104.2 kOhm), or            509.8 kHz    2.528 MHz
            47.60 uS / (2 pi x 2.997 pF)                      left         right
p3          1 / (2 pi x 125.2 kOhm x 42.13 fF)                30.2 MHz     none
fc          quadratic of Section 3.2                          156.5 kHz    150.8 kHz
p2 term     -atan(fc / p2)                                    -24.2        -23.4
z term      +atan(fc / z), or -atan(fc / z)                   +17.1        -3.4
p3 term     -atan(fc / p3)                                    -0.3         none
PM          90 plus the terms                                 82.5         63.2
==========  ================================================  ===========  ===========

The hand model puts the margin at 82.5 degrees with Rc and 63.2 degrees with Rc
shorted. Shorting Rc costs 19 degrees here, but the margin stays well above 45
degrees, because the differentiator has already lifted the output pole from gp
/ (2 pi C2) = 151 kHz to 348 kHz. Without CD the same formulas give 56.8
degrees with Rc and 29.5 degrees shorted (Section 4.1).

4 Comparison with simulation
============================

4.1 Loop gain
-------------

The loop was simulated with the Tian probe of the loop bench at the same point.
Run S1 is the signoff bench on the schematic. Runs L1 to L4 are copies of the
bench run directly in ngspice on the drawn cell and on three variants, with Rc
shorted, with CD removed, and with both. The table also gives the same two-node
model evaluated without the extra-capacitance shortcut, which keeps the
differentiator as the admittance yd below.

::

    T(jw) = beta G (gp - yc) / (Y11 Y22 + (yc + yd) (gp - yc))
    Y11   = g1 + jw C1 + yc
    Y22   = g2 + jw C2 + yc + yd
    yc    = jw Cc / (1 + jw Rc Cc) + jw Cgd      (Rc = 0 when shorted)
    yd    = jw CD gx / (gx + jw CD)              (0 without CD)

That expression was evaluated numerically with the values of Section 3.1, and
fc was found by bisection on abs(T) = 1. The figures are listed below.

================  ============  ============  ============  ============
Case              Hand poles    Full model    ngspice       signoff
================  ============  ============  ============  ============
Rc drawn, PM      82.5 deg      86.9 deg      85.7 deg L1   85.6 deg S1
Rc drawn, ugf     156.5 kHz     173.4 kHz     171.0 kHz L1  166.7 kHz S1
Rc shorted, PM    63.2 deg      65.4 deg      64.9 deg L2
Rc shorted, ugf   150.8 kHz     197.7 kHz     194.0 kHz L2
No CD, PM         56.8 deg      58.7 deg      57.4 deg L3
No CD, ugf        229.1 kHz     225.4 kHz     224.0 kHz L3
No CD, Rc 0, PM   29.5 deg      31.9 deg      30.8 deg L4
No CD, Rc 0, ugf  217.4 kHz     214.0 kHz     213.0 kHz L4
================  ============  ============  ============  ============

The low-frequency loop gain is 71.4 dB by hand and 71.3 dB at 1 Hz in runs L1
and L2. The simulated gain margin is 45.9 dB with Rc and 18.3 dB with Rc
shorted (runs L1 and L2).

The hand pole estimate is within 3.2 degrees of the simulated margin in every
case. Its crossover is within 2.3 % without CD, but 8.5 % low with Rc and 22 %
low with Rc shorted. The difference comes from the differentiator's own pole at
223.5 kHz, which sits just above the crossover. Above that frequency the path
passes less current than jw CD, so the effective Miller capacitance falls and
the crossover rises. The variants without CD, where the hand model's
assumptions hold, agree to 1.3 degrees and 2.3 %. The full model, which keeps
yd, comes within 1.3 degrees and 1.9 % of ngspice in all four cases. The
residue of about 1 degree includes 0.25 degree from the mirror pole and zero at
19.7 MHz and 39.5 MHz, which the model leaves out. The prediction model should
therefore carry the differentiator as yd rather than as a plain capacitance.

Runs L1 and S1 differ only in the compatibility mode. Signoff sets
ngbehavior=hsa, under which the same operating point has I_b = 0.176 uA instead
of 0.181 uA (run O6), and the crossover is 2.5 % lower.

The rimtune architecture requires in Section 1.1 that the margin with Rc
shorted fall below 45 degrees at the light-load points. The drawn cell does not
meet this at tt, as the light-load points below show.

=========  =======  =================  =================
VIN        Load     Rc drawn, PM       Rc shorted, PM
=========  =======  =================  =================
1.8 V      0 pF     117.0 deg (L9)     104.2 deg (L5)
1.8 V      50 pF    85.7 deg (L1)      64.9 deg (L2)
3.3 V      0 pF     117.8 deg (L10)    103.9 deg (L6)
3.3 V      50 pF    84.6 deg (L7)      62.2 deg (L8)
=========  =======  =================  =================

The differentiator carries much of the margin that Rc was meant to carry, so
the Rc-shorted fault cannot fail spec:phase_margin at tt. Other corners were
not run. Design review of the architecture plan, finding 2, saw 35 to 38
degrees with Rc shorted on a rough design without a transient path, which is
near run L4 (30.8 degrees) and the hand figure without CD (29.5 degrees).

4.2 Quiescent current
---------------------

The shares of Section 2.2 are compared below with the branch currents of the
operating point at no load, at tt, 27 C and 1.8 V (run O2) and at ff, 125 C and
3.3 V (run O3). The hand column takes I_b from dVGS / RB of the same run
(0.1814 uA and 0.2421 uA) and the divider from Section 2.1.

================  ==========  ==========  ==========  ==========  ==========
Share (uA)        Budget      Hand tt     Sim tt      Hand ff     Sim ff
================  ==========  ==========  ==========  ==========  ==========
Divider           2.0         1.504       1.506       1.504       1.507
OTA tail          1.5         1.089       1.103       1.453       1.473
Transient path    0.5         0.363       0.360       0.484       0.510
Bias core         0.5         0.363       0.363       0.484       0.494
Power-on reset    reserve     0.181       0.232       0.242       0.322
Other             reserve     0           0.000       0           0.054
Total             6.0         3.500       3.563       4.167       4.360
dc bench iq_ua                            3.503 (Q1)              4.322 (Q4)
================  ==========  ==========  ==========  ==========  ==========

The dc bench also gives 3.677 uA at tt and 3.3 V and 4.097 uA at ff, 125 C and
1.8 V (runs Q2 and Q3). It runs with ngbehavior=hsa as signoff does, which puts
it 1.7 % below the branch sum of run O2 at tt. Every figure meets the 6 uA row.
The hand sum is 1.8 % low at tt and 4.4 % low at ff. The largest part of that
is the reset mirror XMP3, whose 1 um width carries 0.79 I_b at tt and 0.77 I_b
at ff instead of 0.5 I_b. The transient path exceeds its 0.5 uA share by 2 % at
ff, 125 C and 3.3 V, where XMX3 has 2.24 V across it and carries 0.259 uA. The
other 0.054 uA at ff is in none of the listed branches and is taken as the
difference between iq and the branch sums.

5 Runs
======

Every simulated figure above names one of the runs below. They were made on
the first sizing, the cell as committed at 29c220d; run on the cell as it now
stands, they give the figures of the second sizing instead. All run single-
threaded from the project root, at tt and 27 C unless the change says
otherwise. The copies in build/hand/ change only the title and the lines
given. They are written by ``sh benches/study/hand/run_ops.sh``,
``sh benches/study/hand/run_loops.sh`` and ``sh benches/study/hand/run_dc.sh``.
The arithmetic of Sections 2 to 4 was made by a Python script,
benches/study/hand/hand_calc.py, on the output of run O1. The script was
retired when rimtune/model.tcl took over the model (Section 9), and it stands
at commit 32a4296 of the project's history.
The loop and dc copies are made from the benches as committed at a7d25fb, and
the loop copies also set num_threads=1 and measure the gain at 1 Hz.

=====  =====================================  ==============================================
Run    Deck and change                        Command
=====  =====================================  ==============================================
O1     benches/study/hand_op.sp               ``ngspice -b benches/study/hand_op.sp``
O2     O1 with iload=0                        ``ngspice -b build/hand/op_tt_27_1v8_0.sp``
O3     O1 with .lib ff, .temp 125, vdd=3.3,   ``ngspice -b build/hand/op_ff_125_3v3_0.sp``
       iload=0
O4     O1 with .temp 125, iload=0             ``ngspice -b build/hand/op_tt_125_1v8_0.sp``
O5     O1 with .lib ss, .temp -40             ``ngspice -b build/hand/op_ss_m40_1v8_1u.sp``
O6     O1 with an absolute cell path, beside  ``cd build/hand/hsa && ngspice -b op.sp``
       a .spiceinit that sets ngbehavior=hsa
L1     benches/ldo_loop.sp with .lib tt,      ``ngspice -b build/hand/loop_L1.sp``
       .temp 27, vdd=1.8, iload=1u,
       cload=50p and cells/ldo.spice
L2     L1 on a cell copy with XRC replaced    ``ngspice -b build/hand/loop_L2.sp``
       by a 1 mOhm resistor
L3     L1 on a cell copy without XCD1 to      ``ngspice -b build/hand/loop_L3.sp``
       XCD4
L4     L3 with XRC replaced as in L2          ``ngspice -b build/hand/loop_L4.sp``
L5     L2 with cload=0                        ``ngspice -b build/hand/loop_L5.sp``
L6     L2 with vdd=3.3, cload=0               ``ngspice -b build/hand/loop_L6.sp``
L7     L1 with vdd=3.3                        ``ngspice -b build/hand/loop_L7.sp``
L8     L2 with vdd=3.3                        ``ngspice -b build/hand/loop_L8.sp``
L9     L1 with cload=0                        ``ngspice -b build/hand/loop_L9.sp``
L10    L1 with vdd=3.3, cload=0               ``ngspice -b build/hand/loop_L10.sp``
S1     benches/ldo_loop.sp at a7d25fb         ``signoff sim signoff/ldo.toml loop
                                              --schematic --corner tt --at vdd=1.8
                                              --at iload=1u --at cload=50p -j 1
                                              --out build/hand/sim_loop_tt``
Q1     benches/ldo_dc.sp with .lib tt,        ``cd build/hand/hsa_dc && ngspice -b dc_Q1.sp``
       .temp 27, vdd=1.8, beside a
       .spiceinit that sets ngbehavior=hsa
Q2     Q1 with vdd=3.3                        ``cd build/hand/hsa_dc && ngspice -b dc_Q2.sp``
Q3     Q1 with .lib ff, .temp 125             ``cd build/hand/hsa_dc && ngspice -b dc_Q3.sp``
Q4     Q3 with vdd=3.3                        ``cd build/hand/hsa_dc && ngspice -b dc_Q4.sp``
=====  =====================================  ==============================================

6 Second sizing
===============

The first sizing missed the undershoot row after extraction, with 162.6 mV at
ss_cold_rclow, 0 pF and VIN 1.8 V (Transient Path Study, Section 5). The second
sizing doubles the static current of the transient path, holds nbias with a
MOS capacitor, and pays for the current by cutting the power-on reset branches.
The study that chose these changes is in Transient Path Study, Section 6.

6.1 Changes
-----------

The changed and added devices are listed below. Every other device keeps the
size of Section 1.

========  ==================  ==========  ==========  ====================================
Instance  Device              First       Second      Reason
                              W/L (um)    W/L (um)
========  ==================  ==========  ==========  ====================================
XMX2      nfet_g5v0d10v5      4/2         8/2         transient path at 2 I_b a side
XMX3      nfet_g5v0d10v5      4/2         8/2         balance sink, equal to XMX2
XMC1      nfet_05v0_nvt       none        32/10       nbias bypass, about 0.9 pF
XMP2      nfet_g5v0d10v5      2/2         1/4         reset branch to a quarter
XMP3      pfet_g5v0d10v5      1/4         1/16        reset branch to a quarter
========  ==================  ==========  ==========  ====================================

XMC1 has its gate on nbias and its source, drain and body on VSS. Its gate
area is 320 um2, which at an oxide capacitance of about 3 fF/um2 for the 5 V
gate oxide gives about 0.9 pF, against the 18.7 fF that the extraction found
from the pass gate to nbias. A 400 mV swing of the gate then moves nbias by
about 8 mV by this estimate. The device is native, so it stays
in inversion at nbias of 0.6 V to 0.9 V.

6.2 Quiescent shares
--------------------

The mirror ratios of Section 2.2 change as listed below.

==================  ==================================  ========  ==========
Consumer            Devices and ratio                   Current   Budget (uA)
==================  ==================================  ========  ==========
OTA tail            XMT 24/2 against XMB3 4/2           6 I_b     1.5
Transient path      XMX2 and XMX3, 8/2 each             4 I_b     0.5
Bias core           XMB1 and XMB2 branches              2 I_b     0.5
Power-on reset      XMP2 1/4 and XMP3 1/16              I_b / 4   reserve
==================  ==================================  ========  ==========

The transient path now exceeds its share of rimtune architecture, Section 3.3,
by a factor of about 2 and draws the difference from the reserve. The total
is what the quiescent row judges. By hand, with I_b and the divider of Section
2, the total is given below.

::

    tt, 27 C     1.504 + (6 + 4 + 2 + 0.25) * 0.1814 = 1.504 + 2.222 = 3.73 uA
    ff, 125 C    1.504 + (6 + 4 + 2 + 0.25) * 0.2421 = 1.504 + 2.966 = 4.47 uA

The dc bench gives 3.70 uA at tt, 27 C and VIN 1.8 V and 4.59 uA at ff, 125 C
and VIN 3.3 V on the extracted layout, and 4.69 uA at ss, 125 C and VIN 3.3 V
as the worst of the 18 points (sign-off run of this commit). The split of the
schematic's supply current at ff, 125 C and VIN 3.3 V is listed below, from
``tclsh benches/study/review.tcl`` (decks iq_ff_hot/run.sp and
iq_ff_hot_r077/run.sp in build/review).

=============================  =========  =========
Group                          Drawn      At 0.77
                               uA         uA
=============================  =========  =========
divider (pass device)          1.545      1.959
OTA tail                       1.465      1.898
transient path                 1.008      1.304
beta multiplier core           0.492      0.637
power-on reset                 0.074      0.093
remainder                      -0.037     -0.001
total                          4.546      5.890
=============================  =========  =========

The remainder is the VIN current less the groups. At ff, 125 C it is
negative by 0.037 uA, so the groups together read 0.8 % above the VIN current
there; the cause was not traced. The second column has every res_xhigh_po
body at 0.77 of its length, which stands for the temperature coefficient that
ngspice-45 leaves out (Section 10.3). Its total of 5.89 uA is within the
6 uA row by 0.11 uA, against 0.41 uA for the first sizing. The
script's weak-inversion estimate is 5.92 uA and its strong-inversion estimate
7.09 uA; the shortened copy gives a core exponent of 0.99, so the weak law
holds as it did for the first sizing.

6.3 Phase margin
----------------

The operating point of run O7 gives gx = 11.25 uS for XMX1, twice the 5.61 uS
of Section 2.6, so the differentiator's own pole moves from 223.5 kHz to
gx / (2 pi CD) = 448.1 kHz. The doubled current through XMX1 also raises g1
from 33.45 nS to 37.88 nS, so Rop falls to 26.4 MOhm and the loop gain to
70.3 dB. G, gp, g2 and C1 move by less than 1 %. The hand model of Section 3 and the full model of Section 4.1,
evaluated by the retired script of Section 5 on the log of run O7,
are compared below with the loop bench on the schematic at tt, 27 C, VIN
1.8 V, 1 uA and 50 pF.

================  ============  ============  ==============
Case              Hand poles    Full model    signoff
================  ============  ============  ==============
Rc drawn, PM      82.6 deg      83.1 deg      81.9 deg S2
Rc drawn, ugf     156.5 kHz     151.8 kHz     146.3 kHz S2
Rc shorted, PM    63.2 deg      69.8 deg      69.2 deg S3
Rc shorted, ugf   150.8 kHz     163.1 kHz     156.5 kHz S3
================  ============  ============  ==============

The full model is within 1.2 degrees of the bench with Rc and 0.6 degrees
with Rc shorted, and its crossover is 3.8 % and 4.2 % high. The bench runs
with ngbehavior=hsa, which lowers I_b by some 3 % (Section 4.1). The hand
poles, which take the differentiator as a plain capacitance, now miss the
Rc-shorted margin by 6 degrees, since the faster differentiator pole lifts the
margin further.

With Rc shorted the loop bench gives 66.5 to 100.2 degrees over the twelve
load points at tt on the schematic, 66.5 degrees at 1 uA, 50 pF and VIN
3.3 V (run S3). The Rc-shorted fault therefore still cannot fail
spec:phase_margin at tt, as for the first sizing. With Rc drawn the sign-off
run of this commit gives 74.0 degrees as the worst of 108 points after
extraction (ss, 125 C, 1 uA, 50 pF, VIN 3.3 V) and 79.9 to 109.8 degrees at
tt.

6.4 Runs
--------

The runs of this section were made on the second sizing. Run S3 uses a copy
of the cell with Rc replaced by a 1 mOhm resistor and a copy of
signoff/ldo.toml whose schematic points at it, both in build/att2.

=====  =====================================  ==============================================
Run    Deck and change                        Command
=====  =====================================  ==============================================
O7     benches/study/hand_op.sp               ``ngspice -b benches/study/hand_op.sp >
                                              build/hand/hand_op.log``
S2     benches/ldo_loop.sp, twelve load       ``signoff sim signoff/ldo.toml loop
       points at tt                           --schematic --corner tt``
S3     S2 on build/att2/rc0.spice, made by    ``signoff sim build/att2/rc0.toml loop
       ``sed 's/^XRC gate rcc VSS .*/Rshort   --schematic --corner tt``
       gate rcc 1m/' cells/ldo.spice``
=====  =====================================  ==============================================

7 Third sizing
==============

The second sizing's differentiator set the loop instead of Rc and Cc
(Transient Path Study, Section 6.1). The third sizing replaces it with a
dynamic tail, lets Rc and Cc set the loop, and adds an output capacitor. The choice is recorded in
Transient Path Study, Section 7, which also records that the undershoot row is
missed at the hot corners.

7.1 Changes
-----------

The changed, added and removed devices are listed below. Every other device
keeps the size of Sections 1 and 6.

========  ==================  ==========  ==============  ======================================
Instance  Device              Second      Third           Reason
                              size (um)   size (um)
========  ==================  ==========  ==============  ======================================
XMT       nfet_g5v0d10v5      24/2        6/2 on dtail    OTA tail, 1.5 I_b, carries the switch
XMX1      nfet_05v0_nvt       2/1         2/1             tail switch, drain on the tail
XMX2      nfet_g5v0d10v5      8/2         removed         merged into XMT
XMX3      nfet_g5v0d10v5      8/2         removed         no static current to balance
XCD       cap_mim_m3_1        4 squares   6 squares       sense capacitors on dtail
XRC       res_xhigh_po_0p35   l 17        l 38            Rc of 280.1 kOhm
XCC       cap_mim_m3_1        3 squares   2 squares       Cc of 1.998 pF
XCO       cap_mim_m3_1        none        6 squares       output capacitor of 5.994 pF
========  ==================  ==========  ==============  ======================================

Each MiM square holds 0.999 pF and the resistors follow the kit equations of
Sections 2.1 and 2.5, so Rc is 2000 x 37.94 / 0.2712 + 2 x 112.0 = 280.1 kOhm.

7.2 Rc zero, pole splitting and margin
--------------------------------------

The model of Section 3.2 is evaluated at tt, 27 C, VIN 1.8 V, 1 uA and 50 pF
from the operating point of ``ngspice -b benches/study/hand_op.sp`` (log in
build/hand/hand_op3.log) by benches/study/hand/third_calc.py, a Python script
retired with the one of Section 5 and kept at commit 32a4296. The dynamic
tail has no term of its own, and the output capacitor adds to C2. The script
of Sections 2 to 6 read devices that the third sizing no longer has and did
not run on this log. The values and results are listed below.

==============  ======================================================  ============
Symbol          Arithmetic                                              Value
==============  ======================================================  ============
G               pair gm, mean of XMA and XMB                            3.735 uS
g1              gds of XML2 and XMB                                     8.71 nS
gp              gm of XMP                                               47.57 uS
g2              gds of XMP and the divider                              2.753 uS
C1              pass gate without Cc, as in Section 3.1                 41.5 fF
C2              50 pF, output capacitor, XMP drain, divider end         56.02 pF
beta G Rc       0.5001 x 3.735 uS x 280.1 kOhm                          0.523
A0              beta G gp / (g1 g2)                                     71.4 dB
p1              1 / (2 pi Rop gp Rx Cc)                                 40.2 Hz
fu              beta G / (2 pi Cc)                                      148.8 kHz
p2              gp Cc / (2 pi (C1 C2 + Cc (C1 + C2)))                   132.3 kHz
z               1 / (2 pi Cc (Rc - 1/gp)), left half-plane              307.5 kHz
z, Rc shorted   gp / (2 pi Cc), right half-plane                        3.789 MHz
p3              1 / (2 pi Rc C1)                                        13.7 MHz
fc              quadratic of Section 3.2                                118.7 kHz
PM              90 - atan(fc/p2) + atan(fc/z) - atan(fc/p3)             68.7 deg
PM, Rc shorted  90 - atan(fc/p2) - atan(fc/z)                           47.8 deg
==============  ======================================================  ============

Pole splitting moves the output pole from gp / (2 pi C2) = 135.1 kHz to p2 =
132.3 kHz, a small move, because Cc is small against C2 at this point, and the
dominant pole from the OTA output to p1 = 40.2 Hz. The zero lies at twice the
crossover, so beta G Rc stays below 1 and the crossover stays at fu rather than
at the high-frequency poles.

The comparison with the loop bench on the schematic at the same point is given
below. The bench figures come from ``tclsh benches/study/loop_isolation.tcl``
(Section 7.3). The full model is the two-node expression of Section 4.1
without the differentiator term.

================  ============  ============  ============
Case              Hand poles    Full model    loop bench
================  ============  ============  ============
Rc drawn, PM      68.7 deg      71.0 deg      67.8 deg
Rc drawn, ugf     118.7 kHz     115.7 kHz     106.8 kHz
Rc shorted, PM    47.8 deg      50.3 deg      49.1 deg
Rc shorted, ugf   113.1 kHz     110.2 kHz     102.4 kHz
================  ============  ============  ============

The hand model is within 1.3 degrees of the bench with Rc and 1.3 degrees with
Rc shorted, and its crossover is 11 % high. The bench runs with
ngbehavior=hsa, which lowers I_b and with it G by some 3 % (Section 4.1).

7.3 Loop with the sense capacitors open and with Rc shorted
-----------------------------------------------------------

``tclsh benches/study/loop_isolation.tcl`` runs the loop bench on the
schematic at the nine corners and twelve points of the phase_margin row, on
the cell as drawn, with XCD1 to XCD6 removed and with Rc replaced by 1 mOhm.
Every one of the 324 runs gave a figure. The summary is given below.

==============================================================  ====================================
Figure                                                          Value
==============================================================  ====================================
worst margin, as drawn                                          61.06 deg, tt_hot, 1 uA, 50 pF, 3.3 V
largest margin shift with the sense capacitors open             8.23 deg, ss_cold_rclow, 1 uA, 0 pF, 3.3 V
largest crossover ratio with the sense capacitors open          1.111, ss_hot, 1 uA, 0 pF, 3.3 V
crossover range, as drawn                                       83 kHz to 248 kHz
margin with Rc shorted at 1 uA and 50 pF                        42.53 to 53.27 deg
points at 1 uA and 50 pF below 45 deg with Rc shorted           5 of 18 (tt_hot, ss_hot and ff_hot)
==============================================================  ====================================

The loop therefore meets the criterion of a loop set by Rc and Cc. With Rc
shorted the margin falls below 45 degrees only at the hot corners, so the
planted Rc-shorted fault can fail spec:phase_margin there, by 2.5 degrees at
most on the schematic. The fault is not built yet.

7.4 Budgets
-----------

The quiescent current at ff, 125 C and VIN 3.3 V is split below from
benches/study/review_iq.sp, run with ``ngspice -b`` on cells/ldo.spice and on a
copy with every res_xhigh_po body at 0.77 of its length (build/iq in both
cases).

=============================  =========  =========
Group                          Drawn      At 0.77
                               uA         uA
=============================  =========  =========
divider (pass device)          1.508      2.028
OTA tail                       0.376      0.487
beta multiplier core           0.494      0.642
power-on reset                 0.075      0.094
remainder                      -0.002     -0.071
total                          2.451      3.179
=============================  =========  =========

The drawn total is 2.45 uA and the corrected one 3.18 uA against 6 uA. The dc
bench gives 2.459 uA as the worst of 18 points after extraction (ff_hot, VIN
3.3 V). The block measures 29,863 um2, against 21,957 um2 for the second
sizing, because of the seven added MiM squares and the longer Rc. The area
row is a stretch row and stays missed.

8 Start-up repair
=================

The third sizing let the OTA pull the pass gate down before the release and
had nothing that pulled the gate up while VOUT rose fast (Section 8.5). The
start-up repair gates the OTA tail with the release signal and adds a rise
detector, which cells/ldo.spice held until the start-up clamp of Section 12
took its place.

8.1 Changes
-----------

The changed and added devices are listed below.

========  ==================  ==============  ===========================================
Instance  Device              Size (um)       Role
========  ==================  ==============  ===========================================
XMX1      nfet_g5v0d10v5      W/L 8/0.5       tail switch, gate on rel, off until release
XCU1..4   cap_mim_m3_1        4 squares       couple VOUT into du, 3.996 pF
XMU3      pfet_g5v0d10v5      W/L 0.5/16      bias of the detector diode from pbias
XMU2      nfet_g5v0d10v5      W/L 1/2         detector diode at ub
XRU       res_xhigh_po_0p35   w 0.35, l 130   ub to du, 958.5 kOhm
XMU1      nfet_g5v0d10v5      W/L 4/2         draws from da while du is lifted
XMU4      nfet_g5v0d10v5      W/L 4/2         draws the same static current from the gate
========  ==================  ==============  ===========================================

XMX1 was a native 2/1 device biased from nbias. A native switch conducts at
zero gate voltage at ff and 125 C, so the thick-oxide device takes its place.
With rel at VIN its on-resistance stays far below the tail node's own 1/gm.

XRU and the four detector capacitors give a time constant of 958.5 kOhm x
3.996 pF = 3.8 us, so du follows a VOUT rise over a VIN edge of 1 us to 4.5 us
and returns to the diode's level between events. The detector carries 22.9 nA
in XMU3 and 168 nA in XMU1 and XMU4 together at ff, 125 C and VIN 3.3 V
(Section 8.4).

8.2 Start-up figures
--------------------

``signoff run signoff/ldo.toml`` on the extracted layout of the start-up
repair (10 min 39 s on 8 cores) gives the figures below.

==================  ==========  ================================  ================================
Row                 Points      Least                             Greatest
==================  ==========  ================================  ================================
startup_peak        18          1.2014 V, ss_cold_rclow, 3.3 V    1.2030 V, ff_hot_rchigh, 3.3 V
startup_en_peak     18          1.2014 V, ss_cold, 10 us          1.2030 V, ff_hot_rchigh, 10 us
vin_step_peak       36          1.3398 V, ss_cold_rclow, 1 uA,    1.7235 V, ff_hot_rchigh, 200 uA,
                                0.33 V/us                         1.5 V/us
phase_margin        108         64.43 deg, ff_hot, 1 uA, 50 pF,   128.01 deg, ss_cold, 200 uA,
                                3.3 V                             0 pF, 3.3 V
quiescent           18          2.159 uA, ff_cold, 1.8 V          2.700 uA, ss_hot, 3.3 V
undershoot          36          91.9 mV, ff_cold, 50 pF, 3.3 V    164.3 mV, ff_hot_rchigh, 0 pF,
                                                                  1.8 V
==================  ==========  ================================  ================================

Every start reaches 1.2 V without overshoot. The start is slow, because the
dynamic tail starves the pair while VOUT rises and the detector pulls against
the OTA, and on the schematic with the wiring load of Section 7.2 it takes up
to 103 us after a VIN ramp and 194 us after an EN edge. The startup bench
reads VOUT from 240 us to 250 us and the enable bench 290 us to 300 us after
the edge. The margin of the VIN step row is 77 mV in this run. The benches'
step settings were changed afterwards (Sign-off Budget, Section 2), which
moved the VIN step row's worst figure to 1.7849 V, a margin of 15 mV, and
the worst undershoot to 166.4 mV.

8.3 Effect on the loop
----------------------

The standing current of XMU1 makes the detector a second small-signal path
from VOUT to the gate, of about 84 nA / (n Ut) = 2.3 uS against beta G of
1.9 uS. ``tclsh benches/study/loop_isolation.tcl`` on the start-up repair
gives the figures below. Two points of the drawn copy (ff_cold, 200 uA, 3.3 V,
both loads) found no operating point on the schematic and are missing from
the comparison; the same points measured after extraction.

==============================================================  ====================================
Figure                                                          Value
==============================================================  ====================================
largest margin shift, dynamic tail capacitors open              8.04 deg, tt_hot, 1 uA, 0 pF, 3.3 V
largest crossover ratio, dynamic tail capacitors open           1.056, ss_cold, 200 uA, 50 pF, 1.8 V
largest margin shift, detector capacitors open as well          17.70 deg, ss_cold, 1 uA, 50 pF, 3.3 V
largest crossover ratio, detector capacitors open as well       1.423, ss_cold, 200 uA, 0 pF, 3.3 V
margin with Rc shorted at 1 uA and 50 pF                        46.38 to 62.80 deg
points at 1 uA and 50 pF below 45 deg with Rc shorted           0 of 18
==============================================================  ====================================

The transient path still meets the loop criterion of Section 7.3, but the
detector adds damping of its own, so Rc shorted no longer takes the margin
below 45 degrees and the Rc-shorted fault cannot catch at this sizing.
Copies of the cell with the detector's standing current cut to about 5 nA
(XMU1 and XMU4 at 0.5/4) or with du set below the diode by 45 mV to 115 mV
brought Rc shorted back to 42.4 to 42.7 degrees at ss_hot, 1 uA, 50 pF and
3.3 V, but let VOUT reach 1.91 V to 2.35 V on a 1.5 V/us VIN step with the
wiring load of Section 7.2. Both items stand on the pending list.

8.4 Budgets
-----------

The quiescent split at ff, 125 C and VIN 3.3 V, from benches/study/review_iq.sp
run as in Section 7.4, is given below.

=============================  =========  =========
Group                          Drawn      At 0.77
                               uA         uA
=============================  =========  =========
divider (pass device)          1.508      1.958
OTA tail                       0.376      0.488
detector sinks XMU1, XMU4      0.168      0.209
detector bias XMU3             0.023      0.028
beta multiplier core           0.494      0.642
power-on reset                 0.075      0.094
remainder                      0.000      0.000
total                          2.644      3.419
=============================  =========  =========

The corrected total is 3.42 uA against 6 uA. The dc bench gives 2.700 uA as
the worst of 18 points after extraction. The block measures 39,358 um2.

8.5 Start-up cases after extraction
-----------------------------------

The start-up repair was judged with three benches of the sign-off
configuration, all on the extracted layout at the nine corners. The startup bench ramps VIN from 0 V in 10 us with EN tied to
VIN, the enable bench raises EN in 100 ns or 10 us after VIN has settled at
3.3 V, and the vinstep bench raises VIN from 1.8 V to 3.3 V at 0.33 V/us or
1.5 V/us at 1 uA or 200 uA once the regulator has started. Each starts every
node at 0 V and prints its peak only when VOUT ends within 3 % of 1.2 V and
every named node of the cell ends within the rails. The figures come from the
sign-off run of Section 8.2, made at commit f762b62.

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
   * - Finding 11 of the review of the plan: EN edge at high VIN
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
       current makes it a small-signal path (Section 8.3). No small-step
       ringing check at the points of the phase_margin row is built; it
       stands on the pending list as rimtune:ringing_check.
   * - Second review, case 4: the quiescent correction for the resistors
     - already handled
     - With every res_xhigh_po at 0.77 of its value the cell draws 3.42 uA at
       ff, 125 C and VIN 3.3 V against 6 uA (Section 8.4).

The repair has two costs that stand on the pending list. The detector's
standing current makes it a small-signal path of its own, so the Rc-shorted
fault can no longer catch, and the undershoot row, already missed by the
third sizing, is missed at 12 of 36 points with 164.3 mV at worst.

8.6 VIN ramps of 1 us and 1 ms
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

9 Sizing code
=============

``rimtune size specs/sensor_node.tcl`` now writes cells/ldo.spice from
templates/ldo.spice, so the hand sizing of Sections 2 to 8 stands as the
record of how the sizes were found. ``make`` runs the sizing into
build/cells/ldo.spice and draws the layout from that file, and the [[rebuilt]]
entry of the sign-off configuration holds the committed cell equal to it.

9.1 Steps
---------

The stages run in the order listed below. Section 13 gives the rules of
each.

======================  ===============================================================
Step                    Rule
======================  ===============================================================
bias                    XRB from a quarter of iq_max at 125 C, and the widths that
                        carry the bias grown with its current past the hand sizing's
                        (Section 13.1)
divider                 shortest half on a 10 um grid that keeps the divider within
                        a third of iq_max at 125 C, with res_xhigh_po at 0.780, and
                        no shorter than its mismatch floor (Section 13.2)
pass floor              width that carries 1.1 x iload_max at ss, -40 C with VSG =
                        vin_min - (vref - 0.2 V) and VSD = vin_min - vout, from the
                        gm/ID table of pfet_g5v0d10v5
pass width              narrowest trial width at or above the floor whose load
                        regulation at ss, -40 C and vin_min stays within 0.375 % of
                        vout (4.5 mV at 1.2 V), checked below twice the 10 mV width;
                        where every trial width holds 10 mV there is no such width to
                        check, and where none holds the limit the sizing stops with
                        the best width and its figure (Section 13.3)
pair and mirror         widened until the input offset stays within 0.6 % of vref
                        (Section 13.3)
quiescent               the sizing stops when the simulated current at ff, 125 C,
                        vin_max and iload_min, over 0.77, passes iq_max
compensation            smallest Cc, then the longest Rc, whose predicted worst margin
                        is pm_min + 10 deg while beta G Rc stays at or below 0.6 at
                        every point; where none does, the sizing stops with the best
                        margin (Section 13.6)
transient path          sense and output capacitors from the gate charge and the load
                        step (Section 13.4)
start-up clamp          pull-up and shunt units from Cc and I_b (Section 13.5)
other devices           the sizes of Sections 1, 6, 7, 8 and 12 (Section 13.8)
======================  ===============================================================

The pass width and the compensation read operating points of trial cells,
one ngspice process for each trial width and for each of the nine corners of
the phase_margin row at both VIN, with the loads of the row (iload_min, a
tenth of iload_max and iload_max) as instances of one netlist, all at the
specification's vout and vref. The specification's reader refuses a vref
that is not half of vout within 0.05 %, because the template draws the
divider as two equal halves. The two passive corners load the kit's low and high
resistor and capacitor files in place of the typical ones. Each run also
reads the divider current, a copy of Rc at 0.1 V and the capacitance of one
MiM unit, so that the model takes the passives of the corner; Rc is kept as
its corner's factor on the kit equation, which each candidate length then
takes.

The model is rimtune/model.tcl, which the prediction report also uses (LDO
Prediction Report). It solves the two-node loop of Section 3.2 in full, with
C1 from the pass device's cgg, cgso and the drains at the gate, the pass
device's cgd and cgdo as a bridge beside Rc-Cc, and C2 from the load, the
output capacitor and the pass drain. The dynamic tail's capacitor enters as a
series branch at VOUT, with R the sum of 1/(gm + gmbs) of both pair devices
and the on-resistance of XMX1 (design review, finding 17).

9.2 Output
----------

On the default specification the code reproduces the cell of Section 8 in
every size, and since Section 12 the cell with the start-up clamp. With the
model of the prediction report and the nine corners it still writes the
committed cell. Its printout (build/size.txt of ``make`` on the working tree
of the prediction report) gives the figures below; before that change the
predicted worst margin was 63.09 deg and the Rc-shorted range 43.16 to
55.15 deg, 3 of 14 points below 45 deg, at seven corners.

==============================================  ================================================
Figure                                          Value
==============================================  ================================================
divider half                                    384.7 kOhm needed, l 260.4 um, drawn 270 um
pass floor                                      43.5 um (5.05 uA/um at VSG 1.40 V, ss, -40 C)
load regulation at ss, -40 C, 1.8 V             45.40 mV at 30 um, 6.59 mV at 40 um, 2.57 mV
                                                at 50 um, 1.44 mV at 80 um
width for 10 mV                                 37.8 um; drawn 50 um, below twice that
compensation                                    Cc 2 squares (1.998 pF), Rc 38 um (280.1 kOhm)
predicted worst margin                          62.08 deg, ss, 125 C, VIN 3.3 V, 1 uA, 50 pF
predicted margin with Rc shorted, light load    43.00 to 54.66 deg, 4 of 18 points below 45 deg
quiescent at ff, 125 C, VIN 3.3 V, 1 uA         2.836 uA simulated, 3.684 uA at 0.77
==============================================  ================================================

With the rise detector the same printout gave 47.23 mV, 7.81 mV, 3.70 mV and
2.36 mV, a width of 38.5 um, 63.43 deg at tt, 125 C, 43.77 to 55.26 deg with
Rc shorted and 2.640 uA (3.429 uA at 0.77); the sizes were the same.

The model leaves out the rise detector, which the start-up clamp of Section
12 has since replaced. Entered as an admittance gd from VOUT
onto the gate, with gd the gm of XMU1 and the time constant of XRU and the
detector capacitors, it predicted 72 deg for one Cc square, where the loop
bench on the schematic gave 50 deg at the hot corners, so the term was taken
out again. Without it the model is pessimistic by the 4 to 5 deg that the
detector adds at light load, and its Rc-shorted prediction (3 of 14 points
below 45 deg) disagrees with the loop bench (0 of 18, Section 8.3). The
prediction report compares the model with ngspice at every point of the
phase_margin row.

tests/size.test holds the predicted margin and crossover at tt, 27 C, 1.8 V,
1 uA and 50 pF against the loop bench on the committed cell within the
report's 10 deg and 1.5x, since the clamp is cut off at the operating point.
tests/predict.test holds the model's output pole at the same point against a
hand calculation, Rx (Cout + Ct) with Ct taken as a plain capacitor, within
5 %. ``make bench-size`` builds the tables and the sizing from nothing; on
this machine it took 72.3 s for the tables and 97.2 s for the sizing, with 36
and 22 ngspice processes, before the tables reached each device's rated
voltage. They now sweep VGS to 1.8 V (nfet_01v8), 5.0 V (nfet_05v0_nvt) and
5.5 V (the 5 V devices) at six or seven values of VDS up to the same voltage,
over every length of the template, and a lookup interpolates between the two
sweeps of VDS around the one asked. ``bin/rimtune gmid -jobs 2`` on two cores
took 86.8 s for them, and ``make size`` at nine corners 104.9 s, on the
working tree of the first part of the specification family. Since the
sizing rules of Section 13 the sizing runs two ngspice processes at once,
and the default specification took 59 s on two cores in the family run of
Specification Family.

10 Second review on the first sizing
====================================

A second review of the plan raised four cases. Each was simulated on the
schematic of the first sizing (cells/ldo.spice at commit 29c220d) in
ngspice-45 with the kit's combined library at one thread a run and three runs
at once. Every figure in this section and in Transient Path Study, Section
9.2, was printed by the command below, run from the project root. The script
writes one deck a case to build/review/CASE/run.sp from the study decks
review_startup.sp, review_vin_step.sp, review_probe.sp and review_iq.sp in
benches/study, and each table names the deck of each figure within
build/review, as the script wrote it for the first sizing. Section 11 repeats
the runs on the second sizing. The script writes the decks of cells/ldo.spice
as it stands to the same places, so each run replaces the decks of the last.
A deck that starts from an operating point is refused when VOUT is more than
50 mV from 1.2 V or the feedback node is outside the rails, and none was
refused.

::

    tclsh benches/study/review.tcl

The benches are described as they stood at the time of these runs. The
startup, enable and vinstep benches came with the start-up repair (Section 8),
and the dc bench has since solved its operating point directly (Sign-off
Budget, Section 1).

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
       122.8 degrees (Transient Path Study, Section 9.2).
   * - 4 Quiescent current with the resistor temperature correction
     - already handled
     - 5.59 uA with every res_xhigh_po at 0.77 of its value, against 6 uA. The
       bias follows the weak-inversion law.

10.1 Start-up from zero
-----------------------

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
overshoot. The 3 us ramp is likely to need the fix of Section 10.2 as well. The
startup bench must run EN rising at VIN 3.3 V as well as the ramp of the row.

10.2 VIN step in regulation
---------------------------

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

10.3 Quiescent current with the resistor temperature correction
---------------------------------------------------------------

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

10.4 Not run
------------

The items below were left out of these runs.

* Every run is on the schematic. None is on the extracted netlist.
* Start-up was not run with a load, with a load capacitor, or with VIN ramps
  slower than 1 ms.
* The ringing check was not run at 200 uA, at VIN 3.3 V or at the corners with
  low or high passives.
* The quiescent split was run only at ff, 125 C and VIN 3.3 V, and the
  correction was applied only there.

11 Second review on the second sizing
=====================================

The runs of Section 10 were repeated on the second sizing (Section 6) with
the same command and the same decks, on the schematic in ngspice-45, at one
thread a run and three runs at once. The script took 2 min 37 s on 8 cores.
Every figure of this section and of Transient Path Study, Section 9.3, was
printed by that run, and every deck named below is in build/review. As before, no deck that starts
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
       110.2 degrees (Transient Path Study, Section 9.3).
   * - 4 Quiescent current with the resistor temperature correction
     - already handled
     - 5.89 uA with every res_xhigh_po at 0.77 of its value, against 6 uA. The
       bias follows the weak-inversion law.

11.1 Start-up from zero
-----------------------

The starts and the figures are defined as in Section 10.1. The cases of the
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

The three further starts of Section 10.1 gave the figures below.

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
The fix of Section 10.1 still applies, and in addition the OTA tail must stay
off, or the hold switch must win, until the release. Neither is built; the
row stays open.

11.2 VIN step in regulation
---------------------------

The runs are those of Section 10.2. The peaks are listed below.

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
1.5 V/us, on the pending list under vin_step, and the remedy of Section 10.2
stands.

11.3 Quiescent current with the resistor temperature correction
---------------------------------------------------------------

The split of Section 10.3 on the second sizing is given below, drawn and with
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

11.4 Not run
------------

The items of Section 10.4 were left out again. In addition, the 3 us ramp at
ss, -40 C was run at 1 ns only by hand, and the EN edges were not run with a
load or a load capacitor.

12 Start-up clamp
=================

The rise detector of Section 8 made a second small-signal path from VOUT to
the pass gate and damped the loop on its own (Section 8.3). A start-up clamp
that conducts only past a threshold takes its place; Transient Path Study,
Section 10 records the seven candidates that led to it.

12.1 Changes
------------

The detector's devices XCU1 to XCU4, XRU and XMU1 to XMU4 are removed. The
added devices are listed below, with their sizes from the fixed list of
rimtune/size.tcl.

========  ==================  ==============  ==================================================
Instance  Device              Size (um)       Role
========  ==================  ==============  ==================================================
XMK1      nfet_05v0_nvt       W/L 1/1         comparator input on fb
XMK2      nfet_05v0_nvt       W/L 4/1         comparator input on VREF, four times wider
XMK3/4    pfet_g5v0d10v5      W/L 0.5/1       mirror load, output kout
XMK5      nfet_g5v0d10v5      W/L 1/0.5       tail switch on rel
XMK6      nfet_g5v0d10v5      W/L 4/2         tail, 16 times the kg diode
XMK7      pfet_g5v0d10v5      W/L 0.5/0.5     holds kout at VIN until the release
XMK10     pfet_g5v0d10v5      W/L 0.5/16      11 nA from pbias into kg
XMK11     nfet_g5v0d10v5      W/L 1/8         kg diode
XMK12     nfet_05v0_nvt       W/L 6/6         MOS capacitor from VOUT onto kg
XMK8      pfet_g5v0d10v5      20 x 2/4        pull-up source, 20 units of XMB1
XMK9      pfet_g5v0d10v5      W/L 1/0.5       pull-up switch into the Cc node
XMK13     pfet_g5v0d10v5      10 x 2/4        shunt source, 10 units of XMB1
XMK14     pfet_g5v0d10v5      W/L 1/0.5       shunt switch
XMK15/16  nfet_g5v0d10v5      W/L 1/1, 10/1   shunt mirror, XMK16 on VOUT
========  ==================  ==============  ==================================================

The comparator flips when fb is n Ut ln 4 above VREF, some 70 mV (-40 C) to
130 mV (125 C) of VOUT above 1.2 V. In regulation XMK1 carries a fifth of the
tail, XMK4 holds kout at VIN, and XMK9 and XMK14 sit at a gate-source voltage
of zero.

12.2 Sign-off figures
---------------------

``signoff run signoff/ldo.toml`` on the extracted layout of the start-up
clamp (the run of the commit that brought it, on this machine with 8 cores)
gives the figures below. It ends SIGNOFF OPEN, with the undershoot row
standing on the pending list, and the planted Rc-shorted fault caught. The
gate routing of Transient Path Study, Section 11.5 has since met the
undershoot row; its figures are given there.

===============  ======  ==================================  ==================================
Row              Points  Least                               Greatest
===============  ======  ==================================  ==================================
startup_peak     18      1.2007 V, ss_cold_rclow, 1.8 V      1.4050 V, ss_hot, 3.3 V
startup_en_peak  18      1.2007 V, ss_cold_rclow, 100 ns     1.3395 V, ff_cold, 10 us
vin_step_peak    36      1.3206 V, ff_cold, 200 uA,          1.5030 V, ss_hot, 1 uA, 1.5 V/us
                         0.33 V/us
start_time_ramp  18      7.39 us, ff_hot, 3.3 V              81.58 us, ss_cold, 1.8 V
start_time_en    18      5.74 us, ss_cold_rclow, 10 us       27.76 us, ss_cold, 100 ns
phase_margin     108     58.53 deg, ss_hot, 1 uA, 50 pF,     115.29 deg, ff_hot_rchigh, 200 uA,
                         3.3 V                               0 pF, 3.3 V
ring_back        108     0, 90 points                        0.0945, ss_hot, 1 uA, 50 pF, 3.3 V
quiescent        18      2.376 uA, ff_cold, 1.8 V            2.922 uA, ss_cold_rclow, 3.3 V
undershoot       36      89.3 mV, ff_cold, 50 pF, 3.3 V      159.5 mV, ff_hot_rchigh, 0 pF, 1.8 V
overshoot        36      193.6 mV, ff_cold, 50 pF, 3.3 V     407.0 mV, ss_hot, 0 pF, 1.8 V
===============  ======  ==================================  ==================================

The margin of vin_step_peak to 1.8 V is 297 mV, against 15 mV for the rise
detector. The slowest start comes 81.6 us after the start of a VIN ramp and
27.8 us after an EN edge, before the read windows of the benches at 240 us
and 290 us. The worst quiescent current is 2.922 uA against 2.700 uA in
Section 8.2: the detector's 0.19 uA is gone, and the comparator's tail,
16 times the 11 nA of the kg diode, comes in with that diode. No split by
branch was run. The block measures 38,776 um2.

A clamp with a threshold has a second stable state in principle, with the
clamp on and VOUT held low. The VIN ramp of the startup bench ends, averaged
over 240 us to 250 us, within 0.058 mV of the dc bench's point at no load at
each of the 18 points of the nine corners (the largest difference at
ss_cold_rclow and VIN 1.8 V), as read from the run logs of the sign-off run
of commit 12df331 on a clean clone. Each of these VIN ramps therefore ends at
the regulating point, and the dc bench's point is that one. The EN edges of
the enable bench were not compared with the dc bench; their end check holds
VOUT within 3 % of 1.2 V.

12.3 Effect on the loop
-----------------------

``tclsh benches/study/clamp_gm.tcl`` runs the loop bench on a copy of the
cell with 0 V sources in series with XMK9 and XMK16, at the 108 points of the
phase_margin row on the schematic. It prints the clamp's current at the
operating point and its small-signal current per volt of VSNS at 1 Hz with
the loop broken, against beta G, the pair's gm times fb over VSNS. Its
figures are listed below.

================================================  =====================================
Figure                                            Value
================================================  =====================================
largest current of XMK9 at the operating point    49.25 pA, ss_hot, 1 uA, 0 pF, 3.3 V
largest transconductance of XMK9 against beta G   0.423 %, ff_hot_rchigh, 200 uA, 0 pF,
                                                  3.3 V
largest current of the shunt XMK16                756.5 pA, ff_hot, 1 uA, 0 pF, 3.3 V
largest conductance of the shunt XMK16            0.065 nS, ff_hot, 1 uA, 0 pF, 3.3 V
================================================  =====================================

The clamp leaves some 50 pA at the gate against the 10 nA of the design
review's finding 16, and a path of at most 0.42 % of beta G. The largest
figures come from the drain leakage of the off devices; the 7.14 nS that the
script prints at that point is that leakage's conductance times the swing of
the gate and the Cc node, which follows from the loop, not a path from VOUT.

``tclsh benches/study/loop_isolation.tcl`` runs the loop bench on the cell, on
a copy without the dynamic tail's capacitors, the clamp's capacitor XMK12 and
its outputs XMK9 and XMK16, and on a copy with Rc replaced by 1 mOhm, at the
108 points on the schematic. Its figures are listed below.

==================================================  ======================================
Figure                                              Value
==================================================  ======================================
worst margin of the cell                            60.11 deg, ss_hot, 1 uA, 50 pF, 3.3 V
largest margin shift, transient path and clamp      9.37 deg, ss_hot, 1 uA, 0 pF, 3.3 V
open
largest crossover ratio                             1.099, ss_hot, 1 uA, 0 pF, 3.3 V
worst margin with Rc shorted                        41.66 deg, ss_hot, 1 uA, 50 pF, 3.3 V
points below 45 deg with Rc shorted                 6 of 104
==================================================  ======================================

The shift and the ratio stay inside the loop criterion at the 104 points that
all three copies solved. The opened copy found no operating point at ss_cold,
200 uA and VIN 3.3 V, and the Rc-shorted copy none at ss_cold, 200 uA and VIN
1.8 V, both loads each: every attempt of the guard ended on a point with nodes
outside the rails, VOUT at 7.35 V or -0.18 V, or on one from which the
transient started 1.0 V to 1.6 V away. The criterion therefore
stands on the pending list, shown at 104 of 108 points.

With Rc shorted the margin falls below 45 degrees at the six hot light-load
points with 50 pF, so the Rc-Cc network now sets the margin. The planted
fault of the sign-off run (tests/faults/rc_shorted.patch, Rc drawn with 1 um
strips, about 14 kOhm) gives 41.78 deg at ss_hot, 1 uA, 50 pF and VIN 3.3 V
after extraction, 6 of 108 points below 45 deg, and so fails phase_margin.

The dynamic tail's capacitors still couple VOUT into the OTA tail, a local
loop that the Tian probe does not open. Its effect is common mode and its
share of the margin shift above is below 9.4 deg, but the operating point
does not show that no local loop is left, so the ringing check is built as
the ring bench of the sign-off (Transient Path Study, Section 9.4). Its worst
swing-back after extraction is 0.0945 at ss_hot, 1 uA, 50 pF and VIN 3.3 V,
against 0.233 for a 45-degree loop.

13 Sizing rules
===============

The sizes of Sections 2 to 12 were found for one specification. Since the
specification family (Specification Family), ``rimtune size`` derives the bias
current, the current density of every biased device, the pair and mirror, the
divider, the pass device, the transient path, the output capacitor and the
start-up clamp from the specification by the rules of this section. Each rule
scales from the hand sizing's point, so on the default specification every
rule returns the hand sizing's size, and ``bin/rimtune size
specs/sensor_node.tcl`` on the working tree of the rules wrote the cell of
commit 5c04e1b again, with the same table of predicted margins as before.
The crossing and tail rules of Section 14.2 came later and widen the pass
device and the tail of the default specification, so tests/cases/ldo_hand.spice
keeps the hand sizing's cell. The rules and their constants are held in the
rules list of rimtune/size.tcl.

13.1 Bias current and density
-----------------------------

Every static branch of the cell except the divider is a mirror ratio of the
beta multiplier's current I_b. Counted from the template's sizes, the two
core branches, the OTA tail (1.5), the two reset branches (0.125 each), the
clamp's kg diode (0.0625) and its comparator tail (1) add up to k = 4.8125
units. These branches together are given a quarter of iq_max at 125 C. At
that corner I_b has risen with absolute temperature by 398.15 K / 300.15 K =
1.3265, and in silicon XRB has fallen to 0.780 of its value (Section 2.1), so
the rule for the current at 27 C and the resistor is the one below.

::

    I_b  = 0.25 iq_max x 0.780 / (k x 1.3265)
    R_B  = 53.5 mV / I_b                      (dVGS of run O1, Section 2.2)

XRB is drawn on a 5 um grid, at least 5 um long. The default budget of 6 uA
gives I_b = 183.3 nA and R_B = 291.9 kOhm, which needs 39.6 um and draws the
hand sizing's 40 um. The divider's third and the bias quarter leave about
5/12 of the budget for the reserve of rimtune architecture, Section 3.3.

Where I_b exceeds the hand sizing's 181.5 nA, every width that carries a
share of it grows by the ratio of the two currents, rounded up to a multiple
of 0.5, so that no device runs at a higher current density or inversion
level than in the hand sizing and every mirror ratio stays. These are XMB1
to XMB4 (XMB4 in fingers of 4 um), XMT, XMX1, the pair and mirror, XMP1 to
XMP3, and the clamp's XMK1 to XMK6, XMK9 to XMK11, XMK15 and XMK16. A
smaller current keeps the hand sizing's widths, since a lower density only
lowers the devices' inversion level. Lengths are never changed.

13.2 Divider
------------

The divider half is the shortest on a 10 um grid that keeps the divider
within a third of iq_max at 125 C (Section 2.1), but no shorter than the
length whose mismatch stays within the divider's share of the accuracy
budget, 2.5 mV sigma at 1.2 V, or 0.208 % of VOUT (rimtune architecture,
Section 3.5). With the kit's 4.64 % um for res_xhigh_po and the two halves
drawn 1.41 um wide, that share gives the floor below.

::

    0.5 x sqrt(2) x 4.64 % / sqrt(1.41 x l) <= 0.208 %   so   l >= 176.4 um

The floor binds only for budgets above about 9 uA; the default draws 270 um
from its share.

13.3 Pass device, pair and mirror
---------------------------------

The pass floor of Section 9.1 takes the lowest gate that the OTA gives as
VREF less 0.2 V, the pair's gate-source voltage with body effect at ss,
-40 C, which is the 0.4 V of the hand sizing. The trial widths are the hand
sizing's list of 20 um to 80 um, extended to 100 um, 130 um and 160 um,
scaled by iload_max / 200 uA and rounded up to 0.5 um. The load regulation
that a trial width must hold at ss, -40 C and vin_min is 0.375 % of VOUT,
which is the 4.5 mV of Section 9.1 at 1.2 V and half of the share that
rimtune architecture, Section 3.5 gives line, load and gain in the 3 %
window.

The input offset of the pair and the mirror is estimated as in Section 2.4,
with the mirror's gm over the pair's read from the operating point of the
chosen pass width at ss, -40 C and the lightest load.

::

    sigma = sqrt(2) x sqrt((6.0 / sqrt(W_A L_A))^2 + (g x 12.0 / sqrt(W_L L_L))^2)   mV

It must stay within 0.6 % of VREF, which is the 3.6 mV of rimtune
architecture, Section 3.5 at 0.6 V. Otherwise the pair and the mirror are
widened together in steps of half their width until it does. The hand sizing
gives 3.03 mV at a gm ratio of 0.556.

13.4 Transient path and output capacitor
----------------------------------------

After the edge of a load step the pass gate must settle lower by the VSG
change of the pass device while VOUT falls by a share of that change
(rimtune architecture, Section 3.2, and Transient Path Study, Section 7.4).
The change is read from the gm/ID table of pfet_g5v0d10v5 at tt, 125 C,
where the step is worst, at VSD = vin_min - vout, for the pass current at
iload_min and at iload_max, each with the divider's current, by bisection on
VSG. Two rules follow from it.

The pass width of Section 13.3 is widened, along the trial widths that hold
the load regulation, until the VSG change exceeds undershoot_max by no more
than the hand sizing's does, 416 mV less 150 mV. A narrower device leaves
weak inversion earlier at the heavy load, so its change grows. The sizing
stops with the best width where no trial width does.

The sense capacitors of the dynamic tail push the charge that the pair steers
to the gate while VOUT falls. They scale with the gate's swing past the
allowed undershoot over that undershoot, and with Cc and the gate together
where these exceed the hand sizing's, because Rc hides Cc during the 100 ns
edge and the swing alone sets the charge at a smaller Cc.

::

    s   = max(0, dVSG - undershoot_max) / undershoot_max      (hand sizing 1.77)
    c   = max(1, (Cc + C_gate) / (Cc + C_gate)_hand)          (hand sizing 2.046 pF)
    C_D = 6 squares x c x s / 1.77,  at least 1 square

The gate capacitance is cgg at the light-load VSG, 48 fF for the hand
sizing's 50 um. Because the sense capacitors load VOUT in the model and follow
Cc, the compensation and C_D are sized in turn, from C_D at the hand sizing's
Cc, until C_D no longer changes. The sizing stops when they do not agree
within three rounds.

The two rules came from runs of the step bench on copies of the family's
low-power member on the schematic (ff_hot, VIN 1.8 V, 0 pF). Its first sizing
drew 7.5 um and 4 sense squares from the charge (Cc + C_gate) (dVSG -
undershoot_max) alone and gave 127.2 mV against its 100 mV row. 8 and 12
squares at 7.5 um gave 107.4 mV and 104.2 mV, 15 um with 3, 6 and 9 squares
116.9 mV, 99.0 mV and 96.2 mV, and 60 um with 2 squares 115.7 mV, while a
larger output capacitor changed nothing (127.1 mV at 9 squares). The copies
are not kept.

The output capacitor alone holds VOUT during the first nanoseconds of the
step, before the loop and the transient path act, so it scales with the
step over the undershoot row. The smallest load capacitor counts towards it.

::

    C_O = 6 pF x (iload_max - iload_min) / 199 uA x 0.150 V / undershoot_max - cload_min

It is drawn in whole squares, at least none.

13.5 Start-up clamp
-------------------

The clamp's pull-up must carry more than the current that Cc needs to
follow a VIN step at 1.5 V/us, the fastest edge of the vin_step_peak row.
It is drawn as units of XMB1, each carrying I_b at 27 C, 1.15 times that
current, on a grid of 5 units. The shunt has half as many units on the same
grid, and XMK16 mirrors it ten times, as in Section 12.1. The hand sizing's
Cc of 1.998 pF needs 3.00 uA, or 19.0 units, which draws its 20 units and a
shunt of 10.

13.6 Compensation
-----------------

The compensation is chosen as in Section 9.1 from wider lists, Cc of 1 to 24
squares and Rc of 2 um to 98 um, with the short lengths spaced by 1 um.
Lengths whose beta G Rc passes 0.6 at any point are not tried, because no Cc
changes that product, and the sizing stops with the shortest length's figure
where every length passes it. Cc is tried from the smallest, with each Cc's
lengths from the longest, and the search ends at the first candidate that
holds the margin, which is the one the choice of Section 9.1 takes.

13.7 Operating points of the sizing
-----------------------------------

The trial widths and the 18 corners of the phase_margin row are run in
parallel, two ngspice processes at once by default (``-jobs``). A run whose
point is refused is solved once more from nodesets on the inner nodes as the
benches set them (gate, rcc and da at VIN less 1 V, tail and dtail at VREF
less 0.15 V, the clamp's nodes in their off state). The family's wide-VIN
member needed this at ss_cold_rclow, VIN 3.6 V and 1 uA, where every attempt
from the three nodesets of VOUT, VSNS and fb ended with VOUT at 0.74 V. The
first run keeps the three nodesets, because the committed cell was sized
with them.

13.8 Sizes that stay
--------------------

The sizes that no rule changes are listed below with the reason.

===========================  ==============================================================
Instances                    Reason
===========================  ==============================================================
XMIE1, XMIE2, XMD1, XMD2     enable logic, no static current in regulation
XMR1 to XMR6, XMH, XMK7      release and hold logic, switched only at start-up
XMS1, XMSX, XMSE, XMSC       start-up, 1.3 pA in regulation (Section 1)
XMP4                         reset inverter
XMC1                         nbias bypass, set against the gate's wiring coupling into nbias
                             (Section 6.1), which the family's runs on the schematic do not
                             show
XMK12                        MOS capacitor lifting kg; the template draws its width and
                             length as one value
every length                 set for output resistance, matching and leakage in Sections 2,
                             7 and 12
MiM unit, 22.2 um            the layout's array pitch
ratios 1:4 of XMB4 to XMB3   the beta multiplier's dVGS and the clamp's threshold of
and of XMK2 to XMK1          n Ut ln 4
===========================  ==============================================================

14 Crossing mend
================

14.1 Fault
----------

At sf, -40 C, VIN 1.8 V and 200 uA the cell of commit 77d588c regulates to
1.1376 V on the schematic, 26 mV below the vout row's 1.164 V (Design Review,
finding 24, which gives 1.1314 V extracted). In the kit's sf corner the pass
device is at its weakest and the native pair at its fastest. The pass gate
must come down to 0.404 V, while the tail, and with it the lowest gate that
the OTA gives, stands at 0.393 V, so XMB has 11 mV across it and the loop has
lost its gain.

The headroom of XMB, the pass gate less the tail, is listed below for every
transistor crossing at 200 uA and VIN 1.8 V. The figures come from
``signoff sim signoff/crossings.toml dc --schematic --samples 0 --at iload=200u
--at vdd=1.8`` with a copy of the dc bench that also prints the gate and the
tail, on the cell of 77d588c and on the mended cell.

The first four figures of each line are those of 77d588c, the last four those
of the mended cell.

==========  ========  ========  ========  =============  ========  ========  ========  =============
Corner      VOUT (V)  gate (V)  tail (V)  headroom (mV)  VOUT (V)  gate (V)  tail (V)  headroom (mV)
==========  ========  ========  ========  =============  ========  ========  ========  =============
tt_cold     1.1988    0.499     0.378     121            1.1997    0.581     0.362     220
tt_hot      1.1985    0.713     0.524     189            1.1999    0.821     0.496     325
ss_cold     1.1979    0.441     0.359     82             1.1996    0.525     0.342     183
ss_hot      1.1980    0.653     0.504     149            1.1998    0.764     0.476     288
ff_cold     1.1991    0.558     0.398     160            1.1997    0.638     0.381     257
ff_hot      1.1988    0.773     0.543     230            1.2000    0.879     0.516     363
sf_cold     1.1376    0.404     0.393     11             1.1986    0.484     0.402     82
sf_hot      1.1812    0.615     0.557     58             1.1997    0.723     0.537     186
fs_cold     1.1992    0.598     0.339     259            1.1998    0.679     0.321     358
fs_hot      1.1989    0.813     0.484     329            1.2000    0.919     0.455     464
==========  ========  ========  ========  =============  ========  ========  ========  =============

The pass floor of Section 13.3 holds the hand sizing's 0.4 V floor against
the pass device at ss, -40 C only, where the mended cell still has 183 mV.
At sf, -40 C the floor is 34 mV higher and the device needs 37 mV more gate
drive than at ss, -40 C, so one corner cannot stand for the others.

14.2 Rules
----------

Two rules of rimtune/size.tcl carry the mend, so that a sizing of any member
keeps it.

==================  ===========================================================
Rule                Effect
==================  ===========================================================
crossing width      From the width that the load regulation at ss, -40 C gives,
                    the trial widths that hold it are taken in turn, two to a
                    round, until one also holds 0.375 % of VOUT from
                    iload_min to iload_max at vin_min at ss, 125 C and at sf
                    and fs, -40 C and 125 C. A width whose point is refused
                    there, as off its target, does not hold it.
tail width          XMT grows by the ratio of the drawn pass width to the
                    width that the load-regulation and load-step rules of
                    Sections 13.3 and 13.4 give without the crossings, on a
                    0.5 um grid, and is never drawn narrower than the
                    density rule of Section 13.1 gives.
==================  ===========================================================

On the default specification the crossing rule refuses 50 um (no point
within 50 mV at sf, -40 C), 60 um (30.85 mV) and 80 um (7.61 mV) and takes
100 um at 3.32 mV, all at sf, -40 C. The dc bench gives 3.3 mV on a copy of
the cell of 77d588c with the pass device at 100 um in 20 fingers
(``signoff sim signoff/crossings.toml dc --schematic --corner sf_cold``,
1.2008 V at 1 uA and 1.1975 V at 200 uA), which is the comparison of the
sizing's figure with a second simulation. The tail rule then draws XMT at
12 um, twice the 6 um of the density rule, because the crossings doubled
the pass width. A first form of the rule scaled the tail with the pass width
over the hand sizing's 50 um, which also widened the tail of the family's
heavier members, whose pass devices are wide for their load and not for the
crossings. Their doubled gm left no compensation that held the margin, and
the heavy-load and 1.5 V members stopped in the sizing. A second form took
the ratio to the width of the load-regulation choice alone, and the
low-power member, whose load-step rule draws 15 um from a 7.5 um choice
with or without the crossings, got a doubled tail and 107.6 mV against its
100 mV undershoot row (ff_hot, VIN 1.8 V, 0 pF, schematic).

The tail rule came from the undershoot. The sizing first drew 100 um with
the 6 um tail and five sense squares, and the sign-off run of that cell
missed the undershoot row with 161.13 mV at ff_hot_rchigh, VIN 1.8 V and
0 pF, against 141.09 mV on its schematic. Deleting the 54 fF of wiring
capacitance on the pass gate from its extracted netlist gave 141.99 mV, so
the extra 20 mV is the gate wiring of the wider device, which the tail must
slew. The trial copies below were extracted and run with ``signoff sim
signoff/crossings.toml`` (step at VIN 1.8 V and 0 pF, dc at sf_cold, loop at
ff_hot_rchigh, ss_hot and tt_cold with VIN 3.3 V) and differ from the cell of
77d588c only as the first column says.

The first three figures are the undershoot in mV at the corner named, VOUT
is at sf_cold and 200 uA, and the margin is the least of the loop runs.

==========================  =============  ========  ========  ========  ============
Copy                        ff_hot_rchigh  sf_hot    ss_hot    VOUT (V)  margin (deg)
==========================  =============  ========  ========  ========  ============
77d588c (50 um, tail 6 um)  144.19                   140.91
60 um                       147.25         142.16    143.47    1.1654
80 um                       153.89         148.85    149.44    1.1918
100 um, six sense squares   159.71                   155.32
80 um, pair 5 um x 8 um     203.52         200.14    203.29    1.1980
60 um, tail 12 um           124.38         119.92    119.50    1.1793    54.62
60 um, tail 24 um           102.51         98.35     97.56     1.1882    54.40
50 um, tail 24 um           99.31          100.54    97.30     1.1685    54.54
100 um, tail 12 um          136.15         132.10    131.04    1.1985    54.23
100 um, tail 24 um          114.32         109.70    109.35    1.1997    53.67
sized cell                  135.33         134.36    133.52    1.1985    56.38
==========================  =============  ========  ========  ========  ============

A longer and narrower pair lowers the tail, but it also slows the dynamic
tail and adds 50 mV to the undershoot, so the floor is mended with the pass
width. The doubled tail costs 0.26 uA of quiescent current at sf, -40 C and
VIN 1.8 V (2.594 uA against 2.334 uA at 200 uA), and the sizing's quiescent
check at ff, 125 C and VIN 3.3 V gives 3.203 uA simulated and 4.160 uA with
every res_xhigh_po at 0.77, against 6 uA.

14.3 Sized cell
---------------

With the doubled tail the OTA's gm doubles, so the compensation of Section
13.6 takes Cc of 4 squares (3.996 pF) and Rc of 18 um (132.6 kOhm) for a
predicted worst margin of 58.99 deg, and the transient path of Section 13.4
draws ten sense squares for Cc and gate 2.00 times the hand sizing's. The
clamp follows Cc with 40 pull-up units and a shunt of 20. The block grows to
284.35 um x 194.23 um. The sizing's changes against the cell of 77d588c are
listed below.

============  ==================  ==================
Instance      77d588c             mended
============  ==================  ==================
XMP           50 um, 10 fingers   100 um, 20 fingers
XMT           6 um                12 um
XCC           2 squares           4 squares
XRC           38 um               18 um
XCD           6 squares           10 squares
XMK8          40 um, 20 fingers   80 um, 40 fingers
XMK13         20 um, 10 fingers   40 um, 20 fingers
============  ==================  ==================

The loop-isolation study of Section 12.3 (``tclsh
benches/study/loop_isolation.tcl`` at commit 197bc59) now finds a point at
all 108 points in all three copies. With the transient path and the clamp
opened the margin rises by up to 12.48 deg (ss_hot, 1 uA, 0 pF, VIN 3.3 V),
past the criterion's 10 deg, against 9.37 deg for the cell of 77d588c,
because the ten sense squares load VOUT more than six did. The drawn cell
keeps 57.24 deg at worst, and with Rc shorted 8 of the 108 points fall below
45 deg (39.68 deg at worst), so the Rc-shorted fault still fails the
phase_margin row.

The cell holds every row of the locked table and of the project after
extraction at the nine locked corners and at sf_cold, which signoff/ldo.toml
keeps as a corner (sign-off run of commit c37876c, 15 of 15 spec items on two
cores; LDO Corner Crossings gives the other seven crossings).

14.4 Family
-----------

With both rules every member of Specification Family sizes again (make
family at commit 197bc59). The crossings widened the pass devices of the
sensor node (50 um to 100 um) and of the heavy-load member (from the load
step's 300 um to 500 um, tail 1.67 times). The 1.5 V and wide-VIN members
were widened too, to 150 um and 25 um, but their load-step rule draws 200 um
and 25 um with or without the crossings, so their tails stay. The
low-power member's tail grew 1.2 times, because the crossings took its pass
device from the load step's 12.5 um to 15 um. Every row of every
member is met but one: at ss_cold, VIN 3.3 V and no load the heavy-load
member gives no figure, because the guard's attempts end outside the rails,
off rest, or on points that push current into VIN, which the guard now
refuses, while a VIN ramp draws 8.88 uA. It
stands on signoff/pending.
