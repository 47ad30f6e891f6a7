from pathlib import Path

import pytest

from itasc import kitlib
from itasc.kitlib import LibertyError

CASE = Path(__file__).parent / "cases" / "kitlib" / "case.lib"
XOR, INV = "case_xor2", "case_inv"
SLEW, LOAD = 13e-12, 8e-15        # off the grid: 0.3 of the way from 10 to 20 ps, 0.2 from 5 to 20 fF


def library(path=CASE):
    return kitlib.read(path, [XOR, INV])


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert text.count(old) >= 1, f"{old!r} is not in the case"
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def bilinear(t, u, low_low, low_high, high_low, high_high):
    return (1 - t) * (1 - u) * low_low + (1 - t) * u * low_high + t * (1 - u) * high_low + t * u * high_high


def test_off_grid_point_is_interpolated():
    # B to X cell_fall, slew rows 10 and 20 ps, load columns 5 and 20 fF
    by_hand = bilinear(0.3, 0.2, 0.100, 0.250, 0.115, 0.270) * 1e-9
    arcs = kitlib.timing_arcs(library(), XOR, ("B",), "X")
    assert arcs[0].tables["cell_fall"].at(SLEW, LOAD) == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(134.8e-12, rel=1e-9)


@pytest.mark.parametrize("inputs", [("A", "B"), ("B", "A")])
def test_the_worst_arc_is_picked_in_either_order(inputs):
    figures = kitlib.cell_figures(library(), XOR, inputs, "X", SLEW, LOAD)
    assert figures.delay_ps == pytest.approx(134.8, rel=1e-9)
    assert figures.arc == "B to X, X falls"


def test_a_single_arc_picks_its_worse_edge():
    figures = kitlib.cell_figures(library(), XOR, ("A",), "X", SLEW, LOAD)
    assert figures.delay_ps == pytest.approx(bilinear(0.3, 0.2, 0.080, 0.200, 0.095, 0.220) * 1e3, rel=1e-9)
    assert figures.arc == "A to X, X rises"


def test_energy_and_leakage_are_in_fj_and_nw():
    figures = kitlib.cell_figures(library(), XOR, ("A", "B"), "X", SLEW, LOAD)
    # the power tables are linear in slew (ns) and load (pF), in pJ
    assert figures.rise_energy_fj == pytest.approx((0.0193 + 0.0213) / 2 * 1e3, rel=1e-9)
    assert figures.fall_energy_fj == pytest.approx((0.01065 + 0.01265) / 2 * 1e3, rel=1e-9)
    assert figures.leakage_nw == pytest.approx(0.5, rel=1e-9)


def test_pair_with_the_inverter():
    figures = kitlib.pair_figures(library(), XOR, ("A", "B"), "X", INV, ("A", "Y"), SLEW, LOAD)
    # The cell drives 8 + 2 fF, a third of the way from 5 to 20 fF. Its worst arc is B to X falling, with
    # a fall transition of 10 + 0.5 * 13 + 4 * 10 ps, and the inverter then rises into 8 fF.
    cell = bilinear(0.3, 1 / 3, 0.100, 0.250, 0.115, 0.270)
    transition = 0.010 + 0.5 * 0.013 + 4 * 0.010
    inverter = 0.015 + 0.8 * transition + 6 * 0.008
    assert figures.delay_ps == pytest.approx((cell + inverter) * 1e3, rel=1e-9)
    assert figures.arc == "B to X, X falls"

    # energies, the inverter's at the cell's rise (A, B) and fall (A, B) transitions
    rises = (0.012 + 0.4 * 0.013 + 5 * 0.010, 0.011 + 0.4 * 0.013 + 4.5 * 0.010)
    falls = (0.008 + 0.3 * 0.013 + 3 * 0.010, transition)
    rise = (0.0213 + 0.0233) / 2 + sum(0.003 + 0.01 * slew + 0.05 * 0.008 for slew in rises) / 2
    fall = (0.01165 + 0.01365) / 2 + sum(0.004 + 0.02 * slew + 0.1 * 0.008 for slew in falls) / 2
    assert figures.rise_energy_fj == pytest.approx(rise * 1e3, rel=1e-9)
    assert figures.fall_energy_fj == pytest.approx(fall * 1e3, rel=1e-9)
    assert figures.leakage_nw == pytest.approx(0.75, rel=1e-9)


