from pathlib import Path

import pytest

from conftest import figures, no_figure
from itasc import dcvs, flip, lone, spice
from waves import drop_table, input_waves, table_of, truncate_table, write_quiescent, write_waves

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "lone_cells.spice"
VDD = 1.8
PS, FS = 1e-12, 1e-15
XOR2, AO21 = "itasc_dcvs_xor2_1", "itasc_dcvs_ao21_1"
CROSS = dcvs.HOLD + lone.RAMP / 2                  # the mirrored pair crosses half way along its ramp
END = lone.STOP
DRAWN = 100e-6                                     # A, drawn for PULSE from HOLD unless a test says otherwise
PULSE = 500 * PS
KEPT = lone.LOAD * VDD ** 2                        # J, on the rising output's load


def pins(cell):
    return spice.ports(NETLIST, cell)


def arcs(names=(XOR2, AO21)):
    """The bench's copies, numbered as it numbers them for names."""
    return dcvs.copies((name, pins(name), case) for name in names for case in dcvs.cases(name) if case.flips)


def arc_named(name, names=(XOR2, AO21)):
    return next(copy for copy in arcs(names) if copy.name == name)


def pulse(start, stop, current):
    """A supply current from start to stop with 1 fs edges, and none elsewhere up to END."""
    points = {0.0: 0.0, start - FS: 0.0, start: current, stop: current}
    if stop < END:
        points.update({stop + FS: 0.0, END: 0.0})
    return points


def waves(copy, delays=None, miss=0.0, supply=None):
    """{vector: {time: value}} of one arc. The pair ramps from HOLD, and each output leaves its first rail
    at CROSS, passes 50% delays[pin] later (100 ps if not given) and ends miss of VDD short of its last
    rail. The cell draws DRAWN for PULSE from HOLD unless supply is given."""
    delays = {"X": 100 * PS, "X_N": 100 * PS, **(delays or {})}
    case = copy.case
    found = input_waves(copy, VDD, dcvs.HOLD, lone.RAMP, END)
    for pin, first, last in (("X", case.x_first, case.x_last), ("X_N", 1 - case.x_first, 1 - case.x_last)):
        final = (last + (miss if last == 0 else -miss)) * VDD
        length = 2 * delays[pin] * (1 - miss)
        found[copy.v(pin)] = {0.0: first * VDD, CROSS: first * VDD, CROSS + length: final, END: final}
    found[copy.supply] = supply or pulse(dcvs.HOLD, dcvs.HOLD + PULSE, -DRAWN)
    return found


def write_arc(folder, copy, found):
    return write_waves(Path(folder) / copy.table, [*copy.vectors, copy.supply], found)


def prepare(folder, names=(XOR2, AO21), **changes):
    """A table for every arc of names, each from waves with {arc name: keyword arguments} changes."""
    for copy in arcs(names):
        write_arc(folder, copy, waves(copy, **changes.get(copy.name, {})))


def energy(current, time):
    """J of an arc whose cell draws current for time."""
    return current * time * VDD - KEPT


@pytest.fixture
def bench(signoff_bench):
    return signoff_bench("tt_25C_1v80", VDD, "25", NETLIST)


def notes(out, short):
    return [line for line in out.splitlines() if line.startswith(f"note: {short} ")]


# delay

@pytest.mark.parametrize("miss, settles", [(0.0999, True), (0.1001, False)])
def test_an_arc_just_inside_the_band_counts_and_just_past_it_leaves_its_cell_without_figures(bench, miss, settles):
    late = f"{XOR2}: A rises, B = 0"
    prepare(bench.prepared, **{late: {"delays": {"X": 400 * PS}, "miss": miss}})
    code, out, err = bench.run("lone", XOR2, AO21)
    assert (code, err) == (0, "")
    found = figures(out)
    assert found["dcvs_ao21_1_lone_ps"] == "100.00"
    if settles:
        assert found["dcvs_xor2_1_lone_ps"] == "400.00"
        assert "note: dcvs_xor2_1 slowest lone arc A rises, B = 0, output X" in out
    else:
        assert not [name for name in found if name.startswith("dcvs_xor2_1")]
        assert notes(out, "dcvs_xor2_1") == [
            "note: dcvs_xor2_1 prints no lone figures, as it never settles within 1.5 ns in A rises, B = 0"]


