import copy
import itertools
import shutil

import pytest

from conftest import with_width
from itasc import cells, placer, record, template
from itasc.layout import Drawing, LayoutError
from itasc.placer import PlacementError

INV, XOR, TAP = "itasc_inv_1", "itasc_dcvs_xor2_1", "itasc_tapvpwrvgnd_1"
AO21, S2D = "itasc_dcvs_ao21_1", "itasc_s2d_1"
NAMES = cells.NAMES
SITES = {INV: 2, S2D: 10, XOR: 15, AO21: 14, TAP: 1}
LVT_CHAINS = {XOR: 2, AO21: 1}    # n-row chains of nfet_01v8_lvt
EDITS = [None, ("poly.space", "0.25"), ("met1.rail_width", "0.52"), ("nwell.enclose_pdiff", "0.20")]


@pytest.fixture
def made(rules_with, committed):
    """The template for an edit from EDITS, or the committed one."""

    def make(edit):
        return committed if edit is None else template.make(rules_with(*edit))

    return make


def draw(t, names=NAMES):
    return {name: cells.draw(t, name) for name in names}


def size(box):
    return box[2] - box[0], box[3] - box[1]


def lowest(boxes):
    return min(box[1] for box in boxes)


def highest(boxes):
    return max(box[3] for box in boxes)


def edit_id(edit):
    return "committed" if edit is None else f"{edit[0]}={edit[1]}"


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# Cell frame

def test_every_cell_file_is_listed():
    assert sorted(path.stem for path in placer.CELLS.glob("*.toml")) == sorted(NAMES)
    assert sorted(NAMES) == sorted(SITES)


def test_unknown_cell_is_refused(committed):
    with pytest.raises(LayoutError, match="itasc_inv_2"):
        cells.draw(committed, "itasc_inv_2")


@pytest.mark.parametrize("edit", EDITS, ids=edit_id)
def test_cells_are_whole_sites_inside_their_boundary(made, edit):
    t = made(edit)
    for name, drawing in draw(t).items():
        assert drawing.name == name
        assert drawing.width > 0 and drawing.width % 480 == 0
        assert drawing.height == 3330
        assert drawing.shapes["prBoundary"] == [(0, 0, drawing.width, 3330)]
        assert drawing.shapes["areaid.standardc"] == [(0, 0, drawing.width, 3330)]


def test_committed_widths(committed):
    assert {name: drawing.width for name, drawing in draw(committed).items()} == {INV: 960, S2D: 4800, XOR: 7200, AO21: 6720, TAP: 480}


def test_inv_1_devices(committed):
    # Y's drain runs 0.27 um from the gate at 0.405 to 0.555 um
    drawing = cells.draw(committed, INV)
    assert sorted(drawing.shapes["diff"]) == [(135, 235, 825, 975), (135, 2095, 825, 3095)]
    gate, = [box for box in drawing.shapes["poly"] if box[1] < 235 and box[3] > 3095]
    assert gate == (405, 105, 555, 3225)


# One edited rule at a time

@pytest.mark.parametrize("name", cells.PLACED)
def test_poly_space_moves_the_devices(rules_with, committed, name):
    t = template.make(rules_with("poly.space", "0.25"))
    before, after = cells.draw(committed, name), cells.draw(t, name)

    assert lowest(after.shapes["poly"]) == lowest(before.shapes["poly"]) + 20 == 125
    assert highest(after.shapes["poly"]) == highest(before.shapes["poly"]) - 20 == 3205
    assert lowest(after.shapes["diff"]) == 255 and highest(after.shapes["diff"]) == 3075

    # Standard n-diffusions rise and p-diffusions fall, each keeping its size. An lvt chain stays at
    # 0.37 um, half of lvtn.2 plus the lvtn enclosure, which is still above the row's floor of 0.255 um.
    def under_lvtn(box):
        return any(overlap(lvtn, box) for lvtn in before.shapes.get("lvtn", []))

    def shifted(box):
        x0, y0, x1, y1 = box
        if under_lvtn(box):
            return box
        return (x0, y0 + 20, x1, y1 + 20) if y1 < t.nwell_y else (x0, y0 - 20, x1, y1 - 20)

    assert sorted(after.shapes["diff"]) == sorted(shifted(box) for box in before.shapes["diff"])
    assert [box[1] for box in after.shapes["diff"] if under_lvtn(box)] == [370] * LVT_CHAINS.get(name, 0)
    assert after.shapes.get("lvtn") == before.shapes.get("lvtn")
    assert after.width == before.width == SITES[name] * 480


