import os
import sys
from pathlib import Path

import numpy as np

from measure.loop import LoopError, double_injection, phase_margin
from measure.waveform import read_wrdata

CODES = range(8)
PHASES = ("hold", "track")


def code_margin(folder, code, phase="hold"):
    freq, voltage = read_wrdata(folder / f"tv_{phase}_{code}", ["tv"])
    freq_current, current = read_wrdata(folder / f"ti_{phase}_{code}", ["ti"])
    if freq.shape != freq_current.shape or np.any(freq != freq_current):
        raise LoopError(f"code {code}: the two injection runs have different frequencies")
    return phase_margin(np.real(freq), double_injection(voltage["tv"], current["ti"]))


def worst_code(results):
    """The code with the smallest phase margin."""
    if not results:
        raise LoopError("no loop results")
    return min(results, key=lambda code: results[code].phase_margin_deg)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        results = {phase: {code: code_margin(folder, code, phase) for code in CODES} for phase in PHASES}
    except (OSError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1

    # the hold figures keep their plain names, the track figures carry a prefix
    for phase, margins in results.items():
        prefix = "" if phase == "hold" else f"{phase}_"
        worst = worst_code(margins)
        print(f"{prefix}phase_margin_deg = {margins[worst].phase_margin_deg:.2f}")
        print(f"{prefix}worst_code = {worst}")
        print(f"{prefix}unity_gain_mhz = {margins[worst].unity_gain_hz / 1e6:.3f}")
        print(f"{prefix}dc_gain_db = {margins[worst].dc_gain_db:.2f}")
        for code in CODES:
            print(f"{prefix}phase_margin_deg_code{code} = {margins[code].phase_margin_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
