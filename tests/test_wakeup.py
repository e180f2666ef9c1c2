import numpy as np
import pytest

from measure import clock, wakeup
from measure.wakeup import Point, WakeupError

START = 100e-9
TOLERANCE = 0.4e-3
PHASES = (0.0, 125e-9, 250e-9, 375e-9)


def held_run(release, stop, values, junk=0.3):
    """Differential output with the given value at each capture of holds 0, 1, ... and junk in between."""
    t = np.arange(0.0, stop + 0.05e-9, 0.1e-9)
    v = np.full_like(t, junk)
    for k, value in enumerate(values):
        capture = START + clock.end_of_hold(k)
        v[np.abs(t - capture) < 1.05e-9] = value
    return t, v


# COMPARISON WITH THE REFERENCE
def test_settled_hold_against_the_reference():
    values = [0.2, 0.69, 0.6995, 0.69985, 0.6999, 0.7, 0.70002]
    assert wakeup.first_settled(values, 0.7, TOLERANCE) == 3
    assert wakeup.first_settled(values, 0.6999, TOLERANCE) == 2


@pytest.mark.parametrize("stuck", [0.0, 1.1, -1.1])
def test_stuck_outputs_never_settle(stuck):
    # the last held value is no reference: an output stuck at a rail agrees with itself
    values = [stuck] * 8
    assert wakeup.first_settled(values, 0.7, TOLERANCE) is None
    t, v = held_run(START, 4.2e-6, values, junk=stuck)
    point = wakeup.release_point(t, v, 0.0, START, 0.7, TOLERANCE)
    assert point.hold is None
    assert point.time == pytest.approx(4.1e-6)


def test_offset_from_the_reference_is_caught_in_both_signs():
    assert wakeup.first_settled([0.7005] * 6, 0.7, TOLERANCE) is None
    assert wakeup.first_settled([0.6995] * 6, 0.7, TOLERANCE) is None
    assert wakeup.first_settled([0.7003] * 6, 0.7, TOLERANCE) == 0
    assert wakeup.first_settled([0.6997] * 6, 0.7, TOLERANCE) == 0


def test_a_late_excursion_moves_the_settled_hold():
    values = [0.7, 0.7, 0.701, 0.7, 0.7, 0.7]
    assert wakeup.first_settled(values, 0.7, TOLERANCE) == 3
    assert wakeup.first_settled(values[::-1], 0.7, TOLERANCE) is None


def test_confirming_holds_must_follow():
    assert wakeup.first_settled([0.1, 0.2, 0.7, 0.7], 0.7, TOLERANCE) is None
    assert wakeup.first_settled([0.1, 0.2, 0.7, 0.7, 0.7], 0.7, TOLERANCE) == 2


@pytest.mark.parametrize("values, reference, tolerance", [
    ([], 0.7, 1e-3),
    ([0.7, float("nan"), 0.7], 0.7, 1e-3),
    ([0.7, 0.7, 0.7], 0.7, 0),
    ([0.7, 0.7, 0.7], float("nan"), 1e-3),
])
def test_first_settled_rejects_garbled_input(values, reference, tolerance):
    with pytest.raises(WakeupError):
        wakeup.first_settled(values, reference, tolerance)


# REFERENCE RUN
SAMPLE = 0.7
REFERENCE_ERROR = 5e-3


def test_reference_value_of_a_steady_run():
    assert wakeup.reference_value([0.70001, 0.70002, 0.70003], 0.04e-3, SAMPLE, REFERENCE_ERROR) == pytest.approx(0.70003)


def test_reference_value_leaves_out_the_first_holds():
    # a run that creeps up to its steady value, as one from an operating point does
    held = 0.6998 - 0.4e-3 * 0.54 ** np.arange(10)
    assert wakeup.reference_value(held, 0.04e-3, SAMPLE, REFERENCE_ERROR) == pytest.approx(held[-1])
    with pytest.raises(WakeupError, match="not steady"):
        wakeup.reference_value(held[:5], 0.04e-3, SAMPLE, REFERENCE_ERROR)


@pytest.mark.parametrize("held", [[0.70, 0.7001, 0.7001], [0.7001, 0.7001, 0.70], [0.7, 0.7], [],
                                  [0.7, 0.7, float("nan")], [0.7, float("nan"), 0.7, 0.7]])
def test_reference_value_rejects_an_unsteady_or_garbled_run(held):
    with pytest.raises(WakeupError):
        wakeup.reference_value(held, 0.04e-3, SAMPLE, REFERENCE_ERROR)


