Design review findings
======================

The architecture of linsize had a review before any design work, and a second one read the architecture and
the specification later. Each finding below is kept with its failing case, its severity, what we did about it and the test or run
that covers it. Where the covering part belongs to later work, the row says so and ``signoff/pending`` holds that
part under its own key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With RZ = 1/gm8 the zero only cancels the right-half-plane zero, so shorting RZ costs 2 to 6 deg and the
       rz_shorted fault is not caught.
     - high
     - RZ is sized to place a left-half-plane zero above the unity-gain frequency. The first sizing uses a strip
       of 16.5 um (about 16.2 kOhm), chosen from a scan of 14 to 18 um by the worst loop phase margin over 81
       points. With RZ replaced by a wire in the schematic netlist, loop phase margin fell below 55 deg at all
       81 points (41.7 to 54.6 deg), so the fault is within reach of spec:phase_margin.
     - The ``rz_shorted`` fault in ``signoff/ota.toml``: on the repaired sizing, RZ as a wire took the worst phase
       margin from 66.4 to 45.7 deg on the schematic, and the sign-off's faults check catches it on
       spec:phase_margin.
   * - R2
     - No common-mode window at -40 C and 1.08 V: n1 falls with VSG8 at sf and the tail starves at fs.
     - high
     - vcm = 0.6 V, an NMOS pair in weak inversion, M8 wide, and VDS - VDSAT recorded for every device at sf and fs,
       -40 C, 1.08 V. The tail sink M5 keeps the least margin (22 mV at fs).
     - ``benches/ota/headroom.sp`` with ``signoff sim --schematic``; the sign-off rows at all 63 points. The
       optimiser's constraint comes with the sizer (``sizer:optimiser``).
   * - R3
     - The lecture's p2 drops C1 CL/CM, and gm1/CM reads 25% above the .ac crossing.
     - high
     - The first sizing was taken from ngspice sweeps and full-bench runs, not from the lecture's formulas. The
       engine solves the full two-pole denominator and the unity-gain frequency apart from gm1/CM. In the proof
       (``linsize proof --seed 1``, code at commit 8a72633) gm1/CM read 3.0% to 11.8% above \|A\| f, and the
       solved crossing fell within 10.7% of the .ac crossing. The lecture's phase margin read 8.8 to 65.3 deg above
       .ac at all ten sizings, because its third pole 1/(RZ C1) falls near the crossing. With that pole added,
       six of ten came within 3 deg and the rest missed by 4.7 to 13.4 deg either way. The mirror's pole is not
       in the lecture's analysis. ngspice's channel thermal noise for the NMOS pair is 1.2 to 1.4 times 4kT gm
       against the lecture's 2/3, so the engine's thermal figure read 18% to 26% low.
     - ``tests/test_engine.py`` (each formula at a hand point), ``doc/engine_proof.md``, and the misses under
       ``engine:proof:`` in ``signoff/pending``.
   * - R4
     - Halving M8 alone is no gain fault, because I7 is fixed by M7.
     - medium
     - The fault halves M7 and M8 together and names phase margin. Gain cannot move much with a fixed stage current.
     - The ``stage2_half`` fault: on the repaired sizing the worst phase margin fell from 66.4 to 51.4 deg and
       the worst gain moved by +0.08 dB on the schematic, and the faults check catches it on spec:phase_margin.
   * - R5
     - A psrr bench with AC on vdd alone reads about 0 dB.
     - medium
     - psrr and cmrr print the ratio to the differential gain.
     - ``benches/ota/psrr.sp`` and ``cmrr.sp``, each tested on a stand-in with set gains in
       ``tests/test_benches.py``.
   * - R6
     - A failed point passes for a figure in a reset loop, and meas on an empty plot prints 0.
     - high
     - The sign-off decks run one point a process. The batch evaluator refuses sizes outside the kit before
       ngspice, writes its log with ``-o`` so that every message lands between the tags of its point, voids a
       point on any error there, and restarts ngspice after a point that may leave a stale deck.
     - ``signoff`` voids a run on any ngspice error. ``tests/test_batch.py``: good, out-of-bin, failing and good
       candidates give finite, NaN, NaN and finite figures, and the restart is tested on a stale point.
   * - R7
     - One wide device and N fingers pick different model bins, so the optimiser and the extracted netlist
       disagree by up to 2x in weak inversion.
     - high
     - The netlist writer draws each finger as its own instance of width wf, as the layout does.
     - ``tests/test_sizing.py`` (finger instances), ``tests/test_extracted.py`` (schematic and extracted .op within
       2% at tt).
   * - R8
     - Off mux channels forward-bias their wells.
     - high
     - Switched bodies, and benches that hold the unselected inputs at the far end of the range.
     - The mux (``mux:design``).
   * - R9
     - The optimum sits on the limits with nominal passives and no parasitics.
     - high
     - The optimiser keeps guard bands of its own (3 deg of phase margin, 10% of GBW, 1 dB of gain, 0.05 V of
       swing, 5% of the area row, 10% of slew), the passive corners are among its dominant points, and the sizing
       it writes is signed off on the extracted netlist with R and C. The extracted net capacitances of the last
       layout are not added to the optimiser's netlist yet.
     - ``signoff run signoff/ota.toml`` (spec) on the tool's sizing; ``doc/ota_sizing.md``.
   * - R10
     - The swing triangle never reaches the lower rail at 1.08 V.
     - medium
     - The ramp runs from 2 vcm - vdd - 0.1 V to 2 vcm + 0.1 V, midscale is at out = vcm, and a band edge that is
       not found voids the figure.
     - ``benches/ota/swing.sp`` at all 63 points.
   * - R11
     - The least-area design gives up the stretch rows.
     - medium
     - NSGA-II runs the stretch rows as a second objective, and the tool's sizing is the least-area candidate
       of those that meet the most stretch rows, with the slew bench run on the finalists. The binding-only
       least area and each stretch row's cost are reported beside it.
     - ``doc/ota_sizing.md``; the stretch rows of ``signoff run signoff/ota.toml``.
   * - R12
     - The time budgets did not add up.
     - medium
     - CI is counted in ngspice runs and one whole run is timed on two cores. At commit a19363e the sign-off made
       1,077 ngspice runs, and the whole CI run took 18.0 min.
     - The verification section of the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The passive crossings were to run only the shortest bench, ``op``, which no passive can move. Phase margin
       moves with RZ and CM against the transistors.
     - high
     - The case held in kind. On the schematic with RZ = 18 um, ff_rc_high gave 60.0 deg at -40 C and 1.32 V,
       8.7 deg under the worst of the locked corners (68.7 deg). The sign-off configuration now adds the corners
       ss_rc_low and ff_rc_high, so every binding row (loop, ac, op, swing) runs there at all nine temperatures
       and supplies, and RZ was moved to 16.5 um, where the worst of all 81 points is 65.6 deg.
     - ``signoff run signoff/ota.toml`` (81 points a binding row).
   * - S2
     - The mux benches were to measure one channel while the rows cover every channel, so a dead channel could ship.
     - high
     - The mux is not built yet. Its ``ron`` bench must step all four select codes (36 values) and ``isolation``
       must drive each unselected input for every code (12 values).
     - The mux (``mux:design``).

