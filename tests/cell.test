# Cell description tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root synth template.tcl]
source [file join $root synth netlist.tcl]
set cases [file join $root tests cases cell]
set ports [dict get [netlist::read [file join $root cells GG2 GG2.sp] 0.13] ports]

# Pin directions of a .cell file against GG2's ports
proc directions {path} {
    global ports
    set description [template::parse $path lines]
    template::check_policy $path $description $lines
    return [template::pins $path $description $lines $ports]
}

test cell-gg2-directions {GG2's pins give a direction to every port} -body {
    directions [file join $root cells GG2 GG2.cell]
} -result {A input B input Y output VDD power VSS ground}

test cell-key-lines {each key of a .cell file keeps its line} -body {
    template::parse [file join $root cells GG2 GG2.cell] lines
    set lines
} -result {policy 3 pins 4 function 5 three_state 6 nearest 7}

test cell-project-keys {every cell description of the project passes the key and policy check} -body {
    set refused {}
    foreach path [lsort [concat [glob [file join $root cells * *.cell]] \
            [glob [file join $root tests cases synth * *.cell]]]] {
        set description [template::parse $path lines]
        if {[catch {template::check_policy $path $description $lines} message]} {
            lappend refused $message
        }
    }
    set refused
} -result {}

test cell-tap-sites {a tap cell keeps its sites line} -body {
    set path [file join $root cells TAP TAP.cell]
    set description [template::parse $path lines]
    list [template::check_policy $path $description $lines] [dict get $description sites]
} -result {tap 2}

# Each bad case names its line and its fault; the first line is # expect LINE TEXT
foreach path [lsort [glob -directory $cases bad_*.cell]] {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    gets $handle first
    close $handle
    if {![regexp {^# expect (\d+) (.+)$} $first -> line text]} {
        error "$path: no expect line"
    }
    set name [file rootname [file tail $path]]
    test cell-$name "$name fails at line $line" -body {
        catch {directions $path} message
        list [string match "$path:$line: *" $message] [expr {[string first $text $message] >= 0}] $message
    } -match glob -result [list 1 1 *]
}

cleanupTests