def test_licon_size_sets_every_licon_in_the_committed_cells(committed):
    for drawing in draw(committed).values():
        assert drawing.shapes["licon1"]
        assert {size(box) for box in drawing.shapes["licon1"]} == {(170, 170)}


def test_licon_size_sets_every_licon_in_the_tap(rules_with, committed):
    t = template.make(rules_with("licon.size", "0.18"))
    drawing = cells.tapvpwrvgnd_1(t)
    assert len(drawing.shapes["licon1"]) == len(cells.tapvpwrvgnd_1(committed).shapes["licon1"]) == 4
    assert {size(box) for box in drawing.shapes["licon1"]} == {(180, 180)}
    assert drawing.width == 480


def test_licon_size_sets_every_licon_up_to_the_limit(rules_with, committed):
    t = template.make(rules_with("licon.size", "0.175"))
    before, after = draw(committed), draw(t)
    for name in NAMES:
        assert {size(box) for box in after[name].shapes["licon1"]} == {(175, 175)}, name
        assert len(after[name].shapes["licon1"]) == len(before[name].shapes["licon1"]), name
        assert after[name].width == SITES[name] * 480


# licon.11 sets both limits. A chain's end licon moves in to keep the diffusion half the spacing from
# the cell's side, and a larger licon or a wider spacing leaves it under 55 nm from its gate.
LIMITS = [(("licon.size", "0.175"), ("licon.size", "0.18")), (("diff.space", "0.28"), ("diff.space", "0.29"))]


@pytest.mark.parametrize("name", cells.PLACED)
@pytest.mark.parametrize("edit", [limit for limit, _ in LIMITS], ids=edit_id)
def test_placed_cells_keep_their_sites_up_to_the_limit(rules_with, name, edit):
    t = template.make(rules_with(*edit))
    drawing = cells.draw(t, name)
    assert drawing.width == SITES[name] * 480
    assert min(box[0] for box in drawing.shapes["diff"]) >= t.diff_margin
    assert drawing.width - max(box[2] for box in drawing.shapes["diff"]) >= t.diff_margin


def test_diffusion_sits_on_its_margin_at_the_spacing_limit(rules_with):
    t = template.make(rules_with("diff.space", "0.28"))
    assert t.diff_margin == 140
    for name in cells.PLACED:
        drawing = cells.draw(t, name)
        assert min(box[0] for box in drawing.shapes["diff"]) == 140
        assert drawing.width - max(box[2] for box in drawing.shapes["diff"]) == 140


@pytest.mark.parametrize("name", cells.PLACED)
@pytest.mark.parametrize("edit", [past for _, past in LIMITS], ids=edit_id)
def test_placer_refuses_just_past_the_limit(rules_with, name, edit):
    t = template.make(rules_with(*edit))
    with pytest.raises(PlacementError, match=r"licon\.11"):
        cells.draw(t, name)


@pytest.mark.parametrize("name", cells.PLACED)
@pytest.mark.parametrize("edit", [past for _, past in LIMITS], ids=edit_id)
def test_refusal_past_the_limit_names_the_cell(rules_with, name, edit):
    t = template.make(rules_with(*edit))
    with pytest.raises(PlacementError, match=name):
        cells.draw(t, name)


