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

# Legal input states of each cell in its description and in the sign-off's [[cell]]
# entries, which must agree because the sign-off reads only its own
proc legal_mismatches {toml} {
    global root
    set handle [open $toml]
    set text [read $handle]
    close $handle
    set entries [dict create]
    set name ""
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[\[(\w+)\]\]\s*$} $line -> table]} {
            set name ""
            set inside [expr {$table eq "cell"}]
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]*)"\s*$} $line -> name]} {
            dict set entries $name ""
        } elseif {$inside && [regexp {^\s*legal\s*=\s*"([^"]*)"\s*$} $line -> legal]} {
            if {$name eq ""} {
                error "$toml: legal before the name of its \[\[cell\]\] entry"
            }
            dict set entries $name $legal
        } elseif {$inside && [regexp {^\s*legal\y} $line]} {
            error "$toml: unread legal line '$line'"
        }
    }
    set found {}
    foreach path [lsort [glob [file join $root cells * *.cell]]] {
        set cell [file rootname [file tail $path]]
        set description [template::parse $path lines]
        set own [expr {[dict exists $description legal] ? [dict get $description legal] : ""}]
        set theirs [expr {[dict exists $entries $cell] ? [dict get $entries $cell] : ""}]
        if {$own ne $theirs} {
            lappend found $cell
        }
    }
    return $found
}

test cell-legal-signoff {each cell's legal is the same in its description and its sign-off entry} -body {
    legal_mismatches [file join $root signoff polyguard.toml]
} -result {}

test cell-legal-differs {a legal that differs, or one that only the sign-off has, is named} -body {
    legal_mismatches [file join $cases legal other.toml]
} -result {GG2 TILAT}

test cell-legal-missing {a sign-off file that cannot be read fails} -body {
    legal_mismatches [file join $cases legal nofile.toml]
} -returnCodes error -match glob -result {couldn't open *nofile.toml*}

test cell-legal-garbled {a legal line that is not read fails} -body {
    legal_mismatches [file join $cases legal garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml: unread legal line*}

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
