# TILAT write bench at ss

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root cells TILAT TILAT.sp]
set inverter [file join $root cells INV_X1 INV_X1.sp]
set work [file join $root build bench]
set deck [file join $work tilat_write.sp]
set log [file join $work tilat_write.log]

# Set the corner and the guard-gate widths swept beside the netlist's own
set vdd 1.08
set temp 125
set sweep {0.45 0.60}

# Set the bars in percent of VDD
set contention_bar 25.0
set band 10.0
set drift_bar 1.0

proc fail {message} {
    puts stderr "tilat_write: ERROR: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc volts {percent} {
    global vdd
    return [format %.4f [expr {$vdd * $percent / 100.0}]]
}

proc percent {value} {
    global vdd
    return [expr {100.0 * $value / $vdd}]
}

# Check the kit and the tools
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
set osdi [file join $kit libs.tech ngspice osdi]
set stdcells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach path [list $models [file join $osdi psp103.osdi] $stdcells $netlist $inverter] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}

# Copy the TILAT subcircuit with all twelve guard-gate devices at one width
proc guard_copy {text width tag} {
    if {![regexp {(?w)^\.subckt TILAT .*?^\.ends TILAT\s*$} $text body]} {
        fail "no .subckt TILAT in the netlist"
    }
    set lines {}
    set changed 0
    foreach line [split $body \n] {
        if {[regexp {^XM[NP]G\d[AB]\s} $line]} {
            regsub {\mw=\S+} $line "w=${width}u" line
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 12} {
        fail "expected 12 guard-gate devices in the netlist, found $changed"
    }
    set copy [join $lines \n]
    regsub {^\.subckt TILAT } $copy ".subckt TILAT_$tag " copy
    regsub {\.ends TILAT\s*$} $copy ".ends TILAT_$tag" copy
    return $copy
}

# Wire one latch with an INV_X1 on each D, CLKN from CLK through INV_X1 and an INV_X1 on each Q
proc harness {prefix cell data clocks} {
    set lines [list "* $prefix: $cell"]
    set ports {}
    foreach copy {1 2 3} clock $clocks {
        lappend lines "xd${copy}_$prefix $data ${prefix}_d$copy vdd 0 INV_X1"
        lappend lines "xckn${copy}_$prefix $clock ${prefix}_ckn$copy vdd 0 INV_X1"
        lappend lines "xl${copy}_$prefix ${prefix}_q$copy ${prefix}_l$copy vdd 0 INV_X1"
        lappend ports ${prefix}_d$copy
    }
    foreach copy {1 2 3} clock $clocks {
        lappend ports $clock ${prefix}_ckn$copy
    }
    foreach copy {1 2 3} {
        lappend ports ${prefix}_q$copy
    }
    lappend lines "x$prefix [join $ports] vdd 0 $cell"
    return [join $lines \n]
}

# Measure from CLK rising to each storage node entering the band of its new rail
proc write_measures {prefix} {
    global band
    set middle [volts 50]
    set high [volts [expr {100 - $band}]]
    set low [volts $band]
    set lines {}
    foreach copy {1 2 3} {
        set q v(${prefix}_q$copy)
        set nq v(x$prefix.nq$copy)
        lappend lines "meas tran ${prefix}_w1_q$copy trig v(ck) val=$middle rise=1 targ $q val=$high rise=1 td=1.5n"
        lappend lines "meas tran ${prefix}_w1_nq$copy trig v(ck) val=$middle rise=1 targ $nq val=$low fall=1 td=1.5n"
        lappend lines "meas tran ${prefix}_w0_q$copy trig v(ck) val=$middle rise=2 targ $q val=$low fall=1 td=4.5n"
        lappend lines "meas tran ${prefix}_w0_nq$copy trig v(ck) val=$middle rise=2 targ $nq val=$high rise=1 td=4.5n"
    }
    return $lines
}

# Sample the stored value before each lone write of copy 1, then copy 1 at its end and 1 ns earlier
proc contention_measures {prefix} {
    set lines {}
    foreach copy {1 2 3} {
        lappend lines "meas tran ${prefix}_old0_q$copy find v(${prefix}_q$copy) at=1.9n"
        lappend lines "meas tran ${prefix}_old1_q$copy find v(${prefix}_q$copy) at=6.4n"
    }
    foreach {name node time} {hi q1 3.9n hi_early q1 2.9n nhi nq1 3.9n lo q1 8.4n lo_early q1 7.4n nlo nq1 8.4n} {
        set probe [expr {$node eq "q1" ? "v(${prefix}_q1)" : "v(x$prefix.nq1)"}]
        lappend lines "meas tran ${prefix}_$name find $probe at=$time"
    }
    return $lines
}

# Build the cells under test
set text [read_text $netlist]
set tags [list net]
set cells [list TILAT]
set copies {}
foreach width $sweep {
    set tag gg[string map {. p} $width]
    lappend tags $tag
    lappend cells TILAT_$tag
    append copies [guard_copy $text $width $tag] \n
}

# Write the deck
file mkdir $work
set measures {}
set handle [open $deck w]
puts $handle "* TILAT write at ss, $vdd V, $temp C"
puts $handle ".lib $models mos_ss"
puts $handle ".include $netlist"
puts $handle ".include $inverter"
puts $handle ".include $stdcells"
puts $handle $copies
puts $handle ".temp $temp"
puts $handle "vdd vdd 0 $vdd"
puts $handle ""
puts $handle "* each data source feeds INV_X1 drivers, so it carries D inverted"
puts $handle "vdw dnw 0 pwl(0 $vdd 1.5n $vdd 1.6n 0 4.5n 0 4.6n $vdd)"
puts $handle "vdc dnc 0 pwl(0 $vdd 1.5n $vdd 1.6n 0 6.0n 0 6.1n $vdd)"
puts $handle "vck ck 0 pwl(0 $vdd 1.0n $vdd 1.1n 0 2.0n 0 2.1n $vdd 4.0n $vdd 4.1n 0 5.0n 0 5.1n $vdd 7.0n $vdd 7.1n 0)"
puts $handle "vck1 ck1 0 pwl(0 $vdd 1.0n $vdd 1.1n 0 2.0n 0 2.1n $vdd 4.0n $vdd 4.1n 0 4.5n 0 4.6n $vdd 5.5n $vdd 5.6n 0 6.5n 0 6.6n $vdd)"
puts $handle "vck23 ck23 0 pwl(0 $vdd 1.0n $vdd 1.1n 0 4.5n 0 4.6n $vdd 5.5n $vdd 5.6n 0)"
puts $handle ""
foreach cell $cells tag $tags {
    puts $handle [harness w_$tag $cell dnw {ck ck ck}]
    puts $handle [harness c_$tag $cell dnc {ck1 ck23 ck23}]
    lappend measures {*}[write_measures w_$tag] {*}[contention_measures c_$tag]
}
puts $handle "* kit latch under the same drive, clock and load"
puts $handle "xd_ref dnw ref_d vdd 0 INV_X1"
puts $handle "xref ref_q ref_d ck vdd 0 sg13g2_dlhq_1"
puts $handle "xl_ref ref_q ref_l vdd 0 INV_X1"
lappend measures "meas tran ref_w1 trig v(ck) val=[volts 50] rise=1 targ v(ref_q) val=[volts [expr {100 - $band}]] rise=1 td=1.5n"
lappend measures "meas tran ref_w0 trig v(ck) val=[volts 50] rise=2 targ v(ref_q) val=[volts $band] fall=1 td=4.5n"
puts $handle ""
puts $handle ".control"
puts $handle "pre_osdi [file join $osdi psp103.osdi]"
puts $handle "pre_osdi [file join $osdi psp103_nqs.osdi]"
puts $handle "set num_threads=1"
puts $handle "tran 10p 8.5n"
puts $handle [join $measures \n]
puts $handle "quit"
puts $handle ".endc"
puts $handle ".end"
close $handle
puts "tilat_write: wrote build/bench/tilat_write.sp, [llength $cells] cells, [llength $measures] measures"

# Run ngspice once
puts "tilat_write: running ngspice at ss, $vdd V, $temp C"
set start [clock milliseconds]
set status [catch {exec ngspice -b $deck 2>@1} output]
set handle [open $log w]
puts $handle $output
close $handle
puts [format "tilat_write: ngspice finished in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
if {$status} {
    fail "ngspice failed, see build/bench/tilat_write.log"
}

# Read the measures
set values [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
        dict set values $name $value
    }
}
set missing {}
foreach measure $measures {
    set name [lindex $measure 2]
    if {![dict exists $values $name] && ![string match w_gg* $name]} {
        lappend missing $name
    }
}
if {[llength $missing]} {
    fail "measures missing from the ngspice output: [join $missing {, }]"
}

# Reduce each cell to its figures
proc slowest {prefix direction} {
    global values
    set times {}
    foreach node {q1 q2 q3 nq1 nq2 nq3} {
        if {![dict exists $values ${prefix}_${direction}_$node]} {
            return ""
        }
        lappend times [dict get $values ${prefix}_${direction}_$node]
    }
    return [expr {1e12 * [tcl::mathfunc::max {*}$times]}]
}
set figures [dict create]
foreach tag $tags {
    set label [expr {$tag eq "net" ? "" : "${tag}_"}]
    foreach direction {1 0} {
        set time [slowest w_$tag w$direction]
        if {$time eq ""} {
            puts "tilat_write: TILAT_$tag never finished its write of $direction"
        } else {
            dict set figures ${label}write${direction}_ps $time
        }
    }

    # Trust the lone writes only if all three copies held the old value before them
    set prefix c_$tag
    set stored 1
    foreach copy {1 2 3} {
        if {[percent [dict get $values ${prefix}_old0_q$copy]] > $band
            || [percent [dict get $values ${prefix}_old1_q$copy]] < 100 - $band} {
            set stored 0
        }
    }
    if {!$stored} {
        if {$tag eq "net"} {
            fail "TILAT did not hold the old value before a lone write of copy 1"
        }
        puts "tilat_write: TILAT_$tag did not hold the old value before a lone write of copy 1"
        continue
    }
    dict set figures ${label}contention_write1_q_pct [percent [dict get $values ${prefix}_hi]]
    dict set figures ${label}contention_write0_q_pct [percent [dict get $values ${prefix}_lo]]
    dict set figures ${label}contention_write1_nq_pct [percent [dict get $values ${prefix}_nhi]]
    dict set figures ${label}contention_write0_nq_pct [percent [dict get $values ${prefix}_nlo]]
    dict set figures ${label}contention_drift_pct [expr {max(
        abs([percent [dict get $values ${prefix}_hi]] - [percent [dict get $values ${prefix}_hi_early]]),
        abs([percent [dict get $values ${prefix}_lo]] - [percent [dict get $values ${prefix}_lo_early]]))}]
}
dict set figures dlhq_1_write1_ps [expr {1e12 * [dict get $values ref_w1]}]
dict set figures dlhq_1_write0_ps [expr {1e12 * [dict get $values ref_w0]}]

# Judge the netlist's sizes
set margins [dict create \
    contention_write1_margin_pct [expr {[dict get $figures contention_write1_q_pct] - (100 - $contention_bar)}] \
    contention_write0_margin_pct [expr {$contention_bar - [dict get $figures contention_write0_q_pct]}] \
    contention_nq_margin_pct [expr {$band - max([dict get $figures contention_write1_nq_pct],
        100 - [dict get $figures contention_write0_nq_pct])}] \
    contention_drift_margin_pct [expr {$drift_bar - [dict get $figures contention_drift_pct]}] \
    write1_margin_ps [expr {[dict get $figures dlhq_1_write1_ps] - [dict get $figures write1_ps]}] \
    write0_margin_ps [expr {[dict get $figures dlhq_1_write0_ps] - [dict get $figures write0_ps]}]]
set failures {}
dict for {name margin} $margins {
    if {$margin < 0} {
        lappend failures $name
    }
}

dict for {name value} [dict merge $figures $margins] {
    puts [format "%s = %.1f" $name $value]
}
if {[llength $failures]} {
    puts "FAIL tilat_write: negative [join $failures {, }]"
    exit 1
}
puts "PASS tilat_write: copy 1 alone within $contention_bar % of the new rail, all copies written no slower than sg13g2_dlhq_1"
