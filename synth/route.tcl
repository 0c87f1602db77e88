# Maze router on the Metal1 and Metal2 tracks

namespace eval route {
    # Rip-ups one cell may spend before the run stops
    variable ripup_limit 40
    # Searches one connection may repeat after its own wiring closed a notch
    variable retry_limit 12
    # Times one net may meet the same blocking nets before the run calls it a cycle
    variable cycle_limit 2
    # Cost of a via and the weight of Metal2 against Metal1, so that Metal2 stays free
    variable via_cost 1000
    variable metal2_weight 3
    # Cost of each wire of another net that a rip-up search runs through, and the
    # cost a wire gains each time nets fight over it, so that rip-ups do not cycle
    variable ripup_penalty 100000
    variable history_cost 400

    # Grid, items and routing state of the cell in hand
    variable config {}
    variable columns {}
    variable rows {}
    variable track_rows {}
    variable tracks {}
    variable state {items draw near owner fixed blocked adjacent banned tree pins history pin_span up_of down_of}
    foreach name $state {
        variable $name
    }
}

proc route::nm {value} {
    return [expr {int(round($value * 1000.0))}]
}

proc route::um {value} {
    return [expr {$value / 1000.0}]
}

proc route::setting {key} {
    variable config
    return [dict get $config $key]
}

# Relation of two rectangles on one layer: far, touch, close, bad where they join
# into wide metal, or neck where they join through less than the least width
proc route::relation {a b space width} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set gx [expr {max($ax1, $bx1) - min($ax2, $bx2)}]
    set gy [expr {max($ay1, $by1) - min($ay2, $by2)}]
    if {$gx < 0 && $gy < 0} {
        # Overlapping bars of one direction off each other's centre line make wide
        # metal; allow only the overlap of a jog
        set aw [expr {$ax2 - $ax1}]
        set ah [expr {$ay2 - $ay1}]
        set bw [expr {$bx2 - $bx1}]
        set bh [expr {$by2 - $by1}]
        if {$ah > $aw && $bh > $bw && $ax1 + $ax2 != $bx1 + $bx2 && -$gy > max($aw, $bw)} {
            return bad
        }
        if {$aw > $ah && $bw > $bh && $ay1 + $ay2 != $by1 + $by2 && -$gx > max($ah, $bh)} {
            return bad
        }

        # Corners that overlap only in part leave a neck as wide as the overlap's diagonal
        set inside_x [expr {($ax1 <= $bx1 && $ax2 >= $bx2) || ($bx1 <= $ax1 && $bx2 >= $ax2)}]
        set inside_y [expr {($ay1 <= $by1 && $ay2 >= $by2) || ($by1 <= $ay1 && $by2 >= $ay2)}]
        if {!$inside_x && !$inside_y && $gx * $gx + $gy * $gy < $width * $width} {
            return neck
        }
        return touch
    }
    if {($gx == 0 && $gy < 0) || ($gy == 0 && $gx < 0)} {
        # Rectangles that only abut join along their common edge
        return [expr {-($gx + $gy) < $width ? "neck" : "touch"}]
    }
    if {$gx <= 0} {
        return [expr {$gy < $space ? "close" : "far"}]
    }
    if {$gy <= 0} {
        return [expr {$gx < $space ? "close" : "far"}]
    }
    return [expr {$gx * $gx + $gy * $gy < $space * $space ? "close" : "far"}]
}

# Gap between two rectangles that are close but apart
proc route::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set xs [lsort -integer [list [expr {max($ax1, $bx1)}] [expr {min($ax2, $bx2)}]]]
    set ys [lsort -integer [list [expr {max($ay1, $by1)}] [expr {min($ay2, $by2)}]]]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

proc route::contains {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    return [expr {$ox1 <= $ix1 && $oy1 <= $iy1 && $ox2 >= $ix2 && $oy2 >= $iy2}]
}

proc route::space {layer} {
    return [setting space_$layer]
}

proc route::least {layer} {
    return [setting width_$layer]
}

# Rectangle pairs of two items on one layer: {layer a b relation} each
proc route::pairs {a b} {
    variable items
    set result {}
    foreach ra $items($a) {
        set layer [lindex $ra 0]
        foreach rb $items($b) {
            if {[lindex $rb 0] eq $layer} {
                set first [lrange $ra 1 4]
                set second [lrange $rb 1 4]
                lappend result [list $layer $first $second \
                    [relation $first $second [space $layer] [least $layer]]]
            }
        }
    }
    return $result
}

