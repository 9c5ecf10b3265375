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
