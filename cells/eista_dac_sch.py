"""Writes cells/eista_dac.sch, the bias DAC, whose sinks form a regular array: python3 cells/eista_dac_sch.py cells/eista_dac.sch"""

import sys

Z1, Z2 = 0.34, 0.38   # um


def junction(w, ng):
    """kit geometry formula; w in um, returns as, ad (um2), ps, pd (um)"""
    wf = w / ng
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    as_ = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    ad = wf * Z2 / 2 * ng
    ps = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    pd = (wf + Z2) * ng
    return as_, ad, ps, pd


def num(v):
    s = ('%.4f' % v).rstrip('0').rstrip('.')
    return s


out = []
wires = []
labels = []
FMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def nmos(name, x, y, w, l, ng):
    as_, ad, ps, pd = junction(w, ng)
    out.append('C {sg13g2_pr/sg13_hv_nmos.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=sg13_hv_nmos spiceprefix=X '
               'as=%sp ad=%sp ps=%su pd=%su\n%s}' % (x, y, name, num(l), num(w), ng, num(as_), num(ad), num(ps), num(pd), FMT))


def pmos(name, x, y, w, l, ng):
    as_, ad, ps, pd = junction(w, ng)
    out.append('C {sg13g2_pr/sg13_hv_pmos.sym} %d %d 0 0 {name=%s l=%su w=%su ng=%d m=1 model=sg13_hv_pmos spiceprefix=X '
               'as=%sp ad=%sp ps=%su pd=%su\n%s}' % (x, y, name, num(l), num(w), ng, num(as_), num(ad), num(ps), num(pd), FMT))


def label(x, y, lab, right=True):
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, len(labels) + 1, lab))
    labels.append(lab)


def hold(name, x, y):
    """power-down pull-up, drain left for the caller to wire"""
    pmos(name, x, y, HOLD_W, HOLD_L, 1)
    label(x - 20, y, 'pdb', right=False)
    label(x + 20, y - 30, 'vdd')
    wire(x + 20, y, x + 50, y, 'vdd')
    label(x + 50, y, 'vdd')


def cap(name, x, y, c):
    out.append('C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%s spiceprefix=X lvs_ignore=open}' % (x, y, name, c))


def text(s, x, y):
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (s, x, y))


def wire(x1, y1, x2, y2, lab=None):
    wires.append((x1, y1, x2, y2, lab))


def rail(y, xs, lab=None):
    xs = sorted(set(xs))
    for a, b in zip(xs, xs[1:]):
        wire(a, y, b, y, lab)


def vrail(x, ys, lab=None):
    ys = sorted(set(ys))
    for a, b in zip(ys, ys[1:]):
        wire(x, a, x, b, lab)


YB, YIB1, YIB2, YSW, YHOLD, YSINK, YBIAS, YVSS = -30, 40, 10, 100, 150, 200, 280, 340
PITCH, PAIR = 320, 150
X0 = 420
SWITCH_W = [0.5, 0.5, 0.5, 0.5, 0.5, 1, 2, 4]
UNIT_W, UNIT_L = 1, 24
HALF_W = 0.535   # a 0.5 um device carries 6.8% less than half a unit
UNIT_PITCH, UNIT_ROW, UNITS_PER_ROW = 100, 120, 16
YUNITS = 600
HOLD_W, HOLD_L = 0.5, 2
xend = X0 + 7 * PITCH + PAIR + 110

pins = []
pins.append('C {iopin.sym} -120 -120 2 0 {name=p1 lab=vdd}')
pins.append('C {iopin.sym} -120 %d 2 0 {name=p2 lab=vss}' % YVSS)
pins.append('C {ipin.sym} 20 40 0 0 {name=p3 lab=iref}')
for i in range(8):
    xp = X0 + i * PITCH + 60
    pins.append('C {ipin.sym} %d %d 0 0 {name=p%d lab=b%d}' % (xp, YB - 40, 4 + i, i))