# Relation of two items: the worst over their rectangles on shared layers
proc route::item_relation {a b} {
    set worst far
    foreach pair [pairs $a $b] {
        set relation [lindex $pair 3]
        if {$relation in {close bad neck}} {
            return $relation
        }
        if {$relation eq "touch"} {
            set worst touch
        }
    }
    return $worst
}

proc route::add_item {id rects {shown ""}} {
    variable items
    variable draw
    set items($id) $rects
    set draw($id) [expr {$shown eq "" ? $rects : $shown}]
}

# Build the grid, its items and their neighbours
proc route::prepare {settings} {
    variable config
    variable columns
    variable rows
    variable track_rows
    variable tracks
    variable state
    foreach name $state {
        variable $name
        array unset $name
        array set $name {}
    }

    # Lengths in nanometres from here on, so that equal edges compare equal
    set config {}
    foreach key {width height wire m2_wire cut space_m1 space_m2 space_v1 width_m1 width_m2 width_v1 keep_m1 keep_m2 area_m1 area_m2} {
        dict set config $key [nm [dict get $settings $key]]
    }
    dict set config area_m1 [expr {int(round([dict get $settings area_m1] * 1e6))}]
    dict set config area_m2 [expr {int(round([dict get $settings area_m2] * 1e6))}]
    lassign [dict get $settings landing] lower upper
    dict set config landing [list [nm [lindex $lower 0]] [nm [lindex $lower 1]]]
    dict set config m2_landing [list [nm [lindex $upper 0]] [nm [lindex $upper 1]]]
    set tracks [lsort -integer -unique [lmap x [dict get $settings tracks] {nm $x}]]
    set columns [lsort -integer -unique [concat $tracks [lmap x [dict get $settings columns] {nm $x}]]]
    set track_rows [lsort -integer -unique [lmap y [dict get $settings rows] {nm $y}]]

    # A pad off the Metal1 tracks gets a node of its own at its centre, joined
    # only up and down its column
    set pad_nodes [dict create]
    if {[dict exists $settings pad_nodes]} {
        foreach point [dict get $settings pad_nodes] {
            lassign $point x y
            dict set pad_nodes [nm $x],[nm $y] 1
        }
    }
    set rows [lsort -integer -unique [concat $track_rows \
        [lmap key [dict keys $pad_nodes] {lindex [split $key ,] 1}]]]
    set width [setting width]
    set height [setting height]
    set half [expr {[setting wire] / 2}]
    lassign [setting landing] landing_width landing_height
    lassign [setting m2_landing] m2_landing_width m2_landing_height
    set m2_half [expr {[setting m2_wire] / 2}]
    set cut_half [expr {[setting cut] / 2}]

    # Metal1 nodes and wires
    set column_count [llength $columns]
    set row_count [llength $rows]
    set present [dict create]
    for {set c 0} {$c < $column_count} {incr c} {
        set x [lindex $columns $c]
        for {set r 0} {$r < $row_count} {incr r} {
            set y [lindex $rows $r]
            if {$y in $track_rows || [dict exists $pad_nodes $x,$y]} {
                dict lappend present $c $r
            }
        }
    }
    for {set c 0} {$c < $column_count} {incr c} {
        set x [lindex $columns $c]
        set on_track [expr {$x in $tracks}]
        set column_rows [dict get $present $c]
        foreach r $column_rows r_above [lrange $column_rows 1 end] {
            set y [lindex $rows $r]
            add_item n,$c,$r [list [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
            set on_row [expr {$y in $track_rows}]
            if {$on_row && $c + 1 < $column_count} {
                set next [lindex $columns [expr {$c + 1}]]
                add_item h,$c,$r [list [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$next + $half}] [expr {$y + $half}]]]
                lappend adjacent(n,$c,$r) [list n,[expr {$c + 1}],$r [expr {$next - $x}] h,$c,$r]
                lappend adjacent(n,[expr {$c + 1}],$r) [list n,$c,$r [expr {$next - $x}] h,$c,$r]
            }
            if {$r_above ne ""} {
                set above [lindex $rows $r_above]
                add_item v,$c,$r [list [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$above + $half}]]]
                lappend adjacent(n,$c,$r) [list n,$c,$r_above [expr {$above - $y}] v,$c,$r]
                lappend adjacent(n,$c,$r_above) [list n,$c,$r [expr {$above - $y}] v,$c,$r]
                set up_of($c,$r) $r_above
                set down_of($c,$r_above) $r
            }
            if {!$on_track || !$on_row} {
                continue
            }

            # Vias, Metal2 and pins only where a Metal2 track crosses a Metal1 track
            set m2_low [expr {$y - $m2_landing_height / 2}]
            set m2_high [expr {$y + $m2_landing_height / 2}]
            if {$m2_low < [setting keep_m2] || $m2_high > $height - [setting keep_m2]} {
                continue
            }
            set landing [list m1 [expr {$x - $landing_width / 2}] [expr {$y - $landing_height / 2}] \
                [expr {$x + $landing_width / 2}] [expr {$y + $landing_height / 2}]]
            set m2_landing [list m2 [expr {$x - $m2_landing_width / 2}] $m2_low \
                [expr {$x + $m2_landing_width / 2}] $m2_high]
            add_item x,$c,$r [list $landing \
                [list v1 [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]] \
                $m2_landing]
            lappend adjacent(n,$c,$r) [list N,$c,$r $::route::via_cost x,$c,$r]
            lappend adjacent(N,$c,$r) [list n,$c,$r $::route::via_cost x,$c,$r]
            set track [lsearch -exact -integer $track_rows $y]
            set up -1
            set down -1
            if {$track + 1 < [llength $track_rows]} {
                set up [lsearch -exact -integer $rows [lindex $track_rows [expr {$track + 1}]]]
            }
            if {$track > 0} {
                set down [lsearch -exact -integer $rows [lindex $track_rows [expr {$track - 1}]]]
            }
            if {$up >= 0} {
                set above [lindex $rows $up]
                if {$above + $m2_landing_height / 2 <= $height - [setting keep_m2]} {
                    set cost [expr {($above - $y) * $::route::metal2_weight}]
                    add_item V,$c,$r [list [list m2 [expr {$x - $m2_half}] $m2_low [expr {$x + $m2_half}] \
                        [expr {$above + $m2_landing_height / 2}]]]
                    lappend adjacent(N,$c,$r) [list N,$c,$up $cost V,$c,$r]
                    lappend adjacent(N,$c,$up) [list N,$c,$r $cost V,$c,$r]
                }
            }

            # A pin spans three Metal1 tracks, so the landing at its middle track lies
            # inside it; the Metal2 landing above that track is kept free for the block's via
            if {$track > 0 && $up >= 0} {
                set below [lindex $rows $down]
                set above [lindex $rows $up]
                set bar [list m1 [expr {$x - $half}] [expr {$below - $half}] [expr {$x + $half}] [expr {$above + $half}]]
                add_item p,$c,$r [list $bar $m2_landing] [list $bar]
                set pin_span(p,$c,$r) [list $down $up]
            }
        }
    }

    # Fixed metal, owned by its net for good
    set index 0
    foreach shape [dict get $settings fixed] {
        lassign $shape layer x1 y1 x2 y2 net
        set id f,$index
        add_item $id [list [list $layer [nm $x1] [nm $y1] [nm $x2] [nm $y2]]]
        set owner($id) $net
        set fixed($id) 1
        incr index
    }

    # Keep clear of the cell sides, and Metal2 clear of the top and bottom too
    foreach id [array names items] {
        if {[info exists fixed($id)]} {
            continue
        }
        foreach rect $items($id) {
            lassign $rect layer x1 y1 x2 y2
            if {$layer eq "m1" && ($x1 < [setting keep_m1] || $x2 > $width - [setting keep_m1])} {
                set blocked($id) 1
            }
            if {$layer eq "m2" && ($x1 < [setting keep_m2] || $x2 > $width - [setting keep_m2]
                    || $y1 < [setting keep_m2] || $y2 > $height - [setting keep_m2])} {
                set blocked($id) 1
            }
        }
    }
    neighbours
    return [array size items]
}

