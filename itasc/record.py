"""A cell's record in cells/CELL.toml: its LEF class, signal pins and complementary pairs."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"

# LEF's core classes
CLASSES = ("CORE", "CORE FEEDTHRU", "CORE TIEHIGH", "CORE TIELOW", "CORE SPACER", "CORE ANTENNACELL", "CORE WELLTAP")
KEYS = {"class", "pins", "pairs"}


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    path: Path
    lef_class: str
    pins: tuple = ()
    pairs: tuple = ()


def _names(value, path, what):
    if not isinstance(value, list) or not all(isinstance(name, str) and name for name in value):
        raise RecordError(f"{path}: {what} must be a list of pin names")
    if len(set(value)) != len(value):
        raise RecordError(f"{path}: {what} names a pin twice")
    return tuple(value)


def read_toml(path, error, missing):
    """The tables of a cell's TOML file, or the error class raised with the file's name."""
    try:
        with Path(path).open("rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML ({problem})") from None


def read(path):
    path = Path(path)
    data = read_toml(path, RecordError, "no such record")

    cell = data.get("cell")
    if not isinstance(cell, dict):
        raise RecordError(f"{path}: no [cell] table")
    if unknown := sorted(set(cell) - KEYS):
        raise RecordError(f"{path}: unknown key {', '.join(unknown)} in [cell]")
    if "class" not in cell:
        raise RecordError(f"{path}: [cell] gives no class")
    if cell["class"] not in CLASSES:
        raise RecordError(f"{path}: class {cell['class']!r} is none of {', '.join(CLASSES)}")

    pins = _names(cell.get("pins", []), path, "pins")
    pairs = []
    for pair in cell.get("pairs", []):
        pair = _names(pair, path, "a pair")
        if len(pair) != 2:
            raise RecordError(f"{path}: a pair must name two pins, not {list(pair)}")
        if missing := [name for name in pair if name not in pins]:
            raise RecordError(f"{path}: pair {list(pair)} names {missing[0]}, which is not in pins")
        pairs.append(pair)
    return Record(path, cell["class"], pins, tuple(pairs))


def load(name, folder=CELLS):
    return read(Path(folder) / f"{name}.toml")
