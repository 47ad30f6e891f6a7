"""LEF abstracts written from the drawn GDS, and the site's LEF from the template."""

import re
from pathlib import Path

import gdstk

from . import spice
from .template import SITE_NAME

METALS = {"li1": "li1", "met1": "met1"}
POWER = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "INOUT"}
RAILS = ("VPWR", "VGND")


class LefError(ValueError):
    pass


def read_cdl(path, name):
    """(ports in order, {port: direction letter}, {gate net: gate area in um2}) of .SUBCKT name."""
    text = Path(path).read_text()
    head = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not head:
        raise LefError(f"{path}: no .SUBCKT {name}")
    ports = head[1].split()
    info = re.search(r"(?im)^\*\.PININFO\s+(.*)$", text)
    kinds = dict(word.split(":") for word in info[1].split()) if info else {}
    if missing := [port for port in ports if port not in kinds]:
        raise LefError(f"{path}: *.PININFO gives no direction for {', '.join(missing)}")
    try:
        devices = spice.read_schematic(path, name).devices.values()
        gates = {}
        for device in devices:
            area = device.width * float(device.length) * device.fingers
            gates[device.nodes[1]] = gates.get(device.nodes[1], 0.0) + area
    except (spice.SpiceError, ValueError) as error:
        raise LefError(f"{path}: {error}") from None
    return ports, kinds, gates


def _polygons(cell, pair):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == pair]


def _rect_or_polygon(polygon):
    points = [(round(x, 3), round(y, 3)) for x, y in polygon.points]
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {xs[0]:.3f} {ys[0]:.3f} {xs[1]:.3f} {ys[1]:.3f} ;"
    return "POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points) + " ;"


def _inside(point, polygon):
    return bool(gdstk.inside([point], polygon)[0])


def _overlaps(polygon, others):
    return bool(others) and bool(gdstk.boolean(polygon, others, "and"))


def diffusion_area(template, cell, pin):
    """Area in um2 of the source and drain regions joined to a pin, given as {metal: [polygon]}.

    The pin's li1 and met1 are followed through mcon to a fixed point. Every licon on the li1 so reached
    counts the source or drain region under it, and a poly contact counts nothing.
    """
    metal = {name: gdstk.boolean(_polygons(cell, template.layer(name)), [], "or") for name in METALS}
    vias = _polygons(cell, template.layer("mcon"))
    reached = {name: {i for i, shape in enumerate(metal[name]) if _overlaps(shape, pin.get(name, []))} for name in METALS}
    while True:
        net = {name: [metal[name][i] for i in reached[name]] for name in METALS}
        grown = {}
        for name, other in (("li1", "met1"), ("met1", "li1")):
            joins = [via for via in vias if _overlaps(via, net[other])]
            grown[name] = reached[name] | {i for i, shape in enumerate(metal[name]) if _overlaps(shape, joins)}
        if grown == reached:
            break
        reached = grown

    # source and drain regions under the net's licons
    licons = [licon for licon in _polygons(cell, template.layer("licon1")) if _overlaps(licon, net["li1"])]
    regions = gdstk.boolean(_polygons(cell, template.layer("diff")), _polygons(cell, template.layer("poly")), "not")
    return sum(region.area() for region in regions if _overlaps(region, licons))


def abstract(template, gds, cdl, name, record, source):
    """The LEF text of one cell, from its GDS, its CDL's ports and its record's class."""
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LefError(f"{gds}: no cell {name}")
    cell = cells[name]
    boundary = _polygons(cell, template.layer("prBoundary"))
    if len(boundary) != 1:
        raise LefError(f"{gds}: {name} needs one prBoundary shape, has {len(boundary)}")
    (left, bottom), (right, top) = boundary[0].bounding_box()
    if abs(left) > 1e-9 or abs(bottom) > 1e-9:
        raise LefError(f"{gds}: {name}'s boundary does not start at the origin")
    ports, kinds, gates = read_cdl(cdl, name)
    signals = sorted(port for port in ports if port not in POWER)
    if sorted(record.pins) != signals:
        raise LefError(f"{record.path}: pins {', '.join(record.pins) or 'none'} are not the signal ports of "
                       f"{cdl} ({', '.join(signals) or 'none'})")

    # pins: the pin-purpose shapes under each label
    pins = {port: {} for port in ports}
    for metal in METALS:
        # A pin drawn as several touching boxes is one shape in LEF.
        shapes = gdstk.boolean(_polygons(cell, template.layer(f"{metal}.pin")), [], "or")
        for label in cell.labels:
            if (label.layer, label.texttype) != template.layer(f"{metal}.label"):
                continue
            if label.text not in pins:
                raise LefError(f"{gds}: label {label.text} is no port of {name}")
            found = [polygon for polygon in shapes if _inside(label.origin, polygon)]
            if not found:
                raise LefError(f"{gds}: label {label.text} lies on no {metal} pin shape")
            pins[label.text].setdefault(metal, []).extend(found)

    lines = [f"# Generated by itasc/lef.py from {source}; do not edit.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             f"MACRO {name}",
             f"  CLASS {record.lef_class} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {right:.3f} BY {top:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    nwell = _polygons(cell, template.layer("nwell"))
    well_y = min(polygon.bounding_box()[0][1] for polygon in nwell) if nwell else None
    for port in ports:
        use, shapes = POWER.get(port, "SIGNAL"), pins[port]
        if not shapes and use == "SIGNAL":
            raise LefError(f"{gds}: port {port} of {name} has no pin shape")
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[kinds[port]]} ;", f"    USE {use} ;"]
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        if kinds[port] == "I" and gates.get(port):
            lines.append(f"    ANTENNAGATEAREA {gates[port]:.6f} ;")
        if kinds[port] == "O":
            area = diffusion_area(template, cell, shapes)
            if area <= 0:
                raise LefError(f"{gds}: output {port} of {name} is joined to no diffusion")
            lines.append(f"    ANTENNADIFFAREA {area:.6f} ;")
        if port in ("VPB", "VNB") and well_y is not None:
            box = (0, well_y, right, top) if port == "VPB" else (0, 0, right, well_y)
            lines += ["    PORT", f"      LAYER {'nwell' if port == 'VPB' else 'pwell'} ;",
                      f"        RECT {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f} ;", "    END"]
        for metal, polygons in shapes.items():
            lines += ["    PORT", f"      LAYER {METALS[metal]} ;"]
            lines += [f"        {_rect_or_polygon(polygon)}" for polygon in polygons]
            lines.append("    END")
        lines.append(f"  END {port}")

    # obstructions: drawn metal that no pin covers
    obstruction = []
    for metal in METALS:
        drawn = gdstk.boolean(_polygons(cell, template.layer(metal)), [], "or")
        covered = [polygon for shapes in pins.values() for polygon in shapes.get(metal, [])]
        rest = gdstk.boolean(drawn, covered, "not") if covered else drawn
        if rest:
            obstruction += [f"    LAYER {METALS[metal]} ;"] + [f"      {_rect_or_polygon(polygon)}" for polygon in rest]
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]
    lines += [f"END {name}", "END LIBRARY", ""]
    return "\n".join(lines)


def site(template, source):
    return "\n".join([f"# Generated by itasc/lef.py from {source}; do not edit.",
                      "VERSION 5.7 ;",
                      f"SITE {SITE_NAME}",
                      "  CLASS CORE ;",
                      "  SYMMETRY Y ;",
                      f"  SIZE {template.site / 1000:.3f} BY {template.height / 1000:.3f} ;",
                      f"END {SITE_NAME}",
                      "END LIBRARY", ""])
