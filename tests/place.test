# Placement tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
foreach part {rules template netlist place} {
    source [file join $root synth $part.tcl]
}
set kit ihp-sg13g2
rules::load_tech [file join $env(PDK_ROOT) $kit libs.tech magic $kit.tech]
template::load [file join $root template polyguard.tmpl]
place::make_frame [file join $env(PDK_ROOT) $kit [template::get tech_lef]]

proc devices_of {path} {
    return [dict get [netlist::read $path [rules::get Gat.a]] devices]
}

proc device {type name d g s w {ng 1}} {
    return [dict create name $name type $type d $d g $g s $s b [expr {$type eq "n" ? "VSS" : "VDD"}] \
        w $w l 0.13 ng $ng]
}

# Nets along a chain of fingers
proc nets {chain} {
    set result [lindex $chain 0 1]
    foreach item $chain {
        lappend result [lindex $item 2]
    }
    return $result
}

# Fingers
test place-fingers {four fingers share the width and alternate source and drain} -body {
    set chain [place::fingers [device n XMN Y A VSS 2.96 4] 0]
    list [llength $chain] [dict get [lindex $chain 0 0] w] [nets $chain]
} -result {4 0.74 {VSS Y VSS Y VSS}}

test place-fingers-flip {a turned chain runs the other way} -body {
    nets [place::fingers [device n XMN Y A VSS 2.22 3] 1]
} -result {Y VSS Y VSS}

test place-fingers-off-grid {a finger width off the grid is refused} -body {
    place::fingers [device n XMN Y A VSS 1.0 3] 0
} -returnCodes error -match glob -result {device XMN: w/ng = 0.333333 um is off the 0.005 um grid}

test place-flips-even {an even chain with equal ends has one orientation} -body {
    list [place::flips [device n XMN Y A VSS 1.48 2]] [place::flips [device n XMN Y A VSS 0.74 1]]
} -result {0 {0 1}}

# Units
test place-units-gate {NMOS and PMOS on one gate share a unit, in the order of their names} -body {
    set units [place::units [devices_of [file join $root cells GG2 GG2.sp]]]
    lmap unit $units {list [dict get [lindex $unit 0] name] [dict get [lindex $unit 1] name]}
} -result {{XMN1 XMP1} {XMN2 XMP2}}

test place-units-diffusion {a transmission gate pairs by its diffusion nets} -body {
    set units [place::units [list [device n XN Q CLK D 0.74] [device p XP D CLKN Q 1.12]]]
    lmap unit $units {list [dict get [lindex $unit 0] name] [dict get [lindex $unit 1] name]}
} -result {{XN XP}}

test place-units-diffusion-first {a transmission gate pairs by diffusion before a gate match} -body {
    set units [place::units [list [device n XNM Q CLKN D 0.74] [device p XPS Y CLKN Z 1.12] \
        [device p XPM D CLK Q 1.12]]]
    lmap unit $units {list [expr {[lindex $unit 0] eq {} ? "-" : [dict get [lindex $unit 0] name]}] \
        [expr {[lindex $unit 1] eq {} ? "-" : [dict get [lindex $unit 1] name]}]}
} -result {{XNM XPM} {- XPS}}

test place-units-alone {devices with no partner stand alone} -body {
    set units [place::units [list [device n XN Q A D 0.74] [device p XP Q B VDD 1.12 2]]]
    lmap unit $units {list [expr {[lindex $unit 0] eq {} ? "-" : [dict get [lindex $unit 0] name]}] \
        [expr {[lindex $unit 1] eq {} ? "-" : [dict get [lindex $unit 1] name]}]}
} -result {{XN -} {- XP}}

test place-counts-fingers {terminal counts go finger by finger} -body {
    set counts [place::terminal_counts [list [device n XMN Y A VSS 1.48 2]] {A Y}]
    list [dict get $counts VSS] [dict get $counts Y] [dict get $counts A]
} -result {2 3 3}

