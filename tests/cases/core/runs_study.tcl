# ------------------------------------------------------------------------
# runs_study.tcl  timing and device form of the extracted core's runs
# ------------------------------------------------------------------------
#
# tclsh tests/cases/core/runs_study.tcl timing|forms ?seeds?
#
# Runs the tap bench of pemring core on build/pex/rtwo_core.spice in
# build/study/runs/. timing: the corner timing against the sample timing,
# both finger by finger, at typ, ff and ss and on mismatch samples 1 to 3.
# forms: the collapsed netlist against the fingers apart, both at the
# sample timing, over mismatch samples 1 to 20 at typ.

set project [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
cd $project
lappend auto_path [file join $project lib]
package require pemring

lassign $argv mode seeds
if {$seeds eq ""} {
    set seeds [expr {$mode eq "forms" ? [lrange {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} 0 end] : {1 2 3}}]
}
set folder [file join $project build study runs $mode]
file delete -force $folder
file mkdir $folder

# netlists: as extracted, and each instance with m written as its fingers
set collapsed [file normalize build/pex/rtwo_core.spice]
set expanded [file join $folder expanded.spice]
lassign [::pemring::extract::expand [::pemring::extract::slurp $collapsed "collapsed netlist"] $collapsed] text
set channel [open $expanded w]
puts $channel $text
close $channel

# kinds of run for the study: the sample timing without the expansion,
# and the corner timing
dict set ::pemring::core::timing collapsed_sample [::pemring::core::timing sample]
dict set ::pemring::core::timing reference [::pemring::core::timing corner]

proc header {folder corner seed} {
    set path [file join $folder header_${corner}_[expr {$seed eq "" ? "nominal" : $seed}].spice]
    set channel [open $path w]
    puts $channel [join [list "* $corner" {*}[::pemring::kit::library_lines $corner "" [expr {$seed eq "" ? 0 : $seed}]]] \n]
    close $channel
    return $path
}

proc context {folder name corner seed netlist kind} {
    set entry [::pemring::kit::corner $corner]
    set vtune $::pemring::size::vtune
    return [dict create header [header $folder $corner $seed] netlist $netlist folder [file join $folder $name] \
        vdd [dict get $entry vcc] vbuf [dict get $entry vbuf] vtune_min [dict get $vtune min] \
        vtune_max [dict get $vtune max] corner $corner seed $seed kind $kind]
}

# runs: {name context} pairs, all in one pool
set runs {}
if {$mode eq "timing"} {
    foreach corner {typ ff ss} {
        foreach kind {reference sample} {
            lappend runs ${corner}_$kind [context $folder ${corner}_$kind $corner "" $expanded $kind]
        }
    }
    foreach seed $seeds {
        foreach kind {reference sample} {
            lappend runs seed${seed}_$kind [context $folder seed${seed}_$kind typ $seed $expanded $kind]
        }
    }
} elseif {$mode eq "forms"} {
    foreach seed $seeds {
        lappend runs seed${seed}_collapsed [context $folder seed${seed}_collapsed typ $seed $collapsed collapsed_sample]
        lappend runs seed${seed}_fingers [context $folder seed${seed}_fingers typ $seed $expanded sample]
    }
} else {
    error "give timing or forms"
}

set prepared {}
set jobs {}
foreach {name context} $runs {
    set one [::pemring::core::prepare $context [list [dict get $::pemring::size::vtune mid]]]
    dict set prepared $name $one
    lappend jobs {*}[dict get $one jobs]
}
set outputs [::pemring::ngspice::run_many $jobs]
set figures {}
foreach {name context} $runs output $outputs {
    set one [dict get $prepared $name]
    set result [::pemring::core::measure_run $one [lindex [dict get $one jobs] 0 0]]
    dict set result seconds [::pemring::core::analysis_seconds [list $output]]
    dict set figures $name $result
}

# table
puts [format "%-18s %9s %8s %8s %8s %7s %s" run f_ghz err_deg spread_db vce_v cost steps]
foreach {name context} $runs {
    set result [dict get $figures $name]
    set stop [dict get [::pemring::core::timing [dict get $context kind]] stop]
    puts [format "%-18s %9.5f %8.3f %8.4f %8.4f %7.1f %s" $name [dict get $result f_ghz] [dict get $result phase_error_deg] \
        [dict get $result spread_db] [dict get $result vce_peak_v] [expr {[dict get $result seconds] / ($stop * 1e9)}] \
        [join [lmap step [dict get $result steps] {format %.3f $step}]]]
}

# differences
if {$mode eq "timing"} {
    puts ""
    puts [format "%-10s %10s %12s" case df_ghz worst_dstep]
    foreach case [concat {typ ff ss} [lmap seed $seeds {string cat seed $seed}]] {
        set a [dict get $figures ${case}_reference]
        set b [dict get $figures ${case}_sample]
        lassign [::pemring::core::compare_forms $a $b] rows verdict
        set worst [tcl::mathfunc::max {*}[lmap x [dict get $a steps] y [dict get $b steps] {expr {abs($x - $y)}}]]
        puts [format "%-10s %10.5f %12.3f %s" $case [expr {abs([dict get $a f_ghz] - [dict get $b f_ghz])}] $worst $verdict]
    }
} else {
    puts ""
    foreach form {collapsed fingers} {
        set errors [lmap seed $seeds {dict get $figures seed${seed}_$form phase_error_deg}]
        set spreads [lmap seed $seeds {dict get $figures seed${seed}_$form spread_db}]
        set mean [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
        puts [format "%-10s worst phase error %.2f deg (mean %.2f), worst spread %.3f dB over %d samples" $form \
            [tcl::mathfunc::max {*}$errors] $mean [tcl::mathfunc::max {*}$spreads] [llength $seeds]]
    }
}
