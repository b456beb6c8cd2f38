# geslice

geslice sizes, places and draws timing cells for an all-digital PLL on IHP SG13G2, and signs them off with the kit's tools. The cells are row cells on the kit's CoreSite and sit beside the kit's standard cells.

| cell | function | nearest kit cell | status |
|---|---|---|---|
| `gs_invhs_1` | HI-skew inverter delay stage, Y = !A | `sg13g2_inv_1` | drawn, drc, lvs, abutment, pex, spec rows pass |
| `gs_invls_1` | LO-skew inverter delay stage, Y = !A | `sg13g2_inv_1` | drawn, drc, lvs, abutment, pex, spec rows pass |

The remaining cells of the library, their Liberty views and the routed block are listed in `signoff/pending`.

## Commands

    make          # builds the library into build/
    make check    # unit tests, bridge tests, signoff, then prints signoff/pending

`make views` copies the built LEF, SPICE and Verilog views into the committed `lef/`, `spice/` and `verilog/`. It must be run and its result committed after a cell source changes, because sign-off compares the committed views with a fresh build. `make devices` runs the unit inverter bench and rewrites `tech/devices.toml`. `make bench` times each stage and writes `runs/ci-times.csv`.

The program is `target/release/geslice` after `make`. The steps of one cell can be run alone:

    geslice size gs_invhs_1      # build/gs_invhs_1/sizes.json
    geslice place gs_invhs_1     # build/gs_invhs_1/placement.json
    geslice draw gs_invhs_1      # build/gds/gs_invhs_1.gds and build/lef/gs_invhs_1.lef
    geslice views gs_invhs_1     # build/spice/gs_invhs_1.spice and build/verilog/gs_invhs_1.v
    geslice template             # the row template derived from tech/rules.toml

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS and extraction, ngspice and OpenSTA on what `make` built. `signoff/geslice.toml` signs off the library and includes the locked specification `signoff/geslice.limits.toml`. `signoff/template.toml` signs off the template test cell `gs_tmplinv_1` (tests/cases), whose devices fill both gate bands. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, and no release is cut while that list holds a row.

## Requirements

| tool | use |
|---|---|
| Rust 1.95 (`rust-toolchain.toml`) | the `geslice` program, built with `cargo build --locked` |
| Python 3.11 with `bridge/requirements.txt` | `bridge/gds.py` (klayout.db), the placement model (z3-solver), pytest |
| ngspice 45, Magic, Netgen, KLayout | simulation and the checks that `signoff` runs |
| IHP SG13G2 0.3.0 in `$PDK_ROOT` | kit, with `PDK=ihp-sg13g2` for ngspice's `.spiceinit` |
| `signoff` | sign-off |

`GESLICE_PYTHON` names the Python that runs the bridge (default `python3`). `.ci/run` installs the Python packages and fetches the crates, then runs `make` and `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| `src/` | the Rust program, one module per step |
| `bridge/` | `gds.py`, which writes GDS with klayout.db, and its tests |
| `cells/` | one source file for each cell |
| `tech/` | `rules.toml` (rule values with their document, section and rule), `devices.toml` (generated) |
| `lef/`, `spice/`, `verilog/` | committed views, copies of `build/` made by `make views` |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | integration tests, `cases/` (inputs written here), `faults/` (deliberate test bugs as patches) |
| `doc/` | reference manual |