# The search
test place-search-bounded {the 24-device case is ordered within the stated count} -body {
    set devices [devices_of [file join $root tests cases groups tilat.sp]]
    set counts [place::terminal_counts $devices {}]
    set placement [place::arrange [place::units $devices] $counts 0]
    puts "place.test: 24 devices, [dict get $placement tried] scored orders of [dict get $placement limit]"
    list [llength $devices] [expr {[dict get $placement tried] > 0}] \
        [expr {[dict get $placement tried] <= $place::order_limit}] [dict get $placement limit]
} -result [list 24 1 1 $place::order_limit]

test place-search-count-every {a small cell scores every order} -body {
    set devices [devices_of [file join $root cells GG2 GG2.sp]]
    set placement [place::arrange [place::units $devices] [place::terminal_counts $devices {A B Y VDD VSS}] 0]
    dict get $placement tried
} -result 32

test place-search-limit {a search that needs more orders than the limit stops with the count} -setup {
    set saved $place::order_limit
    set place::order_limit 10
} -body {
    set devices [devices_of [file join $root tests cases groups tilat.sp]]
    place::arrange [place::units $devices] [place::terminal_counts $devices {}] 0
} -cleanup {
    set place::order_limit $saved
} -returnCodes error -result {placement: 12 units need more than 10 scored orders}

# An inverter and a second inverter whose input is the first one's output: the
# search keeps the same best score, and a worse second, whichever unit comes first
proc best_order {devices} {
    set counts [place::terminal_counts $devices {A Y VDD VSS}]
    set placement [place::arrange [place::units $devices] $counts 0]
    lassign [dict get $placement orders] best second
    return [list [format %.3f [dict get $best score]] [dict get $best breaks] \
        [expr {[dict get $second score] > [dict get $best score]}]]
}
set first [list [device n XN1 X A VSS 0.74] [device p XP1 X A VDD 1.12]]
set second [list [device n XN2 Y X VSS 0.74] [device p XP2 Y X VDD 1.12]]

test place-search-both-orders {the better of two unequal orders is kept in both input orders} -body {
    set given [best_order [concat $first $second]]
    set reversed [best_order [concat $second $first]]
    list [expr {$given eq $reversed}] [lindex $given 2]
} -result {1 1}

# The same devices in another order of lines give the same columns
proc columns_by_name {devices} {
    set counts [place::terminal_counts $devices {D GATE Q VDD VSS}]
    set best [lindex [dict get [place::arrange [place::units $devices] $counts 1] orders] 0]
    set result {}
    foreach column [dict get $best arrangement] xs [dict get $best xs] {
        lappend result [lmap item $column {expr {$item eq {} ? "-" : [dict get [lindex $item 0] name]}}] $xs
    }
    return $result
}

test place-line-order {DLATCH's devices in reversed and shuffled line order place alike} -body {
    set devices [devices_of [file join $root tests cases synth DLATCH DLATCH.sp]]
    set shuffled {}
    foreach k {7 2 11 0 5 9 3 10 1 6 4 8} {
        lappend shuffled [lindex $devices $k]
    }
    set given [columns_by_name $devices]
    list [expr {[columns_by_name [lreverse $devices]] eq $given}] [expr {[columns_by_name $shuffled] eq $given}]
} -result {1 1}

# Net spans of an order: the distance from each signal net's leftmost column to
# its rightmost, worked out here from the columns, for both orders of two inverters
proc spans_by_hand {columns} {
    set positions [dict create]
    foreach column $columns {
        lassign $column kind net x
        if {![place::is_supply $net]} {
            dict lappend positions $net $x
        }
    }
    set total 0.0
    dict for {net xs} $positions {
        set sorted [lsort -real $xs]
        set total [expr {$total + [lindex $sorted end] - [lindex $sorted 0]}]
    }
    return $total
}

