# ------------------------------------------------------------------------
# amp.tcl         tuning buffer sizing from gm/ID tables
# ------------------------------------------------------------------------

package require json
package require json::write

namespace eval ::pemring::amp {
    variable build build/amp

    variable topologies {twostage foldedcascode}
    variable loads      {varactor}
    variable ports      {in out vbuf vss ibias}

    # Output levels of the closed loop, input at half of each
    variable levels     {0.2 0.6 1.0}
    variable gain       2.0

    # Load: the frequency at which the varactor bank is read, and the
    # wiring of the tuning net (the loop and 0.5 mm of route at about
    # 0.1 fF/um), an assumption until the core is extracted
    variable load_frequency 1e6
    variable wiring         0.3e-12

    # Resistor probes: rppd of 0.5 um width at two lengths; capacitor
    # probes: square cap_cmim of two sides
    variable probe_width    0.5e-6
    variable probe_lengths  {5e-6 20e-6}
    variable probe_sides    {10e-6 20e-6}

    # Choices of the designer; each density applies at the corner named in
    # the sizing, which is the corner that binds it
    variable choices {
        ibias            10e-6
        bias_units       2
        finger_width     5e-6
        source_l         0.5e-6
        source_gm_id     20
        pair_l           0.5e-6
        pair_gm_id       20
        mirror_l         2e-6
        pair_headroom    0.03
        sink_l           1e-6
        sink_gm_id       10
        cascode_l        0.5e-6
        cascode_gm_id    15
        cascode_diode_l  2e-6
        output_l         0.5e-6
        feedback         20e3
        cc_load          0.25
        resistor_width   0.5e-6
    }

    # Targets of the sizing, with margin on the limits they serve
    variable targets {phase_margin 65 psrr 42}

    # Largest counts of current units tried for the tail and the output
    variable tail_units_max   16
    variable output_units_max 60

    # Accuracy of the output range, read from the limits' wording
    variable accuracy 0.01

    # Nodes of each device: MOS d g s b, rppd 1 2 bn, cap_cmim plus minus
    variable nodes {
        twostage {
            bias                  {ibias ibias vbuf vbuf}
            tail                  {tail ibias vbuf vbuf}
            input_fb              {mirror fb tail vbuf}
            input_in              {stage1 in tail vbuf}
            mirror_diode          {mirror mirror vss vss}
            mirror_out            {stage1 mirror vss vss}
            output                {out stage1 vss vss}
            load                  {out ibias vbuf vbuf}
        }
        foldedcascode {
            bias                  {ibias ibias vbuf vbuf}
            tail                  {tail ibias vbuf vbuf}
            input_fb              {fold_a fb tail vbuf}
            input_in              {fold_b in tail vbuf}
            sink_a                {fold_a mirror vss vss}
            sink_b                {fold_b mirror vss vss}
            cascode_a             {mirror ncas fold_a vss}
            cascode_b             {stage1 ncas fold_b vss}
            top_a                 {mirror ibias vbuf vbuf}
            top_b                 {stage1 ibias vbuf vbuf}
            cascode_source        {ncas ibias vbuf vbuf}
            cascode_diode         {ncas ncas vss vss}
            output                {out stage1 vss vss}
            load                  {out ibias vbuf vbuf}
        }
        passives {
            compensation_resistor rppd     {stage1 miller vss}     compensation_resistor
            compensation_cap      cap_cmim {miller out}            compensation_cap
            feedback_top          rppd     {out fb vss}            feedback
            feedback_bottom       rppd     {fb vss vss}            feedback
            feedback_cap          cap_cmim {out fb}                feedback_cap
        }
    }
}

# ---------------------------------------------------------------- varactor load

