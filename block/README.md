# Chain block

The chain block is the routed design that proves our row cells work in a real place-and-route flow. It is signoff's [routed] block, so it must instantiate every row cell of the library as drawn, and its GDS must pass the kit's DRC and LVS.

The serial input is shifted into three identical lanes of BSFF_X1, one stage each today, and a MAJ3_X1 at each stage votes across the three lanes. A parallel-load register of BSFF_X1 takes the voted bit while `load` is high and shifts them out on `dout` while `load` is low. The load multiplexers are sg13g2_mux2_1. All 4 flops also form one scan path, SO to SI, from `scan_in` to `scan_out`: in each stage the flops of lanes a, b and c come first and the output flop last. `STAGES` in chain.v sets the length. It is one because ORFS's pin access takes about 25 s of CPU for every placement of BSFF_X1 that differs in its offset to the routing tracks, once in global and once in detailed routing: 32 flops took global routing past 18 minutes, and 8 flops took ORFS 13 minutes on 2 cores.

A SYNCGEN_X1 sits on the flops' clock leaf and drives the ports `synca` and `syncb`. In the finished block its pulses go to the SYNCA and SYNCB pins of up to eight XSEUFF2_X1. That flop is not built yet, so the ports stand in as the far ends of the two SYNC nets, which lets us route and time those nets now. That is 7 cells before clock tree and buffering.

| Port | Direction | Function |
|---|---|---|
| clk | input | clock, rising edge |
| din | input | serial data into the three lanes and into the first output stage |
| load | input | high: the output register takes the voted bits; low: it shifts |
| sca, scb | input | scan strobes: SI into LA while sca is high, LA into LB while scb is high |
| capture | input | every flop's Q into its LA while high |
| update | input | every flop's LB into its PH1 (Q) while high |
| scan_in | input | SI of the first flop |
| dout | output | last stage of the output register |
| scan_out | output | SO of the last flop |
| synca, syncb | output | SYNCA and SYNCB of the SYNCGEN_X1, the far sinks of its SYNC nets until XSEUFF2_X1 is built |

The SDC (chain.sdc) sets a 10 ns clock with 2 ns input and output delays, which leaves wide margin at the slow corner. It times the functional mode only: the scan strobes are held low by case analysis, because scan shift, capture and update are strobed slowly from outside. Those modes are shown by the BSFF_X1 chain bench (doc/benches.md), which joins four extracted stages by wire. That matches the block only while hold repair puts no buffer between its flops, so sta.py counts those buffers on every run (see Timing). `synca` and `syncb` get no output delay, because they carry pulses rather than data of the clock domain. They get the same 10 fF load as the other outputs, and syncgen_leaf.py takes that load as the far sink.

## Running it

From the project root:

    make block

This calls run.sh with the fresh views of `make cells` (build/lef and build/lib) and writes both reports below to build/reports. It is the block step of CI. run.sh checks that the views exist (CELL.lef, build/gds/CELL.gds, cells/CELL.cdl, iffy_typ.lib and iffy_slow.lib), copies the ihp-sg13g2 platform of ORFS to a temporary folder under /tmp, adds our CDL to the copy and runs the ORFS flow with config.mk. The flow works in build/block/flow/ and its log is build/block/flow.log. The final database, GDS, netlist, SDC and SPEF are copied to build/block/6_final.*. The README's CI step times give the run time of this step. `make -C block` runs the same script on the committed lef/ and lib/.

The script stops with a non-zero exit when a view is missing, when any ORFS step fails, or when our own timing check or the SYNCGEN_X1 check below fails.

The committed reports (reports/block_sta.md and reports/syncgen_leaf.md) must name a committed revision, so they have a target of their own:

    make block-reports

It routes the block from the committed lef/ and lib/ and writes both reports to reports/. Run it on a clean tree after the views that `make views` wrote have been committed, so that build/gds still holds the GDS of the same build. run.sh refuses a tree with uncommitted changes before the flow starts. Both scripts then write to build/reports/committed, and run.sh copies the two reports to reports/ only when both checks passed and the tree is still at the revision it started from, because the first report written to reports/ would make the tree dirty for the second. Run alone, sta.py and syncgen_leaf.py refuse to write under reports/ from a tree with changes. Every report names the command that made it, the revision, and the Liberty and LEF folders that were read.

## Flow settings

We keep the flow close to the platform defaults. The points worth knowing are:

