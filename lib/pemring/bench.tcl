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

# ---------------------------------------------------------------- follower deck

proc ::pemring::bench::follower_deck {design corner netlist} {
    variable ring_level
    variable tap_swing
    variable f0
    variable select_level
    variable out_load
    variable stop
    variable step
    variable vectors

    set entry [::pemring::kit::corner $corner]
    set level [dict get $ring_level $corner]
    set cell  [dict get $design cell]
    set nodes [lmap port [dict get $design ports] {expr {$port eq "vss" ? "0" : $port}}]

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
    lappend lines [format "%-8s %-8s %-4s %s" Vref vref 0 1.0]
    lappend lines [format "%-8s %-8s %-4s %s" Ibias 0 vbias 300u]
    lappend lines "Xmirror  vbias    vbias 0 0 sg13_lv_nmos w=20u l=0.3u ng=2"
    lappend lines ""
    lappend lines "* taps at the ring DC level, in antiphase"
    lappend lines [format "%-8s %-8s %-4s sin(%s %s %s 0 0 0)" Va a 0 $level $tap_swing $f0]
    lappend lines [format "%-8s %-8s %-4s sin(%s %s %s 0 0 180)" Vb b 0 $level $tap_swing $f0]
    lappend lines ""
    lappend lines "* bank load: series, shunt and series switches, ya selected and yb not"
    lappend lines [format "%-8s %-8s %-4s %s" Vsel sel 0 $select_level]
    lappend lines "Xon_in   ya     sel   path_a 0 sg13_lv_nmos w=16u l=0.13u ng=8"
    lappend lines "Xon_sh   path_a 0     0      0 sg13_lv_nmos w=4u  l=0.13u ng=2"
    lappend lines "Xon_out  path_a sel   out    0 sg13_lv_nmos w=16u l=0.13u ng=8"
    lappend lines "Xoff_in  yb     0     path_b 0 sg13_lv_nmos w=16u l=0.13u ng=8"
    lappend lines "Xoff_sh  path_b sel   0      0 sg13_lv_nmos w=4u  l=0.13u ng=2"
    lappend lines "Xoff_out path_b 0     out    0 sg13_lv_nmos w=16u l=0.13u ng=8"
    lappend lines "Cout     out    0     $out_load"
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

    set target [file join $output follower results.csv]
    set channel [open $target.partial w]
    puts $channel "corner,figure,value,side,limit,verdict"
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    file rename -force $target.partial $target
    return $rows
}
