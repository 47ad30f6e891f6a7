import pytest

from itasc import rules, template
from itasc.layout import LayoutError, centred
from itasc.template import PIN_TRACKS, half

TRACKS = (185, 555, 925, 1295, 1665, 2035, 2405, 2775, 3145)


# Figures from the committed table

def test_committed_figures(committed):
    t = committed
    assert (t.height, t.site, t.column_x0) == (3330, 480, 240)
    assert t.track_y == TRACKS
    assert (t.rail_width, t.li1_rail_width) == (480, 170)
    assert (t.diff_margin, t.poly_margin, t.li1_margin, t.npc_margin) == (135, 105, 85, 135)
    assert (t.gate_bottom, t.gate_top) == (235, 3095)
    assert (t.nwell_y, t.implant_y, t.nwell_top, t.nwell_overhang) == (1915, 1915, 3375, 45)
    assert (t.ndiff_top, t.pdiff_bottom) == (1575, 2095)
    assert (t.band, t.ptap_bottom, t.ntap_top) == (190, 315, 3015)
    assert (t.least_width, t.widest_pfet) == (420, 1000)
    assert t.tap_distance == 14400


def test_rule_lookup(committed):
    assert committed["poly.space"] == 210
    assert committed["licon.size"] == 170
    assert committed.layer("nwell") == (64, 20)
    with pytest.raises(KeyError):
        committed["poly.spacing"]


# Tap distance (DR17)

def test_tap_distance_is_the_widest_whole_site_under_the_latch_up_distance(committed):
    t = committed
    tap_half = template.TAP_SITES * t.site // 2
    assert t.tap_distance % t.site == 0
    assert t.tap_distance + tap_half < t["latchup.distance"]
    assert t.tap_distance + t.site + tap_half >= t["latchup.distance"]


@pytest.mark.parametrize("distance, sites", [("15.0", 30), ("16.0", 32), ("14.0", 28), ("15.12", 30), ("15.125", 31),
                                             ("15.6", 31), ("15.605", 32)])
def test_latch_up_entry_moves_the_tap_distance(rules_with, distance, sites):
    # D plus the tap's 240 nm must stay under the entry: at 15.12 um, 31 sites would reach it exactly
    t = template.make(rules_with("latchup.distance", distance))
    assert t.tap_distance == sites * 480


def test_latch_up_entry_too_short_for_a_site_is_refused(rules_with):
    assert template.make(rules_with("latchup.distance", "0.725")).tap_distance == 480
    with pytest.raises(rules.RuleError, match="latchup.distance"):
        template.make(rules_with("latchup.distance", "0.72"))


def test_least_width_is_the_table_entry(rules_with):
    assert template.make(rules_with("diff.gate_width", "0.45")).least_width == 450


@pytest.mark.parametrize("space, margin", [(0, 0), (170, 85), (210, 105), (250, 125), (270, 135), (275, 140),
                                           (271, 140)])
def test_half_space_rounds_up_to_the_grid(space, margin):
    assert half(space, 5) == margin


@pytest.mark.parametrize("needed, sites", [(0, 1), (480, 1), (481, 2), (960, 2), (961, 3), (970, 3)])
def test_sites(committed, needed, sites):
    assert committed.sites(needed) == sites


def test_pin_points(committed):
    assert committed.pin_points(480) == [(240, y) for y in TRACKS[1:8]]
    assert committed.pin_points(960) == [(x, y) for x in (240, 720) for y in TRACKS[1:8]]
    assert len(committed.pin_points(1440)) == 21
    assert committed.pin_points(479) == []


def test_snap(committed):
    assert [committed.snap(value) for value in (102, 103, 107, 108)] == [100, 105, 105, 110]


# One edited rule at a time

def test_poly_space_moves_the_gate_limits(rules_with, committed):
    t = template.make(rules_with("poly.space", "0.25"))
    assert t.poly_margin == committed.poly_margin + 20 == 125
    assert t.gate_bottom == committed.gate_bottom + 20 == 255
    assert t.gate_top == committed.gate_top - 20 == 3075
    assert t.nwell_y == committed.nwell_y - 20
    assert t.diff_margin == committed.diff_margin


def test_odd_poly_space_rounds_the_margin_up(rules_with):
    t = template.make(rules_with("poly.space", "0.275"))
    assert t.poly_margin == 140
    assert t.gate_bottom == 140 + 130


