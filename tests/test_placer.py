import re
import shutil
from pathlib import Path

import gdstk
import pytest

from conftest import with_width
from itasc import cells, pins, placer, record, template
from itasc.placer import PlacementError
from itasc.template import half

ROOT = Path(__file__).resolve().parent.parent
XOR2 = "itasc_dcvs_xor2_1"
SIGNAL_CELLS = [name for name in cells.PLACED]


@pytest.fixture
def copied(tmp_path):
    """Copy a cell's CDL and placement file into tmp_path, edit the placement text, and draw it."""

    def draw(name, edit=lambda text: text, cdl_edit=lambda text: text, t=None):
        shutil.copy(ROOT / "cells" / f"{name}.cdl", tmp_path)
        (tmp_path / f"{name}.cdl").write_text(cdl_edit((ROOT / "cells" / f"{name}.cdl").read_text()))
        (tmp_path / f"{name}.toml").write_text(edit((ROOT / "cells" / f"{name}.toml").read_text()))
        return placer.draw(t or template.make(), name, record.load(name), tmp_path)

    return draw


def replace(old, new):
    def edit(text):
        assert text.count(old) == 1, old
        return text.replace(old, new)
    return edit


def append(extra):
    return lambda text: text + "\n" + extra


# The placer's refusals

def test_the_committed_placements_draw(copied):
    for name in SIGNAL_CELLS:
        assert copied(name).name == name


@pytest.mark.parametrize("path, message", [
    ("[[15, 3], [14, 3]]", "point \\[15, 3\\] leaves the grid of 15 columns"),
    ("[[14, 3], [14, 9]]", "point \\[14, 9\\] leaves the grid"),
    ("[[-1, 3], [0, 3]]", "point \\[-1, 3\\] leaves the grid"),
    ("[[13, 3], [14, 4]]", "runs off the grid's lines"),
    ("[[12.5, 3]]", "is not \\[column, track\\]"),
    ("[]", "needs a path"),
])
def test_a_wire_off_the_grid_is_refused(copied, path, message):
    wire = f'[[place.wire]]\nnet = "spare"\nlayer = "met1"\npath = {path}\n'
    with pytest.raises(PlacementError, match=f"{XOR2}: wire .*{message}"):
        copied(XOR2, append(wire))


def test_a_wire_at_the_grid_edge_is_drawn(copied):
    # the last column's p-row contact is MP2's VPWR, so a VPWR mcon at (6.96, 2.775) um
    wire = '[[place.wire]]\nnet = "VPWR"\nlayer = "met1"\npath = [[14, 7], [14, 7]]\nvias = [[14, 7]]\n'
    drawing = copied(XOR2, append(wire))
    assert (6815, 2660, 7105, 2890) in drawing.shapes["met1"]


def test_a_met1_jumper_runs_at_least_width_and_widens_at_its_mcons(copied):
    # n1 on track 3 (y = 1.295 um) from its mcon in column 1 (x = 0.72 um) to column 9 (x = 4.56 um),
    # then on track 5 (y = 2.035 um) to column 14 (x = 6.96 um) and down to its mcon on track 4
    met1 = copied(XOR2).shapes["met1"]
    assert (650, 1225, 4630, 1365) in met1
    assert (575, 1180, 865, 1410) in met1
    assert (4490, 1965, 7030, 2105) in met1
    assert (6890, 1595, 7030, 2105) in met1
    assert (6845, 1520, 7075, 1810) in met1


def test_a_vertical_jumpers_pad_lies_along_it(copied):
    # n1's branch up column 10 (x = 5.04 um) from track 5 to its mcon on track 6 (y = 2.405 um)
    met1 = copied(XOR2).shapes["met1"]
    assert (4970, 1965, 5110, 2475) in met1
    assert (4925, 2260, 5155, 2550) in met1


@pytest.mark.parametrize("edit, nets", [
    # A_N along track 5 back to column 0, where A rises
    (replace("path = [[1, 5], [5, 5]]", "path = [[0, 5], [5, 5]]"), {"A", "A_N"}),
    # X_N's strip over to X's column
    (replace("path = [[12, 1], [12, 7]]", "path = [[12, 1], [12, 6], [13, 6]]"), {"X", "X_N"}),
    # n2 over the tree's a1 contact instead of above it
    (replace("path = [[6, 1], [6, 4], [10, 4]]", "path = [[6, 1], [7, 1], [7, 4], [10, 4]]"), {"a1", "n2"}),
    # a met1 jumper onto the other jumper's track
    (replace("path = [[2, 2], [7, 2], [7, 1]]\nvias = [[2, 2], [7, 2], [7, 1]]",
             "path = [[2, 2], [2, 1], [7, 1]]\nvias = [[2, 2], [7, 1]]"), {"a0", "a1"}),
])
def test_two_nets_that_cross_are_refused(copied, edit, nets):
    with pytest.raises(PlacementError, match=f"{XOR2}: nets") as caught:
        copied(XOR2, edit)
    assert set(re.search(r"nets (\S+) and (\S+) cross", str(caught.value)).groups()) == nets


def test_a_wire_one_track_clear_of_another_net_is_drawn(copied):
    # the same n2 path with its vertical a column short of a1's contact
    copied(XOR2, replace("path = [[6, 1], [6, 4], [10, 4]]", "path = [[6, 1], [6, 2], [6, 4], [10, 4]]"))


def test_a_chain_whose_neighbours_share_no_net_is_refused(copied):
    # MN0 joins n1 and a0, MN4 joins a1 and VGND
    with pytest.raises(PlacementError, match=f"{XOR2}: chain 0 .*neighbours MN0 and MN4 share no net"):
        copied(XOR2, replace('devices = ["MN0", "MN1", "MN4"]', 'devices = ["MN0", "MN4", "MN1"]'))


def test_a_chain_in_another_order_that_shares_its_nets_is_accepted():
    # a1 |MN4| ... read backwards: VGND |MN4| a1 |MN1| n1 |MN0| a0 still shares a net at every step
    devices = placer.read_devices(ROOT / "cells" / f"{XOR2}.cdl", XOR2)
    nets, _ = placer.chain_nets({"devices": ["MN4", "MN1", "MN0"], "start": "VGND"}, devices, "reversed")
    assert nets == ["VGND", "a1", "n1", "a0"]


