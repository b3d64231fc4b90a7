# ==============================================================================
# third_calc.py  Hand model of the third sizing at one point
# ==============================================================================
import re, math, cmath, sys

log = sys.argv[1] if len(sys.argv) > 1 else 'build/hand/hand_op3.log'
op = {}
for line in open(log):
    m = re.match(r'\s*(\S+) = (\S+)', line)
    if m:
        op[m.group(1)] = float(m.group(2))

def dev(name, kind, q):
    return op[f'@m.xldo.{name}.msky130_fd_pr__{kind}[{q}]']

P, NV = 'pfet_g5v0d10v5', 'nfet_05v0_nvt'
pi2 = 2 * math.pi

# passives from the kit equations
def xhigh(w, l, rs=2000.0):
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    return rs * (l - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)

def mim(w, l):
    return 2e-15 * (w + 0.15) * (l + 0.15)

Rc = xhigh(0.35, 38)
Rhalf = xhigh(1.41, 270)
Cunit = mim(22.2, 22.2)
Cc, Co = 2 * Cunit, 6 * Cunit
cload = 50e-12

# small-signal values at the operating point
G = (dev('xma', NV, 'gm') + dev('xmb', NV, 'gm')) / 2
g1 = dev('xml2', P, 'gds') + dev('xmb', NV, 'gds')
gp = dev('xmp', P, 'gm')
g2 = dev('xmp', P, 'gds') + 1 / (2 * Rhalf)
C1 = (abs(dev('xmp', P, 'cgs')) + abs(dev('xmp', P, 'cgb')) + dev('xmp', P, 'cgso')
      + dev('xml2', P, 'cgdo') + dev('xml2', P, 'capbd') + dev('xmb', NV, 'cgdo')
      + dev('xmb', NV, 'capbd') + dev('xmh', P, 'cgdo') + dev('xmh', P, 'capbd'))
C2 = cload + Co + dev('xmp', P, 'capbd') + 19.5e-15
beta = op['v(xldo.fb)'] / op['v(vout)']

# poles, zero and crossover of the two-node model
A0 = beta * G / g1 * gp / g2
p1 = 1 / (pi2 * (1 / g1) * gp * (1 / g2) * Cc)
fu = beta * G / (pi2 * Cc)
p2 = gp * Cc / (pi2 * (C1 * C2 + Cc * (C1 + C2)))
z = 1 / (pi2 * Cc * (Rc - 1 / gp))
zr = gp / (pi2 * Cc)
p3 = 1 / (pi2 * Rc * C1)

def crossover(zero):
    b = 1 - (fu / zero) ** 2
    return math.sqrt(p2 ** 2 / 2 * (math.sqrt(b ** 2 + 4 * fu ** 2 / p2 ** 2) - b))

fc = crossover(z)
fcs = crossover(zr)
pm = 90 - math.degrees(math.atan(fc / p2)) + math.degrees(math.atan(fc / z)) - math.degrees(math.atan(fc / p3))
pms = 90 - math.degrees(math.atan(fcs / p2)) - math.degrees(math.atan(fcs / zr))

# full two-node model, solved for abs(T) = 1 by bisection
def loop(f, rc):
    s = 1j * pi2 * f
    yc = s * Cc / (1 + s * rc * Cc)
    y11 = g1 + s * C1 + yc
    y22 = g2 + s * C2 + yc
    return beta * G * (gp - yc) / (y11 * y22 + yc * (gp - yc))

def full(rc):
    low, high = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(loop(mid, rc)) > 1:
            low = mid
        else:
            high = mid
    return 180 + math.degrees(cmath.phase(loop(mid, rc))), mid

pm_full, fc_full = full(Rc)
pms_full, fcs_full = full(1e-3)

for name, value in [('Rc_kohm', Rc / 1e3), ('Cc_pf', Cc * 1e12), ('Co_pf', Co * 1e12),
                    ('G_us', G * 1e6), ('g1_ns', g1 * 1e9), ('gp_us', gp * 1e6), ('g2_us', g2 * 1e6),
                    ('C1_ff', C1 * 1e15), ('C2_pf', C2 * 1e12), ('beta', beta),
                    ('A0_db', 20 * math.log10(A0)), ('p1_hz', p1), ('fu_khz', fu / 1e3),
                    ('p2_khz', p2 / 1e3), ('z_khz', z / 1e3), ('zr_mhz', zr / 1e6), ('p3_mhz', p3 / 1e6),
                    ('beta_G_Rc', beta * G * Rc), ('fc_khz', fc / 1e3), ('pm_deg', pm),
                    ('fc_shorted_khz', fcs / 1e3), ('pm_shorted_deg', pms),
                    ('full_pm_deg', pm_full), ('full_fc_khz', fc_full / 1e3),
                    ('full_pm_shorted_deg', pms_full), ('full_fc_shorted_khz', fcs_full / 1e3)]:
    print(f'{name} = {value:.4g}')
