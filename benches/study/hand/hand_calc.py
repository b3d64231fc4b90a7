# ==============================================================================
# hand_calc.py  Arithmetic of the LDO hand sizing
# ==============================================================================
import re, math, cmath, sys

log = sys.argv[1] if len(sys.argv) > 1 else 'build/hand/hand_op.log'
op = {}
for line in open(log):
    m = re.match(r'\s*(\S+) = (\S+)', line)
    if m:
        op[m.group(1)] = float(m.group(2))

def dev(name, kind, q):
    return op[f'@m.xldo.{name}.msky130_fd_pr__{kind}[{q}]']

P, NV, NH = 'pfet_g5v0d10v5', 'nfet_05v0_nvt', 'nfet_g5v0d10v5'
pi2 = 2 * math.pi

# passives from the kit equations
def xhigh(w, l, rs=2000.0):
    weff = w - 0.056
    crowd = 0.0672 * max(0.69 - w, 0)
    body = rs * (l - 0.0592) / (weff - crowd)
    head = 188.2 / (weff - crowd + 1.41)
    return body, head, body + 2 * head

def mim(w, l):
    return 2e-15 * (w + 0.15) * (l + 0.15)

for label, w, l in [('Rc', 0.35, 17), ('RB', 0.35, 40), ('R1', 1.41, 270)]:
    b, h, t = xhigh(w, l)
    print(f'{label}: body {b:.1f} head {h:.2f} total {t:.1f} squares {l/w:.2f} nominal {2000*l/w:.1f}')
Rc = xhigh(0.35, 17)[2]
Rb = xhigh(0.35, 40)[2]
Rhalf = xhigh(1.41, 270)[2]
Cunit = mim(22.2, 22.2)
Cc, CD = 3 * Cunit, 4 * Cunit
print(f'Cunit {Cunit*1e12:.4f} pF Cc {Cc*1e12:.4f} CD {CD*1e12:.4f}')

# divider length for the 125 C share
tc1 = -1.47e-3 - 5e-7 * 2000
tc2 = 2.7e-6
k125 = 1 + tc1 * 100 + tc2 * 100**2
imax25 = 2.0e-6 * k125
rmin_half = 1.2 / imax25 / 2
head = xhigh(1.41, 270)[1]
lmin = (rmin_half - 2 * head) * (1.41 - 0.056) / 2000 + 0.0592
print(f'tc1 {tc1:.3e} R125/R25 {k125:.4f} imax25 {imax25*1e6:.4f} uA rmin_half {rmin_half/1e3:.2f} k lmin {lmin:.2f} um')
print(f'divider at 270: {1.2/(2*Rhalf)*1e6:.4f} uA, 125 C silicon {1.2/(2*Rhalf*k125)*1e6:.4f} uA')
print(f'divider mismatch sigma per half {4.64/math.sqrt(1.41*270):.4f} %, at VOUT {0.5*math.sqrt(2)*4.64/math.sqrt(1.41*270)/100*1.2e3:.3f} mV')

# pass width from the 3.1 table
w10 = 30 + 5 * math.log(17.7 / 10) / math.log(17.7 / 7.3)
print(f'10 mV width {w10:.2f} um, twice {2*w10:.1f}')

