# Site LEF writer

set synth_dir [file dirname [file normalize [info script]]]
source [file join $synth_dir rules.tcl]
source [file join $synth_dir template.tcl]

lassign $argv template_path output
if {[catch {
    template::load $template_path
    set kit [template::get kit]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    rules::load_lef [file join $::env(PDK_ROOT) $kit [template::get tech_lef]]
    set width [expr {[template::get site_pitches] * [rules::lef Metal2 PITCH]}]
    set height [expr {[template::get tracks] * [rules::lef Metal1 PITCH]}]
    set site [template::get site]

    # Write the site
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle "# $site, written by synth/site.tcl from template/polyguard.tmpl"
    puts $handle "VERSION 5.7 ;"
    puts $handle "SITE $site"
    puts $handle "  CLASS CORE ;"
    puts $handle "  SYMMETRY Y ;"
    puts $handle "  SIZE [format %.3f $width] BY [format %.3f $height] ;"
    puts $handle "END $site"
    puts $handle "END LIBRARY"
    close $handle
} message]} {
    puts stderr "site: ERROR: $message"
    exit 1
}
