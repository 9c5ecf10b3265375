# ------------------------------------------------------------------------
# nqs_study.tcl   extracted core with the varactors in the kit's NQS form
# ------------------------------------------------------------------------
#
# tclsh tests/cases/core/nqs_study.tcl ?corner? ?seed? ?stop_ns?
#
# Runs the tap bench of pemring core at ss (or the corner given) on
# build/pex/rtwo_core.spice as extracted (quasi-static varactors) and on a
# copy whose varactors take rfmode=1, at vtune 0.2 V, 0.6 V and 1.0 V. Each
# run ramps its sources in 100 ps and starts from the start-up bench's
# bursts of random phase (seed 1), and runs 16 ns at 1 ps. Prints the start
# time, the frequency and the tap amplitude over the last 2 ns, in
# build/study/nqs/.

set project [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
cd $project
lappend auto_path [file join $project lib]
package require pemring

lassign $argv corner seed stop
if {$stop eq ""} {
    set stop 16
}
if {$corner eq ""} {
    set corner ss
}
if {$seed eq ""} {
    set seed 1
}
set folder [file join $project build study nqs]
file delete -force $folder
file mkdir $folder

# netlists: as extracted, and with rfmode=1 on every varactor (a MOS
# device with drain and source on one net)
set extracted [file normalize build/pex/rtwo_core.spice]
set text [::pemring::extract::slurp $extracted "extracted core"]
set count 0
set lines {}
foreach line [split $text \n] {
    set words [regexp -inline -all {\S+} $line]
    if {[string match X* [lindex $words 0]] && [lindex $words 5] eq "sg13_lv_nmos" && [lindex $words 1] eq [lindex $words 3]} {
        append line " rfmode=1"
        incr count
    }
    lappend lines $line
}
set nqs [file join $folder rtwo_core_nqs.spice]
set channel [open $nqs w]
puts $channel [join $lines \n]
close $channel
puts "nqs study: $count varactor instances take rfmode=1"

dict set ::pemring::core::timing study [dict create step 1e-12 settle [expr {($stop - 2) * 1e-9}] stop [expr {$stop * 1e-9}]]
set vtunes {0.2 0.6 1.0}
set contexts {}
foreach name {quasi_static nqs} netlist [list $extracted $nqs] {
    set context [::pemring::core::kit_context [file join $folder $name] $corner "" $netlist study]
    dict set context start bursts
    dict set context burst_seed $seed
    lappend contexts $context
}
set found [::pemring::core::run_sets $contexts $vtunes]

# start time to 90 % of the final envelope, and the tap amplitude as half
# the peak-to-peak over the measured window
set kelvin [expr {[dict get [::pemring::kit::corner $corner] temp] + 273.15}]
set floor [expr {10.0 * sqrt(1.380649e-23 * $kelvin / 400e-15)}]
set f0 [dict get [::pemring::bench::rtwo_design designs/rtwo.json] f0]
set rows {}
foreach name {quasi_static nqs} set $found {
    lassign $set results seconds prepared
    set taps [lmap tap [dict get $prepared taps] {::pemring::core::vector $tap}]
    foreach vtune $vtunes job [dict get $prepared jobs] figures $results {
        set place [lindex $job 0]
        set data [::pemring::ngspice::table [file join $place ring.txt] [list time {*}[dict get $prepared names]]]
        lassign [::pemring::measure::waves $data $taps $f0] times forward reverse
        set envelope [lmap f $forward r $reverse {expr {max($f, $r)}}]
        lassign [::pemring::measure::start_time $times $envelope 0.9 $floor] start final
        set window [::pemring::measure::window $data [expr {($stop - 2) * 1e-9}]]
        set amplitudes [lmap tap $taps {
            set values [dict get $window $tap]
            expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / 2.0}
        }]
        lappend rows [list $name $vtune [format %.2f [expr {$start < 0 ? -1 : 1e9 * $start}]] \
            [format %.4f [dict get $figures f_ghz]] \
            [format %.3f [expr {[::tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]] \
            [format %.3f [tcl::mathfunc::min {*}$amplitudes]] [dict get $figures direction]]
    }
}
::pemring::cli::table {varactor vtune_v t_start_ns f_ghz amplitude_mean_v amplitude_min_v direction} $rows
puts "nqs study: $corner, bursts of seed $seed, $stop ns, runs in $folder"
