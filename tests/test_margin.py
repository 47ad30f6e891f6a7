import re
from pathlib import Path

import pytest

from conftest import figures, no_figure
from itasc import dcvs, margin, spice
from waves import drop_table, input_waves, table_of, truncate_table, write_quiescent, write_waves

VDD = 1.62
PS = 1e-12
XOR2, AO21 = "itasc_dcvs_xor2_1", "itasc_dcvs_ao21_1"
# the extractor's pin order need not be the schematic's, so the ao21 comes reversed
PINS = {
    XOR2: ("A", "A_N", "B", "B_N", "VGND", "VNB", "VPB", "VPWR", "X", "X_N"),
    AO21: ("X_N", "X", "VPWR", "VPB", "VNB", "VGND", "P_N", "P", "G_N", "G", "C_N", "C"),
}


def netlist(path, pins=PINS):
    path.write_text("".join(f"* extracted\n.subckt {cell} {' '.join(order)}\n.ends\n" for cell, order in pins.items()))
    return path


@pytest.fixture
def bench(tmp_path, signoff_bench):
    return signoff_bench("sf_125C_1v62", VDD, "125", netlist(tmp_path / "cells.spice"))


# flip

def flip_copies(names=(XOR2, AO21)):
    return dcvs.copies((name, PINS[name], case) for name in names for case in dcvs.cases(name) if case.flips)


def flip_tables(folder, settle, miss=None):
    """A table for each flip copy: the pair ramps from HOLD and crosses at HOLD + 25 ps, and the outputs run
    from their first rails to their last in settle[transition] s (200 ps if not given), ending miss[transition]
    of VDD short of the rail."""
    miss = miss or {}
    start, end = dcvs.HOLD + dcvs.RAMP / 2, dcvs.HOLD + dcvs.AFTER
    for copy in flip_copies():
        case, key = copy.case, copy.name
        waves = input_waves(copy, VDD, dcvs.HOLD, dcvs.RAMP, end)
        short = miss.get(key, 0.0) * VDD
        for pin, first, last in (("X", case.x_first, case.x_last), ("X_N", 1 - case.x_first, 1 - case.x_last)):
            final = last * VDD + (short if last == 0 else -short)
            waves[copy.v(pin)] = {0.0: first * VDD, start: first * VDD, start + settle.get(key, 200 * PS): final,
                                  end: final}
        write_waves(folder / copy.table, copy.vectors, waves)


@pytest.mark.parametrize("miss, settles", [(0.0999, True), (0.1001, False)])
def test_a_flip_that_ends_just_inside_the_band_settles_and_just_past_it_never_does(bench, miss, settles):
    # A rising ends miss of VDD short of its rail after 400 ps, so it enters the band at 0.9 / (1 - miss)
    # of that, and the ao21 is 300 ps everywhere
    late = f"{XOR2}: A rises, B = 0"
    flip_tables(bench.prepared, {late: 400 * PS, **{copy.name: 300 * PS for copy in flip_copies([AO21])}},
                {late: miss})
    code, out, err = bench.run("flip", XOR2, AO21)
    assert (code, err) == (0, "")
    found = figures(out)
    assert found["dcvs_ao21_1_ps"] == "270.00"
    if settles:
        assert found["dcvs_xor2_1_ps"] == f"{400 * 0.9 / (1 - miss):.2f}"
        assert f"note: dcvs_xor2_1 worst flip in {late}" in out
    else:
        assert "dcvs_xor2_1_ps" not in found
        notes = [line for line in out.splitlines() if line.startswith("note: dcvs_xor2_1")]
        assert notes == [f"note: dcvs_xor2_1 prints no flip, as it never settles within 1.5 ns in {late}"]


@pytest.mark.parametrize("slower", ["A rises, B = 0", "B falls, A = 1"])
def test_the_worst_flip_is_the_slower_copy_in_either_order(bench, slower):
    # 300 ps against 250 ps between the two, the rest of the xor2 200 ps, and the ao21 slower than both
    pair = {f"{XOR2}: A rises, B = 0": 250 * PS, f"{XOR2}: B falls, A = 1": 250 * PS}
    pair[f"{XOR2}: {slower}"] = 300 * PS
    flip_tables(bench.prepared, {**pair, f"{AO21}: C rises, G = 0, P = 1": 500 * PS})
    code, out, err = bench.run("flip", XOR2, AO21)
    assert (code, err) == (0, "")
    assert figures(out) == {"dcvs_xor2_1_ps": "270.00", "dcvs_ao21_1_ps": "450.00"}
    assert f"note: dcvs_xor2_1 worst flip in {XOR2}: {slower}" in out


def test_the_flip_deck_loads_the_header_and_netlist_and_places_pins_in_netlist_order(bench):
    flip_tables(bench.prepared, {})
    assert bench.run("flip", XOR2, AO21)[0] == 0
    lines = bench.deck("flip").splitlines()
    assert lines[0] == (f"DCVS flip of {XOR2}, {AO21} at sf_125C_1v62, 1.62 V, 125 C")
    assert lines[1:3] == [f".include {bench.environ['SIGNOFF_HEADER']}", f".include {bench.environ['SIGNOFF_NETLIST']}"]
    assert "Xc9 c9_x_n c9_x c9_vpwr c9_vpwr 0 0 c9_p_n c9_p c9_g_n c9_g c9_c_n c9_c itasc_dcvs_ao21_1" in lines
    asked = re.findall(r"^wrdata (\S+) ", bench.deck("flip"), re.MULTILINE)
    assert sorted(asked) == sorted(path.name for path in bench.prepared.iterdir())


