# Frame, column placement and device geometry

namespace eval place {
    variable strap_supplies 0
    variable frame {}
    variable shapes {}
    variable grid 0
}

proc place::r {name {layer ""}} {
    return [rules::get $name $layer]
}

proc place::t {key} {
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

proc place::add {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    lappend shapes [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2] $net]
}

proc place::f {key} {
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
    set height [expr {[t tracks] * $m1pitch}]
    set site [expr {[t site_pitches] * $m2pitch}]

    # Contact, poly pad and strip sizes
    set contact [r Cnt.a]
    set enclose [r Cnt.c]
    set pad_enclose [r Cnd.d]
    set m1_end [r M1.c1]
    set via_width [r {V1.a + 2 * M2.c}]
    set strip [expr {max([r M1.a], $contact, $via_width)}]
    set pad [expr {$contact + 2 * $pad_enclose}]
    set band_need [expr {$contact + 2 * $enclose}]

    # Outer tie bands
    set tie_half [t tie_half]
    if {2 * $tie_half < $band_need} {
        error "rule Cnt.c: a tie band of [expr {2 * $tie_half}] um cannot hold a contact (Cnt.a + 2 Cnt.c = $band_need um)"
    }
    lassign [t inner_ptie] pband0 pband1
    lassign [t inner_ntie] nband0 nband1
    foreach {name low high} [list inner_ptie $pband0 $pband1 inner_ntie $nband0 $nband1] {
        if {$high - $low < $band_need - 1e-9} {
            error "rule Cnt.c: template $name is [expr {$high - $low}] um, below Cnt.a + 2 Cnt.c = $band_need um"
        }
    }

    # NWell edge against the inner bands
    set nwell_y [t nwell_y]
    if {$nwell_y - $pband1 < [r NW.f] - 1e-9} {
        error "rule NW.f: [r NW.f] um from P tie to NWell does not fit the template\
            (inner p tie ends at $pband1 um, NWell edge at $nwell_y um)"
    }
    if {$nband0 - $nwell_y < [r NW.e] - 1e-9} {
        error "rule NW.e: [r NW.e] um NWell overlap of N tie does not fit the template\
            (NWell edge at $nwell_y um, inner n tie starts at $nband0 um)"
    }

    # Device rows
    set nmos_bottom [expr {$tie_half + [r {pSD.j + pSD.c1}]}]
    set pmos_top [expr {$height - $tie_half - [r {pSD.i + pSD.d1}]}]

    # Poly pads sit above the NMOS row and below the PMOS row: the pad must clear
    # the diffusion (Cnt.e) and its Metal1 must clear the contact strips (M1.b)
    set pad_offset [expr {max([r Cnt.e], -$enclose + $m1_end + [r M1.b] + $m1_end)}]
    set pad_room [expr {$pad_offset + $contact + $pad_enclose + [r Gat.d]}]
    set nmos_max [expr {$pband0 - $pad_room - $nmos_bottom}]
    set pmos_max [expr {$pmos_top - $pad_room - $nband1}]
    if {$nwell_y - ($nmos_bottom + $nmos_max) < [r NW.d] - 1e-9} {
        set nmos_max [expr {$nwell_y - [r NW.d] - $nmos_bottom}]
    }

    # Side clearances: p+ ties stay far enough in that abutted implants keep pSD.b
    set tie_grow [rules::bloat PSD allpactivetap]
    set pdiff_grow [rules::bloat PSD allpactivenontap]
    set stripe_offset [snap_up [expr {[t psd_space] / 2.0 + $tie_grow}]]
    set stripe_width $band_need
    set to_stripe [expr {max([r Act.b], [t psd_to_nactive] + $tie_grow)}]
    set core_margin [expr {max([r Act.b] / 2.0, $pdiff_grow)}]

    set frame [dict create \
        height $height site $site m1pitch $m1pitch m2pitch $m2pitch \
        rail [expr {[t rail_width] / 2.0}] tie_half $tie_half \
        nwell_y $nwell_y pband [list $pband0 $pband1] nband [list $nband0 $nband1] \
        nmos_bottom $nmos_bottom pmos_top $pmos_top nmos_max $nmos_max pmos_max $pmos_max \
        pad_offset $pad_offset contact $contact enclose $enclose pad $pad \
        pad_enclose $pad_enclose m1_end $m1_end strip $strip m1_space [r M1.b] \
        gate_to_contact [r Cnt.f] poly_space [r Gat.b] poly_end [r Gat.c] \
        diff_space [r Act.b] nwell_enclose [r NW.e] \
        stripe_offset $stripe_offset stripe_width $stripe_width to_stripe $to_stripe \
        core_margin $core_margin pdiff_grow $pdiff_grow psd_space [t psd_space] \
        band_contact_space [r Cnt.b] grid $grid]
    return $frame
}

