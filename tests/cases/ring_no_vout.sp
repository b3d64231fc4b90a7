Ring measure on a drawn VOUT
* ==============================================================================
* ring_no_vout.sp  The drawn waveform on a node named out, so VOUT is missing
* ==============================================================================

* VOUT is a piecewise-linear source, so the dip and the swing-back are known.
Vout out 0 pwl(0 1.2 20u 1.2 25u 1.199 30u 1.2 40u 1.2002 50u 1.2 120u 1.2)

.control
tran 10n 120u 0 20n
.endc

* swing-back ratio
.include $ROOT/benches/ldo_ring.inc
.end
