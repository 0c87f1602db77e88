# Separation check tests

package require tcltest
namespace import ::tcltest::*

set started [clock milliseconds]
set root [pwd]
set script [file join $root checks spacing spacing.py]
set drawer [file join $root tests cases spacing draw.py]
set cell TCELL

close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] spacing-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Find the Python that has the klayout module
proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set: it must name a Python that can import klayout.db"
    }
    return $::env(PYTHON_EXE)
}

proc box {layer x1 y1 x2 y2} {
    return [format "box %s %.3f %.3f %.3f %.3f\n" $layer $x1 $y1 $x2 $y2]
}

# Case shapes are nominal and need not pass DRC: the check reads geometry, not rules.
# Draw an NMOS island 1.0 x 0.6 um at x y, its left source/drain on net
proc nmos {x y net {purpose text}} {
    append shapes [box Activ.drawing $x $y [expr {$x + 1.0}] [expr {$y + 0.6}]]
    append shapes [box GatPoly.drawing [expr {$x + 0.45}] [expr {$y - 0.18}] [expr {$x + 0.58}] [expr {$y + 0.78}]]
    append shapes [box Cont.drawing [expr {$x + 0.12}] [expr {$y + 0.22}] [expr {$x + 0.28}] [expr {$y + 0.38}]]
    append shapes [box Metal1.drawing [expr {$x + 0.07}] [expr {$y + 0.17}] [expr {$x + 0.33}] [expr {$y + 0.43}]]
    append shapes [format "label Metal1.%s %s %.3f %.3f\n" $purpose $net [expr {$x + 0.2}] [expr {$y + 0.3}]]
}

# Draw a PMOS island: an NMOS island inside pSD and NWell
proc pmos {x y net} {
    append shapes [nmos $x $y $net]
    append shapes [box pSD.drawing [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 1.1}] [expr {$y + 0.7}]]
    append shapes [box NWell.drawing [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 1.3}] [expr {$y + 0.9}]]
}

# Draw an NMOS island 1.8 um wide with two gates, its outer source/drains on two nets
proc nmos_pair {x y left right} {
    append shapes [nmos $x $y $left]
    append shapes [box Activ.drawing [expr {$x + 1.0}] $y [expr {$x + 1.8}] [expr {$y + 0.6}]]
    append shapes [box GatPoly.drawing [expr {$x + 1.22}] [expr {$y - 0.18}] [expr {$x + 1.35}] [expr {$y + 0.78}]]
    append shapes [box Cont.drawing [expr {$x + 1.52}] [expr {$y + 0.22}] [expr {$x + 1.68}] [expr {$y + 0.38}]]
    append shapes [box Metal1.drawing [expr {$x + 1.47}] [expr {$y + 0.17}] [expr {$x + 1.73}] [expr {$y + 0.43}]]
    append shapes [format "label Metal1.text %s %.3f %.3f\n" $right [expr {$x + 1.6}] [expr {$y + 0.3}]]
}

# Draw a tie stripe: p tie in pSD, n tie in NWell
proc tie {type x1 y1 x2 y2} {
    append shapes [box Activ.drawing $x1 $y1 $x2 $y2]
    if {$type eq "p"} {
        append shapes [box pSD.drawing [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]]
    } else {
        append shapes [box NWell.drawing [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]]
    }
}

