# Metal1 routing inside a slice

namespace eval route {
    variable verticals {}
    variable jogs {}
}

proc route::f {key} {
    return [place::f $key]
}

# Metal1 tracks between the two pad rows that clear both rows
proc route::middle_tracks {npad ppad} {
    set half [expr {[f strip] / 2.0}]
    set low [expr {[lindex $npad 1] + [f m1_end] + [f m1_space] + $half}]
    set high [expr {[lindex $ppad 0] - [f m1_end] - [f m1_space] - $half}]
    set tracks {}
    lassign [template::get pin_tracks] first last
    for {set k $first} {$k <= $last} {incr k} {
        set y [expr {$k * [f m1pitch]}]
        if {$y >= $low - 1e-9 && $y <= $high + 1e-9} {
            lappend tracks $y
        }
    }
    return $tracks
}

# Vertical stub of one terminal: {x low high}
proc route::stub {terminal} {
    lassign $terminal kind net row x low high
    set end [f m1_end]
    set low [expr {$low - $end}]
    set high [expr {$high + $end}]
    set contact [f contact]
    if {$kind eq "diff" && $net eq "VSS"} {
        if {$row != 0} {
            error "net VSS reaches a PMOS diffusion; only NMOS sources may tie to VSS"
        }
        set low 0.0
        if {$place::strap_supplies} {
            set middle [expr {([lindex [f pband] 0] + [lindex [f pband] 1]) / 2.0}]
            place::add psc [expr {$x - $contact / 2}] [expr {$middle - $contact / 2}] \
                [expr {$x + $contact / 2}] [expr {$middle + $contact / 2}] VSS
            set high [expr {$middle + $contact / 2 + $end}]
        }
    }
    if {$kind eq "diff" && $net eq "VDD"} {
        if {$row != 1} {
            error "net VDD reaches an NMOS diffusion; only PMOS sources may tie to VDD"
        }
        set high [f height]
        if {$place::strap_supplies} {
            set middle [expr {([lindex [f nband] 0] + [lindex [f nband] 1]) / 2.0}]
            place::add nsc [expr {$x - $contact / 2}] [expr {$middle - $contact / 2}] \
                [expr {$x + $contact / 2}] [expr {$middle + $contact / 2}] VDD
            set low [expr {$middle - $contact / 2 - $end}]
        }
    }
    return [list $x $low $high]
}

proc route::crosses {net x low high} {
    variable verticals
    variable jogs
    set pitch [expr {[f strip] + [f m1_space] - 1e-9}]
    set space [expr {[f m1_space] - 1e-9}]
    set half [expr {[f strip] / 2.0}]
    foreach item $verticals {
        lassign $item other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < $pitch && $olow < $high + $space && $ohigh > $low - $space} {
            return $other
        }
    }
    foreach item $jogs {
        lassign $item other y x0 x1
        if {$other ne $net && $x > $x0 - $pitch && $x < $x1 + $pitch \
                && $y - $half < $high + $space && $y + $half > $low - $space} {
            return $other
        }
    }
    return ""
}

# Wire every net of the slice; returns label places {net x y}
proc route::wire {terminals npad ppad} {
    variable verticals
    variable jogs
    set verticals {}
    set jogs {}
    set half [expr {[f strip] / 2.0}]
    set grid [f grid]

    # Group the stubs of each net by column
    set groups {}
    foreach terminal $terminals {
        set net [lindex $terminal 1]
        lassign [stub $terminal] x low high
        set key [format %.4f $x]
        if {[dict exists $groups $net $key]} {
            lassign [dict get $groups $net $key] x0 low0 high0
            set low [expr {min($low, $low0)}]
            set high [expr {max($high, $high0)}]
        }
        dict set groups $net $key [list $x $low $high]
    }

    # One column per net joins its stubs in a straight line
    dict for {net columns} $groups {
        dict for {key column} $columns {
            lassign $column x low high
            lappend verticals [list $net $x $low $high]
        }
    }
    foreach item $verticals {
        lassign $item net x low high
        set other [crosses $net $x $low $high]
        if {$other ne ""} {
            error "net $net: Metal1 at x = $x um runs into net $other"
        }
    }

    # Join columns of one net with a jog on a free middle track
    set tracks [middle_tracks $npad $ppad]
    set middle [expr {([lindex $npad 1] + [lindex $ppad 0]) / 2.0}]
    dict for {net columns} $groups {
        if {[dict size $columns] < 2} {
            continue
        }
        set xs {}
        dict for {key column} $columns {
            lappend xs [lindex $column 0]
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        set placed 0
        foreach y $tracks {
            set blocked 0
            foreach item $verticals {
                lassign $item other ox olow ohigh
                if {$other ne $net && $ox > $x0 - [f strip] - [f m1_space] + 1e-9 \
                        && $ox < $x1 + [f strip] + [f m1_space] - 1e-9 \
                        && $olow < $y + $half + [f m1_space] - 1e-9 && $ohigh > $y - $half - [f m1_space] + 1e-9} {
                    set blocked 1
                    break
                }
            }
            foreach item $jogs {
                lassign $item other oy
                if {$other ne $net && abs($oy - $y) < [f strip] + [f m1_space] - 1e-9} {
                    set blocked 1
                    break
                }
            }
            if {$blocked} {
                continue
            }
            dict for {key column} $columns {
                lassign $column x low high
                set reach_low [expr {min($low, $y - $half)}]
                set reach_high [expr {max($high, $y + $half)}]
                set other [crosses $net $x $reach_low $reach_high]
                if {$other ne ""} {
                    set blocked 1
                    break
                }
            }
            if {$blocked} {
                continue
            }
            dict for {key column} $columns {
                lassign $column x low high
                lappend verticals [list $net $x [expr {min($low, $y - $half)}] [expr {max($high, $y + $half)}]]
            }
            lappend jogs [list $net $y $x0 $x1]
            set placed 1
            break
        }
        if {!$placed} {
            error "net $net: no free Metal1 track joins its columns (x from $x0 to $x1 um)"
        }
    }

    # Draw and pick label places
    set labels {}
    foreach item $verticals {
        lassign $item net x low high
        place::add m1 [expr {$x - $half}] $low [expr {$x + $half}] $high $net
        if {![dict exists $labels $net]} {
            dict set labels $net [list $x [expr {($low + $high) / 2.0}]]
        }
    }
    foreach item $jogs {
        lassign $item net y x0 x1
        place::add m1 [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}] $net
    }
    return $labels
}
