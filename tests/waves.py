"""Piecewise-linear waveforms and wrdata tables for the measuring tests."""


def at(points, t):
    """The piecewise-linear waveform through {time: value} points at time t."""
    times = sorted(points)
    for t0, t1 in zip(times, times[1:]):
        if t0 <= t <= t1:
            return points[t0] + (points[t1] - points[t0]) * (t - t0) / (t1 - t0)
    raise ValueError(t)


def write_table(path, names, rows):
    """A wrdata table (wr_singlescale, wr_vecnames) of the given rows, time first, under the names."""
    lines = [" ".join(f"{name:<20}" for name in names)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
