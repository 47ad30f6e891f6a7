from pathlib import Path

import pytest

from itasc import dcvs, flip, spice
from itasc.dcvs import DcvsError
from waves import at, write_table

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.62
PS = 1e-12
XOR2, AO21 = "itasc_dcvs_xor2_1", "itasc_dcvs_ao21_1"


def cdl(cell):
    return ROOT / "cells" / f"{cell}.cdl"


def ports(cell):
    return spice.read_schematic(cdl(cell), cell).ports


def by_name(cell):
    return {case.name: case for case in dcvs.cases(cell)}


def copy_of(cell, name, number=1):
    return dcvs.copies([(cell, ports(cell), by_name(cell)[name])], start=number)[0]


def write_copy(folder, copy, waves, end=dcvs.HOLD + dcvs.AFTER):
    """The copy's table from {vector: {time: value}}, every other vector held at its first level."""
    levels = {}
    for name, level in zip(dcvs.cell(copy.cell).inputs, copy.case.first):
        levels[copy.v(name)], levels[copy.v(f"{name}_N")] = level * VDD, (1 - level) * VDD
    levels[copy.v("X")], levels[copy.v("X_N")] = copy.case.x_first * VDD, (1 - copy.case.x_first) * VDD
    points = {name: waves.get(name, {0.0: levels[name], end: levels[name]}) for name in copy.vectors}
    times = sorted({t for wave in points.values() for t in wave})
    rows = [[t, *(at(points[name], t) for name in copy.vectors)] for t in times]
    return write_table(Path(folder) / copy.table, ["time", *copy.vectors], rows)


# transitions

def test_xor2_has_its_eight_transitions_and_every_one_flips():
    cases = dcvs.cases(XOR2)
    assert [case.name for case in cases] == [
        "A rises, B = 0", "A rises, B = 1", "A falls, B = 0", "A falls, B = 1",
        "B rises, A = 0", "B rises, A = 1", "B falls, A = 0", "B falls, A = 1"]
    assert all(case.flips for case in cases)
    assert [case.x_last for case in cases] == [a ^ b for a, b in (case.last for case in cases)]


def test_copies_name_their_tables_by_number_and_transition():
    made = dcvs.copies((XOR2, ports(XOR2), case) for case in dcvs.cases(XOR2))
    assert [copy.table for copy in made[:2]] == ["c1_a_rise_b0.txt", "c2_a_rise_b1.txt"]
    assert made[0].name == "itasc_dcvs_xor2_1: A rises, B = 0"


def test_ao21_has_24_transitions_of_which_10_flip():
    cases = dcvs.cases(AO21)
    assert len(cases) == 24
    assert len({case.name for case in cases}) == len({case.stem for case in cases}) == 24
    assert sum(case.flips for case in cases) == 10
    for case in cases:
        moved = [name for name, first, last in zip(case.inputs, case.first, case.last) if first != last]
        assert moved == [case.switching]
        assert case.first[case.inputs.index(case.switching)] == (0 if case.rises else 1)


def test_ao21_flips_when_c_completes_p_and_c():
    # C, G, P = 0, 0, 1 gives X = 0, and then 1, 0, 1 gives X = 1
    copy = copy_of(AO21, "C rises, G = 0, P = 1", 2)
    assert (copy.case.first, copy.case.last) == ((0, 0, 1), (1, 0, 1))
    assert (copy.case.x_first, copy.case.x_last, copy.case.flips) == (0, 1, True)
    assert copy.rails == (("v(c2_x)", 1), ("v(c2_x_n)", 0))
    assert copy.transition(VDD).outputs == (("v(c2_x)", VDD), ("v(c2_x_n)", 0.0))
    assert copy.pair == ("v(c2_c)", "v(c2_c_n)")


def test_ao21_holds_when_g_falls_under_p_and_c():
    # G = 1 gives X = 1, and P and C keep it there once G falls
    copy = copy_of(AO21, "G falls, C = 1, P = 1", 16)
    assert (copy.case.first, copy.case.last) == ((1, 1, 1), (1, 0, 1))
    assert (copy.case.x_first, copy.case.x_last, copy.case.flips) == (1, 1, False)
    assert copy.rails == (("v(c16_x)", 1), ("v(c16_x_n)", 0))


