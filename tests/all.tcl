#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here $pattern]]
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
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr failed $skip
        puts "== $name: $pass passed, $fail failed, $skip skipped (${seconds} s)"
    } else {
        incr failed
        puts "== $name: no totals line (exit status $status), counted as one failure"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