# MP0 is set one grid step wider than MP1, its neighbour in the xor2's pull-up chain
PULLUP = placer.read_devices(ROOT / "cells" / f"{XOR2}.cdl", XOR2)["MP1"].width


@pytest.mark.parametrize("cdl_edit, message", [
    (with_width("MP0", f"{(PULLUP + 5) / 1000:.3f}"), f"chain 2 .*one width, not \\[{PULLUP}, {PULLUP + 5}\\] nm"),
    (with_width("MN7", "0.415"), "chain 3 .*under the least drawn width"),
    (with_width("MN7", "1.345"), "chain 3 .*crosses the n-well's margin"),
    (with_width("MN7", "wide"), "MN7 has no readable W"),
    (replace(".SUBCKT itasc_dcvs_xor2_1", ".SUBCKT itasc_dcvs_xor2_2"), "no .SUBCKT itasc_dcvs_xor2_1"),
    (replace("MN6 X n1 VGND VNB", "MN8 X n1 VGND VNB"), "no device MN6"),
])
def test_a_schematic_the_chains_cant_use_is_refused(copied, cdl_edit, message):
    with pytest.raises(PlacementError, match=message):
        copied(XOR2, cdl_edit=cdl_edit)


def test_the_widest_nfet_under_the_well_passes_the_well_check(copied):
    # n-diffusion may reach 1.575 um from 0.235 um. At 1.34 um the output nfet passes the well's margin
    # and is refused one step later, because its top runs into the poly bar above it.
    with pytest.raises(PlacementError, match="bar 0 .*within 75 nm of a diffusion \\(poly.4\\)"):
        copied(XOR2, cdl_edit=with_width("MN7", "1.34"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("[place]")], "no \\[place\\] table"),
    (lambda text: text + "\n[[place.chain]\nrow = 'n'\n", "not TOML"),
    (replace('start = "a0"', 'start = "a0"\nheight = 0.84'), "unknown key height in a chain"),
    (replace("sites = 15", "sites = 15.0"), "sites, a whole number"),
    (lambda text: "[place]\nsites = 14\nwire = 3\n", "wire must be a list of tables"),
    (replace('start = "a0"', 'start = "a9"'), "start a9 is no drain or source of MN0"),
    (replace("gate = 1\ntrack = 4", "gate = 8\ntrack = 4"), "no gate at boundary 8"),
    (replace("gate = 1\ntrack = 4\nreach = 0", "gate = 1\ntrack = 4\nreach = 3"), "reach must be a column beside boundary 1"),
    (replace("gates = [10, 12]", "gates = [10, 13]"), "one or two apart"),
    (replace("shared = [12, 14]", "shared = [9, 14]"), "shared boundary 9 needs an n and a p gate"),
    (replace('layer = "met1"\npath = [[9, 3], [9, 2]]', 'layer = "met2"\npath = [[9, 3], [9, 2]]'), "layer must be li1 or met1"),
    (replace("vias = [[1, 3], [14, 4]]", "vias = [[1, 3], [14, 3]]"), "via \\[14, 3\\] is not on the wire"),
])
def test_a_garbled_placement_is_refused(copied, edit, message):
    with pytest.raises(PlacementError, match=message):
        copied(XOR2, edit)


def test_a_missing_placement_file_is_refused(tmp_path):
    shutil.copy(ROOT / "cells" / f"{XOR2}.cdl", tmp_path)
    with pytest.raises(PlacementError, match="no such placement file"):
        placer.draw(template.make(), XOR2, record.load(XOR2), tmp_path)


# Pins on access points, and pairs side by side (DR10, DR14)

def macros():
    for name in cells.NAMES:
        yield name, pins.read_lef(ROOT / "lef" / f"{name}.lef")[name]


def test_every_signal_pin_covers_an_access_point():
    t = template.make()
    for name, macro in macros():
        for pin in record.load(name).pins:
            assert pins.access(t, macro, pin), f"{name} {pin}"


def test_every_complementary_pair_sits_on_one_track_one_site_apart():
    t = template.make()
    pairs = 0
    for name, macro in macros():
        for first, second in record.load(name).pairs:
            choices = pins.pair_points(t, macro, first, second)
            assert choices, f"{name} {first} {second}"
            assert all(abs(i - k) == 1 for j, i, k in choices)
            pairs += 1
    assert pairs == 8


# access points and pair points of each committed LEF, as `python -m itasc.pins` prints them
ACCESS = {
    "itasc_inv_1": ({"A": 1, "Y": 7}, {}),
    "itasc_s2d_1": ({"A": 9, "X": 6, "X_N": 6}, {("X", "X_N"): 6}),
    "itasc_dcvs_xor2_1": ({"A": 10, "A_N": 5, "B": 1, "B_N": 1, "X": 6, "X_N": 6},
                          {("A", "A_N"): 1, ("B", "B_N"): 1, ("X_N", "X"): 6}),
    "itasc_dcvs_ao21_1": ({"G": 1, "G_N": 1, "P": 1, "P_N": 1, "C": 2, "C_N": 1, "X": 6, "X_N": 6},
                          {("P_N", "P"): 1, ("G", "G_N"): 1, ("C", "C_N"): 1, ("X_N", "X"): 6}),
    "itasc_tapvpwrvgnd_1": ({}, {}),
}


@pytest.mark.parametrize("name", cells.NAMES)
def test_each_pin_and_pair_keeps_its_access_points(name):
    assert pins.counts(template.make(), name) == ACCESS[name]


def test_a_cell_whose_lef_is_missing_fails(tmp_path):
    for name in cells.NAMES:
        if name != XOR2:
            shutil.copy(ROOT / "lef" / f"{name}.lef", tmp_path)
    for name in cells.NAMES:
        if name != XOR2:
            pins.counts(template.make(), name, tmp_path)
    with pytest.raises(pins.PinError, match=f"{XOR2}.lef: can't be read"):
        pins.counts(template.make(), XOR2, tmp_path)


def test_a_lef_without_the_cells_macro_fails(tmp_path):
    shutil.copy(ROOT / "lef" / "itasc_inv_1.lef", tmp_path / f"{XOR2}.lef")
    with pytest.raises(pins.PinError, match=f"no MACRO {XOR2}"):
        pins.counts(template.make(), XOR2, tmp_path)


