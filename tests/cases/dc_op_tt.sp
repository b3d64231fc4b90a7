LDO operating point by DC solution, second measurement of the dc bench
* ==============================================================================
* dc_op_tt.sp  VOUT and quiescent current by op, tt, 27 C, VIN 1.8 V
* ==============================================================================

* The schematic has no false solution within reach at this point, so a
* plain op with the nodeset gives the figures that the dc bench reaches by
* powering up.
Vin   vin  0  1.8
Ven   en   0  1.8
Vref  vref 0  0.6
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  1u
Xdut  vin vout vsns vref en 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

.control
op
let iq = (-i(Vin) - i(Vload)) * 1e6
echo "vout_v = $&v(vout)"
echo "iq_ua = $&iq"
.endc
.end
