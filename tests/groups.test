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

cleanupTests