LEF = """MACRO cell
  SIZE 2.880 BY 3.330 ;
  PIN P
    PORT
      LAYER li1 ;
        RECT {first} ;
    END
  END P
  PIN Q
    PORT
      LAYER li1 ;
        RECT {second} ;
    END
  END Q
  OBS
    LAYER met1 ;
      RECT {obstruction} ;
  END
END cell
END LIBRARY
"""

# li1 boxes on column i and track j (x = 0.24 + 0.48 i, y = 0.185 + 0.37 j)
COLUMN_1_TRACK_4 = "0.635 1.580 0.805 1.750"
COLUMN_2_TRACK_4 = "1.115 1.580 1.285 1.750"
COLUMN_3_TRACK_4 = "1.595 1.580 1.765 1.750"
COLUMN_1_TRACK_5 = "0.635 1.950 0.805 2.120"
FAR = "2.800 0.440 2.880 0.670"


def lef_macro(tmp_path, first, second, obstruction=FAR):
    path = tmp_path / "cell.lef"
    path.write_text(LEF.format(first=first, second=second, obstruction=obstruction))
    return pins.read_lef(path)["cell"]


@pytest.mark.parametrize("first, second, routable", [
    (COLUMN_1_TRACK_4, COLUMN_2_TRACK_4, True),
    (COLUMN_2_TRACK_4, COLUMN_1_TRACK_4, True),
    (COLUMN_1_TRACK_4, COLUMN_3_TRACK_4, False),      # two sites apart
    (COLUMN_3_TRACK_4, COLUMN_1_TRACK_4, False),
    (COLUMN_1_TRACK_4, COLUMN_1_TRACK_5, False),      # one x, next track
    (COLUMN_1_TRACK_5, COLUMN_1_TRACK_4, False),
])
def test_the_pair_check_takes_only_neighbouring_columns_on_one_track(tmp_path, first, second, routable):
    macro = lef_macro(tmp_path, first, second)
    assert bool(pins.pair_points(template.make(), macro, "P", "Q")) == routable


# The point (1, 4) is at (0.72, 1.665) um. A router stacks an mcon and a via1 there, and the via1's met1
# pad (0.26 um) is the larger, so met1 must keep 0.14 um from 0.59 to 0.85 in x and 1.535 to 1.795 in y.
@pytest.mark.parametrize("obstruction, reached", [
    ("0.000 1.165 2.880 1.395", True),     # below: 0.14 um from the via pad
    ("0.000 1.170 2.880 1.400", False),    # 5 nm closer, though clear of the mcon's 0.23 um pad
    ("0.000 1.935 2.880 2.165", True),     # above
    ("0.000 1.930 2.880 2.160", False),
    ("0.000 1.580 0.450 1.750", True),     # left, on the same track
    ("0.000 1.580 0.455 1.750", False),
    ("0.990 1.580 2.880 1.750", True),     # right
    ("0.985 1.580 2.880 1.750", False),
])
def test_an_access_point_next_to_an_obstruction(tmp_path, obstruction, reached):
    macro = lef_macro(tmp_path, COLUMN_1_TRACK_4, COLUMN_2_TRACK_4, obstruction)
    assert (pins.access(template.make(), macro, "P") == [(1, 4)]) == reached


@pytest.mark.parametrize("name, value, pad", [
    ("met1.enclose_mcon", "0.03", 260),    # via1's pad, 0.15 + 2 x 0.055, against the mcon's 0.23 um
    ("met1.enclose_mcon", "0.06", 290),    # the mcon's pad, now the larger
    ("via.met1_enclose", "0.08", 310),
])
def test_the_access_check_takes_the_larger_pad(rules_with, name, value, pad):
    assert template.make(rules_with(name, value)).via_pad == pad


def test_a_pin_off_every_access_point_has_none(tmp_path):
    macro = lef_macro(tmp_path, "0.400 1.580 0.570 1.750", COLUMN_2_TRACK_4)
    assert pins.access(template.make(), macro, "P") == []
    assert pins.pair_points(template.make(), macro, "P", "Q") == []


@pytest.mark.parametrize("text, message", [
    ("", "no MACRO"),
    ("MACRO cell\n  SIZE 2.880 BY 3.330 ;\n  PIN P\n    PORT\n      LAYER li1 ;\n        RECT 0.1 0.2 x 0.4 ;\n", "'x' is not a number"),
    ("MACRO cell\n  SIZE 2.880 BY 3.330 ;\n  PIN P\n    PORT\n      LAYER li1 ;\n        RECT 0.1 0.2 0.4 ;\n", "RECT has 3 coordinates"),
    ("MACRO cell\n  PIN P\n  END P\nEND cell\n", "no SIZE"),
    ("MACRO cell\n  SIZE 2.880 BY 3.330 ;\n", "has no END"),
])
def test_a_garbled_lef_is_refused(tmp_path, text, message):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(pins.PinError, match=message):
        pins.read_lef(path)


def test_a_missing_lef_or_pin_is_refused(tmp_path):
    with pytest.raises(pins.PinError, match="can't be read"):
        pins.read_lef(tmp_path / "none.lef")
    macro = lef_macro(tmp_path, COLUMN_1_TRACK_4, COLUMN_2_TRACK_4)
    with pytest.raises(pins.PinError, match="no PIN R"):
        pins.access(template.make(), macro, "R")


# One rule edited in a copy of the table moves the xor2 as that rule says

def boxes(drawing, layer):
    return sorted(drawing.shapes[layer])


def test_poly_spacing_moves_the_xor2s_devices_in_from_the_rails(rules_with, copied):
    before = copied(XOR2)
    after = copied(XOR2, t=template.make(rules_with("poly.space", "0.25")))

    # The poly margin grows by 20 nm, so the output nfets rise and the three p-diffusions fall by 20 nm.
    # The two lvt trees stay at 0.37 um, where lvtn.2 and the lvtn enclosure hold them above either floor.
    moved = []
    for old, new in zip(boxes(before, "diff"), boxes(after, "diff")):
        assert (new[0], new[2], new[3] - new[1]) == (old[0], old[2], old[3] - old[1])
        moved.append(new[1] - old[1])
    assert sorted(moved) == [-20, -20, -20, 0, 0, 20, 20]
    trees = [new[1] for old, new in zip(boxes(before, "diff"), boxes(after, "diff")) if new == old]
    assert trees == [370, 370]
    assert before.width == after.width == 7200


