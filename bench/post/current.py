import os
import sys
from pathlib import Path

from measure.current import average
from measure.leakage import LeakageError, flatten, leakage_paths, read_show
from measure.waveform import read_wrdata

# window and scale of each bench that reports a supply current
WINDOWS = {
    "active": (1e-6, 3e-6, 1e6, "current_ua"),       # four clock periods after the first two
    "powerdown": (0.2e-6, 1.2e-6, 1e9, "current_na"),  # 1 us of sleep after 200 ns
}


def main(bench):
    start, stop, scale, name = WINDOWS[bench]
    folder = Path(os.environ["SIGNOFF_DIR"])
    t, vectors = read_wrdata(folder / "supply.txt", ["i(vsupply)"])
    # ngspice counts the current delivered by a source as negative
    figures = {name: -average(t, vectors["i(vsupply)"], start, stop) * scale}

    # LARGEST PATH ASLEEP
    # Drain currents are those of the last time point, read back by the device names of the netlist.
    if bench == "powerdown":
        try:
            paths, headers = leakage_paths(flatten(folder / "run.sp"), read_show(folder / "drain.txt"))
        except LeakageError as problem:
            print(f"powerdown bench failed: {problem}", file=sys.stderr)
            return 1
        for path, current in paths[:5]:
            print(f"path {path}: {current * 1e9:.3f} nA", file=sys.stderr)
        for path, current in headers:
            print(f"header {path}: {current * 1e9:.3f} nA", file=sys.stderr)
        print(f"largest path: {paths[0][0]}")
        figures["largest_path_na"] = paths[0][1] * 1e9

    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
