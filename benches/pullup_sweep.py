"""Pull-up sweep of a DCVS cell on its schematic at sf, 1.62 V, -40 C and 125 C (DR1)."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itasc import dcvs, flip, spice  # noqa: E402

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
JOBS = 4                     # ngspice processes at once, at most


@dataclass(frozen=True)
class Run:
    cell: str
    family: str
    width: str               # pull-ups, um
    inverter_pfet: str       # MP2 and MP3, um
    temp: int
    cross_check: bool = False

    @property
    def folder(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        tag = "crosscheck_" if self.cross_check else ""
        return SWEEP / self.cell / f"{tag}{self.family}_w{self.width}_t{temp}c"

    @property
    def widths(self):
        return {**{name: self.width for name in PULL_UPS}, **{name: self.inverter_pfet for name in INVERTER_PFETS}}

    @property
    def title(self):
        return (f"{self.cell} flip, family {self.family}: pull-ups {self.width} um, inverter pfets "
                f"{self.inverter_pfet} um, {CORNER}, {VDD} V, {self.temp} C")


def cdl(cell):
    return ROOT / "cells" / f"{cell}.cdl"


def schematic(cell):
    """The committed CDL, its pins checked against the cell's table."""
    found = spice.read_schematic(cdl(cell), cell)
    dcvs.check_ports(found.ports, cell, str(cdl(cell)))
    return found


def transitions(cell, ports):
    """One copy of the cell for each of its transitions."""
    return dcvs.copies((cell, ports, case) for case in dcvs.cases(cell))


def simulate(run, drawn, made):
    """Write the run's deck in a fresh folder and run ngspice on it. A cross-check run adds the second
    transient that dcvs measures with meas statements."""
    lines = [f".lib {spice.MODELS} {CORNER}", f".temp {run.temp}", spice.subckt(drawn, run.widths)]
    check_step = dcvs.CHECK_STEP if run.cross_check else None
    spice.run(run.folder, dcvs.deck(run.title, lines, made, VDD, step=dcvs.STEP, quiescent=True,
                                    check_step=check_step))
    return run


def transition(name):
    """A copy's transition without the cell's name, e.g. A rises, B = 0."""
    return name.split(": ", 1)[1]


def picoseconds(seconds):
    return f"{seconds * 1e12:.1f} ps"


