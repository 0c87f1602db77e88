# Negotiated router on the Metal1, Metal2 and Metal3 tracks

namespace eval route {
    # Iterations of negotiated congestion before an order gives way, the
    # iterations in a row without fewer conflicts after which it gives way
    # sooner, and the iterations in a row that may end with the same items shared
    variable iteration_limit 80
    variable stall_limit 8
    variable frozen_limit 3
    # Searches one connection may repeat after its own wiring closed a notch
    variable retry_limit 12
    # Step costs in nm of Metal1: a via, and the weights of Metal2 and Metal3
    variable via_cost 1000
    variable metal2_weight 3
    variable metal3_weight 6
    # Cost of an item shared with another net, its growth per iteration, and the
    # cost an item keeps for every iteration that ended with it shared. A present
    # cost that doubles freezes the nets before they find each other's paths.
    variable present_cost 500
    variable present_growth 1.4
    variable history_cost 3000

    # Grid, items and routing state of the cell in hand
    variable config {}
    variable columns {}
    variable rows {}
    variable track_rows {}
    variable tracks {}
    variable present 0
    variable metal3_open 0
    variable crowded {}
    variable state {items draw near owner fixed reserved blocked adjacent banned tree routes
        pressure pins history pin_span up_of down_of place across raised cover ends mends fixed_of}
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

proc route::add_item {id rects {shown ""}} {
    variable items
    variable draw
    set items($id) $rects
    set draw($id) [expr {$shown eq "" ? $rects : $shown}]
}

# Round up or down to an even number of grid steps, so that a box centred on
# the grid keeps its edges on it
proc route::even_up {value} {
    set step [expr {2 * [setting grid]}]
    return [expr {int(ceil($value / double($step) - 1e-9)) * $step}]
}

proc route::even_down {value} {
    set step [expr {2 * [setting grid]}]
    return [expr {int(floor($value / double($step) + 1e-9)) * $step}]
}

# Size of a via's metal on one layer: its landing from the technology LEF, grown
# to the layer's minimum area along the way the layer runs. Across that way it
# stays narrow enough that the next row or track keeps its wire, and that two
# vias side by side keep the spacing, so that a net joining them leaves no notch.
proc route::footprint {layer landing along} {
    lassign [lsort -integer $landing] short long
    set half [expr {[setting wire_$layer] / 2}]
    if {$along eq "x"} {
        set pitch [setting row_pitch]
    } else {
        set pitch [setting track_pitch]
    }
    set room [expr {min($pitch - [space $layer], 2 * ($pitch - $half - [space $layer]))}]
    set across [even_up [expr {max($short, [even_down $room])}]]
    set length [even_up [expr {max($long, double([setting area_$layer]) / $across)}]]
    if {$along eq "x"} {
        return [list $length $across]
    }
    return [list $across $length]
}

proc route::box {layer x y size} {
    lassign $size width height
    return [list $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]]
}

# Whether a rectangle keeps its layer's distance from the cell edges; Metal1
# runs off the top and bottom into the rails, so only its sides count
proc route::inside {rect} {
    lassign $rect layer x1 y1 x2 y2
    set keep [setting keep_$layer]
    if {$x1 < $keep || $x2 > [setting width] - $keep} {
        return 0
    }
    if {$layer ne "m1" && ($y1 < $keep || $y2 > [setting height] - $keep)} {
        return 0
    }
    return 1
}

# An edge between two nodes; each side keeps whether the other is a Metal1 node
proc route::link {a b cost edge} {
    variable adjacent
    variable ends
    lappend adjacent($a) [list $b $cost $edge [string match n,* $b]]
    lappend adjacent($b) [list $a $cost $edge [string match n,* $a]]
    set ends($edge) [list $a $b]
}

