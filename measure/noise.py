import numpy as np

from measure.current import trapezoid
from measure.waveform import WaveformError


def integrate_rms(freq, density, f0=None, f1=None):
    """Rms in volts from a density in V/sqrt(Hz), integrated from f0 to f1."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise WaveformError("noise spectrum needs at least two points")
    if density.shape != freq.shape:
        raise WaveformError(f"{freq.size} frequencies but {density.size} densities")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise WaveformError("frequencies must be finite, non-negative and increasing")
    if not np.all(np.isfinite(density)):
        raise WaveformError("density contains NaN or infinity")
    if np.any(density < 0):
        raise WaveformError("density is negative, so it is not a magnitude in V/sqrt(Hz)")

    f0 = freq[0] if f0 is None else float(f0)
    f1 = freq[-1] if f1 is None else float(f1)
    if not f0 < f1:
        raise WaveformError(f"band {f0:g} to {f1:g} Hz is empty or reversed")
    if f0 < freq[0] or f1 > freq[-1]:
        raise WaveformError(f"band {f0:g} to {f1:g} Hz lies outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")

    power = density**2
    inside = (freq > f0) & (freq < f1)
    band = np.concatenate(([f0], freq[inside], [f1]))
    values = np.concatenate(([np.interp(f0, freq, power)], power[inside], [np.interp(f1, freq, power)]))
    return float(np.sqrt(trapezoid(values, band)))


def sampled_and_hold_rms(track, hold):
    """Output rms of the charge sampled in track and the noise added in hold.

    The two come from separate .noise runs and are independent, so their powers add.
    """
    try:
        parts = np.array([track, hold], dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("track and hold noise must both be numbers") from None
    if parts.shape != (2,) or not np.all(np.isfinite(parts)):
        raise WaveformError("track and hold noise must both be numbers")
    if np.any(parts < 0):
        raise WaveformError("a noise rms is negative")
    return float(np.sqrt(np.sum(parts**2)))
