"""Layers and design rules for the ITASC cells, in um, each with its rule's name in the kit's deck."""

import ast
import math
import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005

# (layer, datatype) under the kit's names
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

# name: (value in um, or um2 for an area; the rule in sky130A_mr.drc or Magic's sky130A.tech; what it bounds)
RULES = {
    # wells
    "nwell.width": (0.84, "nwell.1", "least n-well width"),
    "nwell.space": (1.27, "nwell.2a", "least n-well spacing"),
    "nwell.enclose_pdiff": (0.18, "difftap.8", "n-well enclosure of p-diffusion"),
    "nwell.space_ndiff": (0.34, "difftap.9", "n-diffusion spacing to n-well"),
    "nwell.enclose_ntap": (0.18, "difftap.10", "n-well enclosure of n-tap"),
    "nwell.space_ptap": (0.13, "difftap.11", "p-tap spacing to n-well"),

    # diffusion and tap
    "diff.width": (0.15, "difftap.1", "least diffusion or tap width"),
    "diff.space": (0.27, "difftap.3", "diffusion and tap spacing"),
    "diff.gate_width": (0.42, "difftap.2", "least transistor width outside standard cells, and the least that the combined models bin (DR11)"),
    "diff.extend_gate": (0.25, "poly.7", "diffusion extension beyond a gate"),
    "tap.area": (0.07011, "nsd.10b", "least tap area"),

    # poly
    "poly.width": (0.15, "poly.1a", "least poly width, the gate length"),
    "poly.space": (0.21, "poly.2", "poly spacing"),
    "poly.space_diff": (0.075, "poly.4", "poly spacing to diffusion"),
    "poly.space_tap": (0.055, "poly.5", "poly spacing to tap"),
    "poly.extend_gate": (0.13, "poly.8", "poly extension beyond a gate"),

    # licon
    "licon.size": (0.17, "licon.1", "licon width and length"),
    "licon.space": (0.17, "licon.2", "licon spacing"),
    "licon.diff_enclose": (0.04, "licon.5a", "diffusion enclosure of licon"),
    "licon.diff_enclose_end": (0.06, "licon.5c", "diffusion enclosure of licon on two opposite sides"),
    "licon.tap_enclose_end": (0.12, "licon.7", "tap enclosure of licon on two opposite sides"),
    "licon.poly_enclose": (0.05, "licon.8", "poly enclosure of licon"),
    "licon.poly_enclose_end": (0.08, "licon.8a", "poly enclosure of licon on two opposite sides"),
    "licon.space_gate": (0.055, "licon.11", "diffusion licon spacing to a gate"),
    "licon.poly_space_diff": (0.19, "licon.14", "poly licon spacing to diffusion"),
    "licon.poly_space_pdiff": (0.235, "licon.9", "poly licon spacing to p-diffusion, with psdm.5a"),
    "licon.space_npc": (0.09, "licon.4", "diffusion licon spacing to npc"),

    # npc
    "npc.enclose_licon": (0.1, "NPC", "npc enclosure of poly licon, as Magic's GDS output grows NPC around a poly contact"),
    "npc.width": (0.27, "npc.1", "least npc width"),
    "npc.space": (0.27, "npc.2", "npc spacing"),

    # implants
    "implant.width": (0.38, "nsdm.2", "least nsdm or psdm width (psdm.2 alike)"),
    "implant.space": (0.38, "nsdm.1", "nsdm or psdm spacing (psdm.1 alike)"),
    "implant.enclose_diff": (0.125, "nsd.5a", "nsdm or psdm enclosure of diffusion and tap"),

    # lvtn. Only Magic's technology file for sky130A has lvtn.3a, lvtn.3b and the grow, in its sections LVTN.
    "lvtn.width": (0.38, "lvtn.1a", "least lvtn width"),
    "lvtn.space": (0.38, "lvtn.2", "lvtn spacing"),
    "lvtn.space_fet": (0.36, "lvtn.3a", "lvtn spacing to a gate that it does not cover, in Magic's deck"),
    "lvtn.space_fet_sd": (0.415, "lvtn.3b", "lvtn spacing to a gate that it does not cover, in the source/drain direction, in Magic's deck"),
    "lvtn.enclose_gate": (0.18, "LVTN", "lvtn enclosure of an lvt gate, as Magic's GDS output grows LVTN around an lvt fet"),

    # li1
    "li1.width": (0.17, "li.1", "least li1 width"),
    "li1.space": (0.17, "li.3", "li1 spacing"),
    "li1.enclose_licon_end": (0.08, "li.5", "li1 enclosure of licon on two opposite sides"),
    "li1.area": (0.0561, "li.6", "least li1 area"),

    # mcon
    "mcon.size": (0.17, "ct.1", "mcon width and length"),
    "mcon.space": (0.19, "ct.2", "mcon spacing"),
    "mcon.li1_enclose": (0.0, "ct.4", "li1 enclosure of mcon"),

    # met1
    "met1.width": (0.14, "m1.1", "least met1 width"),
    "met1.space": (0.14, "m1.2", "met1 spacing"),
    "met1.enclose_mcon": (0.03, "m1.4", "met1 enclosure of mcon"),
    "met1.enclose_mcon_end": (0.06, "m1.5", "met1 enclosure of mcon on two adjacent sides"),
    "met1.area": (0.083, "m1.6", "least met1 area"),
    "met1.rail_width": (0.48, "m1.1", "width of the VGND and VPWR rails, at least m1.1"),

    # latch-up
    "latchup.distance": (15.0, "LU.2", "greatest distance from a tap licon's centre to a diffusion of its well (LU.3 alike)"),

    # via and met2
    "via.size": (0.15, "via.1a", "via width and length"),
    "via.space": (0.17, "via.2", "via spacing"),
    "via.met1_enclose": (0.055, "via.4a", "met1 enclosure of via"),
    "via.met1_enclose_end": (0.085, "via.5a", "met1 enclosure of via on two adjacent sides"),
    "met2.width": (0.14, "m2.1", "least met2 width"),
    "met2.space": (0.14, "m2.2", "met2 spacing"),
}

