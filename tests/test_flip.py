import pytest

from itasc import flip
from itasc.flip import FlipError, NeverSettles, Transition
from waves import at, write_table

VDD = 1.8
BAND = flip.BAND * VDD
NAMES = ("time", "v(a)", "v(an)", "v(x)", "v(xn)")
RISES = Transition("A rises, B = 0", ("v(a)", "v(an)"), (("v(x)", VDD), ("v(xn)", 0.0)))


def write(tmp_path, rows, name="table.txt", names=NAMES):
    return write_table(tmp_path / name, names, rows)


def rows(x_end=VDD, xn_end=0.0, x_delay=0.0):
    """The pair crosses at 25 ps; X_N falls from VDD to xn_end between 50 and 150 ps, and X rises from 0 to
    x_end between 100 and 200 ps, x_delay later. The table ends at 600 ps."""
    ps = 1e-12
    a = {0.0: 0.0, 50 * ps: VDD, 600 * ps: VDD}
    x = {0.0: 0.0, 100 * ps + x_delay: 0.0, 150 * ps + x_delay: x_end / 2, 200 * ps + x_delay: x_end,
         600 * ps: x_end}
    xn = {0.0: VDD, 50 * ps: VDD, 100 * ps: (VDD + xn_end) / 2, 150 * ps: xn_end, 600 * ps: xn_end}
    return [(t, at(a, t), VDD - at(a, t), at(x, t), at(xn, t)) for t in sorted(set(a) | set(x) | set(xn))]


def measure(path, transition=RISES):
    return flip.flip(flip.read_table(path, transition.name), transition, VDD)


def test_crossing_is_interpolated():
    assert flip.crossing([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6, "ramp") == pytest.approx(1.5)


def test_an_output_just_inside_the_band_settles(tmp_path):
    x_end = VDD - BAND + 1e-3
    path = write(tmp_path, rows(x_end))
    # X reaches the band's edge VDD - BAND just before 200 ps: 150 ps + 50 ps * (edge - x_end/2) / (x_end/2)
    edge = VDD - BAND
    settled = 150e-12 + 50e-12 * (edge - x_end / 2) / (x_end / 2)
    assert settled < 200e-12
    assert measure(path) == pytest.approx(settled - 25e-12, rel=1e-9)


def test_an_output_just_past_the_band_never_settles(tmp_path):
    path = write(tmp_path, rows(VDD - BAND - 1e-3))
    with pytest.raises(NeverSettles, match=r"A rises, B = 0: output v\(x\)"):
        measure(path)


def test_a_falling_output_just_past_its_band_never_settles(tmp_path):
    path = write(tmp_path, rows(VDD, xn_end=BAND + 1e-3))
    with pytest.raises(NeverSettles, match=r"A rises, B = 0: output v\(xn\)"):
        measure(path)
    assert measure(write(tmp_path, rows(VDD, xn_end=BAND - 1e-3), "inside.txt")) > 0


def test_the_later_output_sets_the_flip(tmp_path):
    # X_N is in its band at 140 ps (falling), X at 190 ps (rising), so X sets the figure.
    path = write(tmp_path, rows())
    assert measure(path) == pytest.approx(190e-12 - 25e-12, rel=1e-9)


def test_settling_takes_the_last_entry_into_the_band():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.8, 1.0, 1.8, 1.8, 1.8]     # in the band at 1, out again at 2, back for good at 3
    assert flip.settling(time, values, 1.8, 0.18, "bounce") == pytest.approx(2.0 + 0.62 / 0.8)


def test_an_output_that_leaves_the_band_at_the_end_never_settles():
    with pytest.raises(NeverSettles, match="late"):
        flip.settling([0.0, 1.0, 2.0, 3.0], [0.0, 1.8, 1.8, 1.2], 1.8, 0.18, "late")


