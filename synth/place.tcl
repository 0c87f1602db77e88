# Frame, column placement and device geometry

namespace eval place {
    # Orders of a slice's columns that the search may score
    variable order_limit 2000
    # Weight of a net's horizontal span against cell width in an order's score
    variable span_weight 0.5
    # Orders handed to the router, best first, before the cell grows a site
    variable route_tries 4
    # Sites a cell may grow, one at a time, each into its most crowded column gap
    variable site_limit 2
    # Score added for each row of a core cell with no supply contact at an end,
    # since its inner-band strap then stands between the nets
    variable strap_penalty 1.0
    # Score added for each pair of nets that must cross, about the width of a
    # diffusion break, because a crossing takes Metal2 and vias
    variable crossing_weight 2.0
    # Score added for each row end of a copy's slice that holds a signal: a supply
    # net at the slice boundary puts no drain next to the other copies
    variable slice_end_penalty 1.0
    variable frame {}
    variable shapes {}
    variable grid 0
}

proc place::rule {name {layer ""}} {
    return [rules::get $name $layer]
}

proc place::number {key} {
    return [template::get $key]
}

proc place::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc place::snap_up {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc place::snap_down {value} {
    variable grid
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

# File and line of a device for a message, when the netlist gave them
proc place::where {device} {
    if {[dict exists $device file] && [dict exists $device line]} {
        return "[dict get $device file]:[dict get $device line]: "
    }
    return ""
}

# A length for a message, rounded to the grid
proc place::um {value} {
    variable grid
    set digits [expr {max(0, int(ceil(-log10($grid) - 1e-9)))}]
    return [format %.${digits}f [expr {round($value / $grid) * $grid}]]
}

proc place::add {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    lappend shapes [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2] $net]
}

proc place::get {key} {
    variable frame
    return [dict get $frame $key]
}

# Compute the fixed frame and the rule-derived geometry inside it
proc place::make_frame {lef_path} {
    variable frame
    variable grid
    set grid [rules::grid $lef_path]
    rules::load_lef $lef_path
    set m1pitch [rules::lef Metal1 PITCH]
    set m2pitch [rules::lef Metal2 PITCH]
    set height [expr {[number tracks] * $m1pitch}]
    set site [expr {[number site_pitches] * $m2pitch}]

    # Contacts: as drawn and as the cifoutput cuts them
    lassign [rules::cut CONT] cut_border cut_size cut_separation
    set contact [expr {max([rule Cnt.a], $cut_size + 2 * $cut_border)}]
    set contact_name [expr {$cut_size + 2 * $cut_border > [rule Cnt.a] + 1e-9 ? "the CONT cut" : "Cnt.a"}]
    set contact_space [expr {max([rule Cnt.b], $cut_separation)}]
    set enclose [rule Cnt.c]
    set pad_enclose [rule Cnd.d]
    set m1_end [rule M1.c1]
    set cut [rule {V1.a + 2 * M2.c}]
    lassign [rules::via_landing Metal1 Metal2] landing m2_landing
    set via2_landing [rules::via_landing Metal2 Metal3]
    set strip [expr {max([rule M1.a], $contact, $cut, [lindex $landing 0])}]
    set pad [expr {$contact + 2 * $pad_enclose}]
    set band_need [expr {$contact + 2 * $enclose}]

    # Outer tie bands
    set tie_half [number tie_half]
    if {2 * $tie_half < $band_need - 1e-9} {
        error "rules $contact_name and Cnt.c: a tie band of [um [expr {2 * $tie_half}]] um cannot hold a\
            contact ($contact_name + 2 Cnt.c = [um $band_need] um)"
    }
    lassign [number inner_ptie] pband0 pband1
    lassign [number inner_ntie] nband0 nband1
    foreach {name low high} [list inner_ptie $pband0 $pband1 inner_ntie $nband0 $nband1] {
        if {$high - $low < $band_need - 1e-9} {
            error "rules $contact_name and Cnt.c: template $name is [um [expr {$high - $low}]] um, below\
                $contact_name + 2 Cnt.c = [um $band_need] um"
        }
    }

    # NWell edge against the inner bands
    set nwell_y [number nwell_y]
    if {$nwell_y - $pband1 < [rule NW.f] - 1e-9} {
        error "rule NW.f: [um [rule NW.f]] um from P tie to NWell does not fit the template\
            (inner p tie ends at [um $pband1] um, NWell edge at [um $nwell_y] um)"
    }
    if {$nband0 - $nwell_y < [rule NW.e] - 1e-9} {
        error "rule NW.e: [um [rule NW.e]] um NWell overlap of N tie does not fit the template\
            (NWell edge at [um $nwell_y] um, inner n tie starts at [um $nband0] um)"
    }

    # Device rows clear the outer bands by the implant, diffusion and end-cap rules
    set nmos_clear [expr {max([rule {pSD.j + pSD.c1}], [rule pSD.j], [rule Act.b],
        [rule Gat.c] + [rule Gat.d])}]
    set pmos_clear [expr {max([rule {pSD.i + pSD.d1}], [rule pSD.i], [rule Act.b],
        [rule Gat.c] + [rule Gat.d])}]
    set nmos_bottom [snap_up [expr {$tie_half + $nmos_clear}]]
    set pmos_top [snap_down [expr {$height - $tie_half - $pmos_clear}]]

    # Poly pads sit above the NMOS row and below the PMOS row: the pad clears the
    # diffusion (Cnt.e, Gat.d), its Metal1 clears the contact strips (M1.b), and
    # the inner band clears the pad and the devices
    set pad_offset [snap_up [expr {max([rule Cnt.e], [rule Gat.d] + $pad_enclose,
        -$enclose + $m1_end + [rule M1.b] + $m1_end)}]]
    set pad_top [expr {$pad_offset + $contact + max($pad_enclose + [rule Gat.d], [rule Cnt.e])}]
    set nmos_room [expr {max($pad_top, $nmos_clear)}]
    set pmos_room [expr {max($pad_top, $pmos_clear)}]
    set nmos_max [snap_down [expr {$pband0 - $nmos_room - $nmos_bottom}]]
    set pmos_max [snap_down [expr {$pmos_top - $pmos_room - $nband1}]]

    # Rules that set each row's largest width, for the message of a device past it
    set pad_rules "the pad rules Cnt.e, Cnd.d, Gat.d and M1.b"
    set nmos_limit [expr {$pad_top >= $nmos_clear ? $pad_rules : "pSD.j, Act.b, Gat.c and Gat.d"}]
    set pmos_limit [expr {$pad_top >= $pmos_clear ? $pad_rules : "pSD.i, Act.b, Gat.c and Gat.d"}]
    if {$nwell_y - ($nmos_bottom + $nmos_max) < [rule NW.d] - 1e-9} {
        set nmos_max [snap_down [expr {$nwell_y - [rule NW.d] - $nmos_bottom}]]
        set nmos_limit NW.d
    }
    if {($pmos_top - $pmos_max) - $nwell_y < [rule NW.c] - 1e-9} {
        set pmos_max [snap_down [expr {$pmos_top - $nwell_y - [rule NW.c]}]]
        set pmos_limit NW.c
    }
    foreach {name value implant} [list NMOS $nmos_max pSD.j PMOS $pmos_max pSD.i] {
        if {$value < $band_need - 1e-9} {
            error "rules $implant, Act.b, Gat.c, Gat.d, Cnt.e and NW.c/NW.d: the template leaves\
                [um $value] um for the $name row, below $contact_name + 2 Cnt.c = [um $band_need] um"
        }
    }

    # Side clearances: p+ ties stay far enough in that abutted implants keep pSD.b
    set tie_grow [rules::bloat PSD allpactivetap]
    set pdiff_grow [rules::bloat PSD allpactivenontap]
    set stripe_offset [snap_up [expr {[number psd_space] / 2.0 + $tie_grow}]]
    set stripe_width $band_need
    set to_stripe [expr {max([rule Act.b], [number psd_to_nactive] + $tie_grow)}]
    set stripe_space [expr {max([rule Act.b], [number psd_space] + 2 * $tie_grow)}]
    set core_margin [snap_up [expr {max([rule Act.b] / 2.0, $pdiff_grow, [rule NW.c] - [rule NW.e])}]]

    # Tie reach: LU.d's number, or the grow of the deck's own check where it is shorter
    set tie_reach [rule LU.d]
    set tie_reach_source LU.d
    set halo [rules::grown drc tap_contact_halo]
    if {$halo < $tie_reach - 1e-9} {
        set tie_reach $halo
        set tie_reach_source "the cifoutput grow of tap_contact_halo"
    }

    set frame [dict create \
        height $height site $site m1pitch $m1pitch m2pitch $m2pitch \
        rail [expr {[number rail_width] / 2.0}] tie_half $tie_half \
        nwell_y $nwell_y pband [list $pband0 $pband1] nband [list $nband0 $nband1] \
        nmos_bottom $nmos_bottom pmos_top $pmos_top nmos_max $nmos_max pmos_max $pmos_max \
        nmos_limit $nmos_limit pmos_limit $pmos_limit contact_name $contact_name \
        pad_offset $pad_offset contact $contact contact_space $contact_space enclose $enclose pad $pad \
        pad_enclose $pad_enclose m1_end $m1_end strip $strip m1_space [rule M1.b] \
        tie_reach $tie_reach tie_reach_source $tie_reach_source \
        gate_to_contact [rule Cnt.f] poly_space [rule Gat.b] poly_end [rule Gat.c] gate_overhang [rule Act.c] \
        diff_space [rule Act.b] nwell_enclose [rule NW.e] \
        stripe_offset $stripe_offset stripe_width $stripe_width to_stripe $to_stripe stripe_space $stripe_space \
        core_margin $core_margin pdiff_grow $pdiff_grow psd_space [number psd_space] \
        grid $grid \
        cut $cut landing $landing m2_landing $m2_landing m2_wire [rule M2.a] m1_width [rule M1.a] \
        m2_space [rule M2.b] cut_space [rule {V1.b - 2 * M2.c}] \
        cut2 [rule {V2.a + 2 * V2.c}] cut2_space [rule {V2.b - 2 * V2.c}] via2_landing $via2_landing \
        m3_wire [rule M3.a] m3_space [rule M3.b] m3_area [rule M3.d] \
        m1_area [rule M1.d] m2_area [rule M2.d] tracks [number tracks] \
        metal2_offset [number metal2_offset]]
    return $frame
}

# Fingers of one device on one diffusion, sources and drains alternating
proc place::fingers {device flip} {
    if {$device eq {}} {
        return {}
    }
    set count [dict get $device ng]
    set width [expr {[dict get $device w] / $count}]
    set need [expr {[get contact] + 2 * [get enclose]}]
    if {$count > 1 && $width < $need - 1e-9} {
        error "[where $device]device [dict get $device name]: w/ng = [format %g $width] um cannot\
            hold a contact ([get contact_name] + 2 Cnt.c = [um $need] um)"
    }
    if {abs($width / [get grid] - round($width / [get grid])) > 1e-6} {
        error "[where $device]device [dict get $device name]: w/ng = [format %g $width] um is off the\
            [get grid] um grid"
    }
    set finger [dict replace $device w [snap $width] ng 1]
    set chain {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend chain [list $finger [dict get $device s] [dict get $device d]]
        } else {
            lappend chain [list $finger [dict get $device d] [dict get $device s]]
        }
    }
    if {$flip} {
        set chain [lmap item [lreverse $chain] {
            lassign $item finger left right
            list $finger $right $left
        }]
    }
    return $chain
}