- Our LEF, GDS and Liberty (typ and slow) are added with ADDITIONAL_LEFS, ADDITIONAL_GDS and the per-corner ADDITIONAL_*_LIBS variables of the platform. Our cells are never put in DONT_USE.
- dont_touch.tcl marks every instance of MAJ3_X1 and SYNCGEN_X1 dont_touch before floorplanning, so the resizer can neither remove nor swap it. It also marks the nets on the SYNCA and SYNCB pins of SYNCGEN_X1, so that port buffering, repair_design and hold repair leave them without a buffer. Design review R2-4 asks for this, because a buffer on a SYNC net moves T1 and T2 where STA cannot see it. The script fails if a cell has no instance or a pin no net. BSFF_X1 is left out because CTS must rewire its clock pin, which it may not do on a dont_touch instance, and the resizer has no other cell of its function to swap in. Because global_connect skips dont_touch instances, the script joins every VDD and VSS pin to its supply net first; without that the cells' supplies float in the database and signoff's LVS of the block fails.
- SYNCGEN_X1 must share a clock leaf net with its flops (R2-4 again). TritonCTS puts every clock pin that is not a register clock into a separate tree for macros, so clock_park.tcl (PRE_CTS_TCL) takes the generator's CLK off `clk` before CTS. After CTS, clock_leaf.tcl (POST_CTS_TCL) joins it to the leaf net that drives the most BSFF_X1 clock pins, and the rest of the flow routes it. A tie goes to the leaf buffer nearest the generator. Both scripts stop the flow when they find no generator, and clock_leaf.tcl also stops it when no cell-driven net reaches a flop clock pin.
- Only sg13g2_fill_1 and sg13g2_fill_2 are used as fillers; the kit's decap cells are left out of the filler list.
- The die is 150 um square with a core of about 109 x 106 um, because the kit's power ring needs a core of at least 100 um and 20 um of margin.
- Hold is repaired with a 50 ps margin at typ during CTS and global routing. Timing-driven global placement is off.
- The flow's own `make lvs` is not used. signoff runs DRC and LVS on build/block/6_final.gds.

## Timing

sta.py runs OpenSTA on the routed netlist with the SPEF from the flow. The typ corner links the kit's sg13g2_stdcell_typ_1p20V_25C Liberty with our iffy_typ.lib, and the slow corner links sg13g2_stdcell_slow_1p08V_125C with iffy_slow.lib. Ours come from the folder that the flow read (build/lib for `make block`, lib/ for `make block-reports`). The worst setup and hold slack of each corner are written to build/reports/block_sta.md (reports/block_sta.md from `make block-reports`), and the script fails when any of them is negative, when a corner has no timed path, when a driver is left without parasitics, or when detailed routing left antenna violations.

The report also counts the buffers between flops. Those are the cells with one input (buffers, delay cells and inverters, whatever the flow names them) on a path in 6_final.v from an output of a flop or latch to one of its inputs that is not a clock. The voter and the load multiplexers lie on such paths too, but are not counted because they have more inputs. Pin directions and clock pins come from the typ Liberty files, and a cell or pin that they do not give fails the run, as does a netlist that cannot be read. The count does not fail the block by itself. It tells whether the chain bench's stages joined by wire still match the routed block.

sta.py can be rerun alone on an existing build:

    .venv/bin/python block/sta.py --lib-dir build/lib --lef-dir build/lef

## SYNCGEN_X1 pulse check

syncgen_leaf.py runs after sta.py and writes build/reports/syncgen_leaf.md, beside the timing report. It reads the routed netlist, SPEF and SDC of the block, and fails unless the CLK net of every SYNCGEN_X1 also drives BSFF_X1 clock pins and each SYNC net goes from the generator straight to its sinks. A sink is a block output port or a SYNCA or SYNCB pin of XSEUFF2_X1, and any other cell on the net fails the check.

It then measures the pulse edges in ngspice at typ and slow, two runs at each. The deck holds the extracted cell (build/extracted/SYNCGEN_X1.spice) and the SPEF networks of the clock leaf and both SYNC nets. Coupling capacitance is put to ground. The flop clock pins are loaded with their Liberty capacitance and the ports with their SDC load. In the first run (drive `ramp`) a ramp with the SDC clock transition sits on the leaf's driver pin. In the second (drive `cell`) the driver cell itself drives the leaf, from the kit's netlist (libs.ref/sg13g2_stdcell/spice), with that ramp on its one input, so that the leaf sees the buffer's own strength. A driver with other than one input, a cell that the kit's netlist lacks and a leaf driven straight from a port fail the check. The clock rises twice and the second edge is measured. All times are half-VDD crossings, counted from the crossing of the driver's output:

- T0 is the clock at a flop CLK pin of the leaf. The report gives the earliest and the latest flop and the spread between them.
- T1 and T2 are SYNCA and SYNCB rising again at the far sink of their net, the sink whose crossing is latest.

T1 - T0 is given for both the latest and the earliest T0, and T2 - T1 once, for each drive. Each figure is compared with the design value of its corner, the middle of its pulse row (syncgen_t1_CORNER or syncgen_t2_CORNER in signoff/iffy.limits.toml), and one further away than the row allows (15%) is a miss. A miss fails the run unless signoff/pending has a row that names it:

| Pending key | Figures it names |
|---|---|
| iffy-chain:block:syncgen_t1_CORNER | T1 - T0 at that corner, at the latest and at the earliest flop, with either drive |
| iffy-chain:block:syncgen_t2_CORNER | T2 - T1 at that corner, with either drive |

The report's Result column says for every miss whether it is listed. A row under which no figure misses is stale, and the run fails until it is removed, because signoff's rule is that a pending row under which nothing fails must go. A pending list that is missing or has a line that is not a key followed by its reason also fails the run, as does a row of this check whose key names no figure (syncgen_t3_typ, say).

The script also fails when the layout check fails or when it cannot measure, for example when a file, a net or a crossing is missing, when the clock leaf has other than one driver in the SPEF, when a capacitor in a net's SPEF section touches no node of that net, when a SYNC net is on an input port, or when the SDC's period or clock transition is not a number or the clock ramp does not fit in half a period. It can be rerun alone on an existing build:

    .venv/bin/python block/syncgen_leaf.py --lib-dir build/lib --lef-dir build/lef