def glitch_text(peak, back):
    text = f"{peak * 1e3:.0f} mV"
    return text if back is None else f"{text}, back in the band {picoseconds(back)} after the crossing"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/pullup_sweep.py", description=__doc__)
    parser.add_argument("--cell", required=True, choices=sorted(dcvs.CELLS), help="cell to sweep")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once, 1 to {JOBS}")
    parser.add_argument("--cross-check", action="store_true",
                        help="run the fastest point again with a meas transient at a finer step")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")
    cell, inputs = args.cell, dcvs.cell(args.cell).inputs

    drawn = schematic(cell)
    made = transitions(cell, drawn.ports)
    runs = [Run(cell, family, width, width if family == "a" else INVERTER_PFET_B, temp)
            for family in "ab" for width in WIDTHS for temp in TEMPS]
    print(f"{len(runs)} runs of {len(made)} transitions under {SWEEP / cell}, {args.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda run: simulate(run, drawn, made), runs))
    results = {run: dcvs.measure(run.folder, made, VDD)[cell] for run in done}
    by_point = {(run.family, run.width, run.temp): run for run in done}

    def result(family, width, temp):
        return results[by_point[(family, width, temp)]]

    # flip table
    print()
    print(f"{cell} flip at {CORNER}, {VDD} V, {dcvs.LOAD}F loads, step {dcvs.STEP * 1e12:g} ps; "
          f"family a: MP2/MP3 = pull-ups, family b: MP2/MP3 = {INVERTER_PFET_B} um")
    holding = sum(not copy.case.flips for copy in made)
    print(f"worst over the {len(made) - holding} transitions that flip X"
          + (f"; the {holding} that hold X are given by their largest glitch below" if holding else ""))
    header = ("family", "W (um)", *(f"flip at {temp} C" for temp in TEMPS))
    print(f"{header[0]:<7} {header[1]:>7}" + "".join(f" {text:>16}" for text in header[2:]))
    for family in "ab":
        for width in WIDTHS:
            texts = []
            for temp in TEMPS:
                worst = result(family, width, temp).worst
                texts.append(picoseconds(worst[1]) if worst else "never settles")
            print(f"{family:<7} {width:>7}" + "".join(f" {text:>16}" for text in texts))

    # each input, glitches, misses
    print(f"\nworst with {' / '.join(inputs)} switching{', the largest glitch where X holds,' if holding else ''} "
          f"and transitions that never settle")
    for run in done:
        found = results[run]
        sides = " / ".join(picoseconds(figure) if (figure := found.worst_of(side)) else "never settles"
                           for side in inputs)
        largest = found.largest_glitch
        held = f"; glitch {glitch_text(*largest[1])} ({transition(largest[0])})" if largest else ""
        never = f", never settles: {'; '.join(map(transition, found.never))}" if found.never else ""
        print(f"  {run.family} {run.width:>4} um {run.temp:>4} C: {sides}{held}{never}")

    # fastest width
    flipping = [width for width in WIDTHS if all(result("a", width, temp).worst for temp in TEMPS)]
    if not flipping:
        print("\nno width of family a flips at both temperatures")
        return 1

    def slower(width):
        return max((result("a", width, temp).worst[1], temp) for temp in TEMPS)

    best = min(flipping, key=lambda width: slower(width)[0])
    figure, temp = slower(best)
    name = result("a", best, temp).worst[0]
    print(f"\nfastest of family a: W = {best} um, {picoseconds(figure)} worst of the two temperatures "
          f"(at {temp} C, {transition(name)})")
    for each in TEMPS:
        # every copy starts at the operating point of its first state
        currents = {}
        for copy, current in dcvs.quiescent(by_point[("a", best, each)].folder, made).items():
            currents[copy.case.first] = max(currents.get(copy.case.first, current), current)
        states = ", ".join(f"{''.join(inputs)}={''.join(map(str, state))} {current * 1e9:.3g} nA"
                           for state, current in sorted(currents.items()))
        print(f"  quiescent supply current at {each} C: worst {max(currents.values()) * 1e9:.3g} nA ({states})")

    if args.cross_check:
        cross_check(by_point[("a", best, temp)], drawn, made)
    return 0


def cross_check(run, drawn, made):
    """Run the point again with dcvs's meas transient in the same deck, and set each transition's meas
    figure beside the one flip.py takes from the first transient."""
    check = replace(run, cross_check=True)
    print(f"\ncross-check of family {run.family}, W = {run.width} um, {run.temp} C: meas statements at a time "
          f"step of {dcvs.CHECK_STEP:g} s against flip.py at {dcvs.STEP:g} s ({check.folder.relative_to(ROOT)})",
          flush=True)
    simulate(check, drawn, made)
    result = dcvs.measure(check.folder, made, VDD)[run.cell]
    again = dcvs.meas_results(check.folder, made, VDD)

    width = max(len(copy.case.name) for copy in made)
    print(f"  {'transition':<{width}} {'bench':>10} {'meas':>10} {'diff':>8}")
    for copy in made:
        if copy.name in result.never:
            print(f"  {copy.case.name:<{width}} {'never settles':>10}")
            continue
        if copy.case.flips:
            first, scale, unit = result.figures[copy.name], 1e12, "ps"
        else:
            first, scale, unit = result.glitches[copy.name][0], 1e3, "mV"
        second = again[copy.name]
        change = f"{(second - first) / first:>+8.3%}" if first else f"{'':>8}"
        print(f"  {copy.case.name:<{width}} {first * scale:>7.2f} {unit} {second * scale:>7.2f} {unit} {change}")
    if result.worst is None:
        print("  no worst flip, as a transition never settles")
        return
    name, figure = result.worst
    value = flip.worst({copy.name: again[copy.name] for copy in made if copy.case.flips})[1]
    print(f"  worst flip: flip.py {figure * 1e12:.2f} ps ({transition(name)}), meas {value * 1e12:.2f} ps, "
          f"{(value - figure) / figure:+.3%}")


def command_line():
    try:
        return main()
    except (dcvs.DcvsError, flip.FlipError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
