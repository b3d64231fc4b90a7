===================
LDO Verilog-A Model
===================

1 Design
========

The module ``ldo_va`` (veriloga/ldo.va) is a behavioural model of the LDO
with the cell's own ports. It holds the two-node loop of the prediction
model (rimtune/model.tcl, LDO Prediction Report, Section 1): the pass gate
with g1 and C1, the output with g2 and C2 and the dynamic tail's branch Ct,
Rt, bridged by Cgd and by Rc in series with Cc, and driven by the error
amplifier's G and the pass device's gp. Around that loop it carries the
large-signal laws that a load step and the dc points need. The input pair is
exponential in its inputs and in its tail node, so the dynamic tail raises
both pair currents while VOUT falls and only the pair's imbalance reaches the
gate. The pass device follows a law fitted to its dc sweep over saturation
and triode, so gp, g2 and the gate charge follow the load. The divider is two
resistors from VSNS to VSS.

The ports are listed below.

======  =========  ===============================================
Port    Direction  Function
======  =========  ===============================================
VIN     supply     input supply, 1.8 V to 3.3 V
VOUT    output     regulated 1.2 V
VSNS    input      top of the divider, tied to VOUT at the load
VREF    input      0.6 V reference
EN      input      enable, VIN domain, active high
VSS     ground     ground
======  =========  ===============================================

