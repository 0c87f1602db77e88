# Charge injection for the SEU benches

source [file join [file dirname [info script]] kit.tcl]

namespace eval strike {
    # Pulse of the latch paper, section 3.1
    variable tau_a 200e-12
    variable tau_b 50e-12

    # A strike ends once its current has fallen to the floor; the latch then gets settle to restore
    variable floor 1e-6
    variable settle 1e-9

    # Write, close the clocks, turn D against the stored value, then strike
    variable slew 50e-12
    variable t_close 0.5e-9
    variable t_turn 1.0e-9
    variable t_strike 1.5e-9
    variable step 1e-12
    variable max_step 5e-12

    # A node has recovered within this fraction of VDD of its rail
    variable band 0.10

    # Cells that can be struck: pins by role, and each storage node with 1 where it holds
    # the written value and 0 where it holds its inverse
    variable cells {
        TILAT {
            data {D1 D2 D3} open {CLK1 CLK2 CLK3} close {CLKN1 CLKN2 CLKN3}
            supply VDD ground VSS
            nodes {Q1 1 Q2 1 Q3 1 nQ1 0 nQ2 0 nQ3 0}
        }
        sg13g2_dlhq_1 {
            data {D} open {GATE} close {}
            supply VDD ground VSS
            nodes {qint 1 qint_b 0}
        }
    }

    # Measures that may find nothing, the may_fail list of the bench: flip_K and back_K of
    # run K time the struck node's crossings of VDD/2, which need not occur
    variable crossings {}
    variable round 0
}

proc strike::fail {message} {
    return -code error -errorcode STRIKE $message
}

proc strike::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc strike::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        fail "no strike description for cell $name (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $name]
}

# Supply voltage from the header's .param vdd
proc strike::header_vdd {header} {
    set text [read_file $header]
    if {![regexp -line -nocase {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd]
        || ![string is double -strict $vdd] || $vdd <= 0} {
        fail "$header sets no .param vdd"
    }
    return $vdd
}

# Observation time after the strike: the pulse's tail down to the floor, then settle
proc strike::observe {charge} {
    variable tau_a
    variable tau_b
    variable floor
    variable settle
    set tail [expr {$tau_a * log($charge / (($tau_a - $tau_b) * $floor))}]
    return [expr {max($tail, 0.0) + $settle}]
}

# Ports and lines of one subcircuit, continuation lines joined
proc strike::subckt {text name} {
    regsub -all {\n[ \t]*\+} $text { } text
    set body {}
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || [string equal -nocase $word params:]} {
                        break
                    }
                    lappend ports $word
                }
                lappend body $line
            }
            continue
        }
        if {$first eq ".subckt"} {
            fail "subcircuit $name holds a nested .subckt"
        }
        lappend body $line
        if {$first eq ".ends"} {
            return [list $ports $body]
        }
    }
    fail [expr {$inside ? "subcircuit $name has no .ends" : "no subcircuit $name in the netlist"}]
}

# Net of the subcircuit spelled as in its text, or empty
proc strike::find_net {ports body net} {
    foreach port $ports {
        if {[string equal -nocase $port $net]} {
            return $port
        }
    }
    foreach line [lrange $body 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {[*.]*} [lindex $words 0]]} {
            continue
        }
        foreach word [lrange $words 1 end] {
            if {[string equal -nocase $word $net]} {
                return $word
            }
        }
    }
    return ""
}

# Copy of the subcircuit under a new name with the strike source on one net.
# The source pulls a node at 1 to ground, as an NMOS drain collects, and a node at 0 to
# the supply, as a PMOS drain collects; its current runs through a 0 V sense source.
proc strike::inject {text name copy net level charge start} {
    variable tau_a
    variable tau_b
    set description [cell $name]
    lassign [subckt $text $name] ports body
    set found [find_net $ports $body $net]
    if {$found eq ""} {
        fail "no net $net in subcircuit $name"
    }
    foreach role {supply ground} {
        if {[find_net $ports $body [dict get $description $role]] eq ""} {
            fail "no $role port [dict get $description $role] in subcircuit $name"
        }
    }
    set supply [dict get $description supply]
    set ground [dict get $description ground]

    set pulse "[format %.6g $charge] / ([format %g $tau_a] - [format %g $tau_b])\
        * (exp(-(time - [format %g $start]) / [format %g $tau_a]) - exp(-(time - [format %g $start]) / [format %g $tau_b]))"
    if {$level} {
        set source [list "vstrike $found strike_tap 0" "bstrike strike_tap $ground i = time > [format %g $start] ? $pulse : 0"]
    } else {
        set source [list "vstrike strike_tap $found 0" "bstrike $supply strike_tap i = time > [format %g $start] ? $pulse : 0"]
    }

    set lines [lrange $body 0 end-1]
    lset lines 0 [regsub -nocase "^(\\s*\\.subckt\\s+)\\S+" [lindex $lines 0] "\\1$copy"]
    lappend lines "* strike of [format %.4g [expr {$charge * 1e15}]] fC at $net" {*}$source ".ends $copy"
    return [list $ports [join $lines \n]]
}

