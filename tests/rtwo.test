# ------------------------------------------------------------------------
# rtwo.test       RTWO sizing, model deck and pre-layout benches
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set boltzmann 1.380649e-23

# ---------------------------------------------------------------- helpers

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc error_code {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the tool in a folder and returns {status output}
proc tool {folder args} {
    set status [catch {exec tclsh [file join $folder bin pemring] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# ---------------------------------------------------------------- frequency by hand

# L' = 0.35 nH/mm, C' = 0.085 pF/mm, s = 0.6 mm, Cn = 190 fF, N = 4:
# L's = 2.1e-10 H, C's + Cn = 2.41e-13 F, product 5.061e-23 s^2, root
# 7.1141e-12 s, 2N of them 5.6913e-11 s, f0 = 17.571 GHz
test frequency-hand "the round-trip equation against the hand calculation" -body {
    set f [::pemring::rtwo::frequency 0.35e-6 0.085e-9 0.6e-3 0.19e-12 4]
    near $f 17.571e9 0.001
} -result 1

test frequency-length "the segment length solves the round trip" -body {
    set s [::pemring::rtwo::segment_length 0.35e-6 0.085e-9 0.19e-12 4 17.571e9]
    near $s 0.6e-3 0.001
} -result 1

test frequency-bad "a zero length and a negative Cn fail" -body {
    list [lindex [error_code {::pemring::rtwo::frequency 0.35e-6 0.085e-9 0 0.19e-12 4}] 0] \
        [lindex [error_code {::pemring::rtwo::frequency 0.35e-6 0.085e-9 0.6e-3 -1e-15 4}] 0] \
        [lindex [error_code {::pemring::rtwo::frequency 0.35e-6 nan 0.6e-3 0.19e-12 4}] 0]
} -result {{PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE}}

# The planted bug drops the factor 2 of the round trip in a copy
test frequency-no-round-trip "the hand calculation catches a dropped round trip" -body {
    set folder [sandbox]
    set patch [file join $::project tests faults no_round_trip.patch]
    exec patch -s -d $folder -p1 -i $patch
    set script [file join $folder probe.tcl]
    spill $script "lappend auto_path [list [file join $folder lib]]\npackage require pemring\nputs \[::pemring::rtwo::frequency 0.35e-6 0.085e-9 0.6e-3 0.19e-12 4\]\n"
    set f [exec tclsh $script]
    list [near $f 17.571e9 0.001] [near $f [expr {2 * 17.571e9}] 0.001]
} -result {0 1}

# 2 GHz over a centre of 17 GHz is 11.7647 %
test tuning-range-orders "the tuning range takes the span over the centre in either order" -body {
    list [format %.4f [::pemring::rtwo::tuning_range 16.0 18.0]] \
        [format %.4f [::pemring::rtwo::tuning_range 18.0 16.0]]
} -result {11.7647 11.7647}

test tuning-range-bad "a zero end fails" -body {
    lindex [error_code {::pemring::rtwo::tuning_range 0 18.0}] 0
} -result {PEMRING USAGE}

# ---------------------------------------------------------------- harmonics

# (2 nh + 1) f0 below 2N f0 / pi: N = 4 gives 4/pi - 1/2 = 0.77, N = 5
# gives 1.09, N = 8 gives 2.05
test harmonics-four "four cells sustain no harmonic" -body {
    ::pemring::rtwo::harmonics 4
} -result 0

test harmonics-five "five cells, just past the boundary, sustain one" -body {
    ::pemring::rtwo::harmonics 5
} -result 1

test harmonics-eight "eight cells sustain two" -body {
    ::pemring::rtwo::harmonics 8
} -result 2

test harmonics-bad "one cell and a word fail" -body {
    list [lindex [error_code {::pemring::rtwo::harmonics 1}] 0] [lindex [error_code {::pemring::rtwo::harmonics four}] 0]
} -result {{PEMRING USAGE} {PEMRING USAGE}}

# ---------------------------------------------------------------- phase noise by hand

# rb = 28.5 ohm, Itail = 2.83 mA, 300.15 K: VT = 25.865 mV, base term
# 28.5 x 2.83e-3 / (4 x 25.865e-3) = 0.7796, F = 1 + 0.7796 + 0.5 = 2.2796;
# with nh = 2 the pair's terms share by 3, F = 1.4265
test noise-factor-hand "the noise factor against the hand calculation" -body {
    list [format %.4f [::pemring::rtwo::noise_factor 28.5 2.83e-3 0 300.15]] \
        [format %.4f [::pemring::rtwo::noise_factor 28.5 2.83e-3 2 300.15]]
} -result {2.2796 1.4265}

# F = 2.28, Rp = 88.2 ohm, V0 = 0.638 V, f0 = 17.5 GHz, Q = 4.62, 1 MHz:
# F k T Rp / (2 V0^2) = 1.0237e-18, f0 / (Q df) = 3787.9, product
# 1.4687e-11, so -108.33 dBc/Hz
test leeson-hand "the Leeson estimate against the hand calculation" -body {
    format %.2f [::pemring::rtwo::leeson 2.28 300.15 88.2 0.638 17.5e9 4.62 1e6]
} -result -108.33

test leeson-bad "a zero amplitude fails" -body {
    lindex [error_code {::pemring::rtwo::leeson 2.28 300.15 88.2 0 17.5e9 4.62 1e6}] 0
} -result {PEMRING USAGE}

# 4 / pi x 2.83 mA / 5.67 mS = 0.6355 V differential
test amplitude-hand "the current-limited amplitude against the hand calculation" -body {
    format %.4f [::pemring::rtwo::amplitude 2.83e-3 5.67e-3]
} -result 0.6355

# epsilon0 x 4.1 x (10 um + 2.8 um)^2 / 2.8 um = 2.1242 fF
test crossover-hand "the cross-over plate against the hand calculation" -body {
    format %.4f [expr {[::pemring::rtwo::crossover_capacitance 10e-6 2.8e-6 4.1] * 1e15}]
} -result 2.1242

# ---------------------------------------------------------------- ring taps, synthetic

# Eight taps of a sine at 17.5 GHz sampled every 0.5 ps for 2 ns, tap k
# lagging by k times the step; extra is a list of {tap amplitude hz}
proc taps {steps {amplitudes {}} {extra {}}} {
    set f 17.5e9
    set pi [expr {acos(-1)}]
    set data [dict create time {}]
    for {set k 0} {$k < 8} {incr k} {
        dict set data t$k {}
    }
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {$n * 0.5e-12}]
        dict lappend data time $t
        set phase 0.0
        for {set k 0} {$k < 8} {incr k} {
            set amplitude [expr {[llength $amplitudes] ? [lindex $amplitudes $k] : 0.3}]
            set value [expr {1.2 + $amplitude * sin(2 * $pi * $f * $t - $phase * $pi / 180.0)}]
            foreach tone $extra {
                lassign $tone tap size frequency
                if {$tap == $k} {
                    set value [expr {$value + $size * sin(2 * $pi * $frequency * $t)}]
                }
            }
            dict lappend data t$k $value
            set phase [expr {$phase + [lindex $steps $k]}]
        }
    }
    return $data
}

set ::ring_taps {t0 t1 t2 t3 t4 t5 t6 t7}
set ::even [lrepeat 8 45.0]

proc rounded {figures keys} {
    lmap key $keys {format %.2f [dict get $figures $key]}
}

test ring-forward "a forward wave gives 17.5 GHz, 45 degree steps and direction 1" -body {
    set figures [::pemring::measure::ring [taps $::even] $::ring_taps]
    list {*}[rounded $figures {f_ghz phase_error_deg phase_error_fundamental_deg spread_db}] [dict get $figures direction]
} -result {17.50 0.00 0.00 0.00 1}

test ring-reverse "a reverse wave gives direction -1 with no error" -body {
    set figures [::pemring::measure::ring [taps [lrepeat 8 -45.0]] $::ring_taps]
    list {*}[rounded $figures {phase_error_deg phase_error_fundamental_deg}] [dict get $figures direction]
} -result {0.00 0.00 -1}

# Steps of 49 and 41 degrees by hand: the largest deviation is 4 degrees
# on the step that carries it, in either order
test ring-step-first "the largest step deviation is picked when it comes first" -body {
    set figures [::pemring::measure::ring [taps {49 41 45 45 45 45 45 45}] $::ring_taps]
    list {*}[rounded $figures {phase_error_deg phase_error_fundamental_deg}] [format %.1f [lindex [dict get $figures fundamental_steps] 0]]
} -result {4.00 4.00 49.0}

test ring-step-last "the largest step deviation is picked when it comes last" -body {
    set figures [::pemring::measure::ring [taps {45 45 45 45 45 45 43 47}] $::ring_taps]
    list {*}[rounded $figures {phase_error_deg phase_error_fundamental_deg}] [format %.1f [lindex [dict get $figures fundamental_steps] 7]]
} -result {2.00 2.00 47.0}

test ring-spread-orders "the spread takes the largest over the smallest in either order" -body {
    set low  [::pemring::measure::ring [taps $::even {0.3 0.3 0.3 0.2 0.3 0.3 0.3 0.3}] $::ring_taps]
    set high [::pemring::measure::ring [taps $::even {0.3 0.3 0.3 0.3 0.3 0.45 0.3 0.3}] $::ring_taps]
    list [format %.3f [dict get $low spread_db]] [format %.3f [dict get $high spread_db]]
} -result {3.522 3.522}

# A 45 GHz tone at a third of the swing on one tap moves its crossings and
# not the phase of its fundamental; the spur is 20 log10(0.1 / 0.3)
test ring-tone "a 45 GHz tone moves the crossings, not the fundamental" -body {
    set figures [::pemring::measure::ring [taps $::even {} {{3 0.1 45e9}}] $::ring_taps]
    list [expr {[dict get $figures phase_error_deg] > 1.0}] \
        [expr {[dict get $figures phase_error_fundamental_deg] < 0.2}] \
        [near [dict get $figures spur_dbc] -9.54 0.01] [format %.1f [dict get $figures spur_ghz]]
} -result {1 1 1 45.0}

test ring-latched "a latched ring reads as no wave" -body {
    set data [taps $::even [lrepeat 8 0.0]]
    set figures [::pemring::measure::ring $data $::ring_taps]
    rounded $figures {f_ghz phase_error_deg spread_db}
} -result {0.00 180.00 99.00}

test ring-missing-tap "a missing tap vector fails" -body {
    set data [taps $::even]
    dict unset data t5
    catch {::pemring::measure::ring $data $::ring_taps}
} -result 1

test terminal-peak-orders "the greatest terminal voltage is picked in either order" -body {
    set data [dict create time {0 1 2} n1 {0.0 1.3 0.2} n2 {0.0 0.1 0.0} n3 {1.0 1.0 1.0}]
    list [::pemring::measure::terminal_peak $data {{first {n1 n2}} {second {n3 0}}}] \
        [::pemring::measure::terminal_peak $data {{second {n3 0}} {first {n1 n2}}}]
} -result {{1.2 first} {1.2 first}}

test extreme-orders "the least tail margin and the greatest voltage are picked in either order" -body {
    list [::pemring::measure::extreme least {0 0.172 1 0.098 2 0.2}] \
        [::pemring::measure::extreme least {0 0.2 1 0.098 2 0.172}] \
        [::pemring::measure::extreme greatest {typ 1.249 ff 1.256}] \
        [::pemring::measure::extreme greatest {ff 1.256 typ 1.249}]
} -result {{0.098 1} {0.098 1} {1.256 ff} {1.256 ff}}

test extreme-garbled "an empty list and a word fail" -body {
    list [lindex [error_code {::pemring::measure::extreme least {}}] 0] \
        [lindex [error_code {::pemring::measure::extreme least {0 0.1 1 low}}] 0]
} -result {{PEMRING MEASURE} {PEMRING MEASURE}}

# Each limit of the pre-layout benches just inside and just past
proc verdicts {figure inside past corner} {
    set limits $::pemring::bench::ring_limits
    list [lindex [::pemring::measure::judge [dict create $figure $inside] $limits $corner] 0 3] \
        [lindex [::pemring::measure::judge [dict create $figure $past] $limits $corner] 0 3]
}

test limit-lv "lv_peak_v of 1.3199 V passes and 1.3201 V fails" -body {
    verdicts lv_peak_v 1.3199 1.3201 ff
} -result {pass fail}

test limit-tail "a tail margin of 1 mV passes and -1 mV fails" -body {
    verdicts tail_margin_v 0.001 -0.001 ss
} -result {pass fail}

# ---------------------------------------------------------------- compare

test compare-inside "a frequency 9.9 % away passes on either side" -body {
    list [lindex [::pemring::compare::judge 17.5 [expr {17.5 * 1.099}] 0.10] 1] \
        [lindex [::pemring::compare::judge 17.5 [expr {17.5 * 0.901}] 0.10] 1]
} -result {pass pass}

test compare-past "a frequency 10.1 % away fails on either side" -body {
    list [lindex [::pemring::compare::judge 17.5 [expr {17.5 * 1.101}] 0.10] 1] \
        [lindex [::pemring::compare::judge 17.5 [expr {17.5 * 0.899}] 0.10] 1]
} -result {fail fail}

test compare-missing "a missing design point and missing results fail" -body {
    list [lindex [error_code {::pemring::compare::prediction no/such.json typ}] 0] \
        [lindex [error_code {::pemring::compare::simulated no/such.csv typ f_mid_ghz}] 0]
} -result {{PEMRING USAGE} {PEMRING USAGE}}

test compare-garbled "garbled predictions and results fail" -body {
    set folder [makeDirectory compare_[clock clicks]]
    spill $folder/rtwo.json "\{\"corners\": \{\"typ\": \{\"f_mid_hz\": \"fast\"\}\}\}"
    spill $folder/short.csv "corner,figure,value,where\ntyp,f_mid_ghz\n"
    spill $folder/word.csv "corner,figure,value,where\ntyp,f_mid_ghz,high,\n"
    spill $folder/twice.csv "corner,figure,value,where\ntyp,f_mid_ghz,17.1,\ntyp,f_mid_ghz,17.2,\n"
    list [lindex [error_code {::pemring::compare::prediction $folder/rtwo.json typ}] 0] \
        [lindex [error_code {::pemring::compare::simulated $folder/short.csv typ f_mid_ghz}] 0] \
        [lindex [error_code {::pemring::compare::simulated $folder/word.csv typ f_mid_ghz}] 0] \
        [lindex [error_code {::pemring::compare::simulated $folder/twice.csv typ f_mid_ghz}] 0]
} -result {{PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE}}

# ---------------------------------------------------------------- compare with the extracted core

# A signoff run by hand: report.json with its worst f_mid and the table
# spec/values.csv beside it
proc signoff_run {values {worst ""} {extra ""}} {
    set folder [makeDirectory signoff_[clock clicks]]
    if {$worst eq ""} {
        set worst [tcl::mathfunc::min {*}[dict values $values]]
    }
    spill $folder/report.json "\{\"figures\": \{\"spec.f_mid\": $worst\}\}\n"
    set rows "row,where,value,unit,netlist\ntuning_range,typ,11.9,%,layout\n"
    dict for {corner value} $values {
        append rows "f_mid,$corner,$value,GHz,layout\n"
    }
    spill $folder/spec/values.csv "$rows$extra"
    return $folder/report.json
}

proc predictions {} {
    set folder [makeDirectory predicted_[clock clicks]]
    spill $folder/rtwo.json "\{\"corners\": \{\"typ\": \{\"f_mid_hz\": 17.5e9\}, \"ff\": \{\"f_mid_hz\": 18e9\}, \"ss\": \{\"f_mid_hz\": 17e9\}\}\}\n"
    return $folder/rtwo.json
}

test compare-core-inside "every corner 9.9 % away on either side passes" -body {
    set report [signoff_run {typ 15.7675 ff 19.782 ss 15.317}]
    list [catch {::pemring::compare::core [predictions] $report} message] $message
} -result {0 {}}

test compare-core-past "one corner 10.1 % under or over fails, named" -body {
    set under [signoff_run {typ 17.5 ff 18.0 ss 15.283}]
    set over [signoff_run {typ 19.2675 ff 18.0 ss 17.0}]
    list [error_code {::pemring::compare::core [predictions] $under}] [error_code {::pemring::compare::core [predictions] $over}]
} -result {{{PEMRING CHECK} {the predicted f_mid misses the extracted core at ss}} {{PEMRING CHECK} {the predicted f_mid misses the extracted core at typ}}}

test compare-core-bad "a missing report or table, a garbled row, a missing corner and a worst the table lacks fail" -body {
    set good [signoff_run {typ 17.0 ff 17.4 ss 16.5}]
    set codes {}
    lappend codes [lindex [error_code {::pemring::compare::extracted [file join [makeDirectory none] report.json] typ}] 0]
    set bare [signoff_run {typ 17.0 ff 17.4 ss 16.5}]
    file delete [file join [file dirname $bare] spec values.csv]
    lappend codes [lindex [error_code {::pemring::compare::extracted $bare typ}] 0]
    lappend codes [lindex [error_code {::pemring::compare::extracted [signoff_run {typ fast ff 17.4 ss 16.5} 16.5] typ}] 0]
    lappend codes [lindex [error_code {::pemring::compare::extracted [signoff_run {ff 17.4 ss 16.5}] typ}] 0]
    lappend codes [lindex [error_code {::pemring::compare::extracted [signoff_run {typ 17.0 ff 17.4 ss 16.5} 16.2] typ}] 0]
    lappend codes [lindex [error_code {::pemring::compare::extracted [signoff_run {typ 17.0 ff 17.4 ss 16.5} "" "f_mid,typ,17.1,GHz,layout\n"] typ}] 0]
    lappend codes [::pemring::compare::extracted $good ff]
} -result {{PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} 17.4}

# ---------------------------------------------------------------- check of the device form

test form-inside "node swings 9.99 % apart either way pass" -body {
    list [lindex [::pemring::size::swing_rows 1.0999e-13 1e-13 0.10] 1] [lindex [::pemring::size::swing_rows 0.9001e-13 1e-13 0.10] 1]
} -result {pass pass}

test form-past "node swings 10.01 % apart either way fail" -body {
    list [lindex [::pemring::size::swing_rows 1.1001e-13 1e-13 0.10] 1] [lindex [::pemring::size::swing_rows 0.8999e-13 1e-13 0.10] 1]
} -result {fail fail}

test form-bad "a swing of zero, below zero or a word fails" -body {
    list [lindex [error_code {::pemring::size::swing_rows 0 1e-13 0.10}] 0] \
        [lindex [error_code {::pemring::size::swing_rows 1e-13 -1e-13 0.10}] 0] \
        [lindex [error_code {::pemring::size::swing_rows wide 1e-13 0.10}] 0]
} -result {{PEMRING CHECK} {PEMRING CHECK} {PEMRING CHECK}}

# ---------------------------------------------------------------- convergence of the loads

test loads-move-inside "a segment that moves by just under 1 % either way passes" -body {
    list [lindex [::pemring::size::segment_rows 500e-6 504.99e-6 0.01] 1] [lindex [::pemring::size::segment_rows 500e-6 495.01e-6 0.01] 1]
} -result {pass pass}

test loads-move-past "a segment that moves by 1 % or more either way fails" -body {
    list [lindex [::pemring::size::segment_rows 500e-6 505.01e-6 0.01] 1] [lindex [::pemring::size::segment_rows 500e-6 494.99e-6 0.01] 1]
} -result {fail fail}

test loads-move-bad "a segment of zero or a word fails" -body {
    list [lindex [error_code {::pemring::size::segment_rows 0 5e-4 0.01}] 0] [lindex [error_code {::pemring::size::segment_rows 5e-4 long 0.01}] 0]
} -result {{PEMRING CHECK} {PEMRING CHECK}}

# ---------------------------------------------------------------- ngspice pool

test pool-order "parallel runs return their outputs in job order" -body {
    set folder [makeDirectory pool_[clock clicks]]
    set jobs {}
    foreach {name points} {slow 200000 fast 10} {
        lappend jobs [list $folder/$name deck.spice "* $name\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\ntran 1n [expr {$points}]n\necho run = $points\n.endc\n.end\n"]
    }
    set logs [::pemring::ngspice::run_many $jobs]
    lmap log $logs {dict get [::pemring::ngspice::values $log run pool] run}
} -result {200000 10}

test pool-failure "one failing run fails the pool after all have run" -body {
    set folder [makeDirectory pool_[clock clicks]]
    set jobs [list [list $folder/bad deck.spice "* bad\nX1 a b nosuchcell\n.end\n"] \
        [list $folder/good deck.spice "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"]]
    set code [lindex [error_code {::pemring::ngspice::run_many $jobs}] 0]
    list $code [file exists $folder/good/deck.log]
} -result {{PEMRING TOOL} 1}

# ---------------------------------------------------------------- swing-averaged Cn

# Cn = a + b v^2 over one period of v = level + s cos t: the describing
# function (2 / pi) int_0^pi (a + b (level + s cos t)^2) sin^2 t dt is
# a + b (level^2 + s^2 / 4), worked by hand
proc parabola {a b} {
    set levels {}
    set values {}
    for {set i 0} {$i <= 200} {incr i} {
        set v [expr {-1.0 + $i * 0.01}]
        lappend levels $v
        lappend values [expr {$a + $b * $v * $v}]
    }
    return [list $levels $values]
}

test swing-parabola "Cn over a swing against the hand calculation, and no swing gives Cn itself" -body {
    lassign [parabola 100e-15 200e-15] levels values
    set swung [::pemring::size::swing_capacitance $levels $values 0.2 0.3]
    set still [::pemring::size::swing_capacitance $levels $values 0.2 0.0]
    list [near $swung [expr {100e-15 + 200e-15 * (0.04 + 0.09 / 4)}] 1e-3] [near $still 108e-15 1e-3]
} -result {1 1}

test swing-outside "a swing that leaves the probe's grid fails" -body {
    lassign [parabola 100e-15 200e-15] levels values
    lindex [error_code {::pemring::size::swing_capacitance $levels $values 0.9 0.2}] 0
} -result {PEMRING MEASURE}

test interpolate-grid "on a grid point, between points, rising and falling neighbours" -body {
    list [::pemring::size::interpolate {0 0.1 0.2} {5 7 9} 0.1] \
        [::pemring::size::interpolate {0 0.1 0.2} {5 7 9} 0.15] \
        [::pemring::size::interpolate {0 0.1 0.2} {9 7 5} 0.15]
} -result {7.0 8.0 6.0}

test interpolate-bad "a level just past the grid and lists of unequal length fail" -body {
    list [lindex [error_code {::pemring::size::interpolate {0 0.1 0.2} {5 7 9} 0.2001}] 0] \
        [lindex [error_code {::pemring::size::interpolate {0 0.1 0.2} {5 7 9} -0.0001}] 0] \
        [lindex [error_code {::pemring::size::interpolate {0 0.1 0.2} {5 7} 0.1}] 0]
} -result {{PEMRING MEASURE} {PEMRING MEASURE} {PEMRING MEASURE}}

# For a swing far above 2 VT the pair switches its whole current, whose
# fundamental is 4 / pi of it, against the small-signal slope 1 / (2 VT):
# the share is 8 VT / (pi A)
test pair-share "the pair's large-signal share: 1 for a small swing, 8 VT / (pi A) for a large one" -body {
    set vt [expr {$::boltzmann * 300.0 / 1.602176634e-19}]
    list [near [::pemring::size::pair_share 1e-4 300.0] 1.0 1e-3] \
        [near [::pemring::size::pair_share 1.0 300.0] [expr {8.0 * $vt / acos(-1)}] 0.02] \
        [::pemring::size::pair_share 0.0 300.0]
} -result {1 1 1.0}

# ---------------------------------------------------------------- ladder

test ladder-goal "a range just past the goal is chosen, one just short of it is not" -body {
    list [::pemring::size::ladder_step {7 0.25e-6 11.51 491e-6} 11.5 490e-6] \
        [::pemring::size::ladder_step {7 0.25e-6 11.49 491e-6} 11.5 490e-6]
} -result {chosen next}

test ladder-floor-plan "a segment just under the floor plan's least stops the length, one just over does not" -body {
    list [::pemring::size::ladder_step {8 0.25e-6 12.9 489.9e-6} 11.5 490e-6] \
        [::pemring::size::ladder_step {8 0.25e-6 12.9 490.1e-6} 11.5 490e-6]
} -result {short chosen}

test ladder-garbled "an attempt without numbers fails" -body {
    lindex [error_code {::pemring::size::ladder_step {7 0.25e-6 wide 491e-6} 11.5 490e-6}] 0
} -result {PEMRING MEASURE}

test ladder-widest "the widest range that fits is kept in either order, the first of equals" -body {
    list [::pemring::size::widest {{8 1e-7 9.0 5e-4} {10 1e-7 9.5 4.95e-4}} 490e-6] \
        [::pemring::size::widest {{10 1e-7 9.5 4.95e-4} {8 1e-7 9.0 5e-4}} 490e-6] \
        [::pemring::size::widest {{10 1e-7 9.5 4.95e-4} {12 1e-7 9.9 4.8e-4}} 490e-6] \
        [::pemring::size::widest {{8 1e-7 9.5 5e-4} {10 1e-7 9.5 4.95e-4}} 490e-6]
} -result {{10 1e-7} {10 1e-7} {10 1e-7} {8 1e-7}}

test ladder-none-fits "no attempt that fits fails" -body {
    lindex [error_code {::pemring::size::widest {{10 1e-7 9.5 4.8e-4}} 490e-6}] 0
} -result {PEMRING USAGE}

# ---------------------------------------------------------------- loads file

proc loads_file {name pairs} {
    set path [file join [makeDirectory loads] $name]
    spill $path "{[join [lmap {key value} $pairs {string cat \" $key "\": " $value}] {, }]}\n"
    return $path
}

