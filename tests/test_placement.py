import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "amplifier.py"
FAULTS = ROOT / "tests" / "faults"
TOLERANCE = 0.005                                    # um, half the 10 nm grid of a centre

Finger = namedtuple("Finger", "kind x s g d island y")


def build(script, block, folder):
    """Writes one block of the layout script into folder and returns the GDS."""
    out = Path(folder) / f"{block}.gds"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    run = subprocess.run([sys.executable, str(script), "--block", block, str(out)], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0 and out.exists(), run.stderr[-2000:]
    return out


class Extracted:
    """KLayout's flat netlist of a block, every finger a device, with nets named by the pin labels."""

    def __init__(self, gds, block):
        layout = db.Layout()
        layout.read(str(gds))
        cell = layout.cell(block)
        assert cell is not None, f"no cell {block} in {gds}"
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def layer(number):
            return l2n.make_layer(layout.layer(number, 0), f"layer{number}")

        activ, gatpoly, cont, nwell, polyres = (layer(n) for n in (1, 5, 6, 31, 128))
        numbers = (8, 10, 30, 50, 67, 126)
        self.metal = dict(zip(numbers, (layer(n) for n in numbers)))
        vias = [layer(n) for n in (19, 29, 49, 66, 125)]
        self.mim, vmim = layer(36), layer(129)

        # devices, with the resistor bodies cut out of the poly
        poly = gatpoly - polyres
        gate, diffusion = poly & activ, activ - poly
        pdiff, ndiff = diffusion & nwell, diffusion - nwell
        for name, terminals, channel in (("PMOS", pdiff, gate & nwell), ("NMOS", ndiff, gate - nwell)):
            l2n.register(terminals, name + "_sd")
            l2n.register(channel, name + "_gate")
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor(name), {"SD": terminals, "G": channel, "P": poly})
        l2n.register(poly, "poly")

        # connectivity, the top plates through Vmim
        for shapes in [poly, pdiff, ndiff, cont, self.mim, vmim, *self.metal.values(), *vias]:
            l2n.connect(shapes)
        for shapes in (poly, pdiff, ndiff):
            l2n.connect(shapes, cont)
        l2n.connect(cont, self.metal[8])
        for lower, via, upper in zip(numbers, vias, numbers[1:]):
            l2n.connect(self.metal[lower], via)
            l2n.connect(via, self.metal[upper])
        l2n.connect(self.mim, vmim)
        l2n.connect(vmim, self.metal[126])
        for number in numbers:
            l2n.connect(self.metal[number], l2n.make_text_layer(layout.layer(number, 25), f"text{number}"))
        l2n.extract_netlist()
        netlist = l2n.netlist()
        netlist.flatten()
        self.circuit = netlist.circuit_by_name(block)

        islands = list(db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged().each())
        self.fingers = []
        for device in self.circuit.each_device():
            where = device.trans.disp
            point = db.Point(round(where.x * 1000), round(where.y * 1000))
            island = next(k for k, polygon in enumerate(islands) if polygon.inside(point))
            nets = {t.name: self.name(device.net_for_terminal(t.id())) for t in device.device_class().terminal_definitions()}
            self.fingers.append(Finger(device.device_class().name, where.x, nets["S"], nets["G"], nets["D"], island, where.y))

    @staticmethod
    def name(net):
        return net.name or net.expanded_name()

    def probe(self, layer, x, y):
        net = self.l2n.probe_net(layer, db.DPoint(x, y))
        assert net is not None, f"nothing at ({x:.2f}, {y:.2f})"
        return self.name(net)


def dummy(finger):
    return finger.s == finger.g == finger.d


def row(extracted, members):
    """Every finger on the Activ islands of members, left to right."""
    islands = {f.island for f in members}
    return sorted((f for f in extracted.fingers if f.island in islands), key=lambda f: f.x)


def centroid(fingers):
    return sum(f.x for f in fingers) / len(fingers)