test place-score-span {the span term adds each net's extent, with the units in either order} -body {
    set devices [concat $first $second]
    set counts [place::terminal_counts $devices {A Y VDD VSS}]
    set units [place::units $devices]
    lmap choice {{{0 0 0} {1 0 0}} {{1 0 0} {0 0 0}}} {
        set arrangement [place::columns_of $units $choice]
        lassign [place::measure $arrangement $counts 0] xs nodes
        set hand [spans_by_hand [place::net_columns $arrangement $xs $nodes 0]]
        set span [lindex [place::score $units $choice $counts 0] 3]
        list [expr {$hand > 0}] [expr {abs($span - $hand) < 1e-9}]
    }
} -result {{1 1} {1 1}}

# Grown sites: one site more in a gap moves every column right of it
test place-widen {a site in gap 1 moves the columns right of it by one site} -body {
    place::widen [list 0.0 0.5 1.0 1.5] {1}
} -result [list 0.0 0.5 [expr {1.0 + [place::get site]}] [expr {1.5 + [place::get site]}]]

test place-widen-twice {two sites in one gap move the columns right of it by two} -body {
    lmap x [place::widen [list 0.0 0.5] {0 0}] {format %.3f $x}
} -result [list 0.000 [format %.3f [expr {0.5 + 2 * [place::get site]}]]]

set columns {{0.0 1.0 2.0 3.0 4.0}}

test place-crowded-one-gap {the gap that holds the conflicts is the one that grows} -body {
    place::crowded_gap [list $columns] {2.2 2.5 2.8 0.5}
} -result {0 2 3}

test place-crowded-mirrored {the mirrored case grows the mirrored gap} -body {
    place::crowded_gap [list $columns] [lmap x {2.2 2.5 2.8 0.5} {expr {4.0 - $x}}]
} -result {0 1 3}

test place-crowded-column {a conflict on a column counts in both gaps beside it} -body {
    list [place::crowded_gap [list $columns] {1.0 0.5 3.5}] [place::crowded_gap [list $columns] {1.0 1.5 3.5}]
} -result {{0 0 2} {0 1 2}}

test place-crowded-outside {a conflict past the last column counts in the last gap} -body {
    place::crowded_gap [list $columns] {0.5 4.4 4.6}
} -result {0 3 2}

test place-crowded-tie {of gaps with equal counts the leftmost grows} -body {
    list [place::crowded_gap [list $columns] {3.5 0.5}] [place::crowded_gap [list $columns] {0.5 3.5}]
} -result {{0 0 1} {0 0 1}}

test place-crowded-copies {conflicts in one copy's gap grow that gap in every copy} -body {
    set copies [list {0.0 1.0 2.0} {5.0 6.0 7.0}]
    list [place::crowded_gap [list $copies] {6.5 6.7}] [place::crowded_gap [list $copies] {0.5 6.5 6.7 1.5}]
} -result {{0 1 2} {0 1 3}}

test place-crowded-sets {the slice of devices in no copy grows on its own} -body {
    set copies [list {0.0 1.0 2.0} {5.0 6.0 7.0}]
    place::crowded_gap [list $copies {{10.0 11.0 12.0}}] {0.5 11.5 11.6}
} -result {1 1 2}

test place-crowded-none {a slice of one column has no gap} -body {
    place::crowded_gap {{{1.0}}} {1.0}
} -result {}

test place-crowded-copies-alike {a conflict as far from the same gap of two copies counts once} -body {
    place::crowded_gap [list {{0.0 1.0} {4.0 5.0}}] {2.5 4.5}
} -result {0 0 2}

test place-crowded-set-first {of equal counts the first set grows, whatever its gap} -body {
    set sets [list {{0.0 1.0 2.0}} {{10.0 11.0 12.0}}]
    list [place::crowded_gap $sets {1.5 10.5}] [place::crowded_gap $sets {10.5 1.5}]
} -result {{0 1 1} {0 1 1}}

