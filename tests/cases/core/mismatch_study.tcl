# ------------------------------------------------------------------------
# mismatch_study.tcl  which devices set the tap phase steps under mismatch
# ------------------------------------------------------------------------
#
# tclsh tests/cases/core/mismatch_study.tcl classes|hbt ?first? ?count?
#
# Runs the tap bench of pemring core on build/pex/rtwo_core.spice at typ
# and mid-tune in build/study/mismatch/, at the sample timing, with the
# kit's mismatch sections for one class of device at a time (hbt, mos, res,
# cap) and the plain sections for the rest, over seeds first to
# first + count - 1 (1 to 24 unless given). A class without MOS mismatch
# runs the collapsed netlist, which is then the same circuit as the fingers
# apart; the mos class runs the fingers apart, as a sample of the tap bench
# does. hbt: the kit's HBT mismatch on the pairs alone (pair) or on the
# followers alone (follower), the followers taking a copy of the kit's
# npn13G2 under another name, written into the study's folder.
# Prints, per class, the spread of the eight steps about 45 degrees, the
# worst step of each seed and the spread of the tap amplitudes.

set project [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
cd $project
lappend auto_path [file join $project lib]
package require pemring

lassign $argv mode first count
if {$mode ni {classes hbt}} {
    error "give classes or hbt"
}
if {$first eq ""} { set first 1 }
if {$count eq ""} { set count 24 }
set seeds {}
for {set seed $first} {$seed < $first + $count} {incr seed} {
    lappend seeds $seed
}
set folder [file join $project build study mismatch $mode]
file delete -force $folder
file mkdir $folder

set collapsed [file normalize build/pex/rtwo_core.spice]
dict set ::pemring::core::timing collapsed_sample [::pemring::core::timing sample]

# the kit's sections of typ with the mismatch sections for one class
proc header {path class seed} {
    set models [::pemring::kit::models]
    set entry [::pemring::kit::corner typ]
    set lines [list "* typ, mismatch on $class only, seed $seed" ".param mm_ok=1" ".options seed=$seed"]
    foreach {file key} {cornerMOSlv mos cornerRES res cornerCAP cap cornerHBT hbt} {
        set suffix [expr {$key eq $class ? "_mismatch" : ""}]
        lappend lines ".lib $models/$file.lib [dict get $entry $key]$suffix"
    }
    lappend lines ".temp [dict get $entry temp]"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# a copy of the kit's npn13G2 under another name, from its plain or its
# mismatch model file, and the netlist with the eight followers on it
proc model_copy {folder file name} {
    set text [::pemring::extract::slurp [file join [::pemring::kit::models] $file] "HBT models"]
    set start [string first ".subckt npn13G2 " $text]
    set end [string first ".ends" $text $start]
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts $channel [string map [list ".subckt npn13G2 " ".subckt $name "] [string range $text $start [expr {$end + 4}]]]
    close $channel
    return $path
}
proc follower_netlist {folder collapsed name} {
    set lines {}
    set count 0
    foreach line [split [::pemring::extract::slurp $collapsed "collapsed netlist"] \n] {
        if {[regexp -nocase {^Xcell\d+_Xfollower_[ab]\s.*npn13g2 nx=} $line]} {
            regsub -nocase {npn13g2 nx=} $line "$name nx=" line
            incr count
        }
        lappend lines $line
    }
    if {$count != 8} {
        error "$collapsed holds $count followers, not 8"
    }
    set path [file join $folder followers_$name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set runs {}
if {$mode eq "classes"} {
    set classes {hbt mos res cap}
    foreach class $classes {
        foreach seed $seeds {
            set name ${class}_$seed
            set run [file join $folder $name]
            set kind [expr {$class eq "mos" ? "sample" : "collapsed_sample"}]
            set context [::pemring::core::kit_context $run typ "" $collapsed $kind]
            header [dict get $context header] $class $seed
            dict set context seed $seed
            lappend runs $name $context
        }
    }
} else {
    # pair: the kit's mismatch sections, the followers on a plain copy;
    # follower: the plain sections, the followers on a mismatch copy
    set classes {pair follower}
    foreach class $classes file {sg13g2_hbt_mod.lib sg13g2_hbt_mod_mismatch.lib} name {npn13G2_plain npn13G2_mm} \
            sections {hbt none} {
        set copy [model_copy $folder $file $name]
        set netlist [follower_netlist $folder $collapsed $name]
        foreach seed $seeds {
            set run [file join $folder ${class}_$seed]
            set context [::pemring::core::kit_context $run typ "" $netlist collapsed_sample]
            header [dict get $context header] $sections $seed
            set channel [open [dict get $context header] a]
            puts $channel ".include $copy"
            close $channel
            dict set context seed $seed
            lappend runs ${class}_$seed $context
        }
    }
}

set found [::pemring::core::run_sets [dict values $runs] [list [dict get $::pemring::size::vtune mid]]]
set figures {}
foreach name [dict keys $runs] one $found {
    dict set figures $name [lindex $one 0 0]
}

proc stats {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

puts [format "%-8s %10s %10s %10s %10s %12s" class step_sd worst_mean worst_max spread_mean amp_sd_pct]
foreach class $classes {
    set deviations {}
    set worsts {}
    set spreads {}
    set ratios {}
    foreach seed $seeds {
        set result [dict get $figures ${class}_$seed]
        foreach step [dict get $result steps] {
            lappend deviations [expr {$step - 45.0}]
        }
        lappend worsts [dict get $result phase_error_deg]
        lappend spreads [dict get $result spread_db]
        set amplitudes [dict get $result amplitudes]
        set mean [expr {[tcl::mathop::+ {*}$amplitudes] / double([llength $amplitudes])}]
        foreach amplitude $amplitudes {
            lappend ratios [expr {100.0 * ($amplitude / $mean - 1.0)}]
        }
    }
    lassign [stats $deviations] - step_sd
    lassign [stats $worsts] worst_mean
    lassign [stats $spreads] spread_mean
    lassign [stats $ratios] - amp_sd
    puts [format "%-8s %10.3f %10.3f %10.3f %10.3f %12.2f" $class $step_sd $worst_mean \
        [tcl::mathfunc::max {*}$worsts] $spread_mean $amp_sd]
}
