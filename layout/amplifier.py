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


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/amplifier.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    top = demo()
    LY.write(out)
