"""The ITASC cells: logic cells by the placer, and the cells with no logic by their own generators."""

from . import placer, record
from .layout import Drawing, LayoutError, centred, contacts, frame
from .template import TAP_CONTACTS, TAP_SITES


def diffusion_column(drawing, template, x, low, high, what):
    """A column of licons at x, within low and high; returns their boxes."""
    return [drawing.box("licon1", x, y0, x + template["licon.size"], y1) for y0, y1 in contacts(template.rules, low, high, what)]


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


GENERATORS = {"itasc_tapvpwrvgnd_1": tapvpwrvgnd_1}
PLACED = ("itasc_inv_1", "itasc_s2d_1", "itasc_dcvs_xor2_1", "itasc_dcvs_ao21_1")
NAMES = (*PLACED, *GENERATORS)


def draw(template, name, folder=placer.CELLS):
    """The Drawing of any cell of the library."""
    if name in GENERATORS:
        return GENERATORS[name](template)
    if name in PLACED:
        return placer.draw(template, name, record.load(name, folder), folder)
    raise LayoutError(f"no cell {name}")
