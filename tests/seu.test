# Strike bench tests

package require tcltest
namespace import ::tcltest::*

set started [clock milliseconds]
set root [pwd]
set cases [file join $root tests cases seu]
set scratch [file join $root build test seu]
file delete -force $scratch
file mkdir $scratch

source [file join $root benches strike.tcl]

# Start ngspice on one thread with the kit's compact models, at tt
set env(SPICE_USERINIT_DIR) [kit::spiceinit [file join $scratch init]]
set header [kit::header signoff/polyguard.limits.toml tt [file join $scratch header.spice]]

# Search settings of tilat_qcrit
set bound 3000e-15
set low 1e-15
set ratio 1.05

# Add a test-only cell: one node on 1 pF, struck from the supply when it stores 0
dict set strike::cells CAPNODE {data {} open {} close {} supply VDD ground VSS nodes {N 1}}

proc read_case {name} {
    return [strike::read_file [file join $::cases $name]]
}

# Run a bench script, the project's or a patched copy: exit status and output
proc bench {name script args} {
    puts "seu.test: $name: [file tail $script] $args"
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    puts "seu.test: $name: exit $status after [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    foreach line [split $output \n] {
        puts "    $line"
    }
    return [list $status $output]
}

# Copy benches/ into a case folder and apply a deliberate test bug
proc patched {name patch} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::root benches] $folder
    exec patch -p1 -s --no-backup-if-mismatch -d $folder -i [file join $::cases $patch]
    return [file join $folder benches]
}

# Strikes of 300 fC by a bench script at tt on a netlist
proc strikes {name script netlist} {
    bench $name $script --corner tt --netlist $netlist --dir [file join $::scratch $name run]
}

# The value printed as 'name = number', or none
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

# Answer {flipped upset} for each asked {key charge} from thresholds key -> {flip upset};
# a key without thresholds gets no answer
proc fake {thresholds asks} {
    set answers {}
    foreach ask $asks {
        lassign $ask key charge
        if {[dict exists $thresholds $key]} {
            lassign [dict get $thresholds $key] flip upset
            dict set answers $key [list [expr {$charge >= $flip}] [expr {$charge >= $upset}]]
        }
    }
    return $answers
}

# As fake, but silent on one key below the bound
proc fake_silent {thresholds silent asks} {
    set answers [fake $thresholds $asks]
    foreach ask $asks {
        lassign $ask key charge
        if {$key eq $silent && $charge < $::bound} {
            dict unset answers $key
        }
    }
    return $answers
}

# Search one key with thresholds in fC
proc search {flip upset} {
    set thresholds [dict create {Q1 0} [list [expr {$flip * 1e-15}] [expr {$upset * 1e-15}]]]
    set found [strike::qcrit [list fake $thresholds] [list {Q1 0}] $::bound $::low $::ratio]
    set values [dict get $found {Q1 0}]
    puts "seu.test: thresholds $flip and $upset fC: qflip [format %.2f [expr {[dict get $values qflip] * 1e15}]] fC,\
        qupset [format %.2f [expr {[dict get $values qupset] * 1e15}]] fC, qupset_found [dict get $values qupset_found]"
    return $values
}

# Whether a charge lies at or above a threshold and within the search's ratio of it
proc within {charge threshold} {
    expr {$charge >= $threshold && $charge < $threshold * $::ratio}
}

# Values of one TILAT run storing 1 with every node on its rail, changed where asked
proc settled {changes} {
    set values [dict create charge_1 300e-15 peak_1 0.2]
    foreach j {1 2 3} {
        dict set values before_1_$j 1.2
        dict set values after_1_$j 1.2
    }
    foreach j {4 5 6} {
        dict set values before_1_$j 0.0
        dict set values after_1_$j 0.0
    }
    return [dict merge $values $changes]
}

proc outcome {node changes} {
    set runs [list [dict create node $node state 1 charge 300e-15]]
    lindex [strike::outcomes TILAT $runs [settled $changes] 1.2] 0
}

# Injection by hand

