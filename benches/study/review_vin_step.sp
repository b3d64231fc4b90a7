LDO VIN step in regulation
* ==============================================================================
* review_vin_step.sp  VOUT peak for a VIN step from 1.8 V to 3.3 V
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include cells/ldo.spice

.param vlow=1.8 vhigh=3.3 tedge=4.5u iload=1u cload=0
.param tstep=20u

* supply with EN tied to it, reference and load
Vin   vin  0  pwl(0 {vlow} {tstep} {vlow} {tstep+tedge} {vhigh})
Vref  vref 0  0.6
Vsns  vout vsns 0
Iload vout 0  {iload}
Cload vout 0  {cload}
Xdut  vin vout vsns vref vin 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

* Gmin stepping can reach the false solution of res_xhigh_po, so the
* operating point uses source stepping alone.
.options gminsteps=0

.control
tran 5n 120u 0 10n

* settled levels before the edge and at the end
meas tran vbefore avg v(vout)      from=15u to=20u
meas tran fbefore avg v(xdut.fb)   from=15u to=20u
meas tran vafter  avg v(vout)      from=115u to=120u
meas tran peak    max v(vout)      from=20u to=120u
let rise_mv = (peak - vbefore) * 1e3
let shift_mv = (vafter - vbefore) * 1e3

echo "peak_v = $&peak"
echo "rise_mv = $&rise_mv"
echo "vbefore_v = $&vbefore"
echo "fb_v = $&fbefore"
echo "shift_mv = $&shift_mv"
.endc
.end