@pytest.mark.parametrize("stuck", [0.0, 1.1, -1.1])
def test_a_dead_reference_run_fails(stuck):
    # a reference dead in the same way as the released run would read as woken at the first hold
    with pytest.raises(WakeupError, match="does not hold the sample"):
        wakeup.reference_value([stuck] * 5, 0.04e-3, SAMPLE, REFERENCE_ERROR)


@pytest.mark.parametrize("held, good", [
    (0.6990, True),     # 0.15 % gain error at 0.7 V
    (0.7010, True),
    (0.6952, True),
    (0.7048, True),
    (0.6948, False),
    (0.7052, False),
    (-0.7, False),      # the sample with the wrong sign
])
def test_reference_against_the_applied_sample_in_both_signs(held, good):
    if good:
        assert wakeup.reference_value([held] * 3, 0.04e-3, SAMPLE, REFERENCE_ERROR) == pytest.approx(held)
    else:
        with pytest.raises(WakeupError, match="does not hold the sample"):
            wakeup.reference_value([held] * 3, 0.04e-3, SAMPLE, REFERENCE_ERROR)
    # a negative sample, the held values mirrored
    if good:
        assert wakeup.reference_value([-held] * 3, 0.04e-3, -SAMPLE, REFERENCE_ERROR) == pytest.approx(-held)
    else:
        with pytest.raises(WakeupError, match="does not hold the sample"):
            wakeup.reference_value([-held] * 3, 0.04e-3, -SAMPLE, REFERENCE_ERROR)


@pytest.mark.parametrize("applied, tolerance", [(float("nan"), 5e-3), (0.7, 0.0), (0.7, float("nan"))])
def test_reference_value_rejects_a_garbled_sample_or_tolerance(applied, tolerance):
    with pytest.raises(WakeupError):
        wakeup.reference_value([0.7] * 3, 0.04e-3, applied, tolerance)


# HOLDS AND TIMES
def test_holds_after_release():
    # p2 of hold k rises at 100 + 500k + 250 ns and its capture is at 100 + 500k + 493 ns
    assert wakeup.hold_indices(START + 250e-9 - 1e-9, 2e-6, START) == [0, 1, 2]
    assert wakeup.hold_indices(START + 250e-9 + 1e-9, 2e-6, START) == [1, 2]
    assert wakeup.hold_indices(START, START + clock.end_of_hold(2), START) == [0, 1, 2]
    assert wakeup.hold_indices(START, START + clock.end_of_hold(2) - 1e-12, START) == [0, 1]


def test_wake_time_is_release_to_the_capture_of_the_first_good_hold():
    phase = 200e-9
    values = [0.0, 0.3, 0.7, 0.7, 0.7, 0.7]
    t, v = held_run(START + phase, 3.2e-6, values)
    point = wakeup.release_point(t, v, phase, START, 0.7, TOLERANCE)
    assert point.hold == 2
    assert point.time == pytest.approx(2 * 500e-9 + 493e-9 - phase)


def test_a_hold_that_began_before_release_is_not_read():
    # the hold of period 0 rises at 350 ns, before the release at 360 ns, and holds a good value by chance
    values = [0.7, 0.0, 0.7, 0.7, 0.7, 0.7]
    t, v = held_run(START + 260e-9, 3.2e-6, values)
    point = wakeup.release_point(t, v, 260e-9, START, 0.7, TOLERANCE)
    assert point.hold == 2


def test_a_run_that_ends_before_any_hold_fails():
    t = np.linspace(0.0, 500e-9, 501)
    with pytest.raises(WakeupError):
        wakeup.release_point(t, np.zeros_like(t), 300e-9, START, 0.7, TOLERANCE)


# BIAS LINE
def test_bias_settled_time_of_a_known_step():
    # a step 300 ns after release, with a ripple at the clock; its one-period average is within 0.5 mV
    # of the end value from 799.5 ns after release, read on a 10 ns grid and dated at the window centre
    t = np.arange(0.0, 3e-6, 0.5e-9)
    release = 0.2e-6
    value = 0.5 * (t >= release + 300e-9) + 5e-3 * np.sin(2 * np.pi * t / clock.PERIOD)
    assert wakeup.bias_settled_time(t, value, release, 0.5e-3) == pytest.approx(550e-9, abs=1e-12)
    assert wakeup.bias_settled_time(t, -value, release, 0.5e-3) == pytest.approx(550e-9, abs=1e-12)
    assert wakeup.bias_settled_time(t, 1 - value, release, 0.5e-3) == pytest.approx(550e-9, abs=1e-12)


