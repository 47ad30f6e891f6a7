"""Skew sweep of itasc_s2d_1 on its schematic at tt, 25 C, 1.80 V and ss, 100 C, 1.60 V (DR2)."""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itasc import flip, skew, spice  # noqa: E402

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

# An output nfet must stay 0.19 um (licon.14) below the poly contact of its gate on track 4, also when a
# poly spacing of 0.30 um moves the devices in from the rails, and a pfet must fit the p row.
WIDEST = {"nfet": 1.10, "pfet": 1.00}    # um

# The sweep keeps the longer hold and run and the finer step that gave the figures in doc/cells.rst.
HOLD = 0.2e-9                # s, A at its first state
AFTER = 0.8e-9               # s, run after the ramp starts
STEP = 1e-12                 # s, largest time step
JOBS = 4                     # ngspice processes at once, at most
# Loading the combined models takes about 11 s, far longer than one cell's transient, so each deck
# carries a batch of sizings as copies of the cell. The copies share their time points, which moved no
# figure of the chosen sizing by more than 0.1 ps against a run of it alone (--cross-check).
BATCH = 25


class SweepError(RuntimeError):
    pass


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


def check_widths(schematic, sizing):
    """Every device of the schematic at sizing within the row's height, WIDEST."""
    widths = sizing.widths
    for device in schematic.devices.values():
        width = widths.get(device.name, device.width)
        if width > WIDEST[device.kind]:
            raise SweepError(f"{device.name}: W = {width:g} um is over {WIDEST[device.kind]} um, the row's "
                             f"height")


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


def deck(run, schematic):
    """The run's deck: the models at its corner and each sizing as its own copy of the schematic."""
    corner = run.corner
    header = spice.own(corner.name, corner.vdd, corner.temp, (), run.folder).header
    lines, cells = [*header], []
    for index, sizing in enumerate(run.sizings, 1):
        check_widths(schematic, sizing)
        name = f"{CELL}_{index}"
        lines += [f"* {index}: {sizing.label}", spice.subckt(schematic, sizing.widths, name)]
        cells.append((name, schematic.ports))
    title = f"{CELL} skew, {len(run.sizings)} sizings, {corner.label}"
    return skew.deck(title, lines, cells, corner.vdd, hold=HOLD, after=AFTER, step=run.step, quiescent=True,
                     measured=run.cross_check)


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
class Result:
    timings: dict            # {edge name: Timing}
    leakage: dict            # {A: supply current in A}

    @property
    def worst(self):
        return skew.worst_skew(self.timings)


def measure(run):
    """{sizing: Result} of the run."""
    results = {}
    for index, sizing in enumerate(run.sizings, 1):
        what = f"{run.corner.label}, {sizing.label}"
        timings = skew.table_timings(run.folder / skew.table(index), index, run.corner.vdd, what)
        results[sizing] = Result(timings, skew.leakage(run.folder, index))
    return results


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
            for edge in skew.EDGES:
                header += [f"{corner.name} {edge.name} {figure} (ps)"
                           for figure in ("A to X", "A to X_N", "skew", "slew X", "slew X_N")]
            header += [f"{corner.name} leakage A={a} (pA)" for a in (0, 1)]
        writer.writerow(header)
        for sizing in grid:
            widths = sizing.widths
            row = [f"{widths[name]:g}" for name in ("MN1", "MP1", "MN2", "MP2", "MN3", "MP3")]
            for corner in CORNERS:
                result = results[corner][sizing]
                for edge in skew.EDGES:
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
        cells += [f"{ps(result.timings[edge.name].skew):>6}" for edge in skew.EDGES]
    worst = worst_over_corners(results, sizing)[0]
    slew = max(max(timing.slew_x, timing.slew_x_n)
               for corner in CORNERS for timing in results[corner][sizing].timings.values())
    leakage = max(results[CORNERS[0]][sizing].leakage.values())
    cells += [f"{ps(worst):>6}", f"{ps(slew):>6}", f"{leakage * 1e12:>8.0f}"]
    print("  ".join(cells))


def print_header():
    names = ["MN1", "MP1", "MN2", "MP2", "MN3", "MP3"]
    cells = [f"{name:>5}" for name in names]
    cells += [f"{corner.name + ' ' + edge.tag:>6}" for corner in CORNERS for edge in skew.EDGES]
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
        for edge in skew.EDGES:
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

    schematic = spice.read_schematic(CDL, CELL)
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
          f"output inverters within {RATIO_BAND:.0%} of e times it, {skew.LOAD}F on X and X_N, "
          f"A ramp {skew.RAMP * 1e12:g} ps")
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
        again = skew.meas_timings(run.folder, 1)
        first = results[run.corner][sizing].timings
        for edge in skew.EDGES:
            for figure in ("delay_x", "delay_x_n", "skew", "slew_x", "slew_x_n"):
                table, meas = getattr(first[edge.name], figure), getattr(again[edge.name], figure)
                largest = max(largest, abs(meas - table))
                print(f"  {run.corner.label:<16} {edge.name:<8} {figure:<9} {table * 1e12:>7.2f} "
                      f"{meas * 1e12:>7.2f} {(meas - table) * 1e12:>+6.2f}")
        print(f"  worst skew at {run.corner.label}: table {ps(skew.worst_skew(first)[1])} ps, "
              f"meas {ps(skew.worst_skew(again)[1])} ps")
    print(f"  largest difference {largest * 1e12:.2f} ps")


def command_line():
    try:
        return main()
    except (SweepError, skew.SkewError, flip.FlipError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
