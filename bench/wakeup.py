"""Wake-up bench: power-down release from a long sleep, every trim code at its own worst release phase."""
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.spice import ROOT, BenchError, deck_header, logic_pwl, simulate, spiceinit, transient_control
from measure import clock, wakeup
from measure.sampling import worst as worst_of
from measure.waveform import read_wrdata
from trim.procedure import DEFAULT_CODE, TRIM_CODES

SAMPLE = 0.7
CLOCK_START = 100e-9        # clocks are stopped low in sleep and start here
WINDOWS = (2.4e-6, 3.1e-6)  # run after release
REFERENCE_HOLDS = 5
REFERENCE_SPREAD = 0.04e-3  # over the last three holds
REFERENCE_ERROR = 5e-3      # reference against SAMPLE at a closed-loop gain of 1
TOLERANCE = 0.4e-3
BIAS_BAND = 0.5e-3
PHASES = (0.0, 125e-9, 250e-9, 375e-9)
RESOLUTION = 8e-9
EDGE = 0.5e-9
STEP = 0.5e-9               # .tran step
LARGEST_STEP = 2e-9         # largest time step ("Simulation tolerance and CPU time", Largest step of 2 ns)
WORKERS = 4                 # ngspice runs at a time, each on one thread
SPLITS = 3                  # phases run side by side in each round of a search

# State after a long sleep, with the sign opposite to the +0.7 V sample so that the first hold has
# the whole swing to cross. The outputs and the plates of CMFB set B have leaked toward opposite
# rails. Set A, which closes the loop in the first track, has leaked to ground on both sides, the
# direction that leaves that track furthest from vcmo. The top plates sit at ground.
LEAKED = {
    "v(outp)": "0.05",
    "v(outn)": "{vdd-0.05}",
    "v(xdut.xcmfb.plate_bp)": "0.05",
    "v(xdut.xcmfb.plate_bn)": "{vdd-0.05}",
    "v(xdut.xcmfb.top_b)": "0",
    "v(xdut.xcmfb.plate_ap)": "0",
    "v(xdut.xcmfb.plate_an)": "0",
    "v(xdut.xcmfb.top_a)": "0",
    "v(xdut.inp)": "0",
    "v(xdut.inn)": "0",
}


def pwl_clock(first_high, first_low, end):
    times = []
    start = CLOCK_START
    while start < end:
        times += [start + first_high, start + first_low]
        start += clock.PERIOD
    return logic_pwl(times, False, EDGE)