Review of the first cut
-----------------------

A review of the signed-off first cut (layout, benches and report, with runs on copies of the netlist at commit
a633b10) found four faults that the sign-off cannot see. The figures after each repair are in the section Repairs
of ``doc/ota_first_sizing.md``, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The pair's dummies sat on islands of their own with source and drain on vss, so M1's end fingers saw
       0.29 um of diffusion on one side. With the drawn sa and sb the follower's offset moved by 3.4 mV.
     - high
     - Dummies take the net of the strip they touch, with the gate on the rail, and the pair has two a side. One
       module orders the rows for the netlist and the layout, and the netlist carries the drawn sa and sb. The
       offset at tt is -0.36 mV with them and -0.98 mV without.
     - ``tests/test_checks.py`` (sa and sb against the GDS, and ``checks:rings`` and ``checks:dummies`` on the
       built layout and on copies with one ring gap, missing dummies and a floating dummy gate);
       ``linsize check`` in ``make test``.
   * - D2
     - The nulling zero fell to 8.3 MHz at ff_rc_high, -40 C, 1.32 V, below a loop crossing of 15.9 MHz, and
       ``kit.high_po_ohms`` read 6.7% low.
     - medium
     - The resistor sum takes the model's narrow-width correction. RZ is 11 um and CM 24 um, chosen by fz over the
       crossing at all 81 points. After extraction fz is at least 1.34 times the crossing and the worst phase
       margin is 66.4 deg.
     - ``tests/test_kit.py``; ``benches/ota/zero.sp`` with ``zero.py`` and ``tests/test_zero.py``;
       ``doc/ota_headroom.md``.
   * - D3
     - The tail sink ran at 72 mV of VDS at fs, -40 C, 1.08 V, with I5/I6 = 0.839. VDS - VDSAT > 0 is no criterion
       in weak inversion.
     - medium
     - Headroom is VDS - max(VDSAT, 4 kT/q) with 20 mV of margin. The sink row is M7 M5 M6 M7. No sizing holds the
       tail within 5%: the best reached is 0.843 at that point, and the reason and the attempts are in the report.
     - ``tests/test_headroom.py``, whose tail and M5 cases fail and stand as ``tests:tail_mirror`` and
       ``tests:headroom_m5`` in ``signoff/pending``.
   * - D4
     - The swing bench's 100 us ramp read up to 52.6 mV high.
     - medium
     - The ramp takes 1 ms; halving its rate moved no point by more than 1.0 mV. The bench prints the open-loop gain
       at midscale and at the band edges.
     - ``tests/test_benches.py`` (the soft-clip stand-in's gain at its edges); the sign-off's output_swing row.


Review of the tool's sizing
---------------------------

A review of the project at commit 9bafb63 ran the sizer from a fresh clone, from the engine's first guess alone,
with the GBW limit halved and with every corner at 4 pF, and drew ten mutants of the project's own code (a score,
seed 20261226). Its findings are covered here as the work reaches them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - With every corner's ``cload`` at 4 pF, ``linsize evaluate`` printed the same figures to the last digit as at
       2 pF: the evaluator held 2 pF, 0.6 V and 5 uA as constants, the first guess read the sizing file, and the
       finalists' slew bench kept its own ``.param cload=2p``.
     - high
     - Each corner carries its ``params``, and the evaluator, the first guess, the finalists' benches and the
       proof read the load there; the common mode and the reference current are the configuration's. No constant
       is left in the tool, and a sizing file with ``cload_pf`` is refused.
     - ``tests/test_batch.py``: the batch evaluator that ``linsize evaluate`` runs, on the committed sizing under
       ``tests/cases/ota_load4pf.toml``, against ``signoff sim --schematic`` of the loop bench at tt, 27 C, 1.2 V:
       phase margin within 0.5 deg, and below the figure at the locked 2 pF.
   * - T2
     - From the engine's first guess alone, 400 TPE trials found no feasible trial and the compass search ended
       at a violation of 0.78 units; with the committed sizing enqueued the run returned that sizing polished
       (1,801 um2). A compass search stalls on a curved boundary.
     - high
     - ``make`` starts from the guess alone, and ``--start`` seeds only a re-sizing that asks for it. The compass
       search gave way to a trust region on linear models of every constraint at every point, with the area
       model searched whole in each step's box and each centre checked at all 81 points.
     - ``make size`` of the submitted code: from the guess alone (3,631 um2, missing gain, phase margin and
       headroom) the trust region met every constraint at all 81 points after 6 steps and ended at 1,438 um2 by
       the area model after 39 (499 s on 8 cores), and ``signoff run signoff/ota.toml`` passes it with every
       stretch row met (README, Optimiser). ``tests/test_search.py``: the trust region reaches the closed-form
       least area from three starts, two of them infeasible. The first guess still sets CM at 0.3 CL whatever the
       GBW limit; the trust region takes CM from there.
   * - T3
     - With the GBW limit halved in a copy of the specification, the run took the same path and returned the same
       1,801 um2.
     - high
     - The run no longer starts from the committed sizing, and the first guess takes GBW from the
       specification's guarded limit.
     - The GBW family of own specifications (2.5 to 10 MHz) in ``doc/ota_sizing.md``, section Families of own
       specifications, and row S1 of the table on the search.
   * - T4
     - Three mutants lived under pytest: ``best_area`` returning the greatest feasible area, ``worst_figures``
       taking the greatest headroom, and ``Problem`` keeping a path in place of the loaded sizing.
     - medium
     - Tests for each.
     - ``tests/test_search.py``: the least of two unequal feasible areas in both orders. ``tests/test_problem.py``:
       the least headroom of two unequal values in both orders, and a ``Problem`` from a path, a string and a
       loaded sizing. The mutants were not run again here.


