Design review
=============

This table holds the failing cases found by reading the plan before work began (DR-1 to DR-17) and by a second reading of it (DR-18 to DR-21), in which nothing was simulated, and those measured on the first built cells (DR-22 to DR-25). DR-31 to DR-37 come from one reviewer who had no part in the bounded placement and maze router, and who built concrete cells through them. DR-38 to DR-46 come from a further reviewer who had no part in the rule reading and input checks of the input-checking work, and who probed them with edited decks and case cells. DR-47 to DR-56 come from one more reviewer who had no part in the slices of copies, the Metal2 straps between slices, the separation read by Make and the spacing check, and who ran case cells of their own through them; in those runs the separation held (DUO measured 0.975 to 3.375 um for separations of 0.1 to 3.0 um, each Magic-DRC clean). DR-57 and DR-58 were measured on TILAT and on cells that any library needs, and DR-59 to DR-62 come from one reviewer of the plan's change to routing inside a cell (Metal2 inside a slice, Metal3 between copies, PathFinder). DR-63 to DR-67 come from one more reviewer who had no part in the router that implements it, who ran cells of their own and the project's through it and checked the 37 that built with Magic's and KLayout's DRC and netgen LVS. DR-68 to DR-71 come from one reviewer who had no part in the tie stripes beside each slice or the spacing check's repairs of the TILAT sign-off work, and who built TILAT, DUO, VOTE and a cell of their own at separations from 0.5 to 12 um and drew spacing cases of their own; the builds they checked were clean in Magic's DRC and in the kit's KLayout deck without density and off-grid checks. DR-72, DR-74, DR-79, DR-80, DR-81, DR-83 and DR-86 are rows of the plan's review that the router work for dense cells answers in part or in full, DR-87 and DR-88 are changes that survived the project's tests at that review, DR-89 was found while building the dense cases. DR-90 to DR-99 come from one more reviewer who had no part in that work, who built eight cells of their own through it (a full adder, XOR3, a half adder, an AOI222, a 4:1 multiplexer, a flip-flop of clocked inverters, a 16-device series stack and a cell of two groups), checked them with Magic's DRC and the kit's DRC and LVS, probed line order, grown sites, Metal3 and the stop rules, and tried 58 changes to the new code against the tests. Each row gives the case, its severity, the fix or the reason for none, and the test or sign-off item that shows the fix in the current release (template, rule reader, synthesiser core with its bounded placement and maze router, GG2, INV_X1, INV_X4, BUF_X2 and TAP).
A part marked not built yet stays on the pending list (``signoff/pending``) until it is built. When later work changes the architecture, you read the change the same way and add its rows here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - DR-1
     - OpenROAD's buffer removal deletes the bank's DGFILT (a Y = A function) and BUF_X2 before global placement, so the bank loses its filters and two row cells go unchecked.
     - high
     - ``set_dont_touch`` on every bank instance in ``PRE_GLOBAL_PLACE_TCL``, the hardened cells in ``DONT_USE_CELLS``, and BUF_X2 named as the clock-tree, minimum and ABC driver buffer.
     - Not built yet (the routed block, shown by the sign-off ``routed`` item and a test that counts DGFILT instances in the final netlist).
   * - DR-2
     - With the build writing straight into the committed ``lef/``, ``lib/`` and ``verilog/``, the rebuilt check compared each file with itself and a stale LEF could never fail.
     - high
     - The build writes to ``build/`` (LEF to ``build/lef/``). ``make views`` copies into the committed folders and CI never runs it, so ``[[rebuilt]]`` pairs each committed file with a freshly built one.
     - The sign-off fault entry whose patch ``tests/faults/lef_writer.patch`` changes what the LEF writer emits, built with ``make build/lef/GG2.lef``. It must fail ``rebuilt``.
   * - DR-3
     - Only ports carried labels, so the spacing check could not find nQ_i, the guard-gates' inner nets or the master nets of TIDFF, and measured part of each group.
     - high
     - A plain Metal1 label on every group net in the top cell. An island holding a labelled drain belongs to that copy, and a group net with no label, or one label on two pieces, is an error.
     - Built. The synthesiser's writer puts a plain Metal1 label on every group net, and ``checks/spacing/spacing.py`` reads them. ``tests/spacing.test`` cases with no label and with one label on two pieces must fail. ``tests/synth.test`` case ``synth-copies-duo-spacing`` runs the check on a built two-copy cell, and the sign-off bench ``spacing`` runs it on the built TILAT. The check also refuses a label with no drawn metal of its own layer under it, such as a label on a Metal1 pin box over a contact or a Metal2 label on a bare Via1 (``tests/spacing.test`` cases ``spacing-pin-box-over-contact`` and ``spacing-bare-via1``).
   * - DR-4
     - A bench deck that carries its own struck copy of TILAT gets the clean cell in its place. Nothing is injected, every strike recovers and the rewired guard-gate fault passes.
     - high
     - ``command`` benches copy the subcircuit out of ``$SIGNOFF_NETLIST`` and add the source to that copy. Each run prints the charge integral and whether the struck node crossed VDD/2 (``unflipped`` must be 0).
     - Built. The sign-off bench ``tilat_strike`` (``benches/tilat_strike.tcl``) copies TILAT out of ``$SIGNOFF_NETLIST`` and strikes the copy. The sign-off fault ``tilat_guard_reads_nq1_twice`` must fail ``spec:tilat_recovery``. In ``tests/seu.test`` a copy of the bench with the source removed must report every strike unflipped.
   * - DR-5
     - The CI budget was set for 8 cores and doubled for 2, and it left out the sign-off's own checks, the faults and the tests, against a 60-minute limit.
     - high
     - A budget in CPU-minutes for two cores with every stage in it (35 minutes planned, bar 45), a time-out per stage and one measured run on two cores.
     - ``.ci/run`` prints each stage's wall time and runs each stage under a time-out. The measured two-core run is named in the README.
   * - DR-6
     - Driven as independent vectors, TILAT's nine inputs (three clock pairs and three data pins) reach states such as CLK1 = CLKN1, CLK1 unequal to CLK2 or D1 unequal to D2 that match no latch function, so logic and arcs fail.
     - medium
     - ``legal = "(CLK1 ^ CLKN1) & !(CLK1 ^ CLK2) & !(CLK2 ^ CLK3) & !(CLKN1 ^ CLKN2) & !(CLKN2 ^ CLKN3) & !(D1 ^ D2) & !(D2 ^ D3)"`` in the cell file and in the sign-off ``[[cell]]`` entry, so each copy's clock pair is complementary and the three copies see one clock and one data value.
     - Partly built. TILAT is built and routed, and its cell file and its sign-off ``[[cell]]`` carry the ``legal``. The logic check waits for the characteriser (``polyguard:logic:*`` in ``signoff/pending``).
   * - DR-7
     - LU.d has a value field of 0 with its 6.0 um only in the message, and pSD.b is in no loaded tech file, so the parser would read 0 or nothing.
     - medium
     - ``rules.tcl`` reads the 6.0 um of LU.d from its message. pSD.b (0.31 um) becomes a template number citing *SG13G2 Layout Rules*.
     - ``tests/rules.test``
   * - DR-8
     - The pulse's tail holds a struck node for about 1 ns, so a fixed 1 ns window calls a healthy latch upset near 0.45 pC. "Above the bound" is no number, and watching one output lets the rewired latch pass.
     - high
     - Observation time taken from Q. The bound is struck first and gives ``qupset = 3000`` with ``qupset_found = 0`` when nothing upsets. Crossings go in ``may_fail``, and a strike recovers only when all six nodes are within 10 % of their rails.
     - Built. ``tilat_qcrit`` strikes the bound first and bisects from the flip's lower end. Both benches read their crossing measures (``flip``, ``back``) from the bench's ``may_fail`` themselves, because the sign-off applies that key to decks only. ``tests/seu.test`` has search cases just past the bound and exactly at it, and the fault above is caught by the all-six-nodes rule.
   * - DR-9
     - A clock inverter shared by the copies of TIDFF opens all three master gates at once. A strike there while D differs writes every copy, and the voters cannot correct it.
     - high
     - One clock inverter per copy in its own slice. ``tidff_strike`` strikes every internal node, clock nodes included, in both clock phases with D opposite the stored value.
     - Not built yet (TIDFF and ``tidff_strike``).
   * - DR-10
     - Fixed template numbers break at their limits. Abutted p+ side stripes leave a pSD gap under pSD.b, FILL1 alone breaks pSD.k, the PMOS width is 1.38 um and not 1.4, and an edited NW.f moves nothing and draws a violation.
     - medium
     - Side clearances derived from pSD.b and the tie implant grow, ``tap = "TAP"`` in the sign-off configuration, and the largest NMOS and PMOS widths computed from the rules on every run. A rule that no longer fits the fixed template stops the synthesiser, which names it.
     - The sign-off ``drc`` and abutment items of GG2, INV_X1 and TAP, and ``tests/synth.test`` (NW.f edited past the template must stop with an error naming NW.f).
   * - DR-11
     - (max - min) / mean is twice as strict as "within 3 % of the mean", and MAJ3's inputs were compared at unlike side states.
     - medium
     - The figure is the largest abs(delay - mean) / mean, taken at rotation-equivalent side states.
     - Not built yet (match benches).
   * - DR-12
     - The 2.0 um separation lived both in the spec and in a template file, so the check's bar could move with the layout. The kit's Metal2 track offset is not the template's.
     - medium
     - The number has one home, the locked limits rows, which Make reads and hands to the synthesiser, and the check only measures. The block overlay sets the Metal2 offset to 0.24 um.
     - Partly built. Make reads ``min`` of the locked row ``separation_CELL`` for a cell with a groups file and hands it to Magic as ``POLYGUARD_SEPARATION``, and a cell with groups and no separation stops (``tests/synth.test`` cases ``synth-copies-wider`` and ``synth-copies-no-separation``). The spacing fault is built: ``tilat_drains_too_close`` joins the slices half the separation apart, and the sign-off's faults check catches it by ``spec:separation_TILAT`` at 1.020 um. The template records the Metal2 track offset 0.24 um. The block overlay is not built yet.
   * - DR-13
     - Characterisation with 5 by 5 setup and hold tables found by bisection takes about 41 minutes a corner.
     - high
     - 3 by 3 constraint tables, bisection to 1 ps started from the neighbouring point, and TILAT's ``legal``, for about 7 minutes a corner.
     - Not built yet (characteriser).
   * - DR-14
     - One SEU bench holding every bisection took about 4 minutes a corner, and the fault ran all of it again.
     - medium
     - Split into ``tilat_strike``, which takes seconds and is named by the fault, and ``tilat_qcrit``, which runs the bound first and bisects on a log scale to 5 %.
     - Built. ``tilat_strike`` is one ngspice session of 12 strikes a corner (about 4 s), and the fault runs only that bench. ``tilat_qcrit`` runs every node and state of a search round in one session, about 10 rounds a corner. Each bench prints its ngspice times into its ``command.log`` under ``build/signoff/polyguard/spec/``.
   * - DR-15
     - A fault built with plain ``make`` rebuilds, characterises and routes the whole library again in each of three copies.
     - high
     - Each fault's build remakes only the view it touches and names one check.
     - Built for the faults so far. Each of TILAT's three faults remakes TILAT alone (``make build/mag/TILAT.mag``, with ``build/gds/TILAT.gds`` for the separation fault) and names one check: ``spec:tilat_recovery``, ``spec:separation_TILAT`` and ``lvs:TILAT``. The LEF fault remakes one LEF. The faults check took 12 s for all four in the sign-off of ``.ci/run`` on a clean clone of commit 7e7ad71.
   * - DR-16
     - NAND2 gates into a NAND3 spread MAJ3's three delays by about 10 % from the NAND3's stack order alone, and no layout brings that under 3 %.
     - high
     - A self-dual complex gate of three rotated series pairs and an output inverter. Its symmetry gives each input the same stack positions, so the three delays are expected to agree. No simulation of it was run here, and the spread will be measured by the ``match_maj3`` bench.
     - Not built yet (MAJ3 and ``match_maj3``).
   * - DR-17
     - The first issues asked for TAP-bounded DRC before TAP existed, for a committed case GDS, and for a test of the sign-off's own rebuilt check.
     - high
     - TAP comes with the first cells, the tests draw their spacing cases into temporary GDS, and rebuilt is shown by a planted fault.
     - Built. TAP is built with the first cells and no GDS is committed. Rebuilt is shown by the planted fault of DR-2, not by a test of the sign-off command.
   * - DR-18
     - One strike on the unhardened BUF_X2 driving TIDFF's shared CLK pin clocks all three copies. With CLK low, Q1 to Q3 at 0 and D at 1, 300 fC holds CLK high for about 1 ns, every slave opens, all copies take 1 and MAJ3 votes 1. ``tidff_strike`` strikes only nodes inside TIDFF with CLK from the bench, so it cannot show this.
     - high
     - One clock pin per copy on TIDFF and one clock pair per copy on TILAT, fed by three separate clock trees from three block ports, and a bench that strikes a clock buffer.
     - Partly built. TILAT has one clock pair per copy (``cells/TILAT/TILAT.sp``) and passes drc, lvs, pex and the spacing and strike benches. TIDFF, the routed block's clock trees and a clock-buffer strike bench are not built yet.
   * - DR-19
     - TILAT's Q pins are its storage nodes, so an external load slows the write (60 fF through about 5 kohm at the slow corner adds about 200 ps) while the setup and pulse-width tables have no load axis. Static timing passes and the guard-gates restore the old value.
     - medium
     - The specification fixes TILAT at 24 transistors, so it has no output inverter. Its Liberty gives each Q pin a ``max_capacitance``, with setup and pulse width characterised at that load and hold with none, and TIDFF, the register a block uses, drives each Q through an inverter in its slice. The benches keep striking the storage nodes.
     - Not built yet (TILAT's Liberty, in the characterisation work). The layout keeps 24 transistors and no output driver, and the note in ``cells/TILAT/TILAT.cell`` says how the Liberty must treat the Q pins.
   * - DR-20
     - The separation rule covers members of one group only, so a clock node CLKN_i listed with the master group can sit about 1 um from a slave node of another copy across one tie stripe. One particle pulls both low and the slave latches the wrong value, which single-node strikes cannot show.
     - high
     - List each CLKN_i in copy i of both the master and the slave group, so that placement and the spacing check hold it 2.0 um from the other copies of both latches.
     - Partly built. The groups reader joins members of different groups that share a device into one copy, and each copy gets its own slice (``tests/groups.test`` case ``groups-copies-two-groups``). The spacing check treats islands of master copy 1 and slave copy 1 as one copy only where they share an island. It measures islands of different members of one group even where a shared island has joined them into one copy, and an island with drains of two members of one group counts as 0 um (``tests/spacing.test`` cases ``spacing-shared-apart`` and ``spacing-joined-shared``). TIDFF's groups are not built yet.
   * - DR-21
     - TILAT is characterised with exactly complementary clocks, but in a block CLKN arrives later through an inverter and wiring. A D change after CLK falls but before CLKN rises still writes through the PMOS halves of the transmission gates, while static timing against CLK passes.
     - medium
     - Setup and hold arcs for D against both CLK and CLKN, and both clocks propagated in the block's timing, so the earlier edge limits setup and the later edge limits hold.
     - Not built yet (TILAT characterisation and the routed block).
   * - DR-22
     - OpenROAD's detailed router stopped with "no access point" on every INV_X1 A and GG2 B. The Metal1 pin bars were 0.20 um wide, the smallest Via1 landing of the technology LEF is 0.21 by 0.29 um, and the neighbouring metal sat exactly M1.b away.
     - high
     - Every signal pin is a vertical Metal1 bar centred on a Metal2 track, as wide as the smallest Via1 landing read from the technology LEF's VIA definitions, and at least three Metal1 tracks long, so the landing at its middle track lies inside it with M1.b to any other metal.
     - ``tests/pin_access.test`` routes every built row cell in both orientations between TAP cells in OpenROAD with 0 violations, and fails a pin one grid step narrower than the landing. ``tests/pins.test`` finds a landing on a Metal2 track in every pin of every built cell.
   * - DR-23
     - A two-stage netlist stopped with "no free Metal1 track joins its columns". Placement kept the narrowest order whatever its routing, routing allowed one jog a net, and the order search tried every flip, so a 24-device netlist grew Magic to 24 GB.
     - high
     - The order of the columns comes from a search bounded by a count of scored orders (every order while there are few, else a greedy order improved by swaps), scored by width, diffusion breaks and net spans. A maze router on the Metal1 tracks, Metal2 tracks and device columns routes net by net and rips up the nets in a blocked net's way up to a fixed count. The best orders are routed in turn before the cell grows a site.
     - BUF_X2 and INV_X4 through the sign-off's drawn checks. ``tests/place.test`` orders the 24-device case within the count, and ``tests/route.test`` shows a crossing taken on Metal2, a rip-up, the rip-up limit and a net with no route.
   * - DR-24
     - ``ng=2`` was accepted and written to the CDL, but one gate was drawn. ``nf=`` was ignored, an ``l`` of 1e30 crashed Magic, and a failed rebuild left the previous views for the sign-off to judge.
     - medium
     - A device with ``ng`` above 1 is drawn as that many gates on one diffusion, sources and drains alternating, joined by a poly bar along the pad row. The netlist reader reads ``w``, ``l`` and ``ng`` only and refuses any other parameter with file, line and device. A length past the template's ``max_gate_length``, a finger wider than the cell and a row width past the template stop the run with file, line, device and the largest value. The synthesiser removes a cell's old views before it reads the inputs, and the Makefile deletes a target whose recipe fails.
     - INV_X4 (``ng=4``) passes lvs, and ``tests/synth.test`` counts its eight gates in the ``.mag``. ``tests/netlist.test`` and ``tests/synth.test`` run each bad netlist and cell description of ``tests/cases/`` (``nf=3``, ``w=1e6u``, ``l=1e30u``, a stray byte in ``pins``, a misspelt direction and others) and show that a run that stops leaves no views.
   * - DR-25
     - Raised alone in a copy of the kit's Magic tech files, Gat.d, Cnt.b, pSD.i, pSD.j, Act.b and NW.c moved nothing, and Magic's DRC with the edited deck then found violations. A larger Cnt.a stopped the run naming Cnt.c with 0.2999999999999998 in the message, and a larger Gat.a stopped it without naming Gat.a.
     - medium
     - Each rule that bounds a drawn distance is read where the distance is computed. The device rows clear the outer bands by the largest of pSD.j + pSD.c1, pSD.j, Act.b and Gat.c + Gat.d (pSD.i for the PMOS row). The pads clear the diffusion by Gat.d and Cnt.e. Contacts are sized and spaced by Cnt.a, Cnt.b and the kit's cifoutput cut rule for CONT, pads and band contacts included. A core cell's PMOS diffusion stays NW.c inside the NWell at its sides. A rule that no longer fits the template stops the run naming it, with lengths rounded to the grid.
     - ``tests/rule_edits.test`` edits a copy of the kit's tech files for each rule, builds GG2, INV_X1, INV_X4 or BUF_X2 against it and runs Magic's DRC with the edited deck. It also sets Cnt.c and NW.f exactly at the template's room and one grid step past it.
   * - DR-31
     - The router cannot take a crossing in a real cell. In four inverters placed so that n1 and n2 interleave once, routing n1 and n2 alone fails, and MAJ3 of three rotated series pairs fails in every order at two widths. A net that must climb to Metal2 needs a Via1 landing on a Metal2 track beside its contact, and with contacts 0.39 um from the gates the track falls where the landing comes within M1.b of the next gate's pad.
     - high
     - Fixed with the router of DR-57. A pad off a Metal2 track reaches its Via1 through a Metal1 jog, and Metal2 runs both ways inside a slice. The placement does not yet stretch a gap to put pads on tracks (DR-61).
     - ``tests/synth.test`` case MAJ3 routes and the family cases build clean in Magic's DRC; ``tests/route.test`` case ``route-pad-off-track``.
   * - DR-32
     - The placer did not read the groups, so a cell of two copies (DUO) was drawn with both copies' NMOS on one diffusion island, drains 0.64 um apart with no tie stripe, and passed drc, lvs and lef.
     - high
     - A cell with sensitive groups stops with an error until each copy gets its own slice.
     - ``tests/synth.test`` case DUO, which must stop and leave no views.
   * - DR-33
     - Past the exhaustive count the greedy search handed the router one order, and the score ignored crossings, so four inverters in a row failed at both widths while a crossing-free order routes.
     - high
     - The score counts the pairs of nets that must cross (columns that alternate twice, or a net joining both rows inside another's span) at about the width of a diffusion break, and the greedy and swap phases keep every full order they score for the router to take in turn.
     - ``tests/synth.test`` cases CHAIN and CHAIN_NG route; ``tests/place.test`` counts the crossing of a nested net.
   * - DR-34
     - Rip-ups repeated one cycle of nets with no memory. MAJ3 with 400 rip-ups took 7.6 s and still failed, naming only the last blocker.
     - high
     - Replaced by negotiated congestion (DR-57). An item that stays shared gains a history cost every iteration, and at the iteration count the run stops naming the nets that still share wiring.
     - ``tests/route.test`` cases ``route-shared-stop`` and ``route-count-short``.
   * - DR-35
     - An NMOS and PMOS on one gate with unequal finger counts stood alone, and scoring an order whose first units had no PMOS stopped with a bare Tcl error (key "1" not known in dictionary).
     - medium
     - The score skips a row with no devices.
     - ``tests/place.test`` scores such an order, and ``tests/synth.test`` case CHAIN_NG (two NMOS fingers, one PMOS) routes.
   * - DR-36
     - ``order_limit`` is 2000 whatever the size. A 60-device TIDFF of 30 units spends 1,860 scored orders on greedy construction, and one of 32 units stops with the count.
     - medium
     - Open. Each copy is placed in its own slice of about ten units, which the TILAT work builds.
     - Not built yet (per-slice placement).
   * - DR-37
     - Pairing by gate first put a master transmission gate's NMOS (gate CLKN1) with the slave's PMOS, so neither transmission gate shared its diffusion.
     - medium
     - Devices on the same two diffusion nets pair first, then devices on one gate. Pairing only within a copy comes with the slices.
     - ``tests/place.test`` case of a transmission gate with an earlier gate match.
   * - DR-38
     - A NAND2 with 0.6 um gates beside 0.13 um gates (and a NOR2 with 2.0 um beside 0.13 um) built, and the kit's deck found 3 and 7 Cnt.f errors. The shared output contact sat midway between the gate centres, 0.39 um from the long gate, which needs 0.49 um.
     - high
     - The distance between two gates on one diffusion is the sum of each gate's own contact offset, and the shared contact sits midway between the nearest places each gate allows.
     - ``tests/synth.test`` case MIXED builds clean in Magic's DRC.
   * - DR-39
     - A core transmission gate (no NMOS on VSS, no PMOS on VDD) built, and the kit's deck found 2 LU.d errors, because a core cell contacts its inner bands only through a supply strap, and there was none. An NMOS whose source is on no other terminal gave the same.
     - high
     - A core cell with no supply contact in a row is drawn with the side stripes of a hardened cell, which join its inner bands to the contacted outer bands. The run says so.
     - ``tests/synth.test`` case TGATE builds clean in Magic's DRC.
   * - DR-40
     - Act.c was never read. Raised from 0.23 to 0.35 um, GG2 built and the edited deck found 6 Act.c errors at the supply ends, where the diffusion past the gate is only Cnt.f + Cnt.a + Cnt.c.
     - medium
     - The diffusion past a gate at a row end is at least half the gate length plus Act.c.
     - ``tests/rule_edits.test`` case edit-act-c, with the end length worked by hand.
   * - DR-41
     - Routing fails in cells beyond INV and GG2 at the largest widths, and in longer chains. A NAND3 with NMOS 0.96 um stops with a rip-up cycle among A, B, C and Y (0.82 um routes), a four-finger inverter with 0.94 um NMOS fingers with a cycle among A and Y, and seven inverters in a core cell with a cycle among all their nets.
     - medium
     - Fixed with the router of DR-57.
     - ``tests/synth.test`` cases NAND3_WIDE, INV4_WIDE, CHAIN7 and ``synth-cell-TILAT`` route.
   * - DR-42
     - Supply directions were not checked. ``pins {A input Y output VDD ground VSS power}`` built a LEF with ``PIN VDD ... USE GROUND``, and ``A power`` gave ``PIN A ... USE POWER``.
     - medium
     - VDD must be ``power`` and VSS ``ground``, and no other port may be either. The run stops with file and line.
     - ``tests/cases/cell`` cases bad_supply_swapped, bad_supply_vss and bad_supply_signal, in ``tests/cell.test`` and ``tests/synth.test``.
   * - DR-43
     - An off-grid gate length (``l=0.1312u``) was drawn at 0.13 um while the CDL kept 0.1312 um, and LVS still matched.
     - low
     - The netlist reader refuses a ``w`` or ``l`` off the manufacturing grid of the technology LEF, with file, line and device.
     - ``tests/cases/netlist`` cases bad_off_grid_l and bad_off_grid_w.
   * - DR-44
     - Stop messages named rules that did not set the limit. With NW.d raised, a device past the row width was said to exceed what the template leaves "under Cnt.e, Cnd.d, Gat.d and M1.b". With a larger cut border in the cifoutput, the message gave "Cnt.a + 2 Cnt.c = 0.310 um" with Cnt.a at 0.16 um.
     - low
     - The frame records which rules set each row's largest width (the pad rules, the row clearances, NW.d or NW.c), and which of Cnt.a and the CONT cut sets the contact size, and the messages name them. The value of w/ng in the off-grid message is printed unrounded, because rounding it would hide the fault.
     - ``tests/rule_edits.test`` cases edit-nw-d-width and edit-cnt-a-cut.
   * - DR-45
     - LU.d was read only from its message. With the deck's own check shortened (``repeat 28`` to ``repeat 10`` in the grow of ``tap_contact_halo``), GG2 built and the edited deck found 4 LU.d errors.
     - low
     - The tie reach is the smaller of LU.d's number and the total grow of the cifoutput layer ``tap_contact_halo`` of the drc style, repeats counted. The message names whichever is smaller.
     - ``tests/rule_edits.test`` cases edit-lu-d-halo (16 steps stop GG2, whose rings reach 3.575 um) and edit-lu-d-halo-fit (17 steps build clean in the edited deck), and ``tests/rules.test`` cases of the grow reader.
   * - DR-46
     - Unknown keys in a cell description were ignored. A misspelt ``pinz`` was reported as "no pins line", and ``sites 0`` on a core cell was ignored.
     - low
     - The cell description takes policy, pins, function, three_state, nearest, sites and legal, and ``sites`` only for a tap cell. Any other key stops the run at its line.
     - ``tests/cases/cell`` cases bad_key, bad_key_policy and bad_sites_core.
   * - DR-47
     - In TILAT the Metal2 straps of nQ1, nQ2 and nQ3 (rows 1.26, 2.10 and 2.94 um, 14 um long) close every Metal2 landing on their own and the next rows, since a landing one row away is 0.13 um from a strap against M2.b 0.21 um. Rows 0.84 to 3.36 um are shut to the other nets' vias and pins, and the run cycles. Without straps every slice's own nets route and only nQ2 fails.
     - high
     - Fixed. The straps are gone, and nets between copies cross on Metal3 (DR-57).
     - TILAT passes the sign-off's drc, lvs, pex, lef, original and abutment; ``tests/synth.test`` case ``synth-cell-TILAT``.
   * - DR-48
     - Straps need 2n - 1 rows between the device rows. TIDFF has at least seven nets between copies (D, master nQ1 to nQ3, slave nQ1 to nQ3), so 13 rows, and the rows hold about 7.
     - medium
     - Fixed with DR-47. Metal3 takes a net between copies on any free Metal3 track over the cell.
     - ``tests/route.test`` case ``route-metal3-between-copies``. TIDFF is not built yet.
   * - DR-49
     - A strap goes into the LEF as Metal2 OBS across the cell (DUOA, a two-copy case sharing its input, had OBS from 1.10 to 4.66 um), so the block router cannot cross the cell on Metal2 in that band.
     - medium
     - Fixed with DR-47. No Metal2 runs across the cell; horizontal Metal2 stays inside its slice.
     - ``tests/route.test`` case ``route-metal3-between-copies`` checks that no Metal2 crosses the slice boundary.
   * - DR-50
     - No tie stripe is added inside a slice, so a slice wider than about 5.1 um between stripes passes LU.d, and the run stopped. Two copies of six inverters stopped at 16.32 um with 6.385 um of reach.
     - medium
     - Partly met. An order whose slice is too wide now fails alone and the next order is tried. A gap between slices that holds two tie stripes gets one beside each slice, and more where the band across the gap would pass LU.d (DR-68), so a wide separation builds (TILAT at 5.0, 8.0 and 12.0 um). A stripe inside a slice, at a break with supplies on both sides, is not built.
     - ``plan:review:DR-50``; ``tests/place.test`` cases ``place-compose-two-stripes``, ``place-compose-pair-need`` and ``place-compose-wide-gap``.
   * - DR-51
     - MAJ3's groups as the plan gives them (the three input branches) leave the output inverter in no copy, and its input node meets all three copies, so the run stops with "belongs to no copy".
     - medium
     - Partly met. Devices in no copy form a slice of their own, held the separation from the copies with a tie stripe between (DR-60). MAJ3_X1 and its groups file are not built yet.
     - ``tests/groups.test`` case ``groups-copies-rest`` and ``tests/synth.test`` case ``synth-copies-rest``; ``plan:review:DR-51``.
   * - DR-52
     - The gate rule splits a series stack silently. A NAND of nQ1 and nQ2 puts its top device in copy 1 and its bottom device in copy 2, so the series node and the output become nets between copies with no error, while the diffusion rule refuses the same case.
     - medium
     - Open. Devices joined by signal diffusion should be assigned as a whole, and the run should stop when their gates name two copies.
     - ``plan:review:DR-52``.
   * - DR-53
     - A two-stage output buffer after a group net belongs to no copy, since the gate rule reaches only the first stage.
     - low
     - Open. The second stage no longer stops the run but goes to the slice of devices in no copy (DR-60). The gate pass should repeat, taking a gate net's copy from the device that drives it, so that TIDFF's output inverters stay in their copies' slices.
     - ``plan:review:DR-53``.
   * - DR-54
     - A group member that no source or drain touches, added beside DUO's group, gave four copies and then "no devices to place", naming neither group nor member.
     - low
     - A copy with no device stops the run, naming its nets and the groups file.
     - ``tests/groups.test`` case ``groups-copies-gate-only``.
   * - DR-55
     - Make's read of the row ``separation_CELL`` gave nothing for ``min=2.0``, indented keys, a comment after the value or CRLF, and the synthesiser then said only that POLYGUARD_SEPARATION was not set.
     - low
     - The reader takes spaces, indents, comments and CRLF, keeps to the row's own table, and Make stops naming the missing row and the limits file. A ``min = `` line inside a multi-line string is still read as a value.
     - ``tests/synth.test`` cases ``synth-make-separation-packed``, ``-commented``, ``-no_min``, ``-no_row`` and ``-missing``.
   * - DR-56
     - The log printed a try's rank as its score for cells of copies.
     - low
     - A try of slices is scored by the sum of its slices' scores.
     - The synthesiser log of any cell of copies.
   * - DR-57
     - The inner tie bands split every gate into a PMOS pad and an NMOS pad joined on Metal1, and Metal2 ran only vertically, so no horizontal net could cross a gate's link. A 6-transistor AOI21, a MUX2, an XOR2, an OAI22 and a D latch stopped with rip-up cycles, and TILAT's three nets between copies and the straps left 2 clean Metal1 rows for 4 nets.
     - high
     - Metal2 runs both ways inside a slice, Metal3 takes the nets between copies, and the router negotiates congestion in the manner of PathFinder, every net routed again each iteration with present and history costs, at most 30 iterations. No Metal2 strap runs across the cell.
     - TILAT passes the sign-off's drc, lvs, pex, lef, original and abutment and the pin-access test. ``tests/synth.test`` cases ``synth-family-*`` (NAND2, NOR2, AOI21, OAI21, MUX2, XOR2 and DLATCH, sized like the kit's ``_1`` cells) build clean in Magic's DRC. ``tests/route.test`` cases ``route-crossing``, ``route-negotiate`` and ``route-metal3-between-copies``.
   * - DR-58
     - After TILAT's first order failed, the loop variable of the straps overwrote the core-cell strap flag and the run stopped with "expected boolean value but got "nQ3 2.94 1.2 15.6"", so the second order and the added site were never tried.
     - high
     - Fixed with the router. The straps loop is gone, and an order that reaches the iteration count gives way to the next.
     - ``tests/synth.test`` case ``synth-order-fallback``, in which TGATE's first two orders reach the count and the third builds.
   * - DR-59
     - Guard-gate inputs arriving from Metal3 drop a Via1 on each pad. If Q_i passes on Metal1, each pad keeps 0.061 to 0.069 um2 of Metal1 (M1.d 0.09), and a stacked Via1 and Via2 leaves 0.058 to 0.076 um2 of Metal2 (M2.d 0.144). Spacing in the graph does not make a route legal.
     - high
     - Every via carries metal on both its layers that holds the technology LEF's landing and meets M1.d, M2.d or M3.d on its own, grown along the way its layer runs, and it takes part in the conflict pairs. The sizes are computed from the deck and the technology LEF at every run. The router also takes the inside corner of an L as legal, as the deck does, where it had banned it as a notch.
     - ``tests/route.test`` cases ``route-metal2-over-wall`` (a lone pad with a Via1) and ``route-metal3-between-copies`` (a stacked Via1 and Via2), each painted into a cell of its own and clean in Magic's DRC with the kit's deck.
   * - DR-60
     - "Metal2 only inside one copy's slice" gave DGFILT, MAJ3's output inverter and every core cell no Metal2, so DGFILT's delay chain meets the same walls as the AOI21.
     - high
     - Devices in no copy form a slice of their own, a cell without groups is one slice, and horizontal Metal2 never leaves its slice.
     - ``tests/synth.test`` cases ``synth-copies-rest`` (VOTE, an input inverter in no copy feeding two copies) and ``synth-family-*``, and BUF_X2 in the sign-off. DGFILT is not built yet.
   * - DR-61
     - TIDFF's slice holds two series guard-gate pairs 1.84 um apart (0.40 modulo the 0.48 track pitch), so one pair's pads miss their Metal2 track by 0.08 um and got no Via1.
     - medium
     - Partly met. A pad off a track reaches its Via1 through a Metal1 jog. The placement does not stretch a gap to put pads on tracks. In one trial build of TILAT during this change, not kept, widening each diffusion break by up to half a pitch onto the first gate's track lattice put none of its 24 pads on a track (4 without it) and widened it by a site, because the shift of each slice favours port columns.
     - ``tests/route.test`` case ``route-pad-off-track``; ``plan:review:DR-61``.
   * - DR-62
     - Cost-minimising trees give MAJ3's input that spans both gaps about 6.2 um of Metal3 against 3.1 um for the others, with Z beside it; the coupling difference is of the order of the 3 % matching bar.
     - medium
     - Open. Each of A, B and C should run the full width on its own track with equal neighbours, and Z kept off the tracks beside them. MAJ3_X1 and MAJ3_X2 are not built yet.
     - ``plan:review:DR-62``, shown by ``match_maj3`` on the extracted MAJ3_X1 and MAJ3_X2 once they are built.
   * - DR-63
     - Ordinary cells of 8 to 28 transistors stopped: an XOR2 of transmission gates, an AOI22 at 0.30 um, XOR3, a half adder, a full adder and a D flip-flop. A Via1's Metal1 (0.24 um tall) beside a 0.21 um wire at an L-turn leaves a 0.125 by 0.015 um slot that the kit's deck flags, and the router banned the item after it, which was the terminal's only way in, so the net found no path in every iteration.
     - high
     - Met. A gap closer than the spacing between two items of one net, facing along at least a wire width and clear of other nets, is filled with metal of that net, and a filler that comes near another net's wiring counts as shared. The target of a path is never the item banned, and a net that finds only notched paths sits out one iteration while the others move. The half adder routed with that. The thin AOI22 routes since the slower present cost (DR-72), and the XOR2 of transmission gates once it grows a site in its crowded gap (DR-79).
     - ``tests/route.test`` cases ``route-fill-*``; ``tests/synth.test`` cases ``synth-family-*``; ``tests/dense.test`` cases ``synth-probe-XOR2TG`` and ``synth-probe-AOI22M``.
   * - DR-64
     - A cell that fails took longer than the 60 s budget to say so: a D flip-flop 101 s and XOR3 59 s on one core, because a stuck net kept every order running all 30 iterations at both widths.
     - high
     - An order now also gives way after a count of iterations in a row without fewer conflicts (10 then, 8 since DR-72, beside 3 that end with the same items shared), and the net's own fixed metal is looked up by net. Measured on one core after the change of that time, the D flip-flop failed in 56 s, a full adder in 53 s and XOR3 in 31 s.
     - ``tests/route.test`` case ``route-shared-stop``. The failing cells were timed by hand on one core and are not kept as cases, because each takes most of a minute.
   * - DR-65
     - The nets between copies of TRI, TN3, TAOI, VOTE and PAIR crossed between slices on Metal1 and drew no Metal3, while the template described a climb to Metal3 in every copy.
     - low
     - The template now says that such a net crosses on Metal1 where there is room and may climb to Metal3. Matching inputs (DR-62) still need their own rule.
     - ``doc/template.md``, section Pins and wiring.
   * - DR-66
     - Horizontal Metal2 reached up to 0.11 um past a slice boundary (QUAD net A, TILAT net nQ3), because only the track centres were checked.
     - low
     - A horizontal Metal2 wire is allowed only where its drawn rectangle lies inside one slice.
     - ``tests/route.test`` case ``route-metal3-between-copies``.
   * - DR-67
     - A group member naming a series node (a diffusion shared by two gates, with no contact) is refused only after placement and routing, with "group net n1 has no Metal1 to carry its label".
     - low
     - Open. The message is right, but a check before placement would save the run.
     - ``plan:review:DR-67``.
   * - DR-68
     - With two stripes to a gap, the inner band between them runs the whole gap without a tie. From a separation of about 7.8 um every order of TILAT, DUO and VOTE stopped with LU.d (TILAT at 8.0 um, 6.130 um from a tie contact), and the documents gave no such bound.
     - medium
     - A gap that two stripes cannot keep within the tie reach gets more, evenly spaced, as few as keep it (``place::gap_stripes``, which takes the reach from ``ring_reach``). TILAT at 8.0 and 12.0 um now builds, is clean in Magic's DRC and in the kit's KLayout deck, and keeps 0 shared islands and 0 unguarded pairs.
     - ``tests/place.test`` cases ``place-compose-wide-gap`` and ``place-gap-stripes-reach`` (worked by hand at exactly LU.d and one grid step past it).
   * - DR-69
     - A label 1 nm past the edge of a Metal1 shape was taken as that shape's net, because the spacing check accepted metal that only touches the label's point.
     - low
     - A label counts only where drawn metal of its own layer overlaps a box of one database unit each way around it, so a label on the edge still counts and one outside does not. Magic writes on a 5 nm grid, so the synthesiser did not produce the case.
     - ``tests/spacing.test`` cases ``spacing-label-edge`` and ``spacing-label-off-edge``.
   * - DR-70
     - Two ungated p+ islands outside NWell that hold drains of Q1 and Q2 are counted as an unguarded pair, although p+ in the substrate collects no charge and no stripe could guard it.
     - low
     - Kept. The count errs on the side of failing, and a group drain on such an island is a layout fault in itself.
     - Reasoned and probed by the reviewer; no test, because no built cell draws such an island.
   * - DR-71
     - The spacing check measures pairs of islands inside one copy only where they hold different members of one group. If a faulty island joins master copy 1 with slave copy 2, an island holding only S1 and one holding only M2 are no longer measured.
     - low
     - Kept. The joining island is counted in ``shared_islands``, whose row fails the cell in that case. Found by reading, not run.
     - ``tests/spacing.test`` case ``spacing-joined-shared`` (a chain of this kind is counted as shared).
   * - DR-72
     - A 24-device logic cell that the earlier router built stopped in every order in 25 s with 2 to 27 items shared, because a present cost that doubles every iteration froze the nets. With 1.4 times an iteration it built at 12.96 um in 12.9 s, while D flip-flops of 22 and 24 devices still stopped with 8 to 26 shared items.
     - high
     - Met. The present cost grows 1.4 times an iteration beside a history cost, an order gives way after 8 iterations without fewer conflicts or 3 that end with the same items shared (at most 80), and once a quarter of the nets or fewer clash only those are routed again. Growth of 1.3, 1.4, 1.6 and 2.0 was compared on 18 own cases (``doc/template.md``). LOGIC24, written afresh for this row, routes its best order on Metal1 and Metal2 in 14 iterations and builds clean.
     - ``tests/route.test`` cases ``route-schedule-slow``, ``route-schedule-doubling`` and ``route-schedule-count-short``; ``tests/dense.test`` case ``synth-dense-LOGIC24``; the drc and lvs checks of ``signoff/cases.toml``.
   * - DR-74
     - The same netlist with its device lines reordered scored its orders differently, so a cell built or failed by the order it was written in.
     - medium
     - Met. The placement takes the devices by name, so units, the order search and its ties never see the order of lines.
     - ``tests/place.test`` case ``place-line-order`` (DLATCH reversed and shuffled) and ``tests/dense.test`` case ``synth-line-order`` (the same ``.mag`` from two orders of lines).
   * - DR-79
     - A grown site went to the cell's edge, and conflicts were counted per gap, so a site landed in one copy only: in MAJ3 it would widen one branch's series node, and in TIDFF one slave slice would grow and skew its Q. Copies were also ordered each on their own.
     - medium
     - Partly met. An order that gives way grows one site in the column gap that held the most shared items of its last iteration. A shared item on a column counts in both gaps beside it, and ties go to the leftmost gap. In a cell of copies the counts of all copies are added and the site goes into the same gap of every copy. The copies of a group are still ordered each on their own (identical copies take one order), which comes with TIDFF.
     - ``tests/place.test`` cases ``place-crowded-*`` and ``place-widen*``; ``tests/dense.test`` case ``synth-grown-site`` (XOR2TG).
   * - DR-80
     - Nothing bounded the sites grown, and the synthesis line assumed every cell small.
     - medium
     - Partly met. At most ``route_tries`` (4) orders are routed, each at the least width and with up to ``site_limit`` (2) grown sites, so an order list is routed at most 12 times. TIDFF, the line of its own in the budget, is not built yet.
     - ``synth/place.tcl`` counts ``route_tries`` and ``site_limit``; the README's synthesis times.
   * - DR-81
     - D flip-flops of 22 and 24 devices in one slice still stopped at every width up to six sites wider, because only nets between slices could use Metal3.
     - high
     - Met. In a cell without groups Metal3 is closed at first and opens to every net when the nets stop settling on Metal1 and Metal2, or when a net has no path there, at the highest step cost. DFFTG, a flip-flop of 24 devices written afresh in the kit's transmission-gate style, builds with Metal3 (110 rectangles) in 36.5 to 43.7 s on one core (README, commit 3a87cac), clean in Magic's DRC and the kit's LVS. The kit's deck finds M1.e twice in it, a wide-metal rule that the router's graph does not hold yet (listed). XOR2 and MAJ3, which earlier routed a later order on Metal1 and Metal2, now open Metal3 in their best order (listed misses).
     - ``tests/route.test`` cases ``route-metal3-in-slice`` and ``route-metal3-unused``; ``tests/dense.test`` cases ``synth-dense-DFFTG``, ``synth-dense-metal3`` and ``synth-no-metal3-*``; ``plan:test:synth-no-metal3-XOR2`` and ``plan:test:synth-no-metal3-MAJ3``; ``cases:drc:DFFTG/M1.e``.
   * - DR-83
     - With Metal3 open inside slices, one TIDFF copy's storage node could detour on Metal3 and gain about 0.75 fF that the other copies lack.
     - medium
     - Met. In a cell of copies only the nets that reach more than one slice may take Metal3.
     - ``tests/route.test`` cases ``route-metal3-closed-in-copy`` and ``route-metal3-only-between-copies``; ``match_tidff`` once TIDFF is built.
   * - DR-86
     - The synthesis line gave 4 CPU-minutes while each of 14 cells could take 60 s.
     - medium
     - Partly met. Every library cell built so far synthesises within 15 s on one core (README). Of the dense cases, LOGIC24 and DFF do, and DFFTG takes 36.5 to 43.7 s because all four of its orders leave Q and out_low sharing items at its left end until a site grows there. TIDFF is not built yet.
     - The README's synthesis times; ``plan:limit:synth-DFFTG``.
   * - DR-87
     - Leaving the stuck nets out of the conflict count in ``synth/route.tcl`` (``conflicts`` set from the shared items alone) passed every test of the project.
     - medium
     - Tests added. A net stuck in the first iteration only must route in the second, and one stuck in every iteration, with nothing shared, must stop the run naming it.
     - ``tests/route.test`` cases ``route-stuck-once`` and ``route-stuck-always``, each failing with that change applied.
   * - DR-88
     - A ``max`` for the ``min`` of the span term of the order score in ``synth/place.tcl`` passed every test of the project and made the listed AOI22M case route.
     - medium
     - Tests added. The span is worked out by hand from the net columns, for two inverters in both orders, and must equal the score's span term.
     - ``tests/place.test`` case ``place-score-span``, failing with that change applied.
   * - DR-89
     - A core cell wider than twice LU.d, whose supply contacts each lie within LU.d of a strap, was still left with the middle of its inner band past LU.d: DFF at 14.88 um had straps near both ends and failed LU.d and LU.d1 in Magic's DRC.
     - medium
     - Met. Wherever the straps leave a band point past LU.d, the supply contact within reach that lies furthest right gets a strap too. DFF now builds clean in Magic's DRC and the kit's deck, with one strap inside.
     - ``tests/place.test`` cases ``place-band-gap-*`` (a grid step past the limit in both orders) and ``place-strap-middle``; ``tests/dense.test`` case ``synth-dense-DFF``.
   * - DR-90
     - SERIES16 (one VSS contact at one end of a 13.44 um NMOS row) was written with an LU.d1 error: the strap repair found the band's far end past LU.d, but its only contact was already a strap, so the loop ended without a word. Magic's DRC and the kit's deck both flagged it.
     - high
     - Met. A band point that no supply contact can reach within LU.d now stops the run, naming LU.d, the band and the point, and nothing is written. Building such a cell needs a tie stripe inside it (DR-50).
     - ``tests/place.test`` cases ``place-strap-reach-at`` and ``place-strap-reach-past`` (at LU.d and one grid step past it); ``tests/dense.test`` case ``synth-series16``.
   * - DR-91
     - Cells that routed on Metal1 and Metal2 at f2745dd now draw Metal3: HADD (9.12 um, 14 rectangles), AOI222 (6.72 um against 7.20, 14 rectangles), XOR2 (8.16 um against 7.68, 21 rectangles) and MAJ3 (21 rectangles). With the present cost doubling and the rest unchanged, HADD and MAJ3 route without Metal3, while LOGIC24 draws 66 rectangles and DFF 7.
     - medium
     - Kept. A second schedule on Metal1 and Metal2 for every order before Metal3 opens, tried by the reviewer, left XOR2 and AOI222 on Metal3 and took DFF to 27.4 s and a full adder to 38.3 s, past the synthesis limit.
     - ``tests/dense.test`` cases ``synth-no-metal3-*``; listed misses ``plan:test:synth-no-metal3-XOR2``, ``-MAJ3``, ``-HADD`` and ``-AOI222``.
   * - DR-92
     - TGATE grew from 2.88 to 3.36 um (17 % more area): both its orders give way with the same conflicts in 3 iterations, and a cell of one column can grow only at its edge. With the present cost doubling its second order routes at 2.88 um.
     - medium
     - Kept with DR-91. A frozen count of 5 instead of 3 changed no width among 14 cases in a run with the router of afb7b07 (HADD took 18 iterations instead of 16).
     - ``tests/dense.test`` case ``synth-width-TGATE``, a listed miss.
   * - DR-93
     - Conflicts on or past a slice's outer column count in its edge gap, where a site cannot help: XOR3 (20 devices) fails after 12 attempts in 71.0 s, and 11 of its 12 sites went between columns 0 and 1. XOR3 failed at f2745dd too.
     - medium
     - Open. A conflict on an outer column could count for the cell's edge, or a gap that holds as many conflicts after growing could give way to the next.
     - ``plan:review:DR-93``.
   * - DR-94
     - The counts bound the router's work, not its time: MUX4 (26 devices) took 25.9 to 31.4 s and FADD (28) 12.4 to 17.6 s on one core, and DFF 10.6 to 20.0 s over the reviewer's runs.
     - medium
     - Open. Limits stay counts, as the plan has them, and each run prints its time. The README gives the library's times.
     - ``plan:review:DR-94``; ``plan:limit:synth-DFFTG``.
   * - DR-95
     - In a cell of copies, all copies grew as one set, so a conflict at the only column of a copy of one group grew a gap of another group's copies about 6.2 um away (TWOGROUP, a probe with groups ``out`` and ``gate``).
     - low
     - Partly met. The copies of the same groups grow as one, and copies of other groups on their own. A conflict still counts in the nearest gap of any slice of its set, not only in the slice that holds it.
     - ``tests/place.test`` cases ``place-grow-groups``, ``place-grow-copies`` and ``place-grow-rest``; ``plan:review:DR-95``.
   * - DR-96
     - Net names with the characters of a glob pattern (``mid[0]``) kept their bans from one connection to the next, since the bans were cleared by a glob on the name: MUX2 with such names stopped in three orders with "no path free of notches" and built at 7.68 um where plain names give 8.16 um.
     - low
     - Met. Bans are kept in a dictionary per net and cleared by its name.
     - ``tests/dense.test`` case ``synth-net-brackets`` (the same ``.mag`` with bracketed and plain names).
   * - DR-97
     - An order whose failure leaves no shared item (no route even with Metal3 open, or nets with no path free of notches only) is dropped and never grows a site, where f2745dd gave it one more site at the edge.
     - low
     - Kept. No cell was found where this costs area: HADD builds at 9.12 um either way.
     - Found by reading and one probe, not kept as a case.
   * - DR-98
     - A failed order's message did not say whether Metal3 had been open: DFF's failing orders opened it at iteration 16 and stopped at 20.
     - low
     - Met. The message ends with the iteration from which Metal3 was open.
     - ``tests/route.test`` case ``route-shared-stop``.
   * - DR-99
     - Of 58 changes to the new code, 26 passed the tests at that review: in ``synth/route.tcl`` the counts (stall 8 to 9, frozen 3 to 4, limit 80 to 60), the search ignoring the pin cover, ``allowed`` ignoring ``metal3_open``, the quarter rule, the frozen count and comparison, ``best`` and ``again`` not reset when Metal3 opens, ``crowded`` not reset, zero or left-edge middles; in ``synth/place.tcl`` the tie order, ``lsort -unique`` on the nearest gaps, grown gaps ignored for slices, ``site_limit`` 2 to 1, and a dropped 0 floor, which is equivalent; in ``synth/polyguard.tcl`` one round fewer, the offset, the copies and the rest slice growing, a failure with no conflicts, the Metal3 message and an order whose drawing fails.
     - medium
     - Tests added. The reviewer's changes to ``synth/route.tcl`` and ``synth/place.tcl`` were run again against ``tests/route.test`` and ``tests/place.test`` with them: the stall count, the frozen count and comparison, ``allowed`` ignoring ``metal3_open``, the middles and their reset, the tie order, the unique nearest gap and grown gaps of slices now fail them. These still pass them and stand as named: the limit of 80 to 60, the quarter rule skipped or halved, the frozen count starting at 0, ``best`` and ``again`` not reset when Metal3 opens, ``site_limit`` 2 to 1 (the rounds test counts with the limit it reads) and the equivalent 0 floor. The search calls ``price`` again, so its change no longer applies. The ``synth/polyguard.tcl`` changes were not run again: the offset and the growth of copies, groups and the rest slice now sit in ``place::grow`` with tests of their own, the rounds are counted by ``synth-rounds`` and the Metal3 message is read by ``synth-dense-metal3``. A failure with no conflicts and an order whose drawing fails stand as named.
     - ``tests/route.test`` cases ``route-shared-stop``, ``route-crowded``, ``route-crowded-reset`` and ``route-centre``; ``tests/place.test`` cases ``place-crowded-copies-alike``, ``place-crowded-set-first``, ``place-grow-*`` and ``place-draw-order-grown``; ``tests/dense.test`` cases ``synth-rounds`` and ``synth-dense-metal3``.
   * - DR-100
     - The documents let a user tie D1 to D3 to one driver; a strike on that net opens all three gates and upsets TILAT.
     - medium
     - Met: ``hardening/sizing.md`` and ``doc/seu.md`` require a gate per D pin.
     - No bench; documents only.