# quiescent

def quiescent_copies():
    return dcvs.copies((name, PINS[name], state) for name in (XOR2, AO21) for state in dcvs.states(name))


def quiescent_file(folder, branch):
    write_quiescent(folder, quiescent_copies(), branch)


@pytest.mark.parametrize("larger", [2, 3])
def test_the_largest_quiescent_current_in_either_order_is_printed_in_na(bench, larger):
    # copies 2 and 3 hold the xor2 at A, B = 0, 1 and 1, 0, and copy 4 gives 20 nA back to the supply
    branch = {2: -1.2e-9, 3: -1.2e-9, 4: 2e-8, 9: -3.5e-12}
    branch[larger] = -9.2e-9
    quiescent_file(bench.prepared, branch)
    code, out, err = bench.run("quiescent", XOR2, AO21)
    assert (code, err) == (0, "")
    assert figures(out) == {"dcvs_xor2_1_na": "9.2", "dcvs_ao21_1_na": "0.0035"}
    state = {2: "A = 0, B = 1", 3: "A = 1, B = 0"}[larger]
    assert f"note: dcvs_xor2_1 draws most at {state}" in out


def test_a_cell_that_gives_current_back_prints_it_negative(bench):
    quiescent_file(bench.prepared, {1: 5e-12, 2: 6e-12, 3: 7e-12, 4: 8e-12})
    code, out, err = bench.run("quiescent", XOR2)
    assert (code, err) == (0, "")
    assert figures(out) == {"dcvs_xor2_1_na": "-0.005"}


# failures

def garble_table(folder):
    path = table_of(folder, 3)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (drop_table, "no table"),
    (garble_table, "not finite"),
    (truncate_table, "too few"),
], ids=["missing", "garbled", "empty"])
def test_a_flip_table_that_is_missing_or_garbled_fails(bench, spoil, message):
    flip_tables(bench.prepared, {})
    spoil(bench.prepared)
    bench.fails(message, "flip", XOR2, AO21)


@pytest.mark.parametrize("text, message", [
    (None, "no file"),
    ("", "is empty"),
    ("i(vc1_vpwr) = -9.2e-09\n", "no i(vc2_vpwr)"),
    ("i(vc1_vpwr) = -9.2e-09 A\n", "expected name = value"),
    ("i(vc1_vpwr) = nan\n", "expected name = value"),
], ids=["missing", "empty", "short", "garbled", "nan"])
def test_a_quiescent_file_that_is_missing_or_garbled_fails(bench, text, message):
    if text is not None:
        (bench.prepared / "quiescent.txt").write_text(text)
    bench.fails(message, "quiescent", XOR2, AO21)


@pytest.mark.parametrize("name", ["flip", "quiescent"])
def test_an_ngspice_that_fails_fails_the_bench(bench, name):
    flip_tables(bench.prepared, {})
    quiescent_file(bench.prepared, {})
    bench.ngspice(1)
    code, out, err = bench.run(name, XOR2)
    assert code == 1 and "ngspice exited with 1" in err
    no_figure(out)


@pytest.mark.parametrize("name", ["flip", "quiescent"])
@pytest.mark.parametrize("pins, message", [
    (None, "is missing"),
    ({XOR2: PINS[XOR2]}, f"no subcircuit {AO21}"),
    ({XOR2: PINS[XOR2], AO21: PINS[AO21][1:]}, "where the table gives"),
    ({XOR2: PINS[XOR2], AO21: ("X_N", "X", "VPWR", "VPB", "VNB", "VGND", "P_N", "P", "G_N", "G", "C_N", "CI")},
     "where the table gives"),
], ids=["missing", "without the ao21", "one pin short", "one pin renamed"])
def test_a_netlist_that_is_missing_or_differs_from_the_table_fails(bench, name, pins, message):
    path = Path(bench.environ["SIGNOFF_NETLIST"])
    if pins is None:
        path.unlink()
    else:
        netlist(path, pins)
    flip_tables(bench.prepared, {})
    quiescent_file(bench.prepared, {})
    bench.fails(message, name, XOR2, AO21)


@pytest.mark.parametrize("variable", spice.SIGNOFF)
def test_a_missing_signoff_variable_fails(bench, variable):
    bench.monkeypatch.delenv(variable)
    flip_tables(bench.prepared, {})
    code, out, err = bench.run("flip", XOR2, AO21)
    assert code == 1
    assert err == f"error: sign-off did not set {variable}\n"
    no_figure(out)


def test_a_signoff_vdd_that_is_not_a_number_fails(bench):
    bench.monkeypatch.setenv("SIGNOFF_VDD", "1v62")
    code, out, err = bench.run("quiescent", XOR2)
    assert code == 1 and "is not a number" in err
    no_figure(out)


def test_a_cell_named_twice_is_refused():
    with pytest.raises(SystemExit):
        margin.main(["flip", "itasc_dcvs_xor2_1", "itasc_dcvs_xor2_1"])