Fourth review: the floorplan
----------------------------

A review of the project at commit e5477f7 ran the kit's older KLayout deck (``libs.tech/klayout/drc/sky130A.lydrc``)
with its front-end rules switched on against the built OTA. Its findings on the sizer (R17, R18, R20) belong to
later work; the layout's are covered here. ``make feol`` runs the same copy of the deck on the built OTA.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R19
     - SkyWater's capm.10 forbids capm to straddle nwell, diff, tap, poly, li1 or met1, and neither deck that
       the sign-off runs for sky130 codes it. The MiM overlapped the sink row's end and its P+ tap ring, and the
       kit deck flagged 154 capm.10 edges, with licon.7 (2), capm.2b (2), capm.8 (1), capm.11 (1) and m4.5ab (1).
     - high
     - The floorplan places the MiM over field beside the bands that leave room at their right ends, at least
       0.5 um from the n-well, the rings and the rows. The own check ``checks:capm`` (``linsize check``) stands
       in for the decks, and ``signoff/pending`` holds a ``tool:`` row for it. The five other flags are read in
       the table below.
     - ``tests/test_checks.py``: a case for each of the six layers 5 nm under a plate fails, a plate with every
       layer beside it, touching it or covering it whole passes, and the built OTA passes with one plate.
       ``doc/ota_layout.md`` gives the deck's counts before and after.

