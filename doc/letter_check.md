# Letter check

Our regulator is the self-referenced LDO of the letter "Design of self-referenced wide input voltage range LDO using enhanced current mirror buffer and improved lead compensation", redrawn for IHP SG13G2. Before the sizer leans on the letter, we recompute its printed figures with our own equation core (`src/equations.rs`) and compare. These are comparisons. None of them is a pass mark, and no test asserts the letter's numbers where they disagree with the equations.

Every figure below was printed by `make letter-check` on 2026-12-24. That target runs `cargo run --release --example letter_check`, which evaluates the equation core and runs the deck `studies/letter_vbe.sp` in ngspice for the one simulated figure.

## Buffer and power stage (Table I)

The letter's Table I gives the gain of the ECM buffer and power stage (Eq. 1, 20 gmN4 RL), the output pole and the gate pole of MP2, with C_L = 2.2 uF and C_P = 11 pF.

| R_L | gmN4 | Gain, letter | Gain, Eq. 1 | p_out, letter | p_out | gmP1 that p_gate implies | gm/ID of MP1 |
|---|---|---|---|---|---|---|---|
| 100 ohm | 7.700 mS | 23 dB | 23.75 dB | 723 Hz | 723.4316 Hz | 7.9482 mS | 4.0 /V |
| 100 kohm | 0.031 mS | 35 dB | 35.85 dB | 0.7 Hz | 0.7234 Hz | 0.0467 mS | 23.4 /V |

- The output poles agree to within 0.1 %.
- The gains are 0.75 and 0.85 dB above the letter's, which matches a table that drops the fraction rather than rounds it.
- The letter does not give gmP1, so the gate pole cannot be recomputed independently. The gmP1 that its poles imply, taken at MP1's current (1/20 of 4 V / R_L, so 2 mA and 2 uA), is a gm/ID of 4.0 and 23.4 per volt. Those are plausible for strong and weak inversion, so Table I holds together.

The unit tests in `tests/equations.rs` (`output_pole_matches_table_one`, `stage_gain_matches_table_one`, `gate_pole_matches_table_one`) hold these figures to 0.5 % and 1 dB.

## Lead capacitor (Eq. 10)

Section 3.2 of the letter cancels the OTA pole near 30 kHz with a lead zero. With R1 = 592 kohm it quotes about 4 pF for Cc across R1 (Fig. 4) and about 0.5 pF for Cc on the OTA's internal node, where the zero is cut by gQ4/gQ1 = 1/8.

| Lead | Letter | Equations |
|---|---|---|
| Across R1 (Fig. 4) | about 4 pF | 8.961 pF |
| On node N1, gQ4/gQ1 = 1/8 (Eq. 10) | about 0.5 pF | 1.120 pF |
| Ratio | 8 | 8.000000 |

The factor of 8 holds exactly, and `gm_ratio_of_one_eighth_cuts_cc_eightfold` asserts it. The absolute values in the letter are 2.24 times smaller than 1/(2 pi R1 f_z) gives. The letter's 0.5 pF would put the zero at 67 kHz, or needs an effective R1 of about 1.33 Mohm. We take the reduction from the letter and not its capacitance. Our Cc comes from the sizer's sweep of its own loop.

## Output voltage (Eq. 7)

Eq. 7 gives VOUT = VBE1 (1 + R1/R3) + 4 VT ln 8 (R1/R2). With the letter's R1 = 592 kohm, R2 = 60 kohm and R3 = 230 kohm, only VBE1 is missing. We simulate it on our own device.

The current of Q1 is taken from Table II. Q3 carries 0.69 uA there. Eq. 3 makes Q3 a single unit (8/1 against 3/3), and Eq. 5 sets the current density of Q1 equal to that of Q3, so every unit of Q1 carries 0.69 uA. `studies/letter_vbe.sp` sweeps one diode-connected npn13G2 unit (Nx = 1, le = 0.9 um, we = 0.07 um, the unit of our arrays) at tt and 27 C and reads VBE where the collector current is 0.69 uA.

| Figure | Value |
|---|---|
| Collector current of one Q1 unit (Table II, I_Q3) | 0.69 uA |
| VBE1, npn13G2 unit at tt, 27 C | 0.6556 V |
| VOUT from Eq. 7 | 4.4656 V |
| VOUT in the letter | 4 V |
| Difference | +11.6 % |
| VBE1 that Eq. 7 needs for 4 V | 0.5253 V |
| I_R2 = VT ln 8 / R2 (Eq. 4) | 0.896 uA |
| I_R1 from Eq. 7's terms | 6.44 uA |
| I_R1 in Table II | 5.5 uA |
| npn13G2's forward emission coefficient nf (hbt_typ) | 1.018 |
| VOUT from Eq. 7 with nf VT in place of VT | 4.5038 V |

- Eq. 7 on npn13G2 puts VOUT 11.6 % above the letter's 4 V. A VBE1 of 0.525 V would be needed, which is low for a bipolar at 0.69 uA in either process.
- The letter is not consistent with itself either. Eq. 7's own terms make R1 carry 6.44 uA at our VBE1 (VBE1/R3 plus 4 I_R2), against 5.5 uA in Table II, and the 0.69 uA of Q3 against 0.896 uA from Eq. 4 for Q2 differ by 30 %.
- The bipolar of a 0.18 um BCD process and the SiGe npn13G2 need not share a VBE at one current, so part of the gap is the device. The rest lies in the letter's printed numbers.

Eq. 7 takes the junctions as ideal, so its PTAT term is VT ln 8 per unit of multiplier. The kit's npn13G2 model has a forward emission coefficient nf of 1.018, read from its HBT model file, and the drop that a 1:8 density ratio sets across R2 is nf VT ln 8. That raises the PTAT term by 1.8 %, which is 38 mV on the letter's divider (4.5038 V against 4.4656 V) and moves the gap to the letter's 4 V further out. On our own divider the same coefficient closes most of the general form's gap to the core deck at tt, 27 C, and the sizing report prints both forms beside the deck in its section "Output voltage".

We therefore take the letter's topology, its current split and its 1/8 argument, and none of its component values. The sizer solves R1/R3 and R1/R2 from VB(T) simulated at its own bias, with our wiring's multiplier (9/2 at k = 1) from `ptat_multiplier`, as the plan's section "Output voltage" sets out.