def test_licon_size_sets_every_licon_in_the_xor2(rules_with, copied):
    before = copied(XOR2)
    after = copied(XOR2, t=template.make(rules_with("licon.size", "0.175")))
    assert {(b[2] - b[0], b[3] - b[1]) for b in before.shapes["licon1"]} == {(170, 170)}
    assert {(b[2] - b[0], b[3] - b[1]) for b in after.shapes["licon1"]} == {(175, 175)}
    assert len(after.shapes["licon1"]) == len(before.shapes["licon1"])


def test_a_licon_too_large_for_the_gate_pitch_is_refused(rules_with, copied):
    # 0.18 um licons leave 50 nm to the gate where licon.11 needs 55 nm
    with pytest.raises(PlacementError, match="licon.space_gate"):
        copied(XOR2, t=template.make(rules_with("licon.size", "0.18")))


# Ties to the rails

def covered(drawing, x, low, high):
    """Whether li1 covers the line at x from y = low to y = high without a gap."""
    reach = low
    for y0, y1 in sorted((box[1], box[3]) for box in drawing.shapes["li1"] if box[0] <= x <= box[2]):
        if y0 <= reach:
            reach = max(reach, y1)
    return reach >= high


def test_a_supply_wire_on_a_rails_track_runs_into_the_rail(copied):
    # Column 8 of the xor2's n row is empty. A VGND wire there from track 1 to track 0 (y = 0.185 um)
    # runs on to the rail's centre.
    drawing = copied(XOR2, append('[[place.wire]]\nnet = "VGND"\nlayer = "li1"\npath = [[8, 1], [8, 0]]\n'))
    assert covered(drawing, 4080, 0, 555)


def test_a_supply_wire_one_track_short_of_its_rail_stops_there(copied):
    drawing = copied(XOR2, append('[[place.wire]]\nnet = "VGND"\nlayer = "li1"\npath = [[8, 2], [8, 1]]\n'))
    assert covered(drawing, 4080, 470, 925)
    assert not covered(drawing, 4080, 0, 470)


@pytest.mark.parametrize("net, path", [("VPWR", "[[8, 1], [8, 0]]"), ("VGND", "[[3, 7], [3, 8]]")])
def test_a_tie_into_the_other_rail_is_refused(copied, net, path):
    # each wire ends a track short of the other rail, so only its run into that rail meets it
    wire = f'[[place.wire]]\nnet = "{net}"\nlayer = "li1"\npath = {path}\n'
    with pytest.raises(PlacementError, match="VGND and VPWR cross|VPWR and VGND cross"):
        copied(XOR2, append(wire))


def test_the_s2d_ties_its_pass_gate_to_the_far_rails(copied):
    # MN1's gate is contacted on track 7 and reaches column 7 (x = 3.60 um), MP1's on track 1 and column 9
    drawing = copied("itasc_s2d_1")
    assert covered(drawing, 3600, 2775, drawing.height)
    assert covered(drawing, 4560, 0, 555)


# The drawn devices against the schematic

def gates(drawing):
    """Each transistor drawn, as the width of a piece of poly over diffusion, in nm."""
    def polygons(layer):
        return [gdstk.rectangle(box[:2], box[2:]) for box in drawing.shapes[layer]]

    channel = gdstk.boolean(gdstk.boolean(polygons("poly"), [], "or"), gdstk.boolean(polygons("diff"), [], "or"), "and")
    widths = []
    for polygon in channel:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert round(x1 - x0) == 150, "every gate is 0.15 um long"
        widths.append(round(y1 - y0))
    return sorted(widths)


def test_the_xor2_draws_the_devices_of_its_schematic(copied):
    # Read from cells/itasc_dcvs_xor2_1.cdl: six tree nfets of 0.84 um, two output nfets of 0.52 um,
    # two pull-ups of 0.64 um and two output pfets of 0.64 um.
    widths = gates(copied(XOR2))
    assert widths == sorted([840] * 6 + [520] * 2 + [640] * 2 + [640] * 2)
    assert sum(widths) == 6 * 840 + 2 * 520 + 2 * 640 + 2 * 640 == 8640


@pytest.mark.parametrize("name, widths", [("itasc_inv_1", [740, 1000]), ("itasc_tapvpwrvgnd_1", [])])
def test_the_inverter_and_the_tap_draw_their_devices(name, widths):
    # inv_1's CDL gives an nfet of 0.74 um and a pfet of 1.0 um, and the tap has no device
    assert gates(cells.draw(template.make(), name)) == widths


def test_the_ao21_draws_the_devices_of_its_schematic(copied):
    # Read from cells/itasc_dcvs_ao21_1.cdl: two trees of three nfets of 0.84 um, pull-ups of 0.64 um,
    # output nfets of 0.52 um and output pfets of 0.64 um.
    widths = gates(copied("itasc_dcvs_ao21_1"))
    assert widths == sorted([840] * 6 + [640] * 2 + [520] * 2 + [640] * 2)
    assert sum(widths) == 8640


def test_the_s2d_draws_the_devices_of_its_schematic(copied):
    # Read from cells/itasc_s2d_1.cdl: the first stage at 0.52 um (n) and 0.84 um (p), the pass gate at
    # 0.42 um, the output nfets at 0.84 um and the output pfets at 1.0 um.
    widths = gates(copied("itasc_s2d_1"))
    assert widths == [420] * 2 + [520] + [840] * 3 + [1000] * 2
    assert sum(widths) == 5880


# Contact extents

def licons_in_column(drawing, x, low, high):
    return [box for box in drawing.shapes["licon1"] if box[0] <= x <= box[2] and low <= box[1] and box[3] <= high]


def test_an_extent_limits_a_contacts_licons_to_its_tracks(copied):
    # n1's contact in column 1 (x = 0.72 um) of the n row
    full = copied(XOR2)
    short = copied(XOR2, replace('start = "a0"', 'start = "a0"\nextents = {"1" = [1, 1]}'))
    assert len(licons_in_column(full, 720, 0, 1575)) == 2
    (licon,) = licons_in_column(short, 720, 0, 1575)
    assert 370 <= licon[1] and licon[3] <= 740