# small-signal values
gmA, gmB = dev('xma', NV, 'gm'), dev('xmb', NV, 'gm')
G = (gmA + gmB) / 2
g1 = dev('xml2', P, 'gds') + dev('xmb', NV, 'gds')
Rop = 1 / g1
gp = dev('xmp', P, 'gm')
gdsp = dev('xmp', P, 'gds')
vout, fb = op['v(vout)'], op['v(xldo.fb)']
Rdiv = vout / (op['divider_ua'] * 1e-6)
g2 = gdsp + 1 / Rdiv
Rx = 1 / g2
beta = fb / vout
cpass = -dev('xmp', P, 'cgs') - dev('xmp', P, 'cgb') + dev('xmp', P, 'cgso')
cgd = dev('xmp', P, 'cgdo') - dev('xmp', P, 'cgd')
c_other = {
    'xml2': dev('xml2', P, 'capbd') + dev('xml2', P, 'cgdo'),
    'xmb': dev('xmb', NV, 'capbd') + dev('xmb', NV, 'cgdo'),
    'xmx1': dev('xmx1', NV, 'capbd') + dev('xmx1', NV, 'cgdo'),
    'xmh': dev('xmh', P, 'capbd') + dev('xmh', P, 'cgdo'),
}
C1 = cpass + sum(c_other.values())
cdiv = 1.354 * (270 + 2.08) * 1.06e-4 * 1e-12 * 0.5
C2 = 50e-12 + dev('xmp', P, 'capbd') + cdiv
gx = dev('xmx1', NV, 'gm') + dev('xmx1', NV, 'gmbs')
cda = dev('xml1', P, 'cgg') + dev('xml2', P, 'cgg') + dev('xma', NV, 'cgdo') + dev('xma', NV, 'capbd') + dev('xml1', P, 'capbd') + dev('xmx3', NH, 'capbd')
pmir = dev('xml1', P, 'gm') / (pi2 * cda)
print(f'G {G*1e6:.3f} uS (A {gmA*1e6:.3f} B {gmB*1e6:.3f}); g1 {g1*1e9:.2f} nS Rop {Rop/1e6:.2f} M')
print(f'gp {gp*1e6:.3f} uS gdsp {gdsp*1e6:.4f} Rdiv {Rdiv/1e3:.1f} k g2 {g2*1e6:.4f} uS Rx {Rx/1e3:.1f} k beta {beta:.5f}')
print(f'cpass {cpass*1e15:.2f} fF others ' + ' '.join(f'{k} {v*1e15:.3f}' for k, v in c_other.items()) + f' C1 {C1*1e15:.2f} fF cgd {cgd*1e15:.2f} fF')
print(f'cdiv {cdiv*1e15:.2f} fF C2 {C2*1e12:.4f} pF gx {gx*1e6:.3f} uS cda {cda*1e15:.2f} fF pmir {pmir/1e6:.2f} MHz')

A0 = beta * G * Rop * gp * Rx
print(f'A0 {A0:.1f} = {20*math.log10(A0):.2f} dB; OTA gain {G*Rop:.1f}, pass gain {gp*Rx:.3f}')

def crossover(fu, p2, z):
    a = 1 / p2**2
    b = 1 - (fu / z)**2
    x = (-b + math.sqrt(b * b + 4 * a * fu * fu)) / (2 * a)
    return math.sqrt(x)

def hand(Cm, with_rc, with_cd):
    fu = beta * G / (pi2 * Cm)
    p1 = 1 / (pi2 * Rop * gp * Rx * Cm)
    p2 = gp * Cm / (pi2 * (C1 * (C2 + Cm) + Cc * C2))
    zl = 1 / (pi2 * Cc * (Rc - 1 / gp))
    zr = gp / (pi2 * Cc)
    p3 = 1 / (pi2 * Rc * C1)
    z = zl if with_rc else zr
    fc = crossover(fu, p2, z)
    pm = 90 - math.degrees(math.atan(fc / p2))
    pm += math.degrees(math.atan(fc / z)) * (1 if with_rc else -1)
    if with_rc:
        pm -= math.degrees(math.atan(fc / p3))
    return dict(fu=fu, p1=p1, p2=p2, z=z, p3=p3 if with_rc else float('nan'), fc=fc, pm=pm)

def full(f, with_rc, with_cd):
    s = 1j * pi2 * f
    yc = s * Cc / (1 + s * Rc * Cc) if with_rc else s * Cc
    yc = yc + s * cgd
    yd = s * CD * gx / (gx + s * CD) if with_cd else 0
    y11 = g1 + s * C1 + yc
    y22 = g2 + s * C2 + yc + yd
    d = y11 * y22 + (yc + yd) * (gp - yc)
    return beta * G * (gp - yc) / d

def full_margin(with_rc, with_cd):
    lo, hi = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(full(mid, with_rc, with_cd)) > 1: lo = mid
        else: hi = mid
    t = full(lo, with_rc, with_cd)
    ph = math.degrees(cmath.phase(t))
    return lo, 180 + ph if ph < 0 else ph, 20*math.log10(abs(full(1, with_rc, with_cd)))

