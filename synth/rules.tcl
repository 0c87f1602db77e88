# Design-rule reader

namespace eval rules {
    variable entries {}
    variable bloats {}
    variable squares {}
    variable grows {}
    variable style_units {}
    variable lefdata {}
    variable vias {}
    variable files {}
    variable lambda_nm 0
    variable drc_scale 0
    variable cif_unit_nm 0
}

# Split a joined tech line into words; a quoted message may lack its closing quote
proc rules::tokens {line} {
    set words {}
    set i 0
    set n [string length $line]
    while {$i < $n} {
        set c [string index $line $i]
        if {[string is space $c]} {
            incr i
            continue
        }
        if {$c eq "\""} {
            set end [string first "\"" $line [expr {$i + 1}]]
            if {$end < 0} {
                set end $n
            }
            lappend words [list msg [string range $line [expr {$i + 1}] [expr {$end - 1}]]]
            set i [expr {$end + 1}]
            continue
        }
        set j $i
        while {$j < $n && ![string is space [string index $line $j]] \
                && [string index $line $j] ne "\""} {
            incr j
        }
        lappend words [list word [string range $line $i [expr {$j - 1}]]]
        set i $j
    }
    return $words
}

# Read one tech file and the files it includes, with continued lines joined
proc rules::read_lines {path} {
    variable files
    if {![file readable $path]} {
        error "tech file $path: not found or not readable"
    }
    lappend files $path
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set pending ""
    set number 0
    set start 0
    foreach raw [split $text "\n"] {
        incr number
        if {$pending eq ""} {
            set start $number
        }
        set trimmed [string trimright $raw]
        if {[string index $trimmed end] eq "\\"} {
            append pending [string range $trimmed 0 end-1] " "
            continue
        }
        append pending $trimmed
        set line [string trim $pending]
        set pending ""
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^include\s+(\S+)} $line -> name]} {
            set dir [file dirname $path]
            set target [file join $dir $name]
            if {![file exists $target] && [file exists $target.tech]} {
                set target $target.tech
            }
            if {![file readable $target]} {
                error "tech file $path line $start: included file $name not found\
                    (looked for $target and $target.tech)"
            }
            lappend lines {*}[read_lines $target]
            continue
        }
        lappend lines [list $path $start $line]
    }
    return $lines
}

proc rules::is_number {word} {
    return [string is double -strict $word]
}

# Rule names come from the last parentheses of the message
proc rules::names_of {message} {
    if {![regexp {\(([^()]*)\)[^()]*$} $message -> inside]} {
        return {}
    }
    set names {}
    foreach part [split $inside ","] {
        set part [string trim [regsub -all {\s+} $part " "]]
        if {$part ne ""} {
            lappend names $part
        }
    }
    return $names
}

# Distance, layers and kind of one drc statement, or {} for a directive
proc rules::parse_drc {words} {
    set kind [lindex $words 0 1]
    set args {}
    set message ""
    foreach w [lrange $words 1 end] {
        if {[lindex $w 0] eq "msg"} {
            set message [lindex $w 1]
        } else {
            lappend args [lindex $w 1]
        }
    }
    switch -- $kind {
        width - maxwidth - cifwidth - cifmaxwidth {
            set layers [lindex $args 0]
            set value [lindex $args 1]
            set unit length
        }
        spacing - surround - overhang - extend - edge - edge4way - cifspacing {
            set layers "[lindex $args 0] [lindex $args 1]"
            set value [lindex $args 2]
            set unit length
        }
        area - cifarea {
            set layers [lindex $args 0]
            set value [lindex $args 1]
            set unit area
        }
        widespacing {
            set k 1
            while {$k < [llength $args] && [is_number [lindex $args $k]]} {
                incr k
            }
            set layers "[lindex $args 0] [lindex $args $k]"
            set value [lindex $args [expr {$k + 1}]]
            set unit length
        }
        default {
            return {}
        }
    }
    if {$message eq ""} {
        return {}
    }
    if {![is_number $value]} {
        error "$kind rule has no number where its value belongs"
    }
    return [list $kind $layers $value $unit $message]
}