set ::good_loads {tap_f 3.3e-14 gate_f 1.7e-14 conductor_f_per_m 1.47e-10 stub_f_per_m 1.14e-10 stub_fraction 0.69 segment_m 4.96e-4}

test loads-read "a loads file is read whole, and none asks for the line model" -body {
    set loads [::pemring::size::loads_read [loads_file good.json $::good_loads]]
    list [dict get $loads gate_f] [dict get $loads stub_fraction] [::pemring::size::loads_read none]
} -result {1.7e-14 0.69 {}}

test loads-bad "a missing file or key, a zero, a negative, a word and a stub of over 2 segments fail" -body {
    set codes {}
    lappend codes [lindex [error_code {::pemring::size::loads_read [file join [makeDirectory loads] nothing.json]}] 0]
    lappend codes [lindex [error_code {::pemring::size::loads_read [loads_file nogate.json [dict remove $::good_loads gate_f]]}] 0]
    foreach value {0 -1e-14 "\"wide\""} {
        lappend codes [lindex [error_code {::pemring::size::loads_read [loads_file bad.json [dict replace $::good_loads tap_f $value]]}] 0]
    }
    lappend codes [lindex [error_code {::pemring::size::loads_read [loads_file long.json [dict replace $::good_loads stub_fraction 2.01]]}] 0]
    lappend codes [dict get [::pemring::size::loads_read [loads_file short.json [dict replace $::good_loads stub_fraction 1.99]]] stub_fraction]
} -result {{PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} 1.99}

