# ------------------------------------------------------------------------
# loop.test       tuning buffer benches and their measurements
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------- helpers

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc error_code {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

proc degrees {radians} {
    return [expr {$radians * 180.0 / acos(-1)}]
}

# Loop gain T0 / ((1 + j f / p1) (1 + j f / p2)), 40 points a decade from
# 1 Hz to 10 GHz, as {frequencies responses}
proc two_pole {t0 p1 p2} {
    set frequencies {}
    set responses {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {pow(10.0, $k / 40.0)}]
        set magnitude [expr {$t0 / hypot(1.0, $f / $p1) / hypot(1.0, $f / $p2)}]
        set phase [expr {-(atan($f / $p1) + atan($f / $p2))}]
        lappend frequencies $f
        lappend responses [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    return [list $frequencies $responses]
}

# Unity-gain frequency and phase margin of the same loop by bisection
proc two_pole_hand {t0 p1 p2} {
    set low 1.0
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {$t0 / hypot(1.0, $f / $p1) / hypot(1.0, $f / $p2) > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    return [list $f [expr {180.0 - [degrees [expr {atan($f / $p1) + atan($f / $p2)}]]}]]
}

# Header of a run outside signoff: models, temperature and supply at typ
proc typ_header {folder} {
    set lines [::pemring::kit::library_lines typ]
    lappend lines ".param vdd=1.2"
    return [spill [file join $folder header.spice] "* typ\n[join $lines \n]\n"]
}

proc bench_context {folder topology} {
    file mkdir $folder
    set source cells/tune_buffer_$topology.spice
    file copy -force $source [file join $folder cells.spice]
    set channel [open $source]
    set text [read $channel]
    close $channel
    return [dict create header [typ_header $folder] netlist [file join $folder cells.spice] text $text \
        folder $folder levels [::pemring::loop::levels 0.2 1.0]]
}

# ---------------------------------------------------------------- phase margin

# T0 = 1000, p1 = 1 kHz and p2 = 1.52 MHz: |T| = 1 at f = 868.3 kHz, and
# the margin is 180 - 89.934 - 29.737 = 60.33 degrees, just past 60
test margin-past-limit "a two-pole loop 0.33 degrees past 60 reads past 60, and 0.2 degrees short reads short" -body {
    set past [::pemring::loop::margin {*}[two_pole 1000 1e3 1.52e6]]
    set short [::pemring::loop::margin {*}[two_pole 1000 1e3 1.485e6]]
    lassign [two_pole_hand 1000 1e3 1.485e6] - short_hand
    list [format %.2f [dict get $past pm_deg]] [expr {abs([dict get $past ugf_hz] - 868.3e3) < 1e3}] \
        [format %.2f [dict get $past gain_db]] [expr {[dict get $short pm_deg] < 60.0}] \
        [expr {abs([dict get $short pm_deg] - $short_hand) < 0.02}]
} -result {60.33 1 60.00 1 1}

test margin-never-unity "a loop gain that never falls to 1 fails" -body {
    error_code {::pemring::loop::margin {*}[two_pole 1e12 1e3 1e12]}
} -result {{PEMRING MEASURE} {the loop gain never falls to 1}}

test margin-under-unity "a loop gain under 1 from the start fails" -body {
    error_code {::pemring::loop::margin {*}[two_pole 0.5 1e3 1e6]}
} -result {{PEMRING MEASURE} {the loop gain starts at -6.02 dB, under 1}}

test margin-positive-feedback "a loop gain that starts at 180 degrees fails" -body {
    lassign [two_pole 1000 1e3 1e6] frequencies responses
    set inverted [lmap response $responses {lmap part $response {expr {-$part}}}]
    error_code {::pemring::loop::margin $frequencies $inverted}
} -result {{PEMRING MEASURE} {the loop gain starts at 179.9 degrees; the probe reads positive feedback}}

# ---------------------------------------------------------------- worst level

test worst-orders "the worst of three unequal levels is picked in both orders" -body {
    list [::pemring::loop::worst {0.2 64.8 0.6 66.3 1.0 62.8} min] \
         [::pemring::loop::worst {0.2 62.8 0.6 66.3 1.0 64.8} min] \
         [::pemring::loop::worst {0.2 49.2 0.6 48.9 1.0 55.0} min] \
         [::pemring::loop::worst {0.2 0.13 0.6 0.15 1.0 0.14} max] \
         [::pemring::loop::worst {0.2 0.15 0.6 0.13 1.0 0.14} max]
} -result {{1.0 62.8} {0.2 62.8} {0.6 48.9} {0.6 0.15} {0.2 0.15}}

test worst-bad "no level, a word for a figure or an unknown rule fails" -body {
    list [error_code {::pemring::loop::worst {} min}] [error_code {::pemring::loop::worst {0.2 64.8 0.6 nan 1.0 62.8} min}] \
        [error_code {::pemring::loop::worst {0.2 1} least}]
} -result {{{PEMRING MEASURE} {no level has a figure}} {{PEMRING MEASURE} {the figure at 0.6 V is 'nan', not a number}} {{PEMRING MEASURE} {rule least: give min or max}}}

# ---------------------------------------------------------------- step

# A first-order step of 0.4 V with tau = 20 ns enters the 1 % band after
# tau ln 100 = 92.1 ns and does not overshoot
test step-first-order "settling of a first-order step by hand" -body {
    set times {}
    set outputs {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.25e-9}]
        lappend times $t
        lappend outputs [expr {$t <= 50e-9 ? 0.4 : 0.4 + 0.4 * (1 - exp(-($t - 50e-9) / 20e-9))}]
    }
    set figures [::pemring::loop::step_figures [dict create time $times output $outputs] 50e-9 0.01]
    list [expr {abs([dict get $figures settle_ns] - 92.1) < 0.5}] [format %.3f [dict get $figures overshoot_pct]]
} -result {1 0.000}

# A second-order step with zeta = 0.5 overshoots by exp(-pi zeta /
# sqrt(1 - zeta^2)) = 16.30 %
test step-second-order "overshoot of a second-order step by hand" -body {
    set zeta 0.5
    set wn [expr {2 * acos(-1) * 10e6}]
    set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
    set phi [expr {acos($zeta)}]
    set times {}
    set outputs {}
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set s [expr {$t - 50e-9}]
        lappend times $t
        lappend outputs [expr {$s <= 0 ? 0.4 : 0.4 + 0.4 * (1 - exp(-$zeta * $wn * $s) * sin($wd * $s + $phi) / sin($phi))}]
    }
    format %.2f [dict get [::pemring::loop::step_figures [dict create time $times output $outputs] 50e-9 0.01] overshoot_pct]
} -result 16.30