# The grown gaps of an order after a failed route
test place-grow-offset {conflicts in cell x are taken relative to the devices' shift} -body {
    place::grow {{}} {} {{0.0 1.0 2.0 3.0}} 0.5 {2.0 2.2}
} -result {1 {} 1 2}

test place-grow-copies {a gap of one copy grows in every copy, and not in the other slice} -body {
    place::grow {{} {} {}} {{copy latch} {copy latch} rest} {{0.0 1.0 2.0} {5.0 6.0 7.0} {10.0 11.0 12.0}} 0.0 {6.5 6.6}
} -result {{1 1 {}} { of every copy} 1 2}

test place-grow-rest {a gap of the slice of devices in no copy grows there alone} -body {
    place::grow {{0} {0} {}} {{copy latch} {copy latch} rest} {{0.0 1.0 2.0} {5.0 6.0 7.0} {10.0 11.0 12.0}} 0.0 {10.5}
} -result {{0 0 0} { of the slice of devices in no copy} 0 1}

test place-grow-groups {copies of one group grow without the copies of another} -body {
    set kinds {{copy out} {copy gate} {copy out} {copy gate}}
    set slices {{0.0 1.0 2.0} {4.0 5.0 6.0} {8.0 9.0 10.0} {12.0 13.0 14.0}}
    list [lindex [place::grow {{} {} {} {}} $kinds $slices 0.0 {4.5 12.2}] 0] \
        [lindex [place::grow {{} {} {} {}} $kinds $slices 0.0 {8.5 9.5 1.5}] 0]
} -result {{{} 0 {} 0} {1 {} 1 {}}}

test place-grow-none {a slice of one column has no gap to grow} -body {
    place::grow {{}} {} {{1.0}} 0.0 {1.0}
} -result {}

# Two copies of two inverters, drawn with and without a site in their first gap
proc copy_devices {suffix} {
    return [list [device n XN1$suffix X$suffix A$suffix VSS 0.74] [device p XP1$suffix X$suffix A$suffix VDD 1.12] \
        [device n XN2$suffix Y$suffix X$suffix VSS 0.74] [device p XP2$suffix Y$suffix X$suffix VDD 1.12]]
}
proc copies_order {} {
    set slices {}
    foreach suffix {1 2} {
        set devices [copy_devices $suffix]
        set counts [place::terminal_counts $devices {}]
        lappend slices [lindex [dict get [place::arrange [place::units $devices] $counts 0 1] orders] 0]
    }
    return [dict create slices $slices score 0.0 breaks 0]
}

test place-draw-order-grown {a grown gap widens that gap of every copy by one site} -body {
    set order [copies_order]
    set margin [place::margins hardened]
    set plain [dict get [place::draw_order $order {{} {}} 0 $margin 2.0 {} hardened 0 {}] columns_of]
    set grown [dict get [place::draw_order $order {{0} {0}} 0 $margin 2.0 {} hardened 0 {}] columns_of]
    lmap before $plain after $grown {
        format %.3f [expr {([lindex $after 1] - [lindex $after 0]) - ([lindex $before 1] - [lindex $before 0])}]
    }
} -result [list [format %.3f [place::get site]] [format %.3f [place::get site]]]

test place-no-devices {a slice with nothing to place is an error} -body {
    place::arrange {} {} 0
} -returnCodes error -result {no devices to place}

test place-offset-narrow {devices wider than the cell between its margins are an error} -body {
    set devices $first
    set counts [place::terminal_counts $devices {A X VDD VSS}]
    set order [lindex [dict get [place::arrange [place::units $devices] $counts 0] orders] 0]
    set arrangement [dict get $order arrangement]
    set xs [dict get $order xs]
    set nodes [dict get $order nodes]
    lassign [place::extent $arrangement $xs $nodes] low high
    place::offset $arrangement $xs $nodes 0 $low $high [place::get core_margin] [place::get site] {A X}
} -returnCodes error -match glob -result {devices * um wide do not fit a cell of 0.48 um}

