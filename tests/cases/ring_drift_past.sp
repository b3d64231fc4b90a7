Ring measure on a drawn VOUT
* ==============================================================================
* ring_drift_past.sp  End level 11 uV above the 5 us before it, 1.1 % of the dip
* ==============================================================================

* VOUT is a piecewise-linear source, so the dip and the swing-back are known.
Vout vout 0 pwl(0 1.2 20u 1.2 25u 1.199 30u 1.2 115u 1.2 115.01u 1.200011 120u 1.200011)

.control
tran 10n 120u 0 20n
.endc

* swing-back ratio
.include $ROOT/benches/ldo_ring.inc
.end