The model has four internal nodes: gate (the pass gate), rcc (between Rc and
Cc), fb (the divider's tap) and dtail (the tail of the input pair). It leaves
out noise, mismatch, the start-up clamp, the beta multiplier's start-up and
power-on reset (EN acts at once), the current mirror's pole and temperature.
Each parameter set holds one corner, and only its thermal voltage carries that
corner's temperature.

1.1 Use in ngspice
------------------

OpenVAF compiles the model into an OSDI library, and the tool of Section 3
writes its parameter file.

::

    openvaf veriloga/ldo.va -o build/vamodel/ldo_va.osdi

ngspice-45 must load the library before it parses the circuit. A
``pre_osdi`` command in a ``.control`` block ahead of the netlist does this,
and so does an ``osdi PATH`` line in the folder's ``.spiceinit``. The
instance name must begin with N. A deck on the model reads as follows.

::

    .control
    pre_osdi build/vamodel/ldo_va.osdi
    .endc
    .include build/vamodel/ldo_va.spice

    .subckt ldo VIN VOUT VSNS VREF EN VSS
    Nmodel VIN VOUT VSNS VREF EN VSS ldo_va_tt
    .ends

The parameter file holds one ``.model`` card a corner, named ldo_va_tt,
ldo_va_ss_cold and ldo_va_ff_hot. Since the model has none of the cell's
inner nodes, the operating-point guard of the benches (benches/ldo_guard.inc)
cannot run on it. The comparison of Section 4 puts one solve in its place at
the benches' tolerances, which fails when VOUT lies more than 50 mV from its
target.

2 Equations
===========

In the equations, x = V(VIN) - V(gate) is the pass device's VSG, d = VIN -
vin_ref the line term and u = x - vsg_ref the drive term. Every coefficient
is a parameter of Section 3.

2.1 Error amplifier and dynamic tail
------------------------------------

The tail current, the transconductance and the two slopes are these.

::

    Iss(VIN) = itail + itail_line d
    G(VIN)   = gm + gm_line d
    Vg       = Iss / (2 G)                  input slope
    Vs       = Iss rt                       tail slope

The OTA's systematic offset and finite gain are referred to its input as an
error e(x, VIN), a polynomial in u and d.

::

    e = offset + offset_line d + (offset_drive + offset_drive_line d) u
        + (offset_drive2 + offset_drive2_line d) u^2

The two sides of the pair, with S(v) = 1 - exp(-v) for v > 0 and S(v) = v
below, are these.

::

    c  = exp((V(VREF) - vgs_tail - V(dtail)) / Vs)
    IA = Iss/2 c exp((V(fb) - e - V(VREF)) / Vg) S((VIN - vsg_mirror - V(dtail)) / ut)
    IB = Iss/2 c S((V(gate) - V(dtail)) / ut)

IA flows from VIN into dtail and, through the mirror, from VIN into the gate
(there times S(x / ut)). IB flows from the gate into dtail. With EN high the
tail source draws Iss S(V(dtail) / ut) from dtail. Both exponentials turn
linear 5 slopes above the operating point, so that the first Newton iterates
stay finite.

At the operating point the gate receives G (V(fb) - V(VREF) - e) in small
signal, and the error's slope gives the gain stage's conductance, so the
model's g1 follows the pass device's drive.

::

    g1 = -G de/dx

A fall of VOUT pulls dtail down through Ct, and c grows exponentially, so
both sides carry more current and IB - IA pulls the gate down. A rise of VOUT
lifts dtail, and c falls towards zero, so the tail acts only on a falling
VOUT. In small signal c stays at 1 and the branch is Ct in series with the
tail's resistance Vs / Iss = rt, as in the prediction model. The drain term
of IA is the headroom of the diode side, which closes when VIN falls below
the mirror's VSG plus the tail's level.

2.2 Pass device
---------------

The pass device follows an EKV-like law with a DIBL shift, channel-length
modulation and a mobility term, with F(v) = ln(1 + exp(v))^2 and s the
smooth positive part of VSD.

::

    p      = (x - pass_vt + pass_dibl pass_dibl_v ln(1 + s / pass_dibl_v)) / pass_n
    Ipass  = pass_is (F(p / 2ut) - F((p - pass_reverse VSD) / 2ut))
             (1 + pass_clm s) / (1 + pass_theta sqrt(F(p / 2ut)))

gp and the pass device's part of g2 are its slopes in x and in VSD. The law
sets the dropout: as VIN falls, the gate runs down to the tail's level and
the pass device enters triode.

2.3 Capacitances, divider and supply
------------------------------------

The gate charge against VIN is c1 x + c1_drive u^2 / 2, so C1 = c1 +
c1_drive u. Cgd lies between the gate and VOUT, Rc between the gate and rcc,
Cc + Ccw between rcc and VOUT, C2 from VOUT to VSS and Ct from VOUT to dtail.
R1 runs from VSNS to fb and R2 from fb to VSS, so VOUT = VREF (R1 + R2) / R2
in the limit of a zero error.

EN is decoded with a smooth threshold at half of VIN.

::

    en = (1 + tanh((V(EN) - VIN/2) / en_width)) / 2

The supply draws en (iq + iq_line d) + (1 - en) (ioff + ioff_line d +
ioff_line2 d^2) from VIN to VSS beside the pair's and the pass device's
currents. With EN low the tail source stops and ghold holds the gate at VIN.

3 Parameters
============

The parameter file is written by ``::rimtune::vamodel::run -out FILE
?-corners {tt ss_cold ff_hot}?`` (rimtune/vamodel.tcl), whose first line marks
it as generated. The tool reads the stored prediction runs of each corner
(build/prediction/schematic/CORNER/prediction.txt), the wiring of the
extracted netlist (build/prediction/extracted/CORNER/cells.spice) and the
committed cell through the readers of rimtune/predict.tcl, and takes the
prediction model's values from ``::rimtune::model::values`` at four anchors,
1 uA and 200 uA at VIN 1.8 V and 3.3 V with no load capacitor. It runs three
kinds of ngspice deck a corner under build/vamodel/CORNER: the dc bench on the
cell with an operating point at eight loads from 1 uA to 200 uA at each VIN,
the pass device alone over VSG from 0.3 V to 1.9 V and VSD from 0 V to 2.2 V,
and the disabled cell at VIN 1.8 V, 2.55 V and 3.3 V after 100 us. A missing
or garbled input fails with its path and line, and so does a parameter file
that lacks a parameter or holds one that is no number.

The sources of the parameters are listed below.

====================  ========================================================
Parameter             Source
====================  ========================================================
vin_ref               the lower VIN of the anchors
ut                    kT/q at the corner's temperature
r1, r2                the divider's current and fb / VOUT at 1 uA, VIN 1.8 V
gm, gm_line           G at 1 uA, VIN 1.8 V and 3.3 V
itail, itail_line     XMX1's current at 1 uA, VIN 1.8 V and 3.3 V
rt                    Rt at 1 uA, VIN 1.8 V
vgs_tail, vsg_mirror  VREF less the tail node and VIN less node da, dc sweep
                      at 1 uA, VIN 1.8 V
vsg_ref               the pass device's VSG at the same point
offset ...            least squares to fb - VREF of the dc sweep (16 points)
                      and to -g1/G at the four anchors
c1, c1_drive          C1 at 1 uA and 200 uA, VIN 1.8 V, against VSG
cgd, c2, ct, cc, ccw  the values at 1 uA, VIN 1.8 V, with the wiring of the
                      extracted netlist
rc                    Rc as simulated at the corner
pass_*                Levenberg-Marquardt fit of log current, gm and gds to the
                      pass device's sweep where the cell regulates, of log
                      current at 0.3 of the weight in triode, and of XMP's
                      operating point at the four anchors at 3 times the weight
iq, iq_line           the dc sweep's quiescent current at 1 uA, less Iss and
                      the divider's current
ioff ...              a parabola through the disabled cell's supply current
ghold, en_width       chosen, not fitted
====================  ========================================================

The values of the three sets are these.

====================  ============  ============  ============
Parameter             tt, 27 C      ss, -40 C     ff, 125 C
====================  ============  ============  ============
ut                    25.86 mV      20.09 mV      34.31 mV
r1                    398.7 kOhm    398.7 kOhm    398.7 kOhm
r2                    398.9 kOhm    398.9 kOhm    398.8 kOhm
gm                    7.207 uS      7.622 uS      6.977 uS
gm_line               405.3 nS/V    519.1 nS/V    339.5 nS/V
itail                 538.1 nA      444.1 nA      688.7 nA
itail_line            31.36 nA/V    31.35 nA/V    34.74 nA/V
rt                    58.68 kOhm    55.26 kOhm    60.95 kOhm
vgs_tail              182.6 mV      257.6 mV      83.63 mV
vsg_mirror            1.107 V       1.236 V       943.0 mV
vsg_ref               826.2 mV      1.023 V       563.3 mV
offset                663.3 uV      474.8 uV      1.126 mV
offset_line           -88.77 uV/V   -84.97 uV/V   -102.5 uV/V
offset_drive          -2.063e-3     -1.721e-3     -2.985e-3
offset_drive_line     133.2e-6 /V   115.7e-6 /V   84.04e-6 /V
offset_drive2         -1.165e-3 /V  -2.788e-3 /V  12.05e-6 /V
offset_drive2_line    931.3e-6 /V2  1.929e-3 /V2  651.5e-6 /V2
c1                    201.8 fF      199.7 fF      204.0 fF
c1_drive              77.33 fF/V    100.6 fF/V    56.76 fF/V
cgd                   29.62 fF      28.74 fF      30.46 fF
c2                    6.593 pF      6.593 pF      6.592 pF
ct                    10.45 pF      10.45 pF      10.45 pF
cc                    3.996 pF      3.996 pF      3.996 pF
ccw                   179.8 fF      179.8 fF      179.8 fF
rc                    132.6 kOhm    132.5 kOhm    132.5 kOhm
pass_is               295.6 uA      892.6 uA      316.2 uA
pass_vt               1.066 V       1.256 V       873.2 mV
pass_n                1.842         1.886         1.782
pass_dibl             0.03525       0.03377       0.03694
pass_dibl_v           2.291 V       2.093 V       2.383 V
pass_clm              0.0767 /V     0.06916 /V    0.09351 /V
pass_theta            0.8876        3.381         0.6782
pass_reverse          0.3432        0.2759        0.4258
iq                    755.9 nA      691.3 nA      886.0 nA
iq_line               47.67 nA/V    60.23 nA/V    46.30 nA/V
ioff                  27.44 uA      22.65 uA      32.62 uA
ioff_line             54.21 uA/V    57.84 uA/V    49.63 uA/V
ioff_line2            14.28 uA/V2   17.51 uA/V2   11.46 uA/V2
ghold                 100 uS        100 uS        100 uS
en_width              50 mV         50 mV         50 mV
====================  ============  ============  ============

The file also records, as comments, the fit against the prediction model at
each anchor. The tt set's figures are these, prediction model first.

===========  ===============  ===============  ===============
Anchor       gp (uS)          g2 (uS)          g1 (nS)
===========  ===============  ===============  ===============
1u, 1.8 V    47.88 / 48.52    2.780 / 2.807    15.45 / 14.87
200u, 1.8 V  1793.2 / 1888.3  81.55 / 72.02    20.45 / 19.82
1u, 3.3 V    47.71 / 48.27    2.381 / 2.306    14.65 / 14.71
200u, 3.3 V  1953.6 / 1961.9  49.64 / 50.61    13.61 / 13.66
===========  ===============  ===============  ===============

The pass device's VSG moves by 294.6 mV from 1 uA to 200 uA at tt, 27 C and
VIN 1.8 V (252.2 mV at ss_cold and 358.1 mV at ff_hot). Design Review,
finding 8 records a swing of 248 mV from 3 uA to 203 uA at tt, 27 C for the
sizing of its time, too wide for a linear stage at one operating point's gp,
so the model takes gp from the fitted law at every instant. The law's largest
error at the anchors is g2 at 200 uA and VIN 1.8 V, 11 % to 12 % low at the
three corners, where the drawn device at VSD 0.6 V is still leaving triode
and the law saturates sooner.

4 Comparison with the extracted netlist
=======================================

``tclsh benches/ldo_model_compare.tcl ?-corner NAME? ?-vins {1.8 3.3}?``
compiles the model into build/vamodel/ldo_va.osdi, writes the corner's
parameter set, and runs the dc, loop and step benches and a dropout ramp on
the model and on the extracted netlist of the sign-off
(build/prediction/extracted/CORNER/cells.spice) at the corner's kit section
and temperature. The decks and their logs are kept in
build/vamodel/compare/CORNER with results.txt and report.txt. The loop gain
comes from the Tian probe of the loop bench on both. The step decks run one
at a time before the others, so that their wall times compare, and the script
exits non-zero when a figure is outside its target or cannot be read.

The targets are these.

==================================  ==============
Figure                              Target
==================================  ==============
VOUT at 1 uA and 200 uA             within 2 mV
quiescent current                   within 10 %
undershoot of the 1 uA to 200 uA    within 20 %
step
1 % settling after that step        within 20 %
phase margin                        within 10 deg
crossover                           within 1.5x
==================================  ==============

The overshoot and the settling after the step back to 1 uA are printed
without a target, because the cell's start-up clamp acts there and the model
has none. The dropout is the VIN - VOUT at which VOUT has fallen 1 % below
its level at VIN 1.8 V, read on a ramp of VIN from 1.8 V to 1.3 V in 1 ms at
200 uA with EN tied to VIN, and it has no target either.

4.1 tt, 27 C
------------

The figures at tt come from a run on the cell and extracted netlist of commit 37d61c4,
``taskset -c 4,5 tclsh benches/ldo_model_compare.tcl``. Every targeted figure
is inside its target (20 of 20).

===========  =====  =====  ===========  ===========  =========  ======
Figure       VIN    Load   Model        Netlist      Measure    Result
===========  =====  =====  ===========  ===========  =========  ======
VOUT         1.8 V  1u     1.20114 V    1.20126 V    -0.12 mV   inside
VOUT         3.3 V  1u     1.20102 V    1.20120 V    -0.18 mV   inside
VOUT         1.8 V  200u   1.19973 V    1.19985 V    -0.12 mV   inside
VOUT         3.3 V  200u   1.19998 V    1.20010 V    -0.12 mV   inside
Iq           1.8 V  1u     2.800 uA     2.806 uA     0.998x     inside
Iq           3.3 V  1u     2.918 uA     2.931 uA     0.996x     inside
Iq           1.8 V  200u   2.798 uA     2.804 uA     0.998x     inside
Iq           3.3 V  200u   2.917 uA     2.929 uA     0.996x     inside
crossover    1.8 V  1u     128.36 kHz   126.03 kHz   1.018x     inside
crossover    3.3 V  1u     140.64 kHz   138.48 kHz   1.016x     inside
margin       1.8 V  1u     95.84 deg    92.09 deg    +3.75 deg  inside
margin       3.3 V  1u     96.47 deg    92.14 deg    +4.32 deg  inside
crossover    1.8 V  200u   147.20 kHz   144.96 kHz   1.015x     inside
crossover    3.3 V  200u   166.12 kHz   166.50 kHz   0.998x     inside
margin       1.8 V  200u   116.28 deg   111.48 deg   +4.80 deg  inside
margin       3.3 V  200u   119.13 deg   114.11 deg   +5.01 deg  inside
undershoot   1.8 V  step   108.93 mV    106.59 mV    1.022x     inside
undershoot   3.3 V  step   112.44 mV    103.63 mV    1.085x     inside
settling     1.8 V  step   5.620 us     5.669 us     0.991x     inside
settling     3.3 V  step   5.139 us     5.164 us     0.995x     inside
overshoot    1.8 V  step   291.29 mV    277.66 mV    +13.63 mV  -
overshoot    3.3 V  step   288.04 mV    268.27 mV    +19.77 mV  -
settle_fall  1.8 V  step   5.082 us     3.839 us     +1.24 us   -
settle_fall  3.3 V  step   4.675 us     0.786 us     +3.89 us   -
dropout      1.8 V  200u   389.8 mV     400.2 mV     -10.39 mV  -
===========  =====  =====  ===========  ===========  =========  ======

The model's margin lies 3.8 deg to 5.0 deg above the netlist's at tt. The
prediction model shows the same offset on the extracted netlist (LDO
Prediction Report, Section 4), and neither holds the cell's poles above the
crossover.

4.2 ss_cold, -40 C
------------------

The extreme corner ss_cold comes from a run on the cell and extracted netlist of commit 37d61c4,
``taskset -c 4,5 tclsh benches/ldo_model_compare.tcl -corner ss_cold``. Every
targeted figure is inside its target (20 of 20).

===========  =====  =====  ===========  ===========  =========  ======
Figure       VIN    Load   Model        Netlist      Measure    Result
===========  =====  =====  ===========  ===========  =========  ======
VOUT         1.8 V  1u     1.20077 V    1.20084 V    -0.07 mV   inside
VOUT         3.3 V  1u     1.20062 V    1.20078 V    -0.16 mV   inside
VOUT         1.8 V  200u   1.19954 V    1.19967 V    -0.13 mV   inside
VOUT         3.3 V  200u   1.19987 V    1.19998 V    -0.11 mV   inside
Iq           1.8 V  1u     2.641 uA     2.622 uA     1.007x     inside
Iq           3.3 V  1u     2.778 uA     2.765 uA     1.005x     inside
Iq           1.8 V  200u   2.639 uA     2.620 uA     1.007x     inside
Iq           3.3 V  200u   2.777 uA     2.766 uA     1.004x     inside
crossover    1.8 V  1u     140.12 kHz   134.67 kHz   1.041x     inside
crossover    3.3 V  1u     156.98 kHz   151.61 kHz   1.035x     inside
margin       1.8 V  1u     99.61 deg    95.45 deg    +4.15 deg  inside
margin       3.3 V  1u     100.74 deg   95.95 deg    +4.79 deg  inside
crossover    1.8 V  200u   158.68 kHz   151.93 kHz   1.044x     inside
crossover    3.3 V  200u   184.12 kHz   178.97 kHz   1.029x     inside
margin       1.8 V  200u   118.09 deg   112.34 deg   +5.76 deg  inside
margin       3.3 V  200u   121.74 deg   115.55 deg   +6.19 deg  inside
undershoot   1.8 V  step   86.15 mV     88.71 mV     0.971x     inside
undershoot   3.3 V  step   89.95 mV     85.82 mV     1.048x     inside
settling     1.8 V  step   5.132 us     5.278 us     0.972x     inside
settling     3.3 V  step   4.652 us     4.786 us     0.972x     inside
overshoot    1.8 V  step   259.10 mV    252.35 mV    +6.75 mV   -
overshoot    3.3 V  step   255.50 mV    236.40 mV    +19.10 mV  -
settle_fall  1.8 V  step   4.912 us     3.465 us     +1.45 us   -
settle_fall  3.3 V  step   4.503 us     0.613 us     +3.89 us   -
dropout      1.8 V  200u   460.6 mV     467.9 mV     -7.33 mV   -
===========  =====  =====  ===========  ===========  =========  ======

The same run at the other extreme, ``-corner ff_hot``, also keeps every
targeted figure inside (20 of 20). Its widest figures are the undershoot at
VIN 3.3 V (145.35 mV against 129.66 mV, 1.121x), the margin at 200 uA and
VIN 3.3 V (+4.40 deg) and the crossover at 200 uA and VIN 3.3 V (0.982x), and
its dropout is 265.0 mV against 255.8 mV.

4.3 Run time
------------

The wall time of the ngspice process of the load-step bench, from the same
runs, is listed below. The netlist's time includes loading the kit's models
and the operating-point guard, which the model needs neither of. The model's
time, about 10 ms, is mostly the start of ngspice, so its ratio moves from
run to run.

=======  =====  =========  ===========  ========
Corner   VIN    Model      Netlist      Speed-up
=======  =====  =========  ===========  ========
tt       1.8 V  0.013 s    4.41 s       351x
tt       3.3 V  0.010 s    4.43 s       430x
ss_cold  1.8 V  0.010 s    5.85 s       600x
ss_cold  3.3 V  0.010 s    10.95 s      1050x
ff_hot   1.8 V  0.010 s    4.48 s       453x
ff_hot   3.3 V  0.010 s    4.33 s       421x
=======  =====  =========  ===========  ========

5 Limits
========

The model holds the cell between VIN 1.8 V and 3.3 V. Below VIN 1.6 V at
light load the cell's OTA loses the headroom of its diode side and VOUT
rises until the start-up clamp's comparator flips and its shunt holds VOUT.
An operating point of the schematic at tt, 27 C, VIN 1.5 V and 1 uA gave
1.2804 V with 1.5 uA in the shunt XMK16. The model's OTA loses the same
headroom, but with no clamp its VOUT rose to 1.4973 V at that point. At
200 uA both fall out of regulation instead, which the dropout rows of
Section 4 compare.

When VOUT rises after the step back to 1 uA, the cell's clamp turns on, so its
settling after that edge is up to 3.9 us shorter than the model's. The
model's overshoot is 7 mV to 36 mV higher.

With EN low the cell draws 27.44 uA from VIN at 1.8 V and 140.9 uA at 3.3 V
at tt, 27 C (the tool's run build/vamodel/tt/off.sp), and the model carries
these values. A transient of the disabled schematic ends with xst at VIN and
pbias near 0.1 V at VIN 1.8 V: the start-up device XMS1, whose gate XMSE
holds at VIN while EN is low, pulls pbias towards VSS against XMD2, which
pulls it to VIN. LDO Hand Sizing, Section 1 expects the bias core to be off
with EN low.

With EN low and no load the model's VOUT does not reach 0 V exactly. A
transient of the tt set settled it at 4.6 mV 140 us after EN fell, because
the fitted law, held at VSG 0, still passes some 6 nA into the divider. The
law was fitted from VSG 0.3 V upward and is not meant to give the off-state
leakage.

EN in the model acts at once with the tail source and the gate hold. The
power-on reset and the bias-ready release of the cell, and so the timing of a
start-up, are not modelled.

6 Tests
=======

tests/vamodel.test compiles the model with OpenVAF, writes the tt set from
the stored prediction runs and runs the dc bench on the model at 1 uA and
VIN 1.8 V. VOUT must lie within 2 mV of VREF (R1 + R2) / R2 of the set, and
within 20 uV of it with the OTA's error terms set to zero. A missing or
garbled parameter file, a set without one of its parameters, a file of
another tool, a missing or garbled prediction run and an unknown corner must
each fail with a message. The comparison of Section 4 at tt and VIN 1.8 V is
run once, and each of its ten targeted figures is a case of its own. A missing
openvaf fails the compilation, both operating-point cases and every case of
the comparison. A run on the tree of commit 37d61c4,
``taskset -c 4,5 tclsh tests/vamodel.test``, passed all 22 cases in 26 s.
