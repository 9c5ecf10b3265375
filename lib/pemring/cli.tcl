# ------------------------------------------------------------------------
# cli.tcl         command dispatcher and option parsing
# ------------------------------------------------------------------------

namespace eval ::pemring::cli {
    variable commands {
        help    {usage "pemring help"                                       options {}}
        kit     {usage "pemring kit [-kit NAME] [-corner typ|ff|ss]"        options {kit ihp-sg13g2 corner typ}}
        netlist {usage "pemring netlist CELL [-o FILE]"                     options {o ""}}
        layout  {usage "pemring layout CELL|rtwo [-kit NAME]"               options {kit ihp-sg13g2}}
        size    {usage "pemring size rtwo -f0 HZ -cells N -phases N -vcc V [-itf FILE] [-loads FILE|none] | pemring size amp -topology twostage|foldedcascode -load varactor" options {kit ihp-sg13g2 f0 17.5e9 cells 4 phases 8 vcc 1.5 itf "" loads designs/rtwo_loads.json topology "" load varactor}}
        gmid    {usage "pemring gmid [-corner LIST] | pemring gmid benchmark [-corner NAME] [-device NAME]" options {corner default device ""}}
        bench   {usage "pemring bench follower|tap|tune|op|direction|startup [-corner LIST] [-design FILE] [-seed N] [-mc N] [-ramp all|LIST]" options {corner default design designs/rtwo_cell.json seed "" mc 0 ramp all}}
        buffer  {usage "pemring buffer loop|psrr|step|swing|break, as a signoff command bench" options {}}
        core    {usage "pemring core tap|tune, as a signoff command bench of the extracted rtwo_core" options {}}
        extract {usage "pemring extract rtwo [-first NETLIST] [-sections GDS] [-ring FILE] [-out FOLDER] [-loads FILE|none]" options {first "" sections "" ring "" out "" loads designs/rtwo_loads.json}}
        check   {usage "pemring check ring [-gds FILE] [-design FILE] [-ring FILE] | pemring check fingers [-corner typ] [-netlist FILE] [-fingers FILE] | pemring check form [-extracted NETLIST] [-cell FILE] [-loads FILE] | pemring check loads [-design FILE] [-loads FILE]" options {gds build/gds/rtwo_core.gds design designs/rtwo.json ring build/layout/rtwo_core.ring.json corner typ netlist build/pex/rtwo_core.spice fingers build/pex/rtwo_core.fingers.spice extracted build/signoff/rtwo/netlists/rtwo_cell.spice cell designs/rtwo_cell.json loads designs/rtwo_loads.json}}
        compare {usage "pemring compare [-design FILE] [-simulated FILE] | pemring compare core [-design FILE] [-report FILE] | pemring compare gbw [-topology twostage|foldedcascode] [-corner typ] [-design FILE] [-simulated FILE]" options {design designs/rtwo.json simulated build/bench/model/tap.csv report build/signoff/rtwo/report.json topology "" corner typ}}
    }
}

# ---------------------------------------------------------------- output

proc ::pemring::cli::table {header rows} {
    set widths {}
    foreach word $header {
        lappend widths [string length $word]
    }
    foreach row $rows {
        set i 0
        foreach word $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $word])}]
            incr i
        }
    }
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    puts [string trimright [format $format {*}$header]]
    puts [string repeat - [expr {[::tcl::mathop::+ {*}$widths] + 2 * ([llength $widths] - 1)}]]
    foreach row $rows {
        puts [string trimright [format $format {*}$row]]
    }
}

# ---------------------------------------------------------------- options

# Also keeps the options given, so that a command can refuse one that
# belongs to another of its words
proc ::pemring::cli::options {command arguments} {
    variable commands
    variable given
    set given {}
    set options [dict get $commands $command options]
    set words {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] ne "-"} {
            lappend words $word
            continue
        }
        set key [string range $word 1 end]
        if {![dict exists $options $key]} {
            error "unknown option $word for '$command'; usage: [dict get $commands $command usage]" {} {PEMRING USAGE}
        }
        if {[llength $arguments] == 0} {
            error "option $word needs a value" {} {PEMRING USAGE}
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
        lappend given $key
    }
    return [list $options $words]
}

proc ::pemring::cli::words {command words count} {
    variable commands
    if {[llength $words] != $count} {
        error "usage: [dict get $commands $command usage]" {} {PEMRING USAGE}
    }
}

# ---------------------------------------------------------------- commands

proc ::pemring::cli::run_help {options words} {
    variable commands
    words help $words 0
    set rows [lmap command [dict keys $commands] {list $command [dict get $commands $command usage]}]
    table {command usage} $rows
    puts "help: [dict size $commands] commands"
}

