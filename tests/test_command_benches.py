import re

import numpy as np
import pytest

from bench import trim as trim_bench
from bench import wakeup as wakeup_bench
from measure import clock, settling
from measure.loop import phase_margin
from trim import sar
from waveforms import write_wrdata

FAST, SLOW = 30e-9, 100e-9          # time constants of the synthetic holds
PERIOD = clock.PERIOD


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"unexpected line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(autouse=True)
def signoff_files(tmp_path, monkeypatch):
    # the decks only name these files, since simulate is replaced
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def stop_of(deck):
    return float(re.search(r"^\.tran \S+n (\S+)n( 0 \S+n)?$", deck, re.M).group(1)) * 1e-9


# TRIM BENCH
def trim_amplitudes(code, direction):
    """Fast and slow parts of the synthetic hold: code 5 rings least at mid-hold, and the worse
    direction of the end-of-hold error alternates from code to code."""
    fast = 50e-3 * abs(code - 5)
    larger = (code % 2 == 0) == (direction == "rise")
    slow = (0.1e-3 if larger else 0.05e-3) * (code + 1)
    return fast, slow


def trim_error_mv(code):
    end, settled = clock.HOLD - clock.SAR_LEAD, trim_bench.LONG_HOLD - clock.SAR_LEAD
    errors = []
    for direction in settling.DIRECTIONS:
        fast, slow = trim_amplitudes(code, direction)
        errors.append(fast * (np.exp(-end / FAST) - np.exp(-settled / FAST))
                      + slow * (np.exp(-end / SLOW) - np.exp(-settled / SLOW)))
    return max(errors) * 1e3


class TrimCircuit:
    def __init__(self, folder, tail=0.0):
        self.folder = folder
        self.tail = tail
        self.names = []

    def __call__(self, folder, name, deck):
        self.names.append(name)
        if name == "sweep":
            self.sweep(stop_of(deck))
        elif name.startswith("loop_code"):
            self.loop(name, deck)
        else:
            raise AssertionError(f"unexpected run {name}")

    def sweep(self, stop):
        sweep = trim_bench.Sweep()
        schedule = sweep.schedule
        assert stop == pytest.approx(schedule.end, abs=1e-10)
        axis = [np.arange(0.0, stop, 10e-9)]
        for index in range(len(schedule)):
            axis.append(schedule.p2_rise(index) + np.arange(0.0, 300e-9, 0.5e-9))
            axis.append(schedule.p2_fall(index) + np.array([-2e-9, 0.0, 0.95e-9, 1.05e-9, 2e-9, 3e-9]))
        t = np.unique(np.concatenate(axis))
        t = t[t <= stop]
        v = np.zeros_like(t)

        # the normal period that starts the run holds 50 mV off, still moving, and jumps 30 mV as
        # p2 falls, none of which may enter a figure
        assert sweep.first == 1
        rise, fall = schedule.p2_rise(0), schedule.p2_fall(0)
        inside = (t >= rise) & (t <= fall + 1e-9)
        v[inside] = -0.75 + 1e-3 * np.exp(-(t[inside] - rise) / 1e-6)
        v[(t > fall + 1e-9) & (t <= fall + 3e-9)] = -0.72

        for index, (code, direction) in enumerate(sweep.keys, start=sweep.first):
            sign = 1.0 if direction == "rise" else -1.0
            fast, slow = trim_amplitudes(code, direction)
            tail = self.tail if (code, direction) == (3, "fall") else 0.0
            rise, fall = schedule.p2_rise(index), schedule.p2_fall(index)
            inside = (t >= rise) & (t <= fall + 1e-9)
            x = t[inside] - rise
            v[inside] = sign * (0.8 + fast * np.exp(-x / FAST) + slow * np.exp(-x / SLOW) + tail * np.exp(-x / 1e-6))
            # the loop opens as p2 falls, and the output moves by 3 mV
            moved = (t > fall + 1e-9) & (t <= fall + 3e-9)
            v[moved] = sign * 0.8 + 3e-3
        write_wrdata(self.folder / "sweep.txt", ["time", "v(outp,outn)"], [t, v])

    def loop(self, name, deck):
        # equal probe ratios of 2T + 1 give T back from the double injection; the second pole
        # is lowest at +0.8 V, so that output sets the margin
        volts = float(re.search(r"alterparam vdiff = (\S+)", deck).group(1))
        freq = np.logspace(1, np.log10(2e9), 20 * 8 + 1)
        loop = trim_loop(freq, volts)
        for ratio_name in ("tv", "ti"):
            ratio = 2 * loop + 1
            write_wrdata(self.folder / f"{ratio_name}.txt", ["frequency", ratio_name, ratio_name],
                         [freq, ratio.real, ratio.imag])
        (self.folder / f"{name}.log").write_text(
            f"output_diff_v = {volts:.5f}\noutput_cm_v = 0.6\nvcmo_v = 0.6\ninput_cm_v = 0.3\nvcmi_v = 0.3\n")


