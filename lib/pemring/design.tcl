# ------------------------------------------------------------------------
# design.tcl      design points in JSON
# ------------------------------------------------------------------------

package require json

namespace eval ::pemring::design {
    variable folder designs

    # Pins and parameters of each kit device, pins in subcircuit order
    variable devices {
        npn13G2      {pins {c b e bn}   integer {Nx}   length {}    }
        sg13_lv_nmos {pins {d g s b}    integer {ng}   length {w l} }
        sg13_lv_pmos {pins {d g s b}    integer {ng}   length {w l} }
        rppd         {pins {1 2 bn}     integer {b}    length {w l} }
        cap_cmim     {pins {plus minus} integer {}     length {w l} }
    }
}

# ---------------------------------------------------------------- reading

proc ::pemring::design::path {cell} {
    variable folder
    return [file join $folder $cell.json]
}

# A JSON object from a file; what names the file in messages and hint
# follows the message of a missing one
proc ::pemring::design::json {file what {hint ""}} {
    if {![file readable $file]} {
        error "$what $file is missing$hint" {} {PEMRING USAGE}
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    if {[catch {::json::json2dict $text} data]} {
        error "$what $file is not valid JSON: $data" {} {PEMRING USAGE}
    }
    if {[catch {dict size $data}]} {
        error "$what $file is not a JSON object" {} {PEMRING USAGE}
    }
    return $data
}

proc ::pemring::design::read {file} {
    set design [json $file "design point"]
    check $design $file
    return $design
}

# ---------------------------------------------------------------- checks

proc ::pemring::design::require {dictionary key where} {
    if {[catch {dict exists $dictionary $key} present] || !$present} {
        error "$where has no key '$key'" {} {PEMRING USAGE}
    }
    return [dict get $dictionary $key]
}

proc ::pemring::design::check {design file} {
    variable devices

    set cell  [require $design cell $file]
    set ports [require $design ports $file]
    set list  [require $design devices $file]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "$file: cell name '$cell' is not a SPICE name" {} {PEMRING USAGE}
    }
    if {[llength $ports] == 0 || [llength $list] == 0} {
        error "$file: a cell needs ports and devices" {} {PEMRING USAGE}
    }

    set names {}
    set nets  {}
    foreach device $list {
        set name   [require $device name "$file device"]
        set where  "$file device $name"
        set model  [require $device model $where]
        set nodes  [require $device nodes $where]
        set params [require $device params $where]
        if {![dict exists $devices $model]} {
            error "$where: model $model is not a kit device that pemring draws" {} {PEMRING USAGE}
        }
        if {$name in $names} {
            error "$where: the name is used twice" {} {PEMRING USAGE}
        }
        lappend names $name
        set entry [dict get $devices $model]
        if {[llength $nodes] != [llength [dict get $entry pins]]} {
            error "$where: $model takes [llength [dict get $entry pins]] nodes ([dict get $entry pins]), not [llength $nodes]" {} {PEMRING USAGE}
        }
        lappend nets {*}$nodes
        foreach key [dict get $entry integer] {
            set value [require $params $key $where]
            if {![string is integer -strict $value] || $value < 0} {
                error "$where: $key = '$value' is not a whole number" {} {PEMRING USAGE}
            }
        }
        foreach key [dict get $entry length] {
            set value [require $params $key $where]
            if {![string is double -strict $value] || $value < 0.1e-6 || $value > 1e-3} {
                error "$where: $key = '$value' is not a length in metres between 0.1 um and 1 mm" {} {PEMRING USAGE}
            }
        }
    }
    foreach port $ports {
        if {$port ni $nets} {
            error "$file: port $port reaches no device" {} {PEMRING USAGE}
        }
    }
    return $design
}

# ---------------------------------------------------------------- queries

proc ::pemring::design::device {design name} {
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "design point of [dict get $design cell] has no device $name" {} {PEMRING USAGE}
}
