# Transistor netlist reader

namespace eval netlist {
    variable models {sg13_lv_nmos n sg13_lv_pmos p}
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    # Instance parameters that are read; any other is refused rather than dropped
    variable parameters {w l ng}
}

# Read the file into statements of {line text}, continuations joined
proc netlist::statements {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: netlist not found or not readable"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set statements {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # drop trailing comments
        regsub {(^|\s)\$.*$} $line "" line
        regsub {;.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path:$number: continuation line with no statement before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return [list $statements [expr {max($number - 1, 1)}]]
}

# Value of a SPICE number, or "" when the text is not one
proc netlist::value {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $text -> number suffix]} {
        return ""
    }
    scan $number %f value
    set suffix [string tolower $suffix]
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales $suffix]}]

    # Round to 12 digits so that 130n and 1.3e-7 give exactly the same value
    set value [expr {double([format %.12g [expr {$value * $scale}]])}]
    if {[string tolower $value] in {inf -inf}} {
        return ""
    }
    return $value
}

# Size in microns, or "" when the text is not a SPICE number
proc netlist::size_um {text} {
    set value [value $text]
    if {$value eq ""} {
        return ""
    }
    set size [expr {double([format %.12g [expr {$value * 1e6}]])}]
    if {[string tolower $size] in {inf -inf}} {
        return ""
    }
    return $size
}

# Parse one instance statement into a device dict
proc netlist::device {where words min_length max_length cell_height grid} {
    variable models
    variable parameters
    set name [lindex $words 0]

    # split fields and parameters
    set fields {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[dict size $params] > 0} {
                error "$where wrong number of fields: $name has field '$word' after its parameters"
            }
            lappend fields $word
            continue
        }
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            error "$where garbled parameter '$word' on $name"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            error "$where parameter $key is given twice on $name"
        }
        dict set params $key $value
    }
    if {[llength $fields] != 5} {
        error "$where wrong number of fields: $name has [llength $fields] fields after its\
            name, expected D G S B MODEL"
    }
    lassign $fields d g s b model

    # check the model
    set model [string tolower $model]
    if {![dict exists $models $model]} {
        error "$where unknown model [lindex $fields 4] on $name; only\
            [join [dict keys $models] { and }] are allowed"
    }

    # Refuse m= because ngspice can drop it on a subcircuit instance
    if {[dict exists $params m]} {
        error "$where $name has m=[dict get $params m]; m= is not accepted, repeat the instance instead"
    }

    # Refuse parameters that would be dropped from the layout
    dict for {key text} $params {
        if {$key eq "nf"} {
            error "$where $name has nf=$text; the sg13_lv models have no nf, give the fingers with ng instead"
        }
        if {$key ni $parameters} {
            error "$where $name has $key=$text; only [join $parameters {, }] are read, so $key= is not\
                accepted"
        }
    }

    # read the sizes
    set sizes {}
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$where $name has no $key"
        }
        set text [dict get $params $key]
        set value [size_um $text]
        if {$value eq ""} {
            error "$where $name: $key=$text is not a size (a number with an optional\
                f, p, n, u, m, k, meg, g or t suffix)"
        }
        if {$value <= 0} {
            error "$where $name: $key=$text is not a positive size"
        }
        dict set sizes $key $value
    }
    if {[dict get $sizes l] < $min_length} {
        error "$where $name: l=[dict get $params l] ([dict get $sizes l] um) is below the\
            minimum gate length of $min_length um (Gat.a)"
    }
    if {$max_length ne "" && [dict get $sizes l] > $max_length + 1e-9} {
        error "$where $name: l=[dict get $params l] ([dict get $sizes l] um) is longer than the\
            largest gate length of $max_length um that the template takes"
    }

    # Any SPICE number that is a whole number of fingers
    set ng 1
    if {[dict exists $params ng]} {
        set text [dict get $params ng]
        set ng [value $text]
        if {$ng eq "" || $ng < 1 || $ng != round($ng)} {
            error "$where $name: ng=$text is not a positive whole number"
        }
        set ng [expr {round($ng)}]
    }

    # A finger taller than the cell is a typing error, not a transistor
    set finger [expr {[dict get $sizes w] / $ng}]
    if {$cell_height ne "" && $finger > $cell_height} {
        error "$where $name: w=[dict get $params w] gives [format %g $finger] um per finger,\
            more than the cell height of $cell_height um"
    }

    # Refuse sizes off the grid, because the layout would round them and differ from the CDL
    if {$grid ne ""} {
        foreach key {l w} {
            set steps [expr {[dict get $sizes $key] / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "$where $name: $key=[dict get $params $key] ([dict get $sizes $key] um) is off the\
                    [format %g $grid] um manufacturing grid"
            }
        }
    }

    return [dict create name $name model $model type [dict get $models $model] \
        d $d g $g s $s b $b w [dict get $sizes w] l [dict get $sizes l] ng $ng]
}

