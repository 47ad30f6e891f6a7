DCVS margin
===========

A DCVS cell resolves its output pair by a fight: the nfet tree pulls one pair node down while the
cross-coupled pull-up on that node still holds it up. The margin benches measure how long that takes at
the skewed corners, how much current a resolved cell still draws, how far apart the s2d's two outputs
switch, and how a cell behaves when a real, skewed pair drives it. Every bench runs on the netlist that
``signoff extract`` writes, with wire resistance. The pull-ups of the xor2 and the ao21 stand in their own
p-row chain (commit ``17debbb``), and every figure below is for the sizes the sizing sweep chose on the
extracted netlists (commit ``e4c63d1``, see Sizing) unless it names the old sizes. Both cells now take
the same sizes:

.. list-table::
   :header-rows: 1
   :widths: 22 26 18 17 17

   * - Cell
     - Tree
     - Pull-ups (um)
     - Output nfets (um)
     - Output pfets (um)
   * - ``itasc_dcvs_xor2_1``
     - ``nfet_01v8_lvt``, 0.84 um
     - 0.64
     - 0.52
     - 0.64
   * - ``itasc_dcvs_ao21_1``
     - ``nfet_01v8_lvt``, 0.84 um
     - 0.64
     - 0.52
     - 0.64

The s2d has a first stage of n 0.52 and p 0.84 um, a pass gate of 0.42 um and output inverters of n 0.84
and p 1.0 um (``doc/cells.rst``). The old sizes were svt trees of 0.84 um, 0.84 um pull-ups and output
inverters of n 0.74 and p 0.84 um, and for the s2d 0.42 um in the first stage and the pass gate and output
inverters of n 1.10 and p 0.96 um.

The benches are command benches of ``python3 -m itasc.margin`` in ``signoff/itasc.toml``. Sign-off runs
``flip``, ``quiescent`` and ``skew`` in every ``signoff run``, at the corners and temperatures of their
rows, and passes the models, the temperature and the extracted netlists in its environment. ``chain`` has
no row, so ``signoff run`` leaves it out, and ``make margin`` runs it with ``signoff sim``. The same
command runs a bench on its own at any process of the kit, for example
``python3 -m itasc.margin quiescent itasc_dcvs_xor2_1 --process ff --vdd 1.62 --temp 125``. The sizing
sweep runs the same bench code on its own in this way, together with the ``lone`` and ``leakage``
benches, and ``lone_s2d`` gives the s2d's delay at the lone bench's slew and load.

Runs
----

The figures come from seven runs on 2026-12-20. Z2, S3, M3, L2 and C2 ran on the sizes of commit
``e4c63d1``, and L1 on earlier trees for the old sizes and the s2d, which has not changed since.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Figures
   * - Z2
     - ``make sizing SIZING="--workers 7 --out build/sizing"`` on the tree of commit ``e4c63d1``
     - every point of the sizing sweep (``build/sizing/xor2.csv``, ``ao21.csv`` and ``s2d.csv``, and
       ``doc/sizing_points.rst``), the old sizes among them (point 32 of the xor2 and of the ao21,
       point 7 of the s2d)
   * - S3
     - ``make signoff`` (``signoff run signoff/itasc.toml``) on the tree of commit ``e4c63d1``
     - flip and quiescent current at sf and fs, the s2d's skew on the extracted cell, the planted faults
   * - M3
     - ``make margin`` on the cells of commit ``e4c63d1``
     - all of S3 again (equal to the last digit), quiescent current at ff, the s2d's skew on its
       schematic, the chain at tt and ss
   * - L2
     - ``python3 -m itasc.margin lone`` and ``leakage`` with ``--process tt --vdd 1.8 --temp 25`` on
       M3's extracted netlists
     - the lone delay, energy and leakage of the chosen sizes
   * - L1
     - ``python3 -m itasc.margin lone``, ``lone_s2d`` and ``leakage`` as in L2, on the cells extracted
       from the trees of commits ``17debbb`` (the old sizes) and ``4ed55d5`` (the s2d)
     - the lone delay, energy and leakage of the old sizes, and the s2d's lone delay
   * - K1
     - ``build/venv/bin/python -m itasc.kitlib``, which reads the sky130hs platform's tt Liberty
     - the kit's ``xor2_1``, ``a21o_1`` and ``buf_1``, alone and followed by ``inv_1``, at the lone
       bench's slew and load
   * - C2
     - ``build/venv/bin/python -m pytest -q -s tests/test_lone_crosscheck.py`` on the tree of commit
       ``e4c63d1``
     - the lone bench against ngspice's meas statements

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
or a mirrored 50 ps ramp pair, which stands for an ideal driver. The cell under test goes through every
transition that flips it, and its pair drives the next cell's A (xor2) or C (ao21, with G low and P high,
as in a carry chain). The sizing sweep also uses an ao21 as the driver (C ramped, G low, P high), which
feeds only the cell's C, as a carry does. A pair counts as switched when its later rail crosses 50%, so
the delay runs from the later input rail to the later output rail, and the delays of a chain's stages add
up to the chain's. The bench prints the worst delay and the worst skew the cell hands on, for each driver.

