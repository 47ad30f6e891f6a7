"""Sizing sweep of the DCVS cells and the s2d on their extracted netlists, and the choice of a point.

    python3 -m itasc.sizing [--cells xor2 ao21 s2d] [--workers N] [--out build/sizing]
    python3 -m itasc.sizing --choose build/sizing
"""

import argparse
import csv
import itertools
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from itasc import chain, dcvs, flip, lone, margin, resistance, skew, spice

ROOT = Path(__file__).resolve().parent.parent
BUILD_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
COPIED = ("itasc", "cells", "signoff", "lef")
CONFIG = "signoff/itasc.toml"

CELLS = {"xor2": "itasc_dcvs_xor2_1", "ao21": "itasc_dcvs_ao21_1", "s2d": "itasc_s2d_1"}

# DCVS grid: the model of the six tree nfets, whose width stays TREE_WIDTH, then W in um of the pull-ups,
# the output inverters' nfets and their pfets, both inverters alike
TREE = ("MN0", "MN1", "MN2", "MN3", "MN4", "MN5")
TREE_WIDTH = 0.84
MODELS = {"svt": "sky130_fd_pr__nfet_01v8", "lvt": "sky130_fd_pr__nfet_01v8_lvt"}
DCVS_GRID = {
    "tree": ("svt", "lvt"),
    "pull_up": (0.42, 0.52, 0.64, 0.84, 1.0),
    "output_nfet": (0.52, 0.74, 1.0),
    "output_pfet": (0.64, 0.84, 1.0),
}
DCVS_DEVICES = {"tree": TREE, "pull_up": ("MP0", "MP1"), "output_nfet": ("MN6", "MN7"),
                "output_pfet": ("MP2", "MP3")}

# s2d grid, W in um: the first stage and the always-on pass gate as (nfet, pfet), both output inverters
# alike. Today's sizes are the first entries of the first two and 1.10 and 0.96 um. The s2d's layout takes
# output nfets up to 1.15 um, where the npc of its poly contacts reaches licon.4.
S2D_GRID = {
    "first_stage": ((0.42, 0.42), (0.42, 0.64), (0.42, 0.84), (0.52, 0.84), (0.52, 1.0)),
    "pass_gate": ((0.42, 0.42), (0.52, 0.52), (0.64, 0.64)),
    "output_nfet": (0.84, 1.1, 1.15),
    "output_pfet": (0.74, 0.84, 0.96, 1.0),
}
S2D_DEVICES = {"first_stage": ("MN0", "MP0"), "pass_gate": ("MN1", "MP1"), "output_nfet": ("MN2", "MN3"),
               "output_pfet": ("MP2", "MP3")}

# The models have no bin under 0.42 um, and an nfet can be at most as wide as the n row's room.
LEAST_WIDTH = spice.LEAST_WIDTH
WIDEST = {"nfet": 1.34, "pfet": 1.0}

# corners as (process, V, C)
TT = ("tt", 1.8, 25)
FLIPS = {"flip_sf_m40_ps": ("sf", 1.62, -40), "flip_sf_125_ps": ("sf", 1.62, 125),
         "flip_fs_m40_ps": ("fs", 1.62, -40), "flip_fs_125_ps": ("fs", 1.62, 125)}
QUIESCENTS = {"quiescent_sf_na": ("sf", 1.62, 125), "quiescent_fs_na": ("fs", 1.62, 125)}
SKEWS = {"tt": TT, "ss": ("ss", 1.6, 100)}

# choice
FLIP_LIMIT = 480.0           # ps, each of the four flips
# nA, at 1.62 V and 125 C. At fs the off pfets leak 60 nA even at the grid's narrowest pull-ups and
# output pfets, so the limit there is a tenth under the row's 100 nA rather than half of it.
QUIESCENT_LIMITS = {"quiescent_sf_na": 50.0, "quiescent_fs_na": 90.0}
NEAR = 0.03                  # share of the least in-context delay within which energy decides
SKEW_LIMIT = 30.0            # ps, at tt and at ss

