import numpy as np
import pytest

from measure import clock
from measure.quiescent import held_common_mode_mv, periods_in, track_against_hold_mv, track_current_ua
from measure.waveform import WaveformError
from waveforms import steps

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


def test_held_common_mode_is_read_at_the_sar_capture():
    # the common mode moves 0.5 mV/ns through the hold and vcmo ripples, so only the outputs and
    # vcmo read together 2 ns before p2 falls give the errors 3, -5 and 2 mV
    vcmo = 0.6 + 2e-3 * np.sin(2 * np.pi * T / 137e-9)
    errors = [0.04, 3e-3, -5e-3, 2e-3]
    common = vcmo + 0.02
    differential = np.zeros_like(T)
    for k, error in enumerate(errors):
        hold = (T >= k * clock.PERIOD + clock.P2_RISE) & (T <= clock.p2_fall(k))
        common[hold] = vcmo[hold] + error + 0.5e6 * (T[hold] - clock.end_of_hold(k))
        differential[hold] = 0.7
    outp, outn = common + differential / 2, common - differential / 2
    assert clock.end_of_hold(1) == pytest.approx(993e-9, abs=1e-15)
    assert held_common_mode_mv(T, outp, outn, vcmo, periods_in(T)) == pytest.approx(5.0, rel=1e-6)


def test_held_common_mode_ignores_the_start_up_period():
    vcmo = np.full_like(T, 0.6)
    outp = per_period([0.9, 0.6, 0.6, 0.6])
    assert held_common_mode_mv(T, outp, outp, vcmo, periods_in(T)) == pytest.approx(0.0, abs=1e-9)


# TRACK CURRENT

@pytest.mark.parametrize("levels, worst", [([0.0, 1e-6, -3e-6, 2e-6], 3.0), ([0.0, -2e-6, 3e-6, -1e-6], 3.0)])
def test_track_current_takes_the_worst_track_average(levels, worst):
    hold_only = per_period([9e-6] * 4, track=levels)
    assert track_current_ua(T, hold_only, periods_in(T)) == pytest.approx(worst, rel=1e-3)


def test_track_current_is_averaged_over_the_whole_track():
    # a kick as p1 rises, a current of the other sign through the middle of the track, another
    # step before p1 falls and a large current from 1 ns after p1 falls: only the window from p1
    # rising to p1 falling gives (20 * 10 - 205 * 1 + 20 * 4) / 245 uA, scaled by 1, -2 and 1.5
    segments = []
    for k, scale in enumerate([40.0, 1.0, -2.0, 1.5]):
        start = k * clock.PERIOD
        segments += [(max(start - 1e-9, 0.0), 10e-6 * scale), (start + 20e-9, -1e-6 * scale),
                     (start + clock.P1_FALL - 20e-9, 4e-6 * scale), (start + clock.P1_FALL + 1e-9, 50e-6)]
    t, current = steps(segments, T[-1])
    assert track_current_ua(t, current, periods_in(t)) == pytest.approx(2 * 75 / 245, rel=1e-3)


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


def test_reference_change_is_read_at_the_end_of_track_and_the_end_of_hold():
    # the node ramps through the track and again through the hold, so reading the track before
    # 240 ns or after p1e falls, or the hold before 493 ns, gives another change
    changes = [0.05, 2e-3, -6e-3, 4e-3]
    value = np.full_like(T, 0.35)
    for k, change in enumerate(changes):
        start = k * clock.PERIOD
        track = (T >= start) & (T < start + clock.P1_FALL)
        hold = (T >= start + clock.P1_FALL) & (T <= start + clock.PERIOD)
        value[track] = 0.35 + 0.5e6 * (T[track] - clock.end_of_track(k))
        value[hold] = 0.35 + change - 0.2e6 * (T[hold] - clock.end_of_hold(k))
    assert clock.end_of_track(1) == pytest.approx(740e-9, abs=1e-15)
    assert track_against_hold_mv(T, value, periods_in(T)) == pytest.approx(6.0, rel=1e-6)


def test_a_garbled_vector_fails():
    value = per_period([0.35] * 4)
    value[100] = np.nan
    with pytest.raises(WaveformError):
        track_against_hold_mv(T, value, periods_in(T))
