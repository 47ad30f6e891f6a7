"""Pull-up sweep of itasc_dcvs_xor2_1 on its schematic at sf, 1.62 V, -40 C and 125 C (DR1)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itasc import flip  # noqa: E402

CELL = "itasc_dcvs_xor2_1"
CDL = ROOT / "cells" / f"{CELL}.cdl"
SWEEP = ROOT / "build" / "sweep"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"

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
# Junctions for the sweep only, in um and um2, because the combined models set .option scale=1.0u.
JUNCTION = 0.3               # um, diffusion length beside the gate, for AD, AS, PD and PS
LOAD = "5f"                  # on each output

HOLD = 2e-9                  # s, inputs at their first state
RAMP = 50e-12                # s, 0 to 100% of each ramp
AFTER = 3e-9                 # s, run after the ramp starts
STEP = 1e-12                 # s, largest time step
JOBS = 4                     # ngspice processes at once, at most

DEVICE = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)\s*$", re.IGNORECASE)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """One transition: the switching input, its edge, and the other input's level."""
    switching: str           # "A" or "B"
    rises: bool
    other: int               # 0 or 1

    @property
    def first(self):
        """(A, B) before the switch."""
        moving = 0 if self.rises else 1
        return (moving, self.other) if self.switching == "A" else (self.other, moving)

    @property
    def last(self):
        moving = 1 if self.rises else 0
        return (moving, self.other) if self.switching == "A" else (self.other, moving)

    @property
    def name(self):
        held = "B" if self.switching == "A" else "A"
        return f"{self.switching} {'rises' if self.rises else 'falls'}, {held} = {self.other}"

    @property
    def stem(self):
        held = "b" if self.switching == "A" else "a"
        return f"{self.switching.lower()}_{'rise' if self.rises else 'fall'}_{held}{self.other}"


CASES = tuple(Case(switching, rises, other) for switching in "AB" for rises in (True, False) for other in (0, 1))


@dataclass(frozen=True)
class Run:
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
        return SWEEP / f"{tag}{self.family}_w{self.width}_t{temp}c"


@dataclass(frozen=True)
class Result:
    run: Run
    figures: dict            # {transition name: flip time in s} over those that settle
    never: tuple             # names of the transitions that never settle

    @property
    def worst(self):
        """(transition name, flip time in s), or None if a transition never settles."""
        return None if self.never else flip.worst(self.figures)

    def worst_of(self, switching):
        """The longest flip time in s with input switching ("A" or "B"), or None if one never settles."""
        names = [case.name for case in CASES if case.switching == switching]
        return None if set(names) & set(self.never) else max(self.figures[name] for name in names)


