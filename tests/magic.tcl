# Magic runs for the tests

source [file join $root synth rules.tcl]
set kit ihp-sg13g2
set kit_magic [file join $::env(PDK_ROOT) $kit libs.tech magic]

# Run the synthesiser on one cell; returns {status output}
proc synth {cell out args} {
    global root kit kit_magic
    set options [dict merge [dict create rc [file join $kit_magic $kit.magicrc] kit $kit cells cells \
        template [file join $root template polyguard.tmpl] synth [file join $root synth]] $args]
    set env_saved [array get ::env]
    set ::env(POLYGUARD_CELL) $cell
    set ::env(POLYGUARD_KIT) [dict get $options kit]
    set ::env(POLYGUARD_OUT) $out
    set ::env(POLYGUARD_CELLS) [dict get $options cells]
    set ::env(POLYGUARD_TEMPLATE) [dict get $options template]
    if {[dict exists $options separation]} {
        set ::env(POLYGUARD_SEPARATION) [dict get $options separation]
    }
    set status [catch {exec magic -dnull -noconsole -rcfile [dict get $options rc] \
        [file join [dict get $options synth] polyguard.tcl] 2>@1} output]
    array unset ::env POLYGUARD_*
    array set ::env $env_saved
    return [list $status $output]
}

# The error line of a synthesiser run, or its last line
proc failure {output} {
    set lines [regexp -all -inline -line {^polyguard: ERROR: .*$} $output]
    if {[llength $lines] == 0} {
        return [lindex [split [string trim $output] "\n"] end]
    }
    return [lindex $lines end]
}

# Build a cell once for every test of a file that reads it, into the file's
# scratch folder; returns {status output magfile}
set builds [dict create]
proc built {cell cells} {
    global builds scratch
    set key [list $cell $cells]
    if {![dict exists $builds $key]} {
        set out [file join $scratch once [dict size $builds]]
        set started [clock milliseconds]
        lassign [synth $cell $out cells $cells] status output
        set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
        puts "[file tail [info script]]: $cell synthesised in $seconds s"
        dict set builds $key [list $status $output [file join $out mag $cell.mag]]
    }
    return [dict get $builds $key]
}

# Copy the kit's Magic files and change rule values: RULE OLD NEW, repeated
proc edited_kit {folder args} {
    global kit_magic
    if {[llength $args] % 3} {
        error "edited_kit: give RULE OLD NEW triples"
    }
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
    foreach {rule old new} $args {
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
    }
    set handle [open $drc w]
    puts -nonewline $handle $text
    close $handle
    return [file join $folder ihp-sg13g2.magicrc]
}

# Replace one exact text in a file of an edited kit
proc edit_kit_file {folder name old new} {
    set path [file join $folder $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "$old not found in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
}

# Rectangles of one layer in a saved .mag, in um
proc rects {magfile layer} {
    global kit_magic kit
    rules::load_tech [file join $kit_magic $kit.tech]
    set handle [open $magfile]
    set text [read $handle]
    close $handle
    if {![regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        error "$magfile: no magscale"
    }
    set unit [expr {$rules::lambda_nm * $numerator / double($denominator) / 1000.0}]
    set result {}
    set section ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend result [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    return $result
}

# Bounding box of a layer in a saved .mag, in um
proc extent {magfile layer} {
    set boxes [rects $magfile $layer]
    if {[llength $boxes] == 0} {
        error "$magfile: no $layer"
    }
    set result {}
    foreach index {0 1 2 3} pick {min min max max} {
        lappend result [tcl::mathfunc::$pick {*}[lmap box $boxes {lindex $box $index}]]
    }
    return $result
}

# Least space between two of the boxes, Euclidean at corners
proc least_space {boxes} {
    set least ""
    for {set i 0} {$i < [llength $boxes]} {incr i} {
        lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
            lassign [lindex $boxes $j] bx1 by1 bx2 by2
            set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
            set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
            set space [expr {hypot($dx, $dy)}]
            if {$least eq "" || $space < $least} {
                set least $space
            }
        }
    }
    if {$least eq ""} {
        error "least_space: fewer than two boxes"
    }
    return $least
}

# Least y of a layer in a saved .mag, in um
proc lowest {magfile layer} {
    set boxes [rects $magfile $layer]
    if {[llength $boxes] == 0} {
        error "$magfile: no $layer"
    }
    return [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
}

# Magic's DRC of a saved cell with the deck of an rc file: a dict of
# message and error count, empty when clean
proc magic_drc {magfile {rc ""}} {
    global root kit kit_magic
    if {$rc eq ""} {
        set rc [file join $kit_magic $kit.magicrc]
    }
    if {![file readable $magfile]} {
        error "magic_drc: $magfile not found"
    }
    set env_saved [array get ::env]
    set ::env(POLYGUARD_MAG) [file normalize $magfile]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $root tests magic_drc.tcl] 2>@1} output]
    array unset ::env POLYGUARD_MAG
    array set ::env $env_saved
    set counts [dict create]
    set total ""
    foreach line [split $output "\n"] {
        if {[regexp {^drc: (\d+) (.*)$} $line -> count why]} {
            dict incr counts $why $count
        } elseif {[regexp {^drc total (\d+)$} $line -> total]} {
            break
        }
    }
    if {$status || $total eq ""} {
        error "magic_drc: Magic's DRC of $magfile did not finish: [lindex [split [string trim $output] "\n"] end]"
    }
    set sum 0
    dict for {why count} $counts {
        incr sum $count
    }
    if {$sum != $total} {
        error "magic_drc: $magfile: $sum errors listed, $total counted"
    }
    return $counts
}