test step-bad "a step that the output does not follow or that rings to the end fails" -body {
    set times {0 25e-9 50e-9 75e-9 100e-9}
    set ringing_times {}
    set ringing {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend ringing_times [expr {$k * 1e-9}]
        lappend ringing [expr {$k == 0 ? 0.4 : 0.8 + 0.05 * sin($k)}]
    }
    list [error_code {::pemring::loop::step_figures [dict create time $times output {0.4 0.4 0.4 0.4 0.4}] 50e-9 0.01}] \
         [error_code {::pemring::loop::step_figures [dict create time $ringing_times output $ringing] 0.5e-9 0.01}] \
         [error_code {::pemring::loop::step_figures [dict create time $times] 50e-9 0.01}]
} -result {{{PEMRING MEASURE} {the output moved 0 V; it did not follow the step}} {{PEMRING MEASURE} {the output has not settled by the end of the run}} {{PEMRING MEASURE} {the step table has no column output}}}

# ---------------------------------------------------------------- probe in the netlist

test probed-cell "the inverting gate moves to its own net, and both sides become ports" -body {
    set channel [open cells/tune_buffer_twostage.spice]
    set text [read $channel]
    close $channel
    lassign [::pemring::loop::probed_cell $text tune_buffer_twostage] probed device
    list $device [lsearch -inline -all -regexp [split $probed \n] {^(\.subckt|Xinput_fb|\.ends)}]
} -result {xinput_fb {{.subckt tune_buffer_twostage_probed in out vbuf vss ibias fb fb_probe} {Xinput_fb mirror fb_probe tail vbuf sg13_lv_pmos w=21.4u l=0.5u ng=4} {.ends tune_buffer_twostage_probed}}}

test probed-cell-bad "a netlist without the cell, or with two gates on the feedback net, fails" -body {
    set two ".subckt amp in out fb\nX1 a fb s s sg13_lv_pmos w=1u l=1u\nX2 b fb s s sg13_lv_pmos w=1u l=1u\n.ends amp\n"
    list [error_code {::pemring::loop::probed_cell $two other}] [error_code {::pemring::loop::probed_cell $two amp}]
} -result {{{PEMRING MEASURE} {the netlist has no subcircuit other}} {{PEMRING MEASURE} {amp has 2 MOS gates on net fb; the probe needs one}}}

# ---------------------------------------------------------------- probe against a hand calculation

