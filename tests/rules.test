# Design-rule reader tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

source [file join synth rules.tcl]

set cases [file join tests cases rules]
set kit_tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
set kit_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

# Load a case file by name
proc load_case {name} {
    return [rules::load_tech [file join $::cases $name]]
}

# Copy a case into a scratch folder with one edit, and return the copy's path
proc edited_case {name from to} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "edited_case: $from not in $name"
    }
    close [file tempfile probe]
    file delete $probe
    set folder [file join [file dirname $probe] rules-test-[pid]]
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

proc drop_scratch {} {
    close [file tempfile probe]
    file delete $probe
    file delete -force [file join [file dirname $probe] rules-test-[pid]]
}

# Kit tech file and technology LEF
test kit-load {kit tech file loads with its includes} -body {
    expr {[rules::load_tech $kit_tech] > 100 && [llength $rules::files] >= 3}
} -result 1

test kit-gat-a {Gat.a from the kit} -body {
    rules::get Gat.a
} -result 0.13

test kit-cnt-c {Cnt.c from the kit} -body {
    rules::get Cnt.c
} -result 0.07

test kit-cnt-c-ndc {Cnt.c on ndc from the kit} -body {
    rules::get Cnt.c ndc
} -result 0.07

test kit-nw-f {NW.f from the kit} -body {
    rules::get NW.f
} -result 0.24

test kit-lu-d {LU.d read from its message, the value field being 0} -body {
    rules::get LU.d
} -result 6.0

test kit-psd-j {pSD.j + pSD.c1 from the kit} -body {
    rules::get "pSD.j + pSD.c1"
} -result 0.33

test kit-act-d {area rule Act.d in um^2} -body {
    rules::get Act.d
} -result 0.122

test kit-unclosed-quote {kit messages without a closing quote} -body {
    list [rules::get Cnt.g1] [rules::get pSD.e/f]
} -result {0.09 0.3}

test kit-psd-b-missing {pSD.b is in no kit file and must fail by name} -body {
    rules::get pSD.b
} -returnCodes error -match glob -result {rule pSD.b: not found in *}

test kit-act-e-area-message {a width rule whose message holds only an area must fail} -body {
    rules::get Act.e
} -returnCodes error -match glob -result {rule Act.e: value 0 and no length in um in its message*}

test kit-psd-grow {PSD grows 0.03 um around allpactivetap} -body {
    rules::bloat PSD allpactivetap
} -result 0.03

test kit-lef-pitch {Metal1 and Metal2 pitches from the technology LEF} -body {
    rules::load_lef $kit_lef
    list [rules::lef Metal1 PITCH] [rules::lef Metal2 PITCH]
} -result {0.42 0.48}

# Small tech files
test case-present {a rule present in a small file} -body {
    load_case basic.tech
    rules::get Gat.a
} -result 0.13

test case-missing {a missing rule fails naming it} -body {
    load_case basic.tech
    rules::get Gat.z
} -returnCodes error -match glob -result {rule Gat.z: not found in *basic.tech*}

test case-missing-layer {a rule missing on the asked layer fails naming both} -body {
    load_case basic.tech
    rules::get Gat.a pdc
} -returnCodes error -match glob -result {rule Gat.a pdc: not found in *}

test case-area {area rule in um^2} -body {
    load_case basic.tech
    rules::get Act.d
} -result 0.122

foreach {order file} {low duplicate_low_first.tech high duplicate_high_first.tech} {
    test case-duplicate-$order {two values for the same layers fail naming the rule} -body {
        load_case $file
        rules::get Gat.a
    } -returnCodes error -result {rule Gat.a: two values (0.13 and 0.15) for the same layers allpoly}

    test case-duplicate-$order-other {other rules of that file still read} -body {
        load_case $file
        rules::get Gat.b
    } -result 0.18

    test case-duplicate-grow-$order {two PSD grows around one type fail} -body {
        load_case $file
        rules::bloat PSD allpactivetap
    } -returnCodes error -match glob -result {cifoutput grow of PSD around allpactivetap: two values*}
}

