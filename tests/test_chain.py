from pathlib import Path

import pytest

from itasc import chain, dcvs, flip, skew, spice
from waves import at, write_table

VDD = 1.8
PS = 1e-12
XOR2_PORTS = ("A", "A_N", "B", "B_N", "VGND", "VNB", "VPB", "VPWR", "X", "X_N")
AO21_PORTS = ("C", "C_N", "G", "G_N", "P", "P_N", "VGND", "VNB", "VPB", "VPWR", "X", "X_N")
S2D_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "X", "X_N")
PORTS = {chain.XOR2: XOR2_PORTS, "itasc_dcvs_ao21_1": AO21_PORTS, chain.S2D: S2D_PORTS}


def link(cell, name, driver=chain.XOR2):
    return next(each for each in chain.links([cell]) if each.driver == driver and each.case.name == name)


def instances(lines):
    """{instance: {pin: node}} of the X lines."""
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = dict(zip(PORTS[fields[-1]], fields[1:-1]))
    return found


def test_every_flipping_transition_comes_after_each_driver():
    made = chain.links(["itasc_dcvs_xor2_1", "itasc_dcvs_ao21_1"])
    assert len(made) == 3 * 8 + 3 * 10
    assert len({each.tag for each in made}) == len({each.table for each in made}) == len(made)
    assert all(each.case.flips for each in made)


def test_the_xor2_driver_hands_its_pair_to_the_switching_input():
    # the ao21's C rises under G = 0, P = 1: the driving xor2 has B = 0, so its X follows A
    each = link("itasc_dcvs_ao21_1", "C rises, G = 0, P = 1")
    lines = chain.link_lines(each, PORTS, VDD)
    wired = instances(lines)
    tag = each.tag
    driver, cell, following = wired[f"X{tag}_driver"], wired[f"X{tag}_cell"], wired[f"X{tag}_next"]
    assert (driver["X"], driver["X_N"]) == (cell["C"], cell["C_N"]) == (f"{tag}_in", f"{tag}_in_n")
    assert (driver["B"], driver["B_N"]) == ("0", f"{tag}_vpwr")
    assert (cell["G"], cell["G_N"], cell["P"], cell["P_N"]) == ("0", f"{tag}_vpwr", f"{tag}_vpwr", "0")
    assert (following["C"], following["C_N"]) == (cell["X"], cell["X_N"])
    assert (following["G"], following["P"]) == ("0", f"{tag}_vpwr")
    ramps = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert ramps[f"V{tag}_a"].endswith(dcvs.source(0, 1, VDD))
    assert ramps[f"V{tag}_a_n"].endswith(dcvs.source(1, 0, VDD))


def test_the_s2d_driver_takes_one_ramp_and_a_mirrored_pair_takes_two():
    each = link("itasc_dcvs_xor2_1", "A falls, B = 1", chain.S2D)
    lines = chain.link_lines(each, PORTS, VDD)
    assert instances(lines)[f"X{each.tag}_driver"]["A"] == f"{each.tag}_a"
    assert [line.split()[0] for line in lines if line.startswith("V")] == [f"V{each.tag}_vpwr", f"V{each.tag}_a"]
    mirrored = link("itasc_dcvs_xor2_1", "A falls, B = 1", chain.MIRRORED)
    lines = chain.link_lines(mirrored, PORTS, VDD)
    assert f"X{mirrored.tag}_driver" not in instances(lines)
    assert any(line.startswith(f"V{mirrored.tag}_in_n ") for line in lines)


def test_a_driver_with_a_pin_the_chain_does_not_wire_fails():
    each = link("itasc_dcvs_xor2_1", "A rises, B = 0", chain.S2D)
    with pytest.raises(chain.ChainError, match="SLEEP"):
        chain.link_lines(each, {**PORTS, chain.S2D: S2D_PORTS + ("SLEEP",)}, VDD)