def test_bias_that_never_settles_fails():
    t = np.arange(0.0, 3e-6, 0.5e-9)
    with pytest.raises(WakeupError):
        wakeup.bias_settled_time(t, t * 1e3, 0.2e-6, 0.5e-3)
    with pytest.raises(WakeupError):
        wakeup.bias_settled_time(t, np.zeros_like(t), 2.7e-6, 0.5e-3)


# RELEASE PHASE SEARCH
class Circuit:
    """A wake-up that is ready a fixed delay after release: hold k is good once its p2 rises later than that.

    With memory set, a release while p2 is high also spoils the next hold, as a floating node that
    the first partial hold kicks can.
    """

    def __init__(self, delay, memory=False):
        self.delay = delay
        self.memory = memory
        self.runs = []

    def __call__(self, phase):
        assert 0 <= phase < clock.PERIOD
        self.runs.append(phase)
        release = START + phase
        k = 0
        while START + k * clock.PERIOD + clock.P2_RISE < release + self.delay:
            k += 1
        if self.memory and clock.P2_RISE <= phase < clock.P2_FALL:
            k += 1
        return Point(phase, k, START + clock.end_of_hold(k) - release)


def slip_of(delay):
    """Release phase, within the period, past which the first good hold moves later."""
    return (clock.P2_RISE - delay) % clock.PERIOD


def in_bracket(phase, low, high):
    return (phase - low.phase) % clock.PERIOD < high.phase - low.phase


def longest(delay, holds=1):
    return delay + holds * clock.PERIOD + clock.HOLD - clock.SAR_LEAD


@pytest.mark.parametrize("delay", [266e-9, 16e-9, 480e-9, 120e-9])
def test_search_finds_the_slip_from_four_phases(delay):
    circuit = Circuit(delay)
    points, brackets = wakeup.search_slip(circuit, PHASES, 8e-9)
    assert len(brackets) == 1
    low, high = brackets[0]
    assert 0 < high.phase - low.phase <= 8e-9
    assert in_bracket(slip_of(delay), low, high)
    assert high.hold == low.hold + 1
    assert len(circuit.runs) == 4 + 4

    # the longest wake-up is just past the slip, less at most the bracket
    assert longest(delay) - 8e-9 <= wakeup.worst_point(points).time < longest(delay)


def test_search_finds_both_steps_when_a_release_in_hold_spoils_a_hold():
    # the first good hold moves a period later past 234 ns, another at 250 ns, and back as p2 falls
    circuit = Circuit(16e-9, memory=True)
    points, brackets = wakeup.search_slip(circuit, PHASES, 8e-9)
    assert len(brackets) == 2
    assert in_bracket(slip_of(16e-9), *brackets[0])
    assert in_bracket(clock.P2_RISE - 1e-12, *brackets[1])
    assert all(high.hold == low.hold + 1 for low, high in brackets)
    worst = wakeup.worst_point(points)
    assert worst.time == pytest.approx(2 * clock.PERIOD + clock.HOLD - clock.SAR_LEAD, abs=1e-15)
    assert worst.phase == pytest.approx(clock.P2_RISE)
    assert len(circuit.runs) == 4 + 5


def test_search_from_a_narrow_bracket_runs_twice():
    _, [(low, high)] = wakeup.search_slip(Circuit(266e-9), PHASES, 8e-9)
    circuit = Circuit(266e-9)
    points, brackets = wakeup.search_slip(circuit, [low.phase, high.phase], 8e-9)
    assert len(circuit.runs) == 2
    assert len(brackets) == 1
    assert in_bracket(slip_of(266e-9), *brackets[0])
    assert longest(266e-9) - 8e-9 <= wakeup.worst_point(points).time < longest(266e-9)


@pytest.mark.parametrize("shift", [-20e-9, 20e-9, -200e-9, 240e-9])
def test_a_code_whose_slip_lies_outside_the_bracket_is_still_found(shift):
    _, [(low, high)] = wakeup.search_slip(Circuit(266e-9), PHASES, 8e-9)
    circuit = Circuit(266e-9 - shift)
    points, [(found_low, found_high)] = wakeup.search_slip(circuit, [low.phase, high.phase], 8e-9)
    assert found_high.phase - found_low.phase <= 8e-9
    assert in_bracket(slip_of(266e-9 - shift), found_low, found_high)
    assert len(circuit.runs) <= 2 + 6
    assert longest(266e-9 - shift) - 8e-9 <= wakeup.worst_point(points).time < longest(266e-9 - shift)


