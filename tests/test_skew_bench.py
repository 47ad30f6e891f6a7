import os

import pytest

from itasc import margin, skew, spice
from itasc.flip import FlipError
from waves import at, write_table

VDD = 1.8
PS = 1e-12
PINS = "A VGND VNB VPB VPWR X X_N"


def ramp(middle, rises):
    """{time: V} of an 80 ps edge whose 50% point is at middle ps."""
    low, high = (0.0, VDD) if rises else (VDD, 0.0)
    return {0.0: low, (middle - 40) * PS: low, (middle + 40) * PS: high, 1000 * PS: high}


def table(path, rise_skew, fall_skew):
    """The table of copy 1: A crosses 50% at 125 ps on each edge and X 60 ps later, and X_N comes
    rise_skew ps before X when A rises and fall_skew ps after X when A falls."""
    waves = [ramp(125, True), ramp(185, True), ramp(185 - rise_skew, False),
             ramp(125, False), ramp(185, False), ramp(185 + fall_skew, True)]
    times = sorted(set().union(*waves) | {t * PS for t in range(0, 1001, 5)})
    rows = [[t] + [at(wave, t) for wave in waves] for t in times]
    return write_table(path, ["time"] + skew.table_vectors(1), rows)


@pytest.fixture
def setup(tmp_path, spinit):
    """A setup at tt with the s2d's pins in a netlist, and a stand-in spinit."""
    netlist = tmp_path / "itasc_s2d_1.spice"
    netlist.write_text(f".subckt itasc_s2d_1 {PINS}\n.ends\n")
    return spice.Setup("tt_025C_1v80", VDD, 25.0, (".include header.spice",), (netlist,), tmp_path / "runs")


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that writes the given text as copy 1's table, or writes nothing."""
    def install(text=None):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        lines = ["#!/bin/sh"]
        if text is not None:
            source = tmp_path / "table.txt"
            source.write_text(text)
            lines.append(f"cp {source} s1.txt")
        script.write_text("\n".join(lines) + "\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install


@pytest.mark.parametrize("rise_skew, fall_skew, worst", [(20, 12, "A rises"), (12, 20, "A falls")])
def test_the_bench_prints_the_worst_edge_skew(setup, ngspice, tmp_path, rise_skew, fall_skew, worst):
    ngspice(table(tmp_path / "made.txt", rise_skew, fall_skew).read_text())
    printed = []
    skew.skew_bench(setup, ["itasc_s2d_1"], printed.append)
    assert printed == [
        f"note: s2d_1 A rises: A to X 60.00 ps, A to X_N {60 - rise_skew:.2f} ps, skew {rise_skew:.2f} ps",
        f"note: s2d_1 A falls: A to X 60.00 ps, A to X_N {60 + fall_skew:.2f} ps, skew {fall_skew:.2f} ps",
        f"note: s2d_1 worst skew on {worst}",
        "s2d_1_ps = 20.00"]
    deck = (setup.folder / "skew" / "deck.sp").read_text().splitlines()
    assert deck[1] == ".include header.spice"
    assert deck[2] == f".include {setup.netlists[0]}"
    assert "X1r ar 0 0 vpwr1r vpwr1r x1r xn1r itasc_s2d_1" in deck
    assert f"tran 2e-12 {skew.HOLD + skew.AFTER:g} 0 2e-12" in deck


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("garbled output\n", "expected a header of vector names starting with time"),
    (f"time {' '.join(skew.table_vectors(1))}\n0 0 0 1.8 1.8 0\n", "6 fields where the header has 7"),
    (f"time {' '.join(skew.table_vectors(1))}\n0 0 0 1.8 1.8 0 nan\n1e-9 0 0 1.8 1.8 0 nan\n", "not finite"),
])
def test_garbled_ngspice_output_fails(setup, ngspice, text, message):
    ngspice(text)
    with pytest.raises(FlipError, match=message):
        skew.skew_bench(setup, ["itasc_s2d_1"], lambda line: None)


def test_a_run_that_writes_no_table_fails(setup, ngspice):
    ngspice()
    with pytest.raises(FlipError, match=r"no table .*s1\.txt"):
        skew.skew_bench(setup, ["itasc_s2d_1"], lambda line: None)


def test_a_missing_netlist_fails(setup, ngspice, tmp_path):
    ngspice(table(tmp_path / "made.txt", 20, 12).read_text())
    missing = setup.folder.parent / "nothing" / "itasc_s2d_1.spice"
    lost = spice.Setup(setup.corner, setup.vdd, setup.temp, setup.header, (missing,), setup.folder)
    with pytest.raises(spice.SpiceError, match="no subcircuit itasc_s2d_1 in .*nothing"):
        skew.skew_bench(lost, ["itasc_s2d_1"], lambda line: None)


def test_a_netlist_with_other_pins_fails(setup, ngspice, tmp_path):
    ngspice(table(tmp_path / "made.txt", 20, 12).read_text())
    setup.netlists[0].write_text(".subckt itasc_s2d_1 A VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(skew.SkewError, match="itasc_s2d_1 has pins A VGND VNB VPB VPWR X, where"):
        skew.skew_bench(setup, ["itasc_s2d_1"], lambda line: None)


@pytest.fixture
def signoff(setup, tmp_path, monkeypatch):
    """The environment that sign-off gives a command bench, with the setup's netlist."""
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    environ = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
               "SIGNOFF_DIR": str(tmp_path / "signoff"), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(setup.netlists[0])}
    for name, value in environ.items():
        monkeypatch.setenv(name, value)


def test_sign_off_runs_the_bench_by_name(signoff, ngspice, tmp_path, capsys):
    ngspice(table(tmp_path / "made.txt", 12, 20).read_text())
    assert margin.main(["skew", "itasc_s2d_1"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "s2d_1_ps = 20.00"
    assert (tmp_path / "signoff" / "skew" / "s1.txt").is_file()


def test_sign_off_gets_a_failed_exit_for_a_garbled_run(signoff, ngspice, capsys):
    ngspice("garbled output\n")
    assert margin.main(["skew", "itasc_s2d_1"]) == 1
    captured = capsys.readouterr()
    assert "s2d_1_ps" not in captured.out
    assert captured.err.startswith("error: ")