# CSV columns after the point's number, label and settings
FIGURES = {
    "dcvs": ("chain_ps", "lone_ps", "energy_fj", "energy_worst_fj", "leakage_mean_nw", "leakage_worst_nw",
             *FLIPS, *QUIESCENTS),
    "s2d": ("skew_tt_ps", "delay_tt_ps", "skew_ss_ps", "delay_ss_ps"),
}
DESCRIPTIONS = {
    "dcvs": ("chain_worst", "lone_worst", "energy_worst", "leakage_worst",
             *(name.replace("_na", "_worst") for name in QUIESCENTS)),
    "s2d": ("skew_tt_worst", "skew_ss_worst"),
}
RULED = {
    "dcvs": ("chain_ps", "energy_fj", *FLIPS, *QUIESCENTS),
    "s2d": ("skew_tt_ps", "delay_tt_ps", "skew_ss_ps"),
}

ERRORS = (spice.SpiceError, flip.FlipError, dcvs.DcvsError, chain.ChainError, skew.SkewError, lone.LoneError)


class SizingError(RuntimeError):
    pass


def kind(cell):
    return "s2d" if cell == "s2d" else "dcvs"


def grid(cell):
    return S2D_GRID if cell == "s2d" else DCVS_GRID


def devices(cell):
    return S2D_DEVICES if cell == "s2d" else DCVS_DEVICES


def text(value):
    if isinstance(value, tuple):
        return "/".join(text(each) for each in value)
    return f"{value:.2f}" if isinstance(value, float) else str(value)


@dataclass(frozen=True)
class Point:
    cell: str                # xor2, ao21 or s2d
    number: int              # from 1, in the grid's order
    settings: tuple          # (column, value) in the grid's order

    @property
    def name(self):
        return CELLS[self.cell]

    @property
    def columns(self):
        return {"point": str(self.number), "label": self.label,
                **{column: text(value) for column, value in self.settings}}

    @property
    def label(self):
        values = dict(self.settings)
        if self.cell == "s2d":
            return (f"s2d first {text(values['first_stage'])} pass {text(values['pass_gate'])} "
                    f"on {text(values['output_nfet'])} op {text(values['output_pfet'])}")
        return (f"{self.cell} {values['tree']} pu {text(values['pull_up'])} on {text(values['output_nfet'])} "
                f"op {text(values['output_pfet'])}")

    @property
    def edits(self):
        """{device: (model or None to keep it, W in um)}."""
        found = {}
        for column, value in self.settings:
            names = devices(self.cell)[column]
            if column == "tree":
                found.update({name: (MODELS[value], TREE_WIDTH) for name in names})
            elif isinstance(value, tuple):
                found.update({name: (None, width) for name, width in zip(names, value, strict=True)})
            else:
                found.update({name: (None, value) for name in names})
        return found


def points(cell):
    table = grid(cell)
    return [Point(cell, number, tuple(zip(table, values)))
            for number, values in enumerate(itertools.product(*table.values()), 1)]


def today(cell):
    """The grid point of the committed CDL's sizes, or None."""
    drawn = spice.read_schematic(ROOT / "cells" / f"{CELLS[cell]}.cdl", CELLS[cell]).devices
    for point in points(cell):
        if all(name in drawn and (model or drawn[name].model) == drawn[name].model
               and math.isclose(width, drawn[name].width) for name, (model, width) in point.edits.items()):
            return point
    return None


# CDL

def edit_line(line, model, width, where):
    """A CDL device line with its model (unless None) and W replaced, all else as it was."""
    parts = re.split(r"(\s+)", line)
    words = parts[0::2]
    if len(words) < 6:
        raise SizingError(f"{where}: not a device line with a model")
    found = [index for index, word in enumerate(words) if index > 5 and word.lower().startswith("w=")]
    if len(found) != 1:
        raise SizingError(f"{where}: expected one W= on the line")
    new = model or words[5]
    device_kind = "pfet" if "pfet" in new.lower() else "nfet"
    if not LEAST_WIDTH <= width <= WIDEST[device_kind]:
        raise SizingError(f"{where}: W = {width:g} um is outside {LEAST_WIDTH:g} to {WIDEST[device_kind]:g} um "
                          f"for an {device_kind}")
    parts[10] = new
    parts[2 * found[0]] = f"W={width:.2f}"
    return "".join(parts)