@pytest.mark.parametrize("name", [XOR, AO21])
def test_the_side_contacts_npc_keeps_clear_of_the_widest_output_nfet(committed, tmp_path, name):
    # MN6/MP2's gate is contacted on track 4 beside MN6, so MN6 may grow until the npc around that contact
    # comes within licon.4 of its diffusion: 1155 nm is drawn and 1160 nm refused.
    folder = tmp_path / "cells"
    shutil.copytree(placer.CELLS, folder)
    schematic = folder / f"{name}.cdl"
    text = schematic.read_text()

    def widen(width):
        schematic.write_text(with_width("MN6", width)(text))
        return cells.draw(committed, name, folder)

    assert widen("1.155").width == SITES[name] * 480
    with pytest.raises(PlacementError, match=rf"{name}: npc .*licon\.4"):
        widen("1.16")


def test_rail_width_sets_both_rails(rules_with):
    t = template.make(rules_with("met1.rail_width", "0.52"))
    for drawing in draw(t).values():
        rails = [(0, -260, drawing.width, 260), (0, 3070, drawing.width, 3590)]
        assert sorted(drawing.shapes["met1.pin"]) == rails
        assert sorted(box for box in drawing.shapes["met1"] if box[1] < 260 or box[3] > 3070) == rails


def test_pdiff_enclosure_moves_the_well_edge(rules_with, committed):
    t = template.make(rules_with("nwell.enclose_pdiff", "0.20"))
    assert t.nwell_y == committed.nwell_y - 20 == 1895
    before, after = draw(committed), draw(t)
    for name in NAMES:
        (old,), (new,) = before[name].shapes["nwell"], after[name].shapes["nwell"]
        width = after[name].width
        assert new[1] == old[1] - 20 == t.nwell_y
        assert new == (-65, 1895, width + 65, 3395)
    for name in cells.PLACED:
        assert implant_edges(after[name], 0) == implant_edges(after[name], after[name].width) == [1895]


@pytest.mark.parametrize("edit", EDITS + [("met1.rail_width", "0.485"),
                                          ("licon.size", "0.175")], ids=edit_id)
def test_everything_is_on_the_grid(made, edit):
    t = made(edit)
    for drawing in draw(t).values():
        for layer, boxes in drawing.shapes.items():
            assert all(value % 5 == 0 for box in boxes for value in box), f"{drawing.name} {layer}"
        assert all(x % 5 == 0 and y % 5 == 0 for layer, text, x, y in drawing.labels)
        rails = sorted(drawing.shapes["met1.pin"])
        assert [box[3] - box[1] for box in rails] == [t.rail_width, t.rail_width]
        assert abs(rails[0][1] + rails[0][3]) <= 5 and abs(rails[1][1] + rails[1][3] - 2 * 3330) <= 5


# Margins to the cell's sides

MARGINS = {"poly": "poly_margin", "diff": "diff_margin", "tap": "diff_margin", "npc": "npc_margin"}


def margin_misses(drawing, t):
    misses = []
    for layer, margin in MARGINS.items():
        for box in drawing.shapes.get(layer, []):
            gaps = (box[0], box[1], drawing.width - box[2], drawing.height - box[3])
            if min(gaps) < getattr(t, margin):
                misses.append((layer, box, getattr(t, margin)))
    for box in drawing.shapes.get("li1", []):
        if box[0] > 0 or box[2] < drawing.width:
            if min(box[0], drawing.width - box[2]) < t.li1_margin:
                misses.append(("li1", box, t.li1_margin))
    return misses


@pytest.mark.parametrize("edit", EDITS + [("poly.space", "0.30"), ("diff.space", "0.28"),
                                          ("licon.size", "0.175")], ids=edit_id)
def test_shapes_keep_their_margins(made, edit):
    t = made(edit)
    for drawing in draw(t).values():
        assert margin_misses(drawing, t) == [], drawing.name


