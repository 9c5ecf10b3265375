# ------------------------------------------------------------------------
# direction.test  travelling-wave measurement: direction, growth, start
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] cases direction cases.tcl]

set folder [::cases::all [makeDirectory direction_[clock clicks]]]
set taps {t0 t1 t2 t3 t4 t5 t6 t7}

# ---------------------------------------------------------------- helpers

proc read_case {name} {
    return [::pemring::ngspice::table [file join $::folder $name.txt] [list time {*}$::taps]]
}

proc envelopes {name} {
    return [::pemring::measure::waves [read_case $name] $::taps 17.5e9]
}

# The last 0.7 ns of a case hold twelve rising crossings at 17.5 GHz, over
# the ten that the tap measurement needs to call a wave
proc direction_of {name} {
    set window [::pemring::measure::window [read_case $name] 0.8e-9]
    return [dict get [::pemring::measure::ring $window $::taps] direction]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc code_of {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [dict get $options -errorcode]
}

# ---------------------------------------------------------------- hand-worked case

# forward.txt: a0 = 0.1 mV, a_final = 0.3 V, sigma = 2e10 /s. While small the
# envelope grows as exp(sigma t), and it reaches 0.9 a_final at
# ln(9 x 2999) / 2e10 = 10.2035 / 2e10 = 0.510 ns
test direction-forward-growth "the forward wave grows at 2e10 /s" -body {
    lassign [envelopes forward] times forward reverse
    near [::pemring::measure::growth $times $forward 0.1e-9 0.4e-9 0.03 $reverse] 2e10 0.03
} -result 1

test direction-forward-start "the forward wave reaches 90 % at 0.510 ns" -body {
    lassign [envelopes forward] times forward reverse
    lassign [::pemring::measure::start_time $times $forward 0.9 1e-3] start final
    list [expr {abs($start - 0.510e-9) < 15e-12}] [near $final 0.3 0.02]
} -result {1 1}

test direction-forward-order "the forward wave reads direction 1" -body {
    direction_of forward
} -result 1

test direction-half-rate "a wave at 1e10 /s reads half the rate, not the same" -body {
    lassign [envelopes half] times forward reverse
    near [::pemring::measure::growth $times $forward 0.1e-9 0.6e-9 0.03 $reverse] 1e10 0.03
} -result 1

# ---------------------------------------------------------------- other waveforms

test direction-reverse "the reverse wave reads direction -1 and grows at 2e10 /s" -body {
    lassign [envelopes reverse] times forward reverse
    list [direction_of reverse] [near [::pemring::measure::growth $times $reverse 0.1e-9 0.4e-9 0.03 $forward] 2e10 0.03]
} -result {-1 1}

test direction-forward-not-reverse "the forward wave leaves the reverse envelope small" -body {
    lassign [envelopes forward] times forward reverse
    expr {[lindex $reverse end] < 0.01 * [lindex $forward end]}
} -result 1

test direction-standing "a standing wave reads direction 0" -body {
    direction_of standing
} -result 0

test direction-latched "a latched ring has no wave and no start" -body {
    lassign [envelopes latched] times forward reverse
    set envelope [lmap f $forward r $reverse {expr {max($f, $r)}}]
    list [direction_of latched] [lindex [::pemring::measure::start_time $times $envelope 0.9 1e-3] 0]
} -result {0 -1}

test direction-late "a ring that starts after the window has no start" -body {
    lassign [envelopes late] times forward reverse
    lindex [::pemring::measure::start_time $times $forward 0.9 1e-3] 0
} -result -1

# ---------------------------------------------------------------- margin

# With a_final / a_noise = e^8 the margin is 4 where sigma_r = sigma_f / 2
test direction-margin-inside "sigma_r at 0.499 sigma_f gives m = 4.008, which passes" -body {
    set m [::pemring::measure::direction_margin 2e10 0.998e10 [expr {exp(8)}] 1.0]
    list [format %.3f $m] [lindex [::pemring::measure::judge [dict create direction_margin $m] $::pemring::bench::direction_limits typ] 0 3]
} -result {4.008 pass}

test direction-margin-past "sigma_r at 0.501 sigma_f gives m = 3.992, which fails" -body {
    set m [::pemring::measure::direction_margin 2e10 1.002e10 [expr {exp(8)}] 1.0]
    list [format %.3f $m] [lindex [::pemring::measure::judge [dict create direction_margin $m] $::pemring::bench::direction_limits typ] 0 3]
} -result {3.992 fail}

test direction-margin-decaying "a decaying reverse wave gives more than the log ratio" -body {
    expr {[::pemring::measure::direction_margin 2e10 -1e10 [expr {exp(8)}] 1.0] > 8.0}
} -result 1

test direction-margin-bad "a forward wave that does not grow and a final under the noise fail" -body {
    list [code_of {::pemring::measure::direction_margin -1e9 -2e9 0.3 1e-4}] \
        [code_of {::pemring::measure::direction_margin 2e10 1e10 1e-5 1e-4}]
} -result {{PEMRING MEASURE} {PEMRING MEASURE}}

# ---------------------------------------------------------------- startup limits

proc startup_verdict {figure value corner} {
    lindex [::pemring::measure::judge [dict create $figure $value] $::pemring::bench::startup_limits $corner] 0 3
}

test direction-start-time-limit "a start at 19.99 ns passes and at 20.01 ns fails" -body {
    list [startup_verdict t_start_ns 19.99 ss] [startup_verdict t_start_ns 20.01 ss]
} -result {pass fail}

test direction-order-limit "direction 1 passes, 0 and -1 fail" -body {
    list [startup_verdict direction 1 typ] [startup_verdict direction 0 typ] [startup_verdict direction -1 typ]
} -result {pass fail fail}

test direction-start-lv-limit "1.3199 V through start-up passes and 1.3201 V fails" -body {
    list [startup_verdict lv_peak_v 1.3199 ff] [startup_verdict lv_peak_v 1.3201 ff]
} -result {pass fail}

# ---------------------------------------------------------------- bad input

test direction-growth-short "a fit with fewer than four points fails" -body {
    lassign [envelopes forward] times forward reverse
    code_of {::pemring::measure::growth $times $forward 0.1e-9 0.4e-9 1e-9}
} -result {PEMRING MEASURE}

test direction-short-record "a record shorter than two periods fails" -body {
    set data [::pemring::measure::window [read_case forward] 1.45e-9]
    code_of {::pemring::measure::waves $data $::taps 17.5e9}
} -result {PEMRING MEASURE}

test direction-missing-tap "a missing tap vector fails" -body {
    set path [file join $::folder missing.txt]
    set channel [open $path w]
    puts $channel "time t0 t1 t2 t3 t4 t5 t6"
    puts $channel "0 1 1 1 1 1 1 1"
    puts $channel "1e-12 1 1 1 1 1 1 1"
    close $channel
    code_of {::pemring::ngspice::table $path [list time {*}$::taps]}
} -result {PEMRING MEASURE}

test direction-garbled "a garbled line fails" -body {
    set path [file join $::folder garbled.txt]
    set channel [open [file join $::folder forward.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lreplace $lines 5 5 "1.0e-11 1.2 nan 1.2 1.2 1.2 1.2 1.2 1.2"] \n]
    close $channel
    code_of {::pemring::ngspice::table $path [list time {*}$::taps]}
} -result {PEMRING MEASURE}

test direction-bad-seed "a startup seed that is not a whole number fails" -body {
    code_of {::pemring::bench::startup_bench typ x}
} -result {PEMRING USAGE}

cleanupTests
