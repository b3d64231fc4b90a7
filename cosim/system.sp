Sensor node start-up from VIN to clk_ok
* ==============================================================================
* system.sp  LDO, Pierce amplifier, crystal and sequencer co-simulation
* ==============================================================================

* signoff and cosim/run.tcl place the models and .temp under the title line
* and set the case lines below; signoff supplies the LDO itself. The
* sequencer's library is built by cosim/build.sh with the parameters of
* this deck.

.include $ROOT/cells/ldo.spice
.include $ROOT/cells/pierce.spice
.include $ROOT/cells/pierce_crystal.inc

* ------------------------------------------------------------------------------
* Case
* ------------------------------------------------------------------------------

* supply level, crystal Rm, load step or VIN dip in READY, and run length
.param vdd=1.8
.param rm={xtal_rm}
.param load_step=0
.param vin_dip=0
.param vdip=1.2
.param tevent=5.5m
.param tstop=5m

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------

.param vref=0.6 vout=1.2 tramp=10u
.param ilight=1u iheavy=200u theavy=50u
.param tdip=200u tedge=10u

* time-scaled crystal and its start current
.param scale=100 istart=1n

* sequencer, equal to the overrides of cosim/build.sh
.param fref=100k osc_count=64 deglitch=4 timeout=500

* Bench comparators, V. The squarer's thresholds sit above the motional
* kick of the amplifier's enable, which is 100 times that of the real
* crystal because the kick scales as sqrt(Cm / Lm). At 5 mV the kick of a
* crystal that did not grow (420 kOhm at ss, -40 C) was counted to clk_ok.
.param pg_rise=1.0 pg_fall=0.9 por_rise=0.7 por_fall=0.6 square_hyst=50m

* maximum step and integration
.param tmax=0.2u

.csparam vin_level={vdd} rm_case={rm} load_step={load_step} vin_dip={vin_dip}
.csparam tevent={tevent} tstop={tstop}
.csparam vout_low={0.97*vout} tramp={tramp} ilight={ilight} iheavy={iheavy} theavy={theavy}
.csparam vdip={vdip} tdip={tdip} tedge={tedge} scale={scale} istart={istart}
.csparam fref={fref} osc_count={osc_count} deglitch={deglitch} timeout={timeout}
.csparam pg_rise={pg_rise} pg_fall={pg_fall} por_rise={por_rise} por_fall={por_fall}
.csparam square_hyst={square_hyst} tmax={tmax}
.csparam xlm={xtal_lm} xcm={xtal_cm} xc0={xtal_c0} xcl={xtal_cl} xf={xtal_f}

* ------------------------------------------------------------------------------
* Supply and LDO
* ------------------------------------------------------------------------------

* VIN ramp from 0 V with EN tied to VIN, then an optional dip in READY
.param vlow={vin_dip ? vdip : vdd}
Vin   vin  0  pwl(0 0 {tramp} {vdd} {tevent} {vdd} {tevent+tedge} {vlow}
+                 {tevent+tedge+tdip} {vlow} {tevent+2*tedge+tdip} {vdd})
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Xdut  vin vout vsns vref en 0 ldo

* Ideal load. The sink fades out below 0.1 V so that it does not pull VOUT
* below ground before the LDO starts.
.param iload={load_step ? iheavy : ilight}
Vprog iprog 0 pwl(0 {ilight} {tevent} {ilight} {tevent+10n} {iload}
+                 {tevent+theavy} {iload} {tevent+theavy+10n} {ilight})
Bload vout 0  I = v(iprog) * min(max(v(vout), 0) / 0.1, 1)

* ------------------------------------------------------------------------------
* Pierce amplifier and crystal
* ------------------------------------------------------------------------------

* Lm / scale and Cm x scale keep gm_crit and the gain margin and make the
* growth scale times faster. The motional current starts at istart through
* the inductor's initial condition, taken with uic.
Xosc  xin  xout vout osc_en 0 pierce
C0    xin  xout {xtal_c0}
Vm    xin  m1   0
Rm    m1   m2   {rm}
Lm    m2   m3   {xtal_lm / scale} ic={istart}
Cm    m3   xout {xtal_cm * scale}

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