def table(tmp_path, each, x_end=VDD, name="l.txt"):
    """The pair into the cell: the rising rail at 50% at 110 ps and the falling one at 180 ps. The cell's
    X_N falls through 50% at 200 ps and X rises through it at 300 ps, ending at x_end. 600 ps long."""
    waves = [{0.0: 0.0, 100 * PS: 0.0, 120 * PS: VDD, 600 * PS: VDD},
             {0.0: VDD, 160 * PS: VDD, 200 * PS: 0.0, 600 * PS: 0.0},
             {0.0: 0.0, 250 * PS: 0.0, 350 * PS: x_end, 600 * PS: x_end},
             {0.0: VDD, 150 * PS: VDD, 250 * PS: 0.0, 600 * PS: 0.0}]
    times = sorted(set().union(*waves) | {t * PS for t in range(0, 601, 10)})
    rows = [(t, *(at(wave, t) for wave in waves)) for t in times]
    return write_table(tmp_path / name, ["time", *each.vectors], rows)


def test_delay_runs_from_the_later_input_rail_to_the_later_output(tmp_path):
    each = link("itasc_dcvs_xor2_1", "A rises, B = 0")
    timing = chain.timing(each, table(tmp_path, each), VDD)
    assert timing.delay == pytest.approx(300 * PS - 180 * PS)
    assert timing.skew_in == pytest.approx(70 * PS)
    assert timing.skew_out == pytest.approx(100 * PS)


def test_an_output_just_inside_its_band_counts_and_just_past_it_never_settles(tmp_path):
    each = link("itasc_dcvs_xor2_1", "A rises, B = 0")
    band = flip.BAND * VDD
    assert chain.timing(each, table(tmp_path, each, VDD - band + 1e-3), VDD).delay > 0
    with pytest.raises(flip.NeverSettles, match="output"):
        chain.timing(each, table(tmp_path, each, VDD - band - 1e-3, "past.txt"), VDD)


def test_a_missing_table_fails(tmp_path):
    each = link("itasc_dcvs_xor2_1", "A rises, B = 0")
    with pytest.raises(flip.FlipError, match="no table"):
        chain.timing(each, tmp_path / "absent.txt", VDD)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_takes_each_figure_from_its_own_link_in_either_order(order):
    timings = {"fast": chain.Timing(150 * PS, 80 * PS, 120 * PS), "slow": chain.Timing(210 * PS, 40 * PS, 90 * PS)}
    found = chain.worst({name: timings[name] for name in order})
    assert found.delay == ("slow", pytest.approx(210 * PS))
    assert found.skew_in == ("fast", pytest.approx(80 * PS))
    assert found.skew_out == ("fast", pytest.approx(120 * PS))


def test_worst_of_nothing_fails():
    with pytest.raises(chain.ChainError):
        chain.worst({})


def test_the_last_crossing_is_taken_after_a_glitch():
    # through 0.9 V at 1.5 (a glitch), back under at 2.5, and through it for good at 3.5
    time, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.6, 1.2, 0.6, 1.2]
    assert flip.last_crossing(time, values, 0.9, "glitch") == pytest.approx(3.5)


def test_a_wave_that_ends_where_it_started_has_no_last_crossing():
    with pytest.raises(flip.FlipError, match="does not cross"):
        flip.last_crossing([0.0, 1.0, 2.0], [0.0, 1.2, 0.1], 0.9, "back")


def netlist(tmp_path, s2d_ports=S2D_PORTS):
    path = tmp_path / "cells.spice"
    lines = []
    for cell, ports in {**PORTS, chain.S2D: s2d_ports}.items():
        lines += [f".subckt {cell} {' '.join(ports)}", f".ends {cell}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def setup(tmp_path, path):
    return spice.Setup("tt_025C_1v80", VDD, 25.0, ("* models",), (path,), tmp_path / "runs")


def test_an_s2d_whose_pins_differ_fails_before_any_run(tmp_path):
    path = netlist(tmp_path, S2D_PORTS[:-1])
    with pytest.raises(skew.SkewError, match="itasc_s2d_1 has pins"):
        chain.chain_bench(setup(tmp_path, path), ["itasc_dcvs_xor2_1", chain.S2D])
    assert not (tmp_path / "runs").exists()


def test_a_netlist_without_the_s2d_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt {chain.XOR2} {' '.join(XOR2_PORTS)}\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no subcircuit itasc_s2d_1"):
        chain.chain_bench(setup(tmp_path, path), ["itasc_dcvs_xor2_1"])


def test_a_chain_of_no_dcvs_cell_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="none of"):
        chain.chain_bench(setup(tmp_path, netlist(tmp_path)), [chain.S2D])


