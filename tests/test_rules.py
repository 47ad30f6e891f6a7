import os
import re
from pathlib import Path

import pytest

from conftest import set_value
from itasc import rules
from itasc.rules import RuleError

DECKS = Path("libs.tech") / "klayout" / "drc" / "sky130A_mr.drc", Path("libs.tech") / "magic" / "sky130A.tech"


def remove_line(text, key):
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if f'"{key}":' not in line]
    assert len(kept) == len(lines) - 1, f"{key} is not on exactly one line"
    return "".join(kept)


def replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the table exactly once"
    return text.replace(old, new)


# The committed table

def test_committed_table_loads():
    table = rules.load()
    assert table.kit == "sky130A"
    assert table.grid_nm == 5
    assert all(isinstance(table[name], int) for name in rules.RULES)
    assert table["poly.space"] == 210
    assert table["licon.size"] == 170
    assert table["met1.rail_width"] == 480
    assert table["mcon.li1_enclose"] == 0
    assert table["tap.area"] == 70110
    assert table["li1.area"] == 56100
    assert table.layer("licon1") == (66, 44)


@pytest.mark.parametrize("name", sorted(rules.RULES))
def test_every_rule_cites_a_deck_rule(name):
    value, deck_rule, meaning = rules.RULES[name]
    assert isinstance(deck_rule, str) and deck_rule.strip()
    assert isinstance(meaning, str) and meaning.strip()


def cited_in_kit(deck_rule, pdk_root):
    # Magic spells the diffusion rules diff/tap.N where the manual and KLayout use difftap.N.
    spellings = {deck_rule, deck_rule.replace("difftap.", "diff/tap.")}
    texts = [(Path(pdk_root) / "sky130A" / deck).read_text(errors="replace") for deck in DECKS]
    return any(re.search(r"(?<![\w./])" + re.escape(spelling) + r"(?![\w.])", text)
               for spelling in spellings for text in texts)


@pytest.mark.parametrize("name", sorted(rules.RULES))
def test_cited_rule_is_in_the_kit(name):
    assert cited_in_kit(rules.RULES[name][1], os.environ["PDK_ROOT"])


def test_citation_search_rejects_a_made_up_rule():
    assert not cited_in_kit("poly.99", os.environ["PDK_ROOT"])
    assert not cited_in_kit("poly.2a", os.environ["PDK_ROOT"])


def test_unedited_copy_loads_the_same(table_copy):
    copy, committed = rules.load(table_copy()), rules.load()
    assert [copy[name] for name in rules.RULES] == [committed[name] for name in rules.RULES]
    assert [copy.layer(name) for name in rules.LAYERS] == list(rules.LAYERS.values())


# Edited copies that must be refused

def test_missing_rule_is_refused(table_copy):
    path = table_copy(lambda text: remove_line(text, "licon.space"))
    with pytest.raises(RuleError, match=r"licon\.space \(licon\.2\) is missing"):
        rules.load(path)


def test_garbled_value_is_refused(rules_with):
    with pytest.raises(RuleError, match=r"licon\.size.*'0\.17um' is not a number"):
        rules_with("licon.size", '"0.17um"')


@pytest.mark.parametrize("value", ["True", 'float("nan")', 'float("inf")', "None"])
def test_value_that_is_no_length_is_refused(rules_with, value):
    with pytest.raises(RuleError, match=r"rule poly\.space .*is not a number"):
        rules_with("poly.space", value)


def test_value_just_off_the_grid_is_refused(rules_with):
    with pytest.raises(RuleError, match=r"rule poly\.space \(poly\.2\): value 0\.2725 is off the 5 nm grid"):
        rules_with("poly.space", "0.2725")


@pytest.mark.parametrize("value", ["0.272", "0.273", "0.2775"])
def test_whole_nm_value_off_the_grid_is_refused(rules_with, value):
    with pytest.raises(RuleError, match=rf"rule poly\.space \(poly\.2\): value {re.escape(value)} is off the 5 nm grid"):
        rules_with("poly.space", value)


def test_nearest_value_on_the_grid_loads(rules_with):
    assert rules_with("poly.space", "0.275")["poly.space"] == 275


