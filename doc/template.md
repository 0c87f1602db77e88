# Cell template

Every polyguard cell is 13 Metal1 tracks tall (5.46 um) and a whole number of
`polyguard_site` widths (0.48 um) wide. The rails, the four tie bands and the NWell edge
sit at fixed heights, so that any cell abuts any other cell in either orientation and in
rows that share rails. The geometry between those heights is computed from the kit's
rules each time the synthesiser runs. The fixed numbers live in
`template/polyguard.tmpl`, and `synth/rules.tcl` reads the rules from the Magic
technology files that Magic has loaded and from the kit's technology LEF.

```
 y (um)
 5.64  ┌───────────────────────────────────────┐  n+ tie band (nsd), contacts under VDD
 5.46  ├──────────── VDD rail (Metal1 0.44) ───┤  cell top, NWell to 5.88
 5.28  └───────────────────────────────────────┘
 4.95      ┌───────────────┐                       PMOS row top (pSD.i + pSD.d1)
           │  PMOS  W<=1.38│
 3.57      └───────────────┘                       PMOS row bottom at the largest W
           [pad]  [pad]                            poly pads, contact 0.21 below the row
 3.06  ┌───────────────────────────────────────┐  inner n+ tie band
 2.76  └───────────────────────────────────────┘
 2.52  ─ ─ ─ ─ ─ ─ ─ ─ NWell edge ─ ─ ─ ─ ─ ─ ─
 2.28  ┌───────────────────────────────────────┐  inner p+ tie band
 1.98  └───────────────────────────────────────┘
           [pad]  [pad]                            poly pads, contact 0.21 above the row
 1.47      ┌───────────────┐                       NMOS row top at the largest W
           │  NMOS  W<=0.96│
 0.51      └───────────────┘                       NMOS row bottom (pSD.j + pSD.c1)
 0.18  ┌───────────────────────────────────────┐
 0.00  ├──────────── VSS rail (Metal1 0.44) ───┤  cell bottom
-0.18  └───────────────────────────────────────┘  p+ tie band (psd), contacts under VSS
```

## Fixed numbers

| item | value | source |
|---|---|---|
| site | `polyguard_site`, 0.48 by 5.46 um, class CORE, symmetry Y | Metal2 pitch 0.48 and 13 Metal1 pitches of 0.42 (technology LEF) |
| rails | Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 5.46 (VDD) | the kit cells' rail width |
| outer tie bands | 0.36 um tall, centred on the rails, edge to edge | at least Cnt.a + 2 Cnt.c = 0.30 |
| inner p+ band | y = 1.98 to 2.28, edge to edge | Cnt.a + 2 Cnt.c = 0.30, NW.f = 0.24 to the NWell edge |
| NWell | from y = 2.52 to 0.24 um past the VDD band (5.88), and 0.24 um past both sides | NW.e = 0.24 |
| inner n+ band | y = 2.76 to 3.06, edge to edge | NW.e = 0.24 inside the NWell, Cnt.a + 2 Cnt.c |
| Metal1 tracks | y = 0.42 k, the router's rows from rail to rail | Metal1 pitch |
| Metal2 tracks | x = 0.24 + 0.48 k | Metal2 pitch; the technology LEF gives offset 0 |
| pSD space | 0.31 um | pSD.b of *SG13G2 Layout Rules*, in no Magic technology file of the kit |
| pSD to N+ Activ | 0.18 um | pSD.d of *SG13G2 Layout Rules*, in no Magic technology file of the kit |

## Numbers computed at every run

The values below are those of the kit as installed. The synthesiser recomputes each of
them from the named rules, so an edited rule moves the geometry.

| item | value (um) | rules |
|---|---|---|
| NMOS row bottom | 0.51 | band edge 0.18 + the largest of `pSD.j + pSD.c1` (0.33), pSD.j, Act.b and Gat.c + Gat.d |
| PMOS row top | 4.95 | band edge 5.28 - the largest of `pSD.i + pSD.d1` (0.33), pSD.i, Act.b and Gat.c + Gat.d |
| contact | 0.16 square | the larger of Cnt.a and the cut of the kit's cifoutput layer CONT (`squares-grid`, 0.16) |
| contact spacing | 0.20 | the larger of Cnt.b (0.18) and the largest cut separation of CONT (0.20, the rule for large arrays) |
| poly pad contact from its row | 0.21 | the largest of Cnt.e (0.14), Gat.d + Cnd.d (0.14) and the Metal1 clearance to the contact strips (M1.b 0.18 - Cnt.c 0.07 + 2 M1.c1 0.05) |
| poly pad | 0.30 square | contact + 2 Cnd.d |
| largest NMOS width | 0.96 | inner p+ band - the larger of Gat.d + Cnd.d and Cnt.e - contact - pad offset - row bottom, and NW.d below the NWell edge |
| largest PMOS width | 1.38 | row top - pad offset - contact - the larger of Cnd.d + Gat.d and Cnt.e - inner n+ band, and NW.c above the NWell edge |
| gate end cap | 0.18 | Gat.c |
| gate to contact | 0.11 | Cnt.f, and at least half of the contact spacing minus the gate length, so that the contacts on both sides of a gate keep it |
| uncontacted gate pitch | 0.48 | the largest of poly pad 0.30 + Gat.b 0.18, strip + M1.b and contact + contact spacing |
| diffusion break | 0.21 | the larger of Act.b and the contact spacing - 2 Cnt.c |
| diffusion past a gate at a row end | 0.405, or 0.54 where the contact's Metal1 passes the pad row | the contact offset + Cnt.a / 2 + Cnt.c, at least half the gate length + Act.c |
| tie reach | 6.0 | the smaller of LU.d's number and the grow of the kit's own LU.d check (cifoutput layer `tap_contact_halo`) |
| contact to the next gate when its Metal1 passes the pad row | 0.39 | strip 0.21 + M1.b 0.18 |
| Metal1 wire and strip width | 0.21 | the narrow side of the technology LEF's smallest Via1 landing (0.21 by 0.29), at least `V1.a + 2 * M2.c` and M1.a |
| side stripe offset | 0.185 | pSD.b / 2 + the tie implant grow of 0.03 (cifoutput PSD) |
| side stripe width | 0.30 | Cnt.a + 2 Cnt.c |
| device to side stripe | 0.21 | the larger of Act.b and pSD.d + the tie implant grow |
| core cell side margin | 0.18 | the largest of the PMOS implant grow (cifoutput PSD, pSD.c), Act.b / 2 and NW.c - NW.e, so the PMOS diffusion stays NW.c inside the NWell |

