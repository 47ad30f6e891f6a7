Cells
=====

Every logic cell is drawn by the placer (``itasc/placer.py``) from two files: its schematic
``cells/CELL.cdl``, which alone sets the devices and their widths, and its placement file
``cells/CELL.toml``, which says where they go. The placement file gives the chains of devices in the n and
p rows, the poly contacts and bars, and each wire as a path over the grid of columns (x = 0.24 + 0.48 i um)
and met1 tracks (y = 0.185 + 0.37 j um). Gates sit on the site boundaries, contacts on the columns, so a
chain of k devices takes k + 1 columns. The placer checks that neighbouring devices of a chain share a net,
that every wire stays on the grid, and that no two nets touch in li1 or met1. It does not compare the
result with the schematic; lvs does.

itasc_inv_1
-----------

One chain a row, VGND and VPWR in column 0 and Y in column 1, with the gate on boundary 1 shared by both
devices. A is contacted on track 4 beside the gate, with its licon to the left of the poly so that its li1
clears Y's column, and reaches column 0. The cell is 2 sites wide.

itasc_dcvs_xor2_1
-----------------

The xor2 is a cross-coupled pfet pair (MP0, MP1) over one shared tree of six nfets, with an output
inverter on each side of the pair. Node n1 falls when A ^ B is true and drives X through MN6 and MP2, and
n2 falls when it is false and drives X_N through MN7 and MP3. Every tree nfet is 0.84 um, the output nfets
are 0.74 um, and the pull-ups and output pfets are 0.84 um (see `Pull-up width`_).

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

The placement file follows the stick diagram below. The tree takes columns 0 to 7 of the n row in two chains, with nothing above it in the p row. The pull-ups and
the output inverters take columns 8 to 13. Device names stand on the gate boundary between two contacts,
with the gate's net below them.

.. code-block:: text

   column      0        1        2        3        4        5        6        7        8        9        10       11       12       13

   p row                                                                               n1  MP0 VPWR MP3 X_N       X   MP2 VPWR MP1  n2
                                                                                            n2       n2                n1       n1

   track 6     A--------------------------------------------------------------A        n1               X_N       X
   track 5     A        A_N---(A_N)----------------------------------(A_N)    A        n1*              X_N       X
   track 4     A   (A)               (B)  B        B_N (B_N)             (A)  A                 *============= n2 met1 =============*
   track 3              *============================================ n1 met1 =========+===================================*
     li1                                                             n2-----------------------(bar)                      (bar)
   track 2                       *================= a1 met1 ==================*
   track 1     *================= a0 met1 ==================*

   n row       a0  MN0  n1  MN1  a1  MN4 VGND     VGND MN5  a0  MN3  n2  MN2  a1               VGND MN7 X_N       X   MN6 VGND
                    A       A_N       B                B_N      A_N       A                          n2                n1

In the diagram ``(A)`` is a poly contact, ``(bar)`` a poly bar's contact, ``*`` an mcon, ``---`` li1 and
``===`` met1, and ``+`` marks n1's met1 branch up column 8 to MP0's drain. The two tree chains read
a0 |A| n1 |A_N| a1 |B| VGND and VGND |B_N| a0 |A_N| n2 |A| a1.

The tree is not planar in li1 (DR12). Its inner nodes a0 and a1 each appear twice, in columns 0 and 5
and in columns 2 and 7, and both spans cross n1 and n2, so each is joined by a met1 jumper, a0 on
track 1 and a1 on track 2. n1 leaves the tree in met1 on track 3 and n2 in li1 on track 3, under the
input contacts. n2 then crosses the two outputs in met1 on track 4 to reach MP1's drain, and n1 reaches
MP0's drain through a short met1 branch in column 8. All met1 inside the cell is written to the LEF as
OBS, and every pin is on li1.

