# Synthesiser tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
foreach part {rules template netlist place} {
    source [file join $root synth $part.tcl]
}
source [file join $root tests magic.tcl]
set scratch [file join $root build tmp synth_test]
file delete -force $scratch
file mkdir $scratch

# Make the kit's frame, which gives the limits that the cases sit at
rules::load_tech [file join $kit_magic $kit.tech]
template::load [file join $root template polyguard.tmpl]
place::make_frame [file join $env(PDK_ROOT) $kit [template::get tech_lef]]

# Copy the template with a largest gate length of 4.0 um, so that the length
# cases do not depend on the value in the project's template
set template [file join $scratch polyguard.tmpl]
set handle [open [file join $root template polyguard.tmpl]]
set text [read $handle]
close $handle
regsub -all -line {^max_gate_length\s.*\n?} $text "" text
set handle [open $template w]
puts -nonewline $handle $text
puts $handle "max_gate_length 4.0"
close $handle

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
    list $status [regexp {WIDE\.sp:\d+: device \S+: NMOS width 1\.500 um exceeds} $output] [glob -nocomplain -directory [file join $scratch wide] *]
} -result {1 1 {}}

test synth-many-fingers {fingers too narrow for a contact stop the run before placement} -body {
    lassign [synth MANY [file join $scratch many] cells [file join $root tests cases synth]] status output
    list $status [regexp {MANY\.sp:3: device XMN: w/ng = \S+ um cannot hold a contact} $output] \
        [glob -nocomplain -directory [file join $scratch many] *]
} -result {1 1 {}}

test synth-long-gate {a long gate beside short ones keeps Gat.b to their pads} -body {
    lassign [synth LONG [file join $scratch long] cells [file join $root tests cases synth]] status output
    if {$status} {
        error $output
    }
    magic_drc [file join $scratch long mag LONG.mag]
} -result {}

test synth-mixed-lengths {a shared contact between a long and a short gate keeps Cnt.f to both} -body {
    lassign [synth MIXED [file join $scratch mixed] cells [file join $root tests cases synth]] status output
    if {$status} {
        error $output
    }
    magic_drc [file join $scratch mixed mag MIXED.mag]
} -result {}

test synth-core-no-supply {a core cell with no supply contact in a row gets side stripes and no LU.d error} -body {
    lassign [synth TGATE [file join $scratch tgate] cells [file join $root tests cases synth]] status output
    if {$status} {
        error $output
    }
    list [regexp {TGATE has no VSS contact in its NMOS row} $output] [magic_drc [file join $scratch tgate mag TGATE.mag]]
} -result {1 {}}

test synth-ring-reach {a hardened cell too wide for its tie rings stops naming LU.d} -body {
    lassign [synth RING [file join $scratch ring] cells [file join $root tests cases synth]] status output
    list $status [regexp {rule LU\.d: a hardened cell 9\.600 um wide leaves the middle of its inner bands} $output] \
        [glob -nocomplain -directory [file join $scratch ring] *]
} -result {1 1 {}}

# Put one netlist or groups case into a cells folder of its own
proc case_cell {folder cell netlist {groups ""} {pins ""}} {
    set dir [file join $folder $cell]
    file delete -force $dir
    file mkdir $dir
    file copy $netlist [file join $dir $cell.sp]
    if {$groups ne ""} {
        file copy $groups [file join $dir $cell.groups]
    }
    set handle [open [file join $dir $cell.cell] w]
    puts $handle "policy hardened"
    if {$pins ne ""} {
        puts $handle [list pins $pins]
    }
    close $handle
}

# Write a copy of GG2 with edits to its netlist text, OLD NEW repeated; returns the cells folder
proc gg2_case {name edits} {
    global root scratch
    set cells [file join $scratch gg2_cells $name]
    file delete -force $cells
    file mkdir [file join $cells GG2]
    file copy [file join $root cells GG2 GG2.cell] [file join $cells GG2]
    set handle [open [file join $root cells GG2 GG2.sp]]
    set text [read $handle]
    close $handle
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "gg2_case $name: '$old' not found in GG2.sp"
        }
        set text [string map [list $old $new] $text]
    }
    set handle [open [file join $cells GG2 GG2.sp] w]
    puts -nonewline $handle $text
    close $handle
    return $cells
}