The five other flags, each read against the rule's text in SkyWater's periphery rules:

.. list-table::
   :header-rows: 1
   :widths: 10 25 40 25

   * - Rule
     - Rule text
     - Reading
     - Done
   * - licon.7 (2)
     - Enclosure of licon by one of two adjacent edges of isolated tap, 0.12 um.
     - The two flagged contacts are the 0.19 by 2.0 um poly contacts on RZ's heads, drawn by the kit's
       res_high_po generator. They sit on poly, not on tap, so the rule does not apply. The deck applies it to
       every licon and finds no pair of edges 0.17 um apart on a contact of that shape.
     - The deck's coding; nothing changed. It still flags the same two contacts.
   * - capm.2b (2)
     - Minimum spacing of capacitor bottom plate to bottom plate, 1.2 um.
     - The block has one MiM, so there is no second bottom plate. The deck tests metal 2 shapes that touch capm
       against each other, which here were the sink row's metal 2 tracks under the plate.
     - No metal 2 runs under the plate in the new floorplan, so the deck flags none.
   * - capm.8 (1)
     - Minimum space, no overlap, between via and capm.
     - A via1 of the sink row stood 0.05 um from the plate's edge, because the plate overlapped the row.
     - Fixed by the floorplan: no via stands near the plate.
   * - capm.11 (1)
     - Minimum spacing between capm and metal 2 not overlapping capm.
     - The bottom plate of cap_mim_m3_1 is metal 3, so the rule's metal is metal 3 here, and unrelated metal 3
       keeps 1.34 um from capm. The deck codes metal 2 at 0.14 um and flagged the metal 2 of the bottom plate
       strap's via, 0.115 um from capm.
     - The strap now stands 0.35 um left of capm, which leaves that metal 2 0.165 um off, so the deck flags none.
   * - m4.5ab (1)
     - m4.5a: spacing of features attached to or extending from huge metal 4, for up to 0.4 um, to metal 4,
       0.4 um. m4.5b: spacing of huge metal 4 to metal 4, 0.4 um.
     - The flag pairs the top plate's edge with the end of the metal 4 feed that joins it, at zero distance. The
       deck splits the one shape into its huge and narrow parts and measures between them. The only other metal 4
       is the MiM cell's bottom plate column, 1.36 um from the top plate.
     - The deck's coding; nothing changed. It still flags the feed's junction.
   * - m3.3ab (0 before, 1 after)
     - m3.3a: spacing of features attached to or extending from huge metal 3, for up to 0.48 um, to metal 3.
       m3.3b: spacing of huge metal 3 to metal 3.
     - New with the floorplan: the bottom plate's metal 3 strap now leaves the plate at its lower edge to reach
       M7's track in the sink row below. The flag pairs the plate's lower edge with the strap's, at zero
       distance, as for m4.5ab: one shape split into its huge and narrow parts. Other metal 3 keeps 0.4 um from
       the strap and 1.34 um from capm.
     - The deck's coding; nothing changed.


