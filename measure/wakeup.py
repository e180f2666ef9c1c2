"""Wake-up figures: held values after a power-down release against a run that never slept."""
import math
from dataclasses import dataclass

import numpy as np

from measure import clock
from measure.waveform import checked_axis, value_at


class WakeupError(ValueError):
    pass


def _vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise WakeupError(f"{name} must be a non-empty vector of numbers")
    return values


# HELD VALUES
def hold_indices(release, stop, clock_start):
    """Holds, counted from the first clock period, whose p2 rises after release and whose capture lies before stop."""
    holds = []
    for k in range(int((stop - clock_start) / clock.PERIOD) + 1):
        if release < clock_start + k * clock.PERIOD + clock.P2_RISE and clock_start + clock.end_of_hold(k) <= stop:
            holds.append(k)
    return holds


def held_values(t, out, holds, clock_start):
    return np.array([value_at(t, out, clock_start + clock.end_of_hold(k)) for k in holds])


def reference_value(held, spread, applied, tolerance, last=3):
    """Held value of a run that never slept, from its last holds, which must agree within spread.

    Earlier holds of the run are left out, because the run starts from an operating point and
    not from the state that running keeps. The value must hold the applied sample within
    tolerance, since a run that is dead in the same way as a release would agree with it.
    """
    held = _vector(held, "reference holds")
    if last < 2 or held.size < last:
        raise WakeupError(f"the reference run needs {max(last, 2)} holds or more to show that it is steady")
    if not (np.isfinite(applied) and tolerance > 0):
        raise WakeupError("the applied sample must be a number and the tolerance positive")
    tail = held[-last:]
    if np.ptp(tail) > spread:
        raise WakeupError(
            f"the reference run is not steady: its last {last} holds spread {np.ptp(tail) * 1e3:.4f} mV, "
            f"more than {spread * 1e3:.4f} mV"
        )
    value = float(tail[-1])
    if not abs(value - applied) <= tolerance:
        raise WakeupError(
            f"the reference run holds {value * 1e3:.3f} mV against an applied {applied * 1e3:.3f} mV, "
            f"more than {tolerance * 1e3:g} mV off, so it does not hold the sample"
        )
    return value


def first_settled(values, reference, tolerance, confirm=2):
    """Index of the first hold after which every held value lies within tolerance of the reference.

    At least confirm holds must follow the one found. None means that the run shows no such hold.
    """
    values = _vector(values, "held values")
    if not np.isfinite(reference):
        raise WakeupError("the reference value is not a number")
    if not tolerance > 0:
        raise WakeupError("tolerance must be positive")
    outside = np.flatnonzero(np.abs(values - reference) > tolerance)
    index = int(outside[-1]) + 1 if outside.size else 0
    if index > values.size - 1 - confirm:
        return None
    return index


@dataclass(frozen=True)
class Point:
    phase: float        # release, from the start of the first clock period
    hold: object        # first good hold counted from that period, None if the run shows none
    time: float         # release to the end of that hold, or the run after release as a lower bound


def release_point(t, out, phase, clock_start, reference, tolerance):
    """Wake-up of one release, from the held values of its run against the reference value."""
    t, out = checked_axis(t, out)
    release = clock_start + phase
    holds = hold_indices(release, t[-1], clock_start)
    if not holds:
        raise WakeupError(f"the run ends before any hold after the release at {release * 1e9:.2f} ns")
    index = first_settled(held_values(t, out, holds, clock_start), reference, tolerance)
    if index is None:
        return Point(phase, None, float(t[-1] - release))
    return Point(phase, holds[index], clock_start + clock.end_of_hold(holds[index]) - release)


