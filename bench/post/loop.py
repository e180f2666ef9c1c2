import os
import sys
from pathlib import Path

from measure.loop import LoopError, probe_margin

CODES = range(8)
PHASES = ("hold", "track")


def code_margin(folder, code, phase="hold"):
    return probe_margin(folder, f"tv_{phase}_{code}", f"ti_{phase}_{code}")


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