def test_a_cell_that_never_settles_is_left_out_of_the_results(bench):
    prepare(bench.prepared, **{f"{XOR2}: B falls, A = 1": {"miss": 0.2}})
    printed = []
    results = lone.lone_bench(spice.from_signoff(), [XOR2, AO21], out=printed.append)
    assert set(results) == {AO21}
    assert results[AO21].delay[1] == pytest.approx(100 * PS)
    assert set(figures("\n".join(printed))) == {"dcvs_ao21_1_lone_ps", "dcvs_ao21_1_fj"}


@pytest.mark.parametrize("slower", ["A rises, B = 0", "B falls, A = 1"])
def test_the_slowest_arc_is_taken_in_either_order(bench, slower):
    pair = {f"{XOR2}: A rises, B = 0": 250 * PS, f"{XOR2}: B falls, A = 1": 250 * PS}
    pair[f"{XOR2}: {slower}"] = 300 * PS
    prepare(bench.prepared, [XOR2], **{name: {"delays": {"X_N": delay}} for name, delay in pair.items()})
    code, out, err = bench.run("lone", XOR2)
    assert (code, err) == (0, "")
    assert figures(out)["dcvs_xor2_1_lone_ps"] == "300.00"
    assert f"note: dcvs_xor2_1 slowest lone arc {slower}, output X_N" in out


@pytest.mark.parametrize("slower", ["X", "X_N"])
def test_the_slower_output_is_taken_in_either_order(bench, slower):
    delays = {"X": 280 * PS, "X_N": 280 * PS, slower: 290 * PS}
    prepare(bench.prepared, [AO21], **{f"{AO21}: P falls, C = 1, G = 0": {"delays": delays}})
    code, out, err = bench.run("lone", AO21)
    assert (code, err) == (0, "")
    assert figures(out)["dcvs_ao21_1_lone_ps"] == "290.00"
    assert f"note: dcvs_ao21_1 slowest lone arc P falls, C = 1, G = 0, output {slower}" in out


def test_an_output_counts_from_its_last_50_percent_crossing(tmp_path):
    # X passes 60% early and falls back before it rises for good, crossing 50% at CROSS + 200 ps
    copy = arc_named(f"{XOR2}: A rises, B = 0")
    found = waves(copy)
    found[copy.v("X")] = {0.0: 0.0, CROSS: 0.0, CROSS + 20 * PS: 0.6 * VDD, CROSS + 40 * PS: 0.0,
                          CROSS + 100 * PS: 0.0, CROSS + 300 * PS: VDD, END: VDD}
    result = lone.arc(copy, write_arc(tmp_path, copy, found), VDD)
    assert result.delays["X"] == pytest.approx(200 * PS)
    assert result.delays["X_N"] == pytest.approx(100 * PS)


@pytest.mark.parametrize("offset", [0.01 * PS, -0.01 * PS])
def test_an_output_must_cross_after_the_input_pair(tmp_path, offset):
    # both outputs leave their rails at HOLD and reach 50% offset from the pair's crossing
    copy = arc_named(f"{XOR2}: A falls, B = 0")
    found = waves(copy)
    length = 2 * (CROSS + offset - dcvs.HOLD)
    found[copy.v("X")] = {0.0: VDD, dcvs.HOLD: VDD, dcvs.HOLD + length: 0.0, END: 0.0}
    found[copy.v("X_N")] = {0.0: 0.0, dcvs.HOLD: 0.0, dcvs.HOLD + length: VDD, END: VDD}
    path = write_arc(tmp_path, copy, found)
    if offset > 0:
        assert lone.arc(copy, path, VDD).delays == pytest.approx({"X": offset, "X_N": offset}, abs=1e-18)
    else:
        with pytest.raises(lone.LoneError, match="not after the input pair"):
            lone.arc(copy, path, VDD)


