# Rule edits: each rule the drawing rests on moves it or stops the run

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root tests magic.tcl]
source [file join $root synth template.tcl]
set scratch [file join $root build tmp rule_edits_test]
file delete -force $scratch
file mkdir $scratch
rules::load_tech [file join $kit_magic $kit.tech]
template::load [file join $root template polyguard.tmpl]

# Kit values in the deck's units (nm), for the edits
proc nm {um} {
    return [expr {round($um * 1000)}]
}
set grid_nm [nm [rules::grid [file join $::env(PDK_ROOT) $kit [template::get tech_lef]]]]

# Build a cell against an edited deck; the .mag path, or the error
proc build {name cell rc} {
    global scratch
    set out [file join $scratch $name]
    lassign [synth $cell $out rc $rc] status output
    if {$status} {
        error [lindex [regexp -all -inline -line {ERROR: .*$} $output] end]
    }
    return [file join $out mag $cell.mag]
}

# Run a cell that must stop; the run's status, its error line and any view left
proc stopped {name cell rc} {
    global scratch
    set out [file join $scratch $name]
    lassign [synth $cell $out rc $rc] status output
    list $status [lindex [regexp -all -inline -line {ERROR: .*$} $output] end] \
        [glob -nocomplain -directory $out */$cell.*]
}

proc moved {before after} {
    format %.3f [expr {$after - $before}]
}

puts "building the cells with the kit's own rules"
set base [dict create]
foreach cell {GG2 INV_X1 INV_X4 BUF_X2} {
    dict set base $cell [build base $cell [file join $kit_magic $kit.magicrc]]
}

test edit-base {the cells built with the kit's own rules are clean in Magic's DRC} -body {
    lmap cell [dict keys $base] {magic_drc [dict get $base $cell]}
} -result {{} {} {} {}}

test edit-gat-c {an edited Gat.c moves the poly end cap by the edit} -body {
    set mag [build gatc GG2 [edited_kit [file join $scratch gatc_kit] Gat.c 180 200]]
    moved [lowest [dict get $base GG2] poly] [lowest $mag poly]
} -result -0.020

test edit-cnt-c {a smaller Cnt.c moves the device contact toward the diffusion edge} -body {
    set mag [build cntc GG2 [edited_kit [file join $scratch cntc_kit] Cnt.c 70 60]]
    moved [lowest [dict get $base GG2] ndiffc] [lowest $mag ndiffc]
} -result -0.010

# Gat.d: the NMOS pad rises until its poly clears the diffusion by Gat.d
test edit-gat-d {a larger Gat.d lifts the poly pads off the diffusion and stays clean} -body {
    set rc [edited_kit [file join $scratch gatd_kit] Gat.d 70 145]
    set mag [build gatd GG2 $rc]
    list [magic_drc $mag $rc] [moved [lowest [dict get $base GG2] polycont] [lowest $mag polycont]]
} -result {{} 0.005}

# Cnt.b: pads and band contacts spread to the new spacing
test edit-cnt-b {a larger Cnt.b spreads the pad and band contacts and stays clean} -body {
    set rc [edited_kit [file join $scratch cntb_kit] Cnt.b 180 330]
    set mag [build cntb GG2 $rc]
    set width [lindex [extent $mag metal1] 2]
    lassign [extent $mag psubdiffcont] first - last
    list [magic_drc $mag $rc] [format %.3f [least_space [rects $mag polycont]]] \
        [format %.3f [least_space [rects $mag psubdiffcont]]] \
        [expr {2 * $first >= 0.33 - 1e-9 && 2 * ($width - $last) >= 0.33 - 1e-9}]
} -result {{} 0.330 0.330 1}

test edit-cnt-b-base {the kit's Cnt.b leaves pad and band contacts one site apart} -body {
    set mag [dict get $base GG2]
    list [format %.3f [least_space [rects $mag polycont]]] [format %.3f [least_space [rects $mag psubdiffcont]]]
} -result {0.320 0.320}