def row_problems(fingers, label):
    """Placement faults of a matched row: label gives 'a' or 'b' for the two devices, 'D' for a dummy."""
    names = "".join(label(f) for f in fingers)
    found = []
    if set(names) - set("abD"):
        found.append(f"a device of neither side sits in the row: {names}")
    if not (names.startswith("D") and names.endswith("D")):
        found.append(f"the row {names} does not end in dummies")
    for end, neighbour in ((fingers[0], fingers[1]), (fingers[-1], fingers[-2])):
        if end.island != neighbour.island:
            found.append(f"the dummy at {end.x:.2f} um is not on the diffusion of its neighbour")
    a, b = ([f for f in fingers if label(f) == side] for side in "ab")
    if not a or len(a) != len(b):
        found.append(f"{len(a)} and {len(b)} fingers in {names}")
    elif abs(centroid(a) - centroid(b)) > TOLERANCE:
        found.append(f"centroids {centroid(a) - centroid(b):+.3f} um apart in {names}")
    if names != names[::-1]:
        found.append(f"the row {names} is not its own mirror image")
    return found


def stack_problems(fingers, label):
    """Placement faults of a matched pair drawn in one or more rows, top row first: each row as
    row_problems has it (so each row holds as many fingers of one device as of the other, and the
    rows share one centroid), and each lower row the row above it with the sides swapped."""
    rows = {}
    for f in fingers:
        rows.setdefault(round(f.y, 3), []).append(f)
    rows = [sorted(r, key=lambda f: f.x) for _, r in sorted(rows.items(), reverse=True)]
    found = [p for r in rows for p in row_problems(r, label)]
    names = ["".join(map(label, r)) for r in rows]
    swapped = str.maketrans("ab", "ba")
    found += [f"row {k + 2} reads {lower}, not row {k + 1} ({upper}) with the sides swapped"
              for k, (upper, lower) in enumerate(zip(names, names[1:])) if lower != upper.translate(swapped)]
    return found


# FOLDED CASCODE

@pytest.fixture(scope="module")
def first_stage(tmp_path_factory):
    return Extracted(build(SCRIPT, "folded_cascode", tmp_path_factory.mktemp("folded_cascode")), "folded_cascode")


def pair_row(extracted):
    inputs = [f for f in extracted.fingers if f.g in ("inp", "inn")]
    assert len({f.g for f in inputs}) == 2, "the input gates are not labelled inp and inn"
    return row(extracted, inputs)


def pair_label(finger):
    return "D" if dummy(finger) else {"inp": "a", "inn": "b"}.get(finger.g, "?")


def test_input_pair_order(first_stage):
    fingers = pair_row(first_stage)
    assert "".join(map(pair_label, fingers)) == "DabbaD"
    assert row_problems(fingers, pair_label) == []
    assert len({f.island for f in fingers}) == 1, "the pair and its dummies are not on one Activ"
    pitches = {round(b.x - a.x, 3) for a, b in zip(fingers, fingers[1:])}
    assert len(pitches) == 1, f"gate pitches {sorted(pitches)} um"


def folds(extracted):
    """fold_p and fold_n: the drains of the inp and inn fingers, away from the shared tail."""
    inputs = [f for f in extracted.fingers if f.g in ("inp", "inn")]
    tail = set.intersection(*({f.s, f.d} for f in inputs))
    assert len(tail) == 1, f"the input fingers share {tail}"
    found = {}
    for f in inputs:
        found.setdefault(f.g, set()).update({f.s, f.d} - tail)
    assert all(len(nets) == 1 for nets in found.values()), found
    return found["inp"].pop(), found["inn"].pop()


def side_label(a, b):
    def label(finger):
        if dummy(finger):
            return "D"
        ends = {finger.s, finger.d}
        return "a" if a in ends and b not in ends else "b" if b in ends and a not in ends else "?"
    return label