def test_value_just_below_zero_is_refused(rules_with):
    with pytest.raises(RuleError, match=r"rule mcon\.li1_enclose \(ct\.4\): value -0\.005 is negative"):
        rules_with("mcon.li1_enclose", "-0.005")


def test_zero_loads_where_the_table_has_zero(rules_with):
    assert rules.RULES["mcon.li1_enclose"][0] == 0.0
    assert rules_with("mcon.li1_enclose", "0.0")["mcon.li1_enclose"] == 0


def test_zero_is_refused_where_a_rule_needs_a_length(rules_with):
    with pytest.raises(RuleError, match=r"rule licon\.size \(licon\.1\): value is zero"):
        rules_with("licon.size", "0.0")
    assert rules_with("licon.size", "0.005")["licon.size"] == 5


def test_kit_not_on_this_machine_is_refused(table_copy):
    path = table_copy(lambda text: replace_once(text, 'KIT = "sky130A"', 'KIT = "nokit"'))
    with pytest.raises(RuleError, match=r"kit 'nokit' is not under"):
        rules.load(path)


def test_table_without_kit_is_refused(table_copy):
    path = table_copy(lambda text: replace_once(text, 'KIT = "sky130A"\n', ""))
    with pytest.raises(RuleError, match=r"kit None is not under"):
        rules.load(path)


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        rules.load()


def test_broken_syntax_is_refused_with_its_line(table_copy):
    entry = '"poly.space": (0.21, "poly.2", "poly spacing"),'
    path = table_copy(lambda text: replace_once(text, entry, entry.replace("0.21,", "0.21")))
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1) if '"poly.space"' in text)
    with pytest.raises(RuleError, match=rf"{re.escape(str(path))}: the table can't be read, line {line} .*poly\.space"):
        rules.load(path)


POLY_SPACE = '"poly.space": (0.21, "poly.2", "poly spacing"),'


@pytest.mark.parametrize("old, new, message", [
    (POLY_SPACE, '"poly.space": (0.21, "poly.2"),', r"rule poly\.space: expected \(value, deck rule, meaning\)"),
    (POLY_SPACE, '"poly.space": (0.21, " ", "poly spacing"),', r"rule poly\.space: names no rule of the kit's deck"),
    ("GRID = 0.005", "GRID = 0.0025", r"grid 0\.0025 is not a whole number of nm"),
    ("GRID = 0.005", 'GRID = "0.005"', "grid"),
    ('    "licon1": (66, 44),\n', "", "licon1"),
    ('"licon.size": (0.17, "licon.1",', '"licon.size": (0.17, licon.1,', "licon"),
])
def test_incomplete_or_garbled_table_is_refused(table_copy, old, new, message):
    path = table_copy(lambda text: replace_once(text, old, new))
    with pytest.raises(RuleError, match=message):
        rules.load(path)


@pytest.mark.parametrize("pair, good", [("(66, 65535)", True), ("(66, 65536)", False), ("(66, -1)", False),
                                        ("(66,)", False), ("(66, 20.0)", False), ("(66, True)", False)])
def test_layer_pair_limits(table_copy, pair, good):
    path = table_copy(lambda text: replace_once(text, '"poly": (66, 20),', f'"poly": {pair},'))
    if good:
        assert rules.load(path).layer("poly") == (66, 65535)
    else:
        with pytest.raises(RuleError, match=r"layer poly: "):
            rules.load(path)


def test_missing_table_file_is_refused(tmp_path):
    with pytest.raises(RuleError, match="rules.py"):
        rules.load(tmp_path / "rules.py")


def test_rule_given_twice_is_refused(table_copy):
    entry = '    "poly.space": (0.21, "poly.2", "poly spacing"),\n'
    path = table_copy(lambda text: replace_once(text, entry, entry + entry.replace("0.21", "0.25")))
    with pytest.raises(RuleError, match=r"poly\.space"):
        rules.load(path)


def test_set_value_edits_only_the_named_rule():
    text = Path(rules.__file__).read_text()
    edited = set_value(text, "poly.space", "0.25")
    changed = [(old, new) for old, new in zip(text.splitlines(), edited.splitlines()) if old != new]
    assert changed == [('    "poly.space": (0.21, "poly.2", "poly spacing"),',
                        '    "poly.space": (0.25, "poly.2", "poly spacing"),')]
