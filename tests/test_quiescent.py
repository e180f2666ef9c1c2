import numpy as np
import pytest

from measure import clock
from measure.quiescent import held_common_mode_mv, periods_in, track_against_hold_mv, track_current_ua
from measure.waveform import WaveformError

T = np.linspace(0.0, 2e-6, 20001)


def per_period(values, track=None):
    """A waveform that holds values[k] from the end of track k to the end of hold k, and track[k] before."""
    out = np.zeros_like(T)
    for k, value in enumerate(values):
        start = k * clock.PERIOD
        out[(T >= start) & (T < start + clock.P1_FALL)] = value if track is None else track[k]
        out[(T >= start + clock.P1_FALL) & (T <= start + clock.PERIOD)] = value
    return out


# PERIODS

def test_periods_skip_the_start_up_period():
    assert list(periods_in(T)) == [1, 2, 3]


def test_a_run_too_short_fails():
    with pytest.raises(WaveformError):
        periods_in(np.linspace(0.0, 0.6e-6, 101))


# COMMON MODE

@pytest.mark.parametrize("errors, worst", [([0.0, 0.002, -0.005, 0.001], 5.0), ([0.0, -0.001, 0.004, -0.002], 4.0)])
def test_held_common_mode_takes_the_worst_magnitude_in_either_order(errors, worst):
    vcmo = np.full_like(T, 0.6)
    outp = per_period([0.6 + 0.35 + e for e in errors])
    outn = per_period([0.6 - 0.35 + e for e in errors])
    assert held_common_mode_mv(T, outp, outn, vcmo, periods_in(T)) == pytest.approx(worst, rel=1e-6)


def test_held_common_mode_is_half_the_sum_not_the_sum():
    vcmo = np.full_like(T, 0.6)
    outp = per_period([0.602] * 4)
    outn = per_period([0.602] * 4)
    assert held_common_mode_mv(T, outp, outn, vcmo, periods_in(T)) == pytest.approx(2.0, rel=1e-6)


def test_held_common_mode_ignores_the_start_up_period():
    vcmo = np.full_like(T, 0.6)
    outp = per_period([0.9, 0.6, 0.6, 0.6])
    assert held_common_mode_mv(T, outp, outp, vcmo, periods_in(T)) == pytest.approx(0.0, abs=1e-9)


# TRACK CURRENT

@pytest.mark.parametrize("levels, worst", [([0.0, 1e-6, -3e-6, 2e-6], 3.0), ([0.0, -2e-6, 3e-6, -1e-6], 3.0)])
def test_track_current_takes_the_worst_track_average(levels, worst):
    hold_only = per_period([9e-6] * 4, track=levels)
    assert track_current_ua(T, hold_only, periods_in(T)) == pytest.approx(worst, rel=1e-3)


def test_track_current_leaves_out_the_hold():
    current = per_period([5e-6] * 4, track=[0.0] * 4)
    assert track_current_ua(T, current, periods_in(T)) == pytest.approx(0.0, abs=0.01)


# REFERENCES

@pytest.mark.parametrize("track, hold, worst", [
    ([0.35, 0.35, 0.35, 0.35], [0.35, 0.352, 0.343, 0.35], 7.0),
    ([0.35, 0.35, 0.35, 0.35], [0.35, 0.357, 0.348, 0.35], 7.0),
])
def test_reference_change_from_track_to_hold(track, hold, worst):
    value = per_period(hold, track=track)
    assert track_against_hold_mv(T, value, periods_in(T)) == pytest.approx(worst, rel=1e-6)


def test_a_garbled_vector_fails():
    value = per_period([0.35] * 4)
    value[100] = np.nan
    with pytest.raises(WaveformError):
        track_against_hold_mv(T, value, periods_in(T))