def edit_cdl(text, cell, edits):
    """The CDL text with the model and W of each device of edits {device: (model or None, W in um)} set
    on its line in cell's subcircuit."""
    lines = text.splitlines(keepends=True)
    done = set()
    for index, words in spice.subckt_body(lines, cell):
        if words[0] not in edits:
            continue
        if words[0] in done:
            raise SizingError(f"{cell}: {words[0]} is in the CDL twice")
        lines[index] = edit_line(lines[index], *edits[words[0]], f"{cell}: {words[0]}")
        done.add(words[0])
    if missing := sorted(set(edits) - done):
        raise SizingError(f"{cell}: the CDL has no device {', '.join(missing)}")
    return "".join(lines)


def widths_by_model(pairs):
    """{model: total W in nm} of (model, W in um, count) entries."""
    totals = Counter()
    for model, width, count in pairs:
        totals[model.lower()] += round(width * 1000) * count
    return dict(totals)


def extracted(path, cell):
    """{model: total W in nm} of the fets in cell's extracted subcircuit."""
    entries = []
    for _, words in spice.subckt_body(spice.read(path).splitlines(), cell):
        if words[0].lower()[0] in "xm" and len(words) > 5 and "fet" in words[5]:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            try:
                entries.append((words[5], float(sizes["w"]), int(float(sizes.get("m", "1")))))
            except (KeyError, ValueError):
                raise SizingError(f"{path}: {words[0]} has no readable w or m") from None
    return widths_by_model(entries)


def check_extracted(netlist, cdl, cell):
    """Refuse an extracted netlist whose fets differ in model or total width from the CDL's, as when a
    model is drawn as another."""
    schematic = spice.read_schematic(cdl, cell)
    drawn = widths_by_model((each.model, each.width, each.fingers)
                            for each in schematic.devices.values())
    found = extracted(netlist, cell)
    if found != drawn:
        differing = ", ".join(f"{model} {found.get(model, 0) / 1000:g} um where the CDL has "
                              f"{drawn.get(model, 0) / 1000:g} um" for model in sorted(set(found) | set(drawn))
                              if found.get(model) != drawn.get(model))
        raise SizingError(f"the extracted netlist differs from the CDL: {differing}")


# one point in a worker's copy

def copy_project(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in COPIED:
        shutil.rmtree(folder / name, ignore_errors=True)
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))


