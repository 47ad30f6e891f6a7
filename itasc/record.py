"""A cell's record in cells/CELL.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"

# LEF's core classes
CLASSES = ("CORE", "CORE FEEDTHRU", "CORE TIEHIGH", "CORE TIELOW", "CORE SPACER", "CORE ANTENNACELL", "CORE WELLTAP")
KEYS = {"class"}


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    path: Path
    lef_class: str


def read(path):
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML ({error})") from None

    cell = data.get("cell")
    if not isinstance(cell, dict):
        raise RecordError(f"{path}: no [cell] table")
    if unknown := sorted(set(cell) - KEYS):
        raise RecordError(f"{path}: unknown key {', '.join(unknown)} in [cell]")
    if "class" not in cell:
        raise RecordError(f"{path}: [cell] gives no class")
    if cell["class"] not in CLASSES:
        raise RecordError(f"{path}: class {cell['class']!r} is none of {', '.join(CLASSES)}")
    return Record(path, cell["class"])


def load(name, folder=CELLS):
    return read(Path(folder) / f"{name}.toml")
