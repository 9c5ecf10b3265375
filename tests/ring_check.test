# ------------------------------------------------------------------------
# ring_check.test   readback of the drawn ring from the core's GDS
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------- helpers

# The core drawn once in a sandbox from the design points that size rtwo
# wrote at commit fcc0b85 (0.503 mm segments), with the pair's outer unit
# transistors added that the gain cell's generator now needs, kept in
# tests/cases/ring_check so that the places the cases name stay put when the
# ring is sized again; every case reads it or an edited copy
set folder [sandbox]
foreach name {rtwo.json rtwo_cell.json} {
    file copy -force [file join tests cases ring_check $name] [file join $folder designs $name]
}
lassign [pemring $folder layout rtwo] drawn drawing
set clean  [file join $folder build gds rtwo_core.gds]
set record [file join $folder build layout rtwo_core.ring.json]
set design [file join $folder designs rtwo.json]

set copies {}

proc edited {name args} {
    set target [file join [temporaryDirectory] $name.gds]
    exec [::pemring::check::python] tests/cases/ring_edits.py $::clean $::record $target {*}$args 2>@1
    lappend ::copies $target
    return $target
}

proc check_ring {gds {design ""} {record ""}} {
    if {$design eq ""} {
        set design $::design
    }
    if {$record eq ""} {
        set record $::record
    }
    pemring $::folder check ring -gds $gds -design $design -ring $record
}

# The verdict and value of a row of the printed table, cut at the columns
# of its header
proc row {output check item} {
    set lines [split $output \n]
    set header [lsearch -inline -regexp $lines {^check +item +value +target +verdict$}]
    set starts [lmap word {check item value target verdict} {string first $word $header}]
    foreach line $lines {
        set fields {}
        foreach start $starts end [lrange $starts 1 end] {
            set last [expr {$end eq "" ? "end" : $end - 1}]
            lappend fields [string trim [string range $line $start $last]]
        }
        if {[lrange $fields 0 1] eq [list $check $item]} {
            return [list [lindex $fields 4] [lindex $fields 2]]
        }
    }
    return "no row $check $item"
}

# ---------------------------------------------------------------- clean layout

test ring-1 {the drawn core passes with five real cross-overs} -body {
    lassign [check_ring $clean] status output
    list $drawn $status [lindex [row $output crossover {real cross-overs}] 0] \
        [lindex [row $output crossover {real cross-overs}] 1] [regexp {check ring: (\d+) of \1 checks pass} $output]
} -result {0 0 pass 5 1}

test ring-2 {landings, length and places pass on the drawn core, each structure passed under once} -body {
    lassign [check_ring $clean] status output
    set verdicts [list [lindex [row $output length ring] 0]]
    foreach cell {0 1 2 3} {
        foreach port {base_a base_b} {
            lappend verdicts [lindex [row $output landings "xcell$cell $port"] 0]
        }
    }
    lappend verdicts [lindex [row $output positions {largest spread}] 0]
    set under [lindex [row $output positions {under-passes on runs y0..y7}] 1]
    list [lsort -unique $verdicts] [llength $under] [::tcl::mathop::+ {*}$under]
} -result {pass 8 12}

# ---------------------------------------------------------------- landings

test ring-3 {a landing moved by one section fails the landing check} -body {
    lassign [check_ring [edited landing landing 1 base_b -52]] status output
    lassign [row $output landings {xcell1 base_b}] verdict value
    list $status $verdict [regexp {deviation -52\.000} $value] [lindex [row $output length ring] 0] \
        [lindex [row $output landings {xcell2 base_b}] 0]
} -result {1 fail 1 pass pass}

test ring-4 {the largest landing deviation is found with the larger one first} -body {
    lassign [check_ring [edited landings_first landing 1 base_b -52 landing 2 base_b -30]] status output
    list $status [row $output landings {largest deviation}]
} -result {1 {fail {-52.000 um at xcell1 base_b}}}

test ring-5 {the largest landing deviation is found with the larger one last} -body {
    lassign [check_ring [edited landings_last landing 1 base_b -30 landing 2 base_b -52]] status output
    list $status [row $output landings {largest deviation}]
} -result {1 {fail {-52.000 um at xcell2 base_b}}}

