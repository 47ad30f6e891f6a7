"""Pin access read from a cell's LEF: which access points each signal pin covers, and where a pair can be routed."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import cells, record, template as row_template
from .template import PIN_TRACKS

LEF = Path(__file__).resolve().parent.parent / "lef"


class PinError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    width: int                                  # nm
    pins: dict = field(default_factory=dict)    # pin -> {layer: [polygon as [(x, y)] in nm]}
    obstructions: dict = field(default_factory=dict)


def nm(word, path, number):
    try:
        return round(float(word) * 1000)
    except ValueError:
        raise PinError(f"{path}, line {number}: {word!r} is not a number") from None


def read_lef(path):
    """The macros of a LEF file, with each pin's and the OBS shapes by layer."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PinError(f"{path}: can't be read ({error.strerror})") from None
    macros, macro, target, layer = {}, None, None, None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        head = words[0]
        if head == "MACRO":
            macro = macros[words[1]] = Macro(words[1], 0)
        elif macro is None:
            continue
        elif head == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise PinError(f"{path}, line {number}: SIZE is not 'SIZE w BY h'")
            macro.width = nm(words[1], path, number)
        elif head == "PIN":
            target, layer = macro.pins.setdefault(words[1], {}), None
        elif head == "OBS":
            target, layer = macro.obstructions, None
        elif head == "LAYER":
            layer = words[1]
        elif head in ("RECT", "POLYGON"):
            if target is None or layer is None:
                raise PinError(f"{path}, line {number}: a shape outside a PIN or OBS layer")
            values = [nm(word, path, number) for word in words[1:]]
            if head == "RECT" and len(values) == 4:
                x0, y0, x1, y1 = values
                polygon = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
            elif head == "POLYGON" and len(values) >= 6 and len(values) % 2 == 0:
                polygon = list(zip(values[::2], values[1::2]))
            else:
                raise PinError(f"{path}, line {number}: {head} has {len(values)} coordinates")
            target.setdefault(layer, []).append(polygon)
        elif head == "END" and len(words) > 1 and words[1] == macro.name:
            if macro.width <= 0:
                raise PinError(f"{path}: macro {macro.name} has no SIZE")
            macro, target, layer = None, None, None
        elif head == "END" and len(words) == 1 and target is macro.obstructions:
            target = None
    if macro is not None:
        raise PinError(f"{path}: macro {macro.name} has no END")
    if not macros:
        raise PinError(f"{path}: no MACRO")
    return macros


def access(template, macro, pin):
    """The access points, as (column, track), that a pin's li1 covers and no met1 obstruction comes near.

    A router stacks an mcon and a via1 on the point, so a point whose larger met1 pad of the two would
    come closer than the met1 spacing to an obstruction can't take a wire up to met2.
    """
    if pin not in macro.pins:
        raise PinError(f"{macro.name}: no PIN {pin}")
    shapes = [gdstk.Polygon(polygon) for polygon in macro.pins[pin].get("li1", [])]
    reach = template.via_pad // 2 + template["met1.space"]
    blocked = [gdstk.Polygon(polygon) for polygon in macro.obstructions.get("met1", [])]
    points = []
    for i, x in enumerate(template.columns(macro.width)):
        for j in PIN_TRACKS:
            y = template.track_y[j]
            if not any(gdstk.inside([(x, y)], polygon)[0] for polygon in shapes):
                continue
            # The pad grown by the spacing may touch an obstruction's edge but not overlap it.
            keep_out = gdstk.rectangle((x - reach + 1, y - reach + 1), (x + reach - 1, y + reach - 1))
            if blocked and gdstk.boolean(keep_out, blocked, "and"):
                continue
            points.append((i, j))
    return points


def pair_points(template, macro, first, second):
    """Where a complementary pair can be routed side by side: one track, neighbouring columns.

    Returns the (track, column of first, column of second) choices. Two pins at one column on
    neighbouring tracks don't count, because their via pads would be closer than met1 allows.
    """
    a, b = set(access(template, macro, first)), set(access(template, macro, second))
    return sorted((j, i, k) for i, j in a for k, m in b if m == j and abs(i - k) == 1)


def counts(template, name, folder=LEF):
    """Access points of each signal pin, and pair points of each pair, in a cell's LEF in folder."""
    macros = read_lef(Path(folder) / f"{name}.lef")
    if name not in macros:
        raise PinError(f"{folder}/{name}.lef: no MACRO {name}")
    macro, cell = macros[name], record.load(name)
    pins = {pin: len(access(template, macro, pin)) for pin in cell.pins}
    pairs = {(first, second): len(pair_points(template, macro, first, second)) for first, second in cell.pairs}
    return pins, pairs


def main():
    t = row_template.make()
    for name in cells.NAMES:
        pins, pairs = counts(t, name)
        line = ", ".join(f"{pin} {n}" for pin, n in pins.items()) or "no signal pins"
        pair_line = ", ".join(f"{a}/{b} {n}" for (a, b), n in pairs.items())
        print(f"{name}: {line}" + (f"; pairs {pair_line}" if pair_line else ""))


if __name__ == "__main__":
    try:
        main()
    except PinError as error:
        sys.exit(f"itasc.pins: {error}")