# Draw a p tie ring of bars 0.3 um wide, outer edges x1 y1 x2 y2
proc ring {x1 y1 x2 y2} {
    append shapes [tie p $x1 $y1 $x2 [expr {$y1 + 0.3}]]
    append shapes [tie p $x1 [expr {$y2 - 0.3}] $x2 $y2]
    append shapes [tie p $x1 $y1 [expr {$x1 + 0.3}] $y2]
    append shapes [tie p [expr {$x2 - 0.3}] $y1 $x2 $y2]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write a case's groups, limits and GDS into its own folder, and return the folder
proc make_case {name groups shapes {row 1}} {
    global scratch drawer cell
    set folder [file join $scratch $name]
    file delete -force $folder
    write_file [file join $folder cells $cell $cell.groups] "# case $name\n$groups\n"
    set limits "kind = \"cells\"\n"
    if {$row} {
        append limits "\n\[\[spec\]\]\nname = \"separation_$cell\"\nfigure = \"spacing.${cell}_min_sep_um\"\nmin = 2.0\n"
    }
    write_file [file join $folder limits.toml] $limits
    if {$shapes ne ""} {
        exec [python] $drawer [file join $folder gds $cell.gds] $cell << $shapes
    }
    return $folder
}

# Run the check on a case folder: exit status and output
proc check {name folder args} {
    global script
    set status [catch {exec [python] $script --cells [file join $folder cells] \
        --gds [file join $folder gds] --limits [file join $folder limits.toml] {*}$args 2>@1} output]
    puts "spacing.test: $name: exit $status"
    foreach line [split $output "\n"] {
        puts "    $line"
    }
    return [list $status $output]
}

proc run_case {name groups shapes {row 1}} {
    puts "spacing.test: $name: drawing"
    return [check $name [make_case $name $groups $shapes $row]]
}

# The value printed as 'name = number', or none
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

proc figures {result} {
    lassign $result status output
    list $status [figure $output TCELL_min_sep_um] [figure $output shared_islands] [figure $output unguarded_pairs]
}

set two {group latch {Q1} {Q2}}
set three {group latch {Q1} {Q2} {Q3}}

test spacing-python {PYTHON_EXE names a Python with klayout} -body {
    exec [python] -c {import klayout.db}
} -result {}

# Corner to corner, 1.5 um across and 2.0 um up: sqrt(1.5^2 + 2.0^2) = 2.5 um by hand
test spacing-hand {two diagonal islands are 2.500 um apart, worked by hand} -body {
    figures [run_case hand $two "[nmos 0 0 Q1][nmos 2.5 2.6 Q2]"]
} -result {0 2.500 0 1}

test spacing-short {islands 1.995 um apart give 1.995} -body {
    figures [run_case short $two "[nmos 0 0 Q1][nmos 2.995 0 Q2]"]
} -result {0 1.995 0 1}

test spacing-past {islands 2.005 um apart give 2.005} -body {
    figures [run_case past $two "[nmos 0 0 Q1][nmos 3.005 0 Q2]"]
} -result {0 2.005 0 1}

# 1.414 um across and up: 1.414 * sqrt(2) = 1.99970 um, which must not print as 2.000
test spacing-round-down {a diagonal gap just short of 2.0 um prints below it} -body {
    figures [run_case round_down $two "[nmos 0 0 Q1][nmos 2.414 2.014 Q2]"]
} -result {0 1.999 0 1}

test spacing-order-first {copy 1 drawn first and on the left} -body {
    figures [run_case order_first $two "[nmos 0 0 Q1][nmos 3.3 0 Q2]"]
} -result {0 2.300 0 1}

test spacing-order-second {copy 2 drawn first and on the left} -body {
    figures [run_case order_second $two "[nmos 0 0 Q2][nmos 3.3 0 Q1]"]
} -result {0 2.300 0 1}

test spacing-least-last {gaps of 2.4 then 2.1 um give the 2.1} -body {
    figures [run_case least_last $three "[nmos 0 0 Q1][nmos 3.4 0 Q2][nmos 6.5 0 Q3]"]
} -result {0 2.100 0 3}

test spacing-least-first {gaps of 2.1 then 2.4 um give the 2.1} -body {
    figures [run_case least_first $three "[nmos 0 0 Q1][nmos 3.1 0 Q2][nmos 6.5 0 Q3]"]
} -result {0 2.100 0 3}

test spacing-two-nets {each net of a member holds a drain, on NMOS and PMOS islands} -body {
    figures [run_case two_nets {group latch {Q1 nQ1} {Q2 nQ2} {Q3 nQ3}} \
        "[nmos 0 0 Q1][pmos 0 3 nQ1][nmos 3.5 0 Q2][pmos 3.5 3 nQ2][nmos 7 0 Q3][pmos 7 3 nQ3]"]
} -result {0 2.500 0 6}

test spacing-pin-label {a label on the Metal1 pin purpose names its net too} -body {
    figures [run_case pin_label $two "[nmos 0 0 Q1 pin][nmos 3.2 0 Q2 pin]"]
} -result {0 2.200 0 1}

# The shared island's drains are no distance apart, while Q3 lies 3.0 um off
test spacing-shared {an island with drains of copies 1 and 2 is counted, at no distance} -body {
    figures [run_case shared $three "[nmos_pair 0 0 Q1 Q2][nmos 4.8 0 Q3]"]
} -result {0 0.000 1 1}

# Q1 at x 0 and Q2 at x 1.5 lie 0.5 um apart, each joined by Metal1 to its drain in
# the shared island above them. The shared island joins Q1 and Q2 into one copy, and
# their own islands must still be measured: six pairs, none guarded.
test spacing-shared-apart {islands of two members that a shared island joins are still measured} -body {
    set shapes "[nmos 0 0 Q1][nmos 1.5 0 Q2][nmos_pair 0 3 Q1 Q2][nmos 6 0 Q3]"
    append shapes [box Metal1.drawing 0.07 0.17 0.33 3.43] [box Metal1.drawing 1.57 0.17 1.73 3.43]
    set result [run_case shared_apart $three $shapes]
    list {*}[figures $result] \
        [regexp {unguarded pair 0\.500 um: NMOS \(0\.000 0\.000 1\.000 0\.600\) of Q1 and NMOS \(1\.500 } [lindex $result 1]]
} -result {0 0.000 1 6 1}

# Without the shared island the same pair gives 0.500
test spacing-apart {the same two islands 0.5 um apart without the shared island} -body {
    figures [run_case apart $three "[nmos 0 0 Q1][nmos 1.5 0 Q2][nmos 6 0 Q3]"]
} -result {0 0.500 0 3}

test spacing-unguarded {two NMOS islands with nothing between them are counted} -body {
    figures [run_case unguarded $two "[nmos 0 0 Q1][nmos 4 0 Q2]"]
} -result {0 3.000 0 1}

# Draw an ungated n+ island 1.0 x 0.6 um at x y holding a drain of net
proc diode {x y net} {
    append shapes [box Activ.drawing $x $y [expr {$x + 1.0}] [expr {$y + 0.6}]]
    append shapes [box Cont.drawing [expr {$x + 0.42}] [expr {$y + 0.22}] [expr {$x + 0.58}] [expr {$y + 0.38}]]
    append shapes [box Metal1.drawing [expr {$x + 0.37}] [expr {$y + 0.17}] [expr {$x + 0.63}] [expr {$y + 0.43}]]
    append shapes [format "label Metal1.text %s %.3f %.3f\n" $net [expr {$x + 0.5}] [expr {$y + 0.3}]]
}

# Both collect charge in the substrate, so a p+ stripe must lie between them
test spacing-ungated {an ungated n+ drain 2.0 um from an NMOS island of another copy is counted} -body {
    figures [run_case ungated $two "[nmos 0 0 Q1][diode 3.0 0 Q2]"]
} -result {0 2.000 0 1}

test spacing-ungated-guarded {a p tie between the ungated n+ drain and the NMOS island guards them} -body {
    figures [run_case ungated_guarded $two "[nmos 0 0 Q1][diode 3.0 0 Q2][tie p 1.8 -0.5 2.2 1.1]"]
} -result {0 2.000 0 0}

# The gap between islands at y 0 and y 1.0 runs from y 0 to 1.6, which a stripe from
# y 0.5 does not span; one drawn from y -0.5 does. Both orders of the heights are run.
foreach {order low high} {up 0 1.0 down 1.0 0} {
    test spacing-heights-$order {a stripe that misses the lower island's side guards nothing} -body {
        figures [run_case heights_$order $two "[nmos 0 $low Q1][nmos 4 $high Q2][tie p 2.2 0.5 2.8 1.7]"]
    } -result {0 3.026 0 1}

    test spacing-heights-$order-guarded {a stripe across both islands' sides guards them} -body {
        figures [run_case heights_${order}_guarded $two "[nmos 0 $low Q1][nmos 4 $high Q2][tie p 2.2 -0.5 2.8 1.7]"]
    } -result {0 3.026 0 0}
}

test spacing-guarded {a p tie across the gap guards the same pair} -body {
    figures [run_case guarded $two "[nmos 0 0 Q1][nmos 4 0 Q2][tie p 2.2 -0.5 2.8 1.1]"]
} -result {0 3.000 0 0}

test spacing-short-stripe {a p tie that stops short of the gap's height guards nothing} -body {
    figures [run_case short_stripe $two "[nmos 0 0 Q1][nmos 4 0 Q2][tie p 2.2 0.1 2.8 1.1]"]
} -result {0 3.000 0 1}

test spacing-wrong-tie {an n tie between two NMOS islands guards nothing} -body {
    figures [run_case wrong_tie $two "[nmos 0 0 Q1][nmos 4 0 Q2][tie n 2.2 -0.5 2.8 1.1]"]
} -result {0 3.000 0 1}

test spacing-pmos-guarded {an n tie guards two PMOS islands, one above the other} -body {
    figures [run_case pmos_guarded $two "[pmos 0 0 Q1][pmos 0 3.0 Q2][tie n -0.4 1.3 1.4 1.7]"]
} -result {0 2.400 0 0}

test spacing-rings {p tie rings around two NMOS islands guard them} -body {
    figures [run_case rings $two "[nmos 0 0 Q1][ring -0.8 -0.8 1.8 1.4][nmos 4.2 0 Q2][ring 3.4 -0.8 6.0 1.4]"]
} -result {0 3.200 0 0}

test spacing-metal2-label {a label on Metal2, joined through Via1, names the Metal1 below} -body {
    set shapes "[nmos 0 0 Q1][nmos 3.1 0 X][box Via1.drawing 3.23 0.23 3.37 0.37]"
    append shapes "[box Metal2.drawing 3.1 0.1 4.0 0.5]label Metal2.text Q2 3.8 0.3\n"
    figures [run_case metal2_label $two $shapes]
} -result {0 2.100 0 1}

# A pin box is not drawn metal, and the contact below it is not Metal1
test spacing-pin-box-over-contact {a label on a Metal1 pin box with no drawn Metal1, over a contact, fails} -body {
    set shapes [nmos 0 0 Q1]
    append shapes [box Activ.drawing 3 0 4 0.6] [box GatPoly.drawing 3.45 -0.18 3.58 0.78]
    append shapes [box Cont.drawing 3.12 0.22 3.28 0.38] [box Metal1.pin 3.07 0.17 3.33 0.43]
    append shapes "label Metal1.pin Q2 3.2 0.3\n"
    lassign [run_case pin_box_over_contact $two $shapes] status output
    list $status [string match "*label Q2 of group latch at (3.200, 0.300) sits on no Metal1 shape*" $output] \
        [figure $output TCELL_min_sep_um]
} -result {1 1 none}

# nmos draws its Metal1 pad from 0.07 to 0.33 um right of its x, here 3.07 to 3.33 um
test spacing-label-edge {a label on the edge of its Metal1 names the net} -body {
    set shapes [string map {"label Metal1.text Q2 3.200 0.300" "label Metal1.text Q2 3.330 0.300"} \
        "[nmos 0 0 Q1][nmos 3 0 Q2]"]
    figures [run_case label_edge $two $shapes]
} -result {0 2.000 0 1}

test spacing-label-off-edge {a label 1 nm past the edge of its Metal1 fails} -body {
    set shapes [string map {"label Metal1.text Q2 3.200 0.300" "label Metal1.text Q2 3.331 0.300"} \
        "[nmos 0 0 Q1][nmos 3 0 Q2]"]
    lassign [run_case label_off_edge $two $shapes] status output
    list $status [string match "*label Q2 of group latch at (3.331, 0.300) sits on no Metal1 shape*" $output]
} -result {1 1}

test spacing-bare-via1 {a Metal2 label on a bare Via1 over Metal1 fails} -body {
    set shapes "[nmos 0 0 Q1][nmos 3.1 0 X][box Via1.drawing 3.23 0.23 3.37 0.37]"
    append shapes "label Metal2.text Q2 3.3 0.3\n"
    lassign [run_case bare_via1 $two $shapes] status output
    list $status [string match "*label Q2 of group latch at (3.300, 0.300) sits on no Metal2 shape*" $output] \
        [figure $output TCELL_min_sep_um]
} -result {1 1 none}

# Copy i of the master and of the slave share an island, so they are one copy
test spacing-joined-groups {members of two groups that share islands form one copy} -body {
    set groups "group master {M1} {M2}\ngroup slave {S1} {S2}"
    figures [run_case joined_groups $groups "[nmos_pair 0 0 M1 S1][nmos_pair 4 0 M2 S2]"]
} -result {0 2.200 0 1}

# Join two right-hand source/drain pads of nmos_pair through Via1 and Metal2
proc bridge {x1 x2} {
    foreach x [list $x1 $x2] {
        append shapes [box Via1.drawing [expr {$x - 0.07}] 0.23 [expr {$x + 0.07}] 0.37]
    }
    append shapes [box Metal2.drawing [expr {$x1 - 0.1}] 0.2 [expr {$x2 + 0.1}] 0.4]
}

# X1 of master copy 1 shares an island with S2, which joins master copies 1 and 2
# through slave copy 2: each of the three islands on that chain is counted, and the
# islands of different members of one group are measured although one copy holds them
test spacing-joined-shared {an island that joins two members of one group through another group is counted} -body {
    set groups "group master {M1 X1} {M2} {M3}\ngroup slave {S1} {S2} {S3}"
    figures [run_case joined_shared $groups \
        "[nmos_pair 0 0 M1 S1][nmos_pair 4 0 M2 S2][nmos_pair 8 0 X1 S2][nmos_pair 12 0 M3 S3][bridge 5.6 9.6]"]
} -result {0 2.200 3 6}

test spacing-two-cells {figures are given per cell and totals over both} -body {
    set folder [make_case two_cells $three "[nmos 0 0 Q1][nmos 3.3 0 Q2][nmos 6.6 0 Q3]"]
    write_file [file join $folder cells UCELL UCELL.groups] "$three\n"
    exec [python] $drawer [file join $folder gds UCELL.gds] UCELL << "[nmos_pair 0 0 Q1 Q2][nmos 4 0 Q3]"
    lassign [check two_cells $folder] status output
    list $status [figure $output TCELL_min_sep_um] [figure $output UCELL_min_sep_um] \
        [figure $output shared_islands] [figure $output unguarded_pairs] \
        [string match "*note: UCELL has sensitive groups*" $output] [string match "*note: TCELL*" $output]
} -result {0 2.300 0.000 1 4 1 0}

test spacing-netlist {a netlist that holds the cell lets the figures through} -body {
    set folder [make_case netlist $two "[nmos 0 0 Q1][nmos 3 0 Q2]"]
    write_file [file join $folder cells.spice] "* extracted\n.subckt TCELL Q1 Q2 VSS\n.ends\n"
    figures [check netlist $folder --netlist [file join $folder cells.spice]]
} -result {0 2.000 0 1}

test spacing-netlist-other {a netlist without the cell fails} -body {
    set folder [make_case netlist_other $two "[nmos 0 0 Q1][nmos 3 0 Q2]"]
    write_file [file join $folder cells.spice] "* extracted\n.subckt TCELL2 Q1 Q2 VSS\n.ends\n"
    lassign [check netlist_other $folder --netlist [file join $folder cells.spice]] status output
    list $status [string match "*cells.spice: no .subckt TCELL,*" $output] [figure $output TCELL_min_sep_um]
} -result {1 1 none}

test spacing-no-label {a group net without a label fails} -body {
    set shapes [string map {"label Metal1.text Q2" "label Metal1.text X2"} "[nmos 0 0 Q1][nmos 3 0 Q2]"]
    lassign [run_case no_label $two $shapes] status output
    list $status [string match "*net Q2 of group latch has no label*" $output] [figure $output TCELL_min_sep_um]
} -result {1 1 none}

test spacing-split-label {one label on two unconnected pieces fails} -body {
    lassign [run_case split_label $two "[nmos 0 0 Q1][nmos 3 0 Q2][nmos 6 0 Q2]"] status output
    list $status [string match "*label Q2 of group latch is on 2 unconnected pieces*" $output] \
        [figure $output shared_islands]
} -result {1 1 none}

test spacing-no-drain {a labelled group net that reaches no source or drain fails} -body {
    set shapes "[nmos 0 0 Q1][box Metal1.drawing 3 0 3.5 0.5]label Metal1.text Q2 3.2 0.2\n"
    lassign [run_case no_drain $two $shapes] status output
    list $status [string match "*net Q2 of group latch is labelled but reaches no source or drain*" $output]
} -result {1 1}

test spacing-one-copy {drains that all fall in one copy fail} -body {
    lassign [run_case one_copy $two [nmos_pair 0 0 Q1 Q2]] status output
    list $status [string match "*form only one copy*" $output] [figure $output unguarded_pairs]
} -result {1 1 none}

test spacing-missing-gds {a cell with groups and no GDS fails, naming the file} -body {
    lassign [check missing_gds [make_case missing_gds $two ""]] status output
    list $status [string match "*TCELL.gds: no GDS for TCELL*" $output] [figure $output unguarded_pairs]
} -result {1 1 none}

test spacing-garbled-gds {a text file named .gds fails} -body {
    set folder [make_case garbled_gds $two ""]
    write_file [file join $folder gds TCELL.gds] "this is not a stream file\n"
    lassign [check garbled_gds $folder] status output
    list $status [string match "*TCELL.gds: not a readable GDS*" $output] [figure $output TCELL_min_sep_um]
} -result {1 1 none}

test spacing-bad-groups {a garbled groups line fails with its file and line} -body {
    set groups "group latch {Q1} {Q2}\ngroup latch2 {Q1} \{Q2"
    lassign [run_case bad_groups $groups "[nmos 0 0 Q1][nmos 3 0 Q2]"] status output
    list $status [string match "*TCELL.groups:3: garbled*" $output]
} -result {1 1}

test spacing-no-row {a cell with groups and no limits row is named} -body {
    lassign [run_case no_row $two "[nmos 0 0 Q1][nmos 3 0 Q2]" 0] status output
    list $status [string match "*note: TCELL has sensitive groups but no spec row for spacing.TCELL_min_sep_um*" \
        $output] [figure $output TCELL_min_sep_um]
} -result {0 1 2.000}

test spacing-row {a cell with its limits row gets no note} -body {
    lassign [run_case row $two "[nmos 0 0 Q1][nmos 3 0 Q2]"] status output
    list $status [string match "*note:*" $output]
} -result {0 0}

file delete -force $scratch
puts "spacing.test: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
cleanupTests