pins.append('C {opin.sym} %d %d 0 0 {name=p12 lab=ib1}' % (xend, YIB1))
pins.append('C {opin.sym} %d %d 0 0 {name=p13 lab=ib2}' % (xend + 130, YIB2))
pins.append('C {opin.sym} 220 -120 0 0 {name=p14 lab=ibuf}')
pins.append('C {ipin.sym} -120 -420 0 0 {name=p15 lab=pd}')

vss_x = [-120]
bias_x = []

# power-down
text('power-down', -120, -620)
wire(-120, -420, -80, -420, 'pd')
label(-80, -420, 'pd')
pmos('MIP', 0, -520, 2, 0.5, 1)
label(-20, -520, 'pd', right=False)
label(20, -550, 'vdd')
label(20, -490, 'pdb')
wire(20, -520, 50, -520, 'vdd')
label(50, -520, 'vdd')
nmos('MIN', 0, -400, 1, 0.5, 1)
label(-20, -400, 'pd', right=False)
label(20, -430, 'pdb')
label(20, -370, 'vss')
wire(20, -400, 50, -400, 'vss')
label(50, -400, 'vss')
text('pd inverter, static level', -60, -340)
for n, (name, pin) in enumerate((('MHIB1', 'ib1'), ('MHIB2', 'ib2'), ('MHBUF', 'ibuf'))):
    x = 200 + 160 * n
    hold(name, x, -520)
    label(x + 20, -490, pin)
text('hold the outputs at vdd in power-down, so every tail and mirror they feed is off', 160, -600)
text('each unit drain has its own hold, because its switch and its sink are both off there', 160, -580)
text('narrow and long, so a hold carries leakage only and never fights the sinks hard at the pd edge', 160, -560)

# reference diode
# MR stays one device, because benches probe its current by name. Its width error only sets the gain.
nmos('MR', 0, YSINK, 32, UNIT_L, 32)
text('32 unit fingers, code 64 = iref', -60, YVSS + 20)
wire(20, YSINK - 30, 20, 140, 'iref')
wire(20, 140, 20, 40, 'iref')
wire(20, 140, -20, 140, 'iref')
wire(-20, 140, -20, YSINK, 'iref')
wire(-20, YSINK, -20, YBIAS, 'iref')
bias_x.append(-20)

# buffer sink
nmos('MB', 200, YSINK, 15.5, 12, 31)
text('half l saves area, 31 fingers give 10 uA', 140, YVSS + 50)
vrail(220, [YSINK - 30, 0, -120], 'ibuf')
wire(220, 0, 300, 0, 'ibuf')
cap('CB', 300, 30, '20f')
text('route to buffer', 330, -20)
wire(300, 60, 300, YVSS, 'vss')
vss_x.append(300)
wire(180, YSINK, 180, YBIAS, 'iref')
bias_x.append(180)

for x in (0, 200):
    wire(x + 20, YSINK, x + 50, YSINK, 'vss')
    wire(x + 50, YSINK, x + 50, YVSS, 'vss')
    wire(x + 20, YSINK + 30, x + 20, YVSS, 'vss')
    vss_x += [x + 20, x + 50]