def test_margin_check_finds_a_shape_too_close(committed):
    drawing = copy.deepcopy(cells.draw(committed, INV))
    x0, y0, x1, y1 = drawing.shapes["poly"][0]
    drawing.shapes["poly"][0] = (x0, committed.poly_margin - 5, x1, y1)
    assert [miss[0] for miss in margin_misses(drawing, committed)] == ["poly"]


@pytest.mark.parametrize("space, margin, left", [("0.37", 185, 235), ("0.375", 190, 240), ("0.38", 190, 240)])
def test_poly_contact_keeps_the_poly_margin_past_the_limit(rules_with, space, margin, left):
    # A's licon sits left of the gate (405 to 555 nm) until the poly margin plus the licon's poly
    # enclosure pushes it in, and it then overlaps the gate.
    t = template.make(rules_with("poly.space", space))
    assert t.poly_margin == margin
    drawing = cells.draw(t, INV)
    assert margin_misses(drawing, t) == []
    poly_contacts = [licon for licon in drawing.shapes["licon1"] if any(contains(npc, licon) for npc in drawing.shapes["npc"])]
    assert [licon[0] for licon in poly_contacts] == [left]
    assert poly_contacts[0][2] >= 405


@pytest.mark.parametrize("space, message", [("1.01", "npc around the poly contacts"), ("1.02", "side pad can't reach its gate")])
def test_side_pad_that_cant_reach_its_gate_is_refused(rules_with, space, message):
    # An npc spacing of 1.01 um keeps A's licon 605 nm from the side, where its poly still touches the
    # gate's right edge at 555 nm, and inv_1 is refused later for its npc. At 1.02 um the pad can't reach.
    t = template.make(rules_with("npc.space", space))
    with pytest.raises(PlacementError, match=f"{INV}: .*{message}"):
        cells.draw(t, INV)


# Abutment

def mirrored(drawing):
    flipped = Drawing(drawing.name, drawing.width, drawing.height)
    for layer, boxes in drawing.shapes.items():
        flipped.shapes[layer] = [(drawing.width - x1, y0, drawing.width - x0, y1) for x0, y0, x1, y1 in boxes]
    flipped.labels = [(layer, text, drawing.width - x, y) for layer, text, x, y in drawing.labels]
    return flipped


def placed(drawing, dx):
    moved = Drawing(drawing.name, drawing.width, drawing.height)
    for layer, boxes in drawing.shapes.items():
        moved.shapes[layer] = [(x0 + dx, y0, x1 + dx, y1) for x0, y0, x1, y1 in boxes]
    moved.labels = [(layer, text, x + dx, y) for layer, text, x, y in drawing.labels]
    return moved


def merged(spans):
    result = []
    for low, high in sorted(spans):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def on_line(drawing, layer, x):
    return merged((y0, y1) for x0, y0, x1, y1 in drawing.shapes.get(layer, []) if x0 <= x <= x1)


def implant_edges(drawing, x):
    """Heights where nsdm below meets psdm above, on the line x."""
    tops = {high for low, high in on_line(drawing, "nsdm", x)}
    return sorted(low for low, high in on_line(drawing, "psdm", x) if low in tops)


def edge(drawing, x):
    return {
        "met1": on_line(drawing, "met1", x),
        "li1": on_line(drawing, "li1", x),
        "nwell": on_line(drawing, "nwell", x),
    }


def abutment_misses(left, right):
    """Layers whose extents differ where right is placed against left's right side."""
    x = left.width
    ours, theirs = edge(left, x), edge(placed(right, x), x)
    return [layer for layer in ours if ours[layer] != theirs[layer]]


IMPLANTS = ("nsdm", "psdm")


def implant_misses(left, right, t):
    """Implant corners and notches where right is placed against left's right side.

    A tap and a logic cell differ in implant along their shared side. A piece that ends exactly where
    the same layer starts across the side meets it only at a corner, and one that ends short of it by
    less than the implant spacing leaves a notch; the kit's deck reports both.
    """
    x = left.width
    theirs = placed(right, x)
    misses = []
    for layer in IMPLANTS:
        for a in on_line(left, layer, x):
            for b in on_line(theirs, layer, x):
                gap = max(b[0] - a[1], a[0] - b[1])
                if 0 <= gap < t["implant.space"]:
                    misses.append((layer, a, b))
    return misses


