# grip-rail

grip-rail sizes, tiles and signs off a microwatt regulator on IHP SG13G2: a self-referenced LDO with a 2.2 to 3.6 V input, a 1.8 V output, 12 uA of quiescent current and 5 mA of load. It is one Rust binary that writes the placement records, the SPICE views and the GDS cells of the regulator, while the kit's PCells draw every device and the kit's tools judge the result. The specification is `signoff/ldo.limits.toml`, a locked copy that is never edited here.

The first cell is built. `npn_ptat` is the PTAT pair of the self-referenced OTA, Q3:Q4 = 1:8 npn13G2 in a common-centroid 3 x 3 array with one ring of dummies and a p+ guard ring. Every unit is its own instance, because the kit gives each npn13G2 instance its own IS scatter. The sizer sizes every device of the regulator: the self-referenced core (`npn_core`) and its OTA (`sref_ota`), the buffer (`ecm`), the pass device with its dead zone (`pass`) and the start-up (`startup`), with Cc, the OTA mirrors' step and MN1's gate target chosen by a search over the whole loop, and `doc/sizing.md` is its hand analysis. Everything else of the regulator is listed in `signoff/pending`.

## Commands

On a fresh machine, two commands do all the set-up and the work:

    make signoff    # build the binary, the placement, the device cells, the layouts, the netlists, the gm/ID tables and the sizing, then sign off
    make test       # cargo test and the layout-script tests (a Python venv with pytest is made on first use)

`make signoff` ends in `signoff run signoff/ldo.toml`. `signoff` is the sign-off command installed on the machine, and the project needs it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `.ci/run` prints.

The build needs PDK_ROOT (the kit is `$PDK_ROOT/ihp-sg13g2`), PYTHON_EXE (a Python with the `klayout` module), ngspice with OSDI (the kit's MOS models are PSP 103 through OSDI) and cargo. `.ci/run` installs the Debian packages it uses and runs both commands with an empty HOME.

| Step | Command |
|---|---|
| Placement record | `grip-rail tile npn --ratio 1:8 --pattern centroid --dummies 1 --units 1 --name npn_ptat` writes `build/place/npn_ptat.json` |
| Device cells | `layout/devices.py` writes each PCell variant that a record names, under a name built from its parameters, to `build/devices/`. It writes all of them or none, and removes the variants of an earlier run that no record names |
| Raw cell | `grip-rail gds npn_ptat` writes `build/cells/npn_ptat.gds` from the record |
| Merged cell | `layout/merge.py npn_ptat` writes the self-contained `build/gds/npn_ptat.gds`, and refuses a name defined twice or never defined |
| Netlist | `grip-rail netlist npn_ptat` writes `build/netlist/npn_ptat.spice` from the same record |
| Tiler's rule | `grip-rail check tile build/gds/npn_ptat.gds` holds the array to its pattern (see below) |
| gm/ID tables | `grip-rail gmid --dev sg13_hv_nmos --l 0.45u,1u,2u,5u,10u` (and the same for `sg13_hv_pmos`) writes one table a length and corner |
| Table check | `grip-rail check gmid build/gmid` reads every table and compares one point of each device with a separate ngspice run |
| Letter check | `make letter-check` prints the figures of `doc/letter_check.md` |
| Search | `grip-rail size ldo --spec spec/ldo.toml --search` (`make search`) writes `spec/ldo_search.toml` and `doc/search.md`, the choices that need the whole loop and the sweeps behind them. CI never runs it |
| Sizing | `grip-rail size ldo --spec spec/ldo.toml` writes `build/sizing/ldo.json` and `doc/sizing.md`, which ends with every budget of the whole regulator that the design misses. A stage that cannot size its block, a bad input or a failed run is refused with the line that failed, and nothing is written |

The committed `cells/npn_ptat.spice` is the schematic that LVS reads, and `signoff` holds it equal to the built one. After a change of tiling, `make views` renews it.

## Tiler's rule

Extraction cannot see a missing dummy, a unit that traded places with another of the same size, or a gap in the guard ring, so `grip-rail check tile` reads the merged GDS back and holds it to the pattern named in its placement record. It prints one line a rule and exits non-zero on any miss.

| Rule | What must hold |
|---|---|
| sites | one unit on every site of the record and none elsewhere, none turned, mirrored or scaled |
| devices | each unit's device, read from the port labels that its pins reach through the straps, vias and row lines, is the one that the record places there, and no pin reaches two ports |
| centroid | each device's units are centred on the array within one grid step (5 nm), or on a finger row within one finger pitch |
| neighbours | every active unit has a unit on all four sides (both sides in a finger row, with dummies at the ends) |
| ring | the Activ, pSD and Metal1 of the guard ring each enclose every unit without running over one, the Activ lies under pSD, and the Metal1 reaches the ground port and no other |
| ring contacts | the ring's contacts lie on one rectangular line around the units, no more than 0.4 um apart along it, each wholly on the ring's Activ, pSD and Metal1 |

The pins of each unit are read from its device cell in the same GDS, each pin box named by the one label inside it. The tests in `tests/check_tile.rs` draw the clean array and damaged copies of it at run time (units that trade places within a row and across rows, a stray shape across two pins, each ring layer with a side removed or slid off its contacts, a single ring contact removed, a ring cut off from ground, a scaled unit), and each damaged copy must fail. A via that hangs partly off its metal and a ring narrower than the kit's minimum width are left to the kit's DRC in `signoff run`.

## Equations and device tables

The sizer stands on two things. `src/equations.rs` holds the letter's equations as plain functions in SI units: the gain and poles of the buffer and power stage (Eq. 1, Table I), Eq. 7 as printed, the general mixed-mode form whose PTAT multiplier `ptat_multiplier` derives by KCL from a description of the wiring (9/2 for ours, 4 for the letter's), and the lead zero of Eq. 10 with its inverse. `doc/letter_check.md` recomputes the letter's own figures with them.

