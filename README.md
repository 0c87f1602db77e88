# polyguard-synth

polyguard-synth draws upset-hardened sequential cells and the core cells that a routed
block needs for the IHP SG13G2 process. You give it a transistor netlist, a short cell
description and, for a hardened cell, its sensitive node groups. A Tcl synthesiser running
in Magic places the devices on a fixed 13-track template, reads every dimension from the
kit's own rule files, and writes a Magic layout, GDS, a LEF abstract and a CDL netlist.

This release contains the template, the rule reader, the synthesiser core with its
bounded placement and negotiated router, and six cells:

| cell | pins | function | size (um) |
|---|---|---|---|
| GG2 | A B Y VDD VSS | inverting guard-gate, Y = !A while A = B, floating while they differ | 2.88 x 5.46 |
| INV_X1 | A Y VDD VSS | inverter | 1.44 x 5.46 |
| INV_X4 | A Y VDD VSS | inverter, four fingers | 3.84 x 5.46 |
| BUF_X2 | A Y VDD VSS | buffer, two stages | 3.84 x 5.46 |
| TAP | VDD VSS | well and substrate ties | 0.96 x 5.46 |
| TILAT | D1 D2 D3 CLK1 CLKN1 CLK2 CLKN2 CLK3 CLKN3 Q1 Q2 Q3 VDD VSS | triple-interlocked latch, copy i transparent while CLKi is high and CLKNi low | 17.76 x 5.46 |

Every signal pin is a vertical Metal1 bar on a Metal2 track, as wide as the smallest Via1
landing of the kit's technology LEF, so a router reaches it with a Via1 wherever it
crosses a Metal1 track. Metal2 and Metal3 inside a cell are listed under OBS.

A cell with a groups file is drawn as copies. Each copy is placed in a slice of its own,
devices in no copy get one more slice, the diffusion islands of neighbouring slices lie at
least the locked separation apart with a tie stripe midway, and nets that reach more than
one slice may cross between them on Metal3. TILAT is built this way from the netlist,
groups and sizes in `cells/TILAT/`. The separation rule is in `hardening/separation.md` and
the TILAT sizes in `hardening/sizing.md`.

Everything else that the plan names is listed, with its reason, in `signoff/pending`.

## Setting up

You need the kit under `$PDK_ROOT/ihp-sg13g2`, the kit's OpenROAD-flow-scripts platform
under `$FLOW_HOME/platforms/ihp-sg13g2`, Magic 8.3, Netgen, KLayout, ngspice, OpenROAD,
tclsh 8.6 with tcltest, GNU Make and the sign-off command `signoff`, which the project
needs as its sign-off tool. Set `PYTHON_EXE` to a Python that has KLayout's `klayout`
module, which the spacing check in `checks/spacing/` runs on. Two commands set up everything:

```
make            # build the library into build/
make test       # run the tests, then the whole sign-off
```

`make test` ends with `signoff run signoff/polyguard.toml`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, which CI prints before the sign-off runs.

`make views` copies the built LEF files into the committed `lef/` folder. Run it before you
commit a change to the layout; CI never runs it, so the sign-off's `rebuilt` check compares
what is committed with what CI has just built.

## Building one cell

Each cell is a Make target per view, and one Magic run writes all four:

```
make build/mag/GG2.mag      # also build/gds/GG2.gds, build/lef/GG2.lef, build/cdl/GG2.cdl
```

The inputs of a cell are in `cells/CELL/`: `CELL.sp` (one `.subckt` of `sg13_lv_nmos` and
`sg13_lv_pmos` instances with `w`, `l` and `ng`), `CELL.cell` (policy, pin directions,
function) and, for a cell with redundant copies, `CELL.groups`. A bad input stops the run
with its file and line, and nothing is written. For a cell with a groups file, Make reads
the `min` of the locked row `separation_CELL` in `signoff/polyguard.limits.toml` and hands
it to Magic as `POLYGUARD_SEPARATION`. A cell with groups and no such row stops.

