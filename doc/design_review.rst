Design review
=============

The plan of the library went through one design review before any design work, and each of its findings
(DR1 to DR11) has a row below. The plan was reviewed again after the first cells landed, and that round
found DR12 to DR17. Another design review added cases read from the plan and the specification without
simulation, and so far only its case 1 is in. A third round ran the five drawn central cells through
decks, arrays and flows written outside the project, and found DR18 to DR26. Where the test or run that covers a
row is not built yet, the row says so and names the ``plan:`` row of ``signoff/pending`` that stands for
it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1, pull-ups at least width
     - At sf, 1.62 V, with 0.84 um trees, 0.42 um pull-ups and 5 fF loads, the xor3 flipped in 480 to
       531 ps and the xor2 in 397 ps at -40 C, against a limit of 400 ps. Wider trees were slower. Wider
       pull-ups helped (xor3 at 355 ps with 1.0 um).
     - High
     - Each cell's pull-ups are sized from its own sweep at -40 C and 125 C on the extracted netlist. The
       binding flip limit is 600 ps, and 400 ps is a stretch row. A planted fault widens the xor2 pull-ups
       until the cell fails at both temperatures.
     - The ``flip`` bench (``python3 -m itasc.margin flip``) runs in every ``signoff run`` on the
       extracted xor2 and ao21, and ``flip_xor2`` and ``flip_ao21`` pass at both temperatures with the
       sizes of the sweep (386.00 and 330.13 ps at -40 C, their worse temperature, in run S3 of
       ``doc/margin.rst``). Its tests are in ``tests/test_margin.py``,
       ``tests/test_dcvs.py`` and ``tests/test_flip.py``, and ``tests/test_flip_crosscheck.py`` compares its
       xor2 figure with meas at a quarter of the step. The xor3 and maj3 rows wait for their cells
       (``itasc:spec:flip_xor3``, ``itasc:spec:flip_maj3``). The sweep on the extracted cells chose 0.64 um
       pull-ups for both cells, and the planted fault widens the xor2's to three
       fingers of 0.76 um, which sign-off's ``faults`` check finds caught by ``spec:flip_xor2`` at both
       temperatures (see DR19 and DR21). The starting width of the xor2's and the ao21's pull-ups, 0.84 um for both, came from
       schematic sweeps at -40 C and 125 C (``benches/pullup_sweep.py``, figures in ``doc/cells.rst``),
       whose measurement code in ``itasc/flip.py`` and ``itasc/dcvs.py`` is tested in ``tests/test_flip.py``
       and ``tests/test_dcvs.py``.
   * - DR2, s2d skew
     - An inverter chain in the s2d gives 43 to 65 ps of skew at tt and 62 to 91 ps at ss, against 30 ps.
       The early rail hands the next xor2 a pair with A = A_N = 1 for about 100 ps.
     - High
     - Matched paths to both rails of the s2d. The skew is reported, and a stretch row holds it to 30 ps.
     - The s2d's second path is an always-on transmission gate in place of the first inverter. On its
       schematic the worst skew is 26.4 ps, at ss on a falling A, from
       ``benches/s2d_skew_sweep.py --cross-check`` (figures in ``doc/cells.rst``). The ``skew`` bench runs
       in every ``signoff run``. On the extracted cell the skew was 30.78 ps at tt and 48.28 ps at ss, and
       once the s2d's stages were sized on the extracted netlist (``make sizing``) it is 6.86 and
       10.12 ps, so the stretch row is met (run S3 in ``doc/margin.rst``). Tests are in ``tests/test_skew.py`` and
       ``tests/test_skew_bench.py``. The ``chain`` bench drives each DCVS cell from the s2d
       (``tests/test_chain.py``, figures in ``doc/margin.rst``).
   * - DR3, logic check of the block within the CI budget
     - Sampling the 17 inputs of the block over 300 moves of about 6.5 s takes 33 min a corner, which is
       past the tool's limit of 30 min.
     - High
     - The block's ``[[cell]]`` gives about 20 vectors. The shmoo and the Yosys adder run outside CI.
     - Not built yet (``plan:block:cla8``, with the budget under ``plan:doc:budget``). ``.ci/run``
       already prints its wall time.
   * - DR4, flow edits to the netlist
     - The flow added 28 tie cells, buffers on the 17 inputs and 9 outputs, and repair buffers on one rail
       of a pair.
     - High
     - The netlist is taken as synthesised, with ``DONT_BUFFER_PORTS=1``, ``GPL_TIMING_DRIVEN=0``,
       ``SKIP_REPAIR_TIE_FANOUT=1``, ``SKIP_INCREMENTAL_REPAIR=1``, ``SKIP_CTS_REPAIR_TIMING=1`` and
       ``dont_touch`` on every instance and net.
     - A comparison of the routed netlist, and lvs on the block. Not built yet
       (``plan:platform:itasc``, ``plan:block:carry4``, ``plan:block:cla8``).
   * - DR5, verdict gate
     - A gate that failed only on SIGNOFF FAIL or SIGNOFF ERROR would pass a sign-off that was killed,
       absent or crashed.
     - High, withdrawn in the third round
     - No gate. Sign-off exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR, a whole run can't end PARTIAL,
       and a kill or a missing command fails make as well, so a gate would only repeat the verdict.
     - ``make signoff`` runs ``signoff run signoff/itasc.toml`` itself, and its exit status decides the
       step. The gate that stood here before, ``itasc/gate.py`` with its tests, is removed.
   * - DR6, pending rows for parts not built
     - A pending row for a part that is not built (such as ``itasc:drc:itasc_dyn_*``) covers nothing that
       fails, and sign-off then fails the run.
     - High
     - Rows under ``itasc:`` cover only items that exist and fail. Parts not built yet stand under
       ``plan:``.
     - Built. ``signoff/pending`` is laid out this way. Every CI run of ``signoff run`` reads it, and
       ``.ci/run`` prints it.
   * - DR7, carry vectors off the longest path
     - The carry vectors aimed at CI to CO, which is two ao21 levels, while A0 to S7 is eight DCVS levels.
       The worst-case figure and the shmoo would have been 0.3 to 0.8 ns short at tt.
     - Medium
     - Vectors come from OpenSTA's critical paths, plus A0 and B0 toggles with P1 to P7 at 1.
     - Not built yet (``plan:test:adder_vectors``, ``plan:bench:adder``).
   * - DR8, pair skew not in Liberty
     - DCVS output pairs are skewed by 120 to 190 ps. An xor2 driven by an xor2 was 33% slower in context
       (192 against 145 ps at tt), and static timing would understate the block by about 0.4 ns.
     - Medium
     - The block's worst delay comes from the extracted run, with static timing beside it. The datasheets
       give the chain delay.
     - The ``chain`` bench (``python3 -m itasc.margin chain``, run by ``make margin`` under ``signoff sim``
       because sign-off leaves out a bench with no row) drives each DCVS cell from an extracted xor2, from
       the s2d and from a mirrored ramp pair, into a cell of its own kind. Its figures are in
       ``doc/margin.rst`` and its tests in ``tests/test_chain.py``. Static timing and the datasheets are not
       built yet (``plan:study:static_timing``, ``plan:view:datasheets``).
   * - DR9, time of the quiescent reading
     - At sf and 125 C the xor3 drew 123 nA 2.5 ns after a flip and 5 nA at DC, because its stack nodes
       settle through leakage over about 100 ns.
     - Medium
     - Quiescent current is the DC operating point in each legal state.
     - The ``quiescent`` bench runs in every ``signoff run`` at the operating point of each legal state,
       and ``quiescent_xor2`` and ``quiescent_ao21`` pass (6.475 and 5.868 nA at sf and 125 C, run S3 in
       ``doc/margin.rst``), as do their rows at fs (83.55 and 83.5 nA). Tests are
       in ``tests/test_margin.py``. The xor3 and maj3 rows wait for their cells.
   * - DR10, pair pins on adjacent tracks
     - Pair pins at one x on adjacent met1 tracks cannot both reach met2. The tracks are 0.37 um apart
       and the met1 pad of via1 is 0.26 um tall, which leaves 0.11 um where met1 needs 0.14 um.
     - Medium
     - Both pins of a pair sit on one met1 track, one site (0.48 um) apart.
     - ``test_every_complementary_pair_sits_on_one_track_one_site_apart`` in ``tests/test_placer.py``
       reads every committed LEF (``itasc/pins.py``) and finds each pair's access points side by side on
       one track, clear of the cell's met1. ``test_the_pair_check_takes_only_neighbouring_columns_on_one_track``
       refuses a pair two sites apart and a pair at one x on the next track, in both orders. The planted
       LEF fault moves the xor2's X one site off its shape, and sign-off's lef check catches it. The routed
       block is to come (``plan:block:carry4``).
   * - DR11, no model below 0.42 um
     - The deck allows a 0.36 um nfet in standard cells, but the combined models have no bin below
       0.42 um, and ngspice stops with "could not find a valid modelname".
     - Not rated (found while planning)
     - The least drawn width is 0.42 um, the rule table's ``diff.gate_width`` entry, which the template
       reads. The placer refuses a chain of narrower devices.
     - ``tests/test_cells.py`` (a 0.415 um device is refused and a 0.42 um device is drawn) and
       ``tests/test_placer.py`` (a 0.415 um output nfet in the xor2 is refused). Later, the
       characterisation of every cell (``plan:characteriser``).