ib1_x, ib2_x = [], []
for i in range(8):
    x1 = X0 + i * PITCH
    xp = x1 + 60
    wire(xp, YB, xp, YB - 40, 'b%d' % i)
    rail(YB, [x1 - 20, xp, x1 + PAIR - 20], 'b%d' % i)
    for side, x in ((1, x1), (2, x1 + PAIR)):
        nmos('MS%d_%d' % (side, i), x, YSW, SWITCH_W[i], 0.45, 1)
        if i == 0:
            nmos('MN%d_0' % side, x, YSINK, HALF_W, UNIT_L, 1)
        else:
            label(x + 20, YSINK - 30, 'n%d_%d' % (side, i))
        wire(x - 20, YSW, x - 20, YB, 'b%d' % i)
        wire(x + 20, YSW + 30, x + 20, YHOLD)
        wire(x + 20, YHOLD, x + 20, YSINK - 30)
        hold('MH%d_%d' % (side, i), x - 60, YHOLD - 30)
        wire(x - 40, YHOLD, x + 20, YHOLD)
        wire(x + 20, YSW, x + 50, YSW, 'vss')
        if i == 0:
            wire(x + 20, YSINK, x + 50, YSINK, 'vss')
            vrail(x + 50, [YSW, YSINK, YVSS], 'vss')
            wire(x + 20, YSINK + 30, x + 20, YVSS, 'vss')
            vss_x += [x + 20, x + 50]
            wire(x - 20, YSINK, x - 20, YBIAS, 'iref')
            bias_x.append(x - 20)
        else:
            vrail(x + 50, [YSW, YVSS], 'vss')
            vss_x.append(x + 50)
        ytop = YIB1 if side == 1 else YIB2
        wire(x + 20, YSW - 30, x + 20, ytop, 'ib%d' % side)
        (ib1_x if side == 1 else ib2_x).append(x + 20)
    text('%s' % ('half unit' if i == 0 else '%d unit%s' % (2 ** (i - 1), 's' if i > 1 else '')), x1 + 40, YVSS + 20)
    if i == 0:
        text('unit 1u x 24u for two lsb, long l for matching, bit 0 0.535u x 24u', x1 - 30, YVSS + 80)
text('switches at min l, w scaled with bit current', X0 + 5 * PITCH, YB - 110)

# unit sinks, one instance per drawn unit so that each carries its own mismatch
y = YUNITS
for side in (1, 2):
    for i in range(1, 8):
        text('bit %d of ib%d' % (i, side), X0 - 140, y - 10)
        for k in range(2 ** (i - 1)):
            x = X0 + (k % UNITS_PER_ROW) * UNIT_PITCH
            yk = y + (k // UNITS_PER_ROW) * UNIT_ROW
            nmos('MN%d_%d_%d' % (side, i, k), x, yk, UNIT_W, UNIT_L, 1)
            label(x + 20, yk - 30, 'n%d_%d' % (side, i))
            label(x - 20, yk, 'iref', right=False)
            label(x + 20, yk + 30, 'vss')
            wire(x + 20, yk, x + 50, yk, 'vss')
            label(x + 50, yk, 'vss')
        y += ((2 ** (i - 1) - 1) // UNITS_PER_ROW + 1) * UNIT_ROW + 40

# output wire loads
cap('C1', xend, YIB1 + 30, '20f')
text('routes to conveyors', xend - 40, YIB1 + 130)
wire(xend, YIB1 + 60, xend, YVSS, 'vss')
cap('C2', xend + 60, YIB2 + 30, '20f')
wire(xend + 60, YIB2 + 60, xend + 60, YVSS, 'vss')
vss_x += [xend, xend + 60]
rail(YIB1, ib1_x + [xend], 'ib1')
rail(YIB2, ib2_x + [xend + 60, xend + 130], 'ib2')

# bias line load
cap('CG', X0 - 80, YBIAS + 30, '50f')
text('bias line along the array', X0 - 140, YBIAS - 50)
bias_x.append(X0 - 80)
vss_x.append(X0 - 80)
rail(YBIAS, bias_x, 'iref')
rail(YVSS, vss_x, 'vss')

lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
lines += pins
lines.append('T {generated by cells/eista_dac_sch.py, edit the script and not this file} -120 -200 0 0 0.3 0.3 {}')
for x1, y1, x2, y2, lab in wires:
    lines.append('N %d %d %d %d {%s}' % (x1, y1, x2, y2, 'lab=%s' % lab if lab else ''))
lines += out
open(sys.argv[1], 'w').write('\n'.join(lines) + '\n')
