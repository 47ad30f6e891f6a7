import csv
import math
import shutil
from pathlib import Path

import pytest

from itasc import dcvs, lone, sizing
from itasc.dcvs import Result

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
XOR2 = "itasc_dcvs_xor2_1"
FLIPS = tuple(sizing.FLIPS)


# CDL edits

def test_an_edit_changes_only_the_named_lines_model_and_width():
    text = (CASES / f"{XOR2}.cdl").read_text()
    edits = {"MN0": ("sky130_fd_pr__nfet_01v8_lvt", 0.84), "MP2": (None, 1.0)}
    edited = sizing.edit_cdl(text, XOR2, edits)
    before, after = text.splitlines(keepends=True), edited.splitlines(keepends=True)
    assert len(before) == len(after)
    changed = {old.split()[0]: (old, new) for old, new in zip(before, after) if old != new}
    assert set(changed) == {"MN0", "MP2"}
    assert changed["MN0"][1] == "MN0 n1 A a0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15\n"
    assert changed["MP2"][1] == "MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15\n"


def test_an_edit_of_a_device_that_is_not_there_fails():
    text = (CASES / f"{XOR2}.cdl").read_text()
    with pytest.raises(sizing.SizingError, match="no device MN9"):
        sizing.edit_cdl(text, XOR2, {"MN0": (None, 0.84), "MN9": (None, 0.84)})
    with pytest.raises(sizing.SizingError, match="no device MN0"):
        sizing.edit_cdl(text, "itasc_dcvs_ao21_1", {"MN0": (None, 0.84)})


@pytest.mark.parametrize("device, width, fits", [
    ("MN6", 0.42, True), ("MN6", 0.41, False), ("MN6", 1.34, True), ("MN6", 1.35, False),
    ("MP2", 1.0, True), ("MP2", 1.01, False)])
def test_an_edit_keeps_widths_between_the_least_bin_and_the_rows_room(device, width, fits):
    text = (CASES / f"{XOR2}.cdl").read_text()
    if fits:
        sizing.edit_cdl(text, XOR2, {device: (None, width)})
    else:
        with pytest.raises(sizing.SizingError, match="outside"):
            sizing.edit_cdl(text, XOR2, {device: (None, width)})


def test_the_grids_edit_the_committed_cells():
    assert [len(sizing.points(cell)) for cell in ("xor2", "ao21", "s2d")] == [90, 90, 180]
    for cell, name in (("xor2", XOR2), ("s2d", "itasc_s2d_1")):
        text = (CASES / f"{name}.cdl").read_text()
        labels = set()
        for point in sizing.points(cell):
            sizing.edit_cdl(text, name, point.edits)
            labels.add(point.label)
        assert len(labels) == len(sizing.points(cell))
    lvt = sizing.points("xor2")[76]
    assert lvt.label == "xor2 lvt pu 0.84 on 0.74 op 0.84"
    assert lvt.edits["MN3"] == ("sky130_fd_pr__nfet_01v8_lvt", 0.84)