# Orientations of a device that give different diffusion orders
proc place::flips {device} {
    if {$device eq {}} {
        return {0}
    }
    set nets [lmap item [fingers $device 0] {lindex $item 1}]
    lappend nets [lindex [fingers $device 0] end 2]
    return [expr {$nets eq [lreverse $nets] ? {0} : {0 1}}]
}

# Units of placement: an NMOS and a PMOS on one pair of diffusion nets (a
# transmission gate), or else on one gate, share columns; any other device stands alone.
# Devices are taken by name, so that the order of the netlist's lines changes nothing.
proc place::units {devices} {
    set nmos {}
    set pmos {}
    set named [lsort -dictionary -index 0 [lmap device $devices {list [dict get $device name] $device}]]
    foreach entry $named {
        set device [lindex $entry 1]
        if {[dict get $device type] eq "n"} {
            lappend nmos $device
        } else {
            lappend pmos $device
        }
    }
    set units {}
    set used {}
    foreach test {diffusion gate} {
        set left {}
        foreach n $nmos {
            set partner {}
            foreach p $pmos {
                if {[dict get $p name] in $used || [dict get $p ng] != [dict get $n ng]} {
                    continue
                }
                if {$test eq "gate"} {
                    set match [expr {[dict get $p g] eq [dict get $n g]}]
                } else {
                    set match [expr {[lsort [list [dict get $p s] [dict get $p d]]]
                        eq [lsort [list [dict get $n s] [dict get $n d]]]}]
                }
                if {$match} {
                    set partner $p
                    lappend used [dict get $p name]
                    break
                }
            }
            if {$partner eq {}} {
                lappend left $n
            } else {
                lappend units [list $n $partner]
            }
        }
        set nmos $left
    }
    foreach n $nmos {
        lappend units [list $n {}]
    }
    foreach p $pmos {
        if {[dict get $p name] ni $used} {
            lappend units [list {} $p]
        }
    }
    return $units
}

# Diffusion and gate terminals of every net, finger by finger, and one more for a port
proc place::terminal_counts {devices ports} {
    set counts {}
    foreach device $devices {
        foreach finger [fingers $device 0] {
            lassign $finger part left right
            dict incr counts $left
            dict incr counts $right
            dict incr counts [dict get $part g]
        }
    }
    foreach port $ports {
        dict incr counts $port
    }
    return $counts
}

proc place::is_supply {net} {
    return [expr {$net in {VDD VSS}}]
}

# Contacts that carry Metal1 past the pad rows: signals, and the supply straps of core cells
proc place::escapes {net strap} {
    return [expr {![is_supply $net] || $strap}]
}

# Columns of a choice: per unit its index and the flips of its NMOS and PMOS
proc place::columns_of {units choice} {
    set slots {}
    foreach pick $choice {
        lassign $pick index nflip pflip
        lassign [lindex $units $index] n p
        set nchain [fingers $n $nflip]
        set pchain [fingers $p $pflip]
        set count [expr {max([llength $nchain], [llength $pchain])}]
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [lindex $nchain $k] [lindex $pchain $k]]
        }
    }
    return $slots
}

# Gate and contact positions of every net, relative to the first gate, with their row
proc place::net_columns {arrangement xs nodes strap} {
    set result {}
    for {set k 0} {$k < [llength $arrangement]} {incr k} {
        set x [lindex $xs $k]
        foreach row {0 1} {
            set item [lindex $arrangement $k $row]
            if {$item eq {}} {
                continue
            }
            lassign $item device
            set length [dict get $device l]
            lappend result [list gate [dict get $device g] $x $row]
            lassign [dict get $nodes $row $k left] kind net escapes
            if {$kind eq "end"} {
                lappend result [list diff $net [expr {$x - [contact_offset $length $escapes]}] $row]
            }
            lassign [dict get $nodes $row $k right] kind net escapes
            if {$kind eq "end"} {
                lappend result [list diff $net [expr {$x + [contact_offset $length $escapes]}] $row]
            } elseif {$kind eq "shared"} {
                set next [lindex $xs [expr {$k + 1}]]
                set next_length [dict get [lindex $arrangement [expr {$k + 1}] $row 0] l]
                lappend result [list diff $net [shared_centre $x $next $length $next_length $escapes] $row]
            }
        }
    }
    return $result
}

