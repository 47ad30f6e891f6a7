from pathlib import Path

import pytest

from itasc import resistance
from itasc.resistance import ResistanceError

TINY = Path(__file__).parent / "cases" / "resistance" / "tiny.spice"


def edited(tmp_path, old, new):
    text = TINY.read_text()
    assert text.count(old) == 1, f"{old!r} is in the case {text.count(old)} times"
    path = tmp_path / "tiny.spice"
    path.write_text(text.replace(old, new))
    return path


def test_series_parallel_ground():
    # VGND__p0 reaches the port through 100 ohm, then 300 ohm beside 250 + 350 ohm
    by_hand = 100 + 1 / (1 / 300 + 1 / (250 + 350))
    figures = resistance.connections(TINY, "tiny")
    assert figures["VGND to tree source"] == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(300)


def test_inner_node_and_rails():
    figures = resistance.connections(TINY, "tiny")
    assert list(figures) == ["VGND to tree source", "m", "n1", "n2"]
    assert figures["m"] == pytest.approx(30 + 1 / (1 / 20 + 1 / 20), rel=1e-9)
    assert figures["n1"] == pytest.approx(200 + 150, rel=1e-9)
    assert figures["n2"] == pytest.approx(60 + 500 + 80 + 90, rel=1e-9)


def test_worst_tree_source_in_both_orders(tmp_path):
    # the first source listed is the worst in the case, the second once its resistor is raised
    assert resistance.connections(TINY, "tiny")["VGND to tree source"] == pytest.approx(300)
    path = edited(tmp_path, "Rw4 VGND__p1 VGND 50\n", "Rw4 VGND__p1 VGND 500\n")
    assert resistance.connections(path, "tiny")["VGND to tree source"] == pytest.approx(500)


def test_worst_rail_pair_in_both_orders(tmp_path):
    assert resistance.connections(TINY, "tiny")["n1"] == pytest.approx(350)
    path = edited(tmp_path, "Rw11 n1 n1__p2 100\n", "Rw11 n1 n1__p2 400\n")
    assert resistance.connections(path, "tiny")["n1"] == pytest.approx(600)


@pytest.mark.parametrize("old, new, message", [
    ("Rw7 m__n0 m__p1 20\nRw8 m__n0 m__p1 20\n", "", "net m: m__p1 not joined"),
    ("Rw4 VGND__p1 VGND 50\n", "", "net VGND: VGND__p1 not joined"),
    ("Rw1 VGND__n0 VGND 300\n", "Rw1 VGND__n0 VGND 3OO\n", "line 14: expected Rname node node ohms"),
    ("Rw6 m__p0 m__n0 30\n", "Rw6 m__p0 n1__p0 30\n", "joins net m to net n1"),
], ids=["open net", "terminal off the network", "garbled value", "resistor across nets"])
def test_a_broken_network_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(ResistanceError, match=message):
        resistance.connections(path, "tiny")


def test_a_missing_rail_fails(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(TINY.read_text().replace(" n2", " n3"))
    with pytest.raises(ResistanceError, match="no device on n2"):
        resistance.connections(path, "tiny")


def test_a_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(ResistanceError, match="no netlist"):
        resistance.connections(tmp_path / "none.spice", "tiny")
    with pytest.raises(ResistanceError, match="no subcircuit other"):
        resistance.connections(TINY, "other")
