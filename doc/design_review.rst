Design review
=============

The plan of iffy-chain was put through a design review before any design
work. That review worked concrete cases through the plan and gave DR-1 to
DR-11, and the plan was changed for each of them. The change to the row-cell
generator after the first landing had one more review of the same kind, which
gave DR-12, and the grid router that draws the flops had another, which gave
DR-13. The change to wiring plans and the CI budget had one more, which gave
DR-14 to DR-18; the table carries DR-15, DR-17 and DR-18, which the wiring
plans answer, and DR-14, which the CI budget answers; DR-16 comes with the pin
targets. A second review, made by
reading the plan and the specification only, gave R2-1 to R2-4. All four
cases hold for the plan, and each fix is a rule that goes into the
description of its cell when that cell is built. None of the cells that they concern is built yet, so none
of these four cases has been simulated.

Each row gives the failing case, its severity, the fix that the plan now
carries and the test or run that covers it. Where that part is not built, the
last column says pending and names what will cover it, and that part has a
row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 7 37 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - In a chain with Q wired straight to D, a stage's Q moves 0.2 to 0.6 ns
       after CLK, but the next stage keeps LA open until T1 and LB until T2.
       LB (and LA too with a longer delta1) then takes the new bit, so the
       redundancy is lost or a bit skips a stage. A stand-in run on kit cells
       showed stage 2 following stage 1 in the same cycle. STA reports nothing
       because SYNCA and SYNCB are not clocks to it.
     - XSEUFF2_X1 is characterised with a SYNCGEN_X1 in its fixture, so its D
       hold to CLK includes T2 and LB's hold, and STA and OpenROAD's hold
       repair pad the chain. The chains on the die are padded for the fast
       corner. R2-3 changes how this hold is measured.
     - pending: the XSEUFF2_X1 chain bench (four extracted stages with
       SYNCGEN_X1, alternating data, every corner, PH2, LA and LB equal in
       every stage after T2) and our OpenSTA report on the routed block once
       it holds XSEUFF2_X1.
   * - DR-2
     - high
     - In the first plan PH1 voted only while it was transparent. With CLK
       low it was a plain latch, and a 10 fC hit on its storage node flipped
       Q until the next edge although LA and LB still held the right bit. The
       single-hit upset row would fail on the clean cell, and voter_ph2_cut
       could not be caught.
     - PH1 takes maj(PH2, LA, LB) while CLK is high, and its own loop runs
       through maj(PH1, LA, LB) while CLK is low, as the slides of "Efficient
       Flip-Flop Designs for SET/SEU Mitigation with Tolerance to Crosstalk
       Induced Signal Delays" describe (Working of the XSEUFF2).
     - pending: the upset single-hit row on PH1's nodes in the low phase and
       the voter_ph2_cut fault.
   * - DR-3
     - high
     - SYNCGEN_X1's outputs settle to constants. In a stand-in run, a Liberty
       with function "1" and CLK arcs failed signoff's liberty check (arcs
       against the function) and its logic check (no two known levels).
     - SYNCGEN_X1 is a bench cell in signoff, judged on its pulse widths at
       the far pin of eight loads at every corner, with the reason in its
       cell entry. XSEUFF2_X1's timing no longer depends on SYNCGEN arcs
       (DR-1). SYNCGEN's own arcs are kept only if signoff accepts them,
       otherwise a 'tool:' row is written.
     - signoff's bench syncgen_pulse, whose rows stand in for SYNCGEN_X1's
       logic and arcs, and the fault syncgen_short, which fails
       syncgen_t1_typ; both in the green .ci/run whose step times the README
       gives. signoff's liberty
       check accepts SYNCGEN_X1's non-unate CLK arcs, so no 'tool:' row was
       needed.
   * - DR-4
     - medium
     - XSEUFF2_X1's Q can only follow once LA has opened. In a stand-in chain
       clock-to-Q was 610 ps against 205 ps for PH1 alone, and signoff's arcs
       check, which holds SYNCA and SYNCB static, accepted the 205 ps table.
     - The fixture of DR-1 puts the SYNCA path into every XSEUFF2_X1 delay. A
       bench row measures clock-to-Q with SYNCGEN_X1 and eight loads, and the
       printed ratio to BSFF_X1 is taken from that row.
     - pending: the XSEUFF2 clock-to-Q bench row.
   * - DR-5
     - high
     - OpenSTA checks a hold_falling arc against the falling edge before
       launch. At a 20 ns period with 0.45 ns clock-to-Q and 0.03 ns hold it
       reported 10.42 ns of slack where the true check, against the falling
       edge after launch, gives -9.58 ns. No padding would be added and an
       XSEUFF1_X1 chain would fail.
     - The block SDC puts a hold multicycle, with its reason, on the
       XSEUFF1_X1 D pins to move the check to the right edge. The minimum high
       pulse width is at least Delta1 plus the voter delay. The half-period
       padding of the first fix is replaced by a latch between stages (R2-2).
     - pending: our OpenSTA report on the routed block once it holds
       XSEUFF1_X1, and the XSEUFF1_X1 chain bench at every corner.
   * - DR-6
     - medium
     - The planned fault replaced only XSEUFF1_X1's setup with a plain flop's
       value. With Delta1 inside the cell the setup to CLK is LA's, which is
       close to a plain flop's (the kit's two flops differ by 2% at signoff's
       grid point), so the arcs check would pass the fault.
     - xseuff1_plain_arc replaces the setup and hold pair and must fail arcs
       on the hold item. xseuff1_plain_setup replaces the setup alone and
       must fail our own test that bisects the setup again and holds it to
       5%.
     - pending: both faults, with XSEUFF1_X1.
   * - DR-7
     - high
     - An sg13g2_io slot is 80 um wide with one pad pin. An LVDS block one
       slot wide cannot hold two 70 um bond pads (148.4 um with Pad.bR), the
       ORFS pad script places bond pads only on sg13g2_IOPad* cells, and vdd
       and vss change places between Metal3, Metal4 and Metal5, so one band
       per net on every layer shorts them.
     - Each LVDS block spans two slots with a pad pin in each. Rails and pad
       pins are copied layer by layer from the kit's LEF, and the die script
       places a bond pad on every pad pin.
     - pending: the lef check, DRC of each LVDS block between two kit I/O
       cells, the die DRC and the lvds_tx_pn_swap fault.
   * - DR-8
     - medium
     - The pad blocks use the kit's ESD devices, which signoff's Magic
       extraction cannot handle, and Magic writes rppd without EXTBlock. lvs
       and pex would fail, and the pads rows would run on a wrong netlist.
     - The pad blocks and RTERM100 are extracted with klayout-pex and named
       with ``extracted =`` in signoff. rppd gets EXTBlock in the GDS.
     - pending: lvs and pex of those blocks and a test that the klayout-pex
       netlist holds at least half of Magic's capacitance.
   * - DR-9
     - high
     - In the review's own runs, loading the models took 0.43 s and one 2.5 ns
       transient of a 42-transistor flop 0.74 to 2.4 s (25 s for nine flops). The first
       window grid of about 4,300 runs on an eight-load netlist would need 15
       to 30 hours on 2 cores, with about 16,000 characterisation runs and
       1,600 upset runs on top.
     - Window sweeps run on one cell driven by waveforms measured once on the
       eight-load netlist, bisecting the width at about ten arrival times.
       Constraint tables are 2 x 2 with seeded six-step bisection, a table row
       shares one transient and leakage is taken in named states only. Upset
       strikes are placed by phase and pruned by a first run at Qmax. The CI
       budget is replaced by times measured on 2 cores.
     - The characteriser's run counts per cell and corner and the step times
       of a 2-core CI run. In the build of revision 168dc5e BSFF_X1 took 67
       ngspice runs at typ and 68 at slow, and the library 199 runs in 722 s
       on 2 workers. pending: the run counts of the hardened flops and of the
       upset and window grids.
   * - DR-10
     - medium
     - A 3.78 um row leaves about seven Metal1 tracks (the kit's flops use at
       most six bands), while XSEUFF2_X1 must carry six to eight nets across
       the LA/LB cut. Horizontal Metal2 in a cell would block the router's
       Via1 access to the pins below it.
     - In-cell Metal2 is short and kept clear of the columns of input pins
       (DR-12 sets the rule), clock complements are made next to each latch,
       each cell has a width budget, and pin access is shown by routing every
       cell in the chain block.
     - signoff's routed check of the chain block, which holds 4 BSFF_X1,
       1 MAJ3_X1 and 1 SYNCGEN_X1. Every route of a pin that the generator's search may
       choose carries one Via1 spot with its Metal2 landing free of in-cell
       Metal2, so a cell without one fails. BSFF_X1 is 61 sites wide against
       a budget of 43 (iffy:goals:BSFF_X1.area_um2). pending: the hardened
       flops in the block.
   * - DR-11
     - medium
     - A minimum output stage on SYNCGEN_X1 driving eight XSEUFF2_X1 loads (65
       to 108 fF) gives 0.27 to 0.45 ns edges, so a short delta1 pulse
       reaches the far pins as a runt.
     - SYNCGEN_X1's output stages are sized for eight loads and their wire,
       the pulse width is measured at the far pin, and the block puts at most
       eight XSEUFF2_X1 on one SYNCGEN_X1.
     - the rows syncgen_low (a full low at the far pin) and syncgen_edge
       (20-80% edges of at most 180 ps) of the bench syncgen_pulse, at typ
       and slow in the green .ci/run whose step times the README gives. The bench load is 83 fF on
       each output, eight stand-in inputs behind 300 um of Metal2.
   * - DR-12
     - high
     - The first generator change (Metal2 rows in the gap, Metal1 on a fixed
       0.34 um pitch). A Metal2 row that drops to the gate at every column
       costs more than it gives, because each Via1 pad is Metal1 that blocks
       both neighbouring tracks over about 0.47 um, so a 0.42/0.42 um
       transmission gate falls from 6 nets to 5. A pitch counted from one
       rail-side contact row misses the other row's contact window for
       0.42 um devices. A Metal2 row across a full-size input column leaves
       that pin no Via1 spot, which undoes the fix of DR-10.
     - Metal2 in a cell is a jumper with a Via1 at each end only (a branch
       from a contact to its trunk, or a hop along the trunk between two of
       the net's own contacts), and every Via1 pad is Metal1 to the search.
       Both rail-side contact rows are tracks in every cell, and trunk
       heights are counted from each of them. Extra gap room comes from
       0.42 um internal devices. No Metal2 of the cell comes within 0.36 um
       of an input pin's via column, and all in-cell Metal2 is LEF OBS.
     - tests/test_layout.py: trunk heights from both rows, trunks one pitch
       apart and 5 nm closer, Metal2 at the clearance from a pin column and
       5 nm inside it, hops between own contacts only and never two in a row,
       Metal2 branches of two slots and one height less, gate contacts at the
       Activ clearance and 10 nm inside it. signoff's
       routed check of the chain block with MAJ3_X1. The channel router
       still routes none of the flop cases (iffy-chain:generator:tg_flop and
       iffy-chain:generator:scan_flop), so the flops are drawn by the grid
       router, whose rules are DR-13's.
   * - DR-13
     - high
     - The grid router of the flops, as first written. Its Metal2 is free
       routing, not DR-12's jumpers, so an input pin with in-cell Metal2
       passing both above and below its via would leave the block's router no
       Metal2 way out. Its board judged spacing between nets only, so two Via1
       of one net could stand 0.06 um apart (drc fails V1.b on BSFF_X1). It
       looked for clashes of a gate contact within three heights, while the
       poly of a lone or split device runs from the contact to the device,
       past another net's contact in the same column. Its search pushed the
       start points of a net from a Python set, so the route changed with the
       string hash seed: one run of BSFF_X1 routed and the next, on the same
       source, did not. In the chain block, ORFS found no access point on any
       D pin of BSFF_X1 (DRT-0073), because D reaches its two diffusions
       through Metal2 from its own pads and that Metal2 was written as OBS.
     - An input pin's via keeps a Metal2 band to the cell's top or bottom
       edge clear of the cell's own Metal2. The path search refuses a Via1
       closer than V1.b to another cut of the same net. A gate contact is
       checked against every gate contact of nearby columns at any height.
       Start points are pushed in sorted order, and net order is shuffled
       with a fixed seed. A pin's access via may not clash with the pin's own
       Metal2 or Via1, since all in-cell Metal2 stays LEF OBS.
     - tests/test_maze.py: band to each edge, an own via at the last
       column under V1.b and the first at or past it, gate poly against a contact more than
       three heights away, the same route of MAJ3_X1 under two hash seeds.
       A spot or band beside the net's own Metal2, in both orders, and one
       column further out.
       signoff's drc, lvs and abutment of BSFF_X1, and its routed check of
       the chain block with BSFF_X1 and MAJ3_X1.
   * - DR-14
     - high
     - The CI table summed to 57 minutes on 2 cores with levers that were
       spent: each delay deck carried five loads and waited 1.5 ns plus
       25 ps/fF for its 100 fF copy, and start-up is 0.25 s of a 10 to 21 s
       deck, so batching saves little. Three flops at three corners would put
       characterisation near 40 minutes and signoff's own logic and arcs near
       33, about 98 minutes in all.
     - Every step takes all the cores it is given: the characteriser's pool
       and ORFS follow the process's cores and pytest runs a process for each
       (pytest-xdist). Loads up to 12 fF share a deck and each heavier load
       has a deck of its own, whose steps wait for that load alone; the
       characteriser prints the ngspice seconds of each cell and corner. The
       channel router's drafting cases find the same answer with bit sets in
       place of its clash sets. The uv and pip caches lie outside the tree
       that signoff copies for each fault. Bisection keeps its step counts:
       in BSFF_X1's committed typ Liberty the plane seed of the last grid
       point missed by up to 30.6 ps and a neighbour differed from the first
       point by up to 85 ps, against half-brackets of 70 and 130 ps. One
       step fewer at the same resolution needs half-brackets of 35 and 65 ps:
       85 ps passes the second, and the first would clear the worst plane
       seed by 4.4 ps only, where a miss costs a move and all its steps again.
     - the README's step table: clean clones of revision 564dc70 took 1889 s
       on 2 cores and 1011 s on 8, and of 7e7aed7, which builds the same way,
       2437 s and 1040 s; in the slower 2-core run every step took longer,
       the block's unchanged ORFS run by 47%, and the 35 minutes on 2 cores
       stay a pending row. On BSFF_X1 at typ, run one deck at a
       time on one core, the delay decks of the 6 transfers at 5 slews took
       239 s against 296 s with five loads in each deck; SYNCGEN_X1's took
       38 s against 54 s and MAJ3_X1's 43 s against 50 s. The channel
       router's three listed misses (tgff, scanflop, scanjam), run side by
       side on two cores with the router of revision 2858abb, took 20, 79
       and 39 s against 50, 207 and 90 s and ended with the same errors.
       `iffy-chain cells route --router channel` printed the same proposal
       for MAJ3_X1 and the same errors for SYNCGEN_X1 and BSFF_X1 with both
       routers. tests/test_sequential.py holds the load groups just past 12 fF,
       the heavy deck's longer steps, and a heavy deck whose output stops
       short of its rail filing nothing.
   * - DR-15
     - high
     - syncgen_short removes two delta1 stages: eight devices, four of 32
       columns and the nets D2, D3, S3 and S4. With plan columns given as
       absolute grid columns, every line of M, SYNCA, SYNCB, E1, E2, SB, CLK
       and CLKD pointed four columns past its terminals, the fault's build
       failed, and signoff counts a crash as no catch.
     - A wiring plan names every column as a device's gate column and a slot
       offset, so a patch edits only the entries of the nets that change. The
       syncgen_short patch deletes the entries of D2 and D3, wires CLKD from
       stage 2 as it was wired from stage 4, and runs D1 on to MN6's gate as
       D3 ran; bsff_d_si_swap trades the names of the D and SI entries. No
       other entry changes.
     - signoff's faults check: syncgen_short caught by spec:syncgen_t1_typ
       and bsff_d_si_swap by logic:BSFF_X1, each faulted copy drawn from its
       patched plan, in the 2-core CI run on a clean clone of revision
       4d93a7a (the check took 199 s, against 13 minutes when each fault
       routed its cell again).
   * - DR-17
     - medium
     - Two same-net rules lived only in the router's path search. A hand
       edit that puts two CLKN Via1 0.255 um apart (0.065 um gap against
       V1.b 0.22) or D's Metal2 over its own access via would pass a compiler
       that checks only clashes between nets, to be caught late by signoff's
       DRC or only in ORFS.
     - The plan compiler applies every rule that the routers search under:
       legality of each shape for its net, clashes between nets, two Via1 of
       one net closer than V1.b, a pin's access via on its own Metal2, a
       band's lane to the cell edge at the 0.36 um jumper clearance, every
       terminal and piece of a net joined, a spot or band on every pin. It
       stops at the first failure with the plan line, net, item and place.
     - tests/test_plan.py: a clash, a missed terminal, a wire on another
       net's contact, a gate contact outside its range, two Via1 of one net
       a slot apart and two slots apart, an access via on its own Metal2, a
       band lane 5 nm from another net's Metal2 and one slot further, a pin
       with no spot, a net that the circuit lacks and one that the plan
       lacks, a column of no device, thirteen garbled lines, a piece that
       joins no terminal, and one plan compiled twice to the same GDS.
   * - DR-18
     - medium
     - A plan committed as router output with its command line goes stale
       when the router changes: the command no longer reproduces it, and no
       check compares it with a rebuild.
     - A plan is hand source in stick form. `iffy-chain cells route` prints
       a proposal, and each committed plan's header names the router and
       revision that its first draft came from and says that the file is
       kept by hand and is not regenerated. No build or CI step routes.
     - the headers of iffy_chain/circuits/*.wiring, held by
       tests/test_plan.py, which also holds that drawing a cell imports
       neither router. At the revision that added the plans, `iffy-chain
       cells route` printed each of the three committed plans' entries
       unchanged.
   * - R2-1
     - high
     - With SCANMODE high, CLK low and Q at 1, shifting a 0 in sets LA and
       then LB to 0. PH1's loop then gives maj(1, 0, 0) = 0 and Q falls with
       no UPDATE, and with CLK high maj(PH2, 0, 0) does the same. Shifting out
       a captured state during an irradiation run destroys it. signoff's logic
       check cannot see this because the Verilog is written from the same
       function. Not simulated, because the cell is not built.
     - While SCANMODE is high the voter is bypassed. PH1 takes PH2 while CLK
       is high and holds itself while CLK is low, and only UPDATE loads it
       from LB, as in BSFF_X1. The voter test of the paper (Section III-B),
       which scans opposite values into LA and LB and then runs in functional
       mode, is not affected. This is a rule in XSEUFF2_X1's description.
     - pending: an XSEUFF2_X1 scan bench that shifts in the complement of Q
       and requires Q to stay unchanged until UPDATE, at typ and slow.
   * - R2-2
     - high
     - Delay padding cannot give an XSEUFF1_X1 chain its half-period hold. At
       a 10 ns period the next bit must reach D after 5 ns at fast, so that
       LB closes on the old bit, and before 10 ns at slow. That allows less
       than 2:1 of spread, while the kit's Liberty gives sg13g2_dlygate4sd3_1 a
       rise delay of 0.24 ns at fast and 0.54 ns at slow (smallest slew and
       load). Padding that works at one period
       also fails at a slower clock (at 50 ns LB closes at 25 ns). Q stays
       right because the keeper and PH1 outvote LB, so the chain bench passes
       (it checks latch agreement for XSEUFF2_X1 only), and one hit on PH1
       then upsets the cell. Not simulated, because the
       cell is not built.
     - Stages of an XSEUFF1_X1 chain are joined through a latch that is
       transparent while CLK is low (the kit's sg13g2_dllrq_1 with RESET_B
       tied high). It holds the next stage's D through the whole high phase at
       any period and corner, and leaves only a same-edge race with LB at the
       falling CLK. The chain bench requires keeper, LB and PH1 to agree after
       the falling CLK, at two clock periods. This is a rule in XSEUFF1_X1's
       description.
     - pending: the XSEUFF1_X1 chain bench with the latch, at every corner
       and two clock periods.
   * - R2-3
     - high
     - At typ T2 is 250 ps after T1. If D changes 100 ps after T1, PH2 and LA
       keep the right bit and LB takes the next one, but the voter still
       gives the right Q with no push-out. A hold bisection on a 10%
       clock-to-Q push-out therefore stops near T1, about 250 ps short. Hold
       repair pads to that value and STA is clean, yet on alternating data LB
       is wrong in every cycle and one hit on PH2 or LA upsets the flop. The
       four-stage chain bench has none of the routed padding and cannot show
       it. Not simulated, because the cell is not built.
     - XSEUFF2_X1's hold is bisected on the bit that LB holds after T2
       (watched at SO), and its setup on the bit that PH2 holds after T0,
       because the voter hides a miss of one latch from Q. The latch-agreement
       bench runs with the stage-to-stage padding taken from the routed chain.
       This is a rule in XSEUFF2_X1's description.
     - pending: XSEUFF2_X1's constraint characterisation on LB and PH2 and
       the latch-agreement bench with routed padding.
   * - R2-4
     - high
     - The fixture and the SYNCGEN bench drive SYNCGEN_X1 and its flops from
       one CLK node, but clock tree synthesis can put them on different
       branches. If SYNCGEN's CLK arrives 150 ps early, T1 - T0 shrinks by
       150 ps and a much shorter D pulse corrupts both PH2 and LA. If it
       arrives 150 ps late, T2 moves out by 150 ps and LB takes the next bit
       while STA shows hold met. The constraints refer to each flop's own CLK
       with the fixture's delays built in, so STA sees neither case, and a
       buffer on SYNCA or SYNCB acts the same way. Not simulated, because the
       cell is not built.
     - Each SYNCGEN_X1 and its flops (at most eight) sit on one clock leaf
       net, and the SYNCA and SYNCB nets are never buffered. T1 - T0 and T2 -
       T1 are checked at every flop with the routed parasitics of the block
       and of the die. This is a rule in SYNCGEN_X1's description.
     - block/syncgen_leaf.py on the routed chain block, where the block
       ports stand in for the flops' SYNC pins, in every .ci/run
       (reports/syncgen_leaf.md from make block-reports). A figure outside
       its pulse row fails the block step unless a pending row names it.
       T2 - T1 at slow misses its design value by 17.1%, and T1 - T0 at typ
       with the leaf's own driver by 16.7%, because the ports load the SYNC
       nets lightly (iffy-chain:block:syncgen_t2_slow and
       iffy-chain:block:syncgen_t1_typ). Pending: the same check at every
       XSEUFF2_X1 and on the die.
   * - CK-1
     - high
     - With sg13g2_buf_4 driving CLK and eight flops, SYNCB stopped at
       0.26 VDD: TX2 drew M's charge through CLK.
     - CLK buffered in the cell; TX2 passes CLKN.
     - syncgen_pulse leaf case; leaf check's cell drive.
   * - KP-1
     - high
     - At 0.1 pF on Q and SO, BSFF_X1 needed CLK, UPDATE and SCB pulses two
       to three times its Liberty's widths: keepers fed from the outputs.
     - Keepers fed by own inverters; outputs allowed 35 fF, widths taken there.
     - tests/test_bsff_widths.py
   * - ST-1
     - medium
     - BSFF_X1's D setup and hold tables lay up to 6 ps from a 1 ps
       bisection, and its Verilog gave CLK with UPDATE a winner.
     - Bisection to about 1 ps; fought latches unknown in the Verilog.
     - tests/test_bsff_constraints.py, tests/test_verilog.py
   * - TS-1
     - low
     - BSFF_X1's Q and SO rise transitions at 1 fF lay 5 to 6% slow, and
       the typ D falling hold 3.3 ps unsafe, against 1 ps steps.
     - trtol=2 in delay decks; 10 ps longest step in probe decks.
     - tests/test_bsff_fine_step.py

One finding left the plan unchanged. We expect the measured WMTT to come out
near half of Eq. (2) of "Efficient Flip-Flop Designs for SET/SEU Mitigation
with Tolerance to Crosstalk Induced Signal Delays" (Section III-B), because a
pulse that covers two neighbouring samples already outvotes the third. This
stays a known risk and a possible result of the window study, and the gate is
kept as the specification gives it.
