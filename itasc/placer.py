"""The placer: draws a logic cell from its CDL and the [place] tables of its placement file."""

from dataclasses import dataclass
from pathlib import Path

from . import spice
from .layout import Drawing, LayoutError, centred, contacts, frame, li1_rail_edges
from .record import read_toml
from .template import PIN_TRACKS, TRACKS, half

CELLS = Path(__file__).resolve().parent.parent / "cells"
SUPPLY = {"n": "VGND", "p": "VPWR"}
RAILS = ("VGND", "VPWR")
PADS = ("h", "v", "side")
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

# keys of each table in [place]
PLACE_KEYS = {"sites", "chain", "shared", "contact", "bar", "wire"}
CHAIN_KEYS = {"row", "column", "devices", "start", "extents"}
CONTACT_KEYS = {"gate", "track", "reach", "pad", "row", "net"}
BAR_KEYS = {"gates", "track", "column", "net"}
WIRE_KEYS = {"net", "layer", "path", "vias"}


class PlacementError(LayoutError):
    pass


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    width: int           # nm, of each finger
    fingers: int
    model: str

    @property
    def lvt(self):
        return "lvt" in self.model.lower()


def read_devices(path, cell):
    """The MOS devices of .SUBCKT cell in a CDL file, by instance name."""
    try:
        schematic = spice.read_schematic(path, cell)
    except spice.SpiceError as error:
        raise PlacementError(str(error)) from None
    return {name: Device(*each.nodes[:3], round(each.width * 1000), each.fingers, each.model)
            for name, each in schematic.devices.items()}


def read_place(path):
    """The [place] table of a placement file, checked for shape but not for sense."""
    path = Path(path)
    place = read_toml(path, PlacementError, "no such placement file").get("place")
    if not isinstance(place, dict):
        raise PlacementError(f"{path}: no [place] table")
    for key in ("chain", "contact", "bar", "wire"):
        if not isinstance(place.get(key, []), list):
            raise PlacementError(f"{path}: {key} must be a list of tables, [[place.{key}]]")
    for table, keys, what in ((place, PLACE_KEYS, "[place]"),
                              *((t, CHAIN_KEYS, "a chain") for t in place.get("chain", [])),
                              *((t, CONTACT_KEYS, "a contact") for t in place.get("contact", [])),
                              *((t, BAR_KEYS, "a bar") for t in place.get("bar", [])),
                              *((t, WIRE_KEYS, "a wire") for t in place.get("wire", []))):
        if not isinstance(table, dict):
            raise PlacementError(f"{path}: {what} is not a table")
        if unknown := sorted(set(table) - keys):
            raise PlacementError(f"{path}: unknown key {', '.join(unknown)} in {what}")
    if not isinstance(place.get("sites"), int) or place["sites"] < 1:
        raise PlacementError(f"{path}: [place] needs sites, a whole number of sites")
    return place


class Cell:
    """The shapes of one cell as the placer builds them, with the net of each piece of metal."""

    def __init__(self, name, template, sites):
        self.name, self.t = name, template
        self.drawing = Drawing(name, sites * template.site, template.height)
        self.sites = sites
        self.metal = []          # (layer, box, net or None, what)
        self.vias = []           # (box, what)
        self.gates = {}          # (row, boundary) -> [low, high] of the gate's poly
        self.diffusion = {}      # row -> list of (left, bottom, right, top)
        self.npc = []            # poly licons
        self.shared = set()      # boundaries whose n and p gates are one poly
        self.chains = {}         # row -> list of (first column, last column, where, gates)
        self.channels = []       # (box of poly over diffusion, lvt, row, boundary)
        self.lvt = []            # channel boxes of each lvt chain

    def column(self, i):
        return self.t.column_x0 + i * self.t.site

    def boundary(self, b):
        return b * self.t.site

    def track(self, j):
        return self.t.track_y[j]

    def span(self, centre, size):
        """(low, high) of a length centred on centre, on the grid."""
        return centred(centre, size, self.t.rules.grid_nm)

    def square(self, x, y, size):
        (left, right), (bottom, top) = self.span(x, size), self.span(y, size)
        return left, bottom, right, top

    def add(self, layer, box, net=None, what=""):
        self.drawing.box(layer, *box)
        if layer in ("li1", "met1"):
            self.metal.append((layer, box, net, what))
        return box


