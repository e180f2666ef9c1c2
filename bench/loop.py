import os
import re
import sys
from pathlib import Path

from bench.spice import ROOT, BenchError, deck_header, simulate, spiceinit
from measure.loop import LoopError, probe_margin

OUTPUTS = (0.0, 0.8, -0.8)    # DC differential outputs, volts
OPERATING_POINT = ("output_diff_v", "output_cm_v", "vcmo_v", "input_cm_v", "vcmi_v")


def loop_deck(code, output_volts):
    """Deck text that writes the two injection ratios to tv.txt and ti.txt and echoes its operating point."""
    if code not in range(8):
        raise ValueError(f"trim code {code} is not 0 to 7")
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = deck_header(f"lagless_sample_hold: differential loop gain, code {code}, {output_volts:+.3f} V") + [
        f".include {ROOT}/bench/hold_network.inc",
        ".param nphase=180",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(3)]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"alterparam vdiff = {output_volts:.6f}",
        "reset",
        "op",
        "let output_diff = v(outp)-v(outn)",
        "let output_cm = (v(outp)+v(outn))/2",
        "let input_cm = (v(inp)+v(inn))/2",
        'echo "output_diff_v = $&output_diff"',
        'echo "output_cm_v = $&output_cm"',
        'echo "vcmo_v = $&v(vcmo)"',
        'echo "input_cm_v = $&input_cm"',
        'echo "vcmi_v = $&v(vcmi)"',
        "ac dec 20 10 2g",
        "let tv = -(v(aoutp)-v(aoutn))/(v(outp)-v(outn))",
        "wrdata tv.txt tv",
        "alterparam vinject = 0",
        "alterparam iinject = 1",
        "reset",
        "ac dec 20 10 2g",
        "let ti = (i(vx_p)-i(vx_n))/(i(vy_p)-i(vy_n))",
        "wrdata ti.txt ti",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point(log):
    """The operating point that a loop deck echoed, from the text of its log."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    missing = [name for name in OPERATING_POINT if name not in found]
    if missing:
        raise BenchError(f"loop deck printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in OPERATING_POINT}


def label(output_volts):
    return f"{'minus' if output_volts < 0 else 'plus'}{abs(output_volts) * 1000:.0f}mv"


def worst(results):
    """The DC output whose loop has the smallest phase margin, from {output volts: (loop, point)}."""
    if not results:
        raise LoopError("no loop results")
    return min(results, key=lambda output_volts: results[output_volts][0].phase_margin_deg)


def margin(folder, code, output_volts):
    """Phase margin and operating point of the loop at one code and DC differential output."""
    name = f"loop_code{code}_{label(output_volts)}"
    simulate(folder, name, loop_deck(code, output_volts))
    point = operating_point((folder / f"{name}.log").read_text())
    if abs(point["output_diff_v"] - output_volts) > 0.01:
        raise BenchError(f"{name}: the output sits at {point['output_diff_v']:.4f} V, not {output_volts} V")
    return probe_margin(folder), point


# run as a command bench, python3 -m bench.loop [code]
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    results = {}
    try:
        spiceinit(folder)
        for output_volts in OUTPUTS:
            results[output_volts] = margin(folder, code, output_volts)
    except (BenchError, LoopError, OSError, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1

    for output_volts, (loop, point) in results.items():
        print(f"phase_margin_deg_{label(output_volts)} = {loop.phase_margin_deg:.2f}")
        print(f"unity_gain_mhz_{label(output_volts)} = {loop.unity_gain_hz / 1e6:.3f}")
        for name, value in point.items():
            print(f"{name}_{label(output_volts)} = {value:.5f}")
    print(f"phase_margin_deg = {results[worst(results)][0].phase_margin_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
