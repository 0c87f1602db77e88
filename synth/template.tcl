# Template and cell-description reader

namespace eval template {
    variable data {}
    variable path ""
}

# Key and value lines with # comments, as in the template and .cell files
proc template::parse {file} {
    if {![file readable $file]} {
        error "$file: not found or not readable"
    }
    set result {}
    set handle [open $file]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            close $handle
            error "$file:$number: expected a key and a value"
        }
        set key [lindex $line 0]
        if {[dict exists $result $key]} {
            close $handle
            error "$file:$number: $key given twice"
        }
        set value [lrange $line 1 end]
        if {[llength $value] == 1} {
            set value [lindex $value 0]
        }
        dict set result $key $value
    }
    close $handle
    return $result
}

proc template::load {file} {
    variable data
    variable path
    set path $file
    set data [parse $file]
    return [dict size $data]
}

proc template::get {key} {
    variable data
    variable path
    if {![dict exists $data $key]} {
        error "template $path: no $key"
    }
    return [dict get $data $key]
}