# Score of an order: its width, diffusion breaks, net spans, crossings, in a
# core cell rows whose straps stand inside, and in a copy's slice signal row ends
proc place::score {units choice counts strap {facing 0}} {
    variable span_weight
    variable slice_end_penalty
    variable crossing_weight
    variable strap_penalty
    set arrangement [columns_of $units $choice]
    lassign [measure $arrangement $counts $strap] xs nodes
    lassign [extent $arrangement $xs $nodes] low high
    set breaks 0
    foreach row {0 1} {
        if {![dict exists $nodes $row]} {
            continue
        }
        set ends 0
        dict for {k sides} [dict get $nodes $row] {
            if {[lindex [dict get $sides right] 0] eq "end"} {
                incr ends
            }
        }
        incr breaks [expr {max($ends - 1, 0)}]
    }
    set columns [net_columns $arrangement $xs $nodes $strap]
    set spans [dict create]
    foreach column $columns {
        lassign $column kind net x
        if {[is_supply $net]} {
            continue
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] least most
            dict set spans $net [list [expr {min($least, $x)}] [expr {max($most, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set span 0.0
    dict for {net range} $spans {
        set span [expr {$span + [lindex $range 1] - [lindex $range 0]}]
    }
    set width [expr {$high - $low}]
    set value [expr {$width + $breaks * [get diff_space] + $span_weight * $span
        + $crossing_weight * [crossings $columns]}]
    if {$facing} {
        foreach row {0 1} {
            if {![dict exists $nodes $row]} {
                continue
            }
            set ks [dict keys [dict get $nodes $row]]
            set first [tcl::mathfunc::min {*}$ks]
            set last [tcl::mathfunc::max {*}$ks]
            foreach net [list [lindex [dict get $nodes $row $first left] 1] [lindex [dict get $nodes $row $last right] 1]] {
                if {![is_supply $net]} {
                    set value [expr {$value + $slice_end_penalty}]
                }
            }
        }
    }
    if {$strap} {
        foreach row {0 1} {
            if {![dict exists $nodes $row]} {
                continue
            }
            set ends {}
            dict for {k sides} [dict get $nodes $row] {
                lappend ends $k
            }
            set first [tcl::mathfunc::min {*}$ends]
            set last [tcl::mathfunc::max {*}$ends]
            if {![is_supply [lindex [dict get $nodes $row $first left] 1]]
                    && ![is_supply [lindex [dict get $nodes $row $last right] 1]]} {
                set value [expr {$value + $strap_penalty}]
            }
        }
    }
    return [list $value $width $breaks $span]
}

# Pairs of signal nets that must cross: their columns alternate twice along the
# row, or one lies inside the other's span and joins both rows, so that its
# wire between the rows walls the other off
proc place::crossings {columns} {
    set positions [dict create]
    set rows [dict create]
    foreach column $columns {
        lassign $column kind net x row
        if {![is_supply $net]} {
            dict lappend positions $net $x
            dict set rows $net $row 1
        }
    }
    set nets [lsort [dict keys $positions]]
    set count 0
    foreach a $nets {
        foreach b $nets {
            if {[string compare $a $b] >= 0} {
                continue
            }
            set merged [lsort -real -index 0 [concat \
                [lmap x [dict get $positions $a] {list $x $a}] \
                [lmap x [dict get $positions $b] {list $x $b}]]]
            set sequence {}
            foreach entry $merged {
                if {[lindex $sequence end] ne [lindex $entry 1]} {
                    lappend sequence [lindex $entry 1]
                }
            }
            set turns [llength $sequence]
            set inner [lindex $sequence 1]
            if {$turns >= 4 || ($turns == 3 && [dict size [dict get $rows $inner]] == 2)} {
                incr count
            }
        }
    }
    return $count
}

# The candidate with the least score; the first of equals
proc place::pick {candidates} {
    set best {}
    foreach candidate $candidates {
        if {$best eq {} || [lindex $candidate 0] < [lindex $best 0] - 1e-9} {
            set best $candidate
        }
    }
    return $best
}

proc place::options {unit} {
    lassign $unit n p
    set result {}
    foreach nflip [flips $n] {
        foreach pflip [flips $p] {
            lappend result [list $nflip $pflip]
        }
    }
    return $result
}

# Order the units of a slice: every order while there are few, else a greedy
# order improved by swaps, never more than order_limit scored orders
proc place::arrange {units counts strap {facing 0}} {
    variable order_limit
    variable route_tries
    set count [llength $units]
    if {$count == 0} {
        error "no devices to place"
    }
    set size 1
    for {set i 0} {$i < $count} {incr i} {
        set size [expr {$size * ($i + 1) * [llength [options [lindex $units $i]]]}]
        if {$size > $order_limit} {
            break
        }
    }
    set tried 0
    set ranked {}
    if {$size <= $order_limit} {
        exhaustive $units $counts $strap $facing {} [iota $count] tried ranked
    } else {
        greedy $units $counts $strap $facing tried ranked
    }

    # The best orders of distinct score, for the router to take in turn
    set result {}
    set scores {}
    foreach candidate [lsort -real -index 0 $ranked] {
        set value [format %.6f [lindex $candidate 0]]
        if {$value in $scores} {
            continue
        }
        lappend scores $value
        lassign $candidate value width breaks span choice
        set arrangement [columns_of $units $choice]
        lassign [measure $arrangement $counts $strap] xs nodes
        lappend result [dict create arrangement $arrangement xs $xs nodes $nodes \
            score $value width $width breaks $breaks span $span choice $choice]
        if {[llength $result] >= $route_tries} {
            break
        }
    }
    return [dict create tried $tried limit $order_limit orders $result]
}

proc place::exhaustive {units counts strap facing prefix rest triedvar rankedvar} {
    upvar 1 $triedvar tried $rankedvar ranked
    if {[llength $rest] == 0} {
        incr tried
        lappend ranked [concat [score $units $prefix $counts $strap $facing] [list $prefix]]
        return
    }
    foreach index $rest {
        set others [lsearch -all -inline -not -exact $rest $index]
        foreach option [options [lindex $units $index]] {
            exhaustive $units $counts $strap $facing [linsert $prefix end [list $index {*}$option]] \
                $others tried ranked
        }
    }
}

proc place::greedy {units counts strap facing triedvar rankedvar} {
    variable order_limit
    upvar 1 $triedvar tried $rankedvar ranked

    # Build left to right, taking the unit that scores best after the prefix
    set choice {}
    set rest [iota [llength $units]]
    while {[llength $rest]} {
        set candidates {}
        foreach index $rest {
            foreach option [options [lindex $units $index]] {
                set trial [linsert $choice end [list $index {*}$option]]
                if {[incr tried] > $order_limit} {
                    error "placement: [llength $units] units need more than $order_limit scored orders"
                }
                lappend candidates [concat [score $units $trial $counts $strap $facing] [list $trial]]
            }
        }
        set choice [lindex [pick $candidates] end]
        set rest [lsearch -all -inline -not -exact $rest [lindex $choice end 0]]
    }
    set best [concat [score $units $choice $counts $strap $facing] [list $choice]]
    lappend ranked $best

    # Swap pairs and turn units while that lowers the score and the count allows
    set better 1
    while {$better && $tried < $order_limit} {
        set better 0
        set count [llength $choice]
        for {set i 0} {$i < $count && $tried < $order_limit} {incr i} {
            set trials {}
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set trial $choice
                lset trial $i [lindex $choice $j]
                lset trial $j [lindex $choice $i]
                lappend trials $trial
            }
            foreach option [options [lindex $units [lindex $choice $i 0]]] {
                if {$option ne [lrange [lindex $choice $i] 1 2]} {
                    lappend trials [lreplace $choice $i $i [list [lindex $choice $i 0] {*}$option]]
                }
            }
            foreach trial $trials {
                if {$tried >= $order_limit} {
                    break
                }
                incr tried
                set candidate [concat [score $units $trial $counts $strap $facing] [list $trial]]
                lappend ranked $candidate
                if {[lindex $candidate 0] < [lindex $best 0] - 1e-9} {
                    set best $candidate
                    set choice $trial
                    set better 1
                }
            }
        }
    }
}

proc place::iota {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# Gate centres with one more site in each listed gap; gap k lies between
# columns k and k + 1
proc place::widen {xs gaps} {
    set site [get site]
    set result {}
    for {set k 0} {$k < [llength $xs]} {incr k} {
        set shift 0
        foreach gap $gaps {
            if {$gap < $k} {
                incr shift
            }
        }
        lappend result [snap [expr {[lindex $xs $k] + $shift * $site}]]
    }
    return $result
}

# The column gap that holds the most conflicts: {set gap count}, or nothing
# where no slice has two columns. Each set lists the column centres of slices
# that grow alike, the copies of a group, and counts their conflicts together.
# A conflict counts in every gap that holds it, else in the nearest gaps. Ties
# go to the first set, then to the leftmost gap.
proc place::crowded_gap {sets conflicts} {
    set gaps {}
    set s 0
    foreach slices $sets {
        foreach xs $slices {
            for {set k 0} {$k + 1 < [llength $xs]} {incr k} {
                lappend gaps [list $s $k [lindex $xs $k] [lindex $xs [expr {$k + 1}]]]
            }
        }
        incr s
    }
    if {![llength $gaps]} {
        return {}
    }
    set counts [dict create]
    foreach gap $gaps {
        dict set counts [lrange $gap 0 1] 0
    }
    foreach x $conflicts {
        set nearest {}
        set least {}
        foreach gap $gaps {
            lassign $gap set k low high
            set distance [expr {max(0.0, $low - $x, $x - $high)}]
            if {$least eq {} || $distance < $least - 1e-9} {
                set least $distance
                set nearest [list [list $set $k]]
            } elseif {abs($distance - $least) <= 1e-9} {
                lappend nearest [list $set $k]
            }
        }
        foreach key [lsort -unique $nearest] {
            dict incr counts $key
        }
    }
    set best {}
    foreach key [lsort -integer -index 0 [lsort -integer -index 1 [dict keys $counts]]] {
        set count [dict get $counts $key]
        if {$best eq {} || $count > [lindex $best 2]} {
            set best [list {*}$key $count]
        }
    }
    return $best
}

# Grown gaps of an order after a failed route: each slice's list of gaps with
# one more where the conflicts were most, which slices grew, the gap and its
# count; nothing where no slice has two columns. Kinds name each slice of a cell
# of copies, "copy" and the copy's groups, or "rest" for the devices in no copy,
# and are empty for a cell of one slice. The copies of the same groups grow as
# one. Conflicts are cell x, columns of a slice are relative to offset.
proc place::grow {gaps kinds columns_of offset conflicts} {
    set conflicts [lmap x $conflicts {expr {$x - $offset}}]
    set groups {}
    if {[llength $kinds]} {
        foreach kind [lsort -unique [lsearch -all -inline -not -exact $kinds rest]] {
            lappend groups [lsearch -all -exact $kinds $kind]
        }
        foreach slice [lsearch -all -exact $kinds rest] {
            lappend groups [list $slice]
        }
        set groups [lsort -integer -index 0 $groups]
    } else {
        set groups {{0}}
    }
    set sets [lmap group $groups {lmap slice $group {lindex $columns_of $slice}}]
    set crowded [crowded_gap $sets $conflicts]
    if {$crowded eq {}} {
        return {}
    }
    lassign $crowded set gap count
    foreach slice [lindex $groups $set] {
        lset gaps $slice [concat [lindex $gaps $slice] $gap]
    }
    set where [expr {![llength $kinds] ? "" : [lindex $kinds [lindex $groups $set 0]] ne "rest" ? " of every copy"
        : " of the slice of devices in no copy"}]
    return [list $gaps $where $gap $count]
}

# Gate centres and node kinds for one arrangement
proc place::measure {arrangement counts strap} {
    set contact [get contact]
    set pad_pitch [expr {max([get pad] + [get poly_space], [get strip] + [get m1_space],
        $contact + [get contact_space])}]
    set break_space [expr {max([get diff_space], [get contact_space] - 2 * [get enclose])}]

    set count [llength $arrangement]
    set xs {}
    set nodes {}
    set previous {0 -1 1 -1}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$k == 0 ? 0.0 : [lindex $xs end] + $pad_pitch}]
        foreach row {0 1} {
            set item [lindex $arrangement $k $row]
            if {$item eq {}} {
                continue
            }
            lassign $item device left right
            set length [dict get $device l]
            set before [dict get $previous $row]
            dict set previous $row $k
            if {$before < 0} {
                dict set nodes $row $k left [list end $left [escapes $left $strap]]
                continue
            }
            lassign [lindex $arrangement $before $row] other other_left other_right
            set other_length [dict get $other l]
            set shared [expr {$other_right eq $left && $before == $k - 1 \
                && [dict get $other w] == [dict get $device w]}]
            if {$shared && [dict get $counts $left] <= 2 && ![is_supply $left]} {
                set need [expr {$other_length / 2.0 + [get poly_space] + $length / 2.0}]
                set node [list plain $left 0]
                dict set nodes $row $before right $node
                dict set nodes $row $k left $node
            } elseif {$shared} {
                set escapes [escapes $left $strap]
                set need [expr {[contact_offset $other_length $escapes] + [contact_offset $length $escapes]}]
                set node [list shared $left $escapes]
                dict set nodes $row $before right $node
                dict set nodes $row $k left $node
            } else {
                set escape_right [escapes $other_right $strap]
                set escape_left [escapes $left $strap]
                set need [expr {[end_reach $other_length $escape_right] \
                    + $break_space + [end_reach $length $escape_left]}]
                dict set nodes $row $before right [list end $other_right $escape_right]
                dict set nodes $row $k left [list end $left $escape_left]
            }

            # Long gates keep Gat.b to the next pad and gate between the row and its pads
            set poly_need [expr {(max([get pad], $other_length) + max([get pad], $length)) / 2.0
                + [get poly_space]}]
            set x [expr {max($x, [lindex $xs $before] + max($need, $poly_need))}]
        }
        lappend xs $x
    }
    foreach row {0 1} {
        set last [dict get $previous $row]
        if {$last >= 0} {
            set right [lindex $arrangement $last $row 2]
            dict set nodes $row $last right [list end $right [escapes $right $strap]]
        }
    }
    return [list $xs $nodes]
}

# Distance from a gate centre to its end contact's centre, and to the diffusion end
proc place::contact_offset {length escapes} {
    set centre [expr {max($length / 2.0 + [get gate_to_contact] + [get contact] / 2.0,
        ([get contact_space] + [get contact]) / 2.0)}]
    if {$escapes} {
        set centre [expr {max($centre, [get strip] + [get m1_space])}]
    }
    return $centre
}

# Diffusion past the gate at a row end: the contact and its enclosure, and Act.c
proc place::end_reach {length escapes} {
    return [expr {max([contact_offset $length $escapes] + [get contact] / 2.0 + [get enclose],
        $length / 2.0 + [get gate_overhang])}]
}

# Contact between two gates on one diffusion: midway between the nearest places
# each gate allows, so that gates of unequal length both keep their distance
proc place::shared_centre {x next length next_length escapes} {
    set low [expr {$x + [contact_offset $length $escapes]}]
    set high [expr {$next - [contact_offset $next_length $escapes]}]
    return [snap [expr {($low + $high) / 2.0}]]
}

# Extent of the devices: least left and greatest right diffusion edge
proc place::extent {arrangement xs nodes} {
    set low 1e9
    set high -1e9
    foreach row {0 1} {
        for {set k 0} {$k < [llength $arrangement]} {incr k} {
            set item [lindex $arrangement $k $row]
            if {$item eq {}} {
                continue
            }
            set length [dict get [lindex $item 0] l]
            set x [lindex $xs $k]
            lassign [dict get $nodes $row $k left] kind net escapes
            if {$kind eq "end"} {
                set low [expr {min($low, $x - [end_reach $length $escapes])}]
            }
            lassign [dict get $nodes $row $k right] kind net escapes
            if {$kind eq "end"} {
                set high [expr {max($high, $x + [end_reach $length $escapes])}]
            }
        }
    }
    return [list $low $high]
}

# Cell width in sites and the left edge of the devices
proc place::margins {policy} {
    if {$policy eq "hardened"} {
        return [expr {max([get stripe_offset] + [get stripe_width] + [get to_stripe], [get core_margin])}]
    }
    return [get core_margin]
}

# Slices of the copies side by side. Each keeps its own islands, and the islands of
# neighbouring slices stay the separation apart. A tie stripe stands beside each
# slice where the gap holds two, so that each copy has a ring of its own, with more
# between them where the band across a wide gap would pass the tie reach. A gap
# that holds one gets it midway. Each slice shifts by less than a track pitch to put
# the most port columns on Metal2 tracks. Returns the joined order, the stripes, the
# middle of each gap, where neighbouring slices meet, and the width.
proc place::compose {orders margin separation ports extra} {
    set stripe [get stripe_width]
    set to_stripe [get to_stripe]
    set gap [snap_up [expr {max($separation, 2 * $to_stripe + $stripe)}]]
    set arrangement {}
    set xs {}
    set nodes {}
    set stripes {}
    set meets {}
    set right {}
    foreach order $orders {
        set slice [dict get $order arrangement]
        set slice_xs [dict get $order xs]
        set slice_nodes [dict get $order nodes]
        lassign [extent $slice $slice_xs $slice_nodes] low high
        set base [snap_up [expr {$right eq {} ? $margin - $low : $right + $gap - $low}]]
        set shift [align $slice $slice_xs $slice_nodes $base $ports]

        # Tie stripes in the gap, Act.b and the implant rules clear of the islands
        if {$right ne {}} {
            set left [expr {$shift + $low}]
            set first [snap_up [expr {$right + $to_stripe}]]
            set second [snap_down [expr {$left - $to_stripe - $stripe}]]
            set x0 [snap_down [expr {($right + $left - $stripe) / 2.0}]]
            if {$second - $first - $stripe >= [get stripe_space] - 1e-9} {
                lappend stripes {*}[gap_stripes $first $second]
            } elseif {$x0 < $right + $to_stripe - 1e-9 || $x0 + $stripe > $left - $to_stripe + 1e-9} {
                error "slices [um $right] and [um $left] um leave no room for a tie stripe"
            } else {
                lappend stripes $x0
            }
            lappend meets [expr {$x0 + $stripe / 2.0}]
        }

        set count [llength $arrangement]
        lappend arrangement {*}$slice
        lappend xs {*}[lmap x $slice_xs {expr {$x + $shift}}]
        dict for {row entries} $slice_nodes {
            dict for {k sides} $entries {
                dict set nodes $row [expr {$k + $count}] $sides
            }
        }
        set right [expr {$shift + $high}]
    }
    set site [get site]
    set width [expr {(ceil(($right + $margin) / $site - 1e-6) + $extra) * $site}]
    return [dict create arrangement $arrangement xs $xs nodes $nodes stripes $stripes meets $meets width $width]
}

# Stripes evenly spaced from first to second, as few as keep the band between
# neighbours within the tie reach. The reach is taken from band contacts laid out
# from the cell's left edge, as draw_frame will lay them.
proc place::gap_stripes {first second} {
    set stripe [get stripe_width]
    set width [expr {$second + $stripe + [get site]}]
    for {set count 2} {1} {incr count} {
        set result [list $first]
        for {set k 1} {$k < $count - 1} {incr k} {
            lappend result [snap [expr {$first + $k * ($second - $first) / ($count - 1)}]]
        }
        lappend result $second
        foreach a [lrange $result 0 end-1] b [lrange $result 1 end] {
            if {$b - $a - $stripe < [get stripe_space] - 1e-9} {
                error "rule [get tie_reach_source]: a gap from [um $first] to [um [expr {$second + $stripe}]] um\
                    needs tie stripes closer than pSD.b and Act.b allow"
            }
        }
        if {[lindex [ring_reach $width $result] 0] <= [get tie_reach] + 1e-9} {
            return $result
        }
    }
}

# Least shift from base, under one track pitch, that puts the most port columns on Metal2 tracks
proc place::align {arrangement xs nodes base ports} {
    set columns [port_columns $arrangement $xs $nodes 0 $ports]
    set best {}
    for {set shift $base} {$shift < $base + [get m2pitch] - 1e-9} {set shift [snap [expr {$shift + [get grid]}]]} {
        set aligned [aligned $columns $shift]
        if {$best eq {} || $aligned > [lindex $best 0]} {
            set best [list $aligned $shift]
        }
    }
    return [lindex $best 1]
}

# Columns of the signal ports, relative to the first gate
proc place::port_columns {arrangement xs nodes strap ports} {
    set columns {}
    foreach column [net_columns $arrangement $xs $nodes $strap] {
        lassign $column kind net x
        if {$net in $ports && ![is_supply $net]} {
            lappend columns $x
        }
    }
    return $columns
}

# Columns that lie on Metal2 tracks once shifted
proc place::aligned {columns shift} {
    set pitch [get m2pitch]
    set count 0
    foreach x $columns {
        set steps [expr {($x + $shift - [get metal2_offset]) / $pitch}]
        if {abs($steps - round($steps)) < 1e-6} {
            incr count
        }
    }
    return $count
}

# Bands, NWell, rails, band contacts and side stripes
proc place::draw_frame {width policy {inner {}}} {
    set height [get height]
    set tie [get tie_half]
    set contact [get contact]
    lassign [get pband] pband0 pband1
    lassign [get nband] nband0 nband1
    set overlap [get nwell_enclose]

    add nwell [expr {-$overlap}] [get nwell_y] [expr {$width + $overlap}] [expr {$height + $tie + $overlap}]
    add psd 0 [expr {-$tie}] $width $tie VSS
    add psd 0 $pband0 $width $pband1 VSS
    add nsd 0 $nband0 $width $nband1 VDD
    add nsd 0 [expr {$height - $tie}] $width [expr {$height + $tie}] VDD
    add m1 0 [expr {-[get rail]}] $width [get rail] VSS
    add m1 0 [expr {$height - [get rail]}] $width [expr {$height + [get rail]}] VDD

    # Contact the outer bands under the rails
    foreach x [band_contacts $width] {
        add psc [expr {$x - $contact / 2}] [expr {-$contact / 2}] [expr {$x + $contact / 2}] [expr {$contact / 2}] VSS
        add nsc [expr {$x - $contact / 2}] [expr {$height - $contact / 2}] [expr {$x + $contact / 2}] [expr {$height + $contact / 2}] VDD
    }

    # Close the rings at both sides of a hardened cell and between its slices
    if {$policy eq "hardened"} {
        set offset [get stripe_offset]
        set stripe [get stripe_width]
        set stripes [concat [list $offset] $inner [list [expr {$width - $offset - $stripe}]]]
        lassign [ring_reach $width $stripes] reach from to
        if {$reach > [get tie_reach] + 1e-9} {
            error "rule LU.d: a hardened cell [um $width] um wide leaves the middle of its inner\
                bands between [um $from] and [um $to] um [um $reach] um from a tie contact, past\
                [get tie_reach_source] = [um [get tie_reach]] um"
        }
        foreach x0 $stripes {
            add psd $x0 0 [expr {$x0 + $stripe}] $pband1 VSS
            add nsd $x0 $nband0 [expr {$x0 + $stripe}] $height VDD
        }
    }
}

# Band contact centres: one a site, or where Cnt.b does not allow that, as many
# as fit at least half a contact pitch from each side, so that abutted cells keep it
proc place::band_contacts {width} {
    set site [get site]
    set pitch [snap_up [expr {[get contact] + [get contact_space]}]]
    set result {}
    if {$site >= $pitch - 1e-9} {
        for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
            lappend result [snap $x]
        }
        return $result
    }
    set edge [snap_up [expr {$pitch / 2.0}]]
    if {$width < 2 * $edge - 1e-9} {
        return {}
    }
    set count [expr {int(floor(($width - 2 * $edge) / $pitch + 1e-6)) + 1}]
    set slack [expr {$width - 2 * $edge - ($count - 1) * $pitch}]
    set first [expr {$edge + [snap_down [expr {$slack / 2.0}]]}]
    for {set i 0} {$i < $count} {incr i} {
        lappend result [snap [expr {$first + $i * $pitch}]]
    }
    return $result
}

# Longest way through the tie diffusion of a hardened cell from a band contact
# under a rail, up a stripe and along an inner band to the point between two
# stripes that is farthest from both. It is taken as a Manhattan path, which is
# never shorter than the distance that the kit's LU.d check grows inside the
# diffusion. Returns the length and the span of band where it lies.
proc place::ring_reach {width stripes} {
    set contact [get contact]
    set stripe [get stripe_width]
    set xs [band_contacts $width]
    if {[llength $xs] == 0} {
        error "rules [get contact_name] and Cnt.b: a cell of [um $width] um holds no band contact"
    }
    set up [expr {[lindex [get pband] 1] - $contact / 2.0}]
    set down [expr {[get height] - $contact / 2.0 - [lindex [get nband] 0]}]

    # Way along the outer band from the nearest contact to each stripe
    set across {}
    foreach x0 $stripes {
        set nearest 1e9
        foreach x $xs {
            set gap [expr {max(0.0, max($x0 - $x, $x - $x0 - $stripe) - $contact / 2.0)}]
            set nearest [expr {min($nearest, $gap)}]
        }
        lappend across $nearest
    }
    set worst {0.0 0.0 0.0}
    for {set i 0} {$i < [llength $stripes] - 1} {incr i} {
        set from [expr {[lindex $stripes $i] + $stripe}]
        set to [lindex $stripes [expr {$i + 1}]]
        set reach [expr {max($up, $down) + ([lindex $across $i] + [lindex $across [expr {$i + 1}]]
            + $to - $from) / 2.0}]
        if {$reach > [lindex $worst 0]} {
            set worst [list $reach $from $to]
        }
    }
    return $worst
}

# Contact the inner bands and strap them to the rails (TAP)
proc place::draw_tap_straps {width} {
    set contact [get contact]
    set half [expr {[get strip] / 2.0}]
    set end [get m1_end]
    lassign [get pband] pband0 pband1
    lassign [get nband] nband0 nband1
    set pmid [expr {($pband0 + $pband1) / 2.0}]
    set nmid [expr {($nband0 + $nband1) / 2.0}]
    set xs [band_contacts $width]
    if {[llength $xs] == 0} {
        error "rules [get contact_name] and Cnt.b: a tap cell of [um $width] um holds no band contact\
            ([get contact_name] + Cnt.b = [um [expr {$contact + [get contact_space]}]] um)"
    }
    foreach x $xs {
        add psc [expr {$x - $contact / 2}] [expr {$pmid - $contact / 2}] [expr {$x + $contact / 2}] [expr {$pmid + $contact / 2}] VSS
        add nsc [expr {$x - $contact / 2}] [expr {$nmid - $contact / 2}] [expr {$x + $contact / 2}] [expr {$nmid + $contact / 2}] VDD
        add m1 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$pmid + $contact / 2 + $end}] VSS
        add m1 [expr {$x - $half}] [expr {$nmid - $contact / 2 - $end}] [expr {$x + $half}] [get height] VDD
    }
}

