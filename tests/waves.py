"""Piecewise-linear waveforms, and the wrdata tables and printed currents ngspice leaves, for the measuring tests."""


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


def write_waves(path, names, waves):
    """A wrdata table of the named waves of {name: {time: value}}, at every time any of them has a point."""
    times = sorted({t for wave in waves.values() for t in wave})
    return write_table(path, ["time", *names], [[t, *(at(waves[name], t) for name in names)] for t in times])


def input_waves(copy, vdd, start, ramp, end):
    """{vector: {time: value}} of a DCVS copy's inputs and their complements, each at its first level until
    start, then ramping to its last over ramp and held there to end."""
    case, found = copy.case, {}
    for name, first, last in zip(case.inputs, case.first, case.last):
        edge = {0.0: first * vdd, start: first * vdd, start + ramp: last * vdd, end: last * vdd}
        found[copy.v(name)] = edge
        found[copy.v(f"{name}_N")] = {t: vdd - v for t, v in edge.items()}
    return found


def write_quiescent(folder, made, branch):
    """quiescent.txt as ngspice prints it, from {copy number: branch current in A}, 1 pA into each other copy."""
    lines = [f"{copy.supply} = {branch.get(copy.number, -1e-12):.8e}" for copy in made]
    (folder / "quiescent.txt").write_text("\n".join(lines) + "\n")


# spoilt tables

def table_of(folder, number):
    return next(folder.glob(f"c{number}_*.txt"))


def drop_table(folder):
    table_of(folder, 3).unlink()


def truncate_table(folder):
    path = table_of(folder, 3)
    path.write_text(path.read_text().splitlines()[0] + "\n")
