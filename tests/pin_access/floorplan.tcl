# Pin-access floorplan writer

namespace eval floorplan {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable units
    variable end_iteration 10
}

# Read a file as lists of words, without comments and semicolons
proc floorplan::lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text "\n"] {
        regsub {#.*} $line "" line
        lappend result [regexp -all -inline {[^\s;]+} $line]
    }
    return $result
}

# Read the template's key and value lines
proc floorplan::template {} {
    variable root
    set result [dict create]
    foreach words [lines [file join $root template polyguard.tmpl]] {
        if {[llength $words] >= 2} {
            dict set result [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $result
}

proc floorplan::tech_path {settings} {
    return [file join $::env(PDK_ROOT) [dict get $settings kit] [dict get $settings tech_lef]]
}

# Read units, grid, routing layers and fixed vias from a technology LEF
proc floorplan::tech {path} {
    set tech [dict create units "" grid "" order {} layers {} vias {}]
    set block ""
    set name ""
    set table 0
    foreach words [lines $path] {
        set key [string toupper [lindex $words 0]]
        if {$key eq ""} {
            continue
        }
        if {$block eq ""} {
            switch -- $key {
                MANUFACTURINGGRID { dict set tech grid [lindex $words 1] }
                LAYER - VIA - VIARULE - UNITS - PROPERTYDEFINITIONS - SITE - NONDEFAULTRULE {
                    set block $key
                    set name [expr {[llength $words] > 1 ? [lindex $words 1] : $key}]
                    set cut ""
                    if {$key eq "VIA"} {
                        dict set tech vias $name {}
                    }
                }
            }
            continue
        }
        if {$key eq "END" && [lindex $words 1] eq $name} {
            set block ""
            continue
        }
        if {$block eq "UNITS" && $key eq "DATABASE"} {
            dict set tech units [lindex $words 2]
        }

        # Keep routing layers in stack order with their tracks and spacings
        if {$block eq "LAYER"} {
            if {$key eq "TYPE" && [lindex $words 1] eq "ROUTING"} {
                dict lappend tech order $name
                dict set tech layers $name [dict create spacing {}]
            }
            if {![dict exists $tech layers $name]} {
                continue
            }
            if {$key eq "SPACINGTABLE"} {
                set table 1
            } elseif {$key eq "PARALLELRUNLENGTH"} {
                continue
            } elseif {$table && $key eq "WIDTH"} {
                set spacing [dict get $tech layers $name spacing]
                dict set tech layers $name spacing [concat $spacing [lrange $words 2 end]]
            } else {
                set table 0
                if {$key eq "SPACING"} {
                    dict set tech layers $name spacing \
                        [concat [dict get $tech layers $name spacing] [lindex $words 1]]
                } elseif {$key in {DIRECTION PITCH OFFSET WIDTH}} {
                    dict set tech layers $name [string tolower $key] [lindex $words 1]
                }
            }
        }

        # Keep each fixed via's rectangles by layer
        if {$block eq "VIA"} {
            if {$key eq "LAYER"} {
                set cut [lindex $words 1]
            } elseif {$key eq "RECT" && $cut ne ""} {
                set rects [dict get $tech vias $name]
                dict lappend rects $cut [lrange $words 1 4]
                dict set tech vias $name $rects
            }
        }
    }
    foreach key {units grid} {
        if {[dict get $tech $key] eq ""} {
            error "$path: no $key"
        }
    }
    return $tech
}

# Read sites and macros, with pin and OBS rectangles, from a LEF
proc floorplan::library {path} {
    set sites [dict create]
    set macros [dict create]
    set macro ""
    set site ""
    set pin ""
    set obs 0
    set layer ""
    foreach words [lines $path] {
        set key [string toupper [lindex $words 0]]
        set value [lindex $words 1]
        if {$site ne ""} {
            if {$key eq "SIZE"} {
                dict set sites $site [list [lindex $words 1] [lindex $words 3]]
            } elseif {$key eq "END" && $value eq $site} {
                set site ""
            }
        } elseif {$macro eq ""} {
            if {$key eq "SITE"} {
                set site $value
            } elseif {$key eq "MACRO"} {
                set macro $value
                dict set macros $macro [dict create class "" site "" size {} pins {} obs {}]
            }
        } elseif {$pin ne ""} {
            switch -- $key {
                DIRECTION { dict set macros $macro pins $pin direction $value }
                USE { dict set macros $macro pins $pin use $value }
                LAYER { set layer $value }
                RECT {
                    set rects [dict get $macros $macro pins $pin rects]
                    lappend rects [list $layer {*}[lrange $words 1 4]]
                    dict set macros $macro pins $pin rects $rects
                }
                END {
                    if {$value eq $pin} {
                        set pin ""
                    }
                }
            }
        } elseif {$obs} {
            switch -- $key {
                LAYER { set layer $value }
                RECT {
                    set rects [dict get $macros $macro obs]
                    lappend rects [list $layer {*}[lrange $words 1 4]]
                    dict set macros $macro obs $rects
                }
                END { set obs 0 }
            }
        } else {
            switch -- $key {
                CLASS { dict set macros $macro class $value }
                SITE { dict set macros $macro site $value }
                SIZE { dict set macros $macro size [list [lindex $words 1] [lindex $words 3]] }
                PIN {
                    set pin $value
                    dict set macros $macro pins $pin [dict create direction INPUT use SIGNAL rects {}]
                }
                OBS { set obs 1 }
                END {
                    if {$value eq $macro} {
                        set macro ""
                    }
                }
            }
        }
    }
    return [dict create sites $sites macros $macros]
}

proc floorplan::is_supply {pin} {
    return [expr {[dict get $pin use] in {POWER GROUND}}]
}

# Read `export NAME ?= VALUE` from the platform's config.mk
proc floorplan::platform_setting {platform name} {
    foreach words [lines [file join $platform config.mk]] {
        if {[lindex $words 0] eq "export" && [lindex $words 1] eq $name} {
            return [lindex $words 3]
        }
    }
    error "$platform/config.mk: no $name"
}

# Read the platform's make_tracks lines as {x_offset x_pitch y_offset y_pitch} by layer
proc floorplan::platform_tracks {platform} {
    set result [dict create]
    foreach words [lines [file join $platform make_tracks.tcl]] {
        if {[lindex $words 0] eq "make_tracks"} {
            set options [lrange $words 2 end]
            dict set result [lindex $words 1] [list [dict get $options -x_offset] \
                [dict get $options -x_pitch] [dict get $options -y_offset] [dict get $options -y_pitch]]
        }
    }
    return $result
}

proc floorplan::dbu {um} {
    variable units
    return [expr {round($um * $units)}]
}

# Write one DEF TRACKS statement that covers a die length
proc floorplan::tracks {axis layer offset pitch length} {
    set start [dbu $offset]
    set step [dbu $pitch]
    set count [expr {([dbu $length] - $start) / $step + 1}]
    return "TRACKS $axis $start DO $count STEP $step LAYER $layer ;"
}

proc floorplan::write {output lef_paths tap} {
    variable units
    variable end_iteration
    set settings [template]
    set site [dict get $settings site]
    set platform [file join $::env(FLOW_HOME) platforms [dict get $settings kit]]

    # Read the kit and the platform
    set tech_path [tech_path $settings]
    set tech [tech $tech_path]
    set units [dict get $tech units]
    set layers [dict get $tech order]
    set metal1 [lindex $layers 0]
    set metal2 [lindex $layers 1]
    set bottom [platform_setting $platform MIN_ROUTING_LAYER]
    set top [platform_setting $platform MAX_ROUTING_LAYER]
    set upper [platform_tracks $platform]
    if {$bottom ne $metal2} {
        error "the platform routes from $bottom, the template gives tracks to $metal2"
    }

    # Read the LEF files and pick the row cells
    set size ""
    set macros [dict create]
    set site_paths {}
    set cell_paths {}
    foreach path $lef_paths {
        set library [library $path]
        if {[dict size [dict get $library sites]]} {
            lappend site_paths $path
        } else {
            lappend cell_paths $path
        }
        if {[dict exists $library sites $site]} {
            set size [dict get $library sites $site]
        }
        dict for {name macro} [dict get $library macros] {
            if {[dict get $macro class] eq "CORE" && [dict get $macro site] eq $site} {
                dict set macros $name $macro
            }
        }
    }
    if {$size eq ""} {
        error "no LEF file defines site $site"
    }
    if {[dict size $macros] == 0} {
        error "no CORE cell on site $site in [join $lef_paths {, }]"
    }
    if {$tap ne "" && ![dict exists $macros $tap]} {
        error "tap cell $tap is not among the row cells"
    }
    set cells [lsort [dict keys $macros]]
    lassign $size site_width row_height

    # Leave about a row height free on every side for the block pins
    set pitch1 [dict get $tech layers $metal1 pitch]
    set margin_x [expr {ceil($row_height / $site_width) * $site_width}]
    set margin_y [expr {ceil($row_height / $pitch1) * $pitch1}]

    # Place each cell unflipped and mirrored in both rows, with the tap between neighbours
    set components {}
    set rows {}
    set die_width 0
    foreach row {0 1} row_orient {N FS} mirror {FN S} {
        set x $margin_x
        set y [expr {$margin_y + $row * $row_height}]
        set index 0
        foreach cell $cells {
            foreach orient [list $row_orient $mirror] {
                if {$index > 0 && $tap ne ""} {
                    lappend components [list tap_${row}_$index $tap $x $y $row_orient]
                    set x [expr {$x + [lindex [dict get $macros $tap size] 0]}]
                }
                set width [lindex [dict get $macros $cell size] 0]
                if {abs($width / $site_width - round($width / $site_width)) > 1e-6} {
                    error "$cell is $width um wide, not a whole number of sites"
                }
                lappend components [list ${cell}_${row}_$orient $cell $x $y $orient]
                set x [expr {$x + $width}]
                incr index
            }
        }
        lappend rows [list row_$row $margin_x $y $row_orient [expr {round(($x - $margin_x) / $site_width)}]]
        set die_width [expr {max($die_width, $x + $margin_x)}]
    }
    set die_height [expr {2 * $margin_y + 2 * $row_height}]

    # Drive every input from an output of another instance, taking the outputs in turn
    set drivers {}
    set loads {}
    foreach component $components {
        lassign $component instance cell
        dict for {name pin} [dict get $macros $cell pins] {
            if {[is_supply $pin]} {
                continue
            } elseif {[dict get $pin direction] eq "INPUT"} {
                lappend loads [list $instance $name]
            } else {
                lappend drivers [list $instance $name]
            }
        }
    }
    if {[llength $drivers] + [llength $loads] == 0} {
        error "no signal pin on [join $cells {, }]"
    }
    set nets [dict create]
    foreach driver $drivers {
        dict set nets [join $driver _] [list $driver]
    }
    set turn 0
    foreach load $loads {
        set net [join $load _]
        for {set tries 0} {$tries < [llength $drivers]} {incr tries} {
            set driver [lindex $drivers [expr {($turn + $tries) % [llength $drivers]}]]
            if {[lindex $driver 0] ne [lindex $load 0]} {
                set net [join $driver _]
                break
            }
        }
        set turn [expr {$turn + $tries + 1}]
        dict lappend nets $net $load
    }

    # Give every net that is left with one pin a block pin
    set block_pins {}
    dict for {net members} $nets {
        if {[llength $members] == 1} {
            set direction [expr {[lindex $members 0] in $drivers ? "OUTPUT" : "INPUT"}]
            lappend block_pins [list $net $direction]
        }
    }

    # Copy the LEF files next to the DEF so that the run reads only its own folder.
    # Sites go first, because a macro read before its site loses it (ODB-0186).
    file delete -force [file join $output lef]
    file mkdir [file join $output lef]
    set reads {}
    foreach path [list $tech_path {*}$site_paths {*}$cell_paths] {
        set copy [file join $output lef [file tail $path]]
        if {[file exists $copy]} {
            error "two LEF files are named [file tail $path]"
        }
        file copy $path $copy
        lappend reads "read_lef [file join lef [file tail $path]]"
    }

    # Write the header, rows and tracks
    set handle [open [file join $output floorplan.def] w]
    puts $handle "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN pin_access ;"
    puts $handle "UNITS DISTANCE MICRONS $units ;"
    puts $handle "DIEAREA ( 0 0 ) ( [dbu $die_width] [dbu $die_height] ) ;"
    foreach row $rows {
        lassign $row name x y orient count
        puts $handle "ROW $name $site [dbu $x] [dbu $y] $orient DO $count BY 1 STEP [dbu $site_width] 0 ;"
    }

    # Give Metal1 and Metal2 the same grid both ways, because global_route stops with
    # ODB-0139 when a routing layer lacks tracks in either direction
    set offset1 [dict get $tech layers $metal1 offset]
    set pitch2 [dict get $tech layers $metal2 pitch]
    foreach layer [list $metal1 $metal2] {
        puts $handle [tracks X $layer [dict get $settings metal2_offset] $pitch2 $die_width]
        puts $handle [tracks Y $layer $offset1 $pitch1 $die_height]
    }
    foreach layer [lrange $layers 2 [lsearch $layers $top]] {
        if {![dict exists $upper $layer]} {
            error "the platform's make_tracks.tcl has no tracks on $layer"
        }
        lassign [dict get $upper $layer] x_offset x_pitch y_offset y_pitch
        puts $handle [tracks X $layer $x_offset $x_pitch $die_width]
        puts $handle [tracks Y $layer $y_offset $y_pitch $die_height]
    }

    # Write the instances and the unplaced block pins
    puts $handle "COMPONENTS [llength $components] ;"
    foreach component $components {
        lassign $component instance cell x y orient
        puts $handle "- $instance $cell + PLACED ( [dbu $x] [dbu $y] ) $orient ;"
    }
    puts $handle "END COMPONENTS"
    puts $handle "PINS [llength $block_pins] ;"
    foreach pin $block_pins {
        lassign $pin net direction
        puts $handle "- $net + NET $net + DIRECTION $direction + USE SIGNAL ;"
    }
    puts $handle "END PINS"

    # Tie VDD and VSS as special nets with no wires. The rails abut, so the router
    # only has to keep clear of them.
    set supplies [dict create]
    foreach component $components {
        lassign $component instance cell
        dict for {name pin} [dict get $macros $cell pins] {
            if {[is_supply $pin]} {
                dict lappend supplies [list $name [dict get $pin use]] "( $instance $name )"
            }
        }
    }
    puts $handle "SPECIALNETS [dict size $supplies] ;"
    dict for {supply members} $supplies {
        lassign $supply net use
        puts $handle "- $net [join $members] + USE $use ;"
    }
    puts $handle "END SPECIALNETS"

    # Write the signal nets
    puts $handle "NETS [dict size $nets] ;"
    dict for {net members} $nets {
        set pins {}
        foreach member $members {
            lappend pins "( [join $member] )"
        }
        if {[llength $members] == 1} {
            lappend pins "( PIN $net )"
        }
        puts $handle "- $net [join $pins] ;"
    }
    puts $handle "END NETS\nEND DESIGN"
    close $handle

    # Write the OpenROAD script
    set handle [open [file join $output route.tcl] w]
    puts $handle [join $reads "\n"]
    puts $handle "read_def floorplan.def"
    puts $handle "set_routing_layers -signal $bottom-$top"
    if {[llength $block_pins]} {
        set horizontal [platform_setting $platform IO_PLACER_H]
        set vertical [platform_setting $platform IO_PLACER_V]
        puts $handle "place_pins -hor_layers $horizontal -ver_layers $vertical"
    }
    puts $handle "global_route"
    puts $handle "detailed_route -output_drc drc.rpt -droute_end_iter $end_iteration -verbose 1"
    puts $handle "write_def routed.def"
    puts $handle "puts \"pin_access: [llength $components] instances, \[detailed_route_num_drvs\] violations\""
    close $handle

    return "[llength $components] instances of [join $cells {, }],\
        [expr {[llength $drivers] + [llength $loads]}] signal pins on [dict size $nets] nets,\
        [llength $block_pins] block pins"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set tap ""
    if {[lindex $argv 0] eq "-tap"} {
        set tap [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh [info script] ?-tap CELL? OUTPUT LEF..."
        exit 2
    }
    puts "floorplan: [floorplan::write [lindex $argv 0] [lrange $argv 1 end] $tap]"
}
