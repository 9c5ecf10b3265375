# ------------------------------------------------------------------------
# netlist.tcl     schematic netlists from design points
# ------------------------------------------------------------------------

namespace eval ::pemring::netlist {
    variable descriptions {
        rtwo_cell                 "RTWO gain cell with tap followers"
        tune_buffer_twostage      "two-stage tuning buffer, gain 2"
        tune_buffer_foldedcascode "folded-cascode tuning buffer, gain 2"
    }
}

# ---------------------------------------------------------------- values

proc ::pemring::netlist::microns {metres} {
    return "[format %.6g [expr {$metres * 1e6}]]u"
}

proc ::pemring::netlist::parameters {model params} {
    set entry [dict get $::pemring::design::devices $model]
    set words {}
    foreach key [dict get $entry integer] {
        if {$key in {ng b}} {
            continue
        }
        lappend words "$key=[dict get $params $key]"
    }
    foreach key [dict get $entry length] {
        lappend words "$key=[microns [dict get $params $key]]"
    }
    foreach key {ng b} {
        if {$key in [dict get $entry integer]} {
            lappend words "$key=[dict get $params $key]"
        }
    }
    return [join $words]
}

# ---------------------------------------------------------------- writing

proc ::pemring::netlist::text {design source} {
    variable descriptions
    set cell [dict get $design cell]
    set description "schematic of $cell"
    if {[dict exists $descriptions $cell]} {
        set description [dict get $descriptions $cell]
    }

    set rows {}
    set widest {0 0 0 0 0}
    foreach device [dict get $design devices] {
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        while {[llength $nodes] < 4} {
            lappend nodes ""
        }
        set row [list X[dict get $device name] {*}$nodes $model [parameters $model [dict get $device params]]]
        lappend rows $row
        for {set i 0} {$i < 5} {incr i} {
            set length [string length [lindex $row $i]]
            if {$length > [lindex $widest $i]} {
                lset widest $i $length
            }
        }
    }
    set modelwidth 0
    foreach row $rows {
        set modelwidth [expr {max($modelwidth, [string length [lindex $row 5]])}]
    }

    set lines {}
    lappend lines "* [format %-18s $cell.spice] $description"
    lappend lines "* written by pemring netlist from $source; rebuild it, do not edit"
    lappend lines ".subckt $cell [join [dict get $design ports]]"
    foreach row $rows {
        set line ""
        for {set i 0} {$i < 5} {incr i} {
            append line [format "%-*s " [lindex $widest $i] [lindex $row $i]]
        }
        append line [format "%-*s " $modelwidth [lindex $row 5]] [lindex $row 6]
        lappend lines [string trimright $line]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc ::pemring::netlist::write {design source target} {
    set content [text $design $source]
    file mkdir [file dirname $target]
    set temporary $target.partial
    set channel [open $temporary w]
    puts -nonewline $channel $content
    close $channel
    file rename -force $temporary $target
    return $target
}