# chains

def leaves(device, net):
    """The net that a device's fingers end on when they start from net."""
    other = device.source if net == device.drain else device.drain
    return other if device.fingers % 2 else net


def chain_nets(chain, devices, where):
    """The diffusion nets of a chain, left to right, and the device under each gate. A device with m
    fingers takes m gates, its drain and source alternating."""
    names = chain.get("devices")
    if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
        raise PlacementError(f"{where}: devices must be a list of device names")
    for name in names:
        if name not in devices:
            raise PlacementError(f"{where}: no device {name} in the CDL")
    chosen = [devices[n] for n in names]
    ends = [{d.drain, d.source} for d in chosen]
    for left, right, a, b in zip(ends, ends[1:], names, names[1:]):
        if not left & right:
            raise PlacementError(f"{where}: neighbours {a} and {b} share no net")

    start = chain.get("start")
    if start is not None and start not in ends[0]:
        raise PlacementError(f"{where}: start {start} is no drain or source of {names[0]}")
    if start is None:
        first = chosen[0]
        options = [first.source, first.drain]
        if len(chosen) > 1:
            options = [net for net in options if leaves(first, net) in ends[1]]
        start = options[0]

    nets, fingers = [start], []
    for device, name in zip(chosen, names):
        if nets[-1] not in (device.drain, device.source):
            raise PlacementError(f"{where}: {name} does not continue the chain from {nets[-1]}")
        for _ in range(device.fingers):
            nets.append(device.source if nets[-1] == device.drain else device.drain)
            fingers.append(device)
    return nets, fingers


def chain_lvt(chain, devices, row, where):
    """Whether a chain goes under lvtn: all its devices nfet_01v8_lvt, or none lvt at all."""
    chosen = {name: devices[name] for name in chain["devices"]}
    lvt = {name for name, device in chosen.items() if device.lvt}
    if not lvt:
        return False
    if lvt != set(chosen):
        raise PlacementError(f"{where}: lvt devices {', '.join(sorted(lvt))} share a chain with "
                             f"{', '.join(sorted(set(chosen) - lvt))}, but lvtn covers a whole chain")
    for name, device in chosen.items():
        if device.model.lower() != NFET_LVT:
            raise PlacementError(f"{where}: {name} is a {device.model}, and only {NFET_LVT} is drawn under lvtn")
    if row != "n":
        raise PlacementError(f"{where}: lvt nfets must be in the n row")
    return True


