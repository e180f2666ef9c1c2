"""ngspice runs of the command benches, in the folder that signoff gives them."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = ".options method=gear reltol=5e-4"


class BenchError(RuntimeError):
    pass


def deck_header(title):
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        OPTIONS,
    ]


def spiceinit(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", header, re.M)
    if not match:
        raise BenchError("no kit model path in the signoff header")
    osdi = Path(match.group(1)) / "osdi"
    # The operating point of a run that begins awake has the common-mode loop open (its capacitors
    # carry no DC), and on the extracted amplifier Newton, gmin and source stepping all fail on it.
    # ngspice then finds it by a transient from rest; its default 100 ns step failed at one trim code
    # at slow, so the transient takes 10 ns steps over the same 10 us.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"setcs sourcepath = ( $sourcepath {ROOT} )",
             "optran 1 1 1 10n 10u 0"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|too small", line, re.I)]
    if result.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed: " + "; ".join(failed[:3] or [f"exit {result.returncode}"]))


def logic_points(times, high_at_start=False, edge=0.5e-9):
    """Corners (time, level 0 or 1) of a logic line that toggles at each time, with edges centred there."""
    level = 1 if high_at_start else 0
    points = [(0.0, level)]
    for time in times:
        points += [(time - edge / 2, level), (time + edge / 2, 1 - level)]
        level = 1 - level
    return points


def logic_pwl(times, high_at_start=False, edge=0.5e-9):
    """PWL text of a logic line between 0 and vdd that toggles at each time."""
    return " ".join(f"{t * 1e9:.4f}n {{{v}*vdd}}" for t, v in logic_points(times, high_at_start, edge))


def transient_control(stop, data_file, vectors, nodes, step=0.2e-9, largest=None):
    """The .tran line and the control block that run it and write the vectors to data_file.

    step is the .tran step; largest, when given, caps the time step instead of step.

    Only the nodes that are read are saved, since a whole-circuit run that keeps every node holds
    hundreds of megabytes for each 10 us of transient.
    """
    return [
        ".save " + " ".join(f"v({node})" for node in nodes),
        f".tran {step * 1e9:g}n {stop * 1e9:.1f}n" + (f" 0 {largest * 1e9:g}n" if largest else ""),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        f"wrdata {data_file} {vectors}",
        ".endc",
        ".end",
    ]
