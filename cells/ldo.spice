* Hand-sized until the sizing code lands (LDO Hand Sizing, Sections 2, 6, 7 and 8).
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

XMP VOUT gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10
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
* Rise detector
* ------------------------------------------------------------------------------

* A fast rise of VOUT (a VIN step or an EN edge at high VIN) lifts du through
* the capacitors, and XMU1 then draws current from the mirror's diode side,
* which pulls the pass gate up. XRU holds du at the diode's level between
* events, and XMU4 draws the same static current from the gate so that the
* standing current of XMU1 leaves no offset.
XCU1 du VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCU2 du VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCU3 du VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCU4 du VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMU3 ub pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16
XMU2 ub ub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XRU ub du VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=130
XMU1 da du VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMU4 gate ub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2

.ends