# A charge Q into C alone steps the node by Q/C; 1e15 ohm takes 1000 s to bleed it off
test seu-hand-step {300 fC into 1 pF steps its node by 0.3 V, and the integral gives back 300 fC} -body {
    set strike::crossings {flip back}
    set folder [file join $scratch hand]
    file mkdir $folder
    set runs [list [dict create node N state 0 charge 300e-15]]
    set vdd [strike::deck [read_case capnode.sp] CAPNODE $header $runs [file join $folder hand.sp]]
    set values [strike::simulate [file join $folder hand.sp] [file join $folder hand.log]]
    set step [expr {[dict get $values after_1_1] - [dict get $values before_1_1]}]
    set charge [dict get $values charge_1]
    puts "seu.test: hand: N from [dict get $values before_1_1] V to [dict get $values after_1_1] V,\
        charge [format %.4g [expr {$charge * 1e15}]] fC"
    set result [lindex [strike::outcomes CAPNODE $runs $values $vdd] 0]
    list [expr {abs($step - 0.3) <= 0.02 * 0.3}] [expr {abs($charge - 300e-15) <= 0.01 * 300e-15}] \
        [dict get $result flipped]
} -result {1 1 0}

test seu-hand-qflip {1 pF flips past VDD/2 at C VDD/2 and leaves the 10 % band at 0.1 C VDD, each within 5 %} -body {
    set strike::crossings {flip back}
    set test [list strike::oracle [read_case capnode.sp] CAPNODE $header [file join $scratch hand-qflip]]
    set vdd [strike::header_vdd $header]
    set flip [lindex [dict get [strike::bisect [list strike::pick $test 0] {{N 0} {1e-15 3000e-15 0}} $ratio] {N 0}] 1]
    set upset [lindex [dict get [strike::bisect [list strike::pick $test 1] {{N 0} {1e-15 3000e-15 0}} $ratio] {N 0}] 1]
    puts "seu.test: hand-qflip: qflip [format %.1f [expr {$flip * 1e15}]] fC, band left at [format %.1f [expr {$upset * 1e15}]] fC"
    list [within $flip [expr {1e-12 * $vdd / 2}]] [within $upset [expr {1e-12 * $vdd * $strike::band}]]
} -result {1 1}

test seu-search-upset-below-flip {an upset below the flip's lower end fails and says where} -body {
    search 500 300
} -returnCodes error -match glob -result {Q1 0: already at the lower end of the flip search, where the struck node did not cross VDD/2, * fC}

# Benches on the TILAT schematic

test seu-swapped-sense {a source that pulls each node toward its own rail leaves all 12 strikes unflipped} -body {
    set copy [patched swapped swapped_sense.patch]
    lassign [strikes swapped [file join $copy tilat_strike.tcl] cells/TILAT/TILAT.sp] status output
    list $status [figure $output unflipped]
} -result {0 12}

# The copy runs to the end and reports the missing charge
test seu-no-source {DR-4: with the source removed, all 12 strikes are unflipped and 100 % of the charge is missing} -body {
    set copy [patched no_source no_source.patch]
    lassign [strikes no_source [file join $copy tilat_strike.tcl] cells/TILAT/TILAT.sp] status output
    list $status [figure $output unrecovered] [figure $output unflipped] [figure $output charge_error_pct]
} -result {0 0 12 100.0000}

test seu-kit-latch {the kit's sg13g2_dlhq_1 at tt: every 300 fC strike at qint and qint_b flips it for good} -body {
    lassign [bench kit-latch benches/tilat_strike.tcl --cell sg13g2_dlhq_1 --corner tt --dir [file join $scratch kit-latch]] status output
    list $status [figure $output unrecovered] [figure $output unflipped]
} -result {0 4 0}

test seu-tilat-tt {the bench on the TILAT schematic at tt: every strike flips its node and recovers} -body {
    lassign [strikes tilat_tt benches/tilat_strike.tcl cells/TILAT/TILAT.sp] status output
    set error [figure $output charge_error_pct]
    list $status [llength [regexp -all -inline -line {^strike } $output]] [figure $output unrecovered] \
        [figure $output unflipped] [expr {[string is double -strict $error] && $error < 1}]
} -result {0 12 0 0 1}

# Search with a fake test command

test seu-search-past-bound {an upset threshold just past the bound gives qupset = bound, not found} -body {
    set values [search 200 [expr {3000 * 1.001}]]
    list [expr {[dict get $values qupset] == $bound}] [dict get $values qupset_found] \
        [within [dict get $values qflip] 200e-15] [dict get $values qflip_found]
} -result {1 0 1 1}

test seu-search-at-bound {an upset threshold exactly at the bound is found} -body {
    set values [search 200 3000]
    list [expr {[dict get $values qupset] == $bound}] [dict get $values qupset_found]
} -result {1 1}