def test_every_legal_state_is_held_once():
    assert dcvs.states(XOR2) == ((0, 0), (0, 1), (1, 0), (1, 1))
    assert len(set(dcvs.states(AO21))) == 8


def test_an_unknown_cell_fails():
    with pytest.raises(DcvsError, match="itasc_dcvs_nand2_1"):
        dcvs.cases("itasc_dcvs_nand2_1")


def test_a_function_that_gives_no_level_fails():
    cell = dcvs.Cell("itasc_dcvs_sum2_1", ("A", "B"), lambda A, B: A + B)
    assert cell.output((1, 0)) == 1
    with pytest.raises(DcvsError, match="gives 2"):
        cell.output((1, 1))


# pins

@pytest.mark.parametrize("cell", sorted(dcvs.CELLS))
def test_the_committed_schematic_has_the_pins_of_the_table(cell):
    found = ports(cell)
    assert dcvs.check_ports(found, cell, str(cdl(cell))) == found
    assert {pin for pin in found if pin not in dcvs.RAILS + dcvs.OUTPUTS} == {
        name + suffix for name in dcvs.CELLS[cell].inputs for suffix in ("", "_N")}


@pytest.mark.parametrize("edit", [
    lambda pins: pins[:-1],
    lambda pins: (*pins, "B_N"),
    lambda pins: (*pins, "CLK"),
    lambda pins: tuple("A_B" if pin == "A_N" else pin for pin in pins),
], ids=["one missing", "one twice", "one extra", "one renamed"])
def test_pins_other_than_the_table_fail(edit):
    with pytest.raises(DcvsError, match="where the table gives"):
        dcvs.check_ports(edit(ports(XOR2)), XOR2, "netlist")


# decks

def test_a_deck_runs_the_operating_point_the_transient_and_the_meas_transient():
    made = dcvs.copies([(XOR2, ports(XOR2), by_name(XOR2)["A rises, B = 0"]),
                        (AO21, ports(AO21), by_name(AO21)["G falls, C = 1, P = 1"])])
    lines = dcvs.deck("* title", [".lib models sf"], made, VDD, check_step=0.5e-12).splitlines()
    assert lines[:2] == ["* title", ".lib models sf"]
    assert "Vc1_a c1_a 0 PWL(0 0 1e-10 0 1.5e-10 1.62)" in lines
    assert "Vc1_a_n c1_a_n 0 PWL(0 1.62 1e-10 1.62 1.5e-10 0)" in lines
    assert {"Vc1_b c1_b 0 0", "Vc1_b_n c1_b_n 0 1.62", "Cc1_x c1_x 0 5f"} <= set(lines)
    assert "Xc1 c1_a c1_a_n c1_b c1_b_n 0 0 c1_vpwr c1_vpwr c1_x c1_x_n itasc_dcvs_xor2_1" in lines

    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[control.index("op") + 1] == "print i(vc1_vpwr) i(vc2_vpwr) > quiescent.txt"
    first, second = [line for line in control if line.startswith("tran ")]
    assert (first, second) == ("tran 2e-12 1.6e-09 0 2e-12", "tran 5e-13 1.6e-09 0 5e-13")
    assert "wrdata c1_a_rise_b0.txt v(c1_a) v(c1_a_n) v(c1_b) v(c1_b_n) v(c1_x) v(c1_x_n)" in control
    assert control.index("wrdata c2_g_fall_c1p1.txt v(c2_c) v(c2_c_n) v(c2_g) v(c2_g_n) v(c2_p) v(c2_p_n) "
                         "v(c2_x) v(c2_x_n)") < control.index(second)
    measures = control[control.index(second) + 1:-1]
    assert measures == [
        "meas tran cross_c1 when v(c1_a)=v(c1_a_n)",
        "meas tran settle_c1_x when v(c1_x)=1.458 cross=last",
        "meas tran settle_c1_x_n when v(c1_x_n)=0.162 cross=last",
        "meas tran min_c2_x min v(c2_x) from=1e-10 to=1.6e-09",
        "meas tran max_c2_x max v(c2_x) from=1e-10 to=1.6e-09",
        "meas tran min_c2_x_n min v(c2_x_n) from=1e-10 to=1.6e-09",
        "meas tran max_c2_x_n max v(c2_x_n) from=1e-10 to=1.6e-09",
    ]
    assert control[-1] == ("print cross_c1 settle_c1_x settle_c1_x_n min_c2_x max_c2_x min_c2_x_n max_c2_x_n "
                           "> meas.txt")


