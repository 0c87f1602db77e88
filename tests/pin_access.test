# Pin-access tests

package require tcltest
namespace import ::tcltest::*

set started [clock milliseconds]
set root [pwd]
source [file join $root tests pin_access floorplan.tcl]
set cases [file join tests cases pin_access]
set scratch [file join build tmp pin_access_test]
set built [file join build lef]
set site_lef [file join $built polyguard_site.lef]
file delete -force $scratch
file mkdir $scratch

# Stop a run that hangs. The router is held by its iteration count, so this limit
# only guards against a stuck process, and reaching it fails the test.
set time_limit 120

# Read the kit numbers that the cases are drawn to
set settings [floorplan::template]
set tech [floorplan::tech [floorplan::tech_path $settings]]
set metal1 [lindex [dict get $tech order] 0]
set metal2 [lindex [dict get $tech order] 1]
set grid [dict get $tech grid]
set spacing [tcl::mathfunc::min {*}[dict get $tech layers $metal1 spacing]]
set pitch2 [dict get $tech layers $metal2 pitch]
set offset2 [dict get $settings metal2_offset]

# Find the smallest Metal1 landing of the vias from Metal1 to Metal2, narrow side first
proc smallest_landing {} {
    global tech metal1 metal2
    set best {}
    dict for {name rects} [dict get $tech vias] {
        if {![dict exists $rects $metal1] || ![dict exists $rects $metal2]} {
            continue
        }
        foreach rect [dict get $rects $metal1] {
            lassign $rect x1 y1 x2 y2
            set sides [lsort -real [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
            if {$best eq "" || [tcl::mathop::* {*}$sides] < [tcl::mathop::* {*}$best]} {
                set best $sides
            }
        }
    }
    if {$best eq ""} {
        error "no via from $metal1 to $metal2 in the technology LEF"
    }
    return $best
}
set landing [lindex [smallest_landing] 0]

# Measure a case cell: pin width, distance of its centre from the nearest Metal2 track,
# and the Metal1 gaps to the OBS on its left and right
proc case_geometry {path} {
    global metal1 pitch2 offset2
    set macro [lindex [dict values [dict get [floorplan::library $path] macros]] 0]
    set pins {}
    dict for {name pin} [dict get $macro pins] {
        if {![floorplan::is_supply $pin]} {
            lappend pins $pin
        }
    }
    if {[llength $pins] != 1 || [llength [dict get [lindex $pins 0] rects]] != 1} {
        error "$path: expected one signal pin of one rectangle"
    }
    lassign [lindex [dict get [lindex $pins 0] rects] 0] layer x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set track [expr {$offset2 + round(($centre - $offset2) / $pitch2) * $pitch2}]
    set left ""
    set right ""
    foreach rect [dict get $macro obs] {
        lassign $rect obs_layer ox1 oy1 ox2 oy2
        if {$obs_layer ne $metal1 || $oy2 <= $y1 || $oy1 >= $y2} {
            continue
        }
        if {$ox2 <= $x1 && ($left eq "" || $x1 - $ox2 < $left)} {
            set left [expr {$x1 - $ox2}]
        }
        if {$ox1 >= $x2 && ($right eq "" || $ox1 - $x2 < $right)} {
            set right [expr {$ox1 - $x2}]
        }
    }
    return [format "%.4f %.4f %s %s" [expr {$x2 - $x1}] [expr {abs($centre - $track)}] \
        [format %.4f $left] [format %.4f $right]]
}

# Reduce a finished run to "pass" or the reason it failed
proc outcome {folder status} {
    set log [file join $folder route.log]
    if {![file exists $log]} {
        return "no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    # Name the pins without an access point by cell, since DRT names only the first
    # such pin of each instance
    set missing {}
    foreach {- pin cell} [regexp -all -inline {No access point for [^/\s]+/(\S+) \(([^)\s]+)\)} $text] {
        lappend missing "$cell $pin"
    }
    if {[llength $missing]} {
        return "DRT-0073 no access point: [join [lsort -unique $missing] {, }]"
    }
    set errors [regexp -all -inline -line {^.*\[ERROR [A-Z]+-\d+\].*$} $text]
    if {$status ne "0"} {
        set crash [regexp -inline -line {^Signal \d+ received.*$} $text]
        return [string trim "openroad $status [lindex $errors 0] [lindex $crash 0]"]
    }
    if {[llength $errors]} {
        return "openroad: [lindex $errors 0]"
    }

    # Take the count three ways and accept it only when all agree
    if {![regexp {pin_access: \d+ instances, (\d+) violations} $text -> final]} {
        return "no result line in $log"
    }
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        return "no violation count in $log"
    }
    set logged [lindex $counts end]
    set report [file join $folder drc.rpt]
    if {![file exists $report]} {
        return "no DRC report $report"
    }
    set handle [open $report]
    set types [regexp -all -inline -line {^violation type: (.*)$} [read $handle]]
    close $handle
    set reported [expr {[llength $types] / 2}]
    if {$reported != $logged || $reported != $final} {
        return "violation counts disagree: report $reported, log $logged, router $final"
    }
    if {$reported > 0} {
        set names {}
        foreach {- type} $types {
            lappend names [string trim $type]
        }
        return "$reported violations after detailed routing ([join [lsort -unique $names] {, }]) in $report"
    }
    return pass
}

# Write the floorplan and route it in a scratch folder of its own
proc route {name lefs {tap ""}} {
    global scratch time_limit
    set folder [file join $scratch $name]
    puts "pin_access: $name: writing the floorplan"
    flush stdout
    if {[catch {floorplan::write $folder $lefs $tap} summary]} {
        puts "pin_access: $name: floorplan: $summary"
        return "floorplan: $summary"
    }
    puts "pin_access: $name: $summary"
    puts "pin_access: $name: routing in $folder"
    flush stdout

    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status 0
    if {[catch {exec timeout --kill-after=10 $time_limit openroad -exit -no_init route.tcl > route.log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [expr {[lindex $code 2] == 124 ? "timed out after $time_limit s" : "exit [lindex $code 2]"}]
            }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default { set status $message }
        }
    }
    cd $here

    set result [outcome $folder $status]
    puts "pin_access: $name: $result ([format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s)"
    return $result
}

# Write a log and report as a run would, for the parser tests
proc fake_run {name log {report ""}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open [file join $folder route.log] w]
    puts -nonewline $handle $log
    close $handle
    if {$report ne ""} {
        set handle [open [file join $folder drc.rpt] w]
        puts -nonewline $handle $report
        close $handle
    }
    return $folder
}

