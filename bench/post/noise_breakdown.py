import os
from bisect import bisect_left
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from measure.noise import integrate_rms
from measure.waveform import WaveformError

CODES = (4, 0, 7)

BANDS = (
    ("100k_1m", 1e5, 1e6),
    ("1m_10m", 1e6, 1e7),
    ("10m_100m", 1e7, 1e8),
    ("100m_10g", 1e8, 1e10),
)

# DEVICE GROUPS
# Instance paths below the bench's top level. Every noisy device must match exactly one group.
GROUPS = (
    ("input_pair", ("xamp.xfirst.xinp", "xamp.xfirst.xinn")),
    ("tail", ("xamp.xfirst.xtail", "xamp.xfirst.xtail_pd", "xamp.xfirst.xrtail")),
    ("folding_sinks", ("xamp.xfirst.xsink_?",)),
    ("nmos_cascodes", ("xamp.xfirst.xcasn_?",)),
    ("top_sources", ("xamp.xfirst.xcmo_?",)),
    ("pmos_cascodes", ("xamp.xfirst.xcasp_?",)),
    ("output_stage", ("xamp.xoutput.xop_?", "xamp.xoutput.xon_?", "xamp.xoutput.xhead")),
    ("floating_pairs", ("xamp.xoutput.xfp_?", "xamp.xoutput.xfn_?", "xamp.xoutput.xfs_?")),
    ("bias", ("xbias.*", "xamp.xfirst.xref*", "xamp.xfirst.xrref*", "xamp.xfirst.xrb*",
              "xamp.xfirst.xbc*", "xamp.xfirst.xbnc", "xamp.xfirst.xbpc", "xamp.xoutput.xr*")),
    ("switches", ("xnetwork.xm*", "xdrivers.xm*", "xamp.xmiller.xsw*", "xamp.xmiller.xpark*",
                  "xamp.xmiller.xinv*", "xamp.xfirst.xpark_*", "xamp.xoutput.xpark_*", "xamp.xfirst.xrst_*")),
    ("nulling_resistors", ("xamp.xmiller.xrz_?",)),
    ("capacitor_resistance", ("xnetwork.xcs_?", "xamp.xmiller.xc*", "xamp.xoutput.xcdec_*", "xdrivers.xcd_*")),
    ("cmfb", ("xcmfb.*", "xamp.xfirst.xcm", "xamp.xfirst.xcm_*", "xamp.xfirst.xcmd")),
    ("bench", ("rsupply", "rcmi", "rcmo", "rp1", "rp1e", "rp2", "rpd", "rsig_?", "xcdec_*", "xsar_?")),
)

FLICKER_SOURCES = ("flicker", "1/f noise", "1overf")


# ASCII RAW FILE

def read_raw(path):
    """Names and a points-by-variables array from an ngspice ASCII raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real":
        raise WaveformError(f"{path}: flags {header.get('Flags')!r}, a real noise plot was expected")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no variable or point count") from None

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise WaveformError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise WaveformError(f"{path}: no values after {len(names)} of {count} variables")

    # Each point starts with its index, and every value stands on a line of its own.
    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise WaveformError(f"{path}: non-numeric value line {line!r}") from None
    if len(values) != count * points:
        raise WaveformError(f"{path}: {len(values)} values for {points} points of {count} variables")
    data = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinity")
    return names, data


# BREAKDOWN

def instance_path(device):
    """xamp.xfirst.xinp from n.xamp.xfirst.xinp.nsg13_lv_pmos, rsupply from rsupply."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else device


def group_of(device):
    path = instance_path(device)
    found = [name for name, patterns in GROUPS if any(fnmatchcase(path, pattern) for pattern in patterns)]
    if len(found) != 1:
        raise WaveformError(f"device {device} falls in {len(found)} groups ({', '.join(found) or 'none'})")
    return found[0]


def has_sources(labels, label):
    """Whether the sorted labels hold one that extends label by an underscore and a source name."""
    index = bisect_left(labels, label + "_")
    return index < len(labels) and labels[index].startswith(label + "_")