def test_a_deck_without_quiescent_or_check_runs_one_transient():
    made = dcvs.copies([(XOR2, ports(XOR2), by_name(XOR2)["A rises, B = 0"])])
    lines = dcvs.deck("* title", [], made, VDD, quiescent=False).splitlines()
    assert "op" not in lines
    assert [line for line in lines if line.startswith(("tran ", "meas ", "print "))] == ["tran 2e-12 1.6e-09 0 2e-12"]


def test_an_operating_point_deck_holds_each_state_without_loads():
    made = dcvs.copies((AO21, ports(AO21), state) for state in dcvs.states(AO21))
    lines = dcvs.op_deck("* title", [], made, VDD).splitlines()
    assert "* c6: itasc_dcvs_ao21_1: C = 1, G = 0, P = 1" in lines
    assert {"Vc6_c c6_c 0 1.62", "Vc6_g c6_g 0 0", "Vc6_g_n c6_g_n 0 1.62"} <= set(lines)
    assert not [line for line in lines if line.startswith("C")]
    assert lines[lines.index("op") + 1] == f"print {' '.join(f'i(vc{n}_vpwr)' for n in range(1, 9))} > quiescent.txt"


# measures

def flipping(start, settle):
    """X rising and X_N falling, both reaching their rails settle s after start."""
    return {"X": {0.0: 0.0, start: 0.0, start + settle: VDD, 2e-9: VDD},
            "X_N": {0.0: VDD, start: VDD, start + settle: 0.0, 2e-9: 0.0}}


@pytest.mark.parametrize("slower", ["A rises, B = 0", "B rises, A = 0"])
def test_the_worst_flip_and_each_input_worst_are_the_slower_copy(tmp_path, slower):
    made = dcvs.copies((XOR2, ports(XOR2), by_name(XOR2)[name]) for name in ("A rises, B = 0", "B rises, A = 0"))
    ramp = {0.0: 0.0, dcvs.HOLD: 0.0, dcvs.HOLD + dcvs.RAMP: VDD, 2e-9: VDD}
    for copy in made:
        # the pair crosses at HOLD + 25 ps, and X enters its band at 90% of its ramp
        settle = 300 * PS if copy.case.name == slower else 200 * PS
        waves = {copy.v(pin): wave for pin, wave in flipping(dcvs.HOLD + 25 * PS, settle).items()}
        waves[copy.pair[0]] = ramp
        waves[copy.pair[1]] = {t: VDD - v for t, v in ramp.items()}
        write_copy(tmp_path, copy, waves, end=2e-9)

    result = dcvs.measure(tmp_path, made, VDD)[XOR2]
    assert result.never == ()
    name, figure = result.worst
    assert name == f"{XOR2}: {slower}"
    assert figure == pytest.approx(270 * PS)
    assert result.worst_of(slower[0]) == pytest.approx(270 * PS)
    assert result.worst_of("AB".replace(slower[0], "")) == pytest.approx(180 * PS)


def held(copy, dip, back=200 * PS):
    """G falling under C = P = 1, with X dipping by dip V at HOLD + 100 ps and back at HOLD + back."""
    hold, end = dcvs.HOLD, dcvs.HOLD + 600 * PS
    g = {0.0: VDD, hold: VDD, hold + 50 * PS: 0.0, end: 0.0}
    x = {0.0: VDD, hold + 50 * PS: VDD, hold + 100 * PS: VDD - dip, hold + back: VDD, end: VDD}
    return {copy.v("G"): g, copy.v("G_N"): {t: VDD - v for t, v in g.items()}, copy.v("X"): x}


def test_a_held_output_that_leaves_the_band_is_timed_back_into_it(tmp_path):
    # G crosses G_N at HOLD + 25 ps, and X comes back through 90% of VDD at HOLD + 180 ps
    copy = copy_of(AO21, "G falls, C = 1, P = 1", 16)
    path = write_copy(tmp_path, copy, held(copy, VDD / 2), end=dcvs.HOLD + 600 * PS)
    peak, back = dcvs.glitch(copy, path, VDD)
    assert peak == pytest.approx(VDD / 2)
    assert back == pytest.approx(155 * PS)


