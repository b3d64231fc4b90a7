==========================
Transient Path Study
==========================

1. Design
=========

A load step from 1 uA to 200 uA in 100 ns must not pull VOUT down by more than 150 mV. The pass device's VSG must rise by 200 mV to 310 mV over that step, and a plain single-stage loop with a 1.5 uA tail cannot slew the pass gate within the edge, so the gate follows VOUT through Cc and the undershoot is set by the VSG change alone. A transient path is a class-AB sink that pulls the pass gate down while VOUT falls, within a static share of 0.5 uA.

Two candidates were drawn on the same core (native pair, 1.5 uA tail, 50 um pass device, Rc of 17 um res_xhigh_po 0.35 um wide, Cc of three 22.2 um MiM squares, 1.41 um divider). Both sense VOUT through four 22.2 um MiM squares into the source (ds) of a native common-gate device XMX1 (w = 2 um, l = 1 um) that is biased from nbias and held by a sink XMX2.

The candidates differ in where XMX1's drain goes, as listed below.

.. table::

   ==================  ==================================================================
   candidate           XMX1 drain
   ==================  ==================================================================
   plain               no transient path (reference)
   differentiator      the pass gate; a balance sink XMX3 draws the same static current from the mirror's diode side
   dynamic tail        the OTA tail, so the tail current rises while VOUT falls
   ==================  ==================================================================

2. Method
=========

Each candidate is a copy of the cell in benches/study/ (ldo_plain.spice, ldo_differentiator.spice, ldo_dynamic_tail.spice). The copies hold the first sizing, before the changes of Section 6. ``make study`` runs ``tclsh benches/study/transient_path.tcl``, which writes one deck per candidate, corner and load capacitance to build/study/<candidate>_<corner>_c<cload>.sp, runs them in ngspice with the kit's combined library, and prints the tables below. The schematic is simulated at VIN = 1.8 V with an ideal 0.6 V reference. The load is 1 uA, steps to 200 uA at 20 us with a 100 ns edge, and returns to 1 uA at 60 us. Undershoot is the settled level before the step less the minimum after it, overshoot is the maximum after the return less the final level, and the quiescent current is VIN current less the load at 1 uA. A zero-volt source in series with XMX1 (Vxs) gives its static current before the step and its peak during the fall.

3. Results
==========

The table below gives the figures of ``make study`` at commit a7d25fb with the regular-expression fix of the study script (run on this machine, 46 s). Every deck named is written by that command.

.. table::

   ===============  ========  =====  ==========  =========  ======  =======  =========  ========================================
   candidate        corner    Cload  undershoot  overshoot  static  peak     quiescent  deck
                                     mV          mV         uA      uA       uA
   ===============  ========  =====  ==========  =========  ======  =======  =========  ========================================
   plain            tt 125    0      256.9       367.7      \-      \-       3.69       build/study/plain_tt_125c_c0.sp
   plain            tt 125    50p    250.3       178.8      \-      \-       3.69       build/study/plain_tt_125c_c50p.sp
   plain            ff 125    0      257.7       366.7      \-      \-       3.63       build/study/plain_ff_125c_c0.sp
   plain            ff 125    50p    251.5       179.2      \-      \-       3.63       build/study/plain_ff_125c_c50p.sp
   plain            ss -40    0      195.5       266.7      \-      \-       2.86       build/study/plain_ss_m40c_c0.sp
   plain            ss -40    50p    191.6       139.6      \-      \-       2.86       build/study/plain_ss_m40c_c50p.sp
   differentiator   tt 125    0      122.3       342.7      0.234   1.91     4.16       build/study/differentiator_tt_125c_c0.sp
   differentiator   tt 125    50p    122.4       155.7      0.234   1.89     4.16       build/study/differentiator_tt_125c_c50p.sp
   differentiator   ff 125    0      122.3       341.4      0.232   1.92     4.10       build/study/differentiator_ff_125c_c0.sp
   differentiator   ff 125    50p    122.4       155.6      0.232   1.89     4.10       build/study/differentiator_ff_125c_c50p.sp
   differentiator   ss -40    0      147.1       250.2      0.137   1.35     3.13       build/study/differentiator_ss_m40c_c0.sp
   differentiator   ss -40    50p    145.7       141.4      0.137   0.96     3.13       build/study/differentiator_ss_m40c_c50p.sp
   dynamic tail     tt 125    0      144.9       370.4      0.232   2.69     3.92       build/study/dynamic_tail_tt_125c_c0.sp
   dynamic tail     tt 125    50p    144.1       190.6      0.232   2.82     3.92       build/study/dynamic_tail_tt_125c_c50p.sp
   dynamic tail     ff 125    0      145.1       366.2      0.231   2.64     3.86       build/study/dynamic_tail_ff_125c_c0.sp
   dynamic tail     ff 125    50p    144.5       187.0      0.231   2.78     3.86       build/study/dynamic_tail_ff_125c_c50p.sp
   dynamic tail     ss -40    0      97.8        315.7      0.134   2.30     2.99       build/study/dynamic_tail_ss_m40c_c0.sp
   dynamic tail     ss -40    50p    97.8        224.3      0.134   2.46     2.99       build/study/dynamic_tail_ss_m40c_c50p.sp
   ===============  ========  =====  ==========  =========  ======  =======  =========  ========================================