proc side_stripes {width} {
    set offset [place::get stripe_offset]
    list $offset [expr {$width - $offset - [place::get stripe_width]}]
}

# Ring reach of a 2.88 um hardened cell, worked by hand from the kit's frame:
# stripes end 0.185 + 0.30 = 0.485 um in, the first band contact at 0.24 um lies
# outside them, the band middle is 1.44 - 0.485 = 0.955 um along, and the way
# up to the p band is 2.28 - 0.08 = 2.20 um, down to the n band 5.46 - 0.08 - 2.76 = 2.62 um
test place-ring-reach {the ring reach takes the longer way, down to the n band} -body {
    format %.3f [lindex [place::ring_reach 2.88 [side_stripes 2.88]] 0]
} -result 3.575

test place-ring-reach-up {with the n band raised above the p band's way, the way up counts} -setup {
    set saved $place::frame
    dict set place::frame nband {3.30 3.60}
} -body {
    format %.3f [lindex [place::ring_reach 2.88 [side_stripes 2.88]] 0]
} -cleanup {
    set place::frame $saved
} -result 3.155

test place-band-contacts-site {band contacts one a site with the kit's Cnt.b} -body {
    place::band_contacts 0.96
} -result {0.24 0.72}

# With a contact spacing of 0.33 um the pitch is 0.49 um, past the 0.48 um site
foreach {width expected} {2.88 {0.46 0.95 1.44 1.93 2.42} 0.96 0.48 0.48 {}} {
    test place-band-contacts-$width "band contacts of a $width um cell spread by a wider Cnt.b" -setup {
        set saved $place::frame
        dict set place::frame contact_space 0.33
    } -body {
        lmap x [place::band_contacts $width] {format %.2f $x}
    } -cleanup {
        set place::frame $saved
    } -result $expected
}

test place-pick-first-lower {pick takes the lower score given first} -body {
    place::pick {{1.0 low} {2.0 high}}
} -result {1.0 low}

test place-pick-second-lower {pick takes the lower score given second} -body {
    place::pick {{2.0 high} {1.0 low}}
} -result {1.0 low}

test place-pick-equal {of equal scores pick keeps the first} -body {
    place::pick {{1.0 first} {1.0 second}}
} -result {1.0 first}

test place-score-lone-row {an order whose first units have no PMOS scores} -body {
    set units [place::units [list [device n XN1 X A VSS 0.74] [device n XN2 Y B VSS 1.48 2] \
        [device p XP2 Y B VDD 1.12]]]
    llength [place::score $units {{0 0 0}} [place::terminal_counts {} {}] 1]
} -result 4

test place-crossings-nested {a net that joins both rows inside another's span is one crossing} -body {
    set devices [list [device n XN1 X A VSS 0.74] [device p XP1 X A VDD 1.12] \
        [device n XN2 Y X VSS 0.74] [device p XP2 Y X VDD 1.12]]
    set counts [place::terminal_counts $devices {A Y VDD VSS}]
    set units [place::units $devices]
    set shared [place::columns_of $units {{0 1 1} {1 0 0}}]
    set apart [place::columns_of $units {{0 0 0} {1 0 0}}]
    lmap arrangement [list $shared $apart] {
        lassign [place::measure $arrangement $counts 0] xs nodes
        place::crossings [place::net_columns $arrangement $xs $nodes 0]
    }
} -result {1 0}

# Straps: the supply contact nearest a side, wherever it stands in the list
proc straps {terminals width} {
    set place::shapes {}
    place::metal $terminals $width 1
    set result {}
    foreach shape $place::shapes {
        if {[lindex $shape 0] eq "psc"} {
            lappend result [format %.3f [expr {([lindex $shape 1] + [lindex $shape 3]) / 2}]]
        }
    }
    return $result
}

test place-strap-left {the strap goes to the contact nearer the left side} -body {
    straps {{diff VSS 0 0.33 0.6 1.1} {diff VSS 0 3.45 0.6 1.1}} 3.84
} -result 0.330