`grip-rail gmid` measures the kit's thick-oxide devices. Each run is one instance (W = 10 um, one finger) at |VDS| = 0.9 V and VBS = 0, with |VGS| stepped from 0 to 1.8 V in 10 mV, in its own folder under `build/runs/gmid/` with the kit's `.spiceinit` beside the deck.

| Item | Value |
|---|---|
| Devices and lengths | `sg13_hv_nmos` and `sg13_hv_pmos` at L = 0.45, 1, 2, 5 and 10 um |
| Corners | tt, ss and ff at -40, 27 and 85 C, sf and fs at 27 C |
| Tables | `tests/cases/gmid/DEVICE/lLENGTH_CORNER_TEMP.csv` (for example `sg13_hv_nmos/l0p45u_ss_85.csv`, with `m40` for -40 C) |
| Columns | `vgs_v` (the magnitude of VGS), `id_per_w_a_per_m` (ID/W, numerically uA/um), `gm_per_id_per_v`, `gm_per_gds`, `ft_hz` |
| fT | gm / (2 pi Cgg), with Cgg the device's intrinsic cgg plus both overlap capacitances |

`make gmid` rewrites the committed tables. `make signoff` rebuilds them into `build/gmid/`, where `signoff` holds them equal to the committed ones, and first runs `grip-rail check gmid build/gmid`. That check reads every table and refuses one whose gm/ID exceeds 1/VT at its temperature, whose ID/W does not rise with |VGS|, or whose header or a row does not parse. It then runs a second opinion for each device at L = 0.45 um, tt, 27 C and |VGS| = 0.9 V: ID from an operating point and gm from the slope of the drain current over +/-5 mV must agree with the table within 1 %, and fT with Cgg from the gate current of a 1 kHz AC run within 10 %. A bad option, a missing PDK_ROOT or a failed run stops `grip-rail gmid` with the option or the run folder named, and no table is written, not even those whose runs succeeded.

## Sizing

`spec/ldo.toml` holds the design choices, each with its unit in its name: the target VOUT, the PTAT current i, the 1:8 ratio, the OTA factor k, the resistor type and width, the OTA's device lengths and cascode size, the mismatch shares, the buffer's devices and mirror ratios with MN1's bias and the dead-zone current, the pass unit finger with its 1:20 mirror and drive margin, the start-up's devices with the inrush limit, and the Cc values of the loop sweep. The limits are read from `signoff/ldo.limits.toml` and never typed again. `grip-rail size ldo` then works in this order, one stage a step under `src/size/`, each taking the spec, the kit's figures, the tables and the results of the stages before it:

