"""Trim bench: the production trim procedure on transistor captures, then the trimmed figures."""
import os
import sys
from pathlib import Path

import numpy as np

from bench.spice import ROOT, BenchError, deck_header, logic_pwl, simulate, spiceinit, transient_control
from measure import clock
from measure.loop import LoopError, probe_margin
from measure.waveform import read_wrdata, value_at
from trim import sar
from trim.procedure import DEFAULT_CODE, TrimError, choose_code, format_report, write_captures

STEP = 0.8               # full-scale step, volts differential
NORMAL_HOLD = 245e-9
LONG_HOLD = 2e-6
EDGE = 0.5e-9


# CLOCK AND SOURCE WAVEFORMS
class Sequence:
    """Periods of track and hold, each with its own sample, hold length and trim code."""

    def __init__(self):
        self.periods = []

    def add(self, sample, code, hold=NORMAL_HOLD):
        self.periods.append((sample, code, hold))

    def starts(self):
        start, result = 0.0, []
        for _, _, hold in self.periods:
            result.append(start)
            start += clock.P2_RISE + hold + (clock.PERIOD - clock.P2_FALL)
        return result, start

    def hold_end(self, index):
        start = self.starts()[0][index]
        return start + clock.P2_RISE + self.periods[index][2]

    def capture_end(self, index):
        return self.hold_end(index) - clock.SAR_LEAD

    def capture_mid(self, index):
        start = self.starts()[0][index]
        return start + clock.P2_RISE + self.periods[index][2] / 2

    def clocks(self):
        starts, end = self.starts()
        p1, p1e, p2 = [], [], []
        for index, start in enumerate(starts):
            if index:
                p1.append(start)
                p1e.append(start)
            p1.append(start + clock.P1_FALL)
            p1e.append(start + clock.P1_FALL - 2e-9)
            p2 += [start + clock.P2_RISE, self.hold_end(index)]
        return {"p1": logic_pwl(p1, True, EDGE), "p1e": logic_pwl(p1e, True, EDGE), "p2": logic_pwl(p2, False, EDGE)}, end

    def sample(self):
        # the source moves 10 ns into each hold, once the bottom plates have opened
        starts, _ = self.starts()
        points = [(0.0, self.periods[0][0])]
        for index in range(1, len(starts)):
            move = starts[index - 1] + clock.P2_RISE + 10e-9
            points += [(move, self.periods[index - 1][0]), (move + 2e-9, self.periods[index][0])]
        return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points)

    def trim_bit(self, bit):
        # pins change 20 ns into track, while the amplifier is held in reset
        starts, _ = self.starts()
        level = (self.periods[0][1] >> bit) & 1
        points = [(0.0, level)]
        for index in range(1, len(starts)):
            new = (self.periods[index][1] >> bit) & 1
            if new != level:
                t = starts[index] + 20e-9
                points += [(t, level), (t + 1e-9, new)]
                level = new
        return " ".join(f"{t * 1e9:.4f}n {{{v}*vdd}}" for t, v in points)


def transient_deck(title, sequence, data_file):
    clocks, end = sequence.clocks()
    lines = deck_header(title) + [
        f".include {ROOT}/circuit/sample_hold.spice",
        f".include {ROOT}/bench/fixture.inc",
        f"vp1 p1_src 0 pwl({clocks['p1']})",
        "rp1 p1_src p1 200",
        f"vp1e p1e_src 0 pwl({clocks['p1e']})",
        "rp1e p1e_src p1e 200",
        f"vp2 p2_src 0 pwl({clocks['p2']})",
        "rp2 p2_src p2 200",
        "vpd pd_src 0 0",
    ]
    lines += [f"vtrim{bit} trim{bit}_src 0 pwl({sequence.trim_bit(bit)})" for bit in range(3)]
    lines += [
        f"vsample sample 0 pwl({sequence.sample()})",
        "bsig_p sig_p 0 v={vdd/2}+0.5*v(sample)",
        "bsig_n sig_n 0 v={vdd/2}-0.5*v(sample)",
    ] + transient_control(end, data_file, "v(outp,outn)")
    return "\n".join(lines) + "\n"


def loop_deck(code):
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = deck_header("lagless_sample_hold trim: differential loop gain at the chosen code") + [
        f".include {ROOT}/bench/hold_network.inc",
        ".param nphase=180",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(3)]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "op",
        "let divider = v(cmref)/v(vcmo)",
        "alterparam kdiv = $&divider",
        "reset",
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


# STEPS
def sweep(folder):
    sequence = Sequence()
    for code in range(8):
        sequence.add(+STEP, code)
        sequence.add(-STEP, code)
    simulate(folder, "sweep", transient_deck("lagless_sample_hold trim: code sweep", sequence, "sweep.txt"))
    t, vectors = read_wrdata(folder / "sweep.txt", ["v(outp,outn)"])
    out = vectors["v(outp,outn)"]

    captures, held, moves = {}, {}, []
    for index, (sample, code, _) in enumerate(sequence.periods):
        fall = sequence.hold_end(index)
        moves.append(abs(value_at(t, out, fall + 2e-9) - value_at(t, out, fall)))
        direction = "rise" if sample > 0 else "fall"
        mid = value_at(t, out, sequence.capture_mid(index))
        end = value_at(t, out, sequence.capture_end(index))
        captures[(code, direction, "mid")] = int(sar.quantise(mid))
        captures[(code, direction, "end")] = int(sar.quantise(end))
        held[(code, direction)] = end
    write_captures(folder / "captures.csv", captures, comment="transistor captures of the trim bench")
    return captures, held, max(moves)


def long_holds(folder, codes):
    sequence = Sequence()
    index = {}
    for code in codes:
        sequence.add(-STEP, code)
        index[(code, "rise")] = len(sequence.periods)
        sequence.add(+STEP, code, LONG_HOLD)
        index[(code, "fall")] = len(sequence.periods)
        sequence.add(-STEP, code, LONG_HOLD)
    simulate(folder, "long", transient_deck("lagless_sample_hold trim: long holds", sequence, "long.txt"))
    t, vectors = read_wrdata(folder / "long.txt", ["v(outp,outn)"])
    out = vectors["v(outp,outn)"]
    return {key: value_at(t, out, sequence.capture_end(position)) for key, position in index.items()}


def settling_mv(held, settled, code):
    return max(abs(held[(code, direction)] - settled[(code, direction)]) for direction in ("rise", "fall")) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    try:
        captures, held, after_p2 = sweep(folder)
        result = choose_code(captures, rise_volts=+STEP, fall_volts=-STEP)
        print(format_report(result), file=sys.stderr)

        codes = sorted({result.code, DEFAULT_CODE})
        settled = long_holds(folder, codes)

        simulate(folder, "loop", loop_deck(result.code))
        loop = probe_margin(folder)
    except (BenchError, TrimError, LoopError, OSError, ValueError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"settling_mv = {settling_mv(held, settled, result.code):.4f}")
    print(f"settling_untrimmed_mv = {settling_mv(held, settled, DEFAULT_CODE):.4f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg:.2f}")
    print(f"unity_gain_mhz = {loop.unity_gain_hz / 1e6:.3f}")
    print(f"after_p2_mv = {after_p2 * 1e3:.4f}")

    # every code against the long hold at the chosen code, since the settled value does not depend on Cc
    for code in range(8):
        error = max(abs(held[(code, d)] - settled[(result.code, d)]) for d in ("rise", "fall")) * 1e3
        print(f"error_mv_code{code} = {error:.4f}")
        print(f"mid_error_lsb_code{code} = {result.worst[code]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