# Rows of diffusion, contacts, gates and pads; returns the routing terminals
proc place::draw_devices {arrangement xs nodes offset} {
    set terminals {}
    set contact [get contact]
    set enclose [get enclose]
    set pad_half [expr {[get pad] / 2.0}]

    # Row extents and pad positions from the widest device of each row
    set widest {0 0.0 1 0.0}
    set widest_device {0 {} 1 {}}
    foreach column $arrangement {
        foreach row {0 1} {
            set item [lindex $column $row]
            if {$item ne {}} {
                set w [dict get [lindex $item 0] w]
                if {$w > [dict get $widest $row]} {
                    dict set widest $row $w
                    dict set widest_device $row [lindex $item 0]
                }
            }
        }
    }
    foreach {row limit label} {0 nmos NMOS 1 pmos PMOS} {
        if {[dict get $widest $row] > [get ${limit}_max] + 1e-9} {
            set device [dict get $widest_device $row]
            error "[where $device]device [dict get $device name]: $label width\
                [um [dict get $widest $row]] um exceeds the [um [get ${limit}_max]] um that the template\
                leaves under [get ${limit}_limit]"
        }
    }
    set ntop [expr {[get nmos_bottom] + [dict get $widest 0]}]
    set pbottom [expr {[get pmos_top] - [dict get $widest 1]}]
    set npad [list [expr {$ntop + [get pad_offset]}] [expr {$ntop + [get pad_offset] + $contact}]]
    set ppad [list [expr {$pbottom - [get pad_offset] - $contact}] [expr {$pbottom - [get pad_offset]}]]

    # Fingers of one device share a poly bar along the pad row and one pad, on a
    # Metal2 track where a finger lies on one, so that no Metal1 joins them
    set combs {}
    foreach row {0 1} {
        for {set k 0} {$k < [llength $arrangement]} {incr k} {
            set item [lindex $arrangement $k $row]
            if {$item ne {}} {
                dict lappend combs $row,[dict get [lindex $item 0] name] [expr {$offset + [lindex $xs $k]}]
            }
        }
    }
    set pads {}
    dict for {key fingers} $combs {
        set chosen [lindex $fingers 0]
        foreach x $fingers {
            set steps [expr {($x - [get metal2_offset]) / [get m2pitch]}]
            if {abs($steps - round($steps)) < 1e-6} {
                set chosen $x
                break
            }
        }
        dict set pads $key $chosen
    }

    foreach row {0 1} {
        set diffusion [expr {$row == 0 ? "ndiff" : "pdiff"}]
        set cut [expr {$row == 0 ? "ndc" : "pdc"}]
        set island {}
        for {set k 0} {$k < [llength $arrangement]} {incr k} {
            set item [lindex $arrangement $k $row]
            if {$item eq {}} {
                continue
            }
            lassign $item device left right
            set x [expr {$offset + [lindex $xs $k]}]
            set length [dict get $device l]
            set w [dict get $device w]
            if {$row == 0} {
                set y0 [get nmos_bottom]
                set y1 [expr {$y0 + $w}]
                lassign $npad pad0 pad1
                set poly0 [expr {$y0 - [get poly_end]}]
                set poly1 [expr {$pad1 + [get pad_enclose]}]
            } else {
                set y1 [get pmos_top]
                set y0 [expr {$y1 - $w}]
                lassign $ppad pad0 pad1
                set poly0 [expr {$pad0 - [get pad_enclose]}]
                set poly1 [expr {$y1 + [get poly_end]}]
            }
            if {$w - 2 * $enclose < $contact - 1e-9} {
                error "[where $device]device [dict get $device name]: w = [um $w] um cannot hold a\
                    contact ([get contact_name] + 2 Cnt.c = [um [expr {$contact + 2 * $enclose}]] um)"
            }

            # Gate, its comb and its pad
            set gate [dict get $device g]
            set fingers [dict get $combs $row,[dict get $device name]]
            add poly [expr {$x - $length / 2}] $poly0 [expr {$x + $length / 2}] $poly1 $gate
            if {$x == [lindex $fingers 0]} {
                add poly [expr {$x - $pad_half}] [expr {$pad0 - [get pad_enclose]}] \
                    [expr {[lindex $fingers end] + $pad_half}] [expr {$pad1 + [get pad_enclose]}] $gate
            }
            if {$x == [dict get $pads $row,[dict get $device name]]} {
                add pc [expr {$x - $contact / 2}] $pad0 [expr {$x + $contact / 2}] $pad1 $gate
                lappend terminals [list gate $gate $row $x $pad0 $pad1]
            }

            # Left node
            lassign [dict get $nodes $row $k left] kind net escapes
            if {$kind eq "end"} {
                set island [list [expr {$x - [end_reach $length $escapes]}] $y0 $y1]
                set centre [expr {$x - [contact_offset $length $escapes]}]
                add $cut [expr {$centre - $contact / 2}] [expr {$y0 + $enclose}] [expr {$centre + $contact / 2}] [expr {$y1 - $enclose}] $net
                lappend terminals [list diff $net $row $centre [expr {$y0 + $enclose}] [expr {$y1 - $enclose}]]
            }

            # Right node
            lassign [dict get $nodes $row $k right] kind net escapes
            if {$kind eq "end"} {
                set end [expr {$x + [end_reach $length $escapes]}]
                set centre [expr {$x + [contact_offset $length $escapes]}]
                add $cut [expr {$centre - $contact / 2}] [expr {$y0 + $enclose}] [expr {$centre + $contact / 2}] [expr {$y1 - $enclose}] $net
                lappend terminals [list diff $net $row $centre [expr {$y0 + $enclose}] [expr {$y1 - $enclose}]]
                lappend islands($row) [list [lindex $island 0] $end $y0 $y1]
            } elseif {$kind eq "shared"} {
                set next [expr {$offset + [lindex $xs [expr {$k + 1}]]}]
                set next_length [dict get [lindex $arrangement [expr {$k + 1}] $row 0] l]
                set centre [shared_centre $x $next $length $next_length $escapes]
                add $cut [expr {$centre - $contact / 2}] [expr {$y0 + $enclose}] [expr {$centre + $contact / 2}] [expr {$y1 - $enclose}] $net
                lappend terminals [list diff $net $row $centre [expr {$y0 + $enclose}] [expr {$y1 - $enclose}]]
            }
        }
    }
    return [list $terminals [array get islands]]
}