# Find every pair of items that touch or lie closer than their spacing
proc route::neighbours {} {
    variable items
    variable near
    variable fixed
    set largest 0
    foreach key {m1 m2 v1} {
        set largest [expr {max($largest, [setting space_$key])}]
    }
    set boxes {}
    foreach id [array names items] {
        set x1 1e12
        set y1 1e12
        set x2 -1e12
        set y2 -1e12
        foreach rect $items($id) {
            lassign $rect layer rx1 ry1 rx2 ry2
            set x1 [expr {min($x1, $rx1)}]
            set y1 [expr {min($y1, $ry1)}]
            set x2 [expr {max($x2, $rx2)}]
            set y2 [expr {max($y2, $ry2)}]
        }
        lappend boxes [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}] $id]
    }
    set boxes [lsort -integer -index 0 $boxes]
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] ax1 ay1 ax2 ay2 a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $boxes $j] bx1 by1 bx2 by2 b
            if {$bx1 >= $ax2 + $largest} {
                break
            }
            if {$by1 >= $ay2 + $largest || $ay1 >= $by2 + $largest} {
                continue
            }
            if {[info exists fixed($a)] && [info exists fixed($b)]} {
                continue
            }
            set relation [item_relation $a $b]
            if {$relation ne "far"} {
                lappend near($a) $b $relation
                lappend near($b) $a $relation
            }
        }
    }
}

