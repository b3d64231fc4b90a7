LDO operating point
* ==============================================================================
* ldo_dc.sp  Output voltage and quiescent current of the LDO
* ==============================================================================

.param iload=0 cload=0

* The operating point is reached by powering up, not by a DC solution,
* because every homotopy of ngspice can land on a false solution of the
* extracted res_xhigh_po segments or overflow their model on some samples.
* VIN and EN rise together, the load follows once VOUT is up, and the
* figures are read after 300 us, long past the settling of the loop.

* supply, reference and load
Vin   vin  0  pwl(0 0 50u {vdd})
Ven   en   vin 0
Vref  vref 0  0.6
Vsns  vout vsns 0
Vload vout vl   0
Iload vl   0  pwl(0 0 100u 0 150u {iload})
Xdut  vin vout vsns vref en 0 ldo

.nodeset v(vout)=1.2 v(vsns)=1.2

* A Newton iterate of the res_xhigh_po model can run off to 1e150 V and
* overflow its expressions, or a transient can settle on a false solution
* with VOUT far below the rails. A 100 GOhm shunt from every node prevents
* both and draws at most 33 pA at 3.3 V.
.options rshunt=1e11

.control
tran 200n 300u

* settled levels
meas tran vout_end avg v(vout)     from=290u to=300u
meas tran ivin     avg i(Vin)      from=290u to=300u
meas tran iout     avg i(Vload)    from=290u to=300u
meas tran vmove    pp  v(vout)     from=280u to=300u
let iq = (-ivin - iout) * 1e6

* at rest by the end
if vmove gt 1m
  echo "error: VOUT still moves by $&vmove V over the last 20 us"
  quit 1
end

echo "vout_v = $&vout_end"
echo "iq_ua = $&iq"
.endc
.end