# Diffusion islands; in a core cell the PMOS implant must reach both sides or stay pSD.b away
proc place::draw_islands {islands width policy margin} {
    set grow [get pdiff_grow]
    foreach row {0 1} {
        if {![dict exists $islands $row]} {
            continue
        }
        set list [lsort -real -index 0 [dict get $islands $row]]
        if {$row == 1} {
            for {set i 0} {$i < [llength $list] - 1} {incr i} {
                set gap [expr {[lindex $list [expr {$i + 1}] 0] - [lindex $list $i 1]}]
                if {$gap > 2 * $grow && $gap < 2 * $grow + [get psd_space]} {
                    lset list $i 1 [expr {[lindex $list [expr {$i + 1}] 0] - [get diff_space]}]
                }
            }
            if {$policy ne "hardened"} {
                lset list 0 0 [expr {min([lindex $list 0 0], $margin)}]
                lset list end 1 [expr {max([lindex $list end 1], $width - $margin)}]
            }
        }
        set type [expr {$row == 0 ? "ndiff" : "pdiff"}]
        foreach island $list {
            lassign $island x0 x1 y0 y1
            add $type $x0 $y0 $x1 $y1
        }
    }
}

# Metal1 of the contacts and pads: supply strips to their rail (and in a core cell
# on to the inner band), signal strips and pads as terminals for the router
proc place::metal {terminals width strap} {
    set half [expr {[get strip] / 2.0}]
    set end [get m1_end]
    set contact [get contact]
    set height [get height]
    set rail [get rail]
    set fixed [list [list m1 0.0 [expr {-$rail}] $width $rail VSS] \
        [list m1 0.0 [expr {$height - $rail}] $width [expr {$height + $rail}] VDD]]
    set routed {}
    set supply_gates {}

    # Strap the supply contact nearest a cell side to its inner band, and more
    # only where the band would run LU.d from a strap. A strap walls off the Metal1
    # rows between the pad rows, so none stands inside the cell without need.
    set straps {}
    if {$strap} {
        foreach net {VSS VDD} {
            set xs [lsort -real [lmap terminal $terminals {
                expr {[lindex $terminal 0] eq "diff" && [lindex $terminal 1] eq $net
                    ? [lindex $terminal 3] : [continue]}
            }]]
            if {[llength $xs] == 0} {
                continue
            }
            set first [lindex $xs 0]
            set last [lindex $xs end]
            set chosen [expr {$first <= $width - $last ? $first : $last}]
            dict lappend straps $net $chosen
            foreach x $xs {
                set nearest [tcl::mathfunc::min {*}[lmap y [dict get $straps $net] {expr {abs($y - $x)}}]]
                if {$nearest > [get tie_reach]} {
                    dict lappend straps $net $x
                }
            }
            set reach [tcl::mathfunc::max {*}[lmap y [dict get $straps $net] {expr {max($y, $width - $y)}}]]
            if {[llength [dict get $straps $net]] == 1 && $reach > [get tie_reach]} {
                dict lappend straps $net [expr {$chosen == $first ? $last : $first}]
            }

            # Close what the straps leave of the band past LU.d, from the left: the
            # contact that reaches the first such point and lies furthest right
            set reach [get tie_reach]
            while {[set open [band_gap [dict get $straps $net] $width $reach]] ne {}} {
                set pick [lindex [lmap x $xs {expr {abs($x - $open) <= $reach + 1e-9 ? $x : [continue]}}] end]
                if {$pick eq {} || $pick in [dict get $straps $net]} {
                    error "rule [get tie_reach_source]: the $net band of a core cell [um $width] um wide is\
                        further than [um $reach] um from every $net contact at [um $open] um"
                }
                dict lappend straps $net $pick
            }
        }
    }
    foreach terminal $terminals {
        lassign $terminal kind net row x low high
        set strapped [expr {[dict exists $straps $net] && $x in [dict get $straps $net]}]
        set x1 [snap [expr {$x - $half}]]
        set x2 [snap [expr {$x + $half}]]
        set y1 [snap [expr {$low - $end}]]
        set y2 [snap [expr {$high + $end}]]
        if {$kind eq "diff" && $net eq "VSS"} {
            if {$row != 0} {
                error "net VSS reaches a PMOS diffusion; only NMOS sources may tie to VSS"
            }
            set y1 0.0
            if {$strapped} {
                set middle [expr {([lindex [get pband] 0] + [lindex [get pband] 1]) / 2.0}]
                add psc [expr {$x - $contact / 2}] [expr {$middle - $contact / 2}] \
                    [expr {$x + $contact / 2}] [expr {$middle + $contact / 2}] VSS
                set y2 [snap [expr {$middle + $contact / 2 + $end}]]
            }
        } elseif {$kind eq "diff" && $net eq "VDD"} {
            if {$row != 1} {
                error "net VDD reaches an NMOS diffusion; only PMOS sources may tie to VDD"
            }
            set y2 $height
            if {$strapped} {
                set middle [expr {([lindex [get nband] 0] + [lindex [get nband] 1]) / 2.0}]
                add nsc [expr {$x - $contact / 2}] [expr {$middle - $contact / 2}] \
                    [expr {$x + $contact / 2}] [expr {$middle + $contact / 2}] VDD
                set y1 [snap [expr {$middle - $contact / 2 - $end}]]
            }
        } else {
            lappend routed [list $net $x1 $y1 $x2 $y2]
            if {$kind eq "gate" && [is_supply $net] && $net ni $supply_gates} {
                lappend supply_gates $net
            }
        }
        add m1 $x1 $y1 $x2 $y2 $net
        lappend fixed [list m1 $x1 $y1 $x2 $y2 $net]
    }

    # A gate on a supply is routed to its rail
    foreach net $supply_gates {
        set y [expr {$net eq "VSS" ? 0.0 : $height}]
        lappend routed [list $net 0.0 [expr {$y - $rail}] $width [expr {$y + $rail}]]
    }
    return [list $fixed $routed]
}