# Deck with one struck copy per run. Each run is a dict of node, state and charge (C).
proc strike::deck {text name header runs path} {
    variable slew
    variable t_close
    variable t_turn
    variable t_strike
    variable step
    variable max_step
    set description [cell $name]
    set vdd [header_vdd $header]
    set half [format %.6g [expr {$vdd / 2.0}]]
    if {[llength $runs] == 0} {
        fail "no runs for the deck"
    }

    set lines [list "* strikes on $name" ".include \"$header\"" ""]
    set measures {}
    set end 0.0
    set k 0
    foreach run $runs {
        incr k
        set node [dict get $run node]
        set state [dict get $run state]
        set charge [dict get $run charge]
        set nodes [dict get $description nodes]
        if {![dict exists $nodes $node]} {
            fail "$node is no storage node of $name"
        }
        set level [expr {[dict get $nodes $node] ? $state : !$state}]
        lassign [inject $text $name ${name}_strike$k $node $level $charge $t_strike] ports copy
        lappend lines $copy

        # Connect each pin by its role
        set connections {}
        foreach port $ports {
            set pin ""
            foreach role {data open close supply ground} net [list d$state open close vdd 0] {
                foreach member [dict get $description $role] {
                    if {[string equal -nocase $member $port]} {
                        set pin $net
                    }
                }
            }
            if {$pin eq ""} {
                set pin [string tolower ${port}_$k]
            }
            lappend connections $pin
        }
        lappend lines "x$k [join $connections] ${name}_strike$k" ""

        # Probe each storage node, a port through its net outside
        set probes {}
        foreach {member sense} $nodes {
            set probe [string tolower "v(x$k.$member)"]
            foreach port $ports {
                if {[string equal -nocase $port $member]} {
                    set probe [string tolower "v(${port}_$k)"]
                }
            }
            dict set probes $member $probe
        }

        set observe [expr {$t_strike + [observe $charge]}]
        set end [expr {max($end, $observe)}]
        set struck [dict get $probes $node]
        lappend measures "meas tran charge_$k integ i(v.x$k.vstrike) from=[format %g $t_strike] to=[format %g $observe]"
        lappend measures "meas tran peak_$k [expr {$level ? "min" : "max"}] $struck from=[format %g $t_strike] to=[format %g $observe]"
        lappend measures "meas tran flip_$k when $struck=$half [expr {$level ? "fall" : "rise"}]=1 td=[format %g $t_strike]"
        lappend measures "meas tran back_$k when $struck=$half [expr {$level ? "rise" : "fall"}]=1 td=[format %g $t_strike]"
        set j 0
        foreach {member sense} $nodes {
            incr j
            set probe [dict get $probes $member]
            lappend measures "meas tran before_${k}_$j find $probe at=[format %g [expr {$t_strike - $max_step}]]"
            lappend measures "meas tran after_${k}_$j find $probe at=[format %g $observe]"
        }
    }

    # Sources: two stored states, clocks open until t_close
    set rise [expr {$t_close + $slew}]
    set turn [expr {$t_turn + $slew}]
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vopen open 0 pwl(0 {vdd} [format %g $t_close] {vdd} [format %g $rise] 0)"
    lappend lines "vclose close 0 pwl(0 0 [format %g $t_close] 0 [format %g $rise] {vdd})"
    lappend lines "vd0 d0 0 pwl(0 0 [format %g $t_turn] 0 [format %g $turn] {vdd})"
    lappend lines "vd1 d1 0 pwl(0 {vdd} [format %g $t_turn] {vdd} [format %g $turn] 0)"

    # Put a time point at the strike, so that no step straddles its start
    lappend lines "vmark mark 0 pwl(0 0 [format %g $t_strike] 0 [format %g [expr {$t_strike + $slew}]] 1)" "rmark mark 0 1k"
    lappend lines ""
    lappend lines ".control" "tran [format %g $step] [format %g [expr {$end + 10 * $step}]] 0 [format %g $max_step]"
    lappend lines {*}$measures "quit" ".endc" ".end"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $vdd
}

