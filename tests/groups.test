# Groups reader tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root synth netlist.tcl]
source [file join $root synth groups.tcl]
set cases [file join $root tests cases groups]
set tilat [netlist::read [file join $cases tilat.sp] 0.13]

proc groups_of {name} {
    global cases tilat
    groups::read [file join $cases $name.groups] $tilat
}

test groups-good {the latch group has three members} -body {
    set group [lindex [groups_of good] 0]
    list [llength [groups_of good]] [dict get $group name] [dict get $group line] \
        [dict get $group members]
} -result {1 latch 3 {{Q1 nQ1} {Q2 nQ2} {Q3 nQ3}}}

test groups-optional-absent {a cell without a groups file has no groups} -body {
    groups::read_optional [file join $cases absent.groups] $tilat
} -result {}

test groups-missing-file {a groups file that is not there fails when asked for} -body {
    groups::read [file join $cases absent.groups] $tilat
} -returnCodes error -match glob -result "*absent.groups: groups file not found*"

foreach {name line text} {
    bad_joined       2 "device XNT1 (netlist line 21) joins members {Q1 nQ1} and {Q3 nQ3 D1}"
    bad_missing      3 "net nQ4 of group latch is not in the netlist TILAT"
    bad_word         2 "garbled line"
    bad_brace        1 "garbled line"
    bad_one_member   1 "group latch has 1 member"
    bad_repeated_net 1 "net nQ1 is in two members of group latch"
    bad_twice        2 "group latch is given twice (first at line 1)"
} {
    set path [file join $cases $name.groups]
    test groups-$name "$name fails at line $line" -body {
        catch {groups::read $path $tilat} message
        list [string match "$path:$line: *" $message] [string match "*$text*" $message] $message
    } -match glob -result [list 1 1 *]
}

# Copies
proc copies_of {name groups} {
    global cases
    set netlist [netlist::read [file join $cases $name.sp] 0.13]
    set path [file join $cases $groups.groups]
    groups::copies [groups::read $path $netlist] $netlist $path
}

# Position of the copy holding a device, counted from 1
proc copy_of {copies name} {
    set index 0
    foreach copy $copies {
        incr index
        if {$name in [dict get $copy devices]} {
            return $index
        }
    }
    return 0
}

# The guard gates reading nQ1 at their inputs (XNG1A, XPG1A, XPG3A, XNG3A) drain
# into the series nodes n1, p1, p3 and n3 alone. XNG1B and XPG1B drive Q3 from n1
# and p1, XNG3B and XPG3B drive Q2 from n3 and p3, so the first pair lands in copy
# 3 and the second in copy 2; likewise XNG2A and XPG2A go with Q1 into copy 1.
test groups-copies-latch {the latch falls into three copies of eight devices} -body {
    set copies [copies_of tilat good]
    list [lmap copy $copies {dict get $copy nets}] [lmap copy $copies {llength [dict get $copy devices]}] \
        [lmap name {XNG1A XPG1A XNG2A XPG2A XNG3A XPG3A} {copy_of $copies $name}]
} -result {{{Q1 nQ1} {Q2 nQ2} {Q3 nQ3}} {8 8 8} {3 3 1 1 2 2}}

test groups-copies-two-groups {a pass device per copy joins master i to slave i} -body {
    lmap copy [copies_of tidff tidff] {list [dict get $copy nets] [dict get $copy devices]}
} -result {{{M1 nM1 S1 nS1} {XNM1 XPM1 XNP1 XNS1 XPS1}} {{M2 nM2 S2 nS2} {XNM2 XPM2 XNP2 XNS2 XPS2}}\
    {{M3 nM3 S3 nS3} {XNM3 XPM3 XNP3 XNS3 XPS3}}}

test groups-copies-member-order {members pair by their devices, not by their place in the line} -body {
    lmap copy [copies_of tidff tidff_reordered] {dict get $copy nets}
} -result {{M1 nM1 S1 nS1} {M2 nM2 S2 nS2} {M3 nM3 S3 nS3}}

test groups-copies-gate {an inverter reading S1 with no group net on its diffusion joins copy 1} -body {
    lmap copy [copies_of tidff_out tidff] {dict get $copy devices}
} -result {{XNM1 XPM1 XNP1 XNS1 XPS1 XNO XPO} {XNM2 XPM2 XNP2 XNS2 XPS2} {XNM3 XPM3 XNP3 XNS3 XPS3}}

foreach {name netlist groups place text} {
    crossed tidff        tidff_crossed tidff_crossed.groups:2 "members {M2 nM2} and {M3 nM3} of group master fall in one copy"
    bridge  tidff_bridge tidff         tidff_bridge.sp:20     "device XNJ joins copies {master {M1 nM1}, slave {S1 nS1}} and"
} {
    test groups-copies-$name "copies of $netlist with $groups fail at $place" -body {
        catch {copies_of $netlist $groups} message
        list [string match "[file join $cases $place]: *" $message] [string match "*$text*" $message] $message
    } -match glob -result [list 1 1 *]
}

test groups-copies-rest {a clock inverter that no group net reaches forms a slice of its own, last} -body {
    lmap copy [copies_of tidff_clock tidff] {list [dict get $copy nets] [dict get $copy devices]}
} -result {{{M1 nM1 S1 nS1} {XNM1 XPM1 XNP1 XNS1 XPS1}} {{M2 nM2 S2 nS2} {XNM2 XPM2 XNP2 XNS2 XPS2}} {{M3 nM3 S3 nS3} {XNM3 XPM3 XNP3 XNS3 XPS3}} {{} {XNC XPC}}}

test groups-copies-gate-only {a member whose nets touch no source or drain fails} -body {
    set netlist [netlist::read [file join $cases duo.sp] 0.13]
    set path [file join $cases gate_only.groups]
    catch {groups::copies [groups::read $path $netlist] $netlist $path} message
    list [string match "$path: copy {A1} holds no device*" $message] $message
} -match glob -result {1 *}

cleanupTests