print(f'Rc-Cc zero plain 1/(2 pi Rc Cc) {1/(pi2*Rc*Cc)/1e3:.1f} kHz; 1/gp {1/gp/1e3:.2f} k; pd {gx/(pi2*CD)/1e3:.1f} kHz')
for name, cm, rc, cd in [('drawn', Cc + CD, True, True), ('rc0', Cc + CD, False, True), ('nocd', Cc, True, False), ('nocd_rc0', Cc, False, False)]:
    h = hand(cm, rc, cd)
    fc, pm, a0 = full_margin(rc, cd)
    print(f'{name:9s} Cm {cm*1e12:.3f} p1 {h["p1"]:.2f} Hz fu {h["fu"]/1e3:.1f} k p2 {h["p2"]/1e3:.1f} k z {h["z"]/1e3:.1f} k p3 {h["p3"]/1e6:.2f} M fc {h["fc"]/1e3:.1f} k pm {h["pm"]:.2f} | full fc {fc/1e3:.1f} k pm {pm:.2f} a0 {a0:.2f} dB')
    if rc:
        fcx = h['fc']
        print(f'          terms at fc: p2 {math.degrees(math.atan(fcx/h["p2"])):.2f} z {math.degrees(math.atan(fcx/h["z"])):.2f} p3 {math.degrees(math.atan(fcx/h["p3"])):.2f}')
    else:
        fcx = h['fc']
        print(f'          terms at fc: p2 {math.degrees(math.atan(fcx/h["p2"])):.2f} zr {math.degrees(math.atan(fcx/h["z"])):.2f}')
# mirror doublet at the drawn crossover
fc = 171e3
print(f'mirror doublet lag at 171 kHz {math.degrees(math.atan(fc/pmir)-math.atan(fc/(2*pmir))):.3f} deg')

# offset
sig_pair = 6.0 / math.sqrt(10 * 2) * math.sqrt(2)
sig_mir = 12.0 / math.sqrt(4 * 4) * math.sqrt(2)
gmL = dev('xml1', P, 'gm')
sig_mir_in = sig_mir * gmL / G
gmx = dev('xmx2', NH, 'gm')
ix = dev('xmx2', NH, 'id')
sig_sink = 8.2 / math.sqrt(4 * 2) * math.sqrt(2)
sig_sink_in = sig_sink * gmx / G
tot = math.sqrt(sig_pair**2 + sig_mir_in**2 + sig_sink_in**2)
sdiv = 0.5 * math.sqrt(2) * 4.64 / math.sqrt(1.41 * 270) / 100 * 1.2e3
vout_sig = math.sqrt((tot / beta)**2 + sdiv**2)
print(f'offset: pair {sig_pair:.3f} mV mirror {sig_mir:.3f} -> in {sig_mir_in:.3f} (gmL/G {gmL/G:.4f}) sink {sig_sink:.3f} -> in {sig_sink_in:.3f} (gm {gmx*1e6:.3f} uS, gm/id {gmx/ix:.2f}) total {tot:.3f} mV in, VOUT {vout_sig:.2f} mV sigma, 3.5 sigma {3.5*vout_sig:.1f} mV')

# differentiator charge
cg = C1
need = (Cc + cg) * 0.161 / 0.150
print(f'differentiator: Cc+Cg {(Cc+cg)*1e12:.4f} pF, CD min {need*1e12:.3f} pF, squares {need/Cunit:.2f}')
print(f'CD peak for 20 uA: dV/dt {20e-6/CD/1e6:.3f} V/us')

# bias
ib = op['v(xldo.rbs)'] / Rb
print(f'Ib from rbs {ib*1e6:.4f} uA, Ut ln4 {0.025852*math.log(4)*1e3:.2f} mV, dVgs {op["v(xldo.rbs)"]*1e3:.2f} mV, n_eff {op["v(xldo.rbs)"]/(0.025852*math.log(4)):.3f}')
print(f'Ib at 125 C PTAT {ib*398.15/300.15*1e6:.4f}')
