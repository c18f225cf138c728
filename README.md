# iffy-chain

iffy-chain is a small IHP SG13G2 cell library of time-redundant scan flip-flops, XSEUFF 1 and XSEUFF 2 from "Efficient Flip-Flop Designs for SET/SEU Mitigation with Tolerance to Crosstalk Induced Signal Delays", and the shuttle die that shows whether they hold their state. Every cell is generated from its schematic in Python, drawn by our own row-cell generator, extracted, characterised with our own ngspice runs and signed off by `signoff`.

Three cells are built. MAJ3_X1 is the three-input majority gate that the voters and the ring oscillator tap are built from, BSFF_X1 is the plain scan flip-flop that the hardened flops are measured against, and SYNCGEN_X1 is the pulse generator of Fig. 8 that will strobe the LA and LB latches of up to eight XSEUFF2_X1. Each has a schematic, layout, CDL, LEF, Liberty at typ and slow, and Verilog with a specify block, and all are placed and routed by OpenROAD in the chain block. BSFF_X1 also has a chain bench of four extracted stages in every mode, and SYNCGEN_X1 is judged by its pulse bench (`doc/benches.md`). The hardened flops, the pad cells and the studies are not built yet; each of them is a row in `signoff/pending`.

## Cells

| Cell | Function | Pins | Size (um) | State |
|---|---|---|---|---|
| MAJ3_X1 | Y = AB + BC + CA | A, B, C, Y, VDD, VSS | 4.32 x 3.78 | built |
| BSFF_X1 | positive-edge D flip-flop with LA/LB scan latches, CAPTURE and UPDATE; CLK with UPDATE and SCA with CAPTURE must never be high together | D, SI, CLK, SCA, SCB, CAPTURE, UPDATE, Q, SO, VDD, VSS | 29.28 x 3.78 | built |
| SYNCGEN_X1 | after each rising CLK, SYNCA falls and rises again T1 - T0 after the edge, and SYNCB rises T2 - T1 after SYNCA | CLK, SYNCA, SYNCB, VDD, VSS | 21.60 x 3.78 | built |
| XSEUFF2_X1, XSEUFF1_X1 | hardened scan flip-flops | | | pending |
| LVDS_TX, LVDS_RX, RTERM100, ROTAP_X1 | pad blocks and test cells | | | pending |

Area, delay and energy of each built cell at typ and slow are in `reports/cells.md`, with the run that made them.

## Setting up and running

