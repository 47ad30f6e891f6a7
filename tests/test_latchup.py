import os
import stat
from concurrent.futures import ThreadPoolExecutor

import pytest

from itasc import cells
from itasc.latchup import Instance, LatchupError, Placement, Row, run_tapcell, worst_distance
from itasc.layout import Drawing

TAP, CELL = "itasc_tapvpwrvgnd_1", "itasc_inv_1"
CASES = [(rows, sites) for rows in (1, 2, 5) for sites in (100, 249)]
EXTRA_SITES = (0, 1, 2)


@pytest.fixture(scope="module")
def drawings(committed):
    return cells.draw(committed, TAP), cells.draw(committed, CELL)


@pytest.fixture(scope="module")
def placed(committed, tmp_path_factory):
    """Every case placed by OpenROAD at D, D + 1 site and D + 2 sites, one openroad run per folder."""
    runs = [(rows, sites, extra) for rows, sites in CASES for extra in EXTRA_SITES]

    def run(case):
        rows, sites, extra = case
        distance = committed.tap_distance + extra * committed.site
        folder = tmp_path_factory.mktemp(f"tapcell_{rows}x{sites}_{distance}")
        return run_tapcell(committed, rows, sites, distance, folder)

    with ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 1)) as pool:
        return dict(zip(runs, pool.map(run, runs)))


def worst(committed, drawings, placed, rows, sites, extra):
    tap, cell = drawings
    return worst_distance(committed, tap, cell, placed[rows, sites, extra])


# Rows placed by OpenROAD

@pytest.mark.parametrize("rows, sites", CASES)
def test_derived_distance_holds(committed, drawings, placed, rows, sites):
    found = worst(committed, drawings, placed, rows, sites, 0)
    assert found.distance <= committed["latchup.distance"], str(found)


@pytest.mark.xfail(strict=True, reason="at D + 1 site (14880 nm) the worst diffusion is 14985 nm from a tap licon, "
                                       "15 nm inside the 15 um limit, because inv_1's diffusion starts 135 nm in")
@pytest.mark.parametrize("rows, sites", CASES)
def test_one_site_more_fails(committed, drawings, placed, rows, sites):
    found = worst(committed, drawings, placed, rows, sites, 1)
    assert found.distance > committed["latchup.distance"], str(found)


@pytest.mark.parametrize("rows, sites", CASES)
def test_two_sites_more_fails(committed, drawings, placed, rows, sites):
    found = worst(committed, drawings, placed, rows, sites, 2)
    assert found.distance > committed["latchup.distance"], str(found)


@pytest.mark.parametrize("rows, sites", CASES)
def test_xor2_holds_at_the_derived_distance_only(committed, drawings, placed, rows, sites):
    tap, _ = drawings
    xor2 = cells.draw(committed, "itasc_dcvs_xor2_1")
    near = worst_distance(committed, tap, xor2, placed[rows, sites, 0])
    far = worst_distance(committed, tap, xor2, placed[rows, sites, 2])
    assert near.distance <= committed["latchup.distance"] < far.distance, f"{near}; {far}"


@pytest.mark.parametrize("rows, sites", CASES)
def test_worst_matches_hand_figure(committed, drawings, placed, rows, sites):
    tap, cell = drawings
    margin = min(box[0] for box in cell.shapes["diff"])
    expected = committed.tap_distance + tap.width // 2 - margin
    assert expected == 14400 + 240 - 135
    found = worst(committed, drawings, placed, rows, sites, 0)
    assert found.distance == pytest.approx(expected, abs=2), str(found)

    # at the start of a row
    start = placed[rows, sites, 0].rows[0].x
    assert found.point[0] == pytest.approx(start + margin, abs=2), str(found)


# The measurement on hand-made rows

def probe_cell(template, left, right=None):
    """A two-site cell with one n-diffusion, left and right in from its sides."""
    drawing = Drawing("probe", 2 * template.site, template.height)
    drawing.box("nwell", -template.nwell_overhang, template.nwell_y, drawing.width + template.nwell_overhang,
                template.nwell_top)
    drawing.box("diff", left, template.gate_bottom, drawing.width - (left if right is None else right),
                template.ndiff_top)
    return drawing


def n_tap_only(tap):
    """The tap cell without its p-tap and the p-tap's licons."""
    drawing = Drawing("n_tap_only", tap.width, tap.height)
    well = tap.shapes["nwell"][0]
    for layer, boxes in tap.shapes.items():
        drawing.shapes[layer] = list(boxes)
    drawing.shapes["tap"] = [box for box in tap.shapes["tap"] if box[1] >= well[1]]
    drawing.shapes["licon1"] = [box for box in tap.shapes["licon1"] if box[1] >= well[1]]
    return drawing


