# Row-cell generator

Every row cell is drawn by `iffy_chain/layout` from its circuit module: the transistor list with hand-written sizes and a column plan, which is the stick diagram. The generator places one PMOS strip over one NMOS strip in a 3.78 um CoreSite row, routes the nets on Metal1 and Metal2, and writes the GDS and the LEF abstract. Nothing is copied from the kit's cells; the few kit facts we take (rail width, the NWell and pSD edge of sg13g2_inv_1) are read from the kit's LEF and GDS at build time.

## Rules

Every width, space and enclosure comes from the kit's rule table by name (`M1_b`, `Cnt_f`, `Gat_c` and so on) through `iffy_chain/tech.py`. Metal2 has no entries of its own there and takes the general metal ones (`Mn_a`, `Mn_b`, `Mn_c`, `Mn_d`, `Vn_c1`). `layout/rules.py` turns them into the row geometry:

| Quantity | From | Value today |
|---|---|---|
| gate to contact column | Gat.a / 2 + Cnt.f + Cnt.a / 2 | 0.255 um |
| NMOS strip bottom | tap Activ + pSD.c1 + pSD.j | 0.48 um |
| PMOS strip top | mirror of the NMOS strip | 3.30 um |
| routing rows | contact centres at both strip edges, equal steps | 15 rows, 0.18 um apart |

The NWell and PMOS implant edge is the kit inverter's where the strips allow, so that our cells abut the kit's without a notch.

## Placement

The plan lists gate columns as (PMOS, NMOS) pairs. A dynamic program picks each device's orientation so that neighbours share diffusion, and a diffusion break costs one empty gate slot. `None` in the plan forces a break; MAJ3_X1 uses one beside C to leave room for C's pin. A diffusion node that sits between two devices and is used nowhere else gets no contact.

## Routing

The router works on a grid of contact and gate columns by routing rows, with Metal1 in both directions and Metal2 vertical only. Every wire, pad and cut is a rectangle checked against the kit's spacing as it is placed, so a finished route is clean by construction; same-net notches and small islands are filled afterwards.

1. VDD and VSS are routed first, each diffusion by a short strap to its rail, and are then fixed.
2. The signal nets are routed one at a time without crossing one another, in up to 40 orders. A net that fails moves earlier, and ties are shuffled with a fixed seed.
3. Every signal pin then gets one spot where the block's router can drop a Via1: a Metal1 landing pad, with the via and its Metal2 landing clear of the cell's own Metal2. Where the pin has no such spot, it is extended to the nearest free one. A pin with no spot fails the order.
4. If no order succeeds, the nets are routed by negotiation: nets may overlap at a price that rises with each round and with each place where they clashed before, until none clash.
5. More contacts are added along each diffusion strap where there is room, and Metal1 and Metal2 islands are grown to the minimum area.

A split gate column (a PMOS and an NMOS gate on different nets, as in a transmission gate) gets a contact for each half, with the poly of each half running from its own device to its own contact.

## Limits

The 20-transistor transmission-gate flop in `tests/cases/tgff.py` does not route yet: its two clock nets alternate between the upper and lower contacts of adjacent split columns and need more crossings than the gap offers. Its test is an expected failure and the case is a row of `signoff/pending`.
