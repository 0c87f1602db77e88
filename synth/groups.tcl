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

# Copies: members of different groups that share a device are one copy. Each
# device goes to the copy whose member nets its source or drain touches, then to
# the copy of a device it shares a signal diffusion with, then to the copy of its
# gate. Devices left over come last, as a copy with no nets.
proc groups::copies {groups netlist path} {
    set devices [dict get $netlist devices]
    if {[llength $groups] == 0} {
        return {}
    }

    # Join members through the devices they share
    set owner [dict create]
    set group_index 0
    foreach group $groups {
        set member_index 0
        foreach member [dict get $group members] {
            dict set owner $group_index,$member_index $group_index,$member_index
            incr member_index
        }
        incr group_index
    }
    foreach device $devices {
        set keys [member_keys $groups $device]
        foreach key [lrange $keys 1 end] {
            set a [root $owner [lindex $keys 0]]
            set b [root $owner $key]
            if {$a ne $b} {
                dict set owner $b $a
            }
        }
    }

    # A copy holds at most one member of each group
    set copies [dict create]
    foreach key [lsort -dictionary [dict keys $owner]] {
        dict lappend copies [root $owner $key] $key
    }
    dict for {copy keys} $copies {
        set seen [dict create]
        foreach key $keys {
            lassign [split $key ,] group_index member_index
            if {[dict exists $seen $group_index]} {
                set group [lindex $groups $group_index]
                set first [lindex [dict get $group members] [dict get $seen $group_index]]
                set second [lindex [dict get $group members] $member_index]
                error "$path:[dict get $group line]: members {$first} and {$second} of group\
                    [dict get $group name] fall in one copy, since devices join them through\
                    members of other groups ([join [lmap k $keys {member_text $groups $k}] ", "])"
            }
            dict set seen $group_index $member_index
        }
    }

    # Devices: by diffusion, then through shared signal diffusion, then by gate
    set assigned [dict create]
    foreach device $devices {
        set keys [member_keys $groups $device]
        if {[llength $keys]} {
            dict set assigned [dict get $device name] [root $owner [lindex $keys 0]]
        }
    }
    spread $devices $groups $copies assigned
    foreach device $devices {
        set key [gate_key $groups $owner [dict get $device g]]
        if {$key ne "" && ![dict exists $assigned [dict get $device name]]} {
            dict set assigned [dict get $device name] $key
        }
    }
    spread $devices $groups $copies assigned

    # Copies in the order of their first member, devices in netlist order
    set result {}
    dict for {copy keys} $copies {
        set names {}
        foreach device $devices {
            set name [dict get $device name]
            if {[dict exists $assigned $name] && [dict get $assigned $name] eq $copy} {
                lappend names $name
            }
        }
        set nets {}
        foreach key $keys {
            lassign [split $key ,] group_index index
            lappend nets {*}[lindex [dict get [lindex $groups $group_index] members] $index]
        }
        if {[llength $names] == 0} {
            error "$path: copy {$nets} holds no device: no source or drain touches its nets"
        }
        set kinds [lsort -integer -unique [lmap key $keys {lindex [split $key ,] 0}]]
        lappend result [dict create nets $nets devices $names groups [lmap index $kinds {
            dict get [lindex $groups $index] name}]]
    }

    # Devices that no group net reaches form a slice of their own
    set rest {}
    foreach device $devices {
        set name [dict get $device name]
        if {![dict exists $assigned $name]} {
            lappend rest $name
        }
    }
    if {[llength $rest]} {
        lappend result [dict create nets {} devices $rest groups {}]
    }
    return $result
}

# Give each device left the copy of the devices it shares a signal diffusion with
proc groups::spread {devices groups copies assignedvar} {
    upvar 1 $assignedvar assigned
    set changed 1
    while {$changed} {
        set changed 0
        foreach device $devices {
            set name [dict get $device name]
            if {[dict exists $assigned $name]} {
                continue
            }
            set found {}
            foreach other $devices {
                set other_name [dict get $other name]
                if {![dict exists $assigned $other_name]} {
                    continue
                }
                foreach terminal {d s} {
                    set net [dict get $device $terminal]
                    if {$net ni {VDD VSS} && $net in [list [dict get $other d] [dict get $other s]]} {
                        lappend found [dict get $assigned $other_name]
                    }
                }
            }
            set found [lsort -unique $found]
            if {[llength $found] > 1} {
                error "[dict get $device file]:[dict get $device line]: device $name joins copies\
                    [join [lmap key $found {copy_text $groups $copies $key}] " and "]"
            }
            if {[llength $found] == 1} {
                dict set assigned $name [lindex $found 0]
                set changed 1
            }
        }
    }
}

proc groups::root {owner key} {
    while {[dict get $owner $key] ne $key} {
        set key [dict get $owner $key]
    }
    return $key
}

# group,member keys of the members whose nets the source or drain of a device touches
proc groups::member_keys {groups device} {
    set keys {}
    set group_index 0
    foreach group $groups {
        foreach member_index [touched $group $device] {
            lappend keys $group_index,$member_index
        }
        incr group_index
    }
    return $keys
}

# Copy of a group net, or "" for any other net
proc groups::gate_key {groups owner net} {
    set group_index 0
    foreach group $groups {
        set member_index 0
        foreach member [dict get $group members] {
            if {$net in $member} {
                return [root $owner $group_index,$member_index]
            }
            incr member_index
        }
        incr group_index
    }
    return ""
}

proc groups::member_text {groups key} {
    lassign [split $key ,] group_index member_index
    set group [lindex $groups $group_index]
    return "[dict get $group name] {[lindex [dict get $group members] $member_index]}"
}

proc groups::copy_text {groups copies key} {
    return "{[join [lmap k [dict get $copies $key] {member_text $groups $k}] ", "]}"
}

