LDO line step for the datasheet
* ==============================================================================
* line_step.sp  VIN and VOUT while VIN steps from 1.8 V to 3.3 V
* ==============================================================================

.param slew=1.5 iload=1u vref=0.6 vout=1.2

* supply with EN tied to it, reference and load
* As in the vinstep bench, the regulator starts from 0 V on the corner's
* VIN, the load follows once VOUT is up, and VIN rises to 3.3 V at the set
* slew in V/us from 250 us.
Vin   vin  0  pwl(0 0 10u {vdd} 250u {vdd} {250u+(3.3-vdd)*1u/slew} 3.3)
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  pwl(0 0 100u 0 110u {iload})
Xdut  vin vout vsns vref en 0 ldo

* shunt of the vinstep bench against runaway iterates
.options rshunt=1e11

.control
option reltol=1e-4 trtol=1
tran 100n 350u 0 1u uic

meas tran peak max v(vout) from=250u to=350u
echo "peak_v = $&peak"

set wr_singlescale
set wr_vecnames
wrdata wave.dat v(vin) v(vout)
.endc
.end