# Whether a net may take an item; in a rip-up search, the nets in the way
proc route::usable {id net {soft 0}} {
    variable near
    variable owner
    variable fixed
    variable blocked
    variable banned
    if {[info exists blocked($id)] || [info exists banned($net,$id)]} {
        return -1
    }
    set others {}
    if {[info exists owner($id)] && $owner($id) ne $net} {
        if {!$soft || [info exists fixed($id)]} {
            return -1
        }
        lappend others $owner($id)
    }
    if {[info exists near($id)]} {
        foreach {other relation} $near($id) {
            if {![info exists owner($other)] || $owner($other) eq $net} {
                continue
            }
            if {!$soft || [info exists fixed($other)]} {
                return -1
            }
            if {$owner($other) ni $others} {
                lappend others $owner($other)
            }
        }
    }
    return $others
}

# Cheapest path from the sources to a target node, or to a pin when the goal is "pin"
proc route::search {net sources goal soft} {
    variable adjacent
    variable items
    variable history
    set distance [dict create]
    set previous [dict create]
    set costs {}
    set queue {}

    foreach node $sources {
        if {[string match n,* $node] && [usable $node $net $soft] eq "-1"} {
            continue
        }
        if {![dict exists $distance $node]} {
            dict set distance $node 0
            dict set previous $node {}
            lappend costs 0
            lappend queue $node
        }
    }

    while {[llength $queue]} {
        set node [lindex $queue 0]
        set cost [lindex $costs 0]
        set queue [lrange $queue 1 end]
        set costs [lrange $costs 1 end]
        if {$cost > [dict get $distance $node]} {
            continue
        }

        # A target ends the search
        set last {}
        if {$goal eq "pin"} {
            set pin [string map {n, p,} $node]
            if {[string match n,* $node] && [info exists items($pin)] && [usable $pin $net $soft] ne "-1"} {
                set last [list $pin]
            }
        }
        if {($goal ne "pin" && [dict exists $goal $node]) || $last ne {}} {
            set path {}
            set step $node
            while {$step ne {}} {
                lassign [dict get $previous $step] before edge
                if {[string match n,* $step]} {
                    lappend path $step
                }
                if {$edge ne {}} {
                    lappend path $edge
                }
                set step $before
            }
            return [list $node [concat [lreverse $path] $last]]
        }

        if {![info exists adjacent($node)]} {
            continue
        }
        foreach link $adjacent($node) {
            lassign $link next step edge
            set others [usable $edge $net $soft]
            if {$others eq "-1"} {
                continue
            }
            if {[string match n,* $next]} {
                set more [usable $next $net $soft]
                if {$more eq "-1"} {
                    continue
                }
                lappend others {*}$more
            }
            set total [expr {$cost + $step + [llength $others] * $::route::ripup_penalty}]
            if {[info exists history($edge)]} {
                set total [expr {$total + $history($edge) * $::route::history_cost}]
            }
            if {[dict exists $distance $next] && [dict get $distance $next] <= $total} {
                continue
            }
            dict set distance $next $total
            dict set previous $next [list $node $edge]
            set at [lsearch -bisect -integer $costs $total]
            incr at
            set costs [linsert $costs $at $total]
            set queue [linsert $queue $at $next]
        }
    }
    return {}
}

