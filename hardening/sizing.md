# TILAT sizing

TILAT is the triple-interlocked latch of *An SEU-hardened latch with a triple-interlocked
structure*, section 2 (Triple-interlocked latch). Each of its three copies has an inverter
that drives nQi from Qi, a transmission gate that writes Di into Qi while CLKi is high, and
a guard-gate that holds Qi from the other two copies' nQ nodes. Guard-gate 2 drives Q1 from
nQ2 and nQ3, guard-gate 3 drives Q2 from nQ1 and nQ3, and guard-gate 1 drives Q3 from nQ1
and nQ2. Each guard-gate is a C-element of two series PMOS and two series NMOS.

The guard-gates drive no load. They only close the feedback loops, so you can make them
small and let a write overpower them, as section 4.2 (Area, power, and performance) of the
latch paper argues. The price, named in the same section, is a slower recovery of a struck
Q node, which this bench does not measure.

## Sizes

Every device has l = 0.13 um and ng = 1. The widths in `cells/TILAT/TILAT.sp` are these.

| devices | role | w (um) |
|---|---|---|
| XMPG1A/B, XMPG2A/B, XMPG3A/B | guard-gate PMOS | 0.30 |
| XMNG1A/B, XMNG2A/B, XMNG3A/B | guard-gate NMOS | 0.30 |
| XMPI1, XMPI2, XMPI3 | inverter PMOS | 0.54 |
| XMNI1, XMNI2, XMNI3 | inverter NMOS | 0.54 |
| XMPT1, XMPT2, XMPT3 | transmission gate PMOS | 1.38 |
| XMNT1, XMNT2, XMNT3 | transmission gate NMOS | 0.54 |

The guard-gates are at 0.30 um, the narrowest device that holds a contact and its
enclosure. Writing 1 is the hard direction. The guard-gate fights it with two NMOS in
series, while the new value reaches Q through two PMOS in series, the pull-up of the gate
that drives D and the PMOS of the transmission gate. Near the top rail the transmission
gate's NMOS is off, so only its PMOS sets how close Q gets, and that PMOS is at 1.38 um,
the largest the template allows. Writing 0 has room to spare, so the transmission gate's
NMOS stays at 0.54 um and loads the clock lightly. The inverters have a PMOS no wider than
their NMOS. That puts their switching point below VDD/2, so nQ falls early in a write of
1, and keeps the gate load on Q small.