# Build a GG2 case with the tests' template; returns {status output}
proc gg2_run {name edits} {
    global scratch template
    set cells [gg2_case $name $edits]
    return [synth GG2 [file join $scratch gg2_out $name] cells $cells template $template]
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
        lassign [synth $cell $out cells [file join $scratch netlist_cells] template $template] status output
        list $status [regexp "$cell\\.sp:$line: " $output] [glob -nocomplain -directory $out *]
    } -result {1 1 {}}
}

# Every bad .cell case stops the synthesiser at its line, with GG2's netlist
foreach path [lsort [glob -directory [file join $root tests cases cell] bad_*.cell]] {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    gets $handle first
    close $handle
    regexp {^# expect (\d+) (.+)$} $first -> line text
    set name [file rootname [file tail $path]]
    test synth-cell-$name "$name stops the run at line $line" -body {
        set cells [file join $scratch cell_cells $name]
        file delete -force $cells
        file mkdir [file join $cells GG2]
        file copy [file join $root cells GG2 GG2.sp] [file join $cells GG2]
        file copy $path [file join $cells GG2 GG2.cell]
        set out [file join $scratch cell_out $name]
        lassign [synth GG2 $out cells $cells template $template] status output
        list $status [regexp "GG2\\.cell:$line: " $output] [expr {[string first $text $output] >= 0}] \
            [glob -nocomplain -directory $out *]
    } -result {1 1 1 {}}
}

# Good netlist cases build clean
foreach {name pins} {
    ng_number {A input Y output VDD power VSS ground}
    three_devices {A input B input Y output VDD power VSS ground}
} {
    set cell [string toupper $name]
    test synth-netlist-$name "$cell builds with no DRC error" -body {
        set netlist [file join $root tests cases netlist $name.sp]
        case_cell [file join $scratch netlist_cells] $cell $netlist "" $pins
        set out [file join $scratch netlist_out $cell]
        lassign [synth $cell $out cells [file join $scratch netlist_cells] template $template] status output
        if {$status} {
            error [failure $output]
        }
        magic_drc [file join $out mag $cell.mag]
    } -result {}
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

# Cases at the kit's limits are GG2 copies written under build/tmp as the tests
# run, because their widths come from the kit's rules and change with them
set grid [place::get grid]
set nmos_wide [format %.3f [place::get nmos_max]]
set pmos_wide [format %.3f [place::get pmos_max]]
set nmos_past [format %.3f [expr {[place::get nmos_max] + $grid}]]
set pmos_past [format %.3f [expr {[place::get pmos_max] + $grid}]]
set least [format %.3f [expr {[place::get contact] + 2 * [place::get enclose]}]]
set below [format %.3f [expr {[place::get contact] + 2 * [place::get enclose] - $grid}]]
set xmn1 "XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u"
set xmn2 "XMN2 Y B n1 VSS sg13_lv_nmos w=0.74u"
set xmp2 "XMP2 Y B p1 VDD sg13_lv_pmos w=1.12u"

# One edit of a GG2 device line: the line up to its width, and the line with a new width in um
proc resized {text width} {
    regsub {w=\S+$} $text "w=${width}u" new
    return [list $text $new]
}

# Heights of the NMOS gates and the x of the tallest, and the NMOS pads' bottoms
proc nmos_row {magfile} {
    set gates [lsort -real -index 0 [rects $magfile nmos]]
    set heights [lmap gate $gates {format %.3f [expr {[lindex $gate 3] - [lindex $gate 1]}]}]
    set tallest [lindex $gates [lsearch -exact $heights [lindex [lsort -real $heights] end]]]
    set pads {}
    foreach pad [rects $magfile polycont] {
        if {[lindex $pad 1] < [place::get nwell_y]} {
            lappend pads [format %.3f [lindex $pad 1]]
        }
    }
    return [list $heights [lindex $tallest 0] [lindex $tallest 3] [lsort -unique $pads]]
}

test synth-widest-both-orders {the NMOS pads clear the wider device whichever column it takes} -body {
    set result {}
    set columns {}
    foreach {name narrow} [list xmn2_narrow $xmn2 xmn1_narrow $xmn1] {
        lassign [gg2_run $name [resized $narrow 0.5]] status output
        if {$status} {
            error [failure $output]
        }
        lassign [nmos_row [file join $scratch gg2_out $name mag GG2.mag]] heights x top pads
        lappend columns $x
        lappend result [lsort -real $heights] \
            [expr {$pads eq [list [format %.3f [expr {$top + [place::get pad_offset]}]]]}]
    }
    lappend result [expr {[lindex $columns 0] != [lindex $columns 1]}]
} -result {{0.500 0.740} 1 {0.500 0.740} 1 1}

test synth-width-at-largest {an inverter at the largest NMOS and PMOS widths builds with no DRC error} -body {
    set cells [file join $scratch largest_cells]
    file delete -force $cells
    file mkdir [file join $cells INV_X1]
    file copy [file join $root cells INV_X1 INV_X1.cell] [file join $cells INV_X1]
    set handle [open [file join $root cells INV_X1 INV_X1.sp]]
    set text [read $handle]
    close $handle
    set handle [open [file join $cells INV_X1 INV_X1.sp] w]
    puts -nonewline $handle [string map [list w=0.74u w=${nmos_wide}u w=1.12u w=${pmos_wide}u] $text]
    close $handle
    set out [file join $scratch largest_out]
    lassign [synth INV_X1 $out cells $cells template $template] status output
    if {$status} {
        error [failure $output]
    }
    set mag [file join $out mag INV_X1.mag]
    set gates [concat [rects $mag nmos] [rects $mag pmos]]
    list [lsort -real [lmap gate $gates {format %.3f [expr {[lindex $gate 3] - [lindex $gate 1]}]}]] \
        [magic_drc $mag]
} -result [list [list $nmos_wide $pmos_wide] {}]

test synth-gg2-width-at-largest {GG2 at the largest NMOS and PMOS widths builds with no DRC error} -body {
    set xmp1 "XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u"
    set edits [concat [resized $xmn1 $nmos_wide] [resized $xmn2 $nmos_wide] \
        [resized $xmp1 $pmos_wide] [resized $xmp2 $pmos_wide]]
    lassign [gg2_run gg2_largest $edits] status output
    if {$status} {
        error [failure $output]
    }
    magic_drc [file join $scratch gg2_out gg2_largest mag GG2.mag]
} -result {}

test synth-nmos-width-past {an NMOS one grid step past the largest width stops at its line} -body {
    lassign [gg2_run nmos_past [resized $xmn1 $nmos_past]] status output
    list $status [regexp {NMOS width} $output] [regexp {GG2\.sp:6:.*XMN1} $output]
} -result {1 1 1}

test synth-pmos-width-past {a PMOS one grid step past the largest width stops at its line} -body {
    lassign [gg2_run pmos_past [resized $xmp2 $pmos_past]] status output
    list $status [regexp {PMOS width} $output] [regexp {GG2\.sp:4:.*XMP2} $output]
} -result {1 1 1}

test synth-contact-at-least {an NMOS just wide enough for a contact builds with no DRC error} -body {
    lassign [gg2_run contact_least [resized $xmn1 $least]] status output
    if {$status} {
        error [failure $output]
    }
    magic_drc [file join $scratch gg2_out contact_least mag GG2.mag]
} -result {}

test synth-contact-below {an NMOS one grid step too narrow for a contact stops the run} -body {
    lassign [gg2_run contact_below [resized $xmn1 $below]] status output
    list $status [regexp "device XMN1: w = $below um cannot hold a contact" $output]
} -result {1 1}

test synth-body-tie {an NMOS body on VDD stops the run at its line} -body {
    lassign [gg2_run body [list "XMN1 n1 A VSS VSS" "XMN1 n1 A VSS VDD"]] status output
    list $status [regexp {GG2\.sp:6: device XMN1: body VDD, the template ties it to VSS} $output]
} -result {1 1}

test synth-subckt-name {a subcircuit named other than its cell stops the run at the .subckt line} -body {
    lassign [gg2_run subckt_name {".subckt GG2" ".subckt GG3" ".ends GG2" ".ends GG3"}] status output
    list $status [regexp {GG2\.sp:2: subcircuit GG3, expected GG2} $output]
} -result {1 1}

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
    list $fingers [expr {[llength [rects $mag nmos]] + [llength [rects $mag pmos]]}]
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

set case_cells [file join $root tests cases synth]

# Case cells: nets that must cross, unequal finger counts, copies and a majority gate
foreach {cell expected} {CHAIN 0 CHAIN_NG 0 MAJ3 0 NAND3_WIDE 0 INV4_WIDE 0 CHAIN7 0} {
    test synth-case-$cell "$cell places and routes" -body {
        lassign [built $cell $case_cells] status output magfile
        if {$status} {
            puts [lindex [split [string trim $output] "\n"] end]
        }
        list $status [file exists $magfile]
    } -result {0 1}
}

# Copies: DUO has two, one inverter each
test synth-copies-duo {DUO builds with its copies in slices, DRC clean in Magic} -body {
    set out [file join $scratch duo]
    lassign [synth DUO $out cells $case_cells separation 2.0] status output
    if {$status} {
        error [failure $output]
    }
    list [regexp {DUO has 2 copies} $output] [magic_drc [file join $out mag DUO.mag]]
} -result {1 {}}

# Separation, shared islands and unguarded pairs of a built DUO, by the spacing check
proc duo_spacing {name} {
    global root scratch case_cells
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set folder [file join $scratch $name spacing]
    file mkdir [file join $folder cells DUO] [file join $folder gds]
    file copy -force [file join $case_cells DUO DUO.groups] [file join $folder cells DUO]
    file copy -force [file join $scratch $name gds DUO.gds] [file join $folder gds]
    set output [exec $::env(PYTHON_EXE) [file join $root checks spacing spacing.py] \
        --cells [file join $folder cells] --gds [file join $folder gds] 2>@1]
    set figures {}
    foreach figure {DUO_min_sep_um shared_islands unguarded_pairs} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            error "spacing check printed no $figure:\n$output"
        }
        lappend figures $value
    }
    puts "DUO ($name): $figures"
    return $figures
}

