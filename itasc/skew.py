"""Skew between the two outputs of the single- to dual-rail converter, and the decks that measure it."""

from dataclasses import dataclass
from pathlib import Path

from itasc import flip, spice
from itasc.dcvs import HOLD, LOAD, RAMP, STEP

PINS = ("A", "VGND", "VNB", "VPB", "VPWR", "X", "X_N")
AFTER = 0.5e-9               # s, run after the ramp starts; the s2d settles well within it


class SkewError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    name: str
    rises: bool
    tag: str                 # suffix of the copy's nodes


EDGES = (Edge("A rises", True, "r"), Edge("A falls", False, "f"))


@dataclass(frozen=True)
class Timing:
    delay_x: float           # s, A to X at 50%
    delay_x_n: float         # s, A to X_N at 50%
    slew_x: float            # s, 10 to 90%
    slew_x_n: float

    @property
    def skew(self):
        return abs(self.delay_x - self.delay_x_n)


def check_ports(ports, cell):
    """ports, a subcircuit's pins in order, against the s2d's pins."""
    ports = tuple(ports)
    if sorted(ports) != sorted(PINS):
        raise SkewError(f"{cell} has pins {' '.join(ports)}, where an s2d has {' '.join(PINS)}")
    return ports


def node(pin, index, edge):
    """The deck's node on pin of copy index at edge."""
    tag = f"{index}{edge.tag}"
    return {"A": f"a{edge.tag}", "VGND": "0", "VNB": "0", "VPB": f"vpwr{tag}", "VPWR": f"vpwr{tag}",
            "X": f"x{tag}", "X_N": f"xn{tag}"}[pin]


def supply(index, edge):
    return f"i(vpwr{index}{edge.tag})"


def table(index):
    return f"s{index}.txt"


def table_vectors(index):
    """The vectors of copy index's table after time: A, X and X_N at each edge."""
    return [f"v({node(pin, index, edge)})" for edge in EDGES for pin in ("A", "X", "X_N")]


def ramp(rises, vdd, hold, length=RAMP):
    first, last = (0, vdd) if rises else (vdd, 0)
    return f"PWL(0 {first:g} {hold:g} {first:g} {hold + length:g} {last:g})"


def measures(index, vdd):
    """meas statements for the cross-check: A, X and X_N at 50%, and each output's 10 to 90% time."""
    lines = []
    for edge in EDGES:
        tag = f"{index}{edge.tag}"
        lines.append(f"meas tran t_a{tag} when v(a{edge.tag})={vdd / 2:g} cross=1")
        for name, rises in (("x", edge.rises), ("xn", not edge.rises)):
            lines.append(f"meas tran t_{name}{tag} when v({name}{tag})={vdd / 2:g} cross=1")
            low, high = 0.1 * vdd, 0.9 * vdd
            first, last, way = (low, high, "rise") if rises else (high, low, "fall")
            lines.append(f"meas tran slew_{name}{tag} trig v({name}{tag}) val={first:g} {way}=1 "
                         f"targ v({name}{tag}) val={last:g} {way}=1")
    return lines


def deck(title, lines, cells, vdd, hold=HOLD, after=AFTER, step=STEP, quiescent=False, measured=False,
         length=RAMP, load=LOAD):
    """A deck that loads the models and cells through lines and runs two copies of each of cells, given
    as (subcircuit, pins in order) and numbered from 1: one with A rising, one with A falling, each ramp
    length long (0 to 100%) and load on each output (by default 50 ps and 5 fF). Copy i's table is s<i>.txt; with quiescent the operating point's supply currents go into
    quiescent.txt, and with measured the meas statements' results into meas.txt."""
    body = [title, *lines]
    body += [f"Va{edge.tag} a{edge.tag} 0 {ramp(edge.rises, vdd, hold, length)}" for edge in EDGES]
    for index, (subckt, ports) in enumerate(cells, 1):
        ports = check_ports(ports, subckt)
        for edge in EDGES:
            tag = f"{index}{edge.tag}"
            x, x_n = node("X", index, edge), node("X_N", index, edge)
            body += [f"Vpwr{tag} {node('VPWR', index, edge)} 0 {vdd:g}",
                     f"X{tag} {' '.join(node(pin, index, edge) for pin in ports)} {subckt}",
                     f"Cx{tag} {x} 0 {load}",
                     f"Cxn{tag} {x_n} 0 {load}"]

    commands = []
    if quiescent:
        supplies = [supply(index, edge) for index in range(1, len(cells) + 1) for edge in EDGES]
        commands += ["op", f"print {' '.join(supplies)} > quiescent.txt"]
    commands.append(f"tran {step:g} {hold + after:g} 0 {step:g}")
    commands += [f"wrdata {table(index)} {' '.join(table_vectors(index))}" for index in range(1, len(cells) + 1)]
    if measured:
        statements = [line for index in range(1, len(cells) + 1) for line in measures(index, vdd)]
        commands += statements
        commands.append(f"print {' '.join(line.split()[2] for line in statements)} > meas.txt")
    return "\n".join([*body, *spice.control(*commands), ".end", ""])