@pytest.mark.parametrize("extent", ['{"1" = [1]}', '{"1" = [1, 9]}', '{"1" = ["a", 2]}', '[1, 2]'])
def test_a_garbled_extent_is_refused(copied, extent):
    with pytest.raises(PlacementError, match="extent"):
        copied(XOR2, replace('start = "a0"', f'start = "a0"\nextents = {extent}'))


# Fingers from the CDL's m

CASES = ROOT / "tests" / "cases" / "placer"
MN0 = "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15"
MP0 = "MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15"


@pytest.fixture
def case(tmp_path):
    """Copy a case's CDL and placement file from tests/cases/placer into tmp_path, edit them, and draw it."""

    def draw(name, edit=lambda text: text, cdl_edit=lambda text: text, t=None):
        (tmp_path / f"{name}.cdl").write_text(cdl_edit((CASES / f"{name}.cdl").read_text()))
        (tmp_path / f"{name}.toml").write_text(edit((CASES / f"{name}.toml").read_text()))
        return placer.draw(t or template.make(), name, record.load(name, tmp_path), tmp_path)

    return draw


def fingers(device, count):
    return replace(device, f"{device} m={count}")


def in_row(box, row):
    return (box[3] < template.make().nwell_y) == (row == "n")


def channels(drawing, row):
    """The gates drawn in a row, as boxes of poly over diffusion."""
    poly = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in drawing.shapes["poly"]], [], "or")
    diff = [gdstk.rectangle(b[:2], b[2:]) for b in drawing.shapes["diff"] if in_row(b, row)]
    return sorted(tuple(round(v) for corner in p.bounding_box() for v in corner) for p in gdstk.boolean(poly, diff, "and"))


def first_diffusion(drawing, row):
    return min(b for b in drawing.shapes["diff"] if in_row(b, row))


@pytest.mark.parametrize("count", [1, 2, 3])
def test_a_devices_fingers_take_one_gate_and_one_site_each(case, count):
    one = case("fingers")
    drawing = case("fingers", cdl_edit=fingers(MP0, count))
    assert len(channels(drawing, "p")) == count + 1     # and MP1's
    assert channels(drawing, "n") == channels(one, "n")
    before, after = first_diffusion(one, "p"), first_diffusion(drawing, "p")
    assert (after[0], after[1], after[3]) == (before[0], before[1], before[3])
    assert after[2] - before[2] == (count - 1) * 480


def test_the_fingers_of_a_device_alternate_its_drain_and_source():
    # VPWR |MP0| n1 |MP0| VPWR |MP1| n2 |MP1| VPWR, with m in either case
    devices = placer.read_devices(CASES / "pullups.cdl", "pullups")
    nets, gates = placer.chain_nets({"devices": ["MP0", "MP1"], "start": "VPWR"}, devices, "pull-ups")
    assert nets == ["VPWR", "n1", "VPWR", "n2", "VPWR"]
    assert gates == [devices["MP0"]] * 2 + [devices["MP1"]] * 2


def test_a_chain_of_even_fingers_starts_on_the_net_that_it_ends_on():
    # with no start given, MP0's two fingers must start on VPWR to reach MP1
    devices = placer.read_devices(CASES / "pullups.cdl", "pullups")
    nets, _ = placer.chain_nets({"devices": ["MP0", "MP1"]}, devices, "pull-ups")
    assert nets == ["VPWR", "n1", "VPWR", "n2", "VPWR"]
    with pytest.raises(PlacementError, match="MP1 does not continue the chain from n1"):
        placer.chain_nets({"devices": ["MP0", "MP1"], "start": "n1"}, devices, "pull-ups")


def test_a_finger_past_the_cells_last_site_is_refused(case):
    # MN0 from column 0 may end on column 5 of 6
    assert len(channels(case("fingers", cdl_edit=fingers(MN0, 5)), "n")) == 5
    with pytest.raises(PlacementError, match="chain 0 .*columns 0 to 6, for 6 gates \\(MN0 m=6\\), leave the cell's 6 sites"):
        case("fingers", cdl_edit=fingers(MN0, 6))


def test_a_finger_onto_the_next_chain_is_refused(case):
    # MP0 may end on column 3, beside MP1 from column 4
    assert len(channels(case("fingers", cdl_edit=fingers(MP0, 3)), "p")) == 4
    with pytest.raises(PlacementError, match="chain 2 .*columns 4 to 5, for 1 gate, overlap columns 0 to 4 of "
                                             "fingers: chain 1 \\(p row\\), for 4 gates \\(MP0 m=4\\)"):
        case("fingers", cdl_edit=fingers(MP0, 4))


@pytest.mark.parametrize("mp0_left", [True, False])
def test_chains_that_share_a_column_are_refused_in_either_order(case, mp0_left):
    # MP0 and MP1 of one site each, side by side and then sharing their inner column
    def columns(mp0, mp1):
        def edit(text):
            text = replace('column = 0\ndevices = ["MP0"]', f'column = {mp0}\ndevices = ["MP0"]')(text)
            return replace("column = 4", f"column = {mp1}")(text)
        return edit

    case("fingers", columns(0, 2) if mp0_left else columns(2, 0))
    with pytest.raises(PlacementError, match="chain 2 .*columns [01] to [12], for 1 gate, overlap columns [01] to [12] "
                                             "of fingers: chain 1"):
        case("fingers", columns(0, 1) if mp0_left else columns(1, 0))


@pytest.mark.parametrize("value", ["0", "x", "-1", "2.5", ""])
def test_a_garbled_m_is_refused_by_the_placer(case, value):
    with pytest.raises(PlacementError, match=f"MP0 has m={re.escape(value)},"):
        case("fingers", cdl_edit=replace(MP0, f"{MP0} m={value}"))


# Bars over two boundaries

AO21 = "itasc_dcvs_ao21_1"


@pytest.mark.parametrize("name, bar, empty", [(XOR2, (4725, 1500, 5835, 1830), 11), (AO21, (4245, 1500, 5355, 1830), 10)])
def test_a_bar_two_gates_apart_is_drawn_across_an_empty_boundary(copied, name, bar, empty):
    # MP0's gate to MN7/MP3's on track 4 (y = 1.665 um), over a boundary with no gate in either row
    drawing = copied(name)
    assert bar in drawing.shapes["poly"]
    x = empty * 480
    assert not any(gate[0] < x < gate[2] for row in "np" for gate in channels(drawing, row))