Each pair of output-side gates with the same net is joined by a poly bar on track 3, contacted in the
column between them: boundaries 9 and 10 (n2) and 12 and 13 (n1). The tree's inputs are contacted on
track 4 (A on boundaries 1 and 7, B on 3, B_N on 5), except A_N on boundaries 2 and 6, which are contacted
on track 5. Two neighbouring gates can't both have a contact on one track, and each tree chain holds three
gates in a row. Track 5 is barred for tree inputs only next to a pfet wider than 0.74 um (licon.9, DR14),
and the p row above the tree is empty, so it is free here. A runs round the top on track 6 and A_N along
track 5 under it.

Pins and pairs
~~~~~~~~~~~~~~

Each complementary pair has access points on one met1 track in neighbouring columns (DR10). The access
points below are those that ``itasc/pins.py`` reads from ``lef/itasc_dcvs_xor2_1.lef``, leaving out any
whose via pad would come closer than 0.14 um to met1 in the cell.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pair
     - Access points (column, track)
     - Side by side
   * - A, A_N
     - A: column 0 on tracks 4 to 6, track 6 over columns 0 to 7, column 7 on tracks 4 to 6. A_N: track 5
       over columns 1 to 5
     - columns 0 and 1 on track 5
   * - B, B_N
     - B: (3, 4). B_N: (4, 4)
     - columns 3 and 4 on track 4
   * - X_N, X
     - columns 10 and 11 on tracks 1, 2, 5, 6 and 7
     - columns 10 and 11 on any of those tracks

Size
~~~~

The xor2 is 14 sites (6.72 um) wide with 12 devices and 9.88 um of gate width, as built by
``python -m itasc.build`` and counted from the drawn poly over diffusion in ``tests/test_placer.py``. The
nearest cell of the kit, ``sky130_fd_sc_hs__xor2_1``, is 8 sites in the sky130hs platform's LEF and gives
one rail. With an ``sky130_fd_sc_hs__inv_1`` for the second rail it is 11 sites.

Pull-up width
~~~~~~~~~~~~~

Each pull-up shares a diffusion chain with an output pfet, so the two have one width. It was chosen from a
schematic sweep of the xor2 at sf and 1.62 V, with 5 fF on each output, junction estimates on every device
(AD = AS = 0.3 W, PD = PS = 2 (W + 0.3)) and mirrored input ramps of 50 ps. The flip runs from the
switching pair's crossing until both outputs are within 10% of their rails, worst over the eight
transitions. The figures come from ``build/venv/bin/python benches/xor2_pullup_sweep.py --cross-check``,
run on 2026-12-19 with ngspice 45 and the kit's combined models, with the pfets of family a at the
pull-up width and those of family b at 1.0 um.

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
     - 302.6
     - 286.8
   * - 0.6
     - 295.0
     - 262.1
     - 270.1
     - 270.2
   * - 0.7
     - 261.8
     - 249.7
     - 249.3
     - 262.5
   * - 0.84
     - 236.6
     - 255.2
     - 234.6
     - 261.7
   * - 1.0
     - 227.6
     - 270.1
     - 227.6
     - 270.1
   * - 1.2
     - 231.9
     - 305.4
     - 235.5
     - 297.9
   * - 1.5
     - 253.9
     - 420.6
     - 263.2
     - 407.6
   * - 2.0
     - 379.2
     - 1124.6
     - 395.0
     - 1082.2

At 0.84 um the worst of the two temperatures is least, 255.2 ps at 125 C, so the pull-ups and output
pfets are 0.84 um. B switching is always the slower case there (192.3 ps with A switching). Wider pull-ups help at -40 C and fight the tree at 125 C, and at
2.0 um the flip passes the 600 ps limit. The supply current at the operating point is 9.2 nA at 125 C
and 12 pA at -40 C, alike in all four input states. The same run measured the 0.84 um figure again at a
time step of 0.25 ps with ngspice's own meas statements and got 255.18 ps, as ``itasc/flip.py`` did.

These are schematic figures. The review's runs gave 397 ps at 0.42 um and -40 C and 938 ps at 2.0 um,
against 409.7 ps and 1124.6 ps here, and we have not looked into the gap. The flip and quiescent rows of
the specification are judged on the extracted cell, where the sweep is to be repeated.
