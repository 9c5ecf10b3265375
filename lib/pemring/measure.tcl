# ------------------------------------------------------------------------
# measure.tcl     figures from simulated waveforms
# ------------------------------------------------------------------------

namespace eval ::pemring::measure {
    # Follower checks at every corner; sink_vdsat_v binds at ss only
    variable follower_limits {
        ic_min_ratio  {min 0.2}
        out_min_v     {min 0.15}
        out_max_v     {max 0.55}
        sink_margin_v {min 0.0}
        sink_vdsat_v  {max 0.15 corners ss}
    }

    # A tap with fewer rising crossings than this in the window carries no
    # wave (a 2 ns window at 15 GHz holds 30)
    variable least_crossings 10
}

# ---------------------------------------------------------------- waveforms

proc ::pemring::measure::window {data start} {
    set times [dict get $data time]
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    set kept [dict create]
    dict for {name values} $data {
        dict set kept $name [lrange $values $first end]
    }
    if {[llength [dict get $kept time]] < 2} {
        error "fewer than two time points after [format %g $start] s" {} {PEMRING MEASURE}
    }
    return $kept
}

proc ::pemring::measure::average {times values} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "the time window is empty" {} {PEMRING MEASURE}
    }
    return [expr {$sum / $span}]
}

proc ::pemring::measure::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc ::pemring::measure::greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Share of the window, in per cent, that a waveform spends above its mean,
# with crossings placed by linear interpolation
proc ::pemring::measure::duty {times values} {
    set mean [average $times $values]
    set high 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set d0 [expr {$v0 - $mean}]
        set d1 [expr {$v1 - $mean}]
        if {$d0 >= 0 && $d1 >= 0} {
            set high [expr {$high + $t1 - $t0}]
        } elseif {$d0 > 0 || $d1 > 0} {
            set share [expr {max($d0, $d1) / abs($d1 - $d0)}]
            set high [expr {$high + $share * ($t1 - $t0)}]
        }
    }
    return [expr {100.0 * $high / ([lindex $times end] - [lindex $times 0])}]
}

# ---------------------------------------------------------------- followers

# Figures of one follower from the vectors y_SIDE (output), vdss_SIDE (the
# sink's saturation voltage) and ic_SIDE (collector current)
proc ::pemring::measure::follower {data side} {
    set times  [dict get $data time]
    set output [dict get $data y_$side]
    set vdss   [dict get $data vdss_$side]
    set ic     [dict get $data ic_$side]

    set mean [average $times $ic]
    if {$mean <= 0} {
        error "follower $side carries no mean collector current ([format %g $mean] A)" {} {PEMRING MEASURE}
    }
    set margins [lmap v $output s $vdss {expr {$v - $s}}]
    return [dict create \
        ic_mean_ma    [expr {1e3 * $mean}] \
        ic_min_ratio  [expr {[least $ic] / $mean}] \
        out_min_v     [least $output] \
        out_max_v     [greatest $output] \
        sink_margin_v [least $margins] \
        duty_pct      [duty $times $output]]
}

# The worst of both followers, each figure with the side that set it
proc ::pemring::measure::followers {data vdsat} {
    set sides [dict create a [follower $data a] b [follower $data b]]
    set worst [dict create]
    foreach {figure rule} {
        ic_mean_ma    least
        ic_min_ratio  least
        out_min_v     least
        out_max_v     greatest
        sink_margin_v least
        duty_pct      off_centre
    } {
        set va [dict get $sides a $figure]
        set vb [dict get $sides b $figure]
        switch -- $rule {
            least      {set pick [expr {$vb < $va ? "b" : "a"}]}
            greatest   {set pick [expr {$vb > $va ? "b" : "a"}]}
            off_centre {set pick [expr {abs($vb - 50) > abs($va - 50) ? "b" : "a"}]}
        }
        dict set worst $figure [list [dict get $sides $pick $figure] $pick]
    }
    set va [dict get $vdsat a]
    set vb [dict get $vdsat b]
    set pick [expr {$vb > $va ? "b" : "a"}]
    dict set worst sink_vdsat_v [list [dict get $vdsat $pick] $pick]
    return $worst
}

# The least or greatest of key-value pairs as {value key}; the first of
# equal values is kept
proc ::pemring::measure::extreme {rule pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no values to pick the $rule from" {} {PEMRING MEASURE}
    }
    set best ""
    foreach {key value} $pairs {
        if {![::pemring::ngspice::number $value]} {
            error "$key = '$value' is not a number" {} {PEMRING MEASURE}
        }
        if {$best eq "" || ($rule eq "least" ? $value < $best : $value > $best)} {
            set best $value
            set which $key
        }
    }
    return [list $best $which]
}