* port order of the generated headers, checked by cosim/build.sh
aseq  [clk_ref rst_n osc_clk enable pg] [osc_en_d clk_ok fault] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/lib/sequencer.so"

* ------------------------------------------------------------------------------
* Bench elements, all ideal
* ------------------------------------------------------------------------------

* power-good and power-on reset comparators on VOUT
apg   vout pg_v  pg_hyst
apor  vout por_v por_hyst
.model pg_hyst  hyst(in_low={(pg_rise+pg_fall)/2-1m} in_high={(pg_rise+pg_fall)/2+1m}
+                    hyst={(pg_rise-pg_fall)/2} out_lower_limit=0 out_upper_limit=1
+                    input_domain=1m fraction=false)
.model por_hyst hyst(in_low={(por_rise+por_fall)/2-1m} in_high={(por_rise+por_fall)/2+1m}
+                    hyst={(por_rise-por_fall)/2} out_lower_limit=0 out_upper_limit=1
+                    input_domain=1m fraction=false)

* Clock squarer on the crystal voltage against its own mean. The crystal
* voltage shifts by up to 0.9 V for some 100 us after the enable. A mean
* filter of 1 ms held that shift and delayed the steady edges from 495 us
* to 613 us at tt, so the filter is 100 us. Its ripple is 5 % of the
* amplitude and in quadrature, which moves the edges in phase only.
Bacross across 0 V = v(xin) - v(xout)
Rmean   across mean 1meg
Cmean   mean   0    100p
asquare %vd(across mean) square_v square_hyst
.model square_hyst hyst(in_low=-0.1m in_high=0.1m hyst={square_hyst}
+                       out_lower_limit=0 out_upper_limit=1 input_domain=0.1m fraction=false)

* into the digital domain
ain   [pg_v por_v square_v] [pg rst_n osc_clk] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5)

* clk_ref and enable
Vclock clock_control 0 0
aclock clock_control clk_ref clock
.model clock d_osc(cntl_array=[0 1] freq_array=[{fref} {fref}] duty_cycle=0.5 init_phase=0)
aenable enable tie_high
.model tie_high d_pullup

* outputs and clocks as 0 V to 1 V for the measures
aout  [osc_en_d clk_ok fault osc_clk clk_ref rst_n pg] [osc_en_v clk_ok_v fault_v osc_clk_v clk_ref_v
+      rst_n_v pg_d_v] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)

* osc_en at VOUT's level
Bosc_en osc_en 0 V = v(osc_en_v) * v(vout)

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* A Newton iterate of the res_xhigh_po model can run off, or a transient
* settle on a false solution far below the rails. The 100 GOhm shunt
* prevents both, as in the LDO benches.
.options rshunt=1e11

* Gear damps the crystal numerically, so the integration is held on
* trapezoidal.
.options method=trap

.save v(vin) v(vout) v(xin) v(xout) i(vm) v(iprog) v(xdut.rel) v(xdut.kout) v(xdut.ksh)
.save v(osc_en_v) v(clk_ok_v) v(fault_v) v(osc_clk_v) v(clk_ref_v) v(rst_n_v) v(pg_d_v)

.control
set noaskquit

* ------------------------------------------------------------------------------
* Set-up figures
* ------------------------------------------------------------------------------

let cload = xc0 + xcl
let loaded = 1 / (2 * pi * sqrt(xlm * xcm)) * sqrt(1 + xcm / cload)
let loaded_scaled = 1 / (2 * pi * sqrt(xlm * xcm)) * sqrt(1 + scale * xcm / cload)
let shift_percent = 100 * (loaded_scaled / loaded - 1)
let lm_scaled = xlm / scale
let cm_scaled_ff = 1e15 * xcm * scale
let istart_na = 1e9 * istart
let rm_kohm = rm_case / 1e3
echo "vin_v = $&vin_level"
echo "rm_kohm = $&rm_kohm"
echo "scale = $&scale"
echo "lm_scaled_h = $&lm_scaled"
echo "cm_scaled_ff = $&cm_scaled_ff"
echo "istart_na = $&istart_na"
echo "loaded_hz = $&loaded"
echo "loaded_scaled_hz = $&loaded_scaled"
echo "scaled_shift_percent = $&shift_percent"
echo "osc_count = $&osc_count"
echo "deglitch = $&deglitch"
echo "timeout = $&timeout"
echo "fref_hz = $&fref"
echo "square_hyst_v = $&square_hyst"
echo "tmax_s = $&tmax"

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

