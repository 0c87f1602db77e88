# Pin access checker

namespace eval pins {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit {}
}

source [file join $pins::root synth rules.tcl]
source [file join $pins::root synth template.tcl]

# Magic types carrying Metal1
proc pins::metal1_types {tech} {
    set saved $rules::files
    set lines [rules::read_lines $tech]
    set rules::files $saved

    set canonical {}
    set contacts {}
    set section ""
    foreach item $lines {
        set words [regexp -all -inline {\S+} [lindex $item 2]]
        if {[llength $words] == 1 && [lindex $words 0] eq "end"} {
            set section ""
            continue
        }
        if {$section eq ""} {
            if {[llength $words] == 1} {
                set section [lindex $words 0]
            }
            continue
        }
        if {$section eq "types" && [llength $words] == 2} {
            set names [split [lindex $words 1] ","]
            foreach alias $names {
                dict set canonical $alias [lindex $names 0]
            }
        } elseif {$section eq "contact" && [llength $words] >= 3} {
            lappend contacts $words
        }
    }
    if {![dict exists $canonical metal1]} {
        error "tech file $tech: no metal1 type"
    }

    set metal1 [dict get $canonical metal1]
    set types [list $metal1]
    foreach contact $contacts {
        set residues {}
        foreach name [lrange $contact 1 end] {
            if {[dict exists $canonical $name]} {
                lappend residues [dict get $canonical $name]
            }
        }
        set type [lindex $contact 0]
        if {$metal1 in $residues && [dict exists $canonical $type]} {
            lappend types [dict get $canonical $type]
        }
    }
    return [lsort -unique $types]
}

# Kit numbers
proc pins::load_kit {{template_file ""}} {
    variable root
    variable kit
    if {$template_file eq ""} {
        set template_file [file join $root template polyguard.tmpl]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    template::load $template_file
    set name [template::get kit]
    set folder [file join $::env(PDK_ROOT) $name]
    set tech [file join $folder libs.tech magic $name.tech]
    rules::load_tech $tech
    rules::load_lef [file join $folder [template::get tech_lef]]

    # Put the narrow side of the landing along x, as on a vertical pin bar
    set landing [lsort -real [lindex [rules::via_landing Metal1 Metal2] 0]]

    set kit [dict create name $name lambda_nm $rules::lambda_nm landing $landing \
        space [rules::get M1.b] metal1_pitch [rules::lef Metal1 PITCH] \
        metal2_pitch [rules::lef Metal2 PITCH] metal2_offset [template::get metal2_offset] \
        types [metal1_types $tech]]
    return $kit
}

# Paint and labels of a saved .mag
proc pins::read_mag {path} {
    variable kit
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not found or not readable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines [split $text "\n"]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: not a Magic layout, the first line is not \"magic\""
    }
    set tech ""
    set scale {}
    set rects {}
    set labels {}
    set section ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $ended} {
            continue
        }
        set where "$path line $number"
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        if {$section eq ""} {
            if {$number == 1} {
                continue
            }
            if {[regexp {^tech\s+(\S+)$} $line -> tech]} {
                continue
            }
            if {[regexp {^magscale\s} $line]} {
                if {![regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]
                        || $numerator == 0 || $denominator == 0} {
                    error "$where: magscale not read: $line"
                }
                set scale [list $numerator $denominator]
                continue
            }
            if {[regexp {^timestamp\s+\d+$} $line]} {
                continue
            }
            error "$where: header line not read: $line"
        }
        switch -- $section {
            properties - checkpaint {
                continue
            }
            labels {
                if {[regexp {^(?:f|r)label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S.*\s(\S+)$} \
                        $line -> layer x1 y1 x2 y2 name]} {
                    if {$x1 > $x2 || $y1 > $y2} {
                        error "$where: label corners out of order: $line"
                    }
                    lappend labels [dict create name $name layer $layer \
                        rect [list $x1 $y1 $x2 $y2] port 0 use ""]
                } elseif {[regexp {^port\s+\d+\s+(.*)$} $line -> words]} {
                    if {[llength $labels] == 0} {
                        error "$where: port line before any label"
                    }
                    # Ports without a use are signals, as in LEF
                    set use signal
                    foreach word {power ground} {
                        if {$word in $words} {
                            set use $word
                        }
                    }
                    lset labels end [dict replace [lindex $labels end] port 1 use $use]
                } else {
                    error "$where: label line not read: $line"
                }
            }
            default {
                if {[regexp {^use\s} $line]} {
                    error "$where: subcell instances are not read, so the check cannot run on this cell"
                }
                if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x1 y1 x2 y2]
                        || $x1 >= $x2 || $y1 >= $y2} {
                    error "$where: rect not read: $line"
                }
                lappend rects [list $section $x1 $y1 $x2 $y2]
            }
        }
    }
    if {!$ended} {
        error "$path: no << end >> line, the file may be cut short"
    }
    if {$scale eq {}} {
        error "$path: no magscale line"
    }
    if {$kit ne {} && $tech ne [dict get $kit name]} {
        error "$path: drawn for tech \"$tech\", not for the kit [dict get $kit name]"
    }
    return [dict create scale $scale rects $rects labels $labels]
}

