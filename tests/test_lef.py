import re
from pathlib import Path

import gdstk
import pytest

from itasc import cells, lef, record
from itasc.record import RecordError

ROOT = Path(__file__).resolve().parent.parent
INV = "itasc_inv_1"


def write_lef(template, drawing, folder, cell_record=None):
    gds = drawing.write(template, Path(folder) / f"{drawing.name}.gds")
    return lef.abstract(template, gds, ROOT / "cells" / f"{drawing.name}.cdl", drawing.name,
                        cell_record or record.load(drawing.name), "test")


def pins(text):
    """{pin name: the lines between PIN and END}."""
    return {match[1]: match[2].splitlines() for match in re.finditer(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text)}


def diff_area(text, pin):
    found = [line for line in pins(text)[pin] if line.strip().startswith("ANTENNADIFFAREA")]
    assert len(found) == 1, f"{pin} has {len(found)} ANTENNADIFFAREA lines"
    return float(found[0].split()[1])


def widths(name):
    """{device name: W in um} from the cell's CDL."""
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    return {match[1]: float(match[2]) for match in re.finditer(r"(?im)^(M\w+)\s.*\bW=([\d.]+)", text)}


def label_point(drawing, text):
    (point,) = [(x, y) for layer, label, x, y in drawing.labels if layer == "li1.label" and label == text]
    return point


