# ------------------------------------------------------------------------
# common.tcl      shared set-up for the tcltest files
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set ::project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::project lib]
package require pemring
cd $::project

# ---------------------------------------------------------------- helpers

# A copy of the tool and its inputs, so that a command that writes cannot
# touch the repository
proc sandbox {} {
    set folder [makeDirectory sandbox_[clock clicks]]
    foreach part {bin lib designs klayout cells} {
        file copy [file join $::project $part] $folder
    }
    return $folder
}

proc pemring {folder args} {
    set status [catch {exec tclsh [file join $folder bin pemring] {*}$args 2>@1} output]
    return [list $status $output]
}

proc listing {folder} {
    set rows {}
    foreach file [lsort [glob -nocomplain -directory $folder -types f ** */* */*/*]] {
        lappend rows [list $file [file size $file] [file mtime $file]]
    }
    return $rows
}

proc usage_error {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne {PEMRING USAGE}} {
        return "wrong error code [dict get $options -errorcode]: $message"
    }
    return $message
}
