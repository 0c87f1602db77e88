# Separation of copies

A hardened cell keeps each copy of a sensitive node in a slice of its own. The rule has
three parts, and all of them apply to the drain diffusions of different copies of one
group:

- They lie at least the separation apart, edge to edge.
- They never share a diffusion island.
- A tie stripe of the guarding type lies between any two of the same type: a p+ stripe
  between two NMOS islands and an n+ stripe between two PMOS islands.

The separation has one home, the locked row `separation_CELL` of
`signoff/polyguard.limits.toml`, which is 2.0 um for TILAT. You never write the number
anywhere else. Make reads the row's `min` when it builds a cell with a groups file and
hands it to Magic as `POLYGUARD_SEPARATION`. A cell with groups and no row stops the
synthesiser.

## Reason

The latch recovers from a strike on any one node, but not from charge that two copies
collect from one particle track. Section 4.2 (Area, power, and performance) of *An
SEU-hardened latch with a triple-interlocked structure* names guard rings and guard
drains as the layout techniques that cut the charge a node collects and the charge spread
to its neighbours. Distance between the drains of different copies and a tied stripe
between them do both: the stripe collects the spreading charge and holds the well or
substrate potential near the struck drain, and the distance lowers the charge that reaches
the other copy. The rule is the project's own. The kit's layout rules set no such figure.

## How the synthesiser holds it

Each copy is placed as its own slice with its own islands, so no island crosses a slice.
The placement of a slice prefers a supply net at each end of its rows, which puts sources
rather than drains next to the other copies. The slices are joined side by side with the
islands of neighbouring slices at least the separation apart. Where the gap holds two
vertical tie stripes, one stands beside each slice. Each stripe keeps Act.b and the pSD
rules from the islands of its slice, and the two keep pSD.b and Act.b between them. For
this kit a gap of 1.39 um holds two (printed by `tests/place.test`), so TILAT's 2.0 um
gaps have two. A narrower gap gets one stripe midway. The stripes at the cell's sides and
between the slices join the inner and outer tie bands, so each copy's NMOS sits in a
closed p+ ring and its PMOS in a closed n+ ring. The inner band between two stripes has no
tie contact of its own, so a gap whose band would pass LU.d between them gets more
stripes, evenly spaced. For this kit that happens from about 7.8 um. Devices that belong
to no copy form one more slice, held the same distance from the copies. A net that reaches
more than one slice may cross between them on Metal1 or on Metal3, never on horizontal
Metal2, which stays inside its slice.

Each slice may shift by up to one Metal2 pitch to put its pins on tracks, so the islands
of neighbouring slices can end up to 0.48 um farther apart than the separation.

## How it is measured

`checks/spacing/spacing.py` reads the GDS that Magic writes and the cell's groups file, and
nothing from the synthesiser. It finds the diffusion islands, gates and nets from the kit's
layers and labels, takes each island that holds a drain of a labelled group net as that
net's copy, and prints three figures. The sign-off runs it as the bench `spacing` and judges
the figures by the rows `separation_CELL`, `shared_islands` and `unguarded_pairs`.

| figure | what is counted |
|---|---|
| `CELL_min_sep_um` | least edge-to-edge distance between two islands of different copies, or of different members of one group; an island that holds drains of two members of one group counts as 0 |
| `shared_islands` | islands that hold drains of two members of one group, directly or through the copy they join |
| `unguarded_pairs` | pairs measured for the least distance that collect charge alike, with no tie stripe of the guarding type spanning the gap between them |

Every n+ island outside an NWell collects charge from the substrate, and every p+ island
inside one collects from the well, whether a gate crosses it or not. Two n+ islands need a
p+ stripe between them and two p+ islands an n+ stripe. A label counts only where drawn
metal of its own layer lies under it, because a pin box alone, or a contact or via under
the label, is not the net's metal.

| case | separation asked | least distance | shared islands | unguarded pairs | run |
|---|---|---|---|---|---|
| DUO, two inverters | 2.0 um | 2.025 um | 0 | 0 | `tests/synth.test`, test `synth-copies-duo-spacing`, run of 2026-12-22 |
| DUO, two inverters | 3.0 um | 3.375 um | 0 | 0 | `tests/synth.test`, test `synth-copies-wider`, run of 2026-12-22 |
| TILAT | 2.0 um | 2.070 um | 0 | 0 | sign-off bench `spacing` in `.ci/run` on a clean clone of commit 7e7ad71, 2026-12-23 |
| TILAT | 5.0 um | 5.040 um | 0 | 0 | `make build/study/separation-5.0/spacing.txt` on commit 7e7ad71, 2026-12-23 |

In TILAT the nearest pair is a PMOS island of Q2 and one of Q3 at both separations.

## Wider separation

Studies of charge sharing between neighbouring drains report minimum distances larger
than 2.0 um, so TILAT was built once more at 5.0 um into `build/study/separation-5.0/`
with the target below. The library itself is always built at the locked row.

```
make build/study/separation-5.0/spacing.txt
```

| separation asked | least distance | cell size | area | area / `sg13g2_dlhq_1` |
|---|---|---|---|---|
| 2.0 um (locked row) | 2.070 um | 17.76 x 5.46 um | 96.97 um2 | 3.14 |
| 5.0 um | 5.040 um | 23.52 x 5.46 um | 128.42 um2 | 4.16 |

The kit's `sg13g2_dlhq_1` is 8.16 x 3.78 um (30.8448 um2) in the kit's LEF. Each extra
micron of separation widens the cell by about 1.9 um, because TILAT has two gaps. The
5.0 um build was checked with Magic's DRC (`tests/magic_drc.tcl`) and with the kit's
KLayout deck (`run_drc.py` with `--no_density --no_offgrid`), each with no errors, and with
the spacing check. The sign-off's DRC, LVS and benches were not run on it. The figures are
from runs on commit 7e7ad71, and the 5.0 um layout is the same after the change for wide
gaps (DR-68 of `doc/design_review.rst`), which adds stripes only past about 7.8 um.
