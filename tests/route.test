# Router tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
foreach part {rules template netlist place route} {
    source [file join $root synth $part.tcl]
}
set kit ihp-sg13g2
rules::load_tech [file join $env(PDK_ROOT) $kit libs.tech magic $kit.tech]
template::load [file join $root template polyguard.tmpl]
place::make_frame [file join $env(PDK_ROOT) $kit [template::get tech_lef]]
set space [place::get m1_space]
set wire [place::get strip]
set grid [place::get grid]

# A square of Metal1 one wire wide on a net, centred on a point
proc pad {net x y} {
    set half [expr {$::wire / 2.0}]
    return [list m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net]
}

# Settings of a cell three tracks wide, or as wide as asked, with rails, fixed
# metal and terminals
proc cell {fixed terminals {ports {}} {sites 3} {slices {}} {across {}} {columns {}}} {
    set width [expr {$sites * [place::get site]}]
    set rail [place::get rail]
    set height [place::get height]
    set shapes [list [list m1 0.0 [expr {-$rail}] $width $rail VSS] \
        [list m1 0.0 [expr {$height - $rail}] $width [expr {$height + $rail}] VDD]]
    foreach shape $fixed {
        lappend shapes $shape
    }
    set routed {}
    foreach shape $terminals {
        lappend shapes $shape
        lassign $shape layer x1 y1 x2 y2 net
        lappend routed [list $net $x1 $y1 $x2 $y2]
    }
    return [place::route_settings $width $shapes $routed $ports $columns {} $slices $across]
}

proc track {k} {
    return [expr {[place::get metal2_offset] + $k * [place::get m2pitch]}]
}

proc row {k} {
    return [expr {$k * [place::get m1pitch]}]
}

# Layers each net was routed on
proc layers {shapes} {
    set result {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {![dict exists $result $net] || $layer ni [dict get $result $net]} {
            dict lappend result $net $layer
        }
    }
    dict for {net list} $result {
        dict set result $net [lsort $list]
    }
    return [lsort -stride 2 $result]
}

# Least Metal1 distance between shapes of different nets, in um
proc least_gap {shapes} {
    set least 1e9
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer ax1 ay1 ax2 ay2 a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other bx1 by1 bx2 by2 b
            if {$layer ne "m1" || $other ne "m1" || $a eq $b} {
                continue
            }
            set gx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
            set gy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
            set least [expr {min($least, hypot($gx, $gy))}]
        }
    }
    return $least
}

# Two nets that cross: the horizontal one stays on Metal1, so the vertical one climbs
set crossing [cell {} [list [pad H [track 0] [row 6]] [pad H [track 2] [row 6]] \
    [pad V [track 1] [row 2]] [pad V [track 1] [row 11]]]]

test route-crossing {of two crossing nets one takes Metal2} -body {
    lassign [route::run $crossing] shapes labels ripups
    layers $shapes
} -result {H m1 V {m1 m2 v1}}

test route-crossing-spacing {the crossing keeps M1.b between the nets} -body {
    lassign [route::run $crossing] shapes
    expr {[least_gap [concat $shapes [dict get $crossing fixed]]] >= $space - 1e-9}
} -result 1

# A net walled off on Metal1 has no route at all
set walled [cell [list [list m1 [expr {[track 1] - $wire / 2}] 0.0 [expr {[track 1] + $wire / 2}] \
    [place::get height] W]] [list [pad Z [track 0] [row 6]] [pad Z [track 2] [row 6]]]]

test route-no-route {a net with no possible route stops the run with its name} -body {
    route::run $walled
} -returnCodes error -result {net Z: no route}

# X routed first runs straight through the only way Y has; Metal2 of another
# net keeps Y off every track, so X gives way in the second iteration
set covers {}
foreach k {0 1 2} {
    set half [expr {[place::get m2_wire] / 2}]
    lappend covers [list m2 [expr {[track $k] - $half}] [row 2] [expr {[track $k] + $half}] [row 11] B]
}
set blocking [cell $covers [list [pad X [track 0] [row 6]] [pad X [track 2] [row 6]] \
    [pad Y [track 1] [row 5]] [pad Y [track 1] [row 7]]]]

test route-negotiate {a net in another's only way gives way, and both route} -body {
    lassign [route::run $blocking] shapes labels iterations
    list $iterations [layers $shapes] [expr {[least_gap [concat $shapes [dict get $blocking fixed]]] >= $space - 1e-9}]
} -result {2 {X m1 Y m1} 1}