def group_powers(names, data):
    """Frequency, output power density of the total and, for each group, of all and of flicker sources.

    ngspice writes each device's total and each of its sources as a density in V/sqrt(Hz), so the
    powers are the squares. The device totals and the sources must each add up to onoise_spectrum.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise WaveformError("the noise plot holds no frequency or onoise_spectrum")
    freq = data[:, names.index("frequency")]
    total = data[:, names.index("onoise_spectrum")] ** 2

    vectors = [(column, name[len("onoise_"):]) for column, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    labels = sorted({label for _, label in vectors})
    devices = {label for label in labels if has_sources(labels, label)}
    if not devices:
        raise WaveformError("no device contributions; the noise run needs its points-per-summary argument")

    groups = {name: np.zeros_like(freq) for name, _ in GROUPS}
    flicker = {name: np.zeros_like(freq) for name, _ in GROUPS}
    device_sum = np.zeros_like(freq)
    source_sum = np.zeros_like(freq)
    for column, label in vectors:
        power = data[:, column] ** 2
        if label in devices:
            groups[group_of(label)] += power
            device_sum += power
            continue
        owner = max((device for device in devices if label.startswith(device + "_")), key=len, default=None)
        if owner is None:
            raise WaveformError(f"noise source {label} belongs to no device")
        source_sum += power
        if label[len(owner) + 1:] in FLICKER_SOURCES:
            flicker[group_of(owner)] += power

    for name, part in (("device totals", device_sum), ("noise sources", source_sum)):
        if not np.allclose(part, total, rtol=1e-6, atol=0.0):
            worst = np.max(np.abs(part / total - 1.0))
            raise WaveformError(f"{name} miss onoise_spectrum by up to {100 * worst:.3g} % of its power")
    return freq, total, groups, flicker


def on_grid(freq, edge):
    # ngspice lands a decade a few ulp off, 9999999999.99992 for 10 GHz, so an edge that close takes the point.
    nearest = freq[np.argmin(np.abs(freq - edge))]
    return nearest if np.isclose(nearest, edge, rtol=1e-9, atol=0.0) else edge


def band_rms(freq, power, f0, f1):
    return integrate_rms(freq, np.sqrt(power), on_grid(freq, f0), on_grid(freq, f1))


def breakdown(path):
    """Rms in volts of the total, and of each group, in every band and over the whole sweep."""
    freq, total, groups, flicker = group_powers(*read_raw(path))
    span = (freq[0], freq[-1])
    result = {"total": {band: band_rms(freq, total, f0, f1) for band, f0, f1 in BANDS}}
    result["total"]["all"] = band_rms(freq, total, *span)
    for name, power in groups.items():
        result[name] = {band: band_rms(freq, power, f0, f1) for band, f0, f1 in BANDS}
        result[name]["all"] = band_rms(freq, power, *span)
        result[name]["flicker"] = band_rms(freq, flicker[name], *span)
    result["total"]["flicker"] = band_rms(freq, sum(flicker.values()), *span)
    result["total"]["density_100k"] = float(np.sqrt(np.interp(1e5, freq, total)))
    return result


# TABLES

def microvolts(value):
    return f"{value * 1e6:.1f}"


def group_table(result):
    columns = [band for band, _, _ in BANDS] + ["all", "flicker"]
    heading = ["group", "100 kHz to 1 MHz", "1 to 10 MHz", "10 to 100 MHz", "100 MHz to 10 GHz",
               "all", "flicker part", "share of power"]
    rows = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    whole = result["total"]["all"] ** 2
    order = sorted((name for name, _ in GROUPS), key=lambda name: -result[name]["all"])
    for name in order + ["total"]:
        cells = [name.replace("_", " ")] + [microvolts(result[name][column]) for column in columns]
        cells.append(f"{100 * result[name]['all'] ** 2 / whole:.1f} %")
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def code_table(results):
    heading = ["code", "100 kHz to 1 MHz", "1 to 10 MHz", "10 to 100 MHz", "100 MHz to 10 GHz", "all",
               "density at 100 kHz (nV/rtHz)"]
    rows = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for code in sorted(results):
        total = results[code]["total"]
        cells = [str(code)] + [microvolts(total[band]) for band, _, _ in BANDS] + [microvolts(total["all"])]
        cells.append(f"{total['density_100k'] * 1e9:.1f}")
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    results = {code: breakdown(folder / f"hold_code{code}.raw") for code in CODES}

    for code in CODES:
        result = results[code]
        print(f"code{code}_total_uv = {result['total']['all'] * 1e6:.3f}")
        for band, _, _ in BANDS:
            print(f"code{code}_{band}_uv = {result['total'][band] * 1e6:.3f}")
        for name, _ in GROUPS:
            print(f"code{code}_{name}_uv = {result[name]['all'] * 1e6:.3f}")
        print(f"code{code}_density_100k_nv = {result['total']['density_100k'] * 1e9:.2f}")

    tables = [f"Hold-phase output noise by device group at code {code}, uV rms\n\n{group_table(results[code])}"
              for code in CODES]
    tables.append(f"Hold-phase output noise by band and code, uV rms\n\n{code_table(results)}")
    (folder / "noise_breakdown.md").write_text("\n\n".join(tables) + "\n")


if __name__ == "__main__":
    main()
