import re

import numpy as np
import pytest

from bench.post import function as function_post
from bench.post import gain as gain_post
from bench.post import noise as noise_post
from measure import clock
from measure.waveform import WaveformError
from waveforms import steps, write_wrdata


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"unexpected line {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def on_axis(axis, segments, stop):
    t, v = steps(segments, stop)
    return np.interp(axis, t, v)


# GAIN
def test_gain_post_prints_every_code_and_the_worst(tmp_path, monkeypatch, capsys):
    # code k holds +0.7 V in period 2k+1 and -0.7 V in period 2k+2, and period 0 holds a gain of 0.9
    gains = [1 - 2e-4, 1 + 5e-4, 1 - 1e-4, 1 - 3e-4, 1 + 1e-4, 1 - 12e-4, 1 + 2e-4, 1 - 4e-4]
    stop = 17 * clock.PERIOD
    source, out = [(0.0, -0.7)], []
    for k in range(17):
        applied = 0.7 if k % 2 else -0.7
        gain = gains[(k - 1) // 2] if k else 0.9
        start = k * clock.PERIOD
        source.append((start + 260e-9, -applied))
        out += [(start, 0.0), (start + clock.P2_RISE, gain * applied), (start + clock.P2_FALL, 0.1)]
    axis = np.unique(np.concatenate([steps(source, stop)[0], steps(out, stop)[0]]))
    write_wrdata(tmp_path / "gain.txt", ["time", "v(outp,outn)", "v(vinp,vinn)"],
                 [axis, on_axis(axis, out, stop), on_axis(axis, source, stop)])

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    gain_post.main()
    found = figures(capsys)
    for code, gain in enumerate(gains):
        assert found[f"error_pct_code{code}"] == pytest.approx(abs(1 - gain) * 100, abs=2e-5)
    assert found["error_pct"] == pytest.approx(0.12, abs=2e-5)


def test_gain_post_fails_on_a_missing_vector(tmp_path, monkeypatch):
    axis = np.linspace(0.0, 8e-6, 101)
    write_wrdata(tmp_path / "gain.txt", ["time", "v(outp,outn)"], [axis, axis])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        gain_post.main()


def test_gain_post_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        gain_post.main()


# FUNCTION
def test_function_post_figures(tmp_path, monkeypatch, capsys):
    # period 0 starts from the operating point: it holds 5 mV of error, moves 20 mV around the
    # capture and after p2 falls, and leaves a drive node 30 mV off, none of which may be read
    count = function_post.SAMPLES
    stop = (count + 1) * clock.PERIOD
    samples = [-0.69] + [0.7 * (-1) ** k * (1 - k / 20) for k in range(count)]
    errors = [5e-3] + [0.1e-3 * ((k * 7) % 5 - 2) for k in range(count)]
    errors[10] = 0.6e-3
    sample, out, high = [(0.0, samples[0])], [], []
    for k in range(count + 1):
        start = k * clock.PERIOD
        if k < count:
            sample.append((start + 260e-9, samples[k + 1]))
        value = samples[k] + errors[k] + 2e-3
        # the output moves 0.1 mV in the 2 ns before the capture, and 4 mV in the 2 ns after p2 falls
        moved = 20e-3 if k == 0 else 0.1e-3, 20e-3 if k == 0 else 4e-3
        out += [(start, 0.0), (start + clock.P2_RISE, value - moved[0]), (start + clock.P2_FALL - 3e-9, value),
                (start + clock.P2_FALL + 1e-9, value + moved[1]), (start + clock.P2_FALL + 3e-9, 0.0)]
        # one drive node 1.5 mV off its replica at the end of track in period 6
        offset = {0: 30e-3, 6: 1.5e-3}.get(k, 0.0)
        high += [(start, 0.73 + offset), (start + clock.P1_FALL + 1e-9, 0.5)]
    pieces = [steps(sample, stop)[0], steps(out, stop)[0], steps(high, stop)[0]]
    axis = np.unique(np.concatenate(pieces))
    vhref = np.full_like(axis, 0.73)
    columns = {
        "v(outp,outn)": on_axis(axis, out, stop),
        "v(sample)": on_axis(axis, sample, stop),
        "v(xdut.xamp.high_p)": on_axis(axis, high, stop),
        "v(xdut.xamp.high_n)": vhref,
        "v(xdut.xamp.low_p)": np.full_like(axis, 0.4),
        "v(xdut.xamp.low_n)": np.full_like(axis, 0.4),
        "v(xdut.xamp.xoutput_vhref)": vhref,
        "v(xdut.xamp.xoutput_vlref)": np.full_like(axis, 0.4),
    }
    write_wrdata(tmp_path / "function.txt", ["time"] + list(columns), [axis] + list(columns.values()))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    function_post.main()
    found = figures(capsys)
    mean = np.mean(errors[1:])
    assert found["offset_mv"] == pytest.approx((mean + 2e-3) * 1e3, abs=1e-4)
    assert found["error_mv"] == pytest.approx((0.6e-3 - mean) * 1e3, abs=1e-4)
    assert found["before_capture_mv"] == pytest.approx(0.1, abs=1e-4)
    assert found["after_p2_mv"] == pytest.approx(4.0, abs=1e-4)
    assert found["drive_reset_mv"] == pytest.approx(1.5, abs=1e-4)


# NOISE
def test_noise_post_adds_track_and_hold(tmp_path, monkeypatch, capsys):
    freq = np.logspace(5, 10, 101)
    for name, density in (("track", 1e-9), ("hold", 0.75e-9)):
        write_wrdata(tmp_path / f"{name}_noise.txt", ["frequency", "onoise_spectrum"],
                     [freq, np.full_like(freq, density)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise_post.main()
    found = figures(capsys)
    band = np.sqrt(1e10 - 1e5)
    assert found["track_uv"] == pytest.approx(1e-9 * band * 1e6, abs=1e-3)
    assert found["hold_uv"] == pytest.approx(0.75e-9 * band * 1e6, abs=1e-3)
    assert found["output_uv"] == pytest.approx(1.25e-9 * band * 1e6, abs=1e-3)


def test_noise_post_fails_without_the_hold_part(tmp_path, monkeypatch):
    freq = np.logspace(5, 10, 101)
    write_wrdata(tmp_path / "track_noise.txt", ["frequency", "onoise_spectrum"], [freq, np.full_like(freq, 1e-9)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        noise_post.main()


def test_noise_post_fails_on_a_garbled_spectrum(tmp_path, monkeypatch):
    freq = np.logspace(5, 10, 101)
    for name in ("track", "hold"):
        write_wrdata(tmp_path / f"{name}_noise.txt", ["frequency", "onoise_spectrum"], [freq, np.full_like(freq, 1e-9)])
    text = (tmp_path / "hold_noise.txt").read_text().splitlines()
    text[40] = text[40].split()[0] + " 1.0e-9x"
    (tmp_path / "hold_noise.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        noise_post.main()