proc ::pemring::amp::load_deck {corner supplies netlist} {
    variable levels
    variable load_frequency
    variable probe_width
    variable probe_lengths
    variable probe_sides

    set lines [::pemring::bench::deck_head "rtwo_cell load at its vtune port and rppd probes, $corner corner" \
        "pemring size amp" $corner $supplies $netlist "[lindex $levels 0] ac 1" vbias]
    lappend lines "Xmirror  vbias    vbias 0 0 sg13_lv_nmos [::pemring::size::reference_words]"
    lappend lines ""
    lappend lines "* the ring conductor is one node at the buffer's frequencies"
    lappend lines "Xcell ring ring ring ring vcc vccbuf 0 vtune vbias vref ya yb rtwo_cell"
    lappend lines ""
    lappend lines "* rppd probes: two lengths at 0.1 V, and one with both ends driven"
    set index 0
    foreach length $probe_lengths {
        set words [::pemring::netlist::parameters rppd [dict create w $probe_width l $length b 0]]
        lappend lines [format "%-8s %-8s %-4s %s" Vr$index r$index 0 0.1]
        lappend lines "Xr$index r$index 0 0 rppd $words"
        incr index
    }
    set words [::pemring::netlist::parameters rppd [dict create w $probe_width l [lindex $probe_lengths end] b 0]]
    lappend lines [format "%-8s %-8s %-4s %s" Vrc rc 0 "dc 0 ac 1"]
    lappend lines "Xrc rc rc 0 rppd $words"
    lappend lines ""
    lappend lines "* cap_cmim probes"
    set index 0
    foreach side $probe_sides {
        set words [::pemring::netlist::parameters cap_cmim [dict create w $side l $side]]
        lappend lines [format "%-8s %-8s %-4s %s" Vm$index m$index 0 "dc 0 ac 1"]
        lappend lines "Xm$index m$index 0 cap_cmim $words"
        incr index
    }
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    set index 0
    foreach length $probe_lengths {
        lappend lines "let r$index = -0.1 / i(vr$index)"
        lappend lines "echo r$index = \$&r$index"
        incr index
    }
    set index 0
    foreach level $levels {
        lappend lines "alter vtune dc = $level"
        lappend lines "ac lin 1 $load_frequency $load_frequency"
        lappend lines "let c$index = -imag(i(vtune)) / (2 * pi * $load_frequency)"
        lappend lines "let g$index = -real(i(vtune))"
        lappend lines "echo c$index = \$&c$index"
        lappend lines "echo g$index = \$&g$index"
        if {$index == 0} {
            foreach {name source} {rppd_c vrc cmim0 vm0 cmim1 vm1} {
                lappend lines "let $name = -imag(i($source)) / (2 * pi * $load_frequency)"
                lappend lines "echo $name = \$&$name"
            }
        }
        lappend lines "destroy ac1"
        incr index
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Capacitance at vtune per corner and level for the whole bank with its
# wiring, the rppd sheet and head resistance, its capacitance per length,
# and the cap_cmim area and edge capacitance, per corner
proc ::pemring::amp::load {} {
    variable build
    variable levels
    variable wiring
    variable probe_width
    variable probe_lengths
    variable probe_sides

    set cell [::pemring::design::read designs/rtwo_cell.json]
    set ring [::pemring::bench::rtwo_design designs/rtwo.json]
    set cells [dict get $ring cells]
    if {![string is integer -strict $cells] || $cells < 1} {
        error "designs/rtwo.json gives $cells cells" {} {PEMRING USAGE}
    }
    set jobs {}
    foreach corner {typ ff ss} {
        set folder [file join $build load $corner]
        file delete -force $folder
        ::pemring::netlist::write $cell designs/rtwo_cell.json [file join $folder rtwo_cell.spice]
        set supplies [::pemring::size::supplies $corner [dict get $ring vcc]]
        lappend jobs [list $folder load.spice [load_deck $corner $supplies rtwo_cell.spice]]
    }
    set logs [::pemring::ngspice::run_many $jobs]

    set names {r0 r1 rppd_c cmim0 cmim1}
    foreach index [::pemring::ring::range [llength $levels]] {
        lappend names c$index g$index
    }
    set result [dict create cells $cells wiring $wiring]
    foreach corner {typ ff ss} log $logs {
        set values [::pemring::ngspice::values $log $names "load run at $corner"]
        set capacitances {}
        set cell_values {}
        foreach level $levels index [::pemring::ring::range [llength $levels]] {
            set single [dict get $values c$index]
            if {!($single > 0)} {
                error "the load run at $corner gives $single F at vtune $level V" {} {PEMRING MEASURE}
            }
            lappend cell_values $level $single
            lappend capacitances $level [expr {$cells * $single + $wiring}]
        }
        lassign $probe_lengths short long
        set r_short [dict get $values r0]
        set r_long  [dict get $values r1]
        set sheet [expr {($r_long - $r_short) * $probe_width / ($long - $short)}]
        set head  [expr {$r_short - $sheet * $short / $probe_width}]
        if {!($sheet > 0)} {
            error "the rppd probes at $corner give $r_short and $r_long ohm" {} {PEMRING MEASURE}
        }
        lassign $probe_sides small large
        set c_small [dict get $values cmim0]
        set c_large [dict get $values cmim1]
        set area [expr {($c_large / $large - $c_small / $small) / ($large - $small)}]
        set edge [expr {($c_small / $small - $area * $small) / 4.0}]
        if {!($area > 0)} {
            error "the cap_cmim probes at $corner give $c_small and $c_large F" {} {PEMRING MEASURE}
        }
        dict set result $corner [dict create load $capacitances cell $cell_values sheet $sheet head $head \
            rppd_c_per_m [expr {[dict get $values rppd_c] / $long}] cmim_area $area cmim_edge $edge]
    }
    return $result
}

# ---------------------------------------------------------------- passives

proc ::pemring::amp::resistance {context corner params} {
    set probe [dict get $context load $corner]
    return [expr {[dict get $probe head] + [dict get $probe sheet] * [dict get $params l] / [dict get $params w]}]
}

# Length of an rppd of the given width for a resistance at one corner
proc ::pemring::amp::resistor_length {context corner value width} {
    set probe [dict get $context load $corner]
    set length [expr {($value - [dict get $probe head]) * $width / [dict get $probe sheet]}]
    return [expr {max(0.5e-6, round($length / 1e-8) * 1e-8)}]
}

proc ::pemring::amp::capacitance {context corner params} {
    set probe [dict get $context load $corner]
    set w [dict get $params w]
    set l [dict get $params l]
    return [expr {[dict get $probe cmim_area] * $w * $l + [dict get $probe cmim_edge] * 2 * ($w + $l)}]
}

# Side of a square cap_cmim for a capacitance at one corner
proc ::pemring::amp::capacitor_side {context corner value} {
    set probe [dict get $context load $corner]
    set area [dict get $probe cmim_area]
    set edge [expr {4 * [dict get $probe cmim_edge]}]
    set side [expr {(-$edge + sqrt($edge * $edge + 4 * $area * $value)) / (2 * $area)}]
    return [expr {max(1e-6, round($side / 1e-8) * 1e-8)}]
}

proc ::pemring::amp::resistor_parasitic {context corner params} {
    return [expr {[dict get $context load $corner rppd_c_per_m] * [dict get $params l]}]
}

# ---------------------------------------------------------------- devices

proc ::pemring::amp::table {device corner} {
    return [::pemring::gmid::table [dict get $device model] $corner]
}

# Figures of a device at its terminal voltages, scaled by its width. The
# sizing asks for the same points many times, so results are kept.
proc ::pemring::amp::at {device corner vgs vds vsb} {
    variable memory
    set key [list at $device $corner $vgs $vds $vsb]
    if {[info exists memory($key)]} {
        return $memory($key)
    }
    set point [::pemring::gmid::point [table $device $corner] [dict get $device l] $vgs $vds $vsb]
    set w [dict get $device w]
    set id [expr {[dict get $point id_w] * $w}]
    set gm [expr {[dict get $point gm_id] * $id}]
    set memory($key) [dict create id $id gm $gm gm_id [dict get $point gm_id] \
        gds [expr {[dict get $point gds_w] * $w}] gmb [expr {[dict get $point gmb_gm] * $gm}] \
        cgg [expr {[dict get $point cgg_w] * $w}] cdd [expr {[dict get $point cdd_w] * $w}] \
        cgs [expr {[dict get $point cgs_w] * $w}] cgd [expr {[dict get $point cgd_w] * $w}] \
        csb [expr {[dict get $point csb_w] * $w}] \
        vdsat [dict get $point vdsat] vgs $vgs vds $vds vsb $vsb]
    return $memory($key)
}

proc ::pemring::amp::carrying {device corner current vds vsb} {
    variable memory
    set key [list carrying $device $corner $current $vds $vsb]
    if {![info exists memory($key)]} {
        set vgs [::pemring::gmid::gate_for [table $device $corner] id_w [expr {$current / [dict get $device w]}] \
            [dict get $device l] $vds $vsb]
        set memory($key) [at $device $corner $vgs $vds $vsb]
    }
    return $memory($key)
}

# A diode-connected device: its drain sits at its gate
proc ::pemring::amp::diode {device corner current vsb} {
    variable memory
    set key [list diode $device $corner $current $vsb]
    if {[info exists memory($key)]} {
        return $memory($key)
    }
    set vds 0.4
    for {set i 0} {$i < 40} {incr i} {
        set vgs [::pemring::gmid::gate_for [table $device $corner] id_w [expr {$current / [dict get $device w]}] \
            [dict get $device l] $vds $vsb]
        if {abs($vgs - $vds) < 1e-6} {
            break
        }
        set vds $vgs
    }
    set memory($key) [at $device $corner $vgs $vgs $vsb]
    return $memory($key)
}

# Gate voltage at which a device of unit width reaches a gm/ID
proc ::pemring::amp::density {model corner l gm_id vds vsb} {
    set table [::pemring::gmid::table $model $corner]
    set vgs [::pemring::gmid::gate_for $table gm_id $gm_id $l $vds $vsb]
    return [::pemring::gmid::point $table $l $vgs $vds $vsb]
}

proc ::pemring::amp::device {model l w {ng ""}} {
    variable choices
    if {$ng eq ""} {
        set ng [expr {max(1, int(round($w / [dict get $choices finger_width])))}]
    }
    set w [expr {round($w / $ng / 1e-8) * 1e-8 * $ng}]
    return [dict create model $model l $l w $w ng $ng]
}

# Solves x = f(x) by repeated substitution; a step that grows is halved,
# which settles the nodes whose f falls steeply
proc ::pemring::amp::settle {name start script} {
    upvar 1 $name x
    set x $start
    set damping 1.0
    set last ""
    for {set i 0} {$i < 200} {incr i} {
        set step [expr {[uplevel 1 $script] - $x}]
        if {abs($step) < 1e-5} {
            return $x
        }
        if {$last ne "" && abs($step) >= abs($last)} {
            set damping [expr {$damping / 2.0}]
        }
        set last $step
        set x [expr {$x + $damping * $step}]
    }
    error "the operating point does not settle on $name" {} {PEMRING GMID}
}

# ---------------------------------------------------------------- operating points

# Common part: bias line, output stage and feedback at an output level
proc ::pemring::amp::output_stage {design context corner vout} {
    set devices [dict get $design devices]
    set vbuf [dict get [::pemring::kit::corner $corner] vbuf]
    set feedback [expr {[resistance $context $corner [dict get $design feedback]] * 2}]
    set bias [diode [dict get $devices bias] $corner [dict get $design ibias] 0]
    set vsg [dict get $bias vgs]
    if {$vout >= $vbuf - 0.05 || $vout <= 0.05} {
        error "an output of $vout V leaves the grid at $corner" {} {PEMRING GMID}
    }
    set load [at [dict get $devices load] $corner $vsg [expr {$vbuf - $vout}] 0]
    set current [expr {[dict get $load id] - $vout / $feedback}]
    if {$current <= 0} {
        error "the output load cannot carry the feedback current at $vout V, $corner" {} {PEMRING GMID}
    }
    set output [carrying [dict get $devices output] $corner $current $vout 0]
    return [dict create vbuf $vbuf vsg $vsg bias $bias load $load output $output feedback $feedback]
}

proc ::pemring::amp::operate_twostage {design context corner vout} {
    variable gain
    set devices [dict get $design devices]
    set stage [output_stage $design $context $corner $vout]
    dict with stage {}
    set vin [expr {$vout / $gain}]
    set node [dict get $output vgs]

    settle tail_node [expr {$vin + 0.5}] {
        set tail [at [dict get $devices tail] $corner $vsg [expr {$vbuf - $tail_node}] 0]
        set half [expr {[dict get $tail id] / 2.0}]
        set mirror [diode [dict get $devices mirror_diode] $corner $half 0]
        set inverting [carrying [dict get $devices input_fb] $corner $half [expr {$tail_node - [dict get $mirror vgs]}] \
            [expr {$vbuf - $tail_node}]]
        expr {$vin + [dict get $inverting vgs]}
    }
    set input [carrying [dict get $devices input_in] $corner $half [expr {$tail_node - $node}] [expr {$vbuf - $tail_node}]]
    set mirror_out [at [dict get $devices mirror_out] $corner [dict get $mirror vgs] $node 0]

    set ops [dict create bias $bias tail $tail input_fb $inverting input_in $input mirror_diode $mirror \
        mirror_out $mirror_out output $output load $load]
    set excess [expr {[dict get $mirror_out id] - $half}]
    return [dict create ops $ops stage $stage \
        input [expr {[dict get $inverting vgs] - [dict get $input vgs] - $excess / [dict get $input gm]}]]
}

proc ::pemring::amp::operate_foldedcascode {design context corner vout} {
    variable gain
    set devices [dict get $design devices]
    set stage [output_stage $design $context $corner $vout]
    dict with stage {}
    set vin [expr {$vout / $gain}]
    set node [dict get $output vgs]

    settle ncas 0.6 {
        set source [at [dict get $devices cascode_source] $corner $vsg [expr {$vbuf - $ncas}] 0]
        set cascode_bias [diode [dict get $devices cascode_diode] $corner [dict get $source id] 0]
        dict get $cascode_bias vgs
    }
    set mirror_node 0.4
    set fold_a 0.2
    settle tail_node [expr {$vin + 0.5}] {
        set tail [at [dict get $devices tail] $corner $vsg [expr {$vbuf - $tail_node}] 0]
        set half [expr {[dict get $tail id] / 2.0}]
        settle mirror_node $mirror_node {
            set top_a [at [dict get $devices top_a] $corner $vsg [expr {$vbuf - $mirror_node}] 0]
            settle fold_a $fold_a {
                set cascode_a [carrying [dict get $devices cascode_a] $corner [dict get $top_a id] \
                    [expr {$mirror_node - $fold_a}] $fold_a]
                expr {$ncas - [dict get $cascode_a vgs]}
            }
            set sink_a [carrying [dict get $devices sink_a] $corner [expr {[dict get $top_a id] + $half}] $fold_a 0]
            dict get $sink_a vgs
        }
        set inverting [carrying [dict get $devices input_fb] $corner $half [expr {$tail_node - $fold_a}] \
            [expr {$vbuf - $tail_node}]]
        expr {$vin + [dict get $inverting vgs]}
    }
    set top_b [at [dict get $devices top_b] $corner $vsg [expr {$vbuf - $node}] 0]
    settle fold_b $fold_a {
        set cascode_b [carrying [dict get $devices cascode_b] $corner [dict get $top_b id] [expr {$node - $fold_b}] $fold_b]
        expr {$ncas - [dict get $cascode_b vgs]}
    }
    set sink_b [at [dict get $devices sink_b] $corner $mirror_node $fold_b 0]
    set input [carrying [dict get $devices input_in] $corner $half [expr {$tail_node - $fold_b}] [expr {$vbuf - $tail_node}]]

    set excess [expr {[dict get $sink_b id] - $half - [dict get $top_b id]}]
    set ops [dict create bias $bias tail $tail input_fb $inverting input_in $input sink_a $sink_a sink_b $sink_b \
        cascode_a $cascode_a cascode_b $cascode_b top_a $top_a top_b $top_b cascode_source $source \
        cascode_diode $cascode_bias output $output load $load]
    return [dict create ops $ops stage $stage \
        input [expr {[dict get $inverting vgs] - [dict get $input vgs] - $excess / [dict get $input gm]}]]
}

proc ::pemring::amp::operate {design context corner vout} {
    variable memory
    set key [list operate $design $corner $vout]
    if {![info exists memory($key)]} {
        set memory($key) [operate_[dict get $design topology] $design $context $corner $vout]
    }
    return $memory($key)
}

# ---------------------------------------------------------------- small signal

# The cell's small-signal network at an operating point: every device of
# the design point with the figures that the tables give at its bias, the
# load capacitance at out, and the bias current source as an open circuit.
# Elements are {g a b S}, {c a b F} and {m d s p n S}, the last a current
# from d to s of S times v(p) - v(n). With open set, the pair's inverting
# gate is taken from the feedback node to a node of its own, inverting.
proc ::pemring::amp::network {design context corner vout load open} {
    variable nodes
    set point [operate $design $context $corner $vout]
    set ops [dict get $point ops]
    set elements {}
    foreach {name connections} [dict get $nodes [dict get $design topology]] {
        lassign [lmap node $connections {expr {$node eq "vss" ? "0" : $node}}] d g s b
        if {$open && $name eq "input_fb"} {
            set g inverting
        }
        set op [dict get $ops $name]
        foreach {key value} [list gm [dict get $op gm] gds [dict get $op gds] gmb [dict get $op gmb]] {
            set control [dict get {gm {g s} gds {d s} gmb {b s}} $key]
            lappend elements [list m $d $s [set [lindex $control 0]] [set [lindex $control 1]] $value]
        }
        set cgs [dict get $op cgs]
        set cgd [dict get $op cgd]
        lappend elements [list c $g $s $cgs] [list c $g $d $cgd] \
            [list c $g $b [expr {max(0.0, [dict get $op cgg] - $cgs - $cgd)}]] \
            [list c $d $b [expr {max(0.0, [dict get $op cdd] - $cgd)}]] [list c $s $b [dict get $op csb]]
    }
    foreach {name model connections key} [dict get $nodes passives] {
        lassign [lmap node $connections {expr {$node eq "vss" ? "0" : $node}}] a b bulk
        set params [dict get $design $key]
        if {$model eq "rppd"} {
            lappend elements [list g $a $b [expr {1.0 / [resistance $context $corner $params]}]]
            set half [expr {[resistor_parasitic $context $corner $params] / 2.0}]
            lappend elements [list c $a $bulk $half] [list c $b $bulk $half]
        } else {
            lappend elements [list c $a $b [capacitance $context $corner $params]]
        }
    }
    lappend elements [list c out 0 $load]
    return $elements
}

# Node voltages of a network at one frequency, with the driven nodes held
# at the complex voltages given; every other node but 0 is solved
proc ::pemring::amp::solve {elements drives frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set index [dict create]
    foreach element $elements {
        foreach node [lrange $element 1 end-1] {
            if {$node ne "0" && ![dict exists $drives $node] && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    set n [dict size $index]
    set row [lrepeat [expr {$n + 1}] {0.0 0.0}]
    set matrix [lrepeat $n $row]
    foreach element $elements {
        set kind [lindex $element 0]
        set value [lindex $element end]
        if {$kind eq "m"} {
            lassign $element - d s p q
            set admittance [list $value 0.0]
            set stamps [list $d $p 1 $d $q -1 $s $p -1 $s $q 1]
        } else {
            lassign $element - a b
            set admittance [expr {$kind eq "g" ? [list $value 0.0] : [list 0.0 [expr {$w * $value}]]}]
            set stamps [list $a $a 1 $b $b 1 $a $b -1 $b $a -1]
        }
        foreach {r c sign} $stamps {
            if {$r eq "0" || [dict exists $drives $r]} {
                continue
            }
            set i [dict get $index $r]
            if {$c eq "0"} {
                continue
            }
            if {[dict exists $drives $c]} {
                set term [complex_scale [complex_multiply $admittance [dict get $drives $c]] [expr {-$sign}]]
                set j $n
            } else {
                set term [complex_scale $admittance $sign]
                set j [dict get $index $c]
            }
            lset matrix $i $j [complex_add [lindex $matrix $i $j] $term]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set largest [complex_magnitude [lindex $matrix $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set size [complex_magnitude [lindex $matrix $i $k]]
            if {$size > $largest} {
                set largest $size
                set pivot $i
            }
        }
        if {$largest == 0.0} {
            error "the small-signal network is singular at [format %g $frequency] Hz" {} {PEMRING GMID}
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set top [lindex $matrix $k]
        set diagonal [lindex $top $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [complex_divide [lindex $matrix $i $k] $diagonal]
            if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} {
                continue
            }
            set current [lindex $matrix $i]
            for {set j $k} {$j <= $n} {incr j} {
                lset current $j [complex_add [lindex $current $j] [complex_scale [complex_multiply $factor [lindex $top $j]] -1.0]]
            }
            lset matrix $i $current
        }
    }
    set values [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [complex_add $sum [complex_scale [complex_multiply [lindex $matrix $i $j] [lindex $values $j]] -1.0]]
        }
        lset values $i [complex_divide $sum [lindex $matrix $i $i]]
    }
    set result [dict create]
    dict for {node i} $index {
        dict set result $node [lindex $values $i]
    }
    dict for {node value} $drives {
        dict set result $node $value
    }
    return $result
}

# Open-loop gain, loop gain and supply rejection of the network
proc ::pemring::amp::open_response {elements frequency} {
    set voltages [solve $elements {in {1.0 0.0} vbuf {0.0 0.0} inverting {0.0 0.0}} $frequency]
    return [list [dict get $voltages out] [dict get $voltages fb]]
}

proc ::pemring::amp::supply_response {elements frequency} {
    return [dict get [solve $elements {in {0.0 0.0} vbuf {1.0 0.0}} $frequency] out]
}

proc ::pemring::amp::gain_magnitude {elements f} {
    return [complex_magnitude [lindex [open_response $elements $f] 0]]
}

proc ::pemring::amp::loop_magnitude {elements f} {
    return [complex_magnitude [lindex [open_response $elements $f] 1]]
}

# Frequency between low and high at which the magnitude that a command
# returns for f falls through a level, by bisection in log frequency
proc ::pemring::amp::crossing {low high level command} {
    for {set i 0} {$i < 24} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {[{*}$command $f] > $level} {
            set low $f
        } else {
            set high $f
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Phase margin of the loop: unity-gain frequency and 180 degrees plus the
# loop gain's phase there; a phase that reads above 0 has wrapped past
# -180 degrees
proc ::pemring::amp::loop_margin {open} {
    set low 1e3
    set high 1e11
    if {[loop_magnitude $open $low] <= 1.0} {
        error "the loop gain is under 1 at [format %g $low] Hz" {} {PEMRING GMID}
    }
    if {[loop_magnitude $open $high] >= 1.0} {
        error "the loop gain stays above 1 up to [format %g $high] Hz" {} {PEMRING GMID}
    }
    set ugf [crossing $low $high 1.0 [list loop_magnitude $open]]
    lassign [lindex [open_response $open $ugf] 1] re im
    set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
    if {$phase > 0} {
        set phase [expr {$phase - 360.0}]
    }
    return [list $ugf [expr {180.0 + $phase}]]
}

# Predicted figures at one corner and output level; with brief set, the
# phase margin and supply rejection only
proc ::pemring::amp::predict {design context corner level {brief 0}} {
    set load [dict get $context load $corner load $level]
    set open [network $design $context $corner $level $load 1]
    set closed [network $design $context $corner $level $load 0]
    lassign [loop_margin $open] ugf phase
    set figures [dict create ugf $ugf phase_margin $phase \
        psrr [expr {-20 * log10([complex_magnitude [supply_response $closed 1e6]])}]]
    if {$brief} {
        return $figures
    }
    set a0 [complex_magnitude [lindex [open_response $open 1e-3] 0]]
    set f3db [crossing 1e-3 1e11 [expr {$a0 / sqrt(2.0)}] [list gain_magnitude $open]]
    dict set figures a0 $a0
    dict set figures f3db $f3db
    dict set figures gbw [expr {$a0 * $f3db}]
    return $figures
}

proc ::pemring::amp::complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::pemring::amp::complex_scale {a k} {
    return [list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]]
}

proc ::pemring::amp::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::pemring::amp::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc ::pemring::amp::complex_magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# ---------------------------------------------------------------- figures

# Static error of the closed loop at an output level, as a share of the
# output: the differential input that holds the output, over the feedback
# factor. The input comes from the balance of the first stage: the pair's
# gate voltages at their own drain voltages, and the current that the
# mirror side draws beyond the pair's half, over the pair's gm.
proc ::pemring::amp::static_error {design context corner vout} {
    variable gain
    set point [operate $design $context $corner $vout]
    return [expr {[dict get $point input] * $gain / $vout}]
}

# Output range: from 0.6 V outward in 50 mV steps while the static error
# stays within the accuracy, then by bisection to 1.6 mV, the edge placed
# by linear interpolation; where the tables cannot follow a device the
# range ends at the last level they can
proc ::pemring::amp::output_range {design context corner accuracy} {
    set start 0.6
    set first [static_error $design $context $corner $start]
    if {abs($first) > $accuracy} {
        error [format "the static error at %s V and %s is %.2f %%, over %.2f %%" $start $corner \
            [expr {100 * $first}] [expr {100 * $accuracy}]] {} {PEMRING GMID}
    }
    set range {}
    foreach step {-0.05 0.05} {
        set inside [list $start [expr {abs($first)}]]
        set outside ""
        while {$outside eq ""} {
            set v [expr {[lindex $inside 0] + $step}]
            set value [range_error $design $context $corner $v]
            if {$value eq "grid" || $value > $accuracy} {
                set outside [list $v $value]
            } else {
                set inside [list $v $value]
            }
        }
        for {set i 0} {$i < 5} {incr i} {
            set v [expr {([lindex $inside 0] + [lindex $outside 0]) / 2.0}]
            set value [range_error $design $context $corner $v]
            if {$value eq "grid" || $value > $accuracy} {
                set outside [list $v $value]
            } else {
                set inside [list $v $value]
            }
        }
        lassign $inside v0 e0
        lassign $outside v1 e1
        if {$e1 eq "grid"} {
            lappend range $v0 grid
        } else {
            lappend range [expr {$v0 + ($v1 - $v0) * ($accuracy - $e0) / double($e1 - $e0)}] error
        }
    }
    return $range
}

# The static error's size at an output level, or grid where the tables
# cannot follow a device there
proc ::pemring::amp::range_error {design context corner vout} {
    if {[catch {static_error $design $context $corner $vout} value options]} {
        if {[lindex [dict get $options -errorcode] 1] ne "GMID"} {
            return -options $options $value
        }
        return grid
    }
    return [expr {abs($value)}]
}

# ---------------------------------------------------------------- sizing

# Width of one pMOS source finger: the unit current at the source density
# at ss, where the output's headroom binds
proc ::pemring::amp::source_finger {} {
    variable choices
    set point [density sg13_lv_pmos ss [dict get $choices source_l] [dict get $choices source_gm_id] 0.3 0]
    set unit [expr {[dict get $choices ibias] / [dict get $choices bias_units]}]
    return [expr {round($unit / [dict get $point id_w] / 1e-8) * 1e-8}]
}

# Fingers of one current unit, so that each finger is near the tables'
# reference finger
proc ::pemring::amp::unit_fingers {finger} {
    variable choices
    return [expr {max(1, int(round($finger / [dict get $choices finger_width])))}]
}

proc ::pemring::amp::unit_current {} {
    variable choices
    return [expr {[dict get $choices ibias] / double([dict get $choices bias_units])}]
}

# Common parts: bias, load, tail, pair and feedback; the pair's body is at
# vbuf, and it works at its density at typ
proc ::pemring::amp::common {context finger tail_units output_units} {
    variable choices
    set unit [unit_current]
    set pmos sg13_lv_pmos
    set l [dict get $choices source_l]
    set half [expr {$tail_units * $unit / 2.0}]
    set l_pair [dict get $choices pair_l]
    set vbuf [dict get [::pemring::kit::corner typ] vbuf]
    set point [density $pmos typ $l_pair [dict get $choices pair_gm_id] 0.3 [expr {$vbuf - 0.8}]]
    set pair [device $pmos $l_pair [expr {$half / [dict get $point id_w]}]]
    set split [unit_fingers $finger]
    set bias_units [dict get $choices bias_units]
    set devices [dict create \
        bias [device $pmos $l [expr {$bias_units * $finger}] [expr {$bias_units * $split}]] \
        load [device $pmos $l [expr {$output_units * $finger}] [expr {$output_units * $split}]] \
        tail [device $pmos $l [expr {$tail_units * $finger}] [expr {$tail_units * $split}]] \
        input_fb $pair input_in $pair]
    set width [dict get $choices resistor_width]
    set length [resistor_length $context typ [dict get $choices feedback] $width]
    set binding [dict create \
        sources  [list ss "gm/ID [dict get $choices source_gm_id] at the lowest headroom of the load"] \
        pair     [list typ "gm/ID [dict get $choices pair_gm_id], where GBW is compared"] \
        feedback [list typ "[format %.0f [dict get $choices feedback]] ohm each"]]
    return [dict create devices $devices feedback [dict create w $width l $length b 0] ibias [dict get $choices ibias] \
        units [dict create tail $tail_units output $output_units] binding $binding]
}

# Highest gate voltage of a device on the pair's drain at the lowest
# input: the pair keeps its saturation voltage and the headroom margin
proc ::pemring::amp::drain_limit {design context corner} {
    variable choices
    variable levels
    variable gain
    set devices [dict get $design devices]
    set vbuf [dict get [::pemring::kit::corner $corner] vbuf]
    set vin [expr {[lindex $levels 0] / $gain}]
    set vsg [dict get [diode [dict get $devices bias] $corner [dict get $design ibias] 0] vgs]
    settle tail_node [expr {$vin + 0.5}] {
        set tail [at [dict get $devices tail] $corner $vsg [expr {$vbuf - $tail_node}] 0]
        set pair [carrying [dict get $devices input_in] $corner [expr {[dict get $tail id] / 2.0}] 0.2 \
            [expr {$vbuf - $tail_node}]]
        expr {$vin + [dict get $pair vgs]}
    }
    return [expr {$tail_node - [dict get $pair vdsat] - [dict get $choices pair_headroom]}]
}

# The output device: wide enough that its gate sits at the first stage's
# node at typ and 0.6 V, which leaves no systematic offset there, and for
# the two-stage also under the drain limit at the lowest output
proc ::pemring::amp::output_device {design context node limits} {
    variable choices
    variable levels
    set l [dict get $choices output_l]
    set width 0.0
    set bound ""
    foreach {corner vout gate} [list typ 0.6 $node {*}$limits] {
        set stage [dict create devices [dict get $design devices] feedback [dict get $design feedback] \
            ibias [dict get $design ibias]]
        set feedback [expr {2 * [resistance $context $corner [dict get $design feedback]]}]
        set vsg [dict get [diode [dict get $design devices bias] $corner [dict get $design ibias] 0] vgs]
        set vbuf [dict get [::pemring::kit::corner $corner] vbuf]
        set load [at [dict get $design devices load] $corner $vsg [expr {$vbuf - $vout}] 0]
        set current [expr {[dict get $load id] - $vout / $feedback}]
        set id_w [::pemring::gmid::lookup [::pemring::gmid::table sg13_lv_nmos $corner] id_w $l $gate $vout 0]
        if {$current / $id_w > $width} {
            set width [expr {$current / $id_w}]
            set bound [list $corner [expr {$vout == 0.6 ? "no systematic offset at 0.6 V" : "pair headroom at $vout V out"}]]
        }
    }
    dict set design devices output [device sg13_lv_nmos $l $width]
    dict set design binding output $bound
    return $design
}

# Compensation from the largest load; a capacitor across the upper
# feedback resistor equal to the feedback node's own capacitance at typ,
# which keeps the divider flat; and the nulling resistor at 1 / gm of the output device at ss, which puts the
# zero at infinity there and in the left half plane where gm is higher
proc ::pemring::amp::compensate {design context} {
    variable choices
    set width [dict get $choices resistor_width]
    dict set design compensation_cap {w 10e-6 l 10e-6}
    dict set design compensation_resistor [dict create w $width l 1e-6 b 0]
    set largest 0.0
    foreach corner {typ ff ss} {
        foreach {level value} [dict get $context load $corner load] {
            if {$value > $largest} {
                set largest $value
                dict set design binding compensation [list $corner "[dict get $choices cc_load] of the largest load, at $level V"]
            }
        }
    }
    set side [capacitor_side $context typ [expr {[dict get $choices cc_load] * $largest}]]
    dict set design compensation_cap [dict create w $side l $side]
    set point [operate $design $context typ 0.6]
    set node [expr {[dict get $point ops input_fb cgg] + [resistor_parasitic $context typ [dict get $design feedback]]}]
    set side [capacitor_side $context typ $node]
    dict set design feedback_cap [dict create w $side l $side]
    set slow [operate $design $context ss 0.6]
    set value [expr {1.0 / [dict get $slow ops output gm]}]
    dict set design binding nulling [list ss "1 / gm of the output device at 0.6 V"]
    dict set design compensation_resistor [dict create w $width l [resistor_length $context ss $value $width] b 0]
    return $design
}

proc ::pemring::amp::build_twostage {context finger tail_units output_units} {
    variable choices
    variable levels
    set unit [unit_current]
    set half [expr {$tail_units * $unit / 2.0}]
    set nmos sg13_lv_nmos
    set design [common $context $finger $tail_units $output_units]
    dict set design topology twostage

    # mirror and output gates under the drain limit at every corner
    set l_mirror [dict get $choices mirror_l]
    set width 0.0
    set limits {}
    foreach corner {typ ff ss} {
        set gate [drain_limit $design $context $corner]
        set id_w [::pemring::gmid::lookup [::pemring::gmid::table $nmos $corner] id_w $l_mirror $gate $gate 0]
        if {$half / $id_w > $width} {
            set width [expr {$half / $id_w}]
            dict set design binding mirror [list $corner "pair headroom at [lindex $levels 0] V out"]
        }
        lappend limits $corner [lindex $levels 0] $gate
    }
    set mirror [device $nmos $l_mirror $width]
    foreach name {mirror_diode mirror_out} {
        dict set design devices $name $mirror
    }
    set node [dict get [diode $mirror typ $half 0] vgs]
    set design [output_device $design $context $node $limits]
    return [compensate $design $context]
}

proc ::pemring::amp::build_foldedcascode {context finger tail_units output_units} {
    variable choices
    set unit [unit_current]
    set half [expr {$tail_units * $unit / 2.0}]
    set top_units [expr {max(1, $tail_units / 2)}]
    set top [expr {$top_units * $unit}]
    set pmos sg13_lv_pmos
    set nmos sg13_lv_nmos
    set design [common $context $finger $tail_units $output_units]
    dict set design topology foldedcascode

    # sinks and cascodes at their densities at typ; the cascode gate splits
    # the sink's gate voltage evenly between the two saturation margins
    set l_sink [dict get $choices sink_l]
    set point [density $nmos typ $l_sink [dict get $choices sink_gm_id] 0.2 0]
    set sink [device $nmos $l_sink [expr {($top + $half) / [dict get $point id_w]}]]
    set l_cascode [dict get $choices cascode_l]
    set point [density $nmos typ $l_cascode [dict get $choices cascode_gm_id] 0.2 0.2]
    set cascode [device $nmos $l_cascode [expr {$top / [dict get $point id_w]}]]
    set node [dict get [diode $sink typ [expr {$top + $half}] 0] vgs]
    set sink_point [carrying $sink typ [expr {$top + $half}] 0.2 0]
    set cascode_point [carrying $cascode typ $top 0.2 0.2]
    set fold [expr {($node + [dict get $sink_point vdsat] - [dict get $cascode_point vdsat]) / 2.0}]
    set cascode_point [carrying $cascode typ $top [expr {$node - $fold}] $fold]
    set ncas [expr {$fold + [dict get $cascode_point vgs]}]
    set l_diode [dict get $choices cascode_diode_l]
    set id_w [::pemring::gmid::lookup [::pemring::gmid::table $nmos typ] id_w $l_diode $ncas $ncas 0]

    set l_source [dict get $choices source_l]
    set split [unit_fingers $finger]
    foreach side {a b} {
        dict set design devices sink_$side $sink
        dict set design devices cascode_$side $cascode
        dict set design devices top_$side [device $pmos $l_source [expr {$top_units * $finger}] [expr {$top_units * $split}]]
    }
    dict set design devices cascode_source [device $pmos $l_source $finger $split]
    dict set design devices cascode_diode [device $nmos $l_diode [expr {$unit / $id_w}]]
    dict set design binding sinks [list typ "gm/ID [dict get $choices sink_gm_id]"]
    dict set design binding cascodes [list typ "gm/ID [dict get $choices cascode_gm_id], gate between the two margins"]
    set design [output_device $design $context $node {}]
    return [compensate $design $context]
}

# Least figures over every corner and level, each with where it occurs
proc ::pemring::amp::worst {design context} {
    variable levels
    set margins {}
    set rejections {}
    foreach corner {typ ff ss} {
        foreach level $levels {
            set figures [predict $design $context $corner $level 1]
            lappend margins "$corner $level" [dict get $figures phase_margin]
            lappend rejections "$corner $level" [dict get $figures psrr]
        }
    }
    return [dict create phase_margin [::pemring::measure::extreme least $margins] \
        psrr [::pemring::measure::extreme least $rejections]]
}

# A candidate's least figures, or "" where the tables cannot follow it;
# the reason is kept for the message of a search that finds nothing
proc ::pemring::amp::candidate {context topology finger tail_units output_units} {
    variable stopped
    if {[catch {
        set design [build_$topology $context $finger $tail_units $output_units]
        set worst [worst $design $context]
    } message options]} {
        if {[lindex [dict get $options -errorcode] 1] eq "GMID"} {
            set stopped "$tail_units tail and $output_units output units: $message"
            return ""
        }
        return -options $options $message
    }
    return [list $design $worst]
}

proc ::pemring::amp::meets_margin {result} {
    variable targets
    return [expr {$result ne "" && [lindex [dict get [lindex $result 1] phase_margin] 0] >= [dict get $targets phase_margin]}]
}

# The tail sets the bandwidth and the output the second pole. For each
# tail from the least, the least output that meets the phase margin target
# at every corner and level is found (growing steps, then bisection); the
# first tail whose least PSRR then meets its target is kept. Where none
# does, the candidate with the best PSRR is kept.
proc ::pemring::amp::search {context topology} {
    variable targets
    variable tail_units_max
    variable output_units_max
    variable stopped
    set stopped ""
    set finger [source_finger]
    set step 1
    set low 1
    set tried {}
    for {set tail_units $step} {$tail_units <= $tail_units_max} {incr tail_units $step} {
        set result [candidate $context $topology $finger $tail_units $low]
        set high $low
        if {![meets_margin $result]} {
            set increment 1
            set failing $low
            while 1 {
                set high [expr {min($output_units_max, $failing + $increment)}]
                set result [candidate $context $topology $finger $tail_units $high]
                if {[meets_margin $result]} {
                    break
                }
                if {$high >= $output_units_max} {
                    set result ""
                    break
                }
                set failing $high
                set increment [expr {2 * $increment}]
            }
            if {$result eq ""} {
                break
            }
            while {$high - $failing > 1} {
                set middle [expr {($high + $failing) / 2}]
                set trial [candidate $context $topology $finger $tail_units $middle]
                if {[meets_margin $trial]} {
                    set high $middle
                    set result $trial
                } else {
                    set failing $middle
                }
            }
        }
        set low $high
        lassign $result design worst
        set rejection [lindex [dict get $worst psrr] 0]
        dict set design binding tail [list [lindex [dict get $worst psrr] 1] "least PSRR, target [dict get $targets psrr] dB"]
        dict set design binding output_current [list [lindex [dict get $worst phase_margin] 1] \
            "least phase margin, target [dict get $targets phase_margin] degrees"]
        lappend tried [list $tail_units $high $rejection $design $worst]
        if {$rejection >= [dict get $targets psrr]} {
            return [list $design $worst $tried ""]
        }
    }
    if {[llength $tried] == 0} {
        set reason ""
        if {$stopped ne ""} {
            set reason "; the tables stopped one candidate ($stopped)"
        }
        error "no $topology design of up to $tail_units_max tail and $output_units_max output units meets a phase margin of [dict get $targets phase_margin] degrees at every corner and level$reason" {} {PEMRING GMID}
    }
    set best [lindex [lsort -real -decreasing -index 2 $tried] 0]
    lassign $best tail_units output_units rejection design worst
    return [list $design $worst $tried [format "no tail of up to %d units reaches the PSRR target of %s dB; %d tail and %d output units give the best, %.1f dB" \
        $tail_units_max [dict get $targets psrr] $tail_units $output_units $rejection]]
}

# ---------------------------------------------------------------- limits

# The rows of a locked limits file: name, min or max, figure
proc ::pemring::amp::limits {path} {
    if {![file readable $path]} {
        error "limits file $path is missing" {} {PEMRING USAGE}
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows [dict create]
    set inside 0
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[\[*\]\]} $line]} {
            if {$inside} {
                if {![dict exists $entry name] || ([dict exists $entry min] == [dict exists $entry max])} {
                    error "$path: the spec before line $number needs a name and one of min or max" {} {PEMRING USAGE}
                }
                dict set rows [dict get $entry name] $entry
            }
            set inside [expr {$line eq {[[spec]]}}]
            set entry [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line - key value]} {
            error "$path line $number: '$line' is not a key and a value" {} {PEMRING USAGE}
        }
        if {$key in {min max}} {
            if {![::pemring::ngspice::number $value]} {
                error "$path line $number: $key = '$value' is not a number" {} {PEMRING USAGE}
            }
        } elseif {[regexp {^"(.*)"$} $value - text]} {
            set value $text
        }
        dict set entry $key $value
    }
    foreach name {psrr phase_margin out_low out_high} {
        if {![dict exists $rows $name]} {
            error "$path has no row $name" {} {PEMRING USAGE}
        }
    }
    return $rows
}

proc ::pemring::amp::verdict {row value} {
    if {[dict exists $row min]} {
        return [expr {$value >= [dict get $row min] ? "pass" : "miss"}]
    }
    return [expr {$value <= [dict get $row max] ? "pass" : "miss"}]
}

proc ::pemring::amp::bound {row} {
    if {[dict exists $row min]} {
        return ">= [dict get $row min]"
    }
    return "<= [dict get $row max]"
}

# ---------------------------------------------------------------- cell

# Design point of the cell in the layout of the committed design points
proc ::pemring::amp::cell {design generator} {
    variable nodes
    variable ports
    set topology [dict get $design topology]
    set devices {}
    foreach {name connections} [dict get $nodes $topology] {
        set device [dict get $design devices $name]
        lappend devices [dict create name $name model [dict get $device model] nodes $connections \
            params [dict create w [dict get $device w] l [dict get $device l] ng [dict get $device ng]]]
    }
    foreach {name model connections key} [dict get $nodes passives] {
        lappend devices [dict create name $name model $model nodes $connections params [dict get $design $key]]
    }
    return [dict create cell tune_buffer_$topology status $generator corner typ ports $ports devices $devices]
}

# ---------------------------------------------------------------- figures of a design

# Every predicted figure at every corner and level, and the output range
# of every corner
proc ::pemring::amp::figures {design context} {
    variable levels
    variable accuracy
    set result [dict create]
    foreach corner {typ ff ss} {
        foreach level $levels {
            set figures [predict $design $context $corner $level]
            dict set result $corner $level [dict create \
                dc_gain_db [expr {20 * log10([dict get $figures a0])}] \
                gbw_hz [dict get $figures gbw] \
                ugf_hz [dict get $figures ugf] \
                phase_margin_deg [dict get $figures phase_margin] \
                psrr_1mhz_db [dict get $figures psrr] \
                load_f [dict get $context load $corner load $level] \
                static_error_pct [expr {100 * [static_error $design $context $corner $level]}]]
        }
        lassign [output_range $design $context $corner $accuracy] low low_end high high_end
        dict set result $corner range [dict create out_low_v $low out_low_end $low_end out_high_v $high out_high_end $high_end]
    }
    return $result
}

# Worst of a figure over corners and levels as {value where}
proc ::pemring::amp::worst_figure {figures name rule} {
    variable levels
    set pairs {}
    foreach corner {typ ff ss} {
        if {$name in {out_low_v out_high_v}} {
            lappend pairs $corner [dict get $figures $corner range $name]
            continue
        }
        foreach level $levels {
            lappend pairs "$corner $level V" [dict get $figures $corner $level $name]
        }
    }
    return [::pemring::measure::extreme $rule $pairs]
}

# ---------------------------------------------------------------- sizing command

proc ::pemring::amp::generator_line {topology load} {
    return "written by pemring size amp -topology $topology -load $load; rebuild it, do not edit"
}

# The accuracy of the output range rows, from their wording in the limits
proc ::pemring::amp::accuracy {limits} {
    foreach name {out_low out_high} {
        if {![dict exists $limits $name about] || ![regexp {within ([0-9.]+) %} [dict get $limits $name about] - percent]} {
            error "the $name row names no accuracy (within N %)" {} {PEMRING USAGE}
        }
        lappend found $percent
    }
    if {[lindex $found 0] != [lindex $found 1]} {
        error "out_low and out_high name different accuracies" {} {PEMRING USAGE}
    }
    return [expr {[lindex $found 0] / 100.0}]
}

proc ::pemring::amp::size {topology load} {
    variable topologies
    variable loads
    variable build
    variable accuracy
    variable memory

    if {$topology ni $topologies} {
        error "-topology '$topology': give [join $topologies { or }]" {} {PEMRING USAGE}
    }
    if {$load ni $loads} {
        error "-load '$load': the load known is [join $loads {, }]" {} {PEMRING USAGE}
    }
    ::pemring::kit::root
    set limits [limits signoff/tune_buffer.limits.toml]
    set accuracy [accuracy $limits]
    foreach corner {typ ff ss} {
        foreach device $::pemring::gmid::devices {
            ::pemring::gmid::table $device $corner
        }
    }
    array unset memory

    set context [dict create load [load] limits $limits]
    lassign [search $context $topology] design worst tried shortfall
    set figures [figures $design $context]
    set generator [generator_line $topology $load]
    set cell [cell $design $generator]
    set name [dict get $cell cell]

    set staging [file join $build staging]
    file delete -force $staging
    file mkdir $staging
    ::pemring::size::write_file [file join $staging $name.json] [design_json $cell $design $context $figures $tried]
    ::pemring::design::read [file join $staging $name.json]
    ::pemring::netlist::write $cell designs/$name.json [file join $staging $name.spice]

    set targets {}
    foreach {file target} [list $name.json designs/$name.json $name.spice cells/$name.spice] {
        file mkdir [file dirname $target]
        file copy -force [file join $staging $file] $target
        lappend targets $target
    }
    report $design $context $figures $tried $limits
    if {$shortfall ne ""} {
        puts "size amp: $shortfall"
    }
    return $targets
}

# ---------------------------------------------------------------- design point

proc ::pemring::amp::json_number {value} {
    return [::pemring::size::json_value $value]
}

proc ::pemring::amp::design_json {cell design context figures tried} {
    variable choices
    variable targets
    variable levels
    variable accuracy
    set unit [unit_current]
    set units [dict get $design units]

    set sizing [::pemring::size::json_object [dict create \
        ibias_a [dict get $design ibias] unit_current_a $unit \
        tail_units [dict get $units tail] tail_a [expr {[dict get $units tail] * $unit}] \
        output_units [dict get $units output] output_a [expr {[dict get $units output] * $unit}] \
        compensation_f [capacitance $context typ [dict get $design compensation_cap]] \
        nulling_ohm [resistance $context typ [dict get $design compensation_resistor]] \
        feedback_ohm [resistance $context typ [dict get $design feedback]] \
        feedback_cap_f [capacitance $context typ [dict get $design feedback_cap]] \
        gain 2 accuracy $accuracy]]
    set binding [json::write object {*}[concat {*}[lmap {choice entry} [dict get $design binding] {
        list $choice [json::write object corner [json::write string [lindex $entry 0]] rule [json::write string [lindex $entry 1]]]
    }]]]
    set tried_json [json::write array {*}[lmap entry $tried {
        lassign $entry tail output rejection - worst
        json::write object tail_units $tail output_units $output \
            least_phase_margin_deg [json_number [lindex [dict get $worst phase_margin] 0]] \
            least_psrr_db [json_number $rejection]
    }]]

    set load_entries {}
    set corners {}
    foreach corner {typ ff ss} {
        set per_level {}
        foreach level $levels {
            lappend per_level $level [::pemring::size::json_object [dict get $figures $corner $level]]
        }
        set range [dict get $figures $corner range]
        lappend corners $corner [json::write object {*}$per_level range [::pemring::size::json_object $range]]
        set probe [dict get $context load $corner]
        lappend load_entries $corner [::pemring::size::json_object [dict merge [dict get $probe load] \
            [dict create rppd_sheet_ohm [dict get $probe sheet] rppd_head_ohm [dict get $probe head] \
                cmim_area_f_per_m2 [dict get $probe cmim_area]]]]
    }
    set load_json [json::write object cells [dict get $context load cells] \
        wiring_f [json_number [dict get $context load wiring]] {*}$load_entries]

    set text [::pemring::size::cell_json $cell]
    set text [string range $text 0 [string last "\n\}" $text]]
    set extra [json::write object \
        choices [::pemring::size::json_object $choices] \
        targets [::pemring::size::json_object $targets] \
        sizing $sizing binding $binding tried $tried_json load $load_json prediction [json::write object {*}$corners]]
    set extra [string range [string trim $extra] 1 end-1]
    return "[string trimright $text],\n[string trimright $extra]\n\}\n"
}

# ---------------------------------------------------------------- report

proc ::pemring::amp::report {design context figures tried limits} {
    variable levels
    variable targets
    variable accuracy
    set unit [unit_current]
    set units [dict get $design units]
    set topology [dict get $design topology]

    set rows {}
    foreach {name connections} [dict get $::pemring::amp::nodes $topology] {
        set device [dict get $design devices $name]
        lappend rows [list $name [dict get $device model] \
            [format "%.4g / %.3g, %d" [expr {[dict get $device w] * 1e6}] [expr {[dict get $device l] * 1e6}] [dict get $device ng]] \
            "um, fingers"]
    }
    lappend rows [list "tail current" "" [format %.3g [expr {[dict get $units tail] * $unit * 1e6}]] uA]
    lappend rows [list "output current" "" [format %.3g [expr {[dict get $units output] * $unit * 1e6}]] uA]
    lappend rows [list "bias current" "" [format %.3g [expr {[dict get $design ibias] * 1e6}]] "uA into ibias"]
    lappend rows [list "Miller capacitor" cap_cmim [format %.4g [expr {[capacitance $context typ [dict get $design compensation_cap]] * 1e15}]] fF]
    lappend rows [list "nulling resistor" rppd [format %.0f [resistance $context typ [dict get $design compensation_resistor]]] ohm]
    lappend rows [list "feedback resistors" rppd [format %.0f [resistance $context typ [dict get $design feedback]]] "ohm each"]
    lappend rows [list "feedback capacitor" cap_cmim [format %.4g [expr {[capacitance $context typ [dict get $design feedback_cap]] * 1e15}]] fF]
    ::pemring::cli::table {device model "W / L, ng" unit} $rows
    puts ""

    set rows {}
    dict for {choice entry} [dict get $design binding] {
        lassign $entry corner reason
        lappend rows [list $choice $corner $reason]
    }
    ::pemring::cli::table {choice "binding corner" rule} $rows
    puts ""

    set header [list figure unit]
    foreach corner {typ ff ss} {
        foreach level $levels {
            lappend header "$corner $level"
        }
    }
    set rows {}
    foreach {label key scale unit} {
        "load"              load_f            1e12  pF
        "DC gain"           dc_gain_db        1     dB
        "GBW"               gbw_hz            1e-6  MHz
        "loop UGF"          ugf_hz            1e-6  MHz
        "phase margin"      phase_margin_deg  1     deg
        "PSRR at 1 MHz"     psrr_1mhz_db      1     dB
        "static error"      static_error_pct  1     %
    } {
        set row [list $label $unit]
        foreach corner {typ ff ss} {
            foreach level $levels {
                lappend row [format %.4g [expr {[dict get $figures $corner $level $key] * $scale}]]
            }
        }
        lappend rows $row
    }
    ::pemring::cli::table $header $rows
    puts ""

    set rows {}
    foreach corner {typ ff ss} {
        set range [dict get $figures $corner range]
        foreach side {low high} {
            set end [dict get $range out_${side}_end]
            lappend rows [list "out_$side $corner" [format %.4g [dict get $range out_${side}_v]] V \
                [expr {$end eq "grid" ? "the tables end here; the range reaches at least this" : "static error reaches [expr {100 * $accuracy}] %"}]]
        }
    }
    ::pemring::cli::table {figure value unit note} $rows
    puts ""

    set rows {}
    foreach {name figure rule} {
        psrr         psrr_1mhz_db      least
        phase_margin phase_margin_deg  least
        out_low      out_low_v         greatest
        out_high     out_high_v        least
    } {
        lassign [worst_figure $figures $figure $rule] value where
        set row [dict get $limits $name]
        set target ""
        if {[dict exists $targets $name]} {
            set target ">= [dict get $targets $name]"
        }
        lappend rows [list $name [format %.4g $value] $where [bound $row] $target [verdict $row $value]]
    }
    ::pemring::cli::table {row worst where limit target verdict} $rows
    puts "size amp: GBW is the open-loop DC gain times its -3 dB frequency; the loop UGF and phase margin are those of the gain-2 loop"
    puts "size amp: figures come from the gm/ID tables of build/gmid with the loads and passives measured in build/amp/load"
}

# ---------------------------------------------------------------- simulation at typ

namespace eval ::pemring::amp {
    # Loop break: an inductor that closes the loop at DC only, and a
    # capacitor that holds the inverting input at AC ground
    variable break_inductance 1e12
    variable break_capacitance 1.0

    # AC sweep and the slow input ramp of the closed loop
    variable ac_sweep  {dec 20 0.01 10e9}
    variable ramp      {0.02 0.6 0.005}
}

# The cell with its inverting input taken out to a port, so that a bench
# can break the loop there; everything else is the design point's
proc ::pemring::amp::open_cell {cell} {
    set devices [lmap device [dict get $cell devices] {
        if {[dict get $device name] eq "input_fb"} {
            dict set device nodes [lreplace [dict get $device nodes] 1 1 inverting]
        }
        set device
    }]
    dict set cell cell [dict get $cell cell]_open
    dict set cell devices $devices
    dict set cell ports [concat [dict get $cell ports] {inverting fb}]
    return $cell
}

# Two copies of the buffer, each driving the varactor bank of the ring's
# cells: one with its loop broken at the inverting input for the gain and
# the loop gain, one closed for the supply rejection and the input ramp
proc ::pemring::amp::bench_deck {cell corner ring} {
    variable levels
    variable gain
    variable break_inductance
    variable break_capacitance
    variable ac_sweep
    variable ramp
    variable wiring
    variable choices
    set name [dict get $cell cell]
    set entry [::pemring::kit::corner $corner]
    set supplies [::pemring::size::supplies $corner [dict get $ring vcc]]
    set cells [dict get $ring cells]
    set vin [expr {0.6 / $gain}]

    set lines [::pemring::bench::deck_head "$name open loop, supply rejection and input ramp, $corner corner" \
        "pemring compare gbw" $corner $supplies rtwo_cell.spice "" vbias]
    lappend lines ".include $name.spice"
    lappend lines ".include ${name}_open.spice"
    lappend lines "Xmirror  vbias    vbias 0 0 sg13_lv_nmos [::pemring::size::reference_words]"
    lappend lines ""
    foreach {copy output} {open out_open closed out_closed} {
        lappend lines "* $copy loop: $cells cells on one ring node, wiring [format %g $wiring] F"
        for {set k 0} {$k < $cells} {incr k} {
            lappend lines [format "Xcell_%s%d ring_%s ring_%s ring_%s ring_%s vcc vccbuf 0 %s vbias vref y%s%d z%s%d rtwo_cell" \
                $copy $k $copy $copy $copy $copy $output $copy $k $copy $k]
        }
        lappend lines [format "Cwire_%s %s 0 %g" $copy $output $wiring]
        lappend lines [format "Ibias_%s ibias_%s 0 %g" $copy $copy [dict get $choices ibias]]
        lappend lines ""
    }
    lappend lines "* open loop: the loop closes at DC through the inductor only"
    lappend lines [format "Vbuf_open  vbuf_open  0 %s" [dict get $entry vbuf]]
    lappend lines [format "Vin_open   in_open    0 dc %g ac 1" $vin]
    lappend lines "Lbreak fb_open inverting_open $break_inductance"
    lappend lines "Cbreak inverting_open 0 $break_capacitance"
    lappend lines "Xopen in_open out_open vbuf_open 0 ibias_open inverting_open fb_open ${name}_open"
    lappend lines ""
    lappend lines "* closed loop: AC on the supply"
    lappend lines [format "Vbuf_closed vbuf_closed 0 dc %s ac 1" [dict get $entry vbuf]]
    lappend lines [format "Vin_closed  in_closed   0 %g" $vin]
    lappend lines "Xclosed in_closed out_closed vbuf_closed 0 ibias_closed $name"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    set index 0
    foreach level $levels {
        set input [expr {$level / $gain}]
        lappend lines "alter vin_open dc = $input"
        lappend lines "alter vin_closed dc = $input"
        lappend lines "ac $ac_sweep"
        lappend lines "let gain_db = db(v(out_open))"
        lappend lines "let loop_db = db(v(fb_open))"
        lappend lines "let loop_deg = cph(v(fb_open)) * 180 / pi"
        lappend lines "let supply_db = db(v(out_closed))"
        lappend lines "wrdata ac$index.txt gain_db loop_db loop_deg supply_db"
        lappend lines "destroy ac1"
        incr index
    }
    lassign $ramp start stop step
    lappend lines "dc vin_closed $start $stop $step"
    lappend lines "let input = v(in_closed)"
    lappend lines "let output = v(out_closed)"
    lappend lines "wrdata ramp.txt input output"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Runs the bench on the committed design point and writes the simulated
# figures as rows corner,figure,value
proc ::pemring::amp::simulate {topology corner} {
    variable levels
    variable accuracy
    variable build
    set source designs/tune_buffer_$topology.json
    if {![file readable $source]} {
        error "design point $source is missing; run pemring size amp -topology $topology -load varactor first" {} {PEMRING USAGE}
    }
    set cell [::pemring::design::read $source]
    set accuracy [accuracy [limits signoff/tune_buffer.limits.toml]]
    set ring [::pemring::bench::rtwo_design designs/rtwo.json]
    set folder [file join $build bench $topology $corner]
    file delete -force $folder
    ::pemring::netlist::write $cell $source [file join $folder [dict get $cell cell].spice]
    ::pemring::netlist::write [open_cell $cell] $source [file join $folder [dict get $cell cell]_open.spice]
    ::pemring::netlist::write [::pemring::design::read designs/rtwo_cell.json] designs/rtwo_cell.json \
        [file join $folder rtwo_cell.spice]
    ::pemring::ngspice::run $folder bench.spice [bench_deck $cell $corner $ring]

    set rows {}
    foreach level $levels index [::pemring::ring::range [llength $levels]] {
        set data [::pemring::ngspice::table [file join $folder ac$index.txt] {frequency gain_db loop_db loop_deg supply_db}]
        set open [open_loop $data]
        lappend rows [list $corner dc_gain_db_$level [dict get $open dc_gain_db]]
        lappend rows [list $corner gbw_mhz_$level [expr {[dict get $open gbw_hz] / 1e6}]]
        lappend rows [list $corner ugf_mhz_$level [expr {[dict get $open ugf_hz] / 1e6}]]
        lappend rows [list $corner pm_deg_$level [dict get $open phase_margin_deg]]
        lappend rows [list $corner psrr_1mhz_db_$level [rejection $data 1e6]]
    }
    set data [::pemring::ngspice::table [file join $folder ramp.txt] {v-sweep input output}]
    lassign [swing $data $accuracy] low low_end high high_end
    lappend rows [list $corner out_low_v $low] [list $corner out_high_v $high]
    set target [file join $folder results.csv]
    ::pemring::bench::write_csv $target "corner,figure,value" $rows
    return $target
}

# ---------------------------------------------------------------- measurements

# Log-frequency interpolation of the first fall of a column through a
# level; returns the frequency, or "" where it never falls through
proc ::pemring::amp::falling {frequencies values level} {
    set previous ""
    foreach f $frequencies v $values {
        if {$previous ne "" && $v <= $level && [lindex $previous 1] > $level} {
            lassign $previous f0 v0
            set t [expr {($v0 - $level) / double($v0 - $v)}]
            return [expr {exp(log($f0) + $t * (log($f) - log($f0)))}]
        }
        set previous [list $f $v]
    }
    return ""
}

proc ::pemring::amp::at_frequency {frequencies values frequency} {
    set previous ""
    foreach f $frequencies v $values {
        if {$previous ne "" && $f >= $frequency && [lindex $previous 0] <= $frequency} {
            lassign $previous f0 v0
            set t [expr {(log($frequency) - log($f0)) / double(log($f) - log($f0))}]
            return [expr {$v0 + $t * ($v - $v0)}]
        }
        set previous [list $f $v]
    }
    error "no point brackets [format %g $frequency] Hz" {} {PEMRING MEASURE}
}

# Open-loop figures from an AC table with frequency, gain_db (output over
# input), loop_db and loop_deg (the loop gain at the broken input): DC
# gain at the first point, GBW as that gain times the -3 dB frequency,
# the loop's unity-gain frequency and its phase margin
proc ::pemring::amp::open_loop {data} {
    foreach name {frequency gain_db loop_db loop_deg} {
        if {![dict exists $data $name]} {
            error "the AC table has no column $name" {} {PEMRING MEASURE}
        }
    }
    set frequencies [dict get $data frequency]
    set gain [dict get $data gain_db]
    set first [lindex $gain 0]
    if {!($first > 3.0)} {
        error "the DC gain of [format %.3g $first] dB is too small to read a bandwidth" {} {PEMRING MEASURE}
    }
    set corner [falling $frequencies $gain [expr {$first - 3.0}]]
    if {$corner eq ""} {
        error "the gain never falls 3 dB below its DC value" {} {PEMRING MEASURE}
    }
    set loop [dict get $data loop_db]
    if {!([lindex $loop 0] > 0)} {
        error "the loop gain starts under 1" {} {PEMRING MEASURE}
    }
    set ugf [falling $frequencies $loop 0.0]
    if {$ugf eq ""} {
        error "the loop gain never falls to 1" {} {PEMRING MEASURE}
    }
    set phase [at_frequency $frequencies [dict get $data loop_deg] $ugf]
    return [dict create dc_gain_db $first f3db_hz $corner gbw_hz [expr {pow(10.0, $first / 20.0) * $corner}] \
        ugf_hz $ugf phase_margin_deg [expr {180.0 + $phase}]]
}

# Supply rejection at one frequency from the closed loop's supply_db
proc ::pemring::amp::rejection {data frequency} {
    foreach name {frequency supply_db} {
        if {![dict exists $data $name]} {
            error "the AC table has no column $name" {} {PEMRING MEASURE}
        }
    }
    return [expr {-[at_frequency [dict get $data frequency] [dict get $data supply_db] $frequency]}]
}

# Output range from a slow input ramp of the closed loop: from the point
# nearest 0.6 V outward while the output stays within the accuracy of
# its target, gain times input; the edge is placed by linear interpolation
# of the error, and a ramp that ends first gives its end with "ramp"
proc ::pemring::amp::swing {data accuracy} {
    variable gain
    set inputs [dict get $data input]
    set outputs [dict get $data output]
    if {[llength $inputs] < 3} {
        error "the ramp holds fewer than three points" {} {PEMRING MEASURE}
    }
    set errors [lmap vin $inputs vout $outputs {
        if {!($vin > 0)} {
            error "the ramp has an input of $vin V; it must stay above 0" {} {PEMRING MEASURE}
        }
        expr {abs($vout - $gain * $vin) / ($gain * $vin)}
    }]
    set start 0
    set nearest ""
    foreach vout $outputs index [::pemring::ring::range [llength $outputs]] {
        if {$nearest eq "" || abs($vout - 0.6) < $nearest} {
            set nearest [expr {abs($vout - 0.6)}]
            set start $index
        }
    }
    if {[lindex $errors $start] > $accuracy} {
        error [format "the output misses its target by %.2f %% near 0.6 V" [expr {100 * [lindex $errors $start]}]] {} {PEMRING MEASURE}
    }
    set range {}
    foreach step {-1 1} {
        set i $start
        set end ramp
        while 1 {
            set next [expr {$i + $step}]
            if {$next < 0 || $next >= [llength $outputs]} {
                set edge [lindex $outputs $i]
                break
            }
            if {[lindex $errors $next] > $accuracy} {
                set e0 [lindex $errors $i]
                set e1 [lindex $errors $next]
                set t [expr {($accuracy - $e0) / double($e1 - $e0)}]
                set v0 [expr {$gain * [lindex $inputs $i]}]
                set v1 [expr {$gain * [lindex $inputs $next]}]
                set edge [expr {$v0 + $t * ($v1 - $v0)}]
                set end error
                break
            }
            set i $next
        }
        lappend range $edge $end
    }
    return $range
}
