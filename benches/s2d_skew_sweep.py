"""Skew sweep of itasc_s2d_1 on its schematic at tt, 25 C, 1.80 V and ss, 100 C, 1.60 V (DR2)."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itasc import flip, spice  # noqa: E402

CELL = "itasc_s2d_1"
CDL = ROOT / "cells" / f"{CELL}.cdl"
SWEEP = ROOT / "build" / "s2d_sweep"


@dataclass(frozen=True)
class Corner:
    name: str                # section of the model library
    temp: int                # C
    vdd: float               # V

    @property
    def label(self):
        return f"{self.name} {self.temp} C {self.vdd:.2f} V"


CORNERS = (Corner("tt", 25, 1.80), Corner("ss", 100, 1.60))

# sweep grid, um: MN1 and MP1 each, and the nfet and pfet of each output inverter (MN2/MP2, MN3/MP3).
# Each output device is one finger, so the output inverters take four columns of the cell.
PASS_WIDTHS = ("0.42", "0.55", "0.7")
OUTPUT_NFETS = ("1.0", "1.05", "1.1")
OUTPUT_PFETS = ("0.92", "0.96", "1.0")
FIRST_STAGE = ("MN0", "MP0")
RATIO = math.e               # output inverter to first stage, n + p
RATIO_BAND = 0.1

LEAST_WIDTH = 0.42           # um, the models have no bin below it
# An output nfet must stay 0.19 um (licon.14) below the poly contact of its gate on track 4, also when a
# poly spacing of 0.30 um moves the devices in from the rails, and a pfet must fit the p row.
WIDEST = {"nfet": 1.10, "pfet": 1.00}    # um
LOAD = "5f"                  # on each output

HOLD = 0.2e-9                # s, A at its first state
RAMP = 50e-12                # s, 0 to 100% of the ramp on A
AFTER = 0.8e-9               # s, run after the ramp starts
STEP = 1e-12                 # s, largest time step
JOBS = 4                     # ngspice processes at once, at most
# Loading the combined models takes about 11 s, far longer than one cell's transient, so each deck
# carries a batch of sizings as copies of the cell. The copies share their time points, which moved no
# figure of the chosen sizing by more than 0.1 ps against a run of it alone (--cross-check).
BATCH = 25

DEVICE = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)\s*$", re.IGNORECASE)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    name: str
    rises: bool
    tag: str                 # suffix of the copy's nodes


EDGES = (Edge("A rises", True, "r"), Edge("A falls", False, "f"))


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple             # drain, gate, source, bulk
    model: str
    length: str
    width: float             # um

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model.lower() else "nfet"


@dataclass(frozen=True)
class Schematic:
    ports: tuple
    devices: dict            # {name: Device}, in the CDL's order


def read_schematic(path=CDL):
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{CELL}\b(.*?)$(.*?)^\.ends", text)
    if not body:
        raise SweepError(f"{path}: no .SUBCKT {CELL}")
    ports = tuple(body[1].split())
    devices = {}
    for line in body[2].splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = DEVICE.match(stripped)
        if not match:
            raise SweepError(f"{path}: not a device line this bench reads: {stripped}")
        name, d, g, s, b, model, width, length = match.groups()
        if name in devices:
            raise SweepError(f"{path}: {name} is given twice")
        devices[name] = Device(name, (d, g, s, b), model, length, float(width))
    return Schematic(ports, devices)


@dataclass(frozen=True)
class Sizing:
    pass_nfet: float         # MN1, um
    pass_pfet: float         # MP1, um
    x_nfet: float            # MN2, um
    x_pfet: float            # MP2, um
    x_n_nfet: float          # MN3, um
    x_n_pfet: float          # MP3, um

    @property
    def widths(self):
        return {"MN1": self.pass_nfet, "MP1": self.pass_pfet, "MN2": self.x_nfet, "MP2": self.x_pfet,
                "MN3": self.x_n_nfet, "MP3": self.x_n_pfet}

    @property
    def label(self):
        widths = self.widths
        return " ".join(f"{name}={widths[name]:g}" for name in ("MN1", "MP1", "MN2", "MP2", "MN3", "MP3"))


def cell_subckt(schematic, widths, name=CELL):
    """The schematic as an ngspice subcircuit named name: each device an X instance of the kit's
    subcircuit, widths in um overridden from widths, with AD, AS, PD and PS."""
    if missing := sorted(set(widths) - set(schematic.devices)):
        raise SweepError(f"{CDL}: no device {', '.join(missing)}")
    lines = [f".SUBCKT {name} {' '.join(schematic.ports)}"]
    for device in schematic.devices.values():
        width = widths.get(device.name, device.width)
        if not LEAST_WIDTH <= width <= WIDEST[device.kind]:
            raise SweepError(f"{device.name}: W = {width:g} um is outside {LEAST_WIDTH} to "
                             f"{WIDEST[device.kind]} um, the models' least width and the row's height")
        lines.append(spice.device(device.name, device.nodes, device.model, width, device.length))
    lines.append(f".ENDS {name}")
    return "\n".join(lines)


def cdl_lines(schematic, sizing):
    """Device lines for the CDL at sizing."""
    widths = sizing.widths
    return [f"{device.name} {' '.join(device.nodes)} {device.model} "
            f"W={widths.get(device.name, device.width):.2f} L={device.length}"
            for device in schematic.devices.values()]


def sizings(schematic):
    """Every sizing of the grid whose output inverters are each within RATIO_BAND of e times the first
    stage, in n + p."""
    first = sum(schematic.devices[name].width for name in FIRST_STAGE)
    inverters = [(float(n), float(p)) for n in OUTPUT_NFETS for p in OUTPUT_PFETS
                 if abs((float(n) + float(p)) / first / RATIO - 1) <= RATIO_BAND]
    if not inverters:
        raise SweepError(f"no output inverter of the grid is within {RATIO_BAND:.0%} of e times the first "
                         f"stage's {first:g} um")
    return [Sizing(float(n), float(p), *x, *x_n)
            for n in PASS_WIDTHS for p in PASS_WIDTHS for x in inverters for x_n in inverters]


@dataclass(frozen=True)
class Run:
    corner: Corner
    batch: int
    sizings: tuple
    step: float = STEP
    cross_check: bool = False

    @property
    def folder(self):
        if self.cross_check:
            return SWEEP / f"crosscheck_{self.corner.name}"
        return SWEEP / f"{self.corner.name}_{self.batch:02d}"


def ramp(rises, vdd):
    first, last = (0, vdd) if rises else (vdd, 0)
    return f"PWL(0 {first:g} {HOLD:g} {first:g} {HOLD + RAMP:g} {last:g})"


def table_vectors(index):
    return [f"v({node})" for edge in EDGES
            for node in (f"a{edge.tag}", f"x{index}{edge.tag}", f"xn{index}{edge.tag}")]


def measures(index, vdd):
    """meas statements for the cross-check: A, X and X_N at 50%, and each output's 10 to 90% time."""
    lines = []
    for edge in EDGES:
        tag = f"{index}{edge.tag}"
        lines.append(f"meas tran t_a{tag} when v(a{edge.tag})={vdd / 2:g} cross=1")
        for node, rises in (("x", edge.rises), ("xn", not edge.rises)):
            lines.append(f"meas tran t_{node}{tag} when v({node}{tag})={vdd / 2:g} cross=1")
            low, high = 0.1 * vdd, 0.9 * vdd
            first, last, way = (low, high, "rise") if rises else (high, low, "fall")
            lines.append(f"meas tran slew_{node}{tag} trig v({node}{tag}) val={first:g} {way}=1 "
                         f"targ v({node}{tag}) val={last:g} {way}=1")
    return lines


