import importlib.util
from pathlib import Path

import pytest

from itasc import flip

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "pullup_sweep.py"
spec = importlib.util.spec_from_file_location("pullup_sweep", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def by_name(cell):
    return {case.name: case for case in sweep.cases(cell)}


def test_xor2_has_its_eight_transitions_and_every_one_flips():
    cases = sweep.cases("itasc_dcvs_xor2_1")
    assert [case.name for case in cases] == [
        "A rises, B = 0", "A rises, B = 1", "A falls, B = 0", "A falls, B = 1",
        "B rises, A = 0", "B rises, A = 1", "B falls, A = 0", "B falls, A = 1"]
    assert all(case.flips for case in cases)
    assert [case.x_last for case in cases] == [a ^ b for a, b in (case.last for case in cases)]


def test_xor2_keeps_the_table_names_of_its_runs():
    assert [case.stem for case in sweep.cases("itasc_dcvs_xor2_1")][:2] == ["a_rise_b0", "a_rise_b1"]


def test_ao21_has_24_transitions_of_which_10_flip():
    cases = sweep.cases("itasc_dcvs_ao21_1")
    assert len(cases) == 24
    assert len({case.name for case in cases}) == len({case.stem for case in cases}) == 24
    assert sum(case.flips for case in cases) == 10
    for case in cases:
        moved = [name for name, first, last in zip(case.inputs, case.first, case.last) if first != last]
        assert moved == [case.switching]
        assert case.first[case.inputs.index(case.switching)] == (0 if case.rises else 1)


def test_ao21_flips_when_c_completes_p_and_c():
    # C, G, P = 0, 0, 1 gives X = 0, and then 1, 0, 1 gives X = 1
    case = by_name("itasc_dcvs_ao21_1")["C rises, G = 0, P = 1"]
    assert (case.first, case.last) == ((0, 0, 1), (1, 0, 1))
    assert (case.x_first, case.x_last, case.flips) == (0, 1, True)
    assert sweep.rails(case, 2) == (("v(x2)", sweep.VDD), ("v(xn2)", 0.0))


def test_ao21_holds_when_g_falls_under_p_and_c():
    # G = 1 gives X = 1, and P and C keep it there once G falls
    case = by_name("itasc_dcvs_ao21_1")["G falls, C = 1, P = 1"]
    assert (case.first, case.last) == ((1, 1, 1), (1, 0, 1))
    assert (case.x_first, case.x_last, case.flips) == (1, 1, False)
    assert sweep.rails(case, 16) == (("v(x16)", sweep.VDD), ("v(xn16)", 0.0))


@pytest.mark.parametrize("cell", sorted(sweep.CELLS))
def test_the_committed_schematic_has_the_pins_of_the_table(cell):
    pins = sweep.pins(cell)
    assert {pin for pin in pins if pin not in sweep.RAILS + sweep.OUTPUTS} == {
        name + suffix for name in sweep.CELLS[cell].inputs for suffix in ("", "_N")}


def test_an_unknown_cell_fails():
    with pytest.raises(sweep.SweepError, match="itasc_dcvs_nand2_1"):
        sweep.cases("itasc_dcvs_nand2_1")
    with pytest.raises(SystemExit):
        sweep.main(["--cell", "itasc_dcvs_nand2_1"])


def test_a_held_output_that_leaves_the_band_is_timed_back_into_it(tmp_path):
    case = by_name("itasc_dcvs_ao21_1")["G falls, C = 1, P = 1"]
    ps, vdd = 1e-12, sweep.VDD
    hold = sweep.HOLD
    # G crosses G_N at hold + 25 ps, and X dips to 0.5 VDD at hold + 100 ps and is back by hold + 200 ps
    times = [0.0, hold, hold + 50 * ps, hold + 100 * ps, hold + 200 * ps, hold + 600 * ps]
    g = [vdd, vdd, 0.0, 0.0, 0.0, 0.0]
    x = [vdd, vdd, vdd, vdd / 2, vdd, vdd]
    names = sweep.vectors(case, 16)
    columns = {"v(c16)": [vdd] * 6, "v(cn16)": [0.0] * 6, "v(g16)": g, "v(gn16)": [vdd - v for v in g],
               "v(p16)": [vdd] * 6, "v(pn16)": [0.0] * 6, "v(x16)": x, "v(xn16)": [0.0] * 6}
    path = tmp_path / "table.txt"
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.12e}" for value in [t, *(columns[name][i] for name in names)])
              for i, t in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")

    peak, back = sweep.glitch(case, 16, path)
    edge = vdd - flip.BAND * vdd
    assert peak == pytest.approx(vdd / 2)
    assert back == pytest.approx(100 * ps + 100 * ps * (edge - vdd / 2) / (vdd / 2) - 25 * ps)