def cell_subckt(widths):
    """The committed CDL as an ngspice subcircuit: each M device an X instance of the kit's subcircuit,
    widths overridden from {device: W in um}, and AD, AS, PD and PS added."""
    lines, seen = [], set()
    for number, line in enumerate(CDL.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.upper().startswith((".SUBCKT", ".ENDS")):
            lines.append(line)
            continue
        match = DEVICE.match(stripped)
        if not match:
            raise SweepError(f"{CDL} line {number}: not a device line this bench reads: {stripped}")
        name, d, g, s, b, model, width, length = match.groups()
        width = float(widths.get(name, width))
        if width < LEAST_WIDTH:
            raise SweepError(f"{name}: W = {width:g} um is below the models' least width {LEAST_WIDTH} um")
        area, perimeter = width * JUNCTION, 2 * (width + JUNCTION)
        lines.append(f"X{name} {d} {g} {s} {b} {model} W={width:g} L={length} "
                     f"AD={area:.6g} AS={area:.6g} PD={perimeter:.6g} PS={perimeter:.6g}")
        seen.add(name)
    if missing := sorted(set(widths) - seen):
        raise SweepError(f"{CDL}: no device {', '.join(missing)}")
    return "\n".join(lines)


def source(first, last):
    """An input at first (0 or 1) that ramps to last after HOLD, or stays."""
    a, b = first * VDD, last * VDD
    return f"{a:g}" if a == b else f"PWL(0 {a:g} {HOLD:g} {a:g} {HOLD + RAMP:g} {b:g})"


def vectors(index):
    return [f"v({node}{index})" for node in ("a", "an", "b", "bn", "x", "xn")]


def transition(case, index):
    a, b = case.last
    x = a ^ b
    pair = ("a", "an") if case.switching == "A" else ("b", "bn")
    return flip.Transition(
        name=case.name,
        pair=tuple(f"v({node}{index})" for node in pair),
        outputs=((f"v(x{index})", x * VDD), (f"v(xn{index})", (1 - x) * VDD)))


def measures(case, index):
    """meas statements for the cross-check: the pair's crossing and each output's last crossing of the
    edge of its final band."""
    a, b = case.last
    x = a ^ b
    pair = ("a", "an") if case.switching == "A" else ("b", "bn")
    lines = [f"meas tran cross{index} when v({pair[0]}{index})=v({pair[1]}{index})"]
    for node, high in (("x", x), ("xn", 1 - x)):
        edge = (1 - flip.BAND) * VDD if high else flip.BAND * VDD
        lines.append(f"meas tran settle_{node}{index} when v({node}{index})={edge:g} cross=last")
    return lines


def deck(run):
    widths = {device: run.width for device in PULL_UPS}
    widths.update({device: run.inverter_pfet for device in INVERTER_PFETS})
    stop = HOLD + AFTER
    lines = [
        f"{CELL} flip, family {run.family}: pull-ups {run.width} um, inverter pfets {run.inverter_pfet} um, "
        f"{CORNER}, {VDD} V, {run.temp} C",
        f".lib {MODELS} {CORNER}",
        f".temp {run.temp}",
        cell_subckt(widths),
    ]
    for index, case in enumerate(CASES, 1):
        (a0, b0), (a1, b1) = case.first, case.last
        lines += [
            f"* {index}: {case.name}",
            f"Vpwr{index} vpwr{index} 0 {VDD}",
            f"Va{index} a{index} 0 {source(a0, a1)}",
            f"Van{index} an{index} 0 {source(1 - a0, 1 - a1)}",
            f"Vb{index} b{index} 0 {source(b0, b1)}",
            f"Vbn{index} bn{index} 0 {source(1 - b0, 1 - b1)}",
            # pins A A_N B B_N VGND VNB VPB VPWR X X_N
            f"X{index} a{index} an{index} b{index} bn{index} 0 0 vpwr{index} vpwr{index} x{index} xn{index} "
            f"{CELL}",
            f"Cx{index} x{index} 0 {LOAD}",
            f"Cxn{index} xn{index} 0 {LOAD}",
        ]
    supplies = " ".join(f"i(vpwr{index})" for index in range(1, len(CASES) + 1))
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
    for index, case in enumerate(CASES, 1):
        lines.append(f"wrdata {case.stem}.txt {' '.join(vectors(index))}")
    if run.cross_check:
        names = []
        for index, case in enumerate(CASES, 1):
            statements = measures(case, index)
            lines += statements
            names += [statement.split()[2] for statement in statements]
        lines.append(f"print {' '.join(names)} > meas.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run):
    """Write the run's deck in a fresh folder and run ngspice on it."""
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    (run.folder / "deck.sp").write_text(deck(run))
    shutil.copyfile(SPINIT, run.folder / ".spiceinit")
    with (run.folder / "ngspice.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run.folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SweepError(f"{run.folder}: ngspice exited with {result.returncode}, see ngspice.log")
    return run


def quiescent(run):
    """{(A, B): worst supply current in A} from the operating point of each of the run's copies."""
    values = flip.read_print(run.folder / "quiescent.txt", f"{run.folder.name}: operating point")
    currents = {}
    for index, case in enumerate(CASES, 1):
        name = f"i(vpwr{index})"
        if name not in values:
            raise SweepError(f"{run.folder}/quiescent.txt: no {name}")
        currents[case.first] = max(currents.get(case.first, -values[name]), -values[name])
    return currents


def measure(run):
    """The run's flip times; a transition that never settles is listed as such, and anything else that
    can't be measured raises."""
    figures, never = {}, []
    for index, case in enumerate(CASES, 1):
        try:
            figures.update(flip.flips([(transition(case, index), run.folder / f"{case.stem}.txt")], VDD))
        except flip.NeverSettles:
            never.append(case.name)
    return Result(run, figures, tuple(never))


def meas_results(run):
    """{transition name: flip time in s} from the run's meas statements."""
    found = flip.read_print(run.folder / "meas.txt", f"{run.folder.name}: meas")
    figures = {}
    for index, case in enumerate(CASES, 1):
        names = [f"cross{index}", f"settle_x{index}", f"settle_xn{index}"]
        if missing := [name for name in names if name not in found]:
            raise SweepError(f"{case.name}: {run.folder}/meas.txt gives no {', '.join(missing)}")
        figures[case.name] = max(found[names[1]], found[names[2]]) - found[names[0]]
    return figures


def picoseconds(seconds):
    return f"{seconds * 1e12:.1f} ps"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/xor2_pullup_sweep.py", description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once, 1 to {JOBS}")
    parser.add_argument("--cross-check", action="store_true", help="re-measure one figure with meas")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must be 1 to {JOBS}")

    runs = [Run(family, width, width if family == "a" else INVERTER_PFET_B, temp)
            for family in "ab" for width in WIDTHS for temp in TEMPS]
    print(f"{len(runs)} runs under {SWEEP}, {args.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(simulate, runs))
    results = {(run.family, run.width, run.temp): measure(run) for run in done}

    print()
    print(f"{CELL} flip at {CORNER}, {VDD} V, {LOAD}F loads; family a: MP2/MP3 = pull-ups, "
          f"family b: MP2/MP3 = {INVERTER_PFET_B} um")
    header = ("family", "W (um)", *(f"flip at {temp} C" for temp in TEMPS))
    print(f"{header[0]:<7} {header[1]:>7}" + "".join(f" {cell:>16}" for cell in header[2:]))
    for family in "ab":
        for width in WIDTHS:
            cells = []
            for temp in TEMPS:
                worst = results[(family, width, temp)].worst
                cells.append(picoseconds(worst[1]) if worst else "never flips")
            print(f"{family:<7} {width:>7}" + "".join(f" {cell:>16}" for cell in cells))

    print("\nworst with A switching / with B switching, and transitions that never settle")
    for (family, width, temp), result in results.items():
        sides = " / ".join(picoseconds(figure) if (figure := result.worst_of(side)) else "never flips"
                           for side in "AB")
        never = f", never settles: {'; '.join(result.never)}" if result.never else ""
        print(f"  {family} {width:>4} um {temp:>4} C: {sides}{never}")

    flipping = [width for width in WIDTHS if all(results[("a", width, temp)].worst for temp in TEMPS)]
    if not flipping:
        print("\nno width of family a flips at both temperatures")
        return 1

    def slower(width):
        return max((results[("a", width, temp)].worst[1], temp) for temp in TEMPS)

    best = min(flipping, key=lambda width: slower(width)[0])
    figure, temp = slower(best)
    print(f"\nfastest of family a: W = {best} um, {picoseconds(figure)} worst of the two temperatures "
          f"(at {temp} C)")
    for each in TEMPS:
        currents = quiescent(results[("a", best, each)].run)
        states = ", ".join(f"AB={a}{b} {current * 1e9:.3g} nA" for (a, b), current in sorted(currents.items()))
        print(f"  quiescent supply current at {each} C: worst {max(currents.values()) * 1e9:.3g} nA ({states})")

    if args.cross_check:
        cross_check(results[("a", best, temp)])
    return 0


def cross_check(result):
    """Re-run the result's deck with a time step four times finer and measure each flip with meas."""
    run = result.run
    check = Run(run.family, run.width, run.inverter_pfet, run.temp, step=run.step / 4, cross_check=True)
    print(f"\ncross-check of family {run.family}, W = {run.width} um, {run.temp} C: meas statements at a time "
          f"step of {check.step:g} s against flip.py at {run.step:g} s ({check.folder.relative_to(ROOT)})",
          flush=True)
    simulate(check)
    again = meas_results(check)
    print(f"  {'transition':<16} {'flip.py':>10} {'meas':>10} {'diff':>8}")
    for case in CASES:
        first, second = result.figures[case.name], again[case.name]
        print(f"  {case.name:<16} {first * 1e12:>7.2f} ps {second * 1e12:>7.2f} ps "
              f"{(second - first) / first:>+8.3%}")
    name, figure = result.worst
    value = flip.worst(again)[1]
    print(f"  worst: flip.py {figure * 1e12:.2f} ps ({name}), meas {value * 1e12:.2f} ps, "
          f"{(value - figure) / figure:+.3%}")


def command_line():
    try:
        return main()
    except (SweepError, flip.FlipError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(command_line())
