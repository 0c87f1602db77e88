# Rule edits: each rule the drawing rests on moves it or stops the run

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root tests magic.tcl]
set scratch [file join $root build tmp rule_edits_test]
file delete -force $scratch
file mkdir $scratch

test edit-base {GG2 with the kit's own rules is clean in Magic's DRC} -body {
    lassign [synth GG2 [file join $scratch base]] status output
    if {$status} {
        error $output
    }
    magic_drc [file join $scratch base mag GG2.mag]
} -result {}

test edit-gat-c {an edited Gat.c moves the poly end cap by the edit} -body {
    set rc [edited_kit [file join $scratch gatc_kit] Gat.c 180 200]
    lassign [synth GG2 [file join $scratch gatc] rc $rc] status output
    if {$status} {
        error $output
    }
    set base [lowest [file join $scratch base mag GG2.mag] poly]
    set edited [lowest [file join $scratch gatc mag GG2.mag] poly]
    format %.3f [expr {$base - $edited}]
} -result 0.020

test edit-cnt-c {a smaller Cnt.c moves the device contact toward the diffusion edge} -body {
    set rc [edited_kit [file join $scratch cntc_kit] Cnt.c 70 60]
    lassign [synth GG2 [file join $scratch cntc] rc $rc] status output
    if {$status} {
        error $output
    }
    set base [lowest [file join $scratch base mag GG2.mag] ndiffc]
    set edited [lowest [file join $scratch cntc mag GG2.mag] ndiffc]
    format %.3f [expr {$edited - $base}]
} -result -0.010

test edit-cnt-c-past-template {a Cnt.c too large for the inner tie bands stops the run naming Cnt.c} -body {
    set rc [edited_kit [file join $scratch cntc_large_kit] Cnt.c 70 80]
    lassign [synth GG2 [file join $scratch cntc_large] rc $rc] status output
    list $status [regexp {ERROR: rule Cnt\.c} $output] [file exists [file join $scratch cntc_large mag GG2.mag]]
} -result {1 1 0}

test edit-nw-f-past-template {NW.f past the template stops the run naming NW.f} -body {
    set rc [edited_kit [file join $scratch nwf_kit] NW.f 240 300]
    lassign [synth GG2 [file join $scratch nwf] rc $rc] status output
    list $status [regexp {ERROR: rule NW\.f} $output] [file exists [file join $scratch nwf mag GG2.mag]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