# ---------------------------------------------------------------- limits

# Rows {figure value limit verdict} for one corner; a figure without a
# limit at that corner gets the verdict "shown"
proc ::pemring::measure::judge {figures limits corner} {
    set rows {}
    dict for {figure entry} $figures {
        set value [lindex $entry 0]
        if {![string is double -strict $value]} {
            error "$figure = '$value' is not a number" {} {PEMRING MEASURE}
        }
        set limit  ""
        set verdict shown
        if {[dict exists $limits $figure]} {
            set rule [dict get $limits $figure]
            if {![dict exists $rule corners] || $corner in [dict get $rule corners]} {
                if {[dict exists $rule min]} {
                    set limit ">= [dict get $rule min]"
                    set verdict [expr {$value >= [dict get $rule min] ? "pass" : "fail"}]
                } else {
                    set limit "<= [dict get $rule max]"
                    set verdict [expr {$value <= [dict get $rule max] ? "pass" : "fail"}]
                }
            }
        }
        lappend rows [list $figure $value $limit $verdict]
    }
    return $rows
}

# ---------------------------------------------------------------- spectral lines

namespace eval ::pemring::measure {
    variable sample_step 1e-12
    variable spur_points 2048
}

# Samples at a fixed step from the first time, by linear interpolation
proc ::pemring::measure::resample {times values step} {
    set samples {}
    set t [lindex $times 0]
    set last [lindex $times end]
    set i 0
    set count [llength $times]
    while {$t <= $last} {
        while {$i < $count - 2 && [lindex $times [expr {$i + 1}]] < $t} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        lappend samples [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
        set t [expr {$t + $step}]
    }
    return $samples
}

# A fixed count of samples over the record, each at the start of its
# interval
proc ::pemring::measure::resample_count {times values count} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set samples [resample $times $values [expr {$span / $count}]]
    if {[llength $samples] < $count} {
        lappend samples [lindex $values end]
    }
    return [lrange $samples 0 [expr {$count - 1}]]
}

# Amplitude and phase (degrees, cosine reference at the first sample) of
# the line at one frequency, through a Hann window
proc ::pemring::measure::line {samples step frequency} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
    set pi [expr {acos(-1)}]
    set re 0.0
    set im 0.0
    set weight 0.0
    set n 0
    foreach v $samples {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / ($count - 1))}]
        set angle [expr {2.0 * $pi * $frequency * $n * $step}]
        set re [expr {$re + $w * ($v - $mean) * cos($angle)}]
        set im [expr {$im - $w * ($v - $mean) * sin($angle)}]
        set weight [expr {$weight + $w}]
        incr n
    }
    return [list [expr {2.0 * hypot($re, $im) / $weight}] [expr {atan2($im, $re) * 180.0 / $pi}]]
}

# Strongest line within half an octave of a first estimate, refined by a
# golden-section search on the amplitude
proc ::pemring::measure::fundamental {samples step estimate} {
    set span [expr {[llength $samples] * $step}]
    set resolution [expr {0.25 / $span}]
    set best $estimate
    set peak -1.0
    for {set f [expr {0.6 * $estimate}]} {$f <= 1.5 * $estimate} {set f [expr {$f + $resolution}]} {
        set amplitude [lindex [line $samples $step $f] 0]
        if {$amplitude > $peak} {
            set peak $amplitude
            set best $f
        }
    }
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$best - $resolution}]
    set b [expr {$best + $resolution}]
    for {set i 0} {$i < 30} {incr i} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[lindex [line $samples $step $c] 0] > [lindex [line $samples $step $d] 0]} {
            set b $d
        } else {
            set a $c
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# Amplitude of each bin of a Hann-windowed record, from 0 to half the
# length, by a radix-2 FFT; the length must be a power of two
proc ::pemring::measure::spectrum {samples} {
    set count [llength $samples]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "the record holds $count samples, not a power of two" {} {PEMRING MEASURE}
    }
    set pi [expr {acos(-1)}]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
    set re {}
    set weight 0.0
    set n 0
    foreach v $samples {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $count)}]
        lappend re [expr {$w * ($v - $mean)}]
        set weight [expr {$weight + $w}]
        incr n
    }
    set im [lrepeat $count 0.0]

    # bit reversal
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # butterflies
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    set amplitudes {}
    for {set i 0} {$i <= $count / 2} {incr i} {
        lappend amplitudes [expr {2.0 * hypot([lindex $re $i], [lindex $im $i]) / $weight}]
    }
    return $amplitudes
}

