import pytest

from itasc import skew
from itasc.flip import FlipError
from waves import at, write_table

VDD = 1.8
PS = 1e-12
MV = 1e-3


def ramp(start, end, rises, low=0.0, high=VDD):
    """{time: V} of a linear edge from start to end, held before and after."""
    first, last = (low, high) if rises else (high, low)
    return {0.0: first, start: first, end: last, 1000 * PS: last}


def write(tmp_path, x_rise=ramp(140 * PS, 240 * PS, True), name="s1.txt"):
    """A table of copy 1: A ramps from 100 to 150 ps on each edge (50% at 125 ps). At A rising, X_N
    falls from 130 to 210 ps and X rises as given. At A falling, X falls from 160 to 260 ps and X_N
    rises from 150 to 230 ps."""
    waves = [ramp(100 * PS, 150 * PS, True), x_rise, ramp(130 * PS, 210 * PS, False),
             ramp(100 * PS, 150 * PS, False), ramp(160 * PS, 260 * PS, False), ramp(150 * PS, 230 * PS, True)]
    times = sorted(set().union(*waves) | {t * PS for t in range(0, 1001, 5)})
    rows = [[t] + [at(wave, t) for wave in waves] for t in times]
    return write_table(tmp_path / name, ["time"] + skew.table_vectors(1), rows)


def sampled(points):
    times = sorted(set(points) | {t * PS for t in range(0, 1001, 5)})
    return times, [at(points, t) for t in times]


def test_delays_skews_and_slews_are_read(tmp_path):
    timings = skew.table_timings(write(tmp_path), 1, VDD, "copy 1")
    rises, falls = timings["A rises"], timings["A falls"]
    assert rises.delay_x == pytest.approx(65 * PS)
    assert rises.delay_x_n == pytest.approx(45 * PS)
    assert rises.skew == pytest.approx(20 * PS)
    assert falls.delay_x == pytest.approx(85 * PS)
    assert falls.skew == pytest.approx(20 * PS)
    assert rises.slew_x == pytest.approx(80 * PS)
    assert falls.slew_x_n == pytest.approx(64 * PS)


@pytest.mark.parametrize("rise_skew, fall_skew", [(12, 20), (20, 12)])
@pytest.mark.parametrize("order", [("A rises", "A falls"), ("A falls", "A rises")])
def test_worst_skew_is_the_larger_edge_in_either_order(rise_skew, fall_skew, order):
    edges = {"A rises": skew.Timing(60 * PS, (60 - rise_skew) * PS, 50 * PS, 40 * PS),
             "A falls": skew.Timing(70 * PS, (70 + fall_skew) * PS, 45 * PS, 55 * PS)}
    worst = "A rises" if rise_skew > fall_skew else "A falls"
    name, figure = skew.worst_skew({name: edges[name] for name in order})
    assert name == worst
    assert figure == pytest.approx(max(rise_skew, fall_skew) * PS)


def test_no_edges_have_no_worst_skew():
    with pytest.raises(FlipError, match="no edges"):
        skew.worst_skew({})


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FlipError, match=r"copy 1: no table .*s1\.txt"):
        skew.table_timings(tmp_path / "s1.txt", 1, VDD, "copy 1")


def test_an_output_that_never_crosses_half_fails(tmp_path):
    stalls = {0.0: 0.0, 140 * PS: 0.0, 240 * PS: 0.8, 1000 * PS: 0.8}
    with pytest.raises(FlipError, match=r"A rises: output v\(x1r\): never reaches 0.9 V"):
        skew.table_timings(write(tmp_path, stalls), 1, VDD, "copy 1")


def edge(rises, far):
    """An output that leaves its rail at 100 ps and stops at far at 200 ps."""
    return ramp(100 * PS, 200 * PS, rises, 0.0 if rises else far, far if rises else VDD)


@pytest.mark.parametrize("rises", [True, False])
def test_an_output_1_mv_past_its_far_threshold_has_a_slew(rises):
    far = 0.9 * VDD + MV if rises else 0.1 * VDD - MV
    swing = abs(far - (0.0 if rises else VDD))
    middle, slew = skew.output_edge(*sampled(edge(rises, far)), rises, VDD, "X")
    assert slew == pytest.approx(100 * PS * 0.8 * VDD / swing)
    assert middle == pytest.approx(100 * PS + 100 * PS * VDD / 2 / swing)