# Items of the net's own wiring that leave a notch or wide metal with the new ones
proc route::violation {net fresh} {
    variable near
    variable owner
    variable items
    set own [dict create]
    foreach id [array names owner] {
        if {$owner($id) eq $net} {
            dict set own $id 1
        }
    }
    set order [dict create]
    set index 0
    foreach id $fresh {
        dict set own $id 1
        dict set order $id [incr index]
    }

    # Of two new items that clash, name the later one, so that a ban never
    # takes away the first step out of a terminal
    foreach id $fresh {
        if {![info exists near($id)]} {
            continue
        }
        foreach {other relation} $near($id) {
            if {![dict exists $own $other]} {
                continue
            }
            if {$relation eq "bad" || ($relation in {close neck} && ![filled $id $other $own])} {
                if {[dict exists $order $other] && [dict get $order $other] > [dict get $order $id]} {
                    return $other
                }
                return $id
            }
        }
    }
    return ""
}

# Whether the net's own metal covers every gap or neck that two items leave; a
# neck needs a cover at least the least width each way
proc route::filled {a b own} {
    variable items
    foreach pair [pairs $a $b] {
        lassign $pair layer first second relation
        if {$relation ni {close neck}} {
            continue
        }
        set gap [gap $first $second]
        lassign $gap gx1 gy1 gx2 gy2
        lassign $first ax1 ay1 ax2 ay2
        lassign $second bx1 by1 bx2 by2
        set least [least $layer]
        set covered 0
        dict for {id -} $own {
            foreach rect $items($id) {
                lassign $rect kind x1 y1 x2 y2
                if {$kind ne $layer} {
                    continue
                }
                if {$relation eq "close"} {
                    set covered [contains [list $x1 $y1 $x2 $y2] $gap]
                } else {
                    # A neck is mended by a bar across both pieces, as a jog is joined
                    set across_x [expr {$x1 <= min($ax1, $bx1) && $x2 >= max($ax2, $bx2)
                        && $y1 <= $gy1 && $y2 >= $gy2 && $y2 - $y1 >= $least}]
                    set across_y [expr {$y1 <= min($ay1, $by1) && $y2 >= max($ay2, $by2)
                        && $x1 <= $gx1 && $x2 >= $gx2 && $x2 - $x1 >= $least}]
                    set covered [expr {$across_x || $across_y}]
                }
                if {$covered} {
                    break
                }
            }
            if {$covered} {
                break
            }
        }
        if {!$covered} {
            return 0
        }
    }
    return 1
}

proc route::claim {net ids} {
    variable owner
    variable tree
    foreach id $ids {
        set owner($id) $net
        if {[string match n,* $id]} {
            dict set tree($net) $id 1
        } elseif {[string match x,* $id]} {
            dict set tree($net) [string map {x, n,} $id] 1
            dict set tree($net) [string map {x, N,} $id] 1
        } elseif {[string match p,* $id]} {
            lassign [split $id ,] kind c r
            foreach row [list [expr {$r - 1}] $r [expr {$r + 1}]] {
                dict set tree($net) n,$c,$row 1
            }
        } elseif {[string match V,* $id]} {
            lassign [split $id ,] kind c r
            dict set tree($net) N,$c,$r 1
            dict set tree($net) N,$c,[expr {$r + 1}] 1
        }
    }
}

proc route::rip_up {net} {
    variable banned
    variable owner
    variable fixed
    variable tree
    variable pins
    foreach id [array names owner] {
        if {$owner($id) eq $net && ![info exists fixed($id)]} {
            unset owner($id)
        }
    }
    set tree($net) {}
    unset -nocomplain pins($net)
    array unset banned $net,*
}

# One connection of a net: its path, its blocking nets, or nothing at all
proc route::connect {net sources goal} {
    variable banned
    variable history
    variable retry_limit

    # Bans hold for one connection: an item that clashed with one path may serve the next
    array unset banned $net,*
    for {set try 0} {$try <= $retry_limit} {incr try} {
        set found [search $net $sources $goal 0]
        if {$found eq {}} {
            break
        }
        lassign $found end path
        set bad [violation $net $path]
        if {$bad eq ""} {
            return [list ok $end $path]
        }
        set banned($net,$bad) 1
    }
    set found [search $net $sources $goal 1]
    if {$found eq {}} {
        return [list none]
    }
    set blockers {}
    foreach id [lindex $found 1] {
        set others [usable $id $net 1]
        if {[llength $others]} {
            incr history($id)
        }
        foreach other $others {
            if {$other ni $blockers} {
                lappend blockers $other
            }
        }
    }
    if {[llength $blockers] == 0} {
        return [list none]
    }
    return [list blocked $blockers]
}