Both candidates bring the undershoot below 150 mV at the three corners of the study, against 191.6 mV to 257.7 mV without a transient path. The static current of XMX1 stays within the 0.5 uA share at every corner. The peak sink current is 0.96 uA to 2.82 uA, far below the 20 uA peak that the charge budget asks for. The undershoot is cut instead by the capacitive coupling, because the common-gate device passes the displacement current of its MiM squares straight onto the gate it drives. The differentiator's worst figure is 147.1 mV (ss, -40 C, no load capacitor) and the dynamic tail's is 145.1 mV (ff, 125 C, no load capacitor).

4. Choice
=========

The differentiator is built into the template and the cell. Its worst figure at the three corners of the study is 2 mV above the dynamic tail's, but it holds 122 mV at both hot corners, where the dynamic tail sits at 145 mV, and it overshoots less at every corner. It acts on the pass gate directly, so it enters the loop as a feedback capacitance that the prediction model can carry, while the dynamic tail changes the OTA's transconductance with the load current. The loop of the dynamic tail was not simulated in this study.

5. After extraction
===================

The row is judged on the extracted layout at nine corners, VIN 1.8 V and 3.3 V, and 0 pF and 50 pF. The figures below come from ``signoff run signoff/ldo.toml`` on this machine after the operating-point changes of the benches (7 min 11 s on 8 cores). The step bench reads them from build/signoff/ldo/spec/step/<corner>_cload_<cload>_vdd_<vdd>/run.sp. At tt the undershoot is 115.1 mV to 122.3 mV, but 9 of the 36 points exceed 150 mV, all at VIN 1.8 V.

The points above the limit are listed below.

.. table::

   ===============  =====  ==========
   corner           Cload  undershoot
                           mV
   ===============  =====  ==========
   ss_cold_rclow    0      162.6
   ss_cold          0      159.8
   ss_cold_rclow    50p    158.3
   ss_cold          50p    157.1
   ff_hot_rchigh    50p    154.1
   ss_hot           50p    153.6
   ff_hot_rchigh    0      152.2
   tt_hot           50p    152.1
   ff_hot           50p    150.6
   ===============  =====  ==========

The extracted layout adds 13 mV to 16 mV to the schematic figures at the corners that both runs share (ss, -40 C, no load capacitor: 147.1 mV on the schematic, 159.8 mV extracted). The extraction adds 1089 fF of wiring in all. The peak sink current of about 2 uA is a tenth of the 20 uA that the charge budget asks for, so the next attempt raises the common-gate device's current during the step rather than the static share, for example with a wider XMX1 and a sensing capacitor of more squares.

This was the first of three attempts at the undershoot row, with a worst figure of 162.6 mV at ss_cold_rclow, 0 pF and VIN 1.8 V, in the sign-off run of commit 29c220d.

6. Second attempt
=================

The second attempt meets the row after extraction. Copies of the cell with one change each were run with ``signoff sim CONFIG step --schematic --corner CORNER``, where CONFIG is signoff/ldo.toml with the schematic pointed at the copy. The copies lived in build/att2/ and are not kept, so the change of each is given in the table. To find the extraction loss, single capacitors of the extracted netlist were added to the schematic one at a time.

The schematic figures at VIN 1.8 V and no load capacitor are listed below.

.. table::

   =====================================================  ===============  ======
   change to the first sizing                              ss_cold_rclow    tt_hot
                                                           mV               mV
   =====================================================  ===============  ======
   none                                                    149.1            122.3
   extracted gate to nbias coupling, 18.7 fF               154.7            137.4
   extracted rcc to VSS, 170 fF                            \-               125.5
   six sensing squares instead of four                     144.9            \-
   two Cc squares instead of three                         146.4            \-
   XMX1 w = 8 um                                           172.9            \-
   XMT w = 32 um, nbias bypass                             143.1            114.8
   XMX2 and XMX3 w = 6 um                                  142.4            116.8
   XMX2 and XMX3 w = 8 um                                  137.9            113.8
   XMX2 and XMX3 w = 8 um, nbias bypass                    137.6            113.8
   XMX2 and XMX3 w = 8 um, nbias bypass, XMT w = 16 um     146.4            126.8
   =====================================================  ===============  ======

The coupling of the pass gate into nbias costs 15 mV at tt_hot on its own. The gate falls by some 400 mV in the step and drags nbias, which biases the common-gate device XMX1, so the transient path weakens just when it is needed. A MOS capacitor on nbias (XMC1, nfet_05v0_nvt 32 um by 10 um) holds it. Doubling the static current of the transient path (XMX2 and XMX3 from 4 um to 8 um) is the strongest single change at the cold corner, because the common-gate device then starts from a lower impedance. The OTA tail matters as much, but buys less per microamp at the cold corner.

