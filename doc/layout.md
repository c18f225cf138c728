# Row-cell generator

Every row cell is drawn by `iffy_chain/layout` from its circuit module and its wiring plan. The circuit module holds the transistor list with hand-written sizes and a column plan; the wiring plan beside it (`iffy_chain/circuits/CELL.wiring`) holds the wires in stick form. The generator places one PMOS strip over one NMOS strip in a 3.78 um CoreSite row and draws the planned wires in the gap between the strips. Nothing is copied from the kit's cells. The few kit facts we take (rail width, the NWell and pSD edge of sg13g2_inv_1) are read from the kit's LEF and GDS at build time.

The build's path is placement, plan compiler, repairs and drawing, and it never searches. The two routers are drafting tools: `iffy-chain cells route CELL` runs one offline and prints a proposal in the plan's form, which is edited by hand and committed. No build or CI step routes, and `tests/test_plan.py` holds that drawing a cell imports neither router.

| Module | Step |
|---|---|
| `placement.py` | device orientation, diffusion sharing and breaks |
| `board.py` | the board that holds spacing, and the shapes of contacts, vias and wires |
| `plan.py` | the wiring plan's reader and compiler |
| `repairs.py` | extra diffusion contacts, same-net notches, minimum area |
| `rowcell.py` | contact sites of every net, shapes that every wiring shares, drawing of wells, implants, devices and pins |
| `drafting/channel.py` | the channel router (drafting only) |
| `drafting/grid.py` | the grid router of latches and flops (drafting only) |
| `drafting/propose.py` | a router's result printed as a plan |
| `views/gds.py`, `views/lef.py` | GDS and LEF abstract |

## Rules

Every width, space and enclosure comes from the kit's rule table by name (`M1_b`, `Cnt_e`, `Gat_d` and so on) through `iffy_chain/tech.py`. Metal2 has no entries of its own there and takes the general metal ones (`Mn_a`, `Mn_b`, `Mn_c`, `Vn_c1`). `layout/rules.py` turns them into the row geometry:

| Quantity | From | Value |
|---|---|---|
| gate to contact column (slot) | Gat.a / 2 + Cnt.f + Cnt.a / 2 | 0.255 um |
| NMOS strip bottom | tap Activ + pSD.c1 + pSD.j | 0.48 um |
| PMOS strip top | mirror of the NMOS strip | 3.30 um |
| contact rows | strip edge + Cnt.a / 2 + Cnt.c | 0.63 and 3.15 um |
| trunk heights | half a Metal1 pitch, (M1.a + M1.b) / 2, counted from both contact rows | 0.17 um steps, 30 heights |
| gate contact to Activ | larger of Cnt.e + Cnt.a / 2 and Gat.d + Cnt.d + Cnt.a / 2 | 0.22 um |
| Via1 pad on Metal1 | V1.a + 2 V1.c by V1.a + 2 V1.c1 | 0.21 x 0.29 um |
| Metal2 clearance from an input pin's column | V1.a / 2 + Vn.c1 + Mn.b, rounded up to 10 nm | 0.36 um |

The NWell and PMOS implant edge is the kit inverter's where the strips allow, so that our cells abut the kit's without a notch.

## Placement

The plan lists gate columns as (PMOS, NMOS) pairs, and either half may be empty. A dynamic program picks each device's orientation so that neighbours share diffusion, and of the orientations with the fewest breaks it takes the one that puts a net's PMOS and NMOS ends in the same column most often. A diffusion break costs one empty gate slot, and `None` in the plan forces one. A diffusion node that sits between two devices and is used nowhere else gets no contact.

Each device's Activ is as tall as the device, so a column of 0.42 um devices leaves a wider gap than one of 1.12/0.74 um drivers. The gate contact of a column may sit anywhere 0.22 um clear of every Activ near it: 1.12 to 2.66 um between two 0.42 um devices, 1.25 to 2.24 um between 0.84/0.55 um devices, 1.44 to 1.96 um beside a 1.12/0.74 um inverter.

A flop's plan should have no split column. Each pass gate shares its column with the keeper device on the same clock (in `tests/cases/tgff.py`, MP2 with MN3 on CLKP and MP3 with MN2 on CLKN), and a device without a partner stands alone in its column.

## Wiring plans

A plan has a style line and one entry a net, and an entry may go on over lines that start with white space:

```
style grid
D1     gate MP2A n6 ; gate MP2B n6 ; m1 n3 MP1B+1..MP2B-1 ; m1 n5 MP1B+2..MP2B ; m1 n6 MP2B..MP2A
       m1 p3 MP1A-1..MP1B+2 ; m1 MP1A-1 p3..p0 ; m1 MP1B+1 n0..n3 ; m1 MP1B+1 p3..p0 ; m1 MP1B+2 n5..p3
```