| Step | How |
|---|---|
| Array | M, the instances per unit of Q3:Q4:Q1:Q2 = kM:8kM:8M:8M, is the largest whose drawn footprint fits the share of the area row in the spec |
| Divider | R2 is set by hand for i. The core is simulated at tt, -40, 27 and 85 C with an ideal balance of Q3 and Q4, and R1/R3 and R1/R2 are solved for the target at 27 C with the least spread, carrying base currents and rhigh's own tempco. Every resistor segment must lie within the length and width limits of the kit's PCell (read from its tech file, 0.96 um and 0.5 um least for rhigh), and the sizer refuses one that does not, naming the resistor |
| Corners | the core with the solved divider at the five locked corners and three temperatures, with the collector current and beta of one instance of each device. The general form of Eq. 7 is printed beside the deck's VOUT, with npn13G2's forward emission coefficient nf read from the kit's HBT model at each corner's section |
| Mismatch | sigma(VOUT) from the npn13G2 area scatter and rhigh's sheet scatter (both read from the kit's mismatch models) and Pelgrom terms of the OTA mirrors (read from the kit's hv mismatch parameters), each through its sensitivity at tt |
| OTA | each mirror pair is the narrowest width at its length that keeps its share of sigma at a third of the core's and leaves its headroom at every corner and temperature with VOUT at 1.746 V. The PMOS mirrors have cascodes, whose gate is biased by a divider from VOUT through a diode that replicates the cascode; the NMOS mirror has none, so the length of its output device sets the OTA's output resistance (D17 of the design review), and its output must stay saturated down to MC's least-load gate. A first operating point of the OTA at every point measures the bias model's error on the PMOS drains, the divider's share is chosen again with it, and every saturation margin is read from the final operating point |
| MC | MC's size is the spec's. Its current with no load is the dead-zone current over the buffer's gain, and at the full load MP1's share of the load is added. Its gate voltages at both come from runs of MC alone |
| Poles and Cc | the poles at N1, both PMOS diode nodes and VB from table gm and the kit's operating-point capacitances at every corner, and a first Cc from Eq. 10 with its zero as printed and in full |
| Offset | the real core and OTA together with VOUT and VCTRL held, at each corner's own temperature: the VOUT shift that nulls the OTA's output current |
| Buffer | MC, the PMOS mirror from VIN and the NMOS mirror are the spec's. MN1's gate sits on one long NMOS diode fed from VOUT through RB, in strong inversion a little above the density where its VGS holds over temperature, drawn as a stack of segments no longer than the kit's PCell (10 um). Runs of diodes 1 to 200 um long give the length that puts the gate at MN1's VGS plus MN4's saturation voltage and twice the margin at ss, 85 C. The target then moves by the search's gate shift |
| Pass device | the floor is the pass gate of the whole regulator with VOUT held 2 % low and VIN at 0.98 VOUT + 0.3 V, at ss_wcs and ss_bcs at -40, 27 and 85 C. One finger is simulated at ss, 85 C at the hot floor and |VDS| = 0.3 V, and MP2 takes the drive margin over it in whole multiples of 20 fingers. The gate that the current needs is read from a DC sweep of MP2 at each floor point, 100 mV above the floor at least |
| No-load floor | the leakage of MC at the lowest VCTRL of the OTA's output (the NMOS mirror's saturation voltage), of MP4 and of MN4 off, each times the mirror gain after it, against the dead-zone current at ff_bcs, 85 C, 3.6 V, with a margin of 3 |
| Start-up | OVD2 is a long NMOS with its gate on VOUT, loaded from VOUT by rppd, and an inverter; OVD1's hold node is pulled up from VIN and pulled down by a switch from the inverter, so nothing in the release follows VIN. DC sweeps of a held VOUT at every corner and temperature and both VIN, without the start-up at the least VIN (the loop's full-load level) and with it (the release level, the least current pushed under the band, the sink in the band and the inrush at 0 V) |
| Loop | Tian's double injection on the wire to MP2's gate in the whole regulator at the search's Cc, at every corner at -40, 27 and 85 C and both VIN of the vout row (30 points), at 10 uA and 5 mA, each run with both ESR values, one run a point and load. The margin at the search's worst point must lie within 1 degree of the recorded one |
| Budgets | the quiescent current by item at tt, 27 C and ff_bcs, 85 C, 3.6 V; the saturation margin of MC, MP4, MN4, MN1, MB3, MO2 and the OTA's output devices (mpbc2, mna2) over the operating points of the loop runs at both loads; VOUT's change from 10 uA to 5 mA at every point where both solved, against the `load_reg` row; an area estimate against the area row; gain from VOUT to VCTRL against the `load_reg` row at ff_bcs, 85 C; every npn13G2 VCE at 1.854 V, ff_bcs, 85 C; Q3's and Q4's VCE above the model's least; every OTA device's saturation margin, VCTRL's reach to MC's full-load gate voltage included, at the five corners at -40, 27 and 85 C with VOUT at 1.746 V |