test place-strap-right {the strap goes to the contact nearer the right side} -body {
    straps {{diff VSS 0 3.51 0.6 1.1} {diff VSS 0 0.39 0.6 1.1}} 3.84
} -result 3.510

test place-strap-lu {a band longer than LU.d from its strap gets a second strap} -body {
    set far [expr {0.33 + [rules::get LU.d] + 0.5}]
    straps [list {diff VSS 0 0.33 0.6 1.1} [list diff VSS 0 $far 0.6 1.1]] [expr {$far + 0.5}]
} -result [list 0.330 [format %.3f [expr {0.33 + [rules::get LU.d] + 0.5}]]]

# Band points past LU.d from every strap
test place-band-gap-covered {straps LU.d apart from each other and the ends leave no gap} -body {
    set reach [rules::get LU.d]
    list [place::band_gap [list $reach [expr {3 * $reach}]] [expr {4 * $reach}] $reach] \
        [place::band_gap [list [expr {3 * $reach}] $reach] [expr {4 * $reach}] $reach]
} -result {{} {}}

test place-band-gap-between {straps one grid step more than twice LU.d apart leave the middle open} -body {
    set reach [rules::get LU.d]
    set grid [place::get grid]
    set right [expr {3 * $reach + $grid}]
    list [place::band_gap [list $reach $right] [expr {$right + $reach}] $reach] \
        [place::band_gap [list $right $reach] [expr {$right + $reach}] $reach]
} -result [list [expr {2 * [rules::get LU.d]}] [expr {2 * [rules::get LU.d]}]]

test place-band-gap-ends {a strap one grid step past LU.d from an end leaves that end open} -body {
    set reach [rules::get LU.d]
    set grid [place::get grid]
    list [place::band_gap [list [expr {$reach + $grid}]] [expr {2 * $reach}] $reach] \
        [format %.3f [place::band_gap [list 0.5] [expr {0.5 + $reach + $grid}] $reach]]
} -result [list 0.0 [format %.3f [expr {0.5 + [rules::get LU.d]}]]]

test place-strap-middle {a band whose end straps lie more than twice LU.d apart gets one between} -body {
    set reach [rules::get LU.d]
    set right [expr {0.33 + 2 * $reach + 1.0}]
    set middle [expr {0.33 + $reach}]
    straps [list {diff VSS 0 0.33 0.6 1.1} [list diff VSS 0 $middle 0.6 1.1] [list diff VSS 0 $right 0.6 1.1]] \
        [expr {$right + 0.33}]
} -result [list 0.330 [format %.3f [expr {0.33 + [rules::get LU.d]}]] \
    [format %.3f [expr {0.33 + 2 * [rules::get LU.d] + 1.0}]]]

test place-strap-reach-at {one VSS contact exactly LU.d from the far end of its band needs no other} -body {
    set reach [rules::get LU.d]
    straps {{diff VSS 0 0.45 0.6 1.1}} [expr {0.45 + $reach}]
} -result 0.450

test place-strap-reach-past {a band one grid step past LU.d from its only VSS contact stops naming LU.d} -body {
    set reach [rules::get LU.d]
    straps {{diff VSS 0 0.45 0.6 1.1}} [expr {0.45 + $reach + [place::get grid]}]
} -returnCodes error -match glob -result {rule LU.d: the VSS band of a core cell * um wide is further than * um from every VSS contact at *}

test place-supply-on-pmos {VSS on a PMOS diffusion is refused} -body {
    place::metal {{diff VSS 1 0.33 3.9 4.9}} 1.44 1
} -returnCodes error -result {net VSS reaches a PMOS diffusion; only NMOS sources may tie to VSS}

# Ring reach with an inner stripe
proc inner_stripes {width middle} {
    lassign [side_stripes $width] left right
    list $left $middle $right
}

