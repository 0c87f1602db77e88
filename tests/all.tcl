#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set pending [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root signoff pending]}]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here $pattern]]

# Tests listed as misses (plan:test:NAME rows of the pending list) fail without
# failing the run; a listed test that passes or is missing fails it
set listed {}
if {![file readable $pending]} {
    puts "no pending list $pending"
    puts "0 passed, 1 failed"
    exit 1
}
set handle [open $pending]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^plan:test:(\S+)\s} $line -> name]} {
        lappend listed $name
    }
}
close $handle
set misses {}
set seen {}
if {[llength $files] == 0} {
    puts "no test files match $pattern"
    puts "0 passed, 1 failed"
    exit 1
}

# Run each file in its own tclsh and read tcltest's totals line
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file -verbose pbe 2>@1} output]
    puts $output
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Take the last totals line, and only when its counts add up
    set totals [regexp -all -inline -line \
        {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output]
    lassign [lrange $totals end-3 end] total pass skip fail
    if {[llength $totals] && $total != $pass + $skip + $fail} {
        incr failed
        puts "== $name: totals line gives $total tests but $pass passed, $skip skipped and $fail failed,\
            counted as one failure"
    } elseif {[llength $totals] && $status} {
        incr failed
        puts "== $name: exit status nonzero after its totals line, counted as one failure"
    } elseif {[llength $totals]} {
        foreach {- test} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
            lappend seen $test
        }
        foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
            lappend seen $test
            if {$test in $listed} {
                lappend misses $test
                incr fail -1
            }
        }
        incr passed $pass
        incr failed $fail
        incr failed $skip
        puts "== $name: $pass passed, $fail failed, $skip skipped (${seconds} s)"
    } else {
        incr failed
        puts "== $name: no totals line (exit status $status), counted as one failure"
    }
}

# A listed miss must still run and still fail
foreach test $listed {
    if {$test ni $seen && $pattern eq "*.test"} {
        puts "listed miss $test did not run; its pending row names no test"
        incr failed
    } elseif {$test in $seen && $test ni $misses} {
        puts "listed miss $test passes; remove its row from $pending"
        incr failed
    }
}
foreach name $misses {
    puts "listed miss: $name (signoff/pending)"
}
puts "[llength $misses] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
