# ------------------------------------------------------------------------
# layout.tcl      KLayout generator runs
# ------------------------------------------------------------------------

namespace eval ::pemring::layout {
    variable scripts klayout
    variable output  build/gds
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
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH" {} {PEMRING USAGE}
    }

    # Draw into a partial file, so that a failed run leaves no GDS behind
    file mkdir $output
    set target    [file join $output $cell.gds]
    set temporary [file join $output $cell.partial.gds]
    file delete -force $temporary
    set ::env(KLAYOUT_PATH) $technology
    set status [catch {
        exec klayout -zz -rd design=$source -rd out=$temporary -r $script 2>@1
    } result]
    if {$status || ![file exists $temporary]} {
        file delete -force $temporary
        error "layout generator for $cell failed:\n$result" {} {PEMRING TOOL}
    }
    file rename -force $temporary $target
    return [list $target $result]
}