def end_shift(t, where):
    """How far a chain's end licon moves inward so that its diffusion keeps half the spacing."""
    grid = t.rules.grid_nm
    low, high = centred(t.site // 2, t["licon.size"], grid)
    shift = max(0, half(t["diff.space"], grid) - (low - t["licon.diff_enclose"]))
    if t.site - t["poly.width"] // 2 - high - shift < t["licon.space_gate"]:
        raise PlacementError(f"{where}: rule licon.space_gate (licon.11): a chain's end licon can't keep its gate spacing")
    return shift


def draw_chain(cell, chain, devices, where):
    t = cell.t
    row = chain.get("row")
    if row not in SUPPLY:
        raise PlacementError(f"{where}: row must be n or p")
    first = chain.get("column")
    if not isinstance(first, int):
        raise PlacementError(f"{where}: column must be a whole number")
    nets, chosen = chain_nets(chain, devices, where)
    widths = {d.width for d in chosen}
    if len(widths) != 1:
        raise PlacementError(f"{where}: devices of one chain must have one width, not {sorted(widths)} nm")
    height = widths.pop()
    if height < t.least_width:
        raise PlacementError(f"{where}: width {height} nm is under the least drawn width {t.least_width} nm")
    lvt = chain_lvt(chain, devices, row, where)
    last = first + len(chosen)
    fingered = [f"{name} m={devices[name].fingers}" for name in chain["devices"] if devices[name].fingers > 1]
    gates = f"{len(chosen)} gate{'s' if len(chosen) > 1 else ''}" + (f" ({', '.join(fingered)})" if fingered else "")
    if first < 0 or last >= cell.sites:
        raise PlacementError(f"{where}: columns {first} to {last}, for {gates}, leave the cell's {cell.sites} sites")
    for low, high, other, their in cell.chains.get(row, []):
        if first <= high and low <= last:
            raise PlacementError(f"{where}: columns {first} to {last}, for {gates}, overlap columns {low} to {high} "
                                 f"of {other}, for {their}")
    cell.chains.setdefault(row, []).append((first, last, where, gates))

    # diffusion
    # An lvt chain stands higher, so that its lvtn keeps half the lvtn spacing from the row's edge, where a
    # mirrored row's lvtn may be.
    floor = t.gate_bottom
    if lvt:
        floor = max(floor, half(t["lvtn.space"], t.rules.grid_nm) + t["lvtn.enclose_gate"])
    bottom, top = (floor, floor + height) if row == "n" else (t.gate_top - height, t.gate_top)
    if top > t.ndiff_top and row == "n" or bottom < t.pdiff_bottom and row == "p":
        raise PlacementError(f"{where}: a {height} nm chain crosses the n-well's margin")
    size, enclose, shift = t["licon.size"], t["licon.diff_enclose"], end_shift(t, where)
    left = cell.span(cell.column(first), size)[0] + shift - enclose
    right = cell.span(cell.column(last), size)[1] - shift + enclose
    cell.add("diff", (left, bottom, right, top))
    cell.diffusion.setdefault(row, []).append((left, bottom, right, top))

    # gates
    half_width, channels = t["poly.width"] // 2, []
    for b in range(first + 1, last + 1):
        cell.gates[(row, b)] = [bottom - t["poly.extend_gate"], top + t["poly.extend_gate"]]
        x = cell.boundary(b)
        channels.append((x - half_width, bottom, x + half_width, top))
        cell.channels.append((channels[-1], lvt, row, b))
    if lvt:
        cell.lvt.append(channels)

    # contacts
    extents = chain.get("extents", {})
    if not isinstance(extents, dict):
        raise PlacementError(f"{where}: extents must map a contact's index to [low track, high track]")
    end, li_end = t["licon.diff_enclose_end"], t["li1.enclose_licon_end"]
    rail_low, rail_high = li1_rail_edges(t)
    for index, net in enumerate(nets):
        x = cell.column(first + index)
        x0 = cell.span(x, size)[0] + (shift if index == 0 else -shift if index == len(nets) - 1 else 0)
        low, high = bottom + end, top - end
        supply = net == SUPPLY[row]
        if not supply and row == "n":
            low = max(low, rail_low + t["li1.space"] + li_end)
        if not supply and row == "p":
            high = min(high, rail_high - t["li1.space"] - li_end)
        if str(index) in extents:
            span = extents[str(index)]
            if not (isinstance(span, list) and len(span) == 2 and all(isinstance(j, int) and 0 <= j < TRACKS for j in span)):
                raise PlacementError(f"{where}: extent of contact {index} must be [low track, high track]")
            pitch = t.track_y[1] - t.track_y[0]
            low = max(low, cell.track(span[0]) - pitch // 2)
            high = min(high, cell.track(span[1]) + pitch // 2)
        licons = [cell.add("licon1", (x0, y0, x0 + size, y1)) for y0, y1 in contacts(t.rules, low, high, f"{where}: contact {index} ({net})")]
        strip_low, strip_high = licons[0][1] - li_end, licons[-1][3] + li_end
        if supply:
            strip_low, strip_high = (0, strip_high) if row == "n" else (strip_low, t.height)
        column = cell.span(x, t["li1.width"])
        cell.add("li1", (min(x0, column[0]), strip_low, max(x0 + size, column[1]), strip_high),
                 net, f"contact {index} of {where}")


# poly

def gate_rows(cell, b, where):
    rows = [row for row in SUPPLY if (row, b) in cell.gates]
    if not rows:
        raise PlacementError(f"{where}: no gate at boundary {b}")
    return rows


def reach_gate(cell, row, b, low, high):
    span = cell.gates[(row, b)]
    span[0], span[1] = min(span[0], low), max(span[1], high)


def poly_pad(cell, licon):
    """A licon on poly with its poly pad, noted for npc; returns the licon's box."""
    t = cell.t
    side, end = t["licon.poly_enclose"], t["licon.poly_enclose_end"]
    cell.add("licon1", licon)
    cell.add("poly", (licon[0] - side, licon[1] - end, licon[2] + side, licon[3] + end))
    cell.npc.append(licon)
    return licon


def draw_contact(cell, contact, where):
    t = cell.t
    b, j = contact.get("gate"), contact.get("track")
    if not isinstance(b, int) or not isinstance(j, int) or not 0 <= j < TRACKS:
        raise PlacementError(f"{where}: gate and track must be whole numbers on the grid")
    rows = gate_rows(cell, b, where)
    row = contact.get("row", rows[0])
    if row not in rows:
        raise PlacementError(f"{where}: no {row} gate at boundary {b}")
    if len(rows) == 2 and "row" not in contact and b not in cell.shared:
        raise PlacementError(f"{where}: boundary {b} has an n and a p gate apart, so the contact must name its row")
    pad = contact.get("pad", "h")
    if pad not in PADS:
        raise PlacementError(f"{where}: pad must be one of {', '.join(PADS)}")
    reach = contact.get("reach")
    if reach is not None and (not isinstance(reach, int) or reach not in (b - 1, b)):
        raise PlacementError(f"{where}: reach must be a column beside boundary {b}")
    if pad == "side" and reach is None:
        raise PlacementError(f"{where}: a side pad needs a column to reach")

    size, li_end = t["licon.size"], t["li1.enclose_licon_end"]
    y = cell.track(j)
    licon = cell.square(cell.boundary(b), y, size)
    if pad == "side":
        # The licon sits beside the gate on the reach side, but keeps the npc and poly margins of the
        # cell's side, overlapping the gate where it must.
        keep = max(t.npc_margin + t["npc.enclose_licon"], t.poly_margin + t["licon.poly_enclose"])
        gate = cell.span(cell.boundary(b), t["poly.width"])
        if reach == b - 1:
            left = max(gate[0] - size, keep)
        else:
            left = min(gate[1], cell.drawing.width - keep - size)
        if left - t["licon.poly_enclose"] > gate[1] or left + size + t["licon.poly_enclose"] < gate[0]:
            raise PlacementError(f"{where}: the side pad can't reach its gate and keep the margins of the cell's side")
        licon = (left, licon[1], left + size, licon[3])
    poly_pad(cell, licon)
    reach_gate(cell, row, b, y, y)

    # li1: the licon's enclosure, on the track ('h') or across it ('v' and 'side'), and the reach
    if pad == "h":
        box = (licon[0] - li_end, licon[1], licon[2] + li_end, licon[3])
    else:
        box = (licon[0], licon[1] - li_end, licon[2], licon[3] + li_end)
    if reach is not None:
        column = cell.column(reach)
        strip = cell.span(column, t["li1.width"])
        if pad == "h":
            box = (min(box[0], strip[0]), box[1], max(box[2], strip[1]), box[3])
        else:
            cell.add("li1", (min(licon[0], strip[0]), licon[1], max(licon[2], strip[1]), licon[3]), contact.get("net"), where)
    cell.add("li1", box, contact.get("net"), where)


def draw_bar(cell, bar, where):
    """Poly joining two gates on a track, with its contact on a column between them. The gates are
    neighbours, or two apart across a boundary that has no gate in either row."""
    t = cell.t
    gates, j = bar.get("gates"), bar.get("track")
    if not (isinstance(gates, list) and len(gates) == 2 and all(isinstance(b, int) for b in gates)
            and gates[1] - gates[0] in (1, 2) and isinstance(j, int) and 0 <= j < TRACKS):
        raise PlacementError(f"{where}: a bar joins two gates one or two apart, gates = [b, b + 1] or [b, b + 2], "
                             f"on a track")
    between = range(gates[0] + 1, gates[1])
    for b in between:
        if any((row, b) in cell.gates for row in SUPPLY):
            raise PlacementError(f"{where}: the bar would cross the gate at boundary {b}")
    column = bar.get("column", gates[0])
    if not isinstance(column, int) or not gates[0] <= column < gates[1]:
        raise PlacementError(f"{where}: the bar's contact must sit on a column between its gates")
    y = cell.track(j)
    for b in gates:
        for row in gate_rows(cell, b, where):
            reach_gate(cell, row, b, y, y)
    licon = poly_pad(cell, cell.square(cell.column(column), y, t["licon.size"]))
    end = t["licon.poly_enclose_end"]
    poly = (cell.boundary(gates[0]) - t["poly.width"] // 2, licon[1] - end,
            cell.boundary(gates[1]) + t["poly.width"] // 2, licon[3] + end)
    for diff in (box for row in cell.diffusion.values() for box in row):
        gap = max(poly[0] - diff[2], diff[0] - poly[2], poly[1] - diff[3], diff[1] - poly[3])
        if gap < t["poly.space_diff"]:
            raise PlacementError(f"{where}: the bar on track {j} comes within {t['poly.space_diff']} nm of a diffusion "
                                 f"(poly.4)")
    cell.add("poly", poly)
    li_end = t["li1.enclose_licon_end"]
    cell.add("li1", (licon[0] - li_end, licon[1], licon[2] + li_end, licon[3]), bar.get("net"), where)


def draw_gates(cell):
    t, half_width = cell.t, cell.t["poly.width"] // 2
    for b in cell.shared:
        if ("n", b) not in cell.gates or ("p", b) not in cell.gates:
            raise PlacementError(f"{cell.name}: shared boundary {b} needs an n and a p gate")
        n, p = cell.gates[("n", b)], cell.gates[("p", b)]
        n[0], n[1] = min(n[0], p[0]), max(n[1], p[1])
        p[0], p[1] = n
    for (row, b), (low, high) in cell.gates.items():
        if row == "p" and b in cell.shared:
            continue
        x = cell.boundary(b)
        cell.add("poly", (x - half_width, low, x + half_width, high))


def gap(a, b):
    """The distance between two boxes along x or y, whichever is larger; negative where they overlap."""
    return max(a[0] - b[2], b[0] - a[2], a[1] - b[3], b[1] - a[3])


def merged(boxes, space):
    """The boxes, with any two nearer than space joined into one box around both, until none are."""
    boxes = list(boxes)
    joined = True
    while joined:
        joined = False
        for i in range(len(boxes)):
            for k in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[k]
                if gap(a, b) < space:
                    boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    del boxes[k]
                    joined = True
                    break
            if joined:
                break
    return boxes


def draw_npc(cell):
    """npc over every poly licon, with boxes nearer than the npc spacing merged into one."""
    t = cell.t
    grow = t["npc.enclose_licon"]
    boxes = merged([(a - grow, b - grow, c + grow, d + grow) for a, b, c, d in cell.npc], t["npc.space"])
    for box in boxes:
        if min(box[0], cell.drawing.width - box[2]) < t.npc_margin:
            raise PlacementError(f"{cell.name}: npc around the poly contacts at {box} comes within {t.npc_margin} nm "
                                 f"of the cell's side, where a mirrored neighbour's npc may be (npc.2)")
        for row in cell.diffusion.values():
            for diff in row:
                if gap(box, diff) < t["licon.space_npc"]:
                    raise PlacementError(f"{cell.name}: npc around the poly contacts at {box} comes within "
                                         f"{t['licon.space_npc']} nm of a diffusion (licon.4)")
        cell.add("npc", box)


def widened(low, high, least, grid):
    """A span grown on both sides, on the grid, to at least least."""
    if high - low >= least:
        return low, high
    low -= (least - (high - low)) // 2 // grid * grid
    return low, low + least


def draw_lvtn(cell):
    """lvtn over each lvt chain, grown around its gates as Magic's GDS output grows LVTN, with boxes nearer
    than the lvtn spacing merged into one, and clear of every gate that it does not cover."""
    t = cell.t
    grow, least, grid = t["lvtn.enclose_gate"], t["lvtn.width"], t.rules.grid_nm
    boxes = []
    for channels in cell.lvt:
        left, right = widened(min(c[0] for c in channels) - grow, max(c[2] for c in channels) + grow, least, grid)
        bottom, top = widened(min(c[1] for c in channels) - grow, max(c[3] for c in channels) + grow, least, grid)
        boxes.append((left, bottom, right, top))

    margin = half(t["lvtn.space"], grid)
    clear, across = t["lvtn.space_fet"], t["lvtn.space_fet_sd"]
    for box in merged(boxes, t["lvtn.space"]):
        if min(box[0], cell.drawing.width - box[2]) < margin:
            raise PlacementError(f"{cell.name}: lvtn at {box} comes within {margin} nm of the cell's side, where a "
                                 f"mirrored neighbour's lvtn may be (rule lvtn.space, lvtn.2)")
        if min(box[1], cell.drawing.height - box[3]) < margin:
            raise PlacementError(f"{cell.name}: lvtn at {box} comes within {margin} nm of the row's edge, where a "
                                 f"mirrored row's lvtn may be (rule lvtn.space, lvtn.2)")
        for channel, lvt, row, b in cell.channels:
            if lvt:
                continue
            dx = max(box[0] - channel[2], channel[0] - box[2])
            dy = max(box[1] - channel[3], channel[1] - box[3])
            if max(dx, dy) < clear:
                raise PlacementError(f"{cell.name}: lvtn at {box} comes within {clear} nm of the {row} gate at "
                                     f"boundary {b}, which it does not cover (rule lvtn.space_fet, lvtn.3a)")
            if dy < 0 and dx < across:
                raise PlacementError(f"{cell.name}: lvtn at {box} comes within {across} nm of the {row} gate at "
                                     f"boundary {b} in the source/drain direction (rule lvtn.space_fet_sd, lvtn.3b)")
        cell.add("lvtn", box)


# wires

def on_grid(cell, point, where):
    if not (isinstance(point, list) and len(point) == 2 and all(isinstance(n, int) and not isinstance(n, bool) for n in point)):
        raise PlacementError(f"{where}: point {point!r} is not [column, track]")
    i, j = point
    if not (0 <= i < cell.sites and 0 <= j < TRACKS):
        raise PlacementError(f"{where}: point [{i}, {j}] leaves the grid of {cell.sites} columns and {TRACKS} tracks")
    return cell.column(i), cell.track(j)


def draw_wire(cell, wire, where):
    t = cell.t
    net, layer, path = wire.get("net"), wire.get("layer"), wire.get("path")
    if not isinstance(net, str) or not net:
        raise PlacementError(f"{where}: a wire needs a net")
    if layer not in ("li1", "met1"):
        raise PlacementError(f"{where}: layer must be li1 or met1")
    if not isinstance(path, list) or not path:
        raise PlacementError(f"{where}: a wire needs a path of [column, track] points")
    points = [on_grid(cell, point, where) for point in path]

    # Wires run at least width. A met1 jumper widens to the mcon's enclosure only at its vias, because a
    # wide run beside an access point on the next track leaves no room for the router's via1 pad (DR18).
    width = t["li1.width"] if layer == "li1" else t["met1.width"]
    for (x0, y0), (x1, y1) in zip(points, points[1:] or points):
        if x0 != x1 and y0 != y1:
            raise PlacementError(f"{where}: segment from ({x0}, {y0}) to ({x1}, {y1}) nm runs off the grid's lines")
        low_x, high_x = cell.span(min(x0, x1), width)[0], cell.span(max(x0, x1), width)[1]
        low_y, high_y = cell.span(min(y0, y1), width)[0], cell.span(max(y0, y1), width)[1]
        cell.add(layer, (low_x, low_y, high_x, high_y), net, where)

    # A supply wire in li1 that ends on a rail's track runs on into that rail, so a gate can be tied off.
    if layer == "li1" and net in RAILS:
        for (x, y), j in ((points[0], path[0][1]), (points[-1], path[-1][1])):
            if j in (0, TRACKS - 1):
                rail = 0 if j == 0 else cell.drawing.height
                left, right = cell.span(x, width)
                cell.add(layer, (left, min(y, rail), right, max(y, rail)), net, where)

    vias = wire.get("vias", [])
    if vias and layer != "met1":
        raise PlacementError(f"{where}: only a met1 wire has vias")
    size = t["mcon.size"]
    across = size + 2 * t["met1.enclose_mcon"]
    along = size + 2 * t["met1.enclose_mcon_end"]
    pads = []
    for point in vias:
        x, y = on_grid(cell, point, where)
        runs = [(a, b) for a, b in zip(points, points[1:] or points)
                if min(a[0], b[0]) <= x <= max(a[0], b[0]) and min(a[1], b[1]) <= y <= max(a[1], b[1])]
        if not runs:
            raise PlacementError(f"{where}: via {point} is not on the wire")

        # the pad lies along the first run through the via
        (x0, y0), (x1, y1) = runs[0]
        wide, tall = (along, across) if y0 == y1 else (across, along)
        (left, right), (bottom, top) = cell.span(x, wide), cell.span(y, tall)
        pads.append(((left, bottom, right, top), point))

    # Pads of neighbouring vias closer than the met1 spacing become one pad, which leaves no notch
    # between them.
    for pad in merged([pad for pad, _ in pads], t["met1.space"]):
        cell.add("met1", pad, net, f"via pad of {where}")

    for point in vias:
        x, y = on_grid(cell, point, where)
        box = cell.square(x, y, size)
        cell.drawing.box("mcon", *box)
        cell.add("li1", box, net, f"via {point} of {where}")
        cell.vias.append((box, where))


# nets

def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def pieces(cell):
    """Metal joined by touching and by mcons, as lists of indices into cell.metal."""
    parent = list(range(len(cell.metal)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, (layer_a, box_a, _, _) in enumerate(cell.metal):
        for k in range(i + 1, len(cell.metal)):
            layer_b, box_b, _, _ = cell.metal[k]
            if layer_a == layer_b and touch(box_a, box_b):
                parent[root(i)] = root(k)
    for via, _ in cell.vias:
        joined = [i for i, (_, box, _, _) in enumerate(cell.metal) if touch(box, via)]
        for i in joined[1:]:
            parent[root(i)] = root(joined[0])
    groups = {}
    for i in range(len(cell.metal)):
        groups.setdefault(root(i), []).append(i)
    return list(groups.values())


def check_nets(cell):
    """The metal of each net, as indices into cell.metal, refusing two nets that touch: a wire that crosses
    another net's wire, contact or rail."""
    found = {}
    for group in pieces(cell):
        nets = {}
        for i in group:
            layer, _, net, what = cell.metal[i]
            if net is not None:
                nets.setdefault(net, []).append(f"{layer} {what}")
        if len(nets) > 1:
            (a, where_a), (b, where_b) = list(nets.items())[:2]
            raise PlacementError(f"{cell.name}: nets {a} and {b} cross, at {where_a[0]} and {where_b[0]}")
        for net in nets:
            found.setdefault(net, []).extend(group)
    return found


def label_pins(cell, pins, groups):
    """A pin shape over the li1 of each signal pin's net, labelled at an access point whose via pad clears
    the cell's met1, as itasc/pins.py reads access from the LEF."""
    t = cell.t
    reach = t.via_pad // 2 + t["met1.space"]
    blocked = [box for layer, box, net, _ in cell.metal if layer == "met1" and net not in RAILS]
    order = sorted(PIN_TRACKS, key=lambda j: abs(j - 4))
    for pin in pins:
        shapes = [cell.metal[i][1] for i in groups.get(pin, []) if cell.metal[i][0] == "li1"]
        if not shapes:
            raise PlacementError(f"{cell.name}: pin {pin} has no li1")
        points = [(x, t.track_y[j]) for j in order for x in t.columns(cell.drawing.width)
                  if any(s[0] <= x <= s[2] and s[1] <= t.track_y[j] <= s[3] for s in shapes)]
        free = [(x, y) for x, y in points if not any(b[0] < x + reach and x - reach < b[2] and b[1] < y + reach and y - reach < b[3]
                                                     for b in blocked)]
        if not points:
            raise PlacementError(f"{cell.name}: pin {pin} covers no access point")
        x, y = (free or points)[0]
        for box in shapes:
            cell.drawing.box("li1.pin", *box)
        cell.drawing.label("li1.label", pin, x, y)


# the cell

def draw(template, name, record, folder=CELLS):
    """The Drawing of a logic cell from cells/NAME.cdl and cells/NAME.toml."""
    folder = Path(folder)
    place = read_place(folder / f"{name}.toml")
    devices = read_devices(folder / f"{name}.cdl", name)
    cell = Cell(name, template, place["sites"])
    shared = place.get("shared", [])
    if not isinstance(shared, list) or not all(isinstance(b, int) for b in shared):
        raise PlacementError(f"{name}: shared must be a list of boundaries")
    cell.shared = set(shared)

    frame(cell.drawing, template)
    grid = template.rules.grid_nm
    for net, y in (("VGND", 0), ("VPWR", template.height)):
        low, high = centred(y, template.rail_width, grid)
        cell.metal.append(("met1", (0, low, cell.drawing.width, high), net, f"{net} rail"))
        low, high = centred(y, template.li1_rail_width, grid)
        cell.metal.append(("li1", (0, low, cell.drawing.width, high), net, f"{net} rail"))

    for index, chain in enumerate(place.get("chain", [])):
        draw_chain(cell, chain, devices, f"{name}: chain {index} ({chain.get('row')} row)")
    for index, contact in enumerate(place.get("contact", [])):
        draw_contact(cell, contact, f"{name}: contact {index} (gate {contact.get('gate')})")
    for index, bar in enumerate(place.get("bar", [])):
        draw_bar(cell, bar, f"{name}: bar {index} (gates {bar.get('gates')})")
    draw_gates(cell)
    draw_npc(cell)
    draw_lvtn(cell)
    for index, wire in enumerate(place.get("wire", [])):
        draw_wire(cell, wire, f"{name}: wire {index} ({wire.get('net')}, {wire.get('layer')})")
    label_pins(cell, record.pins, check_nets(cell))
    return cell.drawing
