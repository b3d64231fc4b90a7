LDO operating point for the hand sizing
* ==============================================================================
* hand_op.sp  Small-signal values of the LDO at light load
* ==============================================================================

* The cell path is relative to the project root, so the deck is run from there
* with ngspice -b benches/study/hand_op.sp. No .spiceinit is read that way, and
* the bias current comes out about 3 % above signoff's runs, which set
* ngbehavior=hsa.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include cells/ldo.spice

.param vdd=1.8 iload=1u cload=50p

* supply, reference and load
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  0.6
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  {iload}
Cload vout 0  {cload}
Xldo  vin vout vsns vref en 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

* Gmin stepping can land on the negative-body solution of the resistors, so
* the operating point uses source stepping alone.
.options gminsteps=0

.control
set num_threads=1
op

* ------------------------------------------------------------------------------
* Nodes and supply currents
* ------------------------------------------------------------------------------

let iq_ua      = (-i(Vin) - i(Vload)) * 1e6
let divider_ua = i(Vsns) * 1e6
print v(vout) v(vsns) v(xldo.fb) v(xldo.gate) v(xldo.rcc) v(xldo.da)
print v(xldo.tail) v(xldo.dtail) v(xldo.nbias) v(xldo.pbias) v(xldo.rbs)
print v(xldo.xst) v(xldo.pa) v(xldo.pc) v(xldo.rel) v(xldo.enb)
print iq_ua divider_ua

* ------------------------------------------------------------------------------
* Small-signal devices
* ------------------------------------------------------------------------------

* pass device
print @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[gmbs] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgs] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgd] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgb] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgso] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgdo] @m.xldo.xmp.msky130_fd_pr__pfet_g5v0d10v5[capbd]

* input pair
print @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[id] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[gm] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[gds] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[gmbs] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[vgs] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[vth] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[cgg] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[cgdo] @m.xldo.xma.msky130_fd_pr__nfet_05v0_nvt[capbd]
print @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[id] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[gm] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[gds] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[gmbs] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[vgs] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[vth] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[cgg] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[cgdo] @m.xldo.xmb.msky130_fd_pr__nfet_05v0_nvt[capbd]

* mirror load
print @m.xldo.xml1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xml1.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xldo.xml1.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xldo.xml1.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xldo.xml1.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xldo.xml1.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xldo.xml1.msky130_fd_pr__pfet_g5v0d10v5[capbd]
print @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[cgdo] @m.xldo.xml2.msky130_fd_pr__pfet_g5v0d10v5[capbd]

* tail sink
print @m.xldo.xmt.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmt.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xldo.xmt.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xldo.xmt.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xldo.xmt.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

* dynamic tail switch
print @m.xldo.xmx1.msky130_fd_pr__nfet_05v0_nvt[id] @m.xldo.xmx1.msky130_fd_pr__nfet_05v0_nvt[gds] @m.xldo.xmx1.msky130_fd_pr__nfet_05v0_nvt[vds] @m.xldo.xmx1.msky130_fd_pr__nfet_05v0_nvt[capbd] @m.xldo.xmx1.msky130_fd_pr__nfet_05v0_nvt[capbs]
* gate hold, off in regulation
print @m.xldo.xmh.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmh.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xldo.xmh.msky130_fd_pr__pfet_g5v0d10v5[cgdo] @m.xldo.xmh.msky130_fd_pr__pfet_g5v0d10v5[capbd]

* ------------------------------------------------------------------------------
* Bias core, start-up and reset currents
* ------------------------------------------------------------------------------

print @m.xldo.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmb2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmb3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmb4.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.xldo.xmb3.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xldo.xmb3.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xldo.xmb4.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xldo.xmb4.msky130_fd_pr__nfet_g5v0d10v5[gm]
print @m.xldo.xms1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmsx.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmse.msky130_fd_pr__pfet_g5v0d10v5[id]
print @m.xldo.xmd1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmd2.msky130_fd_pr__pfet_g5v0d10v5[id]
print @m.xldo.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmp2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmp4.msky130_fd_pr__nfet_05v0_nvt[id]
print @m.xldo.xmr1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmr4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmr5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xldo.xmr6.msky130_fd_pr__nfet_g5v0d10v5[id]
print @m.xldo.xmie1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xldo.xmie2.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
