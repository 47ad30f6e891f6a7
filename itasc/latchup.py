"""Latch-up reach of the tap licons over rows that OpenROAD's tapcell has filled (Magic's LU.2 and LU.3)."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .template import SITE_NAME

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = "/opt/orfs/flow"
TECH_LEF = "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
TAP = "itasc_tapvpwrvgnd_1"
MARGIN_SITES = 10            # die margin each side of the core, in sites
MARGIN_ROWS = 2              # and above and below, in rows
SCALE = 4                    # quarter nm, see worst_distance

# Our VPB and VNB pins name wells that the sky130hs technology LEF doesn't define, so we accept that one
# warning and refuse every other.
EXPECTED_WARNING = re.compile(r"\[WARNING ODB-0176\] error: undefined layer \((nwell|pwell)\) referenced")
ROW_LINE = re.compile(r"itasc-row (\S+) (-?\d+) (-?\d+) (R0|MX|MY|R180) (\d+)")
TAP_LINE = re.compile(r"itasc-tap (\S+) (\S+) (-?\d+) (-?\d+) (R0|MX|MY|R180)")
UNITS_LINE = re.compile(r"itasc-units (\d+)")

ROW_FLIPS = {"R0": ("R0", "MY"), "MX": ("MX", "R180")}


class LatchupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    orient: str
    sites: int


@dataclass(frozen=True)
class Instance:
    name: str
    x: int                   # lower-left corner of the placed cell, nm
    y: int
    orient: str


@dataclass(frozen=True)
class Placement:
    rows: tuple
    taps: tuple


@dataclass(frozen=True)
class Worst:
    distance: float          # nm
    kind: str                # n-diffusion or p-diffusion
    row: str
    diffusion: tuple         # the judged piece of the diffusions' union, nm
    point: tuple             # a point of it left bare by a radius a quarter nm shorter, nm
    tap: tuple               # the licon centre nearest that point, nm

    def __str__(self):
        return (f"{self.distance:g} nm from {self.kind} {self.diffusion} in {self.row} at {self.point} "
                f"to the tap licon at {self.tap}")


def merged(spans):
    """Overlapping or touching (low, high) spans joined, in order."""
    result = []
    for low, high in sorted(spans):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(high, result[-1][1]))
        else:
            result.append((low, high))
    return result


def um(value):
    return f"{value // 1000}.{value % 1000:03d}"


# OpenROAD run

def run_tapcell(template, rows, sites, distance, folder):
    """Rows and taps from OpenROAD's tapcell -distance (nm) on rows by sites, run in folder."""
    folder = Path(folder)
    run = f"tapcell run in {folder} ({rows} rows of {sites} sites, distance {distance} nm)"
    if not all(isinstance(value, int) and value > 0 for value in (rows, sites, distance)):
        raise LatchupError(f"{run}: rows, sites and distance must be positive whole numbers")
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise LatchupError(f"{run}: the folder is not empty")

    openroad = shutil.which("openroad")
    if openroad is None:
        raise LatchupError(f"{run}: openroad is not on PATH")
    tech_lef = Path(os.environ.get("FLOW_HOME") or FLOW_HOME) / TECH_LEF
    if not tech_lef.is_file():
        raise LatchupError(f"{run}: no technology LEF at {tech_lef}")

    # LEFs from the current rule table
    built = subprocess.run([sys.executable, "-m", "itasc.build", "--out", str(folder), TAP],
                           cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise LatchupError(f"{run}: itasc.build failed with {built.returncode}: {built.stderr.strip()}")

    # script
    width, height = sites * template.site, rows * template.height
    left, bottom = MARGIN_SITES * template.site, MARGIN_ROWS * template.height
    (folder / "empty.v").write_text("module top ();\nendmodule\n")
    (folder / "tapcell.tcl").write_text(f"""\
read_lef {{{tech_lef}}}
read_lef lef/itasc_site.lef
read_lef lef/{TAP}.lef
read_verilog empty.v
link_design top
initialize_floorplan -site {SITE_NAME} \\
    -die_area "0 0 {um(width + 2 * left)} {um(height + 2 * bottom)}" \\
    -core_area "{um(left)} {um(bottom)} {um(left + width)} {um(bottom + height)}"
puts "itasc-units [[ord::get_db_tech] getDbUnitsPerMicron]"
foreach row [[ord::get_db_block] getRows] {{
    puts "itasc-row [$row getName] [$row getOrigin] [$row getOrient] [$row getSiteCount]"
}}
tapcell -distance {um(distance)} -tapcell_master {TAP}
foreach inst [[ord::get_db_block] getInsts] {{
    puts "itasc-tap [$inst getName] [[$inst getMaster] getName] [$inst getLocation] [$inst getOrient]"
}}
puts "itasc-done"
""")
    result = subprocess.run([openroad, "-no_init", "-exit", "tapcell.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / "openroad.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LatchupError(f"{run}: openroad exited with {result.returncode}, see {folder / 'openroad.log'}")
    return parse(result.stdout + result.stderr, run, rows, sites)


def parse(text, run, rows, sites):
    units, found, taps, done = None, [], [], False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("[ERROR") or (line.startswith("[WARNING") and not EXPECTED_WARNING.fullmatch(line)):
            raise LatchupError(f"{run}: openroad said: {line}")
        if not line.startswith("itasc-"):
            continue
        row, tap, unit = (pattern.fullmatch(line) for pattern in (ROW_LINE, TAP_LINE, UNITS_LINE))
        if line == "itasc-done":
            done = True
        elif unit:
            units = int(unit[1])
        elif not (row or tap):
            raise LatchupError(f"{run}: can't parse the line {line!r}")
        elif not units:
            raise LatchupError(f"{run}: {line!r} comes before the database units")
        elif row:
            found.append(Row(row[1], nm(row[2], units, run), nm(row[3], units, run), row[4], int(row[5])))
        elif tap[2] != TAP:
            raise LatchupError(f"{run}: instance {tap[1]} is a {tap[2]}, not a {TAP}")
        else:
            taps.append(Instance(tap[1], nm(tap[3], units, run), nm(tap[4], units, run), tap[5]))

    if not done:
        raise LatchupError(f"{run}: the script stopped before its end")
    if len(found) != rows or any(row.sites != sites for row in found):
        raise LatchupError(f"{run}: asked for {rows} rows of {sites} sites, got "
                           + (", ".join(f"{row.name} of {row.sites}" for row in found) or "no rows"))
    if not taps:
        raise LatchupError(f"{run}: tapcell placed no tap")
    return Placement(tuple(found), tuple(taps))


def nm(text, units, run):
    value, rest = divmod(int(text) * 1000, units)
    if rest:
        raise LatchupError(f"{run}: {text} at {units} units per um is not a whole nm")
    return value


# geometry

def place(box, instance, drawing):
    x0, y0, x1, y1 = box
    if instance.orient in ("MY", "R180"):
        x0, x1 = drawing.width - x1, drawing.width - x0
    if instance.orient in ("MX", "R180"):
        y0, y1 = drawing.height - y1, drawing.height - y0
    return (instance.x + x0, instance.y + y0, instance.x + x1, instance.y + y1)


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def well_of(drawing, box, what):
    """n for a box inside the drawing's n-well, p for one clear of it."""
    wells = drawing.shapes.get("nwell", [])
    if any(inside(box, well) for well in wells):
        return "n"
    if not any(overlaps(box, well) for well in wells):
        return "p"
    raise LatchupError(f"{drawing.name}: {what} {box} crosses the n-well edge")


def bands(template, rows):
    """Merged well bands, {"n": [(low, high), ...], "p": [...]}, from the rows' orientations."""
    spans = {"n": [], "p": []}
    for row in rows:
        if row.orient not in ROW_FLIPS:
            raise LatchupError(f"row {row.name} has orientation {row.orient}")
        edge = template.nwell_y if row.orient == "R0" else template.height - template.nwell_y
        low, high = ("p", "n") if row.orient == "R0" else ("n", "p")
        spans[low].append((row.y, row.y + edge))
        spans[high].append((row.y + edge, row.y + template.height))
    return {kind: merged(intervals) for kind, intervals in spans.items()}


def band_of(band_list, box, what):
    for index, (low, high) in enumerate(band_list):
        if low <= box[1] and box[3] <= high:
            return index
    raise LatchupError(f"{what} {box} lies in no well band of its kind")


def tap_centres(tap, placement, well_bands):
    """Licon centres of the taps in quarter nm, keyed by (well, band)."""
    licons = []
    for box in tap.shapes.get("tap", []):
        well = well_of(tap, box, "tap")
        licons += [(well, licon) for licon in tap.shapes.get("licon1", []) if inside(licon, box)]
    if not licons:
        raise LatchupError(f"{tap.name}: no licon on a tap")
    centres = {}
    for instance in placement.taps:
        for well, licon in licons:
            x0, y0, x1, y1 = place(licon, instance, tap)
            index = band_of(well_bands[well], (x0, y0, x1, y1), f"{well}-tap licon of {instance.name}")
            centres.setdefault((well, index), []).append((SCALE * (x0 + x1) // 2, SCALE * (y0 + y1) // 2))
    return centres


def diffusions(template, tap, cell, placement, well_bands):
    """The union of the cell's diffusions over every free site of every row, keyed by (well, band).

    Boxes of one height are merged along x, so each value is a list of (box, row name) in nm.
    """
    sorts = [(well_of(cell, box, "diffusion"), box) for box in cell.shapes.get("diff", [])]
    if not sorts:
        raise LatchupError(f"{cell.name}: no diffusion")
    site = template.site
    if cell.width % site or tap.width % site:
        raise LatchupError(f"{cell.name} or {tap.name} is not a whole number of sites wide")
    cell_sites, tap_sites = cell.width // site, tap.width // site
    for instance in placement.taps:
        if not any(instance.y == row.y for row in placement.rows):
            raise LatchupError(f"tap {instance.name} at ({instance.x}, {instance.y}) is on no row")

    pieces = {}
    for row in placement.rows:
        taken = [False] * row.sites
        for instance in placement.taps:
            if instance.y != row.y:
                continue
            first, rest = divmod(instance.x - row.x, site)
            if rest or first < 0 or first + tap_sites > row.sites:
                raise LatchupError(f"tap {instance.name} at ({instance.x}, {instance.y}) is off the sites of {row.name}")
            taken[first:first + tap_sites] = [True] * tap_sites
        rows_boxes = {}
        for first in range(row.sites - cell_sites + 1):
            if any(taken[first:first + cell_sites]):
                continue
            for orient in ROW_FLIPS[row.orient]:
                instance = Instance(cell.name, row.x + first * site, row.y, orient)
                for well, box in sorts:
                    placed = place(box, instance, cell)
                    rows_boxes.setdefault((well, placed[1], placed[3]), []).append((placed[0], placed[2]))
        for (well, y0, y1), spans in rows_boxes.items():
            kind = "p" if well == "n" else "n"
            index = band_of(well_bands[well], (0, y0, 0, y1), f"{kind}-diffusion of {row.name}")
            pieces.setdefault((well, index), []).extend(((x0, y0, x1, y1), row.name) for x0, x1 in merged(spans))
    return pieces


def uncovered(box, centres, radius):
    """A point of box outside every square of the radius around the centres, or None."""
    x0, y0, x1, y1 = box
    squares = [(cx - radius, cy - radius, cx + radius, cy + radius) for cx, cy in centres]
    edges = {x0, x1} | {x for square in squares for x in (square[0], square[2]) if x0 < x < x1}
    edges = sorted(edges)
    for left, right in zip(edges, edges[1:]):
        top = y0
        for low, high in sorted((s[1], s[3]) for s in squares if s[0] <= left and right <= s[2]):
            if low > top:
                break
            top = max(top, high)
        if top < y1:
            following = [s[1] for s in squares if s[0] <= left and right <= s[2] and s[1] > top]
            return ((left + right) / 2, (top + min(following + [y1])) / 2)
    return None


def worst_distance(template, tap, cell, placement):
    """The worst Chebyshev distance, within its well band, from the cell's diffusions to a tap licon.

    The cell fills every free site in both orientations of its row. n-diffusion is judged against p-tap
    licons and p-diffusion against n-tap licons, only those of its own band.
    """
    well_bands = bands(template, placement.rows)
    centres = tap_centres(tap, placement, well_bands)
    pieces = diffusions(template, tap, cell, placement, well_bands)

    # Exact: in quarter nm the corners and licon centres are even, and the worst distance, half a sum of
    # their differences, is whole, so a binary search on whole radii with an exact cover test finds it.
    worst = None
    for (well, index), boxes in sorted(pieces.items()):
        kind = f"{'p' if well == 'n' else 'n'}-diffusion"
        band_centres = centres.get((well, index), [])
        for box, row in boxes:
            if not band_centres:
                raise LatchupError(f"{kind} {box} in {row} has no {well}-tap licon in its band")
            scaled = tuple(SCALE * value for value in box)
            corners = [(x, y) for x in scaled[0::2] for y in scaled[1::2]]
            high = min(max(max(abs(x - cx), abs(y - cy)) for x, y in corners) for cx, cy in band_centres)
            near = [(cx, cy) for cx, cy in band_centres
                    if scaled[0] - high <= cx <= scaled[2] + high and scaled[1] - high <= cy <= scaled[3] + high]
            low = -1
            while high - low > 1:
                middle = (low + high) // 2
                if uncovered(scaled, near, middle) is None:
                    high = middle
                else:
                    low = middle
            if worst is None or high > SCALE * worst.distance:
                point = uncovered(scaled, near, high - 1) if high > 0 else (scaled[0], scaled[1])
                tap_at = min(near, key=lambda c: max(abs(point[0] - c[0]), abs(point[1] - c[1])))
                worst = Worst(high / SCALE, kind, row, box, (point[0] / SCALE, point[1] / SCALE),
                              (tap_at[0] / SCALE, tap_at[1] / SCALE))
    if worst is None:
        raise LatchupError(f"{cell.name}: no free site holds the cell")
    return worst