Flip
----

Runs S3 and M3. The limit is 600 ps at sf and at fs, at both temperatures, and the stretch row asks for
400 ps at sf.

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
     - 386.00
     - 369.12
     - 371.41
     - 413.66
     - B rises, A = 1
   * - ``itasc_dcvs_ao21_1``
     - 330.13
     - 322.26
     - 324.32
     - 364.26
     - C rises, G = 0, P = 1

Every binding row passes, and both cells meet the 400 ps stretch row at sf, the xor2 by 14.00 ps and the
ao21 by 69.87 ps. At sf both cells are slower at -40 C than at 125 C. At fs the nfets are slow and the
pfets fast, so at 125 C the tree loses more of its fight, and the xor2 takes 12% and the ao21 13% longer
than at sf (DR22). At -40 C fs is the faster corner, by 4% for the xor2 and 2% for the ao21. B switching
is the xor2's slowest input at all four points (B rises, A = 1), as the B devices stand at the foot of
the tree below the A devices. The ao21 is slowest with C switching while G = 0 and P = 1, the carry
path, with C falling at -40 C and C rising at 125 C, at both corners.

There is no schematic figure at the chosen sizes. At the old sizes the schematic sweep gave 255.2 ps for
the xor2 at sf and 125 C (``doc/cells.rst``), and the extracted cell on the new layout 390.16 ps (Z2,
point 32), 53% slower. That is more than the 35% of the review's held-out run with a C-only netlist, as
the resistance of the supply contacts and jumpers adds to it (DR26).

Quiescent current
-----------------

The rows bind at sf and at fs, at both temperatures, to 100 nA. The ff figures are reported only.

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
     - 0.01302
     - 6.475
     - 0.02692
     - 83.55
     - 0.02435
     - 88.01
   * - ``itasc_dcvs_ao21_1``
     - 0.01164
     - 5.868
     - 0.02576
     - 83.5
     - 0.02298
     - 87.43

The sf and fs figures are from S3 and M3, which agree, and the ff figures from M3. The ff figures are at
1.62 V, the voltage of the margin rows, with the combined models' ff section loaded as sign-off loads the
others. Every row passes, and fs at 125 C is where they bind, with 16.45 nA to spare for the xor2 and
16.5 nA for the ao21. At 125 C the current is the off pfets' subthreshold leakage, which is why it grows
from sf through fs to ff with the pfet's speed. In every resolved state one pull-up and one output pfet
are off with the whole supply across them. At fs and 125 C a ``pfet_01v8`` leaks more the wider it is,
wider model bins included. A one-off operating point of lone devices held off with 1.62 V across them,
on 2026-12-20 and not kept, gave 18.1, 28.7, 41.7, 51.3, 59.7 and 71.3 nA at 0.42, 0.52, 0.64, 0.74,
0.84 and 1.0 um. Both cells take 0.64 um for every pfet, and with either the pull-ups or the output
pfets at 0.84 um a cell draws 101.4 to 101.6 nA (Z2). The sizing sweep holds the fs figure to 90 nA (see
Sizing). Note that ``make margin`` judges each row at every corner it runs,
so its output lists the xor2's stretch flip row as missed at fs (413.66 ps). Sign-off judges that row
only at sf.

The s2d's skew
--------------