# The two-pole loop of margin-past-limit in controlled sources: gm R1 = 1000
# with p1 = 1 kHz, a buffer of gain 2 into R2 C2 with p2 = 1.52 MHz, and a
# break between 10 kohm of source and 10 kohm of load, which halves the
# loop gain to T0 = 1000 and makes the voltage injection alone wrong
test probe-hand "the double injection gives the hand margin of a two-pole loop" -body {
    set folder [makeDirectory probe_hand]
    set lines {
        "* two-pole loop with a resistive break"
        "G1     n1 0 drive 0 1m"
        "R1     n1 0 1meg"
        "C1     n1 0 159.155p"
        "E2     x 0 n1 0 1"
        "R2     x n2 1k"
        "C2     n2 0 104.707p"
        "E3     y 0 n2 0 2"
        "Rsource y return 10k"
        "Rload  drive 0 10k"
        "Vprobe drive return dc 0 ac 0"
        "Iprobe 0 drive dc 0 ac 0"
        ".control"
        "set num_threads=1"
        "set wr_singlescale"
        "set wr_vecnames"
        "option numdgt=7"
    }
    lappend lines {*}[::pemring::loop::injection_lines return drive hand {dec 40 1 1e9}] .endc .end
    ::pemring::ngspice::run $folder hand.spice "[join $lines \n]\n"
    set names {frequency return_re return_im drive_re drive_im probe_re probe_im}
    set voltage [::pemring::ngspice::table [file join $folder hand_voltage.txt] $names]
    set current [::pemring::ngspice::table [file join $folder hand_current.txt] $names]
    set probe [::pemring::loop::margin {*}[::pemring::loop::tian $voltage $current]]
    set alone [::pemring::loop::margin {*}[::pemring::loop::broken $voltage]]
    list [format %.1f [dict get $probe gain_db]] [expr {abs([dict get $probe pm_deg] - 60.33) < 0.2}] \
        [expr {abs([dict get $probe ugf_hz] - 868.3e3) < 5e3}] [expr {abs([dict get $alone pm_deg] - 60.33) > 2}]
} -result {60.0 1 1 1}

test probe-garbled "a garbled or missing injection table fails" -body {
    set folder [makeDirectory probe_garbled]
    set names {frequency return_re return_im drive_re drive_im probe_re probe_im}
    set path [spill [file join $folder garbled.txt] " frequency return_re return_im drive_re drive_im probe_re probe_im\n 1 -1 0 1 0 0.1 0\n 10 -0.5 x 1 0 0.1 0\n"]
    list [error_code {::pemring::ngspice::table $path $names}] \
         [lindex [error_code {::pemring::ngspice::table [file join $folder none.txt] $names}] 0] \
         [error_code {::pemring::loop::tian [dict create frequency {1 10}] [dict create frequency {1 10}]}]
} -match glob -result {{{PEMRING MEASURE} {*line 3: 'x' is not a number}} {PEMRING MEASURE} {{PEMRING MEASURE} {the loop table has no column return_re}}}

# ---------------------------------------------------------------- probe against the broken loop

# The inductor and capacitor take the inverting gate off the feedback net;
# the bench puts the gate's Cgg back as a capacitor, or the break alone
# reads about 3 degrees high at typ
foreach topology {twostage foldedcascode} {
    test probe-break-$topology "the probe and the loop broken by L and C agree within 2 degrees at typ ($topology)" -body {
        set context [bench_context [makeDirectory probe_$topology] $topology]
        set probe [dict get [::pemring::loop::bench loop $context] pm_deg_at_1000mv]
        set broken [dict get [::pemring::loop::bench break $context] pm_deg_at_1000mv]
        list [expr {abs($probe - $broken) < 2.0}] [expr {$probe > 55 && $probe < 75}]
    } -result {1 1}
}

# ---------------------------------------------------------------- bench load

# The sizing read the bank with its wiring at typ from whole gain cells
# (the load of designs/tune_buffer_twostage.json); the benches keep only
# the varactors
test bank-load "the benches' bank against the sizing's reading at typ within 1 %" -body {
    set folder [makeDirectory bank_load]
    set lines [list "* varactor bank capacitance at out" ".include [typ_header $folder]" \
        "Vref vref 0 $::pemring::size::vref" "Vout out 0 dc 0.2 ac 1" {*}[::pemring::loop::bank_lines] \
        .control "set num_threads=1"]
    foreach level {0.2 0.6 1.0} {
        lappend lines "alter vout dc = $level" "ac lin 1 1e6 1e6" "let c = -imag(i(vout)) / (2 * pi * 1e6)" \
            "print c" "destroy all"
    }
    lappend lines .endc .end
    set output [::pemring::ngspice::run $folder bank.spice "[join $lines \n]\n"]
    set values [regexp -all -inline {c = ([-+0-9.eE]+)} $output]
    set load [dict get [::pemring::design::json designs/tune_buffer_twostage.json "buffer design point"] load typ]
    lmap {- value} $values expected [lmap level {0.2 0.6 1.0} {dict get $load $level}] {
        expr {abs($value - $expected) < 0.01 * $expected}
    }
} -result {1 1 1}

# ---------------------------------------------------------------- bench outside signoff

test bench-environment "pemring buffer outside a signoff command bench fails" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [error_code {::pemring::loop::environment}]
    array set ::env $saved
    set result
} -result {{PEMRING USAGE} {SIGNOFF_HEADER is not set; pemring buffer runs as a signoff command bench}}

test bench-unknown "an unknown bench is refused" -body {
    error_code {::pemring::loop::bench noise {}}
} -result {{PEMRING USAGE} {pemring buffer knows loop, psrr, step, swing, break, not noise}}

cleanupTests
