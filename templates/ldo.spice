* ==============================================================================
* ldo.spice  Template of the capacitor-less LDO, sizes left open
* ==============================================================================

* Every @NAME@ is a size that the sizing fills in, in um or as a count. A
* name ending in {1..@NAME_N@} stands for that many numbered instances,
* because m= is not used on the MiM units.

.subckt ldo VIN VOUT VSNS VREF EN VSS

* ------------------------------------------------------------------------------
* Enable and bias
* ------------------------------------------------------------------------------

* enable inverter
XMIE1 enb EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MIE1_W@ l=@MIE1_L@
XMIE2 enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MIE2_W@ l=@MIE2_L@

* beta multiplier
XMB1 pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MB1_W@ l=@MB1_L@
XMB2 nbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MB1_W@ l=@MB1_L@
XMB3 nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MB3_W@ l=@MB3_L@
XMB4 pbias nbias rbs VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MB4_W@ l=@MB3_L@ nf=@MB4_NF@
XRB rbs VSS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=@RB_L@

* nbias bypass
* The pass gate swings by some 400 mV in a load step and couples into nbias,
* which starves the dynamic tail, so nbias is held by a MOS capacitor.
XMC1 VSS nbias VSS VSS sky130_fd_pr__nfet_05v0_nvt w=@MC1_W@ l=@MC1_L@

* start-up and bias ready
XMS1 pbias xst VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MS1_W@ l=@MS1_L@
XMSX xst nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MSX_W@ l=@MSX_L@
XMSE xst EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MSE_W@ l=@MSE_L@
XMSC VIN xst VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MSC_W@ l=@MSC_L@

* bias off when disabled
XMD1 nbias enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MD_W@ l=@MD_L@
XMD2 pbias EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MD_W@ l=@MD_L@

* VIN power-on reset
XMP1 pa pa VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MP1_W@ l=@MP1_L@
XMP2 pa nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MP2_W@ l=@MP2_L@
XMP3 pc pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MP3_W@ l=@MP3_L@
XMP4 pc pa VSS VSS sky130_fd_pr__nfet_05v0_nvt w=@MP4_W@ l=@MP4_L@

* gate release, NOR of start-up, reset and disable
XMR1 rl1 xst VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MRP_W@ l=@MR_L@
XMR2 rl2 pc rl1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MRP_W@ l=@MR_L@
XMR3 rel enb rl2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MRP_W@ l=@MR_L@
XMR4 rel xst VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MRN_W@ l=@MR_L@
XMR5 rel pc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MRN_W@ l=@MR_L@
XMR6 rel enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MRN_W@ l=@MR_L@

* pass gate hold
XMH gate rel VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MH_W@ l=@MH_L@

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

XMA da fb tail VSS sky130_fd_pr__nfet_05v0_nvt w=@MA_W@ l=@MA_L@
XMB gate VREF tail VSS sky130_fd_pr__nfet_05v0_nvt w=@MA_W@ l=@MA_L@
XML1 da da VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@ML_W@ l=@ML_L@
XML2 gate da VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@ML_W@ l=@ML_L@

* ------------------------------------------------------------------------------
* Dynamic tail
* ------------------------------------------------------------------------------

* The sense capacitors push charge out of the tail while VOUT falls, which
* raises both pair currents at once. The pair steers the extra current to the
* pass gate only when the input is unbalanced, so in small signal the path is
* common mode and stays out of the loop. The switch keeps the tail and the
* dynamic tail off until the gate release, so that the hold switch meets no
* OTA current before then.
XMX1 tail rel dtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MX1_W@ l=@MX1_L@
XMT dtail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MT_W@ l=@MB3_L@
XCD{1..@CD_N@} dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=@MIM_W@ l=@MIM_W@

* ------------------------------------------------------------------------------
* Pass device, compensation and divider
* ------------------------------------------------------------------------------

XMP VOUT gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MP_W@ l=@MP_L@ nf=@MP_NF@
XRC gate rcc VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=@RC_L@
XCC{1..@CC_N@} rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=@MIM_W@ l=@MIM_W@
XR1 VSNS fb VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=@RD_L@
XR2 fb VSS VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=@RD_L@

* output capacitor
XCO{1..@CO_N@} VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=@MIM_W@ l=@MIM_W@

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
XMK1 kout fb ktail VSS sky130_fd_pr__nfet_05v0_nvt w=@MK1_W@ l=@MK1_L@
XMK2 kd VREF ktail VSS sky130_fd_pr__nfet_05v0_nvt w=@MK2_W@ l=@MK1_L@
XMK3 kd kd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK3_W@ l=@MK3_L@
XMK4 kout kd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK3_W@ l=@MK3_L@
XMK5 ktail rel kts VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MK5_W@ l=@MK5_L@
XMK6 kts kg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MK6_W@ l=@MB3_L@
XMK7 kout rel VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK7_W@ l=@MK7_L@

* tail bias, lifted by a VOUT rise through the MOS capacitor XMK12
* The parasitic capacitance of the extracted kout and kd nets slowed the
* comparator past the VOUT rise of a 1.5 V/us VIN step; the lift multiplies
* the tail current while VOUT rises and leaves it unchanged in regulation.
XMK10 kg pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK10_W@ l=@MK10_L@
XMK11 kg kg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MK11_W@ l=@MK11_L@
XMK12 kg VOUT kg VSS sky130_fd_pr__nfet_05v0_nvt w=@MK12_W@ l=@MK12_W@

* gate pull-up into the Cc node
* Fed into the gate itself, the same current rang against the pass device at
* ff, 125 C and 200 uA (Transient Path Study, Section 10).
XMK8 kmid pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK8_W@ l=@MB1_L@ nf=@MK8_NF@
XMK9 rcc kout kmid VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK9_W@ l=@MK9_L@

* VOUT shunt
* Rc-Cc carries the charge of a lifted gate into VOUT, which the shunt takes
* while the comparator is on.
XMK13 kss pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK13_W@ l=@MB1_L@ nf=@MK13_NF@
XMK14 ksh kout kss VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MK9_W@ l=@MK9_L@
XMK15 ksh ksh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MK15_W@ l=@MK15_L@
XMK16 VOUT ksh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MK16_W@ l=@MK15_L@

.ends
