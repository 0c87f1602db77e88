# Corners and ngspice start-up for runs outside the sign-off

namespace eval kit {}

# Corner of the locked limits file as a dict of process, vdd and temp
proc kit::corner {limits name} {
    if {![file readable $limits]} {
        return -code error "cannot read $limits"
    }
    set handle [open $limits]
    set text [read $handle]
    close $handle
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set rest [string range $text [lindex $block 1]+1 end]
        regexp {^(.*?)(?=\n\s*\[|$)} $rest -> rest
        if {[regexp -line {^\s*name\s*=\s*"([^"]*)"} $rest -> found] && $found eq $name} {
            set corner {}
            foreach key {process vdd temp} {
                if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s#\]+)\"?" $rest -> value]} {
                    return -code error "corner $name in $limits has no $key"
                }
                dict set corner $key $value
            }
            return $corner
        }
    }
    return -code error "no corner $name in $limits"
}

# Header with the kit's low-voltage MOS models at a corner, as the sign-off gives its benches
proc kit::header {limits name path} {
    if {![info exists ::env(PDK_ROOT)]} {
        return -code error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $models]} {
        return -code error "missing $models"
    }
    set corner [kit::corner $limits $name]
    set handle [open $path w]
    puts $handle "* $name"
    puts $handle ".lib $models mos_[dict get $corner process]"
    puts $handle ".temp [dict get $corner temp]"
    puts $handle ".param vdd=[dict get $corner vdd]"
    close $handle
    return $path
}

# Start-up file that loads the kit's compact models on one thread; point SPICE_USERINIT_DIR at its folder
proc kit::spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set files [lsort [glob -nocomplain -directory $osdi *.osdi]]
    if {[llength $files] == 0} {
        return -code error "no compact models in $osdi"
    }
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach file $files {
        puts $handle "osdi '$file'"
    }
    close $handle
    return $folder
}
