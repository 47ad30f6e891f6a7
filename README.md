# ITASC

ITASC is a static DCVS (differential cascode voltage-switch) standard-cell library for the SkyWater SKY130
process (sky130A). Each logic cell takes its inputs as complementary pairs and gives its outputs as pairs,
on a row of 3.33 um with its own site, `itasc_unit` (0.48 by 3.33 um). An 8-bit carry look-ahead adder,
placed and routed with OpenROAD, is the library's proof block.

## Build and test

On a fresh machine, from the repository's root:

```
make         # Python environment in build/venv, then every cell's GDS and LEF in build/
make test    # pytest, then sign-off
```

`build/venv/bin/python -m itasc.template` prints the row template as the rule table now sets it (rails,
well and implant edges, implant bands, met1 tracks and the tap distance D for OpenROAD's `tapcell
-distance`). `make lef` copies the LEF just built over the committed files in `lef/`, which sign-off
compares with a fresh build.

Sign-off runs the margin benches (`flip`, `quiescent` and `skew`) on the extracted cells as command benches
of `python3 -m itasc.margin`. `make margin` runs them again at each corner with `signoff sim`, together with
the `chain` bench, which has no row and so is left out of `signoff run`, and the quiescent current at ff.
It takes about six minutes and writes its output under `build/margin/`, from which `doc/margin.rst` takes
its figures.

`make sizing` sweeps the sizes of the xor2, the ao21 and the s2d on their extracted netlists (tree device,
pull-ups and output inverters, or the s2d's stages), one point a core, and `build/venv/bin/python -m
itasc.sizing --choose build/sizing` picks each cell's point from the sweep's tables. It is run on demand,
not in CI, and took 68 minutes on seven cores (run Z2 in `doc/margin.rst`).

## Tools

The build needs Python 3.11 or newer with `venv`, and the packages in `requirements.txt` (gdstk, numpy,
klayout and pytest), which `make` installs. The kit is read from `$PDK_ROOT` (default `/opt/pdk`).

Sign-off is the machine's `signoff` command, which the project needs along with Magic, Netgen, KLayout,
ngspice and OpenROAD (the tests run its `tapcell` on our rows, reading the sky130hs platform's technology
LEF under `$FLOW_HOME`, default `/opt/orfs/flow`). The last step of `make test` is `signoff run
signoff/itasc.toml` itself, and its exit status decides the step: it exits 0 on SIGNOFF PASS and on SIGNOFF
OPEN, 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR. Only a last line of SIGNOFF PASS is signed off. Until the
library is complete, everything that is not met yet has a row in `signoff/pending`, and sign-off says
SIGNOFF OPEN. `.ci/run` prints that list and each step's time beside its budget.

## Layout of the repository

| path | contents |
|---|---|
| `itasc/rules.py` | layers and design rules, each with its rule's name in the kit's deck |
| `itasc/template.py` | the row template computed from the rules: tracks, rails, well and implant edges, tap pitch |
| `itasc/placer.py` | the placer, which draws every logic cell from its CDL and placement file |
| `itasc/cells.py` | the list of cells, and the tap's own generator |
| `itasc/pins.py` | pin access points and complementary pairs read from a cell's LEF (`python -m itasc.pins` prints their counts) |
| `itasc/lef.py`, `itasc/record.py`, `itasc/build.py` | LEF written from the drawn GDS and each cell's record, and the build |
| `itasc/latchup.py` | OpenROAD's tap placement on our rows, and the worst latch-up distance in it |
| `cells/` | CDL schematics, written apart from the layout, and each cell's `CELL.toml`: its record (LEF class, signal pins, complementary pairs) and, for a logic cell, its placement |
| `lef/` | generated LEF, committed |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `itasc/margin.py` | the margin benches for sign-off: flip and quiescent current of the DCVS cells (`itasc/dcvs.py`), the s2d's skew (`itasc/skew.py`) and the in-context chain (`itasc/chain.py`) |
| `itasc/lone.py` | the lone cell's worst delay, energy a transition and leakage, at the sky130hs Liberty's slew and load |
| `itasc/sizing.py` | the sizing sweep on extracted cells and its choice rule (`make sizing`) |
| `itasc/kitlib.py`, `itasc/resistance.py` | the kit's hs cells read from their Liberty, and the extracted resistance of a DCVS cell's connections |
| `itasc/flip.py`, `itasc/spice.py` | crossings, settling and worst-of read from ngspice's tables, and the decks' models, netlists and runs |
| `benches/` | schematic studies run on demand outside CI: the pull-up sweeps of the DCVS cells and the s2d's skew sweep, on the same measuring code |
| `tests/` | pytest, with planted faults for sign-off in `tests/faults/` |
