# TILAT strikes of 300 fC

source [file join [file dirname [info script]] strike.tcl]

set charge 300e-15

if {[catch {
    set settings [strike::setup tilat_strike $argv]
    set cell [dict get $settings cell]
    set nodes [dict get [strike::cell $cell] nodes]

    # Strike every storage node in both stored states, all in one session
    set runs {}
    foreach state {0 1} {
        foreach {node sense} $nodes {
            lappend runs [dict create node $node state $state charge $charge]
        }
    }
    puts "tilat_strike: [llength $runs] strikes of [expr {$charge * 1e15}] fC on $cell"
    set start [clock milliseconds]
    set results [strike::run [dict get $settings text] $cell [dict get $settings header] $runs [dict get $settings dir] strike]
    puts [format "tilat_strike: ngspice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
} message]} {
    puts stderr "tilat_strike: $message"
    exit 1
}

# Print each strike, then the counts
foreach result $results {
    puts [strike::describe $result]
}
set figures [strike::tally $results]
puts "unrecovered = [dict get $figures unrecovered]"
puts "unflipped = [dict get $figures unflipped]"
puts "charge_error_pct = [format %.4f [dict get $figures charge_error_pct]]"
