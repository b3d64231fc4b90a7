LDO start-up from zero
* ==============================================================================
* review_startup.sp  Start-up of the LDO by VIN ramp or by EN
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include cells/ldo.spice

* entied=1 ramps EN with VIN, entied=0 holds EN low until ten
.param vdd=1.8 tramp=10u entied=1 ten=100u tedge=100n
.param tstop=300u tmax=10n
.param iload=0 cload=0
.csparam vdd={vdd} entied={entied} ten={ten} tramp={tramp} iload={iload}
.csparam tstop={tstop} tmax={tmax}

* supply, enable, reference and load
Vin   vin  0  pwl(0 0 {tramp} {vdd})
Ven   en   0  pwl(0 0 {tramp} {vdd*entied} {ten} {vdd*entied} {ten+tedge} {vdd})
Vref  vref 0  0.6
Vsns  vout vsns 0
Iload vout 0  {iload}
Cload vout 0  {cload}
Xdut  vin vout vsns vref en 0 ldo

* no nodeset, every node starts at 0 V
.options gminsteps=0

.control
tran 10n $&tstop 0 $&tmax uic

* start of the run and the end level
let t0 = (1 - entied) * ten
let t1 = tstop - 5u
let t2 = tstop
meas tran peak       max v(vout)
meas tran nbias_peak max v(xdut.nbias)
meas tran vout_end   avg v(vout)       from=$&t1 to=$&t2
meas tran nbias_end  avg v(xdut.nbias) from=$&t1 to=$&t2
meas tran xst_end    avg v(xdut.xst)   from=$&t1 to=$&t2
meas tran gate_end   avg v(xdut.gate)  from=$&t1 to=$&t2
meas tran ivin_end   avg i(vin)        from=$&t1 to=$&t2
meas tran xst_peak   max v(xdut.xst)   from=0 to=$&tramp
let iq_end = (-ivin_end - iload) * 1e6

* before EN rises, VOUT of the disabled regulator
let tpre = ten - 5u
meas tran vout_off avg v(vout) from=$&tpre to=$&ten

* first entry into the 3 % window and gate release, -1 when never reached
let t_start = -1
let tcross = -1
meas tran tcross when v(vout)=1.164 rise=1 from=$&t0
if tcross > 0
  let t_start = (tcross - t0) * 1e6
end
let t_release = -1
let trel = -1
let half = vdd / 2
meas tran trel when v(xdut.rel)=$&half rise=1 from=$&t0
if trel > 0
  let t_release = (trel - t0) * 1e6
end

echo "peak_v = $&peak"
echo "vout_end_v = $&vout_end"
echo "t_start_us = $&t_start"
echo "t_release_us = $&t_release"
echo "nbias_peak_v = $&nbias_peak"
echo "vout_off_v = $&vout_off"
echo "nbias_end_v = $&nbias_end"
echo "xst_end_v = $&xst_end"
echo "xst_peak_v = $&xst_peak"
echo "gate_end_v = $&gate_end"
echo "iq_end_ua = $&iq_end"
.endc
.end
