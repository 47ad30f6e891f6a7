"""Pull-up sweep of a DCVS cell on its schematic at sf, 1.62 V, -40 C and 125 C (DR1)."""

import argparse
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itasc import flip, spice  # noqa: E402

SWEEP = ROOT / "build" / "sweep"

CORNER = "sf"
VDD = 1.62
TEMPS = (-40, 125)
WIDTHS = ("0.42", "0.5", "0.6", "0.7", "0.84", "1.0", "1.2", "1.5", "2.0")   # um, pull-ups
# Family a ties the inverter pfets to the pull-ups, because the layout puts each pull-up in one
# diffusion chain with an inverter pfet. Family b keeps them at 1.0 um for reference.
INVERTER_PFET_B = "1.0"                                                      # um, family b
PULL_UPS = ("MP0", "MP1")
INVERTER_PFETS = ("MP2", "MP3")
LEAST_WIDTH = 0.42           # um, the models have no bin below it (DR11)
LOAD = "5f"                  # on each output

HOLD = 2e-9                  # s, inputs at their first state
RAMP = 50e-12                # s, 0 to 100% of each ramp
AFTER = 3e-9                 # s, run after the ramp starts
STEP = 1e-12                 # s, largest time step
JOBS = 4                     # ngspice processes at once, at most

DEVICE = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)\s*$", re.IGNORECASE)
RAILS = ("VGND", "VNB", "VPB", "VPWR")
OUTPUTS = ("X", "X_N")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple            # in pin order, each with its complement NAME_N
    function: object         # X from the inputs' levels, given by name

    def output(self, state):
        """X for the inputs' levels in pin order."""
        x = self.function(**dict(zip(self.inputs, state)))
        if x not in (0, 1):
            raise SweepError(f"{self.name}: the function gives {x!r} for {state}, not 0 or 1")
        return int(x)


CELLS = {cell.name: cell for cell in (
    Cell("itasc_dcvs_xor2_1", ("A", "B"), lambda A, B: A ^ B),
    Cell("itasc_dcvs_ao21_1", ("C", "G", "P"), lambda C, G, P: G | (P & C)),
)}


@dataclass(frozen=True)
class Case:
    """One transition: the switching input, its edge and the other inputs' levels."""
    cell: Cell
    switching: str
    rises: bool
    others: tuple            # levels of the other inputs, in pin order

    @property
    def inputs(self):
        return self.cell.inputs

    def state(self, moving):
        levels = iter(self.others)
        return tuple(moving if name == self.switching else next(levels) for name in self.inputs)

    @property
    def first(self):
        """The inputs' levels before the switch, in pin order."""
        return self.state(0 if self.rises else 1)

    @property
    def last(self):
        return self.state(1 if self.rises else 0)

    @property
    def x_first(self):
        return self.cell.output(self.first)

    @property
    def x_last(self):
        return self.cell.output(self.last)

    @property
    def flips(self):
        return self.x_first != self.x_last

    @property
    def held(self):
        return tuple(name for name in self.inputs if name != self.switching)

    @property
    def name(self):
        levels = ", ".join(f"{name} = {level}" for name, level in zip(self.held, self.others))
        return f"{self.switching} {'rises' if self.rises else 'falls'}, {levels}"

    @property
    def stem(self):
        levels = "".join(f"{name.lower()}{level}" for name, level in zip(self.held, self.others))
        return f"{self.switching.lower()}_{'rise' if self.rises else 'fall'}_{levels}"


def cases(name):
    """Every transition of the named cell: each input switching, both edges, every state of the others."""
    try:
        cell = CELLS[name]
    except KeyError:
        raise SweepError(f"no cell {name} in the table, only {', '.join(sorted(CELLS))}") from None
    return tuple(Case(cell, switching, rises, others)
                 for switching in cell.inputs for rises in (True, False)
                 for others in itertools.product((0, 1), repeat=len(cell.inputs) - 1))