@pytest.mark.parametrize("name, column, boundary", [(XOR2, 11, 11), (AO21, 10, 10)])
def test_a_bar_across_a_boundary_with_a_gate_is_refused(copied, name, column, boundary):
    # MN7 one column to the left, so that its gate stands under the bar's middle boundary
    moved = replace(f'column = {column}\ndevices = ["MN7"]', f'column = {column - 1}\ndevices = ["MN7"]')
    with pytest.raises(PlacementError, match=f"{name}: bar 0 .*would cross the gate at boundary {boundary}$"):
        copied(name, moved)


@pytest.mark.parametrize("column", [2, 3])
def test_a_bars_contact_may_sit_on_either_column_between_its_gates(case, column):
    # gates 2 and 4, so the licon is on column 2 (x = 1.20 um) or 3 (x = 1.68 um)
    drawing = case("bar", replace("column = 2\nnet", f"column = {column}\nnet"))
    assert (885, 1500, 1995, 1830) in drawing.shapes["poly"]
    x = 240 + column * 480
    assert (x - 85, 1580, x + 85, 1750) in drawing.shapes["licon1"]


@pytest.mark.parametrize("column", ["1", "4", '"2"'])
def test_a_bars_contact_off_its_gates_is_refused(case, column):
    with pytest.raises(PlacementError, match="bar 0 .*the bar's contact must sit on a column between its gates"):
        case("bar", replace("column = 2\nnet", f"column = {column}\nnet"))


def test_a_bar_keeps_poly_4_from_a_diffusion(copied):
    # The xor2's bar starts 1.50 um up, so MN7 below it may reach 1.425 um from 0.235 um, a width of 1.19 um.
    copied(XOR2, cdl_edit=with_width("MN7", "1.19"))
    with pytest.raises(PlacementError, match="bar 0 .*bar on track 4 comes within 75 nm of a diffusion \\(poly.4\\)"):
        copied(XOR2, cdl_edit=with_width("MN7", "1.195"))


# Via pads

def y_wire(vias):
    """Y's met1 up column 1 of the fingers case from track 1 to track 3, with mcons at the given tracks."""
    return append(f'[[place.wire]]\nnet = "Y"\nlayer = "met1"\npath = [[1, 1], [1, 3]]\n'
                  f'vias = {[[1, j] for j in vias]}\n')


def pads(drawing):
    return sorted(box for box in drawing.shapes["met1"] if box[2] - box[0] == 230)


def test_pads_of_mcons_on_neighbouring_tracks_are_merged(case):
    # pads 0.29 um long at a 0.37 um pitch leave 80 nm, under the 0.14 um met1 spacing
    assert pads(case("fingers", y_wire([1, 2]))) == [(605, 410, 835, 1070)]


def test_pads_of_mcons_two_tracks_apart_stay_apart(case):
    assert pads(case("fingers", y_wire([1, 3]))) == [(605, 410, 835, 700), (605, 1150, 835, 1440)]


def test_pads_exactly_met1_spacing_apart_stay_apart(rules_with, case):
    neighbours = y_wire([1, 2])
    assert pads(case("fingers", neighbours, t=template.make(rules_with("met1.space", "0.08")))) == [
        (605, 410, 835, 700), (605, 780, 835, 1070)]
    assert pads(case("fingers", neighbours, t=template.make(rules_with("met1.space", "0.085")))) == [
        (605, 410, 835, 1070)]


def test_the_xor2s_doubled_mcons_have_one_pad_each(copied):
    # a0's in column 0 on tracks 1 and 2, and a1's in column 7, where the pad of its run's end is wider
    met1 = copied(XOR2).shapes["met1"]
    assert (125, 410, 355, 1070) in met1
    assert (3455, 410, 3745, 1040) in met1
    assert not any(box in met1 for box in [(125, 410, 355, 700), (125, 780, 355, 1070), (3485, 410, 3715, 700),
                                           (3455, 810, 3745, 1040)])


# lvt chains under lvtn

STACK = 'devices = ["MN0", "MN1"]'
LONE = replace(STACK, 'devices = ["MN2"]')
NFET, LVT = "sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt "


def chain(row, column, names, start):
    return f'[[place.chain]]\nrow = "{row}"\ncolumn = {column}\ndevices = {names}\nstart = "{start}"\n'


def lvtn_around(t, first, last, width=840):
    """The lvtn that must be drawn over an n chain of the given width with gates at boundaries first to last.
    The chain stands on half of lvtn.2 plus the enclosure, where that is above the row's own floor."""
    grow, half_width = t["lvtn.enclose_gate"], t["poly.width"] // 2
    floor = max(t.gate_bottom, half(t["lvtn.space"], t.rules.grid_nm) + grow)
    return (first * t.site - half_width - grow, floor - grow,
            last * t.site + half_width + grow, floor + width + grow)


def gap_to(lvtn, gate):
    """The x and y distances from an lvtn box to a gate, negative where they overlap."""
    return max(lvtn[0] - gate[2], gate[0] - lvtn[2]), max(lvtn[1] - gate[3], gate[1] - lvtn[3])


def test_an_lvt_stack_is_drawn_under_lvtn_around_its_gates(case):
    # gates at 1.92 and 2.40 um, 0.15 um long and 0.84 um wide from 0.37 um, each enclosed by 0.18 um
    t = template.make()
    drawing = case("lvt")
    assert drawing.shapes["lvtn"] == [lvtn_around(t, 4, 5)] == [(1665, 190, 2655, 1390)]
    for gate in channels(drawing, "n"):
        dx, dy = gap_to(drawing.shapes["lvtn"][0], gate)
        assert dx < 0 and dy < 0
    assert min(min(gate[0] - 1665, gate[1] - 190, 2655 - gate[2], 1390 - gate[3]) for gate in channels(drawing, "n")) == 180