proc ::pemring::cli::run_kit {options words} {
    words kit $words 0
    set kit    [dict get $options kit]
    set corner [dict get $options corner]
    set root   [::pemring::kit::root $kit]
    set entry  [::pemring::kit::corner $corner]
    set rows {}
    lappend rows [list kit $root]
    foreach key {process temp vcc vbuf} {
        lappend rows [list $key [dict get $entry $key]]
    }
    foreach line [::pemring::kit::library_lines $corner $kit] {
        lappend rows [list library $line]
    }
    table {item value} $rows
    puts "kit: $kit, corner $corner"
}

proc ::pemring::cli::run_netlist {options words} {
    words netlist $words 1
    set cell   [lindex $words 0]
    set source [::pemring::design::path $cell]
    set design [::pemring::design::read $source]
    set target [dict get $options o]
    if {$target eq ""} {
        set target [file join cells $cell.spice]
    }
    ::pemring::netlist::write $design $source $target
    table {cell devices ports} [list [list $cell [llength [dict get $design devices]] [llength [dict get $design ports]]]]
    puts "netlist: wrote $target"
}

proc ::pemring::cli::run_layout {options words} {
    words layout $words 1
    set cell [lindex $words 0]
    set start [clock milliseconds]
    if {$cell in {rtwo rtwo_core}} {
        lassign [::pemring::layout::draw_core [dict get $options kit]] targets log
        puts [string trim $log]
    } else {
        lassign [::pemring::layout::draw $cell [dict get $options kit]] targets log
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    table {cell file seconds} [lmap target $targets {list $cell $target $seconds}]
    puts "layout: wrote [join $targets {, }]"
}

proc ::pemring::cli::run_size {options words} {
    words size $words 1
    variable given
    set word [lindex $words 0]
    switch -- $word {
        rtwo {
            foreach key {topology load} {
                if {$key in $given} {
                    error "option -$key belongs to pemring size amp, not to size rtwo" {} {PEMRING USAGE}
                }
            }
            set targets [::pemring::size::rtwo $options]
            puts "size rtwo: wrote [join $targets {, }]"
        }
        amp {
            foreach key {f0 cells phases vcc itf loads} {
                if {$key in $given} {
                    error "option -$key belongs to pemring size rtwo, not to size amp" {} {PEMRING USAGE}
                }
            }
            set targets [::pemring::amp::size [dict get $options topology] [dict get $options load]]
            puts "size amp: wrote [join $targets {, }]"
        }
        default {
            error "pemring size knows rtwo and amp, not $word" {} {PEMRING USAGE}
        }
    }
}

proc ::pemring::cli::run_gmid {options words} {
    if {[llength $words] > 1 || ([llength $words] == 1 && [lindex $words 0] ne "benchmark")} {
        error "usage: [dict get $::pemring::cli::commands gmid usage]" {} {PEMRING USAGE}
    }
    set corner [dict get $options corner]
    set device [dict get $options device]
    if {[llength $words] == 0} {
        if {$device ne ""} {
            error "option -device belongs to pemring gmid benchmark; the tables cover both devices" {} {PEMRING USAGE}
        }
        if {$corner eq "default"} {
            set corner typ,ff,ss
        }
        set corners [split $corner ,]
        if {[llength $corners] == 0 || "" in $corners} {
            error "no corner given; the corners are [join [::pemring::kit::corner_names] {, }]" {} {PEMRING USAGE}
        }
        set start [clock milliseconds]
        set written [::pemring::gmid::build $corners]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        table {device corner points table} $written
        set grid $::pemring::gmid::grid
        puts [format "gmid: grid of %d lengths (%s um), %d drain and %d body voltages, %d gate voltages from %s V to %s V" \
            [llength [dict get $grid l]] [join [lmap l [dict get $grid l] {format %.3g [expr {$l * 1e6}]}] {, }] \
            [llength [dict get $grid vds]] [llength [dict get $grid vsb]] \
            [llength [::pemring::gmid::gate_values $grid]] {*}[lrange [dict get $grid vgs] 0 1]]
        puts [format "gmid: wrote %d tables in %.1f s, one ngspice run per device and corner" [llength $written] $seconds]
        return
    }
    if {$corner eq "default"} {
        set corner typ
    }
    if {$device eq ""} {
        set device sg13_lv_nmos
    }
    if {[llength [split $corner ,]] != 1} {
        error "pemring gmid benchmark runs at one corner, not $corner" {} {PEMRING USAGE}
    }
    set result [::pemring::gmid::benchmark $device $corner]
    set rows {}
    set subset $::pemring::gmid::benchmark
    lappend rows [list "points" [dict get $result points] "" [format "%d lengths, %d gate voltages, vds %s V, vsb %s V" \
        [llength [dict get $subset l]] [llength [::pemring::gmid::gate_values $subset]] [dict get $subset vds] [dict get $subset vsb]]]
    lappend rows [list "one sweep" [format %.2f [dict get $result sweep_s]] s "one ngspice run, one model load"]
    lappend rows [list "one run per point" [format %.2f [dict get $result point_s]] s "[dict get $result points] ngspice runs, one at a time"]
    lappend rows [list "ratio" [format %.1f [dict get $result ratio]] "" "runs per point over one sweep"]
    set full [::pemring::gmid::point_count $::pemring::gmid::grid]
    lappend rows [list "full grid, one run per point" [format %.0f [expr {$full * [dict get $result point_s] / [dict get $result points]}]] s \
        "estimate for the $full points of one table"]
    lappend rows [list "largest gm difference" [format %.2g [expr {100 * [dict get $result gm_difference]}]] % "sweep against single runs"]
    table {quantity value unit note} $rows
    puts [format "gmid benchmark: %s at %s, one run per point takes %.1f times as long as one sweep" \
        $device $corner [dict get $result ratio]]
}

proc ::pemring::cli::run_bench {options words} {
    variable given
    words bench $words 1
    set name [lindex $words 0]
    set defaults [dict merge {follower typ,ff,ss} $::pemring::bench::ring_defaults]
    if {![dict exists $defaults $name]} {
        error "pemring bench knows [join [dict keys $defaults] {, }], not $name" {} {PEMRING USAGE}
    }
    foreach {key benches} {design follower mc {direction startup} seed startup ramp startup} {
        if {$key in $given && $name ni $benches} {
            error "option -$key belongs to pemring bench [join $benches { or }], not to bench $name" {} {PEMRING USAGE}
        }
    }
    set corner [dict get $options corner]
    if {$corner eq "default"} {
        set corner [dict get $defaults $name]
    }
    set corners [split $corner ,]
    if {$name eq "follower"} {
        set rows [::pemring::bench::follower [dict get $options design] $corners]
    } else {
        if {[llength $corners] == 0 || "" in $corners} {
            error "no corner given; the corners are [join [::pemring::kit::corner_names] {, }]" {} {PEMRING USAGE}
        }
        switch -- $name {
            direction {set rows [::pemring::bench::direction_bench $corners [dict get $options mc]]}
            startup   {set rows [::pemring::bench::startup_bench $corners [dict get $options seed] [dict get $options mc] [dict get $options ramp]]}
            default   {set rows [::pemring::bench::ring_bench $name $corners]}
        }
    }

    set figures {}
    set cells   {}
    set limits  {}
    foreach row $rows {
        lassign $row corner figure value side limit verdict
        if {$figure ni $figures} {
            lappend figures $figure
        }
        set word [format %.4g $value]
        if {$side ne ""} {
            append word " ($side)"
        }
        if {$verdict eq "fail"} {
            append word " FAIL"
        }
        dict set cells $figure $corner $word
        if {$limit ne ""} {
            dict set limits $figure $limit
        }
    }
    set table {}
    foreach figure $figures {
        set line [list $figure]
        foreach corner $corners {
            lappend line [dict get $cells $figure $corner]
        }
        lappend line [expr {[dict exists $limits $figure] ? [dict get $limits $figure] : ""}]
        lappend table $line
    }
    table [list figure {*}$corners limit] $table
    if {$name ne "follower"} {
        puts "bench $name: run on the pre-layout model deck build/rtwo/rtwo_model.spice"
    }

    set checked [lsearch -all -inline -index 5 -regexp $rows {^(pass|fail)$}]
    set failed  [lsearch -all -inline -exact -index 5 $checked fail]
    if {[llength $failed] == 0} {
        puts "bench $name: [llength $checked] of [llength $checked] checks pass"
        return
    }
    set names [join [lmap row $failed {string cat [lindex $row 1] " at " [lindex $row 0]}] {, }]
    puts "bench $name: [expr {[llength $checked] - [llength $failed]}] of [llength $checked] checks pass; fail: $names"
    error "the $name bench fails $names" {} {PEMRING CHECK}
}

proc ::pemring::cli::run_buffer {options words} {
    words buffer $words 1
    foreach {name value} [::pemring::loop::bench [lindex $words 0] [::pemring::loop::environment]] {
        puts [format "%s = %.6g" $name $value]
    }
}

# Without -first, signoff's extraction of the core is the first netlist
proc ::pemring::cli::run_extract {options words} {
    words extract $words 1
    if {[lindex $words 0] ne "rtwo"} {
        error "pemring extract knows rtwo, not [lindex $words 0]" {} {PEMRING USAGE}
    }
    set start [clock milliseconds]
    set result [::pemring::extract::rtwo [dict get $options first] [dict get $options sections] \
        [dict get $options ring] [dict get $options out] [dict get $options loads]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set summary [dict get $result summary]
    set femto [lmap key {total written ruled kept dropped unmatched} {format %.4g [expr {[dict get $summary $key] * 1e15}]}]
    table {quantity value unit} [list \
        [list "ring sections"                         [dict get $summary ring_sections] ""] \
        [list "stub sections"                         [dict get $summary stub_sections] ""] \
        [list "ring length"                           [format %.6g [dict get $summary ring_length]] um] \
        [list "stub length"                           [format %.6g [dict get $summary stub_length]] um] \
        [list "ring resistance"                       [format %.4g [dict get $summary ring_r]] ohm] \
        [list "stub resistance"                       [format %.4g [dict get $summary stub_r]] ohm] \
        [list "ring inductance"                       [format %.4g [expr {[dict get $summary ring_l] * 1e9}]] nH] \
        [list "stub inductance"                       [format %.4g [expr {[dict get $summary stub_l] * 1e9}]] nH] \
        [list "devices attached by record"            [dict get $summary devices] ""] \
        [list "MOS fingers"                           [dict get $summary fingers] ""] \
        [list "  written as instances with m"         [dict get $summary instances] ""] \
        [list "ring capacitance, first extraction"    [lindex $femto 0] fF] \
        [list "ring capacitance, written"             [lindex $femto 1] fF] \
        [list "  of which at a tap by the cell rule"  [lindex $femto 2] fF] \
        [list "between pieces, kept"                  [lindex $femto 3] fF] \
        [list "across cuts, dropped"                  [lindex $femto 4] fF] \
        [list "sectioned, to nets the first lacks"    [lindex $femto 5] fF]]
    set loads [dict get $result loads]
    if {$loads ne ""} {
        table {load value unit} [list \
            [list "tap wiring, mean"                      [format %.4g [expr {[dict get $loads tap_f] * 1e15}]] fF] \
            [list "  least and greatest"                  [format "%.4g, %.4g" [expr {[dict get $loads tap_min_f] * 1e15}] [expr {[dict get $loads tap_max_f] * 1e15}]] fF] \
            [list "varactor gate wiring, mean"            [format %.4g [expr {[dict get $loads gate_f] * 1e15}]] fF] \
            [list "  least and greatest"                  [format "%.4g, %.4g" [expr {[dict get $loads gate_min_f] * 1e15}] [expr {[dict get $loads gate_max_f] * 1e15}]] fF] \
            [list "conductor with under-passes"           [format %.4g [expr {[dict get $loads conductor_f_per_m] * 1e9}]] pF/mm] \
            [list "plain TopMetal2 conductor"             [format %.4g [expr {[dict get $loads plain_f_per_m] * 1e9}]] pF/mm] \
            [list "stub"                                  [format %.4g [expr {[dict get $loads stub_f_per_m] * 1e9}]] pF/mm] \
            [list "stub length over the segment"          [format %.4g [dict get $loads stub_fraction]] ""] \
            [list "segment drawn"                         [format %.6g [expr {[dict get $loads segment_m] * 1e6}]] um]]
    }
    puts "extract rtwo: the ring capacitance of [dict get $result first] is spread by [dict get $result sectioned]; a cell's inner net goes to its a tap (name ending _a), its b tap (_b) or half to each"
    puts "extract rtwo: inductance from the line model over the ITF stack, not from a field solver"
    puts [format "extract rtwo: wrote %s in %.1f s" [join [dict get $result files] { and }] $seconds]
}

proc ::pemring::cli::run_check {options words} {
    variable given
    words check $words 1
    set word [lindex $words 0]
    set belongs {ring {gds design ring} fingers {corner netlist fingers} form {extracted cell loads} loads {design loads}}
    if {![dict exists $belongs $word]} {
        error "pemring check knows ring, fingers, form and loads, not $word" {} {PEMRING USAGE}
    }
    foreach key $given {
        if {$key ni [dict get $belongs $word]} {
            error "option -$key does not belong to pemring check $word" {} {PEMRING USAGE}
        }
    }
    if {$word eq "fingers"} {
        check_fingers $options
        return
    }
    if {$word eq "loads"} {
        lassign [::pemring::size::check_loads [dict get $options design] [dict get $options loads] \
            [file join build check loads]] rows verdict
        table {figure design loads difference limit verdict} $rows
        puts "check loads: the varactor of [dict get $options design] sized again with [dict get $options loads]"
        if {$verdict ne "pass"} {
            error "the segment moves by 1 % or more with these loads; size the core again" {} {PEMRING CHECK}
        }
        return
    }
    if {$word eq "form"} {
        lassign [::pemring::size::check_form [dict get $options extracted] [dict get $options cell] \
            [dict get $options loads] [file join build check form]] rows verdict
        table {figure post_layout extracted difference limit verdict} $rows
        puts "check form: the cell probe of pemring size rtwo at typ on [dict get $options cell] in its post-layout form with the wiring of [dict get $options loads], and on [dict get $options extracted]"
        if {$verdict ne "pass"} {
            error "the post-layout form's node swing misses the extracted cell's" {} {PEMRING CHECK}
        }
        return
    }
    set start [clock milliseconds]
    lassign [::pemring::check::ring [dict get $options gds] [dict get $options design] [dict get $options ring]] rows summary verdict
    table {check item value target verdict} $rows
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts "check ring: $summary, read from [dict get $options gds] in $seconds s"
    if {$verdict ne "pass"} {
        set failed [lmap row [lsearch -all -inline -exact -index 4 $rows fail] {string cat [lindex $row 0] " " [lindex $row 1]}]
        error "the ring check fails: [join $failed {, }]" {} {PEMRING CHECK}
    }
}

# The tap bench on the collapsed and on the finger-by-finger netlist
proc ::pemring::cli::check_fingers {options} {
    set corner [dict get $options corner]
    lassign [::pemring::core::check_forms $corner [dict get $options netlist] [dict get $options fingers] \
        [file join build check fingers $corner]] rows verdict seconds
    table {figure collapsed fingers difference limit verdict} $rows
    puts [format "check fingers: tap bench at %s, mid-tune, at the sample timing, %s s of ngspice analysis" $corner \
        [expr {$seconds eq "" ? "unknown" : [format %.1f $seconds]}]]
    if {$verdict ne "pass"} {
        set failed [lmap row [lsearch -all -inline -exact -index 5 $rows fail] {lindex $row 0}]
        error "the collapsed netlist differs from the fingers apart: [join $failed {, }]" {} {PEMRING CHECK}
    }
}

proc ::pemring::cli::run_core {options words} {
    words core $words 1
    lassign [::pemring::core::bench [lindex $words 0] [::pemring::core::environment]] figures notes
    foreach note $notes {
        puts $note
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc ::pemring::cli::run_compare {options words} {
    variable given
    if {[llength $words] == 0} {
        foreach key {topology corner report} {
            if {$key in $given} {
                error "option -$key belongs to pemring compare [expr {$key eq "report" ? "core" : "gbw"}]" {} {PEMRING USAGE}
            }
        }
        ::pemring::compare::run [dict get $options design] [dict get $options simulated]
        return
    }
    if {$words eq "core"} {
        foreach key {topology corner simulated} {
            if {$key in $given} {
                error "option -$key does not belong to pemring compare core" {} {PEMRING USAGE}
            }
        }
        ::pemring::compare::core [dict get $options design] [dict get $options report]
        return
    }
    if {"report" in $given} {
        error "option -report belongs to pemring compare core" {} {PEMRING USAGE}
    }
    if {$words ne "gbw"} {
        error "usage: [dict get $::pemring::cli::commands compare usage]" {} {PEMRING USAGE}
    }
    set topologies $::pemring::amp::topologies
    if {"topology" in $given} {
        set topologies [dict get $options topology]
        if {$topologies ni $::pemring::amp::topologies} {
            error "-topology '$topologies': give [join $::pemring::amp::topologies { or }]" {} {PEMRING USAGE}
        }
    }
    set design [expr {"design" in $given ? [dict get $options design] : ""}]
    set simulated [expr {"simulated" in $given ? [dict get $options simulated] : ""}]
    if {($design ne "" || $simulated ne "") && [llength $topologies] != 1} {
        error "-design and -simulated need one -topology" {} {PEMRING USAGE}
    }
    set corner [dict get $options corner]
    ::pemring::kit::corner $corner
    ::pemring::compare::buffers $topologies $design $simulated $corner
}

# ---------------------------------------------------------------- entry

proc ::pemring::cli::main {arguments} {
    variable commands
    set arguments [lassign $arguments command]
    if {$command eq "" || ![dict exists $commands $command]} {
        error "unknown command '$command'; the commands are [join [dict keys $commands] {, }]" {} {PEMRING USAGE}
    }
    lassign [options $command $arguments] options words
    run_$command $options $words
}
