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


def via(cell, x, y, lo, hi):
    """A stack of vias centred on (x, y) from metal lo to metal hi, with a square pad on each metal."""
    for n in range(lo, hi):
        s = VIA_SIZE[n] // 2
        box(cell, VIA[n], x - s, y - s, x + s, y + s)
    for n in range(lo, hi + 1):
        p = PAD[n] // 2
        if n == lo == 1 or n == hi == 1:
            p = PAD[1] // 2
        box(cell, METAL[n], x - p, y - p, x + p, y + p)


def pin(cell, metal, b, net):
    """Port shape and its label on the metal's pin and text purposes."""
    num = METAL[metal][0]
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
    x0 = min(g.left for g in m.gates)
    x1 = max(g.right for g in m.gates)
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
    idx = {"even": range(0, len(m.strips), 2), "odd": range(1, len(m.strips), 2)}.get(which, which)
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
    """Places another kit PCell (rppd, rhigh, cmim) with its origin at (x, y)."""
    pc = LY.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(rot, False, x, y)))
    return pc


# DEMONSTRATION (to be replaced by the blocks)


def demo():
    c = LY.create_cell("demo")
    n = mos(c, "nmos", 0, 0, 4, 0.5, 4)          # 4 fingers: strips 0..4
    g = gate_bar(c, n)
    strap(c, n, "even", 230)                      # sources
    strap(c, n, "odd", 770)                       # drains
    t = tap(c, -300, -1500, 4000, -1000)
    via(c, 200, 230, 2, 4)
    via(c, g.center().x, g.center().y, 1, 3)
    pin(c, 3, db.Box(g.center().x - 150, g.center().y - 150, g.center().x + 150, g.center().y + 150), "g")
    pin(c, 2, db.Box(n.x(1) - 100, 670, n.x(1) + 100, 870), "d")
    pin(c, 4, db.Box(100, 130, 300, 330), "s")
    pin(c, 1, t, "vss")
    p = mos(c, "pmos", 0, 4000, 2, 0.3, 2)       # a pmos in its own well
    gp = gate_bar(c, p, "bottom")
    strap(c, p, "odd", 5000)
    box(c, NWELL, -600, 3000, 4000, 7600)
    tw = tap(c, -300, 6500, 3500, 7000, well=True)
    via(c, p.x(0), 4500, 1, 2)
    vwire(c, 1, p.x(0), 4300, 6600, 160)
    vwire(c, 1, p.x(2), 4300, 6600, 160)
    pin(c, 1, tw, "vdd")
    pin(c, 1, gp, "gp")
    pin(c, 2, db.Box(p.x(1) - 100, 4900, p.x(1) + 100, 5100), "dp")
    pcell(c, "rppd", 6000, 0, w="0.5u", l="29u")
    pcell(c, "cmim", 8000, 0, w="8.16u", l="8.16u")
    return c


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

    def wide_bar(m, side="top"):
        """gate_bar carried past its end contacts, which overhang gates shorter than 0.3 um."""
        bar = gate_bar(c, m, side)
        edge = m.act.top if side == "top" else m.act.bottom
        sign = 1 if side == "top" else -1
        box(c, GATPOLY, bar.left - 150, edge + sign * 150, bar.right + 150, edge + sign * 450)
        return box(c, METAL[1], bar.left - 150, bar.bottom, bar.right + 150, bar.top)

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
        box(c, METAL[3], x0, y - size // 2, x1, y + size // 2)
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
            bar = wide_bar(m)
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
        wide_bar(op)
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


def gate_bar_padded(cell, m, side="top"):
    """gate_bar() with poly and Metal1 carried 100 nm past the outer contacts, which stick out of
    the bar's ends on short multi-finger gates."""
    bar = gate_bar(cell, m, side)
    sign = 1 if side == "top" else -1
    edge = m.act.top if side == "top" else m.act.bottom
    box(cell, GATPOLY, bar.left - 100, edge + sign * 150, bar.right + 100, edge + sign * 450)
    return box(cell, METAL[1], bar.left - 100, bar.bottom, bar.right + 100, bar.top)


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
    for j, gaps in ((-1, (1, 3)), (4, (0, 2, 4))):
        for k in gaps:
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
    track = {"vdd": 81900, "vss": 82500, "plate0_n": 83100, "plate1_n": 83700, "plate2_n": 84300,
             "outp": 84900, "outn": 84900, "plate2_p": 85500, "plate1_p": 86100, "plate0_p": 86700,
             "z_p": 87300, "z_n": 87300}
    gate_n = {"trim0": 90000, "trim1": 90600, "trim2": 91200,
              "trim0_b": 91800, "trim1_b": 92400, "trim2_b": 93000}
    gate_p = {"trim0": 79400, "trim1": 78800, "trim2": 78200}

    def port(b, net):
        box(c, METAL[3], b.left, b.bottom, b.right, b.top)
        pin(c, 3, b, net)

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
                on(gate_n[net], net, gate_stub(c, gate_bar_padded(c, m, "top"), gate_n[net]))
            else:
                on(gate_p[net], net, gate_stub(c, gate_bar_padded(c, m, "bottom"), gate_p[net]))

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
        on(gate_n[net], net, gate_stub(c, gate_bar_padded(c, n, "top"), gate_n[net]))
        on(gate_p[net], net, gate_stub(c, gate_bar_padded(c, p, "bottom"), gate_p[net]))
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
        port(db.Box(0, y - 250, x + 190, y + 250), net)

    for (y, net), xs in taps.items():
        hwire(c, 2, min(xs) - 300, max(xs) + 300, y)

    # PINS
    for net, x in (("low_p", lowx["p"]), ("outp", spine["p"]), ("outn", spine["n"]), ("low_n", lowx["n"])):
        port(db.Box(x - 300, top - 600, x + 300, top), net)
    via(c, width - 800, y_ptap + 250, 1, 3)
    via(c, width - 800, y_ntap + 250, 1, 3)
    port(db.Box(width - 1000, top - 2000, width, top), "vss")
    port(db.Box(width - 1000, y_ntap - 750, width, y_ntap + 1250), "vdd")

    bounds = c.bbox()
    c.transform(db.Trans(-bounds.left, -bounds.bottom))
    return c


if __name__ == "__main__":
    args = sys.argv[1:]
    block = None
    if args[:1] == ["--block"]:
        block, args = args[1], args[2:]
    out = args[0] if args else "build/layout/amplifier.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    if block is None:
        top = demo()
        LY.write(out)
    else:
        top = globals()["draw_" + block]()
        LY.write(out)
