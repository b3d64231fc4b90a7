LDO load step for the datasheet
* ==============================================================================
* step.sp  VOUT and load current over a light-heavy-light load step
* ==============================================================================

.param iload=1u cload=0 ilight=1u iheavy=200u vref=0.6 vout=1.2

* supply, reference and load
* Vload carries the load current so that it can be written out, and the
* load source keeps the name Iload, which the guard reads.
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  {vref}
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  pwl(0 {ilight} 20u {ilight} 20.1u {iheavy} 60u {iheavy} 60.1u {ilight})
Cload vout 0  {cload}
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
* tolerances of the step bench
option reltol=1e-4 trtol=1
tran 5n 110u 0 1u

meas tran vlight avg v(vout) from=18u to=20u
meas tran vmin   min v(vout) from=20u to=60u
let undershoot = (vlight - vmin) * 1e3
echo "undershoot_mv = $&undershoot"

let load_ua = i(vload) * 1e6
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(vout) load_ua
.endc
.end