@pytest.mark.parametrize("rises", [True, False])
def test_an_output_1_mv_short_of_its_far_threshold_fails(rises):
    far = 0.9 * VDD - MV if rises else 0.1 * VDD + MV
    with pytest.raises(FlipError, match=f"X: never reaches {(0.9 if rises else 0.1) * VDD:g} V"):
        skew.output_edge(*sampled(edge(rises, far)), rises, VDD, "X")


@pytest.mark.parametrize("rises", [True, False])
def test_an_output_that_starts_past_half_fails(rises):
    low, high = (VDD / 2 + MV, VDD) if rises else (0.0, VDD / 2 - MV)
    with pytest.raises(FlipError, match="so it can't"):
        skew.output_edge(*sampled(ramp(100 * PS, 200 * PS, rises, low, high)), rises, VDD, "X")


@pytest.mark.parametrize("offset, fails", [(-1, True), (1, False)])
def test_an_output_must_cross_half_after_the_input(tmp_path, offset, fails):
    # X rises from 75 + offset to 175 + offset ps, so it crosses 50% at A's 125 ps + offset
    x = ramp((75 + offset) * PS, (175 + offset) * PS, True)
    if fails:
        with pytest.raises(FlipError, match=r"A rises: output v\(x1r\) crosses 50% at .* not after the input"):
            skew.table_timings(write(tmp_path, x), 1, VDD, "copy 1")
    else:
        timing = skew.table_timings(write(tmp_path, x), 1, VDD, "copy 1")["A rises"]
        assert timing.delay_x == pytest.approx(offset * PS)


def test_meas_results_give_the_same_timings(tmp_path):
    values = {"t_a1r": 125, "t_x1r": 190, "t_xn1r": 170, "slew_x1r": 80, "slew_xn1r": 64,
              "t_a1f": 125, "t_x1f": 210, "t_xn1f": 190, "slew_x1f": 80, "slew_xn1f": 64}
    (tmp_path / "meas.txt").write_text("".join(f"{name} = {value * PS:.9e}\n" for name, value in values.items()))
    timings = skew.meas_timings(tmp_path, 1)
    assert timings["A rises"].delay_x == pytest.approx(65 * PS)
    assert timings["A rises"].skew == pytest.approx(20 * PS)
    assert timings["A falls"].delay_x_n == pytest.approx(65 * PS)
    assert timings["A falls"].slew_x_n == pytest.approx(64 * PS)
    assert [line.split()[2] for line in skew.measures(1, VDD)] == [
        "t_a1r", "t_x1r", "slew_x1r", "t_xn1r", "slew_xn1r", "t_a1f", "t_x1f", "slew_x1f", "t_xn1f", "slew_xn1f"]


def test_a_meas_result_missing_fails(tmp_path):
    (tmp_path / "meas.txt").write_text("t_a1r = 1.25e-10\n")
    with pytest.raises(skew.SkewError, match="meas.txt gives no t_x1r"):
        skew.meas_timings(tmp_path, 1)


def test_leakage_is_read_positive_into_the_cell(tmp_path):
    (tmp_path / "quiescent.txt").write_text("i(vpwr2r) = -2.73e-10\ni(vpwr2f) = -2.82e-10\n")
    assert skew.leakage(tmp_path, 2) == {0: pytest.approx(273e-12), 1: pytest.approx(282e-12)}
    with pytest.raises(skew.SkewError, match=r"no i\(vpwr1r\)"):
        skew.leakage(tmp_path, 1)


def test_the_deck_wires_the_pins_by_name_in_the_netlist_order():
    ports = ("VGND", "VPWR", "A", "X_N", "X", "VNB", "VPB")
    text = skew.deck("* title", [".include cell.spice"], [("itasc_s2d_1", ports)], VDD)
    assert "X1r 0 vpwr1r ar xn1r x1r 0 vpwr1r itasc_s2d_1" in text.splitlines()
    assert "X1f 0 vpwr1f af xn1f x1f 0 vpwr1f itasc_s2d_1" in text.splitlines()
    assert "wrdata s1.txt v(ar) v(x1r) v(xn1r) v(af) v(x1f) v(xn1f)" in text.splitlines()


@pytest.mark.parametrize("ports", [("A", "VGND", "VNB", "VPB", "VPWR", "X"),
                                   ("A", "VGND", "VNB", "VPB", "VPWR", "X", "X_N", "X_N"),
                                   ("A", "VGND", "VNB", "VPB", "VPWR", "X", "Y")])
def test_a_cell_without_the_s2d_pins_fails(ports):
    with pytest.raises(skew.SkewError, match="where an s2d has"):
        skew.deck("* title", [], [("itasc_s2d_1", ports)], VDD)