* Every node starts at 0 V and the inductor at istart, so no operating
* point is solved.
tran 1u $&tstop 0 $&tmax uic
set wr_singlescale
wrdata system_wave.txt v(vin) v(vout) v(xout) v(osc_en_v) v(clk_ok_v)

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* A figure that cannot be measured is echoed as a word, not a number, so
* that its row fails. A failed meas keeps an older vector, so every when
* is guarded by a level check first.
let period = 1 / fref
let last = length(time) - 1
let tend = time[last]

* Conditions below name these times whether or not their event came, and
* ngspice stops on a vector that does not exist, so each starts past the end.
let t_osc_en = 1e9
let t_clk_ok = 1e9

let vout_max = vecmax(v(vout))
if vout_max ge vout_low
  meas tran t_vout when v(vout)=$&vout_low rise=1
  let t_vout_us = t_vout * 1e6
  echo "t_vout_us = $&t_vout_us"
else
  echo "t_vout_us = unmeasured, VOUT never reached the 3 % window"
end

let pg_max = vecmax(v(pg_d_v))
if pg_max gt 0.5
  meas tran t_pg when v(pg_d_v)=0.5 rise=1
  let t_pg_us = t_pg * 1e6
  echo "t_pg_us = $&t_pg_us"
else
  echo "t_pg_us = unmeasured, pg never rose"
end

let osc_en_max = vecmax(v(osc_en_v))
let osc_en_rose = osc_en_max gt 0.5
if osc_en_rose
  meas tran t_osc_en when v(osc_en_v)=0.5 rise=1
  let t_osc_en_us = t_osc_en * 1e6
  echo "t_osc_en_us = $&t_osc_en_us"
else
  echo "t_osc_en_us = unmeasured, osc_en never rose"
end

let clk_ok_max = vecmax(v(clk_ok_v))
let clk_ok_rose = clk_ok_max gt 0.5
echo "clk_ok_rose = $&clk_ok_rose"
if clk_ok_rose
  meas tran t_clk_ok when v(clk_ok_v)=0.5 rise=1
  let t_clk_ok_us = t_clk_ok * 1e6
  echo "t_clk_ok_us = $&t_clk_ok_us"

  * XIN over the last two cycles of the scaled crystal before clk_ok
  let t_from = t_clk_ok - 2 / loaded_scaled
  meas tran xin_high max v(xin) from=$&t_from to=$&t_clk_ok
  meas tran xin_low  min v(xin) from=$&t_from to=$&t_clk_ok
  let xin_amplitude = (xin_high - xin_low) / 2
  echo "xin_amplitude_v = $&xin_amplitude"
else
  echo "t_clk_ok_us = unmeasured, clk_ok never rose"
  echo "xin_amplitude_v = unmeasured, clk_ok never rose"
end

* first squarer edge after the count was armed, four clk_ref cycles after
* osc_en
if osc_en_rose
  let t_armed = t_osc_en + 4 * period
  let squarer_max = 0
  if t_armed lt tend
    meas tran squarer_max max v(osc_clk_v) from=$&t_armed to=$&tend
  end
  if squarer_max gt 0.5
    meas tran t_first_edge when v(osc_clk_v)=0.5 rise=1 td=$&t_armed
    let t_first_edge_us = t_first_edge * 1e6
    echo "t_first_edge_us = $&t_first_edge_us"
  else
    echo "t_first_edge_us = unmeasured, no squarer edge after osc_en"
  end
end

