# Pin access tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

source [file join tests pins.tcl]

set cases [file join tests cases pins]
set built [lsort [glob -nocomplain -directory [file join build mag] *.mag]]

# Check one case and describe each of its signal pins
proc outcome {name} {
    return [lmap result [pins::check [file join $::cases $name]] {pins::describe $result}]
}

# Kit numbers that the hand-drawn cases assume
test kit-numbers {landing, M1.b, pitches and Metal2 offset from the kit} -body {
    set kit [pins::load_kit]
    lmap key {landing space metal1_pitch metal2_pitch metal2_offset lambda_nm} {dict get $kit $key}
} -result {{0.21 0.29} 0.18 0.42 0.48 0.24 10}

test kit-metal1-types {contacts that carry Metal1 in the kit's Magic types} -body {
    set types [dict get [pins::load_kit] types]
    lmap type {metal1 ndiffc pdiffc polycont psubdiffcont nsubdiffcont via1} {
        expr {$type in $types ? $type : "missing $type"}
    }
} -result {metal1 ndiffc pdiffc polycont psubdiffcont nsubdiffcont via1}

# Built cells
# Cells with a plan:build row in the pending list are left out of the library
proc unbuilt {} {
    set handle [open signoff/pending]
    set text [read $handle]
    close $handle
    return [lmap {- cell} [regexp -all -inline -line {^plan:build:(\w+)\s} $text] {set cell}]
}

test built-present {build/mag holds every cell that has a netlist in cells/ and no plan:build row} -body {
    set left [unbuilt]
    if {[llength $left]} {
        puts "left out of the library by the pending list: [join $left {, }]"
    }
    set expected [lsort [lmap netlist [glob -nocomplain cells/*/*.sp] {
        set cell [file rootname [file tail $netlist]]
        expr {$cell in $left ? [continue] : $cell}
    }]]
    set found [lmap path $built {file rootname [file tail $path]}]
    list [expr {[llength $found] > 0}] [lmap cell $expected {expr {$cell in $found ? [continue] : $cell}}]
} -result {1 {}}

foreach path $built {
    set cell [file rootname [file tail $path]]
    test built-$cell "every signal pin of $cell has a Via1 landing" -body {
        set failed {}
        set lines {}
        foreach result [pins::check $path] {
            lappend lines [pins::describe $result]
            if {![dict get $result found]} {
                lappend failed "[dict get $result name]: [dict get $result reason]"
            }
        }
        puts "$cell: [expr {[llength $lines] ? [join $lines {, }] : {no signal pins}}]"
        set failed
    } -result {}
}

# Bar width and centring
test case-bar-exact {a bar exactly the landing wide on a track} -body {
    outcome bar_exact.mag
} -result {{A landing 0.720 0.840}}

test case-bar-narrow {the same bar one grid step narrower} -body {
    outcome bar_narrow.mag
} -match glob -result {{A none: no 0.21 x 0.29 um landing fits inside its Metal1 *}}

test case-bar-off-track {the bar one grid step off the track} -body {
    outcome bar_off_track.mag
} -match glob -result {{A none: no 0.21 x 0.29 um landing fits inside its Metal1 *}}

# Space to other metal
test case-space-x-exact {other metal exactly M1.b beside the landing} -body {
    outcome space_x_exact.mag
} -result {{A landing 0.720 0.840}}

test case-space-x-close {other metal one grid step inside M1.b beside the landing} -body {
    outcome space_x_close.mag
} -match glob -result {{A none: landings fit at 2 crossings, but each is closer than M1.b 0.18 um * (nearest 0.175 um at x 0.720 y 0.840)}}

test case-space-y-exact {other metal exactly M1.b past the landing's end} -body {
    outcome space_y_exact.mag
} -result {{A landing 0.720 0.840}}

test case-space-y-close {other metal one grid step inside M1.b past the landing's end} -body {
    outcome space_y_close.mag
} -match glob -result {{A none: landings fit at 1 crossings, * (nearest 0.175 um at x 0.720 y 0.840)}}

test case-corner-clear {other metal off a corner, just outside M1.b measured on the diagonal} -body {
    outcome corner_clear.mag
} -result {{A landing 0.720 0.840}}

test case-corner-close {other metal off a corner, one grid step closer} -body {
    outcome corner_close.mag
} -match glob -result {{A none: * (nearest 0.177 um at x 0.720 y 0.840)}}

# Metal joined from several rectangles
test case-joined {a landing that spans two rectangles of the pin} -body {
    outcome joined.mag
} -result {{A landing 0.720 0.840}}

test case-contact {a landing that spans metal1 and a polycont} -body {
    outcome contact.mag
} -result {{A landing 0.720 0.840}}

test case-short {a pin joined to a supply port fails} -body {
    outcome short.mag
} -result {{A none: its Metal1 also carries port VDD}}

# Files the checker must refuse
test case-missing-file {a missing file is an error} -body {
    outcome nofile.mag
} -returnCodes error -match glob -result {*nofile.mag: not found or not readable}

test case-garbled {a rect line with three numbers is an error} -body {
    outcome garbled.mag
} -returnCodes error -match glob -result {*garbled.mag line 6: rect not read: rect 123 100 165}

test case-no-magscale {a file without magscale is an error} -body {
    outcome no_magscale.mag
} -returnCodes error -match glob -result {*no_magscale.mag: no magscale line}

test case-cut-short {a file without its end line is an error} -body {
    outcome cut_short.mag
} -returnCodes error -match glob -result {*cut_short.mag: no << end >> line*}

test case-no-metal {a signal label with no Metal1 under it is an error} -body {
    outcome no_metal.mag
} -returnCodes error -match glob -result {*no_metal.mag: signal port A has no Metal1 under its label}

cleanupTests
