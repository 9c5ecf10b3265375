# ------------------------------------------------------------------------
# follower.test   follower bench, its figures and limits
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set vectors   {time y_a y_b vdss_a vdss_b ic_a ic_b}
set operating {sink_vdsat_a sink_vgs_a sink_current_a sink_vdsat_b sink_vgs_b sink_current_b}
set runs      [dict create]

# Bench runs by name, each with its own arguments
set benches [dict create \
    design {} \
    direct [list -design [file join $::project tests cases rtwo_cell_direct.json]]]

# ---------------------------------------------------------------- helpers

proc case {name} {
    return [file join tests cases follower $name]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc measure_error {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne {PEMRING MEASURE}} {
        return "wrong error code [dict get $options -errorcode]: $message"
    }
    return $message
}

# Worst figures of both followers from a table and an operating-point log
proc worst {table log} {
    set data  [::pemring::ngspice::table [case $table] $::vectors]
    set point [::pemring::ngspice::values [slurp [case $log]] $::operating $log]
    set vdsat [dict create a [dict get $point sink_vdsat_a] b [dict get $point sink_vdsat_b]]
    return [::pemring::measure::followers $data $vdsat]
}

proc picked {table log figure} {
    lassign [dict get [worst $table $log] $figure] value side
    return [list [format %.4g $value] $side]
}

proc judged {table log corner figure} {
    set rows [::pemring::measure::judge [worst $table $log] $::pemring::measure::follower_limits $corner]
    foreach row $rows {
        lassign $row name value limit verdict
        if {$name eq $figure} {
            return [list $name [format %.4g $value] $limit $verdict]
        }
    }
    return "no row for $figure"
}

# Exit status, standard output and standard error of one command
proc run_cli {folder args} {
    set errors  [makeFile {} [file tail $folder].stderr]
    set channel [open |[list tclsh [file join $folder bin pemring] {*}$args 2> $errors]]
    set output  [read $channel]
    set status  0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [list $status $output [slurp $errors]]
}

# One bench run per name, in its own sandbox, on first use
proc bench {name} {
    if {![dict exists $::runs $name]} {
        set folder [sandbox]
        lassign [run_cli $folder bench follower {*}[dict get $::benches $name]] status output errors
        dict set ::runs $name [dict create folder $folder status $status output $output errors $errors]
    }
    return [dict get $::runs $name]
}

# Lines of results.csv keyed by corner and figure
proc results {name} {
    set path [file join [dict get [bench $name] folder] build bench follower results.csv]
    set rows [dict create]
    foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {
        lassign [split $line ,] corner figure
        dict set rows "$corner $figure" $line
    }
    return $rows
}

# ---------------------------------------------------------------- limits

foreach {table log corner figure result} {
    ic_ratio_inside.txt operating.out     typ ic_min_ratio  {ic_min_ratio 0.21 {>= 0.2} pass}
    ic_ratio_past.txt   operating.out     typ ic_min_ratio  {ic_min_ratio 0.19 {>= 0.2} fail}
    out_min_inside.txt  operating.out     typ out_min_v     {out_min_v 0.151 {>= 0.15} pass}
    out_min_past.txt    operating.out     typ out_min_v     {out_min_v 0.149 {>= 0.15} fail}
    out_max_inside.txt  operating.out     typ out_max_v     {out_max_v 0.549 {<= 0.55} pass}
    out_max_past.txt    operating.out     typ out_max_v     {out_max_v 0.551 {<= 0.55} fail}
    margin_inside.txt   operating.out     typ sink_margin_v {sink_margin_v 0.001 {>= 0.0} pass}
    margin_past.txt     operating.out     typ sink_margin_v {sink_margin_v -0.001 {>= 0.0} fail}
    base.txt            vdsat_inside.out  ss  sink_vdsat_v  {sink_vdsat_v 0.149 {<= 0.15} pass}
    base.txt            vdsat_past.out    ss  sink_vdsat_v  {sink_vdsat_v 0.151 {<= 0.15} fail}
    base.txt            vdsat_past.out    typ sink_vdsat_v  {sink_vdsat_v 0.151 {} shown}
} {
    test follower-limit-[file rootname $table]-[file rootname $log]-$corner \
        "$figure from $table and $log at $corner: [lindex $result end]" -body {
        judged $table $log $corner $figure
    } -result $result
}