test case-rounding {690 drc units read as 0.69 without rounding noise} -body {
    load_case basic.tech
    rules::get nSDB.c
} -result 0.69

test case-layers-no-layer {one name, two layers, two values: asking without a layer fails} -body {
    load_case basic.tech
    rules::get Cnt.c
} -returnCodes error -result {rule Cnt.c: values 0.07, 0.09 differ by layers; name a layer}

test case-layers-each {one name, two layers: each layer gives its own value} -body {
    load_case basic.tech
    list [rules::get Cnt.c ndc] [rules::get Cnt.c pdc] [rules::get Cnt.c ndiff]
} -result {0.07 0.09 0.07}

test case-continued {name on the continued line} -body {
    load_case basic.tech
    rules::get "pSD.j + pSD.c1"
} -result 0.33

test case-continued-inside-name {name broken by a continued line} -body {
    load_case basic.tech
    rules::get "pSD.i + pSD.d1"
} -result 0.33

test case-edge {edge rule} -body {
    load_case basic.tech
    rules::get pSD.j
} -result 0.3

test case-two-names {one message naming two rules, number in the message} -body {
    load_case basic.tech
    list [rules::get LU.d] [rules::get LU.d1]
} -result {6.0 6.0}

test case-unclosed-quote {messages without a closing quote, and the line after them} -body {
    load_case basic.tech
    list [rules::get Cnt.g1] [rules::get pSD.e/f] [rules::get M1.a]
} -result {0.09 0.3 0.16}

test case-zero-no-length {value 0 and no length in the message fails} -body {
    load_case basic.tech
    rules::get NW.x
} -returnCodes error -match glob -result {rule NW.x: value 0 and no length in um in its message*basic.tech:*}

test case-zero-area-message {value 0 on a width rule whose message holds an area fails} -body {
    load_case basic.tech
    rules::get Act.e
} -returnCodes error -match glob -result {rule Act.e: value 0 and no length in um*}

test case-zero-two-lengths {value 0 with two lengths in the message fails} -body {
    load_case basic.tech
    rules::get M1.w
} -returnCodes error -match glob -result {rule M1.w: value 0 and more than one length in um*}

test case-zero-area {value 0 on an area rule reads um^2 from the message} -body {
    load_case basic.tech
    rules::get Act.h
} -result 0.15

test case-directive {a drc line without a message is a directive and is skipped} -body {
    load_case basic.tech
    rules::get Gat.a
} -result 0.13

test case-directive-only {a rule named only in a line without a message is missing} -body {
    load_case basic.tech
    rules::get Gat.b
} -returnCodes error -match glob -result {rule Gat.b: not found in *}

test case-two-parentheses {a message with a remark in parentheses is named from the last pair} -body {
    load_case two_parentheses.tech
    list [rules::get Slt.c] [rules::get Gat.a] [catch {rules::get "except pads"}] [catch {rules::get drawn}]
} -result {30.0 0.13 1 1}

test kit-slt-c {the kit's Metal7 Slt.c, whose message also holds "(except pads)"} -body {
    rules::load_tech $kit_tech
    list [rules::names_of {Metal7 maximum width without slots (except pads) < %d (Slt.c)}] [rules::get Slt.c]
} -result {Slt.c 30.0}

test case-garbled-value {a rule with a message and no number fails at load} -body {
    load_case garbled_value.tech
} -returnCodes error -match glob -result {tech file *garbled_value.tech line 6: spacing rule has no number*}

test case-include {a rule from an included file} -body {
    load_case include_main.tech
    list [rules::get Gat.a] [llength $rules::files]
} -result {0.13 2}

test case-include-missing {a missing included file fails naming it} -body {
    load_case include_missing.tech
} -returnCodes error -match glob -result {tech file *include_missing.tech line 8: included file include_nofile not found*}

test case-tech-missing {a missing tech file fails} -body {
    load_case nokit.tech
} -returnCodes error -match glob -result {tech file *nokit.tech: not found or not readable}