# Route every terminal of one net together, and give a port its pin before the
# other terminals or after them
proc route::route_net {net terminals is_port pin_first} {
    variable tree
    variable pins
    set tree($net) {}
    set joined [list 0]
    set sources [lindex $terminals 0]
    if {$is_port && $pin_first} {
        set result [connect $net $sources pin]
        if {[lindex $result 0] ne "ok"} {
            return $result
        }
        claim $net [lindex $result 2]
        set pins($net) [lindex $result 2 end]
        set sources [concat [dict keys $tree($net)] [lindex $terminals 0]]
    }
    while {[llength $joined] < [llength $terminals]} {
        set goal [dict create]
        for {set t 0} {$t < [llength $terminals]} {incr t} {
            if {$t ni $joined} {
                foreach node [lindex $terminals $t] {
                    dict set goal $node 1
                }
            }
        }
        set result [connect $net $sources $goal]
        if {[lindex $result 0] ne "ok"} {
            return $result
        }
        claim $net [lindex $result 2]
        for {set t 0} {$t < [llength $terminals]} {incr t} {
            if {$t in $joined} {
                continue
            }
            foreach node [lindex $terminals $t] {
                if {[dict exists $tree($net) $node]} {
                    lappend joined $t
                    break
                }
            }
        }
        set sources [dict keys $tree($net)]
        foreach t $joined {
            lappend sources {*}[lindex $terminals $t]
        }
    }
    if {$is_port && !$pin_first} {
        set result [connect $net $sources pin]
        if {[lindex $result 0] ne "ok"} {
            return $result
        }
        claim $net [lindex $result 2]
        set pins($net) [lindex $result 2 end]
    }
    return [list ok]
}

# Access nodes of a terminal: Metal1 nodes whose square joins it cleanly
proc route::access_nodes {rect} {
    variable columns
    variable rows
    variable items
    set nodes {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        for {set r 0} {$r < [llength $rows]} {incr r} {
            if {![info exists items(n,$c,$r)]} {
                continue
            }
            set square [lrange [lindex $items(n,$c,$r) 0] 1 4]
            if {[relation $square $rect [space m1] [least m1]] eq "touch"} {
                lappend nodes n,$c,$r
            }
        }
    }
    return $nodes
}

