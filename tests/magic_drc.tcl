# Magic DRC of one saved cell

# Print each rule's error count and the total
if {[catch {
    set mag $::env(POLYGUARD_MAG)
    cd [file dirname $mag]
    load [file rootname [file tail $mag]]
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    foreach {why boxes} [drc listall why] {
        puts "drc: [llength $boxes] $why"
        incr total [llength $boxes]
    }
    puts "drc total $total"
} message]} {
    puts "magic_drc: $message"
    exit 1
}
exit 0
