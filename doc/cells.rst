Cells
=====

Every logic cell is drawn by the placer (``itasc/placer.py``) from two files: its schematic
``cells/CELL.cdl``, which alone sets the devices and their widths, and its placement file
``cells/CELL.toml``, which says where they go. The placement file gives the chains of devices in the n and
p rows, the poly contacts and bars, and each wire as a path over the grid of columns (x = 0.24 + 0.48 i um)
and met1 tracks (y = 0.185 + 0.37 j um). Gates sit on the site boundaries, contacts on the columns, so a
chain of k devices takes k + 1 columns. The placer checks that neighbouring devices of a chain share a net,
that every wire stays on the grid, and that no two nets touch in li1 or met1. It does not compare the
result with the schematic; lvs does. A wire of VGND or VPWR in li1 that ends on track 0 or 8 runs on into its rail, which is how a gate
is tied off. Wires are drawn at least width. A met1 jumper widens to the mcon's enclosure (0.23 by 0.29 um)
only at its mcons, so that its run leaves room for a router's via1 on an access point of the next track
(DR18).

The central five
----------------

The five cells below are the ones the first routed block uses. Each is set beside the nearest cell of the
kit's high-speed library, ``sky130_fd_sc_hs``, whose cells sit on the same 3.33 um row and 0.48 um site.
A DCVS cell gives both rails, so the kit's cell is counted with an ``sky130_fd_sc_hs__inv_1`` for the
second rail, and the s2d is set beside a ``sky130_fd_sc_hs__buf_1`` with an inverter.

.. list-table::
   :header-rows: 1
   :widths: 18 14 6 8 8 22 18 6

   * - Cell
     - Function
     - Sites
     - Devices
     - Gate width (um)
     - Sizes (um)
     - Nearest sky130_fd_sc_hs
     - Its sites
   * - itasc_inv_1
     - Y = !A
     - 2
     - 2
     - 1.74
     - n 0.74, p 1.00
     - inv_1
     - 3
   * - itasc_tapvpwrvgnd_1
     - well ties
     - 1
     - 0
     - 0
     - p-tap and n-tap, two licons each
     - tapvpwrvgnd_1
     - 1
   * - itasc_s2d_1
     - X = A, X_N = !A
     - 10
     - 8
     - 5.88
     - first stage n 0.52, p 0.84, pass gate 0.42, outputs n 0.84, p 1.00
     - buf_1 and inv_1
     - 4 + 3
   * - itasc_dcvs_xor2_1
     - X = A ^ B
     - 15
     - 12
     - 8.64
     - lvt tree 0.84, pull-ups 0.64, outputs n 0.52, p 0.64
     - xor2_1 and inv_1
     - 8 + 3
   * - itasc_dcvs_ao21_1
     - X = G | (P & C)
     - 14
     - 12
     - 8.64
     - lvt tree 0.84, pull-ups 0.64, outputs n 0.52, p 0.64
     - a21o_1 and inv_1
     - 7 + 3