# Whether one slice holds a span of x from end to end
proc route::in_slice {x1 x2} {
    foreach slice [setting slices] {
        lassign $slice left right
        if {$x1 >= $left && $x2 <= $right} {
            return 1
        }
    }
    return 0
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
    foreach key {width height grid wire_m1 wire_m2 wire_m3 cut_v1 cut_v2 space_m1 space_m2 space_m3
            space_v1 space_v2 width_m1 width_m2 width_m3 width_v1 width_v2 row_pitch track_pitch} {
        dict set config $key [nm [dict get $settings $key]]
    }
    foreach layer {m1 m2 m3} {
        dict set config keep_$layer [expr {[setting space_$layer] / 2}]
        dict set config area_$layer [expr {int(round([dict get $settings area_$layer] * 1e6))}]
    }
    foreach key {landing_v1 landing_v2} {
        dict set config $key [lmap size [dict get $settings $key] {lmap value $size {nm $value}}]
    }
    dict set config slices [lmap slice [dict get $settings slices] {lmap x $slice {nm $x}}]
    foreach net [dict get $settings across] {
        set across($net) 1
    }
    set tracks [lsort -integer -unique [lmap x [dict get $settings tracks] {nm $x}]]
    set columns [lsort -integer -unique [concat $tracks [lmap x [dict get $settings columns] {nm $x}]]]
    set track_rows [lsort -integer -unique [lmap y [dict get $settings rows] {nm $y}]]

    # Via metal: Metal1 grows along its row, Metal2 along its track, Metal3 along its row
    lassign [setting landing_v1] lower upper
    set via1 [list [footprint m1 $lower x] [footprint m2 $upper y]]
    lassign [setting landing_v2] lower upper
    set via2 [list [footprint m2 $lower y] [footprint m3 $upper x]]
    set cut1 [list [setting cut_v1] [setting cut_v1]]
    set cut2 [list [setting cut_v2] [setting cut_v2]]

    # A pad off the Metal1 tracks gets a node of its own at its centre, joined
    # only up and down its column
    set pad_nodes [dict create]
    foreach point [dict get $settings pad_nodes] {
        lassign $point x y
        dict set pad_nodes [nm $x],[nm $y] 1
    }
    set rows [lsort -integer -unique [concat $track_rows \
        [lmap key [dict keys $pad_nodes] {lindex [split $key ,] 1}]]]
    set half [expr {[setting wire_m1] / 2}]
    set m2_half [expr {[setting wire_m2] / 2}]
    set m3_half [expr {[setting wire_m3] / 2}]
    set pin_landing [lindex [setting landing_v1] 1]

    # Metal1 nodes and wires
    set column_count [llength $columns]
    for {set c 0} {$c < $column_count} {incr c} {
        set x [lindex $columns $c]
        set column_rows {}
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set y [lindex $rows $r]
            if {$y in $track_rows || [dict exists $pad_nodes $x,$y]} {
                lappend column_rows $r
            }
        }
        foreach r $column_rows r_above [lrange $column_rows 1 end] {
            set y [lindex $rows $r]
            set place(n,$c,$r) [list $x $y]
            add_item n,$c,$r [list [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
            set on_row [expr {$y in $track_rows}]
            if {$on_row && $c + 1 < $column_count} {
                set next [lindex $columns [expr {$c + 1}]]
                add_item h,$c,$r [list [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$next + $half}] [expr {$y + $half}]]]
                link n,$c,$r n,[expr {$c + 1}],$r [expr {$next - $x}] h,$c,$r
            }
            if {$r_above ne ""} {
                set above [lindex $rows $r_above]
                add_item v,$c,$r [list [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$above + $half}]]]
                link n,$c,$r n,$c,$r_above [expr {$above - $y}] v,$c,$r
                set up_of($c,$r) $r_above
                set down_of($c,$r_above) $r
            }

            # A pin spans three Metal1 rows on a Metal2 track; the Metal2 landing
            # at its middle row is kept free for the block's via
            if {$on_row && $x in $tracks} {
                set track [lsearch -exact -integer $track_rows $y]
                if {$track > 0 && $track + 1 < [llength $track_rows]} {
                    set below [lindex $track_rows [expr {$track - 1}]]
                    set above [lindex $track_rows [expr {$track + 1}]]
                    set bar [list m1 [expr {$x - $half}] [expr {$below - $half}] [expr {$x + $half}] [expr {$above + $half}]]
                    set keep [box m2 $x $y $pin_landing]
                    if {[inside $keep]} {
                        add_item p,$c,$r [list $bar $keep] [list $bar]
                        set pin_span(p,$c,$r) [list [lsearch -exact -integer $rows $below] [lsearch -exact -integer $rows $above]]
                    }
                }
            }
        }
    }

    # Vias, Metal2 and Metal3 where a Metal2 track crosses a Metal1 track
    set sites {}
    foreach x $tracks {
        set c [lsearch -exact -integer $columns $x]
        foreach y $track_rows {
            set r [lsearch -exact -integer $rows $y]
            set first [box m1 $x $y [lindex $via1 0]]
            set second [box m2 $x $y [lindex $via1 1]]
            if {![inside $first] || ![inside $second]} {
                continue
            }
            add_item x,$c,$r [list $first [box v1 $x $y $cut1] $second]
            link n,$c,$r N,$c,$r $::route::via_cost x,$c,$r
            set place(N,$c,$r) [list $x $y]
            dict lappend sites $c $r
            set lower [box m2 $x $y [lindex $via2 0]]
            set upper [box m3 $x $y [lindex $via2 1]]
            if {[inside $lower] && [inside $upper]} {
                add_item y,$c,$r [list $lower [box v2 $x $y $cut2] $upper]
                set raised(y,$c,$r) 1
                link N,$c,$r T,$c,$r $::route::via_cost y,$c,$r
                set place(T,$c,$r) [list $x $y]
            }
        }
    }

    # Metal2 up and down its track, and along a Metal1 row inside one slice
    set track_columns [dict keys $sites]
    dict for {c site_rows} $sites {
        set x [lindex $columns $c]
        foreach r $site_rows r_above [lrange $site_rows 1 end] {
            if {$r_above eq ""} {
                continue
            }
            set y [lindex $rows $r]
            set above [lindex $rows $r_above]
            add_item V,$c,$r [list [list m2 [expr {$x - $m2_half}] [expr {$y - $m2_half}] \
                [expr {$x + $m2_half}] [expr {$above + $m2_half}]]]
            link N,$c,$r N,$c,$r_above [expr {($above - $y) * $::route::metal2_weight}] V,$c,$r
        }
    }
    foreach c $track_columns c_next [lrange $track_columns 1 end] {
        if {$c_next eq ""} {
            continue
        }
        set x [lindex $columns $c]
        set next [lindex $columns $c_next]
        set same [in_slice [expr {$x - $m2_half}] [expr {$next + $m2_half}]]
        foreach r [dict get $sites $c] {
            set y [lindex $rows $r]
            if {$same && $r in [dict get $sites $c_next]} {
                add_item H,$c,$r [list [list m2 [expr {$x - $m2_half}] [expr {$y - $m2_half}] \
                    [expr {$next + $m2_half}] [expr {$y + $m2_half}]]]
                link N,$c,$r N,$c_next,$r [expr {($next - $x) * $::route::metal2_weight}] H,$c,$r
            }

            # Metal3 along its row, for the nets between copies
            if {[info exists place(T,$c,$r)] && [info exists place(T,$c_next,$r)]} {
                add_item W,$c,$r [list [list m3 [expr {$x - $m3_half}] [expr {$y - $m3_half}] \
                    [expr {$next + $m3_half}] [expr {$y + $m3_half}]]]
                set raised(W,$c,$r) 1
                link T,$c,$r T,$c_next,$r [expr {($next - $x) * $::route::metal3_weight}] W,$c,$r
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
        set fixed($id) $net
        lappend fixed_of($net) $id
        incr index
    }

    # Keep clear of the cell sides, and Metal2 and Metal3 clear of the top and bottom too
    foreach id [array names items] {
        if {[info exists fixed($id)]} {
            continue
        }
        foreach rect $items($id) {
            if {[lindex $rect 0] in {m1 m2 m3} && ![inside $rect]} {
                set blocked($id) 1
            }
        }
    }
    neighbours

    # Metal2 near the landing of each pin, which the pin's own net must leave free too
    foreach id [array names items p,*] {
        foreach {other relation} $near($id) {
            if {![info exists fixed($other)] && [covers_pin $id $other]} {
                lappend cover($id) $other
                lappend cover($other) $id
            }
        }
    }

    # An item that meets fixed metal belongs to that metal's net, or to none
    foreach id [array names fixed] {
        if {![info exists near($id)]} {
            continue
        }
        foreach {other relation} $near($id) {
            if {[info exists fixed($other)]} {
                continue
            }
            if {[info exists reserved($other)] && $reserved($other) ne $fixed($id)} {
                set blocked($other) 1
            }
            set reserved($other) $fixed($id)
        }
    }
    return [array size items]
}

# Find every pair of items that touch or lie closer than their spacing, layer by layer
proc route::neighbours {} {
    variable items
    variable near
    variable fixed
    set rank {touch 0 close 1 neck 2 bad 3}
    set worst [dict create]
    foreach layer {m1 m2 m3 v1 v2} {
        set space [space $layer]
        set least [least $layer]
        set boxes {}
        foreach id [array names items] {
            foreach rect $items($id) {
                if {[lindex $rect 0] eq $layer} {
                    lappend boxes [concat [lrange $rect 1 4] [list $id]]
                }
            }
        }
        set boxes [lsort -integer -index 0 $boxes]
        set count [llength $boxes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $boxes $i] ax1 ay1 ax2 ay2 a
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $boxes $j] bx1 by1 bx2 by2 b
                if {$bx1 >= $ax2 + $space} {
                    break
                }
                if {$a eq $b || $by1 >= $ay2 + $space || $ay1 >= $by2 + $space} {
                    continue
                }
                if {[info exists fixed($a)] && [info exists fixed($b)]} {
                    continue
                }
                set relation [relation [list $ax1 $ay1 $ax2 $ay2] [list $bx1 $by1 $bx2 $by2] $space $least]
                if {$relation eq "far"} {
                    continue
                }
                set key [lsort [list $a $b]]
                if {![dict exists $worst $key]
                        || [dict get $rank $relation] > [dict get $rank [dict get $worst $key]]} {
                    dict set worst $key $relation
                }
            }
        }
    }
    dict for {key relation} $worst {
        lassign $key a b
        lappend near($a) $b $relation
        lappend near($b) $a $relation
    }
}