The second sizing takes the doubled transient path and the nbias bypass, and pays for the current by cutting the two branches of the power-on reset to a quarter (LDO Hand Sizing, Section 6). A longer divider was tried as well, but the lower divider current raised the worst undershoot by 1.5 mV, so the divider stays as drawn.

The figures below come from ``signoff run signoff/ldo.toml`` on the extracted layout of the second sizing, which took 4 min 28 s on 8 cores with the review script of LDO Hand Sizing, Section 11, running beside it. The worst undershoot is 148.2 mV at ss_cold_rclow, 0 pF and VIN 1.8 V, and every one of the 36 points meets the row. The margin is 1.8 mV, so a change of the layout or the sizing must be checked against this row.

.. table::

   ===============  =====  ==========  ==========
   corner           Cload  VIN 1.8 V   VIN 3.3 V
                           mV          mV
   ===============  =====  ==========  ==========
   tt               0      103.0       96.5
   tt               50p    103.1       93.9
   ss_cold_rclow    0      148.2       79.9
   ss_cold_rclow    50p    145.2       80.0
   ss_cold          0      144.7       80.3
   ss_cold          50p    143.7       80.4
   ff_hot_rchigh    0      123.7       123.1
   tt_hot           50p    121.1       113.7
   ===============  =====  ==========  ==========

The full set is in build/signoff/ldo/spec/values.csv of the run.

6.1 Loop set by the transient path
----------------------------------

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

.. table::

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
at the hot corners, 192.9 mV at worst after extraction (Section 7), which
stands on the pending list.

7. Third attempt
================

The second sizing met the row, but its differentiator set the loop. The sense capacitors fed the common-gate device XMX1, whose drain was the pass gate, so at small signal they formed a second compensation path from VOUT to the gate that the Rc-Cc model of "Effect of R-C Compensation on Switching Regulation of CMOS Low Dropout Regulator" (Section 2.1) does not hold. With Cc removed altogether the loop still kept 90.9 degrees (Section 6.1). The third attempt takes the transient path out of the small-signal loop and lets Rc and Cc set it.

7.1 Design
----------

The third sizing uses the dynamic tail of Section 1. The pair's sources (tail) reach the sink XMT through the native switch XMX1, and six sense capacitors XCD1 to XCD6 run from VOUT to the node below the switch (dtail). A falling VOUT pulls charge out of the tail, so both pair currents rise together. The pair steers that current to the pass gate only when fb is below VREF, so in small signal the path is common mode. The balance sink XMX3 is gone, and the OTA tail is the sink XMT alone, 6/2 against XMB3 4/2, which gives 1.5 I_b. Rc grows to 38 um (280 kOhm), Cc falls to two squares, and six squares of MiM from VOUT to VSS form an output capacitor of 6 pF.

The loop criterion is that the phase margin moves by less than 10 degrees and the unity-gain frequency by less than a factor of 1.5 at every point of the phase_margin row when the sense capacitors are disconnected on the schematic. ``tclsh benches/study/loop_isolation.tcl`` writes three copies of cells/ldo.spice to build/isolation (as drawn, without the sense capacitors, with Rc replaced by 1 mOhm) and runs the loop bench on each at the nine corners and twelve points of the row. Its figures on the third sizing are given in LDO Hand Sizing, Section 7.3.

7.2 Choice of the sizes
-----------------------

The sizes were chosen from runs of the step and loop benches on copies of the cell on the schematic, made with ``signoff sim`` from configurations whose schematic pointed at each copy. The copies lived in build/explore and are not kept, so each is described by its change. Four results set the sizes.

* With the differentiator's drain moved to the tail and the first sizing's Rc and Cc, the worst margin fell to 48.3 degrees (ff, 125 C, 1 uA, 50 pF, 3.3 V) while the undershoot stayed at 137.9 mV (tt, 125 C, 0 pF, 1.8 V, 5 ns bench).
* Rc of 34 um to 60 um raised the worst margin to 69 to 83 degrees and cut the undershoot, but with the first sizing's tail of 1.8 uA the loop gain above the Rc zero, beta G (Rc - 1/gp), exceeded 1. The crossover at 0 pF then moved to 4 MHz to 20 MHz, and disconnecting the sense capacitors moved the margin by up to 49 degrees and the crossover by up to a factor of 9.
* Removing the separate tail XMT of the first sizing and leaving 0.3 uA in the switch path brought beta G Rc to about 0.5, and the criterion then held (largest shift 9.1 degrees with Rc 38 um and Cc 2 squares).
* A layout-derived load of 178 wiring capacitors taken from the extraction of that copy (1.15 pF in all, 80 fF of it on the pass gate) raised the worst undershoot on the schematic from 133 mV to 211 mV. The 6 pF output capacitor brought it to 182 mV. A tail of 1 uA to 2.4 uA with the same capacitors reached 134 mV to 125 mV, but moved the margin by up to 80 degrees when the sense capacitors were disconnected.

7.3 After extraction
--------------------

``signoff run signoff/ldo.toml`` on the extracted layout of the third sizing (3 min 39 s on 8 cores, the run of the commit that brought this section) gives the figures below for the undershoot row.

