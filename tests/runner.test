# Test runner tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
set scratch [file join $root build tmp runner_test]

# A copy of the runner beside case test files, and a pending list
proc suite {name files pending} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder tests]
    file copy [file join $root tests all.tcl] [file join $folder tests]
    dict for {file text} $files {
        set handle [open [file join $folder tests $file] w]
        puts $handle $text
        close $handle
    }
    set handle [open [file join $folder pending] w]
    puts $handle $pending
    close $handle
    return [run $folder]
}

# Run a suite's runner: exit status, its totals line and all it printed
proc run {folder} {
    set status [catch {exec [info nameofexecutable] [file join $folder tests all.tcl] *.test \
        [file join $folder pending] 2>@1} output]
    set totals [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $output] end]
    return [list $status $totals $output]
}

set header "package require tcltest\nnamespace import ::tcltest::*\n"
set passing "${header}test case-pass {passes} -body {expr 1} -result 1\ncleanupTests"
set failing "${header}test case-fail {fails} -body {expr 1} -result 2\ncleanupTests"

test runner-listed-miss {a listed test that fails does not fail the run} -body {
    lrange [suite miss [dict create a.test $passing b.test $failing] \
        "plan:test:case-fail  listed for the runner test"] 0 1
} -result {0 {1 passed, 0 failed}}

test runner-unlisted {a test that fails unlisted fails the run} -body {
    lrange [suite unlisted [dict create a.test $passing b.test $failing] ""] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-listed-passes {a listed test that passes fails the run} -body {
    lassign [suite stale [dict create a.test $passing] "plan:test:case-pass  no longer fails"] status last output
    list $status $last [regexp {listed miss case-pass passes} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-listed-missing {a listed test that does not run fails the run} -body {
    lassign [suite missing [dict create a.test $passing] "plan:test:case-gone  never written"] status last output
    list $status $last [regexp {listed miss case-gone did not run} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-crash {a test file that stops before its totals counts as failed} -body {
    lrange [suite crash [dict create a.test $passing c.test "${header}error stop"] ""] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-exit {a test file whose interpreter exits before its totals counts as failed} -body {
    set dying "${header}test case-first {passes} -body {expr 1} -result 1\nexit 3\n"
    append dying "test case-second {never runs} -body {expr 1} -result 1\ncleanupTests"
    lassign [suite exit [dict create a.test $passing d.test $dying] ""] status last output
    list $status $last [regexp {d.test: no totals line \(exit status 1\)} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-exit-after-totals {a test file that exits nonzero after its totals counts as failed} -body {
    lassign [suite late_exit [dict create a.test $passing d.test "$passing\nexit 3"] ""] status last output
    list $status $last [regexp {d.test: exit status nonzero} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-garbled-totals {a totals line whose counts do not add up counts as failed} -body {
    set garbled "puts \"g.test:\\tTotal\\t3\\tPassed\\t1\\tSkipped\\t0\\tFailed\\t0\""
    lassign [suite garbled [dict create a.test $passing g.test $garbled] ""] status last output
    list $status $last [regexp {g.test: totals line gives 3 tests} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-no-pending {a missing pending list fails the run} -body {
    suite nolist [dict create a.test $passing] ""
    file delete [file join $scratch nolist pending]
    lrange [run [file join $scratch nolist]] 0 1
} -result {1 {0 passed, 1 failed}}

file delete -force $scratch
cleanupTests