# Strongest line from 1 GHz up to 100 GHz that lies more than four bins
# from every harmonic of the fundamental, over all records, in dB below
# the fundamental of its own record; returns {dBc hz}
proc ::pemring::measure::spur {records span frequency} {
    set strongest -999.0
    set where 0.0
    foreach samples $records {
        set count [llength $samples]
        set step [expr {$span / $count}]
        set bin [expr {1.0 / $span}]
        set reference [lindex [line $samples $step $frequency] 0]
        set index 0
        foreach amplitude [spectrum $samples] {
            set f [expr {$index * $bin}]
            incr index
            if {$f < 1e9 || $f > 100e9} {
                continue
            }
            set order [expr {round($f / $frequency)}]
            if {$order >= 1 && abs($f - $order * $frequency) <= 4.0 * $bin} {
                continue
            }
            if {$reference > 0 && $amplitude > 0} {
                set level [expr {20.0 * log10($amplitude / $reference)}]
                if {$level > $strongest} {
                    set strongest $level
                    set where $f
                }
            }
        }
    }
    return [list $strongest $where]
}

# ---------------------------------------------------------------- ring taps

# Rising crossings of a level, placed by linear interpolation
proc ::pemring::measure::crossings {times values level} {
    set found {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend found [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $found
}

# Mean of a piecewise-linear waveform between two times inside it
proc ::pemring::measure::average_between {times values start end} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set low  [expr {max($t0, $start)}]
        set high [expr {min($t1, $end)}]
        if {$high <= $low} {
            continue
        }
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {$v0 + $slope * ($low - $t0)}]
        set b [expr {$v0 + $slope * ($high - $t0)}]
        set sum [expr {$sum + ($high - $low) * ($a + $b) / 2.0}]
    }
    if {$end <= $start} {
        error "the time window is empty" {} {PEMRING MEASURE}
    }
    return [expr {$sum / ($end - $start)}]
}

# The level of a periodic tap, taken over whole periods: the mean of the
# window, then the mean between its first and last rising crossing of
# that level. A mean over a part period moves each tap's crossings by a
# different amount, up to 0.3 degrees over 30 periods.
proc ::pemring::measure::cycle_mean {times values} {
    set level [average $times $values]
    for {set pass 0} {$pass < 3} {incr pass} {
        set found [crossings $times $values $level]
        if {[llength $found] < 2} {
            break
        }
        set level [average_between $times $values [lindex $found 0] [lindex $found end]]
    }
    return $level
}

