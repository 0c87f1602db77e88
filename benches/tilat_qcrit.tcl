# TILAT critical charges

source [file join [file dirname [info script]] strike.tcl]

# Search from 1 fC to the bound of 3 pC, on a log scale to 5 %
set bound 3000e-15
set low 1e-15
set ratio 1.05

if {[catch {
    set settings [strike::setup tilat_qcrit $argv]
    set cell [dict get $settings cell]
    set keys {}
    foreach state {0 1} {
        foreach {node sense} [dict get [strike::cell $cell] nodes] {
            lappend keys [list $node $state]
        }
    }
    puts "tilat_qcrit: [llength $keys] nodes and states of $cell, bound [expr {$bound * 1e15}] fC"
    set test [list strike::oracle [dict get $settings text] $cell [dict get $settings header] [dict get $settings dir]]
    set found [strike::qcrit $test $keys $bound $low $ratio]
} message]} {
    puts stderr "tilat_qcrit: $message"
    exit 1
}

# Print each node beside the 300 fC reference, then the least
foreach key $keys {
    lassign $key node state
    set values [dict get $found $key]
    set name [string tolower ${node}_$state]
    set qflip [expr {[dict get $values qflip] * 1e15}]
    set qupset [expr {[dict get $values qupset] * 1e15}]
    puts [format "%s stored %d: qflip %s fC, qupset %s fC (reference 300 fC)" $node $state \
        [expr {[dict get $values qflip_found] ? [format %.1f $qflip] : "above [format %.0f $qflip]"}] \
        [expr {[dict get $values qupset_found] ? [format %.1f $qupset] : "above [format %.0f $qupset]"}]]
    puts "qflip_${name}_fc = [format %.1f $qflip]"
    puts "qflip_found_$name = [dict get $values qflip_found]"
    puts "qupset_${name}_fc = [format %.1f $qupset]"
    puts "qupset_found_$name = [dict get $values qupset_found]"
}
set least [strike::least $found]
puts "qflip_min_fc = [format %.1f [expr {[dict get $least qflip] * 1e15}]]"
puts "qupset_min_fc = [format %.1f [expr {[dict get $least qupset] * 1e15}]]"
puts "qupset_found = [dict get $least qupset_found]"