Extracted figures from S3 and M3, schematic figures from M3 (``signoff sim ... skew --schematic``, whose
netlist has no junction areas), and the old sizes from the sweep. Delays run from A at 50% to each output
at 50%.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Netlist
     - tt, 25 C, 1.80 V (ps)
     - ss, 100 C, 1.60 V (ps)
     - Worst edge
   * - extracted, RC
     - 6.86
     - 10.12
     - A rises at both
   * - schematic, no junctions
     - 7.18
     - 7.22
     - A rises at tt, A falls at ss
   * - extracted, RC, old sizes (Z2, point 7)
     - 30.78
     - 48.28
     - A falls at both

On the extracted cell the A-to-X and A-to-X_N delays are 97.78 and 90.92 ps with A rising and 92.21 and
92.40 ps with A falling at tt, and 133.73 and 143.85, 126.29 and 129.18 ps at ss. Neither output is always
the later one now. X is later on a rising A at tt, and X_N on a rising A at ss and on a falling A at both
corners. At the old sizes the skew was worst on a falling A, where the first stage's output rises through
its pfet to drive X, and that pfet was 0.42 um. The chosen first stage has an 0.84 um pfet. The stretch row
(30 ps) is met at both corners, and its row in ``signoff/pending`` was removed with the new sizes. With
junction estimates, the schematic sweep in ``doc/cells.rst`` gave 19.1 ps at tt and 26.4 ps at ss for the
old sizes.

Chain
-----

Run M3. Each figure is the worst over the cell's transitions that flip it, and the last column sets the
delay against the same cell after mirrored ramps.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell, corner
     - Driver
     - Skew into the cell (ps)
     - Delay (ps)
     - Skew handed on (ps)
     - Delay against mirrored ramps
   * - xor2, tt
     - xor2
     - 75.10
     - 177.83
     - 122.26
     - -32%
   * - xor2, tt
     - s2d
     - 11.76
     - 263.24
     - 138.55
     - +1%
   * - xor2, tt
     - mirrored ramps
     - 0
     - 259.67
     - 138.34
     -
   * - ao21, tt
     - xor2
     - 75.94
     - 143.80
     - 114.54
     - -33%
   * - ao21, tt
     - s2d
     - 12.26
     - 218.28
     - 117.78
     - +2%
   * - ao21, tt
     - mirrored ramps
     - 0
     - 213.75
     - 117.58
     -
   * - xor2, ss 100 C
     - xor2
     - 112.41
     - 274.97
     - 181.66
     - -30%
   * - xor2, ss 100 C
     - s2d
     - 17.95
     - 389.25
     - 202.86
     - -1%
   * - xor2, ss 100 C
     - mirrored ramps
     - 0
     - 394.05
     - 205.15
     -
   * - ao21, ss 100 C
     - xor2
     - 113.47
     - 225.97
     - 167.41
     - -31%
   * - ao21, ss 100 C
     - s2d
     - 17.89
     - 325.69
     - 177.30
     - -1%
   * - ao21, ss 100 C
     - mirrored ramps
     - 0
     - 328.16
     - 176.89
     -

The skews into the cell come from the bench's notes, which ``make margin`` keeps beside the figures.
Every DCVS output pair leaves its cell 114 to 206 ps skewed. The rising rail comes first, because the
falling pair node is pulled down by the tree and its inverter then drives the output up, while the other
node rises only through a pull-up. A read of M3's ss tables (``build/signoff/itasc.sim.chain``) found the
rising rail first at the output of all 36 links driven by the xor2 or the s2d, and in the pair that each
of those drivers handed in.

A DCVS tree is switched by the rising rail of its input, so after an xor2 the cell starts well before the
later, falling rail reaches 50%, and by our measure it is 30 to 33% faster than after mirrored ramps. After
the s2d, whose pair is 12 to 18 ps apart, the cell is within 2.1% of its delay after mirrored ramps, 1 to
2% slower at tt and 1% faster at ss. The review (DR8) found an xor2 after an xor2 33% slower in a
schematic run, and we have not found out which reference it measured from. Our figures add up along a
chain, and the block's extracted run is still where the effect of skew on the adder is measured.

The sizing sweep's in-context figure for the ao21 is after an ao21 driving its C, as a carry does, and is
120.32 ps at tt (Z2, point 64). In M3 an xor2 drives any of the ao21's input pairs, and the ao21 takes
143.80 ps. For the xor2 both runs drive it from an xor2 and give 177.83 ps.

