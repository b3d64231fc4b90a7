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

The figures below come from ``signoff run signoff/ldo.toml`` on the extracted layout of the second sizing, which took 4 min 28 s on 8 cores with the review script of the Design Review, Section 3, running beside it. The worst undershoot is 148.2 mV at ss_cold_rclow, 0 pF and VIN 1.8 V, and every one of the 36 points meets the row. The margin is 1.8 mV, so a change of the layout or the sizing must be checked against this row.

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
