"""The ITASC row template, computed from the rule table. All lengths are integers in nm."""

from dataclasses import dataclass

from . import rules as rule_table

ROW_HEIGHT_UM = 3.33
SITE_NAME = "itasc_unit"
SITE_WIDTH_UM = 0.48
TRACK_Y0_UM = 0.185          # met1 track j sits at TRACK_Y0 + j * TRACK_PITCH
TRACK_PITCH_UM = 0.37
TRACKS = 9
PIN_TRACKS = range(1, 8)     # tracks 0 and 8 lie under the rails
COLUMN_X0_UM = 0.24          # li1 and met2 column i sits at COLUMN_X0 + i * SITE_WIDTH
WIDEST_PFET_UM = 1.0         # widest pfet finger that the n-well must hold
TAP_CONTACTS = 2             # licons in each tap of the tap cell
TAP_SITES = 1                # width of the tap cell


def up(value, grid):
    return -(-value // grid) * grid


def half(space, grid):
    """Least distance from a cell's side or edge that keeps a mirrored neighbour clear."""
    return up(-(-space // 2), grid)


@dataclass(frozen=True)
class Template:
    rules: rule_table.Rules
    height: int
    site: int
    track_y: tuple
    column_x0: int
    least_width: int
    widest_pfet: int
    rail_width: int
    li1_rail_width: int
    diff_margin: int
    poly_margin: int
    li1_margin: int
    npc_margin: int
    gate_bottom: int         # lowest n-diffusion edge under a gate
    gate_top: int            # highest p-diffusion edge under a gate
    nwell_y: int             # the library's n-well edge
    implant_y: int           # the library's nsdm/psdm edge
    band: int                # rail implant band, each side of the row's edge
    ndiff_top: int           # highest n-diffusion edge
    pdiff_bottom: int        # lowest p-diffusion edge
    ptap_bottom: int         # lowest p-tap edge, clear of the VGND band
    ntap_top: int            # highest n-tap edge, clear of the VPWR band
    nwell_top: int
    nwell_overhang: int
    tap_distance: int        # D for OpenROAD's tapcell -distance
    via_pad: int             # met1 pad of an mcon and a via1 stacked on an access point

    def __getitem__(self, name):
        return self.rules[name]

    def layer(self, name):
        return self.rules.layer(name)

    def columns(self, width):
        return [self.column_x0 + i * self.site for i in range(width // self.site)]

    def pin_points(self, width):
        return [(x, self.track_y[j]) for x in self.columns(width) for j in PIN_TRACKS]

    def sites(self, needed):
        return max(1, -(-needed // self.site))

    def snap(self, value):
        return round(value / self.rules.grid_nm) * self.rules.grid_nm


def make(rules=None):
    rules = rules or rule_table.load()
    grid = rules.grid_nm

    def nm(um):
        return round(um * 1000)

    height, site = nm(ROW_HEIGHT_UM), nm(SITE_WIDTH_UM)
    diff_margin = half(rules["diff.space"], grid)
    poly_margin = half(rules["poly.space"], grid)
    gate_bottom = max(diff_margin, poly_margin + rules["poly.extend_gate"])
    gate_top = height - gate_bottom
    widest_pfet = nm(WIDEST_PFET_UM)

    # The n-well edge sits as low as the widest pfet allows, which leaves the trees the most room.
    nwell_y = gate_top - widest_pfet - rules["nwell.enclose_pdiff"]

    # Implant bands are centred on the rails, so the bands of two rows that share a rail coincide
    # whatever the offset of their cells. Taps keep their own implants clear of the bands.
    band = half(rules["implant.width"], grid)
    ptap_bottom = band + rules["implant.enclose_diff"]
    ntap_top = height - band - rules["implant.enclose_diff"]

    # The well crosses the VPWR edge by its side overhang, which already encloses a p-diffusion or an
    # n-tap at the least margin from an edge, so rows that share the rail share one well.
    nwell_overhang = max(0, max(rules["nwell.enclose_pdiff"], rules["nwell.enclose_ntap"]) - diff_margin)
    nwell_top = height + nwell_overhang

    # tapcell puts the first tap D from a row's start, every D in the outer rows and every 2D,
    # staggered, in the rows between. The farthest diffusion is then at a row's start, less than D and
    # the tap's half-width from the tap's licons.
    tap_half = TAP_SITES * site // 2
    tap_distance = (rules["latchup.distance"] - tap_half - grid) // site * site
    if tap_distance < site:
        raise rule_table.RuleError("rule latchup.distance (LU.2): no tap distance of a whole site fits")

    # A router lands on a pin with an mcon and a via1 stacked, so the larger of their met1 pads must fit.
    via_pad = max(rules["mcon.size"] + 2 * rules["met1.enclose_mcon"], rules["via.size"] + 2 * rules["via.met1_enclose"])

    track_y = tuple(nm(TRACK_Y0_UM) + j * nm(TRACK_PITCH_UM) for j in range(TRACKS))
    rail_edge = -(-rules["met1.rail_width"] // 2)
    wire_edge = track_y[min(PIN_TRACKS)] - rules["met1.width"] // 2
    if rail_edge + rules["met1.space"] > wire_edge:
        raise rule_table.RuleError(f"rule met1.rail_width (m1.1): a {rules['met1.rail_width']} nm rail leaves no met1 spacing "
                                   f"to a least-width wire on pin track {min(PIN_TRACKS)}")
    ndiff_top = nwell_y - rules["nwell.space_ndiff"]
    pdiff_bottom = nwell_y + rules["nwell.enclose_pdiff"]
    if ndiff_top - gate_bottom < rules["diff.gate_width"]:
        raise rule_table.RuleError("rule nwell.space_ndiff (difftap.9): the row leaves no room for a least-width nfet")
    if ndiff_top + rules["implant.enclose_diff"] > nwell_y or pdiff_bottom - rules["implant.enclose_diff"] < nwell_y:
        raise rule_table.RuleError("rule implant.enclose_diff (nsd.5a): the implant edge can't sit at the n-well edge")
    if nwell_top - nwell_y < rules["nwell.width"]:
        raise rule_table.RuleError("rule nwell.width (nwell.1): the n-well is too narrow")

    return Template(
        rules=rules, height=height, site=site, track_y=track_y,
        column_x0=nm(COLUMN_X0_UM), least_width=rules["diff.gate_width"], widest_pfet=widest_pfet,
        rail_width=rules["met1.rail_width"],
        li1_rail_width=max(rules["li1.width"], rules["mcon.size"] + 2 * rules["mcon.li1_enclose"]),
        diff_margin=diff_margin, poly_margin=poly_margin,
        li1_margin=half(rules["li1.space"], grid), npc_margin=half(rules["npc.space"], grid),
        gate_bottom=gate_bottom, gate_top=gate_top,
        nwell_y=nwell_y, implant_y=nwell_y, band=band,
        ndiff_top=ndiff_top, pdiff_bottom=pdiff_bottom, ptap_bottom=ptap_bottom, ntap_top=ntap_top,
        nwell_top=nwell_top, nwell_overhang=nwell_overhang, tap_distance=tap_distance, via_pad=via_pad,
    )


def describe(template):
    """The template's figures in um, one a line."""
    t = template
    rows = [("row height", t.height), ("site width", t.site), ("met1 rail width", t.rail_width),
            ("lowest n-diffusion under a gate", t.gate_bottom), ("highest n-diffusion", t.ndiff_top),
            ("n-well and implant edge", t.nwell_y), ("lowest p-diffusion", t.pdiff_bottom),
            ("highest p-diffusion under a gate", t.gate_top), ("n-well top", t.nwell_top),
            ("n-well overhang at the sides", t.nwell_overhang), ("rail implant band, each side", t.band),
            ("lowest p-tap edge", t.ptap_bottom), ("highest n-tap edge", t.ntap_top),
            ("least drawn width", t.least_width), ("widest pfet finger", t.widest_pfet),
            ("tap distance D (tapcell -distance)", t.tap_distance),
            ("met1 pad of a stacked mcon and via1", t.via_pad)]
    lines = [f"{name:34} {value / 1000:8.3f}" for name, value in rows]
    lines.append(f"{'met1 tracks':34} " + " ".join(f"{y / 1000:.3f}" for y in t.track_y))
    return "\n".join(lines)


if __name__ == "__main__":
    print(describe(make()))