def sink_row(extracted):
    fold_p, fold_n = folds(extracted)
    sinks = [f for f in extracted.fingers if f.kind == "NMOS" and f.g == "vbn" and {fold_p, fold_n} & {f.s, f.d}]
    assert sinks, "no nmos on vbn drains a fold node"
    return row(extracted, sinks), side_label(fold_p, fold_n)


def top_source_row(extracted):
    """The top sources drain into the sources of the pmos cascodes, whose drains are high_p and high_n."""
    cascodes = [f for f in extracted.fingers if f.kind == "PMOS" and len({f.s, f.d} & {"high_p", "high_n"}) == 1]
    tops = {}
    for f in cascodes:
        side = ({f.s, f.d} & {"high_p", "high_n"}).pop()
        tops.setdefault(side, set()).update({f.s, f.d} - {side})
    assert all(len(nets) == 1 for nets in tops.values()) and len(tops) == 2, tops
    top_p, top_n = tops["high_p"].pop(), tops["high_n"].pop()
    sources = [f for f in extracted.fingers if f.kind == "PMOS" and not dummy(f) and f not in cascodes
               and {top_p, top_n} & {f.s, f.d}]
    assert sources, "no pmos drains a top node"
    return row(extracted, sources), side_label(top_p, top_n)


@pytest.mark.parametrize("find", [sink_row, top_source_row], ids=["sinks", "top_sources"])
def test_matched_row(first_stage, find):
    fingers, label = find(first_stage)
    assert stack_problems(fingers, label) == []


def test_sinks_fold_into_two_rows(first_stage):
    fingers, label = sink_row(first_stage)
    heights = sorted({round(f.y, 3) for f in fingers})
    assert len(heights) == 2, f"the sinks lie in rows at {heights} um"


def test_pair_wired_abab_fails(first_stage):
    fingers = pair_row(first_stage)
    swapped = [fingers[0], fingers[2], fingers[1]] + fingers[3:]
    slipped = [f._replace(x=g.x) for f, g in zip(swapped, fingers)]
    assert "".join(map(pair_label, slipped)) == "DbabaD"
    assert any("centroid" in p for p in row_problems(slipped, pair_label))


@pytest.mark.parametrize("folding", [
    '"sink": (48, 1, 24), "casn": (32, 0.5, 16), "cmo": (64, 0.5, 16), "casp": (32, 0.5, 8), "rsink": None, "rcmo": None',
    '"sink": (28, 1, 14), "casn": (16, 0.5, 8), "cmo": (32, 0.5, 8), "casp": (16, 0.5, 4), "rsink": None, "rcmo": None',
    '"sink": (32, 1, 16), "casn": (20, 0.5, 10), "cmo": (40, 0.5, 10), "casp": (24, 0.5, 6), "rsink": (6, 25), "rcmo": (4, 29)',
    '"sink": (30, 1, 15), "casn": (16, 0.5, 8), "cmo": (36, 0.5, 9), "casp": (16, 0.5, 4), "rsink": (7, 29), "rcmo": (4, 29)',
], ids=["two_rows", "no_resistors", "wider", "odd_ng"])
def test_resized_stack_keeps_its_placement(tmp_path, folding):
    copy = tmp_path / "amplifier.py"
    text, count = re.subn(r"^FOLDING = \{.*?^\}", "FOLDING = {" + folding + "}", SCRIPT.read_text(), flags=re.S | re.M)
    assert count == 1, "no FOLDING table in the layout script"
    copy.write_text(text)
    extracted = Extracted(build(copy, "folded_cascode", tmp_path), "folded_cascode")
    for find in (sink_row, top_source_row):
        assert stack_problems(*find(extracted)) == []
    assert "".join(map(pair_label, pair_row(extracted))) == "DabbaD"


# MILLER TRIM

