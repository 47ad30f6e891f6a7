"""Flip time of a DCVS cell, read from ngspice's waveforms."""

import math
from dataclasses import dataclass
from pathlib import Path

BAND = 0.1                   # each side of a rail, as a fraction of VDD


def ps(seconds):
    """A time as the benches print it, in ps."""
    return f"{seconds * 1e12:.2f}"


class FlipError(RuntimeError):
    pass


class NeverSettles(FlipError):
    pass


@dataclass(frozen=True)
class Transition:
    name: str                # e.g. "A rises, B = 0", for messages and reports
    pair: tuple              # the switching input and its complement, as named in the table
    outputs: tuple           # (vector name, final rail in V) for each output


def read_table(path, what):
    """The vectors of a wrdata table by name, each a list of floats, time first and rising."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FlipError(f"{what}: no table {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlipError(f"{what}: can't read {path} ({error})") from None
    if not lines:
        raise FlipError(f"{what}: {path} is empty")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise FlipError(f"{what}: {path} line 1: expected a header of vector names starting with time")
    if len(set(names)) != len(names):
        raise FlipError(f"{what}: {path} line 1: a vector is named twice")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise FlipError(f"{what}: {path} line {number}: {len(fields)} fields where the header has "
                            f"{len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FlipError(f"{what}: {path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FlipError(f"{what}: {path} line {number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise FlipError(f"{what}: {path} holds {len(time)} time points, too few to measure")
    for number, (earlier, later) in enumerate(zip(time, time[1:]), 3):
        if later <= earlier:
            raise FlipError(f"{what}: {path} line {number}: time {later:g} does not follow {earlier:g}")
    return dict(zip(names, columns))


def read_print(path, what):
    """{name: value} from the lines `name = value` that ngspice's print writes for vectors of one value,
    such as operating-point currents or meas results (print ... > path)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FlipError(f"{what}: no file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlipError(f"{what}: can't read {path} ({error})") from None
    values = {}
    for number, line in enumerate(lines, 1):
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or " " in name or not math.isfinite(value):
            raise FlipError(f"{what}: {path} line {number}: expected name = value, not {line.strip()!r}")
        if name in values:
            raise FlipError(f"{what}: {path} line {number}: {name} is given twice")
        values[name] = value
    if not values:
        raise FlipError(f"{what}: {path} is empty")
    return values


def crossing(time, values, level, what, start=None):
    """The first time at or after start (default the table's start) at which values reach level,
    linearly interpolated between time points."""
    start = time[0] if start is None else start
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if t1 < start:
            continue
        d0, d1 = v0 - level, v1 - level
        if d0 == 0 and t0 >= start:
            return t0
        if d0 * d1 < 0:
            t = t0 + (t1 - t0) * d0 / (d0 - d1)
            if t >= start:
                return t
        if d1 == 0:
            return t1
    raise FlipError(f"{what}: never reaches {level:g} V after {start:g} s")


def last_crossing(time, values, level, what):
    """The last time at which values cross level, linearly interpolated between time points; the values
    must end on the other side of level from where they start."""
    if (values[0] - level) * (values[-1] - level) >= 0:
        raise FlipError(f"{what}: starts at {values[0]:.4g} V and ends at {values[-1]:.4g} V, so it does not "
                        f"cross {level:g} V once for good")
    for index in range(len(time) - 1, 0, -1):
        t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
        d0, d1 = v0 - level, v1 - level
        if d0 * d1 < 0 or (d0 == 0 and d1 != 0):
            return t0 + (t1 - t0) * d0 / (d0 - d1)
    raise FlipError(f"{what}: never crosses {level:g} V")


def value_at(time, values, t):
    """values linearly interpolated at time t, from time[0] to time[-1]."""
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise ValueError(f"{t:g} s is outside the table, {time[0]:g} to {time[-1]:g} s")


def settling(time, values, target, band, what, start=None):
    """The last time after start at which values enter the band target +- band and then stay in it to the
    table's end, linearly interpolated at the band's edge. The band includes its edges.

    Raises NeverSettles if the last value is outside the band, and FlipError if the values are in the band
    all along from start, since then nothing settled."""
    start = time[0] if start is None else start
    if not time[0] <= start < time[-1]:
        raise FlipError(f"{what}: the table ({time[0]:g} to {time[-1]:g} s) has no time after {start:g} s")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if t > start]

    def outside(value):
        return abs(value - target) > band

    last_time, last_value = points[-1]
    if outside(last_value):
        raise NeverSettles(f"{what}: ends at {last_value:.4g} V at {last_time:g} s, outside the band of "
                           f"{band:.4g} V around its final {target:g} V")
    for index in range(len(points) - 1, 0, -1):
        t0, v0 = points[index - 1]
        if outside(v0):
            t1, v1 = points[index]
            edge = target + band if v0 > target else target - band
            return t0 + (t1 - t0) * (v0 - edge) / (v0 - v1)
    raise FlipError(f"{what}: within {band:.4g} V of {target:g} V all along from {start:g} s, so it did not "
                    f"switch")


def vector(table, name, what):
    """One vector of a table by name."""
    try:
        return table[name]
    except KeyError:
        raise FlipError(f"{what}: the table has no vector {name}") from None


def flip(table, transition, vdd):
    """The flip time of one transition, in seconds, from its table (see read_table), with the settling
    band BAND * vdd each side of each output's final rail."""
    what = transition.name
    time = vector(table, "time", what)
    signal, complement = (vector(table, name, what) for name in transition.pair)
    difference = [a - b for a, b in zip(signal, complement)]
    start = crossing(time, difference, 0.0, f"{what}: input pair {' and '.join(transition.pair)}")
    settled = max(settling(time, vector(table, name, what), rail, BAND * vdd, f"{what}: output {name}", start)
                  for name, rail in transition.outputs)
    if settled <= start:
        raise FlipError(f"{what}: the outputs settle at {settled:g} s, not after the pair crosses at {start:g} s")
    return settled - start


def flips(runs, vdd):
    """{transition name: flip time in s} over (transition, table path) pairs."""
    figures = {}
    for transition, path in runs:
        if transition.name in figures:
            raise FlipError(f"{transition.name}: measured twice")
        figures[transition.name] = flip(read_table(path, transition.name), transition, vdd)
    return figures


def worst(figures):
    """The (transition name, flip time) with the longest flip, from {name: flip time}."""
    if not figures:
        raise FlipError("no transitions to take the worst of")
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise FlipError(f"{name}: flip time {value!r} is not a positive number")
    return max(figures.items(), key=lambda item: item[1])