# A copy of the router with other counts or costs; the next test loads the router again
proc router_with {args} {
    global root
    set handle [open [file join $root synth route.tcl]]
    set text [read $handle]
    close $handle
    foreach {name value} $args {
        if {![regsub "variable $name \[0-9.\]+" $text "variable $name $value" text]} {
            error "synth/route.tcl holds no $name"
        }
    }
    set path [file join $root build tmp route_test route.tcl]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    source $path
}

proc router_with_count {count} {
    router_with iteration_limit $count
}

test route-count-short {one iteration short of what the case needs stops naming the shared nets} -setup {
    router_with_count 1
} -body {
    route::run $blocking
} -cleanup {
    source [file join $root synth route.tcl]
} -returnCodes error -match glob -result {iteration count 1 reached with nets X, Y still sharing * items}

test route-count-enough {the same case with the count raised by one routes} -setup {
    router_with_count 2
} -body {
    lassign [route::run $blocking] shapes labels iterations
    list $iterations [layers $shapes]
} -cleanup {
    source [file join $root synth route.tcl]
} -result {2 {X m1 Y m1}}

# X and Y each need the other's only way, so they share the same items until
# the count of iterations that end alike ends the order
test route-shared-stop {nets that cannot give way stop the run with their names} -body {
    set settings [cell $covers [list [pad X [track 0] [row 6]] [pad X [track 2] [row 6]] \
        [pad Y [track 1] [row 2]] [pad Y [track 1] [row 11]]]]
    route::run $settings
} -returnCodes error -result "the same conflicts in $route::frozen_limit iterations, at iteration 12, with nets X, Y still sharing 5 items, Metal3 open from iteration 9"

# The failed run leaves the middles of its shared items, on and beside track 1,
# for the grown site; the next run starts with none
test route-crowded {a failed run leaves the x middles of the items still shared} -body {
    catch {route::run [cell $covers [list [pad X [track 0] [row 6]] [pad X [track 2] [row 6]] \
        [pad Y [track 1] [row 2]] [pad Y [track 1] [row 11]]]]}
    lmap x [lsort -real -unique $route::crowded] {format %.3f $x}
} -result [lmap x [list [expr {([track 0] + [track 1]) / 2}] [track 1] [expr {([track 1] + [track 2]) / 2}]] {format %.3f $x}]

test route-crowded-reset {a run that stops with no route leaves no shared items of an earlier run} -body {
    catch {route::run [cell $covers [list [pad X [track 0] [row 6]] [pad X [track 2] [row 6]] \
        [pad Y [track 1] [row 2]] [pad Y [track 1] [row 11]]]]}
    set before [llength $route::crowded]
    catch {route::run $walled} message
    list [expr {$before > 0}] $message $route::crowded
} -result {1 {net Z: no route} {}}

test route-centre {the middle of an item spans all its rectangles} -body {
    route::prepare $crossing
    route::add_item centre_test {{m1 100 0 300 50} {v1 150 0 250 50} {m2 120 0 500 50}}
    format %.3f [route::centre centre_test]
} -result 0.300

# A net whose every path leaves a notch with its own wiring is stuck; stuck nets
# count as conflicts as shared items do. route_net is wrapped so that net Y
# reports stuck in the iterations listed.
proc stuck_in {iterations body} {
    rename route::route_net route::real_route_net
    set ::calls 0
    proc route::route_net {net terminals is_port pin_first} [string map [list @ITERATIONS@ $iterations] {
        if {$net eq "Y" && $pin_first} {
            incr ::calls
            if {$::calls in {@ITERATIONS@}} {
                return stuck
            }
        }
        return [real_route_net $net $terminals $is_port $pin_first]
    }]
    set status [catch {uplevel 1 $body} result]
    rename route::route_net {}
    rename route::real_route_net route::route_net
    return -code $status $result
}
set apart [cell {} [list [pad X [track 0] [row 3]] [pad X [track 2] [row 3]] \
    [pad Y [track 0] [row 9]] [pad Y [track 2] [row 9]]]]

test route-stuck-once {a net stuck in the first iteration only routes in the second} -body {
    stuck_in 1 {
        lassign [route::run $apart] shapes labels iterations
    }
    list $iterations [layers $shapes]
} -result {2 {X m1 Y m1}}

test route-stuck-always {a net stuck in every iteration, with nothing shared, stops the run naming it} -body {
    stuck_in [lmap k [place::iota 100] {expr {$k + 1}}] {
        route::run $apart
    }
} -returnCodes error -match glob -result "the same conflicts in $route::frozen_limit iterations, at iteration *, with nets Y with no path free of notches, Metal3 open from iteration *"

