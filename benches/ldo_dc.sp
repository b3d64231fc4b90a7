LDO operating point
* ==============================================================================
* ldo_dc.sp  Output voltage and quiescent current of the LDO
* ==============================================================================

.param iload=0 cload=0

Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  0.6
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  {iload}
Xdut  vin vout vsns vref en 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

* Gmin stepping can land on the negative-body solution of the extracted
* resistor segments, so the operating point uses source stepping alone.
.options gminsteps=0

.control
op
let iq = (-i(Vin) - i(Vload)) * 1e6
echo "vout_v = $&v(vout)"
echo "iq_ua = $&iq"
.endc
.end
