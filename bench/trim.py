"""Trim bench: the production trim procedure on transistor captures, then the trimmed figures."""
import os
import sys
from pathlib import Path

from bench import loop
from bench.spice import ROOT, BenchError, deck_header, logic_pwl, simulate, spiceinit, transient_control
from measure import settling
from measure.clock import FIRST_PERIOD, HOLD, HoldSchedule
from measure.loop import LoopError
from measure.sampling import largest_change_mv
from measure.waveform import read_wrdata
from trim.procedure import DEFAULT_CODE, TRIM_CODES, TrimError, choose_code, format_report, write_captures

STEP = 0.8              # full-scale step, volts differential
LONG_HOLD = 1.2e-6     # every tail left ends well inside it, and the bench checks its last 0.5 us
TIME_STEP = 0.5e-9     # .tran step
LARGEST_STEP = 2e-9    # largest time step ("Simulation tolerance and CPU time", Largest step of 2 ns)
EDGE = 0.5e-9


# CLOCK AND SOURCE WAVEFORMS
class Sweep:
    """One long hold for each code and direction, captured by the SAR at its normal instants.

    The long holds follow normal periods at the first code, which start the run from its
    operating point and are read by nothing.
    """

    def __init__(self, hold=LONG_HOLD):
        self.keys = [(code, direction) for code in range(TRIM_CODES) for direction in settling.DIRECTIONS]
        self.first = FIRST_PERIOD
        self.codes = [self.keys[0][0]] * self.first + [code for code, _ in self.keys]
        self.samples = [-STEP] * self.first + [+STEP if direction == "rise" else -STEP for _, direction in self.keys]
        self.schedule = HoldSchedule([HOLD] * self.first + [hold] * len(self.keys))

    def clocks(self):
        schedule = self.schedule
        return {
            "p1": logic_pwl(schedule.p1_edges(), True, EDGE),
            "p1e": logic_pwl(schedule.p1e_edges(), True, EDGE),
            "p2": logic_pwl(schedule.p2_edges(), False, EDGE),
        }

    def sample(self):
        # the source moves 10 ns into each hold, once the bottom plates have opened
        points = [(0.0, self.samples[0])]
        for index in range(1, len(self.samples)):
            move = self.schedule.p2_rise(index - 1) + 10e-9
            points += [(move, self.samples[index - 1]), (move + 2e-9, self.samples[index])]
        return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points)

    def trim_bit(self, bit):
        # pins change 20 ns into track, while the amplifier is held in reset
        codes = self.codes
        level = (codes[0] >> bit) & 1
        points = [(0.0, level)]
        for index in range(1, len(codes)):
            new = (codes[index] >> bit) & 1
            if new != level:
                t = self.schedule.starts[index] + 20e-9
                points += [(t, level), (t + 1e-9, new)]
                level = new
        return " ".join(f"{t * 1e9:.4f}n {{{v}*vdd}}" for t, v in points)


def transient_deck(title, sweep, data_file):
    clocks = sweep.clocks()
    lines = deck_header(title) + [
        f".include {ROOT}/circuit/sample_hold.spice",
        f".include {ROOT}/bench/fixture.inc",
        f".include {ROOT}/bench/awake.inc",
        f"vp1 p1_src 0 pwl({clocks['p1']})",
        "rp1 p1_src p1 200",
        f"vp1e p1e_src 0 pwl({clocks['p1e']})",
        "rp1e p1e_src p1e 200",
        f"vp2 p2_src 0 pwl({clocks['p2']})",
        "rp2 p2_src p2 200",
        "vpd pd_src 0 0",
    ]
    lines += [f"vtrim{bit} trim{bit}_src 0 pwl({sweep.trim_bit(bit)})" for bit in range(3)]
    lines += [
        f"vsample sample 0 pwl({sweep.sample()})",
        "bsig_p sig_p 0 v={vdd/2}+0.5*v(sample)",
        "bsig_n sig_n 0 v={vdd/2}-0.5*v(sample)",
    ] + transient_control(sweep.schedule.end, data_file, "v(outp,outn)", ["outp", "outn"], TIME_STEP, LARGEST_STEP)
    return "\n".join(lines) + "\n"


# STEPS
def sweep_holds(folder):
    sweep = Sweep()
    simulate(folder, "sweep", transient_deck("lagless_sample_hold trim: code sweep in long holds", sweep, "sweep.txt"))
    t, vectors = read_wrdata(folder / "sweep.txt", ["v(outp,outn)"])
    out = vectors["v(outp,outn)"]

    schedule = sweep.schedule
    holds = settling.read_schedule(t, out, schedule, sweep.keys, sweep.first)
    after_p2 = largest_change_mv(t, out, [schedule.p2_fall(index) for index in range(sweep.first, len(schedule))], 2e-9)
    return holds, after_p2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    try:
        holds, after_p2 = sweep_holds(folder)
        errors = settling.code_errors_mv(holds, range(TRIM_CODES))

        captures = settling.sar_captures(holds)
        write_captures(folder / "captures.csv", captures, comment="transistor captures of the trim bench")
        result = choose_code(captures, rise_volts=+STEP, fall_volts=-STEP)
        print(format_report(result), file=sys.stderr)

        # the margin at the chosen code, worst of the outputs at rest and at full scale
        margins = {volts: loop.margin(folder, result.code, volts) for volts in loop.OUTPUTS}
        worst_loop = margins[loop.worst(margins)][0]
    except (BenchError, TrimError, LoopError, OSError, ValueError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"settling_mv = {errors[result.code]:.4f}")
    print(f"settling_untrimmed_mv = {errors[DEFAULT_CODE]:.4f}")
    print(f"phase_margin_deg = {worst_loop.phase_margin_deg:.2f}")
    print(f"unity_gain_mhz = {worst_loop.unity_gain_hz / 1e6:.3f}")
    for volts, (result_loop, _) in margins.items():
        print(f"phase_margin_deg_{loop.label(volts)} = {result_loop.phase_margin_deg:.2f}")
    print(f"after_p2_mv = {after_p2:.4f}")
    print(f"long_hold_drift_mv = {settling.largest_drift_mv(holds):.4f}")
    for code in range(TRIM_CODES):
        print(f"error_mv_code{code} = {errors[code]:.4f}")
        print(f"mid_error_lsb_code{code} = {result.worst[code]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
