import pytest

from measure.leakage import LeakageError, flatten, leakage_paths, read_show, supply_rails

CELLS = """\
* blocks
.subckt block vdd vss pd_t pd_c out
xhead rail pd_t vdd vdd sg13_lv_pmos w=4u l=0.35u  ; header on a shared rail
xp1 out gate rail rail sg13_lv_pmos w=1u l=0.13u
xp2 gate gate rail rail sg13_lv_pmos w=1u l=0.13u
xhs branch pd_t vdd vdd sg13_lv_pmos w=1u l=0.13u  $ switch of one branch
xp3 mid pd_c branch vdd sg13_lv_pmos w=1u l=0.13u
xn1 out pd_c vss vss sg13_lv_nmos
+ w=1u l=0.13u
xn2 mid gate vss vss sg13_lv_nmos w=1u l=0.13u
xc out vss cap_cmim w=10u l=10u
.ends block
"""

DECK = """\
test deck
.include cells.spice
vsupply supply 0 1.2
rsupply supply vdd 1
xdut vdd 0 pd pd_c out block
xload out 0 cap_cmim w=10u l=10u
.control
xnot a control line
.endc
.end
"""

CURRENTS = {
    "xdut.xhead": 9e-9, "xdut.xp1": 4e-9, "xdut.xp2": 5e-9, "xdut.xhs": 3e-9,
    "xdut.xp3": 3e-9, "xdut.xn1": 4e-9, "xdut.xn2": 1e-12,
}


def show_text(currents, unreadable=()):
    lines = ["rsupply:", "    model              = R", "        ide             ?????????"]
    for path, value in currents.items():
        cell = "sg13_lv_nmos" if path.rsplit(".", 1)[-1].startswith("xn") else "sg13_lv_pmos"
        lines += [f"n.{path}.n{cell}:", f"    model              = {path}:{cell[:-4]}g2_psp"]
        lines.append("        ide             ?????????" if path in unreadable else f"        ide           {-value:g}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    return tmp_path / "run.sp"


def test_flatten_maps_ports_and_local_nets(deck):
    devices = {device.path: device for device in flatten(deck)}
    assert sorted(devices) == sorted(CURRENTS)
    assert devices["xdut.xhead"].terminals == ("xdut.rail", "pd", "vdd", "vdd")
    assert devices["xdut.xn1"].terminals == ("out", "pd_c", "0", "0")


def test_a_header_on_a_shared_rail_extends_the_supply(deck):
    devices = flatten(deck)
    rails, headers = supply_rails(devices, "vdd")
    assert rails == {"vdd", "xdut.rail"}
    assert [device.path for device in headers] == ["xdut.xhead"]


def test_largest_path_in_both_orders(deck, tmp_path):
    devices = flatten(deck)
    (tmp_path / "drain.txt").write_text(show_text(CURRENTS))
    paths, headers = leakage_paths(devices, read_show(tmp_path / "drain.txt"))
    assert paths[0] == ("xdut.xp2", pytest.approx(5e-9))
    assert headers == [("xdut.xhead", pytest.approx(9e-9))]
    assert "xdut.xn2" not in dict(paths) and "xdut.xhead" not in dict(paths)

    swapped = dict(CURRENTS, **{"xdut.xp2": 4e-9, "xdut.xp1": 5e-9})
    (tmp_path / "drain.txt").write_text(show_text(swapped))
    paths, _ = leakage_paths(devices, read_show(tmp_path / "drain.txt"))
    assert paths[0] == ("xdut.xp1", pytest.approx(5e-9))


def test_a_single_branch_switch_is_a_path(deck, tmp_path):
    currents = dict(CURRENTS, **{"xdut.xhs": 7e-9})
    (tmp_path / "drain.txt").write_text(show_text(currents))
    paths, _ = leakage_paths(flatten(deck), read_show(tmp_path / "drain.txt"))
    assert paths[0] == ("xdut.xhs", pytest.approx(7e-9))


@pytest.mark.parametrize("currents, unreadable", [
    ({key: value for key, value in CURRENTS.items() if key != "xdut.xp3"}, ()),
    (CURRENTS, ("xdut.xp1",)),
    (CURRENTS, ("xdut.xhead",)),
])
def test_an_unreadable_device_fails(deck, tmp_path, currents, unreadable):
    (tmp_path / "drain.txt").write_text(show_text(currents, unreadable))
    with pytest.raises(LeakageError):
        leakage_paths(flatten(deck), read_show(tmp_path / "drain.txt"))


@pytest.mark.parametrize("text", [
    "n.x1.nsg13_lv_nmos:\n        ide           abc\n",
    "n.x1.nsg13_lv_nmos:\n        ide           nan\n",
    "        ide           1e-9\n",
    "n.x1.nsg13_lv_nmos:\n        vds           1.2\n",
    "n.x1.nsg13_lv_nmos:\n        ide 1e-9\nn.x1.nsg13_lv_nmos:\n        ide 1e-9\n",
    "",
])
def test_a_garbled_show_file_fails(tmp_path, text):
    (tmp_path / "drain.txt").write_text(text)
    with pytest.raises(LeakageError):
        read_show(tmp_path / "drain.txt")


def test_missing_files_fail(tmp_path):
    with pytest.raises(LeakageError):
        read_show(tmp_path / "drain.txt")
    with pytest.raises(LeakageError):
        flatten(tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(LeakageError):
        flatten(tmp_path / "run.sp")


@pytest.mark.parametrize("old, new", [
    ("cap_cmim w=10u l=10u\n.ends", "mystery_cell w=10u l=10u\n.ends"),
    ("xdut vdd 0 pd pd_c out block", "xdut vdd 0 pd out block"),
    ("xn2 mid gate vss vss sg13_lv_nmos", "xn2 mid gate vss sg13_lv_nmos"),
    (".ends block\n", ""),
])
def test_a_netlist_that_cannot_be_read_fails(tmp_path, old, new):
    (tmp_path / "cells.spice").write_text(CELLS.replace(old, new))
    (tmp_path / "run.sp").write_text(DECK.replace(old, new))
    with pytest.raises(LeakageError):
        flatten(tmp_path / "run.sp")