@dataclass(frozen=True)
class Run:
    cell: str
    family: str
    width: str               # pull-ups, um
    inverter_pfet: str       # MP2 and MP3, um
    temp: int
    step: float = STEP
    cross_check: bool = False

    @property
    def folder(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        tag = "crosscheck_" if self.cross_check else ""
        return SWEEP / self.cell / f"{tag}{self.family}_w{self.width}_t{temp}c"


@dataclass(frozen=True)
class Result:
    run: Run
    figures: dict            # {transition name: flip time in s} over those that flip and settle
    glitches: dict           # {transition name: (peak in V, time back in the band in s or None)} over the rest
    never: tuple             # names of the transitions whose outputs end outside their bands

    @property
    def worst(self):
        """(transition name, flip time in s), or None if a transition never settles."""
        return None if self.never else flip.worst(self.figures)

    def worst_of(self, switching):
        """The longest flip time in s with that input switching, or None if one of its transitions never
        settles."""
        names = [name for name in self.figures if name.startswith(f"{switching} ")]
        if any(name.startswith(f"{switching} ") for name in self.never) or not names:
            return None
        return max(self.figures[name] for name in names)

    @property
    def largest_glitch(self):
        """(transition name, (peak, back)) with the largest peak, or None if every transition flips."""
        if not self.glitches:
            return None
        return max(self.glitches.items(), key=lambda item: item[1][0])


def cdl(cell):
    return ROOT / "cells" / f"{cell}.cdl"


def pins(cell):
    """The subcircuit's pins in order, checked against the cell's inputs in the table."""
    path = cdl(cell)
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == ".SUBCKT":
            if fields[1:2] != [cell]:
                raise SweepError(f"{path}: the subcircuit is {' '.join(fields[1:2])}, not {cell}")
            found = tuple(fields[2:])
            break
    else:
        raise SweepError(f"{path}: no .SUBCKT line")
    expected = {*RAILS, *OUTPUTS, *CELLS[cell].inputs, *(f"{name}_N" for name in CELLS[cell].inputs)}
    if set(found) != expected or len(found) != len(expected):
        raise SweepError(f"{path}: pins {' '.join(found)}, where the table gives {' '.join(sorted(expected))}")
    return found


def node(pin, index):
    if pin in ("VGND", "VNB"):
        return "0"
    if pin in ("VPB", "VPWR"):
        return f"vpwr{index}"
    return f"{pin.lower().replace('_n', 'n')}{index}"


def cell_subckt(cell, widths):
    """The committed CDL as an ngspice subcircuit: each M device an X instance of the kit's subcircuit,
    widths overridden from {device: W in um}, and AD, AS, PD and PS added."""
    path = cdl(cell)
    lines, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.upper().startswith((".SUBCKT", ".ENDS")):
            lines.append(line)
            continue
        match = DEVICE.match(stripped)
        if not match:
            raise SweepError(f"{path} line {number}: not a device line this bench reads: {stripped}")
        name, d, g, s, b, model, width, length = match.groups()
        width = float(widths.get(name, width))
        if width < LEAST_WIDTH:
            raise SweepError(f"{name}: W = {width:g} um is below the models' least width {LEAST_WIDTH} um")
        lines.append(spice.device(name, (d, g, s, b), model, width, length))
        seen.add(name)
    if missing := sorted(set(widths) - seen):
        raise SweepError(f"{path}: no device {', '.join(missing)}")
    return "\n".join(lines)


def source(first, last):
    """An input at first (0 or 1) that ramps to last after HOLD, or stays."""
    a, b = first * VDD, last * VDD
    return f"{a:g}" if a == b else f"PWL(0 {a:g} {HOLD:g} {a:g} {HOLD + RAMP:g} {b:g})"


def vectors(case, index):
    names = [f"{name.lower()}{suffix}" for name in case.inputs for suffix in ("", "n")] + ["x", "xn"]
    return [f"v({name}{index})" for name in names]


def pair(case, index):
    return tuple(f"v({case.switching.lower()}{suffix}{index})" for suffix in ("", "n"))


def rails(case, index):
    """(vector, final rail in V) for X and X_N."""
    return ((f"v(x{index})", case.x_last * VDD), (f"v(xn{index})", (1 - case.x_last) * VDD))


def transition(case, index):
    return flip.Transition(name=case.name, pair=pair(case, index), outputs=rails(case, index))


def glitch(case, index, path):
    """(peak, back) of a transition whose outputs hold: the largest distance in V of either output from its
    rail once the ramp starts, and the time in s from the pair's crossing until both are within the band
    again, or None if they never leave it."""
    table = flip.read_table(path, case.name)
    time = flip.vector(table, "time", case.name)
    signal, complement = (flip.vector(table, name, case.name) for name in pair(case, index))
    start = flip.crossing(time, [a - b for a, b in zip(signal, complement)], 0.0,
                          f"{case.name}: input pair {' and '.join(pair(case, index))}")
    band = flip.BAND * VDD
    peak, settled = 0.0, []
    for name, rail in rails(case, index):
        values = flip.vector(table, name, case.name)
        distance = max(abs(value - rail) for t, value in zip(time, values) if t >= HOLD)
        peak = max(peak, distance)
        if distance > band:
            settled.append(flip.settling(time, values, rail, band, f"{case.name}: output {name}", HOLD))
    return peak, (max(settled) - start if settled else None)


def measures(case, index):
    """meas statements for the cross-check. A flip gives the pair's crossing and each output's last
    crossing of the edge of its final band, and a held transition each output's least and greatest value."""
    if not case.flips:
        return [f"meas tran {kind}_{name[2:-1]} {kind} {name} from={HOLD:g} to={HOLD + AFTER:g}"
                for name, _ in rails(case, index) for kind in ("min", "max")]
    first, second = pair(case, index)
    lines = [f"meas tran cross{index} when {first}={second}"]
    for name, rail in rails(case, index):
        edge = rail - flip.BAND * VDD if rail else flip.BAND * VDD
        lines.append(f"meas tran settle_{name[2:-1]} when {name}={edge:g} cross=last")
    return lines


def deck(run):
    order = pins(run.cell)
    widths = {device: run.width for device in PULL_UPS}
    widths.update({device: run.inverter_pfet for device in INVERTER_PFETS})
    stop = HOLD + AFTER
    lines = [
        f"{run.cell} flip, family {run.family}: pull-ups {run.width} um, inverter pfets {run.inverter_pfet} um, "
        f"{CORNER}, {VDD} V, {run.temp} C",
        f".lib {spice.MODELS} {CORNER}",
        f".temp {run.temp}",
        cell_subckt(run.cell, widths),
    ]
    every = cases(run.cell)
    for index, case in enumerate(every, 1):
        lines += [f"* {index}: {case.name}", f"Vpwr{index} vpwr{index} 0 {VDD}"]
        for name, first, last in zip(case.inputs, case.first, case.last):
            name = name.lower()
            lines += [f"V{name}{index} {name}{index} 0 {source(first, last)}",
                      f"V{name}n{index} {name}n{index} 0 {source(1 - first, 1 - last)}"]
        lines += [
            f"X{index} {' '.join(node(pin, index) for pin in order)} {run.cell}",
            f"Cx{index} x{index} 0 {LOAD}",
            f"Cxn{index} xn{index} 0 {LOAD}",
        ]
    supplies = " ".join(f"i(vpwr{index})" for index in range(1, len(every) + 1))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        f"print {supplies} > quiescent.txt",
        f"tran {run.step:g} {stop:g} 0 {run.step:g}",
    ]
    for index, case in enumerate(every, 1):
        lines.append(f"wrdata {case.stem}.txt {' '.join(vectors(case, index))}")
    if run.cross_check:
        names = []
        for index, case in enumerate(every, 1):
            statements = measures(case, index)
            lines += statements
            names += [statement.split()[2] for statement in statements]
        lines.append(f"print {' '.join(names)} > meas.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run):
    """Write the run's deck in a fresh folder and run ngspice on it."""
    spice.run(run.folder, deck(run))
    return run


def quiescent(run):
    """{input levels: worst supply current in A} from the operating point of each of the run's copies."""
    values = flip.read_print(run.folder / "quiescent.txt", f"{run.folder.name}: operating point")
    currents = {}
    for index, case in enumerate(cases(run.cell), 1):
        name = f"i(vpwr{index})"
        if name not in values:
            raise SweepError(f"{run.folder}/quiescent.txt: no {name}")
        currents[case.first] = max(currents.get(case.first, -values[name]), -values[name])
    return currents


def measure(run):
    """The run's flip times and glitches. A transition whose outputs end outside their bands is listed as
    such, and anything else that can't be measured raises."""
    figures, glitches, never = {}, {}, []
    for index, case in enumerate(cases(run.cell), 1):
        path = run.folder / f"{case.stem}.txt"
        try:
            if case.flips:
                figures.update(flip.flips([(transition(case, index), path)], VDD))
            else:
                glitches[case.name] = glitch(case, index, path)
        except flip.NeverSettles:
            never.append(case.name)
    return Result(run, figures, glitches, tuple(never))


def meas_results(run):
    """{transition name: flip time in s, or peak in V if its outputs hold} from the run's meas statements."""
    found = flip.read_print(run.folder / "meas.txt", f"{run.folder.name}: meas")
    figures = {}
    for index, case in enumerate(cases(run.cell), 1):
        names = [statement.split()[2] for statement in measures(case, index)]
        if missing := [name for name in names if name not in found]:
            raise SweepError(f"{case.name}: {run.folder}/meas.txt gives no {', '.join(missing)}")
        if case.flips:
            figures[case.name] = max(found[names[1]], found[names[2]]) - found[names[0]]
        else:
            extremes = zip(names, [rail for _, rail in rails(case, index) for _ in range(2)])
            figures[case.name] = max(abs(found[name] - rail) for name, rail in extremes)
    return figures


def picoseconds(seconds):
    return f"{seconds * 1e12:.1f} ps"


def describe(peak, back):
    text = f"{peak * 1e3:.0f} mV"
    return text if back is None else f"{text}, back in the band {picoseconds(back)} after the crossing"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/pullup_sweep.py", description=__doc__)
    parser.add_argument("--cell", required=True, choices=sorted(CELLS), help="cell to sweep")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once, 1 to {JOBS}")
    parser.add_argument("--cross-check", action="store_true", help="re-measure one point with meas")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    cell, inputs = args.cell, CELLS[args.cell].inputs

    runs = [Run(cell, family, width, width if family == "a" else INVERTER_PFET_B, temp)
            for family in "ab" for width in WIDTHS for temp in TEMPS]
    every = cases(cell)
    print(f"{len(runs)} runs of {len(every)} transitions under {SWEEP / cell}, {args.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(simulate, runs))
    results = {(run.family, run.width, run.temp): measure(run) for run in done}

    print()
    print(f"{cell} flip at {CORNER}, {VDD} V, {LOAD}F loads; family a: MP2/MP3 = pull-ups, "
          f"family b: MP2/MP3 = {INVERTER_PFET_B} um")
    holding = sum(not case.flips for case in every)
    print(f"worst over the {len(every) - holding} transitions that flip X"
          + (f"; the {holding} that hold X are given by their largest glitch below" if holding else ""))
    header = ("family", "W (um)", *(f"flip at {temp} C" for temp in TEMPS))
    print(f"{header[0]:<7} {header[1]:>7}" + "".join(f" {text:>16}" for text in header[2:]))
    for family in "ab":
        for width in WIDTHS:
            texts = []
            for temp in TEMPS:
                worst = results[(family, width, temp)].worst
                texts.append(picoseconds(worst[1]) if worst else "never settles")
            print(f"{family:<7} {width:>7}" + "".join(f" {text:>16}" for text in texts))

    print(f"\nworst with {' / '.join(inputs)} switching{', the largest glitch where X holds,' if holding else ''} "
          f"and transitions that never settle")
    for (family, width, temp), result in results.items():
        sides = " / ".join(picoseconds(figure) if (figure := result.worst_of(side)) else "never settles"
                           for side in inputs)
        largest = result.largest_glitch
        held = f"; glitch {describe(*largest[1])} ({largest[0]})" if largest else ""
        never = f", never settles: {'; '.join(result.never)}" if result.never else ""
        print(f"  {family} {width:>4} um {temp:>4} C: {sides}{held}{never}")

    flipping = [width for width in WIDTHS if all(results[("a", width, temp)].worst for temp in TEMPS)]
    if not flipping:
        print("\nno width of family a flips at both temperatures")
        return 1

    def slower(width):
        return max((results[("a", width, temp)].worst[1], temp) for temp in TEMPS)

    best = min(flipping, key=lambda width: slower(width)[0])
    figure, temp = slower(best)
    name = results[("a", best, temp)].worst[0]
    print(f"\nfastest of family a: W = {best} um, {picoseconds(figure)} worst of the two temperatures "
          f"(at {temp} C, {name})")
    for each in TEMPS:
        currents = quiescent(results[("a", best, each)].run)
        states = ", ".join(f"{''.join(inputs)}={''.join(map(str, state))} {current * 1e9:.3g} nA"
                           for state, current in sorted(currents.items()))
        print(f"  quiescent supply current at {each} C: worst {max(currents.values()) * 1e9:.3g} nA ({states})")

    if args.cross_check:
        cross_check(results[("a", best, temp)])
    return 0


def cross_check(result):
    """Re-run the result's deck with a time step four times finer and measure each transition with meas."""
    run = result.run
    check = Run(run.cell, run.family, run.width, run.inverter_pfet, run.temp, step=run.step / 4,
                cross_check=True)
    print(f"\ncross-check of family {run.family}, W = {run.width} um, {run.temp} C: meas statements at a time "
          f"step of {check.step:g} s against flip.py at {run.step:g} s ({check.folder.relative_to(ROOT)})",
          flush=True)
    simulate(check)
    again = meas_results(check)
    every = cases(run.cell)
    width = max(len(case.name) for case in every)
    print(f"  {'transition':<{width}} {'bench':>10} {'meas':>10} {'diff':>8}")
    for case in every:
        if case.flips:
            first, second, scale, unit = result.figures[case.name], again[case.name], 1e12, "ps"
        else:
            first, second, scale, unit = result.glitches[case.name][0], again[case.name], 1e3, "mV"
        change = f"{(second - first) / first:>+8.3%}" if first else f"{'':>8}"
        print(f"  {case.name:<{width}} {first * scale:>7.2f} {unit} {second * scale:>7.2f} {unit} {change}")
    name, figure = result.worst
    value = flip.worst({case.name: again[case.name] for case in every if case.flips})[1]
    print(f"  worst flip: flip.py {figure * 1e12:.2f} ps ({name}), meas {value * 1e12:.2f} ps, "
          f"{(value - figure) / figure:+.3%}")


def command_line():
    try:
        return main()
    except (SweepError, flip.FlipError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
