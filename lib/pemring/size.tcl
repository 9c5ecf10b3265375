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

    # Bias and tuning; vref is 0.81 V so that the varactor gate keeps under
    # 1.32 V while the ring overshoots during start-up, with the larger
    # share of the ring swing that a longer varactor passes at vtune_max
    variable vtune        {min 0.2 mid 0.6 max 1.0}
    variable vref         0.81
    variable ibias        300e-6
    variable reference    {w 20e-6 l 0.3e-6 ng 2}

    # The plan asks 10 % at ss from the pre-layout tune bench; the small-
    # signal prediction ran 0.8 points over that bench, so the varactor is
    # sized for 11.5 % predicted
    variable tuning_goal  11.5

    # Offset of the phase-noise estimate
    variable noise_offset 1e6

    # Varactor per side: fingers of 10 um; the ladder takes each length in
    # turn and, at each, the finger counts upward. 0.13 um is left out: in
    # the post-layout form it reached at most 3.96 % at ss before its
    # segment fell under the floor plan's least (commit 37c84b0).
    variable finger_width 10e-6
    variable varactor_lengths {0.2e-6 0.25e-6 0.3e-6}
    variable fingers      {4 5 6 7 8 10 12 14 16 18 20 22 24}

    # Finger counts probed at a time, so that the ladder stops probing a
    # length soon after its segment falls under the floor plan's least
    variable probe_batch  4

    # Grid of vtune for the swing-averaged Cn: step and reach beyond the
    # tuning range, which must exceed the largest gate swing
    variable grid_step    0.05
    variable grid_reach   0.3

    # Shortest segment that the core's floor plan holds: the cells, rails,
    # the stub channel with its detour clear of the channel's corner, and
    # the centre kept free for phase_select; klayout/rtwo_core.py refuses
    # under 487 um, and this keeps 3 um for the next pass's loads
    variable least_segment 490e-6

    # Gain cell sizes that the tail, follower and varactor probes set; the
    # varactor's length and finger count are filled in by the sizing. Each
    # side of the pair is two unit transistors in parallel, because the
    # kit draws the npn13G2's area spread (10 %) once per instance whatever
    # its Nx, so two units halve the spread's variance between the cells.
    variable cell_ports {a b base_a base_b vcc vccbuf vss vtune vbias vref ya yb}
    variable cell_devices {
        pair_a           npn13G2      {a pair_base_a emitter vss}        {Nx 1}
        pair_outer_a     npn13G2      {a pair_base_a emitter vss}        {Nx 1}
        pair_b           npn13G2      {b pair_base_b emitter vss}        {Nx 1}
        pair_outer_b     npn13G2      {b pair_base_b emitter vss}        {Nx 1}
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

proc ::pemring::size::cell_design {fingers length generator} {
    variable cell_ports
    variable cell_devices
    variable finger_width

    set devices {}
    foreach {name model nodes params} $cell_devices {
        if {$params eq "varactor"} {
            set params [dict create w [expr {$fingers * $finger_width}] l $length ng $fingers]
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
proc ::pemring::size::probe_deck {corner supplies netlist f0 {devices 1}} {
    variable vtune
    variable device_names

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
    # the a side's collector current and base conductance summed over its
    # unit transistors
    set units [lmap unit [pair_units] {string cat "@q.xcell.x$unit.qnpn13g2"}]
    foreach {name expression} [list \
        ring_dc      v(a) \
        emitter      v(xcell.emitter) \
        gate         v(xcell.gate_a) \
        vbe          "[lindex $units 0]\[vbe\]" \
        ic_pair      [join [lmap unit $units {string cat $unit {[ic]}}] " + "] \
        gx_pair      [join [lmap unit $units {string cat $unit {[gx]}}] " + "] \
        tail_vds     {@n.xcell.xtail.nsg13_lv_nmos[vds]} \
        tail_vdsat   {@n.xcell.xtail.nsg13_lv_nmos[vdss]} \
        tail_current {@n.xcell.xtail.nsg13_lv_nmos[ids]} \
        feed_current i(vcc) \
        bias_resistance 0.1/abs(i(vbias_r)) \
    ] {
        # an extracted cell names its devices otherwise
        if {!$devices && $name in $device_names} {
            continue
        }
        lappend lines "let $name = $expression"
        lappend lines "echo $name = \$&$name"
    }
    # the varactor's bias across the ring swing: vtune stepped over a grid,
    # which moves the gate-to-channel voltage as the gate's swing does
    if {$devices} {
        foreach key [grid_keys] level [grid] {
            lappend lines "alter vtune dc = $level"
            lappend lines "ac lin 1 $f0 $f0"
            lappend lines "let cn_$key = (imag(1 / v(a)) - imag(i(ea2) / v(base_a))) / (2 * pi * $f0)"
            lappend lines "let kg_$key = abs(v(xcell.gate_a) / v(a))"
            lappend lines "echo cn_$key = \$&cn_$key"
            lappend lines "echo kg_$key = \$&kg_$key"
            lappend lines "destroy ac1"
        }
    }
    # the bases held at the ring's common mode, for the share of Cn that the
    # pair's transconductance gives through the base drive
    if {$devices} {
        lappend lines "alter vtune dc = [dict get $vtune mid]"
        foreach {source gain} {ea1 0.5 ea2 0 eb1 -0.5 eb2 0} {
            lappend lines "alter $source gain = $gain"
        }
        lappend lines "ac lin 1 $f0 $f0"
        lappend lines "let cn_held = imag(1 / v(a)) / (2 * pi * $f0)"
        lappend lines "echo cn_held = \$&cn_held"
        lappend lines "destroy ac1"
        foreach {source gain} [list ea1 $in_phase ea2 $quadrature eb1 [expr {-$in_phase}] eb2 [expr {-$quadrature}]] {
            lappend lines [format "alter %s gain = %.6f" $source $gain]
        }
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

# The unit transistors of the pair's a side: every npn13G2 with its
# collector on a
proc ::pemring::size::pair_units {} {
    variable cell_devices
    set units {}
    foreach {name model nodes params} $cell_devices {
        if {$model eq "npn13G2" && [lindex $nodes 0] eq "a"} {
            lappend units $name
        }
    }
    if {[llength $units] == 0} {
        error "the cell has no pair transistor on a" {} {PEMRING USAGE}
    }
    return $units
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
    variable device_names {emitter gate vbe ic_pair gx_pair tail_vds tail_vdsat tail_current}
    variable probe_names {
        ring_dc emitter gate vbe ic_pair gx_pair tail_vds tail_vdsat tail_current feed_current bias_resistance
        cn_min g_min cn_mid g_mid cn_max g_max cb_min gb_min cb_mid gb_mid cb_max gb_max
    }
}

# Wiring loads that the post-layout cell carries inside: each varactor
# gate's fixed capacitance, to vss
proc ::pemring::size::cell_loads {loads} {
    if {$loads eq ""} {
        return {}
    }
    set gate [dict get $loads gate_f]
    return [list [list wire_gate_a gate_a vss $gate] [list wire_gate_b gate_b vss $gate]]
}

# Levels of vtune at which the probe takes Cn, from a swing's reach below
# vtune_min to above vtune_max, and their names
proc ::pemring::size::grid {} {
    variable vtune
    variable grid_reach
    variable grid_step
    set levels {}
    set count [expr {int(round(([dict get $vtune max] - [dict get $vtune min] + 2 * $grid_reach) / $grid_step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend levels [format %.4f [expr {[dict get $vtune min] - $grid_reach + $i * $grid_step}]]
    }
    return $levels
}

proc ::pemring::size::grid_keys {} {
    set keys {}
    for {set i 0} {$i < [llength [grid]]} {incr i} {
        lappend keys g$i
    }
    return $keys
}

# Cn over one period of a gate swing of amplitude swing about level, the
# describing function of a charge that follows the small-signal Cn:
# (2 / pi) times the integral over 0 to pi of Cn(level + swing cos t) sin^2 t
proc ::pemring::size::swing_capacitance {levels values level swing} {
    set steps 64
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {($i + 0.5) * $pi / $steps}]
        set at [expr {$level + $swing * cos($t)}]
        set sum [expr {$sum + [interpolate $levels $values $at] * pow(sin($t), 2)}]
    }
    return [expr {2.0 / $pi * $sum * $pi / $steps}]
}

# Linear interpolation in a rising list of levels; a level outside it fails
proc ::pemring::size::interpolate {levels values at} {
    set last [expr {[llength $levels] - 1}]
    if {$last < 1 || [llength $values] != [llength $levels]} {
        error "the probe's grid holds [llength $levels] levels and [llength $values] values" {} {PEMRING MEASURE}
    }
    if {$at < [lindex $levels 0] - 1e-9 || $at > [lindex $levels end] + 1e-9} {
        error [format "vtune %.4f V lies outside the probe's grid of %s V to %s V" $at [lindex $levels 0] [lindex $levels end]] {} {PEMRING MEASURE}
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$at <= [lindex $levels $i+1] || $i == $last - 1} {
            set low [lindex $levels $i]
            set high [lindex $levels $i+1]
            set share [expr {($at - $low) / ($high - $low)}]
            return [expr {[lindex $values $i] + $share * ([lindex $values $i+1] - [lindex $values $i])}]
        }
    }
}

# Runs the probe for every varactor {fingers length} at every corner, on
# the cell in its post-layout form; returns a dict variant -> corner ->
# figures
proc ::pemring::size::probe {variants vcc f0 generator loads {folder ""}} {
    variable build
    variable probe_names
    if {$folder eq ""} {
        set folder $build
    }

    set jobs {}
    set keys {}
    foreach variant $variants {
        lassign $variant fingers length
        set design [cell_design $fingers $length $generator]
        set name ng${fingers}_l[format %g [expr {$length * 1e9}]]
        foreach corner {typ ff ss} {
            set place [file join $folder probe $name $corner]
            file delete -force $place
            set netlist [file join $place rtwo_cell.spice]
            ::pemring::netlist::write $design "pemring size rtwo" $netlist post_layout [cell_loads $loads]
            set supplies [supplies $corner $vcc]
            lappend jobs [list $place probe.spice [probe_deck $corner $supplies rtwo_cell.spice $f0]]
            lappend keys [list $variant $corner $name]
        }
    }
    set logs [::pemring::ngspice::run_many $jobs]
    set result [dict create]
    set names $probe_names
    foreach key [grid_keys] {
        lappend names cn_$key kg_$key
    }
    lappend names cn_held
    foreach key $keys log $logs {
        lassign $key variant corner name
        set figures [::pemring::ngspice::values $log $names "cell probe $name at $corner"]

        # each tap carries its own collector side and, through a stub, the
        # base of the next cell downstream
        foreach key {min mid max} {
            dict set figures cn_collector_$key [dict get $figures cn_$key]
            dict set figures cn_$key [expr {[dict get $figures cn_$key] + [dict get $figures cb_$key]}]
        }
        dict set result $variant $corner $figures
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

# The line and stub models over the ITF stack at f0, with the cross-over
# plate: a dict of stack, line, stub, crossover_single and crossover
proc ::pemring::size::models {itf_path f0} {
    variable width
    variable spacing
    variable loss_tangent
    variable stub_layer
    variable stub_width
    set itf   [::pemring::line::itf_read $itf_path]
    set stack [::pemring::line::stack $itf]
    lassign [crossover_load $stack] single crossover
    return [dict create stack $stack line [::pemring::line::model $stack $width $spacing $f0 $loss_tangent] \
        stub [::pemring::line::model [::pemring::line::stack $itf $stub_layer] $stub_width $spacing $f0 $loss_tangent] \
        crossover_single $single crossover $crossover]
}

# Capacitance of the ring outside the cell: per unit length of the
# conductor, of the stub (which runs along each segment), and fixed on each
# tap. Without loads the line model gives the first two and the cross-over
# plates the third; with them the drawn conductor (with its under-passes),
# the drawn stub and the tap's wiring.
proc ::pemring::size::ring_loads {line stub crossover loads} {
    if {$loads eq ""} {
        return [dict create line [dict get $line c_odd] stub [dict get $stub c] tap $crossover]
    }
    return [dict create line [dict get $loads conductor_f_per_m] \
        stub [expr {[dict get $loads stub_f_per_m] * [dict get $loads stub_fraction]}] \
        tap [dict get $loads tap_f]]
}

proc ::pemring::size::ring_figures {line outside cn_cell cells length} {
    set cn [expr {$cn_cell + [dict get $outside tap]}]
    set capacitance [expr {[dict get $outside line] + [dict get $outside stub]}]
    return [::pemring::rtwo::frequency [dict get $line l_odd] $capacitance $length $cn $cells]
}

# The tap amplitude of a corner, current-limited into the node's loss:
# the line's over one segment, the feed, the base and the gate bias
proc ::pemring::size::tap_amplitude {line figures supply length} {
    lassign [node_loss $line $figures $supply $length] feed node
    return [expr {[::pemring::rtwo::amplitude [dict get $figures tail_current] $node] / 2.0}]
}

# The feed resistance and the node's conductance at a corner: the line's
# loss over one segment, the feed, the base load and the varactor gate's
# bias resistor, which the coupling capacitor's small reactance puts
# almost directly on the node
proc ::pemring::size::node_loss {line figures supply length} {
    set feed [expr {($supply - [dict get $figures ring_dc]) / ([dict get $figures tail_current] / 2.0)}]
    set node [expr {[::pemring::rtwo::node_conductance [dict get $line r] [dict get $line g] \
        [dict get $line z0_odd] $length $feed] + [dict get $figures gb_mid] + 1.0 / [dict get $figures bias_resistance]}]
    return [list $feed $node]
}

# Cn of one corner at each tuning, averaged over the gate's swing
proc ::pemring::size::swing_cn {figures amplitude} {
    variable vtune
    set levels [grid]
    set cn [lmap key [grid_keys] {dict get $figures cn_$key}]
    set share [lmap key [grid_keys] {dict get $figures kg_$key}]
    set result {}
    foreach key {min mid max} {
        set level [dict get $vtune $key]
        set swing [expr {[interpolate $levels $share $level] * $amplitude}]
        dict set result $key [swing_capacitance $levels $cn $level $swing]
        dict set result swing_$key $swing
    }
    return $result
}

# Large-signal over small-signal transconductance of the pair, whose
# differential input is a sine of amplitude swing: the fundamental of
# tanh(v / 2 VT) against its slope at zero
proc ::pemring::size::pair_share {swing kelvin} {
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    if {!($swing > 0)} {
        return 1.0
    }
    set steps 256
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {($i + 0.5) * 2.0 * $pi / $steps}]
        set sum [expr {$sum + tanh($swing * cos($t) / (2.0 * $thermal)) * cos($t)}]
    }
    set fundamental [expr {$sum * 2.0 / $steps}]
    return [expr {$fundamental / ($swing / (2.0 * $thermal))}]
}

# Predictions of one varactor: segment length from f0 at typ mid-tune,
# then the frequencies of every corner at the three tunings. The small-
# signal Cn gives a first segment, whose line loss sets each corner's
# amplitude; Cn averaged over that swing then gives the segment and the
# frequencies.
proc ::pemring::size::predict {line outside probe cells f0 vcc} {
    set cn_typ [expr {[dict get $probe typ cn_mid] + [dict get $outside tap]}]

    # The base lands one tap step upstream, so far below the f0 that the
    # base resistor's lag was chosen for, the pair's current leads the node
    # voltage and the cell reads as a negative capacitance
    if {$cn_typ <= 0} {
        error [format "at f0 %.4g GHz the cell with its base offset of one tap step reads Cn = %.4g fF at typ, not a capacitance; the direction circuit (base resistor and stub) is drawn for f0 near 17.5 GHz" \
            [expr {$f0 / 1e9}] [expr {$cn_typ * 1e15}]] {} {PEMRING USAGE}
    }
    set capacitance [expr {[dict get $outside line] + [dict get $outside stub]}]
    set first [::pemring::rtwo::segment_length [dict get $line l_odd] $capacitance $cn_typ $cells $f0]

    set large {}
    foreach corner {typ ff ss} {
        set supply [dict get [supplies $corner $vcc] vcc]
        set figures [dict get $probe $corner]
        set amplitude [tap_amplitude $line $figures $supply $first]
        set averaged [swing_cn $figures $amplitude]

        # the bases of a pair sit on antiphase taps one step either way, so
        # their difference swings 2 cos(step) times the tap
        set kelvin [expr {[dict get [::pemring::kit::corner $corner] temp] + 273.15}]
        set share [pair_share [expr {2.0 * cos(acos(-1) / $cells) * $amplitude}] $kelvin]
        set drive [expr {[dict get $figures cn_collector_mid] - [dict get $figures cn_held]}]
        foreach key {min mid max} {
            dict set averaged $key [expr {[dict get $averaged $key] - (1.0 - $share) * $drive}]
        }
        dict set large $corner [dict merge $averaged [dict create amplitude $amplitude pair_share $share pair_drive $drive]]
    }
    set cn_typ [expr {[dict get $large typ mid] + [dict get $outside tap]}]
    set length [::pemring::rtwo::segment_length [dict get $line l_odd] $capacitance $cn_typ $cells $f0]
    set result [dict create length $length small_signal_length $first]
    foreach corner {typ ff ss} {
        foreach key {min mid max} {
            dict set result $corner f_$key [ring_figures $line $outside [dict get $large $corner $key] $cells $length]
            dict set result $corner cn_$key [dict get $large $corner $key]
            dict set result $corner swing_$key [dict get $large $corner swing_$key]
        }
        foreach key {amplitude pair_share pair_drive} {
            dict set result $corner $key [dict get $large $corner $key]
        }
        set span [::pemring::rtwo::tuning_range [dict get $result $corner f_min] [dict get $result $corner f_max]]
        dict set result $corner range $span
    }
    return $result
}

# ---------------------------------------------------------------- ladder

# One step of the ladder for an attempt {fingers length range segment}:
# chosen where the range at ss reaches the goal on a segment that the
# floor plan holds, short where the segment is shorter (more fingers only
# shorten it), next otherwise
proc ::pemring::size::ladder_step {attempt goal least} {
    lassign $attempt fingers length range segment
    foreach value [list $range $segment] {
        if {![string is double -strict $value]} {
            error "ladder attempt '$attempt' holds no number for the range or the segment" {} {PEMRING MEASURE}
        }
    }
    if {$segment < $least} {
        return short
    }
    if {$range >= $goal} {
        return chosen
    }
    return next
}

# The variant {fingers length} of the widest range among the attempts whose
# segment the floor plan holds; the first of equal ranges
proc ::pemring::size::widest {attempts least} {
    set best ""
    foreach attempt $attempts {
        lassign $attempt fingers length range segment
        if {$segment < $least} {
            continue
        }
        if {$best eq "" || $range > [lindex $best 2]} {
            set best $attempt
        }
    }
    if {$best eq ""} {
        error [format "no varactor leaves a segment of at least %.4g mm for the floor plan" [expr {$least * 1e3}]] {} {PEMRING USAGE}
    }
    return [lrange $best 0 1]
}

# ---------------------------------------------------------------- loads

# The loads file of the last extraction, or none; every figure must be a
# positive number
proc ::pemring::size::loads_read {path} {
    if {$path eq "none"} {
        return ""
    }
    set data [::pemring::design::json $path "loads file" "; run pemring extract rtwo, or give -loads none for a first pass"]
    set loads [dict create file $path]
    foreach key {tap_f gate_f conductor_f_per_m stub_f_per_m stub_fraction segment_m} {
        if {![dict exists $data $key]} {
            error "loads file $path has no $key" {} {PEMRING USAGE}
        }
        set value [dict get $data $key]
        if {![string is double -strict $value] || !($value > 0)} {
            error "loads file $path: $key is '$value', not a positive number" {} {PEMRING USAGE}
        }
        dict set loads $key $value
    }
    if {[dict get $loads stub_fraction] > 2} {
        error "loads file $path: stub_fraction [dict get $loads stub_fraction] is not the stub's share of a segment" {} {PEMRING USAGE}
    }
    return $loads
}

# ---------------------------------------------------------------- sizing

proc ::pemring::size::generator_line {options} {
    return "written by pemring size rtwo -f0 [dict get $options f0] -cells [dict get $options cells] -phases [dict get $options phases] -vcc [dict get $options vcc] -loads [dict get $options loads]; rebuild it, do not edit"
}

proc ::pemring::size::rtwo {options} {
    variable build
    variable width
    variable spacing
    variable loss_tangent
    variable fingers
    variable varactor_lengths
    variable probe_batch
    variable least_segment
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
    set models [models $itf_path $f0]
    dict with models {}

    set loads [loads_read [dict get $options loads]]
    set outside [ring_loads $line $stub $crossover $loads]

    # the ladder: at each varactor length in turn, the cell probed at every
    # corner for each finger count, until the smallest varactor with the
    # tuning goal at ss is found
    set chosen ""
    set attempts {}
    set probes [dict create]
    foreach length $varactor_lengths {
        set step next
        for {set first 0} {$first < [llength $fingers] && $step eq "next"} {incr first $probe_batch} {
            set counts [lrange $fingers $first [expr {$first + $probe_batch - 1}]]
            set variants [lmap count $counts {list $count $length}]
            set probes [dict merge $probes [probe $variants $vcc $f0 $generator $loads]]

            # headroom at ss decides whether VCC is usable at all
            if {[llength $attempts] == 0} {
                set ss [dict get $probes [lindex $variants 0] ss]
                set margin [expr {[dict get $ss tail_vds] - [dict get $ss tail_vdsat]}]
                if {$margin < 0} {
                    error [format "-vcc %s leaves the tails out of saturation at ss: VDS %.3f V against VDSAT %.3f V" \
                        $vcc [dict get $ss tail_vds] [dict get $ss tail_vdsat]] {} {PEMRING USAGE}
                }
            }
            foreach variant $variants {
                set prediction [predict $line $outside [dict get $probes $variant] $cells $f0 $vcc]
                set attempt [list {*}$variant [dict get $prediction ss range] [dict get $prediction length]]
                lappend attempts $attempt
                set step [ladder_step $attempt $tuning_goal $least_segment]
                if {$step eq "chosen"} {
                    set chosen $variant
                }
                if {$step ne "next"} {
                    break
                }
            }
        }
        # a longer varactor of as few fingers only shortens the segment, so
        # a length whose fewest fingers leave too short a segment ends it
        if {$chosen ne "" || ($step eq "short" && [lindex $attempts end 0] == [lindex $fingers 0])} {
            break
        }
    }
    # where no size reaches the goal the widest range is kept and the miss
    # is printed
    set shortfall ""
    if {$chosen eq ""} {
        set chosen [widest $attempts $least_segment]
        set prediction [predict $line $outside [dict get $probes $chosen] $cells $f0 $vcc]
        set shortfall [format "no varactor of %s fingers at %s um reaches %.1f %% tuning at ss; %d fingers at %g um give the widest, %.2f %%" \
            [join $fingers /] [join [lmap length $varactor_lengths {format %g [expr {$length * 1e6}]}] /] \
            $tuning_goal [lindex $chosen 0] [expr {[lindex $chosen 1] * 1e6}] [dict get $prediction ss range]]
    }
    set probe [dict get $probes $chosen]
    set length [dict get $prediction length]

    # phase noise at typ
    set typ [dict get $probe typ]
    set kelvin [expr {[dict get [::pemring::kit::corner typ] temp] + 273.15}]
    set nh [::pemring::rtwo::harmonics $cells]
    set tail [dict get $typ tail_current]
    set base_resistance [expr {1.0 / [dict get $typ gx_pair]}]
    lassign [node_loss $line $typ [dict get [supplies typ $vcc] vcc] $length] feed node
    set capacitance [expr {([dict get $outside line] + [dict get $outside stub]) * $length + [dict get $prediction typ cn_mid] + [dict get $outside tap]}]
    set quality [expr {2.0 * acos(-1) * $f0 * $capacitance / $node}]
    set amplitude [::pemring::rtwo::amplitude $tail $node]
    set resistance [expr {2.0 / ($cells * $node)}]
    set factor [::pemring::rtwo::noise_factor $base_resistance $tail $nh $kelvin]
    set noise [::pemring::rtwo::leeson $factor $kelvin $resistance $amplitude $f0 $quality $noise_offset]

    set design [dict create \
        f0 $f0 cells $cells phases [dict get $options phases] vcc $vcc \
        width $width spacing $spacing length $length sections $sections structures $structures \
        loss_tangent $loss_tangent fingers [lindex $chosen 0] varactor_length [lindex $chosen 1] attempts $attempts \
        loads $loads outside $outside \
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
    set cell [cell_design {*}$chosen $generator]
    write_file [file join $staging rtwo_cell.json] [cell_json $cell]
    ::pemring::design::read [file join $staging rtwo_cell.json]
    ::pemring::netlist::write $cell designs/rtwo_cell.json [file join $staging rtwo_cell.spice]
    ::pemring::netlist::write $cell designs/rtwo_cell.json [file join $staging post_layout rtwo_cell.spice] \
        post_layout [cell_loads $loads]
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
        post_layout/rtwo_cell.spice build/rtwo/rtwo_cell.spice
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
            cn_swing_mid_f [dict get $predicted cn_mid] tap_amplitude_v [dict get $predicted amplitude] \
            pair_share [dict get $predicted pair_share] \
            tail_margin_v [expr {[dict get $figures tail_vds] - [dict get $figures tail_vdsat]}] \
            tail_current_a [dict get $figures tail_current]]]
    }
    set inputs [json_object [dict create f0_hz [dict get $design f0] cells [dict get $design cells] \
        phases [dict get $design phases] vcc_v [dict get $design vcc]]]
    set geometry [json_object [dict create width_m [dict get $design width] spacing_m [dict get $design spacing] \
        segment_m [dict get $design length] loop_m [expr {[dict get $design cells] * [dict get $design length]}] \
        sections_per_segment [dict get $design sections] crossover_structures_per_segment [dict get $design structures] \
        varactor_fingers [dict get $design fingers] varactor_length_m [dict get $design varactor_length]]]
    set tried [json::write array {*}[lmap attempt [dict get $design attempts] {
        lassign $attempt fingers length range segment
        json::write object fingers $fingers length_m [format %.6g $length] \
            tuning_range_ss_pct [format %.6g $range] segment_m [format %.6g $segment]
    }]]
    set outside [dict get $design outside]
    set source [expr {[dict get $design loads] eq "" ? "line model and cross-over plates, no loads file" : [dict get $design loads file]}]
    set ring_loads [json_object [dict create source $source \
        line_f_per_m [dict get $outside line] stub_f_per_m [dict get $outside stub] tap_f [dict get $outside tap] \
        gate_f [expr {[dict get $design loads] eq "" ? 0 : [dict get $design loads gate_f]}]]]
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
        inputs $inputs geometry $geometry varactor_attempts $tried loads $ring_loads line $model stub $stub \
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
    set outside [dict get $design outside]
    set loads [dict get $design loads]
    set source [expr {$loads eq "" ? "line model" : [dict get $loads file]}]
    lappend rows [list "ring C' used"           [format %.4g [expr {[dict get $outside line] * 1e9}]] pF/mm "$source"]
    lappend rows [list "stub C' used"           [format %.4g [expr {[dict get $outside stub] * 1e9}]] pF/mm "$source, per mm of segment"]
    lappend rows [list "tap load used"          [format %.4g [expr {[dict get $outside tap] * 1e15}]] fF [expr {$loads eq "" ? "cross-over plates" : "$source, tap wiring"}]]
    if {$loads ne ""} {
        lappend rows [list "varactor gate wiring" [format %.4g [expr {[dict get $loads gate_f] * 1e15}]] fF "$source, in the cell probe"]
    }
    foreach attempt [dict get $design attempts] {
        lassign $attempt fingers length range segment
        lappend rows [list "ladder [format %g [expr {$length * 1e6}]] um x $fingers" [format %.3g $range] % \
            [format "tuning at ss, segment %.4g mm" [expr {$segment * 1e3}]]]
    }
    lappend rows [list "varactor"               "[dict get $design fingers] x [format %g [expr {$::pemring::size::finger_width * 1e6}]] um" "" \
        [format "L %g um, %.1f %% goal at ss" [expr {[dict get $design varactor_length] * 1e6}] $::pemring::size::tuning_goal]]
    foreach corner {typ ff ss} {
        lappend rows [list "Cn cell $corner mid-tune" [format %.4g [expr {[dict get $probe $corner cn_mid] * 1e15}]] fF "ngspice AC at f0, post-layout form"]
    }
    foreach corner {typ ff ss} {
        lappend rows [list "tap amplitude $corner" [format %.3g [dict get $prediction $corner amplitude]] V "current limited, first segment"]
        lappend rows [list "pair share $corner" [format %.3g [dict get $prediction $corner pair_share]] "" \
            [format "large over small signal, of %.3g fF" [expr {[dict get $prediction $corner pair_drive] * 1e15}]]]
        lappend rows [list "Cn swing $corner mid-tune" [format %.4g [expr {[dict get $prediction $corner cn_mid] * 1e15}]] fF \
            [format "over %.3g V at the gate, with the pair's share" [dict get $prediction $corner swing_mid]]]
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

# ---------------------------------------------------------------- device form

# The node's swing over the tuning range, Cn at vtune_min less Cn at
# vtune_max, of the probe on the cell in its post-layout form and on an
# extracted cell; rows {figure post_layout extracted difference limit
# verdict} and the verdict
proc ::pemring::size::swing_rows {post_layout extracted tolerance} {
    foreach value [list $post_layout $extracted] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "a node swing of '$value' F is no capacitance swing" {} {PEMRING CHECK}
        }
    }
    set difference [expr {($post_layout - $extracted) / $extracted}]
    set verdict [expr {abs($difference) <= $tolerance ? "pass" : "fail"}]
    set row [list "node swing at typ, fF" [format %.2f [expr {$post_layout * 1e15}]] [format %.2f [expr {$extracted * 1e15}]] \
        [format "%+.2f %%" [expr {100 * $difference}]] [format "%g %%" [expr {100 * $tolerance}]] $verdict]
    return [list [list $row] $verdict]
}

# Both probes at typ: the committed cell written in its post-layout form
# with the loads file's wiring, and the extracted netlist as it is
proc ::pemring::size::check_form {extracted design_path loads_path folder {tolerance 0.10}} {
    variable vtune
    if {![file isfile $extracted]} {
        error "extracted cell netlist $extracted is missing; run signoff run signoff/rtwo.toml first" {} {PEMRING USAGE}
    }
    set cell [::pemring::design::read $design_path]
    set loads [loads_read $loads_path]
    set rtwo [::pemring::bench::rtwo_design designs/rtwo.json]
    set supplies [supplies typ [dict get $rtwo vcc]]
    set f0 [dict get $rtwo f0]
    file delete -force $folder
    set jobs {}
    foreach form {post_layout extracted} devices {1 0} {
        set place [file join $folder $form]
        file mkdir $place
        if {$form eq "post_layout"} {
            ::pemring::netlist::write $cell $design_path [file join $place rtwo_cell.spice] post_layout [cell_loads $loads]
        } else {
            file copy -force $extracted [file join $place rtwo_cell.spice]
        }
        lappend jobs [list $place probe.spice [probe_deck typ $supplies rtwo_cell.spice $f0 $devices]]
    }
    set logs [::pemring::ngspice::run_many $jobs]
    set swings {}
    foreach form {post_layout extracted} log $logs {
        set figures [::pemring::ngspice::values $log {cn_min cb_min cn_max cb_max} "cell probe, $form"]
        lappend swings [expr {[dict get $figures cn_min] + [dict get $figures cb_min] - [dict get $figures cn_max] - [dict get $figures cb_max]}]
    }
    return [swing_rows {*}$swings $tolerance]
}

# ---------------------------------------------------------------- convergence

# The segment of a design point against the segment that its varactor gets
# with a loads file; rows {figure design loads difference limit verdict}
proc ::pemring::size::segment_rows {designed found tolerance} {
    foreach value [list $designed $found] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "a segment of '$value' m is no length" {} {PEMRING CHECK}
        }
    }
    set move [expr {($found - $designed) / $designed}]
    set verdict [expr {abs($move) < $tolerance ? "pass" : "fail"}]
    set row [list "segment, um" [format %.3f [expr {$designed * 1e6}]] [format %.3f [expr {$found * 1e6}]] \
        [format "%+.3f %%" [expr {100 * $move}]] [format "under %g %%" [expr {100 * $tolerance}]] $verdict]
    return [list [list $row] $verdict]
}

# The committed varactor sized again on a loads file, to hold the design
# point to the extraction of its own layout
proc ::pemring::size::check_loads {design_path loads_path folder {tolerance 0.01}} {
    set data [::pemring::design::json $design_path "design point" "; run pemring size rtwo first"]
    set numbers [::pemring::bench::design_numbers $data $design_path {
        f0 {inputs f0_hz} cells {inputs cells} vcc {inputs vcc_v} segment {geometry segment_m}
        fingers {geometry varactor_fingers} length {geometry varactor_length_m}
    }]
    dict with numbers {}
    set loads [loads_read $loads_path]
    if {$loads eq ""} {
        error "pemring check loads needs a loads file, not none" {} {PEMRING USAGE}
    }
    set models [models [::pemring::line::itf_path] $f0]
    dict with models {}
    set outside [ring_loads $line $stub $crossover $loads]
    set probes [probe [list [list $fingers $length]] $vcc $f0 "pemring check loads" $loads $folder]
    set prediction [predict $line $outside [dict get $probes [list $fingers $length]] $cells $f0 $vcc]
    return [segment_rows $segment [dict get $prediction length] $tolerance]
}
