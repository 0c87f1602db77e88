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

# Copy of each device, counted from 1; members that share a device are one copy
proc groups::copies {groups netlist} {
    set parent [dict create]
    foreach group $groups {
        set index 0
        foreach member [dict get $group members] {
            dict set parent [list [dict get $group name] $index] [list [dict get $group name] $index]
            incr index
        }
    }

    set owner [dict create]
    foreach device [dict get $netlist devices] {
        set keys {}
        foreach group $groups {
            foreach index [touched $group $device] {
                lappend keys [list [dict get $group name] $index]
            }
        }
        if {[llength $keys] == 0} {
            continue
        }
        set root [find parent [lindex $keys 0]]
        foreach key [lrange $keys 1 end] {
            dict set parent [find parent $key] $root
        }
        dict set owner [dict get $device name] [lindex $keys 0]
    }

    # Number the copies in the order of the first group's members
    set numbers [dict create]
    set copies [dict create]
    foreach key [dict keys $parent] {
        set root [find parent $key]
        if {![dict exists $numbers $root]} {
            dict set numbers $root [expr {[dict size $numbers] + 1}]
        }
    }
    dict for {device key} $owner {
        dict set copies $device [dict get $numbers [find parent $key]]
    }

    # Two members of one group may not end up in one copy
    foreach group $groups {
        set used [dict create]
        set index 0
        foreach member [dict get $group members] {
            set number [dict get $numbers [find parent [list [dict get $group name] $index]]]
            if {[dict exists $used $number]} {
                error "groups: members {[dict get $used $number]} and {$member} of group\
                    [dict get $group name] are joined into one copy through another group"
            }
            dict set used $number $member
            incr index
        }
    }
    return $copies
}

proc groups::find {parent_name key} {
    upvar 1 $parent_name parent
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}
