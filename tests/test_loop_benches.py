import numpy as np
import pytest

from bench import loop as differential
from bench.post import loop as post
from bench.spice import BenchError
from measure.loop import LoopError, LoopResult, phase_margin

FREQ = np.logspace(1, 9, 161)


def two_pole(pole2, gain=1e4, pole1=1e3):
    return gain / ((1 + 1j * FREQ / pole1) * (1 + 1j * FREQ / pole2))


def write_ratio(path, name, ratio):
    rows = [f" frequency {name} {name}"]
    rows += [f" {f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in zip(FREQ, ratio)]
    path.write_text("\n".join(rows) + "\n")


def write_code(folder, code, loop, phase="hold"):
    # a huge current ratio makes the double injection return the voltage ratio itself
    write_ratio(folder / f"tv_{phase}_{code}", "tv", loop)
    write_ratio(folder / f"ti_{phase}_{code}", "ti", np.full(FREQ.shape, 1e12 + 0j))


def result(margin):
    return LoopResult(margin, 1e7, 1e4, ((1e7, margin),))


# COMMON-MODE LOOP, EVERY CODE
def test_worst_code_in_both_orders():
    margins = {0: 70.0, 3: 55.0, 7: 90.0}
    assert post.worst_code({code: result(value) for code, value in margins.items()}) == 3
    assert post.worst_code({code: result(margins[code]) for code in reversed(list(margins))}) == 3


def test_worst_code_needs_results():
    with pytest.raises(LoopError):
        post.worst_code({})


def test_code_margin_reads_its_own_files(tmp_path):
    write_code(tmp_path, 2, two_pole(5e6))
    write_code(tmp_path, 5, two_pole(2e7))
    assert post.code_margin(tmp_path, 2).phase_margin_deg == pytest.approx(phase_margin(FREQ, two_pole(5e6)).phase_margin_deg, abs=0.01)
    assert post.code_margin(tmp_path, 5).phase_margin_deg == pytest.approx(phase_margin(FREQ, two_pole(2e7)).phase_margin_deg, abs=0.01)
    assert post.code_margin(tmp_path, 2).phase_margin_deg < post.code_margin(tmp_path, 5).phase_margin_deg - 10


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main()
    return code, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("weak", [0, 6])
def test_post_prints_the_worst_of_eight_codes(tmp_path, monkeypatch, capsys, weak):
    for code in post.CODES:
        write_code(tmp_path, code, two_pole(4e6 if code == weak else 3e7 + 1e6 * code))
        write_code(tmp_path, code, two_pole(6e6 if code == 7 - weak else 3e7), "track")
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    expected = phase_margin(FREQ, two_pole(4e6)).phase_margin_deg
    assert status == 0
    assert float(figures["phase_margin_deg"]) == pytest.approx(expected, abs=0.01)
    assert figures["worst_code"] == str(weak)
    assert all(f"phase_margin_deg_code{code}" in figures for code in post.CODES)


def test_post_keeps_hold_and_track_apart(tmp_path, monkeypatch, capsys):
    for code in post.CODES:
        write_code(tmp_path, code, two_pole(3e7))
        write_code(tmp_path, code, two_pole(5e6 if code == 2 else 3e7), "track")
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(figures["phase_margin_deg"]) == pytest.approx(phase_margin(FREQ, two_pole(3e7)).phase_margin_deg, abs=0.01)
    assert float(figures["track_phase_margin_deg"]) == pytest.approx(phase_margin(FREQ, two_pole(5e6)).phase_margin_deg, abs=0.01)
    assert figures["track_worst_code"] == "2"


@pytest.mark.parametrize("spoil", ["missing", "garbled", "frequencies"])
def test_post_fails_on_a_bad_code_file(tmp_path, monkeypatch, capsys, spoil):
    for code in post.CODES:
        write_code(tmp_path, code, two_pole(3e7))
        write_code(tmp_path, code, two_pole(3e7), "track")
    if spoil == "missing":
        (tmp_path / "ti_track_7").unlink()
    elif spoil == "garbled":
        (tmp_path / "tv_hold_3").write_text(" frequency tv tv\n 1e1 abc 0\n")
    else:
        write_ratio(tmp_path / "ti_track_5", "ti", np.full(FREQ.shape, 1e12 + 0j)[:-1])
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1 and "phase_margin_deg" not in figures


# DIFFERENTIAL LOOP DECK
@pytest.fixture
def header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))


def test_deck_sets_the_code_and_the_output(header):
    deck = differential.loop_deck(5, -0.8)
    assert "vtrim0 trim0 0 {1*vdd}" in deck
    assert "vtrim1 trim1 0 {0*vdd}" in deck
    assert "vtrim2 trim2 0 {1*vdd}" in deck
    assert "alterparam vdiff = -0.800000" in deck
    assert ".param nphase=180" in deck
    assert deck.index("wrdata tv.txt") < deck.index("alterparam iinject = 1") < deck.index("wrdata ti.txt")


@pytest.mark.parametrize("code", [-1, 8])
def test_deck_rejects_a_code_out_of_range(header, code):
    with pytest.raises(ValueError):
        differential.loop_deck(code, 0.0)


def test_worst_output_in_both_orders():
    results = {0.0: (result(66.0), {}), 0.8: (result(61.0), {}), -0.8: (result(63.0), {})}
    assert differential.worst(results) == 0.8
    assert differential.worst(dict(reversed(list(results.items())))) == 0.8


def test_operating_point_is_read_from_the_log():
    log = "\n".join(f"{name} = {value}" for name, value in zip(differential.OPERATING_POINT, (0.8, 0.62, 0.6, 0.301, 0.3)))
    point = differential.operating_point("noise\n" + log + "\n")
    assert point["output_diff_v"] == 0.8 and point["input_cm_v"] == 0.301


@pytest.mark.parametrize("log", ["", "output_diff_v = 0.8\n", "output_diff_v = 0.8\noutput_cm_v = x\nvcmo_v = 1\ninput_cm_v = 1\nvcmi_v = 1\n"])
def test_operating_point_fails_when_incomplete_or_garbled(log):
    with pytest.raises((BenchError, ValueError)):
        differential.operating_point(log)