def test_the_same_stack_with_standard_nfets_has_no_lvtn(case):
    # the same gates, 135 nm lower on the row's own floor
    drawing = case("lvt", cdl_edit=lambda text: text.replace(LVT, NFET))
    assert "lvtn" not in drawing.shapes
    lowered = [(x0, y0 - 135, x1, y1 - 135) for x0, y0, x1, y1 in channels(case("lvt"), "n")]
    assert channels(drawing, "n") == lowered


def test_an_lvt_device_with_fingers_has_lvtn_over_each(case):
    lvt = "MN2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15"
    drawing = case("lvt", LONE, replace(lvt, f"{lvt} m=3"))
    assert len(channels(drawing, "n")) == 3
    assert drawing.shapes["lvtn"] == [lvtn_around(template.make(), 4, 6)]


@pytest.mark.parametrize("standard, lvt, line", [("MN1", "MN0", "MN1 m1 B VGND VNB "), ("MN0", "MN1", "MN0 Y A m1 VNB ")])
def test_a_chain_of_lvt_and_standard_nfets_is_refused(case, standard, lvt, line):
    with pytest.raises(PlacementError, match=f"chain 0 .*lvt devices {lvt} share a chain with {standard}"):
        case("lvt", cdl_edit=replace(line + LVT, line + NFET))


def test_an_lvt_pfet_is_refused(case):
    lvt_pfet = replace("MP0 Y E VPWR VPB sky130_fd_pr__pfet_01v8 ", "MP0 Y E VPWR VPB sky130_fd_pr__pfet_01v8_lvt ")
    with pytest.raises(PlacementError, match="chain 1 .*MP0 is a sky130_fd_pr__pfet_01v8_lvt, and only "
                                             "sky130_fd_pr__nfet_01v8_lvt is drawn under lvtn"):
        case("lvt", append(chain("p", 0, '["MP0"]', "VPWR")), lvt_pfet)


def test_an_lvt_nfet_in_the_p_row_is_refused(case):
    with pytest.raises(PlacementError, match="chain 1 .*lvt nfets must be in the n row"):
        case("lvt", append(chain("p", 0, '["MN2"]', "VGND")))


def test_lvtn_keeps_lvtn_1a_width(rules_with, case):
    # MN2 alone: a 0.15 um gate with 0.18 um each side is 0.51 um
    assert [b[2] - b[0] for b in case("lvt", LONE).shapes["lvtn"]] == [510]
    assert [b[2] - b[0] for b in case("lvt", LONE, t=template.make(rules_with("lvtn.width", "0.51"))).shapes["lvtn"]] == [510]
    (box,) = case("lvt", LONE, t=template.make(rules_with("lvtn.width", "0.52"))).shapes["lvtn"]
    assert (box[0], box[2]) == (1665 - 5, 2175 + 5)


def test_lvtn_boxes_nearer_than_lvtn_2_are_merged(rules_with, case):
    # The stack's lvtn ends 0.45 um from that of MN2 in the next chain, with its gate at boundary 7. Both
    # chains stand on half of the edited lvtn.2 plus 0.18 um, so their lvtn starts 225 nm and then 230 nm up.
    both = append(chain("n", 6, '["MN2"]', "Y"))
    t = template.make(rules_with("lvtn.space", "0.45"))
    stack, lone = lvtn_around(t, 4, 5), lvtn_around(t, 7, 7)
    assert lone[0] - stack[2] == 450 and stack[1] == lone[1] == 225
    assert case("lvt", both, t=t).shapes["lvtn"] == [stack, lone]
    t = template.make(rules_with("lvtn.space", "0.455"))
    stack, lone = lvtn_around(t, 4, 5), lvtn_around(t, 7, 7)
    assert stack[1] == 230
    assert case("lvt", both, t=t).shapes["lvtn"] == [(stack[0], stack[1], lone[2], lone[3])]


# lvtn spacing, one grid step short of each rule and exactly at it

def drawn_then_refused(rules_with, case, edit, rule, kept, broken, message):
    """The lvt case, edited, draws with the rule at kept and is refused with message at broken."""
    case("lvt", edit, t=template.make(rules_with(rule, kept)))
    with pytest.raises(PlacementError, match=message):
        case("lvt", edit, t=template.make(rules_with(rule, broken)))


@pytest.mark.parametrize("column, gate", [(1, 2), (6, 7)])
def test_a_standard_gate_beside_lvtn_keeps_lvtn_3b(rules_with, case, column, gate):
    # MN3 in the next chain to the left of the stack and to the right, its gate 0.63 um from the lvtn
    t = template.make()
    x = gate * t.site
    dx, dy = gap_to(lvtn_around(t, 4, 5), (x - 75, t.gate_bottom, x + 75, t.gate_bottom + 840))
    assert dy < 0 and dx == 630
    beside = append(chain("n", column, '["MN3"]', "Y"))
    case("lvt", beside)
    drawn_then_refused(rules_with, case, beside, "lvtn.space_fet_sd", "0.63", "0.635",
                       f"n gate at boundary {gate} in the source/drain direction \\(rule lvtn.space_fet_sd, lvtn.3b\\)")


@pytest.mark.parametrize("near, far, gate", [(1, 7, 2), (6, 0, 7)])
def test_the_nearer_of_two_standard_gates_breaks_lvtn_3b(rules_with, case, near, far, gate):
    # MN3 in the next chain on one side, 0.63 um from the lvtn, and MN4 a site further on the other, 1.11 um
    both = append(chain("n", near, '["MN3"]', "Y") + chain("n", far, '["MN4"]', "Y"))
    drawn_then_refused(rules_with, case, both, "lvtn.space_fet_sd", "0.63", "0.635",
                       f"n gate at boundary {gate} in the source/drain direction")


@pytest.mark.parametrize("column, gate", [(3, 4), (4, 5), (5, 6), (2, 3)])
def test_a_standard_gate_above_lvtn_keeps_lvtn_3a(rules_with, case, column, gate):
    # MP0 over the stack's first and second gates, and diagonally right and left of it, 0.705 um above
    t = template.make()
    x = gate * t.site
    dx, dy = gap_to(lvtn_around(t, 4, 5), (x - 75, t.gate_top - 1000, x + 75, t.gate_top))
    assert dy == 705 and max(dx, dy) == 705
    above = append(chain("p", column, '["MP0"]', "VPWR"))
    case("lvt", above)
    drawn_then_refused(rules_with, case, above, "lvtn.space_fet", "0.705", "0.71",
                       f"p gate at boundary {gate}, which it does not cover \\(rule lvtn.space_fet, lvtn.3a\\)")


