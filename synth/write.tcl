# Layout, LEF and CDL writers

namespace eval write {}

proc write::um {value} {
    return [format %.3fum $value]
}

proc write::select {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# Paint in layer order so that poly over diffusion composes transistors
proc write::paint_shapes {shapes} {
    set order {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc m1 v1 m2 v2 m3}
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape type x1 y1 x2 y2
            if {$type eq $layer} {
                select $x1 $y1 $x2 $y2
                paint $type
            }
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} {
            error "no paint order for layer [lindex $shape 0]"
        }
    }
}

# Label a point on Metal1; ports get their number, use and direction
proc write::label_at {net x y size {index 0} {direction ""}} {
    set half [expr {$size / 2.0}]
    select [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $net FreeSans [um $size] 0 0 0 c m1
    if {$index == 0} {
        return
    }
    port make $index
    switch -- $direction {
        power {
            port use power
            port class inout
            port shape abutment
        }
        ground {
            port use ground
            port class inout
            port shape abutment
        }
        input {
            port use signal
            port class input
        }
        output {
            port use signal
            port class output
        }
        default {
            port use signal
            port class inout
        }
    }
}

# Magic layout, GDS and LEF of one cell
proc write::layout {name width height shapes labels ports directions group_nets out} {
    drc off
    cellname create $name
    load $name
    paint_shapes $shapes

    set size [place::get strip]
    set index 0
    foreach port $ports {
        incr index
        set direction [dict get $directions $port]
        if {$port eq "VSS"} {
            label_at $port [expr {$width / 2.0}] 0.0 $size $index $direction
        } elseif {$port eq "VDD"} {
            label_at $port [expr {$width / 2.0}] $height $size $index $direction
        } else {
            if {![dict exists $labels $port]} {
                error "port $port has no Metal1 to carry its label"
            }
            lassign [dict get $labels $port] x y
            label_at $port [place::snap $x] [place::snap $y] $size $index $direction
        }
    }
    foreach net $group_nets {
        if {$net in $ports} {
            continue
        }
        if {![dict exists $labels $net]} {
            error "group net $net has no Metal1 to carry its label"
        }
        lassign [dict get $labels $net] x y
        label_at $net [place::snap $x] [place::snap $y] $size
    }

    property FIXED_BBOX "0 0 [format %.3f $width] [format %.3f $height]"
    property LEFclass CORE
    property LEFsite [template::get site]
    property LEFsymmetry "X Y"

    file mkdir [file join $out mag] [file join $out gds] [file join $out lef]
    # Save from the output folder; a path given to save would rename the cell
    set here [pwd]
    cd [file join $out mag]
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        error "save $name: $message"
    }
    gds write [file join $out gds $name.gds]
    lef write [file join $out lef $name.lef] -nomaster
    obstruct_upper [file join $out lef $name.lef]
}

# Move every pin shape above Metal1 into OBS: a router reaches pins on Metal1 only,
# and must see the cell's Metal2 as blockage
proc write::obstruct_upper {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle

    set kept {}
    set moved {}
    set in_port 0
    set layer ""
    set obs_at -1
    foreach line $lines {
        set words [string trim $line]
        if {$words eq "PORT"} {
            set in_port 1
            set layer ""
        } elseif {$in_port && $words eq "END"} {
            set in_port 0
        } elseif {$in_port && [regexp {^LAYER\s+(\S+)\s*;$} $words -> layer]} {
            if {$layer ne "Metal1"} {
                dict lappend moved $layer
                continue
            }
        } elseif {$in_port && $layer ne "Metal1" && [string match RECT* $words]} {
            dict lappend moved $layer $words
            continue
        } elseif {$words eq "OBS"} {
            set obs_at [llength $kept]
        }
        lappend kept $line
    }
    if {[dict size $moved] == 0} {
        return 0
    }

    # Rectangles that moved join the OBS section, which is made where the cell has none
    set added {}
    dict for {layer rects} $moved {
        lappend added "      LAYER $layer ;"
        foreach rect $rects {
            lappend added "        $rect"
        }
    }
    if {$obs_at < 0} {
        set macro [lindex [regexp -inline -line {^MACRO\s+(\S+)\s*$} [join $kept "\n"]] 1]
        set end [lsearch -exact [lmap line $kept {string trim $line}] "END $macro"]
        if {$macro eq "" || $end < 0} {
            error "$path: no END of the macro"
        }
        set kept [linsert $kept $end "  OBS" {*}$added "  END"]
    } else {
        set kept [linsert $kept [expr {$obs_at + 1}] {*}$added]
    }
    set handle [open $path w]
    puts -nonewline $handle [join $kept "\n"]
    close $handle
    return [llength $added]
}

# CDL: the input netlist written again
proc write::cdl {netlist path} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "* [dict get $netlist name] written by polyguard-synth from its input netlist"
    puts $handle ".SUBCKT [dict get $netlist name] [join [dict get $netlist ports]]"
    foreach device [dict get $netlist devices] {
        set line [list [dict get $device name]]
        foreach key {d g s b} {
            lappend line [dict get $device $key]
        }
        lappend line [dict get $device model]
        lappend line "w=[format %g [dict get $device w]]u" "l=[format %g [dict get $device l]]u" "ng=[dict get $device ng]"
        puts $handle [join $line]
    }
    puts $handle ".ENDS"
    close $handle
}