Fourth review: the optimiser's parts
------------------------------------

The same review of commit e5477f7 ran ``make`` from a fresh clone, compared the budget of ``linsize size`` with
the Makefile's, and drew ten mutants of the project's own code (a score, seed 20261227).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - ``optimise.py`` held the OTA's sizing space, the stretch estimates, the problem and its constraints, the
       first guess, the study, the trust region, NSGA-II and the finalists in 1,238 lines, with the OTA's space
       written into it. ``area.py`` and the optimiser took their sizing helpers from ``proof.py``.
     - medium
     - ``linsize.space`` reads a block's space (``designs/ota/space.toml`` for the OTA) and draws sizings from it,
       ``linsize.problem`` holds the constraints, guard bands, violations, worst figures and stretch estimates,
       ``linsize.search`` holds the study and its stages, and the first guess is in ``linsize.engine``. Nothing in
       ``area``, ``space``, ``problem`` or ``search`` imports ``proof``.
     - ``make size`` at commit 537d932 (before) and at commit 6a9313e (after, from a fresh clone) wrote the
       same sizing body and the same ``build/size/report.json`` apart from its command, commit and storage path.
       ``tests/test_space.py``: the space draws the sizings named in ``doc/engine_proof.md`` and
       ``doc/area_model.md``, and a garbled or missing space, or one that does not fit its template, is refused.
   * - P2
     - ``linsize size`` with no options ran 400 TPE trials, 30 trust-region steps and 6 NSGA-II generations, and
       ``make size`` ran 32, 60 and 8.
     - low
     - The budget is set once in ``linsize.search``. The command takes it as its defaults, and the Makefile
       passes none of its own.
     - ``tests/test_search.py``: the command's defaults, ``search.run``'s defaults and the Makefile's size recipe.
   * - P3
     - A mutant that made ``Sizing`` a mutable dataclass survived the suite.
     - low
     - A loaded sizing's conditions and every device's nets are read-only mappings as well.
     - ``tests/test_sizing.py``: no field, device, capacitor, condition or net of a loaded sizing can be changed
       in place. The surviving mutant applied to a copy fails that test. The other nine mutants were not run again.


The table model (finding R17)
-----------------------------

Finding R17 of the review of commit e5477f7 and two finds of the work on the table model. The table model is
``linsize.screen``; ``make agree`` holds it to the batch evaluator and writes the section of ``doc/ota_sizing.md``
that gives its worst errors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The tables swept one finger with source and body at ground, no diffusion areas and sa = sb = 0, on a grid
       that stopped at 6.8 um of width and 4 um of length, and PMOS gds read 13% high off the grid (R17).
     - high
     - The tables sweep the batch deck's own instance form, with two stress classes, a VSB axis for NMOS and a
       node on every model-bin edge inside the space, and they hold the model's whole charge matrix. A size off
       the grid is refused and a bias off it voids the point.
     - ``tests/test_tables.py``: five fingers between the grid's nodes against a direct .op, the old tables' two
       cases among them, and the grid's bin edges. ``tests/test_screen.py``: the table model against the batch
       evaluator on
       eleven sizings at all 81 points.
   * - T2
     - The search's swing figure was vdd less the saturation voltages of M7 and M8, 110 mV under the swing bench
       at fs, 85 C, 1.08 V on the committed sizing.
     - medium
     - The batch evaluator runs the swing bench's inverting gain of -1 as a DC sweep in a second deck, and the
       table model takes the same measure from the inverting stage.
     - ``tests/test_batch.py`` and ``tests/test_screen.py``: both within 20 mV of the swing bench at tt 27 C
       1.2 V and fs 85 C 1.08 V. ``make size`` wrote sizings other than the committed one after this change, until the
       committed sizing was written by ``make size`` again at commit 74e9f76.
   * - T3
     - The first guess scaled a finger's current past the tables' widest finger but not its gm, so the pair's
       gm/ID read 15% low, the aim of 25 fell deep in weak inversion, and the pair took the space's largest
       count. With the tables reaching 8 um the same rule gave the pair 2 units, and ``make size`` at commit
       51e5060 ended at 1,542.7 um2.
     - low
     - gm scales with the current, and the pair takes the space's largest count by rule, the start from which
       the committed sizing came.
     - ``tests/test_engine.py``: the first guess equals that start.
   * - T4
     - The batch evaluator's zero ratio reads RZ from the resistor's resistance parameter, which stays at the
       model's 30 C, 2.9% over the resistance at -40 C.
     - low
     - The batch evaluator now reads RZ from the current through a copy of it, as the table model does (R27
       below).
     - ``tests/test_batch.py``, under R27 below.