# Route a cell; returns {shapes labels ripups}, lengths in microns
proc route::run {settings} {
    variable ripup_limit
    variable cycle_limit
    variable pins
    variable owner
    variable items
    prepare $settings

    # Terminals by net, widest nets first
    set terminals [dict create]
    foreach terminal [dict get $settings terminals] {
        lassign $terminal net x1 y1 x2 y2
        set nodes [access_nodes [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]]
        if {[llength $nodes] == 0} {
            error "net $net: terminal at ([format %.3f $x1], [format %.3f $y1]) reaches no routing node"
        }
        dict lappend terminals $net $nodes
    }
    # A strap, drawn with the fixed metal, is one terminal: the Metal2 nodes along it
    if {[dict exists $settings straps]} {
        foreach strap [dict get $settings straps] {
            lassign $strap net y x1 x2
            set r [lsearch -exact -integer $route::rows [nm $y]]
            set nodes {}
            for {set c 0} {$c < [llength $route::columns]} {incr c} {
                set x [lindex $route::columns $c]
                if {$x >= [nm $x1] && $x <= [nm $x2] && [info exists items(x,$c,$r)]} {
                    lappend nodes N,$c,$r
                }
            }
            if {$r < 0 || [llength $nodes] == 0} {
                error "net $net: its Metal2 strap at y = [format %.3f $y] um meets no Metal2 track"
            }
            dict lappend terminals $net $nodes
        }
    }
    set ports [dict get $settings ports]
    set order {}
    dict for {net list} $terminals {
        if {[llength $list] < 2 && $net ni $ports} {
            continue
        }
        set xs {}
        foreach nodes $list {
            foreach node $nodes {
                lappend xs [lindex [split $node ,] 1]
            }
        }
        lappend order [list $net [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
    }
    foreach port $ports {
        if {![dict exists $terminals $port]} {
            error "net $port: port with no terminal to route"
        }
    }
    set queue [lmap entry [lsort -integer -decreasing -index 1 $order] {lindex $entry 0}]

    # Route net by net, ripping up the nets in the way of a blocked one; the same
    # net blocked by the same nets a third time is a cycle and stops the run
    set ripups 0
    set seen [dict create]
    while {[llength $queue]} {
        set net [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set is_port [expr {$net in $ports}]
        set result [route_net $net [dict get $terminals $net] $is_port 1]
        if {$is_port && [lindex $result 0] ne "ok"} {
            rip_up $net
            set second [route_net $net [dict get $terminals $net] $is_port 0]
            if {[lindex $second 0] ne "none" || [lindex $result 0] eq "none"} {
                set result $second
            }
        }
        switch -- [lindex $result 0] {
            ok {
                continue
            }
            none {
                error "net $net: no route"
            }
            blocked {
                set blockers [lindex $result 1]
                rip_up $net
                if {$ripups + [llength $blockers] > $ripup_limit} {
                    error "net $net: no route within $ripup_limit rip-ups (blocked by [join $blockers {, }])"
                }
                set key [list $net [lsort $blockers]]
                dict incr seen $key
                if {[dict get $seen $key] > $cycle_limit} {
                    set cycle {}
                    dict for {entry times} $seen {
                        if {$times > 1} {
                            lappend cycle {*}[lindex $entry 0] {*}[lindex $entry 1]
                        }
                    }
                    error "net $net: no route, rip-ups cycle among [join [lsort -unique $cycle] {, }]"
                }
                foreach other $blockers {
                    rip_up $other
                    incr ripups
                    set queue [lsearch -all -inline -not -exact $queue $other]
                }
                set queue [concat [list $net] $queue $blockers]
            }
        }
    }

    # Lengthen pins along their track while the column is free
    foreach net [lsort [array names pins]] {
        extend_pin $net
    }
    foreach net [lsort -unique [lmap id [array names owner] {set owner($id)}]] {
        minimum_area $net m1
        minimum_area $net m2
    }
    return [list [shapes] [labels] $ripups]
}

proc route::extend_pin {net} {
    variable pins
    variable items
    variable pin_span
    variable up_of
    variable down_of
    lassign [split $pins($net) ,] kind c r
    lassign $pin_span($pins($net)) low high
    set grown 1
    while {$grown} {
        set grown 0
        set steps {}
        if {[info exists up_of($c,$high)]} {
            lappend steps v,$c,$high $up_of($c,$high) up
        }
        if {[info exists down_of($c,$low)]} {
            lappend steps v,$c,$down_of($c,$low) $down_of($c,$low) down
        }
        foreach {edge row side} $steps {
            set node n,$c,$row
            if {[usable $edge $net] eq "-1" || [usable $node $net] eq "-1"} {
                continue
            }
            if {[violation $net [list $edge $node]] ne ""} {
                continue
            }
            claim $net [list $edge $node]
            if {$side eq "up"} {
                set high $row
            } else {
                set low $row
            }
            set grown 1
        }
    }
}

# Union area of rectangles in nm^2
proc route::union_area {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
            set y0 [lindex $ys $j]
            set y1 [lindex $ys [expr {$j + 1}]]
            foreach rect $rects {
                lassign $rect rx1 ry1 rx2 ry2
                if {$rx1 <= $x0 && $rx2 >= $x1 && $ry1 <= $y0 && $ry2 >= $y1} {
                    set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
                    break
                }
            }
        }
    }
    return $area
}

# Pieces of one net on one layer: lists of items whose drawn rectangles touch
proc route::pieces {net layer} {
    variable owner
    variable draw
    set own {}
    foreach id [array names owner] {
        if {$owner($id) ne $net} {
            continue
        }
        foreach rect $draw($id) {
            if {[lindex $rect 0] eq $layer} {
                lappend own $id
                break
            }
        }
    }
    set own [lsort $own]
    set left $own
    set result {}
    while {[llength $left]} {
        set piece [list [lindex $left 0]]
        set left [lrange $left 1 end]
        for {set k 0} {$k < [llength $piece]} {incr k} {
            set id [lindex $piece $k]
            set keep {}
            foreach other $left {
                if {[joined $id $other $layer]} {
                    lappend piece $other
                } else {
                    lappend keep $other
                }
            }
            set left $keep
        }
        lappend result $piece
    }
    return $result
}

proc route::joined {a b layer} {
    variable draw
    foreach ra $draw($a) {
        if {[lindex $ra 0] ne $layer} {
            continue
        }
        lassign $ra - ax1 ay1 ax2 ay2
        foreach rb $draw($b) {
            if {[lindex $rb 0] ne $layer} {
                continue
            }
            lassign $rb - bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2
                    && ($ax1 < $bx2 && $bx1 < $ax2 || $ay1 < $by2 && $by1 < $ay2)} {
                return 1
            }
        }
    }
    return 0
}