def extracted(path, model):
    lines = [f".subckt {XOR2} A A_N B B_N VGND VNB VPB VPWR X X_N"]
    for index in range(6):
        lines.append(f"X{index} a b c d {model} ad=0.2 w=0.84 l=0.15")
    lines += ["X6 a b c d sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4",
              "X7 a b c d sky130_fd_pr__nfet_01v8 w=0.74 l=0.15",
              "X8 a b c d sky130_fd_pr__nfet_01v8 w=0.74 l=0.15", "Rw0 a b 10", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("model, fits", [("sky130_fd_pr__nfet_01v8", True), ("sky130_fd_pr__nfet_01v8_lvt", False)])
def test_an_extraction_that_draws_another_model_is_refused(tmp_path, model, fits):
    netlist = extracted(tmp_path / "cell.spice", model)
    if fits:
        sizing.check_extracted(netlist, CASES / f"{XOR2}.cdl", XOR2)
    else:
        with pytest.raises(sizing.SizingError, match="differs from the CDL"):
            sizing.check_extracted(netlist, CASES / f"{XOR2}.cdl", XOR2)


# one point

def fake_build(tmp_path, monkeypatch, message):
    script = tmp_path / "bin" / "python"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\necho 'itasc.build: {message}' >&2\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setattr(sizing, "BUILD_PYTHON", script)


def test_a_refused_build_is_recorded_and_the_sweep_goes_on(tmp_path, monkeypatch):
    fake_build(tmp_path, monkeypatch, "chain 5 (p row): devices of one chain must have one width")
    todo = sizing.points("xor2")[:2]
    committed = {XOR2: (CASES / f"{XOR2}.cdl").read_text()}
    printed = []
    sizing.sweep(todo, 1, tmp_path / "out", committed, lambda line, **_: printed.append(line))
    rows = sizing.read_rows(tmp_path / "out" / "xor2.csv", "xor2")
    assert [row.number for row in rows] == [1, 2]
    for row in rows:
        assert row.note == "refused by the build: chain 5 (p row): devices of one chain must have one width"
        assert all(value is None for value in row.figures.values())
    assert printed[0].startswith("[1/2] xor2 svt pu 0.42 on 0.52 op 0.64: no figures [refused by the build")
    written = (tmp_path / "out" / "w1" / "cells" / f"{XOR2}.cdl").read_text()
    assert "MN0 n1 A a0 VNB sky130_fd_pr__nfet_01v8 W=0.84" in written


def stand_ins(monkeypatch, never=None, refused=None):
    """Benches that give fixed figures, with the flip at the corner never never settling and the quiescent
    bench failing at the process refused."""
    def chain_bench(setup, names, out, jobs, drivers):
        assert (names, drivers, jobs) == ([XOR2], [XOR2], 1)
        return {(XOR2, XOR2): sizing.chain.Worst(("link", 201.3e-12), ("link", 0.0), ("link", 0.0))}

    def lone_bench(setup, names, out, jobs):
        return {XOR2: lone.Lone(("arc", 250.1e-12), 41.2e-15, ("arc", 50e-15))}

    def leakage_bench(setup, names, out):
        return {XOR2: lone.Leakage(0.5e-9, ("A = 0, B = 0", 0.8e-9))}

    def flip_bench(setup, names, out):
        key = (setup.corner.split("_")[0], setup.temp)
        figure = {("sf", -40): 380e-12, ("sf", 125): 401e-12, ("fs", -40): 455e-12, ("fs", 125): 470e-12}[key]
        if key == never:
            return {XOR2: Result({}, {}, ("A rises, B = 0",))}
        return {XOR2: Result({"A rises, B = 0": figure}, {}, ())}

    def quiescent_bench(setup, names, out):
        process = setup.corner.split("_")[0]
        assert (setup.vdd, setup.temp) == (1.62, 125)
        if process == refused:
            raise dcvs.DcvsError("ngspice stopped")

        # the worst state is the first copy at sf and the second at fs
        copies = dcvs.copies([(XOR2, (), (0, 1)), (XOR2, (), (1, 1))])
        currents = {"sf": (9.1e-9, 2e-9), "fs": (3e-9, 62.4e-9)}[process]
        return dict(zip(copies, currents))

    monkeypatch.setattr(sizing.chain, "chain_bench", chain_bench)
    monkeypatch.setattr(sizing.lone, "lone_bench", lone_bench)
    monkeypatch.setattr(sizing.lone, "leakage_bench", leakage_bench)
    monkeypatch.setattr(sizing.margin, "flip_bench", flip_bench)
    monkeypatch.setattr(sizing.margin, "quiescent_bench", quiescent_bench)
    monkeypatch.setattr(sizing.resistance, "connections",
                        lambda path, cell: {"n1": 991.1, "VGND to tree source": 174.8})
    monkeypatch.setattr(sizing.spice, "MODELS", Path(__file__))


def measured(tmp_path, monkeypatch, never=None, refused=None):
    """Point 77 measured on the stand-ins, as its row and as read back from the CSV."""
    stand_ins(monkeypatch, never, refused)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in\n")
    point = sizing.points("xor2")[76]
    figures = sizing.Figures()
    sizing.measure_dcvs(point, netlist, tmp_path / "runs", figures, print)
    row = {**point.columns, **figures.row, "seconds": "94", "note": "; ".join(figures.notes)}
    sizing.append_row(tmp_path / "xor2.csv", row, sizing.columns("xor2"))
    return row, sizing.read_rows(tmp_path / "xor2.csv", "xor2")[0]


@pytest.mark.parametrize("never", [None, ("fs", 125)])
def test_a_flip_that_never_settles_leaves_its_figure_blank_and_the_point_out(tmp_path, monkeypatch, never):
    row, found = measured(tmp_path, monkeypatch, never)
    assert found.values["r_VGND_to_tree_source_ohm"] == "174.8"
    if never:
        assert found.figures["flip_fs_125_ps"] is None
        assert found.note == "flip at fs, 125 C: never settles in A rises, B = 0"
        with pytest.raises(sizing.SizingError, match="no flip_fs_125_ps"):
            sizing.choose_dcvs([found])
    else:
        assert sizing.progress(row, "xor2") == ("xor2 lvt pu 0.84 on 0.74 op 0.84: chain 201.3 ps, lone 250.1 ps, "
                                                "41.2 fJ, flips 380/401/455/470 ps, quiescent 9.1/62.4 nA (94 s)")
        assert sizing.choose_dcvs([found]) is found


def test_the_quiescent_currents_at_sf_and_fs_land_in_their_own_columns(tmp_path, monkeypatch):
    row, found = measured(tmp_path, monkeypatch)
    assert (found.figures["quiescent_sf_na"], found.figures["quiescent_fs_na"]) == (9.1, 62.4)
    assert (found.values["quiescent_sf_worst"], found.values["quiescent_fs_worst"]) == ("A = 0, B = 1",
                                                                                        "A = 1, B = 1")


@pytest.mark.parametrize("refused, kept, printed", [("sf", "fs", "quiescent -/62.4 nA"),
                                                    ("fs", "sf", "quiescent 9.1/- nA")])
def test_a_failed_quiescent_bench_leaves_only_its_corner_blank_and_the_point_out(tmp_path, monkeypatch,
                                                                                  refused, kept, printed):
    row, found = measured(tmp_path, monkeypatch, refused=refused)
    column = f"quiescent_{refused}_na"
    assert found.figures[column] is None and found.values[f"quiescent_{refused}_worst"] == ""
    assert found.figures[f"quiescent_{kept}_na"] is not None and found.values[f"quiescent_{kept}_worst"]
    assert found.note == f"quiescent at {refused}: ngspice stopped"
    assert f"{printed} [quiescent at {refused}: ngspice stopped] (94 s)" in sizing.progress(row, "xor2")
    with pytest.raises(sizing.SizingError, match=f"no {column}"):
        sizing.choose_dcvs([found])


# choice

def dcvs_row(number, chain=200.0, energy=40.0, flips=(400.0, 400.0, 400.0, 400.0), quiescent_sf=10.0,
             quiescent_fs=10.0):
    figures = dict.fromkeys(sizing.FIGURES["dcvs"], 1.0)
    figures.update({"chain_ps": chain, "energy_fj": energy, "quiescent_sf_na": quiescent_sf,
                    "quiescent_fs_na": quiescent_fs, **dict(zip(FLIPS, flips))})
    return sizing.Row(number, f"point {number}", {"note": ""}, figures)


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("flip, fits", [(480.0, True), (480.01, False)])
def test_each_flip_of_exactly_the_limit_is_eligible_and_just_over_is_not(index, flip, fits):
    flips = [400.0] * 4
    flips[index] = flip
    rows = [dcvs_row(1, flips=flips)]
    if fits:
        assert sizing.choose_dcvs(rows) is rows[0]
    else:
        with pytest.raises(sizing.SizingError, match=f"{FLIPS[index]} 480.01 ps over 480 ps"):
            sizing.choose_dcvs(rows)


@pytest.mark.parametrize("corner, current, miss", [
    ("sf", 50.0, None), ("sf", 50.01, "quiescent_sf_na 50.01 nA over 50 nA"),
    ("fs", 90.0, None), ("fs", 90.01, "quiescent_fs_na 90.01 nA over 90 nA")])
def test_a_quiescent_current_of_exactly_its_limit_is_eligible_and_just_over_is_not(corner, current, miss):
    rows = [dcvs_row(1, **{f"quiescent_{corner}": current})]
    if miss is None:
        assert sizing.choose_dcvs(rows) is rows[0]
    else:
        with pytest.raises(sizing.SizingError, match=miss):
            sizing.choose_dcvs(rows)


@pytest.mark.parametrize("corner, over, under", [("sf", 50.5, 49.5), ("fs", 90.5, 89.5)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_faster_point_over_one_quiescent_limit_loses_in_either_order(order, corner, over, under):
    rows = [dcvs_row(1, chain=180.0, energy=30.0, **{f"quiescent_{corner}": over}),
            dcvs_row(2, **{f"quiescent_{corner}": under})]
    assert sizing.choose_dcvs([rows[index] for index in order]).number == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_within_three_percent_the_lower_energy_wins_in_either_order(order):
    rows = [dcvs_row(1, chain=200.0, energy=45.0), dcvs_row(2, chain=205.0, energy=40.0)]
    assert sizing.choose_dcvs([rows[index] for index in order]).number == 2


@pytest.mark.parametrize("energies", [(45.0, 40.0), (40.0, 45.0)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_past_three_percent_the_faster_wins_whatever_the_energies(order, energies):
    rows = [dcvs_row(1, chain=200.0, energy=energies[0]), dcvs_row(2, chain=206.02, energy=energies[1])]
    assert sizing.choose_dcvs([rows[index] for index in order]).number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_delays_of_equal_energy_pick_the_faster_in_either_order(order):
    rows = [dcvs_row(1, chain=150.0), dcvs_row(2, chain=140.0)]
    assert sizing.choose_dcvs([rows[index] for index in order]).number == 2


@pytest.mark.parametrize("figure", sizing.RULED["dcvs"])
def test_a_point_with_a_blank_figure_is_not_eligible(figure):
    blank = dcvs_row(1, chain=100.0, energy=10.0)
    blank.figures[figure] = None
    assert sizing.choose_dcvs([blank, dcvs_row(2)]).number == 2
    with pytest.raises(sizing.SizingError, match=f"no {figure}"):
        sizing.choose_dcvs([blank])


def test_no_eligible_point_names_the_nearest_miss():
    rows = [dcvs_row(1, flips=(400.0, 400.0, 400.0, 530.0)), dcvs_row(2, quiescent_sf=52.0),
            dcvs_row(3, chain=None)]
    with pytest.raises(sizing.SizingError, match=r"no eligible point of 3; the nearest miss is point 2, point 2: "
                                                  r"quiescent_sf_na 52 nA over 50 nA"):
        sizing.choose_dcvs(rows)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_nearest_miss_weighs_each_quiescent_current_against_its_own_limit(order):
    # 92 nA is 2 % over the fs limit, while 52 nA is 4 % over the sf limit
    rows = [dcvs_row(1, quiescent_sf=52.0), dcvs_row(2, quiescent_fs=92.0)]
    with pytest.raises(sizing.SizingError, match="nearest miss is point 2, point 2: quiescent_fs_na 92 nA over 90 nA"):
        sizing.choose_dcvs([rows[index] for index in order])


def s2d_row(number, delay=120.0, skew_tt=20.0, skew_ss=25.0):
    figures = {"skew_tt_ps": skew_tt, "delay_tt_ps": delay, "skew_ss_ps": skew_ss, "delay_ss_ps": 180.0}
    return sizing.Row(number, f"point {number}", {"note": ""}, figures)


@pytest.mark.parametrize("corner", ["skew_tt", "skew_ss"])
@pytest.mark.parametrize("skew, fits", [(30.0, True), (30.01, False)])
def test_an_s2d_skew_of_exactly_the_limit_is_eligible_and_just_over_is_not(corner, skew, fits):
    rows = [s2d_row(1, **{corner: skew})]
    if fits:
        assert sizing.choose_s2d(rows) is rows[0]
    else:
        with pytest.raises(sizing.SizingError, match=f"{corner}_ps 30.01 ps over 30 ps"):
            sizing.choose_s2d(rows)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_s2d_takes_the_least_delay_in_either_order(order):
    rows = [s2d_row(1, delay=130.0, skew_tt=5.0), s2d_row(2, delay=125.0, skew_tt=29.0)]
    assert sizing.choose_s2d([rows[index] for index in order]).number == 2


def test_an_s2d_with_no_eligible_point_fails_naming_the_nearest_miss():
    rows = [s2d_row(1, skew_ss=48.28), s2d_row(2, skew_tt=31.0), s2d_row(3, delay=None)]
    with pytest.raises(sizing.SizingError, match="nearest miss is point 2, point 2: skew_tt_ps 31 ps over 30 ps"):
        sizing.choose_s2d(rows)


# CSV

def test_the_cases_choose_and_print_a_table(capsys):
    assert sizing.main(["--choose", str(CASES), "--cells", "xor2", "s2d"]) == 0
    out = capsys.readouterr().out
    assert "xor2: point 77, xor2 lvt pu 0.84 on 0.74 op 0.84: chain 172.78 ps, energy 53.26 fJ" in out
    assert "s2d: point 42, s2d first 0.52/0.84 pass 0.42/0.42 on 1.10 op 0.96: delay at tt 118.00 ps" in out
    rows = [line for line in out.splitlines() if line.startswith("| ") and "Point" not in line]
    assert [line.split("|")[1].strip() for line in rows] == ["1", "32", "77", "6", "7", "42"]
    assert rows[1].rstrip(" |").endswith("flip_fs_125_ps over")
    assert rows[2].rstrip(" |").endswith("chosen")

    # the extracted resistances of the DCVS points, blank where the build was refused
    header = next(line for line in out.splitlines() if "Point" in line and "Tree" in line)
    assert "| R VGND to tree source (ohm) | R n1 (ohm) |" in header
    assert [cell.strip() for cell in rows[1].split("|")[-4:-2]] == ["174.8", "991.1"]
    assert [cell.strip() for cell in rows[0].split("|")[-4:-2]] == ["-", "-"]

    # each corner's quiescent current under its own heading
    headings = [cell.strip() for cell in header.split("|")]
    for line, currents in ((rows[1], ("9.173", "63.8")), (rows[2], ("11.3", "78.4"))):
        cells = [cell.strip() for cell in line.split("|")]
        assert (cells[headings.index("Quiescent sf (nA)")], cells[headings.index("Quiescent fs (nA)")]) == currents


def test_a_missing_csv_fails(tmp_path, capsys):
    shutil.copy(CASES / "xor2.csv", tmp_path)
    assert sizing.main(["--choose", str(tmp_path), "--cells", "xor2", "ao21"]) == 1
    assert f"error: no {tmp_path / 'ao21.csv'}" in capsys.readouterr().err


def edited(tmp_path, edit):
    rows = list(csv.reader((CASES / "xor2.csv").open(newline="")))
    edit(rows)
    path = tmp_path / "xor2.csv"
    with path.open("w", newline="") as file:
        csv.writer(file).writerows(rows)
    return path


def drop_column(name):
    def edit(rows):
        index = rows[0].index(name)
        for row in rows:
            del row[index]

    edit.__name__ = f"drop_{name}"
    return edit


def garble(rows):
    rows[2][rows[0].index("flip_sf_125_ps")] = "388.44ps"


def shorten(rows):
    del rows[3][-3:]


def repeat(rows):
    rows.append(rows[2])


def empty(rows):
    del rows[1:]


@pytest.mark.parametrize("edit, message", [
    (drop_column("quiescent_sf_na"), "no column quiescent_sf_na$"),
    (drop_column("quiescent_fs_na"), "no column quiescent_fs_na$"),
    (drop_column("quiescent_fs_worst"), "no column quiescent_fs_worst$"),
    (garble, "line 3: flip_sf_125_ps '388.44ps' is not a number"),
    (shorten, "line 4: 28 fields expected"),
    (repeat, "line 5: point 32 is given twice"),
    (empty, "holds no points")])
def test_a_garbled_csv_fails(tmp_path, edit, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_rows(edited(tmp_path, edit), "xor2")


def test_a_csv_that_is_not_text_fails(tmp_path):
    path = tmp_path / "xor2.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(sizing.SizingError):
        sizing.read_rows(path, "xor2")


def test_a_row_with_a_new_column_extends_the_file(tmp_path):
    path = tmp_path / "xor2.csv"
    header = sizing.columns("xor2")
    sizing.append_row(path, {"point": "1", "label": "a", "note": ""}, header)
    sizing.append_row(path, {"point": "2", "label": "b", "note": "", "r_n1_ohm": "991.1"}, header)
    rows = list(csv.DictReader(path.open(newline="")))
    assert [row["r_n1_ohm"] for row in rows] == ["", "991.1"]
    assert list(rows[0])[:len(header)] == header


def test_a_sweep_does_not_overwrite_an_earlier_csv_unless_resumed(tmp_path):
    shutil.copy(CASES / "xor2.csv", tmp_path)
    with pytest.raises(sizing.SizingError, match="--resume"):
        sizing.plan(["xor2"], None, tmp_path, False)
    left = sizing.plan(["xor2"], None, tmp_path, True)
    assert len(left) == 87 and not {1, 32, 77} & {point.number for point in left}


def test_the_grids_limits_hold():
    for cell in ("xor2", "s2d"):
        for point in sizing.points(cell):
            for name, (model, width) in point.edits.items():
                assert sizing.LEAST_WIDTH <= width <= sizing.WIDEST["pfet" if name.startswith("MP") else "nfet"]
    assert math.isclose(sizing.NEAR, 0.03)


def test_the_documents_table_quotes_every_cell():
    table = sizing.csv_table("Every point", ["Point", "Verdict"], [[1, 'no "chain_ps"'], [2, "eligible"]])
    assert table.splitlines() == ['.. csv-table:: Every point', '   :header: "Point", "Verdict"', "",
                                  '   "1", "no ""chain_ps"""', '   "2", "eligible"']
