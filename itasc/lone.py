"""Delay, energy and leakage of each DCVS cell on its own, driven by ideal ramps into a fixed load."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from itasc import dcvs, flip, skew, spice

# The first slew index point of the sky130_fd_sc_hs Liberty, whose slew thresholds are 20 and 80%.
SLEW = 17.35e-12             # s, 20 to 80%
RAMP = SLEW / 0.6            # s, 0 to 100%
LOAD = 9.5e-15               # F, on each of X and X_N
STOP = dcvs.HOLD + dcvs.AFTER


class LoneError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    delays: dict             # {output pin: s from the input pair's 50% to the output's last 50%}
    energy: float            # J, drawn from VPWR less what the rising output's load keeps


@dataclass(frozen=True)
class Lone:
    delay: tuple             # (arc and output, s), the slowest
    energy: float            # J, mean over the arcs
    energy_worst: tuple      # (arc, J), the largest


@dataclass(frozen=True)
class Leakage:
    mean: float              # W, over the legal input states
    worst: tuple             # (state, W), the largest


def femtofarads(farads):
    return f"{farads * 1e15:g}f"


def measures(copy, vdd, hold=dcvs.HOLD, stop=STOP):
    """meas statements for the cross-check: from the switching input at 50% to each output's last 50%,
    and the charge through the copy's supply from the ramp's start to the run's end."""
    tag, half = copy.tag, vdd / 2
    edge = "rise" if copy.case.rises else "fall"
    lines = [f"meas tran delay_{tag}_{pin.lower()} trig {copy.v(copy.case.switching)} val={half:g} {edge}=1 "
             f"targ {copy.v(pin)} val={half:g} cross=last" for pin in dcvs.OUTPUTS]
    lines.append(f"meas tran charge_{tag} integ {copy.supply} from={hold:g} to={stop:g}")
    return lines


def deck(title, lines, made, vdd, step=dcvs.STEP, check_step=None, ramp=RAMP, load=LOAD):
    """A transient of the copies whose inputs, outputs and supply current go into one table a copy, and
    with check_step a second transient at that step measured by meas statements into meas.txt."""
    return dcvs.deck(title, lines, made, vdd, step, quiescent=False, check_step=check_step, ramp=ramp,
                     load=femtofarads(load), supply=True, meas=measures)


