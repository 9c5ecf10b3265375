# ------------------------------------------------------------------------
# ngspice.tcl     batch runs and their output tables
# ------------------------------------------------------------------------

namespace eval ::pemring::ngspice {}

# ---------------------------------------------------------------- runs

proc ::pemring::ngspice::run {folder deck text {kit ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH" {} {PEMRING TOOL}
    }
    ::pemring::kit::prepare_run $folder $kit
    set path [file join $folder $deck]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    # ngspice reads .spiceinit from the working folder only
    set log [file join $folder [file rootname $deck].log]
    set environment [::pemring::kit::ngspice_environment $kit]
    set saved [array get ::env]
    array set ::env $environment
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& [file tail $log]} message]
    cd $here
    foreach key [dict keys $environment] {
        if {[dict exists $saved $key]} {
            set ::env($key) [dict get $saved $key]
        } else {
            unset ::env($key)
        }
    }

    set output ""
    if {[file readable $log]} {
        set channel [open $log r]
        set output [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed on $path ($message); see $log" {} {PEMRING TOOL}
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
            error "ngspice reported '[string trim $line]' on $path; see $log" {} {PEMRING TOOL}
        }
    }
    return $output
}

# ---------------------------------------------------------------- numbers

# A decimal number as ngspice prints one; nan, inf and hexadecimal are not
proc ::pemring::ngspice::number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# ---------------------------------------------------------------- printed values

# Lines "name = number" of the log, for the names asked for; every name
# must appear once with a number
proc ::pemring::ngspice::values {output names where} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            if {$name ni $names} {
                continue
            }
            if {![number $value]} {
                error "$where: $name = '$value' is not a number" {} {PEMRING MEASURE}
            }
            if {[dict exists $found $name]} {
                error "$where: $name is printed twice" {} {PEMRING MEASURE}
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where: no value of $name" {} {PEMRING MEASURE}
        }
    }
    return $found
}

# ---------------------------------------------------------------- wrdata tables

# A table written by wrdata with wr_singlescale and wr_vecnames: a header
# of vector names, then one row of numbers per time point. Returns a dict
# of name to column, for the names asked for.
proc ::pemring::ngspice::table {path names} {
    if {![file readable $path]} {
        error "vector table $path is missing" {} {PEMRING MEASURE}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set header [lindex $lines 0]
    if {[catch {llength $header} count] || $count == 0} {
        error "$path: the header line cannot be read" {} {PEMRING MEASURE}
    }
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no vector $name (the table holds [join $header {, }])" {} {PEMRING MEASURE}
        }
        dict set columns $name $index
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[catch {llength $line} width] || $width != $count} {
            error "$path line $row: $width values where the header names $count" {} {PEMRING MEASURE}
        }
        foreach word $line {
            if {![number $word]} {
                error "$path line $row: '$word' is not a number" {} {PEMRING MEASURE}
            }
        }
        dict for {name index} $columns {
            dict lappend data $name [lindex $line $index]
        }
    }
    if {$row < 3} {
        error "$path holds fewer than two time points" {} {PEMRING MEASURE}
    }
    return $data
}
