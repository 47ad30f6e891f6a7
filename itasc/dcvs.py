"""DCVS cells' logic and transitions, and the decks and measures of their flip and quiescent benches."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from itasc import flip, spice

RAILS = ("VGND", "VNB", "VPB", "VPWR")
OUTPUTS = ("X", "X_N")

HOLD = 0.1e-9                # s, inputs at their first state, from the operating point
RAMP = 50e-12                # s, 0 to 100% of each ramp
AFTER = 1.5e-9               # s, run after the ramp starts
STEP = 2e-12                 # s, largest time step
CHECK_STEP = 0.5e-12         # s, largest time step of the meas cross-check
LOAD = "5f"                  # on each output


class DcvsError(RuntimeError):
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
            raise DcvsError(f"{self.name}: the function gives {x!r} for {state}, not 0 or 1")
        return int(x)

    @property
    def short(self):
        """The name that the benches' figures carry, e.g. dcvs_xor2_1."""
        return self.name.removeprefix("itasc_")

    @property
    def pins(self):
        return {*RAILS, *OUTPUTS, *self.inputs, *(f"{name}_N" for name in self.inputs)}


CELLS = {cell.name: cell for cell in (
    Cell("itasc_dcvs_xor2_1", ("A", "B"), lambda A, B: A ^ B),
    Cell("itasc_dcvs_ao21_1", ("C", "G", "P"), lambda C, G, P: G | (P & C)),
)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise DcvsError(f"no cell {name} in the table, only {', '.join(sorted(CELLS))}") from None


def check_ports(found, name, where):
    """found, a subcircuit's pins, against the cell's pins in the table."""
    expected = cell(name).pins
    if set(found) != expected or len(found) != len(expected):
        raise DcvsError(f"{where}: {name} has pins {' '.join(found)}, where the table gives "
                        f"{' '.join(sorted(expected))}")
    return tuple(found)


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
    found = cell(name)
    return tuple(Case(found, switching, rises, others)
                 for switching in found.inputs for rises in (True, False)
                 for others in itertools.product((0, 1), repeat=len(found.inputs) - 1))


def states(name):
    """Every legal state of the named cell's inputs, in pin order: each pair complementary."""
    return tuple(itertools.product((0, 1), repeat=len(cell(name).inputs)))


@dataclass(frozen=True)
class Copy:
    """One instance of a cell in a deck, with its own supply, sources and loads."""
    cell: str
    ports: tuple             # the subcircuit's pins, in order
    number: int              # unique in its deck
    case: Case = None        # a transition, or None for a copy held at state
    state: tuple = None      # the inputs' levels of a held copy, in pin order

    @property
    def tag(self):
        return f"c{self.number}"

    def node(self, pin):
        if pin in ("VGND", "VNB"):
            return "0"
        if pin in ("VPB", "VPWR"):
            return f"{self.tag}_vpwr"
        return f"{self.tag}_{pin.lower()}"

    def v(self, pin):
        return f"v({self.node(pin)})"

    @property
    def supply(self):
        return f"i(v{self.tag}_vpwr)"

    @property
    def name(self):
        return f"{self.cell}: {self.case.name}" if self.case else f"{self.cell}: {describe(self.cell, self.state)}"

    @property
    def table(self):
        return f"{self.tag}_{self.case.stem}.txt"

    @property
    def pair(self):
        return self.v(self.case.switching), self.v(f"{self.case.switching}_N")

    @property
    def rails(self):
        """(vector, final rail as a share of VDD) for X and X_N."""
        x = self.case.x_last
        return (self.v("X"), x), (self.v("X_N"), 1 - x)

    @property
    def vectors(self):
        return [self.v(pin) for name in cell(self.cell).inputs for pin in (name, f"{name}_N")] + \
               [self.v("X"), self.v("X_N")]

    def transition(self, vdd):
        return flip.Transition(self.name, self.pair, tuple((name, share * vdd) for name, share in self.rails))


def describe(name, state):
    return ", ".join(f"{pin} = {level}" for pin, level in zip(cell(name).inputs, state))


def copies(entries, start=1):
    """Copies numbered from start, from (cell, ports, case or state) entries."""
    made = []
    for number, (name, ports, what) in enumerate(entries, start):
        if isinstance(what, Case):
            made.append(Copy(name, ports, number, case=what))
        else:
            made.append(Copy(name, ports, number, state=tuple(what)))
    return made


def flip_copies(setup, names):
    """A copy of each named cell for each of its transitions that flip the outputs, with the netlist's pins."""
    return copies((name, check_ports(spice.cell_ports(setup, name), name, "netlist"), case)
                  for name in names for case in cases(name) if case.flips)


def source(first, last, vdd, hold=HOLD, ramp=RAMP):
    """An input at first (0 or 1) that ramps to last after hold, or stays."""
    a, b = first * vdd, last * vdd
    return f"{a:g}" if a == b else f"PWL(0 {a:g} {hold:g} {a:g} {hold + ramp:g} {b:g})"


def copy_lines(copy, vdd, load=LOAD, ramp=RAMP):
    """The copy's supply, its input pairs (mirrored ramps for a transition), the instance and its loads."""
    found = cell(copy.cell)
    first, last = (copy.case.first, copy.case.last) if copy.case else (copy.state, copy.state)
    lines = [f"* {copy.tag}: {copy.name}", f"V{copy.tag}_vpwr {copy.node('VPWR')} 0 {vdd:g}"]
    for name, a, b in zip(found.inputs, first, last):
        for pin, level_a, level_b in ((name, a, b), (f"{name}_N", 1 - a, 1 - b)):
            lines.append(f"V{copy.node(pin)} {copy.node(pin)} 0 {source(level_a, level_b, vdd, ramp=ramp)}")
    lines.append(f"X{copy.tag} {' '.join(copy.node(pin) for pin in copy.ports)} {copy.cell}")
    if load:
        lines += [f"C{copy.node('X')} {copy.node('X')} 0 {load}", f"C{copy.node('X_N')} {copy.node('X_N')} 0 {load}"]
    return lines


def measures(copy, vdd, hold=HOLD, after=AFTER):
    """meas statements for the cross-check. A flip gives the pair's crossing and each output's last
    crossing of the edge of its final band, and a held transition each output's least and greatest value."""
    tag = copy.tag
    if not copy.case.flips:
        return [f"meas tran {kind}_{tag}_{pin.lower()} {kind} {copy.v(pin)} from={hold:g} to={hold + after:g}"
                for pin in OUTPUTS for kind in ("min", "max")]
    first, second = copy.pair
    lines = [f"meas tran cross_{tag} when {first}={second}"]
    for (name, share), pin in zip(copy.rails, OUTPUTS):
        edge = (share - flip.BAND if share else flip.BAND) * vdd
        lines.append(f"meas tran settle_{tag}_{pin.lower()} when {name}={edge:g} cross=last")
    return lines


def deck(title, lines, made, vdd, step=STEP, quiescent=True, check_step=None, ramp=RAMP, load=LOAD,
         supply=False, meas=measures):
    """A deck of transition copies: the operating point's supply currents into quiescent.txt, a transient
    whose vectors (and with supply each copy's supply current) go into one table a copy, and with
    check_step a second transient at that step measured by meas(copy, vdd) statements into meas.txt."""
    body = [title, *lines]
    for copy in made:
        body += copy_lines(copy, vdd, load=load, ramp=ramp)
    commands = []
    if quiescent:
        commands += ["op", f"print {' '.join(copy.supply for copy in made)} > quiescent.txt"]
    stop = HOLD + AFTER
    commands.append(f"tran {step:g} {stop:g} 0 {step:g}")
    for copy in made:
        vectors = [*copy.vectors, copy.supply] if supply else copy.vectors
        commands.append(f"wrdata {copy.table} {' '.join(vectors)}")
    if check_step:
        statements = [line for copy in made for line in meas(copy, vdd)]
        commands.append(f"tran {check_step:g} {stop:g} 0 {check_step:g}")
        commands += statements
        commands.append(f"print {' '.join(line.split()[2] for line in statements)} > meas.txt")
    return "\n".join([*body, *spice.control(*commands), ".end", ""])


def op_deck(title, lines, made, vdd):
    """A deck of held copies whose supply currents at the operating point go into quiescent.txt."""
    body = [title, *lines]
    for copy in made:
        body += copy_lines(copy, vdd, load=None)
    commands = ["op", f"print {' '.join(copy.supply for copy in made)} > quiescent.txt"]
    return "\n".join([*body, *spice.control(*commands), ".end", ""])


@dataclass(frozen=True)
class Result:
    figures: dict            # {copy name: flip time in s} over the copies that flip and settle
    glitches: dict           # {copy name: (peak in V, time back in the band in s or None)} over the rest
    never: tuple             # names of the copies whose outputs end outside their bands

    @property
    def worst(self):
        """(copy name, flip time in s), or None if a copy never settles."""
        return None if self.never else flip.worst(self.figures)

    def worst_of(self, switching):
        """The longest flip time in s with that input switching, or None if one of its copies never
        settles."""
        def switches(name):
            return name.split(": ", 1)[1].startswith(f"{switching} ")

        names = [name for name in self.figures if switches(name)]
        if any(switches(name) for name in self.never) or not names:
            return None
        return max(self.figures[name] for name in names)

    @property
    def largest_glitch(self):
        """(copy name, (peak, back)) with the largest peak, or None if every copy flips."""
        if not self.glitches:
            return None
        return max(self.glitches.items(), key=lambda item: item[1][0])


def glitch(copy, path, vdd, hold=HOLD):
    """(peak, back) of a copy whose outputs hold: the largest distance in V of either output from its rail
    once the ramp starts, and the time in s from the pair's crossing until both are within the band again,
    or None if they never leave it."""
    table = flip.read_table(path, copy.name)
    time = flip.vector(table, "time", copy.name)
    signal, complement = (flip.vector(table, name, copy.name) for name in copy.pair)
    start = flip.crossing(time, [a - b for a, b in zip(signal, complement)], 0.0,
                          f"{copy.name}: input pair {' and '.join(copy.pair)}")
    band = flip.BAND * vdd
    peak, settled = 0.0, []
    for name, share in copy.rails:
        values = flip.vector(table, name, copy.name)
        rail = share * vdd
        distance = max(abs(value - rail) for t, value in zip(time, values) if t >= hold)
        peak = max(peak, distance)
        if distance > band:
            settled.append(flip.settling(time, values, rail, band, f"{copy.name}: output {name}", hold))
    return peak, (max(settled) - start if settled else None)


def measure(folder, made, vdd):
    """{cell: Result} of a run's transition copies. A copy whose outputs end outside their bands is listed
    as such, and anything else that can't be measured raises."""
    results = {}
    for copy in made:
        figures, glitches, never = results.setdefault(copy.cell, ({}, {}, []))
        path = Path(folder) / copy.table
        try:
            if copy.case.flips:
                figures.update(flip.flips([(copy.transition(vdd), path)], vdd))
            else:
                glitches[copy.name] = glitch(copy, path, vdd)
        except flip.NeverSettles:
            never.append(copy.name)
    return {name: Result(figures, glitches, tuple(never)) for name, (figures, glitches, never) in results.items()}


def quiescent(folder, made):
    """{copy: supply current in A, positive into the cell} from the run's operating point."""
    path = Path(folder) / "quiescent.txt"
    values = flip.read_print(path, f"{Path(folder).name}: operating point")
    currents = {}
    for copy in made:
        if copy.supply not in values:
            raise DcvsError(f"{path}: no {copy.supply}")
        currents[copy] = -values[copy.supply]
    return currents


def held_currents(setup, names, bench, what):
    """{copy: supply current in A, positive into the cell} of each named cell held at each of its legal
    input states, from an operating point run in the setup's folder under bench."""
    made = copies((name, check_ports(spice.cell_ports(setup, name), name, "netlist"), state)
                  for name in names for state in states(name))
    folder = setup.folder / bench
    title = f"DCVS {what} of {', '.join(names)} at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C"
    spice.run(folder, op_deck(title, setup.lines, made, setup.vdd))
    return quiescent(folder, made)


def meas_values(folder, made, vdd, meas=measures, error=DcvsError):
    """{copy: [value of each of its meas(copy, vdd) statements, in order]} from the run's meas.txt."""
    path = Path(folder) / "meas.txt"
    found = flip.read_print(path, f"{Path(folder).name}: meas")
    values = {}
    for copy in made:
        names = [line.split()[2] for line in meas(copy, vdd)]
        if missing := [name for name in names if name not in found]:
            raise error(f"{copy.name}: {path} gives no {', '.join(missing)}")
        values[copy] = [found[name] for name in names]
    return values


def meas_results(folder, made, vdd):
    """{copy name: flip time in s, or peak in V if its outputs hold} from the run's meas statements."""
    figures = {}
    for copy, values in meas_values(folder, made, vdd).items():
        if copy.case.flips:
            cross, settled_x, settled_x_n = values
            figures[copy.name] = max(settled_x, settled_x_n) - cross
        else:
            rails = [share * vdd for _, share in copy.rails for _ in range(2)]
            figures[copy.name] = max(abs(value - rail) for value, rail in zip(values, rails))
    return figures
