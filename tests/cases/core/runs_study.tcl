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
    set seeds [expr {$mode eq "forms" ? {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} : {1 2 3}}]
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

proc context {folder name corner seed netlist kind} {
    return [::pemring::core::kit_context [file join $folder $name] $corner $seed $netlist $kind]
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

set found [::pemring::core::run_sets [dict values $runs] [list [dict get $::pemring::size::vtune mid]]]
set figures {}
foreach name [dict keys $runs] one $found {
    lassign $one results seconds
    set result [lindex $results 0]
    dict set result seconds $seconds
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
