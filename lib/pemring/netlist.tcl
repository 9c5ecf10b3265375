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

# A MOS device as the extraction writes it: one finger of w / ng with
# pre_layout=0, the fingers as m, so that the kit's model takes the
# finger's own overlap and fringe
proc ::pemring::netlist::post_layout {model params} {
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set words [list w=[microns [expr {[dict get $params w] / $fingers}]] l=[microns [dict get $params l]] pre_layout=0]
    if {$fingers > 1} {
        lappend words m=$fingers
    }
    return [join $words]
}

proc ::pemring::netlist::is_mos {model} {
    return [expr {$model in {sg13_lv_nmos sg13_lv_pmos}}]
}

# ---------------------------------------------------------------- writing

# form schematic writes the devices as drawn, for LVS; form post_layout
# writes each MOS as post_layout does and adds the loads, a list of
# {name plus minus farads} capacitors inside the cell
proc ::pemring::netlist::text {design source {form schematic} {loads {}}} {
    if {$form ni {schematic post_layout}} {
        error "netlist form $form is neither schematic nor post_layout" {} {PEMRING USAGE}
    }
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
        if {$form eq "post_layout" && [is_mos $model]} {
            set words [post_layout $model [dict get $device params]]
        } else {
            set words [parameters $model [dict get $device params]]
        }
        set row [list X[dict get $device name] {*}$nodes $model $words]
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
    if {$form eq "post_layout"} {
        lappend lines "* post-layout form: MOS fingers as m with pre_layout=0, wiring loads of the last extraction"
    }
    lappend lines ".subckt $cell [join [dict get $design ports]]"
    foreach row $rows {
        set line ""
        for {set i 0} {$i < 5} {incr i} {
            append line [format "%-*s " [lindex $widest $i] [lindex $row $i]]
        }
        append line [format "%-*s " $modelwidth [lindex $row 5]] [lindex $row 6]
        lappend lines [string trimright $line]
    }
    foreach load $loads {
        lassign $load name plus minus farads
        lappend lines [format "C%-*s %-*s %-*s %.6g" [expr {[lindex $widest 0] - 1}] $name \
            [lindex $widest 1] $plus [lindex $widest 2] $minus $farads]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc ::pemring::netlist::write {design source target {form schematic} {loads {}}} {
    set content [text $design $source $form $loads]
    file mkdir [file dirname $target]
    set temporary $target.partial
    set channel [open $temporary w]
    puts -nonewline $channel $content
    close $channel
    file rename -force $temporary $target
    return $target
}