test synth-copies-duo-spacing {the spacing check finds DUO's copies the separation apart} -body {
    lassign [duo_spacing duo] separation shared unguarded
    list [expr {$separation >= 2.0}] $shared $unguarded
} -result {1 0 0}

test synth-copies-wider {a wider separation moves DUO's copies apart} -body {
    set out [file join $scratch duo_wide]
    lassign [synth DUO $out cells $case_cells separation 3.0] status output
    if {$status} {
        error [failure $output]
    }
    lassign [duo_spacing duo_wide] separation shared unguarded
    list [expr {$separation >= 3.0}] [expr {$separation < 3.0 + [place::get m2pitch]}] $shared $unguarded
} -result {1 1 0 0}

# Devices of a layout as Magic extracts them: drain, gate, source, body and model
proc extracted {magfile} {
    global kit_magic kit scratch
    set folder [file dirname $magfile]
    set cell [file rootname [file tail $magfile]]
    set script [file join $scratch extract_$cell.tcl]
    set handle [open $script w]
    puts $handle "load $cell\nextract all\next2spice lvs\next2spice\nquit -noprompt"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile [file join $kit_magic $kit.magicrc] $script 2>@1} output]
    cd $here
    set path [file join $folder $cell.spice]
    if {$status || ![file readable $path]} {
        error "extraction of $cell failed: [lindex [split [string trim $output] "\n"] end]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text "\n"] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) } $line -> d g s b model]} {
            lappend devices [list {*}[lsort [list $d $s]] $g $b $model]
        }
    }
    return [lsort $devices]
}

