LDO supply rejection for the datasheet
* ==============================================================================
* psrr.sp  Rejection of a VIN ripple over frequency
* ==============================================================================

.param iload=1u vref=0.6 vout=1.2

* supply with an AC ripple and EN tied to it, reference and load
Vin   vin  0  dc {vdd} ac 1
Ven   en   vin 0
Vref  vref 0  {vref}
Vsns  vout vsns 0
Iload vout 0  {iload}
Xdut  vin vout vsns vref en 0 ldo

* guarded operating point
.include $ROOT/benches/ldo_nodes.inc
.include $ROOT/benches/ldo_guard.inc

.control
ac dec 20 1 100meg
let psrr_db = -vdb(vout)
meas ac gain_db find vdb(vout) at=10k
let psrr_10k_db = -gain_db
echo "psrr_10k_db = $&psrr_10k_db"

set wr_singlescale
set wr_vecnames
wrdata wave.dat psrr_db
.endc
.end
