import os
from pathlib import Path

from measure.quiescent import held_common_mode_mv, periods_in, track_against_hold_mv, track_current_ua
from measure.waveform import read_wrdata

VECTORS = ["v(outp)", "v(outn)", "v(vcmo)", "i(vcmo_src)", "i(vcmi_src)",
           "v(xdut.xamp.xoutput_vhref)", "v(xdut.xamp.xoutput_vlref)"]


def main():
    t, v = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "quiescent.txt", VECTORS)
    periods = periods_in(t)

    print(f"output_cm_mv = {held_common_mode_mv(t, v['v(outp)'], v['v(outn)'], v['v(vcmo)'], periods):.4f}")
    print(f"vcmo_track_ua = {track_current_ua(t, v['i(vcmo_src)'], periods):.5f}")
    print(f"vcmi_track_ua = {track_current_ua(t, v['i(vcmi_src)'], periods):.5f}")
    print(f"vhref_change_mv = {track_against_hold_mv(t, v['v(xdut.xamp.xoutput_vhref)'], periods):.4f}")
    print(f"vlref_change_mv = {track_against_hold_mv(t, v['v(xdut.xamp.xoutput_vlref)'], periods):.4f}")


if __name__ == "__main__":
    main()
