LDO loop gain
* ==============================================================================
* ldo_loop.sp  Loop gain of the LDO with a Tian probe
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
* voltage injection, then current injection
* Plot names shift with the operating points solved before, so the first
* sweep's plot is kept by name.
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
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)

* crossover and margins
meas ac ugf_hz when loopdb=0 fall=1
meas ac phase_ugf find loopph at=ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
* gain margin as the highest loop gain past -180 degrees, read without a
* measure so that a loop that never reaches -180 degrees still prints its margin
let past = loopph lt -180
let masked = past * loopdb - (1 - past) * 1000
let worst = vecmax(masked)
if worst > -999
  let gm_db = -worst
  echo "gm_db = $&gm_db"
else
  echo "note: loop phase stays above -180 degrees up to 1 GHz, no gain margin"
end
.endc
.end