# Read one subcircuit of sg13_lv devices; the largest length, the cell height
# and the manufacturing grid, in um, are checked when given
proc netlist::read {path min_length_um {unused_ports {}} {max_length_um ""} {cell_height_um ""} {grid_um ""}} {
    if {![string is double -strict $min_length_um] || $min_length_um <= 0} {
        error "netlist::read $path: minimum length '$min_length_um' is not a positive number"
    }
    foreach {limit text} [list "largest length" $max_length_um "cell height" $cell_height_um \
            grid $grid_um] {
        if {$text ne "" && (![string is double -strict $text] || $text <= 0)} {
            error "netlist::read $path: $limit '$text' is not a positive number"
        }
    }
    lassign [statements $path] statements last

    set state before
    set name ""
    set ports {}
    set subckt_line 0
    set devices {}
    set device_lines [dict create]
    set spellings [dict create]

    foreach statement $statements {
        lassign $statement line text
        set where "$path:$line:"
        regsub -all {\s*=\s*} $text = text
        set words [regexp -all -inline {\S+} $text]
        set head [string tolower [lindex $words 0]]

        switch -glob -- $head {
            .subckt {
                if {$state ne "before"} {
                    error "$where a second .subckt; the netlist must hold exactly one\
                        (the first is at line $subckt_line)"
                }
                if {[llength $words] < 2} {
                    error "$where wrong number of fields: .subckt has no name"
                }
                set name [lindex $words 1]
                foreach port [lrange $words 2 end] {
                    if {[string first = $port] >= 0} {
                        error "$where garbled .subckt: parameter '$port' is not supported"
                    }
                    if {$port in $ports} {
                        error "$where port $port is listed twice on .subckt $name"
                    }
                    lappend ports $port
                }
                set nets $ports
                set subckt_line $line
                set state inside
            }
            .ends {
                if {$state eq "before"} {
                    error "$where .ends with no .subckt before it"
                }
                if {$state ne "inside"} {
                    error "$where .ends lies outside the subcircuit, after its .ends"
                }
                if {[llength $words] > 2} {
                    error "$where wrong number of fields on .ends"
                }
                if {[llength $words] == 2 && ![string equal -nocase [lindex $words 1] $name]} {
                    error "$where .ends [lindex $words 1] does not match .subckt $name"
                }
                set state after
            }
            .end {
                if {$state ne "after" || [llength $words] != 1} {
                    error "$where .end is allowed only after .ends"
                }
                set state end
            }
            .* {
                error "$where garbled line: control line [lindex $words 0] is not supported"
            }
            x* - m* {
                if {$state eq "before"} {
                    error "$where device [lindex $words 0] lies outside the subcircuit, before .subckt"
                }
                if {$state ne "inside"} {
                    error "$where device [lindex $words 0] lies outside the subcircuit, after .ends"
                }
                set device [device $where $words $min_length_um $max_length_um $cell_height_um \
                    $grid_um]
                set key [string tolower [dict get $device name]]
                if {[dict exists $device_lines $key]} {
                    error "$where device [dict get $device name] is given twice (first at\
                        line [dict get $device_lines $key])"
                }
                dict set device_lines $key $line
                dict set device file $path
                dict set device line $line
                lappend devices $device
            }
            default {
                error "$where garbled line: '[lindex $words 0]' is not an X or M device,\
                    .subckt or .ends"
            }
        }

        # Stop on nets that SPICE would merge with another or with ground
        if {$state eq "inside"} {
            set named [expr {$head eq ".subckt" ? $ports : [lrange $words 1 4]}]
            foreach net $named {
                if {$net eq "0"} {
                    error "$where net 0 is the global ground in SPICE; pass the supply as a port"
                }
                set folded [string tolower $net]
                if {[dict exists $spellings $folded] && [dict get $spellings $folded] ne $net} {
                    error "$where net $net differs from [dict get $spellings $folded] only\
                        in case, and SPICE takes them as one net"
                }
                dict set spellings $folded $net
            }
        }
    }

    # check the structure
    if {$state eq "before"} {
        error "$path:$last: no .subckt in the file"
    }
    if {$state eq "inside"} {
        error "$path:$subckt_line: .subckt $name has no .ends"
    }

    # Every port must reach a device
    set used {}
    foreach device $devices {
        foreach terminal {d g s b} {
            lappend used [dict get $device $terminal]
        }
    }
    foreach port $ports {
        if {$port ni $used && $port ni $unused_ports} {
            error "$path:$subckt_line: port $port of $name is on no device"
        }
    }

    return [dict create name $name line $subckt_line ports $ports devices $devices \
        nets [lsort -unique [concat $ports $used]]]
}
