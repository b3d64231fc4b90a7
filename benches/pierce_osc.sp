Pierce amplifier with its crystal
* ==============================================================================
* pierce_osc.sp  Gain margin, supply, start-up and pulling with the crystal
* ==============================================================================

.param vdd=1.2
.include $ROOT/cells/pierce_crystal.inc

* Final amplitude across the crystal, V peak, from the transient at tt,
* 27 C of the Pierce Amplifier document
.param a_final=0.656

* crystal values for the control block
.csparam xf={xtal_f} xrm={xtal_rm} xcm={xtal_cm} xlm={xtal_lm} xc0={xtal_c0} xcl={xtal_cl}
.csparam afinal={a_final}

* supply, enable and the crystal's shunt capacitance
Vdd  vdd  0  {vdd}
Ven  en   0  {vdd}
C0   xin  xout {xtal_c0}
Xdut xin xout vdd en 0 pierce

* test currents into XIN and XOUT
I1   0 xin  dc 0 ac 0
I2   0 xout dc 0 ac 0

* The bias has a second, zero-current solution, which an operating point
* can reach; these start the solve in the running state.
.nodeset v(xdut.nb)=0.35 v(xdut.pb)=0.75 v(xdut.st)=0 v(xin)=0.35 v(xout)=0.35

.control
* operating point, refused with the bias off
op
let supply = -i(vdd)
let pb_drop = v(vdd) - v(xdut.pb)
if (supply lt 20e-9) | (pb_drop lt 0.2)
  echo "error: the bias is off at the operating point (supply $&supply A, VDD - pb $&pb_drop V)"
  quit 1
end
let supply_na = supply * 1e9
echo "supply_na = $&supply_na"

* impedance matrix of the two nodes at the crystal's frequency
alter i1 acmag=1
ac lin 1 $&xf $&xf
let z11 = v(xin)
let z21 = v(xout)
set first = $curplot
alter i1 acmag=0
alter i2 acmag=1
ac lin 1 $&xf $&xf
let z11 = {$first}.z11
let z21 = {$first}.z21
let z12 = v(xin)
let z22 = v(xout)
let w = 2 * pi * xf

* Admittances: y1 and y2 to ground, ya across, g the amplifier's
* transconductance with everything else that is not reciprocal. The
* motional branch sees z(s) with the amplifier scaled by s.
let det = z11 * z22 - z12 * z21
let ya = z12 / det
let y1 = z22 / det - ya
let y2 = z11 / det - ya
let g = -z21 / det + z12 / det
let zd = (y1 + y2 + g) / (y1 * y2 + ya * (y1 + y2 + g))
let rneg = -real(zd)
let gain_margin = rneg / xrm
echo "gain_margin = $&gain_margin"
let check_z = mag(zd - (z11 - z21 - z12 + z22)) / mag(zd)
if check_z gt 1e-6
  echo "error: the impedance from the admittances is $&check_z off the direct one"
  quit 1
end
if gain_margin le 1
  echo "note: gain margin at or below 1, no start-up, pulling or drive level"
  quit 0
end

* Steady state: the amplitude grows until the amplifier's fundamental
* transconductance leaves -Rm, found by bisection on s.
let low = 0
let high = 1
let s = 0.5
repeat 60
  let s = (low + high) / 2
  let zs = (y1 + y2 + s * g) / (y1 * y2 + ya * (y1 + y2 + s * g))
  if real(zs) lt -xrm
    let high = s
  else
    let low = s
  end
end
let ceff = -1 / (w * imag(zs))
let cl_seen = ceff - xc0
let pull_ppm = 1e6 * ((1 + xcm / (2 * ceff)) / (1 + xcm / (2 * (xc0 + xcl))) - 1)

* Start and final amplitudes as motional current, A peak. The start is
* the thermal noise of Rm in the crystal's bandwidth, Rm/(4 pi Lm), at
* 300 K, the final amplitude the transient's voltage over |z| there.
let i_start = sqrt(2 * 1.380649e-23 * 300 / (pi * xlm))
let i_final = afinal / mag(zs)
let startup_ms = 2 * xlm * ln(0.9 * i_final / i_start) / (rneg - xrm) * 1e3
let drive_nw = xrm * i_final * i_final / 2 * 1e9
let cl_seen_pf = cl_seen * 1e12
echo "startup_ms = $&startup_ms"
echo "pull_ppm = $&pull_ppm"
echo "cl_seen_pf = $&cl_seen_pf"
echo "drive_nw = $&drive_nw"
.endc
.end