# Lines of an ngspice log that make a run worthless
proc strike::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|Warning: .*IC on non-existent node|singular matrix} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run ngspice on a deck; a dict of measure name to value, failed measures absent.
# A failed measure is allowed only for the crossing measures.
proc strike::simulate {deck log} {
    variable crossings
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [read_file $log]
    if {$status} {
        fail "ngspice failed on $deck ([string trim $message]), see $log"
    }
    set values {}
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z]+)_(\d+(?:_\d+)?)\s*=\s*(\S+)} $line -> kind index value]} {
            if {[string is double -strict $value]} {
                dict set values ${kind}_$index $value
            } else {
                fail "ngspice: the measure ${kind}_$index gave $value, see $log"
            }
        } elseif {[regexp {^\s*Error: measure\s+([a-z]+)_(\d+(?:_\d+)?)\s} $line -> kind index]
                  || [regexp {^\s*\.?meas\w*\s+\w+\s+([a-z]+)_(\d+(?:_\d+)?)\s.*failed!} $line -> kind index]} {
            if {[lsearch -exact $crossings $kind] < 0} {
                fail "ngspice: the measure ${kind}_$index failed, see $log"
            }
            continue
        }
        lappend kept $line
    }
    set errors [log_errors [join $kept \n]]
    if {[llength $errors]} {
        fail "ngspice: [lindex $errors 0], see $log"
    }
    if {[dict size $values] == 0} {
        fail "ngspice printed no measures, see $log"
    }
    return $values
}

# Outcome of each run: the struck node's extreme, whether it crossed VDD/2, whether every
# storage node ended within the band of its rail, the charge that arrived, the crossings
proc strike::outcomes {name runs values vdd} {
    variable band
    set nodes [dict get [cell $name] nodes]
    set margin [expr {$band * $vdd}]
    set results {}
    set k 0
    foreach run $runs {
        incr k
        set state [dict get $run state]
        set node [dict get $run node]
        set level [expr {[dict get $nodes $node] ? $state : !$state}]
        foreach measure [list charge_$k peak_$k] {
            if {![dict exists $values $measure]} {
                fail "ngspice gave no $measure"
            }
        }
        set j 0
        set wrong {}
        foreach {member sense} $nodes {
            incr j
            set rail [expr {($sense ? $state : !$state) ? $vdd : 0.0}]
            foreach when {before after} {
                if {![dict exists $values ${when}_${k}_$j]} {
                    fail "ngspice gave no ${when}_${k}_$j"
                }
            }
            if {abs([dict get $values before_${k}_$j] - $rail) > $margin} {
                fail "$name did not hold state $state before the strike: $member at [format %.3f [dict get $values before_${k}_$j]] V"
            }
            if {abs([dict get $values after_${k}_$j] - $rail) > $margin} {
                lappend wrong $member
            }
        }
        set peak [dict get $values peak_$k]
        set flipped [expr {$level ? $peak < $vdd / 2.0 : $peak > $vdd / 2.0}]
        set charge [dict get $run charge]
        set arrived [dict get $values charge_$k]
        set result [dict create node $node state $state charge $charge peak $peak flipped $flipped \
            wrong $wrong recovered [expr {[llength $wrong] == 0}] \
            error_pct [expr {100.0 * abs($arrived - $charge) / $charge}]]
        foreach crossing {flip back} {
            dict set result $crossing [expr {[dict exists $values ${crossing}_$k] ? [dict get $values ${crossing}_$k] : ""}]
        }
        lappend results $result
    }
    return $results
}

# Strike every run in one ngspice session
proc strike::run {text name header runs folder tag} {
    file mkdir $folder
    set deck [file join $folder $tag.sp]
    set vdd [deck $text $name $header $runs $deck]
    set values [simulate $deck [file join $folder $tag.log]]
    return [outcomes $name $runs $values $vdd]
}