Sizing
------

The first sizes came from schematic sweeps (``doc/cells.rst``), and the extracted cells were much slower
than their schematics (DR19). The sizing sweep chooses the sizes on the extracted netlists instead.
``make sizing`` runs ``python3 -m itasc.sizing`` over a grid of each cell's widths, one point a core, each
worker in its own copy of the project. For each point the sweep writes the widths (and for the tree, the
model) into the cell's CDL, rebuilds the cell and extracts it with ``signoff extract``. It then checks that
the extracted fets add up to the CDL's width for each model, which catches a device drawn with the wrong
model, and runs the benches on the netlist through our own setup, which loads the models as sign-off
does.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Cell
     - Devices
     - Grid
   * - xor2, ao21
     - tree, MN0 to MN5
     - ``nfet_01v8`` (svt) or ``nfet_01v8_lvt``, 0.84 um
   * - xor2, ao21
     - pull-ups, MP0 and MP1
     - 0.42, 0.52, 0.64, 0.84 and 1.0 um
   * - xor2, ao21
     - output nfets, MN6 and MN7
     - 0.52, 0.74 and 1.0 um
   * - xor2, ao21
     - output pfets, MP2 and MP3
     - 0.64, 0.84 and 1.0 um
   * - s2d
     - first stage, MN0 and MP0
     - n/p 0.42/0.42, 0.42/0.64, 0.42/0.84, 0.52/0.84 and 0.52/1.0 um
   * - s2d
     - pass gate, MN1 and MP1
     - 0.42, 0.52 and 0.64 um, both devices alike
   * - s2d
     - output nfets, MN2 and MN3
     - 0.84, 1.10 and 1.15 um
   * - s2d
     - output pfets, MP2 and MP3
     - 0.74, 0.84, 0.96 and 1.0 um

That makes 90 points for each DCVS cell and 180 for the s2d. Both output inverters of a cell always take
the same sizes. The s2d's output nfets stop at 1.15 um, where the npc round its gate contacts reaches
licon.4. Each point gives these figures:

.. list-table::
   :header-rows: 1
   :widths: 20 24 56

   * - Figure
     - Corner
     - How
   * - In-context delay
     - tt, 1.8 V, 25 C
     - The chain bench with the cell driven by and driving its own kind: an xor2 after an xor2, into the
       next xor2's A, and an ao21 after an ao21 whose X pair drives its C (G = 0, P = 1), into the next
       ao21's C, which is the carry path.
   * - Lone delay
     - tt
     - The ``lone`` bench, with mirrored ramps of 17.35 ps (20 to 80%, the first slew index of the
       ``sky130_fd_sc_hs`` Liberty) and 9.5 fF on each output. The worst time from the input pair's
       crossing to an output's last 50% crossing, over every arc and both outputs.
   * - Energy
     - tt
     - VDD times the charge drawn from VPWR from the ramp's start to the run's end, less the charge
       that the rising output's load keeps, in the lone bench's run. Mean over the arcs.
   * - Leakage
     - tt
     - The ``leakage`` bench, supply power at the operating point. Mean over the legal input states.
   * - Flip
     - sf and fs, 1.62 V, -40 and 125 C
     - The flip bench.
   * - Quiescent current
     - sf and fs, 1.62 V, 125 C
     - The quiescent bench.
   * - Skew and delay (s2d)
     - tt, and ss at 1.60 V and 100 C
     - The skew bench, its worst skew and its worst delay from A to either output.

The table of every point at the end also gives each DCVS point's extracted resistance, from
``itasc/resistance.py``: from a tree source to VGND, and between the farthest device terminals of each
jumpered inner node (a0 and a1, or m1 and m2) and of n1 and n2.

A DCVS point is eligible when each of its four flips is at most 480 ps, 80% of the row's limit, and its
quiescent current is at most 50 nA at sf and at most 90 nA at fs. The fs limit is a tenth under the
row's rather than half of it, because at fs the off pfets leak about 60 nA even at the grid's narrowest
pull-ups and output pfets. Of the eligible points, those within 3% of the least in-context
delay are close enough, and the one of least energy among them is chosen. An s2d point is eligible when
its skew is at most 30 ps at tt and at ss, the stretch row's limit, and the chosen one has the least worst
delay at tt. ``python3 -m itasc.sizing --choose build/sizing`` prints each choice and the table of points.