def expected_units():
    """Units of each bit and side in the schematic, named xcu<bit><k>_<side>."""
    text = (ROOT / "circuit" / "miller_trim.spice").read_text()
    found = {}
    for bit, side in re.findall(r"^xcu(\d)\d+_([pn])\s", text, re.M):
        found[int(bit), side] = found.get((int(bit), side), 0) + 1
    assert found, "no unit capacitors in circuit/miller_trim.spice"
    return found


def trim_units(extracted):
    """Grid position (row from the top, column from the left) of every unit capacitor, with the side
    of its top plate and the bit and side that its bottom plate reaches through the switches."""
    units = [p.bbox() for p in extracted.mim.merged().each()]
    size = min(max(u.width(), u.height()) for u in units)
    units = [u for u in units if max(u.width(), u.height()) == size]
    xs = sorted({u.center().x for u in units})
    ys = sorted({u.center().y for u in units}, reverse=True)
    found = {}
    for u in units:
        x, y = u.center().x / 1000, u.center().y / 1000
        top = extracted.probe(extracted.mim, x, y)
        bottom = extracted.probe(extracted.metal[67], x, y)
        bits, sides = set(), set()
        for f in extracted.fingers:
            ends = {f.s, f.d}
            if bottom in ends:
                bits |= {int(m[1]) for m in [re.fullmatch(r"trim(\d)", f.g)] if m}
                sides |= {net[-1] for net in ends & {"outp", "outn"}}
        found[ys.index(u.center().y), xs.index(u.center().x)] = (top, bottom, bits, sides)
    return found, len(ys), len(xs)


def trim_problems(extracted):
    units, rows, columns = trim_units(extracted)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    placed, found = {}, []
    for (i, j), (top, bottom, bits, sides) in sorted(units.items()):
        if top == bottom == "vss":
            continue
        if len(bits) != 1 or len(sides) != 1:
            found.append(f"unit ({i}, {j}): its bottom plate reaches bits {sorted(bits)} on sides {sorted(sides)}")
            continue
        side = sides.pop()
        if top != "out" + side:
            found.append(f"unit ({i}, {j}): top plate on {top}, bottom plate on the {side} side")
        placed.setdefault((bits.pop(), side), []).append((i, j))
    for (bit, side), count in sorted(expected_units().items()):
        here = placed.get((bit, side), [])
        if len(here) != count:
            found.append(f"bit {bit} {side}: {len(here)} units, the schematic has {count}")
        elif count > 1:
            mean = tuple(sum(k) / count for k in zip(*here))
            if mean != centre:
                found.append(f"bit {bit} {side}: centroid at {mean}, the array centre is {centre}")
        if side == "p" and sorted((i, columns - 1 - j) for i, j in placed.get((bit, "n"), [])) != sorted(here):
            found.append(f"bit {bit}: p units {sorted(here)} are not the mirror images of the n units")
    return found


@pytest.fixture(scope="module")
def trim_bank(tmp_path_factory):
    return Extracted(build(SCRIPT, "miller_trim", tmp_path_factory.mktemp("miller_trim")), "miller_trim")


def test_trim_units(trim_bank):
    units, rows, columns = trim_units(trim_bank)
    assert (rows, columns) == (6, 6)
    assert trim_problems(trim_bank) == []


# PLANTED SLIPS
# Each patch is applied to a copy of the layout script; the block built from the copy must fail.

@pytest.mark.parametrize("patch, block, problems", [
    ("trim_unit_swapped.patch", "miller_trim", trim_problems),
    ("trim_unit_crossed.patch", "miller_trim", trim_problems),
    ("sink_rows_unswapped.patch", "folded_cascode", lambda e: stack_problems(*sink_row(e))),
])
def test_planted_slip_is_caught(tmp_path, patch, block, problems):
    copy = tmp_path / "layout" / "amplifier.py"
    copy.parent.mkdir()
    shutil.copy(SCRIPT, copy)
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert problems(Extracted(build(copy, block, tmp_path), block))