# Router settings of a case cell's best order at its least width, drawn as the
# synthesiser draws a core cell
proc case_settings {cell} {
    global root
    set path [file join $root tests cases synth $cell $cell.sp]
    set netlist [netlist::read $path [rules::get Gat.a] {} [template::get max_gate_length] \
        [place::get height] [place::get grid]]
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    set placement [place::arrange [place::units $devices] [place::terminal_counts $devices $ports] 1]
    set signals [lmap port $ports {expr {[place::is_supply $port] ? [continue] : $port}}]
    set drawn [place::draw_order [lindex [dict get $placement orders] 0] {{}} 0 [place::margins core] 0.0 \
        $signals core 1 {}]
    return [dict get $drawn settings]
}

# LOGIC24's best order needs many iterations of negotiation. A present cost
# that doubles freezes its nets, which then settle only once Metal3 opens.
puts "route.test: routing LOGIC24's best order"
set logic24 [case_settings LOGIC24]
set logic24_iterations 0

test route-schedule-slow {with the present cost growing slowly LOGIC24's best order routes on Metal1 and Metal2} -body {
    lassign [route::run $logic24] shapes labels iterations opened
    set logic24_iterations $iterations
    list [expr {$iterations > $route::stall_limit}] $opened [expr {"m3" in [concat {*}[dict values [layers $shapes]]]}]
} -result {1 0 0}

test route-schedule-doubling {with the present cost doubling LOGIC24's nets settle only once Metal3 opens} -setup {
    router_with present_growth 2.0
} -body {
    lassign [route::run $logic24] shapes labels iterations opened
    expr {$opened > 0}
} -cleanup {
    source [file join $root synth route.tcl]
} -result 1

test route-schedule-count-short {one iteration short of what LOGIC24 needs stops naming the nets still sharing} -setup {
    router_with_count [expr {$logic24_iterations - 1}]
} -body {
    route::run $logic24
} -cleanup {
    source [file join $root synth route.tcl]
} -returnCodes error -match glob -result "iteration count [expr {$logic24_iterations - 1}] reached with nets * still sharing * items"

# A port gets a pin: three Metal1 rows on one Metal2 track, labelled at its middle
test route-pin {a port's label sits on a Metal2 track and a Metal1 row} -body {
    set settings [cell {} [list [pad A [track 1] [row 3]] [pad A [track 1] [row 9]]] A]
    lassign [route::run $settings] shapes labels
    lassign [dict get $labels A] x y
    set on_track [expr {abs(($x - [track 0]) / [place::get m2pitch] - round(($x - [track 0]) / [place::get m2pitch])) < 1e-6}]
    set on_row [expr {abs($y / [place::get m1pitch] - round($y / [place::get m1pitch])) < 1e-6}]
    list $on_track $on_row
} -result {1 1}

test route-port-without-terminal {a port with nothing to route is an error} -body {
    route::run [cell {} [list [pad A [track 1] [row 3]] [pad A [track 1] [row 9]]] {A Q}]
} -returnCodes error -result {net Q: port with no terminal to route}

# A terminal between the tracks and rows, on no device column
test route-terminal-off-grid {a terminal that touches no routing node stops the run} -body {
    set x [expr {[track 0] + [place::get m2pitch] / 2.0}]
    set y [expr {[row 6] + [place::get m1pitch] / 2.0}]
    route::run [cell {} [list [pad T $x $y] [pad T [track 2] [row 6]]]]
} -returnCodes error -match glob -result {net T: terminal at (*) reaches no routing node}

# A short pad midway between two rows touches neither row's node; a node at
# its centre, joined up and down its column, reaches it
proc short_pad {net x y} {
    set half [expr {$::wire / 2.0}]
    set low [expr {$y - [place::get contact] / 2.0}]
    set high [expr {$y + [place::get contact] / 2.0}]
    return [list m1 [expr {$x - $half}] $low [expr {$x + $half}] $high $net]
}
set midway [expr {[row 6] + [place::get m1pitch] / 2.0}]

test route-pad-between-rows {a pad between the rows reaches no node without its own} -body {
    route::run [cell {} [list [short_pad G [track 1] $midway] [pad G [track 1] [row 10]]]]
} -returnCodes error -match glob -result {net G: terminal at (*) reaches no routing node}

test route-pad-node {a node at the pad's centre lets the router reach it} -body {
    set settings [cell {} [list [short_pad G [track 1] $midway] [pad G [track 1] [row 10]]]]
    dict set settings pad_nodes [list [list [track 1] $midway]]
    lassign [route::run $settings] shapes
    layers $shapes
} -result {G m1}