# energy

@pytest.mark.parametrize("current, expected", [(-DRAWN, 59.22e-15), (DRAWN, -120.78e-15)],
                         ids=["drawn", "given back"])
def test_energy_is_the_charge_drawn_times_vdd_less_the_load_kept(tmp_path, current, expected):
    # 100 uA for 500 ps at 1.8 V is 90 fJ, and 9.5 fF keeps 30.78 fJ
    copy = arc_named(f"{AO21}: C rises, G = 0, P = 1")
    found = waves(copy, supply=pulse(dcvs.HOLD, dcvs.HOLD + PULSE, current))
    assert lone.arc(copy, write_arc(tmp_path, copy, found), VDD).energy == pytest.approx(expected, abs=1e-19)


@pytest.mark.parametrize("start, stop, counted", [
    (dcvs.HOLD - 50 * PS, dcvs.HOLD - 0.1 * PS, 0.0),
    (dcvs.HOLD - 50 * PS, dcvs.HOLD + 100 * PS, 100 * PS),
    (dcvs.HOLD + 0.1 * PS, dcvs.HOLD + 100.1 * PS, 100 * PS),
    (END - 100 * PS, END, 100 * PS),
], ids=["before the ramp", "across its start", "just after it", "at the run's end"])
def test_energy_counts_the_supply_from_the_ramp_start_to_the_run_end(tmp_path, start, stop, counted):
    copy = arc_named(f"{XOR2}: B rises, A = 1")
    found = waves(copy, supply=pulse(start, stop, -DRAWN))
    result = lone.arc(copy, write_arc(tmp_path, copy, found), VDD)
    assert result.energy == pytest.approx(energy(DRAWN, counted), abs=1e-18)


@pytest.mark.parametrize("start, counted", [(1.9 * PS, 0.1), (2.0 * PS, None)])
def test_the_supply_is_integrated_only_over_the_table(start, counted):
    time, current = [0.0, 1 * PS, 2 * PS], [1.0, 1.0, 1.0]
    if counted is None:
        with pytest.raises(lone.LoneError, match="no time after"):
            lone.integral(time, current, start, "supply")
    else:
        assert lone.integral(time, current, start, "supply") == pytest.approx(counted * PS)


@pytest.mark.parametrize("larger", ["A rises, B = 1", "B rises, A = 0"])
def test_the_mean_energy_and_the_largest_arc_in_either_order(bench, larger):
    # two arcs draw 160 and 200 uA for 500 ps, the other six 100 uA
    currents = {"A rises, B = 1": 160e-6, "B rises, A = 0": 160e-6, larger: 200e-6}
    prepare(bench.prepared, [XOR2], **{f"{XOR2}: {name}": {"supply": pulse(dcvs.HOLD, dcvs.HOLD + PULSE, -current)}
                                       for name, current in currents.items()})
    code, out, err = bench.run("lone", XOR2)
    assert (code, err) == (0, "")
    mean = (6 * energy(DRAWN, PULSE) + energy(160e-6, PULSE) + energy(200e-6, PULSE)) / 8
    assert figures(out)["dcvs_xor2_1_fj"] == f"{mean * 1e15:.2f}" == "77.22"
    assert f"note: dcvs_xor2_1 most energy in {larger}, {energy(200e-6, PULSE) * 1e15:.2f} fJ" in out


# decks

