"""The quiescent bench on the extracted xor2 and ao21 at the corner of the specification's fs rows."""

import tomllib

from itasc import margin, spice

from conftest import ROOT, figures

LIMITS = ROOT / "signoff" / "itasc.limits.toml"
ROWS = {"itasc_dcvs_xor2_1": "quiescent_xor2_fs", "itasc_dcvs_ao21_1": "quiescent_ao21_fs"}


def locked(name):
    """(row, corner) of a quiescent row in the locked limits, which has exactly one corner."""
    spec = tomllib.loads(LIMITS.read_text())
    found = [row for row in spec["spec"] if row["name"] == name]
    assert len(found) == 1, f"{LIMITS} holds {len(found)} rows named {name}"
    row = found[0]
    corners = [corner for corner in spec["corner"] if corner["name"] in row["corners"]]
    assert len(corners) == 1 and row["unit"] == "nA", row
    return row, corners[0]


def test_each_cell_draws_at_most_its_rows_limit_at_every_temperature(extracted_dcvs, tmp_path):
    rows = {cell: locked(name) for cell, name in ROWS.items()}
    (corner,) = {corner["name"]: corner for _, corner in rows.values()}.values()
    (temps,) = {tuple(row["at"]["temp"]) for row, _ in rows.values()}

    over, measured = [], 0
    for temp in temps:
        setup = spice.own(corner["process"], corner["vdd"], temp, list(extracted_dcvs.values()),
                          tmp_path / f"{temp:g}")
        printed = []
        margin.quiescent_bench(setup, list(ROWS), out=printed.append)
        found = figures("\n".join(printed))
        for cell, (row, _) in rows.items():
            current = float(found[f"{cell.removeprefix('itasc_')}_na"])
            measured += 1
            if current > row["max"]:
                over.append(f"{cell} {current:g} nA at {corner['name']}, {temp:g} C, over {row['max']:g} nA")
    assert measured == len(rows) * len(temps)
    assert not over, "; ".join(over)