# ---------------------------------------------------------------- worse side

# The duty tables set 62.5 % against 50 % and 50 % against 37.5 %, so that
# neither the lesser nor the greater duty picks the side furthest from 50 %
foreach {table log figure result} {
    worse_a_ic_ratio.txt operating.out     ic_min_ratio  {0.3 a}
    worse_b_ic_ratio.txt operating.out     ic_min_ratio  {0.3 b}
    worse_a_out_min.txt  operating.out     out_min_v     {0.18 a}
    worse_b_out_min.txt  operating.out     out_min_v     {0.18 b}
    worse_a_out_max.txt  operating.out     out_max_v     {0.45 a}
    worse_b_out_max.txt  operating.out     out_max_v     {0.45 b}
    worse_a_margin.txt   operating.out     sink_margin_v {0.05 a}
    worse_b_margin.txt   operating.out     sink_margin_v {0.05 b}
    worse_a_duty.txt     operating.out     duty_pct      {62.5 a}
    worse_b_duty.txt     operating.out     duty_pct      {37.5 b}
    base.txt             worse_a_vdsat.out sink_vdsat_v  {0.16 a}
    base.txt             worse_b_vdsat.out sink_vdsat_v  {0.16 b}
} {
    test follower-side-$figure-[lindex $result 1] "$figure reports side [lindex $result 1] when it is worse" -body {
        picked $table $log $figure
    } -result $result
}

# ---------------------------------------------------------------- waveforms

test follower-wave-1 {a triangle from 0 to 2 averages 1 and is high half the time} -body {
    set data [::pemring::ngspice::table [case triangle.txt] {time wave}]
    set times [dict get $data time]
    set values [dict get $data wave]
    list [::pemring::measure::average $times $values] [::pemring::measure::duty $times $values]
} -result {1.0 50.0}

test follower-wave-2 {a square wave high for 3 of 5 units averages 0.6 and is high 60 %} -body {
    set data [::pemring::ngspice::table [case square.txt] {time wave}]
    set times [dict get $data time]
    set values [dict get $data wave]
    list [::pemring::measure::average $times $values] [::pemring::measure::duty $times $values]
} -result {0.6 60.0}

test follower-wave-flat {time spent exactly at the mean counts as high} -body {
    set data [::pemring::ngspice::table [case flat_at_mean.txt] {time wave}]
    set times [dict get $data time]
    set values [dict get $data wave]
    list [::pemring::measure::average $times $values] [format %.2f [::pemring::measure::duty $times $values]]
} -result {1.0 66.67}

test follower-wave-3 {least and greatest of the base table} -body {
    set data [::pemring::ngspice::table [case base.txt] $vectors]
    list [::pemring::measure::least [dict get $data y_a]] [::pemring::measure::greatest [dict get $data y_a]]
} -result {0.20 0.40}

foreach {name start result} {
    before  -1  {time {0 0.5 1 2 3 4} wave {0 1 2 0 2 0}}
    first   0   {time {0 0.5 1 2 3 4} wave {0 1 2 0 2 0}}
    point   1   {time {1 2 3 4}       wave {2 0 2 0}}
    between 1.5 {time {2 3 4}         wave {0 2 0}}
    last    3   {time {3 4}           wave {2 0}}
} {
    test follower-window-$name "a window from $start keeps the points at or after it" -body {
        ::pemring::measure::window [::pemring::ngspice::table [case triangle.txt] {time wave}] $start
    } -result [dict create {*}$result]
}

test follower-window-late {a window with one point left is an error} -body {
    measure_error {::pemring::measure::window [::pemring::ngspice::table [case triangle.txt] {time wave}] 3.5}
} -result {fewer than two time points after 3.5 s}

# ---------------------------------------------------------------- bad input

test follower-bad-1 {a missing vector is an error} -body {
    measure_error {::pemring::ngspice::table [case base.txt] {time y_a ic_c}}
} -match glob -result {tests/cases/follower/base.txt: no vector ic_c *}

test follower-bad-2 {a missing table is an error} -body {
    measure_error {::pemring::ngspice::table [case no_such_table.txt] $vectors}
} -result {vector table tests/cases/follower/no_such_table.txt is missing}