test case-no-drc-scale {a tech file without a drc scalefactor fails} -body {
    rules::load_tech [edited_case basic.tech " scalefactor 10\n" "\n"]
} -cleanup drop_scratch -returnCodes error -match glob -result {*no drc scalefactor*}

test case-drc-scale-garbled {a drc scalefactor that is not a number fails} -body {
    rules::load_tech [edited_case basic.tech " scalefactor 10\n" " scalefactor ten\n"]
} -cleanup drop_scratch -returnCodes error -match glob -result {*drc scalefactor not read*}

test case-grow-garbled {a bloat-or without a number fails} -body {
    rules::load_tech [edited_case basic.tech "allpactivenontap * 180" "allpactivenontap * wide"]
} -cleanup drop_scratch -returnCodes error -match glob -result {*basic.tech line * bloat-or distance not read*}

test case-cif-unit {an unknown cifoutput unit fails instead of reading centimicrons} -body {
    rules::load_tech [edited_case basic.tech "scalefactor 10  nanometers\n gridlimit" \
        "scalefactor 10  nanometer\n gridlimit"]
} -cleanup drop_scratch -returnCodes error -match glob -result {*cifoutput scalefactor not read*}

test case-cif-centimicrons {without nanometers the cifoutput scale is in centimicrons} -body {
    rules::load_tech [edited_case basic.tech "scalefactor 10  nanometers\n gridlimit" \
        "scalefactor 1\n gridlimit"]
    list [rules::get Gat.a] [rules::bloat PSD allpactivetap]
} -cleanup drop_scratch -result {0.13 0.3}

test case-grow {PSD grow from the gdsii style only} -body {
    load_case basic.tech
    list [rules::bloat PSD allpactivetap] [rules::bloat PSD allpactivenontap]
} -result {0.03 0.18}

test case-grow-missing {a grow that is not in the file fails} -body {
    load_case basic.tech
    rules::bloat NSD allpactivetap
} -returnCodes error -result {cifoutput grow of NSD around allpactivetap: not found}

test case-cut {contact cuts from the gdsii style only, with the larger separation} -body {
    load_case basic.tech
    rules::cut CONT
} -result {0.0 0.16 0.2}

test case-cut-order {the larger separation is kept whichever rule comes first} -body {
    rules::load_tech [edited_case basic.tech "squares-grid 0 160 180" "squares-grid 0 160 220"]
    rules::cut CONT
} -cleanup drop_scratch -result {0.0 0.16 0.22}

test case-cut-sizes {two cut sizes on one layer fail} -body {
    rules::load_tech [edited_case basic.tech "squares-grid 0 160 200" "squares-grid 0 170 200"]
    rules::cut CONT
} -cleanup drop_scratch -returnCodes error -match glob -result {cifoutput cuts of CONT: two sizes (160 and 170)*}

test case-cut-garbled {a squares rule without its three numbers fails} -body {
    rules::load_tech [edited_case basic.tech "squares-grid 0 160 180" "squares-grid 0 160"]
} -cleanup drop_scratch -returnCodes error -match glob -result {*basic.tech line * squares-grid not read*}

test case-cut-missing {a layer without a squares rule fails} -body {
    load_case basic.tech
    rules::cut VIA1
} -returnCodes error -result {cifoutput cuts of VIA1: no squares rule found}

test kit-cut {the kit's contact cuts} -body {
    rules::load_tech $kit_tech
    rules::cut CONT
} -result {0.0 0.16 0.2}

test case-grown {a layer's grow counts each repeat} -body {
    load_case basic.tech
    rules::grown drc halo
} -result 0.07

test case-grown-missing {a layer with no grow fails} -body {
    load_case basic.tech
    rules::grown drc nothing
} -returnCodes error -result {cifoutput style drc: no grow of nothing found}

test case-grown-garbled {a repeat without a count fails} -body {
    rules::load_tech [edited_case basic.tech "repeat 3" "repeat three"]
} -cleanup drop_scratch -returnCodes error -match glob -result {*basic.tech line * repeat count not read*}

