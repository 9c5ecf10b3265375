# ------------------------------------------------------------------------
# bench.tcl       testbench decks, runs and figures
# ------------------------------------------------------------------------

namespace eval ::pemring::bench {
    variable output build/bench

    # Tap drive: ring DC level per corner (VCC less the feed drop), swing
    # amplitude and frequency
    variable ring_level {typ 1.20 ff 1.31 ss 1.09}
    variable tap_swing  0.36
    variable f0         17.5e9

    # Phase-select switch gate and the bank's load on out (its own 75 fF
    # and 50 fF of the next stage)
    variable select_level 1.2
    variable out_load     125f

    # Vectors that the deck writes and the measurement reads
    variable vectors {y_a y_b vdss_a vdss_b ic_a ic_b}

    # Transient: settle, then measure; the step bounds the point count
    variable settle  1e-9
    variable stop    2e-9
    variable step    0.5e-12
}

# ---------------------------------------------------------------- bank load

# Series, shunt and series switches from each follower output to a shared
# out; the first output is selected, the others are not
proc ::pemring::bench::bank_lines {outputs} {
    variable select_level
    variable out_load

    set lines {}
    lappend lines "* bank load: [lindex $outputs 0] selected, [llength [lrange $outputs 1 end]] not"
    lappend lines [format "%-8s %-8s %-4s %s" Vsel sel 0 $select_level]
    set index 0
    foreach output $outputs {
        set path path_$output
        if {$index == 0} {
            lassign {sel 0 sel} series shunt last
            set name on
        } else {
            lassign {0 sel 0} series shunt last
            set name off_$output
        }
        lappend lines [format "X%-12s %-8s %-4s %-12s 0 sg13_lv_nmos w=16u l=0.13u ng=8" ${name}_in $output $series $path]
        lappend lines [format "X%-12s %-8s %-4s %-12s 0 sg13_lv_nmos w=4u  l=0.13u ng=2" ${name}_sh $path $shunt 0]
        lappend lines [format "X%-12s %-8s %-4s %-12s 0 sg13_lv_nmos w=16u l=0.13u ng=8" ${name}_out $path $last out]
        incr index
    }
    lappend lines "Cout     out    0     $out_load"
    return $lines
}

# ---------------------------------------------------------------- follower deck