* Motional current, A peak over two cycles, just after osc_en and at two
* later times for the growth rate. The enable step kicks the crystal
* through C0 and Cm, far above istart.
let im_abs = abs(i(vm))
let cycles_2 = 2 / loaded_scaled
if osc_en_rose & (tend gt t_osc_en + 500u)
  let t_from = t_osc_en + 20u
  let t_to = t_from + cycles_2
  meas tran im_kick max im_abs from=$&t_from to=$&t_to
  let im_kick_na = im_kick * 1e9
  echo "im_kick_na = $&im_kick_na"
  let t_from = t_osc_en + 200u
  let t_to = t_from + cycles_2
  meas tran im_early max im_abs from=$&t_from to=$&t_to
  let t_from = t_osc_en + 500u
  let t_to = t_from + cycles_2
  meas tran im_late max im_abs from=$&t_from to=$&t_to
  let growth_rate = ln(im_late / im_early) / 300u
  echo "growth_rate_per_s = $&growth_rate"
end

* ------------------------------------------------------------------------------
* Dead crystal
* ------------------------------------------------------------------------------

* fault must come TIMEOUT cycles after osc_en, within a cycle, and clk_ok
* never
let fault_max = vecmax(v(fault_v))
let fault_rose = fault_max gt 0.5
echo "fault_rose = $&fault_rose"
if fault_rose & osc_en_rose
  meas tran t_fault when v(fault_v)=0.5 rise=1
  let t_fault_us = t_fault * 1e6
  let fault_delay_cycles = (t_fault - t_osc_en) / period
  echo "t_fault_us = $&t_fault_us"
  echo "fault_delay_cycles = $&fault_delay_cycles"
  let dead_faulted = (fault_delay_cycles ge timeout - 1) & (clk_ok_rose eq 0)
  echo "dead_faulted = $&dead_faulted"
else
  if osc_en_rose & (tend gt t_osc_en + (timeout + 4) * period)
    let dead_faulted = 0
    echo "dead_faulted = $&dead_faulted"
  else
    echo "dead_faulted = unmeasured, the run ended before the time-out"
  end
end

* motional current at the end
let t_from = tend - cycles_2
meas tran im_end max im_abs from=$&t_from to=$&tend
let im_end_na = im_end * 1e9
echo "im_end_na = $&im_end_na"

* ------------------------------------------------------------------------------
* Event in READY
* ------------------------------------------------------------------------------

* The step or dip must find clk_ok high ten cycles ahead of it.
let t_check = tevent - 10 * period
let ready = 0
if clk_ok_rose & (t_check gt t_clk_ok) & (tend gt tevent)
  meas tran ready_level min v(clk_ok_v) from=$&t_check to=$&tevent
  let ready = ready_level gt 0.5
end

if load_step & ready
  * clk_ok over the step and 200 us after its release
  let t_after = tevent + theavy + 200u
  meas tran step_clk_ok_min min v(clk_ok_v) from=$&tevent to=$&t_after
  let step_clk_ok_held = step_clk_ok_min gt 0.5
  echo "step_clk_ok_held = $&step_clk_ok_held"
  meas tran vout_min_step min v(vout) from=$&tevent to=$&t_after
  echo "vout_min_step_v = $&vout_min_step"

  * Frequency from 20 squarer cycles ahead of the window. The window holds
  * 60 clk_ref cycles from 10 before the step, so the expected count is
  * 60 fosc / fref.
  let t_window = tevent - 10 * period
  let t_window_end = t_window + 60 * period
  let t_reference = t_window - 30 / loaded_scaled
  meas tran edge_first when v(osc_clk_v)=0.5 rise=1 td=$&t_reference
  meas tran edge_last  when v(osc_clk_v)=0.5 rise=21 td=$&t_reference
  let fosc = 20 / (edge_last - edge_first)
  echo "fosc_hz = $&fosc"

  let high = v(osc_clk_v) gt 0.5
  let count = length(high)
  let rising = high[1,count-1] - high[0,count-2]
  let times = time[1,count-1]
  let counted = (times gt t_window) & (times le t_window_end) & (rising gt 0)
  let edges_counted = floor(mean(counted) * length(counted) + 0.5)
  let edges_expected = 60 * fosc / fref
  let edges_held = abs(edges_counted - edges_expected) le 1
  echo "edges_counted = $&edges_counted"
  echo "edges_expected = $&edges_expected"
  echo "edges_held = $&edges_held"
