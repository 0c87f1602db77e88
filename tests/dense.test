# Dense cells and the router's grown sites

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root tests magic.tcl]
source [file join $root synth place.tcl]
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
# XOR2, MAJ3, HADD and AOI222 now open it in their best order, where a present
# cost that doubled routed them without it
foreach {cell folder} {NAND2 cases NOR2 cases AOI21 cases OAI21 cases MUX2 cases DLATCH cases TGATE cases
        CHAIN7 cases XOR2 cases MAJ3 cases HADD cases AOI222 cases GG2 cells INV_X1 cells INV_X4 cells
        BUF_X2 cells} {
    test synth-no-metal3-$cell "$cell draws no Metal3" -body {
        lassign [built $cell [expr {$folder eq "cases" ? $case_cells : [file join $root cells]}]] status output magfile
        if {$status} {
            error [failure $output]
        }
        llength [rects $magfile metal3]
    } -result 0
}

# Copy a case cell into a folder of cells, its netlist text passed through a command
proc case_copy {cell folder transform} {
    global case_cells
    file mkdir [file join $folder $cell]
    file copy -force [file join $case_cells $cell $cell.cell] [file join $folder $cell]
    set handle [open [file join $case_cells $cell $cell.sp]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder $cell $cell.sp] w]
    puts -nonewline $handle [{*}$transform $text]
    close $handle
}

# Netlist text with its device lines in the given order, the others in place
proc devices_in {order text} {
    set lines [split [string trim $text] "\n"]
    set devices [lsearch -all -inline -regexp $lines {^X}]
    set others [lsearch -all -inline -not -regexp $lines {^X}]
    set moved [lmap k $order {lindex $devices $k}]
    return "[join [concat [lrange $others 0 end-1] $moved [lrange $others end end]] "\n"]\n"
}

# One netlist in two orders of its device lines builds the same layout
proc layout_text {magfile} {
    set handle [open $magfile]
    set text [read $handle]
    close $handle
    return [regsub -line {^timestamp .*$} $text ""]
}

test synth-line-order {DLATCH with its device lines reversed builds the same .mag} -body {
    set given [file join $scratch order_given]
    set turned [file join $scratch order_turned]
    case_copy DLATCH [file join $given cells] {devices_in {0 1 2 3 4 5 6 7 8 9 10 11}}
    case_copy DLATCH [file join $turned cells] {devices_in {11 10 9 8 7 6 5 4 3 2 1 0}}
    lassign [synth DLATCH $given cells [file join $given cells]] first
    lassign [synth DLATCH $turned cells [file join $turned cells]] second
    list $first $second [expr {[layout_text [file join $given mag DLATCH.mag]]
        eq [layout_text [file join $turned mag DLATCH.mag]]}]
} -result {0 0 1}

# TGATE, one column wide, routed its second order at 2.88 um while the
# present cost doubled; growing 1.4 times both orders give way and it grows
test synth-width-TGATE {TGATE builds 2.88 um wide} -body {
    lassign [built TGATE $case_cells] status output
    regexp {TGATE (\S+) x} $output -> width
    set width
} -result 2.88

# Orders and grown sites are counted: with one iteration each order of MUX2
# gives way in every round, and grows a site in every round but the last
test synth-rounds {orders give way at most route_tries times in each of site_limit + 1 rounds} -body {
    set copy [file join $scratch one_iteration]
    file delete -force $copy
    file copy [file join $root synth] $copy
    set path [file join $copy route.tcl]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regsub {variable iteration_limit \d+} $text {variable iteration_limit 1} text]} {
        error "synth/route.tcl holds no iteration_limit"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lassign [synth MUX2 [file join $scratch rounds] cells $case_cells synth $copy] status output
    set orders [llength [lsort -unique [regexp -all -inline {order of score \S+} $output]]]
    set failed [llength [regexp -all -inline -line {MUX2 order of score .*: iteration count 1 reached} $output]]
    set grown [llength [regexp -all -inline -line {MUX2 grows a site} $output]]
    list $status [expr {$orders <= $place::route_tries}] [expr {$failed == $orders * ($place::site_limit + 1)}] \
        [expr {$grown == $orders * $place::site_limit}]
} -result {1 1 1 1}

# Net names that hold the characters of a glob pattern route as any other
test synth-net-brackets {MUX2 with brackets in its inner net names builds as with plain names} -body {
    set brackets [file join $scratch brackets]
    set plain [file join $scratch plain]
    case_copy MUX2 [file join $brackets cells] {string map {middle {mid[0]} zero_low {zl[1]} one_low {ol[2]}}}
    case_copy MUX2 [file join $plain cells] {string map {middle mid_0_ zero_low zl_1_ one_low ol_2_}}
    lassign [synth MUX2 $brackets cells [file join $brackets cells]] first
    lassign [synth MUX2 $plain cells [file join $plain cells]] second
    list $first $second [expr {[layout_text [file join $brackets mag MUX2.mag]]
        eq [layout_text [file join $plain mag MUX2.mag]]}]
} -result {0 0 1}

# A core cell whose only VSS contact leaves its band past LU.d stops before writing
test synth-series16 {SERIES16, whose one VSS contact cannot tie its band, stops naming LU.d} -body {
    lassign [built SERIES16 $case_cells] status output magfile
    list $status [regexp {ERROR: rule LU.d: the VSS band of a core cell \S+ um wide} $output] [file exists $magfile]
} -result {1 1 0}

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

test synth-dense-metal3 {DFFTG routes once Metal3 opens, and says when} -body {
    lassign [built DFFTG $case_cells] status output magfile
    list [regexp {DFFTG opened Metal3 to every net at iteration \d+} $output] [expr {[llength [rects $magfile metal3]] > 0}]
} -result {1 1}

file delete -force $scratch
cleanupTests
