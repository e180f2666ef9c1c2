from dataclasses import dataclass

import numpy as np

from measure.waveform import WaveformError, checked_axis, value_at
from trim import sar

DIRECTIONS = ("rise", "fall")
DRIFT_WINDOW = 0.5e-6
DRIFT_LIMIT = 0.02e-3


class SettlingError(ValueError):
    pass


def error_mv(t, v, t_end, t_reference):
    return abs(value_at(t, v, t_end) - value_at(t, v, t_reference)) * 1e3


def drift(t, v, t_stop, window=DRIFT_WINDOW):
    """Peak-to-peak excursion of v, in volts, over the window that ends at t_stop."""
    t, v = checked_axis(t, v)
    t_start = float(t_stop) - window
    if t_start < t[0] or t_stop > t[-1]:
        raise WaveformError(f"drift window {t_start:g} to {t_stop:g} lies outside the data ({t[0]:g} to {t[-1]:g})")
    inside = (t > t_start) & (t < t_stop)
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.max(values) - np.min(values))


# LONG HOLDS
@dataclass(frozen=True)
class Hold:
    mid: float          # volts at the mid-hold capture
    end: float          # at the normal end of hold
    settled: float      # at the end of the long hold
    drift: float        # excursion over the last DRIFT_WINDOW of the long hold


def read_hold(t, v, t_mid, t_end, t_settled, window=DRIFT_WINDOW):
    """Captures and settled value of one long hold, all read in the same hold."""
    if not t_mid < t_end <= t_settled - window:
        raise SettlingError(
            f"capture instants {t_mid:g}, {t_end:g} and {t_settled:g} s leave no {window:g} s window "
            "after the end of hold"
        )
    return Hold(float(value_at(t, v, t_mid)), float(value_at(t, v, t_end)), float(value_at(t, v, t_settled)),
                drift(t, v, t_settled, window))


def read_schedule(t, v, schedule, keys, first=0):
    """The long holds of a schedule from hold first on, keyed in their order by (code, direction)."""
    keys = list(keys)
    if not 0 <= first < len(schedule) or len(keys) != len(schedule) - first or len(set(keys)) != len(keys):
        raise SettlingError(
            f"{len(keys)} distinct keys cannot name holds {first} to {len(schedule) - 1} of the schedule"
        )
    return {
        key: read_hold(t, v, schedule.capture_mid(index), schedule.capture_end(index), schedule.settled(index))
        for index, key in enumerate(keys, start=first)
    }


def _checked(holds, codes):
    codes = list(codes)
    if not codes:
        raise SettlingError("no trim codes to report")
    for code in codes:
        for direction in DIRECTIONS:
            hold = holds.get((code, direction))
            if hold is None:
                raise SettlingError(f"code {code} {direction}: no long hold")
            values = (hold.mid, hold.end, hold.settled, hold.drift)
            if not all(np.isfinite(values)):
                raise SettlingError(f"code {code} {direction}: long hold reads NaN or infinity")
            if not hold.drift < DRIFT_LIMIT:
                raise SettlingError(
                    f"code {code} {direction}: the long hold still moves {hold.drift * 1e3:.4f} mV over its "
                    f"last {DRIFT_WINDOW * 1e6:g} us, against {DRIFT_LIMIT * 1e3:g} mV, so it is no settled value"
                )
    return codes


def code_errors_mv(holds, codes):
    """End-of-hold error of each code in mV, the worse direction, each against its own long hold."""
    codes = _checked(holds, codes)
    return {
        code: max(abs(holds[(code, direction)].end - holds[(code, direction)].settled) for direction in DIRECTIONS) * 1e3
        for code in codes
    }


def largest_drift_mv(holds):
    if not holds:
        raise SettlingError("no long holds")
    return max(hold.drift for hold in holds.values()) * 1e3


def sar_captures(holds):
    """Mid-hold and end-of-hold SAR codes of each long hold, keyed as the trim procedure reads them."""
    captures = {}
    for (code, direction), hold in holds.items():
        captures[(code, direction, "mid")] = sar.quantise(hold.mid)
        captures[(code, direction, "end")] = sar.quantise(hold.end)
    return captures
