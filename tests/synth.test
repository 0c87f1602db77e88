# Synthesiser tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root synth rules.tcl]
source [file join $root synth netlist.tcl]
set kit ihp-sg13g2
set kit_magic [file join $::env(PDK_ROOT) $kit libs.tech magic]
set scratch [file join $root build tmp synth_test]
file delete -force $scratch
file mkdir $scratch

# Run the synthesiser on one cell; returns {status output}
proc synth {cell out args} {
    global root kit kit_magic
    set options [dict merge [dict create rc [file join $kit_magic $kit.magicrc] kit $kit cells cells] $args]
    set env_saved [array get ::env]
    set ::env(POLYGUARD_CELL) $cell
    set ::env(POLYGUARD_KIT) [dict get $options kit]
    set ::env(POLYGUARD_OUT) $out
    set ::env(POLYGUARD_CELLS) [dict get $options cells]
    set ::env(POLYGUARD_TEMPLATE) [file join $root template polyguard.tmpl]
    set status [catch {exec magic -dnull -noconsole -rcfile [dict get $options rc] \
        [file join $root synth polyguard.tcl] 2>@1} output]
    array unset ::env POLYGUARD_*
    array set ::env $env_saved
    return [list $status $output]
}

# Copy the kit's Magic files and change one rule value
proc edited_kit {folder rule old new} {
    global kit_magic
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $kit_magic *] {
        file copy $path $folder
    }
    set drc [file join $folder ihp-sg13g2-drc.tech]
    set handle [open $drc]
    set text [read $handle]
    close $handle

    # Change the value in every statement, continued lines included, that carries the rule
    set statements [regexp -all -inline {(?:[^\n]*\\\n)*[^\n]*\n?} $text]
    set count 0
    set edited ""
    foreach statement $statements {
        if {[string first "($rule)" $statement] >= 0} {
            incr count [regsub -all -- "(\\s)${old}(\\s)" $statement "\\1${new}\\2" statement]
        }
        append edited $statement
    }
    if {$count == 0} {
        error "rule $rule with value $old not found in $drc"
    }
    set text $edited
    set handle [open $drc w]
    puts -nonewline $handle $text
    close $handle
    return [file join $folder ihp-sg13g2.magicrc]
}

# Least y of a layer in a saved .mag, in um
proc lowest {magfile layer} {
    global kit_magic kit
    rules::load_tech [file join $kit_magic $kit.tech]
    set handle [open $magfile]
    set text [read $handle]
    close $handle
    if {![regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        error "$magfile: no magscale"
    }
    set unit [expr {$rules::lambda_nm * $numerator / double($denominator) / 1000.0}]
    set least ""
    set section ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$least eq "" || $y1 < $least} {
                set least $y1
            }
        }
    }
    if {$least eq ""} {
        error "$magfile: no $layer"
    }
    return [expr {$least * $unit}]
}

test synth-gg2-views {GG2 gives its four views} -body {
    lassign [synth GG2 [file join $scratch base]] status output
    set missing {}
    foreach view {mag/GG2.mag gds/GG2.gds lef/GG2.lef cdl/GG2.cdl} {
        if {![file exists [file join $scratch base $view]]} {
            lappend missing $view
        }
    }
    list $status $missing
} -result {0 {}}

test synth-rule-edit-gat-c {an edited Gat.c moves the poly end cap by the edit} -body {
    set rc [edited_kit [file join $scratch gatc_kit] Gat.c 180 200]
    lassign [synth GG2 [file join $scratch gatc] rc $rc] status output
    if {$status} {
        error $output
    }
    set base [lowest [file join $scratch base mag GG2.mag] poly]
    set edited [lowest [file join $scratch gatc mag GG2.mag] poly]
    format %.3f [expr {$base - $edited}]
} -result 0.020

test synth-rule-edit-cnt-c {a smaller Cnt.c moves the device contact toward the diffusion edge} -body {
    set rc [edited_kit [file join $scratch cntc_kit] Cnt.c 70 60]
    lassign [synth GG2 [file join $scratch cntc] rc $rc] status output
    if {$status} {
        error $output
    }
    set base [lowest [file join $scratch base mag GG2.mag] ndiffc]
    set edited [lowest [file join $scratch cntc mag GG2.mag] ndiffc]
    format %.3f [expr {$edited - $base}]
} -result -0.010

test synth-cnt-c-past-template {a Cnt.c too large for the inner tie bands stops the run naming Cnt.c} -body {
    set rc [edited_kit [file join $scratch cntc_large_kit] Cnt.c 70 80]
    lassign [synth GG2 [file join $scratch cntc_large] rc $rc] status output
    list $status [regexp {ERROR: rule Cnt\.c} $output] [file exists [file join $scratch cntc_large mag GG2.mag]]
} -result {1 1 0}

test synth-nw-f-past-template {NW.f past the template stops the run naming NW.f} -body {
    set rc [edited_kit [file join $scratch nwf_kit] NW.f 240 300]
    lassign [synth GG2 [file join $scratch nwf] rc $rc] status output
    list $status [regexp {ERROR: rule NW\.f} $output] [file exists [file join $scratch nwf mag GG2.mag]]
} -result {1 1 0}