Chosen points
~~~~~~~~~~~~~

Run Z2. Of the 90 points 17 of the xor2 and 35 of the ao21 were eligible, and 51 of the s2d's 180. The
least eligible in-context delay was 177.83 ps for the xor2 (point 64) and 119.11 ps for the ao21
(point 67). Only point 64 of the xor2 came within 3%, and of the ao21 points 64, 67 and 70, of which
point 64 has the least energy. Both cells chose point 64. L2 gave the same lone delays, energies and
leakages as Z2 for point 64, and L1 as Z2 for point 32. The kit's column is a kit cell followed by
``inv_1`` for the second rail (K1). The kit cell drives 9.5 fF and the inverter's input, the inverter
drives 9.5 fF, and the delay is to the later rail. Its energy is the Liberty's internal energy, the mean
of the rising and the falling output, which leaves out the load as ours does.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - xor2
     - Old sizes (Z2, point 32)
     - Chosen (Z2, point 64)
     - ``xor2_1`` + ``inv_1`` (K1)
   * - Tree
     - svt
     - lvt
     -
   * - Pull-ups, output n, output p (um)
     - 0.84, 0.74, 0.84
     - 0.64, 0.52, 0.64
     -
   * - In-context delay (ps)
     - 213.42
     - 177.83
     -
   * - Lone delay (ps)
     - 315.45
     - 299.79
     - 292.09
   * - Energy (fJ)
     - 55.97
     - 43.19
     - 22.48
   * - Leakage at tt (nW)
     - 0.785
     - 0.424
     - 0.2332
   * - Flip at sf, -40 and 125 C (ps)
     - 367.69, 390.16
     - 386.00, 369.12
     -
   * - Flip at fs, -40 and 125 C (ps)
     - 425.18, 515.43
     - 371.41, 413.66
     -
   * - Quiescent at sf and fs, 125 C (nA)
     - 9.173, 119.4
     - 6.475, 83.55
     -

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - ao21
     - Old sizes (Z2, point 32)
     - Chosen (Z2, point 64)
     - ``a21o_1`` + ``inv_1`` (K1)
   * - Tree
     - svt
     - lvt
     -
   * - Pull-ups, output n, output p (um)
     - 0.84, 0.74, 0.84
     - 0.64, 0.52, 0.64
     -
   * - In-context delay (ps)
     - 135.43
     - 120.32
     -
   * - Lone delay (ps)
     - 272.55
     - 258.71
     - 234.74
   * - Energy (fJ)
     - 56.53
     - 43.33
     - 23.47
   * - Leakage at tt (nW)
     - 0.7766
     - 0.4101
     - 0.4225
   * - Flip at sf, -40 and 125 C (ps)
     - 316.23, 340.56
     - 330.13, 322.26
     -
   * - Flip at fs, -40 and 125 C (ps)
     - 366.01, 442.07
     - 324.32, 364.26
     -
   * - Quiescent at sf and fs, 125 C (nA)
     - 9.084, 119.4
     - 5.868, 83.5
     -

The chosen xor2 has 16.7% less in-context delay than the old sizes and 22.8% less energy, and the ao21
11.2% and 23.4% less. Neither old point would be eligible: both draw 119.4 nA at fs and 125 C, over the
row's 100 nA, and the old xor2's flip there (515.43 ps) is over 480 ps, though within the row's 600 ps.
Against the kit, the chosen xor2's lone delay is 2.6% longer than ``xor2_1`` with ``inv_1`` and the
ao21's 10.2% longer than ``a21o_1`` with ``inv_1``, at 1.92 and 1.85 times their energy. The xor2 leaks
1.8 times as much as ``xor2_1`` with ``inv_1``, and the ao21 3% less than ``a21o_1`` with ``inv_1``. At
the old sizes they were 8.0% and 16.1% longer, at 2.49 and 2.41 times the energy. For one rail alone the
kit's ``xor2_1`` takes 176.45 ps and ``a21o_1`` 151.09 ps (K1).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - s2d
     - Old sizes (Z2, point 7)
     - Chosen (Z2, point 112)
     - ``buf_1`` + ``inv_1`` (K1)
   * - First stage, n/p (um)
     - 0.42/0.42
     - 0.52/0.84
     -
   * - Pass gate, n/p (um)
     - 0.42/0.42
     - 0.42/0.42
     -
   * - Output n, output p (um)
     - 1.10, 0.96
     - 0.84, 1.0
     -
   * - Skew at tt and ss (ps)
     - 30.78, 48.28
     - 6.86, 10.12
     -
   * - Worst delay at tt and ss (ps)
     - 129.25, 185.72
     - 97.78, 143.85
     -
   * - Lone delay (ps, L1)
     - 139.80
     - 121.52
     - 163.02