def orientations(drawings):
    for name in NAMES:
        yield f"{name}", drawings[name]
        yield f"{name} mirrored", mirrored(drawings[name])


@pytest.mark.parametrize("edit", EDITS, ids=edit_id)
def test_every_pair_abuts(made, edit):
    t = made(edit)
    placements = list(orientations(draw(t)))
    assert len(placements) == 2 * len(NAMES) == 10
    for (left_name, left), (right_name, right) in itertools.product(placements, repeat=2):
        assert abutment_misses(left, right) == [], f"{left_name} then {right_name}"
        assert implant_misses(left, right, t) == [], f"{left_name} then {right_name}"


def test_edge_holds_the_rails_wells_and_implants(committed):
    logic = ([(-190, 1915)], [(1915, 3520)])
    implants = {INV: logic, S2D: logic, XOR: logic, AO21: logic, TAP: ([(-190, 190), (1190, 3140)], [(190, 1190), (3140, 3520)])}
    for name, drawing in draw(committed).items():
        for x in (0, drawing.width):
            profile = edge(drawing, x)
            assert profile["met1"] == [(-240, 240), (3090, 3570)]
            assert profile["li1"] == [(-85, 85), (3245, 3415)]
            assert profile["nwell"] == [(1915, 3375)]
            assert (on_line(drawing, "nsdm", x), on_line(drawing, "psdm", x)) == implants[name]


@pytest.mark.parametrize("edit", EDITS + [("implant.width", "0.40")], ids=edit_id)
def test_implants_fill_the_row_without_overlap_or_sliver(made, edit):
    t = made(edit)
    for drawing in draw(t).values():
        for x in range(5, drawing.width, 10):
            pieces = sorted(on_line(drawing, "nsdm", x) + on_line(drawing, "psdm", x))
            assert pieces[0][0] == -t.band and pieces[-1][1] == drawing.height + t.band
            assert all(low[1] == high[0] for low, high in zip(pieces, pieces[1:])), drawing.name
            assert all(high - low >= t["implant.width"] for low, high in pieces), drawing.name


@pytest.mark.parametrize("layer, shift", [("nwell", (0, 5, 0, 5)), ("nwell", (0, 0, 0, -5)), ("met1", (0, 5, 0, 5))])
def test_abutment_check_finds_a_shifted_edge(committed, layer, shift):
    drawings = draw(committed)
    for name, other in itertools.product(NAMES, repeat=2):
        shifted = copy.deepcopy(drawings[name])
        shifted.shapes[layer] = [tuple(a + b for a, b in zip(box, shift)) for box in shifted.shapes[layer]]
        assert abutment_misses(drawings[other], shifted) == [layer], f"{other} then shifted {name}"
        assert abutment_misses(shifted, drawings[other]) == [layer], f"shifted {name} then {other}"


def tap_with_split(t, split):
    """The tap with its p-tap psdm ending, and its n-tap nsdm starting, at split."""
    tap = copy.deepcopy(cells.tapvpwrvgnd_1(t))
    band_top, band_bottom = t.band, t.height - t.band
    tap.shapes["psdm"] = [box if box[1] != band_top else (box[0], band_top, box[2], split) for box in tap.shapes["psdm"]]
    tap.shapes["nsdm"] = [box if box[3] != band_bottom else (box[0], split, box[2], band_bottom) for box in tap.shapes["nsdm"]]
    return tap


@pytest.mark.parametrize("name", cells.PLACED)
@pytest.mark.parametrize("split, layers", [(1190, []), (1535, []), (1540, ["psdm"]), (1910, ["psdm"]),
                                           (1915, ["nsdm", "psdm"])])
