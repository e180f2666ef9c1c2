import numpy as np
import pytest

from measure import settling
from measure.clock import HOLD, SAR_LEAD, HoldSchedule
from measure.settling import Hold, SettlingError
from measure.waveform import WaveformError
from trim import sar

LONG = 3e-6
STEP = 0.1e-9


def settling_hold(t, start, final, tau, tail=0.0, tail_tau=1e-6):
    """A step to final from start, with a slow tail of amplitude tail on top."""
    elapsed = np.maximum(t - start, 0.0)
    return final * (1.0 - np.exp(-elapsed / tau)) + tail * np.exp(-elapsed / tail_tau) * (elapsed > 0)


def sweep(settles):
    """A waveform on a schedule of long holds, one hold for each (final, tau, tail, tail_tau)."""
    schedule = HoldSchedule([LONG] * len(settles))
    t = np.arange(0.0, schedule.end + STEP / 2, STEP)
    v = np.zeros_like(t)
    for index, (final, tau, tail, tail_tau) in enumerate(settles):
        inside = (t >= schedule.p2_rise(index)) & (t <= schedule.p2_fall(index))
        v[inside] = settling_hold(t[inside], schedule.p2_rise(index), final, tau, tail, tail_tau)
    return schedule, t, v


def expected_mv(final, tau, tail=0.0, tail_tau=1e-6):
    end, settled = HOLD - SAR_LEAD, LONG - SAR_LEAD
    step = final * (np.exp(-end / tau) - np.exp(-settled / tau))
    slow = tail * (np.exp(-end / tail_tau) - np.exp(-settled / tail_tau))
    return abs(step - slow) * 1e3


def holds_of(schedule, t, v, keys):
    return settling.read_schedule(t, v, schedule, keys)


# KNOWN ERRORS
def test_error_of_a_known_exponential_in_each_direction():
    # 32 and 28 ns leave 0.40 and 0.14 mV at the normal end of hold
    schedule, t, v = sweep([(0.8, 32e-9, 0, 1e-6), (-0.8, 28e-9, 0, 1e-6)])
    holds = holds_of(schedule, t, v, [(0, "rise"), (0, "fall")])
    assert expected_mv(0.8, 32e-9) == pytest.approx(0.4029, abs=1e-4)
    assert expected_mv(-0.8, 28e-9) == pytest.approx(0.1362, abs=1e-4)
    errors = settling.code_errors_mv(holds, [0])
    assert errors[0] == pytest.approx(expected_mv(0.8, 32e-9), rel=1e-3)