# Read the tech file and its includes: drc rules, cifoutput grows, scale
proc rules::load_tech {path} {
    variable entries
    variable bloats
    variable squares
    variable grows
    variable style_units
    variable files
    variable lambda_nm
    variable drc_scale
    variable cif_unit_nm
    set entries {}
    set bloats {}
    set squares {}
    set grows {}
    set style_units {}
    set files {}
    set lambda_nm 0
    set drc_scale 0
    set cif_unit_nm 0

    set section ""
    set style ""
    set ciflayer ""
    foreach item [read_lines $path] {
        lassign $item file number line
        set words [tokens $line]
        set first [lindex $words 0 1]
        if {[llength $words] == 1 && $first eq "end"} {
            set section ""
            continue
        }
        if {$section eq ""} {
            if {[llength $words] == 1} {
                set section $first
                set style ""
            }
            continue
        }
        switch -- $section {
            cifoutput {
                if {$first eq "style"} {
                    set style [lindex $words 1 1]
                    set ciflayer ""
                    set repeat 1
                } elseif {$first in {layer templayer}} {
                    set ciflayer [lindex $words 1 1]
                    set repeat 1
                } elseif {$first eq "scalefactor"} {
                    # Stop on a reducer or any unit other than nanometers, to avoid
                    # reading the lengths a factor of ten off
                    set scale [lindex $words 1 1]
                    set units [lmap word [lrange $words 2 end] {lindex $word 1}]
                    if {![is_number $scale] || $units ni {{} nanometers}} {
                        error "tech file $file line $number: cifoutput scalefactor not read: $line"
                    }
                    dict set style_units $style [expr {$units eq "nanometers" ? 1 : 10}]
                    if {$style eq "gdsii"} {
                        set cif_unit_nm [dict get $style_units $style]
                        set lambda_nm [expr {$scale * $cif_unit_nm}]
                    }
                } elseif {$ciflayer ne "" && $first eq "repeat"} {
                    # Grows are totalled per layer of every style, repeats counted
                    set repeat [lindex $words 1 1]
                    if {![string is integer -strict $repeat] || $repeat < 1} {
                        error "tech file $file line $number: repeat count not read: $line"
                    }
                } elseif {$ciflayer ne "" && $first eq "endrepeat"} {
                    set repeat 1
                } elseif {$ciflayer ne "" && $first eq "grow"} {
                    set distance [lindex $words 1 1]
                    if {![string is integer -strict $distance]} {
                        error "tech file $file line $number: grow distance not read: $line"
                    }
                    dict incr grows "$style $ciflayer" [expr {$distance * $repeat}]
                } elseif {$style eq "gdsii" && $first eq "bloat-or" && $ciflayer ne ""} {
                    # bloat-or TYPES * DIST [TYPES DIST]...
                    set types [lindex $words 1 1]
                    set distance [lindex $words 3 1]
                    if {![is_number $distance]} {
                        error "tech file $file line $number: bloat-or distance not read: $line"
                    }
                    foreach type [split $types ","] {
                        lappend bloats [list $ciflayer $type $distance $file $number]
                    }
                } elseif {$style eq "gdsii" && $first in {squares squares-grid} && $ciflayer ne ""} {
                    # squares[-grid] BORDER SIZE SEPARATION ...: the cuts of a contact area
                    set values [lmap word [lrange $words 1 3] {lindex $word 1}]
                    if {[llength $values] != 3 || [lsearch -not -regexp $values {^[0-9]+$}] >= 0} {
                        error "tech file $file line $number: $first not read: $line"
                    }
                    lappend squares [list $ciflayer {*}$values $file $number]
                }
            }
            drc {
                if {$first eq "scalefactor"} {
                    set drc_scale [lindex $words 1 1]
                    if {![is_number $drc_scale] || $drc_scale <= 0} {
                        error "tech file $file line $number: drc scalefactor not read: $line"
                    }
                    continue
                }
                if {[catch {parse_drc $words} rule]} {
                    error "tech file $file line $number: $rule: $line"
                }
                if {$rule eq {}} {
                    continue
                }
                lassign $rule kind layers value unit message
                foreach name [names_of $message] {
                    lappend entries [dict create name $name kind $kind layers $layers \
                        value $value unit $unit message $message file $file line $number]
                }
            }
        }
    }
    if {$drc_scale == 0 || $lambda_nm == 0} {
        error "tech file $path: no drc scalefactor or gdsii cifoutput scalefactor found"
    }
    return [llength $entries]
}

# Load the tech file that Magic has loaded
proc rules::load {} {
    return [load_tech [tech filename]]
}

