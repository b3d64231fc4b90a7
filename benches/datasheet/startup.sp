LDO start-up for the datasheet
* ==============================================================================
* startup.sp  VIN and VOUT while VIN ramps from 0 V
* ==============================================================================

.param vref=0.6 vout=1.2

* supply with EN tied to it, reference, no load
Vin   vin  0  pwl(0 0 10u {vdd})
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Xdut  vin vout vsns vref en 0 ldo

* shunt of the startup bench against runaway iterates
.options rshunt=1e11

.control
* every node starts at 0 V, as in the startup bench
option reltol=1e-4 trtol=1
tran 100n 250u 0 1u uic

meas tran peak max v(vout)
echo "peak_v = $&peak"

set wr_singlescale
set wr_vecnames
wrdata wave.dat v(vin) v(vout)
.endc
.end