def environment():
    return {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", str(spice.PDK_ROOT))}


def step(command, folder, log, what):
    """Run a tool in the copy with its output kept in log. A failure raises with the last line of its
    error output, or of its output if that is empty."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment(),
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SizingError(f"{what}: {command[0]} is not there") from None
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        lines = [line.strip() for line in (result.stderr.strip() or result.stdout).splitlines() if line.strip()]
        reason = lines[-1].removeprefix("itasc.build: ") if lines else f"exit {result.returncode}"
        raise SizingError(f"{what}: {reason}")


def netlist_of(point, folder, committed):
    """Write the point's CDL into the copy, build and extract the cell, and return its netlist."""
    name = point.name
    cdl = folder / "cells" / f"{name}.cdl"
    cdl.write_text(edit_cdl(committed, name, point.edits))
    gds = folder / "build" / "gds" / f"{name}.gds"
    netlist = folder / "netlists" / f"{name}.spice"
    for stale in (gds, netlist):
        stale.unlink(missing_ok=True)

    logs = folder / "logs"
    step([str(BUILD_PYTHON), "-m", "itasc.build", name, "--out", str(folder / "build")], folder,
         logs / "build.log", "refused by the build")
    step(["signoff", "extract", CONFIG, name, "--to", str(folder / "netlists"), "--out", str(folder / "extract"),
          "-j", "1"], folder, logs / "extract.log", "extraction failed")
    if not netlist.is_file():
        raise SizingError(f"extraction wrote no {netlist}")
    check_extracted(netlist, cdl, name)
    return netlist


class Figures:
    """A point's figures as CSV text, with a note for each that is missing."""

    def __init__(self):
        self.row, self.notes = {}, []

    def attempt(self, what, measure):
        try:
            return measure()
        except ERRORS as error:
            self.notes.append(f"{what}: {error}")
            return None

    def ps(self, column, seconds):
        self.row[column] = f"{seconds * 1e12:.2f}"

    def scaled(self, column, value, scale):
        self.row[column] = f"{value * scale:.4g}"


def own(process, vdd, temp, netlist, folder):
    return spice.own(process, vdd, temp, [netlist], folder / f"{process}_{temp:g}")


def measure_dcvs(point, netlist, runs, figures, out):
    name = point.name

    # chain and lone at tt
    found = figures.attempt("chain", lambda: chain.chain_bench(own(*TT, netlist, runs / "chain"), [name], out,
                                                               jobs=1, drivers=[name]))
    if found is not None:
        if (name, name) in found:
            figures.ps("chain_ps", found[(name, name)].delay[1])
            figures.row["chain_worst"] = found[(name, name)].delay[0]
        else:
            figures.notes.append("chain: an output never settles")

    found = figures.attempt("lone", lambda: lone.lone_bench(own(*TT, netlist, runs / "lone"), [name], out, jobs=1))
    if found is not None:
        if name in found:
            result = found[name]
            figures.ps("lone_ps", result.delay[1])
            figures.row["lone_worst"] = result.delay[0]
            figures.scaled("energy_fj", result.energy, 1e15)
            figures.scaled("energy_worst_fj", result.energy_worst[1], 1e15)
            figures.row["energy_worst"] = result.energy_worst[0]
        else:
            figures.notes.append("lone: an arc never settles")

    found = figures.attempt("leakage", lambda: lone.leakage_bench(own(*TT, netlist, runs / "leakage"), [name], out))
    if found is not None:
        figures.scaled("leakage_mean_nw", found[name].mean, 1e9)
        figures.scaled("leakage_worst_nw", found[name].worst[1], 1e9)
        figures.row["leakage_worst"] = found[name].worst[0]

    # flip and quiescent current at sf and fs
    for column, (process, vdd, temp) in FLIPS.items():
        what = f"flip at {process}, {temp:g} C"
        found = figures.attempt(what, lambda: margin.flip_bench(own(process, vdd, temp, netlist, runs / "flip"),
                                                                [name], out))
        if found is None:
            continue
        if found[name].worst is None:
            figures.notes.append(f"{what}: never settles in {'; '.join(found[name].never)}")
        else:
            figures.ps(column, found[name].worst[1])

    for column, (process, vdd, temp) in QUIESCENTS.items():
        found = figures.attempt(f"quiescent at {process}", lambda: margin.quiescent_bench(
            own(process, vdd, temp, netlist, runs / "quiescent"), [name], out))
        if found is not None:
            copy, current = max(found.items(), key=lambda item: item[1])
            figures.scaled(column, current, 1e9)
            figures.row[column.replace("_na", "_worst")] = dcvs.describe(name, copy.state)

    # resistance of the tree's connections
    try:
        for label, ohms in resistance.connections(netlist, name).items():
            figures.row[f"r_{label.replace(' ', '_')}_ohm"] = f"{ohms:.4g}"
    except resistance.ResistanceError as error:
        figures.notes.append(f"resistance: {error}")


def measure_s2d(point, netlist, runs, figures, out):
    name = point.name
    for label, (process, vdd, temp) in SKEWS.items():
        found = figures.attempt(f"skew at {label}", lambda: skew.skew_bench(
            own(process, vdd, temp, netlist, runs / "skew"), [name], out))
        if found is None:
            continue
        timings = found[name]
        edge, figure = skew.worst_skew(timings)
        figures.ps(f"skew_{label}_ps", figure)
        figures.row[f"skew_{label}_worst"] = edge
        figures.ps(f"delay_{label}_ps", max(max(each.delay_x, each.delay_x_n) for each in timings.values()))


def run_point(point, folder, committed):
    """The point's CSV row, with its figures or the reasons they are missing."""
    start = time.monotonic()
    figures = Figures()
    try:
        netlist = netlist_of(point, folder, committed)
    except (SizingError, spice.SpiceError) as error:
        figures.notes.append(str(error))
    else:
        printed = []
        measure = measure_s2d if point.cell == "s2d" else measure_dcvs
        measure(point, netlist, folder / "runs", figures, printed.append)
        (folder / "logs" / "benches.txt").write_text("".join(f"{line}\n" for line in printed))
    note = "; ".join(" ".join(each.split()) for each in figures.notes)
    return {**point.columns, **figures.row, "seconds": f"{time.monotonic() - start:.0f}", "note": note}


def progress(row, cell):
    def value(column, unit="", digits=1):
        return f"{float(row[column]):.{digits}f}{unit}" if row.get(column) else "-"

    if kind(cell) == "s2d":
        figures = "; ".join(f"{label} skew {value(f'skew_{label}_ps', ' ps')}, "
                            f"delay {value(f'delay_{label}_ps', ' ps')}" for label in SKEWS)
    else:
        flips = "/".join(value(column, digits=0) for column in FLIPS)
        quiescent = "/".join(f"{float(row[column]):.3g}" if row.get(column) else "-" for column in QUIESCENTS)
        figures = (f"chain {value('chain_ps', ' ps')}, lone {value('lone_ps', ' ps')}, "
                   f"{value('energy_fj', ' fJ')}, flips {flips} ps, quiescent {quiescent} nA")
    if not any(row.get(column) for column in FIGURES[kind(cell)]):
        figures = "no figures"
    note = f" [{row['note']}]" if row["note"] else ""
    return f"{row['label']}: {figures}{note} ({row['seconds']} s)"


# CSV

def columns(cell):
    return ["point", "label", *grid(cell), *FIGURES[kind(cell)], *DESCRIPTIONS[kind(cell)], "seconds", "note"]


def append_row(path, row, header):
    """Append row to the CSV at path, which is started with header. A row with columns that the file
    lacks, such as a new resistance label, rewrites the file with them added at the end."""
    if not path.exists():
        with path.open("w", newline="") as file:
            writer = csv.DictWriter(file, [*header, *(name for name in row if name not in header)])
            writer.writeheader()
            writer.writerow(row)
        return
    with path.open(newline="") as file:
        present = next(csv.reader(file), [])
    if extra := [name for name in row if name not in present]:
        with path.open(newline="") as file:
            rows = list(csv.DictReader(file))
        with path.open("w", newline="") as file:
            writer = csv.DictWriter(file, [*present, *extra])
            writer.writeheader()
            writer.writerows([*rows, row])
        return
    with path.open("a", newline="") as file:
        csv.DictWriter(file, present).writerow(row)


@dataclass(frozen=True)
class Row:
    number: int
    label: str
    values: dict             # {column: text} as in the file
    figures: dict            # {figure column: float, or None if blank}

    @property
    def note(self):
        return self.values["note"]


def read_rows(path, cell):
    """The rows of a cell's CSV, in the grid's order. A missing or unreadable file, a missing column, a
    row of the wrong length, a figure that is not a number and a point given twice all fail."""
    path = Path(path)
    needed = columns(cell)
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            header = reader.fieldnames or []
            if missing := [name for name in needed if name not in header]:
                raise SizingError(f"{path}: no column {', '.join(missing)}")
            records = list(reader)
    except FileNotFoundError:
        raise SizingError(f"no {path}") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SizingError(f"{path}: can't be read ({error})") from None

    rows = {}
    for line, record in enumerate(records, 2):
        if None in record or None in record.values():
            raise SizingError(f"{path} line {line}: {len(header)} fields expected")
        try:
            number = int(record["point"])
        except ValueError:
            raise SizingError(f"{path} line {line}: point {record['point']!r} is not a number") from None
        if number in rows:
            raise SizingError(f"{path} line {line}: point {number} is given twice")
        figures = {}
        for name in FIGURES[kind(cell)]:
            value = record[name].strip()
            try:
                figures[name] = float(value) if value else None
            except ValueError:
                raise SizingError(f"{path} line {line}: {name} {value!r} is not a number") from None
            if figures[name] is not None and not math.isfinite(figures[name]):
                raise SizingError(f"{path} line {line}: {name} is not finite")
        rows[number] = Row(number, record["label"], record, figures)
    if not rows:
        raise SizingError(f"{path} holds no points")
    return [rows[number] for number in sorted(rows)]


# choice

@dataclass(frozen=True)
class Miss:
    figure: str
    share: float             # over the limit, infinite for a blank figure
    text: str


def misses(row, cell):
    """A Miss for each reason the row is not eligible."""
    found = [Miss(name, math.inf, f"no {name}") for name in RULED[kind(cell)] if row.figures[name] is None]
    if kind(cell) == "s2d":
        limits = [(f"skew_{label}_ps", SKEW_LIMIT, "ps") for label in SKEWS]
    else:
        limits = [*((name, FLIP_LIMIT, "ps") for name in FLIPS),
                  *((name, limit, "nA") for name, limit in QUIESCENT_LIMITS.items())]
    for name, limit, unit in limits:
        value = row.figures[name]
        if value is not None and value > limit:
            found.append(Miss(name, value / limit - 1, f"{name} {value:g} {unit} over {limit:g} {unit}"))
    return found


def nearest_miss(rows, cell):
    def distance(row):
        return max(miss.share for miss in misses(row, cell))

    row = min(rows, key=lambda row: (distance(row), row.number))
    reasons = "; ".join(miss.text for miss in misses(row, cell))
    note = f" ({row.note})" if row.note and math.isinf(distance(row)) else ""
    return (f"{cell}: no eligible point of {len(rows)}; the nearest miss is point {row.number}, {row.label}: "
            f"{reasons}{note}")


def choose_dcvs(rows, cell="dcvs"):
    """Among the points whose four flips are at most FLIP_LIMIT and whose quiescent currents at sf and fs
    are at most their QUIESCENT_LIMITS, the one of least energy within NEAR of the least in-context delay."""
    fit = [row for row in rows if not misses(row, cell)]
    if not fit:
        raise SizingError(nearest_miss(rows, cell))
    least = min(row.figures["chain_ps"] for row in fit)
    near = [row for row in fit if row.figures["chain_ps"] <= least * (1 + NEAR)]
    return min(near, key=lambda row: (row.figures["energy_fj"], row.figures["chain_ps"], row.number))


def choose_s2d(rows):
    """The point of least worst delay at tt among those whose skew is at most SKEW_LIMIT at tt and ss."""
    fit = [row for row in rows if not misses(row, "s2d")]
    if not fit:
        raise SizingError(nearest_miss(rows, "s2d"))
    return min(fit, key=lambda row: (row.figures["delay_tt_ps"], row.number))


def choose(rows, cell):
    return choose_s2d(rows) if cell == "s2d" else choose_dcvs(rows, cell)


def csv_table(caption, header, rows):
    """An RST csv-table, for the sweep's tables in the documents."""
    def quoted(cells):
        return ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)

    lines = [f".. csv-table:: {caption}", f"   :header: {quoted(header)}", ""]
    lines += [f"   {quoted(row)}" for row in rows]
    return "\n".join(lines)


