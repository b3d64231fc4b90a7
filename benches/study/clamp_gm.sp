LDO clamp transconductance
* ==============================================================================
* clamp_gm.sp  Small-signal current of the start-up clamp against beta G
* ==============================================================================

* The loop bench with its Tian probe, run on a copy of the cell in which 0 V
* sources Vk and Vs sit in series with the clamp's outputs XMK9 (onto the Cc
* node) and XMK16 (the VOUT shunt). Besides the margin it prints their
* currents at the operating point, their small-signal currents per volt of
* VSNS and of VOUT at 1 Hz with the loop broken, and beta G, the pair's gm
* times fb / VSNS.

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
* clamp current and pair gm at the operating point
let clamp_pa = abs(v.xdut.vk#branch) * 1e12
let shunt_pa = abs(v.xdut.vs#branch) * 1e12
echo "clamp_pa = $&clamp_pa"
echo "shunt_pa = $&shunt_pa"
let gm_pair = @m.xdut.xma.msky130_fd_pr__nfet_05v0_nvt[gm]
set gm_pair = "$&gm_pair"

* voltage injection, then current injection
ac dec 20 1 1g
let clamp_ns = mag(v.xdut.vk#branch[0]) / mag(v(vsns)[0]) * 1e9
let beta_g_us = $gm_pair * mag(v(xdut.fb)[0]) / mag(v(vsns)[0]) * 1e6
let shunt_ns = mag(v.xdut.vs#branch[0]) / mag(v(vout)[0]) * 1e9
echo "clamp_ns = $&clamp_ns"
echo "shunt_ns = $&shunt_ns"
echo "beta_g_us = $&beta_g_us"
let tv = -v(vout) / v(vsns)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g

* margin as in the loop bench
let tv = {$voltage_plot}.tv
let ti = (1 + vprobe#branch) / (-vprobe#branch)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac ugf_hz when loopdb=0 fall=1
meas ac phase_ugf find loopph at=ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
