# Template and cell-description reader

namespace eval template {
    variable data {}
    variable path ""
    variable directions {input output inout power ground}
    variable supplies {VDD power VSS ground}
    variable cell_keys {policy pins function three_state nearest sites legal}
}

# Key and value lines with # comments, as in the template and .cell files; the
# line of each key goes to the dict named by lines_var when one is given
proc template::parse {file {lines_var ""}} {
    if {$lines_var ne ""} {
        upvar 1 $lines_var lines
    }
    set lines {}
    if {![file readable $file]} {
        error "$file: not found or not readable"
    }
    set result {}
    set handle [open $file]
    fconfigure $handle -encoding utf-8
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            close $handle
            error "$file:$number: expected a key and a value"
        }
        set key [lindex $line 0]
        if {[dict exists $result $key]} {
            close $handle
            error "$file:$number: $key given twice"
        }
        set value [lrange $line 1 end]
        if {[llength $value] == 1} {
            set value [lindex $value 0]
        }
        dict set result $key $value
        dict set lines $key $number
    }
    close $handle
    return $result
}

# Stop on a key that no reader of a cell description takes
proc template::check_keys {file lines} {
    variable cell_keys
    foreach {key line} [lsort -integer -stride 2 -index 1 $lines] {
        if {$key ni $cell_keys} {
            error "$file:$line: unknown key '$key'; a cell description takes [join $cell_keys {, }]"
        }
    }
}

# Keys and policy of a cell description, and the sites a tap cell needs
proc template::check_policy {file description lines} {
    check_keys $file $lines
    set policies {hardened core tap}
    if {![dict exists $description policy]} {
        error "$file:1: no policy line ([join $policies {, }])"
    }
    set policy [dict get $description policy]
    if {$policy ni $policies} {
        error "$file:[dict get $lines policy]: policy '$policy' is not one of [join $policies {, }]"
    }
    if {$policy eq "tap"} {
        if {![dict exists $description sites]} {
            error "$file:1: a tap cell needs a sites line"
        }
        set sites [dict get $description sites]
        if {![string is integer -strict $sites] || $sites < 1} {
            error "$file:[dict get $lines sites]: sites '$sites' is not a whole number of sites"
        }
    } elseif {[dict exists $description sites]} {
        error "$file:[dict get $lines sites]: sites is given for a $policy cell; only a tap cell\
            takes a sites line, the others get their width from placement"
    }
    return $policy
}

# Direction of every port from the pins line of a cell description
proc template::pins {file description lines ports} {
    variable directions
    variable supplies
    if {![dict exists $description pins]} {
        error "$file:1: no pins line; every port of the netlist needs a direction"
    }
    set where "$file:[dict get $lines pins]:"
    set words [dict get $description pins]

    # Stop on nested lists and on bytes that Tcl does not take as spaces, such as a no-break space
    foreach word $words {
        if {[regexp {[ \t\n\r\v\f]} $word]} {
            error "$where pins word '$word' is a list of its own; pins lists name and direction pairs"
        }
        if {[regexp {[^!-~]} $word]} {
            set shown ""
            foreach char [split $word ""] {
                if {[regexp {[!-~]} $char]} {
                    append shown $char
                } else {
                    append shown [format <U+%04X> [scan $char %c]]
                }
            }
            error "$where pins word '$shown' holds a stray character; pins lists name and direction pairs"
        }
    }

    # Check each pair
    set result [dict create]
    foreach {pin direction} $words {
        if {$pin in $directions && $pin ni $ports} {
            error "$where direction '$pin' stands where a pin name belongs; pins lists name and\
                direction pairs"
        }
        if {$direction eq ""} {
            error "$where pin $pin has no direction"
        }
        if {$direction ni $directions} {
            error "$where pin $pin: '$direction' is not a direction ([join $directions {, }])"
        }
        if {[dict exists $result $pin]} {
            error "$where pin $pin is given twice"
        }
        if {$pin ni $ports} {
            error "$where pin $pin is not a port of the netlist ([join $ports { }])"
        }

        # Hold power to VDD and ground to VSS, because the LEF takes each pin's USE from its direction
        if {[dict exists $supplies $pin] && $direction ne [dict get $supplies $pin]} {
            error "$where pin $pin is $direction, but the supply $pin must be [dict get $supplies $pin]"
        }
        if {![dict exists $supplies $pin] && $direction in [dict values $supplies]} {
            error "$where pin $pin is $direction, but only\
                [join [lmap {net use} $supplies {list $net is $use}] { and only }]"
        }
        dict set result $pin $direction
    }

    foreach port $ports {
        if {![dict exists $result $port]} {
            error "$where port $port has no direction"
        }
    }
    return $result
}

proc template::load {file} {
    variable data
    variable path
    set path $file
    set data [parse $file]
    return [dict size $data]
}

proc template::get {key} {
    variable data
    variable path
    if {![dict exists $data $key]} {
        error "template $path: no $key"
    }
    return [dict get $data $key]
}
