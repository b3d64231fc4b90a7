* Trial cell of rimtune size, pass width 100 um at the crossings, kept as the case of a mismatch sample that the seven-attempt guard refused
* ==============================================================================
* ldo.spice  Capacitor-less LDO, series Rc-Cc Miller compensation
* ==============================================================================

.subckt ldo VIN VOUT VSNS VREF EN VSS

* ------------------------------------------------------------------------------
* Enable and bias
* ------------------------------------------------------------------------------

* enable inverter
XMIE1 enb EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMIE2 enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* beta multiplier
XMB1 pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMB2 nbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMB3 nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMB4 pbias nbias rbs VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4
XRB rbs VSS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=40

* nbias bypass
* The pass gate swings by some 400 mV in a load step and couples into nbias,
* which starves the dynamic tail, so nbias is held by a MOS capacitor.
XMC1 VSS nbias VSS VSS sky130_fd_pr__nfet_05v0_nvt w=32 l=10

* start-up and bias ready
XMS1 pbias xst VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMSX xst nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XMSE xst EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
XMSC VIN xst VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* bias off when disabled
XMD1 nbias enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMD2 pbias EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5

* VIN power-on reset
XMP1 pa pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XMP2 pa nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
XMP3 pc pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16
XMP4 pc pa VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=1

* gate release, NOR of start-up, reset and disable
XMR1 rl1 xst VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMR2 rl2 pc rl1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMR3 rel enb rl2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMR4 rel xst VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMR5 rel pc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMR6 rel enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* pass gate hold
XMH gate rel VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

XMA da fb tail VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2
XMB gate VREF tail VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2
XML1 da da VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XML2 gate da VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* ------------------------------------------------------------------------------
* Dynamic tail
* ------------------------------------------------------------------------------

* The sense capacitors push charge out of the tail while VOUT falls, which
* raises both pair currents at once. The pair steers the extra current to the
* pass gate only when the input is unbalanced, so in small signal the path is
* common mode and stays out of the loop. The switch keeps the tail and the
* dynamic tail off until the gate release, so that the hold switch meets no
* OTA current before then.
XMX1 tail rel dtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMT dtail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2
XCD1 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCD2 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCD3 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCD4 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCD5 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCD6 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Pass device, compensation and divider
* ------------------------------------------------------------------------------

XMP VOUT gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20
XRC gate rcc VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=38
XCC1 rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2 rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XR1 VSNS fb VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=270
XR2 fb VSS VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=270

* output capacitor
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCO2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCO3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCO4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCO5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCO6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Start-up clamp
* ------------------------------------------------------------------------------

* A comparator on fb, its VREF side four times wider, flips when VOUT is
* some 70 mV (-40 C) to 130 mV (125 C) above 1.2 V. Its output kout then
* turns on XMK9, which feeds a fixed current from the beta multiplier's PMOS
* side into the Cc node and lifts the pass gate through Rc, and XMK14, whose
* current XMK16 mirrors as a shunt from VOUT. This holds VOUT on a fast rise
* (a VIN step or an EN edge at high VIN). In regulation kout sits at VIN, so
* XMK9 and XMK14 are cut off and leave no small-signal path from VOUT to the
* gate. The tail switch and XMK7 keep the clamp off until the gate release.

* comparator
XMK1 kout fb ktail VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=1
XMK2 kd VREF ktail VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1
XMK3 kd kd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1
XMK4 kout kd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1
XMK5 ktail rel kts VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMK6 kts kg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMK7 kout rel VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5

* tail bias, lifted by a VOUT rise through the MOS capacitor XMK12
* The parasitic capacitance of the extracted kout and kd nets slowed the
* comparator past the VOUT rise of a 1.5 V/us VIN step; the lift multiplies
* the tail current while VOUT rises and leaves it unchanged in regulation.
XMK10 kg pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16
XMK11 kg kg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XMK12 kg VOUT kg VSS sky130_fd_pr__nfet_05v0_nvt w=6 l=6

* gate pull-up into the Cc node
* Fed into the gate itself, the same current rang against the pass device at
* ff, 125 C and 200 uA (Transient Path Study, Section 10).
XMK8 kmid pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=20
XMK9 rcc kout kmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* VOUT shunt
* Rc-Cc carries the charge of a lifted gate into VOUT, which the shunt takes
* while the comparator is on.
XMK13 kss pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=10
XMK14 ksh kout kss VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMK15 ksh ksh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XMK16 VOUT ksh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1

.ends
