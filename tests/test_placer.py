import re
import shutil
from pathlib import Path

import gdstk
import pytest

from itasc import cells, pins, placer, record, template
from itasc.placer import PlacementError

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
    ("[[14, 3], [13, 3]]", "point \\[14, 3\\] leaves the grid of 14 columns"),
    ("[[13, 3], [13, 9]]", "point \\[13, 9\\] leaves the grid"),
    ("[[-1, 3], [0, 3]]", "point \\[-1, 3\\] leaves the grid"),
    ("[[12, 3], [13, 4]]", "runs off the grid's lines"),
    ("[[12.5, 3]]", "is not \\[column, track\\]"),
    ("[]", "needs a path"),
])
def test_a_wire_off_the_grid_is_refused(copied, path, message):
    wire = f'[[place.wire]]\nnet = "spare"\nlayer = "met1"\npath = {path}\n'
    with pytest.raises(PlacementError, match=f"{XOR2}: wire .*{message}"):
        copied(XOR2, append(wire))


def test_a_wire_at_the_grid_edge_is_drawn(copied):
    wire = '[[place.wire]]\nnet = "n2"\nlayer = "met1"\npath = [[13, 7], [13, 7]]\nvias = [[13, 7]]\n'
    drawing = copied(XOR2, append(wire))
    assert (6335, 2660, 6625, 2890) in drawing.shapes["met1"]


def test_a_met1_jumper_runs_at_least_width_and_widens_at_its_mcons(copied):
    # n1 on track 3 (y = 1.295 um) from column 1 (x = 0.72 um) to column 12 (x = 6.0 um), mcons at both ends
    met1 = copied(XOR2).shapes["met1"]
    assert (650, 1225, 6070, 1365) in met1
    assert (575, 1180, 865, 1410) in met1
    assert (5855, 1180, 6145, 1410) in met1


def test_a_vertical_jumpers_pad_lies_along_it(copied):
    # n1's branch up column 8 (x = 4.08 um) to its mcon on track 5 (y = 2.035 um)
    met1 = copied(XOR2).shapes["met1"]
    assert (4010, 1225, 4150, 2105) in met1
    assert (3965, 1890, 4195, 2180) in met1


@pytest.mark.parametrize("edit, nets", [
    # A_N along track 5 on to column 7, where A rises
    (replace("path = [[1, 5], [5, 5]]", "path = [[1, 5], [7, 5]]"), {"A", "A_N"}),
    # X_N's strip over to X's column
    (replace("path = [[10, 1], [10, 7]]", "path = [[10, 1], [10, 6], [11, 6]]"), {"X", "X_N"}),
    # n2 over the tree's a1 contact instead of above it
    (replace("path = [[6, 1], [6, 3], [9, 3], [9, 4]]", "path = [[6, 1], [7, 1], [7, 3], [9, 3], [9, 4]]"), {"a1", "n2"}),
    # a met1 jumper onto the other jumper's track
    (replace("path = [[2, 2], [7, 2]]\nvias = [[2, 2], [7, 2]]", "path = [[2, 2], [2, 1], [7, 1]]\nvias = [[2, 2], [7, 1]]"), {"a0", "a1"}),
])
def test_two_nets_that_cross_are_refused(copied, edit, nets):
    with pytest.raises(PlacementError, match=f"{XOR2}: nets") as caught:
        copied(XOR2, edit)
    assert set(re.search(r"nets (\S+) and (\S+) cross", str(caught.value)).groups()) == nets


def test_a_wire_one_track_clear_of_another_net_is_drawn(copied):
    # the same n2 path with its vertical a column short of a1's contact
    copied(XOR2, replace("path = [[6, 1], [6, 3], [9, 3], [9, 4]]", "path = [[6, 1], [6, 2], [6, 3], [9, 3], [9, 4]]"))


def test_a_chain_whose_neighbours_share_no_net_is_refused(copied):
    # MN0 joins n1 and a0, MN4 joins a1 and VGND
    with pytest.raises(PlacementError, match=f"{XOR2}: chain 0 .*neighbours MN0 and MN4 share no net"):
        copied(XOR2, replace('devices = ["MN0", "MN1", "MN4"]', 'devices = ["MN0", "MN4", "MN1"]'))


def test_a_chain_in_another_order_that_shares_its_nets_is_accepted():
    # a1 |MN4| ... read backwards: VGND |MN4| a1 |MN1| n1 |MN0| a0 still shares a net at every step
    devices = placer.read_devices(ROOT / "cells" / f"{XOR2}.cdl", XOR2)
    nets, _ = placer.chain_nets({"devices": ["MN4", "MN1", "MN0"], "start": "VGND"}, devices, "reversed")
    assert nets == ["VGND", "a1", "n1", "a0"]


@pytest.mark.parametrize("cdl_edit, message", [
    (replace("MP3 X_N n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84", "MP3 X_N n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0"),
     "chain 4 .*one width"),
    (replace("MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74", "MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.415"),
     "chain 2 .*under the least drawn width"),
    (replace("MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74", "MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=1.345"),
     "chain 2 .*crosses the n-well's margin"),
    (replace("MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74", "MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=wide"),
     "MN7 has no readable W"),
    (replace(".SUBCKT itasc_dcvs_xor2_1", ".SUBCKT itasc_dcvs_xor2_2"), "no .SUBCKT itasc_dcvs_xor2_1"),
    (replace("MN6 X n1 VGND VNB", "MN8 X n1 VGND VNB"), "no device MN6"),
])
def test_a_schematic_the_chains_cant_use_is_refused(copied, cdl_edit, message):
    with pytest.raises(PlacementError, match=message):
        copied(XOR2, cdl_edit=cdl_edit)


