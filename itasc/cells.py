"""Generators for the ITASC cells. Each takes the row template and returns a Drawing."""

from .layout import Drawing, LayoutError, centred, contacts, frame, li1_rail_edges
from .template import PIN_TRACKS, TAP_CONTACTS, TAP_SITES

# device widths in um, as in cells/CELL.cdl
INV_1 = {"nfet": 0.74, "pfet": 1.0}


def nm(um):
    return round(um * 1000)


def covers(drawing, template, rect, what):
    """The access point that a pin shape covers, or an error."""
    for x, y in template.pin_points(drawing.width):
        if rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]:
            return x, y
    raise LayoutError(f"{drawing.name}: pin {what} at {rect} covers no access point")


def poly_contact(drawing, template, gate, low, high):
    """A licon on a pad joined to the gate's left side, on the pin track nearest the middle of [low, high].

    Returns the licon's box. low and high bound the licon's centre.
    """
    t, grid = template, template.rules.grid_nm
    tracks = [y for j, y in enumerate(t.track_y) if j in PIN_TRACKS and low <= y <= high]
    if not tracks:
        raise LayoutError(f"{drawing.name}: no pin track between {low} and {high} nm for the poly contact")
    y = min(tracks, key=lambda y: abs(2 * y - low - high))
    size = t["licon.size"]
    left = max(t.npc_margin + t["npc.enclose_licon"], t.poly_margin + t["licon.poly_enclose"], gate[0] - size)
    if left - t["licon.poly_enclose"] > gate[0]:
        raise LayoutError(f"{drawing.name}: the poly contact's pad can't reach the gate and keep its margins")
    bottom, top = centred(y, size, grid)
    licon = drawing.box("licon1", left, bottom, left + size, top)
    drawing.box("poly", left - t["licon.poly_enclose"], bottom - t["licon.poly_enclose_end"],
                left + size + t["licon.poly_enclose"], top + t["licon.poly_enclose_end"])
    grow = t["npc.enclose_licon"]
    drawing.box("npc", left - grow, bottom - grow, left + size + grow, top + grow)
    return licon


def diffusion_column(drawing, template, x, low, high, what):
    """A column of licons at x, within low and high; returns their boxes."""
    return [drawing.box("licon1", x, y0, x + template["licon.size"], y1) for y0, y1 in contacts(template.rules, low, high, what)]