def test_implant_check_finds_corners_and_notches(committed, name, split, layers):
    # At 1915 the tap's implants meet the logic cell's implant edge, which leaves two corners, the tap's
    # nsdm meeting the cell's nsdm and its psdm meeting the cell's psdm. Short of it the psdm leaves a notch.
    t, logic = committed, cells.draw(committed, name)
    tap = tap_with_split(t, split)
    for left, right in ((tap, logic), (logic, tap), (mirrored(logic), mirrored(tap))):
        assert sorted({miss[0] for miss in implant_misses(left, right, t)}) == layers


# Rail implant bands (DR13, DR16)

def row_flipped(drawing):
    flipped = Drawing(drawing.name, drawing.width, drawing.height)
    for layer, boxes in drawing.shapes.items():
        flipped.shapes[layer] = [(x0, drawing.height - y1, x1, drawing.height - y0) for x0, y0, x1, y1 in boxes]
    flipped.labels = [(layer, text, x, drawing.height - y) for layer, text, x, y in drawing.labels]
    return flipped


def band_misses(drawing, t, flipped=False):
    """Where a cell's implant along a rail is missing, off the rail's centre or narrower than the least width.

    The rail's own implant (nsdm on VGND, psdm on VPWR) must cover the cell's whole width, reach exactly
    t.band beyond the outline and at least as far inside, and hold none of the other implant within
    t.band of the rail. Then the bands of two rows that share the rail coincide whatever the cells.
    """
    misses = []
    ground, power = (drawing.height, 0) if flipped else (0, drawing.height)
    rails = (("nsdm", "psdm", ground), ("psdm", "nsdm", power))
    cuts = {0, drawing.width} | {value for layer in IMPLANTS for box in drawing.shapes.get(layer, [])
                                 for value in (box[0], box[2]) if 0 < value < drawing.width}
    cuts = sorted(cuts)
    for left, right in zip(cuts, cuts[1:]):
        x = (left + right) / 2
        for layer, other, rail in rails:
            outward = -1 if rail == 0 else 1
            spans = [span for span in on_line(drawing, layer, x) if span[0] <= rail <= span[1]]
            if not spans:
                misses.append((layer, rail, x, "no band"))
                continue
            low, high = spans[0]
            beyond, inside = (rail - low, high - rail) if outward < 0 else (high - rail, rail - low)
            if beyond != t.band:
                misses.append((layer, rail, x, f"{beyond} nm beyond the outline"))
            if 2 * min(beyond, inside) < t["implant.width"]:
                misses.append((layer, rail, x, f"{beyond} nm beyond and {inside} nm inside"))
            if any(a < rail + t.band and b > rail - t.band for a, b in on_line(drawing, other, x)):
                misses.append((other, rail, x, "in the band"))
    return misses


@pytest.mark.parametrize("edit", EDITS + [("implant.width", "0.40"), ("implant.width", "0.385")], ids=edit_id)
def test_every_cell_has_the_rail_bands_in_both_flips(made, edit):
    t = made(edit)
    for name, drawing in draw(t).items():
        for label, shape, flipped in (("R0", drawing, False), ("MY", mirrored(drawing), False),
                                      ("MX", row_flipped(drawing), True), ("R180", row_flipped(mirrored(drawing)), True)):
            assert band_misses(shape, t, flipped) == [], f"{name} {label}"


def with_box(drawing, layer, old, new):
    changed = copy.deepcopy(drawing)
    assert old in changed.shapes[layer], (layer, old)
    changed.shapes[layer] = [new if box == old else box for box in changed.shapes[layer]]
    return changed