end
if load_step & (ready eq 0)
  echo "step_clk_ok_held = unmeasured, clk_ok was not high before the step"
  echo "edges_counted = unmeasured, clk_ok was not high before the step"
  echo "edges_expected = unmeasured, clk_ok was not high before the step"
  echo "edges_held = unmeasured, clk_ok was not high before the step"
  echo "vout_min_step_v = unmeasured, clk_ok was not high before the step"
end

if vin_dip & ready
  * over the dip and 300 us after VIN returns
  let t_return = tevent + 2 * tedge + tdip
  let t_after = t_return + 300u
  meas tran vout_min_dip min v(vout) from=$&tevent to=$&t_after
  meas tran clk_ok_min   min v(clk_ok_v) from=$&tevent to=$&t_after
  meas tran osc_en_min   min v(osc_en_v) from=$&tevent to=$&t_after
  meas tran rst_n_min    min v(rst_n_v) from=$&tevent to=$&t_after
  echo "vout_min_dip_v = $&vout_min_dip"
  let rst_n_held = rst_n_min gt 0.5
  echo "dip_rst_n_held = $&rst_n_held"

  * The LDO's own reset holds rel low. Its clamp pulls kout low, which
  * lifts ksh, the gate of the VOUT shunt.
  let rel_relative = v(xdut.rel) / v(vin)
  let kout_relative = v(xdut.kout) / v(vin)
  meas tran rel_min  min rel_relative  from=$&tevent to=$&t_after
  meas tran kout_min min kout_relative from=$&tevent to=$&t_after
  meas tran shunt_gate_max max v(xdut.ksh) from=$&tevent to=$&t_after
  let ldo_reset_tripped = rel_min lt 0.5
  let ldo_clamp_tripped = kout_min lt 0.5
  echo "dip_ldo_reset_tripped = $&ldo_reset_tripped"
  echo "dip_ldo_clamp_tripped = $&ldo_clamp_tripped"
  echo "dip_shunt_gate_max_v = $&shunt_gate_max"

  if clk_ok_min lt 0.5
    let pg_loss_osc_en_held = osc_en_min gt 0.5
    echo "pg_loss_osc_en_held = $&pg_loss_osc_en_held"
    meas tran clk_ok_end avg v(clk_ok_v) from=$&t_after to=$&tend
    let pg_loss_clk_ok_returned = clk_ok_end gt 0.5
    echo "pg_loss_clk_ok_returned = $&pg_loss_clk_ok_returned"

    * clk_ok must return DEGLITCH + 2 clk_ref edges after pg, within one
    meas tran pg_low min v(pg_d_v) from=$&tevent to=$&t_after
    meas tran pg_end avg v(pg_d_v) from=$&t_after to=$&tend
    if (pg_low lt 0.5) & (pg_end gt 0.5) & pg_loss_clk_ok_returned
      meas tran t_pg_lost when v(pg_d_v)=0.5 fall=1 td=$&tevent
      meas tran t_pg_back when v(pg_d_v)=0.5 rise=1 td=$&tevent
      meas tran t_clk_ok_back when v(clk_ok_v)=0.5 rise=1 td=$&tevent
      let pg_lost_us = (t_pg_back - t_pg_lost) * 1e6
      let clk_ok_back_cycles = (t_clk_ok_back - t_pg_back) / period
      echo "pg_lost_us = $&pg_lost_us"
      echo "clk_ok_back_cycles = $&clk_ok_back_cycles"
    else
      echo "clk_ok_back_cycles = unmeasured, pg or clk_ok did not return"
    end
  else
    echo "pg_loss_osc_en_held = unmeasured, clk_ok did not fall in the dip"
    echo "pg_loss_clk_ok_returned = unmeasured, clk_ok did not fall in the dip"
  end
end
if vin_dip & (ready eq 0)
  echo "pg_loss_osc_en_held = unmeasured, clk_ok was not high before the dip"
  echo "pg_loss_clk_ok_returned = unmeasured, clk_ok was not high before the dip"
end
.endc
.end
