import numpy as np

from measure.waveform import WaveformError, checked_axis


def release_time(t, awake):
    """Last rising crossing of a copy's awake line (pd complement) through half its final level."""
    t, awake = checked_axis(t, awake)
    level = 0.5 * awake[-1]
    if not level > 0:
        raise WaveformError(f"awake line ends at {awake[-1]:g} V, so the copy is never released")
    rising = np.flatnonzero((awake[:-1] < level) & (awake[1:] >= level))
    if rising.size == 0:
        raise WaveformError("awake line never rises through half its final level")
    k = rising[-1]
    return float(t[k] + (level - awake[k]) / (awake[k + 1] - awake[k]) * (t[k + 1] - t[k]))


def settling_time(t, current, reference, release, band=0.01):
    """Time from release until current stays within band of reference, taken point by point.

    A current that is still outside the band at the last point reads the whole window after
    the release, so a copy stuck in the zero-current state reads long rather than short.
    """
    t, current = checked_axis(t, current)
    _, reference = checked_axis(t, reference)
    release = float(release)
    if not band > 0:
        raise WaveformError(f"band {band:g} must be positive")
    if not t[0] <= release < t[-1]:
        raise WaveformError(f"release at {release:g} s lies outside the data ({t[0]:g} to {t[-1]:g})")

    after = t >= release
    limit = band * np.abs(reference)
    if np.any(limit[after] == 0):
        raise WaveformError("reference current is zero after the release")
    excess = np.abs(current - reference) - limit
    outside = np.flatnonzero(after & (excess > 0))
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        return float(t[-1] - release)
    crossing = t[k] + excess[k] / (excess[k] - excess[k + 1]) * (t[k + 1] - t[k])
    return float(crossing - release)


def steady(current, band=0.01):
    """True when every point lies within band of the last one."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size == 0 or not np.all(np.isfinite(current)):
        raise WaveformError("current must be a non-empty, finite vector")
    return bool(np.all(np.abs(current - current[-1]) <= band * abs(current[-1])))


def slowest_line(t, lines, references, release, band=0.01):
    """The line that settles last and its settling time, for one released copy."""
    if not lines or set(lines) != set(references):
        raise WaveformError(f"lines {sorted(lines)} do not match the reference lines {sorted(references)}")
    settled = {name: settling_time(t, lines[name], references[name], release, band) for name in sorted(lines)}
    name = max(settled, key=settled.get)
    return name, settled[name]
