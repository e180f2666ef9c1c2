import os
import sys
from pathlib import Path

import numpy as np

from measure.loop import LoopError, double_injection, phase_margin
from measure.waveform import read_wrdata

CODES = range(8)


def code_margin(folder, code):
    freq, voltage = read_wrdata(folder / f"tv_{code}", ["tv"])
    freq_current, current = read_wrdata(folder / f"ti_{code}", ["ti"])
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
        results = {code: code_margin(folder, code) for code in CODES}
    except (OSError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1

    worst = worst_code(results)
    print(f"phase_margin_deg = {results[worst].phase_margin_deg:.2f}")
    print(f"worst_code = {worst}")
    print(f"unity_gain_mhz = {results[worst].unity_gain_hz / 1e6:.3f}")
    print(f"dc_gain_db = {results[worst].dc_gain_db:.2f}")
    for code in CODES:
        print(f"phase_margin_deg_code{code} = {results[code].phase_margin_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