SECOND_POLE = {0.0: 2e6, 0.8: 1.6e6, -0.8: 1.8e6}


def trim_loop(freq, volts):
    return 1000.0 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / SECOND_POLE[volts]))


def run_trim(tmp_path, monkeypatch, capsys, tail=0.0):
    circuit = TrimCircuit(tmp_path, tail)
    monkeypatch.setattr(trim_bench, "spiceinit", lambda folder: None)
    monkeypatch.setattr(trim_bench, "simulate", circuit)
    monkeypatch.setattr(trim_bench.loop, "simulate", circuit)
    status = trim_bench.main()
    output = capsys.readouterr()
    return status, output, circuit


def test_trim_bench_figures(tmp_path, monkeypatch, capsys):
    status, output, circuit = run_trim(tmp_path, monkeypatch, capsys)
    assert status == 0, output.err
    assert circuit.names == ["sweep", "loop_code5_plus0mv", "loop_code5_plus800mv", "loop_code5_minus800mv"]
    found = figures(output.out)
    assert found["code"] == 5
    assert found["settling_mv"] == pytest.approx(trim_error_mv(5), abs=2e-4)
    assert found["settling_untrimmed_mv"] == pytest.approx(trim_error_mv(4), abs=2e-4)
    for code in range(8):
        assert found[f"error_mv_code{code}"] == pytest.approx(trim_error_mv(code), abs=2e-4)
    assert found["settling_mv"] != pytest.approx(found["settling_untrimmed_mv"], abs=1e-3)
    freq = np.logspace(1, np.log10(2e9), 20 * 8 + 1)
    margins = {volts: phase_margin(freq, trim_loop(freq, volts)).phase_margin_deg for volts in SECOND_POLE}
    assert margins[0.8] < margins[-0.8] < margins[0.0]
    assert found["phase_margin_deg"] == pytest.approx(margins[0.8], abs=0.05)
    assert found["phase_margin_deg_plus0mv"] == pytest.approx(margins[0.0], abs=0.05)
    assert found["after_p2_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["mid_error_lsb_code5"] <= 1 < found["mid_error_lsb_code4"]


def test_trim_bench_captures_are_those_of_the_procedure(tmp_path, monkeypatch, capsys):
    status, output, _ = run_trim(tmp_path, monkeypatch, capsys)
    assert status == 0, output.err
    text = (tmp_path / "captures.csv").read_text()
    # code 2 rises with 150 mV of fast ringing and 0.3 mV of slow settling
    x = clock.HOLD / 2
    mid = 0.8 + 150e-3 * np.exp(-x / FAST) + 0.3e-3 * np.exp(-x / SLOW)
    assert f"2,rise,mid,{sar.quantise(mid)}" in text.splitlines()


def test_trim_bench_fails_on_a_long_hold_that_still_moves(tmp_path, monkeypatch, capsys):
    status, output, _ = run_trim(tmp_path, monkeypatch, capsys, tail=1e-3)
    assert status == 1
    assert "code 3 fall" in output.err and "no settled value" in output.err
    assert "settling_mv" not in output.out


# WAKE-UP BENCH
class WakeCircuit:
    """Hold k is good once its p2 rises a code's delay after release, and stuck at the negative rail before."""

    def __init__(self, folder, delays, memory=()):
        self.folder = folder
        self.delays = delays
        self.memory = memory    # codes at which a release in hold also spoils the next hold
        self.runs = []

    def __call__(self, folder, name, deck):
        assert name.startswith("wake_code")
        title = deck.splitlines()[0]
        code = int(re.search(r"code (\d)", title).group(1))
        release = re.search(r"release at (\S+) ns", title)
        release = None if release is None else float(release.group(1)) * 1e-9
        stop = stop_of(deck)
        self.runs.append((code, release, stop))

        t = np.append(np.arange(0.0, stop - 0.25e-9, 0.5e-9), stop)
        good = 0.7 + 1e-5 * code
        if release is None:
            v = np.full_like(t, good)
            bias = np.full_like(t, 0.6)
        else:
            assert ".ic v(outp)=0.05 v(outn)={vdd-0.05}" in deck
            v = np.full_like(t, -1.1)
            phase = (release - wakeup_bench.CLOCK_START) % PERIOD
            spoiled = code in self.memory and clock.P2_RISE <= phase < clock.P2_FALL
            for k in range(int(stop / PERIOD) + 1):
                rise = wakeup_bench.CLOCK_START + k * PERIOD + clock.P2_RISE
                if rise >= release + self.delays[code] + (PERIOD if spoiled else 0.0):
                    v[(t >= rise) & (t < rise + clock.HOLD)] = good
            bias = 0.6 * (t >= release + 300e-9)
        write_wrdata(folder / data_file(deck), ["time", "v(outp,outn)", "v(xdut.isnk_fc)"], [t, v, bias])


def data_file(deck):
    return re.search(r"^wrdata (\S+)", deck, re.M).group(1)


def run_wakeup(tmp_path, monkeypatch, capsys, delays, memory=()):
    circuit = WakeCircuit(tmp_path, delays, memory)
    monkeypatch.setattr(wakeup_bench, "spiceinit", lambda folder: None)
    monkeypatch.setattr(wakeup_bench, "simulate", circuit)
    status = wakeup_bench.main()
    return status, capsys.readouterr(), circuit


def longest(delay):
    return delay + PERIOD + clock.HOLD - clock.SAR_LEAD


def test_wakeup_bench_worst_code_at_its_own_phase(tmp_path, monkeypatch, capsys):
    # code 2 slips 24 ns earlier than the rest, outside the bracket of code 4
    delays = {code: 16e-9 for code in range(8)}
    delays[2] = 40e-9
    status, output, circuit = run_wakeup(tmp_path, monkeypatch, capsys, delays)
    assert status == 0, output.err
    found = figures(output.out)

    for code in range(8):
        assert longest(delays[code]) - 8e-9 <= found[f"time_us_code{code}"] * 1e-6 < longest(delays[code])
    assert found["time_us"] == found["time_us_code2"]
    assert found["phase_ns_code2"] == pytest.approx(210, abs=8)
    assert found["phase_ns_code4"] == pytest.approx(234, abs=8)
    assert found["time_us_phase0"] == pytest.approx(0.493, abs=1e-4)
    assert found["time_us_phase250"] == pytest.approx(0.743, abs=1e-4)
    assert found["bias_us"] == pytest.approx(0.55, abs=0.011)

    references = [run for run in circuit.runs if run[1] is None]
    assert sorted(code for code, _, _ in references) == list(range(8))
    # code 4 splits its one bracket in four twice, where halving took four runs, and code 2 splits
    # the 492 ns from the far end of that bracket round to its near end three times
    assert found["transients"] == len(circuit.runs) == 8 + (4 + 3 + 3) + 6 * 2 + (2 + 3 * 3)


def test_wakeup_bench_with_a_release_in_hold_that_spoils_a_hold(tmp_path, monkeypatch, capsys):
    # every code but 7 wakes two periods late from a release while p2 is high
    delays = {code: 16e-9 for code in range(8)}
    status, output, circuit = run_wakeup(tmp_path, monkeypatch, capsys, delays, memory=range(7))
    assert status == 0, output.err
    found = figures(output.out)
    spoiled = 2 * PERIOD + clock.HOLD - clock.SAR_LEAD
    for code in range(7):
        assert found[f"time_us_code{code}"] == pytest.approx(spoiled * 1e6, abs=1e-4)
        assert found[f"phase_ns_code{code}"] == pytest.approx(250.0)
    assert longest(16e-9) - 8e-9 <= found["time_us_code7"] * 1e-6 < longest(16e-9)
    assert found["time_us"] == pytest.approx(spoiled * 1e6, abs=1e-4)
    # code 4 splits in four, two rounds of three runs, where halving took five runs
    assert found["transients"] == len(circuit.runs) == 8 + (4 + 6) + 7 * 4


def test_wakeup_bench_stuck_output_fails_the_row(tmp_path, monkeypatch, capsys):
    delays = {code: 16e-9 for code in range(8)}
    delays[6] = 1.0          # never wakes inside any run
    status, output, circuit = run_wakeup(tmp_path, monkeypatch, capsys, delays)
    assert status == 0, output.err
    found = figures(output.out)
    assert found["time_us"] >= wakeup_bench.WINDOWS[-1] * 1e6
    assert found["time_us"] == found["time_us_code6"]
    assert "code 6: no settled hold" in output.err
    # the longer window is tried before the row is failed
    assert any(code == 6 and stop - release == pytest.approx(wakeup_bench.WINDOWS[-1], abs=1e-10)
               for code, release, stop in circuit.runs if release is not None)


def test_wakeup_bench_fails_on_an_unsteady_reference(tmp_path, monkeypatch, capsys):
    circuit = WakeCircuit(tmp_path, {code: 16e-9 for code in range(8)})

    def unsteady(folder, name, deck):
        circuit(folder, name, deck)
        if "reference run" in deck.splitlines()[0]:
            path = tmp_path / data_file(deck)
            lines = path.read_text().splitlines()
            t = np.array([float(line.split()[0]) for line in lines[1:]])
            v = 0.69 + 2e3 * t
            write_wrdata(path, ["time", "v(outp,outn)", "v(xdut.isnk_fc)"], [t, v, np.full_like(t, 0.6)])

    monkeypatch.setattr(wakeup_bench, "spiceinit", lambda folder: None)
    monkeypatch.setattr(wakeup_bench, "simulate", unsteady)
    assert wakeup_bench.main() == 1
    assert "not steady" in capsys.readouterr().err


@pytest.mark.parametrize("stuck", [0.0, 1.1, -1.1])
def test_wakeup_bench_fails_on_a_dead_reference(tmp_path, monkeypatch, capsys, stuck):
    # the released runs never wake, and a reference stuck where they are would pass them at the first hold
    circuit = WakeCircuit(tmp_path, {code: 1.0 for code in range(8)})

    def dead(folder, name, deck):
        circuit(folder, name, deck)
        path = tmp_path / data_file(deck)
        lines = path.read_text().splitlines()
        t = np.array([float(line.split()[0]) for line in lines[1:]])
        write_wrdata(path, ["time", "v(outp,outn)", "v(xdut.isnk_fc)"],
                     [t, np.full_like(t, stuck), np.full_like(t, 0.6)])

    monkeypatch.setattr(wakeup_bench, "spiceinit", lambda folder: None)
    monkeypatch.setattr(wakeup_bench, "simulate", dead)
    assert wakeup_bench.main() == 1
    output = capsys.readouterr()
    assert "does not hold the sample" in output.err
    assert "time_us" not in output.out