# Leftmost point of a band from 0 to width further than reach from every strap, or nothing
proc place::band_gap {straps width reach} {
    set straps [lsort -real $straps]
    if {[lindex $straps 0] > $reach + 1e-9} {
        return 0.0
    }
    foreach a [lrange $straps 0 end-1] b [lrange $straps 1 end] {
        if {$b - $a > 2 * $reach + 1e-9} {
            return [expr {$a + $reach}]
        }
    }
    if {$width - [lindex $straps end] > $reach + 1e-9} {
        return [expr {[lindex $straps end] + $reach}]
    }
    return {}
}

# Shift of the devices inside the cell that puts the most port columns on Metal2
# tracks, nearest the centre among equals
proc place::offset {arrangement xs nodes strap low high margin width ports} {
    set grid [get grid]
    set least [snap_up [expr {$margin - $low}]]
    set most [expr {$width - $margin - $high}]
    set centre [expr {$margin - $low + ($width - 2 * $margin - $high + $low) / 2.0}]
    set columns [port_columns $arrangement $xs $nodes $strap $ports]
    set best {}
    for {set shift $least} {$shift <= $most + 1e-9} {set shift [expr {$shift + $grid}]} {
        set shift [snap $shift]
        set candidate [list [aligned $columns $shift] [expr {-abs($shift - $centre)}] $shift]
        if {$best eq {} || [lindex $candidate 0] > [lindex $best 0]
                || ([lindex $candidate 0] == [lindex $best 0] && [lindex $candidate 1] > [lindex $best 1] + 1e-9)} {
            set best $candidate
        }
    }
    if {$best eq {}} {
        error "devices [format %.3f [expr {$high - $low}]] um wide do not fit a cell of $width um"
    }
    return [lindex $best 2]
}