test follower-bad-3 {a word that is not a number is an error} -body {
    measure_error {::pemring::ngspice::table [case non_number.txt] $vectors}
} -result {tests/cases/follower/non_number.txt line 4: '0.3O' is not a number}

test follower-bad-4 {a short row is an error} -body {
    measure_error {::pemring::ngspice::table [case short_row.txt] $vectors}
} -result {tests/cases/follower/short_row.txt line 3: 6 values where the header names 7}

test follower-bad-5 {a header without rows is an error} -body {
    measure_error {::pemring::ngspice::table [case header_only.txt] $vectors}
} -result {tests/cases/follower/header_only.txt holds fewer than two time points}

test follower-bad-6 {a table of one time point is an error} -body {
    measure_error {::pemring::ngspice::table [case one_row.txt] $vectors}
} -result {tests/cases/follower/one_row.txt holds fewer than two time points}

test follower-bad-7 {a printed value that is not a number is an error} -body {
    measure_error {::pemring::ngspice::values [slurp [case value_not_number.out]] $operating log}
} -result {log: sink_vgs_b = '0.58x' is not a number}

test follower-bad-8 {a value missing from the log is an error} -body {
    measure_error {::pemring::ngspice::values [slurp [case name_missing.out]] $operating log}
} -result {log: no value of sink_vdsat_b}

test follower-bad-9 {a value printed twice is an error} -body {
    measure_error {::pemring::ngspice::values [slurp [case name_twice.out]] $operating log}
} -result {log: sink_vdsat_a is printed twice}

test follower-bad-10 {a follower without collector current is an error} -body {
    measure_error {::pemring::measure::follower [::pemring::ngspice::table [case zero_current.txt] $vectors] a}
} -result {follower a carries no mean collector current (0 A)}

test follower-bad-11 {a follower with negative mean collector current is an error} -body {
    measure_error {::pemring::measure::followers [::pemring::ngspice::table [case negative_current.txt] $vectors] {a 0.12 b 0.12}}
} -result {follower b carries no mean collector current (-0.00075 A)}

test follower-bad-12 {nan in a table is an error} -body {
    measure_error {::pemring::ngspice::table [case nan_value.txt] $vectors}
} -result {tests/cases/follower/nan_value.txt line 3: 'nan' is not a number}

foreach {name word} {value_nan.out -nan value_inf.out inf value_hex.out 0x10} {
    test follower-bad-[file rootname $name] "a printed value of $word is an error" -body {
        measure_error {::pemring::ngspice::values [slurp [case $name]] $operating log}
    } -result "log: sink_vdsat_b = '$word' is not a number"
}

test follower-run-1 {a deck that ngspice cannot run is an error} -body {
    set folder [makeDirectory broken_run]
    set status [catch {::pemring::ngspice::run $folder broken.spice "* broken deck\nX1 a b no_such_cell\n.end\n"} message options]
    list $status [dict get $options -errorcode] [string match "ngspice failed on*" $message]
} -result {1 {PEMRING TOOL} 1}