# A pad under M1.d, walled in at M1.b by metal of another net on all four sides
test route-area-walled {a piece under its minimum area with no room to grow stops the run} -body {
    set half [expr {$wire / 2.0}]
    set right [expr {3 * [place::get site]}]
    set y [row 6]
    set x [track 1]
    set walls [list \
        [list m1 0.0 [expr {$y + $half + $space}] $right [expr {$y + $half + $space + $wire}] W] \
        [list m1 0.0 [expr {$y - $half - $space - $wire}] $right [expr {$y - $half - $space}] W] \
        [list m1 0.0 [expr {$y - $half}] [expr {$x - $half - $space}] [expr {$y + $half}] W] \
        [list m1 [expr {$x + $half + $space}] [expr {$y - $half}] $right [expr {$y + $half}] W]]
    route::run [cell $walls [list [pad P $x $y] [pad P $x $y]]]
} -returnCodes error -match glob -result {net P: M1 piece at (*) is under its minimum area and has no free wire to grow}

# Paint routed and fixed shapes into a Magic cell of their own and run the kit's DRC on it
source [file join $root tests magic.tcl]
set painted [file join $root build tmp route_test painted]
proc painted_drc {name shapes} {
    global root painted
    file mkdir $painted
    set script [file join $painted $name.tcl]
    set handle [open $script w]
    puts $handle [list source [file join $root synth write.tcl]]
    puts $handle "drc off"
    puts $handle [list cellname create $name]
    puts $handle [list load $name]
    puts $handle [list write::paint_shapes $shapes]
    puts $handle [list cd $painted]
    puts $handle [list save $name]
    puts $handle "exit 0"
    close $handle
    exec magic -dnull -noconsole -rcfile [file join $::kit_magic $::kit.magicrc] $script >& [file join $painted $name.log]
    magic_drc [file join $painted $name.mag]
}

# Six tracks with a Metal1 wall of another net between tracks 2 and 3, from
# the first to the last row that a signal may use
set sites 6
set middle [expr {$sites * [place::get site] / 2.0}]
set wall [list m1 [expr {$middle - $wire / 2}] [row 1] [expr {$middle + $wire / 2}] [row 12] W]
set halves [list [list 0.0 $middle] [list $middle [expr {2 * $middle}]]]

# Metal2 between slices only where the shape runs across the boundary
proc crossing_metal2 {shapes boundary} {
    set result {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 net
        if {$layer eq "m2" && $x1 < $boundary && $x2 > $boundary} {
            lappend result $net
        }
    }
    return $result
}

test route-metal2-over-wall {in one slice a net crosses the wall on Metal2, each pad with its own Via1} -body {
    set settings [cell [list $wall] [list [pad P [track 1] [row 6]] [pad P [track 4] [row 6]]] {} $sites]
    lassign [route::run $settings] shapes
    list [layers $shapes] [painted_drc lone_via1 [concat $shapes [dict get $settings fixed]]]
} -result {{P {m1 m2 v1}} {}}

test route-metal3-between-copies {a net between copies takes Metal3 through stacked vias, and no Metal2 leaves a slice} -body {
    set settings [cell [list $wall] [list [pad P [track 1] [row 6]] [pad P [track 4] [row 6]]] {} $sites \
        $halves P]
    lassign [route::run $settings] shapes
    list [layers $shapes] [crossing_metal2 $shapes $middle] \
        [painted_drc stacked_via2 [concat $shapes [dict get $settings fixed]]]
} -result {{P {m1 m2 m3 v1 v2}} {} {}}

test route-metal3-only-between-copies {a net of one copy may not take Metal3, so the wall stops it} -body {
    route::run [cell [list $wall] [list [pad P [track 1] [row 6]] [pad P [track 4] [row 6]]] {} $sites $halves]
} -returnCodes error -result {net P: no route}

# Metal2 of another net on the two tracks beside the wall closes every way but Metal3
set half_m2 [expr {[place::get m2_wire] / 2}]
set closed [list $wall]
foreach k {2 3} {
    lappend closed [list m2 [expr {[track $k] - $half_m2}] [row 1] [expr {[track $k] + $half_m2}] [row 12] B]
}

test route-metal3-in-slice {in a cell of one slice a net with no way on Metal1 and Metal2 takes Metal3} -body {
    set settings [cell $closed [list [pad P [track 1] [row 6]] [pad P [track 4] [row 6]]] {} $sites]
    lassign [route::run $settings] shapes labels iterations opened
    list [layers $shapes] $opened [painted_drc metal3_in_slice [concat $shapes [dict get $settings fixed]]]
} -result {{P {m1 m2 m3 v1 v2}} 1 {}}

