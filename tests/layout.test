# ------------------------------------------------------------------------
# layout.test     layout generator and the layout check
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set ::env(KLAYOUT_PATH) [::pemring::kit::klayout_path]

proc klayout {args} {
    set status [catch {exec klayout -zz {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set code "crash: $output"
        }
    }
    return [list $code $output]
}

proc check {gds cell ports} {
    klayout -rd gds=$gds -rd cell=$cell -rd ports=$ports -r klayout/check_layout.py
}

# Emitter windows in a layout, one for each emitter of every npn13G2
proc emitters {gds} {
    set script [makeFile {
import pya
layout = pya.Layout()
layout.read(gds)
region = pya.Region(layout.top_cell().begin_shapes_rec(layout.layer(33, 0))).merged()
print(f"emitters = {region.count()}")
} count_emitters.py]
    lassign [klayout -rd gds=$gds -r $script] code output
    if {$code ne "0" || ![regexp {emitters = (\d+)} $output - count]} {
        return "cannot count: $output"
    }
    return $count
}

# Emitters that a design point asks for, one per unit of Nx
proc emitters_wanted {design} {
    set count 0
    foreach device [dict get $design devices] {
        if {[dict get $device model] eq "npn13G2"} {
            incr count [dict get $device params Nx]
        }
    }
    return $count
}

# ---------------------------------------------------------------- the check on small cases

set cases [makeDirectory mirror_cases]
klayout -rd folder=$cases -r tests/cases/mirror_cases.py

test check-1 {a mirrored cell with labels on metal passes} -body {
    lindex [check [file join $cases symmetric.gds] t "a b"] 0
} -result 0

test check-2 {one gate shifted by 5 nm breaks the mirror} -body {
    lassign [check [file join $cases shifted.gds] t "a b"] code output
    list $code [regexp {mirror_xor_um2 GatPoly = 0\.100000} $output]
} -result {1 1}

test check-3 {a port without a label fails} -body {
    lassign [check [file join $cases unlabelled.gds] t "a b"] code output
    list $code [regexp {label b = missing} $output]
} -result {1 1}

test check-4 {a label beside its metal fails} -body {
    lassign [check [file join $cases off_metal.gds] t "a b"] code output
    list $code [regexp {label b = missing} $output]
} -result {1 1}

test check-5 {a port that is not drawn at all fails} -body {
    lassign [check [file join $cases symmetric.gds] t "a b vss"] code output
    list $code [regexp {label vss = missing} $output]
} -result {1 1}

test check-6 {a cell without emitters cannot be judged} -body {
    lindex [check [file join $cases no_emitter.gds] t "a b"] 0
} -result 2

test check-7 {a garbled GDS cannot be judged} -setup {
    set path [makeFile "not a stream file" garbled.gds]
} -body {
    lindex [check $path t "a b"] 0
} -result 2

test check-8 {a missing GDS cannot be judged} -body {
    lindex [check [file join $cases no_such.gds] t "a b"] 0
} -result 2

test check-9 {a missing cell cannot be judged} -body {
    lindex [check [file join $cases symmetric.gds] rtwo_cell "a b"] 0
} -result 2

# ---------------------------------------------------------------- the gain cell generator

test generator-1 {the gain cell is drawn, labelled and mirrored} -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder layout rtwo_cell] status output
    set design [::pemring::design::read designs/rtwo_cell.json]
    set gds [file join $folder build gds rtwo_cell.gds]
    lassign [check $gds rtwo_cell [dict get $design ports]] code report
    list $status $code [emitters $gds] [emitters_wanted $design]
} -result {0 0 12 12}

test generator-2 {a missing design point stops the generator} -body {
    set target [file join [temporaryDirectory] missing.gds]
    lassign [klayout -rd design=tests/cases/no_such_design.json -rd out=$target -r klayout/rtwo_cell.py] code output
    list [expr {$code ne "0"}] [file exists $target]
} -result {1 0}

test generator-3 {a garbled design point stops the generator} -body {
    set target [file join [temporaryDirectory] garbled.gds]
    lassign [klayout -rd design=tests/cases/garbled.json -rd out=$target -r klayout/rtwo_cell.py] code output
    list [expr {$code ne "0"}] [file exists $target]
} -result {1 0}

test generator-4 {a design point without a device stops the generator} -body {
    set target [file join [temporaryDirectory] missing_device.gds]
    lassign [klayout -rd design=tests/cases/pair_only.json -rd out=$target -r klayout/rtwo_cell.py] code output
    list [expr {$code ne "0"}] [file exists $target]
} -result {1 0}

test generator-5 {other sizes are read from the design point} -body {
    set target [file join [makeDirectory resized] rtwo_cell.gds]
    lassign [klayout -rd design=tests/cases/rtwo_cell_resized.json -rd out=$target -r klayout/rtwo_cell.py] code output
    set design [::pemring::design::read tests/cases/rtwo_cell_resized.json]
    lassign [check $target rtwo_cell [dict get $design ports]] checked report
    list $code $checked [regexp {mirror_xor_um2 GatPoly = 0\.000000} $report] [emitters $target] [emitters_wanted $design]
} -result {0 0 1 10 10}

test generator-6 {halves of unequal size are refused} -body {
    set target [file join [temporaryDirectory] unequal.gds]
    lassign [klayout -rd design=tests/cases/rtwo_cell_unequal.json -rd out=$target -r klayout/rtwo_cell.py] code output
    list [expr {$code ne "0"}] [regexp {feed_a and feed_b differ} $output] [file exists $target]
} -result {1 1 0}

test generator-7 {a tap shunt that would meet the vss riser is refused} -body {
    set target [file join [temporaryDirectory] crowded.gds]
    lassign [klayout -rd design=tests/cases/rtwo_cell_crowded.json -rd out=$target -r klayout/rtwo_cell.py] code output
    list [expr {$code ne "0"}] [regexp {tap_shunt does not fit} $output] [file exists $target]
} -result {1 1 0}

test generator-8 {a base resistor that would meet the pair is refused} -body {
    set target [file join [temporaryDirectory] long_base.gds]
    lassign [klayout -rd design=tests/cases/rtwo_cell_long_base.json -rd out=$target -r klayout/rtwo_cell.py] code output
    list [expr {$code ne "0"}] [regexp {base_resistor does not fit} $output] [file exists $target]
} -result {1 1 0}

cleanupTests
