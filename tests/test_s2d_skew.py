import importlib.util
from pathlib import Path

import pytest

from itasc.flip import FlipError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "s2d_skew_sweep.py"
spec = importlib.util.spec_from_file_location("s2d_skew_sweep", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PS = 1e-12


def ramp(start, end, rises):
    """{time: V} of a linear edge from start to end, held at the rails before and after."""
    low, high = (0.0, VDD) if rises else (VDD, 0.0)
    return {0.0: low, start: low, end: high, 1000 * PS: high}


def at(points, t):
    times = sorted(points)
    for t0, t1 in zip(times, times[1:]):
        if t0 <= t <= t1:
            return points[t0] + (points[t1] - points[t0]) * (t - t0) / (t1 - t0)
    raise ValueError(t)


def write(tmp_path, x_rise=ramp(140 * PS, 240 * PS, True), name="s1.txt"):
    """A table of copy 1: A ramps from 100 to 150 ps on each edge (50% at 125 ps). At A rising, X_N
    falls from 130 to 210 ps and X rises as given. At A falling, X falls from 160 to 260 ps and X_N
    rises from 150 to 230 ps."""
    waves = [ramp(100 * PS, 150 * PS, True), x_rise, ramp(130 * PS, 210 * PS, False),
             ramp(100 * PS, 150 * PS, False), ramp(160 * PS, 260 * PS, False), ramp(150 * PS, 230 * PS, True)]
    times = sorted(set().union(*waves) | {t * PS for t in range(0, 1001, 5)})
    names = ["time"] + bench.table_vectors(1)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .12e}" for value in [t] + [at(wave, t) for wave in waves]) for t in times]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_delays_skews_and_slews_are_read(tmp_path):
    timings = bench.table_timings(write(tmp_path), 1, VDD, "copy 1")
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
    edges = {"A rises": bench.Timing(60 * PS, (60 - rise_skew) * PS, 50 * PS, 40 * PS),
             "A falls": bench.Timing(70 * PS, (70 + fall_skew) * PS, 45 * PS, 55 * PS)}
    worst = "A rises" if rise_skew > fall_skew else "A falls"
    name, skew = bench.worst_skew({name: edges[name] for name in order})
    assert name == worst
    assert skew == pytest.approx(max(rise_skew, fall_skew) * PS)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(FlipError, match=r"copy 1: no table .*s1\.txt"):
        bench.table_timings(tmp_path / "s1.txt", 1, VDD, "copy 1")


def test_an_output_that_never_crosses_half_fails(tmp_path):
    stalls = {0.0: 0.0, 140 * PS: 0.0, 240 * PS: 0.8, 1000 * PS: 0.8}
    with pytest.raises(FlipError, match=r"A rises: output v\(x1r\): never reaches 0.9 V"):
        bench.table_timings(write(tmp_path, stalls), 1, VDD, "copy 1")
