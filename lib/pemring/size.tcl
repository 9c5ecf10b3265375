# ------------------------------------------------------------------------
# size.tcl        RTWO sizing from the design equations
# ------------------------------------------------------------------------

package require json::write

namespace eval ::pemring::size {
    variable build      build/rtwo

    # Line geometry: TopMetal2 conductors over the Metal1 plane
    variable width        10e-6
    variable spacing      40e-6
    variable loss_tangent 1e-3
    variable sections     8

    # Cross-over structures per segment (both quarter points and the middle)
    variable structures   3

    # Base stubs of the direction circuit: one segment of Metal5 from the
    # landing to the cell, as a ladder, and the base resistor at the cell
    variable stub_layer    Metal5
    variable stub_width    2e-6
    variable stub_sections 8
    variable landing_offset 1

    # Bias and tuning; vref stays at 0.85 V so that the varactor gate keeps
    # under 1.32 V while the ring overshoots during start-up
    variable vtune        {min 0.2 mid 0.6 max 1.0}
    variable vref         0.85
    variable ibias        300e-6
    variable reference    {w 20e-6 l 0.3e-6 ng 2}

    # The plan asks 10 % at ss from the pre-layout tune bench; the small-
    # signal prediction ran 0.8 points over that bench, so the varactor is
    # sized for 11.5 % predicted
    variable tuning_goal  11.5

    # Offset of the phase-noise estimate
    variable noise_offset 1e6

    # Varactor per side: fingers of 10 um at L = 0.13 um
    variable finger_width 10e-6
    variable fingers      {8 10 12 14 16 18 20 22 24}

    # Gain cell sizes that the tail, follower and varactor probes set; the
    # varactor's finger count is filled in by the sizing
    variable cell_ports {a b base_a base_b vcc vccbuf vss vtune vbias vref ya yb}
    variable cell_devices {
        pair_a           npn13G2      {a pair_base_a emitter vss}        {Nx 2}
        pair_b           npn13G2      {b pair_base_b emitter vss}        {Nx 2}
        base_resistor_a  rppd         {base_a pair_base_a vss}           {w 1e-6 l 1.3e-6 b 0}
        base_resistor_b  rppd         {base_b pair_base_b vss}           {w 1e-6 l 1.3e-6 b 0}
        tail             sg13_lv_nmos {emitter vbias vss vss}            {w 200e-6 l 0.3e-6 ng 20}
        feed_a           rppd         {vcc a vss}                        {w 4e-6 l 2.8e-6 b 0}
        feed_b           rppd         {vcc b vss}                        {w 4e-6 l 2.8e-6 b 0}
        coupling_a       cap_cmim     {a gate_a}                         {w 25e-6 l 25e-6}
        coupling_b       cap_cmim     {b gate_b}                         {w 25e-6 l 25e-6}
        varactor_a       sg13_lv_nmos {vtune gate_a vtune vss}           varactor
        varactor_b       sg13_lv_nmos {vtune gate_b vtune vss}           varactor
        bias_a           rppd         {vref gate_a vss}                  {w 0.5e-6 l 1.5e-6 b 0}
        bias_b           rppd         {vref gate_b vss}                  {w 0.5e-6 l 1.5e-6 b 0}
        tap_coupling_a   cap_cmim     {a follower_base_a}                {w 4e-6 l 4e-6}
        tap_shunt_a      cap_cmim     {vss follower_base_a}              {w 4.5e-6 l 4.5e-6}
        follower_bias_a  rppd         {vccbuf follower_base_a vss}       {w 0.5e-6 l 3e-6 b 0}
        tap_coupling_b   cap_cmim     {b follower_base_b}                {w 4e-6 l 4e-6}
        tap_shunt_b      cap_cmim     {vss follower_base_b}              {w 4.5e-6 l 4.5e-6}
        follower_bias_b  rppd         {vccbuf follower_base_b vss}       {w 0.5e-6 l 3e-6 b 0}
        follower_a       npn13G2      {vccbuf follower_base_a ya vss}    {Nx 4}
        follower_b       npn13G2      {vccbuf follower_base_b yb vss}    {Nx 4}
        sink_a           sg13_lv_nmos {ya sink_gate_a vss vss}           {w 80e-6 l 0.13e-6 ng 8}
        sink_b           sg13_lv_nmos {yb sink_gate_b vss vss}           {w 80e-6 l 0.13e-6 ng 8}
        sink_reference_a sg13_lv_nmos {sink_gate_a sink_gate_a vss vss}  {w 10e-6 l 0.13e-6 ng 1}
        sink_feed_a      rppd         {vccbuf sink_gate_a vss}           {w 0.5e-6 l 4.5e-6 b 0}
        sink_reference_b sg13_lv_nmos {sink_gate_b sink_gate_b vss vss}  {w 10e-6 l 0.13e-6 ng 1}
        sink_feed_b      rppd         {vccbuf sink_gate_b vss}           {w 0.5e-6 l 4.5e-6 b 0}
    }
}