Fifth review: the repairs
-------------------------

Findings R22 and R25 to R28 of the review of commit a35dd4d, and three mutants of ``src/linsize`` that a draw of
ten left alive with every test passing. The draw is a score of that review, not a gate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - cm_third, rz_shorted and stage2_half were diffs of the committed sizing's lines, so a fresh ``make``, which
       wrote a sizing of 1,814.8 um2, ended SIGNOFF FAIL with three patches that no longer applied.
     - high
     - The three faults patch the sizing reader (``src/linsize/sizing.py``), which the netlist and layout writers
       both read, so each acts on whatever sizing is loaded.
     - ``tests/test_faults.py``: each patch on a copy of the tool writes the netlist and the layout script of the
       committed sizing and of ``tests/cases/sizing_odd_stage2.toml``, and both views follow the patch's rule.
       The faults check of ``signoff run`` on the committed sizing in CI, and a fresh clone's ``make``.
   * - R25
     - Halving M7's 14 fingers gave 7, which the sink row's pattern CABC refuses, and a third of CM's area left
       its sides off the 10 nm draw grid, so a patched reader would have crashed the build.
     - medium
     - stage2_half keeps half of the pattern units of M7 and M8, rounded up. cm_third divides each side by the
       square root of three, rounded to the draw grid, and holds the kit's least side. Each patch states its
       rule in its first lines.
     - ``tests/test_faults.py``: the case has an odd count of M7 units (9) and an odd count of M8 fingers (13);
       the netlist and the layout script of each patched copy are written without error and agree instance
       for instance.
   * - R26
     - A cut table grid in CI could serve ``make size`` and void points silently.
     - medium
     - ``make test`` builds a cut of the grid in ``build/tables_ci`` with an index of its own cells
       (``cut.json``), while the whole grid keeps ``axes.json`` in ``build/tables``, on which ``make size``,
       ``make bench`` and ``make agree`` depend. A lookup in a cell that the cut does not hold raises an error
       that names the kind, W, L, process and temperature, so NaN still means only a bias off the grid.
       ``linsize size``, ``bench`` and ``agree`` refuse a cut or a missing grid and say to run ``make tables``.
       A cut's sweeps keep every check of the whole grid's.
     - ``tests/test_tables.py``: lookups in and just past a cut's cells, a cell missing at one setting only, NaN
       only at a bias off the grid, a missing or garbled cut index and arrays, garbled sweeps of a cut (a missing
       column, a value that is not finite, a sweep cut short), a cut refused in a folder that holds the whole
       grid, and ``size``, ``bench`` and ``agree`` refusing a cut and a missing grid. ``tests/test_screen.py``:
       the table model raises on a sizing in a cell that the cut does not hold.
   * - R27
     - The strict xfail for RZ at temperature built a deck of its own, so a repair of the evaluator would not
       have reached it.
     - medium
     - The batch deck carries a copy of RZ across 1 V and takes RZ from its current at each point, and the zero
       ratio uses that value.
     - ``tests/test_batch.py``: RZ through the evaluator's own deck at -40 and 85 C within 0.5% of the passive
       table's run, and the deck takes no resistance parameter. ``sizer:zero_temperature`` left
       ``signoff/pending`` in the same commit.
   * - R28
     - Tables and pytest could not fit in 5 minutes on two cores. Their budget is now 7 minutes.
     - medium
     - The cut holds the cells that the pytest suite and the first guess read on the whole grid, which
       ``tests/cases/table_cells.py`` lists in ``tests/cases/table_cells.txt``, and the cells of the sizing
       file: 1,351 of 4,455 cells, 416 MiB against 1.3 GiB. On two cores it took 136 s against 656 s for the
       whole grid.
     - The two-core run in the README. Tables and pytest together stay over seven minutes (``sizer:ci_budget`` in
       ``signoff/pending``), because the agreement test's eleven sizings at 81 points take about 240 s of
       pytest's time.
   * - M1
     - ``proof.flicker_fit`` checking ``max(densities) <= 0`` in place of ``min`` survived.
     - low
     - A test of a zero density at either frequency, in both orders.
     - ``tests/test_proof.py``: the mutant crashes on ``log(0)`` or a division by zero where the test wants the
       proof's own error.
   * - M2
     - The proof's list of draws set aside, cut at ``results[+1]`` in place of ``results[-1]``, survived.
     - low
     - A test with stand-ins for the simulation, three kept draws of eight, at one and two jobs.
     - ``tests/test_proof.py``: the mutant sets aside one draw where three were set aside.
   * - M3
     - The trust region starting with ``moved_since`` True survived, because the best sizing is the same.
     - low
     - A test of a region that collapses before any step: the mutant restarts once from the same centre and
       repeats every halving, which doubles the steps reported and the ngspice runs.
     - ``tests/test_search.py``: six steps, not twelve.