.. table::

   ===============  =====  ==========  ==========
   corner           Cload  VIN 1.8 V   VIN 3.3 V
                           mV          mV
   ===============  =====  ==========  ==========
   tt               0      145.0       141.5
   tt               50p    134.5       130.1
   ss_cold          0      111.0       108.2
   ss_cold_rclow    0      104.9       101.0
   tt_hot           0      190.3       186.9
   tt_hot           50p    170.2       166.1
   ss_hot           0      192.9       189.8
   ss_hot           50p    172.3       168.5
   ff_hot           0      186.9       183.1
   ff_hot_rchigh    0      191.2       189.0
   ===============  =====  ==========  ==========

Every cold corner and tt meet the row, and every hot corner misses it, 16 of the 36 points in all. The worst figure is 192.9 mV at ss_hot, 0 pF and VIN 1.8 V. This is the third recorded attempt. The row stands on the pending list with this figure, while the best figure of the three attempts, 148.2 mV, belongs to the second sizing, whose loop the differentiator set.

7.4 Analysis
------------

After the edge the pass gate must sit lower by the VSG change of the pass device, about 0.4 V at 125 C for the 50 um device (2.5 uA to 201.5 uA), while Cc still holds its light-load charge. The difference drives a current (dVSG - dVOUT) / Rc through Rc, which the OTA must sink for about Rc Cc = 0.56 us. A linear OTA gives G beta dVOUT, so the plateau of VOUT sits at about

::

    dVOUT = dVSG / (1 + beta G Rc)

The Rc-Cc loop keeps its crossover at beta G / (2 pi Cc) only while beta G Rc stays below 1, which is the same as the Rc zero lying above the crossover. With beta G Rc at most 1 the plateau is at least half of dVSG, some 200 mV at 125 C. The weak-inversion pair does better than this linear bound, and the dynamic tail helps during the edge itself, but the tail current adds to G at the same rate as to the current the OTA can sink. Only an OTA whose peak sink current is large against its small-signal G (a level-driven class-AB stage) or a smaller VSG change would escape the bound. An adaptive tail fed by the difference of the pair currents (a copy of XMB beside a mirror of XML1) cut the cold undershoot to 70 mV, but latched with VOUT at VIN in the operating point at 125 C, and was dropped. A replica of the pass device that added its current to the tail raised G with the load and left 4 degrees of margin at 200 uA and 50 pF.

8. After the start-up repair
============================

The start-up repair (LDO Hand Sizing, Section 8) gates the tail switch with
the release signal and adds a rise detector whose balance sink XMU4 draws a
static 84 nA from the pass gate. The same sign-off run as in that section
gives an undershoot of 91.9 mV to 164.3 mV, the worst at ff_hot_rchigh, 0 pF
and VIN 1.8 V, with 12 of the 36 points above 150 mV, all at the hot corners,
against 16 for the third sizing alone. At tt the figures are 114.3 mV to
121.7 mV. The row stays on the pending list with this figure.

9. Inner loop through the transient path
========================================

Case 3 of the second review of the plan asks whether the transient path
closes a fast inner loop that the loop bench does not see. Its runs were made
with the other cases of that review by ``tclsh benches/study/review.tcl``, on
the schematic of the first sizing and then of the second (LDO Hand Sizing,
Sections 10 and 11), from the study deck benches/study/review_probe.sp. Each
table names its deck within build/review.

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

9.1 Reference loop
------------------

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
ring_ratio_45deg = 0.054388.

9.2 First sizing
----------------

The margins and ratios of the first sizing are listed below, with the
ratio of the reference at the same margin.

.. table::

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

9.3 Second sizing
-----------------

The runs are those of Section 9.2, on the second sizing. The margins and
ratios are listed below.

.. table::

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
margin above which the reference of Section 9.1 does not swing back either, by
0.5 degree at ff, 125 C, 1 uA and 50 pF. The case is wrong for the second
sizing in these conditions too, with the limits of Section 9.2.

9.4 Ring bench
--------------

The study runs of Sections 9.2 and 9.3 were made once; the ring bench of the
sign-off configuration (benches/ldo_ring.sp with benches/ldo_ring.inc) now
makes the check at every point of the phase_margin row, after extraction. The
load steps up by 10 % of its value at 20 us, and the figure is the swing-back
of VOUT above its settled level over the dip below it. The row ring_back
holds it to 0.233, the swing-back of the reference of Section 9.1 at 45
degrees, exp(-pi z / sqrt(1 - z^2)) with z = 0.4204. A load step up makes VOUT
dip first, so the swing-back is the first peak of the opposite sign and its
ratio is the square root of the same-sign ratio of Sections 9.2 and 9.3.

On copies of the start-up clamp's cell with Rc replaced by 1 mOhm, run on the
schematic with ``signoff sim`` at ss_hot, tt_hot and tt, the ring bench and
the loop bench agree with the reference, as listed below.

=========  =====  =========  ==========  =================
Corner     VIN    Margin     Swing-back  Reference
                  deg                    at the margin
