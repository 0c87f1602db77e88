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

Every signal pin is drawn as a vertical Metal1 bar on a Metal2 track, as wide as the
smallest Via1 landing of the kit's technology LEF, so a router reaches it with a Via1
wherever it crosses a Metal1 track. In the LEF, the PORT of a signal pin holds that bar
together with all other Metal1 of its net, such as contact strips and wires. This includes
Metal1 pieces that join the net only through other layers, as in the Q2 port of TILAT. A
supply pin holds its rail and the Metal1 straps of its net. The Metal2 and Metal3 of every
net, pins included, are listed under OBS, as is the Metal1 of nets that have no pin.

A cell with a groups file is drawn as copies. Each copy is placed in a slice of its own,
devices in no copy get one more slice, and the diffusion islands of neighbouring slices lie
at least the locked separation apart. A tie stripe stands beside each slice where the gap
holds two, which gives each copy tie rings of its own, and midway where it holds one. Nets
that reach more than one slice may cross between them on Metal3. TILAT is built this way
from the netlist, groups and sizes in `cells/TILAT/`. The separation rule and a build at a
wider separation are in `hardening/separation.md`, the TILAT sizes in `hardening/sizing.md`
and the cell areas beside the kit's cells in `doc/area.md`.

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

### Tools

Every command runs from the top of the repository with `PDK_ROOT` set.

| command | what it runs | tools |
|---|---|---|
| `make`, `make build/mag/CELL.mag` | the synthesiser, one Magic run per cell | GNU Make, Magic, tclsh |
| `make views` | `make`, then a copy of `build/lef/*.lef` into `lef/` | as `make` |
| `make test` | library, tests, pending list, dense cases and sign-off, as CI does | every tool in these tables |
| `make cases` | the dense cases into `build/cases/`, then the kit's DRC and LVS on them (`signoff/cases.toml`) | Magic, tclsh, `signoff`, Netgen, KLayout |
| `tclsh tests/all.tcl` | every test file, two at a time | every tool of the next table |
| `tclsh tests/all.tcl NAME.test` | one test file | see the next table |
| `signoff run signoff/polyguard.toml` | the sign-off on the built library | `signoff`, Magic, Netgen, KLayout, ngspice, `PYTHON_EXE`, and patch and Make for the faults |
| `signoff sim signoff/polyguard.toml spacing` | the spacing bench alone, on the extracted cells | `signoff`, Magic, Netgen, `PYTHON_EXE` |
| `"$PYTHON_EXE" checks/spacing/spacing.py` | the spacing check on `build/gds/` | Python with KLayout's `klayout` module |
| `make build/study/separation-5.0/spacing.txt` | TILAT at another separation (here 5.0 um) into `build/study/`, and its spacing figures | Magic, tclsh, `PYTHON_EXE` |
| `tclsh benches/tilat_strike.tcl`, `tilat_qcrit.tcl`, `tilat_write.tcl` | the upset benches and the write bench | tclsh, ngspice, and the kit's models and standard-cell netlists |

Run a single test file through the runner, as above, so that the listed misses of
`signoff/pending` count as they do in CI. The test files need the following besides
tclsh 8.6 with tcltest:

| test files | needs |
|---|---|
| `cell`, `groups`, `runner`, `write` | nothing more |
| `netlist`, `place`, `rules` | the kit's Magic technology file and technology LEF under `$PDK_ROOT` |
| `pins` | the same kit files and a built library (`make`) |
| `route`, `rule_edits` | Magic |
| `synth` | Magic, GNU Make and `PYTHON_EXE` |
| `dense` | Magic |
| `pin_access` | OpenROAD, the platform under `$FLOW_HOME` and a built library |
| `seu` | ngspice with the kit's models, and patch |
| `spacing` | `PYTHON_EXE` and the kit's KLayout layer file |

## Looking at a layout

The views of a built cell are in `build/`. Magic opens the layout with the kit's rc file,
and KLayout opens the GDS with the kit's layer properties:

```
magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build/mag/GG2.mag
klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/GG2.gds
```