def output_edge(time, values, rises, vdd, what):
    """(50% time, 10 to 90% time) of an output that rises or falls once from its rail."""
    half = vdd / 2
    if (values[0] < half) != rises:
        way = "rise" if rises else "fall"
        raise flip.FlipError(f"{what}: starts at {values[0]:.4g} V, so it can't {way}")
    middle = flip.crossing(time, values, half, what)
    first, last = (0.1 * vdd, 0.9 * vdd) if rises else (0.9 * vdd, 0.1 * vdd)
    start = flip.crossing(time, values, first, what)
    end = flip.crossing(time, values, last, what, start)
    return middle, end - start


def edge_timing(table, edge, names, vdd, what):
    """Timing of one edge of A from a table holding the vectors names, (A, X, X_N). An output whose 50%
    crossing is not after A's fails, as it did not follow A."""
    time = flip.vector(table, "time", what)
    source, x, x_n = (flip.vector(table, name, what) for name in names)
    start = flip.crossing(time, source, vdd / 2, f"{what}: input {names[0]}")
    at_x, slew_x = output_edge(time, x, edge.rises, vdd, f"{what}: output {names[1]}")
    at_x_n, slew_x_n = output_edge(time, x_n, not edge.rises, vdd, f"{what}: output {names[2]}")
    for name, at in ((names[1], at_x), (names[2], at_x_n)):
        if at <= start:
            raise flip.FlipError(f"{what}: output {name} crosses 50% at {at:g} s, not after the input at "
                                 f"{start:g} s")
    return Timing(at_x - start, at_x_n - start, slew_x, slew_x_n)


def table_timings(path, index, vdd, what):
    """{edge name: Timing} from the wrdata table of copy index."""
    found = flip.read_table(path, what)
    names = table_vectors(index)
    return {edge.name: edge_timing(found, edge, names[3 * number:3 * number + 3], vdd, f"{what}, {edge.name}")
            for number, edge in enumerate(EDGES)}


def worst_skew(timings):
    """(edge name, skew in s) of the edge with the larger skew, from {edge name: Timing}."""
    if not timings:
        raise flip.FlipError("no edges to take the worst skew of")
    return max(((name, timing.skew) for name, timing in timings.items()), key=lambda item: item[1])


def leakage(folder, index):
    """{level of A: supply current in A, positive into the cell} of copy index at the operating point."""
    path = Path(folder) / "quiescent.txt"
    currents = flip.read_print(path, f"{Path(folder).name}: operating point")
    found = {}
    for edge in EDGES:
        name = supply(index, edge)
        if name not in currents:
            raise SkewError(f"{path}: no {name}")
        found[0 if edge.rises else 1] = -currents[name]
    return found


def meas_timings(folder, index):
    """{edge name: Timing} of copy index from the run's meas statements."""
    path = Path(folder) / "meas.txt"
    found = flip.read_print(path, f"{Path(folder).name}: meas")

    def value(name):
        if name not in found:
            raise SkewError(f"{path} gives no {name}")
        return found[name]

    timings = {}
    for edge in EDGES:
        tag = f"{index}{edge.tag}"
        start = value(f"t_a{tag}")
        timings[edge.name] = Timing(value(f"t_x{tag}") - start, value(f"t_xn{tag}") - start,
                                    value(f"slew_x{tag}"), value(f"slew_xn{tag}"))
    return timings


def skew_bench(setup, names, out=print):
    """The worst skew of each named s2d over both edges of A, as CELL_ps without the itasc_ prefix, with
    each edge's delays in notes."""
    cells = [(name, check_ports(spice.cell_ports(setup, name), name)) for name in names]
    folder = setup.folder / "skew"
    title = f"s2d skew of {', '.join(names)} at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C"
    spice.run(folder, deck(title, setup.lines, cells, setup.vdd))

    results = {}
    for index, name in enumerate(names, 1):
        short = name.removeprefix("itasc_")
        timings = table_timings(folder / table(index), index, setup.vdd, f"{name} at {setup.corner}")
        for edge, timing in timings.items():
            out(f"note: {short} {edge}: A to X {flip.ps(timing.delay_x)} ps, A to X_N {flip.ps(timing.delay_x_n)} ps, "
                f"skew {flip.ps(timing.skew)} ps")
        edge, figure = worst_skew(timings)
        out(f"note: {short} worst skew on {edge}")
        out(f"{short}_ps = {flip.ps(figure)}")
        results[name] = timings
    return results
