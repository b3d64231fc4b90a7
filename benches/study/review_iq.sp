LDO quiescent current by group
* ==============================================================================
* review_iq.sp  Quiescent current of the LDO split by device group
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.include cells/ldo.spice

.param vdd=3.3

* supply, enable and reference, no load
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  0.6
Vsns  vout vsns 0
Xdut  vin vout vsns vref en 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

* Gmin stepping can reach the false solution of res_xhigh_po, so the
* operating point uses source stepping alone.
.options gminsteps=0

.control
op

* current from VIN of each device that has its source on VIN
let pass   = abs(@m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let core   = abs(@m.xdut.xmb1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmb2.msky130_fd_pr__pfet_g5v0d10v5[id])
let load1  = abs(@m.xdut.xml1.msky130_fd_pr__pfet_g5v0d10v5[id])
let load2  = abs(@m.xdut.xml2.msky130_fd_pr__pfet_g5v0d10v5[id])
let hold   = abs(@m.xdut.xmh.msky130_fd_pr__pfet_g5v0d10v5[id])
let enable = abs(@m.xdut.xmie1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmse.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmd2.msky130_fd_pr__pfet_g5v0d10v5[id])
let reset  = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xmr1.msky130_fd_pr__pfet_g5v0d10v5[id])
let detect = abs(@m.xdut.xmu3.msky130_fd_pr__pfet_g5v0d10v5[id])

* sinks of the OTA supply: the tail, and the rise detector on both mirror sides
let tail   = @m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5[id]
let sinks  = @m.xdut.xmu1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xmu4.msky130_fd_pr__nfet_g5v0d10v5[id]
let total  = -i(vin)
let other  = total - pass - core - load1 - load2 - hold - enable - reset - detect

* inversion level of the beta multiplier and its resistor
let gmid_b3 = @m.xdut.xmb3.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xdut.xmb3.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_b4 = @m.xdut.xmb4.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xdut.xmb4.msky130_fd_pr__nfet_g5v0d10v5[id]
let rbias   = v(xdut.rbs) / @m.xdut.xmb4.msky130_fd_pr__nfet_g5v0d10v5[id]

* in uA and kOhm for printing
let total_ua    = total * 1e6
let pass_ua     = pass * 1e6
let core_ua     = core * 1e6
let ota_load_ua = (load1 + load2) * 1e6
let tail_ua     = tail * 1e6
let sinks_ua    = sinks * 1e6
let detect_ua   = detect * 1e6
let hold_ua     = hold * 1e6
let enable_ua   = enable * 1e6
let reset_ua    = reset * 1e6
let other_ua    = other * 1e6
let rbias_kohm  = rbias / 1e3

echo "vout_v = $&v(vout)"
echo "fb_v = $&v(xdut.fb)"
echo "total_ua = $&total_ua"
echo "pass_ua = $&pass_ua"
echo "core_ua = $&core_ua"
echo "ota_load_ua = $&ota_load_ua"
echo "tail_ua = $&tail_ua"
echo "sinks_ua = $&sinks_ua"
echo "detect_ua = $&detect_ua"
echo "hold_ua = $&hold_ua"
echo "enable_ua = $&enable_ua"
echo "reset_ua = $&reset_ua"
echo "other_ua = $&other_ua"
echo "gmid_b3 = $&gmid_b3"
echo "gmid_b4 = $&gmid_b4"
echo "rbias_kohm = $&rbias_kohm"

* disabled, for the leakage of the pass device
alter ven dc = 0
op
let pass_leak_na = abs(@m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e9
echo "vout_off_v = $&v(vout)"
echo "pass_leak_na = $&pass_leak_na"
.endc
.end
