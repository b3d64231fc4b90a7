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
* Rise detector
* ------------------------------------------------------------------------------

* A fast rise of VOUT (a VIN step or an EN edge at high VIN) lifts du through
* the capacitors, and XMU1 then draws current from the mirror's diode side,
* which pulls the pass gate up. XRU holds du at the diode's level between
* events, and XMU4 draws the same static current from the gate so that the
* standing current of XMU1 leaves no offset.
XCU{1..@CU_N@} du VOUT sky130_fd_pr__cap_mim_m3_1 w=@MIM_W@ l=@MIM_W@
XMU3 ub pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=@MU3_W@ l=@MU3_L@
XMU2 ub ub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MU2_W@ l=@MU2_L@
XRU ub du VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=@RU_L@
XMU1 da du VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MU1_W@ l=@MU2_L@
XMU4 gate ub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=@MU1_W@ l=@MU2_L@

.ends
