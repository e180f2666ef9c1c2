import os
from pathlib import Path

from measure.clock import FIRST_PERIOD
from measure.sampling import code_gain_errors_pct, worst
from measure.waveform import read_wrdata

CODES = 8


def main():
    t, vectors = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "gain.txt", ["v(outp,outn)", "v(vinp,vinn)"])
    errors = code_gain_errors_pct(t, vectors["v(outp,outn)"], vectors["v(vinp,vinn)"], CODES, FIRST_PERIOD)
    for code, error in enumerate(errors):
        print(f"error_pct_code{code} = {error:.5f}")
    print(f"error_pct = {worst(errors):.5f}")


if __name__ == "__main__":
    main()
