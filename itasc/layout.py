"""A cell's drawing in nm, the row frame that every cell shares, and GDS output."""

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk


class LayoutError(ValueError):
    pass


@dataclass
class Drawing:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    labels: list = field(default_factory=list)   # (layer name, text, x, y)

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.shapes[layer].append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, layer, text, rect, at=None):
        """A labelled pin shape on a metal. The label sits at at, or at the shape's centre."""
        self.box(layer, *rect)
        self.box(f"{layer}.pin", *rect)
        x, y = at or ((rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2)
        if not (rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]):
            raise LayoutError(f"{self.name}: label {text} at ({x}, {y}) is off its pin")
        self.labels.append((f"{layer}.label", text, x, y))

    def label(self, layer, text, x, y):
        """A text on a layer with no pin shape, such as a well's label layer."""
        self.labels.append((layer, text, x, y))

    def write(self, template, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for layer, boxes in self.shapes.items():
            number, datatype = template.layer(layer)
            for x0, y0, x1, y1 in boxes:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        for layer, text, x, y in self.labels:
            number, texttype = template.layer(layer)
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        return path


def centred(centre, size, grid):
    """(low, high) of a length centred on centre, with both ends on the grid."""
    low = (2 * centre - size) // (2 * grid) * grid
    return low, low + size


def contacts(rules, low, high, what):
    """Licon (or mcon) positions along [low, high]: as many as fit, centred on the grid."""
    size, space = rules["licon.size"], rules["licon.space"]
    count = (high - low + space) // (size + space)
    if count < 1:
        raise LayoutError(f"{what}: no licon fits between {low} and {high} nm")
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2 // rules.grid_nm * rules.grid_nm
    return [(start + n * (size + space), start + n * (size + space) + size) for n in range(count)]


def frame(drawing, template, bands_only=False):
    """Rails, wells, implants, body labels, the standard-cell marker and the boundary.

    Every cell draws nsdm along VGND and psdm along VPWR, centred on the rail. A logic cell's bands run on
    to the implant edge; a tap's stop at the band, and the tap draws its own implants between them.
    """
    t, width, height, grid = template, drawing.width, template.height, template.rules.grid_nm

    # met1 rails, centred on the row's edges
    for name, y in (("VGND", 0), ("VPWR", height)):
        low, high = centred(y, t.rail_width, grid)
        drawing.pin("met1", name, (0, low, width, high), at=(width // 2, y))

        # li1 rails with an mcon on every column
        low, high = centred(y, t.li1_rail_width, grid)
        drawing.box("li1", 0, low, width, high)
        for x in t.columns(width):
            left, right = centred(x, t["mcon.size"], grid)
            low, high = centred(y, t["mcon.size"], grid)
            drawing.box("mcon", left, low, right, high)

    # wells and implants
    drawing.box("nwell", -t.nwell_overhang, t.nwell_y, width + t.nwell_overhang, t.nwell_top)
    drawing.box("nsdm", 0, -t.band, width, t.band if bands_only else t.implant_y)
    drawing.box("psdm", 0, height - t.band if bands_only else t.implant_y, width, height + t.band)

    # Magic takes a well label as a port only over a pin shape, and reads the n-well pin as n-well,
    # so each square sits well inside its own region.
    for well, text, y in (("nwell", "VPB", (t.nwell_y + height) // 2), ("pwell", "VNB", t.nwell_y // 2)):
        x, y = t.snap(width // 2), t.snap(y)
        left, right = centred(x, t.li1_rail_width, grid)
        low, high = centred(y, t.li1_rail_width, grid)
        drawing.box(f"{well}.pin", left, low, right, high)
        drawing.label(f"{well}.label", text, x, y)

    # marker and boundary
    drawing.box("areaid.standardc", 0, 0, width, height)
    drawing.box("prBoundary", 0, 0, width, height)


def li1_rail_edges(template):
    """The inner edges of the li1 rails: (top of VGND's, bottom of VPWR's)."""
    grid = template.rules.grid_nm
    return centred(0, template.li1_rail_width, grid)[1], centred(template.height, template.li1_rail_width, grid)[0]