def test_worse_direction_in_both_orders():
    schedule, t, v = sweep([(0.8, 28e-9, 0, 1e-6), (-0.8, 32e-9, 0, 1e-6),
                            (0.8, 32e-9, 0, 1e-6), (-0.8, 28e-9, 0, 1e-6)])
    holds = holds_of(schedule, t, v, [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")])
    errors = settling.code_errors_mv(holds, [0, 1])
    assert errors[0] == pytest.approx(expected_mv(-0.8, 32e-9), rel=1e-3)
    assert errors[1] == pytest.approx(expected_mv(0.8, 32e-9), rel=1e-3)


def test_each_hold_against_its_own_settled_value():
    # the two holds settle 0.3 mV apart, which must not enter either error
    schedule, t, v = sweep([(0.8003, 20e-9, 0, 1e-6), (-0.8, 20e-9, 0, 1e-6)])
    holds = holds_of(schedule, t, v, [(0, "rise"), (0, "fall")])
    errors = settling.code_errors_mv(holds, [0])
    assert errors[0] == pytest.approx(expected_mv(0.8003, 20e-9), rel=1e-3)
    assert errors[0] < 0.01


def test_overshoot_counts_as_an_error():
    schedule, t, v = sweep([(0.8, 5e-9, 0.5e-3, 100e-9), (-0.8, 5e-9, -0.2e-3, 100e-9)])
    holds = holds_of(schedule, t, v, [(0, "rise"), (0, "fall")])
    expected = 0.5 * np.exp(-(HOLD - SAR_LEAD) / 100e-9)
    assert settling.code_errors_mv(holds, [0])[0] == pytest.approx(expected, rel=1e-3)


def test_a_microsecond_tail_is_seen():
    # a 1 us tail of 0.4 mV leaves 0.3 mV at the end of hold, and moves 14 uV over the last 0.5 us of 3 us
    schedule, t, v = sweep([(0.8, 10e-9, 0.4e-3, 1e-6), (-0.8, 10e-9, 0, 1e-6)])
    holds = holds_of(schedule, t, v, [(0, "rise"), (0, "fall")])
    assert holds[(0, "rise")].drift * 1e3 == pytest.approx(0.4 * (np.exp(-2.498) - np.exp(-2.998)), rel=1e-3)
    assert settling.code_errors_mv(holds, [0])[0] == pytest.approx(expected_mv(0.8, 10e-9, 0.4e-3), rel=1e-3)
    assert settling.code_errors_mv(holds, [0])[0] > 0.28


def test_a_long_hold_that_still_moves_fails():
    schedule, t, v = sweep([(0.8, 10e-9, 0, 1e-6), (-0.8, 10e-9, -1e-3, 1e-6)])
    holds = holds_of(schedule, t, v, [(0, "rise"), (0, "fall")])
    with pytest.raises(SettlingError, match="0 fall"):
        settling.code_errors_mv(holds, [0])


def test_a_long_hold_that_rings_fails():
    # 0.1 mV at 4 MHz ends the last 0.5 us where it started it, two whole periods later
    schedule, t, v = sweep([(0.8, 10e-9, 0, 1e-6), (-0.8, 10e-9, 0, 1e-6)])
    inside = (t >= schedule.p2_rise(1)) & (t <= schedule.p2_fall(1))
    v[inside] += 0.1e-3 * np.sin(2 * np.pi * 4e6 * (t[inside] - schedule.p2_rise(1)))
    holds = holds_of(schedule, t, v, [(0, "rise"), (0, "fall")])
    settled = schedule.settled(1)
    assert abs(np.interp(settled, t, v) - np.interp(settled - settling.DRIFT_WINDOW, t, v)) < 1e-9
    assert holds[(0, "fall")].drift * 1e3 == pytest.approx(0.2, rel=1e-3)
    assert holds[(0, "rise")].drift < 1e-9
    with pytest.raises(SettlingError, match="0 fall"):
        settling.code_errors_mv(holds, [0])


def test_drift_is_the_excursion_inside_the_window():
    # a 1 mV pulse just inside the window counts, and the same pulse just before it does not
    t = np.arange(0.0, 2.1e-6 + 0.05e-9, 0.1e-9)
    v = np.full_like(t, 0.7)
    v[(t > 1.5e-6 + 5e-9) & (t < 1.5e-6 + 10e-9)] += 1e-3
    assert settling.drift(t, v, 2e-6) == pytest.approx(1e-3, rel=1e-9)
    assert settling.drift(t, v, 2e-6 + 20e-9) == pytest.approx(0.0, abs=1e-12)
    assert settling.drift(t, -v, 2e-6) == pytest.approx(1e-3, rel=1e-9)


def test_drift_window_must_fit_the_hold():
    t = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(SettlingError):
        settling.read_hold(t, np.zeros_like(t), 372.5e-9, 493e-9, 800e-9)
    with pytest.raises(WaveformError):
        settling.read_hold(t, np.zeros_like(t), 372.5e-9, 493e-9, 1.2e-6)


# CAPTURES
def test_captures_are_read_at_mid_and_normal_end_of_hold():
    # a ramp in each hold gives a different code at each instant
    schedule = HoldSchedule([LONG, LONG])
    t = np.arange(0.0, schedule.end + STEP / 2, STEP)
    v = np.zeros_like(t)
    for index, sign in enumerate((1.0, -1.0)):
        inside = (t >= schedule.p2_rise(index)) & (t <= schedule.p2_fall(index))
        v[inside] = sign * (0.78 + 0.01e6 * (t[inside] - schedule.p2_rise(index)))
    holds = holds_of(schedule, t, v, [(2, "rise"), (2, "fall")])
    captures = settling.sar_captures(holds)
    assert captures[(2, "rise", "mid")] == sar.quantise(0.78 + 0.01e6 * 122.5e-9)
    assert captures[(2, "rise", "end")] == sar.quantise(0.78 + 0.01e6 * 243e-9)
    assert captures[(2, "fall", "end")] == sar.quantise(-(0.78 + 0.01e6 * 243e-9))
    assert holds[(2, "rise")].settled == pytest.approx(0.78 + 0.01e6 * (LONG - 2e-9))


# GARBLED INPUT
def good_hold():
    return Hold(mid=0.8, end=0.8, settled=0.8, drift=1e-6)


@pytest.mark.parametrize("holds", [
    {(0, "rise"): Hold(0.8, 0.8, 0.8, 1e-6)},
    {(0, "rise"): Hold(0.8, 0.8, 0.8, 1e-6), (0, "fall"): Hold(-0.8, float("nan"), -0.8, 1e-6)},
    {(0, "rise"): Hold(0.8, 0.8, 0.8, 1e-6), (0, "fall"): Hold(-0.8, -0.8, -0.8, float("nan"))},
    {},
])
def test_missing_or_garbled_holds_fail(holds):
    with pytest.raises(SettlingError):
        settling.code_errors_mv(holds, [0])


def test_every_code_must_be_there():
    holds = {(code, direction): good_hold() for code in range(7) for direction in ("rise", "fall")}
    with pytest.raises(SettlingError, match="code 7"):
        settling.code_errors_mv(holds, range(8))
    with pytest.raises(SettlingError):
        settling.code_errors_mv(holds, [])


def test_schedule_and_keys_must_match():
    schedule, t, v = sweep([(0.8, 10e-9, 0, 1e-6), (-0.8, 10e-9, 0, 1e-6)])
    with pytest.raises(SettlingError):
        settling.read_schedule(t, v, schedule, [(0, "rise")])
    with pytest.raises(SettlingError):
        settling.read_schedule(t, v, schedule, [(0, "rise"), (0, "rise")])
    with pytest.raises(SettlingError):
        settling.read_schedule(t, v, schedule, [(0, "rise"), (0, "fall")], first=1)
    with pytest.raises(SettlingError):
        settling.read_schedule(t, v, schedule, [], first=2)


def test_holds_before_first_are_not_read():
    # the first hold still moves by 1 mV, and the second is keyed from its own instants
    schedule, t, v = sweep([(0.8, 10e-9, 1e-3, 1e-6), (-0.8, 10e-9, 0, 1e-6)])
    holds = settling.read_schedule(t, v, schedule, [(0, "fall")], first=1)
    assert list(holds) == [(0, "fall")]
    assert holds[(0, "fall")].settled == pytest.approx(-0.8, abs=1e-9)
    assert settling.largest_drift_mv(holds) < 1e-6