def one_row(sites, *tap_sites, orient="R0", site=480):
    return Placement((Row("ROW_0", 0, 0, orient, sites),),
                     tuple(Instance(f"TAP_{n}", n * site, 0, orient) for n in tap_sites))


@pytest.mark.parametrize("margin, expected", [(120, 15000), (115, 15005)])
def test_limit_edge(committed, drawings, margin, expected):
    tap, _ = drawings
    found = worst_distance(committed, tap, probe_cell(committed, margin), one_row(33, 31))
    assert found.distance == expected
    assert (found.distance <= committed["latchup.distance"]) == (expected <= 15000)


@pytest.mark.parametrize("orient", ["R0", "MX"])
def test_flipped_cell_counts(committed, drawings, orient):
    # The diffusion is 500 nm from the cell's left side and 120 nm from its right, so the flipped cell
    # (MY or R180) sets the worst at the row's start.
    tap, _ = drawings
    found = worst_distance(committed, tap, probe_cell(committed, 500, 120), one_row(33, 31, orient=orient))
    assert found.distance == 31 * 480 + 240 - 120


@pytest.mark.parametrize("tap_site, expected, side", [(20, 14025, "end"), (30, 14505, "start")])
def test_worst_of_two_gaps(committed, drawings, tap_site, expected, side):
    tap, cell = drawings
    found = worst_distance(committed, tap, cell, one_row(50, tap_site))
    assert found.distance == expected
    assert found.point[0] == pytest.approx(135 if side == "start" else 50 * 480 - 135, abs=2)


def test_tap_of_another_band_not_counted(committed, drawings):
    # ROW_1's tap is nearer the start of ROW_0 than ROW_0's own but lies in the other p-band.
    tap, cell = drawings
    placement = Placement((Row("ROW_0", 0, 0, "R0", 32), Row("ROW_1", 0, 3330, "MX", 32)),
                          (Instance("TAP_0", 30 * 480, 0, "R0"), Instance("TAP_1", 2 * 480, 3330, "MX")))
    found = worst_distance(committed, tap, cell, placement)
    assert (found.distance, found.kind, found.row) == (14505, "n-diffusion", "ROW_0")


def test_diffusion_with_no_tap_in_band_refused(committed, drawings):
    tap, cell = drawings
    placement = Placement((Row("ROW_0", 0, 0, "R0", 32), Row("ROW_1", 0, 3330, "MX", 32)),
                          (Instance("TAP_1", 2 * 480, 3330, "MX"),))
    with pytest.raises(LatchupError, match=r"n-diffusion .* in ROW_0 has no p-tap licon"):
        worst_distance(committed, tap, cell, placement)


def test_tap_of_wrong_well_not_counted(committed, drawings):
    tap, cell = drawings
    with pytest.raises(LatchupError, match=r"n-diffusion .* has no p-tap licon"):
        worst_distance(committed, n_tap_only(tap), cell, one_row(40, 2))


# The OpenROAD runner

def stand_in(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "openroad"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def test_missing_openroad(committed, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LatchupError, match=r"tapcell run in .*: openroad is not on PATH"):
        run_tapcell(committed, 1, 100, committed.tap_distance, tmp_path / "run")


ROW = "echo 'itasc-units 1000'; echo 'itasc-row ROW_0 4800 6660 R0 100'; "
TAP_LINE = "echo 'itasc-tap TAP_0 itasc_tapvpwrvgnd_1 19200 6660 R0'; "


@pytest.mark.parametrize("script, message", [
    ("echo 'itasc-units 1000'; echo 'itasc-row ROW_0 4800 6660 R0'; echo itasc-done\n", "can't parse the line"),
    (ROW + TAP_LINE + "exit 3\n", "openroad exited with 3"),
    (ROW + TAP_LINE + "\n", "stopped before its end"),
    (ROW + "echo itasc-done\n", "placed no tap"),
    ("echo 'itasc-units 1000'; " + TAP_LINE + "echo itasc-done\n", "got no rows"),
    (ROW + TAP_LINE + "echo '[ERROR TAP-0001] stand-in'; echo itasc-done\n", "openroad said"),
])
def test_bad_openroad_output(committed, tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, script)))
    with pytest.raises(LatchupError, match=message):
        run_tapcell(committed, 1, 100, committed.tap_distance, tmp_path / "run")


def test_stand_in_output_parses(committed, tmp_path, monkeypatch):
    # The same stand-in, complete, is read back, so the cases above fail for their own reason.
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, ROW + TAP_LINE + "echo itasc-done\n")))
    placement = run_tapcell(committed, 1, 100, committed.tap_distance, tmp_path / "run")
    assert placement.rows == (Row("ROW_0", 4800, 6660, "R0", 100),)
    assert placement.taps == (Instance("TAP_0", 19200, 6660, "R0"),)
