# Chain block

The chain block is the routed design that proves our row cells work in a real place-and-route flow. It is signoff's [routed] block, so it must instantiate every row cell of the library as drawn, and its GDS must pass the kit's DRC and LVS.

The serial input is shifted into three identical lanes of BSFF_X1, one stage each today, and a MAJ3_X1 at each stage votes across the three lanes. A parallel-load register of BSFF_X1 takes the voted bit while `load` is high and shifts them out on `dout` while `load` is low. The load multiplexers are sg13g2_mux2_1. All 4 flops also form one scan path, SO to SI, from `scan_in` to `scan_out`: in each stage the flops of lanes a, b and c come first and the output flop last. That is 6 cells before clock tree and buffering. `STAGES` in chain.v sets the length. It is one because ORFS's pin access takes about 25 s of CPU for every placement of BSFF_X1 that differs in its offset to the routing tracks, once in global and once in detailed routing: 32 flops took global routing past 18 minutes, and 8 flops took ORFS 13 minutes on 2 cores.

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

The SDC (chain.sdc) sets a 10 ns clock with 2 ns input and output delays, which leaves wide margin at the slow corner. It times the functional mode only: the scan strobes are held low by case analysis, because scan shift, capture and update are strobed slowly from outside. Those modes are shown by the BSFF_X1 chain bench (doc/benches.md), which joins four extracted stages by wire as this block does, since hold repair inserts no buffer between its flops.

## Running it

From the project root:

    make -C block

This calls run.sh, which checks that the views exist (lef/CELL.lef, build/gds/CELL.gds, cells/CELL.cdl, lib/iffy_typ.lib and lib/iffy_slow.lib), copies the ihp-sg13g2 platform of ORFS to a temporary folder under /tmp, adds our CDL to the copy and runs the ORFS flow with config.mk. The flow works in build/block/flow/ and its log is build/block/flow.log. The final database, GDS, netlist, SDC and SPEF are copied to build/block/6_final.*. The README's CI step times give the run time of this step.

The script stops with a non-zero exit when a view is missing, when any ORFS step fails, or when our own timing check fails.

## Flow settings

We keep the flow close to the platform defaults. The points worth knowing are:

- Our LEF, GDS and Liberty (typ and slow) are added with ADDITIONAL_LEFS, ADDITIONAL_GDS and the per-corner ADDITIONAL_*_LIBS variables of the platform. Our cells are never put in DONT_USE.
- dont_touch.tcl marks every instance of MAJ3_X1 dont_touch before floorplanning, so the resizer can neither remove nor swap it. It fails if the cell has no instance. BSFF_X1 is left out because CTS must rewire its clock pin, which it may not do on a dont_touch instance, and the resizer has no other cell of its function to swap in. Because global_connect skips dont_touch instances, the script joins every VDD and VSS pin to its supply net first; without that the cells' supplies float in the database and signoff's LVS of the block fails.
- Only sg13g2_fill_1 and sg13g2_fill_2 are used as fillers; the kit's decap cells are left out of the filler list.
- The die is 150 um square with a core of about 109 x 106 um, because the kit's power ring needs a core of at least 100 um and 20 um of margin.
- Hold is repaired with a 50 ps margin at typ during CTS and global routing. Timing-driven global placement is off.
- The flow's own `make lvs` is not used. signoff runs DRC and LVS on build/block/6_final.gds.

## Timing

sta.py runs OpenSTA on the routed netlist with the SPEF from the flow. The typ corner links the kit's sg13g2_stdcell_typ_1p20V_25C Liberty with our lib/iffy_typ.lib, and the slow corner links sg13g2_stdcell_slow_1p08V_125C with lib/iffy_slow.lib. The worst setup and hold slack of each corner are written to build/reports/block_sta.md (reports/block_sta.md when `make views` runs it), and the script fails when any of them is negative, when a corner has no timed path, or when a driver is left without parasitics. It can be rerun alone on an existing build:

    .venv/bin/python block/sta.py
