LDO rising load edge alone
* ==============================================================================
* step_rise_only.sp  Second measurement of the load-step undershoot
* ==============================================================================

* The rising edge alone, with the light-load level from its own op and the dip
* read as a plain minimum of the whole run.
Vin   vin  0  1.8
Ven   en   0  1.8
Vref  vref 0  0.6
Vsns  vout vsns 0
Iload vout 0  pwl(0 1u 5u 1u 5.1u 200u)
Xdut  vin vout vsns vref en 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

.control
op
let vstart = v(vout)
tran 5n 25u
let dip = (op1.vstart - vecmin(v(vout))) * 1e3
echo "dip_mv = $&dip"
.endc
.end
