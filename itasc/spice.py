"""ngspice runs for the benches: the kit's models, and one deck in a fresh folder."""

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"


# Junctions for schematic benches, in um and um2, because the combined models set .option scale=1.0u.
JUNCTION = 0.3               # um, diffusion length beside the gate, for AD, AS, PD and PS


class SpiceError(RuntimeError):
    pass


def device(name, nodes, model, width, length):
    """A CDL device as an X instance of the kit's subcircuit, W in um, with junction estimates."""
    area, perimeter = width * JUNCTION, 2 * (width + JUNCTION)
    return (f"X{name} {' '.join(nodes)} {model} W={width:g} L={length} "
            f"AD={area:.6g} AS={area:.6g} PD={perimeter:.6g} PS={perimeter:.6g}")


def run(folder, deck):
    """Write deck as deck.sp in a fresh folder and run ngspice on it, with the kit's spinit; the log is
    ngspice.log. A run that ngspice ends with an error raises SpiceError."""
    folder = Path(folder)
    if not SPINIT.is_file():
        raise SpiceError(f"the kit's ngspice setup {SPINIT} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(SPINIT, folder / ".spiceinit")
    with (folder / "ngspice.log").open("w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {result.returncode}, see ngspice.log")
    return folder
