LDO ripple on VIN in the time domain
* ==============================================================================
* psrr_ripple.sp  Second measurement of the rejection at 10 kHz
* ==============================================================================

.param vdd=1.8 iload=1u vref=0.6 vout=1.2

* A 10 mV sine of 10 kHz on VIN and EN, starting at 50 us so the 20 us rest
* check of the guard sees a steady supply.
Vin   vin  0  sin({vdd} 10m 10k 50u)
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  {iload}
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
* The VOUT ripple is below 1 mV, so the Newton tolerance is set well under it
* and the step is held at 100 ns, a hundredth of a period. The test writes VIN
* and VOUT and fits the sine over the settled cycles.
option reltol=1e-5
tran 100n 450u 0 100n
.endc
.end