@pytest.mark.parametrize("layer, old, new", [
    ("nsdm", (0, -190, 480, 190), (0, -190, 480, 185)),      # 0.185 um inside
    ("nsdm", (0, -190, 480, 190), (0, -185, 480, 190)),      # 0.185 um beyond
    ("psdm", (0, 3140, 480, 3520), (0, 3145, 480, 3520)),    # 0.185 um inside
    ("psdm", (0, 3140, 480, 3520), (0, 3140, 480, 3515)),    # 0.185 um beyond
    ("nsdm", (0, -190, 480, 190), (0, -195, 480, 190)),      # 0.195 um beyond, into the other row's band
    ("nsdm", (0, -190, 480, 190), (0, -190, 475, 190)),      # short of the cell's side
    ("psdm", (0, 190, 480, 1190), (0, 185, 480, 1190)),      # p-tap implant into the VGND band
])
def test_band_check_refuses_a_tap_off_its_bands(committed, layer, old, new):
    tap = with_box(cells.tapvpwrvgnd_1(committed), layer, old, new)
    assert band_misses(tap, committed) != []
    assert band_misses(row_flipped(tap), committed, flipped=True) != []


@pytest.mark.parametrize("name", cells.PLACED)
@pytest.mark.parametrize("layer, old, new", [
    ("nsdm", (-190, 1915), (-185, 1915)),                    # 0.185 um beyond
    ("nsdm", (-190, 1915), (-195, 1915)),                    # 0.195 um beyond
    ("psdm", (1915, 3520), (1915, 3515)),                    # 0.185 um beyond
], ids=["nsdm short", "nsdm long", "psdm short"])
def test_band_check_refuses_a_logic_cell_off_its_band(committed, name, layer, old, new):
    drawing = cells.draw(committed, name)
    width = drawing.width
    changed = with_box(drawing, layer, (0, old[0], width, old[1]), (0, new[0], width, new[1]))
    assert band_misses(changed, committed) != []


@pytest.mark.parametrize("name", cells.PLACED)
def test_band_check_refuses_a_band_on_the_wrong_rail(committed, name):
    drawing = cells.draw(committed, name)
    assert band_misses(drawing, committed) == []
    assert band_misses(drawing, committed, flipped=True) != []


# Pins

@pytest.mark.parametrize("edit", EDITS, ids=edit_id)
def test_signal_labels_sit_on_access_points_and_pins(made, edit):
    t = made(edit)
    drawings = draw(t)
    signals = {name: sorted(text for layer, text, x, y in drawing.labels if layer == "li1.label")
               for name, drawing in drawings.items()}
    assert signals == {INV: ["A", "Y"], S2D: ["A", "X", "X_N"], XOR: ["A", "A_N", "B", "B_N", "X", "X_N"],
                       AO21: ["C", "C_N", "G", "G_N", "P", "P_N", "X", "X_N"], TAP: []}
    for name, drawing in drawings.items():
        assert signals[name] == sorted(record.load(name).pins)
        points = set(t.pin_points(drawing.width))
        for layer, text, x, y in drawing.labels:
            if layer != "li1.label":
                continue
            assert (x, y) in points, f"{drawing.name} {text}"
            assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in drawing.shapes["li1.pin"])
            assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in drawing.shapes["li1"])