@pytest.mark.parametrize("share, leaves", [(0.999, False), (1.001, True)])
def test_a_glitch_is_timed_only_once_it_passes_the_band(tmp_path, share, leaves):
    copy = copy_of(AO21, "G falls, C = 1, P = 1", 16)
    dip = share * flip.BAND * VDD
    path = write_copy(tmp_path, copy, held(copy, dip), end=dcvs.HOLD + 600 * PS)
    peak, back = dcvs.glitch(copy, path, VDD)
    assert peak == pytest.approx(dip)
    assert (back is not None) == leaves
    if leaves:
        assert back == pytest.approx(75 * PS, abs=0.2 * PS)


def test_a_held_output_that_ends_outside_the_band_never_settles(tmp_path):
    copy = copy_of(AO21, "G falls, C = 1, P = 1", 16)
    waves = held(copy, VDD / 2)
    waves[copy.v("X")] = {0.0: VDD, dcvs.HOLD + 50 * PS: VDD, dcvs.HOLD + 100 * PS: VDD / 2,
                          dcvs.HOLD + 600 * PS: VDD / 2}
    write_copy(tmp_path, copy, waves, end=dcvs.HOLD + 600 * PS)
    result = dcvs.measure(tmp_path, [copy], VDD)[AO21]
    assert result.never == (copy.name,)
    assert result.worst is None and result.worst_of("G") is None


def test_a_missing_table_fails(tmp_path):
    copy = copy_of(XOR2, "A rises, B = 0")
    with pytest.raises(flip.FlipError, match="no table"):
        dcvs.measure(tmp_path, [copy], VDD)


# meas and operating point

def meas_copies():
    return dcvs.copies([(XOR2, ports(XOR2), by_name(XOR2)["A rises, B = 0"]),
                        (AO21, ports(AO21), by_name(AO21)["G falls, C = 1, P = 1"])])


@pytest.mark.parametrize("x, x_n", [(3.0e-10, 3.2e-10), (3.2e-10, 3.0e-10)])
def test_meas_gives_the_later_output_and_the_largest_excursion(tmp_path, x, x_n):
    (tmp_path / "meas.txt").write_text(
        f"cross_c1 = 1.25e-10\nsettle_c1_x = {x}\nsettle_c1_x_n = {x_n}\n"
        "min_c2_x = 1.5\nmax_c2_x = 1.62\nmin_c2_x_n = 0.0\nmax_c2_x_n = 0.05\n")
    figures = dcvs.meas_results(tmp_path, meas_copies(), VDD)
    assert figures[f"{XOR2}: A rises, B = 0"] == pytest.approx(1.95e-10)
    assert figures[f"{AO21}: G falls, C = 1, P = 1"] == pytest.approx(0.12)


@pytest.mark.parametrize("text, message", [
    ("cross_c1 = 1.25e-10\nsettle_c1_x = 3e-10\nmin_c2_x = 1.5\nmax_c2_x = 1.62\nmin_c2_x_n = 0\n"
     "max_c2_x_n = 0.05\n", "gives no settle_c1_x_n"),
    ("cross_c1 = failed\n", "expected name = value"),
    (None, "no file"),
], ids=["missing", "garbled", "absent"])
def test_meas_that_is_missing_or_garbled_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "meas.txt").write_text(text)
    with pytest.raises((DcvsError, flip.FlipError), match=message):
        dcvs.meas_results(tmp_path, meas_copies(), VDD)


def test_quiescent_current_is_positive_into_the_cell(tmp_path):
    made = meas_copies()
    (tmp_path / "quiescent.txt").write_text("i(vc1_vpwr) = -9.2e-09\ni(vc2_vpwr) = 1.0e-12\n")
    currents = dcvs.quiescent(tmp_path, made)
    assert currents[made[0]] == pytest.approx(9.2e-9)
    assert currents[made[1]] == pytest.approx(-1.0e-12)


def test_quiescent_current_of_a_copy_left_out_fails(tmp_path):
    (tmp_path / "quiescent.txt").write_text("i(vc1_vpwr) = -9.2e-09\n")
    with pytest.raises(DcvsError, match="no i\\(vc2_vpwr\\)"):
        dcvs.quiescent(tmp_path, meas_copies())
