from dataclasses import dataclass

import numpy as np


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopResult:
    phase_margin_deg: float
    unity_gain_hz: float
    dc_gain: float
    crossings: tuple        # (frequency in Hz, margin in degrees) at every unity crossing

    @property
    def dc_gain_db(self):
        return 20.0 * np.log10(self.dc_gain)


def phase_margin(freq, gain):
    """Phase margin of a return ratio T(f), with T(0) real and positive for negative feedback."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    if freq.ndim != 1 or freq.size < 2:
        raise LoopError("loop gain needs at least two frequencies")
    if gain.shape != freq.shape:
        raise LoopError(f"{freq.size} frequencies but {gain.size} gain points")
    if not np.iscomplexobj(gain):
        raise LoopError("loop gain must be complex, since the margin needs its phase")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("loop gain data contains NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must be positive and increasing")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")

    # LOW-FREQUENCY CHECK
    start = np.degrees(np.angle(gain[0]))
    if abs(start) > 30.0:
        raise LoopError(
            f"loop phase is {start:.1f} deg at {freq[0]:g} Hz, not near 0, so the loop is not negative feedback "
            "(near 180 deg means positive feedback)"
        )

    # UNITY CROSSINGS
    if magnitude[0] < 1.0:
        raise LoopError(f"loop gain is {magnitude[0]:.3g} at {freq[0]:g} Hz, below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log10(magnitude)
    position = np.log10(freq)
    above = magnitude >= 1.0
    crossings = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        fraction = level[k] / (level[k] - level[k + 1])
        at = position[k] + fraction * (position[k + 1] - position[k])
        margin = 180.0 + phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((float(10.0**at), float(margin)))
    if not crossings:
        raise LoopError(f"loop gain never crosses unity between {freq[0]:g} and {freq[-1]:g} Hz")

    worst = min(crossings, key=lambda crossing: crossing[1])
    return LoopResult(worst[1], worst[0], float(magnitude[0]), tuple(crossings))


def double_injection(voltage_ratio, current_ratio):
    """Return ratio from Middlebrook's double injection at one break point.

    voltage_ratio is -v(driver side)/v(load side) with a series voltage source between them, and
    current_ratio is i(into driver side)/i(into load side) with a shunt current at the junction.
    """
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    if tv.shape != ti.shape or tv.size == 0:
        raise LoopError("voltage and current ratios must be equal, non-empty vectors")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise LoopError("injection ratio contains NaN or infinity")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise LoopError("double injection is singular at some frequency")
    return (tv * ti - 1.0) / denominator


def probe_margin(folder, voltage_file="tv.txt", current_file="ti.txt"):
    """Phase margin from the two injection ratios, tv and ti, that a probe deck writes in folder."""
    from measure.waveform import read_wrdata

    freq, voltage = read_wrdata(folder / voltage_file, ["tv"])
    freq_current, current = read_wrdata(folder / current_file, ["ti"])
    if freq.shape != freq_current.shape or np.any(freq != freq_current):
        raise LoopError(f"{voltage_file} and {current_file}: the two injection runs have different frequencies")
    return phase_margin(np.real(freq), double_injection(voltage["tv"], current["ti"]))
