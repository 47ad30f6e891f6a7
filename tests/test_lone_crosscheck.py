"""The lone bench's delay and energy against a second transient at half the step, measured by meas."""

import pytest

from itasc import dcvs, lone, spice

CELL = "itasc_dcvs_xor2_1"

# The bench reads ngspice's table at a 2 ps step, times from the pair's crossing and integrates the supply
# current itself. meas times from the switching input alone and integrates at 1 ps, which keeps the test
# near 30 s where the flip check's 0.5 ps would take nearly 40.
TOLERANCE = 0.02
CHECK_STEP = 1e-12


def test_the_worst_delay_and_each_energy_agree_with_meas_at_a_finer_step(extracted_xor2, tmp_path):
    setup = spice.own("tt", 1.8, 25, [extracted_xor2], tmp_path)
    printed = []
    results = lone.lone_bench(setup, [CELL], out=printed.append, check_step=CHECK_STEP)
    figures = dict(line.split(" = ") for line in printed if not line.startswith("note:"))
    assert set(figures) == {"dcvs_xor2_1_lone_ps", "dcvs_xor2_1_fj"}, printed
    found = results[CELL]
    assert float(figures["dcvs_xor2_1_lone_ps"]) == pytest.approx(found.delay[1] * 1e12, abs=0.01)

    made = dcvs.flip_copies(setup, [CELL])
    meas = lone.meas_results(tmp_path / "lone" / "dcvs_xor2_1", made, setup.vdd)
    assert set(meas) == {copy.name for copy in made}
    slowest = max(delay for each in meas.values() for delay in each.delays.values())
    assert slowest == pytest.approx(found.delay[1], rel=TOLERANCE)

    name, energy = found.energy_worst
    assert meas[f"{CELL}: {name}"].energy == pytest.approx(energy, rel=TOLERANCE)
    mean = sum(each.energy for each in meas.values()) / len(meas)
    assert mean == pytest.approx(found.energy, rel=TOLERANCE)
    print(f"bench {found.delay[1] * 1e12:.2f} ps, meas {slowest * 1e12:.2f} ps; {name}: bench "
          f"{energy * 1e15:.3f} fJ, meas {meas[f'{CELL}: {name}'].energy * 1e15:.3f} fJ")
