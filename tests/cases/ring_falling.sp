Ring measure on a drawn VOUT
* ==============================================================================
* ring_falling.sp  Two swing-backs, 0.15 mV then 0.1 mV
* ==============================================================================

* VOUT is a piecewise-linear source, so the dip and the swing-back are known.
Vout vout 0 pwl(0 1.2 20u 1.2 25u 1.199 30u 1.2 40u 1.20015 50u 1.2 60u 1.2 70u 1.2001 80u 1.2 120u 1.2)

.control
tran 10n 120u 0 20n
.endc

* swing-back ratio
.include $ROOT/benches/ldo_ring.inc
.end