Magic's DRC of one cell runs without a window when you give it the commands on standard
input:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc <<'EOF'
load build/mag/GG2
select top cell
drc style drc(full)
drc check
drc catchup
drc count total
drc why
quit -noprompt
EOF
```

`drc count total` prints `Total DRC errors found: N`, and `drc why` prints the rule of each
error in the selection, such as `Metal1 spacing < 0.18 (M1.b)`. The tests run the same
check through `tests/magic_drc.tcl`, which prints the count of each rule and a total line:

```
POLYGUARD_MAG=build/mag/GG2.mag magic -dnull -noconsole \
    -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/magic_drc.tcl
```

The sign-off's own DRC runs the kit's KLayout decks. Run `make` first, because it reads
`build/mag/CELL.mag`, and `make views` for a cell whose LEF is not yet in `lef/`:

```
signoff run signoff/polyguard.toml --only drc -v
```

It judges every cell of the library in one run, not a single cell. Each row cell is
placed between TAP cells, and the result is checked with the kit's decks. The cells that
are not built yet fail because their files are missing, and since they stand on the
pending list the check ends `OPEN`. The last line is `SIGNOFF PARTIAL`, because `--only`
leaves the other checks out. `-v` also lists the cells that pass. The reports (`.lyrdb`
files, which KLayout's marker browser opens) and the logs are in
`build/signoff/polyguard/drc/`. `--only` takes check and group names separated by commas,
and `signoff help checks` lists those of a cell library under `cells`.

## Building one cell

Each cell is a Make target per view, and one Magic run writes all four:

```
make build/mag/GG2.mag      # also build/gds/GG2.gds, build/lef/GG2.lef, build/cdl/GG2.cdl
```

The inputs of a cell are in `cells/CELL/`: `CELL.sp` (one `.subckt` of `sg13_lv_nmos` and
`sg13_lv_pmos` instances with `w`, `l` and `ng`), `CELL.cell` (policy, pin directions and
the description of the cell) and, for a cell with redundant copies, `CELL.groups`. A bad
input stops the run with its file and line, and nothing is written. A cell with a groups
file also needs a separation row in the locked limits, as described under "Writing a new
cell".

Only `w`, `l` and `ng` of an instance are read, and any other parameter is refused rather
than dropped from the layout. You give fingers with `ng` (the kit's models have no `nf`)
and repeat an instance instead of writing `m`. `ng` can be any SPICE number equal to a
whole number, such as `1e0`. Each finger is `w / ng` wide, and the sizes must stay within
these limits:

| size | limit | set by |
|---|---|---|
| finger width `w / ng`, NMOS and PMOS | at least 0.30 um | a contact across the diffusion, Cnt.a + 2 Cnt.c |
| finger width `w / ng`, NMOS | at most 0.96 um | the height between the row's fixed edge and its inner tie band in the template, less the poly pad row (Cnt.e, Cnd.d, Gat.d and M1.b) |
| finger width `w / ng`, PMOS | at most 1.38 um | as for NMOS |
| gate length `l` | 0.13 to 4.0 um | Gat.a, and `max_gate_length` in `template/polyguard.tmpl` |
| grid of `w`, `l` and `w / ng` | 0.005 um | MANUFACTURINGGRID of the kit's technology LEF |

These are the figures that `place::make_frame` in `synth/place.tcl` computes from the
kit's rules and the template, printed from a Magic run of that procedure with the kit's rc
file. The largest widths are its `nmos_max` and `pmos_max`. It also keeps the NMOS row NW.d
below the NWell edge and the PMOS row NW.c above it, but with this kit those rules leave
more room than the pad row does. A device past a limit stops the run at its netlist line
and names the rules, for example `NMOS width 0.970 um exceeds the 0.960 um that the
template leaves under the pad rules Cnt.e, Cnd.d, Gat.d and M1.b`. The heights behind
these figures are drawn in `doc/template.md`.

The `pins` line of the cell description lists name and direction pairs
(`{A input Y output VDD power VSS ground}`), with every port of the netlist exactly once
and each direction one of `input`, `output`, `inout`, `power` and `ground`. VDD must be
`power` and VSS `ground`, and no other port may be either.

Set `KIT` to build for another kit folder under `$PDK_ROOT`. The template is drawn for
`ihp-sg13g2` only, so any other name stops with an error.

The template and its numbers, and the way the router uses Metal1 to Metal3, are described
in `doc/template.md`. A run prints how many column orders its placement scored (at most the
`order_limit` of `synth/place.tcl`), how many iterations its router needed (at most the
`iteration_limit` of `synth/route.tcl`) and its own time. An order that does not route
gives way to the next. When every order has given way, each grows one site in the column
gap that held the most shared wiring and all are tried again, up to the `site_limit` of
`synth/place.tcl`, and the run prints each such site:

```
polyguard: XOR2TG grows a site between columns 1 and 2, which held 21 of 21 shared items
```

A cell that routes in none stops the run, naming the nets that still share wiring. In a
cell without groups the router opens Metal3 to every net when Metal1 and Metal2 leave the
nets unsettled, and says so (`opened Metal3 to every net at iteration 25`). Since Metal3 in
a cell is listed as OBS in its LEF and blocks the block's router there, a cell that draws
Metal3 is worth a look at a wider order. The placement takes the devices by name, so you
can reorder the lines of a netlist without changing the layout.

The dense cases LOGIC24, DFF and DFFTG in `tests/cases/synth/` are built beside the
library by `make cases`, which then runs the kit's DRC and LVS on them through
`signoff/cases.toml`. They are no part of the library. Each was checked once in ngspice
with the deck beside it, run from its folder (`ngspice -b DFF_check.sp`, which prints a
pass or fail line for each sample and a total).

## Writing a new cell

A folder `cells/CELL/` that holds `CELL.sp` joins the library. The Makefile's `CELLS` is
every `cells/*/*.sp` less the cells named in rows `plan:build:CELL` of `signoff/pending`,
so `make` builds the new cell with the others and `tests/pins.test` then expects its views
in `build/`. A folder with no netlist is left out, as `cells/TIDFF/` is, which holds only
its description so far. To keep a cell that does not route yet out of the library, add a
row `plan:build:CELL` with the reason to `signoff/pending`.

### Cell description

`CELL.cell` holds a key and its value on each line, and comments on lines of their own
that begin with `#`. The synthesiser uses three keys:

| key | value |
|---|---|
| `policy` | `hardened`, `core` or `tap` |
| `pins` | name and direction pairs, as described above |
| `sites` | the width in sites, for a tap cell only |

The keys `function`, `three_state`, `nearest` and `legal` describe the cell for the
characteriser, which is not built yet. The synthesiser only checks that each key is known,
given once and followed by a value, and never reads what the value says, so an error in it
does not stop a build. The sign-off does not read the cell description either. It takes
the legal input states of a cell from `legal` in the cell's `[[cell]]` entry of
`signoff/polyguard.toml` (TILAT's entry repeats the line of `TILAT.cell`, and
`tests/cell.test` fails when the two differ), and the function from the Liberty and
Verilog views once they exist.

### Groups

A hardened cell with redundant copies has a groups file. TILAT's holds one line:

```
group latch {Q1 nQ1} {Q2 nQ2} {Q3 nQ3}
```

Each line gives one group as `group NAME {NETS} {NETS} ...`. Blank lines and lines that
begin with `#` are skipped, and a comment cannot follow a group on its line. A member is a
braced list of one or more nets of the netlist that belong to one copy, here a storage
node and its complement. A group needs a name of its own and two or more members. A net
may stand in only one member of a group, although it may appear in another group as well.
No device may have its source or drain on two members of one group, because those members
would then share a diffusion.

Members of different groups join one copy when a device's source or drain touches nets of
both, and a copy may hold only one member of each group. A device goes to the copy whose
nets its source or drain touches, or else to the copy of a device with which it shares a
signal diffusion, or else to the copy of the group net on its gate. Devices left over form
one more slice. A cell with groups must have the policy `hardened`. The spacing check
`checks/spacing/spacing.py` reads the file by the same rules and finds the copies in the
GDS from the labels that the synthesiser puts on every group net.

Make builds a cell with groups only when `signoff/polyguard.limits.toml` holds a `[[spec]]`
row named `separation_CELL` with a `min`. It hands that `min` to Magic as
`POLYGUARD_SEPARATION`, and without the row it stops with `CELL: cells/CELL/CELL.groups
needs a row separation_CELL with a min in signoff/polyguard.limits.toml`. The figure of the
row must be `spacing.CELL_min_sep_um`, which the spacing check prints for each cell with a
groups file. The rows of TILAT, TIDFF, MAJ3_X1 and MAJ3_X2 are there, each with a `min`
of 2.0 um.

`signoff/polyguard.limits.toml` is a locked copy of the specification and is not edited in
this project. The sign-off's `lock` check holds it equal to the specification's locked
file, `../shared/lock/signoff/polyguard.limits.toml`. The row of a new cell with groups must
therefore be added to that locked file first, and then copied here.

### Sign-off

The sign-off judges only the cells named in `[library] cells` of the locked limits and in
the `[[cell]]` entries of `signoff/polyguard.toml`. A cell of the locked list, such as
MAJ3_X1, is judged already, and its `polyguard:CHECK:CELL` rows come out of
`signoff/pending` as its checks pass. A cell of any other name needs an entry:

```
[[cell]]
name = "CELL"
```

The entry takes the paths of `[library]`, which are `build/mag/CELL.mag`,
`cells/CELL/CELL.sp` and `lef/CELL.lef` with `lef/polyguard_site.lef`. Add `legal` to it
when only some input states are valid, as for TILAT. Run `make views` and commit
`lef/CELL.lef`, because the drc and lef checks read the committed LEF and the `rebuilt`
check compares it with the one just built. A cell with groups also goes into the `cell`
list of the `spacing` bench, since the spacing check stops when the netlist that the
sign-off hands it lacks a cell that has a groups file. The checks that need Liberty
(logic, liberty and arcs) stay open for every cell, through the wildcard rows of
`signoff/pending`, until the characteriser is built.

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

## Planted faults

The sign-off's `faults` check applies each patch in `tests/faults/` to a copy of the
project, runs the build of its `[[fault]]` entry in `signoff/polyguard.toml` and expects the
named check to fail. Each patch begins with lines saying that it is a deliberate test bug.

| fault | patch touches | build | must fail |
|---|---|---|---|
| `lef_writer` | the LEF writer | `make build/lef/GG2.lef` | `rebuilt` |
| `tilat_guard_reads_nq1_twice` | `cells/TILAT/TILAT.sp` | `make build/mag/TILAT.mag` | `spec:tilat_recovery` |
| `tilat_drains_too_close` | the placement: slices half the separation apart | `make build/mag/TILAT.mag build/gds/TILAT.gds` | `spec:separation_TILAT` |
| `tilat_feedback_cut` | the router's terminals: guard-gate 2's drains on a net of their own, apart from Q1 | `make build/mag/TILAT.mag` | `lvs:TILAT` |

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

The whole CI run was measured on 2026-12-23 on a clean clone of commit 50d24e7, held to
two cores (`taskset -c 0,1`) with an empty HOME, while other work ran on the machine's
other cores. The bench times are from the sign-off logs of the same kind of run on commit
1a14a29.

The synthesiser prints its own time, from the start of the run to the views written;
Magic's start adds about 0.3 s. The times below were measured on a clean clone of commit
3a87cac, three runs of each cell one after another, each held to one core
(`taskset -c 6`) of an otherwise quiet machine. The limit is 15 s for every cell but
TIDFF, which has 60 s and is not built yet.

| cell | synthesiser time, three runs | router iterations |
|---|---|---|
| GG2 | 0.2 / 0.2 / 0.2 s | 1 |
| INV_X1 | 0.1 / 0.1 / 0.1 s | 1 |
| INV_X4 | 0.2 / 0.2 / 0.2 s | 1 |
| BUF_X2 | 0.2 / 0.2 / 0.3 s | 1 |
| TAP | 0.1 / 0.1 / 0.1 s | none |
| TILAT | 2.7 / 2.8 / 2.9 s | 7 |
| LOGIC24 (dense case) | 3.7 / 3.7 / 3.4 s | 14 |
| DFF (dense case) | 12.2 / 12.3 / 12.4 s | 12, after two orders gave way |
| DFFTG (dense case) | 43.7 / 36.5 / 39.9 s, past the limit (listed) | 26, after four orders gave way and a site grew |

| run | wall time |
|---|---|
| `tclsh tests/all.tcl`, two files at a time (stage tests of `.ci/run`) | 136 s |
| `make cases`, the dense cases and their DRC and LVS (stage cases) | 63 s |
| ngspice in `tilat_strike`, one corner | 5.4 s |
| ngspice in `tilat_qcrit`, nine search rounds at tt | 31.5 s |
| `signoff run signoff/polyguard.toml` | 60 s |
| `.ci/run` in all | 264 s |
