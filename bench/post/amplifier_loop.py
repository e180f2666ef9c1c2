import os
import sys
from pathlib import Path

import numpy as np

from measure.loop import LoopError, probe_margin
from measure.waveform import read_wrdata

OUTPUTS = {"0": 0.0, "0.8": 0.8, "-0.8": -0.8}    # DC differential output, volts, as the deck names its files
LABELS = {"0": "zero", "0.8": "plus800mv", "-0.8": "minus800mv"}
OUTPUT_TOLERANCE_V = 0.01


def level_margin(folder, tag):
    """Loop result at one DC output, after checking that the output sits where it was set."""
    _, point = read_wrdata(folder / f"op_{tag}.txt", ["output_diff"])
    output = float(np.real(point["output_diff"][0]))
    if abs(output - OUTPUTS[tag]) > OUTPUT_TOLERANCE_V:
        raise LoopError(f"{tag}: the output sits at {output:.4f} V, not {OUTPUTS[tag]} V")
    return probe_margin(folder, f"tv_{tag}.txt", f"ti_{tag}.txt")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = {tag: level_margin(folder, tag) for tag in OUTPUTS}
    except (OSError, ValueError) as problem:
        print(f"amplifier loop bench failed: {problem}", file=sys.stderr)
        return 1

    for tag, loop in results.items():
        print(f"phase_margin_deg_{LABELS[tag]} = {loop.phase_margin_deg:.2f}")
        print(f"unity_gain_mhz_{LABELS[tag]} = {loop.unity_gain_hz / 1e6:.3f}")
    worst = min(results, key=lambda tag: results[tag].phase_margin_deg)
    print(f"phase_margin_deg = {results[worst].phase_margin_deg:.2f}")
    print(f"dc_gain_db = {results[worst].dc_gain_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
