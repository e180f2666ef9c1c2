import os
from pathlib import Path

import numpy as np

from measure.noise import integrate_rms, sampled_and_hold_rms
from measure.waveform import read_wrdata


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parts = {}
    for name in ("track", "hold"):
        freq, vectors = read_wrdata(folder / f"{name}_noise.txt", ["onoise_spectrum"])
        parts[name] = integrate_rms(np.real(freq), np.real(vectors["onoise_spectrum"]))
        print(f"{name}_uv = {parts[name] * 1e6:.3f}")
    print(f"output_uv = {sampled_and_hold_rms(parts['track'], parts['hold']) * 1e6:.3f}")


if __name__ == "__main__":
    main()