test ring-6 {a landing moved onto the corner cross-over is found there} -body {
    lassign [check_ring [edited on_corner landing 1 base_a 138]] status output
    lassign [row $output landings {xcell1 base_a}] verdict value
    list $status $verdict [regexp {on the structure at \(205\.89, 205\.89\)} $value]
} -result {1 fail 1}

# ---------------------------------------------------------------- structure places

test ring-7 {a structure moved along its side fails the positions check only} -body {
    lassign [check_ring [edited structure structure 1 quarter 2]] status output
    list $status [row $output positions {structure 1, nearer run}] [lindex [row $output length ring] 0] \
        [lindex [row $output crossover {real cross-overs}] 0] [lindex [row $output landings {largest deviation}] 0]
} -result {1 {fail {125.795 127.795 125.795 125.795 um, spread 2.000, segment 1 farthest}} pass pass pass}

test ring-8 {the farthest segment and the largest spread, larger values first} -body {
    lassign [check_ring [edited places_first structure 1 quarter 1 structure 2 quarter 3 structure 3 three_quarter 2]] status output
    list $status [lindex [row $output positions {structure 1, nearer run}] 1] [lindex [row $output positions {largest spread}] 1]
} -result {1 {125.795 126.795 128.795 125.795 um, spread 3.000, segment 2 farthest} {3.000 um, structure 1 nearer run, segment 2 at +2.500 um from the median}}

test ring-9 {the farthest segment and the largest spread, larger values last} -body {
    lassign [check_ring [edited places_last structure 1 quarter 3 structure 2 quarter 1 structure 3 three_quarter 4]] status output
    list $status [lindex [row $output positions {structure 1, nearer run}] 1] [lindex [row $output positions {largest spread}] 1]
} -result {1 {125.795 128.795 126.795 125.795 um, spread 3.000, segment 1 farthest} {4.000 um, structure 3 nearer run, segment 3 at +4.000 um from the median}}

# ---------------------------------------------------------------- cross-over count

test ring-10 {a dummy drawn as a real cross-over leaves an even count and fails} -body {
    lassign [check_ring [edited even quarter 3 0]] status output
    list $status [row $output crossover {real cross-overs}] [lindex [row $output crossover {segment 0 #1 at (115.45, 230.89)}] 1] \
        [regexp {length +ring +cannot run: the conductor closes in 2 loops} $output]
} -result {1 {fail 6} real 1}

test ring-11 {lanes joined beside a structure leave it undecided, and the check fails} -body {
    lassign [check_ring [edited bridge bridge 0]] status output
    list $status [row $output crossover {segment 0 #1 at (115.45, 230.89)}] [row $output crossover {real cross-overs}] \
        [regexp {length +ring +cannot run: } $output]
} -result {1 {fail undecided} {fail {5 (1 undecided)}} 1}

# ---------------------------------------------------------------- inputs

test ring-12 {a missing GDS fails with a message} -body {
    check_ring [file join [temporaryDirectory] no_such.gds]
} -match glob -result {1 {*GDS */no_such.gds is missing*}}

test ring-13 {a GDS without the top cell fails with a message} -body {
    check_ring [file join $folder build gds rtwo_cell.gds]
} -match glob -result {1 {*GDS */rtwo_cell.gds has no cell rtwo_core*}}

test ring-14 {a file that is no GDS fails with a message} -setup {
    set path [makeFile "not a stream file" garbled.gds]
} -body {
    check_ring $path
} -match glob -result {1 {*GDS */garbled.gds cannot be read*}}

test ring-15 {a garbled design file fails with a message} -body {
    check_ring $clean [file join $::project tests cases garbled.json]
} -match glob -result {1 {*design point */garbled.json is not JSON*}}

test ring-16 {a ring record without the landing shift fails with a message} -setup {
    set path [makeFile {{"stub_pitch_um": 4.0}} no_shift.json]
} -body {
    check_ring $clean $design $path
} -match glob -result {1 {*no_shift.json has no landing_shift_um*}}

test ring-17 {check knows only the ring, the fingers, the form and the loads} -body {
    pemring $folder check core
} -match glob -result {1 {*pemring check knows ring, fingers, form and loads, not core*}}

test ring-18 {an option of the fingers check is refused on the ring check} -body {
    pemring $folder check ring -corner ff
} -match glob -result {1 {*option -corner does not belong to pemring check ring*}}

foreach copy $copies {
    file delete $copy
}
cleanupTests
