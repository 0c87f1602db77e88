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

# Run the files in tclsh processes of their own, two at a time, and read each
# one's tcltest totals line once it ends
set jobs 2
set queue $files
set running 0
array set text {}
proc collect {channel name} {
    global text running finished
    append text($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    lappend finished [list $name $status]
    incr running -1
}
proc start {file} {
    global text running started
    set name [file tail $file]
    set text($name) ""
    set started($name) [clock milliseconds]
    set channel [open |[list [info nameofexecutable] $file -verbose pbe 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $name]
    incr running
    puts "== $name started"
    flush stdout
}
set finished {}
set done 0
while {$done < [llength $files]} {
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
    while {[llength $finished]} {
        lassign [lindex $finished 0] name status
        set finished [lrange $finished 1 end]
        incr done
        set output $text($name)
        puts "== $name"
        puts $output
        set seconds [format %.1f [expr {([clock milliseconds] - $started($name)) / 1000.0}]]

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
        flush stdout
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
