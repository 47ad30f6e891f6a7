"""The chain bench: each DCVS cell driven by a real output pair and driving a cell of its own kind."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from itasc import dcvs, flip, skew, spice

XOR2 = "itasc_dcvs_xor2_1"
AO21 = "itasc_dcvs_ao21_1"
S2D = "itasc_s2d_1"
MIRRORED = "mirrored"
DRIVERS = (XOR2, S2D, MIRRORED)
KNOWN = (XOR2, AO21, S2D, MIRRORED)

# The input pair that a DCVS cell takes from the one before it in a chain, with its other inputs'
# levels. It is used for the next cell, and for a DCVS driver, whose pair is ramped.
NEXT = {
    "itasc_dcvs_xor2_1": ("A", {"B": 0}),
    "itasc_dcvs_ao21_1": ("C", {"G": 0, "P": 1}),
}


class ChainError(RuntimeError):
    pass


def short(driver):
    return {XOR2: "xor2", AO21: "ao21", S2D: "s2d", MIRRORED: "mirrored"}[driver]


def check_drivers(drivers):
    drivers = tuple(drivers)
    if unknown := [driver for driver in drivers if driver not in KNOWN]:
        raise ChainError(f"no chain driver {', '.join(unknown)}, only {', '.join(KNOWN)}")
    if not drivers or len(set(drivers)) != len(drivers):
        raise ChainError("the chain needs its drivers, each named once")
    return drivers


def drives(driver, case):
    """Whether the driver feeds the case: an ao21 drives only the chain's own pair, as its carry does in
    an adder, and the others drive any switching pair."""
    return driver != AO21 or case.switching == NEXT[case.cell.name][0]


@dataclass(frozen=True)
class Link:
    """A driver, the cell under test in one transition, and the next cell, with their own supply."""
    driver: str
    case: dcvs.Case
    number: int

    @property
    def cell(self):
        return self.case.cell.name

    @property
    def tag(self):
        return f"l{self.number}"

    @property
    def name(self):
        return f"{self.cell} after {short(self.driver)}: {self.case.name}"

    @property
    def table(self):
        return f"{self.tag}_{short(self.driver)}_{self.case.stem}.txt"

    @property
    def vpwr(self):
        return f"{self.tag}_vpwr"

    def node(self, name):
        return f"{self.tag}_{name}"

    def level(self, level):
        return self.vpwr if level else "0"

    @property
    def vectors(self):
        """The pair into the cell, and the cell's X and X_N."""
        return [f"v({self.node(name)})" for name in ("in", "in_n", "x", "x_n")]


def links(cells, drivers=DRIVERS):
    """Every transition of each cell that flips X, after each driver that feeds it, numbered from 1."""
    made = []
    for name in cells:
        for driver in check_drivers(drivers):
            for case in dcvs.cases(name):
                if case.flips and drives(driver, case):
                    made.append(Link(driver, case, len(made) + 1))
    return made


def instance(name, ports, pins, where):
    """An X line of cell name whose ports connect as {pin: node}."""
    if missing := set(ports) - set(pins):
        raise ChainError(f"{where}: {name} has pins {', '.join(sorted(missing))} that the chain does not wire")
    return f"{' '.join(pins[pin] for pin in ports)} {name}"


def rails(link):
    return {"VGND": "0", "VNB": "0", "VPB": link.vpwr, "VPWR": link.vpwr}


def link_lines(link, ports, vdd):
    """The link's supply, driver, cell under test and next cell, with 5 fF on the next cell's outputs."""
    tag, case = link.tag, link.case
    first, last = (0, 1) if case.rises else (1, 0)
    lines = [f"* {tag}: {link.name}", f"V{tag}_vpwr {link.vpwr} 0 {vdd:g}"]

    # driver
    if link.driver == MIRRORED:
        lines += [f"V{tag}_in {link.node('in')} 0 {dcvs.source(first, last, vdd)}",
                  f"V{tag}_in_n {link.node('in_n')} 0 {dcvs.source(1 - first, 1 - last, vdd)}"]
    else:
        lines.append(f"V{tag}_a {link.node('a')} 0 {dcvs.source(first, last, vdd)}")
        pins = {**rails(link), "X": link.node("in"), "X_N": link.node("in_n")}
        if link.driver == S2D:
            pins["A"] = link.node("a")
        else:
            lines.append(f"V{tag}_a_n {link.node('a_n')} 0 {dcvs.source(1 - first, 1 - last, vdd)}")
            pair, held = NEXT[link.driver]
            pins.update({pair: link.node("a"), f"{pair}_N": link.node("a_n")})
            for name, level in held.items():
                pins.update({name: link.level(level), f"{name}_N": link.level(1 - level)})
        lines.append(f"X{tag}_driver {instance(link.driver, ports[link.driver], pins, link.name)}")

    # cell under test
    pins = {**rails(link), case.switching: link.node("in"), f"{case.switching}_N": link.node("in_n"),
            "X": link.node("x"), "X_N": link.node("x_n")}
    for name, level in zip(case.held, case.others):
        pins.update({name: link.level(level), f"{name}_N": link.level(1 - level)})
    lines.append(f"X{tag}_cell {instance(link.cell, ports[link.cell], pins, link.name)}")

    # next cell
    pair, held = NEXT[link.cell]
    pins = {**rails(link), pair: link.node("x"), f"{pair}_N": link.node("x_n"),
            "X": link.node("next_x"), "X_N": link.node("next_x_n")}
    for name, level in held.items():
        pins.update({name: link.level(level), f"{name}_N": link.level(1 - level)})
    lines.append(f"X{tag}_next {instance(link.cell, ports[link.cell], pins, link.name)}")
    lines += [f"C{tag}_next_x {link.node('next_x')} 0 {dcvs.LOAD}",
              f"C{tag}_next_x_n {link.node('next_x_n')} 0 {dcvs.LOAD}"]
    return lines


