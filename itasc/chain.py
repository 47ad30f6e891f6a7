"""The chain bench: each DCVS cell driven by a real output pair and driving a cell of its own kind."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from itasc import dcvs, flip, skew, spice

XOR2 = "itasc_dcvs_xor2_1"
S2D = "itasc_s2d_1"
MIRRORED = "mirrored"
DRIVERS = (XOR2, S2D, MIRRORED)

# the next cell of the chain: its input pair that the cell drives, and its other inputs' levels
NEXT = {
    "itasc_dcvs_xor2_1": ("A", {"B": 0}),
    "itasc_dcvs_ao21_1": ("C", {"G": 0, "P": 1}),
}


class ChainError(RuntimeError):
    pass


def short(driver):
    return {XOR2: "xor2", S2D: "s2d", MIRRORED: "mirrored"}[driver]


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


def links(cells):
    """Every transition of each cell that flips X, after each driver, numbered from 1."""
    made = []
    for name in cells:
        for driver in DRIVERS:
            for case in dcvs.cases(name):
                if case.flips:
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
        pins = {**rails(link), "A": link.node("a"), "X": link.node("in"), "X_N": link.node("in_n")}
        if link.driver == XOR2:
            lines.append(f"V{tag}_a_n {link.node('a_n')} 0 {dcvs.source(1 - first, 1 - last, vdd)}")
            pins.update({"A_N": link.node("a_n"), "B": "0", "B_N": link.vpwr})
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


def chain_bench(setup, names, out=print, jobs=None):
    """For each DCVS cell of names, its worst in-context delay and the worst skew it hands on after each
    driver: an extracted xor2's pair, the s2d's pair and a mirrored ramp pair, as CELL_after_DRIVER_ps and
    CELL_after_DRIVER_skew_ps. The drivers must be among names, so that their netlists are given."""
    cells = [name for name in names if name in dcvs.CELLS]
    if not cells:
        raise ChainError(f"none of {', '.join(names)} is a DCVS cell of the table")
    ports = {}
    for name in cells:
        ports[name] = dcvs.check_ports(spice.cell_ports(setup, name), name, "netlist")
    ports[S2D] = skew.check_ports(spice.cell_ports(setup, S2D), S2D)
    if XOR2 not in ports:
        ports[XOR2] = dcvs.check_ports(spice.cell_ports(setup, XOR2), XOR2, "netlist")

    made = links(cells)
    groups = {driver: [link for link in made if link.driver == driver] for driver in DRIVERS}
    title = f"DCVS chain at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C"

    def simulate(driver):
        folder = setup.folder / "chain" / short(driver)
        spice.run(folder, deck(f"{title}, after {short(driver)}", setup.lines, groups[driver], ports, setup.vdd))
        return folder

    jobs = jobs or min(len(DRIVERS), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = dict(zip(DRIVERS, pool.map(simulate, DRIVERS)))

    results = {}
    for name in cells:
        for driver in DRIVERS:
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