Three choices need the loop of the whole regulator at every point, hundreds of runs, so they are made by the search and not by the sizing: Cc, the step of the PMOS mirrors and the move of MN1's gate target. The search runs the stages above on the first mirrors, sweeps the loop at 5 mA and 10 mohm at the 30 points for every Cc of the spec's grid in one run a point, takes the Cc with the largest worst margin, and steps the PMOS mirrors down to the next tabulated length at the same W/L until that margin reaches 55 degrees (the NMOS mirror keeps the length that sets the OTA's gain). It sizes the pass device and the start-up again on the chosen mirrors, then moves MN1's gate by half the difference of MN4's and MN1's least margins over the loop's operating points, sizing the buffer, the pass device and the start-up and sweeping the loop again each time, at most three times. Last it runs the least load at both ESR values and every Cc. `spec/ldo_search.toml` (generated, committed with `doc/search.md`) holds the choices, the worst point of the last sweep with its margin, and a SHA-256 digest of what the search simulated: the spec, the limits, the gm/ID tables, the kit's init file, its OSDI modules, the three corner libraries with every file they include and the tech file, ngspice's release line, and the whole regulator's netlist with the choices applied at tt, 27 C. The sizing sizes every device on the recorded choices and refuses a record that is missing or garbled, a `doc/search.md` with another digest, or a digest that its own inputs and netlist do not give, each naming `make search`, so a change of code that changes the circuit calls for a new search too. It then runs the search's worst point again among its own loop runs and refuses a margin more than 1 degree from the record. `tests/sizing.rs` holds the committed record's digest equal to that of the sized regulator and refuses the same regulator with one more finger of MP2. `doc/sizing.md` names the figures that come from the search and were not run.

Every point of the whole regulator with a load starts from a seed. A first run holds VOUT with a source and sweeps it over the band in 1 mV steps, then in 10 uV steps around the first point where the source's current falls through zero, and climbs again to one step under that point to write its node voltages; the source's current there must lie between zero and the load plus 2 mA. A sweep that does not start above zero and end under it finds no crossing, and that seed is refused. A second run takes those node voltages as nodesets with VOUT free and asks ngspice for Newton alone, and its VOUT must lie within 100 uV of the seed's. The loop runs start from the same nodesets and ask for Newton alone at each of their operating points too, and a point whose seed is refused, whose free run needed gmin or source stepping or the transient operating point, or whose free VOUT left the seed's gets no margin and is listed as a miss with the reason. This leaves every loop point at ff_bcs and ss_bcs, 85 C without a margin, because ngspice's VBIC limiting traps Newton there (the study "Newton at hbt_bcs above 60 C"), and a held loop run was tried and does not serve (S2 of the design review). The runs that read an operating point alone (the floors and the quiescent current) hold such a point at the crossing through a 1e12 H inductor instead, which must carry under 1 % of the load plus 0.1 uA, and a free VOUT off the seed's refuses them. A plain operating point of the whole regulator did not converge at tt, 27 C, 3.6 V, 5 mA, so none is tried. The whole-regulator decks draw npn13G2 without the kit's self-heating network (selft=0): a unit dissipates about 2 uW, under 0.03 K, while the network's temperature went to NaN at Newton's start and held sweeps jumped between branches.

Each ngspice run has its own folder under `build/runs/size/` (`build/runs/search/` for the search) and one thread, and the runs go in parallel up to the cores. Every run is bound to 4 GiB of address space, and a runaway deck fails its run with an error that names the run folder (`tests/runs.rs` runs a deck that allocates past the bound). `make sizing` clears the old run folders and renews the committed `doc/sizing.md`. `make test` and `make signoff` share one sizing in `build/sizing/`, made by `make build-sizing` whenever the binary, the spec, the search's record or report, the limits or the tables are newer than it; `signoff` holds its report equal to the committed one, and `tests/sizing.rs` reads its JSON and run folders. `report::write` writes the JSON and the report together from the finished sizing, and the stages never import it.

The sizer's own figures are held to second opinions in `tests/sizing.rs`:

| Figure | Second opinion | Bound |
|---|---|---|
| R1/R3 and R1/R2 | hand solution on three fixed VB(T) points (`tests/cases/sizing/solve_points.csv`) | 0.1 % |
| core sigma(VOUT) | 40 mismatch samples of the core deck, seeds 1 to 40 | 25 % |
| mirror pair sigma | 40 mismatch samples of each mirror pair, and of the NMOS pair at 12.9 um by 2 um of an earlier sizing (a listed miss) | 25 % |
| N1 pole at tt | AC run of the sized OTA, read where the impedance at N1 falls 3 dB | 20 % |
| OTA transconductance and output resistance at ff_bcs, 85 C | the core and the OTA together with VOUT and VCTRL held, stepped by 1 mV and 10 mV | 25 % each |
| current from VOUT at tt | the R1 current of the core run and the supply current of the OTA run | 20 % |
| PMOS mirror drains by the bias model, and by the model with its measured error; N1 by the NMOS table | the OTA's operating point at the five corners at -40, 27 and 85 C | 30 mV, 3 mV and 30 mV |
| PTAT multiplier at k = 4 | hand derivation by KCL | exact |
| general form of Eq. 7 with nf at tt, 27 C | the core deck's VOUT (the form with nf = 1 must miss it) | 3 mV |
| npn13G2's nf as read from the kit | VBE step per decade of one unit swept from 1 nA to 10 uA at tt, 27 C, against nf VT ln 10 (`tests/kit.rs`) | 2 % |
| collector current of one instance of Q3 and Q4 | the deck's ammeters over the instance counts, at every corner and temperature | 1 % |
| base current of one instance of each device | R1's current less R3's and the collectors of Q1 and Q2, over the instance counts | 5 % |
| phase margin at tt, 27 C, 2.2 V at the chosen Cc | the same netlist broken at the same wire by an inductor and a capacitor, with a copy of MP2 keeping the gate load | 3 degrees |
| quiescent current at tt | hand sum of the design values | 5 % |
| loop margin of the probe's arithmetic | a two-pole stand-in with the regulator's probe names (`tests/loop_gain.rs`) | 1 degree |
| MP2 at the hot floor | own DC run of MP2 at ss, 85 C (`tests/pass.rs`) | 5 mA at 300 mV or less |
| the floor | an operating point of the buffer, MN1, RB and MP1 alone at ss, 85 and -40 C (`tests/pass.rs`) | 20 mV |
| leakage budget | a chained DC run of MC, the mirrors and MN4 at ff, 85 C (`tests/leakage.rs`) | a factor of 2 |

A test whose case fails stays in as a listed miss: it prints the miss and fails CI only on a miss that is not listed. The listed misses are the budgets test's buffer saturation and phase margin (`LISTED_MISSES` in `tests/sizing.rs`) and Pelgrom's estimate of the NMOS pair at 12.9 um by 2 um, the mirrors of an earlier sizing (`short_nmos_pair_against_40_mismatch_samples`), and each stands in `signoff/pending`.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| `dummy_column_removed` | the tiler leaves out its right-hand dummy column | `grip-rail check tile` (FAIL neighbours) |
| `npn_ratio_1to4` | the PTAT pair is tiled 1:4 | the `vout` row, once the whole LDO exists (pending until then) |

## CI time

The figures below are from one run of `.ci/run` on a clean clone of commit 81f86dd, with an empty HOME and a copy of the locked folder beside the clone as in CI, on this 8-core machine. The per-check times are those that `.ci/run` prints from `build/signoff/ldo/report.json`, and `signoff` runs some of its checks side by side, so they do not add up to the step. The gm/ID and sizing lines were timed separately in the same clone after the run. The machine is shared, so the same work can take half as long again from one run to the next.

| Step | Time |
|---|---|
| Debian packages | 4 s |
| `make test` (crates fetched into an empty cargo home, release build, the sizing, cargo test with its ngspice runs, venv and pytest) | 175 s |
| `make signoff` (layout build, tiler's rule, gm/ID tables and their check, `signoff run`; the sizing is shared with `make test`) | 26 s |
| the gm/ID tables (110 ngspice runs on 8 cores), timed alone | 1 s |
| the sizing (`make build-sizing`, 314 run folders on 8 cores), timed alone | 146 s, with 766 s of CPU |
| of which `signoff` drc | 5.6 s |
| of which `signoff` lvs and pex | 1.2 s |
| of which `signoff` faults (the two planted faults) | 17.2 s |
| Whole `.ci/run` | 205 s |

The search does not run in CI. It took 472 s on 8 cores with 2981 s of CPU in the run behind the committed `doc/search.md`. The sizing is still most of CI. Its runs are one thread each, so on 2 cores it would take about half its CPU time, some 6.4 minutes, against the 5 minutes and 200 runs of 3 s that the plan's 2-core table (section "CI budget") gives it. Of its 314 run folders, 172 are the loop at the chosen Cc (a seed and a free operating point at each of 30 points and both loads, and a loop run at the 26 points of each load that solve), which stay in the sizing until the `loop` bench judges the `pm` row at every corner. This stands in `signoff/pending` under `grip-rail:command:size-ldo`.
