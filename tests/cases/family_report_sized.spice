* Sized netlist cut down to the devices of the family report
.subckt ldo VIN VOUT VSNS VREF EN VSS
XRB rbs VSS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=40
XMA da fb tail VSS sky130_fd_pr__nfet_05v0_nvt w=12.5 l=2
XMB gate VREF tail VSS sky130_fd_pr__nfet_05v0_nvt w=12.5 l=2
XMT dtail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2
XCD1 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCD2 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCD3 dtail VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMP VOUT gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=130 l=0.5
+ nf=26
XRC gate rcc VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=22
XCC1 rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2 rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC3 rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC4 rcc VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XR1 VSNS fb VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=180
XR2 fb VSS VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=180
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCO2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMK8 kmid pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=20
.ends