The project needs the tools of this machine: `signoff` (the project's sign-off), ngspice 45, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, OpenSTA, Yosys, the ihp-sg13g2 kit in `$PDK_ROOT`, and Python 3.12. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, the main job (venv, every cell built from source, the chain block routed, `signoff run`):

    make setup all

and the tests, which read the netlists that `make cells` extracts:

    make setup cells test

A cell's wiring plan is source. To draft one, a router prints a proposal, which is then edited and committed by hand; no build step routes:

    .venv/bin/iffy-chain cells route BSFF_X1 --router grid --seed 3 --rounds 800

`make setup` makes a Python 3.12 venv with uv and installs the pinned packages of the Makefile (gdsfactory 9.51.0, klayout 0.30.12, gplugins[sax] 2.1.5, pdk-schema 0.3.0, scikit-rf 1.13.0, pytest 9.2.0, pytest-xdist 3.9.0), then ihp-gdsfactory 2.0.1 and this package with `--no-deps`, because ihp-gdsfactory names gdsfactoryplus, which we do not use. pyproject.toml lists the same versions. gdsfactory 9.51 and ihp-gdsfactory 2.0.1 are served and used as named. klayout-pex is not installed yet: the row cells' parasitics come from Magic through `signoff extract`, and klayout-pex joins with the pad blocks. The layer map is the plugin's LAYER, imported when a GDS is written (the import takes about 40 s); the kit's own sg13g2_* cells are never used.

Other targets: `make cells` writes fresh views and the generated chain bench under `build/` only, together with the report that sets BSFF_X1 beside the kit's sg13g2_sdfrbpq_1 (both simulated by the benches of `iffy_chain/compare.py`). `make views` rebuilds and updates the committed views (`cells/`, `lef/`, `lib/`, `verilog/`, `benches/bsff_chain.sp`) and `reports/cells.md`. `make block` places and routes the chain block from the views under `build/`, with its reports under `build/reports/`. `make block-reports` routes it from the committed `lef/` and `lib/` and writes `reports/block_sta.md` and `reports/syncgen_leaf.md`, once the views are committed. Both `make views` and `make block-reports` refuse a tree with uncommitted changes, so that every committed report names a committed revision. `make signoff` runs `signoff run signoff/iffy.toml`. The command line is `iffy-chain cells build CELL...`; the studies (`upset`, `window`, `pads`, `die`) exit with an error until they are built.

## Repository

| Folder | Contents |
|---|---|
| `iffy_chain/circuits` | one module per cell: transistors, sizes and the column plan (the schematic), and beside it the cell's wiring plan (`CELL.wiring`), kept by hand |
| `iffy_chain/layout` | rule table, column placement, the wiring plan compiler, repairs; the drafting routers in `layout/drafting` (`doc/layout.md`) |
| `iffy_chain/views` | GDS, CDL, LEF, Liberty and Verilog writers |
| `iffy_chain/characterise`, `iffy_chain/spice.py` | ngspice decks, the run pool and the Liberty tables |
| `cells`, `lef`, `lib`, `verilog` | committed views, generated; `make views` rewrites them |
| `block` | the chain block: Verilog, SDC, ORFS configuration and our STA |
| `benches` | SPICE benches that signoff runs: `bsff_chain.sp` is generated by `iffy_chain/chain.py` during the build, and `syncgen_pulse.sp` is written by hand |
| `signoff` | `iffy.toml`, its limits and the pending list |
| `doc` | the design review table and notes |
| `tests` | pytest; inputs we wrote are in `tests/cases` |

## CI

`.ci/run` installs the apt packages and the venv, runs `make cells`, `make block`, `signoff run signoff/iffy.toml`, prints the pending list, runs the tests, and prints the time of each step with the number of cores it was given. Every step takes all the cores: the characteriser's pool and ORFS follow the cores that the process may run on, signoff takes them all, and `make test` runs one pytest process for each core (pytest-xdist). The uv and pip caches lie outside the tree, because signoff copies the tree for each fault. It must finish within 60 minutes on a 2-core machine and within 40 minutes on 8 cores; with three cells built, the budget on 2 cores is 35 minutes (a pending row, since earlier runs on the same kind of machine missed it).

Step times of three runs of `.ci/run` on clean clones with an empty HOME, on an 8-core machine: at 7c1f8f0 held to 2 cores with `taskset`, at the same time at a412e8b on two other cores, and afterwards at 7c1f8f0 on all 8 cores. a412e8b is the revision before the characteriser's present time step (trtol=2 in the delay decks, a 10 ps longest step and one trial to a deck in the probe decks); its test step failed on the five cases of `tests/test_bsff_fine_step.py` that the change mends, so its total ends with that step. The runs at 7c1f8f0 ended `SIGNOFF OPEN` with goals as the only open check (the area of BSFF_X1, a pending row), and pytest reported 664 passed and 4 expected failures (the listed generator misses).

| Step | 7c1f8f0, 2 cores (s) | a412e8b, 2 cores (s) | 7c1f8f0, 8 cores (s) |
|---|---|---|---|
| install-system | 3 | 2 | 2 |
| install-python | 16 | 15 | 14 |
| cells (drawing from plans, extraction, characterisation, 68 comparison runs, 2 pulse bench runs) | 700 | 587 | 192 |
| block (ORFS) | 247 | 254 | 134 |
| signoff (faults 240, 242 and 107 s of it) | 521 | 531 | 191 |
| tests | 322 | 286 | 153 |
| total | 1809 | 1675 | 686 |

ngspice runs and the seconds of ngspice that they took, summed over the runs, for each cell and corner, as the characteriser printed them:

| Cell | Corner | Runs at 7c1f8f0 | 7c1f8f0, 2 cores (s) | 7c1f8f0, 8 cores (s) | Runs at a412e8b | a412e8b, 2 cores (s) |
|---|---|---|---|---|---|---|
| BSFF_X1 | typ | 681 | 512.3 | 502.6 | 252 | 426.7 |
| BSFF_X1 | slow | 749 | 589.2 | 522.1 | 270 | 450.6 |
| MAJ3_X1 | typ | 92 | 34.6 | 28.5 | 92 | 38.9 |
| MAJ3_X1 | slow | 92 | 29.8 | 32.8 | 92 | 36.9 |
| SYNCGEN_X1 | typ | 17 | 27.6 | 31.9 | 17 | 33.2 |
| SYNCGEN_X1 | slow | 17 | 26.3 | 28.4 | 17 | 33.1 |

The characterisation took 611 s on 2 workers and 145 s on 8 at 7c1f8f0 (511 s on 2 at a412e8b), and the comparison with sg13g2_sdfrbpq_1 57 s and 16 s (45 s). Each delay deck carries the loads up to 12 fF in one deck and each heavier load in a deck of its own (`iffy_chain/characterise/decks.py`), and each constraint trial has a probe deck of its own (`iffy_chain/characterise/sequential.py`).
