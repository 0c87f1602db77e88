# View writer tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
namespace eval write {}
source [file join $root synth write.tcl]
set cases [file join $root tests cases write]
set scratch [file join $root build tmp write_test]
file delete -force $scratch
file mkdir $scratch

# Run obstruct_upper on a copy of a case; returns {count text}
proc obstructed {name} {
    global cases scratch
    set path [file join $scratch $name]
    file copy -force [file join $cases $name] $path
    set count [write::obstruct_upper $path]
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [list $count $text]
}

# Layers of a LEF section, PIN A's port or OBS
proc section_layers {text section} {
    if {$section eq "pin"} {
        regexp {PORT(.*?)\n    END} $text -> body
    } else {
        regexp {\n  OBS(.*?)\n  END} $text -> body
    }
    return [regexp -all -inline {LAYER \S+} $body]
}

test write-obstruct-port-metal2 {a port's Metal2 moves into OBS and its Metal1 stays} -body {
    lassign [obstructed port_metal2.lef] count text
    list [section_layers $text pin] [section_layers $text obs]
} -result {{{LAYER Metal1}} {{LAYER Metal2} {LAYER Metal1}}}

test write-obstruct-no-obs {a cell with no OBS section gets one} -body {
    lassign [obstructed port_metal2_no_obs.lef] count text
    list [section_layers $text pin] [section_layers $text obs] [regexp {OBS.*END\s+T\s+END LIBRARY} $text]
} -result {{{LAYER Metal1}} {{LAYER Metal2}} 1}

test write-obstruct-metal1-only {a LEF with Metal1 pins only is left as it was} -body {
    set copy [file join $scratch metal1.lef]
    set source [file join $cases port_metal2.lef]
    set handle [open $source]
    set text [string map [list "      LAYER Metal2 ;\n        RECT 0.000 0.600 0.200 1.500 ;\n" ""] [read $handle]]
    close $handle
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    list [write::obstruct_upper $copy] [expr {[read [set handle [open $copy]]] eq $text}] [close $handle]
} -result {0 1 {}}

test write-obstruct-no-end {a cut LEF whose Metal2 has nowhere to go is an error} -body {
    obstructed port_metal2_no_end.lef
} -returnCodes error -match glob -result {*: no END of the macro}

test write-obstruct-missing {a LEF that is not there is an error} -body {
    write::obstruct_upper [file join $scratch absent.lef]
} -returnCodes error -match glob -result {couldn't open*}

file delete -force $scratch
cleanupTests
