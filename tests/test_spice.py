import os

import pytest

from itasc import spice


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that exits with the given code, and a stand-in spinit."""
    spinit = tmp_path / "spinit"
    spinit.write_text("* spinit\n")
    monkeypatch.setattr(spice, "SPINIT", spinit)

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
