LDO loop gain and small load step
* ==============================================================================
* review_probe.sp  Tian-probe margin against ringing of a small load step
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include cells/ldo.spice

* dstep is the load step as a fraction of iload
.param vdd=1.8 iload=1u cload=0 dstep=0.1
.param ihigh={iload*(1+dstep)}

* supply, reference and load
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  0.6
Iload vout 0  dc {iload} pwl(0 {iload} 100u {iload} 100.1u {ihigh} 250u {ihigh} 250.1u {iload})
Cload vout 0  {cload}
Xdut  vin vout vsns vref en 0 ldo

* Tian probe, voltage source from VOUT to VSNS and current into VOUT
Vprobe vsns vout dc 0 ac 1
Iprobe 0    vout dc 0 ac 0

.nodeset v(vout)=1.2 v(vsns)=1.2

* Gmin stepping can reach the false solution of res_xhigh_po, so the
* operating point uses source stepping alone.
.options gminsteps=0

.control
op
echo "vout_v = $&v(vout)"
echo "fb_v = $&v(xdut.fb)"

ac dec 20 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g

* return ratios of the two injections
let tv = -ac1.v(vout) / ac1.v(vsns)
let ti = (1 + ac2.vprobe#branch) / (-ac2.vprobe#branch)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)

* crossover and margin
meas ac ugf_hz when loopdb=0 fall=1
meas ac phase_ugf find loopph at=ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"

* small load step, up at 100 us and down at 250 us
* The ringing is read from the waveform by benches/study/review.tcl.
tran 2n 400u 0 10n
linearize v(vout)
wrdata step.txt v(vout)
.endc
.end