test edit-cnt-b-cut {a larger cut separation in the cifoutput spreads the contacts too} -body {
    set folder [file join $scratch cut_kit]
    set rc [edited_kit $folder]
    edit_kit_file $folder ihp-sg13g2-cifout.tech "squares-grid 0 160 180" "squares-grid 0 160 330"
    set mag [build cut GG2 $rc]
    list [magic_drc $mag $rc] [format %.3f [least_space [rects $mag polycont]]]
} -result {{} 0.330}

test edit-cnt-b-tap {a Cnt.b that leaves a tap cell no band contact stops the run naming it} -body {
    lassign [stopped cntb_tap TAP [edited_kit [file join $scratch cntb_tap_kit] Cnt.b 180 900]] status message views
    list $status [regexp {rules Cnt\.a and Cnt\.b: a tap cell of 0\.960 um holds no band contact} $message] $views
} -result {1 1 {}}

# Cnt.a: drawn or cut, a larger contact no longer fits the template's bands
test edit-cnt-a {a Cnt.a too large for the inner bands stops naming Cnt.a with grid numbers} -body {
    lassign [stopped cnta GG2 [edited_kit [file join $scratch cnta_kit] Cnt.a 160 170]] status message views
    list $status [regexp {rules Cnt\.a and Cnt\.c: template inner_ptie is 0\.300 um, below Cnt\.a \+ 2 Cnt\.c = 0\.310 um} \
        $message] $views
} -result {1 1 {}}

test edit-cnt-a-cut {a larger cut size in the cifoutput stops the run naming the cut} -body {
    set folder [file join $scratch cut_size_kit]
    set rc [edited_kit $folder]
    edit_kit_file $folder ihp-sg13g2-cifout.tech "squares-grid 0 160 180" "squares-grid 0 170 180"
    edit_kit_file $folder ihp-sg13g2-cifout.tech "squares-grid 0 160 200" "squares-grid 0 170 200"
    lassign [stopped cut_size GG2 $rc] status message views
    list $status [regexp {rules the CONT cut and Cnt\.c: .* the CONT cut \+ 2 Cnt\.c = 0\.310 um} $message] $views
} -result {1 1 {}}

test edit-cut-sizes-differ {cut rules of two sizes in the cifoutput stop the run} -body {
    set folder [file join $scratch cut_two_kit]
    set rc [edited_kit $folder]
    edit_kit_file $folder ihp-sg13g2-cifout.tech "squares-grid 0 160 200" "squares-grid 0 170 200"
    lassign [stopped cut_two GG2 $rc] status message views
    list $status [regexp {cifoutput cuts of CONT: two sizes \(160 and 170\)} $message] $views
} -result {1 1 {}}

test edit-gat-a {a Gat.a past the netlist's lengths stops the run naming Gat.a} -body {
    lassign [stopped gata GG2 [edited_kit [file join $scratch gata_kit] Gat.a 130 150]] status message views
    list $status [regexp {GG2\.sp:\d+: XMP1: .*0\.15 um \(Gat\.a\)} $message] $views
} -result {1 1 {}}

# Implant rules alone and Act.b: the device rows move off the outer bands
test edit-psd-j {pSD.j alone past the combined rule moves the NMOS row up by the edit} -body {
    set rc [edited_kit [file join $scratch psdj_kit] pSD.j 300 350]
    set mag [build psdj INV_X1 $rc]
    list [magic_drc $mag $rc] [moved [lowest [dict get $base INV_X1] ndiff] [lowest $mag ndiff]]
} -result {{} 0.020}

test edit-psd-i {pSD.i alone past the combined rule moves the PMOS row down by the edit} -body {
    set rc [edited_kit [file join $scratch psdi_kit] pSD.i 300 350]
    set mag [build psdi INV_X1 $rc]
    list [magic_drc $mag $rc] [moved [lindex [extent [dict get $base INV_X1] pdiff] 3] [lindex [extent $mag pdiff] 3]]
} -result {{} -0.020}