def integral(time, values, start, what):
    """The trapezoidal integral of values from start to the table's end."""
    if not time[0] <= start < time[-1]:
        raise LoneError(f"{what}: the table ({time[0]:g} to {time[-1]:g} s) has no time after {start:g} s")
    points = [(start, flip.value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if t > start]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def arc(copy, path, vdd, load=LOAD, hold=dcvs.HOLD):
    """One arc's delays and energy from its table. Each output must settle within the band of its final
    rail by the table's end, or NeverSettles is raised."""
    what = copy.name
    table = flip.read_table(path, what)
    time = flip.vector(table, "time", what)
    signal, complement = (flip.vector(table, name, what) for name in copy.pair)
    start = flip.crossing(time, [a - b for a, b in zip(signal, complement)], 0.0,
                          f"{what}: input pair {' and '.join(copy.pair)}")

    delays = {}
    for (name, share), pin in zip(copy.rails, dcvs.OUTPUTS):
        values = flip.vector(table, name, what)
        flip.settling(time, values, share * vdd, flip.BAND * vdd, f"{what}: output {name}", hold)
        crossed = flip.last_crossing(time, values, vdd / 2, f"{what}: output {name}")
        if crossed <= start:
            raise LoneError(f"{what}: output {name} crosses {vdd / 2:g} V at {crossed:g} s, not after the input "
                            f"pair at {start:g} s")
        delays[pin] = crossed - start

    # ngspice counts a source's current in at its positive terminal, so a supply that delivers reads negative
    current = flip.vector(table, copy.supply, what)
    drawn = -integral(time, current, hold, f"{what}: supply {copy.supply}")
    return Arc(delays, vdd * drawn - load * vdd ** 2)


def largest(figures, what):
    """(name, value) with the largest value of {name: value}."""
    if not figures:
        raise LoneError(f"no {what} to take the worst of")
    return max(figures.items(), key=lambda item: item[1])


def summary(measured):
    """The cell's Lone from {copy: Arc}."""
    delays = {f"{copy.case.name}, output {pin}": delay
              for copy, found in measured.items() for pin, delay in found.delays.items()}
    energies = {copy.case.name: found.energy for copy, found in measured.items()}
    return Lone(flip.worst(delays), sum(energies.values()) / len(energies), largest(energies, "arcs"))


def meas_results(folder, made, vdd, load=LOAD):
    """{copy name: Arc} from the run's meas statements."""
    results = {}
    for copy, values in dcvs.meas_values(folder, made, vdd, meas=measures, error=LoneError).items():
        delays = dict(zip(dcvs.OUTPUTS, values[:2]))
        results[copy.name] = Arc(delays, -vdd * values[2] - load * vdd ** 2)
    return results


def fj(joules):
    return f"{joules * 1e15:.2f}"


def lone_bench(setup, names, out=print, jobs=None, check_step=None):
    """The slowest arc of each named DCVS cell as dcvs_CELL_lone_ps, and its mean energy a transition as
    dcvs_CELL_fj. Each cell runs in its own deck. A cell with an arc that never settles prints neither
    figure and is left out of the results, only a note names the arc. With check_step each deck runs a
    second transient at that step, measured by meas statements into its meas.txt."""
    made = dcvs.flip_copies(setup, names)
    groups = {name: [copy for copy in made if copy.cell == name] for name in names}

    def simulate(name):
        folder = setup.folder / "lone" / dcvs.cell(name).short
        title = f"DCVS lone arcs of {name} at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C"
        return spice.run(folder, deck(title, setup.lines, groups[name], setup.vdd, check_step=check_step))

    jobs = jobs or min(len(names), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = dict(zip(names, pool.map(simulate, names)))

    measured, never = {name: {} for name in names}, {name: [] for name in names}
    for copy in made:
        try:
            measured[copy.cell][copy] = arc(copy, folders[copy.cell] / copy.table, setup.vdd)
        except flip.NeverSettles:
            never[copy.cell].append(copy.case.name)

    results = {}
    for name in names:
        short = dcvs.cell(name).short
        if never[name]:
            out(f"note: {short} prints no lone figures, as it never settles within {dcvs.AFTER * 1e9:g} ns in "
                f"{'; '.join(never[name])}")
            continue
        result = results[name] = summary(measured[name])
        out(f"note: {short} slowest lone arc {result.delay[0]}")
        out(f"{short}_lone_ps = {flip.ps(result.delay[1])}")
        out(f"note: {short} most energy in {result.energy_worst[0]}, {fj(result.energy_worst[1])} fJ")
        out(f"{short}_fj = {fj(result.energy)}")
    return results


def s2d_bench(setup, names, out=print):
    """The slowest output of each named s2d over both edges of A, driven by a ramp of the same slew into
    the same load as the DCVS cells' lone arcs, as CELL_lone_ps without the itasc_ prefix."""
    cells = [(name, skew.check_ports(spice.cell_ports(setup, name), name)) for name in names]
    folder = setup.folder / "lone" / "s2d"
    title = f"s2d lone delay of {', '.join(names)} at {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C"
    spice.run(folder, skew.deck(title, setup.lines, cells, setup.vdd, length=RAMP, load=f"{LOAD * 1e15:g}f"))

    results = {}
    for index, name in enumerate(names, 1):
        timings = skew.table_timings(folder / skew.table(index), index, setup.vdd, f"{name} at {setup.corner}")
        slowest = max(((f"{edge}, output {pin}", delay) for edge, timing in timings.items()
                       for pin, delay in (("X", timing.delay_x), ("X_N", timing.delay_x_n))), key=lambda item: item[1])
        short = name.removeprefix("itasc_")
        out(f"note: {short} slowest lone output {slowest[0]}")
        out(f"{short}_lone_ps = {flip.ps(slowest[1])}")
        results[name] = slowest
    return results


def leakage_bench(setup, names, out=print):
    """The mean supply power of each named DCVS cell at the operating point over its legal input states,
    as dcvs_CELL_leak_nw."""
    currents = dcvs.held_currents(setup, names, "leakage", "leakage")

    results = {}
    for name in names:
        short = dcvs.cell(name).short
        powers = {dcvs.describe(name, copy.state): setup.vdd * current
                  for copy, current in currents.items() if copy.cell == name}
        worst = largest(powers, f"{name} states")
        result = results[name] = Leakage(sum(powers.values()) / len(powers), worst)
        out(f"note: {short} leaks most at {worst[0]}, {worst[1] * 1e9:.4g} nW")
        out(f"{short}_leak_nw = {result.mean * 1e9:.4g}")
    return results
