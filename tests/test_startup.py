import math

import numpy as np
import pytest

from bench.post import startup as post
from measure.startup import release_time, settling_time, slowest_line, steady
from measure.waveform import WaveformError

T = np.linspace(0.0, 1.8e-6, 3601)
FINAL = 2e-6


def edge(t, at, rising=True, width=0.5e-9, high=1.2):
    ramp = np.clip((t - at) / width, 0.0, 1.0)
    return high * (ramp if rising else 1.0 - ramp)


def start(t, release, tau, final=FINAL):
    """A current that rises from zero at the release with time constant tau."""
    return np.where(t > release, final * (1.0 - np.exp(-(t - release) / tau)), 0.0)


# RELEASE
def test_release_is_the_rising_midpoint():
    assert release_time(T, edge(T, 100e-9)) == pytest.approx(100.25e-9, abs=1e-12)


def test_release_after_a_pulse_is_the_last_rise():
    awake = edge(T, 0.0) * (1.0 - edge(T, 100e-9) / 1.2 + edge(T, 120e-9) / 1.2)
    assert release_time(T, awake) == pytest.approx(120.25e-9, abs=1e-12)


@pytest.mark.parametrize("awake", [edge(T, 100e-9, rising=False), np.zeros_like(T), np.full_like(T, 1.2)])
def test_release_needs_a_rising_line_that_ends_high(awake):
    with pytest.raises(WaveformError):
        release_time(T, awake)


# SETTLING
def test_settling_of_a_known_exponential():
    tau = 60e-9
    time = settling_time(T, start(T, 100e-9, tau), np.full_like(T, FINAL), 100e-9)
    assert time == pytest.approx(tau * math.log(100.0), rel=2e-3)


def test_settling_is_taken_against_the_reference_point_by_point():
    reference = FINAL * (1.0 + 0.2 * T / T[-1])
    assert settling_time(T, 1.005 * reference, reference, 100e-9) == 0.0
    assert settling_time(T, np.full_like(T, FINAL), reference, 100e-9) == pytest.approx(T[-1] - 100e-9)


def test_an_overshoot_counts_until_its_last_exit():
    tau = 40e-9
    kicked = FINAL * (1.0 + 7.0 * np.exp(-(T - 100e-9) / tau))
    time = settling_time(T, np.where(T > 100e-9, kicked, 0.0), np.full_like(T, FINAL), 100e-9)
    assert time == pytest.approx(tau * math.log(700.0), rel=2e-3)


def test_a_dead_copy_reads_the_whole_window():
    dead = np.full_like(T, 1e-10)
    assert settling_time(T, dead, np.full_like(T, FINAL), 100e-9) == pytest.approx(T[-1] - 100e-9)


def test_a_sign_slip_reads_the_whole_window():
    assert settling_time(T, -start(T, 100e-9, 60e-9), np.full_like(T, FINAL), 100e-9) == pytest.approx(T[-1] - 100e-9)


@pytest.mark.parametrize("current, reference, release", [
    (np.full(10, FINAL), np.full(11, FINAL), 0.0),
    (np.where(T > 0.5e-6, np.nan, FINAL), np.full_like(T, FINAL), 100e-9),
    (np.full_like(T, FINAL), np.full_like(T, FINAL), 2e-6),
    (np.full_like(T, FINAL), np.full_like(T, FINAL), -1e-9),
    (np.full_like(T, FINAL), np.zeros_like(T), 100e-9),
])
def test_settling_rejects_garbled_input(current, reference, release):
    t = T if current.size == T.size else np.linspace(0.0, 1e-6, current.size)
    with pytest.raises(WaveformError):
        settling_time(t, current, reference, release)


# WORST LINE
def test_slowest_line_in_both_orders():
    references = {"sinkfc": np.full_like(T, FINAL), "sinkab": np.full_like(T, FINAL)}
    fast, slow = start(T, 100e-9, 30e-9), start(T, 100e-9, 90e-9)
    expected = 90e-9 * math.log(100.0)
    name, time = slowest_line(T, {"sinkfc": fast, "sinkab": slow}, references, 100e-9)
    assert name == "sinkab" and time == pytest.approx(expected, rel=2e-3)
    name, time = slowest_line(T, {"sinkfc": slow, "sinkab": fast}, references, 100e-9)
    assert name == "sinkfc" and time == pytest.approx(expected, rel=2e-3)


def test_slowest_line_needs_every_reference():
    with pytest.raises(WaveformError):
        slowest_line(T, {"sinkfc": np.full_like(T, FINAL)}, {"sinkab": np.full_like(T, FINAL)}, 100e-9)


def test_steady():
    assert steady(np.full(5, FINAL) * (1 + np.array([0.009, -0.009, 0.0, 0.005, 0.0])))
    assert not steady(np.full(5, FINAL) * (1 + np.array([0.02, 0.0, 0.0, 0.0, 0.0])))
    with pytest.raises(WaveformError):
        steady([FINAL, float("nan")])


# POST SCRIPT
TAUS = {"a": 70e-9, "b": 50e-9, "c": 40e-9}


def write_run(folder, reference_final=FINAL, drop=None):
    release = {"a": 0.0, "b": 100e-9, "c": 120e-9}
    vectors = {
        "v(pdba)": edge(T, 0.0),
        "v(pdbb)": edge(T, 100e-9),
        "v(pdbc)": edge(T, 0.0) * (1.0 - edge(T, 100e-9) / 1.2 + edge(T, 120e-9) / 1.2),
    }
    for copy in "abc":
        for scale, line in zip((1.0, 1.5, 0.5, 1.0), post.LINES):
            vectors[f"i(v.x{copy}.v{line})"] = start(T, release[copy] + 0.25e-9, TAUS[copy] * scale)
    for line in post.LINES:
        vectors[f"i(v.xr.v{line})"] = np.full_like(T, reference_final)
    vectors["i(v.xr.vbias)"] = np.full_like(T, 10e-6)
    vectors["i(v.xb.vbias)"] = np.where(T < 100e-9, 3e-10, 10e-6)
    vectors.pop(drop, None)
    names = list(vectors)
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.12e}" for value in [time] + [vectors[name][k] for name in names])
             for k, time in enumerate(T)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main()
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_post_prints_the_slowest_release(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["bias_a_us"]) == pytest.approx(1.5 * 70e-3 * math.log(100.0), rel=5e-3)
    assert float(figures["bias_b_us"]) == pytest.approx(1.5 * 50e-3 * math.log(100.0), rel=5e-3)
    assert float(figures["bias_c_us"]) == pytest.approx(1.5 * 40e-3 * math.log(100.0), rel=5e-3)
    assert figures["bias_us"] == figures["bias_a_us"]
    assert float(figures["bias_ua"]) == pytest.approx(2.0)
    assert float(figures["bias_supply_ua"]) == pytest.approx(14.0, rel=1e-3)
    assert float(figures["bias_pd_na"]) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("reference_final, drop", [(1e-10, None), (FINAL, "i(v.xb.vsinkab)"), (FINAL, "v(pdbc)")])
def test_post_fails_on_a_dead_reference_or_a_missing_vector(tmp_path, monkeypatch, capsys, reference_final, drop):
    write_run(tmp_path, reference_final, drop)
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and "bias_us" not in figures


def test_post_fails_without_its_file(tmp_path, monkeypatch, capsys):
    code, figures = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