def test_each_cell_runs_its_own_deck_of_mirrored_17_ps_ramps_into_9_5_ff(bench):
    prepare(bench.prepared)
    assert bench.run("lone", XOR2, AO21)[0] == 0
    xor2 = bench.deck("lone", "dcvs_xor2_1").splitlines()
    ao21 = bench.deck("lone", "dcvs_ao21_1").splitlines()
    assert xor2[0] == f"DCVS lone arcs of {XOR2} at tt_25C_1v80, 1.8 V, 25 C"
    assert {"Vc1_a c1_a 0 PWL(0 0 1e-10 0 1.28917e-10 1.8)", "Vc1_a_n c1_a_n 0 PWL(0 1.8 1e-10 1.8 1.28917e-10 0)",
            "Cc1_x c1_x 0 9.5f", "Cc1_x_n c1_x_n 0 9.5f"} <= set(xor2)
    assert "wrdata c1_a_rise_b0.txt v(c1_a) v(c1_a_n) v(c1_b) v(c1_b_n) v(c1_x) v(c1_x_n) i(vc1_vpwr)" in xor2
    assert [line for line in xor2 if line.startswith("tran ")] == ["tran 2e-12 1.6e-09 0 2e-12"]
    assert not [line for line in xor2 + ao21 if line == "op" or line.startswith(("meas", "print"))]
    assert sorted(line.split()[0] for line in ao21 if line.startswith("Xc")) == sorted(f"Xc{n}" for n in range(9, 19))
    assert not [line for line in xor2 if line.startswith("Xc") and AO21 in line]


def test_the_check_transient_measures_delay_and_charge_with_meas():
    copy = arc_named(f"{XOR2}: A falls, B = 1")
    lines = lone.deck("* title", [], [copy], VDD, check_step=dcvs.CHECK_STEP).splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    second = control.index("tran 5e-13 1.6e-09 0 5e-13")
    assert control[second + 1:] == [
        "meas tran delay_c4_x trig v(c4_a) val=0.9 fall=1 targ v(c4_x) val=0.9 cross=last",
        "meas tran delay_c4_x_n trig v(c4_a) val=0.9 fall=1 targ v(c4_x_n) val=0.9 cross=last",
        "meas tran charge_c4 integ i(vc4_vpwr) from=1e-10 to=1.6e-09",
        "print delay_c4_x delay_c4_x_n charge_c4 > meas.txt",
    ]


def test_meas_gives_each_delay_and_the_energy_from_the_charge(tmp_path):
    copy = arc_named(f"{XOR2}: A rises, B = 0")
    (tmp_path / "meas.txt").write_text("delay_c1_x = 3.0e-10\ndelay_c1_x_n = 2.9e-10\ncharge_c1 = -5.0e-14\n")
    found = lone.meas_results(tmp_path, [copy], VDD)[copy.name]
    assert found.delays == {"X": 3.0e-10, "X_N": 2.9e-10}
    assert found.energy == pytest.approx(59.22e-15, abs=1e-19)


@pytest.mark.parametrize("text, message", [
    (None, "no file"),
    ("delay_c1_x = 3.0e-10\ncharge_c1 = -5.0e-14\n", "gives no delay_c1_x_n"),
    ("delay_c1_x = 3.0e-10\ndelay_c1_x_n = failed\ncharge_c1 = -5.0e-14\n", "expected name = value"),
], ids=["missing", "short", "garbled"])
def test_meas_that_is_missing_or_garbled_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "meas.txt").write_text(text)
    with pytest.raises((lone.LoneError, flip.FlipError), match=message):
        lone.meas_results(tmp_path, [arc_named(f"{XOR2}: A rises, B = 0")], VDD)


# leakage

def leakage_file(folder, branch):
    made = dcvs.copies((name, pins(name), state) for name in (XOR2, AO21) for state in dcvs.states(name))
    write_quiescent(folder, made, branch)


