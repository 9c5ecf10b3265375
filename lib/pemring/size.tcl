# ------------------------------------------------------------------------
# size.tcl        RTWO sizing from the design equations
# ------------------------------------------------------------------------

namespace eval ::pemring::size {}

# ---------------------------------------------------------------- inputs

proc ::pemring::size::check_rtwo {options} {
    set f0     [dict get $options f0]
    set cells  [dict get $options cells]
    set phases [dict get $options phases]
    set vcc    [dict get $options vcc]

    if {![string is double -strict $f0] || $f0 < 1e9 || $f0 > 100e9} {
        error "-f0 $f0 is outside 1 GHz to 100 GHz (give it in Hz, as 17.5e9)" {} {PEMRING USAGE}
    }
    if {![string is integer -strict $cells] || $cells < 2} {
        error "-cells $cells: a ring needs at least 2 gain cells" {} {PEMRING USAGE}
    }
    if {![string is integer -strict $phases] || $phases != 2 * $cells} {
        error "-phases $phases: each gain cell gives two taps, so -phases must be [expr {2 * $cells}]" {} {PEMRING USAGE}
    }
    if {![string is double -strict $vcc] || $vcc < 1.0 || $vcc > 2.0} {
        error "-vcc $vcc is outside 1.0 V to 2.0 V" {} {PEMRING USAGE}
    }
}

# ---------------------------------------------------------------- sizing

proc ::pemring::size::rtwo {options} {
    check_rtwo $options
    ::pemring::kit::root [dict get $options kit]

    set source [::pemring::design::path rtwo_cell]
    set design [::pemring::design::read $source]
    set target [file join cells rtwo_cell.spice]
    ::pemring::netlist::write $design $source $target

    set f0     [dict get $options f0]
    set phases [dict get $options phases]
    set rows {}
    lappend rows [list "target f0"      [format %.4g [expr {$f0 / 1e9}]] GHz input]
    lappend rows [list "gain cells"     [dict get $options cells] "" input]
    lappend rows [list "taps"           $phases "" input]
    lappend rows [list "tap step"       [format %.4g [expr {360.0 / $phases}]] deg "360 / taps"]
    lappend rows [list "VCC"            [dict get $options vcc] V input]
    foreach device [dict get $design devices] {
        set params [dict get $device params]
        lappend rows [list [dict get $device name] [::pemring::netlist::parameters [dict get $device model] $params] "" [dict get $device model]]
    }
    ::pemring::cli::table {quantity value unit source} $rows
    puts "status: [dict get $design status]"
    puts "not built: the line model, Cn, the predictions and the VCC check at ss (signoff/pending pemring:size:rtwo)"
    return $target
}
