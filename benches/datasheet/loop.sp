LDO loop gain for the datasheet
* ==============================================================================
* loop.sp  Loop gain and phase of the LDO over frequency
* ==============================================================================

.param iload=1u cload=0 vref=0.6 vout=1.2

* supply, reference and load
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  {vref}
Iload vout 0  {iload}
Cload vout 0  {cload}
Xdut  vin vout vsns vref en 0 ldo

* Tian probe, voltage source from VOUT to VSNS and current into VOUT
Vprobe vsns vout dc 0 ac 1
Iprobe 0    vout dc 0 ac 0

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
* voltage injection, then current injection, as in the loop bench
ac dec 20 1 1g
let tv = -v(vout) / v(vsns)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g

* return ratios of the two injections
let tv = {$voltage_plot}.tv
let ti = (1 + vprobe#branch) / (-vprobe#branch)
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)

* crossover and margin
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"

set wr_singlescale
set wr_vecnames
wrdata wave.dat gain_db phase_deg
.endc
.end