AREAS = {"tap.area", "li1.area", "met1.area"}
MAY_BE_ZERO = {"mcon.li1_enclose"}


class RuleError(ValueError):
    pass


class Rules:
    """The checked table. Lengths are integers in nm on the kit's grid; areas are nm2."""

    def __init__(self, kit, grid_nm, layers, values):
        self.kit, self.grid_nm, self.layers, self.values = kit, grid_nm, dict(layers), values

    def __getitem__(self, name):
        return self.values[name]

    def layer(self, name):
        return self.layers[name]


def _number(name, entry):
    if not isinstance(entry, tuple) or len(entry) != 3:
        raise RuleError(f"rule {name}: expected (value, deck rule, meaning), got {entry!r}")
    value, deck_rule, _ = entry
    if not isinstance(deck_rule, str) or not deck_rule.strip():
        raise RuleError(f"rule {name}: names no rule of the kit's deck")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"rule {name} ({deck_rule}): value {value!r} is not a number")
    if value < 0:
        raise RuleError(f"rule {name} ({deck_rule}): value {value} is negative")
    if value == 0 and name not in MAY_BE_ZERO:
        raise RuleError(f"rule {name} ({deck_rule}): value is zero")
    return value


def check(kit, grid, layers, table, needed=RULES, needed_layers=LAYERS):
    """Check a table and return it as Rules. Every problem names the rule."""
    if not os.environ.get("PDK_ROOT"):
        raise RuleError("PDK_ROOT is not set, so the kit can't be found")
    if not isinstance(kit, str) or not (Path(os.environ["PDK_ROOT"]) / kit / "libs.tech").is_dir():
        raise RuleError(f"kit {kit!r} is not under {os.environ['PDK_ROOT']}")
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) or not math.isfinite(grid):
        raise RuleError(f"grid {grid!r} is not a number")
    grid_nm = round(grid * 1000)
    if grid_nm <= 0 or abs(grid * 1000 - grid_nm) > 1e-6:
        raise RuleError(f"grid {grid!r} is not a whole number of nm")

    for name in needed:
        if name not in table:
            raise RuleError(f"rule {name} ({needed[name][1]}) is missing from the table")
    values = {}
    for name, entry in table.items():
        value = _number(name, entry)
        if name in AREAS:
            values[name] = round(value * 1e6)
            continue
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % grid_nm:
            raise RuleError(f"rule {name} ({entry[1]}): value {value} is off the {grid_nm} nm grid")
        values[name] = round(nm)

    for name in needed_layers:
        if name not in layers:
            raise RuleError(f"layer {name} is missing from the table")
    for name, pair in layers.items():
        if not (isinstance(pair, tuple) and len(pair) == 2 and all(isinstance(n, int) and not isinstance(n, bool) and 0 <= n < 65536 for n in pair)):
            raise RuleError(f"layer {name}: {pair!r} is no (layer, datatype) pair")
    return Rules(kit, grid_nm, layers, values)


def _twice(source, path):
    """A rule or layer given twice would silently keep its last value."""
    for node in ast.walk(ast.parse(source, str(path))):
        if isinstance(node, ast.Assign) and isinstance(node.value, ast.Dict):
            keys = [key.value for key in node.value.keys if isinstance(key, ast.Constant)]
            if twice := sorted({key for key in keys if keys.count(key) > 1}):
                raise RuleError(f"{path}: {twice[0]} is given twice")


def load(path=None):
    """The table in this file, or in a copy of it at path."""
    if path is None:
        return check(KIT, GRID, LAYERS, RULES)
    try:
        source = Path(path).read_text()
        _twice(source, path)
        namespace = {"__name__": "itasc_rules_copy", "__file__": str(path)}
        exec(compile(source, str(path), "exec"), namespace)
    except RuleError:
        raise
    except OSError as error:
        raise RuleError(f"{path}: the table can't be read ({error.strerror})") from None
    except SyntaxError as error:
        raise RuleError(f"{path}: the table can't be read, line {error.lineno} ({error.msg}): {(error.text or '').strip()}") from None
    except Exception as error:
        frame = error.__traceback__.tb_next if error.__traceback__ else None
        line = frame.tb_lineno if frame else 0
        text = source.splitlines()[line - 1].strip() if 0 < line <= len(source.splitlines()) else ""
        raise RuleError(f"{path}: the table can't be read, line {line} ({type(error).__name__}: {error}): {text}") from None
    return check(namespace.get("KIT"), namespace.get("GRID", GRID), namespace.get("LAYERS", {}), namespace.get("RULES", {}))