test follower-run-2 {a run without ngspice on PATH is an error} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs
} -body {
    set status [catch {::pemring::ngspice::run [makeDirectory no_ngspice_run] deck.spice "* deck\n.end\n"} message options]
    list $status [dict get $options -errorcode] $message
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -result {1 {PEMRING TOOL} {ngspice is not on PATH}}

# ---------------------------------------------------------------- bench at three corners

foreach figure {ic_min_ratio out_min_v out_max_v sink_margin_v} {
    foreach corner {typ ff ss} {
        test follower-bench-$figure-$corner "$figure holds its limit at $corner" -body {
            dict get [results design] "$corner $figure"
        } -match glob -result "$corner,$figure,*,pass"
    }
}

test follower-bench-listed-miss-1 {the listed miss sink_vdsat_v at ss is the only failing check} -body {
    set failing {}
    dict for {key line} [results design] {
        if {[lindex [split $line ,] end] eq "fail"} {
            lappend failing $key
        }
    }
    set failing
} -result {{ss sink_vdsat_v}}

test follower-bench-listed-miss-2 {the listed miss has its row in signoff/pending} -body {
    regexp -line {^pemring:follower:sink_vdsat_ss\s} [slurp [file join $::project signoff pending]]
} -result 1

test follower-bench-listed-miss-3 {the listed miss sets exit status 1 and closes the summary} -body {
    set run [bench design]
    list [dict get $run status] [lindex [split [string trim [dict get $run output]] \n] end]
} -result {1 {bench follower: 12 of 13 checks pass; fail: sink_vdsat_v at ss}}

test follower-bench-shown {sink_vdsat_v has no limit at typ and ff} -body {
    set rows [results design]
    lmap corner {typ ff} {lrange [split [dict get $rows "$corner sink_vdsat_v"] ,] end-1 end}
} -result {{{} shown} {{} shown}}

# ---------------------------------------------------------------- mean current by hand

test follower-current-typ {the mean follower current at typ is the sink mirror's within 15 %} -body {
    set design    [::pemring::design::read designs/rtwo_cell.json]
    set feed      [dict get [::pemring::design::device $design sink_feed_a] params]
    set sink      [dict get [::pemring::design::device $design sink_a] params w]
    set reference [dict get [::pemring::design::device $design sink_reference_a] params w]
    set rows      [results design]
    set vgs       [lindex [split [dict get $rows "typ sink_vgs_a"] ,] 2]
    set measured  [lindex [split [dict get $rows "typ ic_mean_ma"] ,] 2]

    # rppd at typ: 260 ohm sheet, 6 nm width gain, 35e-6 ohm m head at each end
    set w [dict get $feed w]
    set l [dict get $feed l]
    set resistance [expr {260 * $l / ($w + 6e-9) + 2 * 35e-6 / $w}]

    # reference current from vccbuf (1.2 V at typ), then the mirror ratio, in mA
    set current  [expr {(1.2 - $vgs) / $resistance}]
    set ratio    [expr {$sink / $reference}]
    set expected [expr {1e3 * $ratio * $current}]

    set deviation [expr {abs($measured - $expected) / $expected}]
    if {$deviation <= 0.15} {
        return "within 15 %"
    }
    format "ic_mean_ma %.3f against %.3f mA by hand" $measured $expected
} -result {within 15 %}

# ---------------------------------------------------------------- direct-coupled follower

foreach corner {typ ff ss} {
    test follower-direct-$corner "the direct-coupled follower misses ic_min_ratio at $corner" -body {
        dict get [results direct] "$corner ic_min_ratio"
    } -match glob -result "$corner,ic_min_ratio,*,fail"
}

# The deck that showed the fault still gives the figures in its header
test follower-direct-deck {tests/cases/follower_headroom.spice gives the figures written in it} -body {
    set deck   [slurp [file join $::project tests cases follower_headroom.spice]]
    set folder [makeDirectory headroom_run]
    set output [::pemring::ngspice::run $folder follower_headroom.spice $deck]
    set found {}
    foreach name {ya_max ya_min vbe_min vbe_max} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output - value]} {
            return "no $name in the ngspice output"
        }
        regexp "$name = (\[0-9.\]+) V" $deck - written
        if {abs($value - $written) > 0.001} {
            lappend found "$name [format %.4f $value] against $written"
        }
    }
    set found
} -result {}

# ---------------------------------------------------------------- command line errors

set garbled [file join $::project tests cases garbled.json]
foreach {name title arguments pattern} [list \
    no-word        "without a word"        {}                                              {*usage: pemring bench follower*} \
    unknown-word   "with an unknown word"  {oscillator}                                    {*bench knows follower, tap, tune, op, direction, startup, not oscillator*} \
    unknown-corner "at an unknown corner"  {follower -corner typ,tt}                       {*unknown corner tt*} \
    empty-corner   "with no corner"        {follower -corner {}}                           {*no corner given*} \
    missing-design "on a missing design"   {follower -design designs/no_such_design.json} {*design point designs/no_such_design.json is missing*} \
    garbled-design "on a garbled design"   [list follower -design $garbled]                {*garbled.json is not valid JSON*} \
] {
    test follower-cli-$name "bench $title exits non-zero and writes no results" -setup {
        set folder [sandbox]
    } -body {
        lassign [run_cli $folder bench {*}$arguments] status output errors
        list $status [string match $pattern $errors] [file exists [file join $folder build bench follower results.csv]]
    } -result {1 1 0}
}

cleanupTests
