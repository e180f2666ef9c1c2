import re

import numpy as np
import pytest

from bench.post import noise_breakdown
from measure.waveform import WaveformError

# ngspice's last point of a sweep to 10 GHz
FREQ = np.concatenate((np.logspace(5, 10, 101)[:-1], [9999999999.99992]))

PAIR = "n.xamp.xfirst.xinp.nsg13_lv_pmos"
SINK = "n.xamp.xfirst.xsink_p.nsg13_lv_nmos"
NULLING = "n.xamp.xmiller.xrz_p.nr1"


def flat(density):
    return np.full(FREQ.size, density)


def sources(extra=()):
    """Flat densities in V/sqrt(Hz) of each source, by device."""
    return {
        PAIR: {"idid": 10e-9, "flicker": 0.0},
        SINK: {"idid": 4e-9, "flicker": 3e-9},
        NULLING: {"thermal noise": 5e-9, "1/f noise": 0.0},
        **dict(extra),
    }


def write_raw(path, devices, spectrum=None):
    """Write a noise plot as ngspice's ASCII raw file, every source flat, device totals included."""
    columns = {"frequency": FREQ}
    total = 0.0
    for device, parts in devices.items():
        power = sum(value**2 for value in parts.values())
        columns[f"onoise_{device}"] = flat(np.sqrt(power))
        for source, value in parts.items():
            columns[f"onoise_{device}_{source}"] = flat(value)
        total += power
    columns["onoise_spectrum"] = flat(np.sqrt(total) if spectrum is None else spectrum)

    names = list(columns)
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {FREQ.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(FREQ.size):
        values = [columns[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_flat_densities_integrate_over_each_band(tmp_path, monkeypatch, capsys):
    for code in noise_breakdown.CODES:
        write_raw(tmp_path / f"hold_code{code}.raw", sources())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise_breakdown.main()

    found = {}
    for line in capsys.readouterr().out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"unexpected line {line!r}"
        found[match.group(1)] = float(match.group(2))
    span = FREQ[-1] - FREQ[0]
    assert found["code4_input_pair_uv"] == pytest.approx(10e-3 * np.sqrt(span), abs=1e-3)
    assert found["code4_folding_sinks_uv"] == pytest.approx(5e-3 * np.sqrt(span), abs=1e-3)
    assert found["code4_nulling_resistors_uv"] == pytest.approx(5e-3 * np.sqrt(span), abs=1e-3)
    assert found["code7_1m_10m_uv"] == pytest.approx(np.sqrt(1.5e-4) * np.sqrt(9e6), abs=1e-3)
    assert found["code0_top_sources_uv"] == 0.0
    assert (tmp_path / "noise_breakdown.md").is_file()

    result = noise_breakdown.breakdown(tmp_path / "hold_code4.raw")
    assert result["input_pair"]["1m_10m"] == pytest.approx(10e-9 * np.sqrt(9e6), rel=1e-9)
    assert result["folding_sinks"]["flicker"] == pytest.approx(3e-9 * np.sqrt(span), rel=1e-9)
    assert result["total"]["density_100k"] == pytest.approx(np.sqrt(1e-16 + 2.5e-17 + 2.5e-17), rel=1e-9)


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        noise_breakdown.main()


def test_device_outside_every_group_fails(tmp_path):
    write_raw(tmp_path / "hold_code4.raw", sources({"n.xamp.xfirst.xspare.nsg13_lv_nmos": {"idid": 1e-9}}))
    with pytest.raises(WaveformError, match="0 groups"):
        noise_breakdown.breakdown(tmp_path / "hold_code4.raw")


def test_contributions_that_miss_the_spectrum_fail(tmp_path):
    write_raw(tmp_path / "hold_code4.raw", sources(), spectrum=20e-9)
    with pytest.raises(WaveformError, match="miss onoise_spectrum"):
        noise_breakdown.breakdown(tmp_path / "hold_code4.raw")