# ---------------------------------------------------------------- size rtwo

set ::sized [sandbox]
set ::sizing [tool $::sized size rtwo -f0 17.5e9 -cells 4 -phases 8 -vcc 1.5]

test size-runs "pemring size rtwo exits 0 and names its outputs" -body {
    lassign $::sizing status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {size rtwo: wrote designs/rtwo.json, designs/rtwo_cell.json, cells/rtwo_cell.spice, cells/rtwo_core.spice, build/rtwo/rtwo_model.spice, build/rtwo/rtwo_cell.spice}}

test size-rebuilt "the committed design points and netlists equal the rebuilt ones" -body {
    lmap path {designs/rtwo.json designs/rtwo_cell.json cells/rtwo_cell.spice cells/rtwo_core.spice} {
        expr {[slurp [file join $::sized $path]] eq [slurp [file join $::project $path]] ? "same" : "$path differs"}
    }
} -result {same same same same}

test size-figures "every predicted figure is printed with its unit" -body {
    set output [lindex $::sizing 1]
    set missing {}
    foreach {label unit} {
        "L' odd mode" nH/mm   "C' odd mode" pF/mm  "line Z0 odd mode" ohm  "R' at f0" ohm/mm
        "G' at f0" S/mm       "Cn cell typ mid-tune" fF  "segment length" mm  "f mid typ" GHz
        "f mid ss" GHz        "tuning range ss" %  "harmonics nh" ""  "noise factor F" ""
        "phase noise at 1 MHz" dBc/Hz  "headroom ss" V  "cross-over load" fF  "ring C' used" pF/mm
        "stub C' used" pF/mm  "tap load used" fF  "varactor gate wiring" fF  "ladder 0.25 um x 7" %
    } {
        if {![regexp -line "^[string map {' \\'} $label]\\s+\[-0-9.,e ]+\\s*[string map {% \\%} $unit]" $output]} {
            lappend missing $label
        }
    }
    list $missing [regexp {closed-form microstrip model; no field solver is installed} $output]
} -result {{} 1}