Drive each D pin from a gate of its own, at least as strong as INV_X1 (the sizes of the
kit's sg13g2_inv_1). Never tie D1, D2 and D3 to one net. A strike on such a net while the
latch holds drives it past a rail, opens all three transmission gates and upsets TILAT,
and one gate on all three pins fails to write 1 at ss, 1.08 V, -40 C. A gate with series
PMOS, such as a two-input NOR, writes 1 more weakly than the bench assumes.

## Criterion

Both parts are measured on the schematic at the slow corner, `mos_ss` of the kit's
cornerMOSlv.lib at 1.08 V and 125 C, under these conditions.

| item | condition |
|---|---|
| D1, D2, D3 | each from its own INV_X1 |
| CLK1, CLK2, CLK3 | ideal ramps of 100 ps from rail to rail |
| CLKN1, CLKN2, CLKN3 | each CLKi through its own INV_X1 |
| load | the input of one INV_X1 on each Q pin |

**Normal write.** All three clocks rise together with D opposite the stored value. The
write time runs from CLK crossing VDD/2 to the last of Q1, Q2, Q3, nQ1, nQ2 and nQ3
entering the 10 % band of its new rail. It must not exceed the time that the kit's
sg13g2_dlhq_1, the cell TILAT stands in for, takes to bring its Q into the same band in
the same run, with the same D driver, clock and load. A block timed around the kit's latch
then needs no slower clock for TILAT.

**Lone write.** Copy 1's transmission gate opens with D opposite the stored value while
copies 2 and 3 hold. Guard-gate 2 then fights Q1 at full strength, because nQ2 and nQ3
keep the old value. This is the worst case that skew between the three clock trees can
produce. At the end of a 2 ns window Q1 must lie within 25 % of VDD of its new rail (above
75 % of VDD when writing 1, below 25 % when writing 0), nQ1 within 10 % of its new rail,
and Q1 must have moved by less than 1 % of VDD over the window's last nanosecond. Copy 1
counts as written once nQ1 has switched, since guard-gates 1 and 3 then see the new nQ1,
let go of Q2 and Q3, and those copies write without a fight when their clocks arrive. The
bar on Q1 itself leaves room between Q1 and the switching point of the gates that read it.
A tighter bar of 15 % is out of reach. With INV_X1 driving D, the fight settles Q1 at
84.7 % of VDD (see Results) with the transmission gate's PMOS already at the template's
largest width and the guard-gates at the smallest.

## Running the bench

With `PDK_ROOT` set, run this from the repository root.

```
tclsh benches/tilat_write.tcl
```

The bench writes its deck to `build/bench/tilat_write.sp` and runs ngspice once, keeping
ngspice's output in `build/bench/tilat_write.log`. It prints each figure as a `name = number`
line, each margin the same way, and a last line of PASS or FAIL. It exits non-zero when
ngspice fails, when a measure of the netlist is missing, when copy 1 did not start a lone
write from the old value, and when any margin is negative.

The same run holds two copies of the netlist with all twelve guard-gate devices at 0.45 um
and at 0.60 um. Only the netlist is judged. A copy that never finishes a write is named
and left out of the figures.

## Results

Every figure here comes from one run of `tclsh benches/tilat_write.tcl` at ss on
2026-12-22 at 21:01 UTC, with ngspice-45 and the sizes above. ngspice took 4.7 s.

| figure | bar | measured | margin |
|---|---|---|---|
| normal write of 1 | sg13g2_dlhq_1, 300.0 ps | 275.1 ps | 24.9 ps |
| normal write of 0 | sg13g2_dlhq_1, 296.5 ps | 220.0 ps | 76.4 ps |
| Q1 after a lone write of 1 | at least 75 % of VDD | 84.7 % | 9.7 points |
| Q1 after a lone write of 0 | at most 25 % of VDD | 6.0 % | 19.0 points |
| nQ1 after the lone writes of 1 and 0 | within 10 % of its rail | 0.0 % and 100.0 % | 10.0 points |
| Q1 drift over the last nanosecond | at most 1 % of VDD | 0.0 % | 1.0 point |

The guard-gate copies in the same run show why the guard-gates stay at the smallest width.

| guard-gate w (um) | write of 1 | write of 0 | Q1, lone write of 1 | Q1, lone write of 0 | nQ1, lone write of 1 |
|---|---|---|---|---|---|
| 0.30 (netlist) | 275.1 ps | 220.0 ps | 84.7 % | 6.0 % | 0.0 % |
| 0.45 | 363.3 ps | 266.5 ps | 73.9 % | 9.4 % | 0.0 % |
| 0.60 | 577.6 ps | 321.5 ps | 52.6 % | 13.4 % | 19.8 % |

At 0.45 um the normal write of 1 is slower than sg13g2_dlhq_1 and the lone write of 1
misses its bar. At 0.60 um inverter 1 no longer switches fully in a lone write of 1, and
Q1 is still moving at the end of the window (1.3 % of VDD over the last nanosecond).

## Limits

The bench runs the schematic. The wiring of a built TILAT adds capacitance to every Q and
nQ node and slows both writes, so check the 24.9 ps margin of the write of 1 again on the
extracted cell.

Only the slow corner is run. The fight of a lone write of 1 is NMOS against PMOS, so a
corner with fast NMOS and slow PMOS can leave less margin than ss, and this bench does not
show it.

The Q pins are the storage nodes in this netlist, so a load heavier than one INV_X1 input
slows the write (DR-19 in `doc/design_review.rst`).