test edit-act-b {a larger Act.b moves the rows off the outer bands and widens the breaks} -body {
    set rc [edited_kit [file join $scratch actb_kit] Act.b 210 350]
    set mag [build actb GG2 $rc]
    set buffer [build actb_buffer BUF_X2 $rc]
    list [magic_drc $mag $rc] [moved [lowest [dict get $base GG2] ndiff] [lowest $mag ndiff]] \
        [magic_drc $buffer $rc]
} -result {{} 0.020 {}}

# GG2's NMOS row by hand: the Y end reaches 0.39 + 0.08 + 0.07 = 0.54 um past its gate
# (its strip clears the pad row), the gates are one pad pitch (0.48 um) apart, and
# the VSS end reaches 0.065 + 0.35 = 0.415 um under the edit instead of 0.405 um
test edit-act-c {a larger Act.c lengthens the diffusion past the gates at the row ends} -body {
    set rc [edited_kit [file join $scratch actc_kit] Act.c 230 350]
    set mag [build actc GG2 $rc]
    list [magic_drc $mag $rc] [format %.3f [expr {[lindex [extent $mag ndiff] 2] - [lindex [extent $mag ndiff] 0]}]]
} -result {{} 1.435}

# NW.c: the PMOS diffusion of a core cell stays NW.c inside the NWell at the sides
test edit-nw-c {a larger NW.c moves the PMOS diffusion in from the NWell edge} -body {
    set rc [edited_kit [file join $scratch nwc_kit] NW.c 310 450]
    set mag [build nwc INV_X4 $rc]
    set before [expr {[lindex [extent [dict get $base INV_X4] pdiff] 0] - [lindex [extent [dict get $base INV_X4] nwell] 0]}]
    set after [expr {[lindex [extent $mag pdiff] 0] - [lindex [extent $mag nwell] 0]}]
    list [magic_drc $mag $rc] [format %.3f $before] [format %.3f $after]
} -result {{} 0.420 0.450}

# LU.d: its number is read from the message, since the deck's check is a grown layer
test edit-lu-d {a smaller LU.d stops a hardened cell whose rings reach past it} -body {
    set folder [file join $scratch lud_kit]
    set rc [edited_kit $folder]
    edit_kit_file $folder ihp-sg13g2-drc.tech "tie contact < 6.0um (LU.d" "tie contact < 3.5um (LU.d"
    lassign [stopped lud GG2 $rc] status message views
    list $status [regexp {rule LU\.d: a hardened cell 2\.880 um wide .* 3\.575 um from a tie contact, past LU\.d = 3\.500 um} \
        $message] $views
} -result {1 1 {}}

test edit-lu-d-at {an LU.d exactly at GG2's ring reach builds} -body {
    set folder [file join $scratch lud_at_kit]
    set rc [edited_kit $folder]
    edit_kit_file $folder ihp-sg13g2-drc.tech "tie contact < 6.0um (LU.d" "tie contact < 3.575um (LU.d"
    magic_drc [build lud_at GG2 $rc] $rc
} -result {}

# The deck checks LU.d by growing the tie contacts inside the tie diffusion,
# 28 steps of 0.21 um and one of 0.12 um; fewer steps shorten the reach
proc halo_kit {name steps} {
    global scratch
    set folder [file join $scratch $name]
    set rc [edited_kit $folder]
    edit_kit_file $folder ihp-sg13g2-cifout.tech "repeat 28\n\tgrow 210\n\tand (allnactivetap" \
        "repeat $steps\n\tgrow 210\n\tand (allnactivetap"
    return $rc
}

