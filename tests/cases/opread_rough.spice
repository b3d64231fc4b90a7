* ==============================================================================
* opread_rough.spice  Rough plain LDO with the ports of ldo
* ==============================================================================

* Rough plain regulator of the first design review: ideal tail, 300 kOhm
* divider halves 0.35 um wide, 200 um pass device. EN is left unconnected
* inside. A plain op at light load lands on the solution with the feedback
* node near -7e14 V.
.subckt ldo VIN VOUT VSNS VREF EN VSS
Itail tail VSS 1.5u
XMA  da   fb   tail VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=1
XMB  gate VREF tail VSS sky130_fd_pr__nfet_05v0_nvt  w=10  l=1
XML1 da   da   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2
XML2 gate da   VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=4   l=2
XMP  VOUT gate VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10
XRC  gate rcc  VSS      sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2.7
XCC  rcc  VOUT          sky130_fd_pr__cap_mim_m3_1   w=69  l=69
XR1  VSNS fb   VSS      sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=40
XR2  fb   VSS  VSS      sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=40
.ends