Only `w`, `l` and `ng` of an instance are read, and any other parameter is refused rather
than dropped from the layout. You give fingers with `ng` (the kit's models have no `nf`)
and repeat an instance instead of writing `m`. The gate length must lie between Gat.a and
the template's `max_gate_length`, and `ng` can be any SPICE number equal to a whole number,
such as `1e0`. The `pins` line of the cell description lists name and direction pairs
(`{A input Y output VDD power VSS ground}`), with every port of the netlist exactly once
and each direction one of `input`, `output`, `inout`, `power` and `ground`. VDD must be
`power` and VSS `ground`, and no other port may be either. Sizes must lie on the
manufacturing grid. A cell description takes only the keys `policy`, `pins`, `function`,
`three_state`, `nearest`, `sites` (tap cells only) and `legal`.

Set `KIT` to build for another kit folder under `$PDK_ROOT`. The template is drawn for
`ihp-sg13g2` only, so any other name stops with an error.

The template and its numbers, and the way the router uses Metal1 to Metal3, are described
in `doc/template.md`. A run prints how many column orders its placement scored (at most the
`order_limit` of `synth/place.tcl`) and how many iterations its router needed (at most the
`iteration_limit` of `synth/route.tcl`). An order that does not route within the count
gives way to the next, and a cell that routes in none stops the run, naming the nets that
still share wiring.

## Rule edits

Every distance the synthesiser draws comes from a rule of the kit's Magic technology files
or from the template. `tests/rule_edits.test` raises such rules one at a time in a copy of
those files (Gat.c, Gat.d, Cnt.a, Cnt.b, Cnt.c, the cifoutput contact cut, pSD.i, pSD.j,
Act.b, Act.c, NW.c, NW.d, NW.e, NW.f, Gat.a, LU.d and the grow of the deck's own LU.d check), builds cells against the copy, and runs Magic's
DRC with the edited deck. Each edit must either move the drawing and leave no DRC error or
stop the run with an error that names the rule.

## Pin access

`tests/pin_access.test` places every built row cell, in both orientations with TAP cells
between them, in two rows of a small OpenROAD floorplan with the template's tracks, and
routes a netlist that reaches every signal pin. A pin with no access point or any
violation left after detailed routing fails it.

## Upset benches

The sign-off runs two benches of the project on the extracted TILAT at tt and ss.
`tilat_strike` strikes 300 fC at Q1 to Q3 and nQ1 to nQ3 in both stored states and counts
the strikes that leave a storage node off its rail. `tilat_qcrit` searches the least charge
at each node that drives it past VDD/2 (qflip) and that upsets the latch (qupset), up to
3 pC. Both are Tcl scripts around ngspice that add the strike's current source to a copy
of the cell taken from the netlist that the sign-off hands them. You can run them by hand
on any netlist that holds TILAT, or on the kit's `sg13g2_dlhq_1`:

```
tclsh benches/tilat_strike.tcl --corner ss --netlist cells/TILAT/TILAT.sp
tclsh benches/tilat_qcrit.tcl --cell sg13g2_dlhq_1 --corner tt
```

`--corner` takes the corner's supply, temperature and process from the locked limits and
writes its own ngspice header. Decks and logs go to `build/bench/`. The method and the
figures are in `doc/seu.md`.

## Repository

| folder | contents |
|---|---|
| `synth/` | the synthesiser (Magic Tcl): rule reader, netlist and groups readers, placement, routing, writers |
| `template/` | the template's fixed numbers |
| `cells/CELL/` | netlist, cell description and groups |
| `hardening/` | the separation rule and TILAT's sizing |
| `checks/` | the spacing check (KLayout Python) |
| `benches/` | the SEU benches and their strike code, and the write bench that sized TILAT (`tclsh benches/tilat_write.tcl`) |
| `lef/` | committed LEF abstracts and the site, written by `make views` |
| `doc/` | template, SEU study, design review |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest files (`tclsh tests/all.tcl`), `cases/` and `faults/` |
| `.ci/` | the CI entry `.ci/run` and its timed stage runner |

## Run times

The whole CI run was measured on 2026-12-23 on a clean clone of commit 1a14a29, held to
two cores (`taskset -c 0,1`) with an empty HOME, and the bench times are from its sign-off
logs. The synthesiser times per cell were measured on commit 3ec9430, each run held to one
core (`taskset -c 5`).

| run | wall time |
|---|---|
| one Magic synthesiser run, GG2 / INV_X1 / INV_X4 / BUF_X2 / TAP, on one core | 0.53 / 0.40 / 0.52 / 0.48 / 0.33 s |
| one Magic synthesiser run, TILAT (five router iterations), on one core | 3.93 s |
| `tclsh tests/all.tcl` (stage tests of `.ci/run`) | 170 s |
| ngspice in `tilat_strike`, one corner | 5.4 s |
| ngspice in `tilat_qcrit`, nine search rounds at tt | 31.5 s |
| `signoff run signoff/polyguard.toml` | 68 s |
| `.ci/run` in all | 244 s |
