"""ngspice runs for the benches: the kit's models, the cells' netlists, and one deck in a fresh folder."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Junctions for schematic benches, in um and um2, because the combined models set .option scale=1.0u.
JUNCTION = 0.3               # um, diffusion length beside the gate, for AD, AS, PD and PS
LEAST_WIDTH = 0.42           # um, the models have no bin below it

# set on every bench run by sign-off
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """Where a bench's decks get their models and cells, and where its runs go."""
    corner: str              # for titles and messages
    vdd: float               # V
    temp: float              # C
    header: tuple            # deck lines that load the models and set the temperature
    netlists: tuple          # files that hold the cells' subcircuits
    folder: Path

    @property
    def lines(self):
        return [*self.header, *(f".include {path}" for path in self.netlists)]


def from_signoff(environ=os.environ):
    """The setup that sign-off gives a command bench in its environment."""
    if missing := [name for name in SIGNOFF if not environ.get(name)]:
        raise SpiceError(f"sign-off did not set {', '.join(missing)}")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {environ['SIGNOFF_TEMP']!r} "
                         f"is not a number") from None
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"sign-off's {path} is missing")
    return Setup(environ["SIGNOFF_CORNER"], vdd, temp, (f".include {header}",), (netlist,),
                 Path(environ["SIGNOFF_DIR"]))


def own(process, vdd, temp, netlists, folder):
    """A setup of our own at any process of the kit, as sign-off's header writes it: the combined models'
    section for the process, the temperature and vdd as a parameter."""
    if process not in PROCESSES:
        raise SpiceError(f"no process {process!r} in the combined models, only {', '.join(PROCESSES)}")
    if not MODELS.is_file():
        raise SpiceError(f"the kit's models {MODELS} are missing")
    netlists = tuple(Path(path).resolve() for path in netlists)
    for path in netlists:
        if not path.is_file():
            raise SpiceError(f"no netlist {path}")
    corner = f"{process}_{temp:g}C_{vdd:g}V"
    return Setup(corner, vdd, temp, (f".lib {MODELS} {process}", f".temp {temp:g}", f".param vdd={vdd:g}"),
                 netlists, Path(folder))


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: can't be read ({error.strerror})") from None


def ports(path, cell):
    """The pins of cell's subcircuit in path, in order."""
    for line in read(path).splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return tuple(fields[2:])
    raise SpiceError(f"{path} has no subcircuit {cell}")


def subckt_body(lines, cell):
    """(index, words) of each line with words inside cell's subcircuit, from a list of netlist lines."""
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            yield index, words


def cell_ports(setup, cell):
    """The pins of cell's subcircuit from the first of the setup's netlists that holds it."""
    for path in setup.netlists:
        try:
            return ports(path, cell)
        except SpiceError:
            continue
    raise SpiceError(f"no subcircuit {cell} in {', '.join(map(str, setup.netlists)) or 'no netlist'}")


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple             # drain, gate, source, bulk
    model: str
    length: str
    width: float             # um, of each finger
    fingers: int = 1         # m

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model.lower() else "nfet"


@dataclass(frozen=True)
class Schematic:
    cell: str
    ports: tuple
    devices: dict            # {name: Device}, in the CDL's order


def read_schematic(path, cell):
    """A cell's CDL: its pins and its M devices, each with W and L, and m if it has fingers."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}[ \t]([^\n]*)$(.*?)^\.ends", read(path))
    if not body:
        raise SpiceError(f"{path}: no .SUBCKT {cell}")
    devices = {}
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if words[0][0] not in "Mm" or len(words) < 6 or not {"w", "l"} <= set(sizes):
            raise SpiceError(f"{path}: {words[0]} is not a device line with W and L")
        try:
            width = float(sizes["w"])
        except ValueError:
            raise SpiceError(f"{path}: {words[0]} has no readable W") from None
        fingers = sizes.get("m", "1")
        if not re.fullmatch(r"[0-9]+", fingers) or int(fingers) < 1:
            raise SpiceError(f"{path}: {words[0]} has m={fingers}, which is no whole number of fingers")
        if words[0] in devices:
            raise SpiceError(f"{path}: {words[0]} is given twice")
        devices[words[0]] = Device(words[0], tuple(words[1:5]), words[5], sizes["l"], width, int(fingers))
    return Schematic(cell, tuple(body[1].split()), devices)


def device(name, nodes, model, width, length, fingers=1):
    """A CDL device as an X instance of the kit's subcircuit, W in um for each of its fingers, with junction
    estimates for each finger."""
    area, perimeter = width * JUNCTION, 2 * (width + JUNCTION)
    line = (f"X{name} {' '.join(nodes)} {model} W={width:g} L={length} "
            f"AD={area:.6g} AS={area:.6g} PD={perimeter:.6g} PS={perimeter:.6g}")
    return f"{line} m={fingers}" if fingers > 1 else line


def subckt(schematic, widths=None, name=None):
    """The schematic as an ngspice subcircuit (named name, default the cell's): each device an X instance
    of the kit's subcircuit, widths in um overridden from {device: W}, with junctions."""
    widths = widths or {}
    if missing := sorted(set(widths) - set(schematic.devices)):
        raise SpiceError(f"{schematic.cell}: no device {', '.join(missing)}")
    name = name or schematic.cell
    lines = [f".SUBCKT {name} {' '.join(schematic.ports)}"]
    for each in schematic.devices.values():
        width = float(widths.get(each.name, each.width))
        if width < LEAST_WIDTH:
            raise SpiceError(f"{each.name}: W = {width:g} um is below the models' least width {LEAST_WIDTH} um")
        lines.append(device(each.name, each.nodes, each.model, width, each.length, each.fingers))
    lines.append(f".ENDS {name}")
    return "\n".join(lines)


def control(*commands):
    """A control block that runs on one thread and writes tables with one time column and a header."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            *commands, ".endc"]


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