# Whether a net may ever take an item: not kept clear, not banned, not another
# net's fixed metal, Metal3 only for a net between slices or once it is opened,
# and clear of its own pin
proc route::allowed {id net} {
    variable blocked
    variable banned
    variable reserved
    variable raised
    variable across
    variable cover
    variable metal3_open
    if {[info exists blocked($id)] || ([info exists banned($net)] && [dict exists $banned($net) $id])} {
        return 0
    }
    if {[info exists reserved($id)] && $reserved($id) ne $net} {
        return 0
    }
    if {[info exists raised($id)] && !$metal3_open && ![info exists across($net)]} {
        return 0
    }
    return [expr {![info exists cover($id)] || ![covered $id $net]}]
}

# Cost of one item to a net while nets negotiate, or -1 where it may never go
proc route::price {id net} {
    variable pressure
    variable history
    variable present
    if {![allowed $id $net]} {
        return -1
    }
    set cost 0
    if {[info exists pressure($id)]} {
        set others [dict size $pressure($id)]
        if {[dict exists $pressure($id) $net]} {
            incr others -1
        }
        set cost [expr {$others * $present}]
    }
    if {[info exists history($id)]} {
        set cost [expr {$cost + $history($id) * $::route::history_cost}]
    }
    return $cost
}

# Whether an item and a pin of the net would meet on Metal2: the item covers the
# net's pin, or the pin lies under the net's Metal2
proc route::covered {id net} {
    variable cover
    variable pins
    variable routes
    if {[string match p,* $id]} {
        foreach other $cover($id) {
            if {[dict exists $routes($net) $other]} {
                return 1
            }
        }
        return 0
    }
    return [expr {[info exists pins($net)] && $pins($net) in $cover($id)}]
}

