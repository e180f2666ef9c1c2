import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

LY = db.Layout()
LY.technology_name = "sg13g2"
LY.dbu = 0.001

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}               # VIA[n] joins n to n+1
VIA_SIZE = {1: 190, 2: 190, 3: 190, 4: 190, 5: 420}
PAD = {1: 310, 2: 380, 3: 380, 4: 380, 5: 620, 6: 1640}  # square pads that meet width, area and endcap rules


def layer(spec):
    return LY.layer(*spec)


def box(cell, spec, x0, y0, x1, y1):
    b = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(spec)).insert(b)
    return b


def hwire(cell, metal, x0, x1, y, w=260):
    return box(cell, METAL[metal], x0, y - w // 2, x1, y + w // 2)


def vwire(cell, metal, x, y0, y1, w=260):
    return box(cell, METAL[metal], x - w // 2, y0, x + w // 2, y1)


def via(cell, x, y, lo, hi, track=False):
    """A stack of vias centred on (x, y) from metal lo to metal hi, with a square pad on each metal,
    or none on metal lo where it lands on a track of that metal."""
    for n in range(lo, hi):
        s = VIA_SIZE[n] // 2
        box(cell, VIA[n], x - s, y - s, x + s, y + s)
    for n in range(lo + track, hi + 1):
        p = PAD[n] // 2
        if n == lo == 1 or n == hi == 1:
            p = PAD[1] // 2
        box(cell, METAL[n], x - p, y - p, x + p, y + p)


def pin(cell, metal, b, net):
    """Port: drawn metal, its pin shape and its label on the metal's pin and text purposes."""
    num = METAL[metal][0]
    cell.shapes(layer(METAL[metal])).insert(b)
    cell.shapes(LY.layer(num, 2)).insert(b)
    cell.shapes(LY.layer(num, 25)).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))


class Mos:
    """A placed kit transistor: its source/drain strips (x order), gate poly and Activ, in the parent's frame."""

    def __init__(self, strips, gates, act):
        self.strips, self.gates, self.act = strips, gates, act

    def x(self, i):
        return self.strips[i].center().x


def mos(cell, kind, x, y, w, l, ng=1):
    """Places the kit's nmos or pmos PCell with its Activ's lower-left corner at (x, y)."""
    pc = LY.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(x, y)))
    t = db.Trans(x, y)

    def shapes(spec):
        found = {(s.shape().box.transformed(s.trans() * db.ICplxTrans()).transformed(t)).to_s(): None
                 for s in pc.begin_shapes_rec(layer(spec)) if s.shape().is_box()}
        return sorted((db.Box.from_s(k) for k in found), key=lambda b: (b.left, b.bottom))

    act = shapes(ACTIV)
    act = max(act, key=lambda b: b.area())
    strips = [b for b in shapes(METAL[1]) if b.height() == act.height()]
    gates = [b for b in shapes(GATPOLY) if b.bottom < act.bottom]
    return Mos(strips, gates, act)