@pytest.mark.parametrize("slew, load", [(40.001e-12, LOAD), (SLEW, 0.999e-15), (SLEW, 20.001e-15)])
def test_a_point_just_past_the_index_is_refused(slew, load):
    with pytest.raises(LibertyError, match="outside the index"):
        kitlib.cell_figures(library(), XOR, ("A", "B"), "X", slew, load)


def test_the_ends_of_the_index_are_accepted():
    kitlib.cell_figures(library(), XOR, ("A", "B"), "X", 40e-12, 20e-15)
    kitlib.cell_figures(library(), XOR, ("A", "B"), "X", 10e-12, 1e-15)


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (", "cell_fell (", "timing A to X: no cell_fall table"),
    ("0.115, 0.27", "0.115, 0.2.7", "'0.2.7' is not a number"),
    ('time_unit : "1ns"', 'time_unit : "1nsec"', "unknown unit '1nsec'"),
    ('capacitive_load_unit (1.0000000000, "pf")', 'capacitive_load_unit (1.0000000000, "pico")',
     "unknown unit capacitive_load_unit"),
    ("related_pin : \"B\";\n            }\n            timing", "related_pin : \"C\";\n            }\n            timing",
     "no internal_power arc from B"),
    ('cell ("case_inv")', 'cell ("case_inverter")', "no cell case_inv"),
])
def test_a_broken_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=message):
        kitlib.cell_figures(library(edited(tmp_path, old, new)), XOR, ("A", "B"), "X", SLEW, LOAD)


def test_the_capacitance_unit_is_applied(tmp_path):
    # in fF the case's loads run from 0.001 to 0.02 fF, so 8 fF is past them
    path = edited(tmp_path, 'capacitive_load_unit (1.0000000000, "pf")', 'capacitive_load_unit (1.0000000000, "ff")')
    with pytest.raises(LibertyError, match="load 8 fF is outside the index"):
        kitlib.cell_figures(library(path), XOR, ("A", "B"), "X", SLEW, LOAD)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty"):
        kitlib.figures(tmp_path / "none.lib")


def test_xor2_on_the_kit_liberty():
    """The worst delay of the kit's xor2_1 lies between the entries either side of the load, in the row
    of the slew, which is an index point."""
    assert kitlib.LIBERTY.is_file(), f"the kit's Liberty {kitlib.LIBERTY} is missing"
    cell = "sky130_fd_sc_hs__xor2_1"
    inputs, output = kitlib.CELLS[cell]
    real = kitlib.read(kitlib.LIBERTY, [cell])
    figures = kitlib.cell_figures(real, cell, inputs, output)

    found = []
    for arc in kitlib.timing_arcs(real, cell, inputs, output):
        for edge, word in (("rise", "rises"), ("fall", "falls")):
            if figures.arc == f"{arc.name}, {output} {word}":
                found.append(arc.tables[f"cell_{edge}"])
    assert len(found) == 1
    table = found[0]
    row = min(range(len(table.slews)), key=lambda index: abs(table.slews[index] - kitlib.SLEW))
    assert table.slews[row] == pytest.approx(kitlib.SLEW, rel=1e-9)
    column = max(index for index, load in enumerate(table.loads) if load < kitlib.LOAD)
    low, high = table.loads[column], table.loads[column + 1]
    before, after = table.values[row][column], table.values[row][column + 1]
    assert before * 1e12 < figures.delay_ps < after * 1e12
    by_hand = before + (after - before) * (kitlib.LOAD - low) / (high - low)
    assert figures.delay_ps == pytest.approx(by_hand * 1e12, rel=1e-9)
