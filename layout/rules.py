import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH_UM = 20.0

# (name, layer, wider than um, run above um, space um)
WIDE_SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{rule}", (layer, 0), width, run, space)
    for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(RuntimeError):
    pass


def region(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    """A 256-gon drawn around a circle of the radius, so it reaches at most 0.01 % past it."""
    sides = 256
    outer = radius / math.cos(math.pi / sides)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / sides)),
                                round(outer * math.sin(2 * math.pi * (k + 0.5) / sides))) for k in range(sides)])


def untied_nplus(layout):
    """Parts of N+ Activ outside every NWell that lie farther than 20 um from a substrate tie (LU.b)."""
    activ, psd, nwell = (region(layout, spec) for spec in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return nplus
    reach = round(TIE_REACH_UM / layout.dbu)
    covered = ties.minkowski_sum(disc(reach)).merged() if not ties.is_empty() else db.Region()
    return nplus - covered


def wide_spacing_errors(layout, spec, width_um, run_um, space_um):
    """Edge pairs closer than the space, where one edge bounds a part wider than the width and the
    two run side by side for more than the run."""
    metal = region(layout, spec)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = math.floor(width_um / dbu / 2) + 1
    wide = metal.sized(-half, -half, 2).sized(half, half, 2) & metal
    border = wide.edges() & metal.edges()
    run = round(run_um / dbu)
    pairs = metal.space_check(round(space_um / dbu), False, db.Metrics.Projection, None, run + 1, None)
    errors = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([edge]) & border
            if any(_projection(part, other) > run for part in on_wide.each()):
                errors.append(pair)
                break
    return errors


def _projection(edge, other):
    """Length of the part of edge that lies beside other, both being parallel or nearly so."""
    direction = db.DVector(edge.d()) / edge.length()
    start = lambda point: (db.DVector(point - edge.p1)).sprod(direction)
    a = sorted((0.0, edge.length()))
    b = sorted((start(other.p1), start(other.p2)))
    return max(0.0, min(a[1], b[1]) - max(a[0], b[0]))


def check(path):
    """Every violation found, as (rule, where in um) pairs."""
    layout = db.Layout()
    layout.read(path)
    if layout.top_cell() is None:
        raise RuleError(f"{path} has no single top cell")
    found = []
    for poly in untied_nplus(layout).each():
        box = poly.bbox().to_dtype(layout.dbu)
        found.append(("LU.b", f"N+ Activ farther than {TIE_REACH_UM:g} um from a substrate tie at {box}"))
    for name, spec, width, run, space in WIDE_SPACING:
        for pair in wide_spacing_errors(layout, spec, width, run, space):
            box = pair.bbox().to_dtype(layout.dbu)
            found.append((name, f"space below {space} um beside a line wider than {width} um at {box}"))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        found = check(argv[1])
    except (RuntimeError, OSError) as problem:
        print(f"layout rules could not run: {problem}", file=sys.stderr)
        return 2
    for rule, where in found:
        print(f"{rule}: {where}")
    print(f"layout rules: {len(found)} violations of LU.b and the wide-metal spacing rules in {argv[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