test route-metal3-closed-in-copy {in a cell of copies the same net inside one slice has no route} -body {
    set halves_left [list [list 0.0 [expr {[track 5] + 0.24}]] [list [expr {[track 5] + 0.24}] [expr {2 * $middle}]]]
    route::run [cell $closed [list [pad P [track 1] [row 6]] [pad P [track 4] [row 6]]] {} $sites $halves_left]
} -returnCodes error -result {net P: no route}

test route-metal3-unused {a net that crosses the wall on Metal2 in a cell of one slice draws no Metal3} -body {
    set settings [cell [list $wall] [list [pad P [track 1] [row 6]] [pad P [track 4] [row 6]]] {} $sites]
    lassign [route::run $settings] shapes labels iterations opened
    list [layers $shapes] $opened
} -result {{P {m1 m2 v1}} 0}

# A pad 0.08 um right of track 1 on a column of its own
set off [expr {[track 1] + 0.08}]
test route-pad-off-track {a pad 0.08 um off its track reaches a Via1 through a Metal1 jog} -body {
    set settings [cell [list $wall] [list [pad P $off [row 6]] [pad P [track 4] [row 6]]] {} $sites {} {} \
        [list $off]]
    lassign [route::run $settings] shapes
    list [layers $shapes] [painted_drc off_track [concat $shapes [dict get $settings fixed]]]
} -result {{P {m1 m2 v1}} {}}

# Fillers between two items of one net, in nm: the second item faces the first
# along a given length, 90 nm away, with another net's metal optionally nearby
proc filler {along {foreign {}}} {
    route::prepare [cell {} [list [pad P [track 0] [row 6]] [pad P [track 2] [row 6]]]]
    route::add_item ta {{m1 0 0 210 400}}
    route::add_item tb [list [list m1 300 [expr {400 - $along}] 510 400]]
    set route::near(ta) {tb close}
    set route::near(tb) {ta close}
    if {$foreign ne {}} {
        route::add_item tw [list $foreign]
        set route::owner(tw) W
        lappend route::near(ta) tw close
    }
    route::fill P ta tb
}
set least_m1 [route::nm [place::get m1_width]]

test route-fill-gap {a gap between facing sides is filled with the net's metal} -body {
    filler 400
} -result {{m1 210 0 300 400 ta tb}}

test route-fill-at-width {sides facing along exactly a wire width are filled} -body {
    filler $least_m1
} -result [list [list m1 210 [expr {400 - $least_m1}] 300 400 ta tb]]

test route-fill-under-width {sides facing along less than a wire width are not filled} -body {
    filler [expr {$least_m1 - 5}]
} -result {}

test route-fill-foreign {a gap within the spacing of another net's metal is not filled} -body {
    filler 400 {m1 230 520 280 700}
} -result {}

test route-fill-foreign-far {another net's metal at the spacing leaves the gap filled} -body {
    filler 400 [list m1 230 [expr {400 + [route::nm $space]}] 280 700]
} -result {{m1 210 0 300 400 ta tb}}

# Relations of two rectangles, in nm, just past each limit and exactly at it
set s [route::nm $space]
set w [route::nm [place::get m1_width]]
foreach {name a b result} [list \
    at-space      {0 0 210 210} [list [expr {210 + $s}] 0 [expr {420 + $s}] 210] far \
    under-space   {0 0 210 210} [list [expr {205 + $s}] 0 [expr {415 + $s}] 210] close \
    corner-at     {0 0 100 100} {208 244 300 300} far \
    corner-under  {0 0 100 100} {208 243 300 300} close \
    abut-wide     [list 0 0 210 $w] [list 210 0 420 $w] touch \
    abut-narrow   [list 0 0 210 [expr {$w - 5}]] [list 210 0 420 210] neck \
    jog-overlap   {0 0 210 1000} {100 790 310 2000} touch \
    long-overlap  {0 0 210 1000} {100 785 310 2000} bad \
    neck-at       [list 0 0 210 210] [list [expr {210 - 96}] [expr {210 - 128}] 500 500] touch \
    neck-under    [list 0 0 210 210] [list [expr {210 - 95}] [expr {210 - 125}] 500 500] neck \
] {
    test route-relation-$name "relation $name" -body {
        route::relation $a $b $s $w
    } -result $result
}

test route-union-area {overlapping rectangles count once} -body {
    route::union_area {{0 0 100 100} {50 0 150 100} {0 200 10 210}}
} -result 15100

test route-union-area-order {the union does not depend on the order} -body {
    route::union_area {{0 200 10 210} {50 0 150 100} {0 0 100 100}}
} -result 15100

cleanupTests
