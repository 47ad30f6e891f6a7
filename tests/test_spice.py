import dataclasses
import os
import re
from pathlib import Path

import pytest

from itasc import spice


@pytest.fixture
def fake(tmp_path, monkeypatch, spinit):
    """A stand-in ngspice on PATH that exits with the given code, and a stand-in spinit."""

    def install(code):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\necho ran $@\nexit {code}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", str(folder))

    return install


def test_a_run_writes_its_deck_in_a_fresh_folder(fake, tmp_path):
    fake(0)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "old.txt").write_text("left from before")
    assert spice.run(folder, "* title\n.end\n") == folder
    assert sorted(os.listdir(folder)) == [".spiceinit", "deck.sp", "ngspice.log"]
    assert (folder / "ngspice.log").read_text() == "ran -b deck.sp\n"


def test_a_failed_run_raises(fake, tmp_path):
    fake(1)
    with pytest.raises(spice.SpiceError, match="ngspice exited with 1"):
        spice.run(tmp_path / "run", "* title\n.end\n")


def test_a_missing_ngspice_raises(fake, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(tmp_path / "run", "* title\n.end\n")


def test_a_missing_spinit_raises(fake, tmp_path, monkeypatch):
    fake(0)
    monkeypatch.setattr(spice, "SPINIT", tmp_path / "missing" / "spinit")
    with pytest.raises(spice.SpiceError, match="spinit is missing"):
        spice.run(tmp_path / "run", "* title\n.end\n")


def test_a_device_carries_junctions_of_its_width():
    # 0.84 um wide with 0.3 um of diffusion beside the gate: 0.252 um2 and 2.28 um each side
    line = spice.device("MN0", ("n1", "A", "a0", "VNB"), "sky130_fd_pr__nfet_01v8", 0.84, "0.15")
    assert line == ("XMN0 n1 A a0 VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 "
                    "AD=0.252 AS=0.252 PD=2.28 PS=2.28")


def test_the_subcircuit_body_skips_other_cells_and_blank_lines():
    lines = [".subckt other A", "M1 a b c d nfet", ".ends", "", ".SUBCKT cell A B", "", "* note",
             "M2 a b c d pfet", ".ENDS cell", "M3 a b c d nfet"]
    assert list(spice.subckt_body(lines, "cell")) == [(6, ["*", "note"]), (7, ["M2", "a", "b", "c", "d", "pfet"])]


# m, the number of fingers

CASES = Path(__file__).resolve().parent / "cases" / "spice"
LINE = "MN0 D G S B sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=2"


def fingered(tmp_path, line=LINE):
    path = tmp_path / "fingered.cdl"
    path.write_text((CASES / "fingered.cdl").read_text().replace(LINE, line))
    return spice.read_schematic(path, "fingered")


@pytest.mark.parametrize("word, count", [("m=2", 2), ("M=3", 3), ("", 1), ("m=1", 1)])
def test_m_is_read_in_either_case(tmp_path, word, count):
    device = fingered(tmp_path, LINE.replace("m=2", word)).devices["MN0"]
    assert (device.fingers, device.width) == (count, 0.84)


@pytest.mark.parametrize("value", ["0", "x", "-1", "2.5", "", "1e1"])
def test_a_garbled_m_is_refused(tmp_path, value):
    with pytest.raises(spice.SpiceError, match=f"MN0 has m={re.escape(value)}, which is no whole number of fingers"):
        fingered(tmp_path, LINE.replace("m=2", f"m={value}"))


def test_the_subcircuit_carries_m(tmp_path):
    text = spice.subckt(fingered(tmp_path))
    assert "XMN0 D G S B sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.252 AS=0.252 PD=2.28 PS=2.28 m=2" in text
    assert " m=" not in spice.subckt(fingered(tmp_path, LINE.replace(" m=2", "")))


def test_the_kits_subcircuit_takes_m_in_ngspice(tmp_path):
    # Two fingers of the combined models' nfet draw exactly twice the current of one.
    two = fingered(tmp_path)
    one = dataclasses.replace(two, devices={"MN0": dataclasses.replace(two.devices["MN0"], fingers=1)})
    deck = ["* one nfet of one finger and one of two, on at 1.8 V", f".lib {spice.MODELS} tt",
            spice.subckt(one, name="one"), spice.subckt(two, name="two"),
            "X1 d1 g 0 0 one", "X2 d2 g 0 0 two", "V1 d1 0 1.8", "V2 d2 0 1.8", "Vg g 0 1.8",
            *spice.control("op", "print i(V1) i(V2)"), ".end", ""]
    log = (spice.run(tmp_path / "run", "\n".join(deck)) / "ngspice.log").read_text()
    currents = {name: -float(value) for name, value in re.findall(r"i\((v[12])\) = (\S+)", log)}
    assert set(currents) == {"v1", "v2"}, log
    assert currents["v1"] > 1e-4
    assert currents["v2"] == pytest.approx(2 * currents["v1"], rel=1e-6)