# PAIR: two copies joined by Y1 and Y2, which cross between the slices
test synth-copies-pair {PAIR joins its copies, clean in Magic's DRC and extraction} -body {
    set out [file join $scratch pair]
    lassign [synth PAIR $out cells $case_cells separation 2.0] status output
    if {$status} {
        error [failure $output]
    }
    set magfile [file join $out mag PAIR.mag]
    set expected [lsort {
        {VDD Y1 Y2 VDD sg13_lv_pmos} {VSS Y1 Y2 VSS sg13_lv_nmos}
        {VDD Y2 Y1 VDD sg13_lv_pmos} {VSS Y2 Y1 VSS sg13_lv_nmos}
    }]
    list [magic_drc $magfile] [expr {[extracted $magfile] eq $expected}]
} -result {{} 1}

# VOTE: an input inverter in no copy feeds both copies, from a slice of its own
test synth-copies-rest {devices in no copy get a slice of their own, clean in Magic's DRC and extraction} -body {
    set out [file join $scratch vote]
    lassign [synth VOTE $out cells $case_cells separation 2.0] status output
    if {$status} {
        error [failure $output]
    }
    set magfile [file join $out mag VOTE.mag]
    set expected [lsort {
        {AN VDD A VDD sg13_lv_pmos} {AN VSS A VSS sg13_lv_nmos}
        {VDD Y1 AN VDD sg13_lv_pmos} {VSS Y1 AN VSS sg13_lv_nmos}
        {VDD Y2 AN VDD sg13_lv_pmos} {VSS Y2 AN VSS sg13_lv_nmos}
    }]
    list [regexp {VOTE has 2 copies} $output] [regexp {VOTE devices in no copy placement} $output] \
        [magic_drc $magfile] [expr {[extracted $magfile] eq $expected}]
} -result {1 1 {} 1}