def test_power_labels_sit_on_the_rails(committed):
    for drawing in draw(committed).values():
        power = {text: (x, y) for layer, text, x, y in drawing.labels if layer == "met1.label"}
        assert power == {"VGND": (drawing.width // 2, 0), "VPWR": (drawing.width // 2, 3330)}


def inside(point, boxes):
    return any(x0 <= point[0] <= x1 and y0 <= point[1] <= y1 for x0, y0, x1, y1 in boxes)


@pytest.mark.parametrize("edit", EDITS, ids=edit_id)
def test_body_labels_sit_on_their_wells(made, edit):
    for drawing in draw(made(edit)).values():
        body = {(layer, text): (x, y) for layer, text, x, y in drawing.labels if layer.endswith("well.label")}
        assert sorted(body) == [("nwell.label", "VPB"), ("pwell.label", "VNB")]
        assert inside(body["nwell.label", "VPB"], drawing.shapes["nwell"])
        assert not inside(body["pwell.label", "VNB"], drawing.shapes["nwell"])


# Device widths (DR11)

def copied(folder, name, edit=lambda text: text, files=(".cdl", ".toml")):
    """The cell's CDL, edited, and its placement file, in folder."""
    for suffix in files:
        source = placer.CELLS / f"{name}{suffix}"
        if suffix == ".cdl":
            (folder / source.name).write_text(edit(source.read_text()))
        else:
            shutil.copy(source, folder)
    return folder


def draw_copy(t, name, folder):
    return placer.draw(t, name, record.load(name, folder), folder)


@pytest.mark.parametrize("device, width, good", [
    ("MN0", "0.40", False), ("MN0", "0.415", False), ("MN0", "0.42", True),
    ("MP0", "0.415", False), ("MP0", "0.42", True), ("MP0", "1.0", True), ("MP0", "1.005", False)])
def test_drawn_widths_are_within_limits(committed, tmp_path, device, width, good):
    folder = copied(tmp_path, INV, with_width(device, width))
    nm = round(float(width) * 1000)
    row = "n" if device == "MN0" else "p"
    if not good:
        with pytest.raises(PlacementError, match=rf"{INV}: chain \d \({row} row\): .*\b{nm} nm"):
            draw_copy(committed, INV, folder)
        return
    nfet, pfet = sorted(draw_copy(committed, INV, folder).shapes["diff"], key=lambda box: box[1])
    drawn = {"MN0": size(nfet)[1], "MP0": size(pfet)[1]}
    assert drawn == {"MN0": 740, "MP0": 1000, device: nm}


@pytest.mark.parametrize("device", ["MN0", "MN4"], ids=["first narrower", "last narrower"])
def test_chain_of_unequal_widths_is_refused(committed, tmp_path, device):
    # chain 0 of the xor2 is MN0, MN1, MN4, all 0.84 um
    folder = copied(tmp_path, XOR, with_width(device, "0.74"))
    with pytest.raises(PlacementError, match=rf"{XOR}: chain 0 .*one width, not \[740, 840\] nm"):
        draw_copy(committed, XOR, folder)


def test_missing_cdl_is_refused(committed, tmp_path):
    folder = copied(tmp_path, INV, files=(".toml",))
    with pytest.raises(PlacementError, match=f"{INV}.cdl"):
        draw_copy(committed, INV, folder)


# Rules that can't be met

@pytest.mark.parametrize("name", cells.PLACED)
def test_poly_space_too_large_is_refused(rules_with, name):
    t = template.make(rules_with("poly.space", "1.0"))
    with pytest.raises(PlacementError, match=name):
        cells.draw(t, name)


def test_tap_too_close_to_the_well_is_refused(rules_with):
    # the p-tap runs from 0.315 to 1.065 um and the well starts at 1.915 um
    t = template.make(rules_with("nwell.space_ptap", "0.855"))
    with pytest.raises(LayoutError, match="p-tap is too close to the n-well"):
        cells.tapvpwrvgnd_1(t)
    assert cells.tapvpwrvgnd_1(template.make(rules_with("nwell.space_ptap", "0.85"))).shapes["tap"]


def test_n_tap_outside_its_well_is_refused(rules_with):
    # the n-tap runs from 2.265 to 3.015 um
    t = template.make(rules_with("nwell.enclose_ntap", "0.355"))
    with pytest.raises(LayoutError, match="can't enclose the n-tap"):
        cells.tapvpwrvgnd_1(t)
    assert cells.tapvpwrvgnd_1(template.make(rules_with("nwell.enclose_ntap", "0.35"))).shapes["tap"]


def test_tap_sits_between_the_bands(committed):
    t = committed
    drawing = cells.tapvpwrvgnd_1(t)
    ptap, ntap = sorted(drawing.shapes["tap"], key=lambda box: box[1])
    assert (ptap[1], ptap[3], ntap[1], ntap[3]) == (315, 1065, 2265, 3015)
    assert ptap[1] - t["implant.enclose_diff"] == t.band
    assert ntap[3] + t["implant.enclose_diff"] == t.height - t.band