def label_box(drawing, text):
    """The one li1 pin box under a label."""
    x, y = label_point(drawing, text)
    box, = [b for b in drawing.shapes["li1.pin"] if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
    return box


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def pin_boxes(drawing, text):
    """The li1 pin boxes of a label: the one under it and those joined to it by touching."""
    x, y = label_point(drawing, text)
    found = [b for b in drawing.shapes["li1.pin"] if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
    assert found, f"no pin box under {text}"
    grown = True
    while grown:
        more = [b for b in drawing.shapes["li1.pin"] if b not in found and any(touch(b, f) for f in found)]
        found += more
        grown = bool(more)
    return found


def bounds(boxes):
    return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


def devices(drawing):
    """(n-diffusion box, p-diffusion box, gate box) of a one-gate cell."""
    ndiff, pdiff = sorted(drawing.shapes["diff"], key=lambda box: box[1])
    gate, = [box for box in drawing.shapes["poly"] if box[1] <= ndiff[1] and box[3] >= pdiff[3]]
    return ndiff, pdiff, gate


def drain_area(drawing):
    """Hand figure in um2: drain length right of the gate times the CDL's widths."""
    ndiff, pdiff, gate = devices(drawing)
    assert ndiff[2] == pdiff[2], "the two diffusions end at different x"
    length = (ndiff[2] - gate[2]) / 1000
    width = widths(INV)
    return length * width["MN0"], length * width["MP0"]


# Drain area

def test_inv_1_output_diffusion_is_its_drain_area(committed, tmp_path):
    drawing = cells.draw(committed, INV)
    n_drain, p_drain = drain_area(drawing)
    assert n_drain + p_drain == pytest.approx(0.27 * 1.74, abs=1e-4)
    assert diff_area(write_lef(committed, drawing, tmp_path), "Y") == pytest.approx(n_drain + p_drain, abs=1e-4)


def split_output(drawing, template, mcon=True, met1=True):
    """Cut Y's li1 at the gap between the diffusions and keep the upper part off the pin.

    The upper part is then joined back, if asked, by an mcon on each part and a met1 jumper between them.
    """
    ndiff, pdiff, _ = devices(drawing)
    x0, y0, _, _ = label_box(drawing, "Y")
    for box in pin_boxes(drawing, "Y"):
        drawing.shapes["li1"].remove(box)
        drawing.shapes["li1.pin"].remove(box)
        if box[1] < ndiff[3]:
            drawing.shapes["li1"].append((box[0], box[1], box[2], min(box[3], ndiff[3])))
            drawing.shapes["li1.pin"].append((box[0], box[1], box[2], min(box[3], ndiff[3])))
        if box[3] > pdiff[1]:
            drawing.shapes["li1"].append((box[0], max(box[1], pdiff[1]), box[2], box[3]))
    drawing.labels = [label for label in drawing.labels if label[:2] != ("li1.label", "Y")]
    drawing.label("li1.label", "Y", x0, (y0 + ndiff[3]) // 2)
    size = template["mcon.size"]
    if mcon:
        drawing.box("mcon", x0, ndiff[3] - size, x0 + size, ndiff[3])
        drawing.box("mcon", x0, pdiff[1], x0 + size, pdiff[1] + size)
    if met1:
        drawing.box("met1", x0, ndiff[3] - size, x0 + size, pdiff[1] + size)


@pytest.mark.parametrize("mcon, met1, joined", [(True, True, True), (False, True, False), (True, False, False)],
                         ids=["mcon-met1-mcon", "met1 without mcon", "mcon without met1"])
def test_output_reaches_diffusion_through_a_met1_jumper(committed, tmp_path, mcon, met1, joined):
    drawing = cells.draw(committed, INV)
    n_drain, p_drain = drain_area(drawing)
    split_output(drawing, committed, mcon, met1)
    expected = n_drain + p_drain if joined else n_drain
    assert diff_area(write_lef(committed, drawing, tmp_path), "Y") == pytest.approx(expected, abs=1e-6)


def test_poly_contact_adds_no_diffusion(committed, tmp_path):
    drawing = cells.draw(committed, INV)
    n_drain, p_drain = drain_area(drawing)
    join_input_to_output(drawing, committed)
    assert diff_area(write_lef(committed, drawing, tmp_path), "Y") == pytest.approx(n_drain + p_drain, abs=1e-6)


def join_input_to_output(drawing, template):
    """An li1 strap from A's contact, at its label's height, across to Y."""
    _, height = label_point(drawing, "A")
    low, high = height - template["li1.width"] // 2, height + template["li1.width"] // 2
    strap = drawing.box("li1", bounds(pin_boxes(drawing, "A"))[2], low, label_point(drawing, "Y")[0], high)
    for pin in ("A", "Y"):
        assert any(touch(strap, box) for box in pin_boxes(drawing, pin)), f"the strap misses {pin}"


def without_drain_contacts(drawing, template):
    pins = pin_boxes(drawing, "Y")
    drain = [box for box in drawing.shapes["licon1"] if any(touch(box, pin) for pin in pins)]
    assert len(drain) == 4
    drawing.shapes["licon1"] = [box for box in drawing.shapes["licon1"] if box not in drain]


def to_poly_contact(drawing, template):
    without_drain_contacts(drawing, template)
    join_input_to_output(drawing, template)


def to_tap(drawing, template):
    without_drain_contacts(drawing, template)
    ndiff, pdiff, _ = devices(drawing)
    y = label_box(drawing, "Y")
    middle, size = (ndiff[3] + pdiff[1]) // 2, template["licon.size"]
    drawing.box("tap", y[0] - 100, middle - 200, y[2] + 100, middle + 200)
    drawing.box("licon1", y[0], middle - size // 2, y[0] + size, middle + size // 2)


@pytest.mark.parametrize("doctor", [without_drain_contacts, to_poly_contact, to_tap],
                         ids=["no drain licons", "poly contact only", "tap only"])
def test_output_without_diffusion_is_refused(committed, tmp_path, doctor):
    drawing = cells.draw(committed, INV)
    doctor(drawing, committed)
    with pytest.raises(lef.LefError, match="output Y of itasc_inv_1 is joined to no diffusion"):
        write_lef(committed, drawing, tmp_path)


# Class from the record

@pytest.mark.parametrize("name, lef_class", [(INV, "CORE"), ("itasc_dcvs_xor2_1", "CORE"),
                                             ("itasc_tapvpwrvgnd_1", "CORE WELLTAP")])
def test_class_is_the_records(committed, tmp_path, name, lef_class):
    text = write_lef(committed, cells.draw(committed, name), tmp_path)
    assert re.findall(r"(?m)^  CLASS (.*) ;$", text) == [lef_class]


def test_class_is_read_not_guessed(committed, tmp_path):
    copy = tmp_path / "spacer.toml"
    copy.write_text((ROOT / "cells" / "itasc_tapvpwrvgnd_1.toml").read_text().replace("CORE WELLTAP", "CORE SPACER"))
    text = write_lef(committed, cells.tapvpwrvgnd_1(committed), tmp_path, record.read(copy))
    assert re.findall(r"(?m)^  CLASS (.*) ;$", text) == ["CORE SPACER"]


def test_every_cell_has_a_record():
    for name in cells.NAMES:
        assert record.load(name).lef_class in record.CLASSES


def test_record_may_hold_other_tables(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text('# cell\n[cell]\nclass = "CORE"\n\n[placement]\nchains = 2\n')
    assert record.read(path).lef_class == "CORE"


@pytest.mark.parametrize("text, error", [
    ('[cell]\n', "gives no class"),
    ('[cell]\nclass = "CORE WELTAP"\n', "is none of"),
    ('[cell]\nclass = "core"\n', "is none of"),
    ('[cell]\nclass = "CORE "\n', "is none of"),
    ('[cell]\nclass = "PAD"\n', "is none of"),
    ('[cell]\nclass = 1\n', "is none of"),
    ('[cell]\nclass = "CORE"\nkind = "logic"\n', "unknown key kind"),
    ('[placement]\nchains = 2\n', r"no \[cell\] table"),
    ('cell = "CORE"\n', r"no \[cell\] table"),
    ('[cell\nclass = "CORE"\n', "not TOML"),
], ids=["no class", "garbled class", "lower case", "trailing space", "not a core class", "not a string",
        "unknown key", "no cell table", "cell not a table", "not TOML"])
def test_bad_record_is_refused(tmp_path, text, error):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    with pytest.raises(RecordError, match=re.escape(str(path)) + ".*" + error):
        record.read(path)


@pytest.mark.parametrize("text, error", [
    ('[cell]\nclass = "CORE"\npins = "A"\n', "pins must be a list"),
    ('[cell]\nclass = "CORE"\npins = ["A", "A"]\n', "names a pin twice"),
    ('[cell]\nclass = "CORE"\npins = ["A", "A_N"]\npairs = [["A"]]\n', "must name two pins"),
    ('[cell]\nclass = "CORE"\npins = ["A", "A_N"]\npairs = [["A", "A_N", "X"]]\n', "must name two pins"),
    ('[cell]\nclass = "CORE"\npins = ["A"]\npairs = [["A", "A_N"]]\n', "names A_N, which is not in pins"),
], ids=["pins not a list", "pin twice", "pair of one", "pair of three", "pair off the pins"])
def test_bad_pins_or_pairs_are_refused(tmp_path, text, error):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    with pytest.raises(RecordError, match=error):
        record.read(path)


def test_records_pairs_are_read():
    assert record.load("itasc_dcvs_xor2_1").pairs == (("A", "A_N"), ("B", "B_N"), ("X_N", "X"))
    assert record.load(INV).pairs == ()


@pytest.mark.parametrize("pins_line, good", [
    ('pins = ["A", "Y"]', True), ('pins = ["Y", "A"]', True),
    ('pins = ["A"]', False), ('pins = ["A", "Y", "Z"]', False), ('pins = ["A", "VPWR", "Y"]', False)])
def test_records_pins_must_be_the_schematics_signal_ports(committed, tmp_path, pins_line, good):
    copy = tmp_path / f"{INV}.toml"
    copy.write_text((ROOT / "cells" / f"{INV}.toml").read_text().replace('pins = ["A", "Y"]', pins_line))
    drawing = cells.draw(committed, INV)
    if good:
        assert "PIN A" in write_lef(committed, drawing, tmp_path, record.read(copy))
        return
    with pytest.raises(lef.LefError, match="are not the signal ports"):
        write_lef(committed, drawing, tmp_path, record.read(copy))


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(RecordError, match=re.escape(str(tmp_path / f"{INV}.toml"))):
        record.load(INV, tmp_path)


# Header and pins

@pytest.mark.parametrize("name", cells.NAMES)
def test_header_in_the_kits_order(committed, tmp_path, name):
    text = write_lef(committed, cells.draw(committed, name), tmp_path)
    macro = text.splitlines().index(f"MACRO {name}")
    words = [line.split()[0] for line in text.splitlines()[macro + 1:macro + 7]]
    assert words == ["CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE"]


@pytest.mark.parametrize("name", cells.NAMES)
def test_abutment_on_the_rails_only(committed, tmp_path, name):
    found = pins(write_lef(committed, cells.draw(committed, name), tmp_path))
    assert {pin for pin, lines in found.items() if "    SHAPE ABUTMENT ;" in lines} == {"VPWR", "VGND"}
    for pin in ("VPWR", "VGND"):
        assert found[pin][2] == "    SHAPE ABUTMENT ;", f"{pin}: SHAPE does not follow USE"


@pytest.mark.parametrize("name", cells.NAMES)
def test_body_labels_leave_the_well_pins(committed, tmp_path, name):
    drawing = cells.draw(committed, name)
    text = write_lef(committed, drawing, tmp_path)
    library = gdstk.read_gds(str(tmp_path / f"{name}.gds"))
    labels = {(label.text, label.layer, label.texttype) for label in library.cells[0].labels}
    assert {("VPB", *committed.layer("nwell.label")), ("VNB", *committed.layer("pwell.label"))} <= labels
    found = pins(text)
    assert "      LAYER nwell ;" in found["VPB"] and "      LAYER pwell ;" in found["VNB"]
    assert not [line for line in found["VPB"] + found["VNB"] if "LAYER li1" in line or "LAYER met1" in line]


def test_a_fingered_gate_counts_every_finger(tmp_path):
    # ANTENNAGATEAREA once counted a device with m=2 as one finger
    cdl = tmp_path / "cell.cdl"
    cdl.write_text(".SUBCKT cell A Y VGND VNB VPB VPWR\n*.PININFO A:I Y:O VGND:P VNB:P VPB:P VPWR:P\n"
                   "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                   "MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 m=2\n.ENDS cell\n")
    _, _, gates = lef.read_cdl(cdl, "cell")
    assert gates["A"] == pytest.approx(0.42 * 0.15 + 2 * 1.0 * 0.15)
    cdl.write_text(cdl.read_text().replace("m=2", "m=two"))
    with pytest.raises(lef.LefError, match="cell.cdl"):
        lef.read_cdl(cdl, "cell")
