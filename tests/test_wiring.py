import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

NETS = ["high_p", "high_n", "low_p", "low_n", "outp", "outn", "inp", "inn", "vfn", "cmc"]


def netlist(high_p_ff=30.0, coupling_af=0.0):
    lines = ["* amplifier, extracted by Magic", ".subckt amplifier inp inn outp outn vdd vss",
             "X0 outp high_p vdd vdd sg13_lv_pmos w=3u l=0.2u"]
    lines += [f"Cw{k} {net} vss 1e-15" for k, net in enumerate(NETS)]
    lines += [f"Cw20 high_p vss {high_p_ff - 1:.4f}f", f"Cw21 outp inn {coupling_af}e-18", ".ends"]
    return "\n".join(lines) + "\n"


def test_totals_add_both_ends_and_every_piece():
    total, pair = wiring.wiring(netlist(high_p_ff=42.5, coupling_af=300))
    assert total["high_p"] == pytest.approx(42.5)
    assert total["outp"] == pytest.approx(1.3)
    assert total["inn"] == pytest.approx(1.3)
    assert pair[frozenset(("outp", "inn"))] == pytest.approx(0.3)


@pytest.mark.parametrize("value, suffix, ff", [("2.5", "f", 2.5), ("250", "a", 0.25), ("0.01", "p", 10.0), ("3e-15", "", 3.0)])
def test_units(value, suffix, ff):
    assert wiring.farads(value + suffix) * 1e15 == pytest.approx(ff)


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring("Cw0 a b 3x\n")


def test_netlist_without_wiring_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring("X0 a b c d sg13_lv_nmos w=1u l=1u\n")


def run(tmp_path, text):
    path = tmp_path / "amplifier.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(path)], capture_output=True, text=True)


def test_high_node_limit(tmp_path):
    assert run(tmp_path, netlist(high_p_ff=59.9)).returncode == 0
    result = run(tmp_path, netlist(high_p_ff=60.1))
    assert result.returncode == 1 and "high_p: 60.10 fF" in result.stdout


def test_missing_net_fails(tmp_path):
    text = "\n".join(line for line in netlist().splitlines() if " cmc " not in line)
    result = run(tmp_path, text)
    assert result.returncode == 2 and "cmc" in result.stderr