test seu-search-within {an upset threshold of 500 fC is found within 5 %} -body {
    set values [search 200 500]
    list [within [dict get $values qupset] 500e-15] [dict get $values qupset_found] \
        [within [dict get $values qflip] 200e-15] [dict get $values qflip_found]
} -result {1 1 1 1}

# Q1 has the lower flip threshold and nQ1 the lower upset threshold, so each order puts
# one least first and the other last
test seu-search-least {the least qflip and qupset over two keys, in both orders} -body {
    set thresholds [dict create {Q1 0} {200e-15 900e-15} {nQ1 1} {400e-15 600e-15}]
    set picked {}
    foreach keys {{{Q1 0} {nQ1 1}} {{nQ1 1} {Q1 0}}} {
        set found [strike::qcrit [list fake $thresholds] $keys $bound $low $ratio]
        set least [strike::least $found]
        puts "seu.test: order $keys: least qflip [format %.2f [expr {[dict get $least qflip] * 1e15}]] fC,\
            qupset [format %.2f [expr {[dict get $least qupset] * 1e15}]] fC"
        lappend picked [list \
            [expr {[dict get $least qflip] == [dict get $found {Q1 0} qflip]}] \
            [expr {[dict get $least qupset] == [dict get $found {nQ1 1} qupset]}] \
            [within [dict get $least qflip] 200e-15] [within [dict get $least qupset] 600e-15] \
            [dict get $least qupset_found]]
    }
    return $picked
} -result {{1 1 1 1 2} {1 1 1 1 2}}

test seu-search-flip-at-low {a flip at the lowest charge leaves the search undecided} -body {
    search 0.5 500
} -returnCodes error -result {Q1 0: already at the lowest charge of the search, 1 fC}

test seu-search-no-answer {a key without an answer at the bound fails} -body {
    set thresholds [dict create {Q1 0} {200e-15 500e-15}]
    strike::qcrit [list fake $thresholds] {{Q1 0} {nQ1 1}} $bound $low $ratio
} -returnCodes error -result {the search got no answer for nQ1 1}

test seu-search-no-answer-below {a key answered at the bound and not below fails} -body {
    set thresholds [dict create {Q1 0} {200e-15 500e-15} {nQ1 1} {300e-15 700e-15}]
    strike::qcrit [list fake_silent $thresholds {nQ1 1}] {{Q1 0} {nQ1 1}} $bound $low $ratio
} -returnCodes error -result {the search got no answer for nQ1 1}

# Picks

test seu-tally {the worst charge error and the counts, results in both orders} -body {
    set results [list \
        {node Q1 state 0 flipped 1 recovered 1 error_pct 0.2} \
        {node nQ2 state 1 flipped 0 recovered 0 error_pct 0.8} \
        {node Q3 state 1 flipped 0 recovered 1 error_pct 0.5}]
    list [strike::tally $results] [strike::tally [lreverse $results]]
} -result {{unrecovered 1 unflipped 2 charge_error_pct 0.8} {unrecovered 1 unflipped 2 charge_error_pct 0.8}}

# Limits of the outcomes, VDD 1.2 V

# The band is 10 % of VDD, 0.12 V: 0.099 and 0.101 of VDD fall either side of it
test seu-band-inside {storage nodes 0.099 VDD off their rails at the end have recovered} -body {
    list [dict get [outcome Q1 [list after_1_1 [expr {1.2 - 0.099 * 1.2}]]] recovered] \
        [dict get [outcome Q1 [list after_1_4 [expr {0.099 * 1.2}]]] recovered]
} -result {1 1}

test seu-band-outside {storage nodes 0.101 VDD off their rails at the end have not recovered} -body {
    set high [outcome Q1 [list after_1_1 [expr {1.2 - 0.101 * 1.2}]]]
    set low [outcome Q1 [list after_1_4 [expr {0.101 * 1.2}]]]
    list [dict get $high recovered] [dict get $high wrong] [dict get $low recovered] [dict get $low wrong]
} -result {0 Q1 0 nQ1}

# Q1 stores 1 and is pulled down; nQ1 stores 0 and is pulled up
test seu-flip-edge {a struck node just past VDD/2 has flipped, one just short of it has not} -body {
    list \
        [dict get [outcome Q1 {peak_1 0.5988}] flipped] [dict get [outcome Q1 {peak_1 0.6012}] flipped] \
        [dict get [outcome nQ1 {peak_1 0.6012}] flipped] [dict get [outcome nQ1 {peak_1 0.5988}] flipped]
} -result {1 0 1 0}