def deck(run, schematic):
    corner = run.corner
    lines = [
        f"{CELL} skew, {len(run.sizings)} sizings, {corner.label}",
        f".lib {spice.MODELS} {corner.name}",
        f".temp {corner.temp}",
    ]
    for index, sizing in enumerate(run.sizings, 1):
        lines += [f"* {index}: {sizing.label}", cell_subckt(schematic, sizing.widths, f"{CELL}_{index}")]
    lines += [f"Va{edge.tag} a{edge.tag} 0 {ramp(edge.rises, corner.vdd)}" for edge in EDGES]
    supplies = []
    for index in range(1, len(run.sizings) + 1):
        for edge in EDGES:
            tag = f"{index}{edge.tag}"
            # pins A VGND VNB VPB VPWR X X_N
            lines += [
                f"Vpwr{tag} vpwr{tag} 0 {corner.vdd:g}",
                f"X{tag} a{edge.tag} 0 0 vpwr{tag} vpwr{tag} x{tag} xn{tag} {CELL}_{index}",
                f"Cx{tag} x{tag} 0 {LOAD}",
                f"Cxn{tag} xn{tag} 0 {LOAD}",
            ]
            supplies.append(f"i(vpwr{tag})")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        f"print {' '.join(supplies)} > quiescent.txt",
        f"tran {run.step:g} {HOLD + AFTER:g} 0 {run.step:g}",
    ]
    for index in range(1, len(run.sizings) + 1):
        lines.append(f"wrdata s{index}.txt {' '.join(table_vectors(index))}")
    if run.cross_check:
        names = []
        for index in range(1, len(run.sizings) + 1):
            statements = measures(index, corner.vdd)
            lines += statements
            names += [statement.split()[2] for statement in statements]
        lines.append(f"print {' '.join(names)} > meas.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, schematic, reuse=False):
    """Write the run's deck in a fresh folder and run ngspice on it. With reuse, a folder that already
    holds the same deck is measured as it is."""
    text = deck(run, schematic)
    if reuse:
        try:
            if (run.folder / "deck.sp").read_text() == text and (run.folder / "quiescent.txt").exists():
                return run
        except FileNotFoundError:
            pass
    spice.run(run.folder, text)
    return run


@dataclass(frozen=True)
class Timing:
    delay_x: float           # s, A to X at 50%
    delay_x_n: float         # s, A to X_N at 50%
    slew_x: float            # s, 10 to 90%
    slew_x_n: float

    @property
    def skew(self):
        return abs(self.delay_x - self.delay_x_n)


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
    """Timing of one edge of A from a table holding the vectors names, (A, X, X_N)."""
    time = flip.vector(table, "time", what)
    source, x, x_n = (flip.vector(table, name, what) for name in names)
    start = flip.crossing(time, source, vdd / 2, f"{what}: input {names[0]}")
    at_x, slew_x = output_edge(time, x, edge.rises, vdd, f"{what}: output {names[1]}")
    at_x_n, slew_x_n = output_edge(time, x_n, not edge.rises, vdd, f"{what}: output {names[2]}")
    return Timing(at_x - start, at_x_n - start, slew_x, slew_x_n)


def table_timings(path, index, vdd, what):
    """{edge name: Timing} from the wrdata table of copy index."""
    table = flip.read_table(path, what)
    names = table_vectors(index)
    return {edge.name: edge_timing(table, edge, names[3 * number:3 * number + 3], vdd, f"{what}, {edge.name}")
            for number, edge in enumerate(EDGES)}


def worst_skew(timings):
    """(edge name, skew in s) of the edge with the larger skew, from {edge name: Timing}."""
    if not timings:
        raise flip.FlipError("no edges to take the worst skew of")
    return max(((name, timing.skew) for name, timing in timings.items()), key=lambda item: item[1])


@dataclass(frozen=True)
class Result:
    timings: dict            # {edge name: Timing}
    leakage: dict            # {A: supply current in A}

    @property
    def worst(self):
        return worst_skew(self.timings)


def measure(run):
    """{sizing: Result} of the run."""
    currents = flip.read_print(run.folder / "quiescent.txt", f"{run.folder.name}: operating point")
    results = {}
    for index, sizing in enumerate(run.sizings, 1):
        what = f"{run.corner.label}, {sizing.label}"
        timings = table_timings(run.folder / f"s{index}.txt", index, run.corner.vdd, what)
        leakage = {}
        for edge in EDGES:
            name = f"i(vpwr{index}{edge.tag})"
            if name not in currents:
                raise SweepError(f"{run.folder}/quiescent.txt: no {name}")
            leakage[0 if edge.rises else 1] = -currents[name]
        results[sizing] = Result(timings, leakage)
    return results


def meas_timings(run, index):
    """{edge name: Timing} of copy index from the run's meas statements."""
    found = flip.read_print(run.folder / "meas.txt", f"{run.folder.name}: meas")

    def value(name):
        if name not in found:
            raise SweepError(f"{run.folder}/meas.txt gives no {name}")
        return found[name]

    timings = {}
    for edge in EDGES:
        tag = f"{index}{edge.tag}"
        start = value(f"t_a{tag}")
        timings[edge.name] = Timing(value(f"t_x{tag}") - start, value(f"t_xn{tag}") - start,
                                    value(f"slew_x{tag}"), value(f"slew_xn{tag}"))
    return timings


def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def worst_over_corners(results, sizing):
    """(skew in s, corner, edge name), the worst over the corners."""
    return max((results[corner][sizing].worst[1], corner.name, results[corner][sizing].worst[0])
               for corner in CORNERS)


def write_csv(path, results, grid):
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        header = ["MN1", "MP1", "MN2", "MP2", "MN3", "MP3"]
        for corner in CORNERS:
            for edge in EDGES:
                header += [f"{corner.name} {edge.name} {figure} (ps)"
                           for figure in ("A to X", "A to X_N", "skew", "slew X", "slew X_N")]
            header += [f"{corner.name} leakage A={a} (pA)" for a in (0, 1)]
        writer.writerow(header)
        for sizing in grid:
            widths = sizing.widths
            row = [f"{widths[name]:g}" for name in ("MN1", "MP1", "MN2", "MP2", "MN3", "MP3")]
            for corner in CORNERS:
                result = results[corner][sizing]
                for edge in EDGES:
                    timing = result.timings[edge.name]
                    row += [ps(timing.delay_x), ps(timing.delay_x_n), ps(timing.skew), ps(timing.slew_x),
                            ps(timing.slew_x_n)]
                row += [f"{result.leakage[a] * 1e12:.0f}" for a in (0, 1)]
            writer.writerow(row)


def print_row(sizing, results):
    widths = sizing.widths
    cells = [f"{widths[name]:>5g}" for name in ("MN1", "MP1", "MN2", "MP2", "MN3", "MP3")]
    for corner in CORNERS:
        result = results[corner][sizing]
        cells += [f"{ps(result.timings[edge.name].skew):>6}" for edge in EDGES]
    skew = worst_over_corners(results, sizing)[0]
    slew = max(max(timing.slew_x, timing.slew_x_n)
               for corner in CORNERS for timing in results[corner][sizing].timings.values())
    leakage = max(results[CORNERS[0]][sizing].leakage.values())
    cells += [f"{ps(skew):>6}", f"{ps(slew):>6}", f"{leakage * 1e12:>8.0f}"]
    print("  ".join(cells))


def print_header():
    names = ["MN1", "MP1", "MN2", "MP2", "MN3", "MP3"]
    cells = [f"{name:>5}" for name in names]
    cells += [f"{corner.name + ' ' + edge.tag:>6}" for corner in CORNERS for edge in EDGES]
    cells += [f"{'worst':>6}", f"{'slew':>6}", f"{'leak tt':>8}"]
    print("  ".join(cells))


def print_chosen(schematic, sizing, results):
    widths = sizing.widths
    first = sum(schematic.devices[name].width for name in FIRST_STAGE)
    print(f"\nchosen: {sizing.label} um")
    for inverter in (("MN2", "MP2"), ("MN3", "MP3")):
        total = sum(widths[name] for name in inverter)
        print(f"  {'/'.join(inverter)}: n + p = {total:.2f} um, {total / first:.3f} times the first stage's "
              f"{first:.2f} um")
    print(f"  {'corner':<16} {'edge':<8} {'A to X':>7} {'A to X_N':>9} {'skew':>6} {'slew X':>7} "
          f"{'slew X_N':>9}  (ps, slews 10 to 90%)")
    for corner in CORNERS:
        result = results[corner][sizing]
        for edge in EDGES:
            timing = result.timings[edge.name]
            print(f"  {corner.label:<16} {edge.name:<8} {ps(timing.delay_x):>7} {ps(timing.delay_x_n):>9} "
                  f"{ps(timing.skew):>6} {ps(timing.slew_x):>7} {ps(timing.slew_x_n):>9}")
    for corner in CORNERS:
        leakage = results[corner][sizing].leakage
        print(f"  leakage at {corner.label}: " +
              ", ".join(f"A={a} {leakage[a] * 1e12:.0f} pA" for a in (0, 1)))
    print("  CDL device lines:")
    for line in cdl_lines(schematic, sizing):
        print(f"    {line}")
    committed = {name: device.width for name, device in schematic.devices.items()}
    differing = [name for name, width in widths.items() if not math.isclose(committed[name], width)]
    if differing:
        print(f"  {CDL.relative_to(ROOT)} differs in {', '.join(differing)}")
    else:
        print(f"  {CDL.relative_to(ROOT)} holds these sizes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/s2d_skew_sweep.py", description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once, 1 to {JOBS}")
    parser.add_argument("--cross-check", action="store_true",
                        help="re-run the chosen sizing with meas statements at a finer step")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the runs already under build/s2d_sweep whose decks are unchanged")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")

    schematic = read_schematic()
    grid = sizings(schematic)
    runs = [Run(corner, number, tuple(grid[start:start + BATCH]))
            for corner in CORNERS for number, start in enumerate(range(0, len(grid), BATCH), 1)]
    print(f"{len(grid)} sizings at {len(CORNERS)} corners in {len(runs)} runs under "
          f"{SWEEP.relative_to(ROOT)}, {args.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda run: simulate(run, schematic, args.reuse), runs))
    results = {corner: {} for corner in CORNERS}
    for run in done:
        results[run.corner].update(measure(run))
    write_csv(SWEEP / "sweep.csv", results, grid)

    print(f"\n{CELL}: MN0/MP0 {'/'.join(f'{schematic.devices[n].width:g}' for n in FIRST_STAGE)} um, "
          f"output inverters within {RATIO_BAND:.0%} of e times it, {LOAD}F on X and X_N, "
          f"A ramp {RAMP * 1e12:g} ps")
    print("skew in ps (r: A rises, f: A falls) and its worst over both corners, the slowest output's "
          "10 to 90% time in ps, leakage in pA at tt (worse A)")
    print("\nleast worst skew for each pass gate")
    print_header()
    ranked = sorted(grid, key=lambda sizing: worst_over_corners(results, sizing)[0])
    for n in PASS_WIDTHS:
        for p in PASS_WIDTHS:
            print_row(next(s for s in ranked if (s.pass_nfet, s.pass_pfet) == (float(n), float(p))), results)
    print("\nleast worst skew over the grid")
    print_header()
    for sizing in ranked[:10]:
        print_row(sizing, results)
    print(f"full grid in {(SWEEP / 'sweep.csv').relative_to(ROOT)}")

    chosen = ranked[0]
    print_chosen(schematic, chosen, results)
    if args.cross_check:
        cross_check(schematic, chosen, results)
    return 0


def cross_check(schematic, sizing, results):
    """Re-run sizing at each corner with a time step four times finer and measure it with meas."""
    checks = [Run(corner, 0, (sizing,), step=STEP / 4, cross_check=True) for corner in CORNERS]
    print(f"\ncross-check: meas statements at a time step of {STEP / 4:g} s against the table at {STEP:g} s",
          flush=True)
    with ThreadPoolExecutor(max_workers=len(checks)) as pool:
        done = list(pool.map(lambda run: simulate(run, schematic), checks))
    print(f"  {'corner':<16} {'edge':<8} {'figure':<9} {'table':>7} {'meas':>7} {'diff':>6}  (ps)")
    largest = 0.0
    for run in done:
        again = meas_timings(run, 1)
        first = results[run.corner][sizing].timings
        for edge in EDGES:
            for figure in ("delay_x", "delay_x_n", "skew", "slew_x", "slew_x_n"):
                table, meas = getattr(first[edge.name], figure), getattr(again[edge.name], figure)
                largest = max(largest, abs(meas - table))
                print(f"  {run.corner.label:<16} {edge.name:<8} {figure:<9} {table * 1e12:>7.2f} "
                      f"{meas * 1e12:>7.2f} {(meas - table) * 1e12:>+6.2f}")
        print(f"  worst skew at {run.corner.label}: table {ps(worst_skew(first)[1])} ps, "
              f"meas {ps(worst_skew(again)[1])} ps")
    print(f"  largest difference {largest * 1e12:.2f} ps")


def command_line():
    try:
        return main()
    except (SweepError, flip.FlipError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