def grid_table(header, rows):
    """An RST grid table."""
    widths = [max(len(str(line[index])) for line in [header, *rows]) for index in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(f"{str(cell):<{width}}" for cell, width in zip(cells, widths)) + " |"

    lines = [rule, line(header), rule.replace("-", "="), *(part for row in rows for part in (line(row), rule))]
    return "\n".join(lines)


TABLES = {
    "dcvs": (("Point", "Tree", "Pull-up (um)", "Output n (um)", "Output p (um)", "Chain (ps)", "Lone (ps)",
              "Energy (fJ)", "sf -40 C (ps)", "sf 125 C (ps)", "fs -40 C (ps)", "fs 125 C (ps)",
              "Quiescent sf (nA)", "Quiescent fs (nA)"),
             ("point", *DCVS_GRID, "chain_ps", "lone_ps", "energy_fj", *FLIPS, *QUIESCENTS)),
    "s2d": (("Point", "First stage (um)", "Pass gate (um)", "Output n (um)", "Output p (um)", "Skew tt (ps)",
             "Delay tt (ps)", "Skew ss (ps)", "Delay ss (ps)"),
            ("point", *S2D_GRID, "skew_tt_ps", "delay_tt_ps", "skew_ss_ps", "delay_ss_ps")),
}


def verdict(row, cell, chosen):
    if row is chosen:
        return "chosen"
    found = misses(row, cell)
    if not found:
        return "eligible"
    if all(row.figures[name] is None for name in RULED[kind(cell)]):
        return "not measured"
    return ", ".join(f"no {miss.figure}" if math.isinf(miss.share) else f"{miss.figure} over" for miss in found)


def report(cell, rows, layout=grid_table):
    """The cell's choice as a line, then the table of its points, laid out by layout (grid_table, or
    csv_table with its caption bound). Raises SizingError if none is eligible, after the table is made."""
    header, names = TABLES[kind(cell)]

    # each extracted resistance that the sweep wrote, as the CSV names it
    ohms = [name for name in rows[0].values if name.startswith("r_") and name.endswith("_ohm")] if rows else []
    header = [*header, *(f"R {name[2:-4].replace('_', ' ')} (ohm)" for name in ohms)]
    names = [*names, *ohms]
    try:
        chosen, problem = choose(rows, cell), None
    except SizingError as error:
        chosen, problem = None, error
    table = layout([*header, "Verdict"],
                   [[row.values.get(name) or "-" for name in names] + [verdict(row, cell, chosen)] for row in rows])
    if problem:
        return str(problem), table, False
    fit = sum(not misses(row, cell) for row in rows)
    values = chosen.values
    if kind(cell) == "s2d":
        figures = (f"delay at tt {values['delay_tt_ps']} ps, skew {values['skew_tt_ps']} ps at tt and "
                   f"{values['skew_ss_ps']} ps at ss")
    else:
        figures = f"chain {values['chain_ps']} ps, energy {values['energy_fj']} fJ"
    line = (f"{cell}: point {chosen.number}, {chosen.label}: {figures} ({fit} of {len(rows)} points eligible, "
            f"{len(points(cell))} in the grid)")
    return line, table, True


# sweep

def sweep(todo, workers, out, committed, echo=print):
    """Run the points on workers threads, each in its own copy of the project under out, appending each
    finished row to out/CELL.csv."""
    pending = queue.SimpleQueue()
    for point in todo:
        pending.put(point)
    lock, stop, failures, done = threading.Lock(), threading.Event(), [], [0]

    def work(index):
        try:
            folder = out / f"w{index}"
            copy_project(folder)
            while not stop.is_set():
                try:
                    point = pending.get_nowait()
                except queue.Empty:
                    return
                row = run_point(point, folder, committed[point.name])
                if stop.is_set():
                    return
                with lock:
                    append_row(out / f"{point.cell}.csv", row, columns(point.cell))
                    done[0] += 1
                    echo(f"[{done[0]}/{len(todo)}] {progress(row, point.cell)}", flush=True)
        except BaseException as error:
            failures.append(error)
            stop.set()

    threads = [threading.Thread(target=work, args=(index,)) for index in range(1, min(workers, len(todo)) + 1)]
    for thread in threads:
        thread.start()
    try:
        for thread in threads:
            thread.join()
    except KeyboardInterrupt:
        # The points in progress are not written, as their runs were cut short.
        stop.set()
        for thread in threads:
            thread.join()
        raise
    if failures:
        raise failures[0]


def check_tools():
    if not BUILD_PYTHON.is_file():
        raise SizingError(f"no {BUILD_PYTHON}: make the venv first (make views)")
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            raise SizingError(f"{tool} is not on PATH")


def plan(cells, numbers, out, resume):
    """The points to run, leaving out those already in out/CELL.csv with --resume."""
    todo = []
    for cell in cells:
        grid_points = points(cell)
        chosen = grid_points if not numbers else [point for point in grid_points if point.number in numbers]
        if numbers and (absent := sorted(set(numbers) - {point.number for point in grid_points})):
            raise SizingError(f"{cell}: the grid has {len(grid_points)} points, so no point "
                              f"{', '.join(map(str, absent))}")
        path = out / f"{cell}.csv"
        if path.exists():
            if not resume:
                raise SizingError(f"{path} is there from an earlier sweep: pass --resume to keep its points, or "
                                  f"remove it")
            labels = {point.number: point.label for point in grid_points}
            kept = read_rows(path, cell)
            for row in kept:
                if labels.get(row.number) != row.label:
                    raise SizingError(f"{path}: point {row.number} is {row.label!r}, not a point of today's grid")
            finished = {row.number for row in kept}
            chosen = [point for point in chosen if point.number not in finished]
        todo += chosen
    return todo


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m itasc.sizing", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cells", nargs="+", choices=list(CELLS), default=list(CELLS))
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) - 1),
                        help="points at once, each on one core (default: the cores less one)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--points", type=int, nargs="+", metavar="N",
                        help="run only these points of each cell's grid, numbered as --list gives them")
    parser.add_argument("--resume", action="store_true", help="keep the points already in OUT/CELL.csv")
    parser.add_argument("--list", action="store_true", help="print each cell's grid and stop")
    parser.add_argument("--choose", type=Path, metavar="FOLDER", help="choose from FOLDER/CELL.csv and stop")
    parser.add_argument("--rst", type=Path, metavar="FILE", help="with --choose, write the tables to FILE as RST")
    args = parser.parse_args(argv)
    if len(set(args.cells)) != len(args.cells):
        parser.error("a cell is named twice")
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    if args.list:
        for cell in args.cells:
            committed = today(cell)
            for point in points(cell):
                print(f"{cell} {point.number:>3}: {point.label}{' (today)' if point == committed else ''}")
        return 0

    if args.choose:
        good, document = True, [f".. Written by python3 -m itasc.sizing --choose {args.choose} --rst FILE from the "
                                f"sweep's tables. Do not edit."]
        for cell in args.cells:
            layout = grid_table
            if args.rst:
                layout = lambda header, rows, cell=cell: csv_table(f"Every point of the {cell} sweep", header, rows)
            try:
                line, table, fits = report(cell, read_rows(args.choose / f"{cell}.csv", cell), layout)
            except SizingError as error:
                line, table, fits = str(error), None, False
            sys.stdout.flush()
            print(line if fits else f"error: {line}", file=sys.stdout if fits else sys.stderr, flush=True)
            good = good and fits
            if table and args.rst:
                document += ["", f"Chosen: {line.split(': ', 1)[1]}" if fits else line, "", table]
            elif table:
                print(f"\n{table}\n", flush=True)
        if args.rst and good:
            args.rst.write_text("\n".join(document) + "\n")
        return 0 if good else 1

    out = args.out.resolve()
    try:
        check_tools()
        todo = plan(args.cells, args.points, out, args.resume)
        committed = {CELLS[cell]: spice.read(ROOT / "cells" / f"{CELLS[cell]}.cdl") for cell in args.cells}
    except (SizingError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not todo:
        print("every point is in the CSVs already")
        return 0
    workers = min(args.workers, len(todo))
    print(f"points to run: {len(todo)} of {', '.join(args.cells)}, on {workers} workers under {out}", flush=True)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    sweep(todo, workers, out, committed)
    print(f"done in {(time.monotonic() - start) / 60:.1f} min; python3 -m itasc.sizing --choose {out} "
          f"chooses", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