# Metal2 track positions inside a cell
proc place::tracks {width} {
    set result {}
    for {set x [get metal2_offset]} {$x < $width} {set x [expr {$x + [get m2pitch]}]} {
        lappend result [snap $x]
    }
    return $result
}

# Metal1 track positions from rail to rail
proc place::rows {} {
    set result {}
    for {set k 0} {$k <= [get tracks]} {incr k} {
        lappend result [snap [expr {$k * [get m1pitch]}]]
    }
    return $result
}

# Draw one order of a cell with a site more in each of its grown gaps, and as
# many more at its edge, and return the router's settings with the width, the
# shift of the devices and the column centres of each slice
proc place::draw_order {order gaps extra margin separation ports frame strap across} {
    variable shapes
    set shapes {}
    set site [get site]
    if {[dict exists $order slices]} {
        set parts [lmap slice [dict get $order slices] slice_gaps $gaps {
            dict replace $slice xs [widen [dict get $slice xs] $slice_gaps]
        }]
        set joined [compose $parts $margin $separation $ports $extra]
        foreach key {arrangement xs nodes stripes meets width} {
            set $key [dict get $joined $key]
        }
        set offset 0.0
        set first 0
        set columns_of {}
        foreach part $parts {
            set count [llength [dict get $part arrangement]]
            lappend columns_of [lrange $xs $first [expr {$first + $count - 1}]]
            incr first $count
        }
    } else {
        set arrangement [dict get $order arrangement]
        set xs [widen [dict get $order xs] [lindex $gaps 0]]
        set nodes [dict get $order nodes]
        lassign [extent $arrangement $xs $nodes] low high
        set content [expr {$high - $low + 2 * $margin}]
        set width [expr {(ceil($content / $site - 1e-6) + $extra) * $site}]
        set offset [offset $arrangement $xs $nodes $strap $low $high $margin $width $ports]
        set stripes {}
        set meets {}
        set columns_of [list $xs]
    }
    draw_frame $width $frame $stripes
    lassign [draw_devices $arrangement $xs $nodes $offset] terminals islands
    draw_islands $islands $width $frame $margin
    lassign [metal $terminals $width $strap] fixed routed
    set columns [lsort -real -unique [lmap terminal $terminals {lindex $terminal 3}]]

    # Pad centres, so that a pad off the Metal1 tracks is reached
    set pad_nodes [lmap terminal $terminals {
        lassign $terminal kind net row x low high
        expr {$kind eq "gate" ? [list $x [snap [expr {($low + $high) / 2.0}]]] : [continue]}
    }]

    # Slices meet in the middle of each gap
    set bounds [concat 0.0 $meets $width]
    set slices [lmap left [lrange $bounds 0 end-1] right [lrange $bounds 1 end] {list $left $right}]
    return [dict create width $width offset $offset columns_of $columns_of \
        settings [route_settings $width $fixed $routed $ports $columns $pad_nodes $slices $across]]
}

# Router settings of a drawn cell; a cell without copies is one slice
proc place::route_settings {width fixed routed ports columns {pad_nodes {}} {slices {}} {across {}}} {
    if {[llength $slices] == 0} {
        set slices [list [list 0.0 $width]]
    }
    return [dict create width $width height [get height] grid [get grid] columns $columns \
        tracks [tracks $width] rows [rows] pad_nodes $pad_nodes slices $slices across $across \
        row_pitch [get m1pitch] track_pitch [get m2pitch] \
        wire_m1 [get strip] wire_m2 [get m2_wire] wire_m3 [get m3_wire] \
        cut_v1 [get cut] cut_v2 [get cut2] \
        space_m1 [get m1_space] space_m2 [get m2_space] space_m3 [get m3_space] \
        space_v1 [get cut_space] space_v2 [get cut2_space] \
        width_m1 [get m1_width] width_m2 [get m2_wire] width_m3 [get m3_wire] \
        width_v1 [get cut] width_v2 [get cut2] \
        area_m1 [get m1_area] area_m2 [get m2_area] area_m3 [get m3_area] \
        landing_v1 [list [get landing] [get m2_landing]] landing_v2 [get via2_landing] \
        fixed $fixed terminals $routed ports $ports]
}