test seu-off-rail-before {a node off its rail before the strike fails} -body {
    outcome Q1 {before_1_3 1.02}
} -returnCodes error -result {TILAT did not hold state 1 before the strike: Q3 at 1.020 V}

# Missing or garbled inputs

test seu-no-net {a netlist without the struck net fails naming it} -body {
    lassign [strikes no_net benches/tilat_strike.tcl [file join $cases tilat_no_nq1.sp]] status output
    list $status [string match "*tilat_strike: no net nQ1 in subcircuit TILAT*" $output] [figure $output unflipped]
} -result {1 1 none}

test seu-no-netlist {a missing netlist file fails naming it} -body {
    set missing [file join $scratch missing TILAT.sp]
    lassign [strikes no_netlist benches/tilat_strike.tcl $missing] status output
    list $status [string match "*tilat_strike: cannot read $missing*" $output] [figure $output unflipped]
} -result {1 1 none}

test seu-no-vdd {a header without .param vdd fails} -body {
    set env(SIGNOFF_HEADER) [file join $cases no_vdd.spice]
    lassign [bench no_vdd benches/tilat_strike.tcl --netlist cells/TILAT/TILAT.sp \
        --dir [file join $scratch no_vdd run]] status output
    list $status [string match "*tilat_strike: $env(SIGNOFF_HEADER) sets no .param vdd*" $output] \
        [figure $output unflipped]
} -cleanup {
    unset -nocomplain env(SIGNOFF_HEADER)
} -result {1 1 none}

test seu-no-bench {a config without the bench entry fails} -body {
    set config [file join $cases no_bench.toml]
    lassign [bench no_bench benches/tilat_strike.tcl --corner tt --netlist cells/TILAT/TILAT.sp \
        --config $config --dir [file join $scratch no_bench run]] status output
    list $status [string match "*tilat_strike: no \\\[\\\[bench\\\]\\\] tilat_strike in $config*" $output] \
        [figure $output unflipped]
} -result {1 1 none}

test seu-unknown-cell {a cell without a strike description fails} -body {
    lassign [bench unknown_cell benches/tilat_strike.tcl --cell nokit_latch --corner tt \
        --netlist cells/TILAT/TILAT.sp --dir [file join $scratch unknown_cell run]] status output
    list $status [string match "*tilat_strike: no strike description for cell nokit_latch*" $output] \
        [figure $output unflipped]
} -result {1 1 none}

test seu-missing-measure {a values dict without an after-strike measure fails} -body {
    set values [settled {}]
    dict unset values after_1_4
    strike::outcomes TILAT [list [dict create node Q1 state 1 charge 300e-15]] $values 1.2
} -returnCodes error -result {ngspice gave no after_1_4}

# flip_1 fails first and is allowed; after_1_1 fails after it and is not
test seu-failed-measure {a failed measure outside the crossings fails, a failed crossing does not} -body {
    set strike::crossings {flip back}
    set folder [file join $scratch failed_measures]
    file mkdir $folder
    set deck [file join $folder failed_measures.sp]
    file copy [file join $cases failed_measures.sp] $deck
    catch {strike::simulate $deck [file join $folder failed_measures.log]} message
    puts "seu.test: failed_measures: $message"
    list [string match "ngspice: the measure after_1_1 failed, see *" $message] \
        [string match "*flip_1*" $message]
} -result {1 0}

test seu-ngspice-error {an ngspice error stops tilat_qcrit with no least charge} -body {
    lassign [strikes nomodel benches/tilat_qcrit.tcl [file join $cases tilat_nomodel.sp]] status output
    list $status [string match "*tilat_qcrit: ngspice failed on *" $output] [figure $output qupset_min_fc]
} -result {1 1 none}

# Sign-off entries

test seu-may-fail {both benches may fail their crossing measures, and setup reads them} -body {
    set strike::crossings {}
    strike::setup tilat_qcrit [list --corner tt --netlist cells/TILAT/TILAT.sp --dir [file join $scratch setup]]
    list [strike::may_fail signoff/polyguard.toml tilat_strike] [strike::may_fail signoff/polyguard.toml tilat_qcrit] \
        $strike::crossings
} -result {{flip back} {flip back} {flip back}}

# Keep the case folders when a test failed
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
} else {
    puts "seu.test: case folders kept in [file join build test seu]"
}
puts "seu.test: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
cleanupTests
