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
islands of neighbouring slices at least the separation apart, and a vertical tie stripe
stands midway between them. The stripes at the cell's sides and between the slices join
the inner and outer tie bands, so each copy's NMOS sits in a closed p+ ring and its PMOS in
a closed n+ ring. Devices that belong to no copy form one more slice, held the same
distance from the copies. A net that reaches more than one slice may cross between them on
Metal1 or on Metal3, never on horizontal Metal2, which stays inside its slice.

Each slice may shift by up to one Metal2 pitch to put its pins on tracks, so the islands
of neighbouring slices can end up to 0.48 um farther apart than the separation.

## How it is measured

`checks/spacing/spacing.py` reads the GDS that Magic writes and the cell's groups file, and
nothing from the synthesiser. It finds the diffusion islands, gates and nets from the kit's
layers and labels, takes each island that holds a drain of a labelled group net as that
net's copy, and prints the least distance between islands of different copies
(`CELL_min_sep_um`), the islands shared by two copies (`shared_islands`) and the same-type
pairs with no tie stripe between them (`unguarded_pairs`). The sign-off runs it as the
bench `spacing` and judges the figures by the rows `separation_CELL`, `shared_islands` and
`unguarded_pairs`.

| case | separation asked | least distance | shared islands | unguarded pairs | run |
|---|---|---|---|---|---|
| DUO, two inverters | 2.0 um | 2.025 um | 0 | 0 | `tests/synth.test`, test `synth-copies-duo-spacing`, run of 2026-12-22 |
| DUO, two inverters | 3.0 um | 3.375 um | 0 | 0 | `tests/synth.test`, test `synth-copies-wider`, run of 2026-12-22 |
| TILAT | 2.0 um | 2.070 um | 0 | 0 | sign-off bench `spacing` in `.ci/run` on a clean clone of commit 3ec9430, 2026-12-23 |

In TILAT the nearest pair is a PMOS island of Q2 and one of Q3.