| Item | Meaning |
|---|---|
| `m1 TRACK COL..COL` | Metal1 along a track; `m1 COL TRACK..TRACK` up a column; `m1 COL TRACK` one point |
| `m2 ...` | the same on Metal2 |
| `via COL TRACK [FORM]` | Via1 with its Metal1 pad and Metal2 landing |
| `gate DEVICE TRACK` | the gate contact of the device's column on the track |
| `spot COL TRACK [FORM]` | an output pin's access: the Via1 pad drawn, the via and its landing kept free for the block's router |
| `band COL TRACK DIRECTION [FORM]` | an input pin's access, with a Metal2 lane from it up, down or both ways to the cell edge kept free |

A column is a device's gate column and a slot offset (`MP6`, `MP6+1`, `MN9-2`), never an absolute column, so that a change that removes devices moves every other wire with its devices and edits only the entries of the nets that change (design review DR-15). A track is a height in the gap: `n0` is the NMOS contact row and `nK` lies K half Metal1 pitches (0.17 um) above it, `p0` is the PMOS contact row and `pK` lies K below it.

The style says how wires become rectangles, so that a plan draws exactly what its router drew. In `grid` every track must be one of the grid router's heights and a wire is drawn point by point, neighbouring points of one net joined whether one item holds both or not; vias are square. In `trunk` a wire is one rectangle, a Metal2 wire reaches past each end as far as a via landing, a via's form (`upright` or `flat`) gives the long side of its enclosure, and a gate contact outside its range sits at the nearest height it may, on a Metal1 stub from the track. BSFF_X1 and SYNCGEN_X1 are grid plans, MAJ3_X1 a trunk plan.

The compiler holds a plan to every rule that the routers search under (design review DR-17) and stops at the first failure, naming the plan line, the net, the item and the place in um:

| Rule | Checked as |
|---|---|
| a resource is legal for its net | each shape keeps the board's spacing from the contacts, rails, straps and cell edges of other nets; a gate contact lies in its column's range |
| no clash between nets | each shape keeps the board's spacing from every shape of other nets placed before it |
| two Via1 of one net | no closer than V1.b unless they coincide |
| a pin's access via | its Via1 landing keeps the Metal2 spacing from the pin's own Metal2 and via landings |
| input band and jumper clearance | a band's lane (0.36 um from the column) keeps clear of every other net's Metal2 to its cell edge |
| joins | every terminal of the net (diffusion contacts and gate columns) and every drawn piece of it in one piece, through Metal1, Metal2, Via1 and the gate contacts' cuts |
| pins | every input holds a band, every output a spot |
| names | every net of the plan is a signal net of the circuit with contacts, every such net has an entry, every column names a device, every track lies in the gap |

Where shapes of equal area tie for a pin's label, the label goes on the access pad and then on the lowest leftmost piece. The routers' own order left that choice to Python's set order, so that BSFF_X1's D and Q labels moved between string hash seeds at revision 5c8e940.

Each plan's header names the router and revision that its first draft came from and says that the file is kept by hand and is not regenerated (design review DR-18). `iffy-chain cells route CELL --router grid --seed N --rounds N` prints a proposal with a header that says the same of itself.

## Channel router (drafting)

### Routing resource

| Resource | What it is | Numbers |
|---|---|---|
| contacts | one on every diffusion at its rail-side contact row, more up the strip on the contact pitch where room is left | rows at 0.63 and 3.15 um, pitch 0.34 um |
| trunk | one horizontal Metal1 wire a net, at one of the trunk heights, from its first to its last contact | 0.16 um wide, 0.34 um pitch |
| dogleg | a trunk of three columns or more may change height at one of its own inner columns, by one to three heights | |
| branch | Metal1 from a diffusion contact to its trunk, or Metal2 with a Via1 on the contact and one on the trunk; all branches of one strip of a net take the same layer | Metal2 0.20 um wide, at least two slots long |
| gate contact | on the trunk, or on a Metal1 stub at the nearest height its range allows | 0.26 x 0.16 um Metal1, 0.30 um poly pad |
| hop | a stretch of trunk on Metal2 between two of the net's own contacts at least two slots apart, a Via1 at each end, never two in a row | at most two a net |
| row hop | a net of one strip with no gate stays on its contact row, hopping over other nets' contacts on Metal2 | |
| pinned track | `Circuit.tracks` fixes a net's trunk height where the search cannot settle it | |
| pin spot | every route of a pin is offered with up to three Via1 spots in different columns, and the route chosen carries one: the pad drawn, the via and its Metal2 landing kept free; an input's spot also keeps all Metal2 of the cell 0.36 um from its column | |