# Convert um to half units
proc pins::half_units {um unit_nm what} {
    set value [expr {2000.0 * $um / $unit_nm}]
    set whole [expr {round($value)}]
    if {abs($value - $whole) > 1e-6} {
        error "$what $um um is not on the half-unit grid of the layout ($unit_nm nm units)"
    }
    return $whole
}

proc pins::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0}]
}

# Whether a label lies on a rect
proc pins::under {label rect} {
    lassign $label x1 y1 x2 y2
    if {$x1 < $x2 && $y1 < $y2} {
        lassign $rect rx1 ry1 rx2 ry2
        return [expr {min($x2, $rx2) > max($x1, $rx1) && min($y2, $ry2) > max($y1, $ry1)}]
    }
    return [expr {[distance2 $label $rect] == 0}]
}

# Join touching rects into nets
proc pins::nets {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![touch [lindex $rects $i] [lindex $rects $j]]} {
                continue
            }
            set a $i
            while {[lindex $parent $a] != $a} {
                set a [lindex $parent $a]
            }
            set b $j
            while {[lindex $parent $b] != $b} {
                set b [lindex $parent $b]
            }
            lset parent $b $a
        }
    }
    set net {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {[lindex $parent $a] != $a} {
            set a [lindex $parent $a]
        }
        lappend net $a
    }
    return $net
}