The worst delays are the skew bench's (50 ps ramp, 5 fF). The lone delay is the slower output at the lone
bench's slew and load, where the chosen s2d gives both rails 25% sooner than ``buf_1`` followed by
``inv_1``. The kit's ``buf_1`` alone takes 86.31 ps. The chosen s2d's output inverters are 1.84 um of gate
each, 1.35 times the first stage's 1.36 um rather than e. The s2d drives two DCVS inputs, a few
femtofarads, and at such a load the least delay of the whole grid lies at this smaller step. Note that
it sits on the grid's edge in both output devices, at the least output nfet and the widest pfet of one
finger.

Findings
~~~~~~~~

All from Z2.

* The lvt tree won both DCVS cells. The best eligible svt points reached 203.40 ps (xor2, point 14) and
  129.37 ps (ao21, point 19) against 177.83 and 119.11 ps.
* The pfets' widths alone set the quiescent current at fs and 125 C. It is the same within 0.2 nA for
  every point with the same pull-ups and output pfets, from 59.9 nA at 0.42 and 0.64 um to 142.7 nA at
  1.0 and 1.0 um, and 101.4 to 101.6 nA where one of the two is 0.84 um and the other 0.64 um. 54 points
  of each cell draw more than 90 nA there, and 51 of the xor2 and 50 of the ao21 more than 100 nA. At sf
  the most was 15.21 nA. The xor2 is eligible only with 0.52 um pull-ups and 0.64 or 0.84 um output
  pfets, or 0.64 um for both, as its 0.42 um pull-ups miss the flip at sf and wider pfets the quiescent
  limit at fs.
* The pull-ups set the flip window. With 0.42 um pull-ups every xor2 point misses 480 ps at sf and
  -40 C (534.49 to 567.50 ps on the svt tree, 513.40 to 546.89 ps on the lvt), while the ao21 misses
  there at one point only (484.82 ps). On the svt tree 26 xor2 points miss at fs and 125 C, every point
  with 0.84 or 1.0 um pull-ups (500.44 to 620.77 ps) and eight narrower ones with 0.52 um output nfets or
  1.0 um output pfets (481.28 to 510.94 ps), and so does every ao21 point with 1.0 um pull-ups (487.81
  to 527.62 ps). No lvt point misses at fs.
* The lone and the in-context delay point different ways (DR25). The xor2's least lone arc, 270.16 ps
  (point 79, output nfets 1.0 and pfets 0.64 um), took 200.04 ps in context, while its least in-context
  delay, 169.54 ps (point 75, nfets 0.52 and pfets 1.0 um), had a lone arc of 300.52 ps. The sweep
  chooses on the in-context delay and reports the lone arc beside it.
* In the extracted netlists the xor2's jumpered inner nodes a0 and a1 are 270 to 276 ohms, and the
  ao21's m2 is 270 to 275 ohms and m1 47 ohms. A tree source to VGND is 175 to 184 ohms in the xor2 and
  159 to 170 ohms in the ao21. n1 and n2 are 980 to 1460 ohms between their farthest device terminals,
  some of which are gates, so that path runs through gate poly. Each jumper has a second mcon at one end
  where the next track is free (DR26). A second mcon on a tree source would need met1 across the tracks
  where the jumpers run, so none is drawn (``plan:placer:tree_source_mcons`` in ``signoff/pending``).

