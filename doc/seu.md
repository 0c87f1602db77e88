# Single-event upsets

TILAT holds its state when a particle strike deposits charge at any one of its six storage
nodes. The struck node may flip, but the guard-gates that read it stop driving while their
two inputs disagree, so the flip reaches no second copy. Once the collected current has
died away, the struck copy is driven back, Q_i by the guard-gate that reads the two
untouched copies and nQ_i by its inverter (latch paper, sections 2 and 3.3). The kit's latch `sg13g2_dlhq_1` has no such path back, and a
strike that flips one of its two storage nodes changes the stored bit.

The figures below come from the sign-off's two benches, `tilat_strike` and `tilat_qcrit`,
on the extracted TILAT at the two corners of the specification:

| corner | process | VDD | temperature |
|---|---|---|---|
| tt | tt | 1.2 V | 25 C |
| ss | ss | 1.08 V | 125 C |

## Strike model

The collected current is the double exponential of the latch paper (section 3.1,
SEU-injection method):

```
I(t) = Q / (tau_a - tau_b) * (exp(-t / tau_a) - exp(-t / tau_b)),  tau_a = 200 ps, tau_b = 50 ps
```

A node at 1 is pulled toward 0, as charge collected by an NMOS drain would pull it, and a
node at 0 toward 1, as a PMOS drain would. The benches copy the cell's subcircuit out of
the netlist that the sign-off simulates, add the source and a 0 V sense source to the
struck net of the copy, and place that copy. The integral of the sensed current is
compared with Q on every run.

Each run writes the latch, then strikes it while it holds:

| time | event |
|---|---|
| 0 | clocks open (CLKi high, CLKNi low), every D at the value to be stored |
| 0.5 ns | clocks close, with 50 ps edges |
| 1.0 ns | every D turns to the opposite value |
| 1.5 ns | strike |
| 1.5 ns + 200 ps ln(Q / (150 ps x 1 uA)) + 1 ns | observation |

The observation time grows with Q because the pulse's tail holds a struck node for about a
nanosecond. It lies 2.52 ns after the strike at 300 fC and 2.98 ns after it at 3 pC. A
strike has flipped its node when the node passed VDD/2 in the struck direction. It has
recovered when all six storage nodes are within 10 % of VDD of their stored rails at the
observation time. A run in which a node is off its rail before the strike stops the bench
with an error.

## Strikes of 300 fC

`tilat_strike` strikes 300 fC, the latch paper's reference charge, at Q1 to Q3 and nQ1 to
nQ3 in both stored states, 12 strikes in one ngspice session a corner. The figures are from
the sign-off run `signoff run signoff/polyguard.toml --only spec,faults` on commit a5e25b7.

| figure | tt | ss | bar |
|---|---|---|---|
| `unrecovered` | 0 | 0 | 0 |
| `unflipped` | 0 | 0 | 0 |
| `charge_error_pct` | 0.0023 % | 0.0023 % | 1 % |

Every strike flips its node and every strike recovers. The time the struck node spends past
VDD/2 is the floating window of the guard-gates that read it:

| node | stored 0, tt | stored 1, tt | stored 0, ss | stored 1, ss |
|---|---|---|---|---|
| Q1 | 936 ps | 1203 ps | 1180 ps | 1494 ps |
| Q2 | 978 ps | 1273 ps | 1245 ps | 1604 ps |
| Q3 | 941 ps | 1212 ps | 1188 ps | 1509 ps |
| nQ1 | 769 ps | 611 ps | 959 ps | 802 ps |
| nQ2 | 780 ps | 639 ps | 976 ps | 837 ps |
| nQ3 | 776 ps | 619 ps | 970 ps | 813 ps |

The Q nodes stay flipped longest, since only a guard-gate of 0.30 um devices drives them
back.

## Critical charge

