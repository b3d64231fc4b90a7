LDO falling load edge alone
* ==============================================================================
* step_fall_only.sp  Second measurement of the load-step overshoot
* ==============================================================================

.param vdd=1.8 vref=0.6 vout=1.2

* the load held at 200 uA from the operating point, falling to 1 uA at 25 us,
* after the 20 us rest check of the guard
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  pwl(0 200u 25u 200u 25.1u 1u)
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
* The step is held at 10 ns with the default tolerances, unlike the bench, so
* the peak and the settling come from a run of another kind. The test writes
* VOUT and measures it.
tran 5n 65u 0 10n
.endc
.end
