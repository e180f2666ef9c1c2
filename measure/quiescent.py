"""Figures of the track state against the settled hold, from the periods of one transient."""
import numpy as np

from measure import clock
from measure.current import average
from measure.waveform import WaveformError, value_at


def periods_in(t, first=clock.FIRST_PERIOD):
    """Indices of the whole periods of the run, after the first ones that start it up."""
    count = int(np.floor((t[-1] + 1e-12) / clock.PERIOD))
    if count <= first:
        raise WaveformError(f"run of {t[-1]:g} s holds no whole period after the first {first}")
    return range(first, count)


def held_common_mode_mv(t, outp, outn, vcmo, periods):
    """Worst output common mode at the SAR capture against vcmo, in mV."""
    errors = [(value_at(t, outp, clock.end_of_hold(k)) + value_at(t, outn, clock.end_of_hold(k))) / 2
              - value_at(t, vcmo, clock.end_of_hold(k)) for k in periods]
    return 1e3 * max(abs(error) for error in errors)


def track_current_ua(t, current, periods):
    """Worst average current through a reference source over a track phase, in uA."""
    averages = [average(t, current, k * clock.PERIOD, k * clock.PERIOD + clock.P1_FALL) for k in periods]
    return 1e6 * max(abs(value) for value in averages)


def track_against_hold_mv(t, value, periods):
    """Worst change of a node from the end of a track to the end of the hold that follows, in mV."""
    changes = [value_at(t, value, clock.end_of_hold(k)) - value_at(t, value, clock.end_of_track(k)) for k in periods]
    return 1e3 * max(abs(change) for change in changes)
