# ------------------------------------------------------------------------
# all.tcl         unit tests, builds and sign-off, with a count
# ------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
cd $project

set mode all
if {[lindex $argv 0] eq "-unit"} {
    set mode unit
}

set passed  0
set failed  0
set timings {}

# One core's seconds per simulated ns that a corner run of the tap bench
# on the extracted core may take; printed, not judged, as it is a time
set ceiling 10

proc elapsed {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ---------------------------------------------------------------- unit tests

# Each file runs in its own tclsh, and its tcltest summary line is the
# only count taken from it; a file that prints none has failed
foreach file [lsort [glob -directory tests *.test]] {
    set start [clock milliseconds]
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "[file tail $file]: $skip skipped tests count as failed"
            incr failed $skip
        }
    } else {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
    }
    lappend timings [list [file tail $file] [elapsed $start]]
}

# ---------------------------------------------------------------- build and sign-off

proc step {name command {accept {}}} {
    global passed failed timings
    puts "==== $name: $command"
    set start [clock milliseconds]
    set status [catch {exec {*}$command >@stdout 2>@1} message]
    set result pass
    if {$status} {
        puts "==== $name failed: $message"
        set result fail
    }
    if {$accept ne "" && $result eq "pass" && ![{*}$accept]} {
        set result fail
    }
    lappend timings [list $name [elapsed $start]]
    if {$result eq "pass"} {
        incr passed
    } else {
        incr failed
    }
    puts "==== $name: $result, [elapsed $start] s"
}

proc verdict_accepted {{names rtwo}} {
    foreach name $names {
        set report build/signoff/$name/report.json
        if {![file exists $report] || ![file exists build/signoff/$name.last]} {
            puts "==== signoff $name left no report"
            return 0
        }
        set channel [open build/signoff/$name.last]
        set text [read $channel]
        close $channel
        set last [lindex [split [string trim $text] \n] end]
        if {![regexp {^SIGNOFF (PASS|OPEN)\M} $last]} {
            puts "==== signoff $name: $last"
            return 0
        }
    }
    return 1
}

if {$mode eq "all"} {
    step netlists   {make netlists}
    step layouts    {make layouts}
    step extract    {make extract}
    step check-ring {make check-ring}
    step check-loads {make check-loads}
    step check-fingers {make check-fingers}
    step signoff    {make signoff} verdict_accepted
    step check-form {make check-form}
    step compare-core {make compare-core}
    step buffer     {make signoff-buffer} {verdict_accepted {tune_buffer-twostage tune_buffer-foldedcascode}}
    puts "==== cost of the tap bench on the extracted core, ceiling $ceiling s per simulated ns for a corner run"
    set worst {}
    foreach log [lsort -dictionary [glob -nocomplain build/signoff/rtwo/spec/tap/*/command.log]] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set run [file tail [file dirname $log]]
        if {![regexp -line {^tap: .* ([0-9.]+) s per simulated ns$} $text line cost]} {
            puts [format "%-16s no cost line" $run]
            continue
        }
        puts [format "%-16s %s" $run $line]
        if {[regexp {corner run} $line]} {
            lappend worst $cost
        }
    }
    if {[llength $worst] == 0} {
        puts "corner runs: no cost line found"
    } else {
        set worst [tcl::mathfunc::max {*}$worst]
        puts [format "corner runs: at most %.1f s per simulated ns, %s the ceiling" $worst \
            [expr {$worst <= $ceiling ? "under" : "over"}]]
    }
    puts "==== signoff/pending"
    set channel [open signoff/pending]
    puts -nonewline [read $channel]
    close $channel
}

# ---------------------------------------------------------------- summary

puts "==== wall time per step (s)"
foreach row $timings {
    puts [format "%-16s %8s" {*}$row]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