# ---------------------------------------------------------------- inputs

proc ::pemring::size::check_rtwo {options} {
    set f0     [dict get $options f0]
    set cells  [dict get $options cells]
    set phases [dict get $options phases]
    set vcc    [dict get $options vcc]

    if {![string is double -strict $f0] || !($f0 >= 1e9 && $f0 <= 100e9)} {
        error "-f0 $f0 is outside 1 GHz to 100 GHz (give it in Hz, as 17.5e9)" {} {PEMRING USAGE}
    }
    if {![string is integer -strict $cells] || $cells < 2} {
        error "-cells $cells: a ring needs at least 2 gain cells" {} {PEMRING USAGE}
    }
    if {![string is integer -strict $phases] || $phases != 2 * $cells} {
        error "-phases $phases: each gain cell gives two taps, so -phases must be [expr {2 * $cells}]" {} {PEMRING USAGE}
    }
    if {![string is double -strict $vcc] || !($vcc >= 1.0 && $vcc <= 2.0)} {
        error "-vcc $vcc is outside 1.0 V to 2.0 V" {} {PEMRING USAGE}
    }
}

# Supplies of a corner for a VCC given at typ; vbuf and the corner's
# spread of VCC stay the kit table's
proc ::pemring::size::supplies {corner vcc} {
    set entry [::pemring::kit::corner $corner]
    set typical [::pemring::kit::corner typ]
    set scale [expr {[dict get $entry vcc] / [dict get $typical vcc]}]
    return [dict create vcc [format %.4g [expr {$vcc * $scale}]] vbuf [dict get $entry vbuf] \
        temp [dict get $entry temp]]
}

# ---------------------------------------------------------------- gain cell

proc ::pemring::size::cell_design {fingers generator} {
    variable cell_ports
    variable cell_devices
    variable finger_width

    set devices {}
    foreach {name model nodes params} $cell_devices {
        if {$params eq "varactor"} {
            set params [dict create w [expr {$fingers * $finger_width}] l 0.13e-6 ng $fingers]
        }
        lappend devices [dict create name $name model $model nodes $nodes params $params]
    }
    return [dict create cell rtwo_cell status $generator corner typ ports $cell_ports devices $devices]
}

proc ::pemring::size::json_value {value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        return [format %.6g $value]
    }
    if {[string is integer -strict $value]} {
        return $value
    }
    return [json::write string $value]
}

# Lengths in micrometres as 200e-6, whole numbers as they are
proc ::pemring::size::micro_value {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    return "[format %.6g [expr {$value * 1e6}]]e-6"
}

