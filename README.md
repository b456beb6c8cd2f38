# geslice

geslice sizes, places and draws timing cells for an all-digital PLL on IHP SG13G2, and signs them off with the kit's tools. The cells are row cells on the kit's CoreSite and sit beside the kit's standard cells. A design of one's own on the `ihp-sg13g2` platform of OpenROAD-flow-scripts uses them through one line of its `config.mk`, `include $(GESLICE_DIR)/flow/geslice.mk`, as the user's guide [Using the cells in a design](doc/guide.rst) describes.

The GDS of the cells is not committed. `make` builds it into `build/gds`, and `make library` builds the GDS alone, in about two minutes including the Rust build. The GDS needs Rust 1.95 and a Python with `bridge/requirements.txt` (klayout and z3-solver). The rest of `make` (extraction, characterisation and the row template's test cells) also needs the kit in `$PDK_ROOT`, ngspice and `signoff`, and takes several minutes more.

| cell | function | nearest kit cell | status |
|---|---|---|---|
| [`gs_invhs_1`](doc/cells/gs_invhs_1.rst) | HI-skew inverter delay stage, Y = !A | `sg13g2_inv_1` | drawn, characterised at three corners; drc, lvs, abutment, pex, liberty, arcs and spec rows pass |
| [`gs_invls_1`](doc/cells/gs_invls_1.rst) | LO-skew inverter delay stage, Y = !A | `sg13g2_inv_1` | drawn, characterised at three corners; drc, lvs, abutment, pex, liberty, arcs and spec rows pass |
| [`gs_nand2rst_1`](doc/cells/gs_nand2rst_1.rst) | asymmetric NAND2 with a fast input A, Y = !(A & RESET_B) | `sg13g2_nand2_1` | drawn, characterised at three corners; drc, lvs, abutment, pex, liberty, arcs and spec rows pass |
| [`gs_dcotrim_1`](doc/cells/gs_dcotrim_1.rst) | DCO trim stage, Y = !A, TRIM switches a MOS load onto Y | `sg13g2_inv_1` | drawn, characterised at three corners with one A arc for each TRIM state; drc, lvs, abutment, pex, liberty, arcs and trim_step pass |
| `gs_dfrq_1` | D flip-flop, rising clock, asynchronous active-low reset | `sg13g2_dfrbpq_1` | schematic trials at three corners meet its targets ([trials](doc/dfrq_trials.rst)); not placed yet, so not in the library |

Each cell name links its datasheet. The Liberty libraries are `lib/geslice_typ_1p20V_27C.lib`, `lib/geslice_slow_1p08V_125C.lib` and `lib/geslice_fast_1p32V_m40C.lib` (`doc/characterisation.rst`). The routed block that places the cells beside kit cells is described in `doc/block.rst`. The remaining cells of the library are listed in `signoff/pending`.

## Commands

    make          # builds the library, its Liberty and Verilog models into build/
    make library  # the program, then the GDS, LEF and SPICE of every cell into build/gds, build/lef and build/spice
    make lib      # extraction, characterisation at three corners, Liberty and Verilog models
    make block    # the routed block, an ADPLL core of the cells and kit cells, into build/block
    make block-report # the block's timing at three corners and ngspice runs of its ring: runs/block-timing.txt and runs/block.csv
    make check    # unit tests, bridge tests, the skew edge check, signoff, then prints signoff/pending
    make compare  # each cell beside its nearest kit cell at three corners: runs/compare.csv
    make datasheets # doc/cells/CELL.rst and CELL.svg for each cell, from build/lib and runs/compare*.csv

`make views` copies the built LEF, SPICE, Verilog and Liberty views into the committed `lef/`, `spice/`, `verilog/` and `lib/`. It must be run and its result committed after a cell source changes, because sign-off compares the committed views with a fresh build. `make devices` fits the device constants with `benches/devices.sp` in eight ngspice runs (tt and ss at -40, 27, 125 and 150 C) and rewrites `tech/devices.toml` only when all of them succeed. The runs are kept in `build/devices/`, and `doc/devices.rst` describes the fit. `make bench` times each stage and writes `runs/ci-times.csv`, and the ngspice runs of each cell and corner in `runs/char-runs.csv`.

The program is `target/release/geslice` after `make`. The steps of one cell can be run alone:

    geslice size gs_invhs_1      # build/gs_invhs_1/sizes.json
    geslice place gs_invhs_1     # build/gs_invhs_1/placement.json, from the z3 model in bridge/place.py
    geslice draw gs_invhs_1      # build/gds/gs_invhs_1.gds and build/lef/gs_invhs_1.lef
    geslice build gs_invhs_1     # size, place, draw and build/spice/gs_invhs_1.spice
    geslice char gs_invhs_1      # build/char/CORNER/gs_invhs_1.json from build/extracted/gs_invhs_1.spice
    geslice lib gs_invhs_1 ...   # build/lib/CORNER/geslice_CORNER.lib for each corner
    geslice views gs_invhs_1     # build/spice/gs_invhs_1.spice and build/verilog/gs_invhs_1.v
    geslice views gs_invhs_1 --schematic  # build/spice/gs_invhs_1.spice alone, before a Liberty exists
    geslice template             # the row template derived from tech/rules.toml
    geslice libcheck skew LIB    # every HI-skew cell rises and every LO-skew cell falls faster at every entry of LIB
    geslice compare gs_invhs_1   # the rows of gs_invhs_1 and sg13g2_inv_1 in runs/compare.csv (doc/compare.rst)
    geslice datasheet gs_invhs_1 # doc/cells/gs_invhs_1.rst and doc/cells/gs_invhs_1.svg

`geslice char` simulates the netlist that `signoff extract signoff/geslice.toml` writes. The Verilog model takes its specify block from the typical Liberty, `build/lib/typ_1p20V_27C/geslice_typ_1p20V_27C.lib`, so `geslice views` follows `geslice lib`.

The estimator (`doc/estimator.rst`) prints the figures of the lecture notes, and with `--tech sg13g2` those of the fitted SG13G2 constants beside them:

    geslice effort "!A" --skew hi                          # g and p of each input, both edges
    geslice effort "!(A&reset)" --asym A=4/3 --tech sg13g2
    geslice path mux --design nand --cin 16 --load 160     # G, B, H, F, P, f and D
    geslice elmore "!(A&B)" --last B --tech sg13g2         # Elmore delay and order penalty

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS and extraction, ngspice and OpenSTA on what `make` built. `signoff/geslice.toml` signs off the library and includes the locked specification `signoff/geslice.limits.toml`. `signoff/template.toml` signs off the test cells of the row template in `tests/cases`: `gs_tmplinv_1`, whose devices fill both gate bands, and the wider cells that the placement model has placed (`doc/placement.rst`). CI runs it with `--only drc,lvs,lef,pex,abutment`, because test cells have no Liberty. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, and no release is cut while that list holds a row.

## Requirements

| tool | use |
|---|---|
| Rust 1.95 (`rust-toolchain.toml`) | the `geslice` program, built with `cargo build --locked` |
| Python 3.11 with `bridge/requirements.txt` | `bridge/gds.py` (klayout.db), the placement model (z3-solver), pytest |
| ngspice 45, Magic, Netgen, KLayout | simulation and the checks that `signoff` runs |
| IHP SG13G2 0.3.0 in `$PDK_ROOT` | kit, with `PDK=ihp-sg13g2` for ngspice's `.spiceinit` |
| `signoff` | sign-off |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), with its OpenROAD, Yosys and KLayout | the routed block |