test kit-halo {the kit's LU.d check grows tie contacts by 6 um} -body {
    rules::load_tech $kit_tech
    rules::grown drc tap_contact_halo
} -result 6.0

# Technology LEF
test lef-width-after-table {WIDTH after a spacing table is the layer width} -body {
    rules::load_lef [file join $cases tech.lef]
    list [rules::lef Metal1 PITCH] [rules::lef Metal1 WIDTH] [rules::lef Metal1 DIRECTION]
} -result {0.42 0.16 HORIZONTAL}

test lef-key-missing {a key the layer lacks fails} -body {
    rules::load_lef [file join $cases tech.lef]
    rules::lef Metal2 PITCH
} -returnCodes error -result {technology LEF: no PITCH for layer Metal2}

test lef-layer-missing {a layer the LEF lacks fails} -body {
    rules::load_lef [file join $cases tech.lef]
    rules::lef Metal9 PITCH
} -returnCodes error -result {technology LEF: no PITCH for layer Metal9}

foreach layer {Metal3 Metal4} {
    test lef-two-values-$layer {a key given twice with two values fails} -body {
        rules::load_lef [file join $cases tech.lef]
        rules::lef $layer PITCH
    } -returnCodes error -result "technology LEF: layer $layer has PITCH 0.42 and 0.48"
}

test lef-grid {manufacturing grid of the kit and of a small LEF} -body {
    list [rules::grid $kit_lef] [rules::grid [file join $cases tech.lef]]
} -result {0.005 0.005}

test lef-grid-missing {a LEF without a manufacturing grid fails} -body {
    rules::grid [file join $cases unterminated.lef]
} -returnCodes error -match glob -result {technology LEF *unterminated.lef: no MANUFACTURINGGRID}

test lef-grid-file-missing {a missing LEF fails when asked for its grid} -body {
    rules::grid [file join $cases nokit.lef]
} -returnCodes error -match glob -result {technology LEF *nokit.lef: not found or not readable}

test lef-missing {a missing technology LEF fails} -body {
    rules::load_lef [file join $cases nokit.lef]
} -returnCodes error -match glob -result {technology LEF *nokit.lef: not found or not readable}

test lef-unterminated {a LAYER without END fails} -body {
    rules::load_lef [file join $cases unterminated.lef]
} -returnCodes error -match glob -result {technology LEF *: LAYER Metal1 at line 5 has no END}

# Via landings
test via-landing-kit {smallest Via1 landing of the kit on Metal1 and Metal2} -body {
    rules::load_lef $kit_lef
    rules::via_landing Metal1 Metal2
} -result {{0.21 0.29} {0.2 0.29}}

foreach order {first last} {
    test via-landing-small-$order "the via with the smaller Metal1 area wins when it comes $order" -body {
        rules::load_lef [file join $cases via_small_$order.lef]
        rules::via_landing Metal1 Metal2
    } -result {{0.2 0.3} {0.2 0.4}}
}

test via-landing-tie-lower {of equal Metal1 areas, the narrower Metal1 in x wins} -body {
    rules::load_lef [file join $cases via_tie_lower.lef]
    rules::via_landing Metal1 Metal2
} -result {{0.2 0.3} {0.3 0.2}}

test via-landing-tie-upper {of equal Metal1 landings, the narrower Metal2 in x wins} -body {
    rules::load_lef [file join $cases via_tie_upper.lef]
    rules::via_landing Metal1 Metal2
} -result {{0.2 0.3} {0.2 0.3}}

test via-landing-none {no via between the layers fails naming them} -body {
    rules::load_lef [file join $cases via_none.lef]
    rules::via_landing Metal1 Metal2
} -returnCodes error -result {technology LEF: no VIA joins Metal1 and Metal2}

test via-unterminated {a VIA without END fails} -body {
    rules::load_lef [file join $cases via_unterminated.lef]
} -returnCodes error -match glob -result {technology LEF *via_unterminated.lef: VIA Via1_XX at line 3 has no END}

cleanupTests
