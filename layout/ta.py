# ta: time amplifier layout
import os
import sys
import gdstk

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'build', 'layout', 'ta.gds')
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                   'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')

# SG13G2 layers (drawing, and label text on metal)
LAY = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), psd=(14, 0), nwell=(31, 0),
           v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0),
           v4=(66, 0), m5=(67, 0), mim=(36, 0), vmim=(129, 0), tv1=(125, 0), tm1=(126, 0),
           tv2=(133, 0), tm2=(134, 0), sal=(28, 0), polyres=(128, 0), extb=(111, 0))
TEXT = dict(m1=(8, 25), m2=(10, 25), m3=(30, 25), m4=(50, 25), tm1=(126, 25))
PIN = dict(m1=(8, 2), m2=(10, 2), m3=(30, 2), m4=(50, 2), tm1=(126, 2))
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']
CUTS = ['v1', 'v2', 'v3', 'v4']

lib = gdstk.Library('ta', unit=1e-6, precision=1e-9)
top = lib.new_cell('ta')


def g(v):
    return round(v / 0.005) * 0.005


def box(lay, x0, y0, x1, y1):
    l, d = LAY[lay]
    top.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))),
                            layer=l, datatype=d))


def via(x, y, lo, hi, flat=False, m1pad=True):
    # via stack from metal lo to metal hi: pads 0.31 on Metal1 (none on a kit cell's pin that
    # holds the cut), 0.30 at the upper end (a wire meets it), 0.39 between (Mn.d area), or
    # 0.50 x 0.30 between where flat
    i, j = METALS.index(lo), METALS.index(hi)
    x, y = g(x), g(y)
    for k in range(i, j + 1):
        if k == 0 and not m1pad:
            continue
        h = 0.155 if k == 0 else 0.15 if k in (i, j) else 0.195
        hx, hy = (0.25, 0.15) if flat and 0 < k and k not in (i, j) else (h, h)
        box(METALS[k], x - hx, y - hy, x + hx, y + hy)
    for k in range(i, j):
        box(CUTS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def conts(x0, y0, x1, y1):
    # contacts 0.16, pitch 0.34, centred in the region they may take
    nx, ny = int((x1 - x0 - 0.16) / 0.34 + 1e-6) + 1, int((y1 - y0 - 0.16) / 0.34 + 1e-6) + 1
    ox, oy = (x0 + x1 - nx * 0.34 + 0.18) / 2, (y0 + y1 - ny * 0.34 + 0.18) / 2
    for i in range(nx):
        for j in range(ny):
            box('cont', ox + i * 0.34, oy + j * 0.34, ox + i * 0.34 + 0.16, oy + j * 0.34 + 0.16)


def label(lay, x, y, net):
    top.add(gdstk.Label(net, (g(x), g(y)), layer=TEXT[lay][0], texttype=TEXT[lay][1]))


def port(lay, x, y, net, w=0.26):
    # pin shape and text on the metal
    l, d = PIN[lay]
    top.add(gdstk.rectangle((g(x - w / 2), g(y - w / 2)), (g(x + w / 2), g(y + w / 2)), layer=l, datatype=d))
    label(lay, x, y, net)


def levels(strips, gates, below, lv, gl):
    """Bar level of each strip net (-1 M1 below, -2 M2 below; 0 M2 and 1 M1 above) and gate net
    (1 above, -1 below): lv and gl set levels; else a net goes below if it is in below (the first
    strip's net when below is None), or to the lower top level where its span crosses another's."""
    span = lambda n, v: (v.index(n), len(v) - 1 - v[::-1].index(n))
    cross = lambda n, m, v: not (span(n, v)[1] < span(m, v)[0] or span(n, v)[0] > span(m, v)[1])
    level, glevel, lv = {}, dict(gl or {}), lv or {}
    for n in dict.fromkeys(strips):
        level[n] = lv[n] if n in lv else -1 if n in (below if below is not None else {strips[0]}) \
            else 0 if any(level[m] == 1 and cross(n, m, strips) for m in level) else 1
    for n in dict.fromkeys(gates):
        if n not in glevel:
            glevel[n] = -1 if any(glevel[m] == 1 and cross(n, m, gates) for m in glevel) else 1
    return level, glevel, span


def mos(x, y, w, l, strips, gates, p=False, below=None, lv=None, gl=None):
    """Fingers across y from the Activ corner (x, y), w a finger; strips: net of each S/D strip,
    gates: net of each finger. w and l may be lists, one a finger (devices in series on one
    Activ, the narrower finger's Activ stepping in at its own strip). A net's strips join on a bar
    below the Activ (M1, or M2 for a second net there) or above it (M1, or M2 under another net's
    bar); its gates join on a poly bar above (below where they cross). Returns the bars
    {net: [(layer, x0, x1, y)]}, the Activ's right end and the device's top."""
    level, glevel, span = levels(strips, gates, below, lv, gl)
    ws = w if isinstance(w, (list, tuple)) else [w] * len(gates)
    ls = l if isinstance(l, (list, tuple)) else [l] * len(gates)
    w = max(ws)
    sx = [x + 0.07]
    for i in range(len(gates)):
        sx.append(sx[-1] + 0.38 + ls[i])
    gx = [v + 0.27 for v in sx[:-1]]
    x1 = sx[-1] + 0.23
    for i in range(len(gates)):
        # a wider finger's Activ stops 0.15 short of the narrower neighbour's gate
        xa = x if i == 0 else sx[i] + (0.04 if ws[i] > ws[i - 1] else -0.07)
        xb = x1 if i == len(gates) - 1 else sx[i + 1] + (0.12 if ws[i] > ws[i + 1] else 0.23)
        box('activ', xa, y, xb, y + ws[i])
    if p:
        box('psd', x - 0.18, y - 0.3, x1 + 0.18, y + w + 0.3)
    bars = {}
    for i, n in enumerate(strips):
        ww = min(ws[max(i - 1, 0)], ws[min(i, len(gates) - 1)])
        conts(sx[i], y + 0.07, sx[i] + 0.16, y + ww - 0.07)
        y0, y1 = {-2: (-0.3, w - 0.02), -1: (-0.8, w - 0.02), 0: (0.02, w + 0.3),
                  1: (0.02, w + 0.85)}[level[n]]
        box('m1', sx[i] - 0.03, y + y0, sx[i] + 0.19, y + y1)
        if level[n] in (0, -2):
            via(sx[i] + 0.08, y + (w + 0.15 if level[n] == 0 else -0.15), 'm1', 'm2')
    for n, lvl in level.items():
        a, b = span(n, strips)
        xa, xb = sx[a] - 0.03, sx[b] + 0.19
        lay, yc = {-2: ('m2', -0.15), -1: ('m1', -0.65), 0: ('m2', w + 0.15), 1: ('m1', w + 0.7)}[lvl]
        box(lay, xa, y + yc - 0.15, xb, y + yc + 0.15)
        bars.setdefault(n, []).append((lay, xa, xb, y + yc))
    for i, n in enumerate(gates):
        box('poly', gx[i], y + (-0.18 if glevel[n] == 1 else -1.4), gx[i] + ls[i],
            y + (w + 1.4 if glevel[n] == 1 else w + 0.18))
    for n, lvl in glevel.items():
        a, b = span(n, gates)
        xa, xb = gx[a], gx[b] + ls[b]
        c = (xa + xb) / 2
        xa, xb = min(xa, c - 0.15), max(xb, c + 0.15)
        yc = w + 1.25 if lvl == 1 else -1.25
        box('poly', xa, y + yc - 0.15, xb, y + yc + 0.15)
        conts(xa + 0.07, y + yc - 0.08, xb - 0.07, y + yc + 0.08)
        box('m1', xa + 0.02, y + yc - 0.13, xb - 0.02, y + yc + 0.13)
        bars.setdefault(n, []).append(('m1', xa + 0.02, xb - 0.02, y + yc))
    return bars, x1, y + w + 1.4


def stub4(net, bar, x0, xt):
    """An M1 bar on to x0 and up a via stack there, then Metal4 to the net's M3 track at xt: a run
    over other nets' Metal2 (its pads flat, 0.3 high, beside a neighbour's via)."""
    lay, xa, xb, yc = bar
    box('m1', x0, yc - 0.15, xa, yc + 0.15)
    via(x0 + 0.155, yc, 'm1', 'm4', flat=True)
    link(net, yc, xt, x0 + 0.155)
    tpoint4(net, xt, yc)


def stub(net, bar, xt):
    """M2 from a bar to the net's M3 track at xt, at the bar's height (at least 0.6 long, for
    M2's least area where the track is over the bar)."""
    lay, xa, xb, yc = bar
    xv = xb - 0.155 if xt > xb else xa + 0.155
    if lay == 'm1':
        via(xv, yc, 'm1', 'm2')
    hwire(net, yc, *((xv, xt) if abs(xt - xv) > 0.3 else (xt - 0.3, xt + 0.3)))
    if abs(xt - xv) < 0.51:   # no notch between the two vias' pads
        box('m2', min(xt, xv) - 0.15, yc - 0.15, max(xt, xv) + 0.15, yc + 0.15)
    tpoint(net, xt, yc)


# ---- current source unit array: W 0.6 / L 2 unit over its W 0.5 / L 0.13 source switch, one
# Activ column each (gate bands horizontal, shared by the row); the row's ptap strip is its vss rail
UP = 3.19          # Activ top: vss strip 0.34, switch 0.13, mid strip 0.38, unit 2.0, drain strip 0.34
TRK = [3.65, 4.15]  # drain tracks (M2) above the row
MID = [1.3, 2.1]    # mid tracks (M2) over the unit gate band
BUS_L = dict(vss=-2.3, ib=-1.45, vdd=-0.375)  # M3 buses at the rows' left ends


TRACKS, HW = {}, []   # M3 track points {(net, x): [y]}, runs [(net, layer, y, x0, x1)]


def tpoint(net, x, y, lo='m2', hi='m3'):
    # a point of the net's M3 track; one near an earlier point joins it on the lower metal
    ys = TRACKS.setdefault((net, x), [])
    near = [v for v in ys if abs(v - y) < 0.6]
    if near and lo == 'm2':
        box(lo, x - 0.15, min(near[0], y) - 0.15, x + 0.15, max(near[0], y) + 0.15)
    else:
        via(x, y, lo, hi)
    ys.append(y)


def hwire(net, y, xa, xb, lay='m2'):
    # horizontal run, kept for the shorts check
    box(lay, min(xa, xb) - 0.15, y - 0.13, max(xa, xb) + 0.15, y + 0.13)
    HW.append((net, lay, y, min(xa, xb) - 0.15, max(xa, xb) + 0.15))


def array_row(y, cols, drains, mids=(), to=None, join=None, trk=TRK):
    """cols: (x, drain, mid, switch gate) per column; switch gate 'vdd' or trim segments;
    drains run on M2 tracks (at trk above the row) to their net's M3 track at to[net]."""
    x0, x1 = cols[0][0], cols[-1][0] + 0.6
    # vss rail over the ptap strip, tied to the vss bus
    box('activ', x0 - 0.3, y - 0.65, x1 + 0.3, y - 0.35)
    box('psd', x0 - 0.33, y - 0.68, x1 + 0.33, y - 0.32)
    conts(x0 - 0.23, y - 0.58, x1 + 0.23, y - 0.42)
    box('m1', BUS_L['vss'] - 0.3, y - 0.75, x1 + 0.3, y - 0.05)
    tpoint('vss', BUS_L['vss'], y - 0.4, 'm1')
    # unit gate band (ib), contacted at the left end
    box('poly', -1.8, y + 0.85, x1 + 0.18, y + 2.85)
    conts(-1.53, y + 0.92, -1.37, y + 2.78)
    box('m1', -1.6, y + 0.87, -1.3, y + 2.83)
    tpoint('ib', BUS_L['ib'], y + 1.85, 'm1')
    for x, d, m, sw in cols:
        box('activ', x, y, x + 0.5, y + 0.6)
        box('activ', x, y + 0.6, x + 0.6, y + UP)
        for cy in (0.07, 0.58, 2.96):
            box('cont', x + 0.17, y + cy, x + 0.33, y + cy + 0.16)
        box('m1', x + 0.1, y - 0.05, x + 0.4, y + 0.28)
        t = trk[drains.index(d)]
        box('m1', x + 0.14, y + min(t, 2.91), x + 0.36, y + max(t, 3.17))
        via(x + 0.25, y + t, 'm1', 'm2')
        if m in mids:
            box('m1', x + 0.14, y + 0.53, x + 0.36, y + MID[mids.index(m)])
            via(x + 0.25, y + MID[mids.index(m)], 'm1', 'm2')
        else:
            box('m1', x + 0.14, y + 0.53, x + 0.36, y + 0.96)
    for i, d in enumerate(drains):
        xs = [c[0] + 0.25 for c in cols if c[1] == d] + [to[d]]
        hwire(d, y + trk[i], min(xs), max(xs))
        tpoint(d, to[d], y + trk[i])
    for i, m in enumerate(mids):
        xs = [c[0] for c in cols if c[2] == m]
        hwire(m, y + MID[i], min(xs) + 0.25, join[1] if join and join[0] == m else max(xs) + 0.25)
        if join and join[0] == m:
            tpoint(m, join[1], y + MID[i])
    if all(c[3] == 'vdd' for c in cols):
        # switch band at vdd, contacted at the left end
        box('poly', -0.55, y + 0.34, x1 + 0.18, y + 0.47)
        box('poly', -0.55, y + 0.255, -0.2, y + 0.555)
        box('cont', -0.455, y + 0.325, -0.295, y + 0.485)
        tpoint('vdd', BUS_L['vdd'], y + 0.405, 'm1')
        if not mids:
            # one mid net: M1 bar along the mid strip (out to an M3 join with the next row's)
            box('m1', x0 + 0.14, y + 0.53, join[1] + 0.15 if join else x1 - 0.24, y + 0.79)
            if join:
                tpoint(join[0], join[1], y + 0.66, 'm1')


def trim_row(y, x0, to, first):
    # trim segments k: T_k (into xa) then a gap for the gate contact, then R_k's three units; xa's
    # run 1.1 um under xr's (not beside it)
    cols = []
    for k in range(8):
        xs = x0 + k * 4.6
        cols += [(xs, 'xa', 'st', 'tr'), (xs + 1.4, 'xr', 'sr', 'tr'), (xs + 2.4, 'xr', 'sr', 'tr'),
                 (xs + 3.4, 'xr', 'sr', 'tr')]
    array_row(y, cols, ['xa', 'xr'], to=to, trk=[3.05, TRK[1]])
    for k in range(8):
        xs = x0 + k * 4.6
        box('poly', xs - 0.18, y + 0.34, xs + 4.18, y + 0.47)
        box('poly', xs + 0.85, y + 0.255, xs + 1.15, y + 0.555)
        box('cont', xs + 0.92, y + 0.325, xs + 1.08, y + 0.485)
        box('m1', xs + 0.89, y + 0.275, xs + 1.11, y + 1.85)
        tpoint('tr%d' % (first + k), xs + 1.0, y + 1.85, 'm1')
        box('m1', xs + 1.54, y + 0.53, xs + 3.76, y + 0.79)   # sr_k: the three mids


def unit_cols(x0, spec):
    # spec: list of (drain, mid) in order, pitch 1.0
    return [(x0 + i, d, m, 'vdd') for i, (d, m) in enumerate(spec)]


def stack(x, y, rows, track, tie=None, p=False):
    """Rows of devices one above the other from y (a list in a row: side by side, 0.7 apart; dx in
    the options moves a device right; a number is a space), each bar stubbed to its net's M3
    track where track(net) gives one. tie: (net, x) of a vertical tap strip that the net's M1 bars
    reach in M1. m4 in a device's options: nets whose M1 bars run on Metal4 instead, from the
    row's left end. Returns the top and each row's bars."""
    placed = []
    for row in rows:
        if isinstance(row, float):   # a spacer
            y += row
            placed.append({})
            continue
        row = row if isinstance(row, list) else [row]
        # one Activ level a row, lower where any device has a gate bar below
        ya = y + (1.4 if any(-1 in levels(d[2], d[3], d[4].get('below'), d[4].get('lv'),
                                          d[4].get('gl'))[1].values() for d in row) else 0.8)
        xd, top, bars_row = x, y, {}
        for w, l, strips, gates, opts in row:
            opts = dict(opts)
            xd += opts.pop('dx', 0.0)
            m4 = opts.pop('m4', ())
            bars, x1, top_ = mos(xd, ya, w, l, strips, gates, p, **opts)
            for net, bl in bars.items():
                for b in bl:
                    if tie and net == tie[0] and b[0] == 'm1':
                        box('m1', min(tie[1], b[1]), b[3] - 0.15, max(tie[1], b[2]), b[3] + 0.15)
                    if net in m4:
                        stub4(net, b, x, track(net))
                    elif track(net) is not None:
                        stub(net, b, track(net))
                bars_row.setdefault(net, []).extend(bl)
            xd, top = x1 + 0.7, max(top, top_)
        placed.append(bars_row)
        y = top + 0.6
    return y, placed


def tap_strip(x, y0, y1, p):
    # vertical substrate (p) or well (n) tap: Activ, contacts, M1
    box('activ', x - 0.15, y0, x + 0.15, y1)
    if p:
        box('psd', x - 0.25, y0 - 0.1, x + 0.25, y1 + 0.1)
    conts(x - 0.08, y0 + 0.07, x + 0.08, y1 - 0.07)
    box('m1', x - 0.15, y0, x + 0.15, y1)


# ---- channels: one M3 track a net. The arrays, and the NMOS column's bias and supply nets, end
# their M2 runs on channel A (the steering switches' sources and vdd on Metal4). Right of the column: the output stage's nets in a narrow
# channel between the NMOS devices and the PMOS ones (out and d1 nearest the NMOS mirror, outb
# and the fold nodes nearest the PMOS), then va and vb; the PMOS bias and precharge gates right
# of the PMOS; p1 and p2 on the column's left, over the load resistors. The steering switches'
# gates are driven from cells between channel A and the column, beside them (see "drive")
CHA = ['xa', 'xb', 'xr', 'tail', 'tail2', 'pbias', 'vcp', 'vss', 'vdd', 'ib', 'drt']
TA = {n: 42.0 + 0.6 * i for i, n in enumerate(CHA) if n}
NX = 56.2                     # NMOS column; its vss tap strip at NX - 0.85
RX = NX - 5.1                 # load resistors, p1's then p2's
TL = {'p1': RX + 0.5, 'p2': RX + 2.9}
TK = dict(out=NX + 2.9, d1=NX + 3.5, outb=NX + 4.1, f2=NX + 4.7, f1=NX + 5.6)
TK['cmpb'] = TK['outb'] + 2.91   # the Y pin of XIFB (inv_1) beside XNC (nor2_2, its A on outb's)
PXK = NX + 6.4                # PMOS of the output stage and the fold
TF = {'va': NX + 2.7, 'vb': NX + 7.2}   # va over the input pair's va gates, vb right of it
PXF = NX + 4.0                # precharge PMOS, above the input pair
TAP = PXK + 8.0               # vdd tap strip of both
TR = {n: TAP + 0.6 + 0.6 * i for i, n in enumerate(['pbias', 'vcp', 'preb'])}
PXB = TR['preb'] + 1.1        # bias PMOS (diodes)

# ---- core array: I_A (24 units) and I_B (16) interleaved A B A B A eight times over, so the two
# share one centroid; the diode (40 units) beside them; the trim rows and the replica around them
array_row(0.0, unit_cols(0, [('xr', 'sr')] * 33), ['xr'], to=TA, join=('sr', 41.0))
trim_row(4.8, 0.0, TA, 0)
AB = ['xa' if i % 5 in (0, 2, 4) else 'xb' for i in range(40)]
# (xa's run 0.95 um over the mids' runs and 1.1 um under xb's)
array_row(10.1, unit_cols(0, [(d, 's' + d[1]) for d in AB]), ['xa', 'xb'], ['sa', 'sb'], to=TA,
          trk=[3.05, TRK[1]])
array_row(15.4, unit_cols(0, [('ib', 'sd')] * 40), ['ib'], to={'ib': BUS_L['ib']})
trim_row(20.2, 2.3, TA, 8)
array_row(25.5, unit_cols(0, [('xr', 'sr')] * 32), ['xr'], to=TA, join=('sr', 41.0))

# ---- comparator's bias array: tails (80 units each), fold bias (48) and cascode bias (16)
for y, d, m, jx in ((-4.8, 'tail', 'sc', 40.4), (-9.6, 'tail', 'sc', 40.4),
                    (-14.4, 'tail2', 'sc2', 41.0), (-19.2, 'tail2', 'sc2', 41.0),
                    (-24.0, 'pbias', 'spb', 40.4)):
    array_row(y, unit_cols(0, [(d, m)] * 40), [d], to=TA, join=(m, jx))
array_row(-29.3, unit_cols(0, [('pbias', 'spb')] * 8 + [('vcp', 'scb')] * 16), ['pbias', 'vcp'],
          ['spb', 'scb'], to=TA, join=('spb', 40.4))
# the output stage's reset sink (24 units into drt)
array_row(-34.1, unit_cols(0, [('drt', 'srt')] * 24), ['drt'], to=TA)


def rppd(x, y, w, l):
    # straight rppd body (PolyRes under SalBlock), heads of GatPoly with a row of contacts
    box('polyres', x, y, x + w, y + l)
    box('sal', x - 0.2, y, x + w + 0.2, y + l)
    box('extb', x - 0.2, y, x + w + 0.2, y + l)
    for y0, y1, c0 in ((y - 0.43, y, y - 0.36), (y + l, y + l + 0.43, y + l + 0.2)):
        box('poly', x, y0, x + w, y1)
        conts(x + 0.07, c0, x + w - 0.07, c0 + 0.16)
        box('m1', x + 0.02, c0 - 0.07, x + w - 0.02, c0 + 0.23)
    box('psd', x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    box('extb', x - 0.18, y - 0.61, x + w + 0.18, y)
    box('extb', x - 0.18, y + l, x + w + 0.18, y + l + 0.61)


def link(net, y, xa, xb):
    # M4 run between two M3 tracks (or a via stack) at y
    hwire(net, y, xa, xb, 'm4')


def tpoint4(net, x, y):
    tpoint(net, x, y, 'm3', 'm4')


# ---- comparator (sizes as in the schematic; a new size is a change of its line here)
# w, l, strips, gates, options (bars: below, lv level, gl gate level); a list is one row
# the output stage's rows put out's bars within 3 um, outb's and d1's apart from them
CMP_OUT_N = [
    # reset switch XMRTW | read-out XNI | clamp XNCL: runs to channel A below (drt, bonb, vdd) and
    # above (vss), to the tracks on the right between them (outb below, out above)
    [(1.0, 0.13, ['drt', 'out'], ['bonb'], dict(gl={'bonb': -1})),           # XMRTW
     (2.0, 0.13, ['vss', 'outb'], ['out'], dict(below={'outb'}, lv={'vss': 1})),   # XNI
     (1.0, 0.13, ['out', 'vdd'], ['outb'], dict(lv={'out': 1, 'vdd': -2}, gl={'outb': -1}))],  # XNCL
    # the fixed sink's switch XMKS and unit XMK, then XN2 and XN1, on one Activ: XMK and XN2
    # share out's strip
    ([0.5, 0.6, 1.8, 1.8], [0.13, 2.0, 0.26, 0.26], ['vss', 'sk', 'out', 'vss', 'd1'],
     ['vdd', 'ib', 'd1', 'd1'], dict(below={'out', 'sk'}, lv={'vss': 1, 'd1': 0}, gl={'vdd': -1})),
    2.2,   # the second pair's drains level with the fold's, its runs clear of the PMOS ones
    # second pair f1 | f2, sharing tail2; drains below, towards the fold
    (3.0, 0.13, ['tail2', 'f1', 'tail2', 'f2', 'tail2'], ['p2', 'p2', 'p1', 'p1'],
     dict(below={'f2'}, lv={'f1': -2}, gl={'p2': -1})),
]
# input pair, common centroid B A A B: va's fingers inside, their gate bar on top (short, under
# va's track, only the tail's M2 bar beside it); vb's gates and the drains below, towards the
# second pair
CMP_IN = (3.0, 0.26, ['tail', 'p2', 'tail', 'p1', 'tail', 'p1', 'tail', 'p2', 'tail'],
          ['vb', 'vb', 'va', 'va', 'va', 'va', 'vb', 'vb'],
          dict(lv={'tail': 0, 'p2': -1, 'p1': -2}, gl={'vb': -1}))
CMP_OUT_P = [
    # XPI | XPFB on one vdd strip, outb's bars below, out's above
    (0.5, 0.13, ['outb', 'vdd', 'out'], ['out', 'cmpb'], dict(below={'outb'}, lv={'vdd': 1, 'out': 0},
                                                             gl={'cmpb': -1})),
    [(3.0, 0.13, ['f1', 'd1', 'f1'], ['vcp'] * 2, dict(below={'d1'})),       # XPC1
     (3.0, 0.13, ['f2', 'out', 'f2'], ['vcp'] * 2, dict(lv={'out': -2, 'f2': 0}))],  # XPC2
    # fold sources F1 F2 F2 F1 (common centroid), drains below, towards the cascodes
    (7.0, 0.52, ['vdd', 'f1', 'vdd', 'f2', 'vdd', 'f2', 'vdd', 'f1', 'vdd'], ['pbias'] * 8,
     dict(below={'f1'}, lv={'f2': -2})),
]
CMP_BIAS_P = [
    (0.5, 0.52, ['vdd', 'vcp'], ['vcp'], {}),                                # XPCD
    (7.0, 0.52, ['vdd', 'pbias', 'vdd'], ['pbias'] * 2, {}),                 # XPPB
]
R_LOAD = (1.0, 18.0)   # XRL1, XRL2: rppd w, l

# ---- steering switches and precharge, between the input pair and the capacitors; the switches'
# runs to the sources' tracks and vdd on Metal4, over the drive cells
STEER = [
    # XSAD, XSA: va's bar below, 2 um over the input pair's va gates; moved under va's track
    (4.0, 0.13, ['vdd', 'xa', 'va'], ['tinb', 'a'], dict(below={'xa'}, lv={'va': -2}, gl={'a': -1},
                                                         dx=1.5, m4={'xa', 'vdd'})),
    (2.0, 0.13, ['vdd', 'xb', 'vb'], ['bonb', 'bon'], dict(below={'xb'}, gl={'bon': -1},  # XSBD, XSB
                                                           m4={'xb', 'vdd'})),
    # replica's pair XSRD | XSR, sharing xr
    (4.0, 0.13, ['vdd', 'xr', 'vdd', 'xr', 'vb', 'xr', 'vb'], ['pedb'] * 3 + ['r'] * 3,
     dict(below={'xr'}, gl={'pedb': -1}, m4={'xr', 'vdd'})),
]
PRE = [
    (2.0, 0.13, ['vdd', 'va', 'vdd'], ['preb'] * 2, dict(lv={'va': -2, 'vdd': 1})),  # XPA, va below
    (4.0, 0.13, ['vdd', 'vb', 'vdd', 'vb', 'vdd'], ['preb'] * 4, dict(gl={'preb': -1})),  # XPB
]

# NMOS column: the output stage (reset, read-out and clamp, mirror and sink) at the bottom above
# the nor that reads outb, the second pair, the input pair, XSA just above it (va's devices within 2 um,
# under C_A), then XSB and XSR. The output stage's PMOS face their NMOS across the narrow channel,
# the cascodes level with the mirror and the fold beside the second pair; the precharge PMOS
# beside XSA and XSB, the bias PMOS right of their gates' tracks.
YN0 = -26.1                   # the steering switches' runs to channel A clear of the arrays'
NTRACK = lambda n: TL.get(n, TK.get(n, TF.get(n, TA.get(n))))
yn, NDEV = stack(NX, YN0, CMP_OUT_N + [CMP_IN] + STEER, NTRACK, tie=('vss', NX - 0.85))
tap_strip(NX - 0.85, YN0 - 0.7, yn - 0.6, True)
BAR = lambda row, net, k=0: NDEV[row][net][k][3]
MIR, IP, SA = 1, len(CMP_OUT_N), len(CMP_OUT_N) + 1   # rows of the mirror, input pair, XSA
YK = BAR(MIR, 'out') + 0.15 - 0.8 - 3.9    # XPC2's out bar level with the mirror's
ypk, _ = stack(PXK, YK, CMP_OUT_P, lambda n: TK.get(n, TR.get(n)), tie=('vdd', TAP), p=True)
YF = BAR(SA, 'va') - 0.65   # XPA's va bar level with XSA's, its well clear of the input pair
ypf, _ = stack(PXF, YF, PRE, lambda n: TF.get(n, TR.get(n)), tie=('vdd', TAP), p=True)
tap_strip(TAP, YK + 0.5, ypf - 0.6, False)
box('nwell', PXK - 0.6, YK, TAP + 0.6, ypk - 0.3)
box('nwell', TAP - 0.6, ypk - 0.3, TAP + 0.6, YF)
box('nwell', PXF - 0.6, YF, TAP + 0.6, ypf - 0.3)
ypb, _ = stack(PXB, YK, CMP_BIAS_P, TR.get, tie=('vdd', PXB + 2.8), p=True)
tap_strip(PXB + 2.8, YK, ypb - 0.6, False)
box('nwell', PXB - 0.6, YK - 0.3, PXB + 3.4, ypb - 0.3)
for x in (TAP, PXB + 2.8):   # each tap strip down to the vdd link
    tpoint('vdd', x, YK + 0.8, 'm1')

# resistor loads left of the column, down from their p heads at the input pair's drain bars
# (under the p tracks), beside the output stage; vdd heads joined on M1 (the higher one by a short
# M1), to vdd on Metal4
YP = {n: BAR(IP, n) for n in ('p1', 'p2')}
RT = {n: YP[n] - R_LOAD[1] - 0.56 for n in YP}   # vdd heads
for x, n in ((RX, 'p1'), (RX + 2.4, 'p2')):
    rppd(x, YP[n] - R_LOAD[1] - 0.28, *R_LOAD)
    via(x + 0.5, YP[n], 'm1', 'm2')
XL = RX if RT['p1'] > RT['p2'] else RX + 2.4
box('m1', RX + 0.5, min(RT.values()) - 0.15, RX + 2.9, min(RT.values()) + 0.15)
box('m1', XL + 0.35, min(RT.values()) - 0.15, XL + 0.65, max(RT.values()) + 0.15)
via(RX + 1.7, min(RT.values()), 'm1', 'm4')
link('vdd', min(RT.values()), RX + 1.7, TA['vdd'])
tpoint4('vdd', TA['vdd'], min(RT.values()))

# ---- drive: kit cells and the hand-drawn input inverters (low threshold), between channel A and
# the column, each pair beside the switches it drives: tin's (XNT1/XPT1, XIT2) at XSA, the nor and
# inverter that start I_B (XNB, XIB) at XSB, ped's (XNT2/XPT2, XIT3) at XSR, in three rows that
# share their rails (the middle one mirrored); the flop that holds I_B on and pre's inverter (XFF,
# XIP) in a row above the column. The inputs tin, ped, ckr and pre come down from ports on the top
# edge.
kit = {c.name: c for c in gdstk.read_gds(KIT).cells}
# pin points: centres of the cells' Metal1 pin shapes; an output's point where it is reached
PINS = {'inv_1': dict(A=(0.4675, 1.685), Y=(0.97, 0.9)),
        'inv_2': dict(A=(0.445, 1.685), Y=(0.925, 0.9)),
        'inv_4': dict(A=(1.24, 1.71), Y=(2.3925, 1.35)),
        'nor2_1': dict(A=(0.515, 1.685), B=(1.4125, 1.685), Y=(1.41, 2.96)),
        'nor2_2': dict(A=(0.94, 1.685), B=(1.96, 1.685), Y=(1.935, 2.47)),
        'dfrbpq_1': dict(D=(0.4275, 1.48), Q=(12.5025, 2.625), CLK=(6.72, 1.68), RESET_B=(2.35, 1.7375))}


def place(name, x, y, flip=False):
    c = kit['sg13g2_' + name]
    if c not in lib.cells:
        lib.add(c)
    top.add(gdstk.Reference(c, (x, y), x_reflection=flip))
    return {k: (x + px, y - py if flip else y + py) for k, (px, py) in PINS[name].items()}


def inverter(x, y, nn, np_):
    """Input inverter as a row cell: nn NMOS fingers and np_ PMOS fingers of W 0.5 on one set of
    gates (an NMOS of 1 um does not fit under the cell's pSD); its taps on the kit cells' grid.
    Returns its gate point, its output's Metal2 join (x0, x1, y) and its width."""
    sx = [0.57 + 0.51 * i for i in range(nn + 1)]
    cw = 0.48 * round((sx[-1] + 0.23 + 0.5) / 0.48)
    for ay0, ay1, k, rail, src in ((0.5, 1.0, nn, 0.0, (0.0, 0.98)), (2.6, 3.1, np_, 3.78, (2.62, 3.78))):
        box('activ', x + 0.5, y + ay0, x + sx[k] + 0.23, y + ay1)
        for i in range(k + 1):
            conts(x + sx[i], y + ay0 + 0.07, x + sx[i] + 0.16, y + ay1 - 0.07)
            if i % 2:
                box('m1', x + sx[i], y + src[0], x + sx[i] + 0.16, y + src[1])
        box('m1', x, y + rail - 0.22, x + cw, y + rail + 0.22)
        # tap under the rail (substrate under vss, well under vdd), contacts at the kit's pitch
        box('activ', x, y + rail - 0.15, x + cw, y + rail + 0.15)
        for k2 in range(int(cw / 0.48 + 1e-6)):
            box('cont', x + 0.16 + 0.48 * k2, y + rail - 0.08, x + 0.32 + 0.48 * k2, y + rail + 0.08)
    for i in range(0, nn + 1, 2):   # drains (out), joined on Metal2
        box('m1', x + sx[i] - 0.03, y + 0.52, x + sx[i] + 0.19, y + (3.08 if i <= np_ else 0.98))
        via(x + sx[i] + 0.08, y + 0.75, 'm1', 'm2')
    box('m2', x + sx[0] - 0.07, y + 0.6, x + sx[-1] + 0.23, y + 0.9)
    box('psd', x - 0.07, y - 0.18, x + cw + 0.07, y + 0.18)
    box('psd', x - 0.07, y + 1.76, x + cw + 0.07, y + 3.6)
    box('nwell', x - 0.24, y + 1.75, x + cw + 0.24, y + 4.17)
    for i in range(nn):
        box('poly', x + sx[i] + 0.27, y + 0.32, x + sx[i] + 0.4, y + (3.28 if i < np_ else 2.17))
    box('poly', x + sx[0] + 0.27, y + 1.87, x + sx[nn - 1] + 0.4, y + 2.17)
    gx = sx[1] + 0.08
    box('cont', x + gx - 0.08, y + 1.94, x + gx + 0.08, y + 2.1)
    box('m1', x + gx - 0.155, y + 1.865, x + gx + 0.155, y + 2.175)
    return (x + gx, y + 2.02), (x + sx[0] - 0.07, x + sx[-1] + 0.23, y + 0.75), cw


def to_bar(net, bar, x):
    # Metal2 at the gate bar's height from x to the bar's left end
    lay, xa, xb, yc = bar
    via(xa + 0.155, yc, 'm1', 'm2')
    hwire(net, yc, x, xa + 0.155)


def m1_pin(net, pt, x=None):
    # a via on a cell's Metal1 pin, then Metal2 at its height to x (a spine) where given
    via(pt[0], pt[1], 'm1', 'm2', m1pad=False)
    if x is not None:
        hwire(net, pt[1], pt[0], x)
        tpoint(net, x, pt[1])


SW = {n: NDEV[r][n][0] for r, n in ((SA, 'a'), (SA, 'tinb'), (SA + 1, 'bon'), (SA + 1, 'bonb'),
                                    (SA + 2, 'pedb'), (SA + 2, 'r'))}   # the switches' gate bars
XE = NX - 2.0                 # the drive rows' right end
YT = 3.0                      # tin's row (vss at YT), the nor's mirrored above it, ped's above that
SP = dict(bon=XE + 0.3, r=XE + 0.3, bonb=XE + 0.85)   # tracks between the rows and the column

# tin's row: XNT1/XPT1, then XIT2 (a); tinb joined on Metal2 to XIT2's A and up to XSAD's gate
i2 = place('inv_2', XE - 2.88, YT)
tg, tj, _ = inverter(XE - 2.88 - 2.4, YT, 2, 1)
xt = tj[1] + 0.21
box('m2', tj[1] - 0.3, tj[2] - 0.15, xt + 0.13, tj[2] + 0.15)
box('m2', xt - 0.13, tj[2] - 0.15, xt + 0.13, i2['A'][1] + 0.13)
m1_pin('tinb', i2['A'])
hwire('tinb', i2['A'][1], xt, i2['A'][0])
tpoint('tinb', xt, i2['A'][1])
to_bar('tinb', SW['tinb'], xt)
tpoint('tinb', xt, SW['tinb'][3])
tpoint('a', i2['Y'][0], i2['Y'][1], 'm1')
to_bar('a', SW['a'], i2['Y'][0])
tpoint('a', i2['Y'][0], SW['a'][3])

# the nor's row (mirrored): XNB, then XIB (bon); bonb to XIB's A, XSBD's gate and down its spine to
# XMRTW and XNC
YB2 = YT + 7.56
nb = place('nor2_1', XE - 3.84, YB2, True)
ib_ = place('inv_2', XE - 1.92, YB2, True)
m1_pin('bonb', nb['Y'], SP['bonb'])
via(ib_['A'][0], ib_['A'][1], 'm1', 'm2')
box('m2', ib_['A'][0] - 0.13, nb['Y'][1] - 0.13, ib_['A'][0] + 0.13, ib_['A'][1] + 0.13)
to_bar('bonb', SW['bonb'], SP['bonb'])
tpoint('bonb', SP['bonb'], SW['bonb'][3])
to_bar('bonb', NDEV[0]['bonb'][0], SP['bonb'])
tpoint('bonb', SP['bonb'], NDEV[0]['bonb'][0][3])
m1_pin('bon', (ib_['Y'][0], YB2 - 0.86), SP['bon'])
to_bar('bon', SW['bon'], SP['bon'])
tpoint('bon', SP['bon'], SW['bon'][3])

# ped's row: XNT2/XPT2, then XIT3 (r); pedb on Metal2 from the join past XIT3's A to XSRD's gate
i3 = place('inv_4', XE - 2.88, YB2)
pg, pj, _ = inverter(XE - 2.88 - 3.36, YB2, 4, 2)
xp = pj[1] + 0.2
box('m2', pj[1] - 0.3, pj[2] - 0.15, xp + 0.13, pj[2] + 0.15)
box('m2', xp - 0.13, pj[2] - 0.15, xp + 0.13, SW['pedb'][3])
xa3 = i3['A'][0] + 0.12       # on XIT3's A, clear of q's track
box('v1', xa3 - 0.095, i3['A'][1] - 0.095, xa3 + 0.095, i3['A'][1] + 0.095)
box('m2', xa3 - 0.15, i3['A'][1] - 0.15, xa3 + 0.15, SW['pedb'][3])
to_bar('pedb', SW['pedb'], xp - 0.13)
m1_pin('r', i3['Y'], SP['r'])
to_bar('r', SW['r'], SP['r'])
tpoint('r', SP['r'], SW['r'][3])

# the rows' rails: vss on to the column's tap strip, both to channel A's tracks on Metal2
for yr, n, x0 in ((YT, 'vss', tg[0] - 1.16), (YT + 3.78, 'vdd', tg[0] - 1.16),
                  (YB2, 'vss', pg[0] - 1.16), (YB2 + 3.78, 'vdd', pg[0] - 1.16)):
    if n == 'vss':
        box('m1', XE - 0.96, yr - 0.22, NX - 0.85, yr + 0.22)
    via(x0 + 0.155, yr, 'm1', 'm2')
    hwire(n, yr, TA[n], x0 + 0.155)
    tpoint(n, TA[n], yr)

# the flop (D at vdd) and XIP above the column: preb to the flop's reset and the precharge's gate
# track, q down to the nor
YF2 = yn + 0.6
ff = place('dfrbpq_1', pg[0] - 1.16, YF2)
ip = place('inv_4', pg[0] - 1.16 + 12.96, YF2)
via(ff['D'][0], ff['D'][1], 'm1', 'm2')
box('m2', ff['D'][0] - 0.15, ff['D'][1], ff['D'][0] + 0.15, YF2 + 3.78)
via(ff['D'][0], YF2 + 3.78, 'm1', 'm2')
via(ff['D'][0] - 0.3, YF2, 'm1', 'm2')
hwire('vss', YF2, TA['vss'], ff['D'][0] - 0.3)
tpoint('vss', TA['vss'], YF2)
hwire('vdd', YF2 + 3.78, TA['vdd'], ff['D'][0])
tpoint('vdd', TA['vdd'], YF2 + 3.78)
YPB = YF2 + 0.6               # preb's run, under the cells' pins
via(ip['Y'][0], ip['Y'][1], 'm1', 'm2', m1pad=False)
box('m2', ip['Y'][0] - 0.13, YPB - 0.13, ip['Y'][0] + 0.13, ip['Y'][1])
via(ff['RESET_B'][0], ff['RESET_B'][1], 'm1', 'm2')
box('m2', ff['RESET_B'][0] - 0.13, YPB - 0.13, ff['RESET_B'][0] + 0.13, ff['RESET_B'][1])
hwire('preb', YPB, ff['RESET_B'][0], TR['preb'])
tpoint('preb', TR['preb'], YPB)
m1_pin('q', ff['Q'], nb['B'][0])
tpoint('q', nb['B'][0], nb['B'][1], 'm1')

# ports on the top edge, over the arrays' top run: tin and ped down their own tracks left of the
# rows (apart from ckr's) and on to their gates, pre to XIP; ckr down to the flop's clock, then on
# to the nor (the gate that starts I_B) by a route as long as tin's to its gate, so both edges see
# the same wire
PORT_Y = 25.5 + TRK[0]
IN_X = dict(ped=pg[0] - 1.56, tin=pg[0] - 0.56)
TIN_LEN = (PORT_Y - tg[1]) + (tg[0] - IN_X['tin'])
XCK = nb['A'][0] + TIN_LEN - (PORT_Y - nb['A'][1])
CKR_LEN = (PORT_Y - ff['CLK'][1]) + (XCK - nb['A'][0]) + (ff['CLK'][1] - nb['A'][1])
for net, pt in (('tin', tg), ('ped', pg)):
    via(pt[0], pt[1], 'm1', 'm2')
    hwire(net, pt[1], IN_X[net], pt[0])
    tpoint(net, IN_X[net], pt[1])
    TRACKS[(net, IN_X[net])].append(PORT_Y)
    port('m3', IN_X[net], PORT_Y, net)
tpoint('pre', ip['A'][0], ip['A'][1], 'm1')
TRACKS[('pre', ip['A'][0])].append(PORT_Y)
port('m3', ip['A'][0], PORT_Y, 'pre')
via(ff['CLK'][0], ff['CLK'][1], 'm1', 'm2', m1pad=False)
tpoint('ckr', XCK, ff['CLK'][1])
TRACKS[('ckr', XCK)].append(PORT_Y)
port('m3', XCK, PORT_Y, 'ckr')
hwire('ckr', ff['CLK'][1], nb['A'][0], XCK)
tpoint('ckr', nb['A'][0], ff['CLK'][1])
tpoint('ckr', nb['A'][0], nb['A'][1], 'm1')

# the nor that reads outb (cmp = crossed and started), mirrored below the output stage on its vss
# rail: A on outb's track, cmp down to the bottom edge, bonb up to its spine; the
# inverter of the feedback (cmpb) beside it, its output up to XPFB's gate
YB = -35.6
nc = place('nor2_2', TK['outb'] - PINS['nor2_2']['A'][0], YN0 - 0.45, True)
ifb = place('inv_1', TK['outb'] - PINS['nor2_2']['A'][0] + 2.88, YN0 - 0.45, True)
tpoint('cmpb', TK['cmpb'], ifb['Y'][1], 'm1')
box('v1', ifb['A'][0] - 0.095, ifb['A'][1] - 0.095, ifb['A'][0] + 0.095, ifb['A'][1] + 0.095)
box('m2', nc['Y'][0] - 0.15, nc['Y'][1] - 0.13, ifb['A'][0] + 0.15, nc['Y'][1] + 0.13)
box('m2', ifb['A'][0] - 0.15, nc['Y'][1] - 0.13, ifb['A'][0] + 0.15, ifb['A'][1] + 0.15)
box('m1', NX - 1.0, YN0 - 0.67, nc['A'][0], YN0 - 0.23)
tpoint('outb', TK['outb'], nc['A'][1], 'm1')
via(nc['Y'][0], nc['Y'][1], 'm1', 'm3')
box('m3', nc['Y'][0] - 0.15, YB, nc['Y'][0] + 0.15, nc['Y'][1])
port('m3', nc['Y'][0], YB + 0.15, 'cmp')
tpoint('bonb', nc['B'][0], nc['B'][1], 'm1')
tpoint('bonb', nc['B'][0], YN0 - 1.1)
hwire('bonb', YN0 - 1.1, SP['bonb'], nc['B'][0])
tpoint('bonb', SP['bonb'], YN0 - 1.1)
tpoint('vdd', nc['A'][0], nc['A'][1] - 2.1, 'm1')   # the nor's vdd rail

# ---- capacitors: C_A's unit at the centroid of C_B's four, 4 um from its neighbours (2 um
# between the others), all over the columns; one Metal5 bottom plate (vss) under all; C_B's plates
# joined on TopMetal2 over their pairs and 8 um above C_A; C_A's lead drops straight onto va's
# track just above XSA
XC, YC = TF['va'] - 24.0, BAR(SA, 'va') + 0.6 + 1.5


def cmim(x, y, w):
    # MIM w x w; Vmim 0.42 at 1.26 pitch, 0.36 inside the MIM; TopMetal1 plate 0.42 over them
    box('mim', x, y, x + w, y + w)
    n = int((w - 0.72 + 0.84) / 1.26 + 1e-6)
    off = (w - (n * 1.26 - 0.84 + 0.72)) / 2 + 0.36
    for i in range(n):
        for j in range(n):
            xv, yv = x + off + i * 1.26, y + off + j * 1.26
            box('vmim', xv, yv, xv + 0.42, yv + 0.42)
    box('tm1', x + off - 0.42, y + off - 0.42, x + w - off + 0.42, y + w - off + 0.42)


def lead(net, xc, ytv, xt):
    # TopMetal1 lead from a plate down to TopVia1, Metal5, then vias to Metal4 (a run to the
    # track at xt) or straight down to the track
    box('tm1', xc - 0.82, ytv - 0.63, xc + 0.82, YC + 1.0)
    box('tv1', xc - 0.21, ytv - 0.21, xc + 0.21, ytv + 0.21)
    box('m5', xc - 0.31, ytv - 0.31, xc + 0.31, ytv + 0.31)
    if xt == xc:
        via(xc, ytv, 'm3', 'm5')
        TRACKS[(net, xt)].append(ytv)
    else:
        via(xc, ytv, 'm4', 'm5')
        link(net, ytv, xc, xt)
        tpoint4(net, xt, ytv)


CAP_X = dict(cb1=XC - 2.0, cb2=XC + 8.0, ca=XC + 20.0, cb3=XC + 32.0, cb4=XC + 42.0)
for x in CAP_X.values():
    cmim(x, YC, 8.0)
box('m5', XC - 2.6, YC - 0.6, XC + 50.6, YC + 8.6)
via(TA['vss'], YC + 0.5, 'm3', 'm5')
TRACKS[('vss', TA['vss'])].append(YC + 0.5)
lead('va', XC + 24.0, YC - 1.5, TF['va'])
lead('vb', XC + 33.5, YC - 2.8, TF['vb'])
for k in ('cb1', 'cb2', 'cb3', 'cb4'):   # C_B's plates up to the TopMetal2 strap
    box('tv2', CAP_X[k] + 3.55, YC + 3.55, CAP_X[k] + 4.45, YC + 4.45)
for a, b, y0, y1 in (('cb1', 'cb2', 3.0, 5.0), ('cb2', 'cb2', 3.0, 18.0), ('cb2', 'cb3', 16.0, 18.0),
                     ('cb3', 'cb3', 3.0, 18.0), ('cb3', 'cb4', 3.0, 5.0)):
    box('tm2', CAP_X[a] + 3.0, YC + y0, CAP_X[b] + 5.0, YC + y1)

# ---- supplies and bias links between the channels and the left buses, on Metal4
for net, y, xs in (('vss', -31.2, (BUS_L['vss'], TA['vss'])),
                   ('vdd', -31.8, (BUS_L['vdd'], TA['vdd'], nc['A'][0], TAP, PXB + 2.8)),
                   ('pbias', -32.4, (TA['pbias'], TR['pbias'])), ('vcp', -33.0, (TA['vcp'], TR['vcp'])),
                   ('ib', -30.6, (BUS_L['ib'], TA['ib']))):
    link(net, y, min(xs), max(xs))
    for x in xs:
        tpoint4(net, x, y)

# ---- ports: cmp, supplies, ib and trim bits on the bottom edge (the inputs' on the top edge)
for (net, x), ys in TRACKS.items():
    if net.startswith('tr') or (net in ('vss', 'vdd', 'ib') and x == BUS_L[net]):
        ys.append(YB)
        port('m3', x, YB + 0.15, net)
for (net, x), ys in TRACKS.items():
    yc = (min(ys) + max(ys)) / 2
    box('m3', x - 0.15, min(min(ys) - 0.15, yc - 0.3), x + 0.15, max(max(ys) + 0.15, yc + 0.3))


def shorts():
    """Nets that share a piece of Metal2 or Metal4 (each run is checked at its middle)."""
    found = []
    for lay in ('m2', 'm4'):
        pieces = gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == LAY[lay]], [], 'or')
        owner = {}
        for n, l, y, a, b in HW:
            if l == lay:
                for k, pc in enumerate(pieces):
                    if pc.contain(((a + b) / 2, y)):
                        if owner.setdefault(k, n) != n:
                            found.append((owner[k], n, lay, round((a + b) / 2, 3), round(y, 3)))
                        break
    return found


if __name__ == '__main__':
    assert not shorts(), shorts()
    assert abs(TIN_LEN - CKR_LEN) < 0.01
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    print('wrote', os.path.normpath(out))
