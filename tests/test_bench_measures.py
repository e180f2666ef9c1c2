import re
from pathlib import Path

import numpy as np
import pytest

from bench import wakeup as wakeup_bench
from bench.trim import LONG_HOLD, Sweep
from measure import clock
from measure.clock import HoldSchedule
from measure.loop import LoopError, double_injection, phase_margin
from measure.noise import sampled_and_hold_rms
from measure.sampling import (code_gain_errors_pct, drive_reset_mv, function_error_mv, gain_error_pct, held_samples,
                              largest_change_mv, offset_mv, worst)
from measure.waveform import WaveformError
from waveforms import steps

ROOT = Path(__file__).resolve().parents[1]


# DOUBLE INJECTION
def loaded_loop(freq, gain=100.0, source=1e3, load_r=10e3, load_c=10e-12):
    """An inverting driver of gain and source resistance into an RC load, with its probe ratios."""
    load = 1 / (1 / load_r + 2j * np.pi * freq * load_c)
    true = gain * load / (load + source)
    voltage = gain + source / load
    current = (1 + gain) * load / source
    return true, voltage, current


def test_double_injection_recovers_a_loaded_loop():
    freq = np.logspace(3, 9, 61)
    true, voltage, current = loaded_loop(freq)
    assert np.allclose(double_injection(voltage, current), true, rtol=1e-12)


def test_either_ratio_alone_is_wrong_where_loading_matters():
    freq = np.logspace(6, 9, 31)
    true, voltage, current = loaded_loop(freq)
    assert np.max(np.abs(voltage / true - 1)) > 0.5
    assert np.max(np.abs(current / true - 1)) > 0.5


def test_swapped_ratios_give_the_same_loop():
    freq = np.logspace(3, 9, 61)
    _, voltage, current = loaded_loop(freq)
    assert np.allclose(double_injection(voltage, current), double_injection(current, voltage))


def test_sign_slip_in_a_ratio_is_caught_by_the_margin():
    freq = np.logspace(3, 11, 161)
    true, voltage, current = loaded_loop(freq)
    margin = phase_margin(freq, double_injection(voltage, current)).phase_margin_deg
    assert margin == pytest.approx(phase_margin(freq, true).phase_margin_deg)
    with pytest.raises(LoopError):
        phase_margin(freq, double_injection(-voltage, current))


@pytest.mark.parametrize("voltage, current", [
    (np.array([1.0, 2.0]), np.array([1.0])),
    (np.array([]), np.array([])),
    (np.array([1.0, np.nan]), np.array([1.0, 1.0])),
])
def test_double_injection_rejects_garbled_ratios(voltage, current):
    with pytest.raises(LoopError):
        double_injection(voltage, current)


# FUNCTION AND GAIN
def test_function_error_removes_the_mean_offset():
    applied = np.array([0.7, -0.7, 0.5, -0.5])
    held = applied + 2e-3 + np.array([0.0, 0.0, 0.3e-3, -0.3e-3])
    assert function_error_mv(held, applied) == pytest.approx(0.3)


def test_function_error_worst_in_both_orders():
    applied = np.array([0.7, -0.7, 0.1])
    deviation = np.array([0.4e-3, -0.1e-3, -0.3e-3])
    assert function_error_mv(applied + deviation, applied) == pytest.approx(0.4)
    assert function_error_mv((applied + deviation)[::-1], applied[::-1]) == pytest.approx(0.4)


def test_gain_error_of_a_known_gain():
    assert gain_error_pct([0.7 * 0.998, -0.7 * 0.998], [0.7, -0.7]) == pytest.approx(0.2)
    assert gain_error_pct([0.7 * 1.001 + 0.01, -0.7 * 1.001 + 0.01], [0.7, -0.7]) == pytest.approx(0.1)


@pytest.mark.parametrize("held, applied", [
    ([0.7, -0.7], [-0.7, 0.7]),
    ([0.7], [0.7]),
    ([0.7, float("nan")], [0.7, -0.7]),
    ([0.7, -0.7, 0.1], [0.7, -0.7]),
])
def test_gain_error_rejects_garbled_pairs(held, applied):
    with pytest.raises(ValueError):
        gain_error_pct(held, applied)


