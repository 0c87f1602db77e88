# Netlist reader tests

package require tcltest
namespace import ::tcltest::*

set root [pwd]
foreach part {rules template netlist place} {
    source [file join $root synth $part.tcl]
}
set cases [file join $root tests cases netlist]
set min_length 0.13
set grid 0.005

# Largest length of the tests' template copy, and the kit's cell height
set max_length 4.0
set kit ihp-sg13g2
rules::load_tech [file join $env(PDK_ROOT) $kit libs.tech magic $kit.tech]
template::load [file join $root template polyguard.tmpl]
place::make_frame [file join $env(PDK_ROOT) $kit [template::get tech_lef]]
set cell_height [place::get height]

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

test netlist-length-at-largest {l exactly at the largest length is accepted} -body {
    set netlist [netlist::read [file join $cases length_at_limit.sp] $min_length {} 0.13]
    dict get [device $netlist XMN] l
} -result 0.13

test netlist-width-at-height {a finger exactly as wide as the cell is high passes the reader} -body {
    set netlist [netlist::read [file join $cases length_at_limit.sp] $min_length {} {} 1.12]
    dict get [device $netlist XMP] w
} -result 1.12

test netlist-width-past-height {a finger wider than the cell is high is refused} -body {
    netlist::read [file join $cases length_at_limit.sp] $min_length {} {} 1.115
} -returnCodes error -match glob -result "*length_at_limit.sp:3: XMP: w=1.12u gives 1.12 um per finger,*"

test netlist-ng-number {ng written as a SPICE number equal to a whole number is read} -body {
    set netlist [netlist::read [file join $cases ng_number.sp] $min_length]
    lmap name {XMN1 XMP1 XMN2 XMP2} {dict get [device $netlist $name] ng}
} -result {1 1 2 2}

test netlist-three-devices {GG2 without XMP2 is a legal netlist} -body {
    set netlist [netlist::read [file join $cases three_devices.sp] $min_length]
    list [llength [dict get $netlist devices]] [dict get $netlist line]
} -result {3 2}

test netlist-device-file {each device keeps its file and line} -body {
    set device [device [netlist::read [file join $cases good.sp] $min_length] XMN1]
    list [file tail [dict get $device file]] [dict get $device line]
} -result {good.sp 7}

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

test netlist-bad-largest {a largest length that is not a number fails} -body {
    netlist::read [file join $cases good.sp] $min_length {} max_gate_length
} -returnCodes error -match glob -result "*largest length 'max_gate_length' is not a positive number"

test netlist-good-grid {sizes in any notation that sit on the grid pass} -body {
    set netlist [netlist::read [file join $cases good.sp] $min_length {} {} {} $grid]
    lmap device [dict get $netlist devices] {list [dict get $device w] [dict get $device l]}
} -result {{1.12 0.13} {1.12 0.13} {0.74 0.13} {0.74 0.13}}

test netlist-bad-grid {a grid that is not a number fails} -body {
    netlist::read [file join $cases good.sp] $min_length {} {} {} grid
} -returnCodes error -match glob -result "*grid 'grid' is not a positive number"

# Each bad case names its line and its fault
foreach path [lsort [glob -directory $cases bad_*.sp]] {
    lassign [expectation $path] line text
    set name [file rootname [file tail $path]]
    test netlist-$name "$name fails at line $line" -body {
        catch {netlist::read $path $min_length {} $max_length $cell_height $grid} message
        list [string match "$path:$line: *" $message] [string match "*$text*" $message] $message
    } -match glob -result [list 1 1 *]
}

cleanupTests