`GESLICE_PYTHON` names the Python that runs the bridge (default `python3`). `GESLICE_JOBS` sets how many ngspice runs go at once (default: the core count). `.ci/run` installs the Debian and Python packages and fetches the crates, then runs `make check`, which builds everything it signs off.

## Layout of the repository

| folder | contents |
|---|---|
| `src/` | the Rust program, one module per step (`char` and `liberty` characterise and write Liberty, `libcheck` reads it), and the estimator (`gate`, `effort`, `elmore`, `order`) |
| `bridge/` | `place.py`, the z3 placement model (`doc/placement.rst`), `gds.py`, which writes GDS with klayout.db, and their tests |
| `cells/` | one source file for each cell |
| `tech/` | `rules.toml` (rule values with their document, section and rule), `devices.toml` (device constants for tt and ss at -40, 27, 125 and 150 C, generated by `make devices` with the run that made them) |
| `lef/`, `spice/`, `verilog/`, `lib/` | committed views, copies of `build/` made by `make views` |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `flow/` | `geslice.mk`, the fragment that gives a design's flow the library's views and protects its instances, its hook `protect.tcl`, and `cells.mk`, the list of cells |
| `block/` | the routed block: Verilog, SDC, the flow's configuration and power grid, its timing report script |
| `tests/` | integration tests, `cases/` (inputs written here), `faults/` (deliberate test bugs as patches) |
| `doc/` | reference manual |