def inv_1(template):
    t = template
    wn, wp = nm(INV_1["nfet"]), nm(INV_1["pfet"])
    if wp > t.widest_pfet or min(wn, wp) < t.least_width:
        raise LayoutError(f"itasc_inv_1: widths {wn} and {wp} nm are outside {t.least_width} to {t.widest_pfet}")

    # across: diffusion margin, licon, gate, licon, margin
    side = t["licon.diff_enclose"] + t["licon.size"] + t["licon.space_gate"]
    width = t.sites(2 * t.diff_margin + 2 * side + t["poly.width"]) * t.site
    drawing = Drawing("itasc_inv_1", width, t.height)
    frame(drawing, t)

    # The gate starts centred and moves by the least step that puts Y's licons over a column.
    grid = t.rules.grid_nm
    centre = (width - t["poly.width"]) // 2 // grid * grid
    for shift in sorted(range(-width, width + 1, grid), key=abs):
        gate = (centre + shift, centre + shift + t["poly.width"])
        source_x = gate[0] - t["licon.space_gate"] - t["licon.size"]
        drain_x = gate[1] + t["licon.space_gate"]
        diff_x = (source_x - t["licon.diff_enclose"], drain_x + t["licon.size"] + t["licon.diff_enclose"])
        if diff_x[0] >= t.diff_margin and width - diff_x[1] >= t.diff_margin and \
                any(drain_x <= x <= drain_x + t["licon.size"] for x in t.columns(width)):
            break
    else:
        raise LayoutError("itasc_inv_1: no gate position keeps the diffusion margins and puts Y on a column")

    # devices
    ndiff = (t.gate_bottom, t.gate_bottom + wn)
    pdiff = (t.gate_top - wp, t.gate_top)
    if ndiff[1] > t.ndiff_top or pdiff[0] < t.pdiff_bottom:
        raise LayoutError("itasc_inv_1: a device crosses the well's margins")
    drawing.box("diff", diff_x[0], ndiff[0], diff_x[1], ndiff[1])
    drawing.box("diff", diff_x[0], pdiff[0], diff_x[1], pdiff[1])
    drawing.box("poly", gate[0], ndiff[0] - t["poly.extend_gate"], gate[1], pdiff[1] + t["poly.extend_gate"])

    # source and drain contacts
    end, li_end = t["licon.diff_enclose_end"], t["li1.enclose_licon_end"]
    rail_low, rail_high = li1_rail_edges(t)
    clear_low, clear_high = rail_low + t["li1.space"] + li_end, rail_high - t["li1.space"] - li_end
    n_source = diffusion_column(drawing, t, source_x, ndiff[0] + end, ndiff[1] - end, "nfet source")
    n_drain = diffusion_column(drawing, t, drain_x, max(ndiff[0] + end, clear_low), ndiff[1] - end, "nfet drain")
    p_source = diffusion_column(drawing, t, source_x, pdiff[0] + end, pdiff[1] - end, "pfet source")
    p_drain = diffusion_column(drawing, t, drain_x, pdiff[0] + end, min(pdiff[1] - end, clear_high), "pfet drain")

    # li1: sources to the rails, drains joined as Y
    size = t["licon.size"]
    drawing.box("li1", source_x, 0, source_x + size, n_source[-1][3] + li_end)
    drawing.box("li1", source_x, p_source[0][1] - li_end, source_x + size, t.height)
    y_pin = (drain_x, n_drain[0][1] - li_end, drain_x + size, p_drain[-1][3] + li_end)
    drawing.pin("li1", "Y", y_pin, at=covers(drawing, t, y_pin, "Y"))

    # input: a poly contact between the devices, its li1 pad reaching a column
    licon = poly_contact(drawing, t, gate,
                         ndiff[1] + t["licon.poly_space_diff"] + size // 2,
                         pdiff[0] - t["licon.poly_space_pdiff"] - size // 2)
    column = max(x for x in t.columns(width) if x <= licon[0] + size // 2)
    a_pin = (min(licon[0] - li_end, column - t["li1.width"] // 2), licon[1] - li_end, licon[2], licon[3] + li_end)
    if a_pin[0] < t.li1_margin or y_pin[0] - a_pin[2] < t["li1.space"]:
        raise LayoutError("itasc_inv_1: the A pad can't keep its li1 spacing")
    drawing.pin("li1", "A", a_pin, at=covers(drawing, t, a_pin, "A"))
    return drawing


def tapvpwrvgnd_1(template):
    t = template
    drawing = Drawing("itasc_tapvpwrvgnd_1", TAP_SITES * t.site, t.height)
    frame(drawing, t, bands_only=True)

    size, end, li_end = t["licon.size"], t["licon.tap_enclose_end"], t["li1.enclose_licon_end"]
    left, right = centred(drawing.width // 2, size, t.rules.grid_nm)
    height = 2 * end + TAP_CONTACTS * size + (TAP_CONTACTS - 1) * t["licon.space"]
    if (right - left) * height < t["tap.area"]:
        raise LayoutError("itasc_tapvpwrvgnd_1: the taps are under the least tap area")
    ptap = (t.ptap_bottom, t.ptap_bottom + height)
    ntap = (t.ntap_top - height, t.ntap_top)
    if ptap[1] + t["nwell.space_ptap"] > t.nwell_y:
        raise LayoutError("itasc_tapvpwrvgnd_1: the p-tap is too close to the n-well")
    if ntap[0] - t["nwell.enclose_ntap"] < t.nwell_y:
        raise LayoutError("itasc_tapvpwrvgnd_1: the n-well can't enclose the n-tap")

    # psdm over the p-tap, then nsdm over the n-tap down to meet it, so no sliver is left at the well edge
    split = ptap[1] + t["implant.enclose_diff"]
    for layer, low, high in (("psdm", t.band, split), ("nsdm", split, t.height - t.band)):
        if high - low < t["implant.width"]:
            raise LayoutError(f"itasc_tapvpwrvgnd_1: the {layer} from {low} to {high} nm is under the least implant width")
        drawing.box(layer, 0, low, drawing.width, high)

    # p-tap to VGND, n-tap to VPWR
    for (low, high), net in ((ptap, "VGND"), (ntap, "VPWR")):
        drawing.box("tap", left, low, right, high)
        licons = diffusion_column(drawing, t, left, low + end, high - end, f"{net} tap")
        if net == "VGND":
            drawing.box("li1", left, 0, right, licons[-1][3] + li_end)
        else:
            drawing.box("li1", left, licons[0][1] - li_end, right, t.height)
    return drawing


GENERATORS = {"itasc_inv_1": inv_1, "itasc_tapvpwrvgnd_1": tapvpwrvgnd_1}