proc rules::to_um {entry} {
    variable lambda_nm
    variable drc_scale
    set value [dict get $entry value]
    set area [expr {[dict get $entry unit] eq "area"}]
    set nm [expr {double($lambda_nm) / $drc_scale}]

    # Take the number from the message when the value field is 0
    if {$value == 0} {
        # cifmaxwidth rules keep their number in the message only (LU.c, LU.d).
        # An area in the message of a length rule (Act.e) is not a length.
        set what [expr {$area ? "area in um^2" : "length in um"}]
        set numbers {}
        foreach {-> number square} [regexp -all -inline \
                {([0-9]*\.?[0-9]+)\s*um(\^2)?(?![A-Za-z0-9_])} [dict get $entry message]] {
            if {($square ne "") == $area && [lsearch -real $numbers $number] < 0} {
                lappend numbers $number
            }
        }
        if {[llength $numbers] != 1} {
            set count [expr {[llength $numbers] ? "more than one" : "no"}]
            error "rule [dict get $entry name]: value 0 and $count $what in its message\
                ([dict get $entry file]:[dict get $entry line])"
        }
        return [expr {double([lindex $numbers 0])}]
    }

    # Divide by the power of ten last so that 690 reads 0.69, not 0.6900000000000001
    if {$area} {
        return [expr {$value * $nm * $nm / 1e6}]
    }
    return [expr {$value * $nm / 1000.0}]
}

proc rules::layer_words {layers} {
    set words {}
    foreach word [split [string map {( " " ) " " ~ " " / " " * " " , " "} $layers] " "] {
        if {$word ne ""} {
            lappend words $word
        }
    }
    return $words
}

# Value of a rule in microns (um^2 for areas), keyed by name and optionally a layer
proc rules::get {name {layer ""}} {
    variable entries
    variable files
    set found {}
    foreach entry $entries {
        if {[dict get $entry name] ne $name} {
            continue
        }
        if {$layer ne "" && $layer ni [layer_words [dict get $entry layers]]} {
            continue
        }
        lappend found $entry
    }
    set label [string trim "$name $layer"]
    if {[llength $found] == 0} {
        error "rule $label: not found in [join $files {, }]"
    }
    set values {}
    set bylayers {}
    foreach entry $found {
        set um [to_um $entry]
        dict lappend bylayers [dict get $entry layers] $um
        if {$um ni $values} {
            lappend values $um
        }
    }
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    dict for {layers list} $bylayers {
        if {[llength [lsort -unique -real $list]] > 1} {
            error "rule $label: two values ([join [lsort -unique -real $list] { and }]) for the same layers $layers"
        }
    }
    error "rule $label: values [join [lsort -real $values] {, }] differ by layers; name a layer"
}

# Grow of a CIF output layer around one type group, in microns
proc rules::bloat {ciflayer type} {
    variable bloats
    variable cif_unit_nm
    set values {}
    foreach item $bloats {
        lassign $item layer group distance
        if {$layer eq $ciflayer && $group eq $type && $distance ni $values} {
            lappend values $distance
        }
    }
    if {[llength $values] == 0} {
        error "cifoutput grow of $ciflayer around $type: not found"
    }
    if {[llength $values] > 1} {
        error "cifoutput grow of $ciflayer around $type: two values ([join $values { and }])"
    }
    return [expr {[lindex $values 0] * $cif_unit_nm / 1000.0}]
}

# Total grow of a CIF layer of one style, in microns
proc rules::grown {style ciflayer} {
    variable grows
    variable style_units
    if {![dict exists $grows "$style $ciflayer"]} {
        error "cifoutput style $style: no grow of $ciflayer found"
    }
    if {![dict exists $style_units $style]} {
        error "cifoutput style $style: no scalefactor"
    }
    return [expr {[dict get $grows "$style $ciflayer"] * [dict get $style_units $style] / 1000.0}]
}

# Cuts of a CIF output layer: {border size separation} in microns. Every cut
# rule of the layer must agree on border and size. The largest separation is
# kept, so that single cuts drawn apart also meet the rule for contact arrays.
proc rules::cut {ciflayer} {
    variable squares
    variable cif_unit_nm
    set found {}
    foreach item $squares {
        lassign $item layer border size separation file number
        if {$layer eq $ciflayer} {
            lappend found [list $border $size $separation "$file:$number"]
        }
    }
    if {[llength $found] == 0} {
        error "cifoutput cuts of $ciflayer: no squares rule found"
    }
    foreach index {0 1} what {border size} {
        set values [lsort -unique -integer [lmap item $found {lindex $item $index}]]
        if {[llength $values] > 1} {
            error "cifoutput cuts of $ciflayer: two ${what}s ([join $values { and }])\
                at [join [lmap item $found {lindex $item 3}] {, }]"
        }
    }
    set separation [tcl::mathfunc::max {*}[lmap item $found {lindex $item 2}]]
    set scale [expr {$cif_unit_nm / 1000.0}]
    lassign [lindex $found 0] border size
    return [list [expr {$border * $scale}] [expr {$size * $scale}] [expr {$separation * $scale}]]
}

