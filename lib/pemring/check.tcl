# ------------------------------------------------------------------------
# check.tcl       readback checks of the drawn core
# ------------------------------------------------------------------------

namespace eval ::pemring::check {
    variable script klayout/check_ring.py
}

# The readback needs klayout.db in plain Python and no PCell library, so
# it takes no KLayout lock
proc ::pemring::check::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    if {[auto_execok python3] ne ""} {
        return python3
    }
    error "no Python found; set PYTHON_EXE to a Python that has the klayout package" {} {PEMRING USAGE}
}

# ---------------------------------------------------------------- ring

# Rows {check item value target verdict}, the summary and the verdict
proc ::pemring::check::ring {gds design record} {
    variable script
    set status [catch {exec [python] $script $gds $design $record 2>@1} output]
    set rows   {}
    set result {}
    foreach line [split $output \n] {
        set fields [split $line \t]
        switch -- [lindex $fields 0] {
            row    {lappend rows [lrange $fields 1 end]}
            result {set result [lrange $fields 1 end]}
        }
    }
    if {[llength $result] != 2 || ($status && [lindex $result 0] eq "pass")} {
        regsub {\s*child process exited abnormally$} [string trim $output] {} message
        regsub {^cannot run: } $message {} message
        error "the ring check cannot run: $message" {} {PEMRING CHECK}
    }
    lassign $result verdict summary
    return [list $rows $summary $verdict]
}
