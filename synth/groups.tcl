# Sensitive node groups

namespace eval groups {}

proc groups::read {path netlist} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: groups file not found or not readable"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set nets [dict get $netlist nets]
    set groups {}
    set names [dict create]
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number:"

        # group NAME {member nets} {member nets} ...
        if {[catch {llength $line}] || [lindex $line 0] ne "group"} {
            error "$where garbled line: expected 'group NAME {NETS} {NETS} ...'"
        }
        set name [lindex $line 1]
        set members [lrange $line 2 end]
        if {$name eq "" || [llength $name] != 1 || [string match "*\[{}\]*" $name]} {
            error "$where garbled line: group has no name"
        }
        if {[dict exists $names $name]} {
            error "$where group $name is given twice (first at line [dict get $names $name])"
        }
        if {[llength $members] < 2} {
            error "$where group $name has [llength $members] member, a group needs two or more"
        }

        set seen [dict create]
        set index 0
        foreach member $members {
            incr index
            if {[llength $member] == 0} {
                error "$where member $index of group $name has no nets"
            }
            foreach net $member {
                if {$net ni $nets} {
                    error "$where net $net of group $name is not in the netlist\
                        [dict get $netlist name]"
                }
                if {[dict exists $seen $net]} {
                    error "$where net $net is in two members of group $name"
                }
                dict set seen $net $index
            }
        }
        dict set names $name $number
        lappend groups [dict create name $name line $number members $members]
    }

    # No placement can part two members that share a diffusion
    foreach group $groups {
        foreach device [dict get $netlist devices] {
            set touched [touched $group $device]
            if {[llength $touched] > 1} {
                set first [lindex [dict get $group members] [lindex $touched 0]]
                set second [lindex [dict get $group members] [lindex $touched 1]]
                error "$path:[dict get $group line]: device [dict get $device name] (netlist\
                    line [dict get $device line]) joins members {$first} and {$second} of\
                    group [dict get $group name] in one diffusion"
            }
        }
    }
    return $groups
}

proc groups::read_optional {path netlist} {
    if {![file exists $path]} {
        return {}
    }
    return [read $path $netlist]
}

# Member indices whose nets the source or drain of a device touches
proc groups::touched {group device} {
    set touched {}
    set index 0
    foreach member [dict get $group members] {
        foreach terminal {d s} {
            if {[dict get $device $terminal] in $member && $index ni $touched} {
                lappend touched $index
            }
        }
        incr index
    }
    return $touched
}