Review of the cell generator, taps and implants
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12, DCVS trees not planar in li1
     - In the xor2's shared tree the inner nodes a1 and a0 each join three devices, so any chain reads
       a1 x a0 y a1 z a0 and the two li1 joins cross. An exhaustive search over chains, orders and flips
       found no li1-only wiring for the xor2 or the xor3.
     - High
     - Cells are data drawn by one placer, with met1 jumpers (OBS in the LEF) where li1 can't cross, and
       each DCVS stick diagram is drawn by hand first. The placer refuses li1 nets that cross.
     - The xor2's stick diagram in ``doc/cells.rst``, with a0 and a1 joined by met1 jumpers on tracks 1
       and 2, and n1 and n2 carried in met1 over the tree and the outputs. Sign-off's lvs, drc and lef pass
       on the xor2. ``test_two_nets_that_cross_are_refused`` in ``tests/test_placer.py`` has four crossing
       cases (li1 over li1, li1 over a contact, a jog onto another contact, met1 onto another jumper), and
       ``test_a_wire_one_track_clear_of_another_net_is_drawn`` the case just clear.
   * - DR13, rail bands half an implant deep
     - Bands of 0.19 um inside the cell pass where two rows share a rail but fail nsdm.2 and psdm.2
       (0.19 against 0.38 um) at an outer rail, as in sign-off's lone row of tap, cell and tap.
     - High
     - Every cell draws nsdm along VGND and psdm along VPWR, 0.19 um each side of the outline. The tap's
       p-tap and n-tap sit between the bands with their own implants, and the n-tap's nsdm runs down to
       meet the p-tap's psdm, so no sliver is left.
     - ``test_every_cell_has_the_rail_bands_in_both_flips`` and the refused bands of 0.185 um in
       ``tests/test_cells.py``, ``test_implants_fill_the_row_without_overlap_or_sliver``, and sign-off's
       drc and abutment on both cells.
   * - DR14, tree inputs only on track 4
     - A poly contact on track 3 is 0.135 um from a 0.84 um tree (licon.14 needs 0.19 um), one on track 5
       is too close to a pfet wider than 0.74 um (licon.9), and two gates one site apart can't both reach
       neighbouring columns on one track (li.3).
     - Medium
     - Tree inputs are contacted on track 4, and complementary gates sit two or more sites apart or strap
       a pin to another track.
     - In the xor2, A, B and B_N are contacted on track 4. A_N is on track 5, because each tree chain
       holds three gates in a row and neighbouring gates can't share a track, and licon.9 does not apply
       there since the p row above the tree is empty (``doc/cells.rst``). B and B_N, two sites apart across
       the break between the tree's chains, reach neighbouring columns on track 4, and A and A_N are side by
       side on track 5. In the ao21 every input gate is contacted on track 4 except C and C_N, three gates
       apart, which are contacted on track 6 over the empty p row. Sign-off's drc passes on both cells, and
       the pair test of DR10 covers their pins.
   * - DR15, the G/P fault lost its target
     - A fault that patched the ao21's generator has nothing to patch once the placer draws the cell, and a
       swap of G and P in the chain order draws another legal cell that passes lvs.
     - Medium
     - The patch exchanges the wires that join G's and P's poly contacts in the ao21's placement file, and
       lvs on the ao21 catches it.
     - ``tests/faults/ao21_g_p_swap.patch`` exchanges the nets of the li1 that joins pins G and P to their
       poly contacts in ``cells/itasc_dcvs_ao21_1.toml``. The cell still draws, and sign-off's ``faults``
       check finds it caught by ``lvs:itasc_dcvs_ao21_1``.
   * - DR16, taps one site apart across a shared rail
     - Three rows of inv_1 and taps, the middle one flipped, with a tap one site from a tap in the next
       row. The old tap's n-tap nsdm and p-tap psdm reached the rails, and the kit's KLayout deck reported
       nsdm.1, nsdm.2, psdm.1 and psdm.2 where an implant of one row met the same implant of the other at
       a corner on the shared rail.
     - High
     - The bands of DR13. Within a band only the row's implant is drawn, so the bands of two rows that
       share a rail coincide whatever the offset of their cells.
     - Sign-off's abutment places rows whose taps never form this corner, so the row
       ``own:abutment:offset_taps`` in ``signoff/pending`` says so. The band test above stands in, with
       ``test_implant_check_finds_corners_and_notches`` for the corners and notches of a tap beside
       inv_1 in one row.
   * - DR17, tap distance at the row ends
     - The template set 24.48 um, taps every pitch in every row with a margin for the widest cell.
       OpenROAD's ``tapcell -distance 24.48`` put the first tap 24.72 um from a row's start and left
       21.36 um after the last, and Magic's LU.2 and LU.3 (15 um) flag both ends.
     - High
     - The latch-up distance is the rule table's ``latchup.distance`` entry. The template derives D for
       tapcell's placement (every D in the outer rows and every 2D, staggered, between them, the first D
       from a row's start) so that D plus the tap's half-width stays under 15 um, which gives 14.4 um.
     - ``tests/test_latchup.py`` runs OpenROAD's tapcell (26Q2) on 1, 2 and 5 rows of 100 and 249 sites
       and measures the worst distance from inv_1's diffusion to a tap licon of its well, at the start
       of a row in every case: 14.505 um at D, 14.985 um at D plus one site and 15.465 um at D plus two
       sites. D plus one site still passes, because the diffusion starts 0.135 um in from the cell's
       side, so that case is a listed miss (``own:test:latchup_one_site_more``).
       ``tests/test_template.py`` moves D with the latch-up entry. The routed block's Magic DRC will
       confirm it (``plan:block:carry4``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 1, miswired complement pin
     - One complement pin in the adder is miswired, and the design still passes the exhaustive test, the
       netlist comparison and LVS.
     - High (not given by that review)
     - Every dual-rail Verilog model drives X and X_N to x whenever an input pair is not complementary,
       and ``make adder-test`` fails on x. A planted fault miswires only one complement pin.
     - Nothing is simulated, because the proof block is not built. Pending rows are
       ``plan:model:pair_x`` and ``plan:fault:adder_complement_pin``.

As an example of case 1, take the S6 xor2 with C6 on B but C5_N in place of C6_N on B_N. A model that
computes X = A ^ B and X_N = ~X never reads B_N, so all 2^17 Icarus cases pass. The routed-netlist
comparison and LVS both compare against the same ``cla8.v``, so they pass too. With A5 = B5 = 1 and
C5 = 0, C6 is 1 and the cell sees B = B_N = 1. Both trees then conduct, S6 is invalid and static current
flows, and the 20 or so transistor-level moves need not include a case with C5 different from C6. The
planted A/A_N swap changes the true pin, so it does not expose this fault. We rate the case high
because the adder could pass every planned check with a miswired pair.

Third review: the drawn central cells against outside runs
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18, no via1 on B and B_N
     - In an OpenROAD chain of 58 central cells, the xor2's B and B_N took a via1 on their one access
       point in 0 of 16 uses. The met1 jumper on track 3, 0.23 um wide, is 0.125 um from a via1's 0.26 um
       met1 pad on track 4, where m1.2 needs 0.14 um, and every carry pair driving them came out 20 to 40%
       longer than its half-perimeter.
     - High
     - ``itasc/pins.py`` keeps an access point only where the larger of the mcon's and the via1's met1
       pads (0.26 um, via.1a and via.4a) clears the cell's met1 by m1.2. The placer draws every met1
       jumper at least width (0.14 um) and widens it to the mcon's enclosure only at its mcons, which
       gives B and B_N back their points. No cell grew.
     - ``test_each_pin_and_pair_keeps_its_access_points`` in ``tests/test_placer.py`` reads every
       committed LEF and holds each pin's and pair's count (given in ``doc/cells.rst``), and a missing
       LEF fails there. ``test_an_access_point_next_to_an_obstruction`` puts met1 at m1.2 from the via
       pad on each side, and 5 nm closer. ``test_the_access_check_takes_the_larger_pad`` takes the pad in
       both orders, and ``test_a_met1_jumper_runs_at_least_width_and_widens_at_its_mcons`` checks the
       drawn jumper. The routed block is to come (``plan:block:carry4``).
   * - DR19, sizes chosen on schematics
     - The extracted xor2 and ao21 flipped 35% and 29% slower at sf and 125 C than their schematics,
       and at tt they were level in delay with a kit cell followed by an inverter, at about 2.6 times its
       energy.
     - High
     - Sizing is judged on the extracted cell, over tree device, pull-ups and output inverters, for
       delay, energy, flip and quiescent current.
     - ``make sizing`` (``itasc/sizing.py``) swept 90 points of the xor2 and of the ao21 and 180 of the
       s2d on their extracted netlists, on 2026-12-20 (run Z2 in ``doc/margin.rst``, every point in its
       table). The xor2 and the ao21 took lvt trees, and their in-context delays at tt fell from 213.42
       to 177.83 ps and from 135.43 to 120.32 ps, at 23% less energy for each. ``tests/test_sizing.py``
       holds the choice at each limit and in both orders, and ``tests/test_lone_crosscheck.py``
       measures the lone bench again with meas statements.
   * - DR20, pull-ups and output pfets sized together
     - In the xor2 and the ao21 each pull-up shares a p-row chain with an output pfet, and the placer
       gives a chain one width, so the sweep's best point stops the build.
     - High
     - Separate chains for the two, fingers from the CDL's ``m``, and lvt trees under lvtn.
     - The pull-ups stand in their own p-row chain in both cells (``doc/cells.rst``), a device takes
       its fingers from ``m``, and an lvt chain is drawn under lvtn, 135 nm higher so that its lvtn
       keeps half of lvtn.2 from the row's edge. Sign-off's drc, abutment and lvs passed on the chosen
       sizes and on the sweep's corners (all widths at their least and at their greatest, either tree).
       ``tests/test_placer.py`` moves the geometry by ``m`` and by an lvt tree, and refuses lvtn one
       grid step short of lvtn.3a, lvtn.3b, the cell's side and the row's edge.
   * - DR21, the widened pull-up can't be drawn
     - The extracted xor2 fails 600 ps at -40 C only with pull-ups of about 2 um (svt tree) or 2.4 um
       (lvt), wider than a pfet finger, so a schematic-only patch stops the build.
     - High
     - The patch edits the schematic and the placement file, with the pull-ups as fingers.
     - ``tests/faults/xor2_wide_pullup.patch`` widens the chosen xor2's pull-ups to three fingers of
       0.76 um in its CDL and placement file. Sign-off's ``faults`` check found it caught by
       ``spec:flip_xor2`` at 795.25 ps (-40 C) and 1241.36 ps (125 C) in run S3, and
       ``tests/test_faults.py`` builds the patched cell and counts its six pull-up gates.
   * - DR22, the kit's sf corner is not the tree's worst
     - In the combined models the corner named sf runs fast nfets and slow pfets. Today's xor2 flips in
       473 ps at fs against 346 ps at sf.
     - High
     - The locked specification adds ``fs_125C_1v62`` and a flip row at fs for each DCVS cell.
     - The lock is copied, and the ``flip`` bench runs at ``fs_125C_1v62`` as well. ``flip_xor2_fs`` and
       ``flip_ao21_fs`` pass, with 413.66 and 364.26 ps at 125 C against 369.12 and 322.26 ps at sf
       (run S3 in ``doc/margin.rst``). The old sizes gave 505.71 and 438.80 ps at fs, and the lvt trees
       that the sizing sweep chose closed most of the gap. The xor3 and maj3 rows wait for their cells.
   * - DR23, a sign flip in the n-well width check went unseen
     - A draw of 10 mutants over the placer, pins, LEF, record and template code left two survivors: the
       template's nwell.1 check had no case past its limit, and ``Device.name`` was never read.
     - Medium
     - A case on each side of the limit, and the dead field removed.
     - ``test_a_well_one_grid_step_too_narrow_is_refused`` (nwell.1 at 1.465 um against a 1.46 um well)
       and ``test_a_well_at_its_least_width_is_accepted`` in ``tests/test_template.py``. The placer's
       ``Device`` no longer has a name.
   * - DR24, CI time against its budget
     - With the gate gone, nothing printed how close CI came to its 60 minutes.
     - Medium
     - ``.ci/run`` prints each step's time beside the architecture's budget.
     - ``.ci/run`` prints set-up, build, pytest, sign-off and the whole run against their budgets on
       every run. Characterisation and the route are measured when they are built (``plan:doc:budget``).
   * - DR25, the lone cell's worst arc as the sizing target
     - A projected adder of today's extracted cells took 1523 ps at tt. The sizing that cut the lone
       xor2's worst arc by 15% moved it by 13 ps, while an lvt tree with 1.0 um output pfets and 0.64 um
       pull-ups took it to 1202 ps.
     - High
     - The sweep chooses on the in-context delay of the chain bench and reports the lone arc beside it.
     - The sweep chose on the chain bench's delay, the cell driven by and driving its own kind, and
       gives the lone arc beside it (``doc/margin.rst``). The two pointed different ways in the sweep,
       as the review found. The xor2's least lone arc (270.16 ps) came with 1.0 um output nfets and
       0.64 um output pfets and took 200.04 ps in context, while its least in-context delay (169.54 ps)
       came with 0.52 um nfets and 1.0 um pfets and a lone arc of 300.52 ps.
   * - DR26, the C-only netlist hides contact and wire resistance
     - With wire resistance the xor2 took 322 against 267 ps at tt, and the ao21 278 against 244 ps,
       most of it in the supply contacts and the tree's jumpered inner nodes.
     - High
     - The locked specification sets ``parasitics = "rc"``, and the tree's sources and jumper ends take
       as many contacts as they hold.
     - The lock is copied, and sign-off's pex passes on the five cells with resistance. Each jumper
       takes a second mcon at one end where the next track is free, and each tree source as many
       licons as its diffusion holds. The sweep's table gives the extracted resistance of each
       connection (a0 and a1 270 to 276 ohms, a tree source to VGND 160 to 185 ohms). A second mcon on a
       tree source needs met1 where the jumpers run, and is not drawn
       (``plan:placer:tree_source_mcons``).

Own runs
--------

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Quiescent current at fs
     - Both cells drew 101.5 nA at fs, 125 C.
     - Low
     - Every pfet 0.64 um.
     - ``quiescent_xor2_fs``, ``quiescent_ao21_fs``, ``tests/test_quiescent_fs.py`` (83.55 and 83.5 nA, run S3 in ``doc/margin.rst``).