=========  =====  =========  ==========  =================
ss_hot     3.3 V  41.66      0.246       0.273
ss_hot     1.8 V  43.72      0.224       0.247
tt_hot     3.3 V  42.16      0.241       0.266
tt_hot     1.8 V  44.17      0.219       0.241
tt         3.3 V  46.50      0.193       0.216
tt         1.8 V  48.79      0.170       0.190
=========  =====  =========  ==========  =================

All points are at 1 uA and 50 pF. The bench reads 9 % to 11 % below the
reference, and both cross 0.233 between 43.7 and 44.2 degrees against 45
degrees for the reference. tests/ring.test holds the bench within 25 % of
the reference at ss_hot, 3.3 V with Rc shorted, and within 0.005 of a scan of
its own VOUT at tt, 27 C, 1.8 V, 1 uA and 50 pF.

10. Start-up clamp
==================

The rise detector of the start-up repair (LDO Hand Sizing, Section 8) was a
second small-signal path from VOUT to the pass gate (design review, finding
12). The start-up clamp that replaces it is cut off in regulation and conducts
only when VOUT rises past a threshold. It has a comparator on fb against
VREF, with the VREF side four times wider, so that it flips when fb is
n Ut ln 4 above VREF, about 70 mV (-40 C) to 130 mV (125 C) of VOUT above
1.2 V. Its output kout sits at VIN in regulation and turns on a pull-up of 20
units of the beta multiplier's PMOS into the Cc node, and a shunt of ten
times 10 units on VOUT. LDO Hand Sizing, Section 12 lists the devices and the
sign-off figures.

10.1 Attempts
-------------

Each candidate was a copy of the cell run with ``signoff sim`` at the nine
corners on the schematic, outside the project tree. Where marked "wired",
the copy also had the wiring capacitance of the extracted kout and kd nets
of candidate 3e added as capacitors, about 57 fF and 60 fF. Three
candidates were laid out and run through ``signoff run`` (marked "extracted").
The worst vin_step_peak of each is listed below, all at 1.5 V/us; its limit
is 1.8 V, and 100 mV of margin is asked for.

===  ==============================================  ==========  =====================  ==========
No.  Candidate                                       Peak        Point                  Run
===  ==============================================  ==========  =====================  ==========
1    comparator on a divider tap at 0.444 VOUT,      2.072 V     ff_hot_rchigh, 200 uA  schematic
     tail 41 nA, 12 units into the gate
2    tail 176 nA, pair 1/1 um, 20 units into the     1.648 V     ff_hot_rchigh, 1 uA    schematic
     Cc node, same tap
3    as 2 on fb with a 1:4 pair, no tap              1.619 V     ff_hot_rchigh, 1 uA    schematic
3e   candidate 3                                     2.113 V     ss_cold, 1 uA          extracted
4    as 3, tail lifted by a MOS capacitor from       1.742 V     ss_hot, 1 uA           wired
     VOUT, biased through a res_xhigh_po
5    as 4 with a VOUT shunt of 10 x 10 units         1.594 V     ss_cold, 1 uA          wired
6    as 5, tail bias by a diode fed from pbias       1.395 V     ss_hot, 1 uA           schematic
6w   candidate 6                                     1.511 V     ss_hot, 1 uA           wired
6e   candidate 6                                     1.503 V     ss_hot, 1 uA           extracted
7    10 units into the gate, no shunt                1.625 V     ss_hot, 200 uA         schematic
7w   candidate 7                                     1.559 V     ff_cold, 200 uA        wired
7e   candidate 7                                     2.020 V     ff_hot_rchigh, 200 uA  extracted
===  ==============================================  ==========  =====================  ==========

Candidate 6 is the one drawn. The reasons for each change are these:

* The comparator of candidate 1 and of its copies with other pull-ups
  flipped 150 ns to 250 ns after VOUT crossed its threshold, because its
  41 nA tail slewed kout over a volt, and the pull-up then drove the gate
  past the point, so VOUT relaxed between 1.05 V and 1.69 V at tt and
  200 uA. The divider tap between two res_xhigh_po segments also gave the dc
  bench false operating points at tt_cold, with the tap at 730 V.
* After extraction the kout and kd nets of candidate 3 carry about 57 fF and
  60 fF of wiring capacitance, to nbias, kmid, ktail and the gate, against
  some 10 fF of device capacitance on the schematic. The pull-up turned on
  only at VOUT of about 1.82 V at ss_cold, 1 uA, against 1.33 V on the
  schematic. A tail eight times larger brought the extracted copy only to
  1.772 V.
* The MOS capacitor XMK12 from VOUT lifts the tail bias kg while VOUT rises,
  which multiplies the tail current for the edge and leaves it as it is in
  regulation. Biased through a res_xhigh_po, kg gave false operating points
  of its own (VOUT at 0.38 V at tt_cold, 200 uA); a diode fed with 11 nA from
  pbias replaces the resistor.
* Lifting the gate by dV moves Cc dV of charge through Rc-Cc into VOUT, about
  3 pC for the 1.5 V of a VIN step, which the 2.5 uA of the divider and a
  1 uA load drain only over a microsecond. The shunt takes that charge while
  the comparator is on.