Our widths in sites are what ``python -m itasc.build`` prints, and ``tests/test_cells.py`` holds them. The
device counts and gate widths are counted from the drawn poly over diffusion in ``tests/test_placer.py``,
against the figures read from each CDL. The kit's widths are the SIZE lines of the sky130hs platform's
``sky130_fd_sc_hs_merged.lef`` under OpenROAD-flow-scripts (1.44 um for inv_1, 1.92 um for buf_1,
3.84 um for xor2_1, 3.36 um for a21o_1 and 0.48 um for tapvpwrvgnd_1). Against the kit's cell with an
inv_1 for the second rail, the xor2 (7.20 um against 5.28 um) is 1.36 times as wide and the ao21
(6.72 um against 4.80 um) 1.40 times. Each keeps its tree in the n row with nothing above it (see the
xor2's stick diagram), its pull-ups in a p-row chain of their own and its complementary inputs on
separate pins. The s2d is wider still, for the reason given below.

Pin access
----------

A router reaches a pin on li1 through an mcon and a via1 stacked on one access point, where a met1 track
crosses a column. ``itasc/pins.py`` keeps a point that a pin's li1 covers only where the larger of the two
met1 pads, the via1's at 0.26 um, stays 0.14 um (m1.2) from all met1 in the cell. A pair point is a
point of each pin of a pair on one track, in neighbouring columns. The counts below are what
``python -m itasc.pins`` prints from the committed LEF, and ``tests/test_placer.py`` holds them.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Cell
     - Access points of each pin
     - Pair points
   * - itasc_inv_1
     - A 1, Y 7
     -
   * - itasc_s2d_1
     - A 9, X 6, X_N 6
     - X and X_N 6
   * - itasc_dcvs_xor2_1
     - A 10, A_N 5, B 1, B_N 1, X 6, X_N 6
     - A and A_N 1, B and B_N 1, X_N and X 6
   * - itasc_dcvs_ao21_1
     - G 1, G_N 1, P 1, P_N 1, C 2, C_N 1, X 6, X_N 6
     - P_N and P 1, G and G_N 1, C and C_N 1, X_N and X 6
   * - itasc_tapvpwrvgnd_1
     - no signal pins
     -

Before, the jumpers were drawn at the mcon's enclosure along their whole length. ``itasc/pins.py``, run
with the via1's pad on the LEF of that layout, left the xor2's B and B_N with no point, X and X_N of the
xor2 and the ao21 with 3 each, and the s2d's A, X and X_N with 7, 4 and 4. Least-width runs gave every
point back, and no cell grew.

itasc_inv_1
-----------

One chain a row, VGND and VPWR in column 0 and Y in column 1, with the gate on boundary 1 shared by both
devices. A is contacted on track 4 beside the gate, with its licon to the left of the poly so that its li1
clears Y's column, and reaches column 0. The cell is 2 sites wide.

itasc_tapvpwrvgnd_1
-------------------

The tap is the one central cell with no devices, so it keeps its own generator in ``itasc/cells.py``. It
is one site wide, with a p-tap of two licons tied to VGND near the bottom rail and an n-tap of two
licons tied to VPWR near the top. Its psdm runs from the VGND band up to just past the p-tap, and its nsdm
from there to the VPWR band, so no sliver of either implant is left at the n-well's edge. Its pitch in a
block is derived in the row template (14.4 um).

itasc_s2d_1
-----------

The s2d turns a single-rail signal into a pair. A first stage of the least size (MN0, MP0) gives ab = !A,
and an output inverter (MN2, MP2) turns it back into X = A. On the other side an always-on transmission
gate (MN1 with its gate on VPWR, MP1 with its gate on VGND) passes A to node c in place of the first
inverter, and a second output inverter (MN3, MP3) gives X_N = !A. Both paths have one stage of delay before
their output inverter, so X and X_N cross close together (DR2). A plain inverter chain, where one rail
passes one more stage, gave 43 to 65 ps of skew at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Device
     - Terminals (drain, gate, source), W
     - Role
   * - MN0, MP0
     - ab A VGND 0.52 um, ab A VPWR 0.84 um
     - first stage
   * - MN1, MP1
     - c VPWR A, c VGND A, 0.42 um each
     - pass gate, always on
   * - MN2, MP2
     - X ab VGND 0.84 um, X ab VPWR 1.00 um
     - output inverter for X
   * - MN3, MP3
     - X_N c VGND 0.84 um, X_N c VPWR 1.00 um
     - output inverter for X_N

The sizes come from the sizing sweep on the extracted cell (``doc/margin.rst``, Sizing), which took the
least worst delay among the points whose skew stays within 30 ps at tt and at ss. The first stage is no
longer the least size, and each output inverter is 1.84 um of gate, 1.35 times the first stage's 1.36 um
rather than e. The s2d drives two DCVS inputs, a few femtofarads, and at such a load a smaller step from
the first stage to the outputs is faster. The earlier sizes (first stage and pass gate 0.42 um, output
nfets 1.10 and pfets 0.96 um, within 10% of e) came from the schematic sweep below, and on the extracted
cell their skew was 30.78 ps at tt and 48.28 ps at ss. The output nfets can
grow to 1.15 um in this layout, where the npc around the gate contacts on track 4 reaches licon.4, and
the output pfets stay at one finger, within the p row.

The stick diagram is below. The output inverters take columns 0 to 3, with X and X_N side by side in
columns 1 and 2, and the first stage takes columns 4 and 5. The pass gate's nfet gate must reach VPWR and
its pfet gate VGND, and the two ties would cross if both left from one boundary. So the nfet sits in
columns 6 and 7 of the n row with its poly running straight up to a contact on track 7 that joins the VPWR
rail, and the pfet sits in columns 8 and 9 of the p row with its poly running straight down to a contact on
track 1 that joins the VGND rail. Each half leaves two empty columns across from it, which makes the cell
10 sites. A runs in li1 from the first stage's gate to both halves of the pass gate on track 4. ab crosses
the outputs in met1 on track 6, and c reaches MN3's gate in met1 on track 2.

.. code-block:: text

   column        0        1        2        3        4        5        6        7        8        9

   p row        VPWR MP2  X       X_N  MP3 VPWR      ab  MP0 VPWR                        A   MP1  c
                      ab                c                 A                                  VGND

   track 7                X       X_N                ab                  (VPWR) ^        A        c
   track 6       +============= ab met1 =============*                                   A        c
   track 5       |        X       X_N                ab                                  A        c
   track 4       *   (ab) X       X_N   (c) *        ab   (A) A--------------------------A        c
   track 3                X       X_N       |        ab                A        c-----------------c
   track 2                                  *============== c met1 =============*
   track 1                X       X_N                ab                A        c          (VGND) v

   n row        VGND MN2  X       X_N  MN3 VGND      ab  MN0 VGND      A   MN1  c
                      ab                c                 A                VPWR

``^`` and ``v`` mark a tie running on into the rail. A has access points in columns 5 to 8, and X and X_N
are side by side in columns 1 and 2 on tracks 1 to 5 and 7, as ``itasc/pins.py`` reads them from
``lef/itasc_s2d_1.lef``.

Skew
~~~~

The earlier sizes came from a sweep of the pass gate (0.42, 0.55 and 0.7 um for each device) and of the output
inverters (nfets of 1.0 to 1.10 um, pfets of 0.92 to 1.0 um, within 10% of e times the first stage) on the
schematic, with junction estimates on every device, a 50 ps ramp on A and 5 fF on each output. The skew is
the time between the 50% crossings of X and X_N, worst over both edges of A. The figures come from
``build/venv/bin/python benches/s2d_skew_sweep.py --cross-check``, run on 2026-12-19 with ngspice 45 and
the kit's combined models. The least worst skew was at the earlier sizes.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 12 12 12

   * - Corner
     - Edge of A
     - A to X (ps)
     - A to X_N (ps)
     - Skew (ps)
     - X 10-90% (ps)
     - X_N 10-90% (ps)
   * - tt, 25 C, 1.80 V
     - rises
     - 83.5
     - 64.4
     - 19.1
     - 83.4
     - 40.4
   * - tt, 25 C, 1.80 V
     - falls
     - 93.7
     - 77.8
     - 15.8
     - 40.0
     - 83.5
   * - ss, 100 C, 1.60 V
     - rises
     - 119.4
     - 101.4
     - 18.0
     - 111.4
     - 59.8
   * - ss, 100 C, 1.60 V
     - falls
     - 135.8
     - 109.4
     - 26.4
     - 59.5
     - 111.5

The worst skew is 19.1 ps at tt and 26.4 ps at ss, under the 30 ps of the stretch row. X always comes
later, because the first stage is weaker than the pass gate it is matched with. Wider pass-gate devices
only make X_N earlier (35.3 ps with a 0.55 um nfet), and the first stage can't grow without the output
inverters leaving the band round e. The same run measured the chosen sizes again at a time step of 0.25 ps
with ngspice's own meas statements, and no delay, skew or slew moved by more than 0.04 ps. The leakage at
tt is 273 pA with A low and 282 pA with A high. These are schematic figures. The skew row is judged on
the extracted cell by the skew bench, which gave 30.78 ps at tt and 48.28 ps at ss at these sizes, both on
a falling A, so they missed the stretch row. The sizes chosen on the extracted cell give 6.86 and
10.12 ps (``doc/margin.rst``).

itasc_dcvs_xor2_1
-----------------

The xor2 is a cross-coupled pfet pair (MP0, MP1) over one shared tree of six nfets, with an output
inverter on each side of the pair. Node n1 falls when A ^ B is true and drives X through MN6 and MP2, and
n2 falls when it is false and drives X_N through MN7 and MP3. Every tree nfet is an 0.84 um
``nfet_01v8_lvt``, the pull-ups are 0.64 um, the output nfets 0.52 um and the output pfets 0.64 um, as the
sizing sweep on the extracted cell chose them (``doc/margin.rst``, Sizing). The lvt tree is drawn under
lvtn and stands 135 nm higher than a standard chain, so that its lvtn keeps half of lvtn.2 from the row's
edge.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Device
     - Terminals (drain, gate, source)
     - Role
   * - MN0, MN1
     - n1 A a0, n1 A_N a1
     - tree, pulls n1 down when A ^ B
   * - MN2, MN3
     - n2 A a1, n2 A_N a0
     - tree, pulls n2 down when !(A ^ B)
   * - MN4, MN5
     - a1 B VGND, a0 B_N VGND
     - tree, the B level shared by both sides
   * - MP0, MP1
     - n1 n2 VPWR, n2 n1 VPWR
     - cross-coupled pull-ups
   * - MN6, MP2
     - X n1 VGND, X n1 VPWR
     - output inverter for X
   * - MN7, MP3
     - X_N n2 VGND, X_N n2 VPWR
     - output inverter for X_N

Stick diagram
~~~~~~~~~~~~~

The placement file follows the stick diagram below. The tree takes columns 0 to 7 of the n row in two
chains, with nothing above it in the p row. The pull-ups stand in a p-row chain of their own in columns 8
to 10, with nothing below them in the n row, so that their width can be set apart from the output pfets'
(DR20). The output inverters take columns 11 to 14, with X_N and X side by side in columns 12 and 13.
Device names stand on the gate boundary between two contacts, with the gate's net below them.

.. code-block:: text

   column      0        1        2        3        4        5        6        7        8        9        10       11       12       13       14

   p row                                                                               n2  MP1 VPWR MP0  n1      VPWR MP3 X_N       X   MP2 VPWR
                                                                                            n1       n2                n2                n1

   track 7                                                                             n2                n1               X_N       X
   track 6     A---------------------------------------------------------(A)--A        n2              n1*                X_N       X
   track 5     A        A_N(A_N)------------------------------(A_N)                    n2       +========+======== n1 met1 ==================+
   track 4     A   (A)               (B)  B        B_N (B_N)         n2----------------n2-------|------(bar)~~~~~~~~~~~   X_N       X    (n1)*
   track 3              *=============================== n1 met1 ===============================+                         X_N       X
     li1                                                             n2
   track 2     *                 *================= a1 met1 ==================*             (n1)*                         X_N       X
   track 1     *================= a0 met1 ==================*                 *                                           X_N       X

   n row       a0  MN0  n1  MN1  a1  MN4 VGND     VGND MN5  a0  MN3  n2  MN2  a1                                 VGND MN7 X_N       X   MN6 VGND
                    A       A_N       B                B_N      A_N       A                                            n2                n1

In the diagram ``(A)`` is a poly contact, ``(bar)`` a poly bar's contact and ``~~~`` its poly, ``*`` an
mcon, ``---`` li1 and ``===`` met1. ``+`` marks a corner or branch of n1's met1 and ``|`` its run up a
column. The line marked li1 shows n2's li1 rising in column 6 under n1's met1 on track 3. The two tree chains read
``a0 |A| n1 |A_N| a1 |B| VGND`` and ``VGND |B_N| a0 |A_N| n2 |A| a1``, and the pull-ups
``n2 |MP1| VPWR |MP0| n1``.

The tree is not planar in li1 (DR12). Its inner nodes a0 and a1 each appear twice, in columns 0 and 5
and in columns 2 and 7, and both spans cross n1 and n2, so each is joined by a met1 jumper, a0 on
track 1 and a1 on track 2. Each jumper has a second mcon at one end, where the next track is free, to
lower the contact resistance there. For a0 it is in column 0 on track 2 and for a1 in column 7 on
track 1. The two mcons of such an end are closer than the met1 spacing allows between their pads, so the
placer draws one met1 pad over both.

n1 leaves the tree in met1 on track 3. n2 rises in li1 from its contact in column 6 to track 4 and runs
along it to the bar, with a branch up column 8 to MP1's drain. A's last gate is contacted on track 6,
where A runs, so that column 7 is free for n2 on track 4 even when an lvt tree stands 135 nm higher. n1's met1 goes as far as
column 9, where it drops to MP1's gate contact on track 2 and climbs to track 5, crossing n2's li1 on the
way. On track 5 it runs over the outputs to MN6/MP2's gate contact in column 14, with a branch up
column 10 to MP0's drain. All met1 inside the cell is written to the LEF as OBS, and every pin is on li1.

MP0's gate (n2, boundary 10) is joined to the shared gate of MN7 and MP3 (boundary 12) by a poly bar on
track 4, contacted in column 10. The bar crosses boundary 11, where neither row has a gate. The placer
takes a bar over two boundaries only across such an empty boundary, and refuses any bar that comes within
0.075 um of a diffusion (poly.4). MP1's gate (n1, boundary 9) runs down out of the p row to a contact on
track 2, where the n row below it is empty. The shared gate of MN6 and MP2 (n1, boundary 14) is contacted
on track 4 at the cell's right side. Both are side contacts, with the licon beside the gate, on the side
of the column that its li1 reaches, rather than centred on the poly.

The tree's inputs are contacted on track 4 (A on boundary 1, B on 3, B_N on 5), except A_N on
boundaries 2 and 6, which are contacted on track 5, and A on boundary 7, contacted on track 6. Two neighbouring gates can't both have a contact on
one track, and each tree chain holds three gates in a row. Track 5 is barred for tree inputs only next to
a pfet wider than 0.74 um (licon.9, DR14), and the p row above the tree is empty, so it is free here. A
runs from column 0 along track 6 to its last gate, and A_N along track 5 under it.

Pins and pairs
~~~~~~~~~~~~~~

Each complementary pair has access points on one met1 track in neighbouring columns (DR10). The access
points below are those that ``itasc/pins.py`` reads from ``lef/itasc_dcvs_xor2_1.lef``, leaving out any
whose via1 pad would come closer than 0.14 um to met1 in the cell.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pair
     - Access points (column, track)
     - Side by side
   * - A, A_N
     - A: column 0 on tracks 4 to 6 and track 6 over columns 1 to 7. A_N: track 5
       over columns 1 to 5
     - columns 0 and 1 on track 5
   * - B, B_N
     - B: (3, 4). B_N: (4, 4)
     - columns 3 and 4 on track 4
   * - X_N, X
     - columns 12 and 13 on tracks 1, 2, 3, 4, 6 and 7
     - columns 12 and 13 on any of those tracks

Size
~~~~

The xor2 is 15 sites (7.20 um) wide with 12 devices and 8.64 um of gate width, as built by
``python -m itasc.build`` and counted from the drawn poly over diffusion in ``tests/test_placer.py``. The
nearest cell of the kit, ``sky130_fd_sc_hs__xor2_1``, is 8 sites in the sky130hs platform's LEF and gives
one rail. With an ``sky130_fd_sc_hs__inv_1`` for the second rail it is 11 sites.

Pull-up width
~~~~~~~~~~~~~

When the schematic sweeps below were run, each pull-up shared a diffusion chain with an output pfet, so
the two had one width. The pull-ups now stand in a chain of their own (DR20) and are sized on the
extracted cell, with that sweep in DCVS margin (``doc/margin.rst``). The shared width was chosen from a
schematic sweep of the xor2 at sf and 1.62 V, with 5 fF on each output, junction estimates on every device
(AD = AS = 0.3 W, PD = PS = 2 (W + 0.3)) and mirrored input ramps of 50 ps. The flip runs from the
switching pair's crossing until both outputs are within 10% of their rails, worst over the eight
transitions. The figures come from ``build/venv/bin/python benches/pullup_sweep.py --cell itasc_dcvs_xor2_1 --cross-check``,
run on 2026-12-20 with ngspice 45 and the kit's combined models, with the pfets of family a at the
pull-up width and those of family b at 1.0 um. That run starts each transient from the operating point
and holds the inputs 0.1 ns, at a largest step of 2 ps, as the margin benches do. The first run, on
2026-12-19, held them 2 ns at 1 ps, and no figure of the table moved by more than 0.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Pull-up W (um)
     - a, -40 C (ps)
     - a, 125 C (ps)
     - b, -40 C (ps)
     - b, 125 C (ps)
   * - 0.42
     - 409.7
     - 331.3
     - 344.0
     - 312.2
   * - 0.5
     - 345.9
     - 290.2
     - 302.7
     - 286.9
   * - 0.6
     - 295.0
     - 262.1
     - 270.1
     - 270.2
   * - 0.7
     - 261.8
     - 249.7
     - 249.4
     - 262.6
   * - 0.84
     - 236.7
     - 255.2
     - 234.7
     - 261.7
   * - 1.0
     - 227.7
     - 270.1
     - 227.7
     - 270.1
   * - 1.2
     - 231.9
     - 305.5
     - 235.5
     - 297.9
   * - 1.5
     - 253.9
     - 420.6
     - 263.2
     - 407.6
   * - 2.0
     - 379.2
     - 1124.7
     - 395.0
     - 1082.2

At 0.84 um the worst of the two temperatures is least, 255.2 ps at 125 C, so on its schematic the xor2
favours 0.84 um pull-ups and output pfets, where B switching is always the slower case (192.3 ps with A
switching). Wider pull-ups help at -40 C and fight the tree at 125 C, and at 2.0 um the flip passes the
600 ps limit. The cell takes the sizes of the sweep on the extracted cell instead (``doc/margin.rst``,
Sizing). On the schematic at 0.84 um the supply current at the operating point is 9.2 nA at 125 C and
12 pA at -40 C, alike in all four input states. The same run measured the 0.84 um point again in a
second transient at a step of 0.5 ps with ngspice's own meas statements and got 255.17 ps against
255.21 ps from ``itasc/flip.py``.

These are schematic figures. The review's runs gave 397 ps at 0.42 um and -40 C and 938 ps at 2.0 um,
against 409.7 ps and 1124.7 ps here, and we have not looked into the gap. The flip and quiescent rows of
the specification are judged on the extracted cell (``doc/margin.rst``), where the sweep is to be
repeated.

itasc_dcvs_ao21_1
-----------------

The ao21 is built like the xor2, with its own two trees. The true tree pulls n1 down through MN0 when G is
high or through MN1 and MN2 in series when P and C are both high, and the complement tree pulls n2 down
through MN3 in series with MN4 or MN5 in parallel, that is when G is low and P or C is low. The pull-ups
and output inverters are those of the xor2. The sizing sweep on the extracted cell chose its own sizes
(``doc/margin.rst``, Sizing): an lvt tree of 0.84 um, under lvtn, 0.64 um pull-ups, 0.52 um output nfets
and 0.64 um output pfets, the same sizes as the xor2's.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Device
     - Terminals (drain, gate, source)
     - Role
   * - MN0
     - n1 G VGND
     - true tree, pulls n1 down when G
   * - MN1, MN2
     - n1 P m1, m1 C VGND
     - true tree, pulls n1 down when P & C
   * - MN3
     - n2 G_N m2
     - complement tree, the G_N level
   * - MN4, MN5
     - m2 P_N VGND, m2 C_N VGND
     - complement tree, !P | !C
   * - MP0, MP1
     - n1 n2 VPWR, n2 n1 VPWR
     - cross-coupled pull-ups
   * - MN6, MP2
     - X n1 VGND, X n1 VPWR
     - output inverter for X
   * - MN7, MP3
     - X_N n2 VGND, X_N n2 VPWR
     - output inverter for X_N

Layout
~~~~~~

Both trees fit one chain of six nfets in columns 0 to 6,
``m2 |P_N| VGND |C| m1 |P| n1 |G| VGND |C_N| m2 |G_N| n2``, which shares the two VGND contacts between
the trees. Its two ends are both m2, and they are joined by a met1 jumper on track 1, with a second mcon
in column 0 on track 2 as in the xor2's a0. Columns 7 to 13 hold the pull-ups and the output inverters as
in the xor2, one column closer, so the cell is 14 sites (6.72 um). The pull-ups are in columns 7 to 9 and
the output pair is in columns 11 (X_N) and 12 (X).

n1 leaves the middle of the chain in met1 on track 2 and runs along that track to MP1's gate
(boundary 8), which comes down out of the p row to a contact there. n1 then climbs column 8 to track 5
and runs over the outputs to MN6/MP2's gate (boundary 13), contacted on track 4 at the cell's right side,
with a branch up column 9 to MP0's drain. n2 leaves the end of the chain in li1 on track 3, turns up
column 7 to MP1's drain and runs along track 4 to the poly bar. The bar is contacted in column 9 and joins
MP0's gate (boundary 9) to MN7/MP3's (boundary 11) across the empty boundary 10.

.. code-block:: text

   column        0        1        2        3        4        5        6        7        8        9        10       11       12       13

   p row                                                                        n2  MP1 VPWR MP0  n1      VPWR MP3 X_N       X   MP2 VPWR
                                                                                     n1       n2                n2                n1

   track 7                                                                      n2                n1               X_N       X
   track 6                    (C)  C--------C       C_N (C_N)                   n2              n1*                X_N       X
   track 5                                                                      n2       +========+======== n1 met1 ==================+
   track 4          (P_N) P_N      P    (P)    (G)   G      G_N  (G_N)          n2-------|------(bar)~~~~~~~~~~~   X_N       X    (n1)*
   track 3                                                             n2-------n2       |                         X_N       X
   track 2       *                          *=============== n1 met1 ================(n1)*                         X_N       X
   track 1       *================= m2 met1 ==================*                                                    X_N       X

   n row         m2  MN4 VGND MN2  m1  MN1  n1  MN0 VGND MN5  m2  MN3  n2                                 VGND MN7 X_N       X   MN6 VGND
                     P_N       C        P        G       C_N      G_N                                           n2                n1

Each complementary input pair has its gates two apart in the chain, so P_N and P, and G and G_N, are
contacted on track 4 and reach towards each other, which puts each pair on neighbouring columns. The inner
two of each, P and G, are contacted across the track so that their li1 keeps 0.17 um from the next pad
(li.3). C and C_N are three gates apart. They are contacted on track 6, where the empty p row leaves room
(licon.9 does not apply), and C is strapped one column on. Every pin is on li1.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pair
     - Access points (column, track)
     - Side by side
   * - P_N, P
     - P_N: (1, 4). P: (2, 4)
     - columns 1 and 2 on track 4
   * - G, G_N
     - G: (4, 4). G_N: (5, 4)
     - columns 4 and 5 on track 4
   * - C, C_N
     - C: (2, 6), (3, 6). C_N: (4, 6)
     - columns 3 and 4 on track 6
   * - X_N, X
     - columns 11 and 12 on tracks 1, 2, 3, 4, 6 and 7
     - columns 11 and 12 on any of those tracks

The access points are those that ``itasc/pins.py`` reads from ``lef/itasc_dcvs_ao21_1.lef``. Each input
has one access point or two, as the xor2's B and B_N have, so a router has little choice there.

A planted fault, ``tests/faults/ao21_g_p_swap.patch``, exchanges the nets of the li1 that joins pins G and
P to their poly contacts in the placement file. The cell is still drawn, with G on the gate in series with
C, and sign-off's ``faults`` check finds that ``lvs`` on the ao21 catches it (DR15).

Pull-up sweep
~~~~~~~~~~~~~

The ao21's pull-ups were swept as the xor2's, with
``build/venv/bin/python benches/pullup_sweep.py --cell itasc_dcvs_ao21_1 --cross-check`` on 2026-12-20,
when each still shared a chain with an output pfet. They now stand in a chain of their own and are sized
on the extracted cell, with the sweep in DCVS margin (``doc/margin.rst``). Of the ao21's 24 transitions,
10 flip the outputs and give the figures below, the worst of each. In the other 14 the outputs hold, and
at no width did a glitch leave the 10% band (the largest, 7 mV, was at 0.42 um and 125 C).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Pull-up W (um)
     - a, -40 C (ps)
     - a, 125 C (ps)
     - b, -40 C (ps)
     - b, 125 C (ps)
   * - 0.42
     - 407.0
     - 327.5
     - 324.2
     - 294.4
   * - 0.5
     - 343.2
     - 286.3
     - 285.9
     - 271.1
   * - 0.6
     - 292.3
     - 258.2
     - 255.8
     - 256.2
   * - 0.7
     - 259.2
     - 243.5
     - 236.6
     - 249.8
   * - 0.84
     - 234.0
     - 243.7
     - 223.1
     - 250.2
   * - 1.0
     - 220.0
     - 259.6
     - 220.0
     - 259.6
   * - 1.2
     - 222.6
     - 295.6
     - 233.0
     - 288.1
   * - 1.5
     - 246.3
     - 415.7
     - 266.1
     - 416.3
   * - 2.0
     - 478.8
     - 1153.5
     - 601.4
     - 1121.2

At 0.84 um the worst of the two temperatures is least, 243.7 ps at 125 C, with C rising while G = 0 and
P = 1, where n1 falls through the series pair MN1 and MN2, so on its schematic the ao21 too favours 0.84 um. The
supply current at the operating point is 8.9 to 9.1 nA at 125 C and 7 to 11 pA at -40 C over the eight
input states. The same run measured the worst figure again in a second transient at a 0.5 ps step with
meas statements and got 243.71 ps against 243.73 ps from ``itasc/flip.py``. As for the xor2, these are
schematic figures, and the flip and quiescent rows are judged on the extracted cell (``doc/margin.rst``).