# Frequency, adjacent phase steps, amplitudes and direction of the taps
# t0 .. t(2N-1); tap k+1 lags tap k by 360 / 2N in the forward direction.
# Steps come from the zero crossings and from the phase of the
# fundamental; a ring with fewer than least_crossings rising crossings on a
# tap has no wave.
proc ::pemring::measure::ring {data taps} {
    variable sample_step
    variable spur_points
    variable least_crossings
    set times [dict get $data time]
    set count [llength $taps]
    set nominal [expr {360.0 / $count}]
    set none [dict create f_ghz 0.0 f_crossing_ghz 0.0 phase_error_deg 180.0 phase_error_fundamental_deg 180.0 \
        spread_db 99.0 spur_dbc -999.0 spur_ghz 0.0 direction 0 amplitude_min_v 0.0 amplitude_max_v 0.0 \
        amplitudes {} steps {} fundamental_steps {} wave 0]

    set edges {}
    foreach tap $taps {
        set values [dict get $data $tap]
        set mean [cycle_mean $times $values]
        set found [crossings $times $values $mean]
        if {[llength $found] < $least_crossings} {
            return $none
        }
        lappend edges $found
    }
    set first [lindex $edges 0]
    set crossing_frequency [expr {([llength $first] - 1) / ([lindex $first end] - [lindex $first 0])}]

    # zero crossings: from a crossing of one tap to the next crossing of
    # the following tap, over the local period of the first tap
    set steps {}
    for {set k 0} {$k < $count} {incr k} {
        set these [lindex $edges $k]
        set those [lindex $edges [expr {($k + 1) % $count}]]
        set sum 0.0
        set used 0
        foreach t [lrange $these 0 end-1] t_next [lrange $these 1 end] {
            set index [lsearch -sorted -real -bisect $those $t]
            incr index
            if {$index >= [llength $those]} {
                continue
            }
            set delay [expr {[lindex $those $index] - $t}]
            set sum [expr {$sum + fmod(360.0 * $delay / ($t_next - $t), 360.0)}]
            incr used
        }
        if {$used == 0} {
            return $none
        }
        lappend steps [expr {$sum / $used}]
    }

    # fundamental: frequency from the differential of the first cell, then
    # the amplitude and phase of each tap by projection
    set half [expr {$count / 2}]
    set samples {}
    foreach tap $taps {
        lappend samples [resample $times [dict get $data $tap] $sample_step]
    }
    set difference [lmap x [lindex $samples 0] y [lindex $samples $half] {expr {$x - $y}}]
    set frequency [fundamental $difference $sample_step $crossing_frequency]
    set amplitudes {}
    set phases {}
    foreach column $samples {
        lassign [line $column $sample_step $frequency] amplitude phase
        lappend amplitudes $amplitude
        lappend phases $phase
    }
    set fundamental_steps {}
    for {set k 0} {$k < $count} {incr k} {
        set lag [expr {[lindex $phases $k] - [lindex $phases [expr {($k + 1) % $count}]]}]
        lappend fundamental_steps [expr {fmod(fmod($lag, 360.0) + 360.0, 360.0)}]
    }

    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set records {}
    foreach tap $taps {
        lappend records [resample_count $times [dict get $data $tap] $spur_points]
    }
    lassign [spur $records $span $frequency] spur_dbc spur_frequency

    set forward [tcl::mathfunc::max {*}[lmap step $fundamental_steps {expr {abs($step - $nominal)}}]]
    set reverse [tcl::mathfunc::max {*}[lmap step $fundamental_steps {expr {abs($step - (360.0 - $nominal))}}]]
    if {$forward < $nominal / 2.0} {
        set direction 1
        set expected $nominal
    } elseif {$reverse < $nominal / 2.0} {
        set direction -1
        set expected [expr {360.0 - $nominal}]
    } else {
        set direction 0
        set expected [expr {$forward <= $reverse ? $nominal : 360.0 - $nominal}]
    }
    set error_crossing [tcl::mathfunc::max {*}[lmap step $steps {expr {abs($step - $expected)}}]]
    set error_fundamental [tcl::mathfunc::max {*}[lmap step $fundamental_steps {expr {abs($step - $expected)}}]]
    set smallest [least $amplitudes]
    set largest [greatest $amplitudes]
    if {$smallest <= 0} {
        return $none
    }
    return [dict create f_ghz [expr {$frequency / 1e9}] f_crossing_ghz [expr {$crossing_frequency / 1e9}] \
        phase_error_deg $error_crossing phase_error_fundamental_deg $error_fundamental \
        spread_db [expr {20.0 * log10($largest / $smallest)}] spur_dbc $spur_dbc \
        spur_ghz [expr {$spur_frequency / 1e9}] direction $direction \
        amplitude_min_v $smallest amplitude_max_v $largest amplitudes $amplitudes steps $steps \
        fundamental_steps $fundamental_steps wave 1]
}

# Largest voltage across two terminals of any device, with the device;
# devices is a list of {name {vector ...}}, a vector 0 being ground
proc ::pemring::measure::terminal_peak {data devices} {
    set peak 0.0
    set which ""
    set length [llength [dict get $data time]]
    foreach device $devices {
        lassign $device name vectors
        set columns [lmap vector $vectors {
            expr {$vector eq "0" ? [lrepeat $length 0.0] : [dict get $data $vector]}
        }]
        set count [llength $columns]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                foreach x [lindex $columns $i] y [lindex $columns $j] {
                    set difference [expr {abs($x - $y)}]
                    if {$difference > $peak} {
                        set peak $difference
                        set which $name
                    }
                }
            }
        }
    }
    return [list $peak $which]
}

# ---------------------------------------------------------------- travelling waves