test synth-wrong-kit {a kit name the template is not drawn for is refused} -body {
    lassign [synth GG2 [file join $scratch nokit] kit nokit] status output
    list $status [regexp {kit nokit: the template is drawn for ihp-sg13g2} $output] \
        [file exists [file join $scratch nokit mag GG2.mag]]
} -result {1 1 0}

test synth-wrong-kit-make {make with a kit that has no Magic rc file stops before Magic} -body {
    set status [catch {exec make -s KIT=nokit build/lef/GG2.lef 2>@1} output]
    list $status [regexp {kit nokit: no Magic rc file} $output]
} -result {1 1}

test synth-wide-nmos {an NMOS wider than the template allows stops the run} -body {
    lassign [synth WIDE [file join $scratch wide] cells [file join $root tests cases synth]] status output
    list $status [regexp {NMOS width 1\.5 um exceeds} $output] [glob -nocomplain -directory [file join $scratch wide] *]
} -result {1 1 {}}

# Put one netlist or groups case into a cells folder of its own
proc case_cell {folder cell netlist {groups ""}} {
    set dir [file join $folder $cell]
    file delete -force $dir
    file mkdir $dir
    file copy $netlist [file join $dir $cell.sp]
    if {$groups ne ""} {
        file copy $groups [file join $dir $cell.groups]
    }
    set handle [open [file join $dir $cell.cell] w]
    puts $handle "policy hardened"
    close $handle
}

# Every bad netlist case stops the synthesiser at its line with nothing written
foreach path [lsort [glob -directory [file join $root tests cases netlist] bad_*.sp]] {
    set handle [open $path]
    gets $handle first
    close $handle
    regexp {^\* expect (\d+) } $first -> line
    set cell [string toupper [file rootname [file tail $path]]]
    test synth-netlist-$cell "$cell stops the run at line $line" -body {
        case_cell [file join $scratch netlist_cells] $cell $path
        set out [file join $scratch netlist_out $cell]
        lassign [synth $cell $out cells [file join $scratch netlist_cells]] status output
        list $status [regexp "$cell\\.sp:$line: " $output] [glob -nocomplain -directory $out *]
    } -result {1 1 {}}
}

# Bad groups files stop the synthesiser at their line with nothing written
foreach {name line} {bad_joined 2 bad_missing 3} {
    test synth-groups-$name "$name stops the run at line $line" -body {
        set cases [file join $root tests cases groups]
        set cells [file join $scratch groups_cells $name]
        case_cell $cells TILAT [file join $cases tilat.sp] [file join $cases $name.groups]
        set out [file join $scratch groups_out $name]
        lassign [synth TILAT $out cells $cells] status output
        list $status [regexp {TILAT\.groups:} $output] [regexp "\\.groups:$line: " $output] \
            [glob -nocomplain -directory $out *]
    } -result {1 1 1 {}}
}

# Rectangles of one layer in a saved .mag
proc count_rects {magfile layer} {
    set handle [open $magfile]
    set text [read $handle]
    close $handle
    set count 0
    set section ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq $layer && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

test synth-fingers {INV_X4 draws as many gates as its netlist's ng adds up to} -body {
    lassign [synth INV_X4 [file join $scratch fingers]] status output
    if {$status} {
        error $output
    }
    set netlist [netlist::read [file join $root cells INV_X4 INV_X4.sp] 0.13]
    set fingers 0
    foreach device [dict get $netlist devices] {
        incr fingers [dict get $device ng]
    }
    set mag [file join $scratch fingers mag INV_X4.mag]
    list $fingers [expr {[count_rects $mag nmos] + [count_rects $mag pmos]}]
} -result {8 8}

test synth-failed-rerun {a run that stops removes the views of the run before it} -body {
    set out [file join $scratch rerun]
    lassign [synth GG2 $out] status output
    set before [llength [glob -nocomplain -directory $out */GG2.*]]
    set cells [file join $scratch rerun_cells]
    file delete -force $cells
    file mkdir [file join $cells GG2]
    file copy [file join $root cells GG2 GG2.cell] [file join $cells GG2]
    file copy [file join $root tests cases netlist bad_model.sp] [file join $cells GG2 GG2.sp]
    lassign [synth GG2 $out cells $cells] status output
    list $before $status [glob -nocomplain -directory $out */GG2.*]
} -result {4 1 {}}

# Case cells: nets that must cross, unequal finger counts, copies and a majority gate
set case_cells [file join $root tests cases synth]
foreach {cell expected} {CHAIN 0 CHAIN_NG 0 MAJ3 0} {
    test synth-case-$cell "$cell places and routes" -body {
        lassign [synth $cell [file join $scratch cases] cells $case_cells] status output
        if {$status} {
            puts [lindex [split [string trim $output] "\n"] end]
        }
        list $status [file exists [file join $scratch cases mag $cell.mag]]
    } -result {0 1}
}

test synth-groups-refused {a cell with sensitive groups stops until copies get slices} -body {
    lassign [synth DUO [file join $scratch duo] cells $case_cells] status output
    list $status [regexp {DUO\.groups: a slice per copy is not built yet} $output] \
        [glob -nocomplain -directory [file join $scratch duo] *]
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
