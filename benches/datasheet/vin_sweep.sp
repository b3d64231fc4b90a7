LDO VOUT against VIN for the datasheet
* ==============================================================================
* vin_sweep.sp  VOUT while VIN ramps slowly from 0 V to 3.3 V
* ==============================================================================

.param iload=1u vref=0.6 vout=1.2

* supply with EN tied to it, reference and a resistive load
* The load is a resistor that draws iload at the set VOUT, because a current
* source would pull VOUT below ground while VIN is still low. VIN rises at
* 0.165 V/ms. In regulation VOUT then reads 0.2 mV above the dc bench at
* ff, 125 C and 1 uA, where a ramp ten times faster read 2 mV above it.
Vin   vin  0  pwl(0 0 20m 3.3)
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Rload vout 0  {vout/iload}
Xdut  vin vout vsns vref en 0 ldo

* shunt of the startup bench against runaway iterates
.options rshunt=1e11

.control
option reltol=1e-4 trtol=1
tran 10u 20m 0 10u uic

meas tran vout_v avg v(vout) from=19.5m to=20m
echo "vout_v = $&vout_v"

set wr_singlescale
set wr_vecnames
wrdata wave.dat v(vin) v(vout)
.endc
.end
