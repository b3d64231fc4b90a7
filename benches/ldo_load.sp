LDO load regulation
* ==============================================================================
* ldo_load.sp  VOUT over a load sweep of 1 uA to 200 uA
* ==============================================================================

.param vref=0.6 vout=1.2

* VOUT for the control block
* Control lines can't read a parameter, so it is copied into a vector. The
* vector needs a name of its own, because vout already names the node.
.csparam vout_nominal={vout}

* supply, reference and a load ramping from 1 uA to 200 uA
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  pwl(0 1u 30u 1u 80u 200u)
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
* The DC sweep of the load reaches false solutions of res_xhigh_po on its
* way, so the load ramps slowly from the guarded point instead, after
* the 20 us rest check of the guard, 4 uA a us.
* VOUT reaches its heavy-load level with a tail of tens of microseconds, so
* a reading 40 us after the ramp gave a figure 3 % above that of two DC
* points (tt, 27 C). The heavy level is therefore read 220 us after the ramp.
* Longer runs at tt, ss and ff from -40 C to 125 C moved it by less than
* 2 uV more.
option reltol=1e-4 trtol=1
tran 100n 300u 0 1u
meas tran light avg v(vout) from=28u to=30u
meas tran heavy avg v(vout) from=298u to=300u
let off = vecmax(abs(v(vout) - vout_nominal))
if off gt 0.05
  echo "error: VOUT leaves its 50 mV window by $&off V on the ramp"
  quit 1
end
let reg_mv = abs(light - heavy) * 1e3
echo "reg_mv = $&reg_mv"
echo "light_v = $&light"
echo "heavy_v = $&heavy"
.endc
.end
