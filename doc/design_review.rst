Design review
=============

The regulator is the self-referenced LDO of the letter "Design of
self-referenced wide input voltage range LDO using enhanced current mirror
buffer and improved lead compensation", redrawn for IHP SG13G2. An npn13G2
core, whose PTAT pair Q3:Q4 = 1:8 sets both the reference and the bias,
drives an OTA, an ECM buffer and a thick-oxide PMOS pass device. The plan
("grip-rail architecture") was first reviewed by three reviewers, by reading
and hand calculation without simulation ("Design review of the architecture").

Each finding below is followed to its fix and to the test or run that covers
it. An open row names the part of the plan's order of work (section "Order of
work") that will cover it. Rows R1 to R7 and M1 to M6 come from that first
review. Findings from our own probes of built parts follow under D.

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 28 16

   * - Finding
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1. Eq. 7's multiplier depends on the wiring. With the letter's
       factor 4, VOUT comes out near 1.2 to 1.4 V at tt.
     - serious
     - The wiring is stated (R2 carries the emitters of Q2 and Q4), which
       gives a multiplier of 9/2. The equation core keeps Eq. 7 as printed
       for the reproduction tests and takes the general multiplier by KCL
       from the netlist.
     - Unit test of the general form against hand values. The sizer's VOUT
       against the ``op`` bench at tt within 5 mV.
     - Partly covered now. ``tests/equations.rs`` derives the multiplier
       by KCL from the wiring (``multiplier_follows_from_wiring``: 9/2 for
       ours, 9/5 at k = 4, 4 for the letter's), holds Eq. 7 equal to the
       general form at k = 4 (``eq7_agrees_with_mixed_mode_form``) and
       Eq. 7 to a worked value (``eq7_matches_worked_value_for_letter_divider``).
       The ``op`` comparison waits for part 3 (schematic benches).
   * - R2. R1/R3 = 0.5 assumed a 1.2 V bandgap, but npn13G2 extrapolates to
       1.04 to 1.09 V. VOUT drifts about 400 ppm/C and the 5 mA point falls
       under 1.746 V at -40 C.
     - serious
     - The sizer solves R1/R3 (about 0.7) and R1/R2 from VB(T) simulated at
       its own bias with the tempco of rhigh, and asserts the -40 to 85 C
       spread.
     - Sizer test on three simulated VBE points. The ``vout`` row at -40 C.
       The ``tempco`` bench.
     - Open. Sizer test in part 2, ``vout`` row in part 3, ``tempco`` bench
       in part 5.
   * - R3. Cc relied on the letter's 1/8 without its current split. With
       gQ4/gQ1 near 1 the lead zero lands at 0.15 to 1 MHz and the phase
       margin at 5 mA is 25 to 43 degrees.
     - serious
     - The letter's current split is restored (Q3:Q4 = 1:8 at equal
       currents, Q1 at 8i, Q2 at i), so gQ4/gQ1 = 1/8. The sizer takes Cc
       from Eq. 10 with its own ratio and checks the N1 pole against the
       5 mA crossover.
     - Test of the 1/8 reduction of Cc (4 pF to 0.5 pF for the letter's
       numbers). The ``loop`` bench at 5 mA and 10 mohm. The ``cc_deleted``
       fault.
     - Partly covered now. ``gm_ratio_of_one_eighth_cuts_cc_eightfold`` in
       ``tests/equations.rs`` holds the reduced Cc at exactly 1/8 of the
       plain lead. Its absolute values for the letter's case are 8.96 and
       1.12 pF, not 4 and 0.5 pF, which ``doc/letter_check.md`` reports.
       The ``pm`` row and ``cc_deleted`` wait for part 3.
   * - R4. Per-cell GDS files had no devices. A cell that references
       undefined device cells gives DRC nothing to check and LVS no devices,
       and PCell variants under one name overwrite each other in a merge.
     - serious
     - Raw cells are written to ``build/cells/``. ``layout/merge.py`` writes
       one self-contained GDS for every signed-off cell and fails on a
       duplicate or undefined name. ``layout/devices.py`` names each device
       variant from its parameters (``npn13g2_le0p9u_we0p07u``).
     - Pytest cases of ``layout/merge.py`` in
       ``tests/test_layout_scripts.py``, refusing a cell name defined twice
       (in two files and inside one file) and a name referenced and never
       defined. The LVS device count of ``npn_ptat`` in ``signoff run``,
       with every npn13G2 instance matched.
     - Covered now. Each later cell gets the same LVS device count when its
       layout joins ``signoff run`` (part 4).
   * - R5. Extraction was capacitance only. A 200 um by 5 um Metal2 trunk
       on VOUT is about 3.5 ohm, or 17.6 mV at 5 mA, against the 4 mV/mA
       load-regulation limit.
     - serious
     - ``parasitics = "rc"`` on every cell with MOS devices. R1 is tapped at
       the VOUT pin as a Kelvin connection.
     - The ``load`` row after RC extraction. The sign-off report names
       Magic.
     - Open. Part 4 (layouts of every cell through extraction).
   * - R6. Planted faults would heal or crash. A sizer that re-derives R2
       from the tiling resizes a 1:4 pair back to 1.8 V, and a change to the
       layout alone fails LVS, which counts as a crash.
     - serious
     - One placement record is the single source of a tiled cell's netlist
       and GDS, and the sizer never reads it back. A fault patch changes one
       design choice and its build reruns tile, netlist and gds, never
       ``size``.
     - ``build/place/npn_ptat.json`` is the source of both
       ``cells/npn_ptat.spice`` and the GDS of ``npn_ptat``, and the rebuilt
       check of ``signoff`` holds the committed netlist equal to the built
       one. The four fault entries in ``signoff run``, each turning its row
       from pass to fail.
     - Partly covered now (the placement record and
       ``dummy_column_removed``). ``npn_ratio_1to4`` has its patch and entry
       but can only be caught once the whole LDO and its ``op`` bench exist,
       so it stays in ``signoff/pending`` until part 3. ``cc_deleted`` comes
       with part 3 and ``pass_fingers_halved`` with part 4.
   * - R7. The tiler's four-side rule fails a correct pass cell. A finger
       row has no neighbours above or below, and the tie-off of a dummy
       cannot be read from instances alone.
     - serious
     - Rules per pattern (``centroid`` and ``row``), and an unknown pattern
       is refused. The tie-off of dummies is left to LVS, where a floating
       dummy shows as an extra device.
     - ``cargo test`` cases of ``grip-rail check tile``: a clean centroid
       array, a clean row, a removed dummy column, a removed end dummy of a
       row, an open guard ring, an unknown pattern, a missing and a garbled
       GDS, and two devices whose centroids miss by unequal amounts (in both
       orders). The ``dummy_column_removed`` fault in ``signoff run``, which
       ``check tile`` must catch.
     - Covered now.
   * - M1. MP2 was sized at ss and -40 C. The hv PMOS at about 0.9 V of
       overdrive loses drive when hot, so the 1.3 margin shrinks to about
       1.1 at 85 C.
     - minor
     - MP2 is sized at ss, 85 C, with VSG equal to the dropout input less
       the gate floor, for 5 mA plus the ECM current. The current of MC is
       limited.
     - The ``dropout`` row at ss_bcs and ss_wcs, 85 C.
     - Open. Part 4 (on the extracted layout).
   * - M2. VCE of Q3 and Q4 reaches 1.40 to 1.48 V at ff_bcs, 85 C with
       VOUT at 1.854 V, and a start-up overshoot adds more.
     - minor
     - Long-L OTA diodes or a collector cascode. The sizer asserts VCE at
       VOUT = 1.854 V, ff_bcs, 85 C with 100 mV of margin. The inrush is
       limited for an overshoot under 20 mV.
     - The ``npn_vce`` row at ff_bcs, 85 C. The overshoot of the
       ``startup`` bench.
     - Open. ``npn_vce`` row with the ``op`` bench in part 3, start-up
       overshoot in part 5.
   * - M3. Each npn13G2 instance has 10% IS scatter (one sigma), which Nx
       does not average. With one instance per unit, σ(VOUT) is 35 to 60 mV
       against the 12 mV stretch row.
     - minor
     - Units are repeated instances, never Nx. The sizer computes σ(VOUT)
       from the per-instance figures and Pelgrom terms and sets M instances
       per unit.
     - The ``vout_sigma`` row (40 samples in CI, 500 in ``make mc-long``).
       The sizer's σ estimate against it at one point.
     - Open. σ estimate in part 2, ``vout_sigma`` row in part 5.
   * - M4. Iq at ff_bcs, 85 C, 3.6 V came to about 11.6 uA in the first
       budget, 3% under the limit.
     - minor
     - The letter's current split and i = 0.1 uA bring it near 6 uA. The
       sizer budgets Iq at that corner.
     - The ``iq`` row at ff_bcs, 85 C, 3.6 V.
     - Open. Budget in part 2, ``iq`` row in part 3.
   * - M5. CI time came to 50 to 54 minutes at the plan's rates, with the
       planted faults near 22 minutes rather than 15.
     - minor
     - The CI budget table is corrected. If the measured total passes
       45 minutes, the next review trims temperature points whose worst case
       sits at an end of the range, and no limit is touched.
     - Per-check times from ``build/signoff/ldo/report.json``, recorded in
       the README.
     - Partly covered now by the per-step times of the part 1 CI run in the
       README. Open for every later part that adds runs.
   * - M6. The lowest VIN of the dropout bench must lie between about 1.85 V
       and the OTA's collapse near 1.3 V, or the measure fails and the row
       counts as failed.
     - minor
     - The ``dropout`` bench sweeps VIN from 3.6 V down to 1.6 V and lists
       its measure in ``may_fail`` only if a search needs it.
     - The ``dropout`` row at every corner.
     - Open. Part 3 (``dropout`` bench).

   * - D1. The tiler's rule read each unit's device from the placement
       record by its position, held the guard ring on Activ alone and let a
       scaled unit through. A seeded draw of random damage on ``npn_ptat``
       (120 copies, two seeds) was caught 92 times. Two units that traded
       places with their straps, a ring side missing on pSD, Cont or Metal1,
       a missing ring contact and a scaled unit all passed.
     - serious
     - ``check tile`` reads each unit's device from the port labels that its
       pins reach through the straps, vias and row lines, and compares it
       with the record. The centroid and neighbour rules run on the devices
       so read, and a pin that reaches two ports is a miss. A unit with any
       magnification is refused. Activ, pSD and Metal1 must each enclose
       every unit without running over one, the Activ must lie under pSD
       and the Metal1 must reach the ground port. The ring contacts must lie
       on one line around the array with no gap over 0.4 um, each wholly on
       Activ, pSD and Metal1. The ring is now drawn with its contacts evenly
       spaced from corner to corner.
     - ``cargo test`` cases in ``tests/check_tile.rs``: a swap within the
       centre row and one across rows, a unit wired to no device, a stray
       Metal1 or Metal2 shape across two pins, each ring layer (Activ, pSD,
       Metal1, Cont) with one side removed, a ring side slid off its
       contacts or over the dummies, the ring cut off from ground, one ring
       contact removed, a contact moved 5 nm past the pitch, a unit scaled
       by 0.9 and by 2.0, and the clean array, which must pass. The kit's
       DRC of the redrawn ring in ``signoff run``. A via hanging partly off
       its metal and a ring side narrowed below the kit's minimum width are
       left to that DRC.
     - Covered now.

The whole table stays open in ``signoff/pending``, under the key
``grip-rail:doc:design-review``, until every row is covered.