def deck(title, lines, made, ports, vdd, step=dcvs.STEP):
    body = [title, *lines]
    for link in made:
        body += link_lines(link, ports, vdd)
    commands = [f"tran {step:g} {dcvs.HOLD + dcvs.AFTER:g} 0 {step:g}"]
    commands += [f"wrdata {link.table} {' '.join(link.vectors)}" for link in made]
    return "\n".join([*body, *spice.control(*commands), ".end", ""])


@dataclass(frozen=True)
class Timing:
    delay: float             # s, from the later of the input pair at 50% to the later of X and X_N at 50%
    skew_in: float           # s, between the input pair's 50% crossings
    skew_out: float          # s, between X and X_N at 50%


def timing(link, path, vdd):
    """The link's Timing from its table. A pair counts from its later rail at 50%, so that the delays of a
    chain's stages add up to the chain's. Outputs must end within the band of their final rails."""
    table = flip.read_table(path, link.name)
    time = flip.vector(table, "time", link.name)
    signal, complement, x, x_n = (flip.vector(table, name, link.name) for name in link.vectors)
    half = vdd / 2
    ins = [flip.last_crossing(time, values, half, f"{link.name}: input {name}")
           for name, values in zip(link.vectors, (signal, complement))]
    outs = []
    for name, values, share in ((link.vectors[2], x, link.case.x_last), (link.vectors[3], x_n, 1 - link.case.x_last)):
        flip.settling(time, values, share * vdd, flip.BAND * vdd, f"{link.name}: output {name}", dcvs.HOLD)
        outs.append(flip.last_crossing(time, values, half, f"{link.name}: output {name}"))
    return Timing(max(outs) - max(ins), abs(ins[0] - ins[1]), abs(outs[0] - outs[1]))


@dataclass(frozen=True)
class Worst:
    delay: tuple             # (link name, s)
    skew_out: tuple          # (link name, s)
    skew_in: tuple           # (link name, s)


def worst(timings):
    """Worst delay and skews over {link name: Timing}."""
    if not timings:
        raise ChainError("no links to take the worst of")
    return Worst(*(max(((name, getattr(each, figure)) for name, each in timings.items()), key=lambda item: item[1])
                   for figure in ("delay", "skew_out", "skew_in")))


def chain_bench(setup, names, out=print, jobs=None, drivers=DRIVERS):
    """For each DCVS cell of names, its worst in-context delay and the worst skew it hands on after each
    driver, as CELL_after_DRIVER_ps and CELL_after_DRIVER_skew_ps. The drivers are by default an extracted
    xor2's pair, the s2d's pair and a mirrored ramp pair, and an extracted ao21's carry can be added.
    The setup's netlists must hold every driver's cell."""
    drivers = check_drivers(drivers)
    cells = [name for name in names if name in dcvs.CELLS]
    if not cells:
        raise ChainError(f"none of {', '.join(names)} is a DCVS cell of the table")
    ports = {}
    for name in cells:
        ports[name] = dcvs.check_ports(spice.cell_ports(setup, name), name, "netlist")
    if S2D in drivers:
        ports[S2D] = skew.check_ports(spice.cell_ports(setup, S2D), S2D)
    for driver in drivers:
        if driver in dcvs.CELLS and driver not in ports:
            ports[driver] = dcvs.check_ports(spice.cell_ports(setup, driver), driver, "netlist")

    made = links(cells, drivers)
    groups = {driver: [link for link in made if link.driver == driver] for driver in drivers}
    title = f"DCVS chain at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C"

    def simulate(driver):
        folder = setup.folder / "chain" / short(driver)
        spice.run(folder, deck(f"{title}, after {short(driver)}", setup.lines, groups[driver], ports, setup.vdd))
        return folder

    jobs = jobs or min(len(drivers), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = dict(zip(drivers, pool.map(simulate, drivers)))

    results = {}
    for name in cells:
        for driver in drivers:
            figure = f"{dcvs.cell(name).short}_after_{short(driver)}"
            try:
                timings = {link.name: timing(link, Path(folders[driver]) / link.table, setup.vdd)
                           for link in groups[driver] if link.cell == name}
            except flip.NeverSettles as error:
                out(f"note: {figure} prints no figure, as an output never settles: {error}")
                continue
            found = worst(timings)
            results[(name, driver)] = found
            out(f"note: {figure}: slowest {found.delay[0]}, largest skew out {found.skew_out[0]}, "
                f"largest skew in {flip.ps(found.skew_in[1])} ps")
            out(f"{figure}_ps = {flip.ps(found.delay[1])}")
            out(f"{figure}_skew_ps = {flip.ps(found.skew_out[1])}")
    return results
