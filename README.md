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

`.ci/run` installs the apt packages and the venv, runs `make cells`, `make block`, `signoff run signoff/iffy.toml`, prints the pending list, runs the tests, and prints the time of each step with the number of cores it was given. Every step takes all the cores: the characteriser's pool and ORFS follow the cores that the process may run on, signoff takes them all, and `make test` runs one pytest process for each core (pytest-xdist). The uv and pip caches lie outside the tree, because signoff copies the tree for each fault. It must finish within 60 minutes on a 2-core machine and within 40 minutes on 8 cores; with three cells built, the budget on 2 cores is 35 minutes, which one of the two 2-core runs below missed (a pending row).

Step times of four green runs of `.ci/run` on clean clones with an empty HOME, on an 8-core machine: at revisions 564dc70 and 7e7aed7, each once held to 2 cores with `taskset -c 0,1` and once on all 8 cores. The two revisions build, characterise and sign off the same way: 7e7aed7 changes the order and grouping of the tests, draws MAJ3_X1 once in each test process, names the decks of a load group in one function and rewords a pending row. During the 2-core run at 564dc70 a signoff run of the same revision used the other six cores for its first 6 minutes; the other runs had the machine to themselves. The 2-core run at 7e7aed7 was slower in every step, the block's ORFS run (unchanged code) by 47% and signoff's own checks by 24%, and one BSFF_X1 deck run alone on one core just after it took 18.8 s, as it had in the afternoon, so the machine's speed varies by that much from run to run. All four ended `SIGNOFF OPEN` with goals as the only open check (the area of BSFF_X1, a pending row), and pytest reported 597 passed and 4 expected failures (the listed generator misses) in each.

| Step | 564dc70, 2 cores (s) | 7e7aed7, 2 cores (s) | 564dc70, 8 cores (s) | 7e7aed7, 8 cores (s) |
|---|---|---|---|---|
| install-system | 7 | 7 | 4 | 5 |
| install-python | 31 | 33 | 23 | 26 |
| cells (drawing from plans, extraction, 473 characterisation runs, 68 comparison runs, 2 pulse bench runs) | 690 | 880 | 231 | 249 |
| block (ORFS) | 288 | 424 | 258 | 283 |
| signoff (faults 224, 269, 131 and 155 s of it) | 649 | 807 | 339 | 378 |
| tests | 224 | 286 | 156 | 99 |
| total | 1889 | 2437 | 1011 | 1040 |

ngspice runs and the seconds of ngspice that they took, summed over the runs, for each cell and corner, as the characteriser printed them in the runs at 7e7aed7:

| Cell | Corner | Runs | 2 cores (s) | 8 cores (s) |
|---|---|---|---|---|
| BSFF_X1 | typ | 127 | 538.1 | 514.4 |
| BSFF_X1 | slow | 128 | 555.5 | 516.8 |
| MAJ3_X1 | typ | 92 | 70.4 | 73.0 |
| MAJ3_X1 | slow | 92 | 73.8 | 68.3 |
| SYNCGEN_X1 | typ | 17 | 72.5 | 56.4 |
| SYNCGEN_X1 | slow | 17 | 70.4 | 55.3 |

The characterisation took 692 s on 2 workers and 163 s on 8 at 7e7aed7 (562 s and 153 s at 564dc70), and the comparison with sg13g2_sdfrbpq_1 121 s and 30 s (66 s and 27 s). Each delay deck carries the loads up to 12 fF in one deck and each heavier load in a deck of its own (`iffy_chain/characterise/decks.py`), which tripled the deck count; the run at 2858abb, with all five loads in each deck, took 213 characterisation runs, and its cells step took 735 s on 2 cores.
