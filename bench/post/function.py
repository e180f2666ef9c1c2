import os
from pathlib import Path

from measure import clock
from measure.sampling import drive_reset_mv, function_error_mv, held_samples, largest_change_mv, offset_mv
from measure.waveform import read_wrdata

SAMPLES = 16
DRIVE = ("high_p", "high_n", "low_p", "low_n")
# replica voltage of each drive node, named as in the extracted amplifier (xoutput/vhref becomes xoutput_vhref)
REFERENCE = ("xoutput_vhref", "xoutput_vhref", "xoutput_vlref", "xoutput_vlref")


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "function.txt"
    names = ["v(outp,outn)", "v(sample)"] + [f"v(xdut.xamp.{node})" for node in DRIVE + REFERENCE[1:3]]
    t, vectors = read_wrdata(path, names)
    out = vectors["v(outp,outn)"]

    periods = range(clock.FIRST_PERIOD, clock.FIRST_PERIOD + SAMPLES)
    held, applied = held_samples(t, out, vectors["v(sample)"], periods)
    p2_falls = [clock.p2_fall(k) for k in periods]
    captures = [clock.end_of_hold(k) for k in periods]
    pairs = [(vectors[f"v(xdut.xamp.{node})"], vectors[f"v(xdut.xamp.{reference})"])
             for node, reference in zip(DRIVE, REFERENCE)]

    print(f"error_mv = {function_error_mv(held, applied):.4f}")
    print(f"offset_mv = {offset_mv(held, applied):.4f}")
    print(f"after_p2_mv = {largest_change_mv(t, out, p2_falls, 2e-9):.4f}")
    print(f"before_capture_mv = {largest_change_mv(t, out, [time - 2e-9 for time in captures], 2e-9):.4f}")
    print(f"drive_reset_mv = {drive_reset_mv(t, pairs, periods):.4f}")


if __name__ == "__main__":
    main()