def test_the_widest_nfet_under_the_well_passes_the_well_check(copied):
    # n-diffusion may reach 1.575 um from 0.235 um. At 1.34 um the output nfet passes the well's margin
    # and is refused one step later, because its top comes too close to the npc of the bar above it.
    with pytest.raises(PlacementError, match="licon.4"):
        copied(XOR2, cdl_edit=replace("MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74",
                                      "MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=1.34"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("[place]")], "no \\[place\\] table"),
    (lambda text: text + "\n[[place.chain]\nrow = 'n'\n", "not TOML"),
    (replace('start = "a0"', 'start = "a0"\nheight = 0.84'), "unknown key height in a chain"),
    (replace("sites = 14", "sites = 14.0"), "sites, a whole number"),
    (lambda text: "[place]\nsites = 14\nwire = 3\n", "wire must be a list of tables"),
    (replace('start = "a0"', 'start = "a9"'), "start a9 is no drain or source of MN0"),
    (replace("gate = 1\ntrack = 4", "gate = 8\ntrack = 4"), "no gate at boundary 8"),
    (replace("gate = 1\ntrack = 4\nreach = 0", "gate = 1\ntrack = 4\nreach = 3"), "reach must be a column beside boundary 1"),
    (replace("gates = [9, 10]", "gates = [9, 11]"), "neighbouring gates"),
    (replace("shared = [10, 12]", "shared = [9, 12]"), "shared boundary 9 needs an n and a p gate"),
    (replace('layer = "met1"\npath = [[9, 4], [13, 4]]', 'layer = "met2"\npath = [[9, 4], [13, 4]]'), "layer must be li1 or met1"),
    (replace("vias = [[9, 4], [13, 4]]", "vias = [[9, 4], [13, 3]]"), "via \\[13, 3\\] is not on the wire"),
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


# access points and pair points of each committed LEF, as doc/cells.rst gives them
ACCESS = {
    "itasc_inv_1": ({"A": 1, "Y": 7}, {}),
    "itasc_s2d_1": ({"A": 9, "X": 6, "X_N": 6}, {("X", "X_N"): 6}),
    "itasc_dcvs_xor2_1": ({"A": 12, "A_N": 5, "B": 1, "B_N": 1, "X": 5, "X_N": 5},
                          {("A", "A_N"): 1, ("B", "B_N"): 1, ("X_N", "X"): 5}),
    "itasc_dcvs_ao21_1": ({"G": 1, "G_N": 1, "P": 1, "P_N": 1, "C": 2, "C_N": 1, "X": 5, "X_N": 5},
                          {("P_N", "P"): 1, ("G", "G_N"): 1, ("C", "C_N"): 1, ("X_N", "X"): 5}),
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

    # The poly margin grows by 20 nm, so every n-diffusion rises and every p-diffusion falls by 20 nm.
    moved = []
    for old, new in zip(boxes(before, "diff"), boxes(after, "diff")):
        assert (new[0], new[2], new[3] - new[1]) == (old[0], old[2], old[3] - old[1])
        moved.append(new[1] - old[1])
    assert sorted(moved) == [-20, -20, 20, 20, 20, 20]
    assert before.width == after.width == 6720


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
    # Read from cells/itasc_dcvs_xor2_1.cdl: six tree nfets of 0.84 um, two output nfets of 0.74 um,
    # two pull-ups and two output pfets of 0.84 um.
    widths = gates(copied(XOR2))
    assert len(widths) == 12
    assert sum(widths) == 6 * 840 + 2 * 740 + 4 * 840 == 9880


@pytest.mark.parametrize("name, widths", [("itasc_inv_1", [740, 1000]), ("itasc_tapvpwrvgnd_1", [])])
def test_the_inverter_and_the_tap_draw_their_devices(name, widths):
    # inv_1's CDL gives an nfet of 0.74 um and a pfet of 1.0 um, and the tap has no device
    assert gates(cells.draw(template.make(), name)) == widths


def test_the_ao21_draws_the_devices_of_its_schematic(copied):
    # Read from cells/itasc_dcvs_ao21_1.cdl: the same sizes as the xor2's, in two trees of three.
    widths = gates(copied("itasc_dcvs_ao21_1"))
    assert widths == sorted([840] * 6 + [840] * 2 + [740] * 2 + [840] * 2)
    assert sum(widths) == 9880


def test_the_s2d_draws_the_devices_of_its_schematic(copied):
    # Read from cells/itasc_s2d_1.cdl: the first stage and the pass gate at 0.42 um, the output nfets at
    # 1.10 um and the output pfets at 0.96 um.
    widths = gates(copied("itasc_s2d_1"))
    assert widths == [420] * 4 + [960] * 2 + [1100] * 2
    assert sum(widths) == 5800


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