* Fed into the gate instead of the Cc node, the pull-up rang against the pass
  device at ff, 125 C and 200 uA: within the comparator's delay it moves the
  bare gate, about 0.2 pF, by volts. A copy with 15 units and the shunt swung
  VOUT between 0.83 V and 1.68 V on the schematic. Into the Cc node the
  current meets Cc first and reaches the gate through Rc.
* Into the Cc node, the extracted candidate 6 gave no operating point at 14
  of the dc, loop and psrr points at the cold corners, with rcc at -270 V in
  the res_xhigh_po of Rc, and a point reached by source stepping moved on a
  second solve. The guard of the benches now tries a gmin of 1e-10 S and
  keeps a point only when two more solves reach it (Sign-off Budget,
  Section 4); with it every point of the three benches was found.

10.2 Effect on the load step
----------------------------

The comparator also flips on the overshoot of the load step, which reaches
some 100 mV to 170 mV above 1.2 V. The pull-up into the Cc node then carries
its charge into VOUT before the shunt takes it, and the overshoot after
extraction rises from 168.6 mV (sign-off run of 511b3b0) to 407.0 mV at
ss_hot, 0 pF and VIN 1.8 V, against the stretch limit of 600 mV. The worst
undershoot falls from 166.4 mV to 159.5 mV (ff_hot_rchigh, 0 pF, VIN 1.8 V),
with 7 of the 36 points above 150 mV against 12.

11. Fourth attempt
==================

The undershoot row stands missed after the start-up clamp, 159.5 mV worst
at ff_hot_rchigh, 0 pF and VIN 1.8 V. Section 7.4 bounds the plateau of a
linear OTA and names three routes past the bound: a wider pass device, a
level-driven sink, and a larger dynamic tail. This section gives the
analysis of each in numbers and the runs of the candidates, and a fourth
route that the runs found, the wiring of the pass gate, which is the one
drawn.

11.1 Pass width
---------------

``tclsh benches/study/pass_width.tcl`` writes copies of cells/ldo.spice with
the pass device at 50 um to 200 um (5 um fingers), reads the VSG at which the
device carries 2.5 uA and 201.5 uA from the gm/ID tables (VDS of -0.6 V,
L 0.5 um, by bisection), and runs the operating point of each copy at 1 uA
and 200 uA at 125 C and VIN 1.8 V, where the change of the gate voltage is
the same VSG change in the cell. The slope factor n is taken from the
table's gm/ID at 2.5 uA, and the light-load margin from the sizing's model
(LDO Hand Sizing, Section 9) with the cell's Rc and Cc. Its figures at ss,
125 C are listed below; at tt and ff the VSG change differs from these by
less than 10 mV and the margin by less than 0.7 deg.

=====  ========  ========  ========  =====  ======  ==========  ======  ======
Width  dVSG,     dVSG,     n Ut ln   n      beta G  Plateau     Margin  Margin
um     table V   cell V    (80.6) V         Rc      bound mV    0 pF    50 pF
=====  ========  ========  ========  =====  ======  ==========  ======  ======
50     0.4204    0.4255    0.3014    2.001  0.522   279.5       107.17  64.26
75     0.3800    0.3839    0.2985    1.982  0.522   252.2       107.17  64.22
100    0.3594    0.3625    0.2966    1.970  0.522   238.1       107.14  64.10
150    0.3380    0.3404    0.2939    1.952  0.522   223.6       107.03  63.77
200    0.3271    0.3289    0.2920    1.939  0.522   216.0       106.89  63.39
=====  ========  ========  ========  =====  ======  ==========  ======  ======

The table and the cell agree within 1.3 % on the VSG change, which is the
second calculation of this figure. Width alone cuts the plateau bound by
23 % from 50 um to 200 um at a cost of 0.9 deg of light-load margin in the
model. The gate capacitance of the model (C1, without wiring) grows from
41 fF to 142 fF.

11.2 Level-driven sink
----------------------

The same script prints the current that a sink on the gate needs to move
the gate by the whole VSG change and Cc by the rest of it above the 150 mV
limit within the 100 ns edge, (Cc (dVSG - 0.15 V) + C1 dVSG) / 100 ns, and
the plateau current (dVSG - 0.15 V) / Rc that the sink must carry once Rc
hides Cc. At 50 um and 125 C they are 5.5 uA to 5.7 uA and 0.95 uA to
0.98 uA, against an OTA tail of 0.35 uA to 0.36 uA at the operating point.
The static cost of a comparator-driven sink is its comparator's tail, and
its small-signal gm at the operating point is that of an off switch.

11.3 Where the worst point lies
-------------------------------