def test_steps_past_the_last_phase_wrap_round():
    points = [Point(0.0, 1, 0.6e-6), Point(125e-9, 1, 0.5e-6), Point(250e-9, 1, 0.4e-6), Point(375e-9, 1, 0.3e-6)]
    for ordered in (points, points[::-1]):
        [(low, high)] = wakeup.rising_steps(ordered)
        assert (low.phase, high.phase) == (375e-9, 500e-9)
        assert high.hold == 2


def test_steps_between_phases_in_either_order():
    points = [Point(0.0, 1, 0.6e-6), Point(125e-9, 1, 0.5e-6), Point(250e-9, 3, 0.9e-6), Point(375e-9, 3, 0.8e-6)]
    for ordered in (points, points[::-1]):
        steps = wakeup.rising_steps(ordered)
        assert [(low.phase, high.phase) for low, high in steps] == [(125e-9, 250e-9)]


def test_every_rising_step_is_kept():
    points = [Point(0.0, 1, 0.6e-6), Point(125e-9, 2, 0.5e-6), Point(250e-9, 1, 0.4e-6), Point(375e-9, 2, 0.3e-6)]
    steps = wakeup.rising_steps(points)
    assert [(low.phase, high.phase) for low, high in steps] == [(0.0, 125e-9), (250e-9, 375e-9)]


@pytest.mark.parametrize("points", [
    [Point(0.0, 1, 1e-6)],
    [Point(0.0, 1, 1e-6), Point(250e-9, None, 3e-6)],
    [Point(0.0, 1, 1e-6), Point(500e-9, 2, 1e-6)],
])
def test_rising_steps_reject_bad_points(points):
    with pytest.raises(WakeupError):
        wakeup.rising_steps(points)


def test_a_bisection_that_finds_two_steps_follows_both():
    def circuit(phase):
        return Point(phase, 1 if phase < 120e-9 else 2 if phase < 140e-9 else 3, 1e-6)

    points, brackets = wakeup.search_slip(circuit, (0.0, 250e-9), 8e-9)
    assert len(brackets) == 2
    assert in_bracket(120e-9 - 1e-12, *brackets[0])
    assert in_bracket(140e-9 - 1e-12, *brackets[1])
    assert all(high.phase - low.phase <= 8e-9 for low, high in brackets)


def test_search_is_bounded():
    with pytest.raises(WakeupError, match="more than 3 runs"):
        wakeup.search_slip(Circuit(16e-9), PHASES, 8e-9, runs=3)


def test_a_release_with_no_settled_hold_stops_the_search():
    def circuit(phase):
        return Point(phase, None if phase > 200e-9 else 1, 3.1e-6 if phase > 200e-9 else 0.7e-6)

    points, brackets = wakeup.search_slip(circuit, PHASES, 8e-9)
    assert brackets == []
    assert wakeup.worst_point(points).time == pytest.approx(3.1e-6)


def test_worst_point_in_both_orders():
    points = [Point(0.0, 1, 0.49e-6), Point(234e-9, 2, 0.76e-6), Point(250e-9, 2, 0.74e-6)]
    assert wakeup.worst_point(points).phase == 234e-9
    assert wakeup.worst_point(points[::-1]).phase == 234e-9
    with pytest.raises(WakeupError):
        wakeup.worst_point([])
    with pytest.raises(WakeupError):
        wakeup.worst_point([Point(0.0, 1, float("nan"))])


@pytest.mark.parametrize("delay, memory", [(266e-9, False), (16e-9, False), (120e-9, False), (16e-9, True)])
def test_four_way_split_ends_on_the_brackets_of_halving(delay, memory):
    halved = wakeup.search_slip(Circuit(delay, memory=memory), PHASES, 8e-9)[1]
    circuit = Circuit(delay, memory=memory)
    points, split = wakeup.search_slip(circuit, PHASES, 8e-9, splits=3)
    assert [phase for low, high in split for phase in (low.phase, high.phase)] == pytest.approx(
        [phase for low, high in halved for phase in (low.phase, high.phase)], abs=1e-15)
    # one bracket of 125 ns holds every step, split twice into quarters of 7.8 ns
    assert len(circuit.runs) == 4 + 3 + 3