proc route::piece_area {piece layer} {
    variable draw
    set rects {}
    set largest 0
    foreach id $piece {
        foreach rect $draw($id) {
            if {[lindex $rect 0] eq $layer} {
                lassign $rect - x1 y1 x2 y2
                lappend rects [list $x1 $y1 $x2 $y2]
                set largest [expr {max($largest, ($x2 - $x1) * ($y2 - $y1))}]
            }
        }
    }
    if {$largest >= [setting area_$layer]} {
        return $largest
    }
    return [union_area $rects]
}

# Grow each piece under the minimum area along its own column
proc route::minimum_area {net layer} {
    variable items
    foreach piece [pieces $net $layer] {
        set tries 0
        while {[piece_area $piece $layer] < [setting area_$layer]} {
            if {[incr tries] > 8} {
                lassign [lindex $items([lindex $piece 0]) 0] - x1 y1
                error "net $net: [string toupper $layer] piece at ([format %.3f [um $x1]], [format %.3f [um $y1]])\
                    stays under its minimum area"
            }
            set grown 0
            foreach candidate [growth $piece $layer] {
                if {[usable $candidate $net] eq "-1" || [violation $net [list $candidate]] ne ""} {
                    continue
                }
                claim $net [list $candidate]
                lappend piece $candidate
                set grown 1
                break
            }
            if {!$grown} {
                lassign [lindex $items([lindex $piece 0]) 0] - x1 y1
                error "net $net: [string toupper $layer] piece at ([format %.3f [um $x1]], [format %.3f [um $y1]])\
                    is under its minimum area and has no free wire to grow"
            }
        }
    }
}

# Wires that lengthen a piece along its columns
proc route::growth {piece layer} {
    variable items
    variable owner
    set result {}
    foreach id $piece {
        lassign [split $id ,] kind c r
        if {$layer eq "m1" && $kind in {n v p x}} {
            foreach r2 [list [expr {$r - 2}] [expr {$r - 1}] $r [expr {$r + 1}]] {
                if {[info exists items(v,$c,$r2)] && ![info exists owner(v,$c,$r2)]} {
                    lappend result v,$c,$r2
                }
            }
        }
        if {$layer eq "m2" && $kind in {V x}} {
            foreach r2 [list [expr {$r - 1}] $r [expr {$r + 1}]] {
                if {[info exists items(V,$c,$r2)] && ![info exists owner(V,$c,$r2)]} {
                    lappend result V,$c,$r2
                }
            }
        }
    }
    return [lsort -unique $result]
}

# Drawn rectangles of the routed wires, in microns
proc route::shapes {} {
    variable owner
    variable fixed
    variable draw
    set result {}
    foreach id [lsort -dictionary [array names owner]] {
        if {[info exists fixed($id)]} {
            continue
        }
        foreach rect $draw($id) {
            lassign $rect layer x1 y1 x2 y2
            lappend result [list $layer [um $x1] [um $y1] [um $x2] [um $y2] $owner($id)]
        }
    }
    return $result
}

# Label places: a port at the middle of its pin, another net on its own metal
proc route::labels {} {
    variable pins
    variable columns
    variable rows
    variable owner
    set result {}
    foreach net [array names pins] {
        lassign [split $pins($net) ,] kind c r
        dict set result $net [list [um [lindex $columns $c]] [um [lindex $rows $r]]]
    }
    foreach id [lsort -dictionary [array names owner]] {
        set net $owner($id)
        if {[dict exists $result $net] || ![string match n,* $id]} {
            continue
        }
        lassign [split $id ,] kind c r
        dict set result $net [list [um [lindex $columns $c]] [um [lindex $rows $r]]]
    }
    return $result
}