The widened pull-up fault
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/xor2_wide_pullup.patch`` widens the chosen xor2's pull-ups until ``flip_xor2`` fails at
both temperatures (DR21). That takes more width than one pfet finger of 1.0 um, so the patch draws each
pull-up as three fingers of 0.76 um in the CDL and the placement file, and the cell grows to 19 sites.
One-off flip runs at sf and 1.62 V on the extracted cell, with its other devices at the chosen sizes, on
2026-12-20 and not kept, gave 627.02 ps for three fingers of 0.70 um and 669.52 ps for 0.72 um at -40 C,
and 795.26 ps at -40 C and 1241.36 ps at 125 C for 0.76 um. S3 found the fault caught by
``spec:flip_xor2`` at 795.25 ps (-40 C) and 1241.36 ps (125 C).

Every point
~~~~~~~~~~~

The tables below are written by
``python3 -m itasc.sizing --choose build/sizing --rst doc/sizing_points.rst`` from the CSVs of Z2, with
each point's verdict under the rule above. Their Chain column is the in-context delay and Lone the lone
delay.

.. include:: sizing_points.rst

Cross-checks
------------

``tests/test_flip_crosscheck.py`` extracts the xor2 with ``signoff extract`` and runs the flip bench at
sf and 125 C with a second transient in the same deck, at a largest step of 0.5 ps, measured by ngspice's
own meas statements (the pair's crossing, and each output's last crossing of its band's edge). The test
holds every transition to 2%, which catches a factor of 2 or a swapped edge. A run of the test's deck on
2026-12-20, at the old sizes (commit ``23ad02f``), gave 388.44 and 388.43 ps for the worst transition by
the two methods, and no transition differed by more than 0.02 ps. The schematic sweeps make the same
comparison on every run (``doc/cells.rst``). For the skew bench, a one-off run on 2026-12-20 at the old
sizes, not kept, measured the extracted s2d at 2, 1 and 0.5 ps steps with meas statements beside the
bench's own reading, and no delay or skew moved by more than 0.02 ps.

``tests/test_lone_crosscheck.py`` does the same for the lone bench. It runs the extracted xor2 at tt with
a second transient at a 1 ps step, where meas statements time each output from the switching input at 50%
and integrate the supply current, and holds the worst delay, the worst arc's energy and the mean energy
to 2%. In C2 the bench gave the xor2's worst delay as 299.79 ps (the sweep's figure for point 64) against
299.80 ps from meas, and the worst arc's energy (B rises, A = 1) as 58.129 against 58.133 fJ.

The sweep runs its benches through our own setup on its own extraction, and sign-off through its
extraction and model header. For the chosen points they agree to the last digit. M3 gave the xor2 after
an xor2 as 177.83 ps at tt, every flip and quiescent figure of the xor2 and the ao21 in the tables above,
and the s2d's skews of 6.86 and 10.12 ps and its worst delays of 97.78 and 143.85 ps, as Z2 did.

Time
----

In a CI run of ``.ci/run`` on a clean clone of commit ``935c9f3``, pinned to two cores on 2026-12-20,
sign-off took 69 s, of which the spec check took 60 s, against 28 s for the whole of sign-off in the
same kind of run on commit ``aac7beb``, before the benches. The flip bench is the bulk, at about 20 s of
one core for each corner and temperature. ``tests/test_flip_crosscheck.py`` adds about 35 s to pytest
(57 s against 20 s). ``make margin`` on the code of commit ``2dbf1bf`` took 5 min 6 s on all eight cores
of this machine, most of it in the chain bench.

The sizing sweep (Z2) took 68.0 min on 7 workers of this machine, which has eight cores, with a CI run
beside it for its first five minutes and M3 for six. A DCVS point took 102 to 177 s of one core (a median
of 152 s for the xor2 and 123 s for the ao21), and an s2d point 16 to 25 s. ``make margin`` (M3) took
6 min 4 s beside the sweep, so that time is not a clean comparison with the 5 min 6 s above.

In a CI run of ``.ci/run`` on a clean clone of commit ``e4c63d1``, pinned to two cores on 2026-12-20
with nothing else running, the whole run took 215 s: 98 s of pytest and 98 s of sign-off, of which the
spec check took 48 s and the faults check 49 s, most of it in the flip runs of the widened pull-up. The
lone bench's cross-check (``tests/test_lone_crosscheck.py``) adds about 30 s to pytest.
