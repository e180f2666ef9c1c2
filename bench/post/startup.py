import os
import sys
from pathlib import Path

from measure.current import average
from measure.startup import release_time, slowest_line, steady
from measure.waveform import WaveformError, read_wrdata

LINES = ("sinkfc", "sourcefc", "sinkab", "sourceab")
RELEASED = ("a", "b", "c")

# The operating point of the reference could be the zero-current state, and a dead release would
# then match it. A reference below half the nominal 2 uA a line is refused for that reason.
REFERENCE_FLOOR = 1e-6


def current(vectors, copy, meter):
    return vectors[f"i(v.x{copy}.v{meter})"]


def main():
    names = [f"v(pdb{copy})" for copy in RELEASED]
    names += [f"i(v.x{copy}.v{line})" for copy in RELEASED + ("r",) for line in LINES]
    names += ["i(v.xr.vbias)", "i(v.xb.vbias)"]
    try:
        t, vectors = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", names)

        # REFERENCE COPY
        for line in LINES:
            reference = current(vectors, "r", line)
            if not reference[-1] >= REFERENCE_FLOOR:
                raise WaveformError(f"reference copy carries {reference[-1]:.3g} A on {line}, "
                                    "so it is not at its normal operating point")
            if not steady(reference):
                raise WaveformError(f"reference copy does not hold its {line} current")

        # RELEASED COPIES
        references = {line: current(vectors, "r", line) for line in LINES}
        times = {}
        for copy in RELEASED:
            release = release_time(t, vectors[f"v(pdb{copy})"])
            lines = {line: current(vectors, copy, line) for line in LINES}
            slowest, times[copy] = slowest_line(t, lines, references, release)
            print(f"copy {copy}: released at {release * 1e9:.1f} ns, slowest line {slowest}", file=sys.stderr)

        # SUPPLY, RUNNING AND PARKED
        # The sink lines count because the consumers draw them from vdd.
        running = sum(current(vectors, "r", meter) for meter in ("bias", "sinkfc", "sinkab"))
        parked = sum(current(vectors, "b", meter) for meter in ("bias", "sinkfc", "sinkab"))
        supply_ua = average(t, running, t[-1] - 100e-9, t[-1]) * 1e6
        parked_na = average(t, parked, t[0], release_time(t, vectors["v(pdbb)"]) - 5e-9) * 1e9
    except (OSError, KeyError, ValueError) as problem:
        print(f"startup bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"bias_us = {max(times.values()) * 1e6:.4f}")
    for copy in RELEASED:
        print(f"bias_{copy}_us = {times[copy] * 1e6:.4f}")
    print(f"bias_ua = {current(vectors, 'r', 'sinkfc')[-1] * 1e6:.4f}")
    print(f"bias_supply_ua = {supply_ua:.4f}")
    print(f"bias_pd_na = {parked_na:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