def test_lvtn_over_a_standard_gate_is_refused(rules_with, case):
    # The stack's lvtn and MN2's, 1.41 um apart, merge under a 1.5 um lvtn.2 and cover MN3 between them.
    # That lvtn.2 raises an lvt chain to 0.93 um, so the lvt nfets are cut to 0.42 um to stay under the well.
    t = template.make(rules_with("lvtn.space", "1.5"))
    between = append(chain("n", 6, '["MN3"]', "Y") + chain("n", 8, '["MN2"]', "Y"))
    wider = replace("sites = 10", "sites = 12")
    narrow = lambda text: text.replace(LVT + "W=0.84", LVT + "W=0.42")
    assert case("lvt", lambda text: between(wider(text)), narrow).shapes["lvtn"] == [(1665, 190, 2655, 970),
                                                                                       (4065, 190, 4575, 970)]
    with pytest.raises(PlacementError, match="n gate at boundary 7, which it does not cover \\(rule lvtn.space_fet, lvtn.3a\\)"):
        case("lvt", lambda text: between(wider(text)), narrow, t=t)


@pytest.mark.parametrize("column, side", [(0, "left"), (7, "right")])
def test_lvtn_keeps_half_of_lvtn_2_from_the_cells_sides(rules_with, case, column, side):
    # The stack's outer gate is 0.405 um from the side, so an enclosure of 0.215 um leaves exactly 0.19 um.
    moved = replace("column = 3", f"column = {column}")
    (box,) = case("lvt", moved, t=template.make(rules_with("lvtn.enclose_gate", "0.215"))).shapes["lvtn"]
    assert (box[0] if side == "left" else 4800 - box[2]) == 190
    with pytest.raises(PlacementError, match="within 190 nm of the cell's side.*\\(rule lvtn.space, lvtn.2\\)"):
        case("lvt", moved, t=template.make(rules_with("lvtn.enclose_gate", "0.22")))


def test_lvtn_keeps_half_of_lvtn_2_from_the_rows_edge(case):
    # Once this failed: the lvtn ended 55 nm above the VGND edge, and sign-off's abutment found lvt cells
    # in rows that share VGND 110 nm apart (lvtn.2). An lvt chain now stands 135 nm higher.
    (box,) = case("lvt").shapes["lvtn"]
    assert box[1] == 190
    assert min(d[1] for d in case("lvt").shapes["diff"]) == 370
    assert min(d[1] for d in case("lvt", cdl_edit=lambda text: text.replace(LVT, NFET)).shapes["diff"]) == 235


def test_lvtn_one_step_inside_the_rows_edge_margin_is_refused(rules_with, case):
    # The raised stack's lvtn is 0.99 um wide and exactly 1.20 um tall. A least lvtn width of 1.21 um grows
    # it 5 nm up and down, to 185 nm from the VGND edge, where half of lvtn.2 is 190 nm.
    (box,) = case("lvt", t=template.make(rules_with("lvtn.width", "1.2"))).shapes["lvtn"]
    assert box == (1560, 190, 2760, 1390)
    with pytest.raises(PlacementError, match="lvtn at \\(1555, 185, 2765, 1395\\) comes within 190 nm of the row's edge"):
        case("lvt", t=template.make(rules_with("lvtn.width", "1.21")))


def lvt_chains(name):
    """The first and last gate of each n-row chain of lvt nfets in a committed cell, and its width."""
    devices = placer.read_devices(ROOT / "cells" / f"{name}.cdl", name)
    found = []
    for chain in placer.read_place(ROOT / "cells" / f"{name}.toml")["chain"]:
        chosen = [devices[device] for device in chain["devices"]]
        if all(device.model == LVT.strip() for device in chosen):
            assert chain["row"] == "n"
            first = chain["column"] + 1
            found.append((first, first + sum(device.fingers for device in chosen) - 1, chosen[0].width))
    return found


def test_each_committed_cell_draws_lvtn_exactly_over_its_lvt_chains(copied):
    # The xor2's trees have gates at boundaries 1 to 3 and 5 to 7, and the ao21's one tree at 1 to 6, all
    # 0.84 um wide from 0.37 um. Grown by 0.18 um, the xor2's two boxes stay 0.45 um apart, over lvtn.2.
    t = template.make()
    grow = t["lvtn.enclose_gate"]
    expected = {name: [lvtn_around(t, *chain) for chain in lvt_chains(name)] for name in SIGNAL_CELLS}
    assert {name for name in SIGNAL_CELLS if expected[name]} == {XOR2, AO21}
    assert expected[XOR2] == [(225, 190, 1695, 1390), (2145, 190, 3615, 1390)]
    assert expected[AO21] == [(225, 190, 3135, 1390)]

    for name in SIGNAL_CELLS:
        drawing = copied(name)
        if not expected[name]:
            assert "lvtn" not in drawing.shapes, name
            continue
        assert sorted(drawing.shapes["lvtn"]) == expected[name], name

        # every lvt gate enclosed by lvtn.enclose_gate, exactly so at the chain's ends
        chains = lvt_chains(name)
        lvt = [gate for gate in channels(drawing, "n")
               if any(first * t.site <= (gate[0] + gate[2]) // 2 <= last * t.site for first, last, _ in chains)]
        assert len(lvt) == sum(last - first + 1 for first, last, _ in chains)
        enclosed = []
        for box in drawing.shapes["lvtn"]:
            inside = [gate for gate in lvt if max(gap_to(box, gate)) < 0]
            margins = [min(gate[0] - box[0], gate[1] - box[1], box[2] - gate[2], box[3] - gate[3]) for gate in inside]
            assert inside and min(margins) == grow, (name, box)
            enclosed += inside
        assert sorted(enclosed) == lvt

        # and no standard gate under or beside it
        standard = [gate for row in "np" for gate in channels(drawing, row) if gate not in lvt]
        for box in drawing.shapes["lvtn"]:
            for gate in standard:
                dx, dy = gap_to(box, gate)
                assert max(dx, dy) >= t["lvtn.space_fet"] and (dy >= 0 or dx >= t["lvtn.space_fet_sd"]), (name, gate)
