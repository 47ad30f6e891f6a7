import copy
import itertools

import pytest

from itasc import cells, template
from itasc.layout import Drawing, LayoutError

NAMES = sorted(cells.GENERATORS)
EDITS = [None, ("poly.space", "0.25"), ("met1.rail_width", "0.52"), ("nwell.enclose_pdiff", "0.20")]


@pytest.fixture
def made(rules_with, committed):
    """The template for an edit from EDITS, or the committed one."""

    def make(edit):
        return committed if edit is None else template.make(rules_with(*edit))

    return make


def draw(t):
    return {name: generator(t) for name, generator in cells.GENERATORS.items()}


def size(box):
    return box[2] - box[0], box[3] - box[1]


def lowest(boxes):
    return min(box[1] for box in boxes)


def highest(boxes):
    return max(box[3] for box in boxes)


def edit_id(edit):
    return "committed" if edit is None else f"{edit[0]}={edit[1]}"


# Cell frame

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
    drawings = draw(committed)
    assert drawings["itasc_inv_1"].width == 960
    assert drawings["itasc_tapvpwrvgnd_1"].width == 480


def inv_1_width(t):
    needed = 2 * t.diff_margin + 2 * (t["licon.diff_enclose"] + t["licon.size"] + t["licon.space_gate"]) + t["poly.width"]
    return -(-needed // 480) * 480


def test_inv_1_width_follows_its_formula(committed):
    assert inv_1_width(committed) == 960
    assert cells.inv_1(committed).width == 960


# One edited rule at a time

def test_poly_space_moves_the_devices(rules_with, committed):
    before = cells.inv_1(committed)
    after = cells.inv_1(template.make(rules_with("poly.space", "0.25")))
    nfet_before, pfet_before = sorted(before.shapes["diff"], key=lambda box: box[1])
    nfet_after, pfet_after = sorted(after.shapes["diff"], key=lambda box: box[1])

    assert lowest(after.shapes["poly"]) == lowest(before.shapes["poly"]) + 20 == 125
    assert highest(after.shapes["poly"]) == highest(before.shapes["poly"]) - 20 == 3205
    assert nfet_after[1] == nfet_before[1] + 20 == 255
    assert pfet_after[3] == pfet_before[3] - 20 == 3075
    assert size(nfet_after) == size(nfet_before) == (680, 740)
    assert size(pfet_after) == size(pfet_before) == (680, 1000)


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


def test_largest_licon_that_keeps_inv_1_at_two_sites(rules_with):
    t = template.make(rules_with("licon.size", "0.175"))
    assert inv_1_width(t) == 960
    for drawing in draw(t).values():
        assert {size(box) for box in drawing.shapes["licon1"]} == {(175, 175)}
    assert cells.inv_1(t).width == 960


def test_licon_size_sets_every_licon_in_inv_1(rules_with):
    t = template.make(rules_with("licon.size", "0.18"))
    assert inv_1_width(t) == 1440
    drawing = cells.inv_1(t)
    assert drawing.width == 1440
    assert {size(box) for box in drawing.shapes["licon1"]} == {(180, 180)}


def test_inv_1_stays_at_two_sites_up_to_the_limit(rules_with):
    t = template.make(rules_with("diff.space", "0.28"))
    assert t.diff_margin == 140
    assert inv_1_width(t) == 960
    assert cells.inv_1(t).width == 960


def test_inv_1_grows_to_three_sites_just_past_the_limit(rules_with):
    t = template.make(rules_with("diff.space", "0.29"))
    assert t.diff_margin == 145
    assert inv_1_width(t) == 1440
    assert cells.inv_1(t).width == 1440


def test_rail_width_sets_both_rails(rules_with):
    t = template.make(rules_with("met1.rail_width", "0.52"))
    for drawing in draw(t).values():
        rails = [(0, -260, drawing.width, 260), (0, 3070, drawing.width, 3590)]
        assert sorted(drawing.shapes["met1"]) == rails
        assert sorted(drawing.shapes["met1.pin"]) == rails
        assert all(box[3] - box[1] == 520 for box in rails)


def test_pdiff_enclosure_moves_the_well_edge(rules_with, committed):
    t = template.make(rules_with("nwell.enclose_pdiff", "0.20"))
    assert t.nwell_y == committed.nwell_y - 20 == 1895
    before, after = draw(committed), draw(t)
    for name in NAMES:
        (old,), (new,) = before[name].shapes["nwell"], after[name].shapes["nwell"]
        width = after[name].width
        assert new[1] == old[1] - 20 == t.nwell_y
        assert new == (-65, 1895, width + 65, 3395)
    assert implant_edges(after["itasc_inv_1"], 0) == [1895]


@pytest.mark.parametrize("edit", EDITS + [("met1.rail_width", "0.485"), ("licon.size", "0.175")], ids=edit_id)
def test_everything_is_on_the_grid(made, edit):
    t = made(edit)
    for drawing in draw(t).values():
        for layer, boxes in drawing.shapes.items():
            assert all(value % 5 == 0 for box in boxes for value in box), layer
        assert all(x % 5 == 0 and y % 5 == 0 for layer, text, x, y in drawing.labels)
        rails = sorted(drawing.shapes["met1"])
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


@pytest.mark.parametrize("edit", EDITS + [("poly.space", "0.37"), ("diff.space", "0.28")], ids=edit_id)
def test_shapes_keep_their_margins(made, edit):
    t = made(edit)
    for drawing in draw(t).values():
        assert margin_misses(drawing, t) == []


def test_margin_check_finds_a_shape_too_close(committed):
    drawing = copy.deepcopy(cells.inv_1(committed))
    x0, y0, x1, y1 = drawing.shapes["poly"][0]
    drawing.shapes["poly"][0] = (x0, committed.poly_margin - 5, x1, y1)
    assert [miss[0] for miss in margin_misses(drawing, committed)] == ["poly"]


def test_poly_contact_keeps_the_poly_margin_just_past_the_limit(rules_with):
    t = template.make(rules_with("poly.space", "0.375"))
    assert t.poly_margin == 190
    try:
        drawing = cells.inv_1(t)
    except LayoutError:
        return
    assert margin_misses(drawing, t) == []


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
    assert len(placements) == 4
    for (left_name, left), (right_name, right) in itertools.product(placements, repeat=2):
        assert abutment_misses(left, right) == [], f"{left_name} then {right_name}"
        assert implant_misses(left, right, t) == [], f"{left_name} then {right_name}"


def test_edge_holds_the_rails_wells_and_implants(committed):
    implants = {"itasc_inv_1": ([(-190, 1915)], [(1915, 3520)]),
                "itasc_tapvpwrvgnd_1": ([(-190, 190), (1190, 3140)], [(190, 1190), (3140, 3520)])}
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
    for name in NAMES:
        shifted = copy.deepcopy(drawings[name])
        shifted.shapes[layer] = [tuple(a + b for a, b in zip(box, shift)) for box in shifted.shapes[layer]]
        assert abutment_misses(drawings["itasc_inv_1"], shifted) == [layer]
        assert abutment_misses(shifted, drawings["itasc_inv_1"]) == [layer]
        assert abutment_misses(shifted, drawings["itasc_tapvpwrvgnd_1"]) == [layer]


def tap_with_split(t, split):
    """The tap with its p-tap psdm ending, and its n-tap nsdm starting, at split."""
    tap = copy.deepcopy(cells.tapvpwrvgnd_1(t))
    band_top, band_bottom = t.band, t.height - t.band
    tap.shapes["psdm"] = [box if box[1] != band_top else (box[0], band_top, box[2], split) for box in tap.shapes["psdm"]]
    tap.shapes["nsdm"] = [box if box[3] != band_bottom else (box[0], split, box[2], band_bottom) for box in tap.shapes["nsdm"]]
    return tap


@pytest.mark.parametrize("split, layers", [(1190, []), (1535, []), (1540, ["psdm"]), (1910, ["psdm"]),
                                           (1915, ["nsdm", "psdm"])])
def test_implant_check_finds_corners_and_notches(committed, split, layers):
    # At 1915 the tap's implants meet inv_1's implant edge, which leaves two corners, the tap's nsdm
    # meeting inv_1's nsdm and its psdm meeting inv_1's psdm. Short of it the psdm leaves a notch.
    t, inv = committed, cells.inv_1(committed)
    tap = tap_with_split(t, split)
    for left, right in ((tap, inv), (inv, tap), (mirrored(inv), mirrored(tap))):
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


@pytest.mark.parametrize("old, new", [((0, -190, 960, 1915), (0, -185, 960, 1915)),
                                      ((0, -190, 960, 1915), (0, -195, 960, 1915))])
def test_band_check_refuses_inv_1_off_its_band(committed, old, new):
    inv = with_box(cells.inv_1(committed), "nsdm", old, new)
    assert band_misses(inv, committed) != []


def test_band_check_refuses_a_band_on_the_wrong_rail(committed):
    inv = cells.inv_1(committed)
    assert band_misses(inv, committed) == []
    assert band_misses(inv, committed, flipped=True) != []


# Pins

@pytest.mark.parametrize("edit", EDITS, ids=edit_id)
def test_signal_labels_sit_on_access_points_and_pins(made, edit):
    t = made(edit)
    drawings = draw(t)
    assert sorted(text for layer, text, x, y in drawings["itasc_inv_1"].labels if layer == "li1.label") == ["A", "Y"]
    for drawing in drawings.values():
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

@pytest.mark.parametrize("device, width, good", [
    ("nfet", 0.40, False), ("nfet", 0.415, False), ("nfet", 0.42, True),
    ("pfet", 0.415, False), ("pfet", 0.42, True), ("pfet", 1.0, True), ("pfet", 1.005, False)])
def test_drawn_widths_are_within_limits(committed, monkeypatch, device, width, good):
    monkeypatch.setitem(cells.INV_1, device, width)
    if not good:
        with pytest.raises(LayoutError, match="itasc_inv_1: widths"):
            cells.inv_1(committed)
        return
    nfet, pfet = sorted(cells.inv_1(committed).shapes["diff"], key=lambda box: box[1])
    drawn = {"nfet": size(nfet)[1], "pfet": size(pfet)[1]}
    assert drawn[device] == round(width * 1000)


# Rules that can't be met

def test_poly_space_too_large_for_inv_1_is_refused(rules_with):
    t = template.make(rules_with("poly.space", "1.0"))
    with pytest.raises(LayoutError, match="itasc_inv_1"):
        cells.inv_1(t)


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
