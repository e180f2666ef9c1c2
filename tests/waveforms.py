import numpy as np


def steps(segments, stop):
    """Corner points of a waveform that holds each (start, value) until the next start, with 0.1 ns edges."""
    t, v = [], []
    for index, (start, value) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else stop
        t += [start + 0.05e-9, end - 0.05e-9]
        v += [value, value]
    t[0] = 0.0
    return np.array(t), np.array(v)


def write_wrdata(path, names, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
