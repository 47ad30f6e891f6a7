DCVS margin
===========

A DCVS cell resolves its output pair by a fight: the nfet tree pulls one pair node down while the
cross-coupled pull-up on that node still holds it up. The margin benches measure how long that takes at
the skewed corners, how much current a resolved cell still draws, how far apart the s2d's two outputs
switch, and how a cell behaves when a real, skewed pair drives it. Every bench runs on the netlist that
``signoff extract`` writes, with wire resistance, and every figure below is for the sizes drawn today
(0.84 um trees and pull-ups, output inverters of n 0.74 and p 0.84 um, the s2d as in ``doc/cells.rst``).

The benches are command benches of ``python3 -m itasc.margin`` in ``signoff/itasc.toml``. Sign-off runs
``flip``, ``quiescent`` and ``skew`` in every ``signoff run``, at the corners and temperatures of their
rows, and passes the models, the temperature and the extracted netlists in its environment. ``chain`` has
no row, so ``signoff run`` leaves it out, and ``make margin`` runs it with ``signoff sim``. The same
command runs a bench on its own at any process of the kit, for example
``python3 -m itasc.margin quiescent itasc_dcvs_xor2_1 --process ff --vdd 1.62 --temp 125``.

Runs
----

The figures come from two runs on 2026-12-20, both on the cells of commit ``23ad02f``, which later
commits have not changed.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Run
     - Command
     - Figures
   * - S1
     - ``make signoff`` (``signoff run signoff/itasc.toml``) on the tree of commit ``23ad02f``
     - flip at sf and fs, quiescent current at sf, the s2d's skew on the extracted cell
   * - M1
     - ``make margin`` with the code of commit ``2dbf1bf``
     - all of S1 again (equal to the last digit), quiescent current at fs and ff, the s2d's skew on its
       schematic, the chain at tt and ss

How the benches work
--------------------

**flip** puts one copy of each DCVS cell in the deck for every transition that flips X: each input
switching, on both edges, under every state of the other inputs (8 for the xor2, 10 of 24 for the ao21).
Each copy has its own supply, mirrored 50 ps ramps (0 to 100%) on the switching pair and 5 fF on each
output. The transient starts from the operating point, holds the inputs 0.1 ns and runs 1.5 ns past the
ramp at a largest step of 2 ps. ``itasc/flip.py`` reads each copy's table and takes the time from the
pair's crossing until both outputs have entered the 10% band round their final rails for good. The
figure is the worst copy of the cell. A copy whose outputs end outside their bands leaves its cell with
no figure, only a ``note:`` naming the transition, so the row fails.

**quiescent** holds a copy of each cell in every legal input state and prints the largest supply current
(VPWR and VPB together) at the DC operating point. The operating point is used because the stack's inner
nodes settle through leakage for about 100 ns after an edge (DR9).

**skew** ramps the s2d's A up and down (50 ps, 0 to 100%) with 5 fF on X and X_N and prints the larger
difference between their 50% crossings.

**chain** places three cells in a link: a driver, the cell under test and a next cell of the same kind,
whose outputs carry 5 fF. The driver is an extracted xor2 (A ramped, B held low, so X follows A), the s2d,
or a mirrored 50 ps ramp pair, which stands for the lone cell. The cell under test goes through every
transition that flips it, and its pair drives the next cell's A (xor2) or C (ao21, with G low and P high,
as in a carry chain). A pair counts as switched when its later rail crosses 50%, so the delay runs from the
later input rail to the later output rail, and the delays of a chain's stages add up to the chain's. The
bench prints the worst delay and the worst skew the cell hands on, for each driver.

Flip
----

Run S1. The limit is 600 ps at sf and at fs, at both temperatures, and the stretch row asks for 400 ps at
sf.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Cell
     - sf, -40 C (ps)
     - sf, 125 C (ps)
     - fs, -40 C (ps)
     - fs, 125 C (ps)
     - Worst transition at fs, 125 C
   * - ``itasc_dcvs_xor2_1``
     - 368.33
     - 388.44
     - 420.36
     - 505.71
     - B falls, A = 1
   * - ``itasc_dcvs_ao21_1``
     - 328.05
     - 342.11
     - 367.58
     - 438.80
     - C rises, G = 0, P = 1

Every binding row passes, and both cells meet the 400 ps stretch row at sf, the xor2 by 12 ps. At fs the
nfets are slow and the pfets fast, so the tree loses more of its fight and the xor2 takes 30% longer than
at sf (DR22). B switching is the xor2's slowest input at all four points, as the B devices stand at the
foot of the tree below the A devices. The schematic sweep gave 255.2 ps for the xor2 at sf and
125 C (``doc/cells.rst``), so the extracted cell is 52% slower, more than the 35% of the review's held-out
run with a C-only netlist, as the resistance of the supply contacts and jumpers adds to it (DR26).

Quiescent current
-----------------

The row binds at sf, at both temperatures, to 100 nA. The fs and ff figures are reported only.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cell
     - sf, -40 C (nA)
     - sf, 125 C (nA)
     - fs, -40 C (nA)
     - fs, 125 C (nA)
     - ff, -40 C (nA)
     - ff, 125 C (nA)
   * - ``itasc_dcvs_xor2_1``
     - 0.01243
     - 9.173
     - 0.0303
     - 119.4
     - 0.0379
     - 159.5
   * - ``itasc_dcvs_ao21_1``
     - 0.01125
     - 9.084
     - 0.02925
     - 119.3
     - 0.03673
     - 159.4