def test_gate_bottom_follows_poly_when_poly_needs_more(committed):
    t = committed
    assert t.poly_margin + t["poly.extend_gate"] > t.diff_margin
    assert t.gate_bottom == t.poly_margin + t["poly.extend_gate"] == 235


@pytest.mark.parametrize("space, bottom", [("0.47", 235), ("0.48", 240), ("0.60", 300)])
def test_gate_bottom_follows_diffusion_when_diffusion_needs_more(rules_with, space, bottom):
    t = template.make(rules_with("diff.space", space))
    assert t.gate_bottom == bottom
    assert t.gate_top == 3330 - bottom


def test_rail_width_follows_its_rule(rules_with):
    assert template.make(rules_with("met1.rail_width", "0.52")).rail_width == 520


def test_pdiff_enclosure_moves_the_well_edge(rules_with, committed):
    t = template.make(rules_with("nwell.enclose_pdiff", "0.20"))
    assert t.nwell_y == committed.nwell_y - 20 == 1895
    assert t.implant_y == 1895
    assert t.pdiff_bottom == committed.pdiff_bottom == 2095
    assert t.ndiff_top == committed.ndiff_top - 20 == 1555
    assert t.nwell_overhang == 65
    assert t.nwell_top == 3330 + 65


def test_well_top_and_overhang_follow_pdiff_when_pdiff_needs_more(rules_with):
    t = template.make(rules_with("nwell.enclose_pdiff", "0.30"))
    assert t.nwell_overhang == 300 - 135
    assert t.nwell_top == 3330 + 165
    assert t.nwell_top - t.gate_top >= 300


def test_well_top_and_overhang_follow_ntap_when_ntap_needs_more(rules_with):
    t = template.make(rules_with("nwell.enclose_ntap", "0.22"))
    assert t.nwell_overhang == 220 - 135 == 85
    assert t.nwell_top == 3330 + 85 == 3415
    assert t.nwell_top - t.ntap_top >= 220
    assert t.nwell_y == 1915


@pytest.mark.parametrize("width, band", [("0.38", 190), ("0.40", 200), ("0.39", 195), ("0.385", 195)])
def test_implant_width_sets_the_band_and_the_taps(rules_with, width, band):
    t = template.make(rules_with("implant.width", width))
    assert t.band == band
    assert t.ptap_bottom == band + 125
    assert t.ntap_top == 3330 - band - 125


def test_well_overhang_is_never_negative(rules_with):
    t = template.make(rules_with("diff.space", "0.40"))
    assert t.diff_margin == 200
    assert t.nwell_overhang == 0


@pytest.mark.parametrize("name, value, width", [("li1.width", "0.20", 200), ("mcon.li1_enclose", "0.02", 210),
                                                ("li1.width", "0.17", 170)])
def test_li1_rail_is_the_wider_of_li1_and_the_mcon_landing(rules_with, name, value, width):
    assert template.make(rules_with(name, value)).li1_rail_width == width


# Pin tracks next to the rails

def track_clearance(t):
    """Space between each rail and a least-width met1 wire on the nearest pin track."""
    grid = t.rules.grid_nm
    wire = t["met1.width"] // 2
    below = t.track_y[min(PIN_TRACKS)] - wire - centred(0, t.rail_width, grid)[1]
    above = centred(t.height, t.rail_width, grid)[0] - (t.track_y[max(PIN_TRACKS)] + wire)
    return below, above


@pytest.mark.parametrize("width", ["0.48", "0.52", "0.69"])
def test_rails_leave_the_pin_tracks_routable(rules_with, width):
    t = template.make(rules_with("met1.rail_width", width))
    assert min(track_clearance(t)) >= t["met1.space"]


def test_rail_too_wide_for_the_pin_tracks_is_refused(rules_with):
    try:
        t = template.make(rules_with("met1.rail_width", "0.70"))
    except (rules.RuleError, LayoutError):
        return
    assert min(track_clearance(t)) >= t["met1.space"]


# n-well width (nwell.1): the well spans 1.46 um, from its edge at 1.915 um to 3.375 um above VGND

def test_a_well_at_its_least_width_is_accepted(rules_with):
    t = template.make(rules_with("nwell.width", "1.46"))
    assert t.nwell_top - t.nwell_y == t["nwell.width"] == 1460


def test_a_well_one_grid_step_too_narrow_is_refused(rules_with):
    with pytest.raises(rules.RuleError, match="nwell.1"):
        template.make(rules_with("nwell.width", "1.465"))
