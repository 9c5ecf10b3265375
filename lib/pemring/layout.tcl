# ------------------------------------------------------------------------
# layout.tcl      KLayout generator runs
# ------------------------------------------------------------------------

namespace eval ::pemring::layout {
    variable scripts klayout
    variable output  build/gds
    variable records build/layout
    variable lock    /tmp/pemring-klayout.lock
}

# The kit's PCell library writes a fixed file under /tmp while it loads, so
# every KLayout job of the project waits for the one before it
proc ::pemring::layout::klayout {args} {
    variable lock
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH" {} {PEMRING USAGE}
    }
    if {[auto_execok flock] eq ""} {
        error "flock is not on PATH; it keeps KLayout jobs apart" {} {PEMRING USAGE}
    }
    return [exec flock $lock klayout -zz {*}$args 2>@1]
}

proc ::pemring::layout::draw {cell kit} {
    variable scripts
    variable output

    set technology [::pemring::kit::klayout_path $kit]
    set source [::pemring::design::path $cell]
    ::pemring::design::read $source
    set script [file join $scripts $cell.py]
    if {![file exists $script]} {
        error "no layout generator for $cell ($script)" {} {PEMRING USAGE}
    }

    # Draw into a partial file, so that a failed run leaves no GDS behind
    file mkdir $output
    set target    [file join $output $cell.gds]
    set temporary [file join $output $cell.partial.gds]
    file delete -force $temporary
    set ::env(KLAYOUT_PATH) $technology
    set status [catch {
        klayout -rd design=$source -rd out=$temporary -r $script
    } result]
    if {$status || ![file exists $temporary]} {
        file delete -force $temporary
        error "layout generator for $cell failed:\n$result" {} {PEMRING TOOL}
    }
    file rename -force $temporary $target
    return [list $target $result]
}

# ---------------------------------------------------------------- core

# The gain cell first, then the core around it, the sectioned copy of the
# core and the ring's record, all through partial files
proc ::pemring::layout::draw_core {kit} {
    variable scripts
    variable output
    variable records

    lassign [draw rtwo_cell $kit] cell_gds cell_log
    set source [::pemring::design::path rtwo]
    ::pemring::design::json $source "the design point" "; run pemring size rtwo first"
    set targets [dict create \
        out      [file join $output rtwo_core.gds] \
        sections [file join $output rtwo_core_sections.gds] \
        ring     [file join $records rtwo_core.ring.json]]
    file mkdir $output $records
    set arguments [list -rd design=$source -rd cell=$cell_gds]
    dict for {name target} $targets {
        file delete -force $target.partial
        lappend arguments -rd $name=$target.partial
    }
    set status [catch {
        klayout {*}$arguments -r [file join $scripts rtwo_core.py]
    } result]
    set missing [lmap target [dict values $targets] {expr {[file exists $target.partial] ? [continue] : $target}}]
    if {$status || [llength $missing] > 0} {
        foreach target [dict values $targets] {
            file delete -force $target.partial
        }
        error "layout generator for rtwo_core failed:\n$result" {} {PEMRING TOOL}
    }
    foreach target [dict values $targets] {
        file rename -force $target.partial $target
    }
    return [list [dict values $targets] $result]
}