test synth-copies-no-separation {a cell with groups and no separation stops} -body {
    lassign [synth DUO [file join $scratch duo_none] cells $case_cells] status output
    list $status [regexp {POLYGUARD_SEPARATION is not set} $output] \
        [glob -nocomplain -directory [file join $scratch duo_none] *]
} -result {1 1 {}}

test synth-copies-core {a core cell with groups stops} -body {
    set cells [file join $scratch duo_core]
    file mkdir [file join $cells DUO]
    foreach name {DUO.sp DUO.groups} {
        file copy -force [file join $case_cells DUO $name] [file join $cells DUO]
    }
    set handle [open [file join $case_cells DUO DUO.cell]]
    set text [read $handle]
    close $handle
    set handle [open [file join $cells DUO DUO.cell] w]
    puts -nonewline $handle [string map {"policy    hardened" "policy    core"} $text]
    close $handle
    lassign [synth DUO [file join $scratch duo_core_out] cells $cells separation 2.0] status output
    list $status [regexp {its policy must be hardened} $output]
} -result {1 1}

# Make runs in a copy of the project's build inputs, so that a stopped recipe
# never removes the library's own TILAT views
set make_copy [file join $scratch make]
file mkdir [file join $make_copy cells] [file join $make_copy signoff]
foreach path {Makefile synth template cells/TILAT signoff/pending} {
    file copy [file join $root $path] [file join $make_copy $path]
}

# Make reads the separation from the limits file's row separation_TILAT
foreach {name expected} {packed 2.5 commented 2.5 no_min {} no_row {}} {
    test synth-make-separation-$name "Make reads the separation of $name.toml" -body {
        set limits [file join $root tests cases limits $name.toml]
        set output [exec make -C $make_copy --no-print-directory -n build/mag/TILAT.mag LIMITS=$limits]
        regexp {separation="([^"]*)"} $output -> value
        set value
    } -result $expected
}

test synth-make-separation-missing {a cell with groups and no separation row stops in Make} -body {
    set limits [file join $root tests cases limits no_row.toml]
    set status [catch {exec make -C $make_copy --no-print-directory build/mag/TILAT.mag LIMITS=$limits 2>@1} output]
    list $status [regexp {needs a row separation_TILAT with a min} $output] \
        [file exists [file join $make_copy build mag TILAT.mag]]
} -result {1 1 0}

test synth-cell-TILAT {TILAT places and routes, its copies joined on Metal3} -body {
    lassign [synth TILAT [file join $scratch tilat] separation 2.0] status output
    if {$status} {
        puts [lindex [split [string trim $output] "\n"] end]
    }
    set magfile [file join $scratch tilat mag TILAT.mag]
    list $status [file exists $magfile] [expr {$status == 0 && [llength [rects $magfile metal3]] > 0}]
} -result {0 1 1}

# An order that keeps sharing wiring gives way to the next: TGATE's first order
# does not route
test synth-order-fallback {a cell whose first order cannot route builds from a later one} -body {
    lassign [built TGATE $case_cells] status output magfile
    list $status [regexp {TGATE order of score \S+ at \S+ um: (iteration count \d+ reached|no fewer conflicts in \d+ iterations|the same conflicts in \d+ iterations)} $output] \
        [regexp {TGATE routed in \d+ iterations} $output] [file exists $magfile]
} -result {0 1 1 1}

# Cells that need crossings, sized like the kit's _1 cells: each is built and
# run through Magic's DRC; a cell that fails is a listed miss
set family {NAND2 NOR2 AOI21 OAI21 MUX2 XOR2 DLATCH}
set family_clean 0
foreach cell $family {
    test synth-family-$cell "$cell builds clean in Magic's DRC" -body {
        lassign [built $cell $case_cells] status output magfile
        if {$status} {
            error [failure $output]
        }
        set result [magic_drc $magfile]
        if {$result eq {}} {
            incr family_clean
        }
        set result
    } -result {}
}
puts "synth.test: $family_clean of [llength $family] cells that need crossings build clean"

file delete -force $scratch
cleanupTests