Every candidate of Section 11.4 was run after extraction. The worst point
(ff_hot_rchigh, 0 pF, VIN 1.8 V) of five of them (base, w100, dt12, mt9 and
sink) was run again with its waveform written out. In each of the five the
lowest VOUT comes 39 ns to 42 ns after the start of the 100 ns load edge,
before the load has reached 100 uA, and VOUT averaged from 0.2 us to 1 us
after the edge, the plateau of Section 7.4, is 112 mV to 134 mV below the
light-load level. On the
schematic the cell as drawn gives 133.6 mV at this point, the same at 0 pF
and 50 pF, and 134.4 mV at worst (ss_hot, 1.8 V), which is its plateau. The
row is therefore missed by the first dip during the edge, which comes with
the wiring of the layout, and not by the plateau that the bound of
Section 7.4 describes.

To find the net, the extracted deck of the worst point of the cell as drawn
was run again with the wiring capacitors of one net or pair of nets taken
out. The figures are listed below.

=====================================================  ==========
Capacitors taken out                                   Undershoot
                                                       mV
=====================================================  ==========
none                                                   159.54
every capacitor of the extraction (412)                133.46
every capacitor on the pass gate (27, 102 fF)          136.91
every capacitor on gate or fb (57)                     136.02
the one from gate to fb (28.8 fF)                      152.47
every capacitor on fb (31)                             153.26
every capacitor on tail or dtail (42)                  156.51
every capacitor on the Cc node rcc (28)                158.28
=====================================================  ==========

The wiring of the pass gate makes the dip: 102 fF against the 41 fF of the
device's own gate capacitance in the sizing's model. The gate's tracks ran
between those of fb and kd, whose names sort next to it, at 0.3 um spacing,
and its track in the lowest channel spanned 122 um from the left-edge trunk
to the pass device and Rc.

11.4 Candidates
---------------

Each candidate was a copy of the committed cell with one change, laid out
by ``make layout`` from the changed cell, and run with ``signoff sim
signoff/ldo.toml step loop`` after extraction at tt_hot, ss_hot, ff_hot,
ff_hot_rchigh and ss_cold (20 step and 60 loop points), outside the project
tree. The copies are not kept, so each is described by its change. The
table below lists the worst undershoot and the points above 150 mV of the
20, the worst phase margin of the 60, and the block size.

=====  ======================================  ==========  ========  ========  ==============
Name   Change                                  Undershoot  Above     Margin    Block
                                               mV          150 mV    deg       um
=====  ======================================  ==========  ========  ========  ==============
base   none (the committed cell)               159.54      7         58.53     209.77 x 184.65
w100   pass device 100 um, 20 fingers          171.28      13        58.36     209.77 x 184.65
dt12   12 sense capacitors XCD in place of 6   165.49      9         58.57     285.55 x 175.07
co8    8 output capacitors XCO in place of 6   171.30      16        57.20     236.63 x 174.06
mt8    OTA tail XMT 8/2 in place of 6/2        148.95      0         56.31     209.77 x 184.65
mt9    OTA tail XMT 9/2                        144.89      0         55.63     209.77 x 184.65
mt9s   XMT 9/2, sized again: Cc 3 squares,     163.08      16        55.61     236.63 x 174.76
       Rc 22 um (162 kOhm)
sink   level-driven sink into the Cc node      163.17      11        58.28     214.57 x 195.84
gsp    layout: one free track on each side     154.05      1         58.58     212.17 x 190.25
       of the gate's tracks and trunk
gsp2   as gsp for gate, fb and kd              154.56      2         not run   214.57 x 194.45
gsp3   as gsp with two free tracks             152.52      1         not run   214.57 x 195.85
gloc   as gsp3, the gate's trunk at its        149.75      0         58.62     208.57 x 195.85
       leftmost pin
gord   as gloc, the blocks on the gate first   144.19      0         see 11.5  208.57 x 195.85
       in their pool row
=====  ======================================  ==========  ========  ========  ==============

The worst undershoot of every candidate is at ff_hot_rchigh, 0 pF and VIN
1.8 V, except mt9s (ss_hot, 0 pF, 1.8 V). The margin of base is that of the
sign-off run of the start-up clamp at all 108 points, and that of gloc comes
from a ``signoff run`` of its copy at all 108 points, in which the undershoot
row was met at all 36 points with 149.755 mV at worst. The layout candidates
gsp2, gsp3 and gord were run with the step bench alone. The reasons follow.

* w100: the wider device nearly doubles its own gate capacitance, from
  41 fF to 75 fF in the model at ss, 125 C, which the OTA moves in the first
  40 ns, so the first dip deepens by 12 mV while the plateau falls from
  134 mV to 123 mV. The plateau bound of Section 11.1 does not act on the
  worst point.
* dt12: the sense capacitors lower the plateau to 112 mV, but in the
  waveforms of w100 and dt12 the tail node already follows VOUT to within
  about 10 % during the edge, so twice the capacitance raises the tail
  current little, and the block grows 76 um wider, with other wiring. co8
  also changed the block's shape; both results mix the change with the
  wiring of a new layout.
* mt8 and mt9: a larger OTA tail raises the current from which the dynamic
  tail multiplies, and both meet the row at the 20 points. They also raise
  G by 1.33 and 1.5 times with Rc and Cc unchanged, so beta G Rc rises from
  0.52 to about 0.70 and 0.78, past the 0.6 of the sizing's rule.
  ``tclsh benches/study/loop_isolation.tcl`` on the schematic of mt9 gives a
  margin shift of 13.59 deg (ss_cold_rclow, 1 uA, 0 pF, 3.3 V) with the
  transient path and the clamp opened, so the loop criterion fails, and with
  Rc shorted 18 of 104 points fall below 45 deg. The criterion was not run
  on mt8.