The floorplan's second pass
---------------------------

Findings R23 and R24 of the review of commit a35dd4d. The boxes and utilisations before and after, for the
committed sizing, the sizing of commit e5477f7 and one that a fresh ``make`` wrote, are in the OTA layout note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R23
     - The floorplan left half of the box empty (a utilisation of 0.53 on the committed sizing), and the sizing
       of commit e5477f7 came out larger than on the floorplan before, because four fixed bands cannot balance a
       56 um sink row against a 19 um pair.
     - high
     - Any row may fold into stacked sub-rows, each with its own end dummies, and a patterned row's odd
       sub-rows take the pattern turned by half its length (the pair as A B B A over B A A B). CM may be a
       column of equal MiM cells, whose sides fill the room beside the bands. RZ may stand vertical beside the
       NMOS sub-rows. The arrangement of least planned box is chosen from a fixed list of thirteen, and one that
       would leave a sub-row farther than latch-up allows from its tap ring, or run a track into the stack on
       RZ's far head, is refused.
     - ``tests/test_layout.py``: Magic builds every arrangement of the list on
       ``tests/cases/layout_arrangements.toml`` with a clean full DRC and the own checks (rings, dummies,
       capm.10), and the two refusals each have a case. In the OTA layout note, the committed sizing's box went
       from 1,453 to 1,334 um2 and its utilisation from 0.53 to 0.65. The targets of 1,200 um2 for the committed
       sizing and 1,300 um2 for that of e5477f7 are not met, and ``sizer:floorplan_box`` in ``signoff/pending``
       gives the best boxes and what sets them. The kit's older deck flags m4.5ab three times on a column of two
       cells against once before, at the metal4 spine's joins to the plates, which is the same coding that R19
       reads at the feed's join. On the fresh sizing it flags licon.12 once, before and after alike, which R19
       does not read.
   * - R24
     - The arrangement that the writer picked was unknown to the netlist, the evaluator and LVS, which drops sa
       and sb and merges parallel dummies.
     - high
     - The sizing file holds the arrangement (``folds`` of each row, ``cells`` and ``beside`` of the MiM,
       ``orientation`` of RZ), and ``linsize arrange`` or the sizer writes it. The netlist writer, the layout
       writer, the batch deck, the table model and the area model read it and none picks it again. The batch
       deck's grouping key holds the folds and the cell count, and every MiM cell is its own instance. A sizing
       with an impossible arrangement is refused by the reader.
     - ``tests/test_layout.py``: for every arrangement of the list, the netlist's fingers (gate and strip nets,
       sa, sb, W and L, and the count of dummies) equal those read from the layout writer's drawing, from each
       via to the net of the metal2 track under it, and the MiM cells and RZ agree. ``tests/test_sizing.py``:
       the five refused cases in ``tests/cases/``. ``tests/test_batch.py``: the deck's key and its cells.