def test_an_output_already_in_its_band_did_not_switch():
    with pytest.raises(FlipError, match="did not switch"):
        flip.settling([0.0, 1.0, 2.0], [1.8, 1.79, 1.8], 1.8, 0.18, "stuck")


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_worst_is_the_longest_in_either_order(order):
    values = {"early": 210e-12, "late": 236e-12}
    assert flip.worst({name: values[name] for name in order}) == ("late", 236e-12)


def test_worst_over_tables_in_either_order(tmp_path):
    slow = Transition("B rises, A = 1", RISES.pair, RISES.outputs)
    fast_path = write(tmp_path, rows(), "fast.txt")
    slow_path = write(tmp_path, rows(x_delay=100e-12), "slow.txt")
    for runs in ([(RISES, fast_path), (slow, slow_path)], [(slow, slow_path), (RISES, fast_path)]):
        assert flip.worst(flip.flips(runs, VDD)) == ("B rises, A = 1", pytest.approx(265e-12, rel=1e-9))


def test_worst_of_nothing_raises():
    with pytest.raises(FlipError):
        flip.worst({})


def test_worst_refuses_a_zero_figure():
    with pytest.raises(FlipError, match="A falls"):
        flip.worst({"A rises": 200e-12, "A falls": 0.0})


def test_a_missing_table_raises_naming_the_transition(tmp_path):
    with pytest.raises(FlipError, match=r"A rises, B = 0: no table .*absent\.txt"):
        flip.flips([(RISES, tmp_path / "absent.txt")], VDD)


@pytest.mark.parametrize("garble", [
    lambda fields: fields[:2] + ["1.2.3"] + fields[3:],      # not a number
    lambda fields: fields[:-1],                              # a field short
    lambda fields: fields + ["1.0"],                         # a field over
    lambda fields: fields[:2] + ["nan"] + fields[3:],        # not finite
    lambda fields: [],                                       # blank
])
def test_a_garbled_line_raises_naming_the_transition_and_line(tmp_path, garble):
    path = write(tmp_path, rows())
    lines = path.read_text().splitlines()
    lines[3] = " ".join(garble(lines[3].split()))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FlipError, match=r"A rises, B = 0: .* line 4"):
        flip.flips([(RISES, path)], VDD)


def test_a_table_without_a_header_raises(tmp_path):
    path = write(tmp_path, rows())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(FlipError, match="line 1"):
        flip.flips([(RISES, path)], VDD)


def test_time_that_goes_back_raises(tmp_path):
    table = rows()
    table[2] = (table[1][0],) + table[2][1:]
    with pytest.raises(FlipError, match="line 4"):
        flip.flips([(RISES, write(tmp_path, table))], VDD)


def test_a_missing_vector_raises(tmp_path):
    path = write(tmp_path, [row[:4] for row in rows()], names=NAMES[:4])
    with pytest.raises(FlipError, match=r"A rises, B = 0: the table has no vector v\(xn\)"):
        flip.flips([(RISES, path)], VDD)


def test_a_pair_that_never_crosses_raises(tmp_path):
    table = [(row[0], 0.0, VDD, row[3], row[4]) for row in rows()]
    with pytest.raises(FlipError, match="A rises, B = 0: input pair"):
        flip.flips([(RISES, write(tmp_path, table))], VDD)


def test_a_transition_that_never_settles_raises_from_flips(tmp_path):
    stuck = [row[:3] + (0.0, row[4]) for row in rows()]
    with pytest.raises(NeverSettles, match="A rises, B = 0"):
        flip.flips([(RISES, write(tmp_path, stuck))], VDD)


def test_print_lines_are_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vpwr1) = -1.24301471893e-11\ni(vpwr2) = -1.5e-11\n")
    assert flip.read_print(path, "op") == {"i(vpwr1)": -1.24301471893e-11, "i(vpwr2)": -1.5e-11}


@pytest.mark.parametrize("text", ["i(vpwr1) = -1.2e-11\ni(vpwr2) -1.5e-11\n", "i(vpwr1) = oops\n", "",
                                  "i(vpwr1) = 1\ni(vpwr1) = 2\n"])
def test_garbled_print_lines_raise(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(FlipError, match="op: "):
        flip.read_print(path, "op")
