# Netlist reader tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
source [file join $root synth netlist.tcl]
set cases [file join $root tests cases netlist]
set min_length 0.13

# First line of a bad case: * expect LINE TEXT
proc expectation {path} {
    set handle [open $path]
    gets $handle first
    close $handle
    if {![regexp {^\* expect (\d+) (.+)$} $first -> line text]} {
        error "$path: no expect line"
    }
    return [list $line $text]
}

proc device {netlist name} {
    foreach device [dict get $netlist devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

test netlist-good-devices {a good netlist gives its ports and devices} -body {
    set netlist [netlist::read [file join $cases good.sp] $min_length]
    list [dict get $netlist name] [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get $netlist nets]
} -result {GOOD {A B Y VDD VSS} 4 {A B VDD VSS Y n1 p1}}

test netlist-good-continuation {a continued line and unit suffixes give the sizes} -body {
    set netlist [netlist::read [file join $cases good.sp] $min_length]
    set device [device $netlist XMP2]
    list [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
        [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device ng] \
        [dict get $device line]
} -result {Y B p1 VDD p 1.12 0.13 2 4}

test netlist-good-exponent {exponent notation and spaces around = are read} -body {
    set netlist [netlist::read [file join $cases good.sp] $min_length]
    list [dict get [device $netlist XMN1] w] [dict get [device $netlist XMN1] l] \
        [dict get [device $netlist XMN2] w] [dict get [device $netlist XMN2] type]
} -result {0.74 0.13 0.74 n}

test netlist-length-at-limit {l exactly at the minimum is accepted} -body {
    set netlist [netlist::read [file join $cases length_at_limit.sp] $min_length]
    dict get [device $netlist XMN] l
} -result 0.13

test netlist-tap-allowed {a port on no device is accepted when the caller allows it} -body {
    dict get [netlist::read [file join $cases tap.sp] $min_length {VDD VSS}] ports
} -result {VDD VSS}

test netlist-tap-refused {a port on no device fails when not allowed} -body {
    netlist::read [file join $cases tap.sp] $min_length
} -returnCodes error -match glob -result "*tap.sp:2: port VDD of TAPCASE is on no device"

test netlist-missing-file {a missing netlist fails} -body {
    netlist::read [file join $cases absent.sp] $min_length
} -returnCodes error -match glob -result "*absent.sp: netlist not found*"

test netlist-bad-minimum {a minimum length that is not a number fails} -body {
    netlist::read [file join $cases good.sp] Gat.a
} -returnCodes error -match glob -result "*is not a positive number"

# Each bad case names its line and its fault
foreach path [lsort [glob -directory $cases bad_*.sp]] {
    lassign [expectation $path] line text
    set name [file rootname [file tail $path]]
    test netlist-$name "$name fails at line $line" -body {
        catch {netlist::read $path $min_length} message
        list [string match "$path:$line: *" $message] [string match "*$text*" $message] $message
    } -match glob -result [list 1 1 *]
}

cleanupTests
