* ==============================================================================
* pierce.spice  Template of the Pierce amplifier, sizes left open
* ==============================================================================

* Every @NAME@ is a size that the sizing fills in, in um or as a count. A
* name ending in {1..@NAME_N@} stands for that many numbered instances,
* because m= is not used on the units.

.subckt pierce XIN XOUT VDD OSC_EN VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* beta multiplier in weak inversion, gm of its devices about ln(K)/R
XMND nb nb gs VSS sky130_fd_pr__nfet_01v8 w=@UN_W@ l=@UN_L@
XMK{1..@K_N@} pb nb rs VSS sky130_fd_pr__nfet_01v8 w=@UN_W@ l=@UN_L@
XRB rs gs VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=@RB_L@
XMPN nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=@UP_W@ l=@UP_L@
XMPD pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=@UP_W@ l=@UP_L@

* enable: the core's ground switched, pb held at VDD and nb at VSS when off
XMEP enb OSC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMEN enb OSC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMSW gs OSC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMOFF pb OSC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMNOFF nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* Start-up. st is held at VDD while the amplifier is off and is lifted by
* the capacitor when VDD rises, so that XMST pulls pb down until the core's
* current turns XMSX on and st falls. The bias has a zero-current state,
* which this pull leaves on every enable and every VDD rise. nb is held low
* while off, because XMSX would otherwise discharge st before the enable.
XMST pb st gs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMSX st nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMSE st OSC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XCST st VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

XMA XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=@MA_W@ l=@MA_L@
XMB{1..@M_N@} XOUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=@UP_W@ l=@UP_L@
XRF XOUT XIN VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=@RF_L@

* load capacitors
XC1{1..@C_N@} XIN VSS sky130_fd_pr__cap_mim_m3_1 w=@C_W@ l=@C_W@
XC2{1..@C_N@} XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=@C_W@ l=@C_W@

.ends