# Technology LEF: layer properties such as PITCH, WIDTH and OFFSET, and the
# rectangles of each fixed VIA
proc rules::load_lef {path} {
    variable lefdata
    variable vias
    set lefdata {}
    set vias {}
    if {![file readable $path]} {
        error "technology LEF $path: not found or not readable"
    }
    set handle [open $path]
    set layer ""
    set via ""
    set start 0
    set number 0
    set open 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {$via ne ""} {
            if {[regexp -nocase {^END\s+(\S+)$} $line -> name] && $name eq $via} {
                set via ""
            } elseif {[regexp {^LAYER\s+(\S+)\s*;$} $line -> name]} {
                set via_layer $name
            } elseif {[regexp {^RECT\s+(.*?)\s*;$} $line -> numbers]} {
                if {[llength $numbers] != 4 || ![string is list $numbers]
                        || [lsearch -not -regexp $numbers {^-?[0-9.]+$}] >= 0} {
                    error "technology LEF $path line $number: RECT not read: $line"
                }
                if {$via_layer eq ""} {
                    error "technology LEF $path line $number: RECT of VIA $via before its LAYER"
                }
                dict lappend vias $via [list $via_layer {*}$numbers]
            }
            continue
        }
        if {$layer eq ""} {
            if {[regexp {^LAYER\s+(\S+)$} $line -> name]} {
                set layer $name
                set start $number
                set open 0
            } elseif {[regexp -nocase {^VIA\s+(\S+)(\s+DEFAULT)?$} $line -> name]} {
                set via $name
                set via_layer ""
                set start $number
            }
            continue
        }
        if {!$open && [regexp {^END\s+(\S+)$} $line -> name] && $name eq $layer} {
            set layer ""
            continue
        }

        # Keep only the first line of a statement; the rows of a SPACINGTABLE
        # begin with WIDTH too and would otherwise read as the layer width
        set first [expr {!$open}]
        set open [expr {[string index $line end] ne ";"}]
        if {$first && [regexp {^(\S+)\s+([^;]*?)\s*;$} $line -> key value]} {
            set values {}
            if {[dict exists $lefdata $layer $key]} {
                set values [dict get $lefdata $layer $key]
            }
            dict set lefdata $layer $key [linsert $values end $value]
        }
    }
    close $handle
    if {$layer ne ""} {
        error "technology LEF $path: LAYER $layer at line $start has no END"
    }
    if {$via ne ""} {
        error "technology LEF $path: VIA $via at line $start has no END"
    }
    return [dict size $lefdata]
}

# Smallest landing of a via between two metals, as {lower upper} rectangles
# {width height}. Of the vias with the least lower area, the one narrowest in x
# on both metals is taken, because pins and Metal2 wires run vertically.
proc rules::via_landing {lower upper} {
    variable vias
    set candidates {}
    dict for {name rects} $vias {
        set sizes {}
        foreach rect $rects {
            lassign $rect layer x1 y1 x2 y2
            if {$layer ni [list $lower $upper]} {
                continue
            }
            if {[dict exists $sizes $layer]} {
                error "technology LEF: VIA $name has two rectangles on $layer"
            }
            dict set sizes $layer [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        }
        if {[dict exists $sizes $lower] && [dict exists $sizes $upper]} {
            lassign [dict get $sizes $lower] width height
            set upper_width [lindex [dict get $sizes $upper] 0]
            lappend candidates [list [expr {$width * $height}] $width $upper_width \
                [dict get $sizes $lower] [dict get $sizes $upper]]
        }
    }
    if {[llength $candidates] == 0} {
        error "technology LEF: no VIA joins $lower and $upper"
    }
    foreach index {2 1 0} {
        set candidates [lsort -real -index $index $candidates]
    }
    return [lrange [lindex $candidates 0] 3 4]
}

proc rules::lef {layer key} {
    variable lefdata
    if {![dict exists $lefdata $layer $key]} {
        error "technology LEF: no $key for layer $layer"
    }
    set values [lsort -unique [dict get $lefdata $layer $key]]
    if {[llength $values] > 1} {
        error "technology LEF: layer $layer has $key [join $values { and }]"
    }
    return [lindex $values 0]
}

# Manufacturing grid of the technology LEF
proc rules::grid {path} {
    if {![file readable $path]} {
        error "technology LEF $path: not found or not readable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {MANUFACTURINGGRID\s+([0-9.eE+-]+)\s*;} $text -> value]} {
        error "technology LEF $path: no MANUFACTURINGGRID"
    }
    return $value
}
