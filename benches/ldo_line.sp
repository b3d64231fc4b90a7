LDO line regulation
* ==============================================================================
* ldo_line.sp  VOUT over a VIN sweep of 1.8 V to 3.3 V
* ==============================================================================

.param iload=100u vref=0.6 vout=1.2

* VOUT for the control block
* Control lines can't read a parameter, so it is copied into a vector. The
* vector needs a name of its own, because vout already names the node.
.csparam vout_nominal={vout}

* supply ramping from the corner's VIN to 3.3 V, EN tied to it, reference
* and load
Vin   vin  0  pwl(0 {vdd} 30u {vdd} 80u 3.3)
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  {iload}
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
* The DC sweep of VIN reaches false solutions of res_xhigh_po on its way,
* so VIN ramps slowly from the guarded point instead, after
* the 20 us rest check of the guard, at 0.03 V/us.
* VOUT stands about 30 mV high while VIN ramps and returns with a time
* constant of some 20 us, so a reading 40 us after the ramp gave 2.6 times the
* line figure of two DC points (tt, 27 C). The high level is therefore read
* 220 us after the ramp. Longer runs at tt, ss and ff from -40 C to 125 C
* moved it by less than 2 uV more.
option reltol=1e-4 trtol=1
tran 100n 300u 0 1u
meas tran low  avg v(vout) from=28u to=30u
meas tran high avg v(vout) from=298u to=300u
let off = vecmax(abs(v(vout) - vout_nominal))
if off gt 0.05
  echo "error: VOUT leaves its 50 mV window by $&off V on the ramp"
  quit 1
end
let reg_mv_per_v = abs(high - low) / (3.3 - v(vin)[0]) * 1e3
echo "reg_mv_per_v = $&reg_mv_per_v"
echo "low_v = $&low"
echo "high_v = $&high"
.endc
.end