# Whether a net may take an item once routing is settled: no other net on it or near it
proc route::usable {id net} {
    variable near
    variable owner
    if {![allowed $id $net] || ([info exists owner($id)] && $owner($id) ne $net)} {
        return 0
    }
    if {[info exists near($id)]} {
        foreach {other relation} $near($id) {
            if {[info exists owner($other)] && $owner($other) ne $net} {
                return 0
            }
        }
    }
    return 1
}

# Cheapest path from the sources to a target node, or to a pin when the goal is
# "pin"; a bound from the targets' box steers the search
proc route::search {net sources goal} {
    variable adjacent
    variable items
    variable place
    array set distance {}
    array set previous {}
    array set closed {}
    set costs {}
    set queue {}
    set head 0
    if {$goal eq "pin"} {
        set bound {}
    } else {
        set xs {}
        set ys {}
        foreach node [dict keys $goal] {
            lassign $place($node) x y
            lappend xs $x
            lappend ys $y
        }
        lassign [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] x1 y1 x2 y2
        set bound 1
    }

    foreach node $sources {
        if {[string match n,* $node] && [price $node $net] < 0} {
            continue
        }
        if {![info exists distance($node)]} {
            set distance($node) 0
            set previous($node) {}
            lappend costs 0
            lappend queue $node
        }
    }

    while {$head < [llength $queue]} {
        set node [lindex $queue $head]
        incr head
        if {[info exists closed($node)]} {
            continue
        }
        set closed($node) 1
        set cost $distance($node)

        # A target ends the search
        set last {}
        if {$goal eq "pin"} {
            set pin [string map {n, p,} $node]
            if {[string match n,* $node] && [info exists items($pin)] && [price $pin $net] >= 0} {
                set last [list $pin]
            }
        }
        if {($goal ne "pin" && [dict exists $goal $node]) || $last ne {}} {
            set path {}
            set step $node
            while {$step ne {}} {
                lassign $previous($step) before edge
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
            lassign $link next step edge is_node
            if {[info exists closed($next)]} {
                continue
            }

            set extra [price $edge $net]
            if {$extra < 0} {
                continue
            }
            if {$is_node} {
                set more [price $next $net]
                if {$more < 0} {
                    continue
                }
                set extra [expr {$extra + $more}]
            }
            set total [expr {$cost + $step + $extra}]
            if {[info exists distance($next)] && $distance($next) <= $total} {
                continue
            }
            set distance($next) $total
            set previous($next) [list $node $edge]
            set estimate $total
            if {$bound ne {}} {
                lassign $place($next) x y
                set estimate [expr {$total + max(0, $x1 - $x, $x - $x2) + max(0, $y1 - $y, $y - $y2)}]
            }
            set at [lsearch -bisect -integer $costs $estimate]
            incr at
            set costs [linsert $costs[set costs {}] $at $estimate]
            set queue [linsert $queue[set queue {}] $at $next]
        }
    }
    return {}
}

# Items of the net's own wiring that leave a notch or wide metal with the new
# ones. Returns the item to ban, or nothing and the metal that fills the gaps
# the new items leave with the net's own.
proc route::violation {net fresh} {
    variable near
    variable items
    set own [own_items $net]
    set order [dict create]
    set index 0
    foreach id $fresh {
        dict set own $id 1
        dict set order $id [incr index]
    }

    # Each pair of new items is looked at once, from the later one. Of two new
    # items that clash, name the later one, so that a ban never takes away the
    # first step out of a terminal, but never the target itself.
    set fillers {}
    foreach id $fresh {
        if {![info exists near($id)]} {
            continue
        }
        foreach {other relation} $near($id) {
            if {![dict exists $own $other]
                    || ([dict exists $order $other] && [dict get $order $other] > [dict get $order $id])} {
                continue
            }
            set bad ""
            if {[covers_pin $id $other]} {
                set bad [expr {[string match p,* $id] && [dict exists $order $other] ? $other : $id}]
            } elseif {$relation eq "bad" || ($relation in {close neck} && ![filled $id $other $own])} {
                set found [expr {$relation eq "close" ? [fill $net $id $other] : ""}]
                if {$found ne ""} {
                    lappend fillers {*}$found
                    continue
                }
                set bad $id
                if {$bad eq [lindex $fresh end] && [dict exists $order $other]} {
                    set bad $other
                }
            }
            if {$bad ne ""} {
                return [list $bad {}]
            }
        }
    }
    return [list "" $fillers]
}

# Metal that fills the gaps closer than the spacing between two items of one
# net, where no other net's settled or fixed metal comes near; nothing where
# a gap cannot be filled. A filler merges the two into one piece, as a notch
# left open would be an error of the deck.
proc route::fill {net a b} {
    variable near
    variable owner
    variable items
    set result {}
    foreach pair [pairs $a $b] {
        lassign $pair layer first second relation
        if {$relation eq "neck" || $relation eq "bad"} {
            return ""
        }
        if {$relation ne "close"} {
            continue
        }
        # Only a gap between facing sides at least a wire wide; a bridge between
        # corners would leave a neck
        set gap [gap $first $second]
        lassign $gap x1 y1 x2 y2
        lassign $first ax1 ay1 ax2 ay2
        lassign $second bx1 by1 bx2 by2
        set along_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
        set along_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
        if {max($along_x, $along_y) < [least $layer]} {
            return ""
        }
        foreach other [concat [dict keys $near($a)] [dict keys $near($b)]] {
            if {![info exists owner($other)] || $owner($other) eq $net} {
                continue
            }
            foreach rect $items($other) {
                if {[lindex $rect 0] eq $layer
                        && [relation $gap [lrange $rect 1 4] [space $layer] [least $layer]] ne "far"} {
                    return ""
                }
            }
        }
        lappend result [list $layer {*}$gap $a $b]
    }
    return $result
}

# Whether Metal2 of a net comes near the landing kept free on its own pin; the
# LEF lists that Metal2 under OBS, so the block's via could not land there
proc route::covers_pin {a b} {
    if {[string match p,* $a] == [string match p,* $b]} {
        return 0
    }
    foreach pair [pairs $a $b] {
        if {[lindex $pair 0] eq "m2" && [lindex $pair 3] ne "far"} {
            return 1
        }
    }
    return 0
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
        if {$relation eq "close"} {
            if {![held $own $layer $gap] && ![inside_corner $first $second $layer $own]} {
                return 0
            }
            continue
        }

        # A neck is mended by a bar across both pieces, as a jog is joined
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
                set across_x [expr {$x1 <= min($ax1, $bx1) && $x2 >= max($ax2, $bx2)
                    && $y1 <= $gy1 && $y2 >= $gy2 && $y2 - $y1 >= $least}]
                set across_y [expr {$y1 <= min($ay1, $by1) && $y2 >= max($ay2, $by2)
                    && $x1 <= $gx1 && $x2 >= $gx2 && $x2 - $x1 >= $least}]
                if {$across_x || $across_y} {
                    set covered 1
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

# Whether a gap between two corners that face each other diagonally is the
# inside corner of one piece: the net's metal runs along both sides of the gap
# that meet at one of its other corners, and the deck sees no space there
proc route::inside_corner {first second layer own} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    if {$ax1 > $bx1} {
        lassign $second ax1 ay1 ax2 ay2
        lassign $first bx1 by1 bx2 by2
    }
    if {$bx1 <= $ax2} {
        return 0
    }
    set x1 $ax2
    set x2 $bx1
    if {$by1 > $ay2} {
        # b above and right of a: corners at top left or bottom right of the gap
        set y1 $ay2
        set y2 $by1
        set corners {{left top} {right bottom}}
    } elseif {$ay1 > $by2} {
        # b below and right of a: corners at bottom left or top right
        set y1 $by2
        set y2 $ay1
        set corners {{left bottom} {right top}}
    } else {
        return 0
    }
    set sides [list [list $x1 $y1 $x1 $y2 left] [list $x1 $y2 $x2 $y2 top] \
        [list $x2 $y1 $x2 $y2 right] [list $x1 $y1 $x2 $y1 bottom]]
    foreach corner $corners {
        set held 1
        foreach side $sides {
            lassign $side sx1 sy1 sx2 sy2 name
            if {$name ni $corner} {
                continue
            }
            # The metal must lie on the far side of the gap's edge, along all of it
            switch -- $name {
                left { set strip [list [expr {$sx1 - 1}] $sy1 $sx1 $sy2] }
                right { set strip [list $sx1 $sy1 [expr {$sx1 + 1}] $sy2] }
                top { set strip [list $sx1 $sy1 $sx2 [expr {$sy1 + 1}]] }
                bottom { set strip [list $sx1 [expr {$sy1 - 1}] $sx2 $sy1] }
            }
            if {![held $own $layer $strip]} {
                set held 0
                break
            }
        }
        if {$held} {
            return 1
        }
    }
    return 0
}

# Whether one rectangle of the net's metal on a layer holds a given one
proc route::held {own layer rect} {
    variable items
    dict for {id -} $own {
        foreach item $items($id) {
            if {[lindex $item 0] eq $layer && [contains [lrange $item 1 4] $rect]} {
                return 1
            }
        }
    }
    return 0
}

# Items a net holds: its fixed metal and its wiring
proc route::own_items {net} {
    variable fixed_of
    variable routes
    set own [dict create]
    if {[info exists fixed_of($net)]} {
        foreach id $fixed_of($net) {
            dict set own $id 1
        }
    }
    if {[info exists routes($net)]} {
        set own [dict merge $own $routes($net)]
    }
    return $own
}

# An item and the routable items it meets or comes too close to
proc route::around {id} {
    variable near
    variable fixed
    set result [list $id]
    if {[info exists near($id)]} {
        foreach {other relation} $near($id) {
            if {![info exists fixed($other)]} {
                lappend result $other
            }
        }
    }
    return $result
}

# Take items for a net; each raises the pressure on itself and its neighbours
proc route::claim {net ids {fillers {}}} {
    variable routes
    variable tree
    variable pressure
    variable ends
    variable mends
    lappend mends($net) {*}$fillers
    foreach id $ids {
        if {[dict exists $routes($net) $id]} {
            continue
        }
        dict set routes($net) $id 1
        foreach other [around $id] {
            dict incr pressure($other) $net
        }

        # Nodes the net can branch from later
        lassign [split $id ,] kind c r
        if {$kind eq "n"} {
            dict set tree($net) $id 1
        } elseif {$kind eq "p"} {
            foreach row [pin_rows $id] {
                dict set tree($net) n,$c,$row 1
            }
        } elseif {[info exists ends($id)]} {
            foreach node $ends($id) {
                dict set tree($net) $node 1
            }
        }
    }
}

# Rows of a pin's bar: its middle row and the rows above and below
proc route::pin_rows {id} {
    variable pin_span
    lassign [split $id ,] kind c r
    lassign $pin_span($id) low high
    return [list $low $r $high]
}

proc route::rip_up {net} {
    variable routes
    variable tree
    variable pins
    variable pressure
    variable mends
    if {[info exists routes($net)]} {
        foreach id [dict keys $routes($net)] {
            foreach other [around $id] {
                dict incr pressure($other) $net -1
                if {[dict get $pressure($other) $net] <= 0} {
                    dict unset pressure($other) $net
                }
            }
        }
    }
    set routes($net) {}
    set tree($net) {}
    set mends($net) {}
    unset -nocomplain pins($net)
}

# One connection of a net: {ok path fillers}, {none} where even shared items leave no
# path, or {stuck} where every path found left a notch with the net's own wiring
proc route::connect {net sources goal} {
    variable banned
    variable retry_limit

    # Bans hold for one connection: an item that clashed with one path may serve the next.
    # They are kept by net, since a net name may hold the characters of a glob pattern.
    unset -nocomplain banned($net)
    for {set try 0} {$try <= $retry_limit} {incr try} {
        set found [search $net $sources $goal]
        if {$found eq {}} {
            return [expr {$try == 0 ? "none" : "stuck"}]
        }
        lassign $found end path
        lassign [violation $net $path] bad fillers
        if {$bad eq ""} {
            return [list ok $path $fillers]
        }
        dict set banned($net) $bad 1
    }
    return stuck
}

# Route every terminal of one net together, and give a port its pin before the
# other terminals or after them
proc route::route_net {net terminals is_port pin_first} {
    variable tree
    variable pins
    set joined [list 0]
    set sources [lindex $terminals 0]
    if {$is_port && $pin_first} {
        lassign [connect $net $sources pin] result path fillers
        if {$result ne "ok"} {
            return $result
        }
        claim $net $path $fillers
        set pins($net) [lindex $path end]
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
        lassign [connect $net $sources $goal] result path fillers
        if {$result ne "ok"} {
            return $result
        }
        claim $net $path $fillers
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
        lassign [connect $net $sources pin] result path fillers
        if {$result ne "ok"} {
            return $result
        }
        claim $net $path $fillers
        set pins($net) [lindex $path end]
    }
    return ok
}

# Items that two nets hold at once, or that lie too close to another net's
proc route::shared {} {
    variable routes
    variable pressure
    variable mends
    variable items
    set result [dict create]
    set holder [dict create]
    foreach net [array names routes] {
        foreach id [dict keys $routes($net)] {
            dict set holder $id $net
            if {[info exists pressure($id)] && [dict size $pressure($id)] > 1} {
                dict set result $id [lsort [dict keys $pressure($id)]]
            }
        }
    }

    # A filler too close to another net's wiring shares its items with it
    foreach net [array names mends] {
        foreach filler $mends($net) {
            lassign $filler layer x1 y1 x2 y2 a b
            foreach other [lsort -unique [concat [around $a] [around $b]]] {
                if {![dict exists $holder $other] || [dict get $holder $other] eq $net} {
                    continue
                }
                foreach rect $items($other) {
                    if {[lindex $rect 0] eq $layer && [relation [list $x1 $y1 $x2 $y2] [lrange $rect 1 4] \
                            [space $layer] [least $layer]] ne "far"} {
                        set users [lsort [list $net [dict get $holder $other]]]
                        dict set result $a $users
                        dict set result $other $users
                    }
                }
            }
        }
    }
    return $result
}

# Access nodes of a terminal: Metal1 nodes whose square joins it cleanly,
# looked for only on the columns and rows that reach it
proc route::access_nodes {rect} {
    variable items
    variable columns
    variable rows
    lassign $rect x1 y1 x2 y2
    set half [expr {[setting wire_m1] / 2}]
    set nodes {}
    for {set c [expr {max(0, [lsearch -bisect -integer $columns [expr {$x1 - $half}]])}]} \
            {$c < [llength $columns] && [lindex $columns $c] <= $x2 + $half} {incr c} {
        for {set r [expr {max(0, [lsearch -bisect -integer $rows [expr {$y1 - $half}]])}]} \
                {$r < [llength $rows] && [lindex $rows $r] <= $y2 + $half} {incr r} {
            if {![info exists items(n,$c,$r)]} {
                continue
            }
            set square [lrange [lindex $items(n,$c,$r) 0] 1 4]
            if {[relation $square $rect [space m1] [least m1]] eq "touch"} {
                lappend nodes n,$c,$r
            }
        }
    }
    return [lsort -dictionary $nodes]
}

# Route a cell; returns {shapes labels iterations}, lengths in microns
proc route::run {settings} {
    variable iteration_limit
    variable stall_limit
    variable frozen_limit
    variable metal3_open
    variable crowded
    variable present
    variable present_cost
    variable present_growth
    variable history
    variable routes
    variable owner
    variable pins
    prepare $settings
    set crowded {}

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
    set ports [dict get $settings ports]
    foreach port $ports {
        if {![dict exists $terminals $port]} {
            error "net $port: port with no terminal to route"
        }
    }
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
    set nets [lmap entry [lsort -integer -decreasing -index 1 [lsort -index 0 $order]] {lindex $entry 0}]
    foreach net $nets {
        set routes($net) {}
    }

    # Every iteration routes the nets again on the costs of the last. An item
    # that stays shared grows dearer, so that the nets give way to each other,
    # and a net that finds only paths with notches of its own stays out for one
    # iteration while the others move. Once no more than a quarter of the nets
    # clash, only those are routed again. In a cell of one slice Metal3 opens to
    # every net when the nets stop settling on Metal1 and Metal2, or when one of
    # them has no path there at all.
    set present 0
    set best -1
    set stalled 0
    set same 0
    set last {}
    set metal3_open 0
    set may_open [expr {[llength [setting slices]] == 1}]
    set opened 0
    set again $nets
    for {set iteration 1} {$iteration <= $iteration_limit} {incr iteration} {
        set stuck {}
        set walled {}
        foreach net $again {
            rip_up $net
            set is_port [expr {$net in $ports}]
            set result [route_net $net [dict get $terminals $net] $is_port 1]
            if {$result ne "ok" && $is_port} {
                rip_up $net
                set second [route_net $net [dict get $terminals $net] $is_port 0]
                if {$second eq "ok" || $result eq "none"} {
                    set result $second
                }
            }
            if {$result eq "none"} {
                if {!$may_open || $metal3_open} {
                    error "net $net: no route"
                }
                set walled $net
                break
            }
            if {$result eq "stuck"} {
                rip_up $net
                lappend stuck $net
            }
        }
        if {$walled ne ""} {
            set metal3_open 1
            set opened $iteration
            set again $nets
            continue
        }
        set shared [shared]
        set conflicts [expr {[dict size $shared] + [llength $stuck]}]
        if {$conflicts == 0} {
            break
        }

        # Give way, or open Metal3, when the count stops falling or the same items stay shared
        set now [list [lsort [dict keys $shared]] [lsort $stuck]]
        set same [expr {$now eq $last ? $same + 1 : 1}]
        set last $now
        if {$best < 0 || $conflicts < $best} {
            set best $conflicts
            set stalled 0
        } else {
            incr stalled
        }
        if {$stalled >= $stall_limit || $same >= $frozen_limit} {
            if {!$may_open || $metal3_open} {
                break
            }
            set metal3_open 1
            set opened $iteration
            set best -1
            set stalled 0
            set same 0
        }
        dict for {id users} $shared {
            incr history($id)
        }
        set present [expr {$iteration == 1 ? $present_cost : int(round($present * $present_growth))}]
        set clashing [lsort -unique [concat $stuck {*}[dict values $shared]]]
        set again [expr {4 * [llength $clashing] <= [llength $nets] ? $clashing : $nets}]
    }
    set problems {}
    if {[dict size $shared]} {
        set clashing [lsort -unique [concat {*}[dict values $shared]]]
        lappend problems "nets [join $clashing {, }] still sharing [dict size $shared] items"
    }
    if {[llength $stuck]} {
        lappend problems "nets [join [lsort $stuck] {, }] with no path free of notches"
    }
    if {[llength $problems]} {
        set crowded [lmap id [dict keys $shared] {centre $id}]
        set problems [join $problems { and }]
        if {$opened} {
            append problems ", Metal3 open from iteration $opened"
        }
        if {$stalled >= $stall_limit} {
            error "no fewer conflicts in $stall_limit iterations, at iteration $iteration, with $problems"
        }
        if {$same >= $frozen_limit} {
            error "the same conflicts in $frozen_limit iterations, at iteration $iteration, with $problems"
        }
        error "iteration count $iteration_limit reached with $problems"
    }

    # Settle the wiring, then lengthen pins and grow pieces under their minimum area
    foreach net $nets {
        foreach id [dict keys $routes($net)] {
            set owner($id) $net
        }
    }
    foreach net [lsort [array names pins]] {
        extend_pin $net
    }
    foreach net $nets {
        foreach layer {m1 m2 m3} {
            minimum_area $net $layer
        }
    }
    return [list [shapes] [labels] $iteration $opened]
}

# Middle of an item along x, in microns
proc route::centre {id} {
    variable items
    set low {}
    set high {}
    foreach rect $items($id) {
        lassign $rect layer x1 y1 x2 y2
        lappend low $x1
        lappend high $x2
    }
    return [um [expr {([tcl::mathfunc::min {*}$low] + [tcl::mathfunc::max {*}$high]) / 2.0}]]
}

# Take items once routing is settled
proc route::settle {net ids fillers} {
    variable owner
    claim $net $ids $fillers
    foreach id $ids {
        set owner($id) $net
    }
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
            if {![usable $edge $net] || ![usable $node $net]} {
                continue
            }
            lassign [violation $net [list $edge $node]] bad fillers
            if {$bad ne ""} {
                continue
            }
            settle $net [list $edge $node] $fillers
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
                if {![usable $candidate $net]} {
                    continue
                }
                lassign [violation $net [list $candidate]] bad fillers
                if {$bad ne ""} {
                    continue
                }
                settle $net [list $candidate] $fillers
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
    variable mends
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
    foreach net [lsort [array names mends]] {
        foreach filler $mends($net) {
            lassign $filler layer x1 y1 x2 y2
            lappend result [list $layer [um $x1] [um $y1] [um $x2] [um $y2] $net]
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
