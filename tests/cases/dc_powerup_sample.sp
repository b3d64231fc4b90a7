LDO operating point by power-up at a set VIN and load
* ==============================================================================
* dc_powerup_sample.sp  VOUT after a power-up, for one mismatch sample
* ==============================================================================

.param iload=1u

* VIN and EN rise together from 0 V, the load follows once VOUT is up, and
* VOUT is read after 600 us, long past the slow start.
Vin   vin  0  pwl(0 0 50u {vdd})
Ven   en   vin 0
Vref  vref 0  0.6
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  pwl(0 0 300u 0 350u {iload})
Xdut  vin vout vsns vref en 0 ldo

.options rshunt=1e11

.control
tran 100n 600u 0 1u uic
meas tran vout_end avg v(vout) from=590u to=600u
meas tran vout_late avg v(vout) from=500u to=510u
let drift = abs(vout_end - vout_late)
echo "vout_v = $&vout_end"
echo "drift_v = $&drift"
.endc
.end