A net with a PMOS and an NMOS contact in one column (an inverter's output) usually takes Metal2 for one or both strips, so that the other trunks pass its column at any height but that of its via pad. Where both strips take Metal2 in one column, the two branches meet in one via on the trunk. A pin's trunk may run on past its last contact by one or two slots, to a column where its spot fits. All in-cell Metal2 is LEF OBS.

The board checks same-layer spacing on Metal1, Metal2, Via1, Cont and GatPoly, and the wide-metal spacing next to the rails; gate contacts are held clear of Activ when their range is worked out. signoff's drc is the judge of the finished cell.

### Search

Every net gets a list of routes: each trunk height, with each choice of branch layers, hops and pin extensions. A route is made of parts (a trunk stretch, a branch, a gate contact), and parts are shared between routes, so each part is checked once against the shapes that every route shares and once against every part of another net near it. Routes with a part that clashes with the contacts or supply straps are dropped.

The search then picks one route a net so that no two clash. It takes the net with the fewest routes left, tries its routes in order of how few others they rule out, and after each choice drops every route of the other nets that clashes with it. When a net has no route left, the search goes back to the latest net that took one of its routes, not merely to the last net chosen. It stops after 200,000 tries. Where it fails, the error names the net that ran out of room deepest in the search and the nets already placed beside it.

After a plan is compiled, more contacts go up each diffusion, same-net notches are filled, and Metal1 and Metal2 islands under the minimum area are lengthened at their narrow end.

## Grid router (drafting)

The channel router above gives each net one trunk, which is too little for a flop (see Limits). A circuit with `router="grid"` is drafted by `drafting/grid.py` instead. Its grid has one column at every slot of the placement (gate and contact columns alike) and one row at every trunk height. Each grid point offers these resources:

| Resource | Shapes |
|---|---|
| m1, m2 | a Metal1 or Metal2 square of the layer's width; neighbours of one net are joined by a wire |
| via | Via1 with its Metal1 pad and Metal2 landing |
| gate | the gate contact of the column at that height, with its poly run to the device |
| spot | the Via1 pad of an output pin, with the via and landing kept free for the block's router |
| band | the same for an input pin, with a Metal2 lane from the spot up or down to the cell's edge kept free |

Every pin must hold one spot or band, and every gate contact may sit at any height its range allows. A resource is legal for a net when its shapes keep clear of the contacts, rails and straps. Two resources clash when their shapes on one layer would stand closer than the spacing, and this is worked out once from the shapes.

The nets are routed by negotiation (PathFinder). In each round every net that shares room is ripped up and joined again, terminal group by terminal group, by the cheapest path from its tree so far. The price of a resource is its base cost (Metal1 1, Metal2 1.3, Via1 4, gate 0.5, spot and band 2) plus its history, times one plus the pressure for each other net that holds it or a clash of it. Shared resources add 1 to their history after each round, and the pressure starts at 0.5 and grows by 10% a round. The order of the nets is shuffled between rounds with a seed (3 unless `--seed` gives another), and ties go by a sorted order, so a cell routes the same way on every machine. The router gives up after 800 rounds (or `--rounds`) and names the nets that still share room. At revision 237f9ac BSFF_X1 converged with seeds 3, 5, 6 and 8 and not with 1, 2, 4 and 7 in 800 rounds, each seed giving a different layout; that is why the build compiles a committed plan instead. `iffy-chain cells route BSFF_X1 --seed 3 --rounds 800` took 2 minutes on one core at the revision that brought the plans.

Two rules are not clashes between nets. A pin's access via (of its spot or band) may not clash with the pin's own Metal2 or Via1, because all in-cell Metal2 is LEF OBS and the block's router treats the net's own Metal2 there like any other (BSFF_X1's D reaches both of its diffusions through Metal2, and its access via needs a Metal1 stub off to one side). A band's lane is kept clear of other nets only, since the block's router can also leave the landing upward. And a Via1 of a net may not stand closer than V1.b to another of the same net, because the pads then merge but the cuts break the rule. The path search refuses both, and the plan compiler holds a plan to both.

## Results

The three cells are drawn from their committed plans. Every other case was drafted by a router of the commit that brought this page (the channel router unless the case names the grid router) and drawn from that draft, as `tests/test_layout.py` and `tests/test_maze.py` do. Rows marked as run before the access rule were drawn on the grid router of this page without the rule that keeps a pin's access via off its own Metal2, and with 400 rounds. MAJ3_X1 and BSFF_X1 were then judged by `signoff run signoff/iffy.toml` in full (the README gives that run).

| Case | Transistors | Placed width | Result |
|---|---|---|---|
| MAJ3_X1, trunk plan from the channel router | 12 | 4.32 um (9 sites) | drc, abutment, lvs, lef and routed pass |
| BSFF_X1, grid plan, every diffusion break two slots wider, with the keeper inverters | 56 | 29.28 um (61 sites) | drafted at revision 9509aa5 with seed 3 in under 800 rounds (seeds 6 and 8 converged too, seed 5 did not); drc, abutment, lvs, pex, lef, original and routed pass |
| BSFF_X1's plan with its breaks at the normal width, grid router | 52 | 21.12 um (44 sites) | no route in 400 rounds, run before the access rule |
| BSFF_X1 with keeper stacks that share diffusion with their pass gates, grid router | 52 | 19.20 um (40 sites) | no route in 400 rounds, run before the access rule |
| the same with its six breaks two slots wider, grid router | 52 | 22.08 um (46 sites) | no route in 400 rounds, run before the access rule |
| `tests/cases/tgff.py`, grid router | 20 | 7.20 um | no route in 800 rounds, CLKN, CLKP, MA and MB still share room |
| `tests/cases/scanflop.py`, grid router | 48 | 20.16 um (42 sites) | no route in 400 rounds, 16 nets still share room, run before the access rule |
| `tests/cases/scanjam.py`, grid router | 40 | 15.36 um (32 sites) | no route in 400 rounds, 12 nets still share room, run before the access rule |
| `tests/cases/tgff.py`, plan without split columns | 20 | 7.20 um | does not route in 200,000 steps: CLKN runs out of room beside MA, SA, D, CLKP and MB |
| the same with every column split | 20 | 6.24 um | does not route in 200,000 steps: CLKP runs out of room beside MA, MB, SA, Q, CLK and CLKN |
| the same plan, internal devices at 0.42 um | 20 | 7.20 um | does not route in 200,000 steps: CLKP runs out of room beside MA, SA, CLK, CLKN, Q and MB |
| `tests/cases/scanflop.py` (BSFF_X1's shape, clocked keepers) | 48 | 20.16 um (42 sites) | does not route: Q runs out of room beside KNA, KPA, KPB, KNB, SCAN, CAPN and CAPTURE |
| `tests/cases/scanjam.py` (BSFF_X1's shape, pass gates with weak feedback) | 40 | 15.36 um (32 sites) | does not route in 200,000 steps: Q runs out of room beside M, MB, UPDN, SCAN, SI and SCA |

Fifty-four other orders of tgff's clock buffer, master and slave (each reversed or with its keeper device first) were drawn on the generator of revision dee8abb, which offered one via spot a route, and none routed. With the step limit raised to 2,000,000 on revision ba0c8a4, the search over scanjam ended with no route at all (A out of room beside M, MB, UPDN, SCAN, SI and SCA), so that case needs more resource and not a longer search.

## Limits

The channel router routes none of the three flop cases, and each is an expected failure in `tests/test_layout.py` and a row of `signoff/pending`. One trunk a net, with one dogleg at most, is too little freedom for a flop. A long net such as MB or a clock must pass every column on one side of each branch there, the gate contacts of 0.84/0.55 um columns must sit between 1.25 and 2.24 um, and a Metal2 branch's via pad needs 0.405 um to a gate contact in the next column. In tgff the nets that pass the master (CLKN, CLKP, MA, MB and D) compete for the few heights inside that window, and the search reports one of them out of room each time. A Metal2 hop cannot cross a Metal2 branch, so hops seldom help once the outputs take Metal2.

Doglegs took tgff's search further on revision dee8abb (seven nets placed before MB ran out of room, against four on the same plan without them) but not to a route, and a run there with the step limit raised to 3,000,000 found none either. Two levers are not built yet: gate poly as a routing layer (runs that carry a clock past a branch under the Metal1) and offset PMOS and NMOS gates joined by a poly jog. They are the next step for the flops, because they add a crossing that Metal1 and Metal2 cannot give here.

The grid router routes BSFF_X1 only with wide breaks, which cost 13 sites over its placed width and leave it 39% over its area budget. The congestion is at LA, where SI, SCA, SCAN, CAPTURE and CAPN meet Q on its way to the capture gate and B on its way back to PH1. Poly jogs and routing on poly would help here too, and so would a plan in which LA's keeper stack shares diffusion with its pass gates on both strips.