# One device per line, in the layout of the committed design points
proc ::pemring::size::cell_json {design} {
    set rows {}
    set widths {0 0 0}
    foreach device [dict get $design devices] {
        set name   "\"[dict get $device name]\","
        set model  "\"[dict get $device model]\","
        set nodes  "\[[join [lmap node [dict get $device nodes] {string cat \" $node \"}] {, }]\],"
        set params [join [lmap {key value} [dict get $device params] {string cat \" $key "\": " [micro_value $value]}] {, }]
        set row [list $name $model $nodes "{$params}"]
        lappend rows $row
        foreach i {0 1 2} {
            lset widths $i [expr {max([lindex $widths $i], [string length [lindex $row $i]])}]
        }
    }
    set lines {}
    lappend lines "\{"
    lappend lines "  \"cell\": \"[dict get $design cell]\","
    lappend lines "  \"status\": [json::write string [dict get $design status]],"
    lappend lines "  \"corner\": \"[dict get $design corner]\","
    lappend lines "  \"ports\": \[[join [lmap port [dict get $design ports] {string cat \" $port \"}] {, }]\],"
    lappend lines "  \"devices\": \["
    set count [llength $rows]
    set index 0
    foreach row $rows {
        incr index
        lassign $row name model nodes params
        set line [format "    {\"name\": %-*s \"model\": %-*s \"nodes\": %-*s \"params\": %s}" \
            [lindex $widths 0] $name [lindex $widths 1] $model [lindex $widths 2] $nodes $params]
        if {$index < $count} {
            append line ,
        }
        lappend lines $line
    }
    lappend lines "  \]"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- cell probe

# Operating point and the node admittance of one cell at f0: antiphase AC
# currents into a and b, Y = I / V(a), Cn = Im(Y) / (2 pi f0), at each
# tuning voltage; the followers carry the bank load of the follower bench
proc ::pemring::size::probe_deck {corner supplies netlist f0} {
    variable vtune

    set lines [::pemring::bench::deck_head "rtwo_cell node capacitance and operating point, $corner corner" \
        "pemring size rtwo" $corner $supplies $netlist [dict get $vtune mid] vbias]
    lappend lines "Xmirror  vbias    vbias 0 0 sg13_lv_nmos [reference_words]"
    lappend lines ""
    lappend lines "* the varactor gate's bias resistor alone, for its resistance"
    lappend lines "Vbias_r  bias_r   0    0.1"
    lappend lines "Xbias_r  bias_r   0    0 rppd [bias_words]"
    lappend lines ""
    lappend lines {*}[::pemring::bench::bank_lines {ya yb}]
    lappend lines ""
    lappend lines "* antiphase probe currents"
    lappend lines "Ia       0        a    dc 0 ac 1 0"
    lappend lines "Ib       0        b    dc 0 ac 1 180"
    lappend lines ""
    # The bases see the forward wave at their landings: base_a at b advanced
    # by one tap step, base_b at a delayed by it. Ideal sources of this bench
    # build the two phases from a and b and a quadrature node q = -j v(a), and
    # return the base currents to ground, not to a or b.
    set step [expr {acos(-1) / 4.0}]
    set in_phase [expr {(1.0 - cos($step)) / 2.0}]
    set quadrature [expr {sin($step)}]
    lappend lines "* forward-wave drive of the base ports"
    lappend lines [format "Gq       0        q    a b %.6g" [expr {acos(-1) * $f0 * 1e-12}]]
    lappend lines "Cq       q        0    1p"
    lappend lines "Rq       q        0    1g"
    lappend lines "Ebc      bc       0    b 0 1"
    lappend lines [format "Ea1      na1      bc   a b %.6f" $in_phase]
    lappend lines [format "Ea2      base_a   na1  q 0 %.6f" $quadrature]
    lappend lines "Eac      ac       0    a 0 1"
    lappend lines [format "Eb1      nb1      ac   a b %.6f" [expr {-$in_phase}]]
    lappend lines [format "Eb2      base_b   nb1  q 0 %.6f" [expr {-$quadrature}]]
    lappend lines ""
    lappend lines "Xcell a b base_a base_b vcc vccbuf 0 vtune vbias vref ya yb rtwo_cell"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    foreach {name expression} {
        ring_dc      v(a)
        emitter      v(xcell.emitter)
        gate         v(xcell.gate_a)
        vbe          @q.xcell.xpair_a.qnpn13g2[vbe]
        ic_pair      @q.xcell.xpair_a.qnpn13g2[ic]
        gx_pair      @q.xcell.xpair_a.qnpn13g2[gx]
        tail_vds     @n.xcell.xtail.nsg13_lv_nmos[vds]
        tail_vdsat   @n.xcell.xtail.nsg13_lv_nmos[vdss]
        tail_current @n.xcell.xtail.nsg13_lv_nmos[ids]
        feed_current i(vcc)
        bias_resistance 0.1/abs(i(vbias_r))
    } {
        lappend lines "let $name = $expression"
        lappend lines "echo $name = \$&$name"
    }
    foreach key {min mid max} {
        lappend lines "alter vtune dc = [dict get $vtune $key]"
        lappend lines "ac lin 1 $f0 $f0"
        lappend lines "let admittance = 1 / v(a)"
        lappend lines "let cn_$key = imag(admittance) / (2 * pi * $f0)"
        lappend lines "let g_$key = real(admittance)"
        lappend lines "let base = -i(ea2) / v(base_a)"
        lappend lines "let cb_$key = imag(base) / (2 * pi * $f0)"
        lappend lines "let gb_$key = real(base)"
        lappend lines "echo cb_$key = \$&cb_$key"
        lappend lines "echo gb_$key = \$&gb_$key"
        lappend lines "echo cn_$key = \$&cn_$key"
        lappend lines "echo g_$key = \$&g_$key"
        lappend lines "destroy ac1"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc ::pemring::size::base_resistor {} {
    variable cell_devices
    foreach {name model nodes params} $cell_devices {
        if {$name eq "base_resistor_a"} {
            return "$model [::pemring::netlist::parameters $model $params]"
        }
    }
    error "the cell has no base resistor" {} {PEMRING USAGE}
}

proc ::pemring::size::bias_words {} {
    variable cell_devices
    foreach {name model nodes params} $cell_devices {
        if {$name eq "bias_a"} {
            return [::pemring::netlist::parameters $model $params]
        }
    }
    error "the cell has no varactor bias resistor" {} {PEMRING USAGE}
}

proc ::pemring::size::reference_words {} {
    variable reference
    return [::pemring::netlist::parameters sg13_lv_nmos $reference]
}

namespace eval ::pemring::size {
    variable probe_names {
        ring_dc emitter gate vbe ic_pair gx_pair tail_vds tail_vdsat tail_current feed_current bias_resistance
        cn_min g_min cn_mid g_mid cn_max g_max cb_min gb_min cb_mid gb_mid cb_max gb_max
    }
}

# Runs the probe for every finger count at every corner; returns a dict
# fingers -> corner -> figures
proc ::pemring::size::probe {fingers_list vcc f0 generator} {
    variable build
    variable probe_names

    set jobs {}
    set keys {}
    foreach fingers $fingers_list {
        set design [cell_design $fingers $generator]
        foreach corner {typ ff ss} {
            set folder [file join $build probe ng$fingers $corner]
            file delete -force $folder
            set netlist [file join $folder rtwo_cell.spice]
            ::pemring::netlist::write $design "pemring size rtwo" $netlist
            set supplies [supplies $corner $vcc]
            lappend jobs [list $folder probe.spice [probe_deck $corner $supplies rtwo_cell.spice $f0]]
            lappend keys [list $fingers $corner]
        }
    }
    set logs [::pemring::ngspice::run_many $jobs]
    set result [dict create]
    foreach key $keys log $logs {
        lassign $key fingers corner
        set figures [::pemring::ngspice::values $log $probe_names "cell probe ng$fingers at $corner"]

        # each tap carries its own collector side and, through a stub, the
        # base of the next cell downstream
        foreach key {min mid max} {
            dict set figures cn_collector_$key [dict get $figures cn_$key]
            dict set figures cn_$key [expr {[dict get $figures cn_$key] + [dict get $figures cb_$key]}]
        }
        dict set result $fingers $corner $figures
    }
    return $result
}

# ---------------------------------------------------------------- ring

# Cross-over load per segment on each conductor: each structure couples
# the two antiphase conductors, so each sees twice its capacitance
proc ::pemring::size::crossover_load {stack} {
    variable width
    variable structures
    set single [::pemring::rtwo::crossover_capacitance $width [dict get $stack h_under] [dict get $stack er_under]]
    return [list $single [expr {2.0 * $structures * $single}]]
}

# The base stub runs one segment, so its capacitance adds to C' of the
# line in the round trip
proc ::pemring::size::ring_figures {line stub cn_cell crossover cells length} {
    set cn [expr {$cn_cell + $crossover}]
    set capacitance [expr {[dict get $line c_odd] + [dict get $stub c]}]
    return [::pemring::rtwo::frequency [dict get $line l_odd] $capacitance $length $cn $cells]
}

# Predictions of one finger count: segment length from f0 at typ
# mid-tune, then the frequencies of every corner at the three tunings
proc ::pemring::size::predict {line stub probe crossover cells f0} {
    set cn_typ [expr {[dict get $probe typ cn_mid] + $crossover}]

    # The base lands one tap step upstream, so far below the f0 that the
    # base resistor's lag was chosen for, the pair's current leads the node
    # voltage and the cell reads as a negative capacitance
    if {$cn_typ <= 0} {
        error [format "at f0 %.4g GHz the cell with its base offset of one tap step reads Cn = %.4g fF at typ, not a capacitance; the direction circuit (base resistor and stub) is drawn for f0 near 17.5 GHz" \
            [expr {$f0 / 1e9}] [expr {$cn_typ * 1e15}]] {} {PEMRING USAGE}
    }
    set capacitance [expr {[dict get $line c_odd] + [dict get $stub c]}]
    set length [::pemring::rtwo::segment_length [dict get $line l_odd] $capacitance $cn_typ $cells $f0]
    set result [dict create length $length]
    foreach corner {typ ff ss} {
        foreach key {min mid max} {
            dict set result $corner f_$key [ring_figures $line $stub [dict get $probe $corner cn_$key] $crossover $cells $length]
        }
        set span [::pemring::rtwo::tuning_range [dict get $result $corner f_min] [dict get $result $corner f_max]]
        dict set result $corner range $span
    }
    return $result
}

# ---------------------------------------------------------------- sizing

proc ::pemring::size::generator_line {options} {
    return "written by pemring size rtwo -f0 [dict get $options f0] -cells [dict get $options cells] -phases [dict get $options phases] -vcc [dict get $options vcc]; rebuild it, do not edit"
}

proc ::pemring::size::rtwo {options} {
    variable build
    variable width
    variable spacing
    variable loss_tangent
    variable fingers
    variable tuning_goal
    variable noise_offset
    variable sections
    variable structures
    variable stub_layer
    variable stub_width
    variable stub_sections
    variable landing_offset

    check_rtwo $options
    set kit   [::pemring::kit::root [dict get $options kit]]
    set f0    [dict get $options f0]
    set cells [dict get $options cells]
    set vcc   [dict get $options vcc]
    set generator [generator_line $options]

    # line model
    set itf_path [dict get $options itf]
    if {$itf_path eq ""} {
        set itf_path [::pemring::line::itf_path [dict get $options kit]]
    }
    set itf   [::pemring::line::itf_read $itf_path]
    set stack [::pemring::line::stack $itf]
    set line  [::pemring::line::model $stack $width $spacing $f0 $loss_tangent]
    lassign [crossover_load $stack] crossover_single crossover
    set stub_stack [::pemring::line::stack $itf $stub_layer]
    set stub [::pemring::line::model $stub_stack $stub_width $spacing $f0 $loss_tangent]

    # cell probes at every corner for each varactor size
    set probes [probe $fingers $vcc $f0 $generator]

    # headroom at ss decides whether VCC is usable at all
    set ss [dict get $probes [lindex $fingers 0] ss]
    set margin [expr {[dict get $ss tail_vds] - [dict get $ss tail_vdsat]}]
    if {$margin < 0} {
        error [format "-vcc %s leaves the tails out of saturation at ss: VDS %.3f V against VDSAT %.3f V" \
            $vcc [dict get $ss tail_vds] [dict get $ss tail_vdsat]] {} {PEMRING USAGE}
    }

    # smallest varactor with the tuning goal at ss
    set chosen ""
    set attempts {}
    foreach count $fingers {
        set prediction [predict $line $stub [dict get $probes $count] $crossover $cells $f0]
        lappend attempts [list $count [dict get $prediction ss range]]
        if {[dict get $prediction ss range] >= $tuning_goal} {
            set chosen $count
            break
        }
    }
    # where no size reaches the goal the widest range is kept and the miss
    # is printed
    set shortfall ""
    if {$chosen eq ""} {
        set chosen [lindex [lsort -real -decreasing -index 1 $attempts] 0 0]
        set prediction [predict $line $stub [dict get $probes $chosen] $crossover $cells $f0]
        set shortfall [format "no varactor of %s fingers reaches %.1f %% tuning at ss; %d fingers give the widest, %.2f %%" \
            [join $fingers /] $tuning_goal $chosen [dict get $prediction ss range]]
    }
    set probe [dict get $probes $chosen]
    set length [dict get $prediction length]

    # phase noise at typ
    set typ [dict get $probe typ]
    set kelvin [expr {[dict get [::pemring::kit::corner typ] temp] + 273.15}]
    set nh [::pemring::rtwo::harmonics $cells]
    set tail [dict get $typ tail_current]
    set base_resistance [expr {1.0 / [dict get $typ gx_pair]}]
    set feed [expr {([dict get [supplies typ $vcc] vcc] - [dict get $typ ring_dc]) / ($tail / 2.0)}]
    # the varactor gate's bias resistor loads the node almost directly,
    # because the coupling capacitor's reactance is small beside it
    set node [expr {[::pemring::rtwo::node_conductance [dict get $line r] [dict get $line g] \
        [dict get $line z0_odd] $length $feed] + [dict get $typ gb_mid] + 1.0 / [dict get $typ bias_resistance]}]
    set capacitance [expr {([dict get $line c_odd] + [dict get $stub c]) * $length + [dict get $typ cn_mid] + $crossover}]
    set quality [expr {2.0 * acos(-1) * $f0 * $capacitance / $node}]
    set amplitude [::pemring::rtwo::amplitude $tail $node]
    set resistance [expr {2.0 / ($cells * $node)}]
    set factor [::pemring::rtwo::noise_factor $base_resistance $tail $nh $kelvin]
    set noise [::pemring::rtwo::leeson $factor $kelvin $resistance $amplitude $f0 $quality $noise_offset]

    set design [dict create \
        f0 $f0 cells $cells phases [dict get $options phases] vcc $vcc \
        width $width spacing $spacing length $length sections $sections structures $structures \
        loss_tangent $loss_tangent fingers $chosen attempts $attempts \
        stack $stack line $line crossover_single $crossover_single crossover $crossover \
        probe $probe prediction $prediction harmonics $nh \
        stub $stub stub_layer $stub_layer stub_width $stub_width stub_sections $stub_sections \
        landing_offset $landing_offset \
        base_resistor [base_resistor] \
        noise [dict create factor $factor base_resistance $base_resistance feed $feed node $node \
            quality $quality amplitude $amplitude resistance $resistance offset $noise_offset dbc $noise] \
        generator $generator]

    # every output is built in build/ first, so that a failure writes nothing
    set staging [file join $build staging]
    file delete -force $staging
    file mkdir $staging
    set cell [cell_design $chosen $generator]
    write_file [file join $staging rtwo_cell.json] [cell_json $cell]
    ::pemring::design::read [file join $staging rtwo_cell.json]
    ::pemring::netlist::write $cell designs/rtwo_cell.json [file join $staging rtwo_cell.spice]
    write_file [file join $staging rtwo_core.spice] [::pemring::ring::core_text $cell $design]
    write_file [file join $staging rtwo_model.spice] [::pemring::ring::model_text $cell $design]
    write_file [file join $staging rtwo.json] [design_json $design]

    set targets {}
    foreach {name target} {
        rtwo.json        designs/rtwo.json
        rtwo_cell.json   designs/rtwo_cell.json
        rtwo_cell.spice  cells/rtwo_cell.spice
        rtwo_core.spice  cells/rtwo_core.spice
        rtwo_model.spice build/rtwo/rtwo_model.spice
    } {
        file mkdir [file dirname $target]
        file copy -force [file join $staging $name] $target
        lappend targets $target
    }
    report $design
    if {$shortfall ne ""} {
        puts "size rtwo: $shortfall"
    }
    return $targets
}

proc ::pemring::size::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}

# ---------------------------------------------------------------- design point

proc ::pemring::size::json_object {dictionary} {
    set pairs {}
    dict for {key value} $dictionary {
        lappend pairs $key [json_value $value]
    }
    return [json::write object {*}$pairs]
}

proc ::pemring::size::design_json {design} {
    set line  [dict get $design line]
    set probe [dict get $design probe]
    set prediction [dict get $design prediction]

    set corners {}
    foreach corner {typ ff ss} {
        set figures [dict get $probe $corner]
        set predicted [dict get $prediction $corner]
        lappend corners $corner [json_object [dict create \
            f_min_hz [dict get $predicted f_min] f_mid_hz [dict get $predicted f_mid] \
            f_max_hz [dict get $predicted f_max] tuning_range_pct [dict get $predicted range] \
            cn_cell_mid_f [dict get $figures cn_mid] cn_cell_min_f [dict get $figures cn_min] \
            cn_collector_mid_f [dict get $figures cn_collector_mid] cn_base_mid_f [dict get $figures cb_mid] \
            base_conductance_s [dict get $figures gb_mid] \
            cn_cell_max_f [dict get $figures cn_max] ring_dc_v [dict get $figures ring_dc] \
            vbe_v [dict get $figures vbe] tail_vds_v [dict get $figures tail_vds] \
            tail_vdsat_v [dict get $figures tail_vdsat] \
            tail_margin_v [expr {[dict get $figures tail_vds] - [dict get $figures tail_vdsat]}] \
            tail_current_a [dict get $figures tail_current]]]
    }
    set inputs [json_object [dict create f0_hz [dict get $design f0] cells [dict get $design cells] \
        phases [dict get $design phases] vcc_v [dict get $design vcc]]]
    set geometry [json_object [dict create width_m [dict get $design width] spacing_m [dict get $design spacing] \
        segment_m [dict get $design length] loop_m [expr {[dict get $design cells] * [dict get $design length]}] \
        sections_per_segment [dict get $design sections] crossover_structures_per_segment [dict get $design structures] \
        varactor_fingers [dict get $design fingers]]]
    set tried [json::write array {*}[lmap attempt [dict get $design attempts] {
        json::write object fingers [lindex $attempt 0] tuning_range_ss_pct [format %.6g [lindex $attempt 1]]
    }]]
    set model [json_object [dict merge [dict create note "closed-form microstrip model; no field solver is installed" \
        loss_tangent [dict get $design loss_tangent] crossover_f [dict get $design crossover_single] \
        crossover_load_per_segment_f [dict get $design crossover] \
        stub_f [expr {[dict get $design stub c] * [dict get $design length]}]] $line]]
    set stub [json_object [dict create layer [dict get $design stub_layer] width_m [dict get $design stub_width] \
        length_m [dict get $design length] sections [dict get $design stub_sections] \
        l [dict get $design stub l] c [dict get $design stub c] r [dict get $design stub r] r_dc [dict get $design stub r_dc] \
        z0 [dict get $design stub z0] resistor [dict get $design base_resistor] \
        landing_offset_segments [dict get $design landing_offset] \
        landing "each pair's base at the tap one segment upstream on the opposite conductor"]]
    set noise [json_object [dict merge [dict create harmonics [dict get $design harmonics]] [dict get $design noise]]]
    return "[json::write object generator [json::write string [dict get $design generator]] \
        inputs $inputs geometry $geometry varactor_attempts $tried line $model stub $stub \
        stack [json_object [dict get $design stack]] \
        corners [json::write object {*}$corners] phase_noise $noise]\n"
}

# ---------------------------------------------------------------- report

proc ::pemring::size::report {design} {
    set line  [dict get $design line]
    set probe [dict get $design probe]
    set prediction [dict get $design prediction]
    set noise [dict get $design noise]
    set cells [dict get $design cells]
    set phases [dict get $design phases]
    set rows {}

    lappend rows [list "target f0"              [format %.4g [expr {[dict get $design f0] / 1e9}]] GHz input]
    lappend rows [list "gain cells, taps"       "$cells, $phases" "" input]
    lappend rows [list "tap step"               [format %.4g [expr {360.0 / $phases}]] deg "360 / taps"]
    lappend rows [list "VCC at typ"             [dict get $design vcc] V input]

    foreach {label key scale unit} {
        "line Z0 single"       z0        1     ohm
        "line Z0 odd mode"     z0_odd    1     ohm
        "line Z0 even mode"    z0_even   1     ohm
        "L' odd mode"          l_odd     1e6   nH/mm
        "C' odd mode"          c_odd     1e9   pF/mm
        "L' single"            l         1e6   nH/mm
        "C' single"            c         1e9   pF/mm
        "mutual C'"            c_mutual  1e9   pF/mm
        "mutual L'"            l_mutual  1e6   nH/mm
        "R' at f0"             r         1e-3  ohm/mm
        "R' conductor"         r_conductor 1e-3 ohm/mm
        "R' plane return"      r_plane   1e-3  ohm/mm
        "R' at DC"             r_dc      1e-3  ohm/mm
        "G' at f0"             g         1e-3  S/mm
    } {
        lappend rows [list $label [format %.4g [expr {[dict get $line $key] * $scale}]] $unit "line model"]
    }
    lappend rows [list "cross-over, one"        [format %.3g [expr {[dict get $design crossover_single] * 1e15}]] fF "plate over [format %.3g [expr {[dict get $design stack h_under] * 1e6}]] um"]
    lappend rows [list "cross-over load"        [format %.3g [expr {[dict get $design crossover] * 1e15}]] fF "per segment and conductor"]
    set stub [dict get $design stub]
    lappend rows [list "stub L'"                [format %.4g [expr {[dict get $stub l] * 1e6}]] nH/mm "line model, [dict get $design stub_layer] [format %g [expr {[dict get $design stub_width] * 1e6}]] um"]
    lappend rows [list "stub C'"                [format %.4g [expr {[dict get $stub c] * 1e9}]] pF/mm "line model"]
    lappend rows [list "stub R' at f0"          [format %.4g [expr {[dict get $stub r] * 1e-3}]] ohm/mm "line model"]
    lappend rows [list "base stub"              [format %.4g [expr {[dict get $stub c] * [dict get $design length] * 1e15}]] fF "one segment, on each tap"]
    lappend rows [list "varactor fingers"       [dict get $design fingers] "" "11.5 % predicted tuning at ss"]
    foreach corner {typ ff ss} {
        lappend rows [list "Cn cell $corner mid-tune" [format %.4g [expr {[dict get $probe $corner cn_mid] * 1e15}]] fF "ngspice AC at f0"]
    }
    lappend rows [list "segment length"         [format %.4g [expr {[dict get $design length] * 1e3}]] mm "round trip, (2.19)"]
    lappend rows [list "loop length"            [format %.4g [expr {$cells * [dict get $design length] * 1e3}]] mm "$cells segments"]
    foreach corner {typ ff ss} {
        foreach key {min mid max} {
            lappend rows [list "f $key $corner" [format %.4g [expr {[dict get $prediction $corner f_$key] / 1e9}]] GHz "(2.19)"]
        }
        lappend rows [list "tuning range $corner" [format %.3g [dict get $prediction $corner range]] % "span over centre, vtune 0.2 V to 1.0 V"]
    }
    lappend rows [list "harmonics nh"           [dict get $design harmonics] "" "(2.20)"]
    lappend rows [list "base resistance"        [format %.3g [dict get $noise base_resistance]] ohm "1 / gx at typ"]
    lappend rows [list "feed resistance"        [format %.4g [dict get $noise feed]] ohm "drop / half tail at typ"]
    lappend rows [list "gate bias resistance"   [format %.4g [dict get $probe typ bias_resistance]] ohm "ngspice at typ"]
    lappend rows [list "node Rp"                [format %.4g [expr {1.0 / [dict get $noise node]}]] ohm "segment loss, feed, base and gate bias"]
    lappend rows [list "loaded Q"               [format %.3g [dict get $noise quality]] "" "at f0"]
    lappend rows [list "tap amplitude"          [format %.3g [expr {[dict get $noise amplitude] / 2.0}]] V "current limited"]
    lappend rows [list "noise factor F"         [format %.3g [dict get $noise factor]] "" "(3.16), shot term 0.5"]
    lappend rows [list "phase noise at 1 MHz"   [format %.4g [dict get $noise dbc]] dBc/Hz "Leeson, (3.8)"]
    foreach corner {typ ff ss} {
        set figures [dict get $probe $corner]
        set supplies [supplies $corner [dict get $design vcc]]
        lappend rows [list "headroom $corner" \
            [format "VCC %.3f, drop %.3f, ring %.3f, VBE %.3f, tail VDS %.3f, VDSAT %.3f, margin %.3f" \
                [dict get $supplies vcc] [expr {[dict get $supplies vcc] - [dict get $figures ring_dc]}] \
                [dict get $figures ring_dc] [dict get $figures vbe] [dict get $figures tail_vds] \
                [dict get $figures tail_vdsat] [expr {[dict get $figures tail_vds] - [dict get $figures tail_vdsat]}]] \
            V "ngspice operating point"]
    }
    ::pemring::cli::table {quantity value unit source} $rows
    puts "line figures come from a closed-form microstrip model; no field solver is installed"
}
