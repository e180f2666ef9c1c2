"""Figures of held samples: the main function error and the static gain error."""
import numpy as np

from measure import clock
from measure.waveform import value_at


def _pair(held, applied):
    held = np.asarray(held, dtype=float)
    applied = np.asarray(applied, dtype=float)
    if held.ndim != 1 or held.shape != applied.shape or held.size < 2:
        raise ValueError("held and applied must be equal vectors of two or more samples")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(applied))):
        raise ValueError("held or applied value is not a number")
    return held, applied


def worst(values):
    values = np.asarray(list(values), dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no figures to take the worst of")
    if not np.all(np.isfinite(values)):
        raise ValueError("a figure is not a number")
    return float(np.max(values))


# MAIN FUNCTION
def held_samples(t, out, sample, periods):
    """Held output at each end of hold and the sample tracked before it, for each of the periods."""
    periods = list(periods)
    held = np.array([value_at(t, out, clock.end_of_hold(k)) for k in periods])
    applied = np.array([value_at(t, sample, clock.in_track(k)) for k in periods])
    return held, applied


def function_error_mv(held, applied):
    """Worst held error, in mV, after the mean offset is removed."""
    held, applied = _pair(held, applied)
    error = held - applied
    return float(np.max(np.abs(error - error.mean())) * 1e3)


def offset_mv(held, applied):
    held, applied = _pair(held, applied)
    return float((held - applied).mean() * 1e3)


def largest_change_mv(t, v, times, span):
    """Largest change of v, in mV, from each time to span after it."""
    times = list(times)
    if not times:
        raise ValueError("no instants to read")
    return worst(abs(value_at(t, v, time + span) - value_at(t, v, time)) * 1e3 for time in times)


def drive_reset_mv(t, pairs, periods):
    """Largest difference, in mV, between each node and its reference at the end of the track of each period.

    pairs holds (node, reference) vectors on the time axis t.
    """
    pairs, periods = list(pairs), list(periods)
    if not pairs or not periods:
        raise ValueError("no drive nodes or periods to read")
    return worst(abs(value_at(t, node, clock.end_of_track(k)) - value_at(t, reference, clock.end_of_track(k))) * 1e3
                 for k in periods for node, reference in pairs)


# STATIC GAIN
def gain_error_pct(held, applied):
    """Static gain error, in %, of the held pair (positive sample, negative sample)."""
    held, applied = _pair(held, applied)
    if held.size != 2 or applied[0] <= applied[1]:
        raise ValueError("expected a positive and a negative sample, in that order")
    gain = (held[0] - held[1]) / (applied[0] - applied[1])
    return float(abs(1.0 - gain) * 100.0)


def code_gain_errors_pct(t, out, source, codes, first):
    """Gain error of each trim code in %, code k holding +0.7 V in period first+2k and -0.7 V in the next."""
    errors = []
    for code in range(codes):
        periods = (first + 2 * code, first + 2 * code + 1)
        held = [value_at(t, out, clock.end_of_hold(k)) for k in periods]
        applied = [value_at(t, source, clock.sampled(k)) for k in periods]
        errors.append(gain_error_pct(held, applied))
    return errors