test size-prediction "the committed prediction meets f0 at typ and 10 % tuning at ss" -body {
    set data [::json::json2dict [slurp [file join $::sized designs rtwo.json]]]
    list [near [dict get $data corners typ f_mid_hz] 17.5e9 0.001] \
        [expr {[dict get $data corners ss tuning_range_pct] >= 10.0}] \
        [expr {[dict get $data corners ss tail_margin_v] > 0}]
} -result {1 1 1}

test size-varactor-order "Cn falls as vtune rises at every corner" -body {
    set data [::json::json2dict [slurp [file join $::sized designs rtwo.json]]]
    lmap corner {typ ff ss} {
        expr {[dict get $data corners $corner cn_cell_min_f] > [dict get $data corners $corner cn_cell_mid_f] &&
              [dict get $data corners $corner cn_cell_mid_f] > [dict get $data corners $corner cn_cell_max_f]}
    }
} -result {1 1 1}

test size-ladder "the ladder prints every step and names the loads file it read" -body {
    set output [lindex $::sizing 1]
    list [regexp -line {^ladder 0.2 um x 4 } $output] [regexp -line {^ladder 0.2 um x 10 } $output] \
        [regexp -line {^ladder 0.2 um x 12 } $output] [regexp -line {^ladder 0.25 um x 7 } $output] \
        [regexp -line {^ladder 0.25 um x 8 } $output] [regexp -line {^ring C' used .* designs/rtwo_loads.json$} $output] \
        [regexp -line {^varactor\s+7 x 10 um\s+L 0.25 um} $output]
} -result {1 1 0 1 0 1 1}

test size-post-layout "the model deck's cell is the post-layout form with the gate wiring, cells/ the schematic" -body {
    set post [slurp [file join $::sized build rtwo rtwo_cell.spice]]
    set drawn [slurp [file join $::sized cells rtwo_cell.spice]]
    set gate [dict get [::pemring::design::json designs/rtwo_loads.json "loads file"] gate_f]
    list [regexp {Xvaractor_a\s.*sg13_lv_nmos\s+w=10u l=0.25u pre_layout=0 m=7} $post] \
        [expr {[regexp -line {^Cwire_gate_a\s+gate_a\s+vss\s+(\S+)$} $post - value] && abs($value / $gate - 1) < 1e-5}] \
        [regexp {Xvaractor_a\s.*sg13_lv_nmos\s+w=70u l=0.25u ng=7} $drawn] [regexp {pre_layout|Cwire} $drawn]
} -result {1 1 1 0}

test size-first-pass "-loads none sizes from the line model and prints no gate wiring" -body {
    set folder [sandbox]
    lassign [tool $folder size rtwo -loads none] status output
    list $status [regexp -line {^ring C' used .* line model$} $output] [regexp {varactor gate wiring} $output]
} -result {0 1 0}

# ---------------------------------------------------------------- bad input writes nothing

proc refused {arguments} {
    set folder [sandbox]
    file delete -force [file join $folder designs rtwo.json] [file join $folder cells rtwo_core.spice]
    set before [lmap path {designs/rtwo_cell.json cells/rtwo_cell.spice} {slurp [file join $folder $path]}]
    lassign [tool $folder {*}$arguments] status output
    set after [lmap path {designs/rtwo_cell.json cells/rtwo_cell.spice} {slurp [file join $folder $path]}]
    set written [expr {[file exists [file join $folder designs rtwo.json]] || [file exists [file join $folder cells rtwo_core.spice]]
        || [file exists [file join $folder build rtwo rtwo_model.spice]] || $before ne $after}]
    return [list $status $written [lindex [split [string trim $output] \n] end]]
}

test size-unknown-option "an unknown option is refused" -body {
    lrange [refused {size rtwo -fo 17.5e9}] 0 1
} -result {1 0}

test size-f0-low "f0 just under 1 GHz is refused" -body {
    refused {size rtwo -f0 0.99e9}
} -result {1 0 {pemring: -f0 0.99e9 is outside 1 GHz to 100 GHz (give it in Hz, as 17.5e9)}}

test size-f0-high "f0 just over 100 GHz is refused" -body {
    lrange [refused {size rtwo -f0 100.1e9}] 0 1
} -result {1 0}

test size-cells "one cell is refused" -body {
    lrange [refused {size rtwo -cells 1 -phases 2}] 0 1
} -result {1 0}

test size-phases "a phase count that is not twice the cells is refused" -body {
    list [lrange [refused {size rtwo -cells 4 -phases 6}] 0 1] [lrange [refused {size rtwo -cells 4 -phases 9}] 0 1]
} -result {{1 0} {1 0}}

# The tails leave saturation at ss between 1.36 V and 1.37 V
test size-vcc-past "a VCC that leaves the tails out of saturation at ss is refused" -body {
    lassign [refused {size rtwo -vcc 1.35}] status written message
    list $status $written [regexp {leaves the tails out of saturation at ss} $message]
} -result {1 0 1}

test size-vcc-inside "a VCC just above the saturation edge is sized" -body {
    set folder [sandbox]
    lassign [tool $folder size rtwo -vcc 1.38] status output
    set data [::json::json2dict [slurp [file join $folder designs rtwo.json]]]
    list $status [expr {[dict get $data corners ss tail_margin_v] > 0 && [dict get $data corners ss tail_margin_v] < 0.02}]
} -result {0 1}

test size-itf-missing "a missing ITF file is refused" -body {
    lrange [refused [list size rtwo -itf [file join $::project tests cases line no_such.itf]]] 0 1
} -result {1 0}

test size-itf-garbled "a garbled ITF file is refused" -body {
    lrange [refused [list size rtwo -itf [file join $::project tests cases line thickness_word.itf]]] 0 1
} -result {1 0}

test size-negative-cn "an f0 where the offset base makes Cn negative is refused and writes nothing" -body {
    lassign [refused {size rtwo -f0 5e9}] status written message
    list $status $written [regexp {reads Cn = -[0-9.]+ fF at typ, not a capacitance} $message]
} -result {1 0 1}

test size-floor-plan "an f0 whose segments the floor plan cannot hold is refused" -body {
    lassign [refused {size rtwo -f0 30e9}] status written message
    list $status $written $message
} -result {1 0 {pemring: no varactor leaves a segment of at least 0.49 mm for the floor plan}}

test size-loads-missing "a missing loads file is refused with what to run" -body {
    lassign [refused {size rtwo -loads designs/no_such_loads.json}] status written message
    list $status $written [regexp {loads file designs/no_such_loads.json is missing; run pemring extract rtwo, or give -loads none} $message]
} -result {1 0 1}

test size-loads-garbled "a garbled loads file is refused" -body {
    set folder [sandbox]
    spill [file join $folder garbled.json] "\{\"tap_f\": 3e-14,"
    lassign [tool $folder size rtwo -loads garbled.json] status output
    list $status [regexp {loads file garbled.json is not valid JSON} $output] [file exists [file join $folder build rtwo rtwo_model.spice]]
} -result {1 1 0}

# ---------------------------------------------------------------- schematic and model deck

# The drawn ring changes lane once in each segment but the last, and every
# cell's a lies on the inner lane, so cells 1 and 3 drive y5 and y7 from a
test core-schematic "rtwo_core ties every cell to the one ring net, with the drawn tap order" -body {
    set text [slurp [file join $::sized cells rtwo_core.spice]]
    list [regexp -all -line {^Xcell\d\s+ring\s+ring\s} $text] \
        [regexp -line {^\.subckt rtwo_core vcc vccbuf vss vtune ibias vref y0 y1 y2 y3 y4 y5 y6 y7$} $text] \
        [lmap k {0 1 2 3} {lrange [lsearch -inline -regexp [split $text \n] "^Xcell$k "] end-2 end-1}]
} -result {4 1 {{y0 y4} {y5 y1} {y2 y6} {y7 y3}}}

# Summed over one segment of the deck, the self inductance, the capacitance
# to vss and the mutual capacitance give the line model's odd-mode L' s
# and the drawn conductor's C' s from the loads file
test model-segment "one segment of the model deck holds the odd-mode L' s and the drawn C' s" -body {
    set text [slurp [file join $::sized build rtwo rtwo_model.spice]]
    set data [::json::json2dict [slurp [file join $::sized designs rtwo.json]]]
    set length [dict get $data geometry segment_m]
    set sections [dict get $data geometry sections_per_segment]
    set inductance 0.0
    set capacitance 0.0
    set coupling 0.0
    foreach line [split $text \n] {
        if {[regexp {^L(\d+)\s+\S+\s+\S+\s+(\S+)$} $line - p value] && $p < $sections} {
            set inductance [expr {$inductance + $value}]
        }
        if {[regexp {^C(\d+)\s+\S+\s+vss\s+(\S+)$} $line - p value] && $p < $sections} {
            set capacitance [expr {$capacitance + $value}]
        }
        if {[regexp {^Cm(\d+)\s+\S+\s+\S+\s+(\S+)$} $line - p value] && $p < $sections} {
            set capacitance [expr {$capacitance + 2 * $value}]
        }
        if {[regexp {^K0\s+L0\s+L(\d+)\s+(\S+)$} $line - q value]} {
            set coupling $value
        }
    }
    set odd [expr {$inductance * (1 - $coupling)}]
    list [near $odd [expr {[dict get $data line l_odd] * $length}] 0.001] \
        [near $capacitance [expr {[dict get $data loads line_f_per_m] * $length}] 0.001]
} -result {1 1}

# With a loads file the cross-overs are in the drawn conductor's C', and
# each tap carries its wiring
test model-counts "the model deck has 2N x sections sections, a wiring load on each tap and 4 cells" -body {
    set text [slurp [file join $::sized build rtwo rtwo_model.spice]]
    list [regexp -all -line {^L\d+ } $text] [regexp -all -line {^Cx\d+ } $text] [regexp -all -line {^Cwt\d+ +t\d+ +vss } $text] \
        [regexp -all -line {^Xcell\d } $text] [regexp -all -line {^K\d+ } $text]
} -result {64 0 8 4 32}

# ---------------------------------------------------------------- pre-layout benches

# One set of runs in the sandbox serves the tap, tune and op benches
set ::here [pwd]
cd $::sized
set ::runs [list {typ 0.6} {ff 0.6} {ss 0.2} {ss 0.6} {ss 1.0}]
set ::results [::pemring::bench::ring_runs $::runs]
set ::tap  [::pemring::bench::ring_bench tap typ $::results]
set ::tune [::pemring::bench::ring_bench tune ss $::results]
set ::op   [::pemring::bench::ring_bench op {typ ff ss} $::results]
set ::launches [::pemring::bench::direction_runs {{typ 0}} 0.6]
set ::started  [lindex [::pemring::bench::startup_runs [list [list ff 1.0 1 $::pemring::bench::all_sources 0]]] 0]
cd $::here

proc figure {rows corner name} {
    foreach row $rows {
        if {[lindex $row 0] eq $corner && [lindex $row 1] eq $name} {
            return [lrange $row 2 end]
        }
    }
    return "no $name at $corner"
}

test prelayout-frequency "the predicted f0 lies within 10 % of the model deck at typ" -body {
    set predicted [::pemring::compare::prediction [file join $::sized designs rtwo.json] typ]
    set simulated [lindex [figure $::tap typ f_mid_ghz] 0]
    lindex [::pemring::compare::judge [expr {$predicted / 1e9}] $simulated 0.10] 1
} -result pass

test prelayout-steps "the fundamental steps at typ are forward and within 1 degree" -body {
    list [lindex [figure $::tap typ direction] 0] [expr {[lindex [figure $::tap typ phase_error_fundamental_deg] 0] < 1.0}]
} -result {1 1}

test prelayout-tuning-prediction "the predicted tuning range at ss lies within 25 % of the model deck" -body {
    set data [::json::json2dict [slurp [file join $::sized designs rtwo.json]]]
    near [dict get $data corners ss tuning_range_pct] [lindex [figure $::tune ss range_pct] 0] 0.25
} -result 1

test prelayout-amplitude "the predicted tap amplitude lies within 25 % of the model deck at typ" -body {
    set data [::json::json2dict [slurp [file join $::sized designs rtwo.json]]]
    set predicted [expr {[dict get $data phase_noise amplitude] / 2.0}]
    near $predicted [lindex [figure $::tap typ amplitude_min_v] 0] 0.25
} -result 1

foreach corner {typ ff ss} {
    test prelayout-tail-$corner "every tail keeps VDS over VDSAT at $corner" -body {
        lindex [figure $::op $corner tail_margin_v] 3
    } -result pass
    test prelayout-lv-$corner "no thin-oxide device sees over 1.32 V at $corner" -body {
        lindex [figure $::op $corner lv_peak_v] 3
    } -result pass
}

test prelayout-direction "the forward wave leads the reverse one by a margin of at least 4 at typ" -body {
    set entry [dict get $::launches {typ 0}]
    list [dict get $entry started] [expr {[dict get $entry direction_margin] >= 4.0}] [expr {[dict get $entry sigma_r] < [dict get $entry sigma_f]}]
} -result {1 1 1}

# The varactor gate follows the ring through its coupling capacitor while
# its bias settles, worst at ff and vtune_max
test prelayout-startup-ff "a noise start at ff and vtune_max runs forward and keeps thin oxide under 1.32 V" -body {
    list [dict get $::started direction] [expr {[dict get $::started lv_peak_v] <= 1.32}] \
        [expr {[dict get $::started t_start_ns] > 0 && [dict get $::started t_start_ns] <= 20.0}]
} -result {1 1 1}

test prelayout-compare "pemring compare passes on the model deck's results" -body {
    lassign [tool $::sized compare] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {compare: 1 of 1 figures within tolerance}}

# The simulated frequency is rewritten to 0.899 and 1.099 of the prediction
proc shifted_compare {factor} {
    set predicted [::pemring::compare::prediction [file join $::sized designs rtwo.json] typ]
    set path [file join $::sized build bench model tap.csv]
    set rows [split [string trim [slurp $path]] \n]
    set shifted [lmap row $rows {
        set fields [split $row ,]
        if {[lindex $fields 1] eq "f_mid_ghz"} {
            set row [join [lreplace $fields 2 2 [expr {$predicted / 1e9 * $factor}]] ,]
        }
        set row
    }]
    spill [file join $::sized build bench model shifted.csv] "[join $shifted \n]\n"
    lassign [tool $::sized compare -simulated build/bench/model/shifted.csv] status output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test prelayout-compare-past "pemring compare exits 1 on a simulation 10.1 % under the prediction" -body {
    shifted_compare 0.899
} -result {1 {pemring: the predicted frequency misses the simulation}}

test prelayout-compare-inside "pemring compare passes a simulation 9.9 % over the prediction" -body {
    shifted_compare 1.099
} -result {0 {compare: 1 of 1 figures within tolerance}}

test bench-unknown "an unknown bench is refused" -body {
    lassign [tool $::sized bench ring] status output
    list $status [string trim $output]
} -result {1 {pemring: pemring bench knows follower, tap, tune, op, direction, startup, not ring}}

test bench-foreign-option "an option of another bench is refused" -body {
    lassign [tool $::sized bench tap -mc 3] status output
    list $status [string trim $output]
} -result {1 {pemring: option -mc belongs to pemring bench direction or startup, not to bench tap}}

test bench-no-model "a bench without the model deck is refused" -body {
    set folder [sandbox]
    lassign [tool $folder bench tap] status output
    list $status [regexp {run pemring size rtwo first} $output]
} -result {1 1}

cleanupTests