`tilat_qcrit` first strikes every node and state at the bound of 3 pC. Where nothing
upsets, it reports `qupset` as 3000 fC with `qupset_found = 0` and skips that search.
It then bisects on a log scale, to 5 %, for qflip, the least charge that drives the struck
node past VDD/2. The upset search, where one is needed, starts from the lower end of the
flip search. Each value below is the upper end of its last bracket. The figures are from
the same sign-off run on commit a5e25b7.

| node | qflip, stored 0, tt | qflip, stored 1, tt | qflip, stored 0, ss | qflip, stored 1, ss |
|---|---|---|---|---|
| Q1 | 23.5 fC | 14.7 fC | 14.7 fC | 10.1 fC |
| Q2 | 25.9 fC | 16.2 fC | 16.2 fC | 11.5 fC |
| Q3 | 24.3 fC | 14.7 fC | 15.2 fC | 10.1 fC |
| nQ1 | 38.8 fC | 70.3 fC | 25.1 fC | 41.3 fC |
| nQ2 | 38.8 fC | 72.6 fC | 25.1 fC | 42.6 fC |
| nQ3 | 38.8 fC | 70.3 fC | 25.1 fC | 41.3 fC |

No strike up to the bound upsets TILAT at either corner, so `qupset_min_fc` is 3000 with
`qupset_found = 0`. The 300 fC reference lies far above every qflip, and the locked row
`tilat_qflip` (at least 300 fC, a stretch row that gates nothing) is missed with 10.1 fC at
ss. The hardening does not lie in a high flip charge but in the path back.

## Against sg13g2_dlhq_1

The same strike and search code was run on the kit's `sg13g2_dlhq_1` netlist, striking its
storage nodes `qint` (which holds D) and `qint_b`. The figures come from
`tclsh benches/tilat_qcrit.tcl --cell sg13g2_dlhq_1 --corner CORNER` and
`tclsh benches/tilat_strike.tcl --cell sg13g2_dlhq_1 --corner CORNER` on commit a5e25b7.
The kit's netlist carries its diffusion areas but no wiring capacitance, while TILAT's is
extracted from its layout, so the kit latch's charges would rise somewhat after extraction.

| node | qflip / qupset, stored 0, tt | stored 1, tt | stored 0, ss | stored 1, ss |
|---|---|---|---|---|
| qint | 30.2 / 30.4 fC | 17.2 / 17.4 fC | 17.8 / 18.7 fC | 11.1 / 11.8 fC |
| qint_b | 72.6 / 81.4 fC | 99.2 / 101.5 fC | 45.4 / 57.3 fC | 56.5 / 64.0 fC |

Every 300 fC strike upsets the kit latch at both corners (`unrecovered = 4` of 4). Its
upset charge lies at most 26 % above its flip charge, and its least upset charge is 11.8 fC
at ss, against no upset of TILAT up to 3 pC.

## Limits of the study

- Only one node is struck at a time. Charge that reaches drains of two copies is what the
  separation rule in `hardening/separation.md` is for.
- D and the clock pins are driven by ideal sources and the Q pins are unloaded. Strikes on
  clock buffers and output drivers belong to TIDFF's bench. Each D pin has a source of its
  own. A strike on one net that feeds all three D pins upsets TILAT (see TILAT sizing).
- The planted fault `tilat_guard_reads_nq1_twice` makes guard-gate 1 read nQ1 on both
  inputs. In the same sign-off run it leaves the four strikes at Q1 and nQ1 unrecovered at
  both corners, and the sign-off's `faults` check requires `spec:tilat_recovery` to fail.

## Running the benches

The sign-off runs both benches at both corners. To run them by hand, name a corner and a
netlist that holds TILAT, or a kit cell:

```
tclsh benches/tilat_strike.tcl --corner ss --netlist cells/TILAT/TILAT.sp
tclsh benches/tilat_qcrit.tcl --cell sg13g2_dlhq_1 --corner tt
```

`tilat_strike` takes about 4 s a corner and `tilat_qcrit` about 30 s (nine ngspice sessions
of 12 strikes). Decks and logs are written to `build/bench/` by hand and to
`build/signoff/polyguard/spec/` under the sign-off.
