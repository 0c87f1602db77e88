# polyguard-synth cell synthesiser

set synth_dir [file dirname [file normalize [info script]]]
foreach part {rules template netlist groups place route write} {
    source [file join $synth_dir $part.tcl]
}

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "environment variable $name is not set"
    }
    return $default
}

proc synthesise {} {
    set started [::tcl::clock::milliseconds]
    set cell [setting POLYGUARD_CELL]
    set cell_dir [setting POLYGUARD_CELLS cells]
    set out [setting POLYGUARD_OUT build]
    set kit [setting POLYGUARD_KIT]

    # Remove the old views first, so that a run that stops leaves none behind
    set outputs [list [file join $out mag $cell.mag] [file join $out gds $cell.gds] \
        [file join $out lef $cell.lef] [file join $out cdl $cell.cdl]]
    file delete -force {*}$outputs
    template::load [setting POLYGUARD_TEMPLATE template/polyguard.tmpl]

    # Kit: the template's, and the one Magic loaded
    if {$kit ne [template::get kit]} {
        error "kit $kit: the template is drawn for [template::get kit]"
    }
    if {[tech name] ne $kit} {
        error "kit $kit: Magic loaded the technology [tech name]; check the rc file for $kit under PDK_ROOT"
    }
    rules::load
    set lef [file join [setting PDK_ROOT] $kit [template::get tech_lef]]
    place::make_frame $lef

    # Inputs
    set cell_file [file join $cell_dir $cell $cell.cell]
    set netlist_file [file join $cell_dir $cell $cell.sp]
    set description [template::parse $cell_file cell_lines]
    template::check_policy $cell_file $description $cell_lines
    set policy [dict get $description policy]
    set netlist [netlist::read $netlist_file [rules::get Gat.a] \
        [expr {$policy eq "tap" ? {VDD VSS} : {}}] [template::get max_gate_length] [place::get height] \
        [place::get grid]]
    if {[dict get $netlist name] ne $cell} {
        error "$netlist_file:[dict get $netlist line]: subcircuit [dict get $netlist name], expected $cell"
    }
    set groups_file [file join $cell_dir $cell $cell.groups]
    set groups [groups::read_optional $groups_file $netlist]
    set copies [groups::copies $groups $netlist $groups_file]

    # Copies get slices of their own, held the locked separation apart
    set separation 0.0
    set across {}
    if {[llength $groups]} {
        if {$policy ne "hardened"} {
            error "$cell_file: $cell has sensitive groups, so its policy must be hardened"
        }
        set separation [setting POLYGUARD_SEPARATION]
        if {![string is double -strict $separation] || $separation <= 0} {
            error "POLYGUARD_SEPARATION = $separation: not a length in um"
        }
        # Nets that reach more than one slice may cross between them on Metal3
        set reach [dict create]
        set index 0
        foreach copy $copies {
            foreach device [dict get $netlist devices] {
                if {[dict get $device name] ni [dict get $copy devices]} {
                    continue
                }
                foreach terminal {d s g} {
                    set net [dict get $device $terminal]
                    if {![place::is_supply $net]} {
                        dict set reach $net $index 1
                    }
                }
            }
            incr index
        }
        dict for {net copies_reached} $reach {
            if {[dict size $copies_reached] > 1} {
                lappend across $net
            }
        }
        set count [llength [lmap copy $copies {expr {[llength [dict get $copy nets]] ? 1 : [continue]}}]]
        puts "polyguard: $cell has $count copies, drains of different copies\
            [format %g $separation] um apart"
    }
    set directions [template::pins $cell_file $description $cell_lines [dict get $netlist ports]]
    foreach device [dict get $netlist devices] {
        set body [expr {[dict get $device type] eq "n" ? "VSS" : "VDD"}]
        if {[dict get $device b] ne $body} {
            error "$netlist_file:[dict get $device line]: device [dict get $device name]: body\
                [dict get $device b], the template ties it to $body"
        }
    }
    set group_nets {}
    foreach group $groups {
        foreach member [dict get $group members] {
            lappend group_nets {*}$member
        }
    }

    # Place and route
    set place::shapes {}
    set site [place::get site]
    set labels {}
    if {$policy eq "tap"} {
        set width [expr {[dict get $description sites] * $site}]
        place::draw_frame $width $policy
        place::draw_tap_straps $width
    } else {
        set strap [expr {$policy eq "core"}]
        set devices [dict get $netlist devices]

        # A core cell straps its inner bands from a supply contact of each row; a
        # row with none gets the side stripes of a hardened cell instead
        set frame $policy
        if {$policy eq "core"} {
            foreach {type supply} {n VSS p VDD} {
                set tied 0
                foreach device $devices {
                    if {[dict get $device type] eq $type && $supply in [list [dict get $device s] [dict get $device d]]} {
                        set tied 1
                    }
                }
                if {!$tied} {
                    set frame hardened
                    puts "polyguard: $cell has no $supply contact in its [string toupper $type]MOS row,\
                        so its inner bands are joined to the rails by side stripes"
                }
            }
        }
        set counts [place::terminal_counts $devices [dict get $netlist ports]]
        set ports {}
        foreach port [dict get $netlist ports] {
            if {[dict get $directions $port] ni {power ground}} {
                lappend ports $port
            }
        }
        set margin [place::margins $frame]
        set kinds [lmap copy $copies {expr {[llength [dict get $copy nets]] ? [list copy {*}[dict get $copy groups]] : "rest"}}]
        if {[llength $copies]} {
            set slices {}
            foreach copy $copies {
                set members [lmap device $devices {
                    expr {[dict get $device name] in [dict get $copy devices] ? $device : [continue]}
                }]
                set placement [place::arrange [place::units $members] $counts $strap 1]
                set name [expr {[llength [dict get $copy nets]] ? "copy {[dict get $copy nets]}" : "devices in no copy"}]
                puts "polyguard: $cell $name placement scored\
                    [dict get $placement tried] orders (limit [dict get $placement limit])"
                lappend slices [dict get $placement orders]
            }
            set tries [tcl::mathfunc::max {*}[lmap orders $slices {llength $orders}]]
            set placement [dict create orders {}]
            # Try the slices' best orders together, then their second best, and so on
            for {set t 0} {$t < $tries} {incr t} {
                set picked [lmap orders $slices {lindex $orders [expr {min($t, [llength $orders] - 1)}]}]
                dict lappend placement orders [dict create slices $picked \
                    score [tcl::mathop::+ 0 {*}[lmap order $picked {dict get $order score}]] \
                    breaks [tcl::mathop::+ 0 {*}[lmap order $picked {dict get $order breaks}]]]
            }
        } else {
            set placement [place::arrange [place::units $devices] $counts $strap]
            puts "polyguard: $cell placement scored [dict get $placement tried] orders\
                (limit [dict get $placement limit])"
        }

        # Route the best orders in turn at the least width. Each order that fails
        # then grows a site in the column gap that held the most conflicts, alike
        # in the copies of the same groups, and all are tried again.
        set orders [dict get $placement orders]
        set grown [lmap order $orders {expr {[dict exists $order slices]
            ? [lmap slice [dict get $order slices] {list}] : [list {}]}}]
        set edge [lmap order $orders {expr 0}]
        set alive [lmap order $orders {expr 1}]
        set routed_ok 0
        for {set round 0} {$round <= $place::site_limit && !$routed_ok} {incr round} {
            for {set index 0} {$index < [llength $orders]} {incr index} {
                if {![lindex $alive $index]} {
                    continue
                }
                set order [lindex $orders $index]
                set gaps [lindex $grown $index]
                set extra [lindex $edge $index]
                set label "$cell order of score [format %.2f [dict get $order score]]"
                if {[catch {place::draw_order $order $gaps $extra $margin $separation $ports $frame \
                        $strap $across} drawn options]} {
                    # A slice too wide for the tie reach fails this order only
                    if {![llength $copies]} {
                        return -options $options $drawn
                    }
                    puts "polyguard: $label: $drawn"
                    set result $drawn
                    lset alive $index 0
                    continue
                }
                foreach key {width offset columns_of} {
                    set $key [dict get $drawn $key]
                }
                append label " at [format %.2f $width] um"
                if {![catch {route::run [dict get $drawn settings]} result options]} {
                    set routed_ok 1
                    break
                }
                puts "polyguard: $label: $result"

                # Grow where the last iteration left its conflicts
                if {$round == $place::site_limit} {
                    continue
                }
                set growth [place::grow $gaps $kinds $columns_of $offset $route::crowded]
                if {$growth eq {}} {
                    lset edge $index [expr {$extra + 1}]
                    continue
                }
                lassign $growth gaps where gap count
                if {$count == 0} {
                    lset alive $index 0
                    continue
                }
                lset grown $index $gaps
                puts "polyguard: $cell grows a site between columns $gap and [expr {$gap + 1}]$where,\
                    which held $count of [llength $route::crowded] shared items"
            }
        }
        if {!$routed_ok} {
            return -options $options $result
        }
        puts "polyguard: $cell placed with [dict get $order breaks] diffusion breaks"
        lassign $result wires labels iterations opened
        foreach wire $wires {
            place::add {*}$wire
        }
        if {$opened} {
            puts "polyguard: $cell opened Metal3 to every net at iteration $opened"
        }
        puts "polyguard: $cell routed in $iterations iterations"
    }
    set height [place::get height]
    puts "polyguard: $cell [format %.2f $width] x [format %.2f $height] um, [llength $place::shapes] shapes"

    # Write the views, nothing on failure
    if {[catch {
        write::layout $cell $width $height $place::shapes $labels [dict get $netlist ports] \
            $directions $group_nets $out
        write::cdl $netlist [file join $out cdl $cell.cdl]
    } message options]} {
        file delete -force {*}$outputs
        return -options $options $message
    }
    foreach path $outputs {
        if {![file exists $path]} {
            file delete -force {*}$outputs
            error "$path was not written"
        }
    }
    puts "polyguard: $cell synthesised in [format %.1f [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]] s"
}

if {[catch synthesise message]} {
    if {$message eq ""} {
        set message [lindex [split $::errorInfo "\n"] end]
    }
    puts stderr "polyguard: ERROR: $message"
    if {[info exists ::env(POLYGUARD_TRACE)]} {
        puts stderr $::errorInfo
    }
    exit 1
}
exit 0
