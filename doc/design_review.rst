Design review
=============

The regulator is the self-referenced LDO of the letter "Design of
self-referenced wide input voltage range LDO using enhanced current mirror
buffer and improved lead compensation", redrawn for IHP SG13G2. An npn13G2
core, whose PTAT pair Q3:Q4 = 1:8 sets both the reference and the bias,
drives an OTA, an ECM buffer and a thick-oxide PMOS pass device. The plan
("grip-rail architecture") was first reviewed by three reviewers, by reading
and hand calculation without simulation. A scratch transistor-level study on
the kit's models came next, and one fresh reviewer then read the changed plan
(the second review). A second scratch study added the kit's mismatch models
for the core, a third review by one fresh reviewer followed, and then a third
scratch study. All of them are recorded in "Design review of the
architecture".

Each finding below is followed to its fix and to the test or run that covers
it. An open row names the part of the plan's order of work (section "Order of
work") that will cover it. Rows R1 to R7 and M1 to M6 come from the first
review. R8 to R11 come from the first scratch study and R12 to R15 and M7 to
M11 from the second review (section "Second review, after a scratch study").
R16 to R18 come from the second study (section "What a second scratch study
showed"), R19 to R22 and M12 to M16 from the third review (section "Third
review, after the second study") and R23 from the third study (section "What a
third scratch study showed"). Where a later study came back to a finding (R10,
R12, R14 and R21), its row gives the latest state. R8 and R12 replace the Cc of
1 to 2 pF that the plan took from R3's fix, and the first study measured a VCE
of at most 0.79 V in regulation, well under the estimate in M2. Findings from
our own probes of built parts, those of the fresh review of the sized OTA
and those of a later review of the sizer (D7 and D8), of a fresh review of its second half (D9 to D15) and of the sized second half (D16) follow under D.
D17 is the plain NMOS mirror of the OTA and D18 to D25 come from its fresh
review. D26 to D28 are MN1's gate diode, a tried width of MC and the first
solve's lost crossing, and D29 onward come from their fresh review.
S1 to S6 come from the review of the sizer's search and the DC-solution rule
(section "Review of the sizer's search and the DC-solution rule").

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
       The sizer prints the multiplier that the equation core gives for
       k = 4 (9/5) and the VOUT of the general form beside that of the core
       deck. ``kcl_multiplier_for_k_4_by_hand`` in ``tests/sizing.rs`` holds
       the KCL multiplier at k = 4 to a hand derivation. The ``op``
       comparison waits for part 3 (schematic benches).
   * - R2. R1/R3 = 0.5 assumed a 1.2 V bandgap, but npn13G2 extrapolates to
       1.04 to 1.09 V. VOUT drifts about 400 ppm/C and the 5 mA point falls
       under 1.746 V at -40 C.
     - serious
     - The sizer solves R1/R3 (about 0.7) and R1/R2 from VB(T) simulated at
       its own bias with the tempco of rhigh, and asserts the -40 to 85 C
       spread.
     - Sizer test on three simulated VBE points. The ``vout`` row at -40 C.
       The ``tempco`` bench.
     - Partly covered now. The sizer (``grip-rail size ldo``, ``src/size.rs``
       and ``src/core.rs``) solves R1/R3 and R1/R2 from VB(T) simulated at
       -40, 27 and 85 C with the tempco of rhigh, and reports the spread at
       each corner in ``doc/sizing.md``.
       ``resistor_solve_matches_a_hand_solution`` in ``tests/sizing.rs``
       holds the solve on three fixed VB(T) points
       (``tests/cases/sizing/solve_points.csv``) to a hand solution within
       0.1%. The ``vout`` row at -40 C waits for part 3 and the ``tempco``
       bench for part 5.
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
     - Partly covered now. The sizer checks the VCE of every npn13G2 at
       VOUT = 1.854 V, ff_bcs, 85 C, for at least 100 mV of margin under
       1.5 V, and refuses a sizing that falls short
       (``refuses_a_vce_margin_under_100_mv``). The ``npn_vce`` row waits for
       part 3 and the start-up overshoot for part 5.
   * - M3. Each npn13G2 instance has 10% IS scatter (one sigma), which Nx
       does not average. With one instance per unit, σ(VOUT) is 35 to 60 mV
       against the 12 mV stretch row.
     - minor
     - Units are repeated instances, never Nx. The sizer computes σ(VOUT)
       from the per-instance figures and Pelgrom terms and sets M instances
       per unit.
     - The ``vout_sigma`` row (40 samples in CI, 500 in ``make mc-long``).
       The sizer's σ estimate against it at one point.
     - Partly covered now. ``sigma_estimate_against_40_mismatch_samples``
       holds the sizer's σ estimate to a 40-sample mismatch run. The
       ``vout_sigma`` row waits for part 5.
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
   * - R8. A Cc of 1 to 2 pF gives up the lead at 5 mA. With 0.1 uA in the
       OTA the N1 pole for 1.5 pF lies near 290 kHz, under the 0.9 MHz
       crossover. The first scratch study at tt, 5 mA and 10 mohm found
       35.7 degrees at 1.5 pF, 86.9 at 0.2 pF and 14.5 without Cc.
     - serious
     - Cc is kept small enough that the N1 pole stays three times above the
       5 mA crossover, near 0.2 to 0.3 pF. R18 replaces this rule as the way
       Cc is picked.
     - The ``pm`` row at 5 mA at every corner. The ``cc_deleted`` fault.
     - Open. Part 3 (schematic benches).
   * - R9. VOUT drifts up at no load. The subthreshold floor of MC (1.8 nA)
       times the gain of the ECM and pass mirror (about 2000) is 3.6 uA,
       more than the 1.5 uA that the VOUT domain draws. The first study
       found VOUT at 2.04 V at ff_bcs, 85 C, 3.6 V with no load.
     - serious
     - A pull-up current I_off into the pass gate forms a dead zone. The
       sizer budgets the leakage with a margin of 3, and the project adds
       its own row ``vout_noload``.
     - ``vout_noload`` from the ``op`` bench at no load at every corner. The
       sizer's leakage budget and a test of its refusal.
     - Partly covered now. The sizer's leakage budget at ff_bcs, 85 C and
       its refusal (``tests/leakage.rs``, D12). ``vout_noload`` in part 3.
   * - R10. The pass gate seemed unable to reach low enough. With MN1's gate
       at 1.2 V the first study read a floor of 0.88 to 0.91 V at ss, -40 C,
       where 5 mA at a VIN of 2.1 V needs 0.877 V. The second study withdrew
       this. The 0.88 V figure was the pass gate in the low state (R17), and
       the stack itself pulled the gate to 0.21 to 0.22 V at ss from -40 to
       85 C with 7.7 to 10.7 mA in hand.
     - serious
     - MN1's gate is biased on chip from VOUT. The floor check of R13 is
       kept, because the floor still rises when hot.
     - The sizer's floor check. The ``dropout`` row.
     - Partly covered now. The sizer reads the floor from the whole
       regulator with VOUT held 2 % low and checks it against the need at
       ss, -40, 27 and 85 C (``tests/pass.rs``, D11). ``dropout`` in part 3.
   * - R11. The OTA has a systematic offset. Its mirror devices sat at
       unequal drain voltages, which put VOUT 15 mV high at tt in the first
       study.
     - serious
     - A cascoded OTA output branch holds the mirror drains equal over the
       range of VCTRL.
     - The sizer's VOUT against the ``op`` bench at tt within 5 mV.
     - Partly covered now. Every OTA mirror has wide-swing cascodes on its
       input and its output, so both devices of a pair sit at the same drain
       voltage, and the sizer holds the saturation margin of each device at
       100 mV or more at every corner. VOUT against ``op`` within 5 mV waits
       for part 3 (schematic benches).
   * - R12. Mirrors sized for mismatch leave no room for Cc. A 1% error in
       any OTA mirror moves VOUT by about 10 mV, so the 12 mV row asks for
       tens of um2 per device and about 0.4 pF on N1. By hand the N1 pole
       then falls near 180 kHz with 0.2 pF and 270 kHz with none, and the
       margin at tt, 5 mA drops under 45 degrees. The second study confirmed
       it. Mirrors sized for about 13 mV gave at best 38 degrees at tt and
       44.6 at ff_bcs, 85 C (5 mA, 10 mohm).
     - serious
     - The mirrors take their share of σ first, and the poles use their real
       gm and capacitance. Where the margin is short the OTA current is
       raised rather than the mirrors shrunk. With Q3 and Q4 at k = 4 times
       the units, mirrors of the same area (W/L times 4) and Cc = 0.5 pF,
       the second study found 49.6 and 51.5 degrees at those corners, and at
       least 90 at 0.5 ohm, drawing 3.3 uA at tt and 5.9 uA at ff_bcs, 85 C.
       The sizer refuses a sizing for which no Cc meets its margin.
     - The sizer's refusal test. The ``pm`` row at every corner, ss_wcs,
       -40 C included.
     - Partly covered now. The sizer sizes each OTA mirror pair for a third
       of the core's σ and computes the poles at N1, at both PMOS diode
       nodes and at VB from table gm and the kit's operating-point
       capacitances at all five corners (in ``doc/sizing.md``).
       ``n1_pole_against_an_ac_run_of_the_ota`` in ``tests/sizing.rs`` holds
       the N1 pole to an AC run within 20%. The Cc sweep and the step-down
       of mirror area wait for part 2, second half of the sizer, and the
       ``pm`` rows for part 3 (schematic benches).
   * - R13. MP2 was sized for a 0.4 V gate, but the gate floor is higher and
       rises when hot. With a 0.5 V floor, 36 fingers come to about 305 mV
       at ss, 85 C, and with the floor at 0.6 to 0.7 V when hot, to 315 to
       470 mV. The floor had been checked only at -40 C, where it is now
       lowest.
     - serious
     - MP2 is sized at ss, 85 C with its gate at the hot floor and VIN at
       0.98 VOUT + 0.3 V. The floor is checked against the need at every
       temperature.
     - The ``dropout`` row at ss_wcs and ss_bcs, 85 C. A second-opinion DC
       run of MP2 in the sizer.
     - Partly covered now. MP2 is sized at ss, 85 C at the hot floor, with
       a second-opinion DC run of MP2 and of the floor in ``tests/pass.rs``.
       ``dropout`` in part 3.
   * - R14. Start-up let go before the loop could hold. At ss, -40 C the
       PMOS threshold is about 0.25 V higher, so the loop holds the pass
       gate only above about 1.5 V, while OVD1 released at 1.2 to 1.3 V and
       I_off held the gate up in between. The second study confirmed it at a
       lower level. At ss_wcs, -40 C, 2.2 V the loop is up to 0.69 mA short
       of a 5 mA load for VOUT between 1.03 and 1.15 V. The third study
       fixed it with a transistor-level OVD1. A plain operating point there
       at 5 mA came to 1.8027 V instead of 1.027 V, the release (1.16 to
       1.56 V) followed the loop's need (0.90 to 1.16 V) with at least
       147 mV between them, and OVD1 drew 0.25 to 0.86 uA.
     - serious
     - OVD1 releases on a replica of the loop's own need and holds the gate
       until the loop carries the full load at every corner. The hand-over
       overlaps and one release level is stated. The hold is static, built
       from a chain of PMOS and NMOS diodes from VOUT, a mirror that pulls a
       hold node down, a weak pull-up from VIN and a sink on the pass gate.
     - The ``startup`` bench at every corner at 10 uA and 5 mA, with a
       constant-current load. ``op`` at ss_wcs, -40 C from a plain operating
       point.
     - Partly covered now. The sizer finds the loop's full-load level and
       the release at every corner by sweeps of a held VOUT, and prints the
       misses (D14). ``startup`` and ``op`` in part 3.
   * - R15. Load regulation depends on the output resistance of the OTA.
       4 mV/mA asks for a gain of 10 to 13 from VOUT to VCTRL, about
       100 Mohm at 0.1 uA. Plain mirrors with an Early voltage of 10 to 20 V
       give 4 to 10 mV/mA by hand. The first study measured 1.68 mV/mA at tt
       and 3.26 at ff, 85 C with a 1 um MC, a margin of 18%.
     - serious
     - The OTA output branch is a wide-swing cascode, and the sizer budgets
       the OTA gain against ``load_reg`` at ff_bcs, 85 C.
     - The ``load_reg`` row at every corner.
     - Partly covered now. The sizer budgets the gain from VOUT to VCTRL
       against the ``load_reg`` row at ff_bcs, 85 C and refuses a sizing
       that falls short (``refuses_an_ota_gain_short_of_the_load_budget``).
       The ``load_reg`` row waits for part 3 (schematic benches).
   * - R16. σ(VOUT) is far above the stretch row. The second study ran the
       core with an ideal OTA and the kit's mismatch over 40 seeds at tt and
       found 117, 86 and 62 mV at M = 1, 2 and 4. Two single npn13G2
       instances differ in VBE by 3.8 mV (one sigma). Its estimate of M near
       95 for 12 mV does not hold (M15).
     - serious
     - The ``vout_sigma`` row is out of reach in this release and is printed
       unmet with its best figure. M and k are chosen as far as the area row
       allows, and the sizer prints σ and the untrimmed yield in the band.
       The trim DAC of the next release closes the gap.
     - The ``vout_sigma`` row (40 samples). The sizer's σ against a
       40-sample run of its core deck.
     - Partly covered now. The sizer computes σ(VOUT) from the kit's
       per-instance area scatter of npn13G2, the sheet scatter of rhigh and
       the Pelgrom terms of the OTA mirrors, chooses M from the area row,
       and prints σ and the untrimmed yield in the band.
       ``sigma_estimate_against_40_mismatch_samples`` holds the core's
       estimate to a 40-sample mismatch run of the core deck within 25%.
       The ``vout_sigma`` row stays in ``signoff/pending`` with the best
       figure.
   * - R17. The DC operating point is ambiguous at ss_wcs, -40 C, 5 mA. In
       the second study ngspice settled at a VOUT of 1.03 to 1.15 V every
       time, even from a nodeset at the regulated solution, while a VIN ramp
       into a resistive load reached regulation.
     - serious
     - No ``.nodeset`` or ``.ic`` is used. The first fix read ``op`` after a
       VIN ramp, and R19 replaces it with a static start-up hold and a plain
       operating point.
     - ``op`` at ss_wcs, -40 C, 5 mA, and its agreement with a plain
       operating point at tt.
     - Open. Part 3 (schematic benches).
   * - R18. The N1-pole rule does not pick Cc. In the second study the
       margin grew with Cc up to 0.3 to 0.5 pF and fell beyond.
     - serious
     - The sizer picks Cc from an AC sweep of its own loop deck at 5 mA at
       tt, ss_wcs and ff_bcs, for the largest worst-case margin. R21 widens
       the sweep to every corner.
     - The sizer's Cc against the ``loop`` bench at tt.
     - Open. Cc sweep in part 2, second half of the sizer, ``loop`` bench in
       part 3 (schematic benches).
   * - R19. An ``op`` read after a ramp is blind at no load and cures
       nothing. With no load an overshoot decays only through the few uA of
       the VOUT domain, and 20 mV takes 14 ms at tt and 24 ms at ss_wcs,
       -40 C. A reading 1 to 2 ms after the ramp shows a low Iq, because the
       dead zone keeps MP2 off while C_L feeds the load, and it hides the
       rise of R9 (57 ms to pass 1.854 V at ff_bcs, 85 C). With a constant
       5 mA load the ramp stalls in the same low state that the DC solver
       finds.
     - serious
     - OVD1 holds the gate down statically below its release level, so the
       low state is not a DC solution. Every bench starts from a plain
       operating point. The ``startup`` bench adds a slow DC sweep of VIN
       from 0 V at 5 mA, which must end within 1 mV of ``op``.
     - ``op`` at every corner. The DC sweep of ``startup`` at ss_wcs, -40 C,
       5 mA.
     - Open. Part 3 (schematic benches).
   * - R20. The AC and sweep benches, and the sizer's Cc sweep, start from
       the false state at ss_wcs, -40 C, 5 mA. The study's operating point
       sat at 1.03 to 1.15 V there every time, and the 0.88 V floor of the
       first study was read in that state.
     - serious
     - OVD1's static hold, or a stand-in clamp in the sizer's deck, removes
       the state. Every bench prints the VOUT of its operating point and
       gives no figure when it is out of band, so a false state fails the
       run.
     - A bench test on a stand-in whose operating point lies out of band,
       which must fail.
     - Open. Part 3 (schematic benches).
   * - R21. The phase margin at the cold corners is about 44 to 48 degrees.
       At ss_wcs and ff_wcs, -40 C, i drops to 0.53 of typical, and the tt
       data interpolate to 44 to 48 degrees before extraction. Raising k to
       8 would put Iq at ff_bcs, 85 C, 3.6 V at 10.5 to 13.4 uA. The third
       study resolved it. With a static start-up hold, k = 4 and mirrors at
       a quarter of the second study's area (P 1.5u/7.5u, N 2u/12.5u), the
       worst margin over 30 corner points at 5 mA and 10 mohm was
       68.3 degrees with Cc at 0.35 pF, at least 82 degrees at 0.5 ohm and
       86 at 10 uA, with no added Iq. Half the area gave 54.6 degrees. The
       σ share of the mirrors rises to about 26 mV (Pelgrom estimate), which
       takes the total from about 65 to 67 mV.
     - serious
     - The sizer sweeps Cc over all five corners, both temperature ends,
       10 uA and 5 mA and both ESR values, with a floor of 55 degrees. The
       OTA mirrors are sized for a third of the core's σ rather than
       12.8 mV, and their area is stepped down until the worst margin of the
       sweep reaches 55 degrees. The cascode bias is part of the Iq budget.
     - The ``pm`` row at every corner, ss_wcs and ff_wcs at -40 C included.
       The sizer's refusal test.
     - Covered in the sizer's own decks by D17. With the cascoded OTA the
       mirrors stepped to 2 um and Cc 1.6 pF left 57.2 degrees at 5 mA but
       28.1 degrees at 10 uA, because VCTRL's pole (about 1.6 kHz) lay under
       the 11 kHz crossover. With the plain NMOS mirror no step was taken, and
       at Cc 3.2 pF the sizing report gives at worst 69.9 degrees at 5 mA and
       86.5 at 10 uA, both at 10 mohm, over the points that solved. The points
       at ff_bcs and ss_bcs, 85 C have no operating point (D15), so the row
       stays listed under ``ldo:spec:pm`` until the ``loop`` bench of part 3
       measures it.
   * - R22. Ramp benches would swell CI. About 250 transients of 1 to 30 ms
       on the extracted netlist would add 20 to 60 minutes on two cores.
     - serious
     - The ramps went with R19. A transient bench is timed on the extracted
       top cell and entered in the CI table before it lands.
     - The CI time table in the README.
     - Open. Part 3 (schematic benches).
   * - R23. A plain operating point may fail to converge at 5 mA. In the
       third study it failed at tt, ss_bcs and ff_bcs, and ngspice printed a
       state that was not a DC solution (VOUT 1.31 V, with 23.7 mA from VIN
       against a 5 mA load).
     - serious
     - A bench may seed Newton from a first solve in which a source holds
       VOUT at 1.8 V, and the slow DC sweep of the ``startup`` bench must
       agree with that point within 1 mV. No seed is typed in, and every
       bench refuses an out-of-band VOUT.
     - ``op`` at tt, ss_bcs and ff_bcs, 5 mA. The agreement of the sweep.
     - Open. Part 3 (schematic benches).
   * - M7. In ``npn_core`` a strap alone cannot tell the devices apart,
       because Q1 and Q2 share a collector and a base, and Q1 and Q3 a base
       and an emitter.
     - minor
     - The tiler's rule reads the collector and emitter of each unit.
     - A ``check tile`` case that swaps a Q1 unit with a Q2 unit of
       ``npn_core``.
     - Partly covered now. ``check tile`` reads the device of each unit from
       the wiring of its collector and emitter, with cases in
       ``tests/check_tile.rs`` on the PTAT pair. A swap case on ``npn_core``
       waits until the core is tiled in part 4 (layouts).
   * - M8. No locked row holds VOUT at no load, and the ``iq`` row passes
       wherever VOUT sits.
     - minor
     - The project adds its own row, ``vout_noload``.
     - The ``vout_noload`` row.
     - Open. Part 3 (schematic benches).
   * - M9. The OTA drives VCTRL weakly, so a start-up capped at the ECM
       limit overshoots by 35 to 65 mV against a 20 mV target.
     - minor
     - The start-up ramps down as it releases.
     - ``overshoot_mv`` of the ``startup`` bench.
     - Open. The ``startup`` bench comes with the schematic in part 3, and
       its overshoot is held in part 5 (start-up, PSRR, tempco, steps, Monte
       Carlo).
   * - M10. The leakage budget left out the PMOS output of the ECM, which
       the same gain multiplies.
     - minor
     - It is now in the budget.
     - The sizer's leakage budget test.
     - Open. Part 2, second half of the sizer.
   * - M11. A loop break at VCTRL misses the parallel paths from VOUT to the
       pass gate (MN1's bias, I_off and OVD2).
     - minor
     - The loop is broken on the wire to MP2's gate, which the ``pass`` cell
       brings out as a port of its own.
     - The ``loop`` bench, with a diagnostic probe at VCTRL.
     - Open. Part 3 (schematic benches).
   * - M12. A release level set at the OTA's diode plus 0.3 V lands at 1.66
       to 1.76 V at ss_wcs, -40 C, 40 to 140 mV below regulation.
     - minor
     - The release level lies between the loop's full-load hold level and
       the band, with margin to each.
     - The release level printed by the sizer at every corner.
     - Open. Part 2, second half of the sizer.
   * - M13. The tables still listed ``npn_core`` as M:8M:8M:8M. At k = 4 it
       is 4M:32M:8M:8M, and a core tiled from the old row with R2 sized for
       5i puts VOUT near 2.9 V.
     - minor
     - The tables now give kM:8kM:8M:8M.
     - The sizer's VOUT against ``op`` at tt.
     - Partly covered now. The sizer writes the tiling command
       (``grip-rail tile npn`` with ``--ratio 4:32:8:8`` and ``--units M``)
       into ``build/sizing/ldo.json`` and ``doc/sizing.md``, and R2 is solved
       for the (1 + k) i that it carries. The comparison with ``op`` waits
       for part 3 (schematic benches).
   * - M14. Eq. 10 as printed puts the zero at 199 kHz for 0.5 pF and
       801 kohm, but the degeneration of Q4 and the loading of VB bring it
       near 120 kHz.
     - minor
     - The sizer reports both forms and cross-checks the full one.
     - The sizer's zero against an AC run.
     - Partly covered now. The sizer prints both, 300 kHz and 185 kHz for
       its first Cc (a ratio of 0.62). The AC cross-check of the zero waits
       for part 2, second half of the sizer.
   * - M15. The σ points fit a floor of about 24 mV that M does not remove,
       so M near 95 for 12 mV was not supported.
     - minor
     - The plan states that no M within the area row reaches 12 mV.
     - The sizer's σ against a 40-sample run.
     - Partly covered now. The sizer's table of core σ against M shows that
       no M within the area row reaches 12 mV. The ``vout_sigma`` row waits
       for part 5.
   * - M16. The cascoded NMOS output keeps its gain only down to two
       saturation voltages, while MC needs a gate near 0.2 V at ff_bcs, 85 C
       with no load.
     - minor
     - The leakage budget takes MC at the real floor of the output.
     - ``vout_noload`` at ff_bcs, 85 C.
     - Partly covered now. The sizer holds the NMOS output cascode in
       saturation at the VCTRL of the least load at every corner. The
       leakage budget at the real floor waits for part 2, second half of the
       sizer, and ``vout_noload`` for part 3 (schematic benches).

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
   * - D2. The OTA's bias and headroom were judged at each corner's own
       temperature only and with VOUT at the core's own value, against
       the plan's rule of VOUT's lower bound. MC's gate voltage came from
       tables of a 10 um device. A fresh reviewer found that MC needs more
       gate voltage hot than cold (1.264 V at ss, 85 C against 1.227 V at
       ss, -40 C), so VCTRL fell 34 mV short at ss_bcs, 85 C, and that at
       1.746 V the PMOS mirrors and the PMOS output cascode kept only 89 and
       67 mV (hand estimates from the tables).
     - serious
     - Every OTA check now runs at the five corners at -40, 27 and 85 C
       with VOUT at 1.746 V. The gm/ID tables gained tt, ss and ff at the
       temperatures that were missing, and MC's gate voltages come from
       runs of MC alone at its own size. VCTRL's reach is held at every
       point through the margin of the PMOS output cascode at MC's
       full-load gate voltage.
     - ``doc/sizing.md`` (section "Saturation of the OTA"), and
       ``the_committed_spec_meets_every_budget`` in ``tests/sizing.rs``.
     - Covered now for the sizer. The ``op`` and ``load_reg`` rows at
       ss_bcs and ss_wcs, 85 C wait for part 3 (schematic benches).
   * - D3. The NMOS mirror drains sat 15 to 17 mV under the hand bias model
       in the sizer's own runs, because the tables carry no body effect,
       and with the run's drain the NMOS mirrors kept only 94 mV at
       ss_bcs, 85 C. A divider from VOUT also moved the NMOS drains the
       wrong way over the process corners, so no share held every corner
       at VOUT's lower bound.
     - serious
     - The NMOS cascode gate now sits on a tap across a replica stack (a
       cascode diode on a mirror diode), so its drains follow the mirror's
       own VGS. A first operating point of the OTA at every point measures
       the model's error, the shares are chosen again with it, and every
       saturation margin is read from the final operating point.
     - ``mirror_drains_against_the_ota_operating_point`` (the model within
       30 mV and the corrected model within 3 mV of the run at all 15
       points).
     - Covered now.
   * - D4. The loop can first carry the full load only near 1.5 to 1.65 V of
       VOUT (reviewer's estimate), because MC needs 1.1 to 1.3 V for 5 uA
       and the cascoded output tops out 0.4 V or so under VOUT. The
       scratch studies put this level at 0.90 to 1.16 V, so the start-up's
       release window between it and 1.746 V shrinks to about 100 mV.
     - serious
     - MC's size and the ECM's gain are the lever. The sizer's second half
       must find the full-load hold level at every corner and temperature
       and refuse a sizing that leaves no margin for the release.
     - The ``startup`` bench and its slow DC sweep at ss_bcs and ss_wcs,
       85 C, 5 mA with a constant-current load.
     - Open. Hold level in part 2, second half of the sizer, ``startup``
       bench in part 3.
   * - D5. The PMOS mirror width is set by the bias window, not by its share
       of sigma (27.9 um against 0.85 um for the share alone at L = 10 um),
       and the diode poles sit at 390 to 750 kHz. Stepping the area down at
       the same length, as the plan intends for the phase margin, closes
       the window, and the reviewer estimates sigma near 43 mV once the
       poles reach the third study's.
     - serious
     - ``doc/sizing.md`` now says which constraint set each width. The
       step-down must shorten the mirrors at a kept W/L, and sigma and the
       band yield must be printed again after it.
     - The ``pm`` row at ss_wcs and ff_wcs, -40 C. ``vout_sigma`` at the
       final mirror size.
     - Open. Part 2, second half of the sizer (Cc sweep and step-down),
       ``pm`` in part 3.
   * - D6. Smaller points of the same review: the quiescent budget was
       printed at tt only; the bias dividers hold far more rhigh than the
       plan's 2 Mohm; the cascode gates follow VOUT and so open a small
       feed-forward path into VCTRL near the crossover; and the OTA deck
       held VOUT at 1.8 V while the report said otherwise.
     - minor
     - The report now prints the greatest current from VOUT over every
       point (6.3 uA at ff_bcs, 85 C) and the OTA deck runs at the stated
       VOUT. The area of the bias resistors and the feed-forward through
       the cascode gates go to the area budget and the Cc sweep, whose
       deck must hold the real dividers.
     - ``doc/sizing.md``. The area row and the ``loop`` bench at 0.5 ohm.
     - Partly covered now. Area budget and Cc sweep in part 2, second half
       of the sizer, ``loop`` in part 3.

   * - D7. The general form of the output voltage sat 17 mV under the core
       deck's VOUT at tt, 27 C (1.7829 V against 1.7999 V). The drop across
       R2 was 55.0 mV in the run against VT ln 8 = 53.8 mV, because the
       kit's npn13G2 model has a forward emission coefficient nf of 1.018
       and the equation core took it as 1.
     - minor
     - nf is read from the kit's HBT model file through each corner's
       section of the corner file, and the general form takes nf VT ln 8
       (``mixed_mode_vout``). It now sits 2.8 mV under the deck. Of R2's
       drop, 0.3 mV (55.04 mV in the run against nf VT ln 8 = 54.75 mV) is
       still outside the form. By hand, the model's reverse Early effect on
       Q3's 55 mV higher VBE accounts for about that much. The core's
       mismatch sensitivities and the small-signal gm (I/VT) still take
       nf = 1, which understates the npn shares of sigma and overstates gm
       by 1.8 %. They are left as they are until the second half of the
       sizer, because this repair was to change no other figure.
     - ``general_form_with_the_emission_coefficient_meets_the_core_deck``
       (within 3 mV, and the form with nf = 1 must miss by more) in
       ``tests/sizing.rs``. In ``tests/kit.rs``, the VBE step per decade of
       one unit swept from 1 nA to 10 uA at tt, 27 C against nf VT ln 10
       (61.02 mV against 60.63 mV, within 2 %), and model files without nf
       or with a garbled nf, which are refused.
     - nf in the general form covered now. Sensitivities and gm in part 2,
       second half of the sizer.
   * - D8. Resistor segments got no check against the kit PCell's limits, so
       a segment shorter or narrower than the PCell draws would only fail
       at layout.
     - minor
     - Every segment that the sizer makes (the divider and the five bias
       resistors) is held to the least and greatest length and width of
       the kit's resistor PCell, read from its tech file, and a sizing
       with a segment outside them is refused, naming the resistor. The
       committed unit is 0.5 um wide, exactly the least width of rhigh.
     - ``refuses_a_resistor_segment_past_the_pcells_limits`` in
       ``tests/sizing.rs`` (0.495 um wide and 0.955 um long are refused).
       In ``tests/kit.rs``, a case 5 nm past and one at each of the four
       limits, and a tech file with a limit missing or garbled.
     - Covered now.
   * - D9. With the buffer's PMOS mirror on VOUT, as the plan drew it, MC's
       current drawn from VOUT changes with VCTRL, and with the OTA's gain of
       several thousand this is a negative conductance at VOUT of about 0.5 S.
       A scratch run of the whole regulator read a loop gain of -480 at MP2's
       gate with no output pole.
     - serious
     - MP3 and MP4 hang from VIN, as the plan's port table already has it.
       MN3 and MN4 need not match MC's density, since the buffer's gain is
       set by like devices. The plan's text still says VOUT and unity gain.
     - ``margins`` refuses a loop that starts more than 135 degrees from
       zero (``a_loop_of_the_wrong_sign_has_no_margin``). The ``loop`` bench
       in part 3.
     - Partly covered now. The plan's text is not corrected here.
   * - D10. A fresh review of the sizer's second half found the pass device
       and the start-up checked only on the OTA's first mirrors, while the
       Cc sweep may step the mirrors to shorter lengths, which moves VCTRL's
       ceiling and so MP2's current at the floor.
     - serious
     - Run the floor, need and start-up decks again on the chosen mirrors.
     - A field naming the mirror length of each run set.
     - Covered now. After the mirror steps the pass device and the start-up
       are sized again on the chosen mirrors, and the loop is swept again
       where either moved. Each design records the mirror lengths of its
       runs (``the_pass_device_and_start_up_ran_on_the_chosen_mirrors``).
       In the sizing before D17 neither moved at the 2 um mirrors: MP1 and
       MP2 kept 3 and 60 fingers and the floors rose by at most 4 mV. In the
       present sizing report no step is taken, and the pass device and the
       start-up are sized again once more after MN1's gate is centred (D26).
   * - D11. MP2's drive at dropout is capped by MC's ceiling current (20
       times 50 times MC's current less I_off), not by MP2's width, so the
       floor sits at 0.51 to 0.69 V at ss rather than the study's 0.21 V, and
       more fingers buy little.
     - serious
     - Derive MC's width and length from its ceiling at ss and its leakage
       at ff, and print MC's ceiling current beside MP2's at each floor point.
     - A sizer refusal with a weaker MC. The ``dropout`` row at ss, 85 C.
     - Open. Listed under ``grip-rail:command:size-ldo``. MC is still the
       spec's 0.3 um by 1 um. With the plain NMOS mirror the leakage budget
       does not bound MC (a margin of 255 against 3), and a width chosen
       against the OTA output's window (0.6 um) cost MN4 and MN1 their margins
       in the loop (D27).
   * - D12. I_off, a copy of MN1's bias current, spreads about 6 to 1 over
       the corners, which squeezes it between the leakage budget and the iq
       row. The budget runs at ff_bcs, 85 C only, while ff_wcs, 85 C has the
       same leakage and less I_off. With MC's drain now at VIN its leakage
       rises too.
     - serious
     - MO1:MO2 at 1:4, an I_off of smaller spread, and the leakage deck at
       ff_wcs, 85 C as well. I_off was cut from 1 to 0.4 uA for the iq row.
     - A leakage refusal at ff_wcs, 85 C. ``vout_noload`` and ``iq`` in
       part 3.
     - Open.
   * - D13. The Cc grid (0.4 to 4 pF in five values) and the mirror steps
       (10, 5, 2 and 1 um at one W/L) are coarse. A choice at the grid's edge
       is taken silently, and each step costs sigma and untrimmed yield
       (by the review's estimate 42, 75 and 140 mV at 5, 2 and 1 um).
     - serious
     - A logarithmic grid that refuses a choice at its edge, gm/ID tables
       at about 7 and 3 um, and the cap_cmim bottom plate in the deck.
     - A test of ``choose`` at the grid's edge.
     - Open. With the plain NMOS mirror (D17) no step was taken, the
       mirrors stay at 10 um and their share of sigma(VOUT) is 13.7 mV. The
       test against 40 mismatch samples agrees for both pairs at 10 um. It
       keeps the NMOS pair of the earlier sizing at 12.9 um by 2 um as a fixed
       case, where Pelgrom's estimate is 4.61 % against 3.43 % from the samples,
       as a listed miss. The grid's edge refusal is still missing.
   * - D14. The start-up's release follows VIN. The first OVD1 had a
       grounded-gate PMOS pull-up whose current rose about four times from
       2.2 to 3.6 V, and the sizer's sweeps found it never released at
       ss_wcs, -40 C, 3.6 V. The loop's full-load level found by the sizer's
       sweeps rises with temperature (1.06 V at ff, -40 C to 1.32 V at ss,
       85 C), while a chain of diodes falls with it.
     - serious
     - A second OVD2, a resistor and a long NMOS diode with a resistor
       pull-up, never released at ss_bcs, 85 C, 3.6 V, and about 300
       sizings of it met no window. The third OVD2 is a long NMOS (0.3 um by
       35.5 um) with its gate on VOUT, as MC's gate is when the loop runs
       out of drive, loaded from VOUT by 3 Mohm of rppd, and an inverter
       from VOUT that closes a switch on OVD1's hold node; nothing in its
       threshold follows VIN. A decks study on the sizer's sweep decks
       released it between 1.269 and 1.616 V over the 30 points, 15 mV past
       the 100 mV margin at the worst (ff_wcs, 85 C, 2.2 V), with the
       release moving 7 to 9 mV from 2.2 to 3.6 V.
     - The start-up checks in ``tests/startup.rs``. The sizer's own sweeps
       of the third detector. The ``startup`` bench of part 3 at both VIN.
     - Open. The margin is thin and was read on a 20 mV grid. Drawn as a
       stack of 10 um segments (D30) the 35.5 um detector released 39 mV
       lower and missed the full-load level at ff_wcs, 85 C, 2.2 V by 23 mV.
       Scratch sweeps of the stack at 35.5, 40, 44 and 48 um (ff_wcs, 85 C,
       2.2 V, ss_wcs, 85 C, 2.2 V and ss_bcs, 85 C, 3.6 V) moved the release
       by about 16 to 21 mV per um, so the detector is now 39 um, four
       segments of 9.75 um. In the sizing report it releases between 1.249
       and 1.616 V, 16 mV past the margin at ff_wcs, 85 C, 2.2 V and 30 mV
       under the band's bottom less the margin at ss_bcs, 85 C, 3.6 V.
   * - D15. Seeded operating points are not shown to be the regulated
       solution. A plain operating point of the whole regulator did not
       converge within two minutes at tt, 5 mA, so the sizer seeds every
       point from a solve with VOUT held at the target.
     - serious
     - A KCL check of every point and, for each seeded point, a slow DC
       sweep of VIN that must end within 1 mV (R23).
     - Every loaded point is seeded by a sweep of VOUT held by a source
       that climbs in 10 uV steps to one step under the first fall of the
       source's current through zero; the node voltages of that step, VOUT
       among them, are the nodesets of a free operating point, and that
       point's VOUT must lie within 100 uV of the seed's (``read_seed``,
       ``check_seed`` and ``check_agreement`` with their tests). The free
       run asks ngspice for Newton alone, and a run that stepped gmin or
       the sources or took the transient operating point counts as not
       converged (``needed_help`` with its test). A loop point without a
       free operating point, or whose seed is refused, gets no margin and
       is listed as a miss with its reason, and a loop run in which any AC
       run left Newton alone fails (its test). Only the jobs that read an
       operating point alone (the floors and the quiescent current) keep
       the fallback of a hold at the crossing through a 1e12 H inductor,
       whose current must stay under 1 % of the load plus 0.1 uA. Every
       loop run's gain at 1 Hz must agree within 0.1 dB between the ESR
       values at each Cc (``check_same_operating_point``). The ``startup``
       bench's DC sweep of VIN in part 3.
     - Partly covered now. In the sizer run behind the sizing report, every
       point at ff_bcs and ss_bcs, 85 C (12 of the 85 loop points at the
       chosen Cc) had no free operating point, and at tt, -40 C, 2.2 V,
       10 uA the seed was refused: its climb ran in a second state of the
       held circuit, with the core low (VB at 0.34 V against 0.67 V), VCTRL
       at 1.78 V and 16.4 mA pushed. Whether the closed loop has that state
       is open for the ``startup`` bench. Held loop points were given up:
       in an earlier run on the first mirrors each AC run of a held
       hbt_bcs, 85 C point stepped gmin again, about 65 s for each Cc and
       ESR, and the held point at ss_bcs, 85 C, 3.6 V failed its first
       solve. Probes on the sizer's decks at ff_bcs, 85 C, 2.2 V, not
       committed: the held sweep crosses zero as steeply as at 27 C (25
       against 35 A/V over one 0.2 mV step), so the free point is no fold; gmin, rshunt, pivrel, pivtol, abstol,
       vntol, itl1 and noopiter did not make Newton converge, and gmin
       stepping named internal nodes of RB's rhigh segments as singular;
       with a 0 V source added in MP2's drain, gmin stepping from no
       nodesets reached 1.8006 V, but Newton alone from the seed still
       failed; KLU stopped out of memory at the first operating point, at tt
       too; ngspice's default transient operating point (10 us) ended
       at 0.47 V with the 2.2 uF still charging, which is no DC solution.
       The cause of Newton's failure at hbt_bcs, 85 C is not understood.
       Later scratch runs on the free deck at ff_bcs, 85 C, 2.2 V, 5 mA with
       the plain NMOS mirror narrowed it down. The same deck converged by
       Newton alone with hbt_typ, and with hbt_typ's parameters and only one
       of hbt_bcs's factors at a time, except the emitter resistance factor
       (0.73): Newton failed with it at 0.8 of typical and below and
       converged at 0.9 and above. It failed at 60 C too, and with mos_tt,
       res_typ, a resistive load or the self-heating node grounded through
       the kit's five-terminal npn13G2. Nothing in the circuit has been found
       that avoids it. The slow sweep of VIN in part 3.
   * - D16. MN4 is 22 mV from triode at ss_wcs, 85 C, 2.2 V at the full
       load (VDS 0.468 V against 0.447 V). MN1's gate sits on two diodes at
       0.2 uA, in weak inversion, and by the tables at ss their gate falls
       177 mV from -40 to 85 C while MN4's VDsat rises 88 mV and MN1's VGS
       falls only 31 mV. The sizer sets the gate at tt, 27 C with twice the
       margin, which leaves 94 mV at ss, 85 C by the tables and 22 mV in the
       whole loop.
     - serious
     - A bias for MN1's gate that follows MN4's VDsat over temperature.
       Raising the gate alone has a window of about 23 mV by the loop's
       operating points: MN4 needs 78 mV more at ss_wcs, 85 C, and MN1 has
       102 mV to spare at ss_bcs, -40 C.
     - The sizer's saturation check of the buffer at every loop point.
     - Covered by D26: MN4 keeps 113.8 mV at ss_wcs, 85 C, 2.2 V in the sizing
       report.
   * - D17. The loop's margin at 10 uA (R21) was lost to VCTRL's pole. With
       cascodes on both sides the OTA's output resistance at VCTRL was about
       6 Gohm, a gain of about 1400 from VOUT, which put VCTRL's pole near
       1.6 kHz and the 10 uA crossover at 11 kHz, with 28 degrees (scratch runs
       on the sizer's loop deck at ss_wcs, -40 C, 2.2 V). The load row needs a
       gain of only about 33.
     - serious
     - The NMOS cascodes and their replica bias are removed. The NMOS mirror
       is plain and its length (10 um, the first mirror length) sets the
       output resistance. At light load MC runs at about the mirror's current
       density, so the mirror's diode and output sit at about the same drain
       voltage. The PMOS mirrors keep their cascodes, which hold the
       systematic offset down. Scratch runs that only dropped the cascodes at
       2 um gave a gain of 11 and 7.9 mV/mA, and rhigh degeneration of the
       NMOS mirror lowered N1's pole and the 5 mA margin (19 degrees with
       200 um of rhigh). The Cc grid runs to 5 pF.
     - The sizer's loop sweep and checks, the gain check against the
       ``load_reg`` row and the load-regulation budget (D19). The fresh review
       of this change is D18 to D25.
     - Covered in the sizer's own decks. In the sizing report no mirror step
       was taken, Cc is 3.2 pF, and the worst margins are 69.9 degrees at 5 mA
       and 10 mohm (ss_wcs, -40 C, 3.6 V), 86.5 at 10 uA and 10 mohm, 93.6 at
       5 mA and 0.5 ohm and 87.8 at 10 uA and 0.5 ohm. The OTA's gain at
       ff_bcs, 85 C is 57 against the 32.9 needed. sigma(VOUT) falls from 77.3
       to 34.2 mV, and the quiescent current at ff_bcs, 85 C, 3.6 V is
       8.45 uA. The points at ff_bcs and ss_bcs, 85 C still have no operating
       point (D15). The ``pm`` row on the schematic in part 3.
   * - D18. The systematic offset now follows the load. mna2's drain sits at
       VCTRL and mna1's at N1, and VCTRL climbs 0.66 V from no load to the
       full load at ff_bcs, 85 C. In our open-loop run at that corner the VOUT
       that nulls the OTA sits 0.4 mV under the core's own VOUT with VCTRL at
       MC's least-load gate (0.428 V) and 11.8 mV under it at the full-load
       gate (1.086 V). The report's offset column (-1.7 to -6.0 mV) is read
       with VCTRL held at 0.70 V. That level lies midway in the output's
       window and belongs to no particular load. The sizer's loop points
       agree, with VOUT at 5 mA 7 to 12 mV under the core's VOUT where the
       cascoded design sat within about 2 mV. The plan's section "Systematic
       offset" still says the cascodes hold the drains equal and that the op
       bench at tt must meet the sizer's VOUT within 5 mV, which now fails at
       5 mA by design (1.7902 V in the loop at tt, 27 C, 2.2 V against 1.7999
       V).
     - moderate
     - Run the open-loop deck at MC's least-load and full-load gates at every
       corner and print both offsets. Hold the op bench to the sizer's VOUT at
       10 uA, or to the loaded VOUT of the loop sweep. Work the untrimmed band
       yield at the full-load mean as well (about 87 % by our estimate,
       against 88.5 % at tt). Rewrite the plan's section with D17.
     - Our open-loop run at ff_bcs, 85 C. The report's offset columns at both
       gates, once added. The ``vout`` row at 5 mA in part 3.
     - Open. The sizer's loop points now print VOUT at both loads (D19), which
       shows the load-following part; the two-gate offset columns and the op bench
       against the loaded VOUT are not built. The plan's section "Systematic offset"
       is the shared plan's and is not edited here; D17 records the change.
   * - D19. The load regulation row rests on one small-signal figure. The
       sizer's check reads a gain of 57 against the 32.9 needed at ff_bcs, 85
       C (1.7 times, where the cascode gave 871), from the operating point's
       conductances with VCTRL held at 0.70 V. That corner has the lowest
       output resistance (0.105 Gohm, with 0.106 at ss_bcs, 85 C and 0.12 to
       0.26 Gohm elsewhere, read from the OTA runs), and its loop points have
       no operating point (D15), so no closed-loop figure covers it. Our
       large-signal run there gives 11.3 mV over MC's gate range, which is
       2.27 mV/mA and an effective gain of 58, so the check holds. Over the 26
       point pairs that solved, the sizer's own runs give 1.24 to 2.06 mV/mA
       (worst at tt, 85 C, 2.2 V). In the loop VCTRL also swings further than
       MC alone does at 2.2 V (0.716 V against 0.685 V at ss_wcs, 85 C), which
       the check's swing leaves out.
     - moderate
     - Compute the load regulation from the VOUT of each loop point at 10 uA
       and 5 mA, which the sizer already has, and refuse a point over the row.
       Read the gain check as the VOUT shift between MC's two gates in the
       open-loop deck rather than as a step at midwindow.
     - A refusal test with the ``load_reg`` row set to 2 mV/mA. The ``load``
       row at ff_bcs, 85 C in part 3.
     - Covered in the sizer. A load-regulation budget reads VOUT at 10 uA and 5 mA
       at every point where both solved and refuses a point over the row
       (``load_regulation`` with tests just past the row, in both orders and without
       a partner). In the sizing report it is 2.06 mV/mA at worst (tt, 85 C, 2.2 V)
       over 26 points, against 4 mV/mA. The hot bcs points wait on D15; the ``load``
       row at ff_bcs, 85 C in part 3.
   * - D20. The mirror step-down now trades the load row away unseen.
       ``stepped_mirrors`` shortens the NMOS pair with the PMOS pair at the
       same W/L whenever the worst margin is under 55 degrees. The NMOS length
       now sets the output resistance, so by the usual scaling the next length
       (5 um) roughly halves the gain to near 29, under the 32.9 needed, and
       the scratch notes found a gain of 11 and 7.9 mV/mA at 2 um. Shorter
       mirrors also raise the pole at VCTRL, so a short margin makes a step
       likely. The gain is checked only after the loop is chosen
       (``output_branch::size``), which then refuses the whole sizing after
       every sweep has run. The spec's comment says this length sets the
       output resistance, yet the sizer may change it. This sizing took no
       step.
     - moderate
     - Step only the PMOS pair, or check each step's gain before its sweep and
       keep the NMOS length at the shortest that meets the row.
     - A test that no step takes the NMOS pair under the length that the gain
       needs.
     - Covered. ``stepped_mirrors`` now shortens only the PMOS pair, and the NMOS
       mirror keeps the length that sets the gain. No step was taken in the
       sizing report.
   * - D21. The loop gain at 10 kHz at the full load fell by about 12 dB, and
       the PSRR with it. At ss_wcs, -40 C, 2.2 V, 5 mA the loop files read
       19.0 dB at 3.2 pF, against 31.2 dB for the committed design at 1.6 pF,
       whose OTA gain was 1400 with a pole near 1.6 kHz, where the plain
       mirror gives about 60. Our AC runs from VIN to VOUT give 53.3 dB
       against 64.8 dB at that point, 48.3 dB at ss_wcs, 85 C and 50.0 dB at
       ff_wcs, 85 C (both 2.2 V, 5 mA). At 10 uA the loop crosses near or
       under 10 kHz in either design, and the new one gave 86.3 dB at ss_wcs,
       -40 C against 77.3 dB for the old. The stretch row asks for 40 dB, so
       about 8 dB are left before extraction, and the hot bcs points are not
       known.
     - moderate
     - No change to the sizing is needed yet. Print the loop gain at 10 kHz
       beside each margin of the sweep, and run the PSRR bench first at ss, 85
       C, 2.2 V, 5 mA.
     - Our AC runs. The ``psrr`` row in part 5.
     - Open. The ``psrr`` row in part 5.
   * - D22. The PMOS output cascode is checked at the wrong VCTRL. Its
       saturation row takes MC's full-load gate from a run of MC alone (1.210
       V at ss_wcs, 85 C) and reports 106 mV. In the sizer's own loop point at
       ss_wcs, 85 C, 2.2 V, 5 mA, VCTRL sits at 1.271 V. MP2 has only 0.4 V
       across it there and carries less than 20 times MP1's current (5.32 mA
       is drawn from VIN), so MC must carry more. Our operating point of that
       deck puts mpbc2 at 0.190 V against a saturation voltage of 0.111 V,
       which is 80 mV. With VOUT at the band's bottom it would be about 45 mV
       by our estimate. The fault is older than D17, which costs about 7 mV of
       it by lowering VOUT 10 mV at the full load.
     - moderate
     - Read the OTA's output rows (mpbc2 and mna2) at each loop point's own
       VCTRL and VOUT, as the buffer's rows already are, or take MC's
       full-load current from the loop at the least VIN.
     - Our operating point of the loop deck. The sizer's saturation table over
       the loop points with its 100 mV refusal.
     - Partly covered. mpbc2 and mna2 are now read at every loop point's own
       operating point, next to the buffer's devices. In the sizing report mpbc2
       keeps 87.5 mV at ss_wcs, 85 C, 2.2 V, 5 mA, under the 100 mV needed, and it is
       listed as a miss of the budgets test. The PMOS bias window is only 0.272 to
       0.282 of the divider wide there, so the PMOS side has no room to give. A rule
       that widened MC to 0.6 um against the OTA output's window was tried (a full
       sizer run): after the PMOS window was centred again it left mpbc2 at 81 mV,
       and MN4 and MN1 at 47 and 83 mV, so it was removed (D27).
   * - D23. The no-load floor now assumes that VCTRL reaches 0.112 V.
       ``lowest_vctrl`` takes the NMOS mirror's saturation voltage from the
       tables at ff_bcs, 85 C. That errs on the safe side, since a plain
       output still pulls in triode and can go lower, but it cuts MC's term
       117 times (0.938 to 0.008 nA) and lifts the margin from 17.5 to 473,
       which MP4 and MN4 now set. Reaching that VCTRL also costs more VOUT
       than before. In our open-loop run VCTRL at 0.20 V needs VOUT 8 mV above
       its least-load value (1.8099 V against 1.8018 V), and about 12 mV at
       0.112 V by extrapolation. The report still names the figure the NMOS
       mirror drain plus the output cascode's saturation voltage, and D11's
       status still quotes the margin of 17.5 to argue for a wider MC.
     - minor
     - Keep the definition and print the VOUT rise it implies. Take MC's width
       from its least-load gate and the mna2 saturation row (316 mV now)
       rather than from this margin. Correct the report's text and the budget
       field's comment.
     - The leakage tests as changed. ``vout_noload`` at ff_bcs, 85 C in part
       3.
     - Partly covered. The report's text and the field's comment name the NMOS
       mirror output's saturation voltage now. The VOUT rise that reaching it takes
       is not printed. Open.
   * - D24. The chosen Cc is inside its grid and on a flat top (68.3, 69.9 and
       66.3 degrees at 2.5, 3.2 and 4.0 pF at 5 mA), so it does not sit at an
       edge. The grid was reshaped around the scratch answer, its steps run
       from 2 to 1.25 times, and D13's refusal of an edge choice is still
       missing. N1 now carries 2.2 to 2.6 pF of its own (0.11 to 0.13 pF
       before) and 3.2 pF of Cc, so by the report's gm its pole sits near 200
       kHz at ss_wcs and ff_wcs, -40 C, 2.5 to 3 times the full-load crossover
       there (69 to 83 kHz). That pole is why the margin falls past 3.2 pF.
       The report's N1 pole column still uses the first Cc of 0.308 pF and
       shows 424 to 756 kHz. The deck's Cc is ideal, so the spread of cap_cmim
       is not swept, which the flat top makes harmless.
     - minor
     - A logarithmic grid (for example 0.8, 1.1, 1.6, 2.2, 3.2, 4.5 and 6.4
       pF) with D13's refusal at the edge. The N1 pole column at the chosen
       Cc.
     - D13's test of ``choose`` at the grid's edge.
       ``n1_pole_against_an_ac_run_of_the_ota`` at the chosen Cc.
     - Partly covered. The OTA table now gives the N1 pole at the first and at the
       chosen Cc. The refusal of a choice at the grid's edge is D13's and still
       open.
   * - D25. Parts of the change are stale or missing. The committed sizing
       report was not regenerated and differs from the build's, so sign-off,
       which holds the two equal, will fail. The report still says "its
       cascoded output 0.10 Gohm" for the output branch and "the PMOS divider
       and the NMOS stack and tap" for the current from VOUT. The OTA table's
       column "Mirror drains P / N" now shows N1, which is mna1's drain and
       not mna2's. The plan still draws a cascoded output in its sections
       "Small-signal picture", "No-load floor" and "Systematic offset" and in
       the budget item for the OTA cascode's bias, and its load paragraph
       assumes 0.2 V of VCTRL swing and a gain of 10 to 13, where the sizer
       finds 0.66 V and 32.9. The status of R21, D10, D11 and D13 quotes the 2
       um mirrors, a sigma of 70.7 mV or a leakage margin of 17.5.
     - minor
     - Regenerate the committed report with ``make sizing``, correct the three
       strings and the column's name, and update the plan and the four rows
       together with D17.
     - Sign-off's comparison of the two reports.
     - Covered for the project's own files: the committed report is regenerated,
       the strings and the column are corrected, and R21, D10, D11 and D13 are
       brought up to date. The plan is the shared one and is not edited here.
   * - D26. MN4's margin (D16) follows MN1's gate, which two short diodes in
       weak inversion let fall about 150 mV from -40 to 85 C, while MN4's need
       rises. The tables also leave out MN1's body effect and MP1's larger
       share of the load where MP2 runs in triode at the least VIN, so a gate
       set from the tables at ss, 85 C left MN4 6 mV in the loop.
     - serious
     - MN1's gate sits on one long NMOS diode, 0.3 um wide, in strong
       inversion a little above the density where its VGS holds over
       temperature, so that the gate rises slowly with temperature (D29). Runs of candidate diodes 1 to
       200 um long at RB's current give the length for a target at ss, 85 C
       (MN1's VGS, MN4's VDsat and twice the margin). The loop's own operating
       points then give MN4's and MN1's least margins, the target moves by half
       their difference, and the pass device, the start-up and the loop are
       sized again on it (``centre_gate``). MB3 mirrors the same diode.
     - The sizer's saturation rows over the loop points and the budgets test.
       The fresh review of this change is D29 onward.
     - Covered in the sizer. In the sizing report three centring steps moved
       the target by 197.7 mV to 1.685 V, and the diode is 75 um long, drawn
       as 8 segments (1.672, 1.602 and 1.684 V at ss, -40 C, tt, 27 C and
       ss, 85 C in the candidate runs). MN4 keeps 149.9 mV (ss_wcs, 85 C,
       2.2 V) and MN1 163.5 mV (ss_bcs, 27 C, 2.2 V). I_off at ff_bcs, 85 C is
       0.457 uA against 0.847 uA before, and the leakage margin 255. A first
       pass with one step and an unstacked 60 um diode gave 113.8 and
       188.9 mV.
   * - D27. MC's width (D11) was tried as a choice against the OTA output's
       window: the width from one to ten times 0.3 um that keeps MC's
       least-load gate furthest above mna2's saturation voltage and its
       full-load gate furthest under the PMOS output cascode's limit.
     - moderate
     - The rule chose 0.6 um. In the whole loop the PMOS window was centred
       again on the lower full-load gate and gave mpbc2 81 mV, and with more
       MC current at the least VIN the pass gate sat lower, which left MN4 and
       MN1 at 47 and 83 mV after the centring of D26. The rule was removed, and
       MC stays the spec's 0.3 um by 1 um. The leakage budget does not bound
       MC in this design (its term is 0.4 of 1.8 nA into the pass gate).
     - The full sizer run with the rule (not committed) and the sizing report.
     - Open, with D11 and D22. A second attempt set MC to 0.45 um in the
       spec (a full sizer run, not committed). In scratch runs of the loop
       decks with every other device kept, 0.45 um lowered VCTRL at the full
       load by about 0.1 V and lifted mpbc2 from 87 to 198 mV at ss_wcs,
       85 C, 2.2 V without moving MN4 or MN1. In the sizer the higher MC
       ceiling lowered the hot floor, so MP2 came out with 40 fingers instead
       of 60, its gate had to sit lower at the least VIN, and MN4, MN1 and
       mpbc2 kept only 62, 71 and 73 mV there after the centring. MP2's
       width must be sized against the buffer's headroom at the least VIN as
       well as for dropout before MC can be widened.
   * - D28. A first solve could fail the whole sizing. At ff_wcs, -40 C,
       3.6 V, 10 uA the fine sweep of the held VOUT jumped at the crossing to
       a state pushing 29 mA, so ``meas`` found no crossing,
       ngspice reported an error and the sizer wrote nothing.
     - moderate
     - The first solve asks ``meas`` only when its sweep starts above zero and
       ends under it, and otherwise prints a crossing of 9 V and writes no
       node voltages. The sizer then refuses that seed, and the point is
       listed as a miss with the reason (``read_crossing``, with a test just
       inside and at that value and of a missing figure).
     - The sizing report's list of points without an operating point.
     - Covered. In the sizer run of commit 52ef99c the least-load point at
       ff_wcs, -40 C, 3.6 V had no seed for this reason and was listed as a
       miss. In the present sizing report (stacked devices, a 75 um diode)
       every first solve found its crossing.
   * - D29. The diode does not sit at its zero-temperature-coefficient
       density, and its gate rises with temperature. At a fixed 0.2 uA the
       candidate runs put that density near 40 um, where the gate sits at
       1.40 V at tt (1.46 V at ss, 1.33 V at ff). The level that MN1 needs
       lies above it, so the chosen 60 um diode rises 40, 44 and 37 mV from
       -40 to 85 C at tt, ss and ff. Fed from VOUT at 1.795 V through RB, it
       rises 46 to 65 mV at every corner (1.532 to 1.589 V at tt). The
       sizer's three runs show a 56 mV fall at ss only because the cold run
       takes RB's current at ss_bcs (0.229 uA) and the hot run at ss_wcs
       (0.183 uA). The chain itself gives 1.599 V at ss_bcs, -40 C and
       1.578 V at ss_wcs, 85 C, where the report prints 1.674 and 1.618 V.
       Over the 15 corner points the gate spans 1.465 V (ff_wcs, -40 C) to
       1.645 V (ss_bcs, 85 C). That is 181 mV, against 318 mV for the two
       short diodes.
     - moderate
     - No change to the circuit is needed for this. The rising gate follows
       MN4's saturation voltage, which is what D16 asked for, but it costs
       MN1 when hot (D31). The description should say that the diode runs
       above its zero-TC density with a gate that rises about 0.4 mV/K. The
       candidate runs should take RB's current at one resistor corner per
       temperature, or run RB and the diode together from the target VOUT,
       and the report should print the gate at all five corners.
     - Our candidate runs at 0.2 uA and our bias-chain runs. A sizer check
       that its printed gates agree with a run of the chain within 5 mV at
       ss_wcs, 85 C and ss_bcs, -40 C.
     - Partly covered. The report and the code now say that the diode runs a
       little above its zero-TC density and that its gate rises with temperature.
       The candidate runs still take RB's current at ss_wcs for 85 C and ss_bcs
       for -40 C, and the report prints three gates, not all five corners. Open.
   * - D30. MB1 and MB3 are longer than the kit's PCell can draw. The kit's
       tech file, the one the sizer reads for rhigh's limits (D8), limits
       sg13_hv_nmos to a 10 um gate. MB1 and MB3 are 60 um, and the
       candidates run to 200 um. So the layout must draw each one as a stack
       of at least six devices, and the model is being used past the
       longest gate that the PCell draws. The stack is not the same device.
       At 0.2 uA, six 10 um devices in series sit 85, 59 and 45 mV under one
       60 um device at -40, 27 and 85 C at tt (similar at ss and ff), so the
       stack's gate rises 81 mV over temperature instead of 40 mV. In the
       loop deck with both MB1 and MB3 as stacks, MN4 keeps 100.6 mV at
       ss_wcs, 85 C, 2.2 V instead of 113.0 mV. OVD2 (0.3 um by 35.5 um) is
       past the same limit from an earlier change.
     - moderate
     - Build the candidate diodes as stacks of series devices of at most
       10 um, netlisted as they will be drawn, so that the sizer's runs, the
       centring and LVS all see the stack. Hold every MOS device to the
       PCell's least and greatest width and length, as D8 does for the
       resistors, OVD2 included.
     - Our stack runs, alone and in the loop deck. A refusal test for a gate
       5 nm past 10 um, like D8's.
     - Covered. Every MOS gate longer than the PCell's 10 um is drawn as a stack
       of equal segments in series with one gate, the drain's segment keeping the
       device's name (``Mos::instance``, with a test at and just past 10 um). The
       candidate diodes, MB1, MB3 and OVD2 run as stacks, so the sizer's runs,
       the centring and LVS see the same device. A refusal of a width or length
       under the PCell's least is still missing.
   * - D31. The least MN1 and MB3 margins, and the worst load regulation, lie
       at the hot bcs points that the loop cannot solve (D15), and the
       budgets and the centring leave those points out without saying so. In
       our held operating point at ss_bcs, 85 C, 2.2 V, MN1 keeps 149.9 mV
       against the report's least of 188.9 mV, and MB3 keeps 389.6 mV
       against 441.0 mV (MN4 168.6 mV, mpbc2 86.5 mV). The seeds' VOUT at
       10 uA and 5 mA give 2.18 mV/mA at ff_bcs, 85 C, 2.2 V and 2.14 mV/mA
       at ss_bcs, 85 C, 2.2 V, over the report's worst of 2.06 mV/mA. The
       same reading gives 2.06 mV/mA at tt, 85 C, 2.2 V, as the report does.
       The report's load line counts 25 points and one without a partner,
       and says nothing of the four full-load points that never entered.
       With MN1 at 149.9 mV, the centring's true imbalance is about 37 mV
       rather than 75 mV.
     - moderate
     - Until D15 is solved, read the saturation rows and the load regulation
       at a point without a free operating point from its seed's last step,
       marked as held, and let the centring use those rows too. Print in the
       load-regulation line how many points were left out and why.
     - Our held operating points. A test that a held point enters
       ``saturation_margins`` and ``load_regulation`` with its mark.
     - Open, with D15.
   * - D32. The centring takes one step and never reads the result. Our
       first-pass runs (45 um diode) give MN4 5.5 mV at ss_wcs, 85 C and MN1
       274.8 mV at ss_bcs, 27 C, which is the sizer's shift of 134.7 mV. The
       gate then moved only 120.5 mV at ss_wcs, 85 C, partly because the
       hot candidate run assumes 0.183 uA where the loop gives 0.169 uA. MN4
       gained 107.6 mV and MN1 lost 86.6 mV, which leaves the 75 mV residual
       that the report shows (113.8 against 188.9 mV). Each step removes
       about 0.72 of the difference, so repeated steps would converge
       without overshoot. They would oscillate only if the least points
       jumped between corners with a combined sensitivity over 2, which we
       did not see. No miss is hidden, since the budgets read the final
       sweep. But this one step carries the whole correction, because the
       tables' target left MN4 at 6 mV (D26). It also moves what the rule
       does not weigh: RB's headroom at tt falls from 0.36 to 0.24 V, the
       diode moves from its zero-TC length to 60 um (D29), and MB3's
       saturation voltage rises from 0.84 to 0.95 V at ss_wcs, 85 C.
     - moderate
     - Repeat the step until the shift is under 10 mV (two or three steps),
       with the held hot points of D31 included. Print the margins before
       and after each step. Refuse a sizing whose window (MN4's and MN1's
       margins added) is under twice the need. Add RB's headroom and MB3 to
       the rows that the step reports.
     - Our first-pass and final held points. A unit test of
       ``centring_shift``, which has none, and a test of the repeated step on
       a linear stand-in with gains of 0.8 and 0.64, which must settle within
       10 mV in three steps.
     - Covered in part. The centring repeats, at most three times, until the move
       is under 10 mV, and the report prints each step's shift and margins
       (``centre_gate``, and tests of ``centring_shift`` in both orders and with a
       margin missing or not a number). The refusal of a window under twice the
       need and the rows for RB's headroom and MB3 are not added.
   * - D33. MN1's gate now follows VOUT at 0.66 V/V, where the two short
       diodes followed at 0.27 V/V (tt, 27 C, 1.746 to 1.854 V, in our chain
       runs). For a square-law diode fed through RB this ratio is
       Vov/(Vov + 2 x headroom), with Vov about 0.9 V and the headroom about
       0.24 V. It does not depend on the current, so resizing cannot cut it.
       The saturation rows are read only at the loop's own VOUT (1.789 to
       1.797 V), while sigma(VOUT) is 34.2 mV. With R1 moved so that the
       loop regulates at 1.750 V at ss_wcs, 85 C, 2.2 V, MN4 keeps 93.8 mV
       (113.0 mV at 1.795 V) and mpbc2 61.1 mV. At 1.849 V at ss_bcs, 85 C,
       MN1 keeps 97.6 mV (149.9 mV), and at ss_bcs, 27 C it keeps 146.4 mV.
       The plan's section "Headroom at the worst corner" asks for the check
       at VOUT's lower bound.
     - moderate
     - Read MN4 and mpbc2 with the loop regulating at 1.746 V and MN1 at
       1.854 V (R1 moved in the loop deck, as we did), and centre on those.
       If the window does not hold, feed the diode a current that does not
       come from VOUT.
     - Our runs with R1 scaled. The sizer's saturation table at both band
       edges, once added.
     - Open. The saturation rows at both band edges are not built.
   * - D34. The seed refusal turns a numerical jump into a lost point and
       cannot tell it from a second state. The sizer's first solve at
       ff_wcs, -40 C, 3.6 V, 10 uA reproduces here. Its fine sweep starts
       through the transient operating point, follows the regulated branch
       down to 3.5 uA at +2.78 mV, and one step later jumps to 29.8 mA pushed
       with VCTRL at 1.77 V (VB unchanged at 0.671 V). It never comes back
       under zero. The same deck with the sweep's start moved by 10 nV
       crosses zero near +2.79 mV with VCTRL at 0.58 V. So the point solves,
       and the report before the change had margins there. The reason
       printed ("no fall of the source's current through zero in the band")
       is wrong, because the coarse sweep found one at +2.9 mV. A real
       second state of the closed loop, which D15 leaves open, would now
       show as one more "not known" line among 18.
     - moderate
     - When the coarse sweep crosses and the fine sweep loses the crossing,
       run the fine sweep again once from a start moved by a fraction of a
       step, or with the coarse sweep's last node voltages as nodesets. If
       that also fails, keep the coarse crossing and print the jump (the
       source's current and VCTRL after it) in the reason as a possible
       second state. List refused seeds apart from Newton's failures.
     - Our two first-solve runs. A test of the control text's retry, and of
       a reason that names the jump.
     - Partly covered. The refusal now says whether the coarse sweep found no
       crossing or the fine sweep lost the one it found, with the coarse
       crossing. A retry of the fine sweep from a start moved by 10 nV, 1 uV,
       3.3 uV, 5 uV, 0.1 mV and 4 to 21 mV lower was tried on the sizer's deck at
       ff_wcs, -40 C, 3.6 V, 10 uA: its first point needed the transient operating
       point every time and none crossed, so the retry was not kept. Open.
   * - D35. The OTA's output rows are read at the full load only. mna2's
       least margin falls where VCTRL is lowest, at the least load. The
       report gives 918 mV at ff_bcs, -40 C, 3.6 V, while the sizer's own
       10 uA checks give 338 mV at ff_wcs, 85 C, 3.6 V (VCTRL 0.441 V), and
       the OTA budget 316 mV at ff_bcs, 85 C. MC is read the same way. mpbc2
       is read correctly, at the full load and the loop's own VCTRL, and
       agrees with our runs (85.7 against 84.8 mV). The load regulation from
       two loads is enough for a budget. It gives only the ends of the row's
       sweep, and the report rightly leaves a bump between them to the
       ``load`` bench. We did not run any load between the two.
     - minor
     - Add the least-load checks' operating points, which the sizer already
       holds, to ``saturation_margins``, and print the load beside each row.
     - A case with a least-load point in
       ``the_least_saturation_margin_is_taken_and_refused_under_the_need``.
     - Covered. The saturation rows now take the least-load checks' operating
       points with the full-load sweep's, and each row names its load. In the
       sizing report mna2's least margin is 337.1 mV (ff_wcs, 85 C, 3.6 V,
       10 uA) and MO2's 152.3 mV at the same point.
   * - D36. Parts of the change are stale:

       - The report, the README's buffer row, the comments on
         ``bias_diode`` and the fix column of D26 all say that the diode runs
         near its zero-TC density (D29).
       - The area estimate's row "ECM and MN1 with its bias" still counts
         the bias diode twice, for MB1 and MB2.
       - The report's mirror-step table gives 70.1 degrees at ff_wcs, -40 C,
         3.6 V from the sweep before the centring, and the line under it
         gives 69.9 degrees at ss_wcs, -40 C, 3.6 V from the sweep after.
         The earlier sweep's run folders have been overwritten.
       - The leakage tests' fixture still holds the two-diode design (a
         0.4 um by 1 um diode and 14 RB segments, noted as what
         ``size_ecm`` chose). The pass, start-up and leakage fixtures take
         five MB3 units where the sizer takes two.
       - Nothing tests ``centring_shift``, or the diode choice's refusal at
         either end of the range.
     - minor
     - Correct the text and the area row, label which sweep the step table
       shows, bring the fixtures to one 0.3 um by 60 um diode (or the stack
       of D30) and two MB3 units, and add the two tests.
     - The leakage tests and sign-off's comparison of the reports.
     - Covered in part. The text, the area row, the step table's label, the
       leakage test's fixture (one 0.3 um by 60 um diode, RB of 8 segments and two
       MB3 units) and the tests of ``centring_shift`` are done. A test of the diode
       choice's refusal at either end of the range is still missing.

   * - S1. A digest of the spec, limits and tables misses changes of code
       that change what the decks simulate, so CI would size a new circuit
       on a Cc chosen for the old one.
     - serious
     - The digest covers what the search simulated, the whole regulator's
       netlist with its choices applied among it, never the binary or the
       commit. The sizing runs the search's worst loop point again and
       refuses a margin more than 1 degree from the recorded one.
     - A test that changes one device of the netlist and is refused, and the
       rerun of the worst point in every sizing.
     - Covered. ``grip-rail size ldo --search`` (``make search``) writes
       ``spec/ldo_search.toml`` and ``doc/search.md``, and the digest is a
       SHA-256 over the spec, the limits, every gm/ID table, the kit's init
       file with its OSDI modules, the three corner libraries with every
       file that they include, the tech file, ngspice's release line and
       the netlist at tt, 27 C (``digest_of``). The sizing sizes on the
       record and refuses a record whose digest its own inputs and netlist
       do not give, naming ``make search``;
       ``the_committed_search_ran_on_this_circuit_and_a_changed_device_is_refused``
       gives MP2 one more finger and is refused. The rerun is
       ``check_rerun``, with cases just past 1 degree on either side, a
       point without a margin and a point without a run. In the sizing
       behind the report the worst point (ss_wcs, -40 C, 3.6 V) gives 69.90
       degrees, as recorded.
   * - S2. The hot bcs corners have no route for AC or a VIN sweep, so the
       ``pm`` and ``dropout`` rows print nothing there, and a row that fails
       without a fault catches no fault.
     - serious
     - A point held at its seed's crossing through a 1e12 H inductor, with
       its current under 1 % of the load plus 0.1 uA, is a DC solution and
       carries AC and DC sweeps there. A ``tool:`` row stays only for a point
       that none of the methods reaches.
     - The 16 loop points at hbt_bcs, 85 C with margins in the sizing, and
       the held point's VOUT against a temperature sweep within 0.5 mV.
     - Open. Three tries on the sizer's held loop deck at ff_bcs, 85 C,
       2.2 V, 5 mA, none committed. With every AC run in the held run, each
       AC run solves its operating point again: on the sizing before the
       search split, the first operating point and all four AC runs at
       3.2 pF and both ESR values converged by gmin stepping (hold 22 nA,
       VOUT 1.790148 V, where a DC sweep of temperature by Newton alone
       from the 27 C seed gives 1.790050 V) and gave 76.6 degrees at 10 mohm
       and 98.8 degrees at 0.5 ohm, but in the search's sweep
       after MN1's gate was centred the first operating point converged and
       every later one failed gmin and source stepping and the transient
       operating point, for 16 minutes over 12 AC runs. With ngspice's
       transient operating point cut to 1 ns (``optran 1 1 1 1n 1n 0``) the
       first operating point converged by source stepping in 24 s and all
       four AC runs failed (6.5 minutes). One AC run alone in a fresh ngspice
       process converged by source stepping in 24 s. A held point therefore
       needs one AC run a process, five processes of about 24 s for each
       point and load, some 16 minutes of CPU for the sizing's eight held
       jobs, which its CI budget has no room for. The held loop run is not
       kept, the 16 points stay listed as without a margin, and the route of
       one AC run a process goes with the ``loop`` bench of part 3.
   * - S3. The CI budget did not close on 2 cores: the table assumed about
       3.6 s of CPU a run against the sizer's measured 6.4 s.
     - serious
     - The table gives the CPU a run that each step may take, a nominal
       total under 40 minutes on 2 cores, measured CPU per run for every
       bench, and one shared seed per point where benches can share it.
     - The README's CI table from a measured run, with CPU per run for each
       bench.
     - Partly covered. The search is out of CI, and the README's CI table
       is from a clean clone of 81f86dd. The sizing that CI runs made 314 run
       folders with 766 s of CPU there (2.4 s a folder), against the 200 runs
       and 3 s a run of the plan's table, so it stays in
       ``signoff/pending``. The search took 2981 s of CPU. No bench exists
       yet, so no bench has its CPU a run.
   * - S4. A DC sweep of this regulator has jumped branch in one step (D34),
       so an in-band end of a temperature sweep proves nothing by itself.
     - moderate
     - A temperature sweep counts only from a 27 C point that passed the
       seed check, with no step moving VOUT by more than 1 mV, ending within
       100 uV of the held seed.
     - The sweep's check in the run reader, with a case that jumps.
     - Open. No temperature sweep is read yet; the ``tempco`` bench of part
       5 brings the reader.
   * - S5. With Cc in the search file, a fault build that goes through make
       would rebuild the binary and start a new sizing.
     - moderate
     - A fault's build calls ``grip-rail netlist`` and ``gds`` directly on
       the built sizing.
     - The fault's build log shows no sizing run.
     - Covered in part, for the two faults that exist. Their build is ``make
       layout``, whose rule tiles, draws and merges and has no prerequisite
       that reaches the sizing. The faults of part 3 that change the
       sizing's cells follow the fix.
   * - S6. ``doc/search.md`` is compared with nothing, while ``doc/sizing.md``
       shows one loop run.
     - minor
     - Both carry the digest, the sizing refuses a pair that differ, and
       ``doc/sizing.md`` says which figures come from the committed search
       and were not run.
     - The sizing's refusal of a search report with another digest.
     - Covered. ``check_report`` refuses a report with another digest, with
       none or with two (its test), and the loop section of
       ``doc/sizing.md`` names Cc, the mirror step and the gate's move as
       the search's, with its worst margin, and says that none of its sweeps
       was run.

The whole table stays open in ``signoff/pending``, under the key
``grip-rail:doc:design-review``, until every row is covered.