# One line per strike
proc strike::describe {result} {
    set text "strike [dict get $result node] stored [dict get $result state],\
        [format %.4g [expr {[dict get $result charge] * 1e15}]] fC:"
    if {[dict get $result flipped]} {
        append text " crossed VDD/2"
        if {[dict get $result flip] ne "" && [dict get $result back] ne ""} {
            append text [format " for %.0f ps" [expr {([dict get $result back] - [dict get $result flip]) * 1e12}]]
        }
    } else {
        append text [format " never crossed VDD/2 (extreme %.3f V)" [dict get $result peak]]
    }
    if {[dict get $result recovered]} {
        append text ", recovered"
    } else {
        append text ", not recovered ([join [dict get $result wrong] { }] off their rails)"
    }
    return $text
}

# Least charge on a log scale at which test holds, for every key at once. test is a
# command that takes a list of {key charge} pairs and returns a dict key -> 0 or 1.
# Each key starts with a bracket {low high known}: test is 1 at high, and 0 at low where
# known is 1; an unknown low is run at the end. The search ends when high/low is within ratio.
proc strike::bisect {test brackets ratio {lowest "the lowest charge of the search"}} {
    set open [dict keys $brackets]
    while {[llength $open]} {
        set asks {}
        foreach key $open {
            lassign [dict get $brackets $key] low high known
            if {$high / $low <= $ratio} {
                if {$known} {
                    continue
                }
                lappend asks [list $key $low]
            } else {
                lappend asks [list $key [expr {sqrt($low * $high)}]]
            }
        }
        if {[llength $asks] == 0} {
            break
        }
        set answers [{*}$test $asks]
        set open {}
        foreach ask $asks {
            lassign $ask key charge
            if {![dict exists $answers $key]} {
                fail "the search got no answer for $key"
            }
            lassign [dict get $brackets $key] low high known
            if {[dict get $answers $key]} {
                if {$charge == $low} {
                    fail "$key: already at $lowest, [format %.4g [expr {$low * 1e15}]] fC"
                }
                set high $charge
            } else {
                set low $charge
                set known 1
            }
            dict set brackets $key [list $low $high $known]
            lappend open $key
        }
    }
    return $brackets
}