# Whether rects cover a box
proc pins::covered {box rects} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    set clipped {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
        set x2 [expr {min($x2, $bx2)}]
        set y2 [expr {min($y2, $by2)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend clipped [list $x1 $y1 $x2 $y2]
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
            set inside 0
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $left && $right <= $x2 && $y1 <= $bottom && $top <= $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# Squared distance between boxes
proc pins::distance2 {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

# Find a Via1 landing for every signal port
proc pins::check {path} {
    variable kit
    if {$kit eq {}} {
        load_kit
    }
    set layout [read_mag $path]
    lassign [dict get $layout scale] numerator denominator
    set unit_nm [expr {[dict get $kit lambda_nm] * double($numerator) / $denominator}]

    # Work in half units so that a landing of odd width still centres on a track
    set numbers {}
    foreach {key what} {metal1_pitch {Metal1 pitch} metal2_pitch {Metal2 pitch}
            metal2_offset {Metal2 offset} space M1.b} {
        dict set numbers $key [half_units [dict get $kit $key] $unit_nm $what]
    }
    lassign [dict get $kit landing] width height
    set half_width [half_units [expr {$width / 2.0}] $unit_nm {half the landing width}]
    set half_height [half_units [expr {$height / 2.0}] $unit_nm {half the landing height}]
    set pitch1 [dict get $numbers metal1_pitch]
    set pitch2 [dict get $numbers metal2_pitch]
    set offset2 [dict get $numbers metal2_offset]
    set space [dict get $numbers space]

    # Collect Metal1 nets
    set metal {}
    foreach rect [dict get $layout rects] {
        if {[lindex $rect 0] in [dict get $kit types]} {
            lappend metal [lmap value [lrange $rect 1 4] {expr {2 * $value}}]
        }
    }
    set net [nets $metal]

    # Find the nets under each port
    set ports {}
    foreach label [dict get $layout labels] {
        if {![dict get $label port]} {
            continue
        }
        set name [dict get $label name]
        set labels {}
        if {[dict exists $ports $name]} {
            set labels [dict get $ports $name labels]
        }
        dict set ports $name [dict create use [dict get $label use] labels [linsert $labels end $label]]
    }
    set port_nets {}
    dict for {name port} $ports {
        set found {}
        foreach label [dict get $port labels] {
            if {[dict get $label layer] ni [dict get $kit types]} {
                continue
            }
            set box [lmap value [dict get $label rect] {expr {2 * $value}}]
            foreach rect $metal id $net {
                if {[under $box $rect] && $id ni $found} {
                    lappend found $id
                }
            }
        }
        dict set port_nets $name $found
    }

    set results {}
    dict for {name port} $ports {
        if {[dict get $port use] ne "signal"} {
            continue
        }
        set own_nets [dict get $port_nets $name]
        if {[llength $own_nets] == 0} {
            error "$path: signal port $name has no Metal1 under its label"
        }
        set result [dict create name $name found 0]

        # A pin joined to another port is shorted, whatever its landing
        set shorted {}
        dict for {other ids} $port_nets {
            foreach id $ids {
                if {$other ne $name && $id in $own_nets && $other ni $shorted} {
                    lappend shorted $other
                }
            }
        }
        if {[llength $shorted]} {
            lappend results [dict replace $result reason "its Metal1 also carries port [join $shorted {, }]"]
            continue
        }

        set own {}
        set others {}
        foreach rect $metal id $net {
            if {$id in $own_nets} {
                lappend own $rect
            } else {
                lappend others $rect
            }
        }
        set xs [lmap rect $own {lindex $rect 0}]
        lappend xs {*}[lmap rect $own {lindex $rect 2}]
        set ys [lmap rect $own {lindex $rect 1}]
        lappend ys {*}[lmap rect $own {lindex $rect 3}]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        set bottom [tcl::mathfunc::min {*}$ys]
        set top [tcl::mathfunc::max {*}$ys]

        # Try every track crossing over the pin, bottom row first
        set fits 0
        set nearest ""
        set clear {}
        for {set row [expr {$bottom / $pitch1}]} {$row * $pitch1 <= $top} {incr row} {
            set y [expr {$row * $pitch1}]
            for {set column [expr {($left - $offset2) / $pitch2}]} \
                    {$offset2 + $column * $pitch2 <= $right} {incr column} {
                set x [expr {$offset2 + $column * $pitch2}]
                set landing [list [expr {$x - $half_width}] [expr {$y - $half_height}] \
                    [expr {$x + $half_width}] [expr {$y + $half_height}]]
                if {![covered $landing $own]} {
                    continue
                }
                incr fits
                set close ""
                foreach rect $others {
                    set d2 [distance2 $landing $rect]
                    if {$close eq "" || $d2 < $close} {
                        set close $d2
                    }
                }
                if {$close eq "" || $close >= $space * $space} {
                    lappend clear [list $x $y]
                } elseif {$nearest eq "" || $close < [lindex $nearest 0]} {
                    set nearest [list $close $x $y]
                }
            }
        }

        set um [expr {$unit_nm / 2000.0}]
        if {[llength $clear]} {
            lassign [lindex $clear 0] x y
            lappend results [dict replace $result found 1 \
                x [format %.3f [expr {$x * $um}]] y [format %.3f [expr {$y * $um}]] \
                landings [llength $clear]]
        } elseif {$fits == 0} {
            lappend results [dict replace $result reason \
                "no $width x $height um landing fits inside its Metal1 at a Metal1 and Metal2 track crossing"]
        } else {
            lassign $nearest close x y
            set reason [format "landings fit at %d crossings, but each is closer than M1.b %s um\
                to other Metal1 (nearest %.3f um at x %.3f y %.3f)" $fits [dict get $kit space] \
                [expr {sqrt($close) * $um}] [expr {$x * $um}] [expr {$y * $um}]]
            lappend results [dict replace $result reason $reason]
        }
    }
    return $results
}

# Describe one result
proc pins::describe {result} {
    set name [dict get $result name]
    if {[dict get $result found]} {
        return "$name landing [dict get $result x] [dict get $result y]"
    }
    return "$name none: [dict get $result reason]"
}

# Check the files named on the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 0} {
        puts stderr "usage: tclsh tests/pins.tcl CELL.mag ..."
        exit 2
    }
    set failed 0
    foreach path $::argv {
        if {[catch {pins::check $path} results]} {
            puts "$path: ERROR $results"
            incr failed
            continue
        }
        puts "$path: [llength $results] signal pins"
        foreach result $results {
            puts "  [pins::describe $result]"
            if {![dict get $result found]} {
                incr failed
            }
        }
    }
    puts [expr {$failed ? "$failed failed" : "all pins have a landing"}]
    exit [expr {$failed > 0}]
}
