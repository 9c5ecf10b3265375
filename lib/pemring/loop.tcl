# ------------------------------------------------------------------------
# loop.tcl        tuning buffer sign-off benches and measurements
# ------------------------------------------------------------------------

namespace eval ::pemring::loop {
    variable benches {loop psrr step swing break}

    # Output level between the two ends of the tuning range
    variable middle 0.6

    # AC sweep of the loop and supply benches; the supply is read here
    variable ac_sweep        {dec 40 1e3 10e9}
    variable psrr_frequency  1e6

    # Input step: from, to, start time, rise time, stop time, and the
    # band of the step that counts as settled
    variable step {from 0.2 to 0.4 start 50e-9 rise 1e-9 stop 1.5e-6 band 0.01}

    # Slow input ramp of the swing bench, as a DC sweep
    variable ramp {0.02 0.6 0.005}

    # Loop broken by a large inductor and capacitor, for the second method
    variable break_inductance  1e12
    variable break_capacitance 1.0

    # Net of the inverting input, split by the probe
    variable feedback_net fb
}

# ---------------------------------------------------------------- netlist with the probe

# Joins continuation lines, so that every device stands on one line
proc ::pemring::loop::joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The cell with the gate of its inverting input moved to a net of its
# own; both sides of the break become ports, so that a bench can place
# the probe between them. Exactly one MOS gate must sit on the net.
# Returns the netlist and the name of that device.
proc ::pemring::loop::probed_cell {text cell} {
    variable feedback_net
    set output {}
    set inside 0
    set found 0
    set gates 0
    foreach line [joined_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            lappend output [join [concat [list .subckt ${cell}_probed] [lrange $words 2 end] \
                [list $feedback_net ${feedback_net}_probe]]]
            continue
        }
        if {$inside && $head eq ".ends"} {
            set inside 0
            lappend output ".ends ${cell}_probed"
            continue
        }
        if {$inside && [string match x* $head] && [regexp {^sg13_(lv|hv)_(n|p)mos$} [lindex $words 5]]
                && [lindex $words 2] eq $feedback_net} {
            lset words 2 ${feedback_net}_probe
            set device [string tolower [lindex $words 0]]
            incr gates
            set line [join $words]
        }
        lappend output $line
    }
    if {!$found} {
        error "the netlist has no subcircuit $cell" {} {PEMRING MEASURE}
    }
    if {$gates != 1} {
        error "$cell has $gates MOS gates on net $feedback_net; the probe needs one" {} {PEMRING MEASURE}
    }
    return [list "[join $output \n]\n" $device]
}

# First subcircuit of a netlist
proc ::pemring::loop::cell_name {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line - name]} {
            return $name
        }
    }
    error "the netlist holds no subcircuit" {} {PEMRING MEASURE}
}

# ---------------------------------------------------------------- decks

# Levels of the output: both ends of the tuning range and the middle
proc ::pemring::loop::levels {low high} {
    variable middle
    return [list $low $middle $high]
}

proc ::pemring::loop::level_name {level} {
    return [format %dmv [expr {round($level * 1000)}]]
}

# Eight varactors of the ring's cells with their gates at vref, which
# their bias resistors hold at the buffer's frequencies, and the wiring
proc ::pemring::loop::bank_lines {} {
    set ring [::pemring::bench::rtwo_design designs/rtwo.json]
    set design [::pemring::design::read designs/rtwo_cell.json]
    set lines {}
    lappend lines "* varactor bank: [dict get $ring cells] cells, gates held at vref, and the wiring"
    for {set k 0} {$k < [dict get $ring cells]} {incr k} {
        foreach side {a b} {
            set device [::pemring::design::device $design varactor_$side]
            lappend lines [format "Xbank_%d%s out vref out 0 %s %s" $k $side [dict get $device model] \
                [::pemring::netlist::parameters [dict get $device model] [dict get $device params]]]
        }
    }
    lappend lines [format "Cwire out 0 %g" $::pemring::amp::wiring]
    return $lines
}