# A 9.60 um hardened cell with its inner stripe centred at 4.65 um. The way down
# to the n band is 2.62 um, as above. The side stripes cover the band contacts at
# 0.24 and 9.36 um; the inner stripe, 4.65 to 4.95 um, stands 0.09 um from those at
# 4.56 and 5.04 um, 0.01 um past their half width. Both spans are 4.165 um (0.485
# to 4.65 and 4.95 to 9.115), so the reach is 2.62 + (0.01 + 4.165) / 2 = 4.7075 um.
# Compare it to four places, since at three the half would round by its binary value.
test place-ring-reach-inner {a centred inner stripe leaves two equal spans} -body {
    lassign [place::ring_reach 9.60 [inner_stripes 9.60 4.65]] reach from to
    list [format %.4f $reach] [format %.3f $from] [format %.3f $to]
} -result {4.7075 0.485 4.650}

# Moved 0.525 um off centre either way, the inner stripe leaves spans of 3.64 and
# 4.69 um and touches a band contact (4.08 or 5.52 um), so the longer span sets
# the reach: 2.62 + 4.69 / 2 = 4.965 um
foreach {side middle from to} {left 5.175 0.485 5.175 right 4.125 4.425 9.115} {
    test place-ring-reach-$side-longer "the longer $side span sets the ring reach" -body {
        lassign [place::ring_reach 9.60 [inner_stripes 9.60 $middle]] reach low high
        list [format %.4f $reach] [format %.3f $low] [format %.3f $high]
    } -result [list 4.9650 $from $to]
}

# Slices side by side
proc inverter_order {index w ng} {
    set devices [list [device n XN$index Y$index A$index VSS $w $ng] \
        [device p XP$index Y$index A$index VDD 1.12]]
    set counts [place::terminal_counts $devices {}]
    lindex [dict get [place::arrange [place::units $devices] $counts 0] orders] 0
}
set slices [list [inverter_order 1 0.74 1] [inverter_order 2 1.48 2] [inverter_order 3 0.54 1]]

# Each slice's own extent, moved as its first column moved in the composed cell
proc slice_extents {orders composed} {
    set xs [dict get $composed xs]
    set start 0
    set islands {}
    foreach order $orders {
        lassign [place::extent [dict get $order arrangement] [dict get $order xs] \
            [dict get $order nodes]] low high
        set shift [expr {[lindex $xs $start] - [lindex [dict get $order xs] 0]}]
        lappend islands [list [expr {$low + $shift}] [expr {$high + $shift}]]
        incr start [llength [dict get $order arrangement]]
    }
    return $islands
}

# Gap between neighbouring islands, and whether the stripe between them keeps
# to_stripe on both sides
proc slice_gaps {orders separation} {
    set composed [place::compose $orders [place::margins hardened] $separation {} 0]
    set islands [slice_extents $orders $composed]
    set clear [expr {[place::get to_stripe] - 1e-9}]
    set result {}
    foreach left [lrange $islands 0 end-1] right [lrange $islands 1 end] x0 [dict get $composed stripes] {
        set x1 [expr {$x0 + [place::get stripe_width]}]
        lappend result [format %.3f [expr {[lindex $right 0] - [lindex $left 1]}]] \
            [expr {$x0 - [lindex $left 1] >= $clear && [lindex $right 0] - $x1 >= $clear}]
    }
    return $result
}

test place-compose-separation {slices keep the separation with a clear stripe between} -body {
    slice_gaps $slices 1.0
} -result {1.000 1 1.000 1}

set stripe_need [format %.3f [expr {2 * [place::get to_stripe] + [place::get stripe_width]}]]
puts "place.test: a tie stripe between slices needs $stripe_need um"

test place-compose-stripe-need {a separation below the stripe's need gives way to it} -body {
    slice_gaps $slices 0.1
} -result [list $stripe_need 1 $stripe_need 1]

