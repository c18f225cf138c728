# iffy-chain

iffy-chain is a small IHP SG13G2 cell library of time-redundant scan flip-flops, XSEUFF 1 and XSEUFF 2 from "Efficient Flip-Flop Designs for SET/SEU Mitigation with Tolerance to Crosstalk Induced Signal Delays", and the shuttle die that shows whether they hold their state. Every cell is generated from its schematic in Python, drawn by our own row-cell generator, extracted, characterised with our own ngspice runs and signed off by `signoff`.

The first cell is MAJ3_X1, the three-input majority gate that the voters and the ring oscillator tap are built from. It carries the whole path that every later cell takes: schematic, layout, CDL, LEF, Liberty at typ and slow, Verilog with a specify block, and a chain block placed and routed by OpenROAD. The flops, pad cells and studies are not built yet; each of them is a row in `signoff/pending`.

## Cells

| Cell | Function | Pins | Size (um) | State |
|---|---|---|---|---|
| MAJ3_X1 | Y = AB + BC + CA | A, B, C, Y, VDD, VSS | 4.32 x 3.78 | built |
| BSFF_X1, SYNCGEN_X1, XSEUFF2_X1, XSEUFF1_X1 | scan flip-flops and the pulse generator | | | pending |
| LVDS_TX, LVDS_RX, RTERM100, ROTAP_X1 | pad blocks and test cells | | | pending |

Area, delay and energy of each built cell at typ and slow are in `reports/cells.md`, with the run that made them.

## Setting up and running

The project needs the tools of this machine: `signoff` (the project's sign-off), ngspice 45, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, OpenSTA, Yosys, the ihp-sg13g2 kit in `$PDK_ROOT`, and Python 3.12. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, the main job (venv, every cell built from source, the chain block routed, `signoff run`):

    make setup all

and the tests:

    make setup test

`make setup` makes a Python 3.12 venv with uv and installs the pinned packages of the Makefile (gdsfactory 9.51.0, klayout 0.30.12, gplugins[sax] 2.1.5, pdk-schema 0.3.0, scikit-rf 1.13.0, pytest 9.2.0), then ihp-gdsfactory 2.0.1 and this package with `--no-deps`, because ihp-gdsfactory names gdsfactoryplus, which we do not use. pyproject.toml lists the same versions. gdsfactory 9.51 and ihp-gdsfactory 2.0.1 are served and used as named. klayout-pex is not installed yet: the row cells' parasitics come from Magic through `signoff extract`, and klayout-pex joins with the pad blocks. The layer map is the plugin's LAYER, imported when a GDS is written (the import takes about 40 s); the kit's own sg13g2_* cells are never used.

Other targets: `make cells` writes fresh views under `build/` only, `make views` rebuilds and updates the committed views (`cells/`, `lef/`, `lib/`, `verilog/`, `reports/cells.md`) and then routes the block to update `reports/block_sta.md`, `make block` places and routes the chain block with its report under `build/reports/`, and `make signoff` runs `signoff run signoff/iffy.toml`. `make views` refuses a tree with uncommitted changes, so that the committed reports name a committed revision. The command line is `iffy-chain cells build CELL...`; the studies (`upset`, `window`, `pads`, `die`) exit with an error until they are built.

## Repository

| Folder | Contents |
|---|---|
| `iffy_chain/circuits` | one module per cell: transistors, sizes and the column plan (the schematic) |
| `iffy_chain/layout` | rule table, column placement, channel router, repairs (`doc/layout.md`) |
| `iffy_chain/views` | GDS, CDL, LEF, Liberty and Verilog writers |
| `iffy_chain/characterise`, `iffy_chain/spice.py` | ngspice decks, the run pool and the Liberty tables |
| `cells`, `lef`, `lib`, `verilog` | committed views, generated; `make views` rewrites them |
| `block` | the chain block: Verilog, SDC, ORFS configuration and our STA |
| `signoff` | `iffy.toml`, its limits and the pending list |
| `doc` | the design review table and notes |
| `tests` | pytest; inputs we wrote are in `tests/cases` |

## CI

`.ci/run` installs the apt packages and the venv, runs `make cells`, `make block` and `signoff run signoff/iffy.toml`, prints the pending list and the time of each step, and ends with the tests. It must finish within 60 minutes on a 2-core machine.

Step times of a green run: `.ci/run` on a clean clone of revision 498d2ac, held to 2 cores with `taskset -c 0,1` and run with an empty HOME. signoff ended `SIGNOFF OPEN` with goals as the only open check (the area of BSFF_X1, a pending row), and pytest reported 276 passed and 4 expected failures (the listed generator misses). The tests took 622 s, so the run took about 43 minutes.

| Step | Time (s) |
|---|---|
| install-system | 8 |
| install-python | 28 |
| cells (drawing, extraction, 199 ngspice runs) | 796 |
| block (ORFS) | 353 |
| signoff (the fault redraws BSFF_X1) | 767 |
| tests | 622 |
| total | about 2575 |