If an edited rule no longer fits between the fixed heights, the synthesiser stops and names
the rule, with lengths rounded to the grid. For example, NW.f above 0.24 um leaves no room
between the inner p+ band and the NWell edge. `tests/rule_edits.test` raises each of these
rules in a copy of the kit's tech files and runs Magic's DRC with the edited deck on the
cells it builds.

## Ties

Every cell contains the four bands. The outer bands are contacted once a site under the
rails. Where the contact and its spacing no longer fit a site, the contacts are spaced by
that sum instead and kept half of it from each side, so abutted cells keep the spacing. The inner bands differ by cell kind:

| kind | cells | inner bands |
|---|---|---|
| hardened | GG2, TILAT, TIDFF, MAJ3_X1, MAJ3_X2, DGFILT | joined to the outer bands by vertical tie stripes at both sides and between copies, so each copy's NMOS sits in a closed p+ ring and its PMOS in a closed n+ ring |
| core | INV_X1, INV_X4, BUF_X2, TIEHI, TIELO | contacted and strapped to the rail by the supply strip nearest a cell side, and by another only where the band would run more than the tie reach from a strap |
| tap | TAP | contacted once a site and strapped to the rails |

In a core cell the PMOS implant reaches both sides exactly, because the pdiff stops 0.18 um
from the side. Two abutted core cells therefore share one implant, and a core cell beside
a hardened one keeps its implant more than 0.31 um from the neighbour's. The sign-off
places every row cell between TAP cells (`tap = "TAP"`).

A core cell with no supply contact in one of its rows, such as a transmission gate, has
no strap for that row's inner band, so it is drawn with the side stripes of a hardened
cell. The inner bands of a hardened cell are reached from the contacts under the rails
through its stripes. The synthesiser counts that way as a Manhattan path to the middle of
the bands and stops, naming LU.d, when it is longer than the tie reach. With the kit's
rules this limits a hardened cell without stripes between copies to about 7.7 um (16 sites).

## Pins and wiring

Every signal pin is a vertical Metal1 bar 0.21 um wide, centred on a Metal2 track and
at least three Metal1 tracks long, so the Via1 landing at its middle track lies inside
it with M1.b to any other metal. A router can therefore land a Via1 on the pin wherever
the bar crosses a Metal1 track. The pin width is read from the VIA definitions of the
technology LEF, never typed.

Inside a cell, wires run on a grid of the Metal1 tracks, the Metal2 tracks and the device
columns. A poly pad seldom lies on a Metal1 track, so each pad also gets a routing node at
its centre, joined only up and down its column. Without it, a pad next to the end of a
contact strip (a device at the largest width) could be reached only from a track node
that comes within M1.b of the strip. A pad off a Metal2 track reaches its Via1 through a
short Metal1 jog along a Metal1 track.

| layer | direction | where | nets |
|---|---|---|---|
| Metal1 | both | Metal1 tracks and device columns | every net |
| Metal2 | vertical | Metal2 tracks | every net |
| Metal2 | horizontal | Metal1 tracks, inside one slice | every net |
| Metal3 | horizontal | Metal1 tracks (y = 0.42 k) | in a cell of copies, nets that reach more than one slice; in a cell without groups, every net once Metal1 and Metal2 stop settling |

A cell without groups is one slice. In a cell with groups, each copy is a slice, the
devices in no copy form one more, and the slices meet at the middle of the tie stripes
between them. A horizontal Metal2 wire never leaves its slice, because Metal2 is the
block's first vertical layer and a wire the length of a cell would close every Metal2
track above it, and its drawn width stays inside the slice too. A net that joins slices
crosses between them on Metal1 where there is room, or climbs to Metal3 through a short
Metal2 stub in each slice. Metal3 is allowed for such nets, not required. A step costs three times as much on Metal2 as on Metal1 and six times on
Metal3, and each via costs 1 um of Metal1, so the upper layers are used only where a net
must cross another.