The search on the table model
-----------------------------

Findings R18 and R20, and two measures of the review of commit e5477f7 that the search on the table model
answers. On three specifications that the project had not seen, ``linsize size`` returned a design 14% larger than
one known to meet the first, and none at all for the other two. Its 32 TPE trials found no feasible trial on the
locked specification, so all of the area came from the trust region.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R18
     - At 2.34 candidate-points a core-second, one trust region from the guess spent 9,336 candidate-points in
       499 s on 8 cores, and refining from several starts with NSGA-II in ngspice would not fit in 5 minutes.
     - high
     - Each stage has a count and runs every candidate at all 81 points. The global stage and the polishing
       trust regions run on the table model; the trust regions in ngspice take their slopes from the table
       model, pick each move with the table model corrected by the error that ngspice found nearest, and race
       for three steps before the best goes on; NSGA-II runs on the table model and ngspice runs only its
       finalists. TPE runs only when asked for.
     - The README's Optimiser section gives the counts of ``make size`` at commit 74e9f76 against the rates of
       ``linsize bench``: 1,134 candidate-points in ngspice against 9,336 before. The run took 7.7 min, not 5
       (``sizer:size_time`` in ``signoff/pending``). ``tests/test_search.py``: the global stage and the
       refinement on the closed-form problem, the latter through a table model 10% off that the runs correct.
   * - R20
     - The monotone-area rule would list misses that are not the search's.
     - medium
     - The rule is applied to the binding-only designs: along each axis the stricter specification's design
       runs under the looser one's problem at all 81 points, and a break is listed only where it is feasible
       there and smaller than the looser run's design.
     - ``doc/families.py`` and ``doc/ota_families.json``; ``tests/test_families_report.py`` holds every break
       to a ``sizer:monotone`` row of ``signoff/pending``. The runs at commits fbe1ed5 and b103f13, whose
       source is the same, sized every member, and none of the nine pairs breaks the rule.
   * - S1
     - On specifications that the project had not seen, the tool returned a larger design than a known one, or
       none.
     - high
     - The families of own specifications in ``tests/cases/`` (``families.toml``, and the members written by
       ``family_specifications.py``) change one row or the load of the locked table each, and each is sized from the
       specification alone with the budget of ``make size``.
     - ``tests/test_families.py``: each member loads with exactly its change, and a garbled row fails with a
       message that names it. Every member sized at commits fbe1ed5 and b103f13 (``doc/ota_sizing.md``,
       Families of own specifications): 1,605.6, 1,552.9 and 1,443.7 um2 at 4, 3 and 2 pF, and 2,488.6, 2,427.9, 1,443.7 and
       1,173.1 um2 at 10, 7.5, 5 and 2.5 MHz.
   * - S2
     - From the guess alone, 32 TPE trials found no feasible trial on the locked specification.
     - medium
     - The global stage replaces TPE. In ``make size`` at commit 74e9f76 it kept seven candidates that the
       table model finds feasible with the guard bands, and the first design that met every constraint at every
       point in ngspice was the third candidate run there.
     - ``doc/ota_sizing.md``, Speed comparison, against a start from random draws alone with the same seed and
       counts: the random start ended at 1,597.4 um2 against 1,443.7 um2 from the guess, with 15 candidates in
       ngspice against 14.


Conditions and views
--------------------

Gaps found in the landed project after the search on the table model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - No document named the swing bench's 100 kOhm resistors or the inputs held at vcm.
     - low
     - The README's Specification section states both, and the sizing report's swing row names the resistors.
     - Documents only.
   * - V2
     - The LEF gave no pin a USE or DIRECTION, so vdd and vss read as signal pins.
     - medium
     - The layout writer's port labels set each pin's class and use in Magic.
     - ``tests/test_lef.py`` on the built LEF, and copies with a supply's USE removed.
