LDO small load step
* ==============================================================================
* ldo_ring.sp  Swing-back of VOUT after a load step of 10 %
* ==============================================================================

.param iload=1u cload=0 vref=0.6 vout=1.2

* supply, reference and load
* The load rises by 10 % of its value in 100 ns at 20 us, small enough to
* keep the loop at its operating point.
Vin   vin  0  {vdd}
Ven   en   0  {vdd}
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  pwl(0 {iload} 20u {iload} 20.1u {1.1*iload})
Cload vout 0  {cload}
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
tran 10n 120u 0 20n
.endc

* swing-back ratio
.include $ROOT/benches/ldo_ring.inc
.end
