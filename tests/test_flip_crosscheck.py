"""The flip bench's figure against a second transient at a quarter of the step, measured by ngspice's meas."""

import pytest

from itasc import dcvs, margin, spice

CELL = "itasc_dcvs_xor2_1"

# The two methods share nothing but the deck's sources and the netlist: the bench reads ngspice's table
# at a 2 ps step with our own settling, meas finds the last crossing of the band's edge at 0.5 ps.
TOLERANCE = 0.02


def test_the_worst_flip_agrees_with_meas_at_a_finer_step(extracted_xor2, tmp_path):
    setup = spice.own("sf", 1.62, 125, [extracted_xor2], tmp_path)
    printed = []
    results = margin.flip_bench(setup, [CELL], out=printed.append, check_step=dcvs.CHECK_STEP)
    figures = [line for line in printed if line.startswith("dcvs_xor2_1_ps = ")]
    assert len(figures) == 1, printed
    bench = float(figures[0].split("=")[1]) * 1e-12

    made = dcvs.flip_copies(setup, [CELL])
    meas = dcvs.meas_results(tmp_path / "flip", made, setup.vdd)
    assert set(meas) == set(results[CELL].figures)
    for name, figure in results[CELL].figures.items():
        assert meas[name] == pytest.approx(figure, rel=TOLERANCE), name
    assert max(meas.values()) == pytest.approx(bench, rel=TOLERANCE)