def deck(code, end, release=None, data_file="wake.txt"):
    """A release from sleep at release, or with release None the reference run that never sleeps."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    if release is None:
        title = f"lagless_sample_hold wakeup: reference run without sleep, code {code}"
        power_down = "vpd pd_src 0 0"
    else:
        title = f"lagless_sample_hold wakeup: release at {release * 1e9:.2f} ns, code {code}"
        power_down = (f"vpd pd_src 0 pwl(0 {{vdd}} {(release - EDGE / 2) * 1e9:.4f}n {{vdd}} "
                      f"{(release + EDGE / 2) * 1e9:.4f}n 0)")
    lines = deck_header(title) + [
        f".include {ROOT}/circuit/sample_hold.spice",
        f".include {ROOT}/bench/fixture.inc",
        f"vp1 p1_src 0 pwl({pwl_clock(0.0, clock.P1_FALL, end)})",
        "rp1 p1_src p1 200",
        f"vp1e p1e_src 0 pwl({pwl_clock(0.0, clock.P1E_FALL, end)})",
        "rp1e p1e_src p1e 200",
        f"vp2 p2_src 0 pwl({pwl_clock(clock.P2_RISE, clock.P2_FALL, end)})",
        "rp2 p2_src p2 200",
        power_down,
        f"vsig_p sig_p 0 {{vdd/2+{SAMPLE / 2}}}",
        f"vsig_n sig_n 0 {{vdd/2-{SAMPLE / 2}}}",
    ]
    lines += [f"vtrim{bit} trim{bit}_src 0 {{{bits[bit]}*vdd}}" for bit in range(3)]
    if release is None:
        lines += [f".include {ROOT}/bench/awake.inc"]
    else:
        lines += [".ic " + " ".join(f"{node}={value}" for node, value in LEAKED.items())]
    lines += transient_control(end, data_file, "v(outp,outn) v(xdut.isnk_fc)", ["outp", "outn", "xdut.isnk_fc"], STEP, LARGEST_STEP)
    return "\n".join(lines) + "\n"


class Releases:
    """The runs of one trim code: its reference, then releases on demand."""

    def __init__(self, folder, code):
        self.folder = folder
        self.code = code
        self.bias_times = []
        self.numbers = itertools.count(1)
        self.names = []

        # Only the last three holds stand for a run that never slept, and they must agree, so that
        # nothing left from the operating point enters the reference. Unselected trim units once
        # crept 0.4 mV over five periods this way, before their plates were parked.
        end = CLOCK_START + clock.end_of_hold(REFERENCE_HOLDS - 1) + 5e-9
        t, out, _ = self._run(lambda data_file: deck(code, end, None, data_file))
        holds = range(REFERENCE_HOLDS)
        self.reference = wakeup.reference_value(wakeup.held_values(t, out, holds, CLOCK_START), REFERENCE_SPREAD,
                                                SAMPLE, REFERENCE_ERROR)

    def _run(self, make_deck):
        # each run has its own files, since runs of one code may go side by side
        name = f"wake_code{self.code}_{next(self.numbers)}"
        self.names.append(name)
        simulate(self.folder, name, make_deck(f"{name}.txt"))
        data = self.folder / f"{name}.txt"
        t, vectors = read_wrdata(data, ["v(outp,outn)", "v(xdut.isnk_fc)"])
        data.unlink()
        return t, vectors["v(outp,outn)"], vectors["v(xdut.isnk_fc)"]

    def __call__(self, phase):
        # the longer window runs only where the shorter one shows no settled hold
        release = CLOCK_START + phase
        for window in WINDOWS:
            t, out, bias = self._run(lambda data_file: deck(self.code, release + window, release, data_file))
            point = wakeup.release_point(t, out, phase, CLOCK_START, self.reference, TOLERANCE)
            self.bias_times.append(wakeup.bias_settled_time(t, bias, release, BIAS_BAND))
            if point.hold is not None:
                break
        return point


def search(releases, seeds):
    """Release points of one code, its seeds and each round's splits run side by side."""
    with ThreadPoolExecutor(SPLITS) as pool:
        return wakeup.search_slip(releases, seeds, RESOLUTION, map_runs=pool.map, splits=SPLITS)[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    try:
        # The references of every code run first. The default code is searched from four phases,
        # and then every other code at once from the final brackets of the default code, searching
        # again only where its own step lies elsewhere. Brackets are split in four rather than
        # halved, which ends on the same 8 ns grid.
        with ThreadPoolExecutor(WORKERS) as pool:
            codes = dict(zip(range(TRIM_CODES), pool.map(lambda code: Releases(folder, code), range(TRIM_CODES))))
            points, brackets = wakeup.search_slip(codes[DEFAULT_CODE], PHASES, RESOLUTION, map_runs=pool.map, splits=SPLITS)
            fixed = points[:len(PHASES)]
            seeds = [point.phase for bracket in brackets for point in bracket] or PHASES
            searches = {DEFAULT_CODE: points}
        others = [code for code in range(TRIM_CODES) if code != DEFAULT_CODE]
        with ThreadPoolExecutor(len(others)) as pool:
            searches.update(zip(others, pool.map(lambda code: search(codes[code], seeds), others)))
        worst = {code: wakeup.worst_point(points) for code, points in searches.items()}
    except (BenchError, OSError, ValueError) as problem:
        print(f"wakeup bench failed: {problem}", file=sys.stderr)
        return 1

    for point in fixed:
        print(f"time_us_phase{int(round(point.phase * 1e9))} = {point.time * 1e6:.4f}")
    for code in sorted(worst):
        print(f"time_us_code{code} = {worst[code].time * 1e6:.4f}")
        print(f"phase_ns_code{code} = {worst[code].phase % clock.PERIOD * 1e9:.2f}")
        if worst[code].hold is None:
            print(f"code {code}: no settled hold within {WINDOWS[-1] * 1e6:g} us of the release", file=sys.stderr)
    print(f"time_us = {wakeup.worst_point(list(worst.values())).time * 1e6:.4f}")
    print(f"bias_us = {worst_of(time for releases in codes.values() for time in releases.bias_times) * 1e6:.4f}")
    print(f"transients = {sum(len(releases.names) for releases in codes.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
