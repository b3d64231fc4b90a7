LDO operating point by power-up, second measurement of the dc bench
* ==============================================================================
* dc_powerup_tt.sp  VOUT and quiescent current after a power-up, tt, 27 C
* ==============================================================================

* VIN and EN rise together from 0 V, the load follows once VOUT is up, and
* the figures are read after 600 us, long past the slow start.
Vin   vin  0  pwl(0 0 50u 1.8)
Ven   en   vin 0
Vref  vref 0  0.6
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  pwl(0 0 300u 0 350u 1u)
Xdut  vin vout vsns vref en 0 ldo

.options rshunt=1e11

.control
tran 100n 600u 0 1u uic
meas tran vout_end avg v(vout)  from=590u to=600u
meas tran ivin     avg i(Vin)   from=590u to=600u
meas tran iout     avg i(Vload) from=590u to=600u
let iq = (-ivin - iout) * 1e6
echo "vout_v = $&vout_end"
echo "iq_ua = $&iq"
.endc
.end