# HELD SAMPLES ON THE BENCH CLOCK
def gain_run(gains, after_p2=5e-3):
    """Source and held output of the gain bench: code k holds +0.7 V in period 2k+1 and -0.7 V in period 2k+2.

    The output is 0 in track and moves by after_p2 once p2 falls, so a read at the wrong instant shows.
    Period 0 holds -0.7 V at a gain of 0.9, which no figure may read.
    """
    source, out = [(0.0, -0.7)], []
    for k in range(2 * len(gains) + 1):
        applied = 0.7 if k % 2 else -0.7
        gain = gains[(k - 1) // 2] if k else 0.9
        start = k * clock.PERIOD
        source.append((start + 260e-9, -applied))
        out += [(start, 0.0), (start + clock.P2_RISE, gain * applied), (start + clock.P2_FALL, gain * applied + after_p2)]
    stop = (2 * len(gains) + 1) * clock.PERIOD
    t, vsource = steps(source, stop)
    t_out, vout = steps(out, stop)
    return t_out, vout, np.interp(t_out, t, vsource)


def test_gain_of_each_code_from_its_own_pair_of_periods():
    gains = [1 - 1e-4 * (code + 1) for code in range(8)]
    t, out, source = gain_run(gains)
    errors = code_gain_errors_pct(t, out, source, 8, 1)
    assert errors == pytest.approx([0.01 * (code + 1) for code in range(8)], abs=1e-6)
    assert worst(errors) == pytest.approx(0.08, abs=1e-6)


def test_gain_worst_in_both_orders_and_signs():
    gains = [1 + 3e-4, 1 - 1e-4, 1 - 9e-4, 1 + 2e-4, 1, 1 - 5e-4, 1 + 4e-4, 1 - 2e-4]
    for ordered in (gains, gains[::-1]):
        t, out, source = gain_run(ordered)
        errors = code_gain_errors_pct(t, out, source, 8, 1)
        assert errors == pytest.approx([abs(gain - 1) * 100 for gain in ordered], abs=1e-6)
        assert worst(errors) == pytest.approx(0.09, abs=1e-6)


def test_gain_run_too_short_fails():
    t, out, source = gain_run([1.0] * 7)
    with pytest.raises(ValueError):
        code_gain_errors_pct(t, out, source, 8, 1)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(ValueError):
        worst(values)


def test_function_samples_read_at_the_capture_and_in_track():
    samples = [0.7, -0.7, 0.65, -0.6]
    errors = [0.2e-3, -0.1e-3, 0.5e-3, 0.0]
    sample, out = [], []
    for k, (value, error) in enumerate(zip(samples, errors)):
        start = k * clock.PERIOD
        sample.append((start - 240e-9 if k else 0.0, value))
        out += [(start, 0.0), (start + clock.P2_RISE, value + error + 1e-3), (start + clock.P2_FALL, 0.3)]
    t, vsample = steps(sample, 4 * clock.PERIOD)
    t_out, vout = steps(out, 4 * clock.PERIOD)
    held, applied = held_samples(t_out, vout, np.interp(t_out, t, vsample), range(4))
    assert held == pytest.approx(np.array(samples) + np.array(errors) + 1e-3)
    assert applied == pytest.approx(samples)
    assert offset_mv(held, applied) == pytest.approx(1.15)
    assert function_error_mv(held, applied) == pytest.approx(0.35)


def test_largest_change_in_both_orders():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.where(t < 3.0, 0.0, 2e-3) + np.where(t < 7.0, 0.0, -5e-3)
    assert largest_change_mv(t, v, [2.5, 6.5], 1.0) == pytest.approx(5.0)
    assert largest_change_mv(t, v, [6.5, 2.5], 1.0) == pytest.approx(5.0)
    assert largest_change_mv(t, v, [2.5], 1.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        largest_change_mv(t, v, [9.5], 1.0)
    with pytest.raises(ValueError):
        largest_change_mv(t, v, [], 1.0)


def test_drive_reset_read_at_the_end_of_track():
    t = np.linspace(0.0, 2 * clock.PERIOD, 10001)
    reference = np.full_like(t, 0.7)
    # the node matches its reference 5 ns before p1 falls and sits 50 mV off in hold
    node = np.where((t % clock.PERIOD) < clock.P1_FALL, 0.7 + 1e-3 * (t > clock.PERIOD), 0.75)
    assert drive_reset_mv(t, [(node, reference)], range(2)) == pytest.approx(1.0, abs=1e-6)
    assert drive_reset_mv(t, [(reference, node)], range(2)) == pytest.approx(1.0, abs=1e-6)
    assert drive_reset_mv(t, [(node, reference)], [0]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        drive_reset_mv(t, [], range(2))
    with pytest.raises(ValueError):
        drive_reset_mv(t, [(node, reference)], [])


# DECKS THAT START AWAKE
def deck_pwl(deck, name):
    """Time and level points of a PWL source in a bench deck, {vdd} read as 1."""
    text = (ROOT / "bench" / deck).read_text().replace("\n+", " ")
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.M)
    assert match, f"no PWL source {name} in bench/{deck}"
    fields = match.group(1).split()
    return (np.array([spice_number(field) for field in fields[0::2]]),
            np.array([1.0 if field == "{vdd}" else float(field) for field in fields[1::2]]))


def deck_stop(deck):
    text = (ROOT / "bench" / deck).read_text()
    return spice_number(re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1))


def test_function_deck_applies_its_sequence_from_the_first_period_read():
    t, v = deck_pwl("function.cir", "vsample")
    applied = [float(np.interp(clock.in_track(k), t, v)) for k in range(1, 17)]
    assert applied == pytest.approx([0.7, -0.7, 0.65, -0.6, 0.55, -0.5, 0.45, -0.4, 0.35, -0.3, 0.25, -0.2, 0.15,
                                     -0.1, 0.05, -0.69])
    assert deck_stop("function.cir") >= clock.end_of_hold(16)


def test_gain_deck_sets_each_code_for_its_own_pair_of_periods():
    bits = [deck_pwl("gain.cir", f"vtrim{bit}") for bit in range(3)]
    sample = deck_pwl("gain.cir", "vsample")
    for code in range(8):
        for k, applied in ((2 * code + 1, 0.7), (2 * code + 2, -0.7)):
            assert np.interp(clock.sampled(k), *sample) == pytest.approx(applied)
            read = sum(int(np.interp(clock.sampled(k), *bits[bit]) > 0.5) << bit for bit in range(3))
            assert read == code
    assert deck_stop("gain.cir") >= clock.end_of_hold(16)


# CAPTURE INSTANTS AGAINST THE P2 EDGES
def spice_number(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def pulse_edges(name):
    """First and second 50 % edges and period of a pulse source in bench/clocks.inc."""
    text = (ROOT / "bench" / "clocks.inc").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text, re.M)
    assert match, f"no pulse source {name} in bench/clocks.inc"
    delay, rise, fall, width, period = (spice_number(field) for field in match.group(1).split()[2:7])
    return delay + rise / 2, delay + rise + width + fall / 2, period


def pwl_edges(text):
    """50 % crossings of a logic PWL written as time and {level*vdd} pairs, rising and falling."""
    fields = text.split()
    times = np.array([spice_number(field) for field in fields[0::2]])
    levels = np.array([float(re.match(r"\{(\d)\*vdd\}", field).group(1)) for field in fields[1::2]])
    rising, falling = [], []
    for index in range(len(times) - 1):
        if levels[index] != levels[index + 1]:
            middle = 0.5 * (times[index] + times[index + 1])
            (rising if levels[index + 1] > levels[index] else falling).append(middle)
    return rising, falling


def test_fixed_clock_captures_against_the_p2_edges():
    rise, fall, period = pulse_edges("vp2")
    p1e_fall, _, _ = pulse_edges("vp1e")
    p1_fall, p1_rise, _ = pulse_edges("vp1")
    assert (rise, fall, period) == pytest.approx((250e-9, 495e-9, 500e-9), abs=1e-15)
    for k in range(16):
        assert clock.p2_fall(k) == pytest.approx(k * period + fall, abs=1e-15)
        assert clock.end_of_hold(k) == pytest.approx(k * period + fall - 2e-9, abs=1e-15)
        assert clock.mid_hold(k) == pytest.approx(k * period + (rise + fall) / 2, abs=1e-15)
        assert clock.sampled(k) == pytest.approx(k * period + p1e_fall - 1e-9, abs=1e-15)
        assert k * period < clock.in_track(k) < clock.end_of_track(k) < k * period + p1_fall
    assert p1_rise == pytest.approx(period)


def test_trim_sweep_captures_against_its_p2_edges():
    sweep = Sweep()
    rising, falling = pwl_edges(sweep.clocks()["p2"])
    _, p1_falling = pwl_edges(sweep.clocks()["p1"])
    schedule = sweep.schedule
    # one normal period starts the run, and a long hold follows for each of the 16 keys
    assert sweep.first == 1
    assert len(rising) == len(falling) == len(schedule) == 17
    for index, (rise, fall) in enumerate(zip(rising, falling)):
        assert fall - rise == pytest.approx(LONG_HOLD if index else clock.HOLD, abs=1e-12)
        assert schedule.capture_mid(index) == pytest.approx(rise + 122.5e-9, abs=1e-12)
        assert schedule.capture_end(index) == pytest.approx(rise + 243e-9, abs=1e-12)
        assert schedule.settled(index) == pytest.approx(fall - 2e-9, abs=1e-12)
        assert schedule.p2_fall(index) == pytest.approx(fall, abs=1e-12)
        assert rise - p1_falling[index] == pytest.approx(5e-9, abs=1e-12)
        if index:
            # every period keeps its normal track of 245 ns after p2 falls 5 ns before it
            assert p1_falling[index] - falling[index - 1] == pytest.approx(250e-9, abs=1e-12)


def test_a_normal_schedule_matches_the_fixed_clock():
    schedule = HoldSchedule([clock.HOLD] * 4)
    for k in range(4):
        assert schedule.capture_end(k) == pytest.approx(clock.end_of_hold(k), abs=1e-15)
        assert schedule.settled(k) == pytest.approx(clock.end_of_hold(k), abs=1e-15)
        assert schedule.capture_mid(k) == pytest.approx(clock.mid_hold(k), abs=1e-15)
    with pytest.raises(ValueError):
        HoldSchedule([clock.HOLD, 100e-9])
    with pytest.raises(ValueError):
        HoldSchedule([])


def test_wakeup_captures_against_its_p2_edges():
    end = 3e-6
    rising, falling = pwl_edges(wakeup_bench.pwl_clock(clock.P2_RISE, clock.P2_FALL, end))
    for k, (rise, fall) in enumerate(zip(rising, falling)):
        assert rise == pytest.approx(wakeup_bench.CLOCK_START + clock.end_of_hold(k) - 243e-9, abs=1e-12)
        assert fall == pytest.approx(wakeup_bench.CLOCK_START + clock.end_of_hold(k) + 2e-9, abs=1e-12)


def test_wakeup_leaks_against_the_first_sample():
    def level(text):
        return float(eval(text.strip("{}"), {"vdd": 1.2}))

    outputs = level(wakeup_bench.LEAKED["v(outp)"]) - level(wakeup_bench.LEAKED["v(outn)"])
    plates = level(wakeup_bench.LEAKED["v(xdut.xcmfb.plate_bp)"]) - level(wakeup_bench.LEAKED["v(xdut.xcmfb.plate_bn)"])
    assert outputs * wakeup_bench.SAMPLE < 0
    assert plates * wakeup_bench.SAMPLE < 0
    assert abs(outputs) > 1.0 and abs(plates) > 1.0


# NOISE
def test_track_and_hold_noise_add_as_powers():
    assert sampled_and_hold_rms(3e-6, 4e-6) == pytest.approx(5e-6)
    assert sampled_and_hold_rms(4e-6, 3e-6) == pytest.approx(5e-6)
    assert sampled_and_hold_rms(74.8e-6, 286.4e-6) == pytest.approx(296.0e-6, abs=0.05e-6)
    assert sampled_and_hold_rms(0.0, 2e-6) == pytest.approx(2e-6)


@pytest.mark.parametrize("track, hold", [(None, 1e-6), (float("nan"), 1e-6), (1e-6, -1e-6), ("1e-6", [1e-6, 2e-6])])
def test_noise_sum_rejects_a_missing_part(track, hold):
    with pytest.raises(WaveformError):
        sampled_and_hold_rms(track, hold)