test edit-lu-d-halo {a shorter grow in the deck's LU.d check stops GG2, whose rings reach 3.575 um} -body {
    lassign [stopped halo GG2 [halo_kit halo_kit 16]] status message views
    list $status [regexp {past the cifoutput grow of tap_contact_halo = 3\.480 um} $message] $views
} -result {1 1 {}}

test edit-lu-d-halo-fit {a grow just past GG2's ring reach builds clean in the edited deck} -body {
    set rc [halo_kit halo_fit_kit 17]
    magic_drc [build halo_fit GG2 $rc] $rc
} -result {}

# A device at the largest NMOS width, past a raised NW.d, names NW.d
test edit-nw-d-width {an NMOS past the width that NW.d leaves stops naming NW.d} -body {
    set rc [edited_kit [file join $scratch nwd_kit] NW.d 310 1400]
    lassign [stopped nwd GG2 $rc] status message views
    list $status [regexp {GG2\.sp:\d+: device XMN\d: NMOS width 0\.740 um exceeds the 0\.610 um that the template leaves under NW\.d} $message] $views
} -result {1 1 {}}

# Limits of the template, one grid step each way
set contact_nm [nm [rules::get Cnt.a]]
set band_nm [nm [tcl::mathfunc::min {*}[lmap key {inner_ptie inner_ntie} {
    expr {[lindex [template::get $key] 1] - [lindex [template::get $key] 0]}
}]]]
set enclose_fit [expr {($band_nm - $contact_nm) / 2 / $grid_nm * $grid_nm}]
set nwell_room [nm [expr {[template::get nwell_y] - [lindex [template::get inner_ptie] 1]}]]

test edit-cnt-c-at-template {Cnt.c that exactly fills the inner bands builds} -body {
    set rc [edited_kit [file join $scratch cntc_fit_kit] Cnt.c [nm [rules::get Cnt.c]] $enclose_fit]
    magic_drc [build cntc_fit GG2 $rc] $rc
} -result {}

test edit-cnt-c-past-template {Cnt.c one grid step past the inner bands stops naming Cnt.c} -body {
    set past [expr {$enclose_fit + $grid_nm}]
    lassign [stopped cntc_large GG2 [edited_kit [file join $scratch cntc_large_kit] Cnt.c \
        [nm [rules::get Cnt.c]] $past]] status message views
    list $status [regexp {rules Cnt\.a and Cnt\.c} $message] $views
} -result {1 1 {}}

test edit-nw-e-past-template {NW.e one grid step past its room stops naming NW.e} -body {
    set room [nm [expr {[lindex [template::get inner_ntie] 0] - [template::get nwell_y]}]]
    lassign [stopped nwe GG2 [edited_kit [file join $scratch nwe_kit] NW.e [nm [rules::get NW.e]] \
        [expr {$room + $grid_nm}]]] status message views
    list $status [regexp {rule NW\.e} $message] $views
} -result {1 1 {}}

test edit-psd-j-no-row {a pSD.j that leaves no NMOS row stops naming pSD.j} -body {
    lassign [stopped psdj_row GG2 [edited_kit [file join $scratch psdj_row_kit] pSD.j 300 1500]] status message views
    list $status [regexp {rules pSD\.j, Act\.b.*the template leaves -?[0-9.]+ um for the NMOS row} $message] $views
} -result {1 1 {}}

test edit-nw-f-at-template {NW.f that exactly fills the room below the NWell builds} -body {
    set rc [edited_kit [file join $scratch nwf_fit_kit] NW.f [nm [rules::get NW.f]] $nwell_room]
    magic_drc [build nwf_fit GG2 $rc] $rc
} -result {}

test edit-nw-f-past-template {NW.f one grid step past its room stops naming NW.f} -body {
    lassign [stopped nwf GG2 [edited_kit [file join $scratch nwf_kit] NW.f [nm [rules::get NW.f]] \
        [expr {$nwell_room + $grid_nm}]]] status message views
    list $status [regexp {rule NW\.f} $message] $views
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