# SETTLING OF THE BIAS
def bias_settled_time(t, value, release, band, step=10e-9, period=clock.PERIOD):
    """Time from release until the one-period average of a bias line stays within band of its end value.

    The clock edges kick every line by a few mV, so the line itself never settles to 1 mV. The time is
    taken at the centre of the averaging window, so it cannot read below half a period. The average
    must stay settled for a period before the run ends, since the end value is the reference.
    """
    t, value = checked_axis(t, value)
    if not release + period < t[-1]:
        raise WakeupError("the run ends within one period of the release")
    times = np.arange(release + period, t[-1], step)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(t))])
    average = (np.interp(times, t, cumulative) - np.interp(times - period, t, cumulative)) / period
    outside = np.flatnonzero(np.abs(average - average[-1]) > band)
    settled = times[outside[-1] + 1] if outside.size else times[0]
    if settled > times[-1] - period:
        raise WakeupError("the bias line does not stay settled for a period inside the run")
    return float(settled - period / 2 - release)


# RELEASE PHASE SEARCH
# Within a stretch of phases that share their first good hold, the wake-up time falls as the release
# moves later, so the longest wake-up lies just past a phase at which that hold moves later. The search
# brackets every such step between the phases run and bisects it. A step to an earlier hold cannot
# hold the longest wake-up, since the stretch before it starts later and wakes later.
def rising_steps(points, period=clock.PERIOD):
    """Neighbouring points, in phase order, across which the first good hold moves later.

    A release one period after a point's own is that point again with the next hold, so the
    last phase pairs with the first one period on.
    """
    if len(points) < 2:
        raise WakeupError("a step needs two release phases or more")
    ordered = sorted(points, key=lambda point: point.phase)
    if ordered[-1].phase - ordered[0].phase >= period:
        raise WakeupError("the release phases span a period or more")
    if any(point.hold is None for point in ordered):
        raise WakeupError("a release shows no settled hold, so its steps cannot be bracketed")
    first = ordered[0]
    ordered.append(Point(first.phase + period, first.hold + 1, first.time))
    return [(low, high) for low, high in zip(ordered, ordered[1:]) if high.hold > low.hold]


def search_slip(evaluate, seeds, resolution, period=clock.PERIOD, runs=24, map_runs=map, splits=1):
    """Release points of one code, with every step of its first good hold narrowed to resolution.

    evaluate(phase) runs one release at a phase within the period and returns its Point. Seeds are
    taken modulo the period. Each round splits every open bracket at splits evenly spaced phases
    (one is a bisection), and runs a round's phases, like the seeds, through map_runs, which may
    run them side by side. At most runs releases follow the seeds. Returns every point run and the
    final brackets, or no brackets when a run shows no settled hold, since the row then fails on
    its lower bound.
    """
    def run(phase):
        turns = math.floor(phase / period)
        point = evaluate(phase - turns * period)
        if point.hold is None or turns == 0:
            return Point(phase, point.hold, point.time)
        return Point(phase, point.hold + turns, point.time)

    seeds = sorted({phase % period for phase in seeds})
    points = list(map_runs(run, seeds))
    if any(point.hold is None for point in points):
        return points, []

    brackets, done = rising_steps(points, period), []
    while brackets:
        done += [(low, high) for low, high in brackets if high.phase - low.phase <= resolution]
        brackets = [(low, high) for low, high in brackets if high.phase - low.phase > resolution]
        phases = [low.phase + (high.phase - low.phase) * k / (splits + 1)
                  for low, high in brackets for k in range(1, splits + 1)]
        if len(points) - len(seeds) + len(phases) > runs:
            raise WakeupError(f"the release phase search needs more than {runs} runs after its seeds")
        found = list(map_runs(run, phases))
        points += found
        if any(point.hold is None for point in found):
            return points, []
        steps = []
        for index, (low, high) in enumerate(brackets):
            chain = [low] + found[index * splits:(index + 1) * splits] + [high]
            steps += [(a, b) for a, b in zip(chain, chain[1:]) if b.hold > a.hold]
        brackets = steps
    return points, sorted(done, key=lambda bracket: bracket[0].phase)


def worst_point(points):
    """The release that wakes latest, a run with no settled hold counting as its lower bound."""
    if not points:
        raise WakeupError("no release points")
    for point in points:
        if not np.isfinite(point.time) or point.time <= 0:
            raise WakeupError(f"release at {point.phase * 1e9:.2f} ns has wake-up time {point.time!r}")
    return max(points, key=lambda point: point.time)