# Columns: devices paired by common gate, NMOS with PMOS
proc place::columns {devices} {
    set nmos {}
    set pmos {}
    foreach device $devices {
        if {[dict get $device type] eq "n"} {
            lappend nmos $device
        } else {
            lappend pmos $device
        }
    }
    set columns {}
    set used {}
    foreach n $nmos {
        set partner {}
        foreach p $pmos {
            if {[dict get $p name] in $used} {
                continue
            }
            if {[dict get $p g] eq [dict get $n g]} {
                set partner $p
                lappend used [dict get $p name]
                break
            }
        }
        lappend columns [list $n $partner]
    }
    foreach p $pmos {
        if {[dict get $p name] ni $used} {
            lappend columns [list {} $p]
        }
    }
    return $columns
}

# Diffusion terminals of every net, for deciding which shared nodes need a contact
proc place::terminal_counts {devices ports} {
    set counts {}
    foreach device $devices {
        foreach key {s d g} {
            dict incr counts [dict get $device $key]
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
proc place::escapes {net} {
    variable strap_supplies
    return [expr {![is_supply $net] || $strap_supplies}]
}

# One row of an arrangement: device, left net and right net per column
proc place::oriented {device flip} {
    if {$device eq {}} {
        return {}
    }
    if {$flip} {
        return [list $device [dict get $device d] [dict get $device s]]
    }
    return [list $device [dict get $device s] [dict get $device d]]
}

# Gate centres and node kinds for one arrangement
proc place::measure {arrangement counts} {
    set contact [f contact]
    set to_contact [f gate_to_contact]
    set escape [expr {[f strip] + [f m1_space]}]
    set pad_pitch [expr {max([f pad] + [f poly_space], [f strip] + [f m1_space])}]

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
                dict set nodes $row $k left [list end $left [escapes $left]]
                continue
            }
            lassign [lindex $arrangement $before $row] other other_left other_right
            set other_length [dict get $other l]
            set shared [expr {$other_right eq $left && $before == $k - 1 \
                && [dict get $other w] == [dict get $device w]}]
            if {$shared && [dict get $counts $left] <= 2 && ![is_supply $left]} {
                set need [expr {$other_length / 2.0 + [f poly_space] + $length / 2.0}]
                set node [list plain $left 0]
                dict set nodes $row $before right $node
                dict set nodes $row $k left $node
            } elseif {$shared} {
                set escapes [escapes $left]
                set half [expr {$to_contact + $contact / 2.0}]
                set need [expr {$other_length / 2.0 + 2 * $half + $length / 2.0}]
                if {$escapes} {
                    set need [expr {max($need, 2 * $escape)}]
                }
                set node [list shared $left $escapes]
                dict set nodes $row $before right $node
                dict set nodes $row $k left $node
            } else {
                set escape_right [escapes $other_right]
                set escape_left [escapes $left]
                set need [expr {[end_reach $other_length $escape_right] \
                    + [f diff_space] + [end_reach $length $escape_left]}]
                dict set nodes $row $before right [list end $other_right $escape_right]
                dict set nodes $row $k left [list end $left $escape_left]
            }
            set x [expr {max($x, [lindex $xs $before] + $need)}]
        }
        lappend xs $x
    }
    foreach row {0 1} {
        set last [dict get $previous $row]
        if {$last >= 0} {
            set right [lindex $arrangement $last $row 2]
            dict set nodes $row $last right [list end $right [escapes $right]]
        }
    }
    return [list $xs $nodes]
}

# Distance from a gate centre to its end contact's centre, and to the diffusion end
proc place::contact_offset {length escapes} {
    set centre [expr {$length / 2.0 + [f gate_to_contact] + [f contact] / 2.0}]
    if {$escapes} {
        set centre [expr {max($centre, [f strip] + [f m1_space])}]
    }
    return $centre
}