# Complex envelope of every tap at one frequency: samples at a 64th of the
# period, mixed down and averaged over one period. Returns {times
# forward reverse}, the magnitudes of the wave travelling in the order of
# the taps and against it, each from the first whole period on.
proc ::pemring::measure::waves {data taps frequency} {
    set times [dict get $data time]
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / 64.0}]
    set pi [expr {acos(-1)}]
    set count [llength $taps]
    set theta [expr {2.0 * $pi / $count}]
    if {[lindex $times end] - [lindex $times 0] < 2.0 * $period} {
        error "the record is shorter than two periods" {} {PEMRING MEASURE}
    }

    set envelopes {}
    foreach tap $taps {
        set samples [resample $times [dict get $data $tap] $step]
        set re {}
        set im {}
        set n 0
        foreach v $samples {
            set angle [expr {2.0 * $pi * $n / 64.0}]
            lappend re [expr {$v * cos($angle)}]
            lappend im [expr {-$v * sin($angle)}]
            incr n
        }
        set sum_re [tcl::mathop::+ {*}[lrange $re 0 63]]
        set sum_im [tcl::mathop::+ {*}[lrange $im 0 63]]
        set envelope [list [list [expr {$sum_re / 32.0}] [expr {$sum_im / 32.0}]]]
        for {set i 64} {$i < [llength $samples]} {incr i} {
            set sum_re [expr {$sum_re + [lindex $re $i] - [lindex $re [expr {$i - 64}]]}]
            set sum_im [expr {$sum_im + [lindex $im $i] - [lindex $im [expr {$i - 64}]]}]
            lappend envelope [list [expr {$sum_re / 32.0}] [expr {$sum_im / 32.0}]]
        }
        lappend envelopes $envelope
    }

    # each envelope point stands at the middle of its period, and the
    # mixing phase runs from the first sample, so the tap's own phase is
    # kept relative to the others
    set start [lindex $times 0]
    set points [llength [lindex $envelopes 0]]
    set at {}
    set forward {}
    set reverse {}
    for {set i 0} {$i < $points} {incr i} {
        lappend at [expr {$start + ($i + 31.5) * $step}]
        set fr 0.0
        set fi 0.0
        set rr 0.0
        set ri 0.0
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $envelopes $k $i] zr zi
            set c [expr {cos($k * $theta)}]
            set s [expr {sin($k * $theta)}]
            set fr [expr {$fr + $zr * $c - $zi * $s}]
            set fi [expr {$fi + $zr * $s + $zi * $c}]
            set rr [expr {$rr + $zr * $c + $zi * $s}]
            set ri [expr {$ri - $zr * $s + $zi * $c}]
        }
        lappend forward [expr {hypot($fr, $fi) / $count}]
        lappend reverse [expr {hypot($rr, $ri) / $count}]
    }
    return [list $at $forward $reverse]
}

# Growth rate (1/s) of an envelope: the least-squares slope of its log
# from the first point at or after start, over at most span seconds,
# stopping where it passes the small-signal limit or, where the other
# direction's envelope is given, where it no longer leads that one; at
# least four points are needed
proc ::pemring::measure::growth {times amplitudes start span limit {others {}}} {
    if {[llength $others] == 0} {
        set others [lrepeat [llength $amplitudes] 0.0]
    }
    set xs {}
    set ys {}
    foreach t $times a $amplitudes o $others {
        if {$t < $start} {
            continue
        }
        if {$t - $start > $span || $a > $limit || $a < $o} {
            break
        }
        if {$a <= 0} {
            error "the envelope reaches zero at [format %g $t] s" {} {PEMRING MEASURE}
        }
        lappend xs $t
        lappend ys [expr {log($a)}]
    }
    set n [llength $xs]
    if {$n < 4} {
        error "fewer than four envelope points from [format %g $start] s below [format %g $limit] V" {} {PEMRING MEASURE}
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    return [expr {$sxy / $sxx}]
}

# Direction margin: the reverse wave wins only from more than exp(m) times
# the forward one, m = (sigma_f - sigma_r) / sigma_f ln(A_final / A_noise)
proc ::pemring::measure::direction_margin {forward reverse final noise} {
    if {!($forward > 0)} {
        error "the forward wave does not grow (sigma_f = [format %g $forward] /s)" {} {PEMRING MEASURE}
    }
    if {!($final > $noise && $noise > 0)} {
        error "the final amplitude [format %g $final] V is not above the noise [format %g $noise] V" {} {PEMRING MEASURE}
    }
    return [expr {($forward - $reverse) / $forward * log($final / $noise)}]
}

# First time an envelope reaches a share of its final value (the mean of
# its last tenth), with that value; -1 when it never does or when the final
# value stays at or under the floor
proc ::pemring::measure::start_time {times envelope share {floor 0.0}} {
    set count [llength $envelope]
    if {$count == 0} {
        error "the envelope is empty" {} {PEMRING MEASURE}
    }
    set tail [lrange $envelope [expr {$count - max(1, $count / 10)}] end]
    set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    if {$final <= $floor} {
        return [list -1 $final]
    }
    set level [expr {$share * $final}]
    foreach t $times a $envelope {
        if {$a >= $level} {
            return [list $t $final]
        }
    }
    return [list -1 $final]
}
