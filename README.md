# grip-rail

grip-rail sizes, tiles and signs off a microwatt regulator on IHP SG13G2: a self-referenced LDO with a 2.2 to 3.6 V input, a 1.8 V output, 12 uA of quiescent current and 5 mA of load. It is one Rust binary that writes the placement records, the SPICE views and the GDS cells of the regulator, while the kit's PCells draw every device and the kit's tools judge the result. The specification is `signoff/ldo.limits.toml`, a locked copy that is never edited here.

The first cell is built. `npn_ptat` is the PTAT pair of the self-referenced OTA, Q3:Q4 = 1:8 npn13G2 in a common-centroid 3 x 3 array with one ring of dummies and a p+ guard ring. Every unit is its own instance, because the kit gives each npn13G2 instance its own IS scatter. Everything else of the regulator is listed in `signoff/pending`.

## Commands

On a fresh machine, two commands do all the set-up and the work:

    make signoff    # build the binary, the placement, the device cells, the layouts and the netlists, then sign off
    make test       # cargo test and the layout-script tests (a Python venv with pytest is made on first use)

`make signoff` ends in `signoff run signoff/ldo.toml`. `signoff` is the sign-off command installed on the machine, and the project needs it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `.ci/run` prints.

The build needs PDK_ROOT (the kit is `$PDK_ROOT/ihp-sg13g2`), PYTHON_EXE (a Python with the `klayout` module) and cargo. `.ci/run` installs the Debian packages it uses and runs both commands with an empty HOME.

| Step | Command |
|---|---|
| Placement record | `grip-rail tile npn --ratio 1:8 --pattern centroid --dummies 1 --units 1 --name npn_ptat` writes `build/place/npn_ptat.json` |
| Device cells | `layout/devices.py` writes each PCell variant that a record names, under a name built from its parameters, to `build/devices/` |
| Raw cell | `grip-rail gds npn_ptat` writes `build/cells/npn_ptat.gds` from the record |
| Merged cell | `layout/merge.py npn_ptat` writes the self-contained `build/gds/npn_ptat.gds`, and refuses a name defined twice or never defined |
| Netlist | `grip-rail netlist npn_ptat` writes `build/netlist/npn_ptat.spice` from the same record |
| Tiler's rule | `grip-rail check tile build/gds/npn_ptat.gds` holds the array to its pattern (centroid, neighbours, guard ring) |

The committed `cells/npn_ptat.spice` is the schematic that LVS reads, and `signoff` holds it equal to the built one. After a change of tiling, `make views` renews it.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| `dummy_column_removed` | the tiler leaves out its right-hand dummy column | `grip-rail check tile` (FAIL neighbours) |
| `npn_ratio_1to4` | the PTAT pair is tiled 1:4 | the `vout` row, once the whole LDO exists (pending until then) |

## CI time

The figures below are from one run of `.ci/run` on a clean clone of commit dc7ea8b, with an empty HOME and a copy of the locked folder beside the clone as in CI, on this 8-core machine. The per-check times are those that `.ci/run` prints from `build/signoff/ldo/report.json`.

| Step | Time |
|---|---|
| Debian packages | 3 s |
| `make test` (crates fetched into an empty cargo home, release build, cargo test, venv and pytest) | 35 s |
| `make signoff` (layout build, tiler's rule, `signoff run`) | 12 s |
| of which `signoff` drc | 5.9 s |
| of which `signoff` lvs and pex | 1.4 s |
| of which `signoff` faults (the two planted faults) | 5.7 s |
| Whole `.ci/run` | 51 s |
