"""Reference figures for the kit's hs cells, read from the sky130hs Liberty at one slew and load."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from itasc import lone

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = FLOW_HOME / "platforms" / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"

# the lone bench's slew and load, so that both stand at one point
SLEW, LOAD = lone.SLEW, lone.LOAD

INVERTER = "sky130_fd_sc_hs__inv_1"
INVERTER_PINS = ("A", "Y")
CELLS = {                    # cell: (inputs, output)
    "sky130_fd_sc_hs__xor2_1": (("A", "B"), "X"),
    "sky130_fd_sc_hs__a21o_1": (("A1", "A2", "B1"), "X"),
    "sky130_fd_sc_hs__buf_1": (("A",), "X"),
}

SLEW_AXIS = ("input_net_transition", "input_transition_time")
LOAD_AXIS = ("total_output_net_capacitance",)
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
OPPOSITE = {"rise": "fall", "fall": "rise"}

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"\\]+|.', re.S)


class LibertyError(RuntimeError):
    pass


# reading groups

@dataclass
class Group:
    kind: str
    args: tuple
    simple: dict             # {name: text}
    complex: dict            # {name: [args, ...]}, in order
    groups: list

    def named(self, kind, name=None):
        """The subgroups of a kind, and with name as first argument if given."""
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == (name,))]


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def tokens(text, start, what):
    for match in TOKEN.finditer(text, start):
        token = match[0]
        if token.isspace() or token.startswith("/*") or token.startswith("\\"):
            continue
        if token == '"' or (token.startswith('"') and not token.endswith('"')):
            raise LibertyError(f"{what}: an unclosed string")
        yield token


class Parser:
    def __init__(self, stream, what):
        self.stream, self.what, self.ahead = stream, what, None

    def peek(self):
        if self.ahead is None:
            self.ahead = next(self.stream, "")
        return self.ahead

    def take(self):
        token = self.peek()
        self.ahead = None
        return token

    def expect(self, token):
        if (found := self.take()) != token:
            raise LibertyError(f"{self.what}: expected {token!r}, found {found or 'the end'!r}")

    def group(self):
        """One group statement, kind (args) { ... }."""
        kind = self.take()
        self.expect("(")
        args = self.args()
        self.expect("{")
        return self.body(kind, args, closed=True)

    def args(self):
        args, current = [], []
        while (token := self.take()) != ")":
            if token in ("", "{", "}", ";"):
                raise LibertyError(f"{self.what}: an unclosed argument list")
            if token == ",":
                args.append(" ".join(current))
                current = []
            else:
                current.append(unquote(token))
        if current or args:
            args.append(" ".join(current))
        return tuple(arg.strip() for arg in args)

    def body(self, kind, args, closed):
        """The statements of a group up to its closing brace, or to the end if not closed."""
        group = Group(kind, args, {}, {}, [])
        while True:
            name = self.take()
            if name == "}" and closed:
                return group
            if name == "" and not closed:
                return group
            if name in ("", "{", "}", "(", ")", ":", ",", ";"):
                raise LibertyError(f"{self.what}: unexpected {name or 'end'!r} in {kind} ({', '.join(args)})")
            marker = self.take()
            if marker == ":":
                words = []
                while self.peek() not in (";", "}", ""):
                    words.append(unquote(self.take()))
                if self.peek() == ";":
                    self.take()
                group.simple[name] = " ".join(words)
            elif marker == "(":
                inner = self.args()
                if self.peek() == "{":
                    self.take()
                    group.groups.append(self.body(name, inner, closed=True))
                else:
                    if self.peek() == ";":
                        self.take()
                    group.complex.setdefault(name, []).append(inner)
            else:
                raise LibertyError(f"{self.what}: {name} is followed by {marker or 'the end'!r}")


# units and numbers

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what}: {text!r} is not finite")
    return value


def unit(text, symbol, what):
    """The size in SI units of a Liberty unit such as 1ns or 100mV."""
    match = re.fullmatch(rf"(1|10|100)([fpnum]?){symbol}", text.strip())
    if not match:
        raise LibertyError(f"{what}: unknown unit {text!r}")
    return int(match[1]) * PREFIXES[match[2]]


@dataclass(frozen=True)
class Units:
    time: float              # s
    capacitance: float       # F
    voltage: float           # V
    leakage: float           # W

    @property
    def energy(self):
        # Liberty gives internal power tables no unit of their own; they are in capacitance times voltage
        # squared, as OpenSTA reads them.
        return self.capacitance * self.voltage ** 2


def read_units(library, what):
    missing = [name for name in ("time_unit", "voltage_unit", "leakage_power_unit") if name not in library.simple]
    if "capacitive_load_unit" not in library.complex:
        missing.append("capacitive_load_unit")
    if missing:
        raise LibertyError(f"{what}: no {', '.join(missing)} in the header")
    capacitance = library.complex["capacitive_load_unit"][0]
    if len(capacitance) != 2 or not re.fullmatch(r"[fpnum]?f", capacitance[1].lower()):
        raise LibertyError(f"{what}: unknown unit capacitive_load_unit({', '.join(capacitance)})")
    scale = number(capacitance[0], f"{what}: capacitive_load_unit")
    if scale <= 0:
        raise LibertyError(f"{what}: capacitive_load_unit {scale:g} is not positive")
    return Units(time=unit(library.simple["time_unit"], "s", f"{what}: time_unit"),
                 capacitance=scale * PREFIXES[capacitance[1].lower()[:-1]],
                 voltage=unit(library.simple["voltage_unit"], "V", f"{what}: voltage_unit"),
                 leakage=unit(library.simple["leakage_power_unit"], "W", f"{what}: leakage_power_unit"))


# tables

@dataclass(frozen=True)
class Table:
    what: str
    slews: tuple             # s
    loads: tuple             # F
    values: tuple            # rows by slew, in SI units

    def at(self, slew, load):
        """The table bilinearly interpolated at slew and load; a point outside the index is refused."""
        row, t = place(self.slews, slew, f"{self.what}: slew {slew * 1e12:g} ps")
        column, u = place(self.loads, load, f"{self.what}: load {load * 1e15:g} fF")
        grid = self.values
        return ((1 - t) * (1 - u) * grid[row][column] + (1 - t) * u * grid[row][column + 1]
                + t * (1 - u) * grid[row + 1][column] + t * u * grid[row + 1][column + 1])


def place(index, value, what):
    """(i, fraction) with value = index[i] + fraction * (index[i + 1] - index[i])."""
    # The conversion to SI can leave a point on an end of the index a rounding error outside it.
    slack = 1e-9 * (index[-1] - index[0])
    if not index[0] - slack <= value <= index[-1] + slack:
        raise LibertyError(f"{what} is outside the index, {index[0]:g} to {index[-1]:g}")
    value = min(max(value, index[0]), index[-1])
    for i in range(len(index) - 1):
        if value <= index[i + 1]:
            return i, (value - index[i]) / (index[i + 1] - index[i])
    raise AssertionError("unreachable")


def split_numbers(text, what):
    return [number(field.strip(), what) for field in text.split(",")]


def read_table(group, templates, units, scale, what):
    """A two-dimensional table, slew by load, with values times scale."""
    if len(group.args) != 1 or group.args[0] not in templates:
        raise LibertyError(f"{what}: no template {', '.join(group.args) or '(none)'}")
    template = templates[group.args[0]]
    axes = (template.simple.get("variable_1"), template.simple.get("variable_2"))
    if axes[0] not in SLEW_AXIS or axes[1] not in LOAD_AXIS or "variable_3" in template.simple:
        raise LibertyError(f"{what}: template {group.args[0]} has axes {axes}, not input slew by output load")

    def index(name, size):
        source = group if name in group.complex else template
        if name not in source.complex or len(source.complex[name][0]) != 1:
            raise LibertyError(f"{what}: no {name}")
        values = [value * size for value in split_numbers(source.complex[name][0][0], f"{what}: {name}")]
        if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise LibertyError(f"{what}: {name} does not rise through two or more points")
        return tuple(values)

    slews, loads = index("index_1", units.time), index("index_2", units.capacitance)
    if "values" not in group.complex:
        raise LibertyError(f"{what}: no values")
    rows = group.complex["values"][0]
    if len(rows) != len(slews):
        raise LibertyError(f"{what}: {len(rows)} rows of values for {len(slews)} slews")
    values = []
    for row in rows:
        numbers = split_numbers(row, f"{what}: values")
        if len(numbers) != len(loads):
            raise LibertyError(f"{what}: a row of {len(numbers)} values for {len(loads)} loads")
        values.append(tuple(value * scale for value in numbers))
    return Table(what, slews, loads, tuple(values))


# the library

@dataclass(frozen=True)
class Library:
    path: Path
    units: Units
    templates: dict          # {name: Group}
    cells: dict              # {name: Group}

    def cell(self, name):
        try:
            return self.cells[name]
        except KeyError:
            raise LibertyError(f"{self.path}: {name} was not read") from None


def read(path, names):
    """The header and the named cells of a Liberty file. Only those cells are parsed."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"no Liberty {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: can't be read ({error})") from None

    # Find every cell in one pass. The pattern starts with a literal so that the search stays fast on
    # the kit's 70 MB file, so a match inside a longer word (test_cell) is dropped after it.
    starts = {}
    for match in re.finditer(r'cell\s*\(\s*"?([^"()\s]+)"?\s*\)', text):
        before = text[match.start() - 1] if match.start() else " "
        if not (before.isalnum() or before == "_"):
            starts.setdefault(match[1], []).append(match.start())

    first = min((start for found in starts.values() for start in found), default=len(text))
    head = Parser(tokens(text[:first], 0, f"{path}"), f"{path}")
    if head.take() != "library":
        raise LibertyError(f"{path}: does not begin with a library group")
    head.expect("(")
    name = head.args()
    head.expect("{")
    library = head.body("library", name, closed=False)
    units = read_units(library, str(path))
    templates = {group.args[0]: group for group in library.groups
                 if group.kind in ("lu_table_template", "power_lut_template") and group.args}

    cells = {}
    for cell in names:
        found = starts.get(cell, [])
        if len(found) != 1:
            raise LibertyError(f"{path}: {'no' if not found else len(found)} cell {cell}")
        what = f"{path}: {cell}"
        cells[cell] = Parser(tokens(text, found[0], what), what).group()
    return Library(path, units, templates, cells)


def pin(library, cell, name):
    pins = library.cell(cell).named("pin", name)
    if len(pins) != 1:
        raise LibertyError(f"{library.path}: {cell} has {len(pins) or 'no'} pin {name}")
    return pins[0]


def capacitance(library, cell, name):
    group = pin(library, cell, name)
    if "capacitance" not in group.simple:
        raise LibertyError(f"{library.path}: {cell} pin {name} has no capacitance")
    return number(group.simple["capacitance"], f"{cell} pin {name}") * library.units.capacitance


def leakage(library, cell):
    """cell_leakage_power in W."""
    group = library.cell(cell)
    if "cell_leakage_power" not in group.simple:
        raise LibertyError(f"{library.path}: {cell} has no cell_leakage_power")
    return number(group.simple["cell_leakage_power"], f"{cell} cell_leakage_power") * library.units.leakage


@dataclass(frozen=True)
class Arc:
    name: str                # e.g. "A to X when (!B)"
    tables: dict             # {table kind: Table}


def arcs(library, cell, inputs, output, kind, tables):
    """The groups of a kind (timing or internal_power) on output from each input, with their tables.
    Every input must have one at least."""
    groups = pin(library, cell, output).named(kind)
    found = []
    for source in inputs:
        mine = [group for group in groups if source in group.simple.get("related_pin", "").split()]
        if not mine:
            raise LibertyError(f"{library.path}: {cell} has no {kind} arc from {source} to {output}")
        for group in mine:
            name = f"{source} to {output}" + (f" when {group.simple['when']}" if "when" in group.simple else "")
            what = f"{library.path}: {cell} {kind} {name}"
            read_tables = {}
            for table, scale in tables.items():
                table_groups = group.named(table)
                if len(table_groups) != 1:
                    raise LibertyError(f"{what}: {len(table_groups) or 'no'} {table} table")
                read_tables[table] = read_table(table_groups[0], library.templates, library.units, scale,
                                                f"{what}: {table}")
            found.append(Arc(name, read_tables))
    return found


def timing_arcs(library, cell, inputs, output):
    scale = library.units.time
    return arcs(library, cell, inputs, output, "timing",
                {"cell_rise": scale, "cell_fall": scale, "rise_transition": scale, "fall_transition": scale})


def power_arcs(library, cell, inputs, output):
    scale = library.units.energy
    return arcs(library, cell, inputs, output, "internal_power", {"rise_power": scale, "fall_power": scale})


# figures

@dataclass(frozen=True)
class Figures:
    """A cell's figures at one slew and load. The energies are internal energy per output transition,
    from the internal_power tables. The CV^2 of the load is not in them, which matches our own figure
    of supply charge less the load's."""
    name: str
    delay_ps: float          # worst cell_rise or cell_fall, 50% to 50%
    arc: str                 # the arc and output edge of the worst delay
    rise_energy_fj: float    # mean over arcs
    fall_energy_fj: float
    leakage_nw: float        # cell_leakage_power

    @property
    def energy_fj(self):
        """Mean of the rise and fall energies."""
        return (self.rise_energy_fj + self.fall_energy_fj) / 2


@dataclass(frozen=True)
class Reference:
    cell: Figures            # the cell alone, driving the load
    pair: Figures            # the cell driving the load and inv_1, which drives the load for the second rail


def mean(values):
    return sum(values) / len(values)


def cell_figures(library, cell, inputs, output, slew=SLEW, load=LOAD):
    delays = [(arc.tables[f"cell_{edge}"].at(slew, load), f"{arc.name}, {output} {edge}s")
              for arc in timing_arcs(library, cell, inputs, output) for edge in ("rise", "fall")]
    delay, name = max(delays, key=lambda item: item[0])
    power = power_arcs(library, cell, inputs, output)
    rise, fall = (mean([arc.tables[f"{edge}_power"].at(slew, load) for arc in power]) for edge in ("rise", "fall"))
    return Figures(cell.removeprefix("sky130_fd_sc_hs__"), delay * 1e12, name, rise * 1e15, fall * 1e15,
                   leakage(library, cell) * 1e9)


def pair_figures(library, cell, inputs, output, inverter=INVERTER, inverter_pins=INVERTER_PINS,
                 slew=SLEW, load=LOAD):
    """The cell followed by the inverter for the second rail. The cell drives the load and the inverter's
    input, and the inverter drives the load from the cell's output transition. The inverter's edge is
    the opposite of the cell's output edge."""
    inverter_in, inverter_out = inverter_pins
    cell_load = load + capacitance(library, inverter, inverter_in)
    inverter_arcs = timing_arcs(library, inverter, (inverter_in,), inverter_out)
    inverter_power = power_arcs(library, inverter, (inverter_in,), inverter_out)
    if len(inverter_arcs) != 1 or len(inverter_power) != 1:
        raise LibertyError(f"{library.path}: {inverter} has more than one arc from {inverter_in}")
    inverter_arc, inverter_energy = inverter_arcs[0], inverter_power[0]

    delays, inverter_energies = [], {"rise": [], "fall": []}
    for arc in timing_arcs(library, cell, inputs, output):
        for edge in ("rise", "fall"):
            own = arc.tables[f"cell_{edge}"].at(slew, cell_load)
            transition = arc.tables[f"{edge}_transition"].at(slew, cell_load)
            second = inverter_arc.tables[f"cell_{OPPOSITE[edge]}"].at(transition, load)
            delays.append((max(own, own + second), f"{arc.name}, {output} {edge}s"))
            inverter_energies[edge].append(inverter_energy.tables[f"{OPPOSITE[edge]}_power"].at(transition, load))
    delay, name = max(delays, key=lambda item: item[0])

    # The inverter's energy is taken over the timing arcs, because the cell's power and timing arcs are
    # split by different conditions (a21o_1 B1, for one) and only the timing arcs give its input slew.
    power = power_arcs(library, cell, inputs, output)
    rise, fall = (mean([arc.tables[f"{edge}_power"].at(slew, cell_load) for arc in power])
                  + mean(inverter_energies[edge]) for edge in ("rise", "fall"))
    short = inverter.removeprefix("sky130_fd_sc_hs__")
    return Figures(f"{cell.removeprefix('sky130_fd_sc_hs__')} + {short}", delay * 1e12, name, rise * 1e15,
                   fall * 1e15, (leakage(library, cell) + leakage(library, inverter)) * 1e9)


def figures(path=None, slew=SLEW, load=LOAD):
    """{cell: Reference} for the kit's xor2_1, a21o_1 and buf_1, slew in s and load in F."""
    library = read(path or LIBERTY, [*CELLS, INVERTER])
    return {cell: Reference(cell_figures(library, cell, inputs, output, slew, load),
                            pair_figures(library, cell, inputs, output, slew=slew, load=load))
            for cell, (inputs, output) in CELLS.items()}


def describe(references, slew=SLEW, load=LOAD):
    lines = [f"sky130hs tt 25C 1.8V, slew {slew * 1e12:g} ps (20-80%), load {load * 1e15:g} fF on each output",
             f"{'cell':<16} {'delay ps':>9} {'rise fJ':>8} {'fall fJ':>8} {'leak nW':>8}  worst arc"]
    for reference in references.values():
        for each in (reference.cell, reference.pair):
            lines.append(f"{each.name:<16} {each.delay_ps:9.2f} {each.rise_energy_fj:8.2f} "
                         f"{each.fall_energy_fj:8.2f} {each.leakage_nw:8.4f}  {each.arc}")
    return "\n".join(lines)


def main():
    try:
        print(describe(figures()))
    except LibertyError as error:
        sys.exit(f"itasc.kitlib: {error}")


if __name__ == "__main__":
    main()