test pin-access-case-landing {landing.lef: the pin is the landing wide, on a track, with OBS at M1.b} -body {
    case_geometry [file join $cases landing.lef]
} -result [format "%.4f %.4f %.4f %.4f" $landing 0 $spacing $spacing]

# Keep the OBS at M1.b from the narrow pin itself. Left at M1.b from a landing centred
# on the track, it lets DRT reach the pin with a landing that overhangs it by one grid
# step, and the case passes.
test pin-access-case-narrow {landing_narrow.lef: the pin is one grid step narrower, with OBS at M1.b} -body {
    case_geometry [file join $cases landing_narrow.lef]
} -result [format "%.4f %.4f %.4f %.4f" [expr {$landing - $grid}] [expr {$grid / 2}] $spacing $spacing]

test pin-access-landing {a pin exactly the landing wide is reached} -body {
    route landing [list $site_lef [file join $cases landing.lef]]
} -result pass

test pin-access-landing-narrow {a pin one grid step narrower than the landing has no access point} -body {
    route landing_narrow [list $site_lef [file join $cases landing_narrow.lef]]
} -result {DRT-0073 no access point: LANDING_NARROW A}

test pin-access-edge-pin {a short left after detailed routing fails} -body {
    route edge_pin [list $site_lef [file join $cases edge_pin.lef]]
} -match regexp -result {^[1-9][0-9]* violations after detailed routing \(Short\)}

test pin-access-no-cells {a LEF list without row cells fails} -body {
    route no_cells [list $site_lef]
} -result "floorplan: no CORE cell on site polyguard_site in $site_lef"

test pin-access-time-out {a run that reaches the wall-clock limit fails} -body {
    set saved $time_limit
    set time_limit 0.01
    set result [route time_out [list $site_lef [file join $cases landing.lef]]]
    set time_limit $saved
    set result
} -match glob -result {openroad timed out after 0.01 s*}

test pin-access-no-report {a clean log without its DRC report fails} -body {
    outcome [fake_run no_report "Number of violations = 0.\npin_access: 4 instances, 0 violations\n"] 0
} -match glob -result {no DRC report *}

test pin-access-cut-log {a log without the result line fails} -body {
    outcome [fake_run cut_log "Number of violations = 0.\n"] 0
} -match glob -result {no result line *}

test pin-access-counts-disagree {a report that disagrees with the log fails} -body {
    set report "violation type: Short\n\tsrcs: net:a net:b\n"
    outcome [fake_run disagree "Number of violations = 0.\npin_access: 4 instances, 0 violations\n" $report] 0
} -result {violation counts disagree: report 1, log 0, router 0}

test pin-access-cells {every signal pin of every built row cell is reached} -body {
    set lefs [lsort [glob -nocomplain -directory $built *.lef]]
    if {[llength [lsearch -all -inline -not -exact $lefs $site_lef]] == 0} {
        error "no cell LEF in $built; run make library first"
    }
    route cells $lefs TAP
} -result pass

puts "pin_access.test: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
cleanupTests
