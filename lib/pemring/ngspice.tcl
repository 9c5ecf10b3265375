# ------------------------------------------------------------------------
# ngspice.tcl     batch runs and their output tables
# ------------------------------------------------------------------------

namespace eval ::pemring::ngspice {}

# ---------------------------------------------------------------- runs

proc ::pemring::ngspice::run {folder deck text {kit ""}} {
    return [lindex [run_many [list [list $folder $deck $text]] $kit] 0]
}

proc ::pemring::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Runs each job {folder deck text} as batch ngspice in its own folder, at
# most one per core at a time, and returns the standard outputs in job
# order. Notes on standard error would split printed lines, so they go to
# a file of their own. Every job runs to its end before the first failure
# is raised.
proc ::pemring::ngspice::run_many {jobs {kit ""}} {
    variable pending
    variable finished

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH" {} {PEMRING TOOL}
    }
    set environment [::pemring::kit::ngspice_environment $kit]
    set logs {}
    foreach job $jobs {
        lassign $job folder deck text
        ::pemring::kit::prepare_run $folder $kit
        set channel [open [file join $folder $deck] w]
        puts -nonewline $channel $text
        close $channel
        lappend logs [file join $folder [file rootname $deck].log]
    }

    # ngspice reads .spiceinit from the working folder only
    set saved [array get ::env]
    array set ::env $environment
    set limit [cores]
    set next 0
    set running 0
    set pending 0
    set finished [dict create]
    set statuses [lrepeat [llength $jobs] {}]
    while {$next < [llength $jobs] || $running > 0} {
        while {$next < [llength $jobs] && $running < $limit} {
            lassign [lindex $jobs $next] folder deck
            set log [file tail [lindex $logs $next]]
            set command [list sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2> "$4"} sh \
                $folder $deck $log [file rootname $log].err]
            set pipe [open |$command r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::pemring::ngspice::drain $pipe $next]
            incr next
            incr running
        }
        vwait ::pemring::ngspice::pending
        dict for {index status} $finished {
            lset statuses $index $status
            incr running -1
        }
        set finished [dict create]
    }
    foreach key [dict keys $environment] {
        if {[dict exists $saved $key]} {
            set ::env($key) [dict get $saved $key]
        } else {
            unset ::env($key)
        }
    }

    set outputs {}
    foreach job $jobs log $logs status $statuses {
        set path [file join {*}[lrange $job 0 1]]
        set output ""
        set messages ""
        if {[file readable $log]} {
            set channel [open $log r]
            set output [read $channel]
            close $channel
        }
        set errors [file rootname $log].err
        if {[file readable $errors]} {
            set channel [open $errors r]
            set messages [read $channel]
            close $channel
        }
        if {$status ne ""} {
            error "ngspice failed on $path ($status); see $log and $errors" {} {PEMRING TOOL}
        }
        foreach line [split "$output\n$messages" \n] {
            if {[regexp -nocase {^\s*(error|fatal)\M} $line]} {
                error "ngspice reported '[string trim $line]' on $path; see $log" {} {PEMRING TOOL}
            }
        }
        lappend outputs $output
    }
    return $outputs
}

proc ::pemring::ngspice::drain {pipe index} {
    variable pending
    variable finished
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} {
        set status $message
        if {$status eq ""} {
            set status "non-zero exit"
        }
    }
    dict set finished $index $status
    incr pending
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