Every via carries its own metal on both layers, large enough for the layer's minimum
area (M1.d, M2.d, M3.d) and holding the technology LEF's via landing. It is grown along
the way its layer runs and kept narrow across it, so that the neighbouring track keeps its
wire and two vias side by side keep the spacing. A lone pad with a Via1, or a Via1 under a
Via2, is therefore never a piece below the area rule.

| via metal | size with the kit's rules (um) | rules |
|---|---|---|
| Metal1 of Via1 | 0.38 by 0.24 | M1.b, M1.d, Via1 landing |
| Metal2 of Via1 and Via2 | 0.26 by 0.56 | M2.b, M2.d, Via1 and Via2 landings |
| Metal3 of Via2 | 0.72 by 0.20 | M3.b, M3.d, Via2 landing |

The router negotiates congestion in the manner of PathFinder (McMurchie and Ebeling,
1995). Each net is routed as a tree by a shortest-path search, and in the first iteration
the nets may share wires. Every later iteration routes the nets again on two costs for each
wire that another net holds or comes too close to: a present cost of 0.5 um of Metal1 per
other net, which grows 1.4 times an iteration, and a history cost of 3 um for every
iteration that the wire ended shared. Two wires closer than their layer's spacing count as
shared. The run ends when nothing is shared. Once no more than a quarter of the nets still
clash, only those are routed again. In the runs that chose the schedule this took DFF from
16.6 s to 12.8 s, routed in the same 12 iterations, three cells at a time on one machine.

The present cost grows slowly because a cost that doubles every iteration freezes the nets
before they have found each other's paths. LOGIC24's best order, with the present cost
doubling, settled only once Metal3 opened (at iteration 23, routed in 24); growing 1.4
times an iteration it routes on Metal1 and Metal2 in 14 iterations (`tests/route.test`,
cases `route-schedule-*`). The growth was chosen from runs of 18 cases (the cells of
`tests/cases/synth/` that need crossings, the dense cases, TILAT, and a 21- and a
24-device flip-flop probe) with the router of commit be964c1, the growth alone changed,
three cells at a time on one machine. Every case built at each growth, and 1.4 put
Metal3 into the fewest cells that need no groups and took the least time.

| growth | cells without groups that drew Metal3 | cells whose best order failed | total time |
|---|---|---|---|
| 1.3 | 6 | 6 | 124 s |
| 1.4 | 3 | 4 | 58 s |
| 1.6 | 3 | 5 | 65 s |
| 2.0 | 5 | 5 | 101 s |

An order gives way when 8 iterations in a row bring no fewer conflicts, when 3 iterations
in a row end with the same wires shared, or at 80 iterations. In a cell without groups,
Metal3 is closed at first and opens to every net when the nets stop settling, or when one
of them has no path on Metal1 and Metal2 at all. The order then goes on with Metal3 at the
highest step cost, under the same rules. In a cell of copies only the nets between slices
may use Metal3, because a storage node that detours on Metal3 in one copy loads that copy
alone. The message of an order that gives way names the nets still sharing wires and, where
Metal3 had opened, the iteration from which it was open.

Opening Metal3 at the first stall has a price in cells that a doubling present cost routed
on Metal1 and Metal2 in a later order: XOR2, MAJ3, a half adder and an AOI222 now draw
Metal3, and TGATE grows from 2.88 to 3.36 um. These stand as listed misses in
`signoff/pending` (DR-91, DR-92).

The best orders are tried in turn at the least width (at most `route_tries`, 4). An order
that gives way grows one site, inserted in the column gap that held the most shared wires
in its last iteration, and every order is tried again, up to `site_limit` (2) sites. A
shared wire on a column counts in both gaps beside it, and one outside every gap counts in
the nearest. Of equal gaps the leftmost grows. In a cell of copies the counts of the copies
of the same groups are added and the site goes into the same gap of each of them, so the
copies stay alike. A
cell with no legal route stops the run, names the nets that still share wiring and writes
no views.

The LEF lists all Metal2 and Metal3 under OBS, pins included, so the block's router
treats it as blockage and reaches each pin on Metal1.

The fingers of a device with `ng` above 1 are drawn on one diffusion with sources and
drains alternating. Their gates are joined by a poly bar along the pad row and contacted
once, on a Metal2 track where a finger lies on one, so no Metal1 is needed to join them.

A core cell straps only one supply contact of each row to its inner band, because a
strap from the rail to the band leaves too little room for a Metal1 wire between the
VSS and VDD straps. The placement therefore prefers orders with a supply contact at a
row end. A band point further than LU.d from every strap gets one more, at the supply
contact within reach that lies furthest right. A cell wider than twice LU.d (12 um) such
as DFF therefore has a strap inside. Where no supply contact is within reach of such a
point, the run stops naming LU.d, because the template has no tie stripe inside a core
cell.

The order of the columns never depends on the order of lines in the netlist, because the
devices are taken by name.