* mt9s: the sizing run again with XMT 9/2 keeps its rule by choosing Cc of 3
  squares and Rc of 22 um, and its worst figure, the same at 0 pF and
  50 pF, rises to 163 mV.
* sink: a comparator on fb against VREF with the fb side twice as wide
  (nvt 2/1 and 1/1 um, tail of one XMB3 unit from nbias, switched by rel)
  turns on 3 units of XMB1 into an NMOS mirror that sinks twice that, about
  1 uA, from the Cc node. It flips at n Ut ln 2 below VREF, some 60 mV of
  VOUT at 125 C, and its tail slews its output too slowly for the first
  40 ns, so it lowers the plateau (128 mV) and not the dip. It has no
  start-up interlock, so by its design it would fire at each start; no
  start-up run was made, and its static current and its offset were not
  run.
* gsp to gord: the layout rules cut the gate's wiring capacitance from
  102 fF to 77 fF (gsp), 70 fF (gsp3) and 46.5 fF (gord) at the worst point;
  the lowest track of the gate spans 5.6 um in gord against 122 um. Spacing
  fb and kd as well (gsp2) gained nothing. The capacitance that remains is
  mostly to VSS (12.3 fF) and VIN (9.3 fF). None of them changes the
  schematic, so the loop and the loop criterion on the schematic are those
  of the cell as drawn.

11.5 Outcome
------------

The layout rules of gord are drawn (layout/ldo.tcl): the pass gate keeps two
free tracks on both sides in every channel, its trunk stands at its leftmost
pin, and the blocks on the gate come first in their pool row. The cell, its
sizing and its loop are unchanged. This is a route that the analysis of
Section 7.4 did not name, and no rule of the sizing chooses it, so the
undershoot limit enters the design only through the sign-off row. The
sign-off figures are given in Section 11.6.

mt9 reached 144.89 mV as well but fails the loop criterion, which the
prediction model of the next work needs. The hazard runs of the design
review's findings 14, 15 and 18 belong to a level-driven sink, which is not
drawn, and were not made; the overshoot against 1.8 V is a row of the
sign-off (step_peak).

11.6 Sign-off figures
---------------------

``signoff run signoff/ldo.toml`` on the extracted layout of the gate routing
(the run of commit 9be3804 by .ci/run on a clean clone with an empty HOME,
cores 0 and 1) meets every row of the specification and of the project
except the stretch rows psrr_10k and area, catches both planted faults and
ends SIGNOFF PASS; the two stretch rows and the parts of the specification
not built yet stay on the pending list. Its figures for the rows that the
routing could move are listed below, beside those of the sign-off run of the
start-up clamp (commit 12df331).

===============  =========================================  ==========  ==========
Row              Worst point                                Clamp       Routing
===============  =========================================  ==========  ==========
undershoot       ff_hot_rchigh, 0 pF, VIN 1.8 V             159.54 mV   144.19 mV
overshoot        ss_hot, 0 pF, VIN 1.8 V                    407.02 mV   390.67 mV
step_peak        ss_hot, 0 pF, VIN 3.3 V                    not a row   1.5756 V
phase_margin     ss_hot, 1 uA, 50 pF, VIN 3.3 V             58.53 deg   58.78 deg
ring_back        ss_hot, 1 uA, 50 pF, VIN 3.3 V             0.0945      0.0925
vin_step_peak    ss_hot, 1 uA, 1.5 V/us                     1.5030 V    1.5147 V
startup_en_peak  ff_cold, 10 us                             1.3395 V    1.3318 V
quiescent        ss_cold_rclow, VIN 3.3 V                   2.922 uA    2.922 uA
area             bounding box                               38,776 um2  40,890 um2
===============  =========================================  ==========  ==========

The undershoot row is met at all 36 points, by 5.8 mV at the worst. The
planted Rc-shorted fault gives 41.83 deg at ss_hot, 1 uA, 50 pF and VIN
3.3 V, 6 of 108 points below 45 deg. The half-width fault
(tests/faults/pass_half_width.patch, 25 um in 5 fingers) gives an
undershoot of 182.51 mV at ss_hot, 0 pF and VIN 1.8 V, 16 of 36 points above
150 mV, and so fails the row. Its load regulation was not judged in that
run, which simulates the undershoot row alone. A run of the load bench on a
half-width copy of the layout before the routing (``signoff sim`` at the
nine corners) gave 38.8 mV to 42.1 mV at tt, tt_cold and tt_hot and up to
12.5 mV at ff_hot_rchigh, all at VIN 1.8 V, against 10 mV; at ss_cold,
ss_hot and ss_cold_rclow at VIN 1.8 V VOUT left its 50 mV window by 91 mV to
106 mV, where the bench ends with an error, so the row gave no value there
and could not be the fault's row.