proc ::pemring::bench::follower_deck {design corner netlist} {
    variable ring_level
    variable tap_swing
    variable f0
    variable stop
    variable step
    variable vectors

    set entry [::pemring::kit::corner $corner]
    set level [dict get $ring_level $corner]
    set cell  [dict get $design cell]
    # bases on the opposite tap, as in a cell without its stubs
    set nodes [lmap port [dict get $design ports] {
        string map {vss 0 base_a b base_b a} $port
    }]

    set lines {}
    lappend lines "* $cell followers driven at the tap swing, $corner corner"
    lappend lines "* written by pemring bench follower; rebuilt on every run"
    lappend lines "* [string repeat - 72]"
    lappend lines ""
    lappend lines {*}[::pemring::kit::library_lines $corner]
    lappend lines ".include $netlist"
    lappend lines ""
    lappend lines "* supplies and bias"
    lappend lines [format "%-8s %-8s %-4s %s" Vcc vcc 0 [dict get $entry vcc]]
    lappend lines [format "%-8s %-8s %-4s %s" Vbuf vccbuf 0 [dict get $entry vbuf]]
    lappend lines [format "%-8s %-8s %-4s %s" Vtune vtune 0 0.6]
    lappend lines [format "%-8s %-8s %-4s %s" Vref vref 0 $::pemring::size::vref]
    lappend lines [format "%-8s %-8s %-4s %s" Ibias 0 vbias 300u]
    lappend lines "Xmirror  vbias    vbias 0 0 sg13_lv_nmos w=20u l=0.3u ng=2"
    lappend lines ""
    lappend lines "* taps at the ring DC level, in antiphase"
    lappend lines [format "%-8s %-8s %-4s sin(%s %s %s 0 0 0)" Va a 0 $level $tap_swing $f0]
    lappend lines [format "%-8s %-8s %-4s sin(%s %s %s 0 0 180)" Vb b 0 $level $tap_swing $f0]
    lappend lines ""
    lappend lines {*}[bank_lines {ya yb}]
    lappend lines ""
    lappend lines "Xcell [join $nodes] $cell"
    lappend lines ""

    set saves {v(ya) v(yb)}
    foreach side {a b} {
        lappend saves "@q.xcell.xfollower_$side.qnpn13g2\[ic\]"
        foreach parameter {vdss vgs ids} {
            lappend saves "@n.xcell.xsink_$side.nsg13_lv_nmos\[$parameter\]"
        }
    }
    lappend lines ".save [join $saves]"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    foreach side {a b} {
        foreach {name parameter} {sink_vdsat vdss sink_vgs vgs sink_current ids} {
            lappend lines "let ${name}_$side = @n.xcell.xsink_$side.nsg13_lv_nmos\[$parameter\]"
            lappend lines "echo ${name}_$side = \$&${name}_$side"
        }
    }
    lappend lines "tran $step $stop"
    foreach side {a b} {
        lappend lines "let y_$side = v(y$side)"
        lappend lines "let vdss_$side = @n.xcell.xsink_$side.nsg13_lv_nmos\[vdss\]"
        lappend lines "let ic_$side = @q.xcell.xfollower_$side.qnpn13g2\[ic\]"
    }
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    lappend lines "wrdata follower.txt [join $vectors]"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- follower runs

# Runs one corner in its own folder and returns {figures operating-point}
proc ::pemring::bench::follower_corner {design source corner} {
    variable output
    variable settle
    variable vectors

    set folder [file join $output follower $corner]
    file delete -force $folder
    set netlist [file join $folder [dict get $design cell].spice]
    ::pemring::netlist::write $design $source $netlist
    set log [::pemring::ngspice::run $folder follower.spice \
        [follower_deck $design $corner [file tail $netlist]]]

    set names {}
    foreach side {a b} {
        lappend names sink_vdsat_$side sink_vgs_$side sink_current_$side
    }
    set point [::pemring::ngspice::values $log $names "follower bench at $corner"]
    set data [::pemring::ngspice::table [file join $folder follower.txt] [list time {*}$vectors]]
    set data [::pemring::measure::window $data $settle]
    set vdsat [dict create a [dict get $point sink_vdsat_a] b [dict get $point sink_vdsat_b]]
    return [list [::pemring::measure::followers $data $vdsat] $point]
}

# Runs the corners asked for, writes results.csv and returns its rows
proc ::pemring::bench::follower {source corners} {
    variable output

    set design [::pemring::design::read $source]
    if {[llength $corners] == 0} {
        error "no corner given; the corners are [join [::pemring::kit::corner_names] {, }]" {} {PEMRING USAGE}
    }
    foreach corner $corners {
        ::pemring::kit::corner $corner
    }
    set rows {}
    foreach corner $corners {
        lassign [follower_corner $design $source $corner] figures point
        foreach row [::pemring::measure::judge $figures $::pemring::measure::follower_limits $corner] {
            lassign $row figure value limit verdict
            lappend rows [list $corner $figure $value [lindex [dict get $figures $figure] 1] $limit $verdict]
        }
        foreach name {sink_vgs_a sink_vgs_b sink_current_a sink_current_b} {
            lappend rows [list $corner $name [dict get $point $name] "" "" shown]
        }
    }

    write_csv [file join $output follower results.csv] "corner,figure,value,side,limit,verdict" $rows
    return $rows
}

# ---------------------------------------------------------------- ring on the model deck

namespace eval ::pemring::bench {
    # Kick: damped antiphase-stepped currents at the taps that launch the
    # forward wave; then settle and measure as the tap bench of signoff
    variable kick_current 1e-3
    variable kick_decay   5e9
    variable ring_settle  4e-9
    variable ring_stop    6e-9
    variable ring_step    0.5e-12
}

# Title, models at the corner's temperature, the netlist and the supplies,
# with the bias current into bias_node; an empty vtune leaves the tuning
# net to the deck
proc ::pemring::bench::deck_head {title generator corner supplies netlist vtune bias_node {ramp 0} {ramped {}} {sample 0}} {
    set lines {}
    lappend lines "* $title"
    lappend lines "* written by $generator; rebuilt on every run"
    lappend lines "* [string repeat - 72]"
    lappend lines ""
    lappend lines {*}[lrange [::pemring::kit::library_lines $corner "" $sample] 0 end-1]
    lappend lines ".temp [dict get $supplies temp]"
    lappend lines ".include $netlist"
    lappend lines ""
    lappend lines "* supplies and bias"
    foreach {name plus minus value} [list \
        Vcc   vcc        0          [dict get $supplies vcc] \
        Vbuf  vccbuf     0          [dict get $supplies vbuf] \
        Vtune vtune      0          $vtune \
        Vref  vref       0          $::pemring::size::vref \
        Ibias 0          $bias_node $::pemring::size::ibias] {
        if {$name eq "Vtune" && $vtune eq ""} {
            continue
        }
        if {$ramp > 0 && $name in $ramped} {
            set value "pwl(0 0 $ramp $value)"
        }
        lappend lines [format "%-8s %-8s %-4s %s" $name $plus $minus $value]
    }
    return $lines
}

proc ::pemring::bench::write_csv {target header rows} {
    file mkdir [file dirname $target]
    set channel [open $target.partial w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    file rename -force $target.partial $target
}

# Nets of every thin-oxide device of the core, as vectors of the deck
proc ::pemring::bench::thin_oxide {cell cells} {
    set devices {}
    for {set k 0} {$k < $cells} {incr k} {
        set ports [dict create a t$k b t[expr {$k + $cells}] vcc vcc vccbuf vccbuf vss 0 \
            vtune vtune vbias ibias vref vref ya y$k yb y[expr {$k + $cells}]]
        foreach device [dict get $cell devices] {
            if {[dict get $device model] ne "sg13_lv_nmos"} {
                continue
            }
            set nets [lmap net [dict get $device nodes] {
                expr {[dict exists $ports $net] ? [dict get $ports $net] : "xcore.xcell$k.$net"}
            }]
            lappend devices [list xcell$k.[dict get $device name] $nets]
        }
    }
    lappend devices [list xbias {ibias ibias 0 0}]
    return $devices
}

proc ::pemring::bench::vector_name {net} {
    return [string map {. _} $net]
}

# Damped current bursts at the taps with phases drawn from a seeded
# generator, so that both directions start from random weights
proc ::pemring::bench::bursts {taps current f0 delay seed} {
    variable kick_decay
    expr {srand($seed)}
    set lines {}
    set index 0
    foreach tap $taps {
        set phase [expr {360.0 * rand()}]
        lappend lines [format "Ik%-6d 0        %-4s sin(0 %g %g %g %g %.3f)" $index $tap $current $f0 $delay $kick_decay $phase]
        incr index
    }
    return $lines
}

# Options: kick (current amplitude), sense (1 forward, -1 reverse), stop;
# ramp (seconds), ramped (sources) and seed start the ring from a supply
# ramp with random bursts instead of a kick
proc ::pemring::bench::ring_deck {cell design corner vtune {options {}}} {
    variable kick_current
    variable kick_decay
    variable ring_stop
    variable ring_step

    set options [dict merge [dict create kick $kick_current sense 1 stop $ring_stop ramp 0 ramped {} seed 0 sample 0] $options]
    set sense [dict get $options sense]
    set kick [dict get $options kick]
    set stop [dict get $options stop]
    set ramp [dict get $options ramp]
    set name [expr {$sense > 0 ? "forward" : "reverse"}]
    set title "kicked $name"
    if {$ramp > 0} {
        set title "[join [dict get $options ramped] {, }] ramped in [format %g [expr {$ramp * 1e12}]] ps, bursts of seed [dict get $options seed]"
    }
    if {[dict get $options sample] > 0} {
        append title ", mismatch sample [dict get $options sample]"
    }

    set cells [dict get $design cells]
    set f0 [dict get $design f0]
    set supplies [::pemring::size::supplies $corner [dict get $design vcc]]
    set outputs [::pemring::ring::outputs $cells]
    set taps [lmap k [::pemring::ring::range [expr {2 * $cells}]] {string cat t $k}]

    set lines [deck_head "rtwo model deck, $corner corner, vtune $vtune V, $title" \
        "pemring bench" $corner $supplies rtwo_model.spice $vtune ibias $ramp [dict get $options ramped] [dict get $options sample]]
    lappend lines ""
    lappend lines {*}[bank_lines $outputs]
    lappend lines ""
    if {$ramp > 0} {
        lappend lines "* bursts of random phase at the end of the ramp"
        lappend lines {*}[bursts $taps $kick $f0 $ramp [dict get $options seed]]
    } elseif {[dict exists $options launch]} {
        # A Gaussian envelope starts and ends smoothly, so that no step
        # excites the other direction
        set width [dict get $options launch]
        set centre [expr {3.0 * $width}]
        lappend lines "* $name launch, Gaussian envelope of [format %g [expr {$width * 1e12}]] ps"
        set index 0
        foreach tap $taps {
            set phase [expr {-2.0 * acos(-1) * $sense * $index / [llength $taps]}]
            lappend lines [format "Bk%-6d 0        %-4s I = %g * exp(-pow((time - %g) / %g, 2)) * sin(%.9g * time + %.9g)" \
                $index $tap $kick $centre $width [expr {2.0 * acos(-1) * $f0}] $phase]
            incr index
        }
    } else {
        lappend lines "* $name kick"
        set index 0
        foreach tap $taps {
            set phase [expr {-360.0 * $sense * $index / [llength $taps]}]
            lappend lines [format "Ik%-6d 0        %-4s sin(0 %g %g 0 %g %g)" $index $tap $kick $f0 $kick_decay $phase]
            incr index
        }
    }
    lappend lines ""
    lappend lines "Xcore vcc vccbuf 0 vtune ibias vref [join $outputs] [join $taps] rtwo_model"
    lappend lines ""

    # vectors: taps, emitters, supply current and thin-oxide nets
    set vectors {}
    foreach tap $taps {
        lappend vectors $tap v($tap)
    }
    for {set k 0} {$k < $cells} {incr k} {
        lappend vectors emitter$k v(xcore.xcell$k.emitter)
    }
    lappend vectors supply i(vcc)
    set nets {}
    foreach device [thin_oxide $cell $cells] {
        foreach net [lindex $device 1] {
            if {$net ne "0" && $net ni $nets && $net ni $taps} {
                lappend nets $net
            }
        }
    }
    foreach net $nets {
        lappend vectors [vector_name $net] v($net)
    }

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    for {set k 0} {$k < $cells} {incr k} {
        foreach {name parameter} {tail_vds vds tail_vdsat vdss} {
            lappend lines "let ${name}_$k = @n.xcore.xcell$k.xtail.nsg13_lv_nmos\[$parameter\]"
            lappend lines "echo ${name}_$k = \$&${name}_$k"
        }
    }
    lappend lines "tran $ring_step $stop"
    set names {}
    foreach {name expression} $vectors {
        lappend lines "let $name = $expression"
        lappend names $name
    }
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    lappend lines "wrdata ring.txt [join $names]"
    lappend lines ".endc"
    lappend lines ".end"
    return [list "[join $lines \n]\n" $names]
}

# The gain cell, the ring's design point, its cell count and tap names;
# the model deck must have been written
proc ::pemring::bench::model_inputs {} {
    set model build/rtwo/rtwo_model.spice
    if {![file readable $model]} {
        error "the model deck $model is missing; run pemring size rtwo first" {} {PEMRING USAGE}
    }
    set cell [::pemring::design::read designs/rtwo_cell.json]
    set design [rtwo_design designs/rtwo.json]
    set cells [dict get $design cells]
    return [list $cell $design $cells [lmap k [::pemring::ring::range [expr {2 * $cells}]] {string cat t $k}]]
}

# A fresh run folder holding the model deck and the cell it includes, in
# its post-layout form
proc ::pemring::bench::model_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    file copy -force build/rtwo/rtwo_model.spice [file join $folder rtwo_model.spice]
    file copy -force build/rtwo/rtwo_cell.spice [file join $folder rtwo_cell.spice]
}

# Runs the model deck at each {corner vtune} and returns, per run, a dict
# of figures
proc ::pemring::bench::ring_runs {runs} {
    variable output
    variable ring_settle

    lassign [model_inputs] cell design cells taps

    set jobs {}
    set folders {}
    set vectors {}
    foreach run $runs {
        lassign $run corner vtune
        set folder [file join $output model $corner-[format %.2f $vtune]]
        model_folder $folder
        lassign [ring_deck $cell $design $corner $vtune] text vectors
        lappend jobs [list $folder ring.spice $text]
        lappend folders $folder
    }
    set logs [::pemring::ngspice::run_many $jobs]

    set results {}
    set devices [thin_oxide $cell $cells]
    set devices [lmap device $devices {
        list [lindex $device 0] [lmap net [lindex $device 1] {
            expr {$net eq "0" || $net in $taps ? $net : [vector_name $net]}
        }]
    }]
    foreach run $runs folder $folders log $logs {
        lassign $run corner vtune
        set names {}
        for {set k 0} {$k < $cells} {incr k} {
            lappend names tail_vds_$k tail_vdsat_$k
        }
        set point [::pemring::ngspice::values $log $names "model deck at $corner"]
        set data [::pemring::ngspice::table [file join $folder ring.txt] [list time {*}$vectors]]
        lassign [::pemring::measure::terminal_peak $data $devices] lv_peak lv_device
        set window [::pemring::measure::window $data $ring_settle]
        set figures [::pemring::measure::ring $window $taps]

        set margins {}
        for {set k 0} {$k < $cells} {incr k} {
            lappend margins $k [expr {[dict get $point tail_vds_$k] - [dict get $point tail_vdsat_$k]}]
        }
        lassign [::pemring::measure::extreme least $margins] margin tail
        set vce 0.0
        for {set k 0} {$k < $cells} {incr k} {
            foreach tap [list t$k t[expr {$k + $cells}]] {
                foreach x [dict get $window $tap] e [dict get $window emitter$k] {
                    set vce [expr {max($vce, $x - $e)}]
                }
            }
        }
        set current [expr {-1e3 * [::pemring::measure::average [dict get $window time] [dict get $window supply]]}]
        dict set figures tail_margin_v $margin
        dict set figures tail_margin_cell $tail
        dict set figures lv_peak_v $lv_peak
        dict set figures lv_device $lv_device
        dict set figures vce_peak_v $vce
        dict set figures core_ma $current
        dict set figures corner $corner
        dict set figures vtune $vtune
        lappend results $figures
    }
    return $results
}

# ---------------------------------------------------------------- design point of the ring

proc ::pemring::bench::rtwo_design {path} {
    set data [::pemring::design::json $path "design point" "; run pemring size rtwo first"]
    set design [design_numbers $data $path {
        f0       {inputs f0_hz}
        cells    {inputs cells}
        vcc      {inputs vcc_v}
        length   {geometry segment_m}
    }]
    dict set design data $data
    return $design
}

# A dict of key to number read from a design point at the key paths given
proc ::pemring::bench::design_numbers {data path keys} {
    set design [dict create]
    foreach {key path_in} $keys {
        if {[catch {dict get $data {*}$path_in} value] || ![string is double -strict $value]} {
            error "design point $path has no number at [join $path_in .]" {} {PEMRING USAGE}
        }
        dict set design $key $value
    }
    return $design
}

# ---------------------------------------------------------------- tap, tune and op benches

namespace eval ::pemring::bench {
    # Pre-layout checks: the thin-oxide limit and the tails in saturation;
    # the tuning range is printed and judged on the extracted core only
    variable ring_limits {
        lv_peak_v     {max 1.32}
        tail_margin_v {min 0.0}
    }
    variable ring_defaults {tap typ tune ss op typ,ff,ss direction typ,ff,ss startup typ}
}

# Runs of a bench: {corner vtune} pairs
proc ::pemring::bench::ring_plan {name corners} {
    set tunings $::pemring::size::vtune
    set runs {}
    foreach corner $corners {
        ::pemring::kit::corner $corner
        if {$name eq "tune"} {
            foreach key {min mid max} {
                lappend runs [list $corner [dict get $tunings $key]]
            }
        } else {
            lappend runs [list $corner [dict get $tunings mid]]
        }
    }
    return $runs
}

# Figures of a bench from its runs; results already run for the same
# corners and tunings can be passed in
proc ::pemring::bench::ring_bench {name corners {results ""}} {
    variable output
    if {$name ni {tap tune op}} {
        error "pemring bench knows follower, tap, tune and op, not $name" {} {PEMRING USAGE}
    }
    set tunings $::pemring::size::vtune
    if {$results eq ""} {
        set results [ring_runs [ring_plan $name $corners]]
    }

    set rows {}
    foreach corner $corners {
        set at [dict create]
        foreach result $results {
            if {[dict get $result corner] eq $corner} {
                dict set at [dict get $result vtune] $result
            }
        }
        set mid [dict get $at [dict get $tunings mid]]
        switch -- $name {
            tap {
                set figures [dict create]
                foreach {figure key} {
                    f_mid_ghz                   f_ghz
                    f_crossing_ghz              f_crossing_ghz
                    phase_error_deg             phase_error_deg
                    phase_error_fundamental_deg phase_error_fundamental_deg
                    spread_db                   spread_db
                    spur_dbc                    spur_dbc
                    spur_ghz                    spur_ghz
                    amplitude_min_v             amplitude_min_v
                    vce_peak_v                  vce_peak_v
                    core_ma                     core_ma
                    direction                   direction
                } {
                    dict set figures $figure [dict get $mid $key]
                }
            }
            tune {
                set low  [dict get $at [dict get $tunings min] f_ghz]
                set high [dict get $at [dict get $tunings max] f_ghz]
                set centre [dict get $mid f_ghz]
                if {$low > 0 && $high > 0} {
                    set span [::pemring::rtwo::tuning_range $low $high]
                } else {
                    set span 0.0
                }
                set kvco [expr {($high - $low) / ([dict get $tunings max] - [dict get $tunings min])}]
                set spurs {}
                foreach key {min mid max} {
                    set result [dict get $at [dict get $tunings $key]]
                    lappend spurs "vtune [dict get $tunings $key] at [format %.1f [dict get $result spur_ghz]] GHz" [dict get $result spur_dbc]
                }
                lassign [::pemring::measure::extreme greatest $spurs] spur spur_where
                set figures [dict create range_pct $span f_min_ghz $low f_mid_ghz $centre f_max_ghz $high \
                    kvco_ghz_per_v $kvco spur_dbc $spur]
                dict set notes $corner spur_dbc $spur_where
            }
            op {
                set peaks {}
                foreach result [dict values $at] {
                    lappend peaks [dict get $result lv_device] [dict get $result lv_peak_v]
                }
                lassign [::pemring::measure::extreme greatest $peaks] peak device
                set figures [dict create tail_margin_v [dict get $mid tail_margin_v] lv_peak_v $peak]
                dict set notes $corner lv_peak_v $device
                dict set notes $corner tail_margin_v xcell[dict get $mid tail_margin_cell]
            }
        }
        variable ring_limits
        foreach row [::pemring::measure::judge $figures $ring_limits $corner] {
            lassign $row figure value limit verdict
            set where ""
            if {[info exists notes] && [dict exists $notes $corner $figure]} {
                set where [dict get $notes $corner $figure]
            }
            lappend rows [list $corner $figure $value $where $limit $verdict]
        }
    }

    write_csv [file join $output model $name.csv] "corner,figure,value,where,limit,verdict" $rows
    return $rows
}

# ---------------------------------------------------------------- direction bench

namespace eval ::pemring::bench {
    # Launch: a wave of about 1 mV in one direction; growth is fitted over
    # at most fit_span while the envelope stays under a tenth of its final
    variable launch_current 1.5e-6
    variable launch_width   30e-12
    variable direction_stop 2e-9
    variable fit_span       0.4e-9
}

# Node capacitance of one tap at a corner, from the design point: the
# line over one segment, the cell's Cn at mid-tune and the loads outside
proc ::pemring::bench::node_capacitance {design corner} {
    set data [dict get $design data]
    set length [dict get $data geometry segment_m]
    set line [dict get $data line]
    return [expr {[dict get $line c_odd] * $length + [dict get $data corners $corner cn_cell_mid_f]
        + [dict get $line crossover_load_per_segment_f] + [dict get $line stub_f]}]
}

# Runs a forward and a reverse launch for each case {corner sample}
# (sample 0 is the nominal device); returns a dict per case of sigma_f,
# sigma_r, final amplitude, noise amplitude and margin
proc ::pemring::bench::direction_runs {cases vtune} {
    variable output
    variable launch_current
    variable launch_width
    variable direction_stop
    variable fit_span

    lassign [model_inputs] cell design cells taps

    set jobs {}
    set keys {}
    foreach case $cases {
        lassign $case corner sample
        ::pemring::kit::corner $corner
        foreach sense {1 -1} {
            set name [expr {$sense > 0 ? "forward" : "reverse"}]
            set folder [file join $output direction $corner-s$sample-$name]
            model_folder $folder
            lassign [ring_deck $cell $design $corner $vtune [dict create kick $launch_current sense $sense \
                stop $direction_stop launch $launch_width sample $sample]] text vectors
            lappend jobs [list $folder ring.spice $text]
            lappend keys [list $case $name $folder]
        }
    }
    ::pemring::ngspice::run_many $jobs

    set result [dict create]
    foreach key $keys {
        lassign $key case name folder
        set data [::pemring::ngspice::table [file join $folder ring.txt] [list time {*}$taps]]
        lassign [::pemring::measure::waves $data $taps [dict get $design f0]] times forward reverse
        dict set result $case $name [list $times $forward $reverse]
    }

    set figures [dict create]
    foreach case $cases {
        set corner [lindex $case 0]
        lassign [dict get $result $case forward] times forward reverse
        lassign [dict get $result $case reverse] times_r forward_r reverse_r
        set kelvin [expr {[dict get [::pemring::kit::corner $corner] temp] + 273.15}]
        set noise [expr {sqrt(1.380649e-23 * $kelvin / [node_capacitance $design $corner])}]
        set final [lindex [::pemring::measure::start_time $times $forward 0.9] 1]

        # a ring that does not reach ten times the noise has not started:
        # its rates are fitted over the whole span and its margin is zero
        set start [expr {5.0 * $launch_width}]
        if {$final < 10.0 * $noise} {
            set sigma_f [::pemring::measure::growth $times $forward $start $fit_span Inf]
            set sigma_r [::pemring::measure::growth $times_r $reverse_r $start $fit_span Inf]
            set margin 0.0
            set started 0
        } else {
            set limit [expr {$final / 10.0}]
            set sigma_f [::pemring::measure::growth $times $forward $start $fit_span $limit $reverse]
            set sigma_r [::pemring::measure::growth $times_r $reverse_r $start $fit_span $limit $forward_r]
            set margin [::pemring::measure::direction_margin $sigma_f $sigma_r $final $noise]
            set started 1
        }
        dict set figures $case [dict create sigma_f $sigma_f sigma_r $sigma_r a_final_v $final \
            a_noise_v $noise direction_margin $margin started $started]
    }
    return $figures
}

# ---------------------------------------------------------------- startup bench

namespace eval ::pemring::bench {
    # Supplies and references ramped together, random bursts of about the
    # noise level at the taps, and a fixed stop
    variable ramp_time     100e-12
    variable burst_current 0.2e-6
    variable startup_stop  8e-9
    variable startup_tail  1e-9
    variable all_sources   {Vcc Vbuf Vtune Vref Ibias}
}

# Runs {corner vtune seed ramped ?sample?} and returns per run a dict of t_start_ns,
# direction, the final forward and reverse amplitudes, lv_peak_v with its
# device, and the highest varactor gate voltage
proc ::pemring::bench::startup_runs {runs} {
    variable output
    variable ramp_time
    variable burst_current
    variable startup_stop
    variable startup_tail

    lassign [model_inputs] cell design cells taps

    set jobs {}
    set folders {}
    set vectors {}
    foreach run $runs {
        lassign $run corner vtune seed ramped sample
        if {$sample eq ""} {
            set sample 0
        }
        ::pemring::kit::corner $corner
        set folder [file join $output startup $corner-[format %.2f $vtune]-$seed-s$sample-[string tolower [join $ramped _]]]
        model_folder $folder
        lassign [ring_deck $cell $design $corner $vtune [dict create kick $burst_current stop $startup_stop \
            ramp $ramp_time ramped $ramped seed $seed sample $sample]] text vectors
        lappend jobs [list $folder ring.spice $text]
        lappend folders $folder
    }
    ::pemring::ngspice::run_many $jobs

    set devices [lmap device [thin_oxide $cell $cells] {
        list [lindex $device 0] [lmap net [lindex $device 1] {
            expr {$net eq "0" || $net in $taps ? $net : [vector_name $net]}
        }]
    }]
    set gates [lmap k [::pemring::ring::range $cells] {vector_name xcore.xcell$k.gate_a}]
    set results {}
    foreach run $runs folder $folders {
        set data [::pemring::ngspice::table [file join $folder ring.txt] [list time {*}$vectors]]
        lassign [::pemring::measure::terminal_peak $data $devices] lv_peak lv_device
        set gate 0.0
        foreach name $gates {
            set gate [expr {max($gate, [::pemring::measure::greatest [dict get $data $name]])}]
        }
        lassign [::pemring::measure::waves $data $taps [dict get $design f0]] times forward reverse
        set envelope [lmap f $forward r $reverse {expr {max($f, $r)}}]
        set kelvin [expr {[dict get [::pemring::kit::corner [lindex $run 0]] temp] + 273.15}]
        set floor [expr {10.0 * sqrt(1.380649e-23 * $kelvin / [node_capacitance $design [lindex $run 0]])}]
        lassign [::pemring::measure::start_time $times $envelope 0.9 $floor] start final
        set window [::pemring::measure::window $data [expr {$startup_stop - $startup_tail}]]
        set figures [::pemring::measure::ring $window $taps]
        set count [llength $forward]
        set last [expr {$count - max(1, $count / 10)}]
        lappend results [dict create run $run folder $folder \
            t_start_ns [expr {$start < 0 ? -1 : 1e9 * $start}] direction [dict get $figures direction] \
            forward_v [::pemring::measure::average [lrange $times $last end] [lrange $forward $last end]] \
            reverse_v [::pemring::measure::average [lrange $times $last end] [lrange $reverse $last end]] \
            lv_peak_v $lv_peak lv_device $lv_device gate_peak_v $gate f_ghz [dict get $figures f_ghz]]
    }
    return $results
}

# ---------------------------------------------------------------- direction and startup rows

namespace eval ::pemring::bench {
    # The margin of the plan's section 1.1.1, the startup row of the
    # specification, the forward order and the thin-oxide limit
    variable direction_limits {
        direction_margin {min 4.0}
    }
    variable startup_limits {
        t_start_ns {max 20.0}
        direction  {min 1}
        lv_peak_v  {max 1.32}
    }
    variable startup_seed 1
}

# Samples above 0 run that many mismatch samples, seeds 1 to N, at each
# corner; a corner's row holds the least margin of its samples
proc ::pemring::bench::direction_bench {corners {samples 0}} {
    variable output
    variable direction_limits
    if {![string is integer -strict $samples] || $samples < 0} {
        error "-mc $samples is not a whole number" {} {PEMRING USAGE}
    }
    set cases {}
    foreach corner $corners {
        if {$samples > 0} {
            for {set n 1} {$n <= $samples} {incr n} {
                lappend cases [list $corner $n]
            }
        } else {
            lappend cases [list $corner 0]
        }
    }
    set figures [direction_runs $cases [dict get $::pemring::size::vtune mid]]
    set rows {}
    foreach corner $corners {
        set margins {}
        foreach case $cases {
            if {[lindex $case 0] eq $corner} {
                lappend margins $case [dict get $figures $case direction_margin]
            }
        }
        lassign [::pemring::measure::extreme least $margins] least case
        set entry [dict get $figures $case]
        set shown [dict create direction_margin [dict get $entry direction_margin] \
            sigma_f [dict get $entry sigma_f] sigma_r [dict get $entry sigma_r] \
            a_final_v [dict get $entry a_final_v] a_noise_v [dict get $entry a_noise_v]]
        foreach row [::pemring::measure::judge $shown $direction_limits $corner] {
            lassign $row figure value limit verdict
            set where [expr {[lindex $case 1] > 0 ? "sample [lindex $case 1]" : ""}]
            if {$figure eq "direction_margin" && ![dict get $entry started]} {
                append where " no start"
            }
            lappend rows [list $corner $figure $value $where $limit $verdict]
        }
    }
    write_csv [file join $output direction results.csv] "corner,figure,value,where,limit,verdict" $rows
    return $rows
}

# Noise-started runs at both tuning ends; the row of a corner holds the
# latest start, the least direction and the greatest thin-oxide voltage
proc ::pemring::bench::startup_bench {corners {seed ""} {samples 0} {ramped all}} {
    variable output
    variable startup_limits
    variable startup_seed
    variable all_sources
    if {$seed eq ""} {
        set seed $startup_seed
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "-seed $seed is not a whole number of at least 1" {} {PEMRING USAGE}
    }
    if {![string is integer -strict $samples] || $samples < 0} {
        error "-mc $samples is not a whole number" {} {PEMRING USAGE}
    }
    set sources $all_sources
    if {$ramped ne "all"} {
        set sources {}
        foreach name [split $ramped ,] {
            set found [lsearch -inline -nocase $all_sources $name]
            if {$found eq ""} {
                error "-ramp $name is not one of [join $all_sources {, }] or all" {} {PEMRING USAGE}
            }
            lappend sources $found
        }
    }
    set runs {}
    foreach corner $corners {
        foreach key {min max} {
            if {$samples > 0} {
                for {set n 1} {$n <= $samples} {incr n} {
                    lappend runs [list $corner [dict get $::pemring::size::vtune $key] $n $sources $n]
                }
            } else {
                lappend runs [list $corner [dict get $::pemring::size::vtune $key] $seed $sources 0]
            }
        }
    }
    set results [startup_runs $runs]
    set rows {}
    foreach corner $corners {
        set starts {}
        set directions {}
        set peaks {}
        foreach result $results {
            lassign [dict get $result run] at vtune
            if {$at ne $corner} {
                continue
            }
            set at_run "vtune $vtune"
            if {[lindex [dict get $result run] 4] > 0} {
                append at_run " sample [lindex [dict get $result run] 4]"
            }
            set start [dict get $result t_start_ns]
            lappend starts $at_run [expr {$start < 0 ? 1e9 : $start}]
            lappend directions $at_run [dict get $result direction]
            lappend peaks "[dict get $result lv_device] at $at_run" [dict get $result lv_peak_v]
        }
        set shown [dict create]
        set notes [dict create]
        foreach {figure rule pairs} [list t_start_ns greatest $starts direction least $directions lv_peak_v greatest $peaks] {
            lassign [::pemring::measure::extreme $rule $pairs] value where
            dict set shown $figure $value
            dict set notes $figure $where
        }
        foreach row [::pemring::measure::judge $shown $startup_limits $corner] {
            lassign $row figure value limit verdict
            lappend rows [list $corner $figure $value [dict get $notes $figure] $limit $verdict]
        }
    }
    write_csv [file join $output startup results.csv] "corner,figure,value,where,limit,verdict" $rows
    return $rows
}
