# ------------------------------------------------------------------------
# layout.test     layout generator and the layout check
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set ::env(KLAYOUT_PATH) [::pemring::kit::klayout_path]

proc klayout {args} {
    set status [catch {exec flock /tmp/pemring-klayout.lock klayout -zz {*}$args 2>@1} output options]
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
} -result {0 0 1 16 16}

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

# The base resistor sits beside the tail, so the tail's width moves the base
# stub between the vbias column (4 um from the axis) and the vccbuf column
# (12 um); 14 and 24 fingers of 10 um bring it within 1.5 um of one of them
proc tail_case {fingers} {
    set text [::pemring::extract::slurp tests/cases/rtwo_cell_tail.json "tail case"]
    set count [regsub {("name": "tail",[^\n]*"params": )\{[^\}]*\}} $text \
        "\\1{\"w\": [expr {$fingers * 10}]e-6, \"l\": 0.3e-6, \"ng\": $fingers}" text]
    if {$count != 1} {
        error "tests/cases/rtwo_cell_tail.json has no tail line to edit"
    }
    return [makeFile $text tail_$fingers.json]
}

test generator-9 {a base stub within 1.5 um of an access column is refused, on either side} -body {
    set found {}
    foreach fingers {14 15 23 24} {
        set target [file join [temporaryDirectory] tail_$fingers.gds]
        lassign [klayout -rd design=[tail_case $fingers] -rd out=$target -r klayout/rtwo_cell.py] code output
        lappend found $fingers [expr {$code ne "0"}] [regexp {base stub would meet} $output] [file exists $target]
        file delete -force $target
    }
    set found
} -result {14 1 1 0 15 0 0 1 23 0 0 1 24 1 1 0}

# ---------------------------------------------------------------- the core

proc ring_record {folder} {
    return [::pemring::design::json [file join $folder build layout rtwo_core.ring.json] "the ring record"]
}

test core-1 {the core, its sectioned copy and the ring record are written} -setup {
    set core [sandbox]
} -body {
    lassign [pemring $core layout rtwo] status output
    set files [lmap name {gds/rtwo_core.gds gds/rtwo_core_sections.gds layout/rtwo_core.ring.json} {
        file exists [file join $core build $name]
    }]
    list $status $files
} -result {0 {1 1 1}}

test core-2 {every tap is one segment after the one before, and the conductor is 8 segments to the 5 nm grid} -body {
    set ring [ring_record $core]
    set segment [dict get $ring segment_um]
    set taps [dict get $ring taps]
    set worst 0.0
    for {set k 1} {$k < [llength $taps]} {incr k} {
        set step [expr {[dict get [lindex $taps $k] s_um] - [dict get [lindex $taps [expr {$k - 1}]] s_um]}]
        set worst [expr {max($worst, abs($step - $segment))}]
    }
    list [lmap tap $taps {dict get $tap tap}] [expr {$worst < 0.01}] \
        [expr {abs([dict get $ring length_um] - 8 * $segment) < 0.05}]
} -result {{y0 y1 y2 y3 y4 y5 y6 y7} 1 1}

test core-3 {sections cover the ring once, none over 50 um, and every record names one} -body {
    set ring [ring_record $core]
    set total 0.0
    set longest 0.0
    set names {}
    foreach section [dict get $ring sections] {
        set total [expr {$total + [dict get $section length_um]}]
        set longest [expr {max($longest, [dict get $section length_um])}]
        lappend names [dict get $section name]
    }
    foreach stub [dict get $ring stubs] {
        foreach section [dict get $stub sections] {
            set longest [expr {max($longest, [dict get $section length_um])}]
            lappend names [dict get $section name]
        }
    }
    set unknown [lmap terminal [dict get $ring terminals] {
        expr {[dict get $terminal section] in $names ? [continue] : [dict get $terminal section]}
    }]
    list [expr {abs($total - [dict get $ring length_um]) < 0.01}] [expr {$longest <= 50.0}] $unknown \
        [llength [dict get $ring stubs]] [llength [dict get $ring terminals]]
} -result {1 1 {} 8 16}

test core-4 {each cell's a sits on the inner lane and its stubs land on both lanes upstream} -body {
    set ring [ring_record $core]
    set lanes [lmap tap [dict get $ring taps] {list [dict get $tap port] [dict get $tap lane]}]
    set landed {}
    foreach stub [dict get $ring stubs] {
        dict lappend landed [dict get $stub instance] [dict get $stub lane]
    }
    list [lsort -unique $lanes] [lsort -unique [lmap {name pair} $landed {lsort $pair}]]
} -result {{{a inner} {b outer}} {{inner outer}}}

test core-5 {a segment too short for the rails and channel is refused, with no file written} -setup {
    set short [sandbox]
    file copy -force tests/cases/rtwo_short_segment.json [file join $short designs rtwo.json]
} -body {
    lassign [pemring $short layout rtwo] status output
    list $status [regexp {leaves no room} $output] [file exists [file join $short build gds rtwo_core.gds]] \
        [file exists [file join $short build layout rtwo_core.ring.json]]
} -result {1 1 0 0}

# The b stub's detour to equal length sits 70 um along the channel from
# the cell's axis; under 487.4 um of segment the channel's corner reaches it
proc segment_of {folder microns} {
    set path [file join $folder designs rtwo.json]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regsub {"segment_m"\s*:\s*[0-9.eE+-]+} $text "\"segment_m\": [expr {$microns * 1e-6}]" text]} {
        error "no segment_m in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test core-7 {a segment of 487 um brings the channel's corner onto the stubs' detour and is refused; 488 um is drawn} -setup {
    set near [sandbox]
    set far [sandbox]
    segment_of $near 487
    segment_of $far 488
} -body {
    lassign [pemring $near layout rtwo] refused output
    lassign [pemring $far layout rtwo] drawn
    list $refused [regexp {brings the channel's corner onto the stubs' detour} $output] \
        [file exists [file join $near build gds rtwo_core.gds]] $drawn [file exists [file join $far build gds rtwo_core.gds]]
} -result {1 1 0 0 1}

test core-6 {a garbled design point is refused, with no file written} -setup {
    set garbled [sandbox]
    file copy -force tests/cases/garbled.json [file join $garbled designs rtwo.json]
} -body {
    lassign [pemring $garbled layout rtwo] status output
    list $status [file exists [file join $garbled build gds rtwo_core.gds]]
} -result {1 0}

cleanupTests