# drivers

@pytest.fixture
def silent(tmp_path, monkeypatch, spinit):
    """A stand-in ngspice that writes no table, so a bench stops after writing its decks."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


CASES = Path(__file__).resolve().parent / "cases" / "sizing"


def test_the_default_drivers_give_the_decks_of_before(tmp_path, silent):
    with pytest.raises(flip.FlipError, match="no table"):
        chain.chain_bench(setup(tmp_path, netlist(tmp_path)), [chain.XOR2, "itasc_dcvs_ao21_1", chain.S2D])
    for driver in ("xor2", "s2d", "mirrored"):
        deck = (tmp_path / "runs" / "chain" / driver / "deck.sp").read_text()
        assert deck.replace(str(tmp_path), "TMP") == (CASES / f"chain_{driver}.sp").read_text()


def test_an_ao21_driver_hands_its_carry_to_the_next_ao21s_carry(tmp_path, silent):
    # only the ao21's netlist, as the chain needs neither the s2d's nor the xor2's here
    path = tmp_path / "ao21.spice"
    path.write_text(f".subckt {chain.AO21} {' '.join(AO21_PORTS)}\n.ends\n")
    with pytest.raises(flip.FlipError, match="no table"):
        chain.chain_bench(setup(tmp_path, path), [chain.AO21], drivers=[chain.AO21])
    assert sorted(path.name for path in (tmp_path / "runs" / "chain").iterdir()) == ["ao21"]
    lines = (tmp_path / "runs" / "chain" / "ao21" / "deck.sp").read_text().splitlines()
    assert lines[0] == "DCVS chain at tt_025C_1v80, 1.8 V, 25 C, after ao21"
    assert [line for line in lines if line.startswith("* l")] == [
        "* l1: itasc_dcvs_ao21_1 after ao21: C rises, G = 0, P = 1",
        "* l2: itasc_dcvs_ao21_1 after ao21: C falls, G = 0, P = 1"]
    wired = instances(lines)
    for tag, (first, last) in (("l1", (0, 1)), ("l2", (1, 0))):
        driver, cell, following = wired[f"X{tag}_driver"], wired[f"X{tag}_cell"], wired[f"X{tag}_next"]
        assert (driver["C"], driver["C_N"]) == (f"{tag}_a", f"{tag}_a_n")
        for each in (driver, cell, following):
            assert (each["G"], each["G_N"], each["P"], each["P_N"]) == ("0", f"{tag}_vpwr", f"{tag}_vpwr", "0")
        assert (driver["X"], driver["X_N"]) == (cell["C"], cell["C_N"]) == (f"{tag}_in", f"{tag}_in_n")
        assert (following["C"], following["C_N"]) == (cell["X"], cell["X_N"]) == (f"{tag}_x", f"{tag}_x_n")
        assert f"V{tag}_a {tag}_a 0 {dcvs.source(first, last, VDD)}" in lines
        assert f"V{tag}_a_n {tag}_a_n 0 {dcvs.source(1 - first, 1 - last, VDD)}" in lines


def test_an_ao21_driver_feeds_only_the_pair_of_the_chain():
    made = chain.links([chain.XOR2, chain.AO21], [chain.AO21])
    assert [(each.cell, each.case.name) for each in made] == [
        (chain.XOR2, "A rises, B = 0"), (chain.XOR2, "A rises, B = 1"),
        (chain.XOR2, "A falls, B = 0"), (chain.XOR2, "A falls, B = 1"),
        (chain.AO21, "C rises, G = 0, P = 1"), (chain.AO21, "C falls, G = 0, P = 1")]


@pytest.mark.parametrize("drivers, message", [(["inverter"], "no chain driver inverter"),
                                              ([], "needs its drivers"), ([chain.S2D, chain.S2D], "each named once")])
def test_unknown_or_repeated_drivers_fail(drivers, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.links([chain.XOR2], drivers)