# Crossing measures that a bench allows to fail: the may_fail list of its [[bench]] entry
proc strike::may_fail {config bench} {
    set text [read_file $config]
    foreach block [lrange [split [regsub -all {\n\s*\[} $text "\n\x01\["] \x01] 1 end] {
        if {![string match {\[\[bench\]\]*} $block]} {
            continue
        }
        if {[regexp -line {^\s*name\s*=\s*"([^"]*)"} $block -> name] && $name eq $bench} {
            if {![regexp {\n\s*may_fail\s*=\s*\[([^\]]*)\]} $block -> list]} {
                return {}
            }
            return [regexp -all -inline {[a-z]+} [regsub -all {#[^\n]*} $list ""]]
        }
    }
    fail "no \[\[bench\]\] $bench in $config"
}

# Settings of a bench run from the sign-off's environment, or from options when run by hand:
# --cell NAME, --netlist FILE, --corner NAME (writes its own header), --dir FOLDER
proc strike::setup {bench argv} {
    variable crossings
    set settings [dict create cell TILAT config signoff/polyguard.toml limits signoff/polyguard.limits.toml]
    foreach {key variable} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR} {
        if {[info exists ::env($variable)]} {
            dict set settings $key $::env($variable)
        }
    }
    if {[llength $argv] % 2} {
        fail "options come in pairs: $argv"
    }
    foreach {option value} $argv {
        if {![regexp {^--(cell|netlist|corner|dir|config)$} $option -> key]} {
            fail "unknown option $option"
        }
        dict set settings $key $value
    }
    set cell [dict get $settings cell]
    cell $cell
    if {![dict exists $settings netlist] && [string match sg13g2_* $cell]} {
        dict set settings netlist [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    if {![dict exists $settings dir]} {
        set corner [expr {[dict exists $settings corner] ? [dict get $settings corner] : "run"}]
        dict set settings dir [file join build bench $bench ${cell}_$corner]
    }
    file mkdir [dict get $settings dir]

    # Own header and ngspice start-up when no sign-off gives them
    if {[dict exists $settings corner]} {
        set folder [dict get $settings dir]
        set header [file join $folder header.spice]
        if {[catch {kit::header [dict get $settings limits] [dict get $settings corner] $header} message]} {
            fail $message
        }
        dict set settings header $header
        if {[catch {kit::spiceinit [file join $folder init]} init]} {
            fail $init
        }
        set ::env(SPICE_USERINIT_DIR) $init
    }
    foreach key {netlist header} {
        if {![dict exists $settings $key]} {
            fail "no $key: run under signoff, or name --[expr {$key eq "header" ? "corner" : $key}]"
        }
    }
    set crossings [may_fail [dict get $settings config] $bench]
    dict set settings text [read_file [dict get $settings netlist]]
    return $settings
}

# One bit of each answer of test: 0 for the struck node's flip, 1 for an upset
proc strike::pick {test bit asks} {
    set answers {}
    dict for {key answer} [{*}$test $asks] {
        dict set answers $key [lindex $answer $bit]
    }
    return $answers
}

# Least charges that flip the struck node and that upset the cell, for each key. test takes
# a list of {key charge} pairs and returns a dict key -> {flipped upset}. The bound is struck
# first; a key that does not upset there gets qupset = bound and qupset_found = 0.
proc strike::qcrit {test keys bound low ratio} {
    set answers [{*}$test [lmap key $keys {list $key $bound}]]
    set result {}
    set flips {}
    set upsets {}
    foreach key $keys {
        if {![dict exists $answers $key]} {
            fail "the search got no answer for $key"
        }
        lassign [dict get $answers $key] flipped upset
        dict set result $key [dict create qflip $bound qflip_found 0 qupset $bound qupset_found 0]
        if {$flipped} {
            dict set flips $key [list $low $bound 0]
        }
        if {$upset} {
            dict set upsets $key 1
        }
    }

    # Flip search from the lowest charge up
    set flips [bisect [list strike::pick $test 0] $flips $ratio]
    dict for {key bracket} $flips {
        dict set result $key qflip [lindex $bracket 1]
        dict set result $key qflip_found 1
    }

    # Upset search from the flip's lower end, where the node did not even cross VDD/2
    set brackets {}
    foreach key [dict keys $upsets] {
        set start [expr {[dict exists $flips $key] ? [lindex [dict get $flips $key] 0] : $low}]
        dict set brackets $key [list $start $bound 0]
    }
    set brackets [bisect [list strike::pick $test 1] $brackets $ratio "the lower end of the flip search, where the struck node did not cross VDD/2"]
    dict for {key bracket} $brackets {
        dict set result $key qupset [lindex $bracket 1]
        dict set result $key qupset_found 1
    }
    return $result
}

# Test command for qcrit: one ngspice session per round, keys {node state}
proc strike::oracle {text name header folder asks} {
    variable round
    incr round
    set runs [lmap ask $asks {
        lassign $ask key charge
        dict create node [lindex $key 0] state [lindex $key 1] charge $charge
    }]
    set start [clock milliseconds]
    set results [run $text $name $header $runs $folder round$round]
    puts [format "search round %d: %d strikes, %.1f s" $round [llength $runs] [expr {([clock milliseconds] - $start) / 1000.0}]]
    set answers {}
    foreach ask $asks result $results {
        dict set answers [lindex $ask 0] [list [dict get $result flipped] [expr {![dict get $result recovered]}]]
    }
    return $answers
}

# Figures of a strike bench: counts of unrecovered and unflipped strikes, worst charge error
proc strike::tally {results} {
    set unrecovered 0
    set unflipped 0
    set worst 0.0
    foreach result $results {
        incr unrecovered [expr {![dict get $result recovered]}]
        incr unflipped [expr {![dict get $result flipped]}]
        set worst [expr {max($worst, [dict get $result error_pct])}]
    }
    return [dict create unrecovered $unrecovered unflipped $unflipped charge_error_pct $worst]
}

# Least qflip and qupset over the keys of a qcrit result, and how many upsets were found
proc strike::least {found} {
    if {[dict size $found] == 0} {
        fail "no charges to take the least of"
    }
    set least [dict create qupset_found 0]
    dict for {key values} $found {
        foreach figure {qflip qupset} {
            set value [dict get $values $figure]
            if {![dict exists $least $figure] || $value < [dict get $least $figure]} {
                dict set least $figure $value
            }
        }
        dict incr least qupset_found [dict get $values qupset_found]
    }
    return $least
}
