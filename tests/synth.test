# Synthesiser tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root synth rules.tcl]
source [file join $root synth netlist.tcl]
source [file join $root tests magic.tcl]
set scratch [file join $root build tmp synth_test]
file delete -force $scratch
file mkdir $scratch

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