@pytest.mark.parametrize("larger", [2, 3])
def test_leakage_is_the_mean_power_over_the_states_and_names_the_largest_in_either_order(bench, larger):
    # copies 2 and 3 hold the xor2 at A, B = 0, 1 and 1, 0, and copy 9 the ao21 at C, G, P = 1, 0, 0
    branch = {2: -1.2e-9, 3: -1.2e-9, 9: -5e-12}
    branch[larger] = -9.2e-9
    leakage_file(bench.prepared, branch)
    code, out, err = bench.run("leakage", XOR2, AO21)
    assert (code, err) == (0, "")
    assert figures(out) == {"dcvs_xor2_1_leak_nw": "4.681", "dcvs_ao21_1_leak_nw": "0.0027"}
    state = {2: "A = 0, B = 1", 3: "A = 1, B = 0"}[larger]
    assert f"note: dcvs_xor2_1 leaks most at {state}, 16.56 nW" in out
    assert "note: dcvs_ao21_1 leaks most at C = 1, G = 0, P = 0, 0.009 nW" in out


# failures

def garble_table(folder):
    path = table_of(folder, 3)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[-1], "nan")
    path.write_text("\n".join(lines) + "\n")


def drop_supply(folder):
    path = table_of(folder, 12)
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (drop_table, "no table"),
    (garble_table, "not finite"),
    (drop_supply, "no vector i(vc12_vpwr)"),
    (truncate_table, "too few"),
], ids=["missing", "garbled", "without its supply", "empty"])
def test_a_lone_table_that_is_missing_or_garbled_fails(bench, spoil, message):
    prepare(bench.prepared)
    spoil(bench.prepared)
    bench.fails(message, "lone", XOR2, AO21)


@pytest.mark.parametrize("text, message", [
    (None, "no file"),
    ("", "is empty"),
    ("i(vc1_vpwr) = -9.2e-09\n", "no i(vc2_vpwr)"),
    ("i(vc1_vpwr) = -9.2e-09 A\n", "expected name = value"),
], ids=["missing", "empty", "short", "garbled"])
def test_a_leakage_file_that_is_missing_or_garbled_fails(bench, text, message):
    if text is not None:
        (bench.prepared / "quiescent.txt").write_text(text)
    bench.fails(message, "leakage", XOR2, AO21)


@pytest.mark.parametrize("name", ["lone", "leakage"])
def test_an_ngspice_that_fails_fails_the_bench(bench, name):
    prepare(bench.prepared)
    leakage_file(bench.prepared, {})
    bench.ngspice(1)
    code, out, err = bench.run(name, XOR2, AO21)
    assert code == 1 and "ngspice exited with 1" in err
    no_figure(out)


def test_a_cell_outside_the_dcvs_table_fails(bench):
    code, out, err = bench.run("lone", "itasc_s2d_1")
    assert code == 1 and "no cell itasc_s2d_1" in err
    no_figure(out)


# the s2d at the lone arcs' slew and load

@pytest.mark.parametrize("slower", ["X", "X_N"])
def test_the_s2d_takes_its_slower_output_on_a_ramp_and_load_of_the_lone_arcs(tmp_path, monkeypatch, slower):
    from itasc import skew
    decks = []
    monkeypatch.setattr(spice, "cell_ports", lambda setup, name: skew.PINS)
    monkeypatch.setattr(spice, "run", lambda folder, deck: decks.append(deck) or folder)
    fast, slow = 100e-12, 130e-12
    timing = skew.Timing(slow, fast, 0, 0) if slower == "X" else skew.Timing(fast, slow, 0, 0)
    monkeypatch.setattr(skew, "table_timings", lambda *args: {"A rises": skew.Timing(fast, fast, 0, 0),
                                                               "A falls": timing})
    setup = spice.Setup("tt", 1.8, 25, (), (), tmp_path)
    found = lone.s2d_bench(setup, ["itasc_s2d_1"], out=lambda line: None)
    assert found["itasc_s2d_1"] == (f"A falls, output {slower}", slow)
    lines = decks[0].splitlines()
    assert f"Var ar 0 PWL(0 0 {dcvs.HOLD:g} 0 {dcvs.HOLD + lone.RAMP:g} 1.8)" in lines
    assert "Cx1r x1r 0 9.5f" in lines and "Cxn1f xn1f 0 9.5f" in lines
