LDO operating point
* ==============================================================================
* ldo_dc.sp  Output voltage and quiescent current of the LDO
* ==============================================================================

.param iload=0 vref=0.6 vout=1.2

* supply, reference and load
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  {vref}
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  {iload}
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
let iq = (-i(Vin) - i(Vload)) * 1e6
echo "vout_v = $&v(vout)"
echo "iq_ua = $&iq"
.endc
.end