proc ::pemring::loop::deck_head {title header netlist supply input} {
    set lines {}
    lappend lines "* $title"
    lappend lines "* written by pemring buffer; rebuilt on every run"
    lappend lines "* [string repeat - 72]"
    lappend lines ""
    lappend lines ".include $header"
    lappend lines ".include $netlist"
    lappend lines ""
    lappend lines "* supplies and bias"
    lappend lines [format "%-8s %-8s %-4s %s" Vbuf vbuf 0 $supply]
    lappend lines [format "%-8s %-8s %-4s %s" Vin in 0 $input]
    lappend lines [format "%-8s %-8s %-4s %s" Vref vref 0 $::pemring::size::vref]
    lappend lines [format "%-8s %-8s %-4s %s" Ibias ibias 0 [dict get $::pemring::amp::choices ibias]]
    lappend lines ""
    lappend lines {*}[bank_lines]
    lappend lines ""
    return $lines
}

proc ::pemring::loop::control_head {} {
    return [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"]
}

# Loop gain by Tian's double injection: a series voltage source and a
# shunt current source at the inverting gate, one run each per level
proc ::pemring::loop::loop_deck {cell header netlist levels} {
    variable ac_sweep
    variable feedback_net
    set lines [deck_head "$cell loop gain, probe in the feedback path" $header $netlist "{vdd}" 0.3]
    lappend lines "* probe"
    lappend lines "Vprobe   ${feedback_net}_probe $feedback_net dc 0 ac 0"
    lappend lines "Iprobe   0 ${feedback_net}_probe dc 0 ac 0"
    lappend lines "Xbuffer  in out vbuf 0 ibias $feedback_net ${feedback_net}_probe ${cell}_probed"
    lappend lines ""
    lappend lines {*}[control_head]
    foreach level $levels {
        lappend lines "alter vin dc = [expr {$level / $::pemring::amp::gain}]"
        lappend lines {*}[injection_lines $feedback_net ${feedback_net}_probe loop_[level_name $level] $ac_sweep]
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Both runs of the double injection, with the voltage source Vprobe from
# drive (+) to return (-) and the current source Iprobe into drive; each
# writes PREFIX_voltage.txt or PREFIX_current.txt
proc ::pemring::loop::injection_lines {return drive prefix sweep} {
    set lines {}
    foreach {injection voltage current} {voltage 1 0 current 0 1} {
        lappend lines "alter @vprobe\[acmag\] = $voltage"
        lappend lines "alter @iprobe\[acmag\] = $current"
        lappend lines "ac $sweep"
        lappend lines "let return_re = real(v($return))"
        lappend lines "let return_im = imag(v($return))"
        lappend lines "let drive_re = real(v($drive))"
        lappend lines "let drive_im = imag(v($drive))"
        lappend lines "let probe_re = real(i(vprobe))"
        lappend lines "let probe_im = imag(i(vprobe))"
        lappend lines "wrdata ${prefix}_$injection.txt return_re return_im drive_re drive_im probe_re probe_im"
        lappend lines "destroy all"
    }
    return $lines
}

# The same loop broken by a large inductor, with the test signal fed to
# the inverting gate through a large capacitor. The feedback net keeps
# the gate's load through a capacitor set to the gate's Cgg at each level,
# because the break takes the gate off it.
proc ::pemring::loop::break_deck {cell header netlist levels device} {
    variable ac_sweep
    variable feedback_net
    variable break_inductance
    variable break_capacitance
    set lines [deck_head "$cell loop gain, loop broken by an inductor and a capacitor" $header $netlist "{vdd}" 0.3]
    lappend lines "* loop break"
    lappend lines "Lbreak   $feedback_net ${feedback_net}_probe $break_inductance"
    lappend lines "Cbreak   ${feedback_net}_probe drive $break_capacitance"
    lappend lines "Vdrive   drive 0 dc 0 ac 1"
    lappend lines "Creplica $feedback_net 0 1e-15"
    lappend lines "Xbuffer  in out vbuf 0 ibias $feedback_net ${feedback_net}_probe ${cell}_probed"
    lappend lines ""
    lappend lines {*}[control_head]
    foreach level $levels {
        lappend lines "alter vin dc = [expr {$level / $::pemring::amp::gain}]"
        lappend lines "op"
        lappend lines "let gate_capacitance = abs(@n.xbuffer.$device.nsg13_lv_pmos\[cgg\])"
        lappend lines "echo gate_replica_f_at_[level_name $level] = \$&gate_capacitance"
        lappend lines "alter creplica = \$&gate_capacitance"
        lappend lines "destroy all"
        lappend lines "ac $ac_sweep"
        lappend lines "let return_re = real(v($feedback_net))"
        lappend lines "let return_im = imag(v($feedback_net))"
        lappend lines "let drive_re = real(v(${feedback_net}_probe))"
        lappend lines "let drive_im = imag(v(${feedback_net}_probe))"
        lappend lines "wrdata break_[level_name $level].txt return_re return_im drive_re drive_im"
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc ::pemring::loop::psrr_deck {cell header netlist levels} {
    variable ac_sweep
    set lines [deck_head "$cell supply rejection, AC on vbuf" $header $netlist "dc {vdd} ac 1" 0.3]
    lappend lines "Xbuffer  in out vbuf 0 ibias $cell"
    lappend lines ""
    lappend lines {*}[control_head]
    foreach level $levels {
        lappend lines "alter vin dc = [expr {$level / $::pemring::amp::gain}]"
        lappend lines "ac $ac_sweep"
        lappend lines "let supply_db = db(v(out))"
        lappend lines "wrdata psrr_[level_name $level].txt supply_db"
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc ::pemring::loop::step_deck {cell header netlist} {
    variable step
    dict with step {}
    set input [format "pwl(0 %g %g %g %g %g)" $from $start $from [expr {$start + $rise}] $to]
    set lines [deck_head "$cell step response, [format %g [expr {$to - $from}]] V at the input" $header $netlist "{vdd}" $input]
    lappend lines "Xbuffer  in out vbuf 0 ibias $cell"
    lappend lines ""
    lappend lines {*}[control_head]
    lappend lines [format "tran %g %g" [expr {$rise / 2}] $stop]
    lappend lines "let output = v(out)"
    lappend lines "wrdata step.txt output"
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc ::pemring::loop::swing_deck {cell header netlist} {
    variable ramp
    set lines [deck_head "$cell output range, slow input ramp" $header $netlist "{vdd}" 0.3]
    lappend lines "Xbuffer  in out vbuf 0 ibias $cell"
    lappend lines ""
    lappend lines {*}[control_head]
    lappend lines "dc vin [join $ramp]"
    lappend lines "let input = v(in)"
    lappend lines "let output = v(out)"
    lappend lines "wrdata swing.txt input output"
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- complex numbers

proc ::pemring::loop::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero response" {} {PEMRING MEASURE}
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::pemring::loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# ---------------------------------------------------------------- loop gain

# Middlebrook's combination of the voltage and current loop gains,
# T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(return) / v(drive) of the
# voltage injection and Ti = i(probe) / (1 - i(probe)) of the current
# injection; returns {frequencies responses}, a response being {re im}
proc ::pemring::loop::tian {voltage current} {
    foreach {table names} [list $voltage {frequency return_re return_im drive_re drive_im} \
                                $current {frequency probe_re probe_im}] {
        foreach name $names {
            if {![dict exists $table $name]} {
                error "the loop table has no column $name" {} {PEMRING MEASURE}
            }
        }
    }
    set frequencies [dict get $voltage frequency]
    if {$frequencies ne [dict get $current frequency]} {
        error "the two injections were swept over different frequencies" {} {PEMRING MEASURE}
    }
    set responses {}
    foreach rr [dict get $voltage return_re] ri [dict get $voltage return_im] \
            dr [dict get $voltage drive_re] di [dict get $voltage drive_im] \
            pr [dict get $current probe_re] pi [dict get $current probe_im] {
        set tv [divide [list [expr {-$rr}] [expr {-$ri}]] [list $dr $di]]
        set ti [divide [list $pr $pi] [list [expr {1.0 - $pr}] [expr {-$pi}]]]
        lassign [multiply $tv $ti] nr ni
        set numerator [list [expr {$nr - 1.0}] $ni]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend responses [divide $numerator $denominator]
    }
    return [list $frequencies $responses]
}

# Loop gain of the broken loop, -v(return) / v(drive)
proc ::pemring::loop::broken {table} {
    foreach name {frequency return_re return_im drive_re drive_im} {
        if {![dict exists $table $name]} {
            error "the loop table has no column $name" {} {PEMRING MEASURE}
        }
    }
    set responses [lmap rr [dict get $table return_re] ri [dict get $table return_im] \
            dr [dict get $table drive_re] di [dict get $table drive_im] {
        divide [list [expr {-$rr}] [expr {-$ri}]] [list $dr $di]
    }]
    return [list [dict get $table frequency] $responses]
}

# Low-frequency gain, unity-gain frequency and phase margin of a loop
# response; the phase is unwrapped from the first point, which must lie
# within 90 degrees of 0 (negative feedback), and the crossing is placed
# by log-frequency interpolation of the magnitude in dB
proc ::pemring::loop::margin {frequencies responses} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $responses]} {
        error "the loop response holds [llength $frequencies] frequencies and [llength $responses] values" {} {PEMRING MEASURE}
    }
    set magnitudes {}
    set phases {}
    set previous ""
    foreach response $responses {
        lassign $response re im
        set magnitude [expr {hypot($re, $im)}]
        if {!($magnitude > 0)} {
            error "the loop response has a zero value" {} {PEMRING MEASURE}
        }
        lappend magnitudes [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error [format "the loop gain starts at %.1f degrees; the probe reads positive feedback" [lindex $phases 0]] {} {PEMRING MEASURE}
    }
    set gain [lindex $magnitudes 0]
    if {!($gain > 0)} {
        error [format "the loop gain starts at %.2f dB, under 1" $gain] {} {PEMRING MEASURE}
    }
    set ugf [::pemring::amp::falling $frequencies $magnitudes 0.0]
    if {$ugf eq ""} {
        error "the loop gain never falls to 1" {} {PEMRING MEASURE}
    }
    set phase [::pemring::amp::at_frequency $frequencies $phases $ugf]
    return [dict create gain_db $gain ugf_hz $ugf pm_deg [expr {180.0 + $phase}]]
}

# ---------------------------------------------------------------- worst level

# The worst of one figure over levels: the lowest for "min", the highest
# for "max"; returns {level value}
proc ::pemring::loop::worst {figures rule} {
    if {$rule ni {min max}} {
        error "rule $rule: give min or max" {} {PEMRING MEASURE}
    }
    if {[dict size $figures] == 0} {
        error "no level has a figure" {} {PEMRING MEASURE}
    }
    set worst ""
    dict for {level value} $figures {
        if {![::pemring::ngspice::number $value]} {
            error "the figure at $level V is '$value', not a number" {} {PEMRING MEASURE}
        }
        if {$worst eq "" || ($rule eq "min" && $value < [lindex $worst 1])
                || ($rule eq "max" && $value > [lindex $worst 1])} {
            set worst [list $level $value]
        }
    }
    return $worst
}

# ---------------------------------------------------------------- step

# Settling time from the start of the step to the last time the output
# lies outside the band around its final value, which must leave the last
# tenth of the run inside the band, and the overshoot past the final value
# in percent of the step
proc ::pemring::loop::step_figures {data start band} {
    foreach name {time output} {
        if {![dict exists $data $name]} {
            error "the step table has no column $name" {} {PEMRING MEASURE}
        }
    }
    set times [dict get $data time]
    set outputs [dict get $data output]
    set initial ""
    foreach t $times v $outputs {
        if {$t <= $start} {
            set initial $v
        }
    }
    if {$initial eq "" || [lindex $times end] <= $start} {
        error "the step table does not span the step at [format %g $start] s" {} {PEMRING MEASURE}
    }
    set final [lindex $outputs end]
    set size [expr {$final - $initial}]
    if {abs($size) < 1e-3} {
        error [format "the output moved %.3g V; it did not follow the step" $size] {} {PEMRING MEASURE}
    }
    set limit [expr {$band * abs($size)}]
    set settled $start
    set peak $initial
    foreach t $times v $outputs {
        if {$t <= $start} {
            continue
        }
        if {abs($v - $final) > $limit} {
            set settled $t
        }
        if {($v - $peak) * $size > 0} {
            set peak $v
        }
    }
    if {$settled - $start > 0.9 * ([lindex $times end] - $start)} {
        error "the output has not settled by the end of the run" {} {PEMRING MEASURE}
    }
    set overshoot [expr {max(0.0, 100.0 * ($peak - $final) / $size)}]
    return [dict create settle_ns [expr {($settled - $start) * 1e9}] overshoot_pct $overshoot]
}

# ---------------------------------------------------------------- benches

proc ::pemring::loop::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VTUNE_MIN SIGNOFF_VTUNE_MAX} {
        if {![info exists ::env($name)]} {
            error "$name is not set; pemring buffer runs as a signoff command bench" {} {PEMRING USAGE}
        }
    }
    foreach name {SIGNOFF_VTUNE_MIN SIGNOFF_VTUNE_MAX} {
        if {![string is double -strict $::env($name)]} {
            error "$name = '$::env($name)' is not a number" {} {PEMRING USAGE}
        }
    }
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    return [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) text $text \
        folder $::env(SIGNOFF_DIR) levels [levels $::env(SIGNOFF_VTUNE_MIN) $::env(SIGNOFF_VTUNE_MAX)]]
}

# Runs one bench in the signoff run folder and returns its figures as
# {name value} pairs in print order
proc ::pemring::loop::bench {name context} {
    variable benches
    variable psrr_frequency
    variable step
    if {$name ni $benches} {
        error "pemring buffer knows [join $benches {, }], not $name" {} {PEMRING USAGE}
    }
    dict with context {}
    set cell [cell_name $text]
    set netlist [file normalize $netlist]
    file mkdir $folder
    set figures {}
    switch -- $name {
        loop - break {
            lassign [probed_cell $text $cell] probed device
            set channel [open [file join $folder probed.spice] w]
            puts -nonewline $channel $probed
            close $channel
            if {$name eq "loop"} {
                ::pemring::ngspice::run $folder loop.spice [loop_deck $cell $header probed.spice $levels]
            } else {
                ::pemring::ngspice::run $folder break.spice [break_deck $cell $header probed.spice $levels $device]
            }
            set names {frequency return_re return_im drive_re drive_im probe_re probe_im}
            set results {}
            foreach level $levels {
                set tag [level_name $level]
                if {$name eq "loop"} {
                    set response [tian [::pemring::ngspice::table [file join $folder loop_${tag}_voltage.txt] $names] \
                                       [::pemring::ngspice::table [file join $folder loop_${tag}_current.txt] $names]]
                } else {
                    set response [broken [::pemring::ngspice::table [file join $folder break_$tag.txt] [lrange $names 0 4]]]
                }
                dict set results $level [margin {*}$response]
            }
            lassign [worst [dict map {level result} $results {dict get $result pm_deg}] min] level pm
            set result [dict get $results $level]
            lappend figures pm_deg $pm pm_level_v $level ugf_mhz [expr {[dict get $result ugf_hz] / 1e6}] \
                gain_db [dict get $result gain_db]
            dict for {level result} $results {
                lappend figures pm_deg_at_[level_name $level] [dict get $result pm_deg]
            }
        }
        psrr {
            ::pemring::ngspice::run $folder psrr.spice [psrr_deck $cell $header $netlist $levels]
            set results {}
            foreach level $levels {
                set data [::pemring::ngspice::table [file join $folder psrr_[level_name $level].txt] {frequency supply_db}]
                dict set results $level [::pemring::amp::rejection $data $psrr_frequency]
            }
            lassign [worst $results min] level psrr
            lappend figures psrr_1mhz_db $psrr psrr_level_v $level
            dict for {level value} $results {
                lappend figures psrr_1mhz_db_at_[level_name $level] $value
            }
        }
        step {
            ::pemring::ngspice::run $folder step.spice [step_deck $cell $header $netlist]
            set data [::pemring::ngspice::table [file join $folder step.txt] {time output}]
            dict for {key value} [step_figures $data [dict get $step start] [dict get $step band]] {
                lappend figures $key $value
            }
        }
        swing {
            ::pemring::ngspice::run $folder swing.spice [swing_deck $cell $header $netlist]
            set data [::pemring::ngspice::table [file join $folder swing.txt] {v-sweep input output}]
            set accuracy [::pemring::amp::accuracy [::pemring::amp::limits signoff/tune_buffer.limits.toml]]
            lassign [::pemring::amp::swing $data $accuracy] low low_end high high_end
            lappend figures vout_min_v $low vout_max_v $high
        }
    }
    return $figures
}
