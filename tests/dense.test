# Dense cells and the router's grown sites

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root tests magic.tcl]
set scratch [file join $root build tmp dense_test]
file delete -force $scratch
file mkdir $scratch
set case_cells [file join $root tests cases synth]

# Cells a review of the router found that did not route, before the slower
# present cost and the grown site
foreach cell {XOR2TG AOI22M} {
    test synth-probe-$cell "$cell builds clean in Magic's DRC" -body {
        lassign [built $cell $case_cells] status output magfile
        if {$status} {
            error [failure $output]
        }
        magic_drc $magfile
    } -result {}
}

# XOR2TG's orders stop at the least width and grow where their conflicts lie
test synth-grown-site {a cell whose orders fail at the least width grows a site in a column gap} -body {
    lassign [built XOR2TG $case_cells] status output
    list $status [regexp {XOR2TG grows a site between columns \d+ and \d+, which held \d+ of \d+ shared items} $output] \
        [regexp {XOR2TG routed in \d+ iterations} $output]
} -result {0 1 1}

# Cells that routed on Metal1 and Metal2 before Metal3 opened inside a slice;
# XOR2 and MAJ3 now open it in their best order, where they took a later order
foreach {cell folder} {NAND2 cases NOR2 cases AOI21 cases OAI21 cases MUX2 cases DLATCH cases TGATE cases
        CHAIN7 cases XOR2 cases MAJ3 cases GG2 cells INV_X1 cells INV_X4 cells BUF_X2 cells} {
    test synth-no-metal3-$cell "$cell draws no Metal3" -body {
        lassign [built $cell [expr {$folder eq "cases" ? $case_cells : [file join $root cells]}]] status output magfile
        if {$status} {
            error [failure $output]
        }
        llength [rects $magfile metal3]
    } -result 0
}

# One netlist in two orders of its device lines builds the same layout
proc reordered {cell folder order} {
    global case_cells
    set lines [split [string trim [read [set handle [open [file join $case_cells $cell $cell.sp]]]]] "\n"]
    close $handle
    set devices [lsearch -all -inline -regexp $lines {^X}]
    set others [lsearch -all -inline -not -regexp $lines {^X}]
    set moved [lmap k $order {lindex $devices $k}]
    file mkdir [file join $folder $cell]
    file copy -force [file join $case_cells $cell $cell.cell] [file join $folder $cell]
    set handle [open [file join $folder $cell $cell.sp] w]
    puts $handle [join [concat [lrange $others 0 end-1] $moved [lrange $others end end]] "\n"]
    close $handle
}

proc layout_text {magfile} {
    set handle [open $magfile]
    set text [read $handle]
    close $handle
    return [regsub -line {^timestamp .*$} $text ""]
}

test synth-line-order {DLATCH with its device lines reversed builds the same .mag} -body {
    set given [file join $scratch order_given]
    set turned [file join $scratch order_turned]
    reordered DLATCH [file join $given cells] {0 1 2 3 4 5 6 7 8 9 10 11}
    reordered DLATCH [file join $turned cells] {11 10 9 8 7 6 5 4 3 2 1 0}
    lassign [synth DLATCH $given cells [file join $given cells]] first
    lassign [synth DLATCH $turned cells [file join $turned cells]] second
    list $first $second [expr {[layout_text [file join $given mag DLATCH.mag]]
        eq [layout_text [file join $turned mag DLATCH.mag]]}]
} -result {0 0 1}

# Dense cells, sized like the kit's _1 cells: each is built and run through
# Magic's DRC; a cell that fails is a listed miss
foreach cell {LOGIC24 DFF DFFTG} {
    test synth-dense-$cell "$cell builds clean in Magic's DRC" -body {
        lassign [built $cell $case_cells] status output magfile
        if {$status} {
            error [failure $output]
        }
        magic_drc $magfile
    } -result {}
}

file delete -force $scratch
cleanupTests
