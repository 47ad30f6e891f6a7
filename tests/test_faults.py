import shutil
import subprocess

from itasc import cells, placer, spice

from conftest import ROOT

XOR2 = "itasc_dcvs_xor2_1"
WIDE = ROOT / "tests" / "faults" / "xor2_wide_pullup.patch"


def pullup_channels(drawing, template):
    """Poly over diffusion in the p row, as (width, length) in nm, for the gates of the pull-ups' chain."""
    found = []
    for poly in drawing.shapes["poly"]:
        for diff in drawing.shapes["diff"]:
            if diff[1] < template.nwell_y:
                continue
            left, right = max(poly[0], diff[0]), min(poly[2], diff[2])
            bottom, top = max(poly[1], diff[1]), min(poly[3], diff[3])
            if left < right and bottom < top:
                found.append((left, top - bottom))
    return found


def test_the_wide_pullup_patch_builds_the_fingers_it_claims(tmp_path, committed):
    # The fault must reach sign-off's flip row as a drawn cell, never as a build that stops.
    assert WIDE.read_text().startswith("Deliberate test bug")
    folder = tmp_path / "project"
    shutil.copytree(placer.CELLS, folder / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(WIDE)], cwd=folder, check=True)

    devices = spice.read_schematic(folder / "cells" / f"{XOR2}.cdl", XOR2).devices
    for name in ("MP0", "MP1"):
        assert (devices[name].width, devices[name].fingers) == (0.76, 3)
    drawing = cells.draw(committed, XOR2, folder / "cells")
    before = cells.draw(committed, XOR2)

    # six 760 nm pull-up gates beside the two output pfets, against two 640 nm ones today
    widths = sorted(width for _, width in pullup_channels(drawing, committed))
    assert widths == [640] * 2 + [760] * 6
    assert sorted(width for _, width in pullup_channels(before, committed)) == [640] * 4
    assert drawing.width == 19 * committed.site