def gate_bar(cell, m, side="top"):
    """Joins every gate with a poly bar beyond the Activ, contacted to a Metal1 bar; returns the Metal1 bar."""
    # The outer contacts overhang gates shorter than their 0.16 um and 0.07 um enclosure, so the
    # bar is carried past them.
    reach = max(0, 150 - min(g.width() for g in m.gates) // 2)
    x0 = min(g.left for g in m.gates) - reach
    x1 = max(g.right for g in m.gates) + reach
    if x1 - x0 < 460:
        c = (x0 + x1) // 2
        x0, x1 = c - 230, c + 230
    sign = 1 if side == "top" else -1
    edge = m.act.top if side == "top" else m.act.bottom
    box(cell, GATPOLY, x0, edge + sign * 150, x1, edge + sign * 450)
    for g in m.gates:
        cx = g.center().x
        box(cell, CONT, cx - 80, edge + sign * 220, cx + 80, edge + sign * 380)
    return box(cell, METAL[1], x0, edge + sign * 210, x1, edge + sign * 470)


def strip_via(cell, m, i, y):
    """A Via1 with its Metal1 pad on strip i at height y; the strip is stretched to reach y."""
    s = m.strips[i]
    cx = s.center().x
    box(cell, METAL[1], cx - 105, min(y - 145, s.bottom), cx + 105, max(y + 145, s.top))
    box(cell, VIA[1], cx - 95, y - 95, cx + 95, y + 95)
    return cx


def strap(cell, m, which, y, w=260):
    """A Metal2 strap at height y over the strips listed (or 'even'/'odd'), with a Via1 on each."""
    idx = {"even": range(0, len(m.strips), 2), "odd": range(1, len(m.strips), 2)}[which] if isinstance(which, str) else which
    xs = [strip_via(cell, m, i, y) for i in idx]
    x0, x1 = min(xs) - 150, max(xs) + 150
    if x1 - x0 < 560:                      # Metal2 area rule
        c = (x0 + x1) // 2
        x0, x1 = c - 280, c + 280
    return hwire(cell, 2, x0, x1, y, w)


def tap(cell, x0, y0, x1, y1, well=False):
    """A substrate tie (p+, outside wells) or a well tie (n+, inside an NWell drawn by the caller),
    contacted along its length on a Metal1 strip."""
    box(cell, ACTIV, x0, y0, x1, y1)
    if not well:
        box(cell, PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    n = max(1, (length - 140 + 180) // 340)
    pitch = 340
    start = ((x0 + x1) if horizontal else (y0 + y1)) // 2 - (n * pitch - 180) // 2
    for k in range(n):
        a = start + k * pitch
        if horizontal:
            cy = (y0 + y1) // 2
            box(cell, CONT, a, cy - 80, a + 160, cy + 80)
        else:
            cx = (x0 + x1) // 2
            box(cell, CONT, cx - 80, a, cx + 80, a + 160)
    return box(cell, METAL[1], x0 + 20, y0 + 20, x1 - 20, y1 - 20)


def pcell(cell, name, x, y, rot=0, **params):
    """Places another kit PCell (rppd, cmim) with its origin at (x, y)."""
    pc = LY.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(rot, False, x, y)))
    return pc


# CLASS-AB OUTPUT STAGE


def draw_class_ab_output():
    c = LY.create_cell("class_ab_output")
    xc, width, top = 47500, 95000, 25000

    def at(s, u):
        return xc + s * u

    def span(s, u0, u1):
        a, b = at(s, u0), at(s, u1)
        return min(a, b), max(a, b)

    def rect(spec, s, u0, y0, u1, y1):
        a, b = span(s, u0, u1)
        return box(c, spec, a, y0, b, y1)

    def place(s, kind, u, y, w, l, ng=1):
        """Places a device u from the centre line; outer(k) numbers its strips from the outer edge."""
        size = ng * (round(l * 1000) + 380) + 300
        m = mos(c, kind, xc + u if s > 0 else xc - u - size, y, w, l, ng)
        n = len(m.strips)
        m.outer = (lambda k: k) if s < 0 else (lambda k: n - 1 - k)
        return m

    def pick(m, ks):
        return tuple(m.outer(k) for k in ks)

    def stretch(m, idx, y):
        for i in idx:
            b = m.strips[i]
            box(c, METAL[1], b.left, min(y, b.bottom), b.right, max(y, b.top))

    def rise(x, y0, y1):
        vwire(c, 1, x, y0, y1)
        via(c, x, y1, 1, 2)

    def edge_pin(x0, x1, y, net, size=600):
        pin(c, 3, db.Box(x0, y - size // 2, x1, y + size // 2), net)

    y_pairs, y_pmos, y_centre, y_nmos = 17800, 12300, 4100, 1700
    y_high, y_fl, y_low = 18400, 19800, 21200
    y_vfp, y_pdc, y_vfn = 22800, 23400, 24000
    u_pdc = u_vfp = 3100
    u_park, u_out, u_low, u_high, u_vss = 4800, 9460, 14340, 20380, 29000

    # SIGNAL HALVES (p left, n right)
    for s, half in ((-1, "p"), (1, "n")):
        # floating pair and series switch
        fp = place(s, "pmos", 5210, y_pairs, 32, 0.5, 8)
        fs = place(s, "nmos", 13170, y_pairs, 32, 0.13, 8)
        fn = place(s, "nmos", 17850, y_pairs, 16, 2, 4)
        dummy_a = place(s, "nmos", 27970, y_pairs, 4, 2, 1)
        rect(NWELL, s, 4020, y_pairs - 310, 12860, y_pairs + 4310)
        x0, x1 = span(s, 4260, 4760)
        tie = tap(c, x0, y_pairs, x1, y_pairs + 4000, well=True)
        box(c, METAL[1], tie.left, 15510, tie.right, tie.bottom)

        # fl node strap
        xs = [strip_via(c, fp, i, y_fl) for i in pick(fp, (1, 3, 5, 7))]
        xs += [strip_via(c, fs, i, y_fl) for i in pick(fs, (1, 3, 5, 7))]
        xs += [strip_via(c, fn, i, y_fl) for i in pick(fn, (0, 2, 4))]
        hwire(c, 2, min(xs) - 150, max(xs) + 150, y_fl)

        # high node over xfn drains and xfp sources
        xs = [strip_via(c, fp, fp.outer(0), y_high)]
        xs += [strip_via(c, fn, i, y_high) for i in pick(fn, (1, 3))]
        hwire(c, 2, min(xs) - 150, max(xs) + 150, y_high)
        stretch(fp, pick(fp, (0, 2, 4, 6, 8)), 15510)

        # low node
        strap(c, fs, pick(fs, (0, 2, 4, 6, 8)), y_low)

        # gates up to the buses
        for m, y, u in ((fp, y_vfp, 8880), (fs, y_pdc, 15360), (fn, y_vfn, 22760)):
            bar = gate_bar(c, m)
            rise(at(s, u), bar.top, y)

        # dummy and substrate tie of the row
        bar = gate_bar(c, dummy_a, "bottom")
        rect(METAL[1], s, 28040, 16400, 30580, bar.top)
        stretch(dummy_a, (0, 1), 16400)
        x0, x1 = span(s, 13170, 30650)
        tap(c, x0, 16200, x1, 16600)
        via(c, at(s, u_vss), 16400, 1, 3)

        # output pmos, its dummy and the high-node parking
        op = place(s, "pmos", 5250, y_pmos, 36, 0.2, 12)
        dummy_b = place(s, "pmos", 12810, y_pmos, 3, 0.2, 1)
        park = place(s, "pmos", 4140, y_pmos, 1, 0.13, 1)
        gate_bar(c, op)
        rect(METAL[1], s, 4280, 15510, 12480, 15770)
        stretch(op, pick(op, range(0, 13, 2)), 11700)
        strap(c, op, pick(op, range(1, 13, 2)), 13800)
        gate_bar(c, dummy_b, "top")
        stretch(dummy_b, (0, 1), 11700)
        stretch(dummy_b, (0, 1), 15770)
        park_bar = gate_bar(c, park, "top")
        stretch(park, [park.outer(1)], 11700)
        strip_via(c, park, park.outer(0), 12800)
        via(c, at(s, u_park), 12800, 2, 3)
        vwire(c, 3, at(s, u_park), 12800, 15640)
        via(c, at(s, u_park), 15640, 1, 3)
        via(c, park_bar.center().x, 13640, 1, 2)

        # output nmos and dummy
        on = place(s, "nmos", 2250, y_nmos, 12, 1, 12)
        dummy_d = place(s, "nmos", 19410, y_nmos, 1, 1, 1)
        gate_bar(c, on, "top")
        stretch(on, pick(on, range(0, 13, 2)), 850)
        strap(c, on, pick(on, range(1, 13, 2)), 2200)
        gate_bar(c, dummy_d, "top")
        rect(METAL[1], s, 19750, 2910, 21020, 3170)
        stretch(dummy_d, [dummy_d.outer(0)], 3170)
        stretch(dummy_d, (0, 1), 850)

        # output down to the bottom edge
        via(c, at(s, u_out), 13800, 2, 3)
        via(c, at(s, u_out), 2200, 2, 3)
        vwire(c, 3, at(s, u_out), 0, 13800)
        edge_pin(at(s, u_out) - 300, at(s, u_out) + 300, 300, "out" + half)

        # low node down to the nmos gates, high node from the top
        via(c, at(s, u_low), y_low, 2, 3)
        via(c, at(s, u_low), 3040, 1, 3)
        vwire(c, 3, at(s, u_low), 3040, top)
        edge_pin(at(s, u_low) - 300, at(s, u_low) + 300, top - 300, "low_" + half)
        via(c, at(s, u_high), y_high, 2, 3)
        vwire(c, 3, at(s, u_high), y_high, top)
        edge_pin(at(s, u_high) - 300, at(s, u_high) + 300, top - 300, "high_" + half)

        # substrate return between the row ties
        vwire(c, 3, at(s, u_vss), 850, 16400)
        via(c, at(s, u_vss), 850, 1, 3)

    # SHARED WELLS AND TIES
    box(c, NWELL, xc - 14000, 11210, xc + 14000, 15610)          # vdd_out
    tap(c, xc - 13690, 11450, xc + 13690, 11850, well=True)
    box(c, NWELL, xc - 4260, y_centre - 310, xc + 4490, y_centre + 5310)  # vdd
    tap(c, xc - 4020, y_centre, xc - 3520, y_centre + 5000, well=True)
    box(c, NWELL, xc - 2180, y_pairs - 310, xc + 2180, y_pairs + 4310)      # vhref
    for x0 in (xc - 1940, xc + 1440):
        t = tap(c, x0, y_pairs, x0 + 500, y_pairs + 4000, well=True)
        box(c, METAL[1], t.left, 17270, t.right, t.bottom)
    tap(c, xc - 29300, 600, xc + 29300, 1100)

    # PMOS REPLICA
    rfp = mos(c, "pmos", xc - 1030, y_pairs, 8, 0.5, 2)
    bar = gate_bar(c, rfp, "top")
    stretch(rfp, [1], bar.top)
    stretch(rfp, [0, 2], 17270)
    box(c, METAL[1], xc - 1920, 17270, xc + 1920, 17530)
    box(c, METAL[1], xc - 130, 15510, xc + 130, 17530)            # vhref down to xrp
    rise(xc, bar.top, y_vfp)

    rp = mos(c, "pmos", xc - 440, y_pmos, 3, 0.2, 1)
    bar = gate_bar(c, rp, "top")
    stretch(rp, [0], bar.top)
    stretch(rp, [1], 11700)
    strip_via(c, rp, 0, 12800)

    # PARKING OF VHREF AND VFP
    park_vhref = mos(c, "pmos", xc - 1950, y_pmos, 1, 0.13, 1)
    park_vfp = mos(c, "pmos", xc + 1140, y_pmos, 1, 0.13, 1)
    for m in (park_vhref, park_vfp):
        bar = gate_bar(c, m, "top")
        via(c, bar.center().x, 13640, 1, 2)
        stretch(m, [0], 11700)
        strip_via(c, m, 1, 12800)
    hwire(c, 2, xc - 1440, xc - 140, 12800)                       # vhref
    hwire(c, 2, xc + 1650, xc + u_vfp, 12800)                     # vfp
    hwire(c, 2, at(-1, u_park), at(1, u_park), 13640)             # pd_c to the parking gates

    # SLEEP HEADER
    head = mos(c, "pmos", xc - 3070, y_centre, 40, 0.35, 8)
    rns = mos(c, "pmos", xc + 3370, y_centre, 4, 0.13, 1)
    gate_bar(c, head, "bottom")
    gate_bar(c, rns, "bottom")
    box(c, METAL[1], xc + 2700, y_centre - 470, xc + 3600, y_centre - 210)
    stretch(head, range(1, 9, 2), 11700)
    for i in range(0, 9, 2):
        strip_via(c, head, i, 4700)
    via(c, xc - 3770, 4700, 1, 2)
    hwire(c, 2, 1000, xc + 3070, 4700, 500)                       # vdd
    strip_via(c, rns, 1, 5000)
    hwire(c, 2, xc + 3880, width - 500, 5000)                     # vfn_in
    via(c, xc + 3775, y_centre - 340, 1, 2)
    hwire(c, 2, xc + 3580, width - 500, y_centre - 340)                 # pd_t

    # NMOS REPLICA
    rfn = mos(c, "nmos", xc - 7250, y_centre, 4, 2, 1)
    rfs = mos(c, "nmos", xc - 8360, y_centre, 4, 0.13, 1)
    rps = mos(c, "nmos", xc + 4800, y_centre, 4, 0.13, 1)
    bar = gate_bar(c, rfn, "top")
    stretch(rfn, [1], bar.top)
    box(c, METAL[1], xc - 4910, bar.bottom, xc - 4640, bar.top)
    via(c, xc - 5200, 8440, 1, 2)
    strap(c, rfn, (0,), 6000)
    strip_via(c, rfs, 1, 6000)
    hwire(c, 2, xc - 7850, xc - 6950, 6000)                       # rfs
    strip_via(c, rfs, 0, 7000)
    hwire(c, 2, xc - 8360, xc - 1290, 7000)                       # vlref
    for m in (rfs, rps):
        bar = gate_bar(c, m, "top")
        rise(bar.center().x, bar.top, 9000)
    hwire(c, 2, xc - 8140, xc + 5390, 9000)                       # pd_c
    strip_via(c, rps, 0, 6000)
    hwire(c, 2, xc + u_vfp, xc + 5100, 6000)                      # vfp
    strip_via(c, rps, 1, 7000)
    hwire(c, 2, xc + 5310, width - 500, 7000)                     # vfp_in
    strip_via(c, rns, 0, 8440)
    hwire(c, 2, xc - 5200, xc + 3670, 8440)                       # vfn

    # NMOS REPLICA OF THE OUTPUT AND ITS PARKING
    rn = mos(c, "nmos", xc - 840, y_nmos, 1, 1, 1)
    bar = gate_bar(c, rn, "top")
    box(c, METAL[1], xc - 770, bar.bottom, bar.left, bar.top)
    stretch(rn, [0], bar.top)
    stretch(rn, [1], 850)
    park_vlref = mos(c, "nmos", xc - 1950, y_nmos, 1, 0.13, 1)
    park_vfn = mos(c, "nmos", xc + 1140, y_nmos, 1, 0.13, 1)
    stretch(park_vlref, [0], 850)
    stretch(park_vfn, [1], 850)
    for m in (park_vlref, park_vfn):
        bar = gate_bar(c, m, "top")
        vwire(c, 1, bar.center().x, bar.top - 100, y_centre - 340)
    strip_via(c, rn, 0, 2200)
    strip_via(c, park_vlref, 1, 2200)
    hwire(c, 2, xc - 1440, xc - 540, 2200)                        # vlref
    strip_via(c, park_vfn, 0, 2200)
    hwire(c, 2, xc, xc + 1440, 2200)                              # vfn

    # CENTRE VERTICALS
    for y in (y_pdc, 13640, 9000):
        via(c, xc - u_pdc, y, 2, 3)
    vwire(c, 3, xc - u_pdc, 9000, y_pdc)
    for y in (y_vfp, 12800, 6000):
        via(c, xc + u_vfp, y, 2, 3)
    vwire(c, 3, xc + u_vfp, 6000, y_vfp)
    for y in (y_vfn, 8440, 2200):
        via(c, xc, y, 2, 3)
    vwire(c, 3, xc, 2200, top)
    edge_pin(xc - 300, xc + 300, top - 300, "vfn")
    for y in (7000, 2200):
        via(c, xc - 1290, y, 2, 3)
    vwire(c, 3, xc - 1290, 2200, 7000)

    # BUSES ABOVE THE FLOATING PAIRS
    tab_l, tab_r = 9500, width - 9500
    hwire(c, 2, tab_l, at(1, 8880) + 150, y_vfp)
    hwire(c, 2, 500, at(1, 15360) + 150, y_pdc)
    hwire(c, 2, at(-1, 22760) - 150, tab_r, y_vfn)

    # DECOUPLING CAPACITORS (vfp to vdd left, vfn to vss right)
    # The top plate lands on Metal5 just above its own plate and climbs to its bus on Metal3,
    # which keeps Metal5 next to the capacitors, clear of the routing above.
    for x0, tab, y_tab in ((2500, tab_l, y_vfp), (width - 2500 - 12900, tab_r, y_vfn)):
        pcell(c, "cmim", x0, 4000, w="12.9u", l="12.9u")
        box(c, METAL[6], tab - 820, 16000, tab + 820, 18900)
        via(c, tab, 18900, 3, 6)
        vwire(c, 3, tab, 18900, y_tab)
        via(c, tab, y_tab, 2, 3)
    box(c, METAL[5], 700, 4400, 1950, 5000)
    via(c, 1000, 4700, 2, 5)
    box(c, METAL[5], width - 1950, 9700, width - 700, 10300)
    via(c, width - 1000, 10000, 2, 5)
    via(c, at(1, u_vss), 10000, 2, 3)
    hwire(c, 2, at(1, u_vss), width - 1000, 10000, 500)           # vss

    # SIDE PINS
    edge_pin(0, 1190, 4700, "vdd", 2000)
    via(c, 500, y_pdc, 2, 3)
    edge_pin(0, 1000, y_pdc, "pd_c")
    edge_pin(width - 1190, width, 10000, "vss", 2000)
    for y, net in ((y_centre - 340, "pd_t"), (5000, "vfn_in"), (7000, "vfp_in")):
        via(c, width - 500, y, 2, 3)
        edge_pin(width - 1000, width, y, net)
    return c


# MILLER TRIM


def narrow_mos(cell, kind, x, y, w, l):
    """mos() for a channel narrower than its contacts: the kit widens the Activ under each strip,
    so the strips are taken from the placed cell and the Activ returned is its whole outline."""
    m = mos(cell, kind, x, y, w, l)
    inst = [i for i in cell.each_inst() if i.trans == db.Trans(x, y)][-1]

    def boxes(spec):
        found = {s.shape().box.transformed(s.trans()).transformed(inst.trans).to_s(): None
                 for s in inst.cell.begin_shapes_rec(layer(spec)) if s.shape().is_box()}
        return sorted((db.Box.from_s(k) for k in found), key=lambda b: (b.left, b.bottom))

    outline = db.Box()
    for b in boxes(ACTIV):
        outline += b
    strips = [b for b in boxes(METAL[1]) if b.overlaps(outline)]
    # The gate bar is placed from a channel edge moved out by 30 nm: its poly then meets the
    # gate ends, and its Metal1 bar still clears the contact strips.
    act = db.Box(outline.left, m.act.bottom - 30, outline.right, m.act.top + 30)
    return Mos(strips, m.gates, act)


def gate_stub(cell, bar, y):
    """A Metal1 stub from a gate bar to a Metal2 track at height y, with its Via1."""
    x = bar.center().x
    if y > bar.center().y:
        box(cell, METAL[1], x - 130, bar.bottom, x + 130, y + 145)
    else:
        box(cell, METAL[1], x - 130, y - 145, x + 130, bar.top)
    box(cell, VIA[1], x - 95, y - 95, x + 95, y + 95)
    return x


def draw_miller_trim():
    c = LY.create_cell("miller_trim")
    px, py = 10000, 12480                         # unit pitch: columns, and rows with a channel between
    ring = 5 * px // 2                            # centre line to the dummy ring's column centres
    xc = ring + 27780
    width = 2 * xc
    half = 4080                                   # half a unit MIM

    def ux(j):
        return xc + px * j - 3 * px // 2

    def uy(i):
        return 2600 + (4 - i) * py + half

    def gap(k):                                   # centre of the row gap above row k
        return uy(k - 1) - half - 2160

    # UNIT ARRAY
    # Rows -1 and 4 and columns -1 and 4 are the dummy ring; d marks an inner dummy.
    # Each bit's p units and n units are mirror images about the centre line, and every
    # group of two or four units has its centroid at the array centre.
    grid = [["p2", "n2", "p2", "n2"],
            ["n0", "p1", "n1", "p0"],
            ["d", "n1", "p1", "d"],
            ["n2", "p2", "n2", "p2"]]

    def role(i, j):
        return grid[i][j] if 0 <= i <= 3 and 0 <= j <= 3 else "d"

    for i in range(-1, 5):
        for j in range(-1, 5):
            pcell(c, "cmim", ux(j) - half, uy(i) - half, w="8.16u", l="8.16u")

    # OUTPUT CHANNELS
    # TopMetal1 channels run in the row gaps, alternately outp (even) and outn (odd), so every
    # unit reaches its own output through a short stub without crossing the other one.
    spine = {"p": xc - ring - 6240, "n": xc + ring + 6240}
    reach = {}
    plates = []                                   # (net, line x, unit row)
    offsets = [-2700, -900, 900, 2700]            # plate lines of a column, wide apart to cut p-n coupling
    for i in range(4):
        for j in range(4):
            r = role(i, j)
            if r == "d":
                continue
            side, bit = r[0], int(r[1])
            up = (side == "p") == (i % 2 == 0)
            k = i if up else i + 1
            if up:
                box(c, METAL[6], ux(j) - 1000, uy(i) + 3000, ux(j) + 1000, gap(k))
            else:
                box(c, METAL[6], ux(j) - 1000, gap(k), ux(j) + 1000, uy(i) - 3000)
            reach.setdefault(k, []).append(ux(j))
            sign = 1 if j < 2 else -1
            plates.append((f"plate{bit}_{side}", ux(j) + sign * offsets[i], i))
    for k, xs in reach.items():
        if k % 2 == 0:
            hwire(c, 6, spine["p"] - 820, max(xs) + 1000, gap(k), 1640)
        else:
            hwire(c, 6, min(xs) - 1000, spine["n"] + 820, gap(k), 1640)
    stack_y = uy(-1) + half + 1840               # spine to Metal3, above the ring
    for side, parity in (("p", 0), ("n", 1)):
        low = min(gap(k) for k in reach if k % 2 == parity)
        vwire(c, 6, spine[side], low - 820, stack_y + 820, 1640)
        via(c, spine[side], stack_y, 3, 6)

    # DUMMY RING
    # Every dummy has both plates on vss: Metal5 joins the ring, and each TopMetal1 plate
    # drops through a TopVia1 onto it, outside the MIM, where no channel passes.
    for i in range(-1, 4):
        for j in (-1, 4):
            box(c, METAL[5], ux(j) - 4680, uy(i + 1) + 4680, ux(j) + 4680, uy(i) - 4680)
    for j in range(-1, 4):
        for i in (-1, 4):
            box(c, METAL[5], ux(j) + 4680, uy(i) - 4680, ux(j + 1) - 4680, uy(i) + 4680)
    for j, inner in ((-1, 0), (4, 3)):
        left, right = sorted((ux(j), ux(inner)))
        box(c, METAL[5], left + 4680, uy(2) - 4680, right - 4680, uy(2) + 4680)
        box(c, METAL[6], left + 3000, uy(2) - 820, right - 3000, uy(2) + 820)
    for j in range(-1, 5):
        for i, sign in ((-1, 1), (4, -1)):
            edge = uy(i) + sign * half
            y = edge + sign * 1200
            box(c, METAL[5], ux(j) - 500, edge, ux(j) + 500, y + sign * 310)
            box(c, METAL[6], ux(j) - 820, edge - sign * 1080, ux(j) + 820, y + sign * 820)
            via(c, ux(j), y, 5, 6)
    for j in (-1, 4):                             # in the gaps whose channels come from the far spine
        for k in range(j < 0, 5, 2):
            box(c, METAL[6], ux(j) - 820, uy(k) + 3000, ux(j) + 820, uy(k - 1) - 3000)
            via(c, ux(j), gap(k), 5, 6)

    # FIXED CAPACITORS AND NULLING RESISTORS
    fixed_y = 52360
    fixed_x = ring + 5880                         # centre line to the near MIM edge
    pcell(c, "cmim", xc - fixed_x - 20800, fixed_y, w="20.8u", l="20.8u")
    pcell(c, "cmim", xc + fixed_x, fixed_y, w="20.8u", l="20.8u")
    zx = {"p": xc - fixed_x - 10120, "n": xc + fixed_x + 10120}
    lowx = {"p": zx["p"] - 5160, "n": zx["n"] + 5160}
    res_y = 74800
    pcell(c, "rppd", zx["p"] - 280, res_y, rot=1, w="1u", l="4.6u")
    pcell(c, "rppd", lowx["n"] - 280, res_y, rot=1, w="1u", l="4.6u")
    for side in "pn":
        via(c, zx[side], fixed_y + 20800 + 300, 3, 5)
        via(c, zx[side], res_y + 500, 1, 3)
        via(c, lowx[side], res_y + 500, 1, 3)

    # SWITCH ROWS
    # The pmos row sits under the nmos row; their source/drain strips meet in one band of
    # Metal2 tracks between them, so the two rows are offset to keep strips apart.
    y_ntap, y_p, y_n, y_ptap = 77000, 80500, 88300, 93700
    top = 94500
    # Tracks every 0.6 um, the p plates in the mirror order of the n plates about the outputs.
    order = ["vdd", "vss", *(f"plate{b}_n" for b in range(3)), "out{}", *(f"plate{b}_p" for b in (2, 1, 0)), "z_{}"]
    track = {name.format(side): 81900 + 600 * k for k, name in enumerate(order) for side in "pn"}
    gate_n = {f"trim{b}{suffix}": 90000 + 600 * (b + 3 * k) for k, suffix in enumerate(("", "_b")) for b in range(3)}
    gate_p = {f"trim{b}": 79400 - 600 * b for b in range(3)}

    taps = {}                                     # (track y, net) -> x of every connection

    def on(y, net, x):
        taps.setdefault((y, net), []).append(x)

    switches = [  # kind, w, fingers, p side Activ x from the centre line, strips left to right, gate, bit
        ("nmos", 2.4, 4, -22000, ["z", "plate", "z", "plate", "z"], "trim{k}", 2),
        ("nmos", 1.2, 2, -18000, ["z", "plate", "z"], "trim{k}", 1),
        ("nmos", 0.6, 1, -15000, ["z", "plate"], "trim{k}", 0),
        ("nmos", 0.3, 1, -12000, ["out", "plate"], "trim{k}_b", 2),
        ("nmos", 0.3, 1, -9500, ["out", "plate"], "trim{k}_b", 1),
        ("nmos", 0.3, 1, -7000, ["out", "plate"], "trim{k}_b", 0),
        ("pmos", 0.6, 1, -13300, ["out", "plate"], "trim{k}", 2),
        ("pmos", 0.6, 1, -10800, ["out", "plate"], "trim{k}", 1),
        ("pmos", 0.6, 1, -8300, ["out", "plate"], "trim{k}", 0)]
    for kind, w, ng, x, roles, gate, bit in switches:
        span = 510 * ng + 300
        y = y_n if kind == "nmos" else y_p
        for side in "pn":
            left = xc + x if side == "p" else xc - x - span
            m = mos(c, kind, left, y, w, 0.13, ng)
            nets = {"z": f"z_{side}", "plate": f"plate{bit}_{side}", "out": f"out{side}"}
            order = roles if side == "p" else roles[::-1]
            for n, r in enumerate(order):
                net = nets[r]
                on(track[net], net, strip_via(c, m, n, track[net]))
            net = gate.format(k=bit)
            if kind == "nmos":
                on(gate_n[net], net, gate_stub(c, gate_bar(c, m, "top"), gate_n[net]))
            else:
                on(gate_p[net], net, gate_stub(c, gate_bar(c, m, "bottom"), gate_p[net]))

    # TRIM COMPLEMENTS
    for bit, base in enumerate((xc - 1890, xc - 690, xc + 510)):
        net, inverse = f"trim{bit}", f"trim{bit}_b"
        n = narrow_mos(c, "nmos", base, y_n, 0.15, 0.13)
        p = mos(c, "pmos", base + 60, y_p, 0.3, 0.13)
        on(track["vss"], "vss", strip_via(c, n, 0, track["vss"]))
        on(track["vdd"], "vdd", strip_via(c, p, 0, track["vdd"]))
        strip_via(c, n, 1, y_n - 300)
        via(c, n.x(1), y_n - 300, 2, 3)
        strip_via(c, p, 1, y_p + 700)
        via(c, p.x(1), y_p + 700, 2, 3)
        x = base + 690
        vwire(c, 3, x, y_p + 700, gate_n[inverse])
        via(c, x, gate_n[inverse], 2, 3)
        on(gate_n[inverse], inverse, x)
        on(gate_n[net], net, gate_stub(c, gate_bar(c, n, "top"), gate_n[net]))
        on(gate_p[net], net, gate_stub(c, gate_bar(c, p, "bottom"), gate_p[net]))
    # The three pmos sit closer than the pSD space, so one implant covers them all.
    box(c, PSD, xc - 1890 + 60 - 180, y_p - 300, xc + 510 + 60 + 990, y_p + 600)

    # SUPPLIES
    tap(c, 3000, y_ptap, width - 500, y_ptap + 500)
    tap(c, 3000, y_ntap, width - 500, y_ntap + 500, well=True)
    box(c, NWELL, 2500, y_ntap - 300, width, y_p + 910)
    for x, y, net, end in ((xc - 3000, track["vss"], "vss", y_ptap + 250),
                           (xc + 3000, track["vdd"], "vdd", y_ntap + 250)):
        via(c, x, y, 2, 3)
        vwire(c, 3, x, y, end)
        via(c, x, end, 1, 3)
        on(y, net, x)
    for x in (ux(-1), ux(4)):                     # dummy ring to the substrate tie
        via(c, x, uy(-1), 3, 5)
        vwire(c, 3, x, uy(-1), y_ptap + 250)
        via(c, x, y_ptap + 250, 1, 3)

    # PLATE, ZERO AND OUTPUT LINES
    for net, x, i in plates:
        via(c, x, uy(i), 3, 5)
        vwire(c, 3, x, uy(i), track[net])
        via(c, x, track[net], 2, 3)
        on(track[net], net, x)
    for side in "pn":
        vwire(c, 3, zx[side], fixed_y + 20800 + 300, track[f"z_{side}"])
        via(c, zx[side], track[f"z_{side}"], 2, 3)
        on(track[f"z_{side}"], f"z_{side}", zx[side])
        vwire(c, 3, spine[side], stack_y, top)
        via(c, spine[side], track[f"out{side}"], 2, 3)
        on(track[f"out{side}"], f"out{side}", spine[side])
        vwire(c, 3, lowx[side], res_y + 500, top)

    # TRIM INPUTS
    # Each pin runs in from the edge where the risers nearer the edge have ended.
    for bit in range(3):
        x, net = 400 + 800 * bit, f"trim{bit}"
        vwire(c, 3, x, gate_p[net], gate_n[net])
        via(c, x, gate_p[net], 2, 3)
        via(c, x, gate_n[net], 2, 3)
        on(gate_p[net], net, x)
        on(gate_n[net], net, x)
        y = ((gate_p[net] + gate_n[net]) // 2, gate_n[net] + 50, gate_p[net] - 50)[bit]
        pin(c, 3, db.Box(0, y - 250, x + 190, y + 250), net)

    for (y, net), xs in taps.items():
        hwire(c, 2, min(xs) - 300, max(xs) + 300, y)

    # PINS
    for net, x in (("low_p", lowx["p"]), ("outp", spine["p"]), ("outn", spine["n"]), ("low_n", lowx["n"])):
        pin(c, 3, db.Box(x - 300, top - 600, x + 300, top), net)
    via(c, width - 800, y_ptap + 250, 1, 3)
    via(c, width - 800, y_ntap + 250, 1, 3)
    pin(c, 3, db.Box(width - 1000, top - 2000, width, top), "vss")
    pin(c, 3, db.Box(width - 1000, y_ntap - 750, width, y_ntap + 1250), "vdd")

    bounds = c.bbox()
    c.transform(db.Trans(-bounds.left, -bounds.bottom))
    return c


# FOLDED CASCODE

FC_CX = 46000     # centre line; the p side is drawn to the left of it, the n side mirrored to the right
FC_TOP = 61000    # top edge
GAP = 400         # Activ space between the islands of a row

# Folding stack as in circuit/folded_cascode.spice: w and l (um) and ng of each matched pair of
# devices, and w and l of each pair of degeneration resistors, or None where there are none.
FOLDING = {
    "sink": (56, 1, 28), "casn": (32, 0.5, 16), "cmo": (64, 0.5, 16), "casp": (32, 0.5, 8),
    "rsink": None, "rcmo": None,
}
XCMD = 16000      # width (nm) of the common-mode mirror diode xcmd


def fc_x(side, u):
    return FC_CX + side * u


def fc_mos(c, kind, side, u, y, w, l, ng=1):
    """Places a transistor u nm from the centre line: side -1 left, +1 right, 0 centred on u."""
    width = ng * (round(l * 1000) + 380) + 300
    x = {-1: FC_CX - u - width, 1: FC_CX + u, 0: FC_CX + u - width // 2}[side]
    return mos(c, kind, x, y, w, l, ng)


def fc_pin(c, x, y, net, w=600):
    """A square Metal3 port from height y into the block (w > 0 up, w < 0 down)."""
    pin(c, 3, db.Box(x - abs(w) // 2, min(y, y + w), x + abs(w) // 2, max(y, y + w)), net)


def fc_ext(c, m, i, y):
    """Stretches strip i of m in Metal1 to reach height y."""
    s = m.strips[i]
    box(c, METAL[1], s.left, min(s.bottom, y), s.right, max(s.top, y))


def fc_route(c, xh, top, y, xd, yd):
    """Metal2 from a resistor head at (xh, top) down to height y, across to xd and down to a strip via at yd."""
    via(c, xh, top, 1, 2)
    vwire(c, 2, xh, y - 130, top)
    hwire(c, 2, min(xh, xd) - 130, max(xh, xd) + 130, y)
    vwire(c, 2, xd, yd - 150, y + 130)


def fc_psd(c, devices):
    """One pSD region over a row of pmos devices, so that the gaps between them leave no notch."""
    box(c, PSD, min(m.act.left for m in devices) - 180, min(m.act.bottom for m in devices) - 300,
        max(m.act.right for m in devices) + 180, max(m.act.top for m in devices) + 300)


def fc_fingers(name):
    """Finger count, finger width (nm) and l of a pair. A half row needs an even count, so it is the
    even count nearest ng whose fingers fall on the 10 nm grid."""
    w, l, ng = FOLDING[name]
    total = round(w * 1000)
    count = min((n for n in range(2, 2 * ng + 1, 2) if total % (10 * n) == 0), key=lambda n: abs(n - ng))
    return count, total // count, l


def fc_bar(c, islands, net, side="top"):
    """Poly and Metal1 bar over the gates of net in islands of one height."""
    return gate_bar(c, Mos([], [g for m in islands for g, n in zip(m.gates, m.nets) if n == net], islands[0].act), side)


class Row:
    """Islands on one Activ bottom, with the strips of each net; u runs out from the centre line."""

    def __init__(self, c, kind, y, height):
        self.c, self.kind, self.y, self.height = c, kind, y, height
        self.islands, self.strips = [], {}

    def place(self, side, u, width, l, gates, strips):
        """An island on side -1 or 1 (centred on u for 0); None marks a dummy or a strip wired by hand."""
        size = len(gates) * (round(l * 1000) + 380) + 300
        x = {-1: FC_CX - u - size, 0: FC_CX + u - size // 2, 1: FC_CX + u}[side]
        gates, strips = (gates[::-1], strips[::-1]) if side < 0 else (gates, strips)
        m = mos(self.c, self.kind, x, self.y, width * len(gates) / 1000, l, len(gates))
        m.nets, m.end = gates, u + size + GAP
        for i, net in enumerate(strips):
            if net and any(gates[max(0, i - 1):i + 1]):
                self.strips.setdefault(net, []).append((m, i))
        for k in (k for k, net in enumerate(gates) if net is None):       # dummy tied below to its strips
            bar = gate_bar(self.c, Mos([], [m.gates[k]], m.act), "bottom")
            for i in (k, k + 1):
                fc_ext(self.c, m, i, bar.bottom)
            box(self.c, METAL[1], m.strips[k].left, bar.bottom, m.strips[k + 1].right, bar.top)
        self.islands.append(m)
        return m

    def half(self, side, u, size, islands, gate, drain, source):
        """Islands of (p or n, fingers) from the centre outward, a dummy on the source at each end."""
        placed = []
        for k, (device, n) in enumerate(islands):
            inner, outer = k == 0, k == len(islands) - 1
            d, s = drain[device], source[device]
            strips = [s] * inner + [(d, s)[(i + inner) % 2] for i in range(n + 1)] + [s] * outer
            placed.append(self.place(side, u, size[1], size[2], [None] * inner + [gate] * n + [None] * outer, strips))
            u = placed[-1].end
        return placed

    def straps(self, first=(), reach=None):
        """A Metal2 strap for each net on 0.5 um tracks, in the order the nets appear from the left
        (names in first go first), p and n sharing a track where apart; reach carries one to an x."""
        reach, spans, names, tracks, ys = reach or {}, {}, {}, [], {}
        for net, found in self.strips.items():
            xs = [m.x(i) for m, i in found] + ([reach[net]] if net in reach else [])
            mid = (min(xs) + max(xs)) // 2
            spans[net] = (min(min(xs) - 150, mid - 280), max(max(xs) + 150, mid + 280))
        for net in sorted(spans, key=lambda n: spans[n][0]):
            names.setdefault(net[:-2] if net[-2:] in ("_p", "_n") else net, []).append(net)
        for name in sorted(names, key=lambda n: n not in first):
            nets = names[name]
            apart = all(spans[a][1] + 210 <= spans[b][0] for a, b in zip(nets, nets[1:]))
            tracks += [nets] if apart else [[net] for net in nets]
        if 500 * len(tracks) > self.height:
            raise ValueError(f"{len(tracks)} straps do not fit a row {self.height} nm high")
        for k, nets in enumerate(tracks):
            for net in nets:
                ys[net] = self.y + 250 + 500 * k
                for m, i in self.strips[net]:
                    strip_via(self.c, m, i, ys[net])
                hwire(self.c, 2, *spans[net], ys[net])
        return ys


def draw_folded_cascode():
    c = LY.create_cell("folded_cascode")
    X = fc_x

    # RESISTOR ROW
    # The tail resistor sits on the centre line and each side's bars follow it outward, 1 um apart
    # (0.42 um of SalBlock space and 0.2 um from it to the next poly), up to a plain poly bar. The
    # matched bars, where the stack has any, hang from the row's top edge, so that a change of their
    # length moves only their bottom heads. The bias bars stand on the bottom edge, where their
    # supply ends meet the Metal4 rails; each chain is listed from its supply end, and its bars are
    # joined head to head, top and bottom in turn, so that it ends at a top head.
    y0, y_top, space = 16600, 45600, 1000
    bias = {-1: [(f"rbpc_{k}", 29) for k in (1, 2, 3)] + [("rbcp", 29), ("rrefp", 29)],
            1: [(f"rbnc_{k}", 27) for k in (1, 2, 3, 4, 5)]}
    chains = [[f"rbpc_{k}" for k in (1, 2, 3)], [f"rbnc_{k}" for k in (5, 4, 3, 2, 1)]]
    heads = {"rtail": (FC_CX, y0 - 280, y0 + 29280)}                 # centre x, bottom and top head
    pcell(c, "rppd", X(-1, 3000), y0, w="6u", l="29u")
    for s in (-1, 1):
        u = 3000
        pairs = [(f"{k}_{'pn'[s > 0]}", *FOLDING[k]) for k in ("rcmo", "rsink") if FOLDING[k]]
        for name, w, l in pairs + [(name, 0.5, l) for name, l in bias[s]]:
            width, bottom = round(w * 1000), y_top - round(l * 1000) if name[-2:] in ("_p", "_n") else y0
            pcell(c, "rppd", X(s, u + space) - width * (s < 0), bottom, w=f"{w}u", l=f"{l}u")
            heads[name] = (X(s, u + space + width // 2), bottom - 280, bottom + round(l * 1000) + 280)
            u += space + width
        if u + space + 500 > 25400:
            raise ValueError(f"the resistor row runs {u + space + 500 - 25400} nm into the bias devices")
        box(c, GATPOLY, X(s, u + space) - 500 * (s < 0), y0, X(s, u + space) + 500 * (s > 0), y0 + 29000)
    for chain in chains:
        for k, (a, b) in enumerate(zip(chain, chain[1:])):
            y = heads[a][2 - k % 2]
            box(c, METAL[1], min(heads[a][0], heads[b][0]) - 230, y - 150, max(heads[a][0], heads[b][0]) + 230, y + 150)
    yb_head, yt_head = y0 - 280, y0 + 29280

    def clear(u, lo, hi):
        """The u nearest the one given whose Metal3 line passes 0.7 um clear of every resistor head."""
        return min((v for v in range(lo, hi, 100) if all(abs(v - abs(h[0] - FC_CX)) >= 700 for h in heads.values())),
                   key=lambda v: abs(v - u))

    fold_x = {s: X(s, clear(8000, 5800, 9400)) for s in (-1, 1)}       # 0.5 um or more from the low lines at 10 um
    cmc_x, vbp_x = X(1, clear(17000, 14000, 20000)), X(-1, clear(12000, 11900, 14000))

    # ROWS
    # Top to bottom: folding sinks, common-mode stack, nmos cascodes, then pmos cascodes and top
    # sources in the well. Sinks of more than 16 fingers fold into two rows, the lower one with the
    # sides swapped, so that each sink has the other above and below it and the row stays as wide
    # as the top sources.
    sink, casn, cmo, casp = (fc_fingers(k) for k in ("sink", "casn", "cmo", "casp"))
    t1 = min(h[1] for h in heads.values()) - 1820                     # substrate ties
    folds = 2 if sink[0] > 16 else 1
    if sink[0] % (2 * folds):
        raise ValueError(f"{sink[0]} sink fingers do not split evenly over {folds} rows")
    sink_rows = [Row(c, "nmos", t1 - 1100 - sink[1] - k * (1300 + sink[1]), sink[1]) for k in range(folds)]
    rc = Row(c, "nmos", sink_rows[-1].y - 3300, 2000)
    ra = Row(c, "nmos", rc.y - 900 - casn[1], casn[1])
    t2 = ra.y - 1250
    height = min(cmo[1], casp[1])
    rp = Row(c, "pmos", t2 - 1400 - height, height)
    t3, bottom = rp.y - 1500, rp.y - 1800                             # well tie, block edge
    nets = {name: {h: f"{name}_{h}" for h in "pn"} for name in ("fold", "top", "high", "low", "ssink", "scmo")}
    for name, key, rail in (("ssink", "rsink", "vss"), ("scmo", "rcmo", "vdd")):
        nets[name] = nets[name] if FOLDING[key] else {h: rail for h in "pn"}

    # CENTRE LINE
    # xcmd sits between the top-source halves, with the high-node reset and the cmd park at equal
    # distances either side, and the common-mode stack is centred on xcm.
    count = next(n for n in range(-(-XCMD // cmo[1]), 801) if XCMD % (10 * n) == 0)  # xcmd no taller than the top sources
    xcmd = rp.place(0, 0, XCMD // count, 0.5, ["cmd"] * count, [None if i % 2 else "vdd" for i in range(count + 1)])
    beside = count * 440 + 150 + GAP + 405
    rst_hp = rp.place(0, -beside, 2000, 0.13, ["rst_c"], ["high_p", "high_n"])
    park_cmd = rp.place(0, beside, 1000, 0.13, ["pd_c"], [None, "vdd"])
    rst_hn = ra.place(0, -605, 1000, 0.13, ["rst_t"], ["high_p", "high_n"])
    rst_l = ra.place(0, 605, 2000, 0.13, ["rst_t"], ["low_p", "low_n"])
    cmpd = rc.place(0, -2590, 2000, 0.13, ["pd_c", "pd_c"], ["vss", "scm", "vss"])
    cm = rc.place(0, 0, 2000, 1, ["cmc", "cmc"], ["scm", "scas", "scm"])
    cas = rc.place(0, 3500, 2000, 0.5, ["vcas", "vcas"], ["cmd", "scas", "cmd"])  # vcas passes 0.6 um clear of the cmd park

    # MATCHED HALVES
    # The sinks and the top sources alternate by island out from the centre line, one half the
    # mirror image of the other, so each pair shares one centroid. A cascode is one device a side.
    bars, high_x = {}, {}

    def half(s):
        side = "pn"[s > 0]
        group = rp.half(s, beside + 405 + GAP, cmo, alternate(cmo[0]), "cmd", nets["top"], nets["scmo"])
        bars["cmd", s] = fc_bar(c, group, "cmd")
        bars["vbpc", s] = fc_bar(c, rp.half(s, group[-1].end, casp, [(side, casp[0])], "vbpc", nets["high"], nets["top"]), "vbpc")
        u = rp.islands[-1].end + 100
        high_x[s] = X(s, u if abs(u - 26000) >= 600 else 26600)       # clear of the vbpc line at 26 um
        park = ra.place(s, 1010 + GAP, 1000, 0.13, ["pd_t"], [f"low_{side}", None])
        fc_ext(c, park, max(0, s), t2 + 200)                          # vss
        bars["pd_t", s] = fc_bar(c, [park], "pd_t")
        bars["vbnc", s] = fc_bar(c, ra.half(s, park.end, casn, [(side, casn[0])], "vbnc", nets["low"], nets["fold"]), "vbnc")
        for k, row in enumerate(sink_rows):
            group = row.half(s, GAP // 2, sink, alternate(sink[0] // folds, k), "vbn", nets["fold"], nets["ssink"])
            bars["vbn", s, k] = fc_bar(c, group, "vbn")

    def alternate(count, swap=0):
        return [("pn"[(k + swap) % 2], 2 - (k in (0, count // 2))) for k in range(count // 2 + 1)]

    for s in (-1, 1):
        half(s)

    # WELL AND TIES
    edge = {row: (min(m.act.left for m in row.islands), max(m.act.right for m in row.islands)) for row in (rp, ra, sink_rows[0])}
    box(c, NWELL, edge[rp][0] - 1000, bottom, edge[rp][1] + 1000, t2 - 600)
    fc_psd(c, rp.islands)
    tap(c, edge[rp][0] - 500, t3, edge[rp][1] + 500, t3 + 400, well=True)
    box(c, METAL[1], X(-1, 45000), t3 + 20, edge[rp][0], t3 + 380)
    via(c, X(-1, 45000), t3 + 200, 1, 3)
    for y, row in ((t1, sink_rows[0]), (t2, ra)):
        tap(c, edge[row][0] - 500, y, X(1, 45000), y + 400)
        via(c, X(1, 45000), y + 200, 1, 3)

    # STRAPS AND RISERS
    def sided(name, xs):
        return {f"{name}_{'pn'[s > 0]}": xs[s] for s in (-1, 1)}

    low_x, cmd_x = {s: X(s, 10000) for s in (-1, 1)}, cas.x(2)
    yp = rp.straps(reach={"vdd": X(-1, 45000), **sided("high", high_x)})
    ya = ra.straps(first=("low",), reach={**sided("high", high_x), **sided("low", low_x), **sided("fold", fold_x)})
    yc = rc.straps(reach={"vss": X(1, 45000)})
    yss = [row.straps(reach={"vss": X(1, 45000), **sided("fold", fold_x)}) for row in sink_rows]
    risers = [(X(-1, 45000), yp, "vdd", None), (X(1, 45000), yc, "vss", None), (cmd_x, yc, "cmd", None)]
    risers += [(X(1, 45000), ys, "vss", None) for ys in yss]
    for s in (-1, 1):
        side = "pn"[s > 0]
        risers += [(high_x[s], yp, f"high_{side}", None), (high_x[s], ya, f"high_{side}", bottom),
                   (low_x[s], ya, f"low_{side}", bottom), (fold_x[s], ya, f"fold_{side}", None)]
        risers += [(fold_x[s], ys, f"fold_{side}", None) for ys in yss]
    for name, rows, net in (("rcmo_p", [yp], "scmo_p"), ("rcmo_n", [yp], "scmo_n"),
                            ("rsink_p", yss, "ssink_p"), ("rsink_n", yss, "ssink_n")):
        if name in heads:
            risers += [(heads[name][0], row, net, heads[name][1]) for row in rows]
            via(c, heads[name][0], heads[name][1], 1, 3)
    for x, row, net, to in risers:
        if net in row:
            via(c, x, row[net], 2, 3, track=True)
            vwire(c, 3, x, row[net], row[net] if to is None else to)

    # GATES
    # Each gate net leaves on Metal4 from via stacks on its bars to its Metal3 line.
    low = {}

    def bus(net, bars, x, drop=0, inner=None):
        ends = [b.center().x if inner is None else sorted((b.left + 250, b.right - 250), key=lambda e: abs(e - FC_CX))[not inner]
                for b in bars]
        y = bars[0].center().y - drop
        for end in ends:
            via(c, end, y + drop, 1, 4)
            vwire(c, 4, end, y - 130, y + drop + 130, 380)
        hwire(c, 4, min(ends + [x]) - 190, max(ends + [x]) + 190, y)
        via(c, x, y, 3, 4)
        low[net] = min(low.get(net, y), y)

    left, right = bars["cmd", -1], bars["cmd", 1]
    line = box(c, METAL[1], left.left, left.bottom, right.right, left.top)                # cmd
    bar = fc_bar(c, [xcmd], "cmd")
    box(c, METAL[1], bar.left, min(bar.bottom, line.bottom), bar.right, max(bar.top, line.top))
    for i in range(1, count + 1, 2):
        fc_ext(c, xcmd, i, bar.top)
    fc_ext(c, park_cmd, 0, line.top)
    via(c, cmd_x, line.center().y, 1, 3)
    vwire(c, 3, cmd_x, line.center().y, yc["cmd"])
    bus("vbpc", [bars["vbpc", s] for s in (-1, 1)], X(-1, 26000), inner=True)
    bus("vbnc", [bars["vbnc", s] for s in (-1, 1)], X(1, 27000), inner=False)
    for k in range(folds):
        bus("vbn", [bars["vbn", s, k] for s in (-1, 1)], X(1, 26000), inner=True)
    bus("pd_t", [bars["pd_t", s] for s in (-1, 1)], X(-1, 41600))
    bus("rst_c", [fc_bar(c, [rst_hp], "rst_c", "bottom")], X(-1, 43400))
    bus("rst_t", [fc_bar(c, [rst_hn, rst_l], "rst_t", "bottom")], X(-1, 42500))
    bus("pd_c", [fc_bar(c, [park_cmd], "pd_c", "bottom")], X(-1, 40700), 700)
    bus("pd_c", [fc_bar(c, [cmpd], "pd_c")], X(-1, 40700))
    bus("cmc", [fc_bar(c, [cm], "cmc")], cmc_x)
    vwire(c, 3, cmc_x, low["cmc"], FC_TOP)
    bar = fc_bar(c, [cas], "vcas")
    vcas_x = bar.center().x
    via(c, vcas_x, bar.center().y, 1, 3)
    vwire(c, 3, vcas_x, bottom, bar.center().y)

    # RESISTOR HEADS
    # The tail and bias resistors meet the supplies at their bottom heads, the matched ones at the top.
    for k in ("rtail", "rbcp", "rrefp", *(chain[0] for chain in chains)):
        via(c, heads[k][0] - 1500 * (k == "rtail"), yb_head, 1, 4)
    hwire(c, 4, X(-1, 45000), heads["rtail"][0] - 1500, yb_head)      # vdd
    hwire(c, 4, heads["rbnc_5"][0], X(1, 45000), yb_head)             # vss
    # The vdd line at 46.6 um also feeds the well ties of the tail halves, so it is drawn whether or
    # not the stack has degeneration resistors.
    for s, y, names, reach in ((-1, 46600, ("rcmo_p", "rcmo_n"), [X(1, 11100) + 190]),
                               (1, 47400, ("rsink_p", "rsink_n"), [])):
        via(c, X(s, 45000), yb_head, 3, 4)
        xs = [heads[k][0] for k in names if k in heads]
        for x in xs:
            via(c, x, yt_head, 1, 3)
            vwire(c, 3, x, yt_head, y)
            via(c, x, y, 3, 4)
        if xs or reach:
            via(c, X(s, 45000), y, 3, 4)
            hwire(c, 4, min(xs + reach + [X(s, 45000)]), max(xs + reach + [X(s, 45000)]), y)

    # bias resistor heads to their devices, nested so that the Metal2 routes never cross
    routes = {k: (heads[k][0], heads[k][2], y) for names in (("rbpc_3", "rbcp", "rrefp"), ("rbnc_1",))
              for k, y in zip(names, (43000, 43600, 44200))}

    # LEFT BIAS: PMOS REFERENCE AND CASCODE GATE SOURCES
    s = -1
    bpc = fc_mos(c, "pmos", s, 27000, 40000, 4, 0.5, 2)                 # drains outside, source in the middle
    park_bpc = fc_mos(c, "pmos", s, 27000, 36500, 1, 0.13)
    bcp = fc_mos(c, "pmos", s, 30000, 36000, 4, 1)
    bcp_pd = mos(c, "pmos", bcp.act.left, 41000, 1, 0.35)
    refp = fc_mos(c, "pmos", s, 33000, 36000, 4, 1)
    refp_pd = mos(c, "pmos", refp.act.left, 41000, 1, 0.35)
    park_bp = fc_mos(c, "pmos", s, 36500, 36500, 1, 0.13)
    box(c, NWELL, X(s, 38900), 35600, X(s, 26500), 42700)
    tap(c, X(s, 38600), 36000, X(s, 38200), 42000, well=True)
    box(c, METAL[1], X(s, 45000), 36020, X(s, 38400), 36400)
    via(c, X(s, 45000), 36210, 1, 3)

    for dev, pd, k in ((bcp, bcp_pd, "rbcp"), (refp, refp_pd, "rrefp")):
        box(c, METAL[1], dev.strips[0].left, dev.act.top, dev.strips[0].right, pd.act.bottom)
        fc_route(c, *routes[k], pd.x(1), 41500)
        strip_via(c, pd, 1, 41500)
        bar = gate_bar(c, pd)
        box(c, METAL[1], pd.act.left - 300, bar.bottom, bar.right, bar.top)
        via(c, pd.act.left - 100, bar.center().y, 1, 4)               # pd_t
        bar = gate_bar(c, dev, "bottom")
        via(c, bar.center().x, bar.center().y, 1, 2)                  # vbp
    fc_ext(c, refp, 1, 35530)
    box(c, METAL[1], refp.gates[0].right - 100, 35530, refp.strips[1].right, 35790)
    hwire(c, 4, X(s, 41600), bcp_pd.act.left - 100, 42340)            # pd_t
    via(c, X(s, 41600), 42340, 3, 4)
    hwire(c, 2, park_bp.x(1) - 150, vbp_x + 150, 35660)               # vbp
    via(c, vbp_x, 35660, 2, 3)
    vwire(c, 3, vbp_x, 35660, FC_TOP)
    fc_ext(c, park_bp, 1, 35660)
    strip_via(c, park_bp, 1, 35660)
    via(c, bcp.x(1), 39200, 1, 4)                                     # vbnc
    hwire(c, 4, bcp.x(1), X(1, 27000), 39200)

    # cascode gate diode and its park
    fc_route(c, *routes["rbpc_3"], bpc.x(1), 41500)
    strip_via(c, bpc, 1, 41500)
    bar = gate_bar(c, bpc, "bottom")
    for i in (0, 2):
        fc_ext(c, bpc, i, bar.bottom)
    box(c, METAL[1], bpc.strips[0].left, bar.bottom, X(s, 26000) - 155, bar.top)
    via(c, X(s, 26000), bar.center().y, 1, 3)                         # vbpc
    vwire(c, 3, X(s, 26000), low["vbpc"], bar.center().y)
    via(c, X(s, 26000), 38500, 3, 4)
    strip_via(c, park_bpc, 1, 37250)
    hwire(c, 2, park_bpc.x(1) - 150, X(s, 26000), 37250)
    via(c, X(s, 26000), 37250, 2, 3)
    for p in (park_bpc, park_bp):
        bar = gate_bar(c, p)
        via(c, p.x(0) + 255, bar.center().y, 1, 4)                    # pd_c
        strip_via(c, p, 0, 36650)
    via(c, X(s, 40700), 37840, 3, 4)
    hwire(c, 2, X(s, 38400) - 150, park_bpc.x(0) + 150, 36650)        # vdd
    box(c, VIA[1], X(s, 38400) - 95, 36555, X(s, 38400) + 95, 36745)

    # RIGHT BIAS: NMOS REFERENCE AND CASCODE GATE SINKS
    s = 1
    # Each device of two fingers has its lone terminal on the middle strip: the source of xbnc
    # (from the resistor chain), the drain of xbcn_snk (down to its sleep switch), the source of
    # xrefn (vss) and the drain of xrefn_cas (vbn).
    bnc = fc_mos(c, "nmos", s, 27600, 40000, 4, 0.5, 2)
    bcn = fc_mos(c, "nmos", s, 30100, 40000, 4, 1, 2)
    bcn_pd = mos(c, "nmos", bcn.act.left + 870, 38180, 1, 0.13)
    refn = fc_mos(c, "nmos", s, 33600, 40000, 4, 1, 2)
    refn_cas = mos(c, "nmos", refn.act.left, 37000, 4, 0.5, 2)
    park_bnc = fc_mos(c, "nmos", s, 37000, 36000, 1, 0.13)
    park_bn = fc_mos(c, "nmos", s, 37000, 38500, 1, 0.13)
    tap(c, X(s, 38800), 35500, X(s, 39200), 42500)
    box(c, METAL[1], X(s, 39000), 35520, X(s, 45000), 35900)
    via(c, X(s, 45000), 35710, 1, 3)

    fc_route(c, *routes["rbnc_1"], bnc.x(1), 41500)
    strip_via(c, bnc, 1, 41500)
    xs = [strip_via(c, bcn, i, 41100) for i in (0, 2)] + [strip_via(c, refn, 1, 41100)]
    hwire(c, 2, min(xs) - 150, X(s, 39000) + 150, 41100)              # vss to the tie
    box(c, VIA[1], X(s, 39000) - 95, 41005, X(s, 39000) + 95, 41195)
    strap(c, refn, (0, 2), 40400)                                     # frefn
    strap(c, refn_cas, (0, 2), 37400)
    bar = gate_bar(c, bnc, "bottom")                                  # vbnc diode
    for i in (0, 2):
        fc_ext(c, bnc, i, bar.bottom)
    box(c, METAL[1], X(s, 27000) - 155, bar.bottom, bnc.strips[2].right, bar.top)
    via(c, X(s, 27000), bar.center().y, 1, 3)
    vwire(c, 3, X(s, 27000), low["vbnc"], bar.center().y)
    for y in (low["vbnc"], 36660, 39200):
        via(c, X(s, 27000), y, 3, 4)
    vwire(c, 3, X(s, 27000), 39200, 39660, 380)
    box(c, METAL[1], bcn.strips[1].left, bcn_pd.act.top, bcn.strips[1].right, bcn.act.bottom)
    bar = gate_bar(c, bcn)
    via(c, bcn.act.left + 1000, bar.center().y, 1, 4)                 # vbn
    via(c, bcn_pd.x(0), 38500, 1, 4)                                  # vbpc
    hwire(c, 4, X(-1, 26000), bcn_pd.x(0), 38500)
    bar = gate_bar(c, bcn_pd, "bottom")
    via(c, bcn_pd.x(0) + 255, bar.center().y, 1, 4)                   # pd_c
    hwire(c, 4, X(-1, 40700), bcn_pd.x(0) + 255, bar.center().y)
    box(c, METAL[1], refn.strips[0].left, refn_cas.act.top, refn.strips[0].right, refn.act.bottom)
    bar = gate_bar(c, refn)
    via(c, refn.act.left + 900, bar.center().y, 1, 4)                 # vbn
    via(c, refn_cas.x(1), 38000, 1, 3)
    vwire(c, 3, refn_cas.x(1), 38000, 42340)
    bar = gate_bar(c, refn_cas, "bottom")
    via(c, refn_cas.act.left + 590, bar.center().y, 1, 4)             # vbnc
    hwire(c, 4, X(s, 27000), park_bnc.x(0), 36660)
    hwire(c, 4, X(s, 26000), park_bn.x(0), 42340)                     # vbn
    via(c, X(s, 26000), 42340, 3, 4)
    vwire(c, 3, X(s, 26000), low["vbn"], FC_TOP)

    # parks of vbn and vbnc
    via(c, park_bnc.x(0), 36660, 1, 4)
    via(c, park_bn.x(0), 39000, 1, 3)
    vwire(c, 3, park_bn.x(0), 39000, 42340)
    via(c, park_bn.x(0), 42340, 3, 4)
    for p, y in ((park_bnc, 36500), (park_bn, 39000)):
        box(c, METAL[1], p.strips[1].left, y - 100, X(s, 38900), y + 100)
    bar = gate_bar(c, park_bnc)
    via(c, park_bnc.x(0) + 255, bar.center().y, 1, 3)
    hwire(c, 3, park_bnc.x(0) + 255, X(s, 38300) + 130, bar.center().y)
    bar = gate_bar(c, park_bn, "bottom")
    via(c, park_bn.x(0) + 255, bar.center().y, 1, 3)
    hwire(c, 3, park_bn.x(0) + 255, X(s, 38300) + 130, bar.center().y)
    vwire(c, 3, X(s, 38300), 37210, 53340)                            # pd_t
    via(c, X(s, 38300), 53340, 3, 4)

    # TAIL ROW
    yt = 49000
    half = {sd: fc_mos(c, "pmos", sd, 1845, yt, 24, 1, 6) for sd in (-1, 1)}
    tpd = fc_mos(c, "pmos", 0, 0, yt, 12, 0.35, 3)
    box(c, NWELL, X(-1, 11700), 48600, X(1, 11700), 53400)
    fc_psd(c, [half[-1], half[1]])
    for sd in (-1, 1):
        tap(c, X(sd, 10900), yt, X(sd, 11300), yt + 4000, well=True)
        via(c, X(sd, 11100), 49300, 1, 3)
        vwire(c, 3, X(sd, 11100), 46600, 49300)
        via(c, X(sd, 11100), 46600, 3, 4)
        for i in range(0, 7, 2):
            strip_via(c, half[sd], i, 49500)
        strap(c, half[sd], "odd", 51500)                              # tail
        bar = gate_bar(c, half[sd], "bottom")
        via(c, bar.center().x, bar.center().y, 1, 2)                  # vbp
        via(c, X(sd, 2000), 51500, 2, 3)
        vwire(c, 3, X(sd, 2000), 51500, 56200)
        via(c, X(sd, 2000), 56200, 2, 3)
    hwire(c, 2, half[-1].x(0) - 150, half[1].x(6) + 150, 49500)       # stail_on
    strip_via(c, tpd, 1, 49500)
    strip_via(c, tpd, 3, 49500)
    hwire(c, 2, half[-1].x(5), half[1].x(1), 51500)
    hwire(c, 2, vbp_x, half[1].x(3), 48660)                           # vbp
    via(c, vbp_x, 48660, 2, 3)
    strap(c, tpd, "even", 52500)                                      # stail
    via(c, tpd.x(0), 52500, 2, 3)
    vwire(c, 3, tpd.x(0), yt_head, 52500)
    via(c, tpd.x(0), yt_head, 1, 3)
    bar = gate_bar(c, tpd)
    via(c, FC_CX + 500, bar.center().y, 1, 4)
    hwire(c, 4, X(-1, 41600), X(1, 38300), bar.center().y)            # pd_t
    via(c, X(-1, 41600), bar.center().y, 3, 4)

    # INPUT PAIR
    # D A B B A D on one Activ at one gate pitch, so every input finger has the same diffusion and
    # a gate on each side. The dummies have gate, source and drain on fold_p, in the tail's well.
    yi = 55700
    row = Row(c, "pmos", yi, 3000)
    pair = row.place(0, 0, 3000, 0.3, [None, "inp", "inn", "inn", "inp", None],
                     ["fold_p", "fold_p", "tail", "fold_n", "tail", "fold_p", "fold_p"])
    box(c, NWELL, X(-1, 4200), 55300, X(1, 4200), 59100)
    for sd in (-1, 1):
        tap(c, X(sd, 3800), yi, X(sd, 3400), yi + 3000, well=True)
        box(c, VIA[1], X(sd, 3600) - 95, 56105, X(sd, 3600) + 95, 56295)
    hwire(c, 2, X(-1, 3750), X(1, 3750), 56200)                       # tail
    strip_via(c, pair, 2, 56200)
    strip_via(c, pair, 4, 56200)
    strip_via(c, pair, 3, 57200)                                      # fold_n
    hwire(c, 2, pair.x(3) - 150, fold_x[1] + 190, 57200)
    strip_via(c, pair, 1, 58200)                                      # fold_p
    strip_via(c, pair, 5, 58200)
    hwire(c, 2, fold_x[-1] - 190, pair.x(5) + 150, 58200)
    for sd, y in ((-1, 58200), (1, 57200)):
        via(c, fold_x[sd], y, 2, 3)
        vwire(c, 3, fold_x[sd], ya[f"fold_{'pn'[sd > 0]}"], y)

    # gate contacts above the pair: A fingers to inp on Metal2, B fingers to inn on Metal1
    yg = 59060
    for g in pair.gates[1:5]:
        box(c, GATPOLY, g.left, pair.act.top, g.right, 59300)
        box(c, CONT, g.center().x - 80, yg - 80, g.center().x + 80, yg + 80)
    a0, b0, b1, a1 = (g.center().x for g in pair.gates[1:5])
    for xa in (a0, a1):
        box(c, METAL[1], xa - 150, yg - 155, xa + 150, yg + 155)
        box(c, VIA[1], xa - 95, yg - 95, xa + 95, yg + 95)
    hwire(c, 2, a0 - 150, a1 + 150, yg)
    via(c, a0, yg, 2, 3)
    vwire(c, 3, a0, yg, FC_TOP)                                       # inp
    box(c, METAL[1], b0 - 150, yg - 155, b1 + 150, yg + 155)
    vwire(c, 1, FC_CX, yg, 59800, 200)
    via(c, FC_CX, 59800, 1, 3)
    hwire(c, 3, FC_CX, a1 + 130, 59800)
    vwire(c, 3, a1, 59670, FC_TOP)                                    # inn

    # SUPPLY TRUNKS AND CONTROL LINES
    box(c, METAL[3], X(-1, 46000), bottom, X(-1, 44000), FC_TOP)      # vdd
    box(c, METAL[3], X(1, 44000), bottom, X(1, 46000), 48000)         # vss
    for net, u in (("rst_c", 43400), ("rst_t", 42500), ("pd_t", 41600), ("pd_c", 40700)):
        vwire(c, 3, X(-1, u), low[net], FC_TOP)

    # PORTS
    for net, x in (("high_p", high_x[-1]), ("low_p", low_x[-1]), ("vcas", vcas_x), ("low_n", low_x[1]),
                   ("high_n", high_x[1])):
        fc_pin(c, x, bottom, net)
    for net, x in (("rst_c", X(-1, 43400)), ("rst_t", X(-1, 42500)), ("pd_t", X(-1, 41600)),
                   ("pd_c", X(-1, 40700)), ("cmc", cmc_x), ("vbp", vbp_x), ("inp", a0),
                   ("inn", a1), ("vbn", X(1, 26000))):
        fc_pin(c, x, FC_TOP, net, -600)
    pin(c, 3, db.Box(X(-1, 46000), FC_TOP - 2000, X(-1, 44000), FC_TOP), "vdd")
    pin(c, 3, db.Box(X(1, 44000), bottom, X(1, 46000), bottom + 2000), "vss")
    c.transform(db.Trans(0, -bottom))
    return c


# AMPLIFIER CORE
# The blocks are stacked with routing channels between them: miller_trim at the bottom, then
# class_ab_output, then folded_cascode. Every block has its p side on the left. Joining wires run
# as Metal3 verticals and Metal4 horizontals in the channels and in the corridors left and right
# of class_ab_output, where the low nodes go down to the Miller capacitors.


def block_pins(cell):
    """Centre of each labelled pin of a block, read before the block's labels are removed."""
    found = {}
    for spec in METAL.values():
        for text in cell.shapes(LY.layer(spec[0], 25)).each():
            t = text.text
            found[t.string] = db.Point(t.x, t.y)
    return found


def unlabel(cell):
    """Drops a block's pin shapes and labels, so that only the core's own ports are named."""
    for spec in METAL.values():
        for datatype in (2, 25):
            cell.shapes(LY.layer(spec[0], datatype)).clear()


def draw_amplifier():
    blocks = {"miller_trim": draw_miller_trim(), "class_ab_output": draw_class_ab_output(),
              "folded_cascode": draw_folded_cascode()}
    pins = {name: block_pins(cell) for name, cell in blocks.items()}
    for cell in blocks.values():
        unlabel(cell)

    c = LY.create_cell("amplifier")
    centre = blocks["miller_trim"].bbox().width() // 2
    channel = 10000
    origin = {}
    y = 0
    for name in ("miller_trim", "class_ab_output", "folded_cascode"):
        cell = blocks[name]
        origin[name] = db.Vector(centre - cell.bbox().width() // 2, y)
        c.insert(db.CellInstArray(cell.cell_index(), db.Trans(origin[name])))
        y += cell.bbox().height() + channel

    def at(name, net):
        return pins[name][net] + origin[name]

    def jog(a, b, y, net_width=300):
        """Metal3 from a to height y, Metal4 across, and Metal3 on to b. Ends less than 1 um apart
        cross on Metal3, since their two vias would be too close."""
        near = abs(a.x - b.x) < 1000
        vwire(c, 3, a.x, min(a.y, y) - 150, max(a.y, y) + 150, net_width)
        hwire(c, 3 + (not near), min(a.x, b.x) - 190, max(a.x, b.x) + 190, y, net_width)
        vwire(c, 3, b.x, min(b.y, y) - 150, max(b.y, y) + 150, net_width)
        for x in () if near else (a.x, b.x):
            via(c, x, y, 3, 4)

    def across(a, x):
        """Metal4 from just outside a side pin straight out to the Metal3 line at x."""
        out = a.x - 900 if x < a.x else a.x + 900     # clear of the block's own vias behind the pin
        hwire(c, 3, min(a.x, out), max(a.x, out), a.y, PAD[3])
        via(c, out, a.y, 3, 4)
        hwire(c, 4, min(out, x) - 190, max(out, x) + 190, a.y, 300)
        via(c, x, a.y, 3, 4)

    mt, ab, fc = "miller_trim", "class_ab_output", "folded_cascode"
    below_ab = origin[ab].y - channel        # top of miller_trim
    below_fc = origin[fc].y - channel        # top of class_ab_output
    above_fc = origin[fc].y + blocks[fc].bbox().height()
    left_x, right_x = origin[ab].x, origin[ab].x + blocks[ab].bbox().width()
    width = blocks[mt].bbox().width()

    # CHANNEL BETWEEN THE FIRST STAGE AND THE OUTPUT STAGE
    jog(at(fc, "high_p"), at(ab, "high_p"), below_fc + 1600)
    jog(at(fc, "high_n"), at(ab, "high_n"), below_fc + 1600)
    jog(at(fc, "low_p"), at(ab, "low_p"), below_fc + 3100)
    jog(at(fc, "low_n"), at(ab, "low_n"), below_fc + 3100)
    jog(at(fc, "vcas"), at(ab, "vfn"), below_fc + 4600)

    # LOW NODES DOWN TO THE MILLER CAPACITORS
    low_x = {"p": left_x - 3000, "n": right_x + 3300}
    for side in "pn":
        top = db.Point(low_x[side], below_fc + 3100)
        hwire(c, 4, min(top.x, at(ab, f"low_{side}").x) - 190, max(top.x, at(ab, f"low_{side}").x) + 190, top.y, 300)
        via(c, top.x, top.y, 3, 4)
        jog(top, at(mt, f"low_{side}"), below_ab + 5600)

    # OUTPUTS DOWN TO THE MILLER CAPACITORS
    jog(at(ab, "outp"), at(mt, "outp"), below_ab + 7600)
    jog(at(ab, "outn"), at(mt, "outn"), below_ab + 7600)

    # SUPPLIES
    # vdd runs down the left corridor and across the lower channel to the right corridor, where
    # vss runs beside it.
    vdd_x, vss_x, vdd_right_x = left_x - 1300, width + 2500, width + 4500
    pd_c_x, pd_t_x = left_x - 4500, width + 6500
    vdd_top = above_fc + 1500
    fc_vdd = at(fc, "vdd")
    vwire(c, 3, fc_vdd.x, fc_vdd.y, vdd_top + 150, 600)
    via(c, fc_vdd.x, vdd_top, 3, 4)
    hwire(c, 4, vdd_x - 300, fc_vdd.x + 300, vdd_top, 600)
    via(c, vdd_x, vdd_top, 3, 4)
    vwire(c, 3, vdd_x, below_ab + 3000, vdd_top + 300, 600)
    hwire(c, 4, vdd_x - 300, vdd_right_x + 300, below_ab + 3000, 600)
    via(c, vdd_x, below_ab + 3000, 3, 4)
    via(c, vdd_right_x, below_ab + 3000, 3, 4)
    vwire(c, 3, vdd_right_x, at(mt, "vdd").y - 300, below_ab + 3300, 600)
    across(at(mt, "vdd"), vdd_right_x)
    across(at(ab, "vdd"), vdd_x)
    fc_vss = at(fc, "vss")
    vss_top = below_fc + 6100
    vwire(c, 3, fc_vss.x, vss_top - 150, fc_vss.y, 600)
    via(c, fc_vss.x, vss_top, 3, 4)
    hwire(c, 4, fc_vss.x - 300, vss_x + 300, vss_top, 600)
    via(c, vss_x, vss_top, 3, 4)
    vwire(c, 3, vss_x, at(mt, "vss").y - 300, vss_top + 300, 600)
    across(at(mt, "vss"), vss_x)
    across(at(ab, "vss"), vss_x)

    # SLEEP CONTROLS
    # pd_c comes up the far left and pd_t up the far right, over the top of the first stage.
    for net, x, y in (("pd_c", pd_c_x, above_fc + 3000), ("pd_t", pd_t_x, above_fc + 4500)):
        across(at(ab, net), x)
        vwire(c, 3, x, at(ab, net).y - 150, y + 150)
        via(c, x, y, 3, 4)
        hwire(c, 4, min(x, at(fc, net).x) - 190, max(x, at(fc, net).x) + 190, y, 300)
        via(c, at(fc, net).x, y, 3, 4)
        vwire(c, 3, at(fc, net).x, at(fc, net).y, y + 150)

    # PORTS
    ports = {"inp": (fc, "inp"), "inn": (fc, "inn"), "cmc": (fc, "cmc"), "rst_t": (fc, "rst_t"),
             "rst_c": (fc, "rst_c"), "pd_t": (fc, "pd_t"), "pd_c": (fc, "pd_c"), "isnk_fc": (fc, "vbp"),
             "isrc_fc": (fc, "vbn"), "isnk_ab": (ab, "vfp_in"), "isrc_ab": (ab, "vfn_in"),
             "trim0": (mt, "trim0"), "trim1": (mt, "trim1"), "trim2": (mt, "trim2"),
             "outp": (mt, "outp"), "outn": (mt, "outn"), "vdd": (fc, "vdd"), "vss": (fc, "vss")}
    for port, (name, net) in ports.items():
        p = at(name, net)
        pin(c, 3, db.Box(p.x - 150, p.y - 150, p.x + 150, p.y + 150), port)
    return c


if __name__ == "__main__":
    # --block NAME draws one block alone
    args = sys.argv[1:]
    draw = draw_amplifier
    if args[:1] == ["--block"]:
        draw = {"folded_cascode": draw_folded_cascode, "class_ab_output": draw_class_ab_output,
                "miller_trim": draw_miller_trim}[args[1]]
        args = args[2:]
    out = args[0] if args else "build/layout/amplifier.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    draw()
    LY.write(out)