The sf figures are from S1 and the others from M1. The ff figures are at 1.62 V, the voltage of the
margin rows, with the combined models' ff section loaded as sign-off loads the others. Both rows pass at
sf. At 125 C the current is the off pfets' subthreshold leakage, which is why it grows from sf through fs
to ff with the pfet's speed and is nearly the same in both cells. Our own setup loads the models as
sign-off does: run at sf and 125 C on 2026-12-20, it gave the xor2's flip as 388.44 ps, the figure of S1.

The s2d's skew
--------------

Extracted figures from S1, schematic figures from M1 (``signoff sim ... skew --schematic``, whose
netlist has no junction areas) and from the schematic sweep in ``doc/cells.rst``, which adds junction
estimates. Delays run from A at 50% to each output at 50%.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Netlist
     - tt, 25 C, 1.80 V (ps)
     - ss, 100 C, 1.60 V (ps)
     - Worst edge
   * - extracted, RC
     - 30.78
     - 48.28
     - A falls at both
   * - schematic, no junctions
     - 17.19
     - 23.92
     - A rises at tt, A falls at ss
   * - schematic with junctions (sweep)
     - 19.1
     - 26.4
     - A falls at ss

On the extracted cell the A-to-X and A-to-X_N delays are 109.17 and 85.30 ps with A rising and 129.25
and 98.47 ps with A falling at tt, and 154.46 and 136.28, 185.72 and 137.45 ps at ss. X, behind the
first stage, is always the later output. The gap is widest on a falling A, where the first stage's output
rises through its 0.42 um pfet. The stretch row (30 ps) is missed at both corners
and stands in ``signoff/pending`` as ``own:spec:skew_s2d`` until the s2d is sized on its extracted
netlist.

Chain
-----

Run M1. Each figure is the worst over the cell's transitions that flip it.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell, corner
     - Driver
     - Skew into the cell (ps)
     - Delay (ps)
     - Skew handed on (ps)
     - Delay against the lone cell
   * - xor2, tt
     - xor2
     - 68.5
     - 212.70
     - 105.50
     - -26%
   * - xor2, tt
     - s2d
     - 43.0
     - 293.71
     - 116.19
     - +3%
   * - xor2, tt
     - mirrored ramps (lone cell)
     - 0
     - 286.31
     - 116.52
     -
   * - ao21, tt
     - xor2
     - 68.4
     - 176.05
     - 101.14
     - -27%
   * - ao21, tt
     - s2d
     - 43.2
     - 249.35
     - 108.05
     - +4%
   * - ao21, tt
     - mirrored ramps (lone cell)
     - 0
     - 240.51
     - 108.23
     -
   * - xor2, ss 100 C
     - xor2
     - 99.9
     - 376.49
     - 159.18
     - -23%
   * - xor2, ss 100 C
     - s2d
     - 62.4
     - 504.13
     - 173.09
     - +3%
   * - xor2, ss 100 C
     - mirrored ramps (lone cell)
     - 0
     - 489.94
     - 173.73
     -
   * - ao21, ss 100 C
     - xor2
     - 100.2
     - 313.72
     - 154.59
     - -24%
   * - ao21, ss 100 C
     - s2d
     - 62.6
     - 424.92
     - 163.52
     - +3%
   * - ao21, ss 100 C
     - mirrored ramps (lone cell)
     - 0
     - 412.42
     - 164.39
     -

The skews into the cell come from the bench's notes, which ``make margin`` keeps beside the figures.
Every DCVS output pair leaves its cell 100 to 175 ps skewed. The rising rail comes first, because the
falling pair node is pulled down by the tree and its inverter then drives the output up, while the other
node rises only through a pull-up. A one-off read of the ss run's tables, not kept, found the rising rail
first in all 36 links driven by the xor2 or the s2d, and found the s2d's X later whichever way it moved.

A DCVS tree is switched by the rising rail of its input, so after an xor2 the cell starts well before the
later, falling rail reaches 50%, and by our measure it is about a quarter faster than the lone cell. After
the s2d, whose pair is 43 ps apart at tt, the cell is 3 to 4% slower than the lone cell. The review (DR8)
found an xor2 after an xor2 33% slower in a schematic run, and we have not found out which reference it
measured from. Our figures add up along a chain, and the block's extracted run is still where the effect
of skew on the adder is measured.

Cross-checks
------------

``tests/test_flip_crosscheck.py`` extracts the xor2 with ``signoff extract`` and runs the flip bench at
sf and 125 C with a second transient in the same deck, at a largest step of 0.5 ps, measured by ngspice's
own meas statements (the pair's crossing, and each output's last crossing of its band's edge). The test
holds every transition to 2%, which catches a factor of 2 or a swapped edge. A run of the test's deck on
2026-12-20 the two methods gave 388.44 and 388.43 ps for the worst transition, and no transition differed
by more than 0.02 ps. The schematic sweeps make the same comparison on every run (``doc/cells.rst``). For
the skew bench, a one-off run on 2026-12-20, not kept, measured the extracted s2d at 2, 1 and 0.5 ps steps
with meas statements beside the bench's own reading, and no delay or skew moved by more than 0.02 ps.

Time
----

In a CI run of ``.ci/run`` on a clean clone of commit ``935c9f3``, pinned to two cores on 2026-12-20,
sign-off took 69 s, of which the spec check took 60 s, against 28 s for the whole of sign-off in the
same kind of run on commit ``aac7beb``, before the benches. The flip bench is the bulk, at about 20 s of
one core for each corner and temperature. ``tests/test_flip_crosscheck.py`` adds about 35 s to pytest
(57 s against 20 s). ``make margin`` took 5 min 6 s on all eight cores of this machine, most of it in
the chain bench.