proc place::end_reach {length escapes} {
    return [expr {[contact_offset $length $escapes] + [f contact] / 2.0 + [f enclose]}]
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

# Choose the order and orientation of columns with the least width
proc place::arrange {columns counts} {
    set count [llength $columns]
    set best {}
    set best_width 1e9
    set orders [permutations [iota $count]]
    if {$count > 4} {
        set orders [list [iota $count]]
    }
    foreach order $orders {
        set flips [expr {1 << (2 * $count)}]
        for {set mask 0} {$mask < $flips} {incr mask} {
            set arrangement {}
            set position 0
            foreach index $order {
                lassign [lindex $columns $index] n p
                set nflip [expr {($mask >> (2 * $position)) & 1}]
                set pflip [expr {($mask >> (2 * $position + 1)) & 1}]
                lappend arrangement [list [oriented $n $nflip] [oriented $p $pflip]]
                incr position
            }
            lassign [measure $arrangement $counts] xs nodes
            lassign [extent $arrangement $xs $nodes] low high
            set width [expr {$high - $low}]
            if {$width < $best_width - 1e-9} {
                set best_width $width
                set best [list $arrangement $xs $nodes]
            }
        }
    }
    return $best
}

proc place::iota {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

proc place::permutations {list} {
    if {[llength $list] <= 1} {
        return [list $list]
    }
    set result {}
    foreach item $list {
        set rest [lsearch -all -inline -not -exact $list $item]
        foreach tail [permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}

# Cell width in sites and the left edge of the devices
proc place::margins {policy} {
    if {$policy eq "hardened"} {
        return [expr {[f stripe_offset] + [f stripe_width] + [f to_stripe]}]
    }
    return [f core_margin]
}

# Bands, NWell, rails, band contacts and side stripes
proc place::draw_frame {width policy} {
    set height [f height]
    set tie [f tie_half]
    set contact [f contact]
    lassign [f pband] pband0 pband1
    lassign [f nband] nband0 nband1
    set overlap [f nwell_enclose]

    add nwell [expr {-$overlap}] [f nwell_y] [expr {$width + $overlap}] [expr {$height + $tie + $overlap}]
    add psd 0 [expr {-$tie}] $width $tie VSS
    add psd 0 $pband0 $width $pband1 VSS
    add nsd 0 $nband0 $width $nband1 VDD
    add nsd 0 [expr {$height - $tie}] $width [expr {$height + $tie}] VDD
    add m1 0 [expr {-[f rail]}] $width [f rail] VSS
    add m1 0 [expr {$height - [f rail]}] $width [expr {$height + [f rail]}] VDD

    # Contact the outer bands under the rails, one contact a site
    for {set x [expr {[f site] / 2.0}]} {$x < $width} {set x [expr {$x + [f site]}]} {
        add psc [expr {$x - $contact / 2}] [expr {-$contact / 2}] [expr {$x + $contact / 2}] [expr {$contact / 2}] VSS
        add nsc [expr {$x - $contact / 2}] [expr {$height - $contact / 2}] [expr {$x + $contact / 2}] [expr {$height + $contact / 2}] VDD
    }

    # Close the rings at both sides of a hardened cell
    if {$policy eq "hardened"} {
        set offset [f stripe_offset]
        set stripe [f stripe_width]
        foreach x0 [list $offset [expr {$width - $offset - $stripe}]] {
            add psd $x0 0 [expr {$x0 + $stripe}] $pband1 VSS
            add nsd $x0 $nband0 [expr {$x0 + $stripe}] $height VDD
        }
    }
}

# Contact the inner bands and strap them to the rails (TAP)
proc place::draw_tap_straps {width} {
    set contact [f contact]
    set half [expr {[f strip] / 2.0}]
    set end [f m1_end]
    lassign [f pband] pband0 pband1
    lassign [f nband] nband0 nband1
    set pmid [expr {($pband0 + $pband1) / 2.0}]
    set nmid [expr {($nband0 + $nband1) / 2.0}]
    for {set x [expr {[f site] / 2.0}]} {$x < $width} {set x [expr {$x + [f site]}]} {
        add psc [expr {$x - $contact / 2}] [expr {$pmid - $contact / 2}] [expr {$x + $contact / 2}] [expr {$pmid + $contact / 2}] VSS
        add nsc [expr {$x - $contact / 2}] [expr {$nmid - $contact / 2}] [expr {$x + $contact / 2}] [expr {$nmid + $contact / 2}] VDD
        add m1 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$pmid + $contact / 2 + $end}] VSS
        add m1 [expr {$x - $half}] [expr {$nmid - $contact / 2 - $end}] [expr {$x + $half}] [f height] VDD
    }
}

# Rows of diffusion, contacts, gates and pads; returns the routing terminals
proc place::draw_devices {arrangement xs nodes offset} {
    set terminals {}
    set contact [f contact]
    set enclose [f enclose]
    set pad_half [expr {[f pad] / 2.0}]

    # Row extents and pad positions from the widest device of each row
    set widest {0 0.0 1 0.0}
    foreach column $arrangement {
        foreach row {0 1} {
            set item [lindex $column $row]
            if {$item ne {}} {
                set w [dict get [lindex $item 0] w]
                if {$w > [dict get $widest $row]} {
                    dict set widest $row $w
                }
            }
        }
    }
    foreach {row limit label} {0 nmos_max NMOS 1 pmos_max PMOS} {
        if {[dict get $widest $row] > [f $limit] + 1e-9} {
            error "$label width [dict get $widest $row] um exceeds the [f $limit] um that the template\
                leaves under Cnt.e, Cnd.d, Gat.d and M1.b"
        }
    }
    set ntop [expr {[f nmos_bottom] + [dict get $widest 0]}]
    set pbottom [expr {[f pmos_top] - [dict get $widest 1]}]
    set npad [list [expr {$ntop + [f pad_offset]}] [expr {$ntop + [f pad_offset] + $contact}]]
    set ppad [list [expr {$pbottom - [f pad_offset] - $contact}] [expr {$pbottom - [f pad_offset]}]]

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
                set y0 [f nmos_bottom]
                set y1 [expr {$y0 + $w}]
                lassign $npad pad0 pad1
                set poly0 [expr {$y0 - [f poly_end]}]
                set poly1 [expr {$pad1 + [f pad_enclose]}]
            } else {
                set y1 [f pmos_top]
                set y0 [expr {$y1 - $w}]
                lassign $ppad pad0 pad1
                set poly0 [expr {$pad0 - [f pad_enclose]}]
                set poly1 [expr {$y1 + [f poly_end]}]
            }
            if {$w - 2 * $enclose < $contact - 1e-9} {
                error "device [dict get $device name]: w = $w um cannot hold a contact (Cnt.a + 2 Cnt.c)"
            }

            # Gate and its pad
            add poly [expr {$x - $length / 2}] $poly0 [expr {$x + $length / 2}] $poly1 [dict get $device g]
            add poly [expr {$x - $pad_half}] [expr {$pad0 - [f pad_enclose]}] [expr {$x + $pad_half}] [expr {$pad1 + [f pad_enclose]}] [dict get $device g]
            add pc [expr {$x - $contact / 2}] $pad0 [expr {$x + $contact / 2}] $pad1 [dict get $device g]
            lappend terminals [list gate [dict get $device g] $row $x $pad0 $pad1]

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
                set centre [expr {($x + $next) / 2.0}]
                add $cut [expr {$centre - $contact / 2}] [expr {$y0 + $enclose}] [expr {$centre + $contact / 2}] [expr {$y1 - $enclose}] $net
                lappend terminals [list diff $net $row $centre [expr {$y0 + $enclose}] [expr {$y1 - $enclose}]]
            }
        }
    }
    return [list $terminals [array get islands] $npad $ppad]
}

# Diffusion islands; in a core cell the PMOS implant must reach both sides or stay pSD.b away
proc place::draw_islands {islands width policy margin} {
    set grow [f pdiff_grow]
    foreach row {0 1} {
        if {![dict exists $islands $row]} {
            continue
        }
        set list [lsort -real -index 0 [dict get $islands $row]]
        if {$row == 1} {
            for {set i 0} {$i < [llength $list] - 1} {incr i} {
                set gap [expr {[lindex $list [expr {$i + 1}] 0] - [lindex $list $i 1]}]
                if {$gap > 2 * $grow && $gap < 2 * $grow + [f psd_space]} {
                    lset list $i 1 [expr {[lindex $list [expr {$i + 1}] 0] - [f diff_space]}]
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