# Stripes inside each gap: the gap, how many, whether each keeps to_stripe from the
# islands and stripe_space from its neighbours, and whether the gap's middle lies inside
proc stripes_in_gaps {orders separation} {
    set composed [place::compose $orders [place::margins hardened] $separation {} 0]
    set islands [slice_extents $orders $composed]
    set width [place::get stripe_width]
    set result {}
    foreach left [lrange $islands 0 end-1] right [lrange $islands 1 end] meet [dict get $composed meets] {
        set from [lindex $left 1]
        set to [lindex $right 0]
        set inside [lsort -real [lmap x0 [dict get $composed stripes] {
            expr {$x0 > $from && $x0 < $to ? $x0 : [continue]}
        }]]
        set clear [expr {[lindex $inside 0] - $from >= [place::get to_stripe] - 1e-9
            && $to - [lindex $inside end] - $width >= [place::get to_stripe] - 1e-9}]
        foreach a [lrange $inside 0 end-1] b [lrange $inside 1 end] {
            set clear [expr {$clear && $b - $a - $width >= [place::get stripe_space] - 1e-9}]
        }
        lappend result [format %.3f [expr {$to - $from}]] [llength $inside] $clear \
            [expr {$meet > $from && $meet < $to}]
    }
    return $result
}

set pair_need [format %.3f [expr {2 * [place::get to_stripe] + 2 * [place::get stripe_width] + [place::get stripe_space]}]]
puts "place.test: two tie stripes in a gap need $pair_need um"

test place-compose-two-stripes {a gap that holds two stripes gets one beside each slice} -body {
    stripes_in_gaps $slices 3.0
} -result {3.000 2 1 1 3.000 2 1 1}

test place-compose-pair-need {a gap just short of two stripes' need gets one} -body {
    stripes_in_gaps $slices [expr {$pair_need - [place::get grid]}]
} -result [list [format %.3f [expr {$pair_need - [place::get grid]}]] 1 1 1 \
    [format %.3f [expr {$pair_need - [place::get grid]}]] 1 1 1]

test place-compose-pair-at-need {a gap of exactly two stripes' need gets two} -body {
    stripes_in_gaps $slices $pair_need
} -result [list $pair_need 2 1 1 $pair_need 2 1 1]

# The band between two stripes reaches a tie contact within max(up, down) plus half
# its length, so past about 7.8 um a gap needs a third stripe
test place-compose-wide-gap {a gap too wide for two stripes gets more, each clear} -body {
    set composed [place::compose $slices [place::margins hardened] 8.0 {} 0]
    set stripes [dict get $composed stripes]
    set reach [lindex [place::ring_reach [dict get $composed width] \
        [concat [place::get stripe_offset] $stripes [expr {[dict get $composed width] - [place::get stripe_offset] - [place::get stripe_width]}]]] 0]
    list {*}[stripes_in_gaps $slices 8.0] [expr {$reach <= [place::get tie_reach] + 1e-9}]
} -result {8.000 3 1 1 8.000 3 1 1 1}

# By hand: the band's middle lies max(up, down) = 2.62 um from the outer band, and
# stripes at 1.0 and 8.06 um each cover a band contact (1.20 and 8.40 um, 0.16 um
# wide), so the reach is 2.62 + (8.06 - 1.0 - 0.30) / 2 = 6.00 um, exactly LU.d.
# Another grid step of 0.005 um passes it.
test place-gap-stripes-reach {two stripes keep the reach up to LU.d and need a third just past it} -body {
    set frame [list [expr {[lindex [place::get pband] 1] - [place::get contact] / 2.0}] \
        [expr {[place::get height] - [place::get contact] / 2.0 - [lindex [place::get nband] 0]}]]
    list [format %.2f [tcl::mathfunc::max {*}$frame]] [place::get tie_reach] \
        [llength [place::gap_stripes 1.0 8.06]] [llength [place::gap_stripes 1.0 8.065]]
} -result {2.62 6.0 2 3}

cleanupTests
