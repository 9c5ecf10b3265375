# ------------------------------------------------------------------------
# extract.test    own extraction of the ring, split into sections
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set pi  [expr {acos(-1)}]
set mu0 [expr {4e-7 * $pi}]
set eps0 8.8541878128e-12

# ---------------------------------------------------------------- helpers

proc case {name} {
    return [file join tests cases extract $name]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a file with each text replaced, each found exactly once
proc variant {source name args} {
    set text [slurp $source]
    foreach {from to} $args {
        set count 0
        set index 0
        while {[set found [string first $from $text $index]] >= 0} {
            incr count
            set index [expr {$found + 1}]
        }
        if {$count != 1} {
            error "variant $name: '$from' is in $source $count times"
        }
        set text [string map [list $from $to] $text]
    }
    return [makeFile $text $name]
}

proc divide {first sectioned ring} {
    ::pemring::extract::divide $first $sectioned $ring [::pemring::line::itf_path]
}

# Node lists of the netlist's devices of one model, in the order written
proc nodes_of {netlist model} {
    set found {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set index [lsearch -exact $words $model]
        if {[string match X* [lindex $words 0]] && $index > 1} {
            lappend found [lrange $words 1 $index-1]
        }
    }
    return $found
}

# Air-line inductance of Hammerstad and Jensen, by hand
proc hand_inductance {w h t} {
    set u    [expr {$w / $h}]
    set th   [expr {$t / $h}]
    set coth [expr {1 / tanh(sqrt(6.517 * $u))}]
    set u1   [expr {$u + $th / $::pi * log(1 + 4 * exp(1) / ($th * $coth * $coth))}]
    set fu   [expr {6 + (2 * $::pi - 6) * exp(-pow(30.666 / $u1, 0.7528))}]
    return [expr {$::mu0 / (2 * $::pi) * log($fu / $u1 + sqrt(1 + pow(2 / $u1, 2)))}]
}

proc csv_rows {table} {
    set rows {}
    foreach line [lrange [split [string trim $table] \n] 1 end] {
        set fields [split $line ,]
        dict set rows [lindex $fields 0] [lrange $fields 1 end]
    }
    return $rows
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [format "%.6g against %.6g" $value $expected]
}

# ---------------------------------------------------------------- drawn cases

# Each case is drawn whole and cut by klayout.db under the kit's Python, and
# both are extracted by the same Magic run that the tool makes
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    error "PYTHON_EXE is not set; the cases are drawn with klayout.db under it"
}
set drawn [makeDirectory extract_cases]
exec $::env(PYTHON_EXE) [case draw.py] $drawn 2>@1
foreach cell {line underpass cell} {
    set whole($cell) [::pemring::extract::magic [file join $drawn $cell.gds] $cell [file join $drawn magic_$cell]]
    set cut($cell)   [::pemring::extract::magic [file join $drawn ${cell}_sections.gds] ${cell}_sections \
                          [file join $drawn magic_${cell}_sections]]
    set record($cell) [file join $drawn $cell.ring.json]
}

proc drawn {cell {ring ""}} {
    if {$ring eq ""} {
        set ring $::record($cell)
    }
    divide $::whole($cell) $::cut($cell) $ring
}

# ---------------------------------------------------------------- loads for the sizing

# A split by hand: plain TopMetal2 s0 (30 um, 3 fF), the tap's section s1
# (30 um, 4 fF to vss and 1 fF to vcc, 1 fF of a cell's inner net at its
# node), a TopMetal1 under-pass s2 (10 um, 2 fF and 1 fF to the other
# conductor), one stub st0 (40 um, 4 fF and 0.5 fF to other pieces) and one
# varactor whose gate holds 10 fF to vss and 2 fF to vtune
proc hand_split {terminals} {
    set by_name [dict create \
        s0  {name s0 kind ring layer TopMetal2 length 30 start 0 end 30} \
        s1  {name s1 kind ring layer TopMetal2 length 30 start 30 end 60} \
        s2  {name s2 kind ring layer TopMetal1 length 10 start 60 end 70} \
        st0 {name st0 kind stub layer Metal5 length 40 start 0 end 40 stub x0}]
    set ring [dict create file hand net ring by_name $by_name terminals $terminals stubs {x0 {name x0}}]
    set ends {s0 {ring ring__s1} s1 {ring__s1 ring__s2} s2 {ring__s2 ring} st0 {ring__st0 ring__s1}}
    set result [dict create shares {s0 {vss 3e-15} s1 {vss 4e-15 vcc 1e-15} s2 {vss 2e-15} st0 {vss 4e-15}} \
        other {s2 1e-15 st0 0.5e-15} ruled 1e-15 ruled_nodes {ring__s1 1e-15 ring__s2 0.5e-15}]
    set elements [list \
        [dict create kind X name X1 nodes {vtune g1 vtune vss} model sg13_lv_nmos] \
        [dict create kind X name X2 nodes {y0 g2 vss vss} model sg13_lv_nmos] \
        [dict create kind C name C1 nodes {g1 vss} value 10e-15] \
        [dict create kind C name C2 nodes {vtune g1} value 2e-15] \
        [dict create kind C name C3 nodes {g2 vss} value 5e-15]]
    return [dict create ring $ring ends $ends result $result elements $elements]
}

set ::hand_tap {{xcell0 a} {instance xcell0 port a node tap section s1 s 40}}

# tap: 5 fF less 0.1 fF/um x 30 um plus 1 fF = 3 fF; conductor: (3 + 5 + 2
# + 2 x 1 - 3 + 1) fF over 70 um; stub: (4 + 2 x 0.5) fF over 40 um, 0.4
# of a 100 um segment; gate: 12 fF
test extract-loads-1 {the loads of a split worked by hand} -body {
    set loads [::pemring::extract::loads_of [hand_split $::hand_tap] 100]
    list [near [dict get $loads tap_f] 3e-15 1e-9] [near [dict get $loads plain_f_per_m] 1e-10 1e-9] \
        [near [dict get $loads conductor_f_per_m] [expr {10e-15 / 70e-6}] 1e-9] \
        [near [dict get $loads stub_f_per_m] 1.25e-10 1e-9] [near [dict get $loads stub_fraction] 0.4 1e-9] \
        [near [dict get $loads gate_f] 12e-15 1e-9] [dict get $loads gates] [dict get $loads taps]
} -result {ok ok ok ok ok ok 1 1}

# A second tap on s2 reads its 4 fF less the plain conductor's 1 fF plus
# 0.5 fF at its node, 3.5 fF; its order among the terminals does not move
# the least and greatest
test extract-loads-2 {the least and greatest tap in either order} -body {
    set other {{xcell0 b} {instance xcell0 port b node tap section s2 s 62}}
    set found {}
    foreach terminals [list [concat $::hand_tap $other] [concat $other $::hand_tap]] {
        set loads [::pemring::extract::loads_of [hand_split $terminals] 100]
        lappend found [near [dict get $loads tap_min_f] 3e-15 1e-9] [near [dict get $loads tap_max_f] 3.5e-15 1e-9]
    }
    set found
} -result {ok ok ok ok}

test extract-loads-bad {a split without a tap or without a varactor fails} -body {
    set codes {}
    set status [catch {::pemring::extract::loads_of [hand_split {}] 100} message options]
    lappend codes [dict get $options -errorcode]
    set split [hand_split $::hand_tap]
    dict set split elements [lrange [dict get $split elements] 1 end]
    set status [catch {::pemring::extract::loads_of $split 100} message options]
    lappend codes [dict get $options -errorcode] $message
} -result {{PEMRING USAGE} {PEMRING USAGE} {the extraction holds no varactor (a MOS device with drain and source on one net)}}

# ---------------------------------------------------------------- signoff's format

test extract-format-1 {devices on the ring of a signoff netlist go to their records' nodes} -body {
    set netlist [dict get [divide [case core.spice] [case core_sections.spice] [case core.ring.json]] netlist]
    list [lindex [split $netlist \n] 2] [nodes_of $netlist npn13g2] [nodes_of $netlist cap_cmim] [nodes_of $netlist rppd]
} -result [list {.subckt rtwo_core vcc vss y0 y4} \
    {{ring xcell0_pair_base_a xcell0_emitter vss} {ring__ring_s003 xcell0_pair_base_b xcell0_emitter vss} {xcell0_follower_base_a vccbuf y0 vss}} \
    {{ring xcell0_gate_a}} \
    {{xcell0_pair_base_a ring__stub_cell0_a_s00 vss} {ring vcc vss} {vcc ring__ring_s003 vss} {ring__stub_cell0_b_s00 xcell0_pair_base_b vss}}]

test extract-format-2 {section resistors run around the ring and along each stub to its landing} -body {
    set netlist [dict get [divide [case core.spice] [case core_sections.spice] [case core.ring.json]] netlist]
    lsearch -all -inline -regexp [split $netlist \n] {^R}
} -result {{Rfloat0 net_1_2 0 1e15} {Rring_s000 ring ring__ring_s001 0.11} {Rring_s001 ring__ring_s001 ring__ring_s002 0.11} {Rring_s002 ring__ring_s002 ring__ring_s003 0.11} {Rring_s003 ring__ring_s003 ring 0.11} {Rstub_cell0_a_s00 ring__stub_cell0_a_s00 ring__stub_cell0_a_s01 2.2} {Rstub_cell0_a_s01 ring__stub_cell0_a_s01 ring__ring_s002 2.2} {Rstub_cell0_b_s00 ring__stub_cell0_b_s00 ring__stub_cell0_b_s01 2.2} {Rstub_cell0_b_s01 ring__stub_cell0_b_s01 ring__ring_s001 2.2}}

test extract-format-3 {capacitance by hand: vss scaled 20/24, sub as node 0, a cell's inner nets at its taps} -body {
    set caps [dict get [divide [case core.spice] [case core_sections.spice] [case core.ring.json]] result caps]
    set scale [expr {20.0 / 24.0}]
    list \
        [near [dict get $caps {ring vss}] [expr {(4 + 4) / 2 * $scale * 1e-15}] 1e-9] \
        [near [dict get $caps {ring__ring_s001 vss}] [expr {(4 + 6 + 1) / 2.0 * $scale * 1e-15}] 1e-9] \
        [near [dict get $caps {ring__ring_s002 vss}] [expr {(6 + 6 + 1) / 2.0 * $scale * 1e-15}] 1e-9] \
        [near [dict get $caps {ring__ring_s001 0}] [expr {(2 + 3) / 2.0 * 10 / 5 * 1e-15}] 1e-9] \
        [near [dict get $caps {ring xcell0_gate_a}] 1.5e-15 1e-9] \
        [near [dict get $caps {ring xcell0_emitter}] 0.2e-15 1e-9] \
        [near [dict get $caps {ring__ring_s003 xcell0_emitter}] 0.2e-15 1e-9] \
        [near [dict get $caps {ring y0}] 0.15e-15 1e-9] \
        [lsort [dict keys [dict get $caps]]]
} -result {ok ok ok ok ok ok ok ok {{ring 0} {ring vss} {ring xcell0_emitter} {ring xcell0_gate_a} {ring y0} {ring__ring_s001 0} {ring__ring_s001 vss} {ring__ring_s002 0} {ring__ring_s002 vss} {ring__ring_s003 vss} {ring__ring_s003 xcell0_emitter} {ring__ring_s003 y0} {ring__stub_cell0_a_s00 vss} {ring__stub_cell0_a_s01 vss} {ring__stub_cell0_b_s00 vss} {ring__stub_cell0_b_s01 vss}}}

test extract-format-4 {two stubs side by side and a stub beside the ring are kept unscaled, cuts are dropped} -body {
    set split [divide [case core.spice] [case core_sections.spice] [case core.ring.json]]
    set kept {}
    dict for {pair value} [dict get $split result kept] {
        lappend kept [list $pair [format %.4g [expr {$value * 1e15}]]]
    }
    set summary [dict get $split summary]
    list [lsort $kept] [format %.4g [expr {[dict get $summary kept] * 1e15}]] [format %.4g [expr {[dict get $summary dropped] * 1e15}]] \
        [format %.4g [expr {[dict get $summary written] * 1e15}]] [format %.4g [expr {[dict get $summary total] * 1e15}]] \
        [format %.4g [expr {[dict get $summary unmatched] * 1e15}]]
} -result {{{{ring__ring_s001 ring__stub_cell0_a_s00} 0.1} {{ring__ring_s001 ring__stub_cell0_a_s01} 0.1} {{ring__ring_s002 ring__stub_cell0_a_s00} 0.1} {{ring__ring_s002 ring__stub_cell0_a_s01} 0.1} {{ring__stub_cell0_a_s00 ring__stub_cell0_b_s00} 0.2} {{ring__stub_cell0_a_s00 ring__stub_cell0_b_s01} 0.2} {{ring__stub_cell0_a_s01 ring__stub_cell0_b_s00} 0.2} {{ring__stub_cell0_a_s01 ring__stub_cell0_b_s01} 0.2}} 1.2 1.76 32.2 32.2 0.7}

test extract-sum-1 {the ring total is held to 0.1 %, just inside and just past on both sides} -body {
    lmap written {100.09 99.91 100.11 99.89} {
        expr {[catch {::pemring::extract::sum_check $written 100.0}] ? "fail" : "pass"}
    }
} -result {pass pass fail fail}

# ---------------------------------------------------------------- straight line

test extract-line-1 {section resistances are the TopMetal2 sheet resistance times squares} -body {
    set split [drawn line]
    set result {}
    foreach {name length} {ring_s000 40 ring_s001 55 ring_s002 45 ring_s003 60 ring_s004 100
                           ring_s005 80 ring_s006 90 ring_s007 90 ring_s008 80 ring_s009 120} {
        lappend result [near [dict get $split values $name r] [expr {0.011 * $length / 10.0}] 1e-9]
    }
    lsort -unique $result
} -result ok

test extract-line-2 {the summed inductance is L' of 10 um TopMetal2 at h 9.73 um and t 3 um times 760 um} -body {
    set split [drawn line]
    set sum 0.0
    dict for {name row} [csv_rows [dict get $split table]] {
        set sum [expr {$sum + [lindex $row 4]}]
    }
    list [near $sum [expr {[hand_inductance 10e-6 9.73e-6 3e-6] * 760e-6}] 1e-5] \
        [near [dict get $split summary ring_r] [expr {0.011 * 76}] 1e-9]
} -result {ok ok}

# ---------------------------------------------------------------- under-pass

test extract-underpass-1 {a TopMetal1 piece takes its own sheet resistance, a via piece the per-via value over its count} -body {
    set split [drawn underpass]
    set ring [dict get $split ring]
    set vias [dict get $ring by_name ring_s001 vias]
    list $vias [near [dict get $split values ring_s001 r] [expr {1.1 / $vias}] 1e-9] \
        [near [dict get $split values ring_s002 r] [expr {0.018 * 21 / 10.0}] 1e-9] \
        [lrange [dict get [csv_rows [dict get $split table]] Rring_s001] 0 1]
} -result {4 ok ok {TopVia2 4.2}}

test extract-underpass-2 {inductance comes from the layer table, and a length from R / R' would miss by over 1 %} -body {
    set split [drawn underpass]
    set top2 [hand_inductance 10e-6 9.73e-6 3e-6]
    set top1 [hand_inductance 10e-6 4.93e-6 2e-6]
    set hand [expr {$top2 * (760 - 21) * 1e-6 + $top1 * 21e-6}]
    set sum 0.0
    dict for {name row} [csv_rows [dict get $split table]] {
        set sum [expr {$sum + [lindex $row 4]}]
    }
    set from_r [expr {[dict get $split summary ring_r] / (0.011 / 10e-6) * $top2}]
    list [near $sum $hand 1e-5] [expr {abs($from_r / $hand - 1) > 0.01}]
} -result {ok 1}

# ---------------------------------------------------------------- a plate under one section

test extract-plate-1 {a Metal5 plate under ring_s002 loads that section alone, by at least the parallel plate} -body {
    set split [drawn line]
    set shares [dict get $split result shares]
    set gap [expr {(1.34 - 0.49 + 4.8) * 1e-6}]
    set plate [expr {$::eps0 * 4.1 * 35e-6 * 10e-6 / $gap}]
    set own [dict get $shares ring_s002 plate]
    set next 0.0
    foreach name {ring_s001 ring_s003} {
        if {[dict exists $shares $name plate]} {
            set next [expr {max($next, [dict get $shares $name plate])}]
        }
    }
    set loaded {}
    dict for {key value} [dict get $split result caps] {
        if {[lindex $key 1] eq "plate" && $value > 0.01 * $plate} {
            lappend loaded [lindex $key 0]
        }
    }
    list [expr {$own >= $plate}] [expr {$own < 2 * $plate}] [expr {$next < 0.01 * $plate}] [lsort $loaded]
} -result {1 1 1 {ring__ring_s002 ring__ring_s003}}

# ---------------------------------------------------------------- terminals

test extract-terminal-1 {a terminal exactly on a boundary takes that node, whichever section names it} -body {
    set result {}
    foreach {section s} {ring_s001 45.0 ring_s002 45.0} {
        set ring [variant $::record(cell) boundary.json \
            {"section": "ring_s001", "s_um": 30.0} "\"section\": \"$section\", \"s_um\": $s"]
        lappend result [lindex [nodes_of [dict get [drawn cell $ring] netlist] cap_cmim] 0 0]
    }
    set result
} -result {ring__ring_s002 ring__ring_s002}

test extract-terminal-2 {a terminal takes the nearer end of its section, in both orders} -body {
    set result {}
    foreach s {22.0 43.0} {
        set ring [variant $::record(cell) nearer.json {"section": "ring_s001", "s_um": 30.0} "\"section\": \"ring_s001\", \"s_um\": $s"]
        lappend result [lindex [nodes_of [dict get [drawn cell $ring] netlist] cap_cmim] 0 0]
    }
    set result
} -result {ring__ring_s001 ring__ring_s002}

test extract-landing-1 {a stub joins the nearer end of its landing section, in both orders} -body {
    set result {}
    foreach s {362.0 398.5} {
        set ring [variant $::record(cell) landing.json {"s_um": 380.5} "\"s_um\": $s"]
        lappend result [lindex [dict get [drawn cell $ring] ends stub_cell0_a_s01] 1]
    }
    set result
} -result {ring__ring_s007 ring__ring_s008}

test extract-g2-1 {the tap capacitor a few um from the stub's cell end stays on its tap} -body {
    set spacing [exec $::env(PYTHON_EXE) -c [string map [list GDS [file join $::drawn cell.gds]] {
import klayout.db as db
layout = db.Layout()
layout.read("GDS")
metal5 = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(67, 0))).merged()
pairs = metal5.space_check(10000)
print(min(pair.distance() for pair in pairs.each()) * layout.dbu)
}]]
    set netlist [dict get [drawn cell] netlist]
    list [expr {$spacing < 5.0}] [nodes_of $netlist cap_cmim] [nodes_of $netlist rppd]
} -result {1 {{ring__ring_s001 xcell0_gate_a}} {{vcc ring__ring_s001 sub} {ring__stub_cell0_a_s00 xcell0_pair_base_a sub} {vcc ring__ring_s006 sub}}}

test extract-inner-1 {the cut layout names no inner net, so the gate plate's capacitance goes to tap a} -body {
    set split [drawn cell]
    set caps [dict get $split result caps]
    set first [::pemring::extract::netlist_read $::whole(cell) first]
    set total 0.0
    foreach element [dict get $first elements] {
        if {[dict get $element kind] eq "C" && [lsort [dict get $element nodes]] eq {ring xcell0_gate_a}} {
            set total [expr {$total + [dict get $element value]}]
        }
    }
    list [near [dict get $caps {ring__ring_s001 xcell0_gate_a}] $total 1e-9] \
        [llength [lsearch -all -index 1 [dict keys $caps] xcell0_gate_a]]
} -result {ok 1}

# ---------------------------------------------------------------- refused input

test extract-bad-1 {a terminal on a section that does not exist is refused} -body {
    set ring [variant $::record(cell) unknown.json {"section": "ring_s001", "s_um": 30.0} {"section": "ring_s099", "s_um": 30.0}]
    usage_error {drawn cell $ring}
} -match glob -result {*terminal xcell0 a names section ring_s099, which ring.json does not hold}

test extract-bad-2 {a landing on a section that does not exist is refused} -body {
    set ring [variant $::record(cell) landing_unknown.json {"section": "ring_s007", "s_um": 380.5} {"section": "ring_s042", "s_um": 380.5}]
    usage_error {drawn cell $ring}
} -match glob -result {*stub stub_cell0_a lands on ring_s042, which is no section of the ring}

test extract-bad-3 {a terminal outside its section is refused} -body {
    set ring [variant $::record(cell) outside.json {"section": "ring_s001", "s_um": 30.0} {"section": "ring_s001", "s_um": 46.0}]
    usage_error {drawn cell $ring}
} -match glob -result {*terminal xcell0 a: s = 46.0 um lies outside ring_s001 (20* um to 45* um)}

test extract-bad-4 {a device on the ring without a record is refused} -body {
    set ring [variant $::record(cell) no_stub_record.json \
        {,
  {"instance": "xcell0", "port": "base_a", "node": "stub", "section": "stub_cell0_a_s00", "s_um": 0.0}} {}]
    usage_error {drawn cell $ring}
} -match glob -result {device X* (rppd) on ring belongs to xcell0 base_a, which has no record in *}

test extract-bad-5 {feeds that differ cannot be laid on the taps in order} -body {
    set text [slurp $::whole(cell)]
    set first [makeFile [regsub {(X\d+ vcc ring sub rppd l=1.3u) w=1u} $text {\1 w=1.5u}] unlike.spice]
    usage_error {divide $first $::cut(cell) $::record(cell)}
} -match glob -result {device X* (rppd vcc sub) on ring belongs to no cell by its nets and differs from X*}

test extract-bad-6 {a feed whose body terminal sits on another net is not alike, though its ends may swap} -body {
    set first [variant [case core.spice] body.spice {X6 vcc ring vss rppd} {X6 vss ring vcc rppd}]
    usage_error {divide $first [case core_sections.spice] [case core.ring.json]}
} -match glob -result {device X6 (rppd vss vcc) on ring belongs to no cell by its nets and differs from X5, *}

test extract-bad-7 {a section that the cut layout does not name is refused} -body {
    usage_error {divide $::whole(line) $::cut(line) $::record(cell)}
} -match glob -result {section * is not in the sectioned extraction *: its label is missing, or its piece is joined to another}

test extract-bad-8 {a net that the cut layout does not name and no cell owns is refused} -body {
    set first [makeFile "[slurp $::whole(line)]C999 ring stray 1f\n" stray.spice]
    usage_error {divide $first $::cut(line) $::record(line)}
} -match glob -result {net stray holds 1 fF to ring in *, but no piece of * has any capacitance to it}

test extract-bad-9 {sections that leave a gap are refused} -body {
    set ring [variant $::record(line) gap.json {"start_um": 95, "end_um": 140, "length_um": 45} {"start_um": 96, "end_um": 140, "length_um": 44}]
    usage_error {drawn line $ring}
} -match glob -result {*section ring_s002 starts at 96.0 um, not at 95.0 um where the one before it ends}

test extract-bad-10 {garbled lines of a netlist are refused with their line number} -body {
    set lines [split [slurp $::whole(line)] \n]
    set row [lsearch -regexp $lines {^C\S+ (vss ring|ring vss) \S+$}]
    lassign [lindex $lines $row] name one two value
    set where "[file join [temporaryDirectory] garbled.spice] line [expr {$row + 1}]"
    set result {}
    foreach {garbled message} [list \
        "$name $one $two"                              "cannot read '$name $one $two'" \
        "$name $one $two ${value}x"                    "'${value}x' is not a number" \
        "Q[string range $name 1 end] $one $two $value" "cannot read 'Q[string range $name 1 end] $one $two $value'"] {
        set first [makeFile [join [lreplace $lines $row $row $garbled] \n] garbled.spice]
        set said [usage_error {divide $first $::cut(line) $::record(line)}]
        lappend result [expr {$said eq "$where: $message" ? "ok" : $said}]
    }
    set result
} -result {ok ok ok}

# ---------------------------------------------------------------- MOS fingers

set ::finger_elements [dict get [::pemring::extract::netlist_read [case fingers.spice] fingers] elements]

proc collapsed {} {
    lassign [::pemring::extract::collapse $::finger_elements fingers] elements fingers instances
    set lines {}
    foreach element $elements {
        dict set lines [dict get $element name] [dict get $element lines]
    }
    return [list $lines $fingers $instances]
}

# Parameters of a written line as a dict, numbers read
proc line_numbers {line} {
    set found {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[regexp {^([a-z_]+)=(\S+)$} $word - key value]} {
            dict set found $key [::pemring::extract::value $value $key]
        }
    }
    return $found
}

proc same {found expected} {
    set wrong {}
    dict for {key value} $expected {
        if {![dict exists $found $key] || abs([dict get $found $key] - $value) > 1e-6 * abs($value)} {
            lappend wrong $key
        }
    }
    return [expr {[llength $wrong] ? "differ in $wrong" : "ok"}]
}

# Xa2 is written with drain and source exchanged, so its as and ps join the
# drain side of Xa1 and Xa3: ad = (1.9 + 1.8 + 1.7) / 3 = 1.8p, as =
# (1.9 + 2.0 + 2.1) / 3 = 2.0p, pd = (10.38 + 10.36 + 10.34) / 3 = 10.36u,
# ps = (10.38 + 10.40 + 10.42) / 3 = 10.40u
test extract-fingers-1 {fingers in both orientations become one instance with their areas averaged} -body {
    lassign [collapsed] lines
    set line [dict get $lines Xa1]
    list [lrange $line 0 5] [same [line_numbers $line] {m 3 w 10e-6 l 0.13e-6 as 2.0e-12 ad 1.8e-12 ps 10.40e-6 pd 10.36e-6}] \
        [dict exists $lines Xa2] [dict exists $lines Xa3]
} -result {{Xa1 a g1 vss vss sg13_lv_nmos} ok 0 0}

# Xv1 has as=0, so the model takes as = ad = 10u x 0.34u = 3.4p and ps = pd
# = 2 (10u + 0.34u) = 20.68u for it; with Xv2 (1.5p, 1.9p, 9u, 10.38u):
# as = 4.9p / 2, ad = 5.3p / 2, ps = 29.68u / 2, pd = 31.06u / 2
test extract-fingers-2 {a finger with as=0 takes the model's own areas before it is summed} -body {
    lassign [collapsed] lines
    same [line_numbers [dict get $lines Xv1]] {m 2 as 2.45e-12 ad 2.65e-12 ps 14.84e-6 pd 15.53e-6}
} -result ok

test extract-fingers-3 {devices that differ only in l stay apart, as written} -body {
    lassign [collapsed] lines
    list [dict get $lines Xl1] [dict get $lines Xl2]
} -result {{Xl1 b g2 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0} {Xl2 b g2 vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0}}

test extract-fingers-4 {fingers of one gate on different drains stay apart} -body {
    lassign [collapsed] lines
    list [lrange [dict get $lines Xd1] 0 4] [lrange [dict get $lines Xd2] 0 4]
} -result {{Xd1 n1 g2 vss vss} {Xd2 n2 g2 vss vss}}

test extract-fingers-5 {eleven fingers give seven instances, other elements kept in order} -body {
    lassign [collapsed] lines fingers instances
    list $fingers $instances [dict keys $lines] [dict get $lines Xr1] [dict get $lines C1]
} -result {11 7 {Xa1 Xv1 Xl1 Xl2 Xd1 Xd2 Xp1 Xr1 C1} {Xr1 a vdd vss rppd l=2.8u w=4u b=0} {C1 a vss 1e-15}}

test extract-fingers-6 {a pMOS pair without pre_layout collapses too} -body {
    lassign [collapsed] lines
    list [lrange [dict get $lines Xp1] 0 5] [same [line_numbers [dict get $lines Xp1]] {m 2 w 5e-6 l 0.13e-6 as 1e-12 ad 1e-12 ps 5e-6 pd 5e-6}]
} -result {{Xp1 b g1 vdd vdd sg13_lv_pmos} ok}

test extract-fingers-7 {garbled MOS lines are refused} -body {
    set result {}
    foreach {garbled message} {
        "Xg a g1 vss sg13_lv_nmos w=10u l=0.13u"               "Xg has 3 nodes, not drain, gate, source and bulk"
        "Xg a g1 vss vss sg13_lv_nmos w=10x l=0.13u"           "'10x' is not a number"
        "Xg a g1 vss vss sg13_lv_nmos l=0.13u"                 "Xg has no w"
        "Xg a g1 vss vss sg13_lv_nmos w=10u w=10u l=0.13u"     "Xg gives w twice"
    } {
        set file [makeFile ".subckt bad a g1 vss\n$garbled\n.ends bad\n" garbled_mos.spice]
        set elements [dict get [::pemring::extract::netlist_read $file bad] elements]
        set said [usage_error {::pemring::extract::collapse $elements bad}]
        lappend result [expr {[string match "*$message*" $said] ? "ok" : $said}]
    }
    set result
} -result {ok ok ok ok}

# The defaults of the kit's MOS subcircuits, z1 and wmin, as the collapse holds them
test extract-fingers-8 {the collapse takes z1 and wmin as the kit's model files give them} -body {
    set result {}
    foreach {file models} {sg13g2_moslv_mod.lib {sg13_lv_nmos sg13_lv_pmos} sg13g2_moshv_mod.lib {sg13_hv_nmos sg13_hv_pmos}} {
        set text [slurp [file join [::pemring::kit::models] $file]]
        foreach model $models {
            regexp "\\.subckt $model d g s b\\n\\+(\[^\\n\]*)" $text - defaults
            foreach key {z1 wmin} {
                regexp "\\m$key=(\\S+)" $defaults - kit
                set held [dict get $::pemring::extract::mos_models $model $key]
                lappend result [expr {abs([::pemring::extract::value $kit $key] - $held) < 1e-15 ? "ok" : "$model $key $kit $held"}]
            }
        }
    }
    set result
} -result {ok ok ok ok ok ok ok ok}

test extract-expand-1 {a mismatch sample's netlist writes each instance with m as its fingers} -body {
    lassign [collapsed] lines
    set text [join [dict values $lines] \n]
    lassign [::pemring::extract::expand $text fingers] expanded count
    set rows [split $expanded \n]
    list $count [llength $rows] [lsearch -all -inline -glob $rows Xa1*] [lindex $rows end]
} -result {3 13 {{Xa1_f1 a g1 vss vss sg13_lv_nmos w=10u l=0.13u pre_layout=0 as=2e-12 ad=1.8e-12 ps=1.04e-05 pd=1.036e-05} {Xa1_f2 a g1 vss vss sg13_lv_nmos w=10u l=0.13u pre_layout=0 as=2e-12 ad=1.8e-12 ps=1.04e-05 pd=1.036e-05} {Xa1_f3 a g1 vss vss sg13_lv_nmos w=10u l=0.13u pre_layout=0 as=2e-12 ad=1.8e-12 ps=1.04e-05 pd=1.036e-05}} {C1 a vss 1e-15}}

test extract-expand-2 {a part multiplicity or a continued MOS line cannot be written as fingers} -body {
    list [usage_error {::pemring::extract::expand "X1 a g s b sg13_lv_nmos w=1u l=1u m=2.5" case}] \
        [usage_error {::pemring::extract::expand "X1 a g s b sg13_lv_nmos w=1u l=1u m=2\n+ ad=1p" case}]
} -result {{case line 1: m of X1 is not a whole number} {case line 2: a continued line cannot be expanded}}

# ---------------------------------------------------------------- the command

# ---------------------------------------------------------------- cells placed by the ring record

# Two cells of a 70 um by 60 um box, one upright at (0, 100) and one turned a
# quarter clockwise at (100, 0), as the core draws cells 0 and 1
set placed [dict create instances {xcell0 xcell1} cells [list \
    [dict create instance xcell0 origin {0 100} box {-35 0 35 60} turns 0] \
    [dict create instance xcell1 origin {100 0} box {-35 0 35 60} turns 1]]]

test extract-placed-1 {an unnamed net takes the cell and half drawn at the point in its name} -body {
    list [::pemring::extract::inner $placed net_n10_5_120_25] [::pemring::extract::inner $placed net_10_5_120_25] \
        [::pemring::extract::inner $placed well_130_n20] [::pemring::extract::inner $placed net_130_20]
} -result {{xcell0 half_a} {xcell0 half_b} {xcell1 half_b} {xcell1 half_a}}

test extract-placed-2 {a point outside every cell and a name of no point give no cell} -body {
    list [::pemring::extract::inner $placed net_0_0] [::pemring::extract::inner $placed net_ab] \
        [::pemring::extract::inner $placed net_1_2_3_4_5]
} -result {{} {} {}}

test extract-placed-3 {three numbers read as the one split that lands in a cell} -body {
    ::pemring::extract::inner $placed net_12_5_130
} -result {xcell0 half_b}

test extract-adopt-1 {a net joined to one cell's inner net by a device takes that cell, to two cells none} -body {
    set first [dict create elements [list \
        [dict create kind X name X1 nodes {ring net_n10_5_120_25 emitter vss} model npn13g2] \
        [dict create kind X name X2 nodes {emitter vbias vss vss} model sg13_lv_nmos] \
        [dict create kind X name X3 nodes {ring net_n10_5_120_25 shared vss} model npn13g2] \
        [dict create kind X name X4 nodes {ring net_130_20 shared vss} model npn13g2]]]
    list [::pemring::extract::adopt $first $placed emitter] [::pemring::extract::adopt $first $placed shared] \
        [::pemring::extract::adopt $first $placed vbias]
} -result {{xcell0 adopted} {} {}}

test extract-placed-4 {a cell record with five turns is refused} -body {
    set turned [variant [case core.ring.json] turned.ring.json {"instances"} \
        {"cells": [{"instance": "xcell0", "origin_um": [0, 0], "box_um": [0, 0, 1, 1], "turns": 5}], "instances"}]
    catch {::pemring::extract::ring_read $turned} message
    regexp {0 to 3 turns} $message
} -result 1

test extract-cli-1 {pemring extract rtwo runs Magic and the split, and writes its three files} -body {
    set out [file join [makeDirectory cli_good] pex]
    lassign [pemring $::project extract rtwo -loads none -first $::whole(cell) -sections [file join $::drawn cell_sections.gds] \
        -ring $::record(cell) -out $out] status output
    list $status [file exists [file join $out cell.spice]] [file exists [file join $out cell.fingers.spice]] \
        [file exists [file join $out cell.sections.csv]] [regexp {ring sections\s+11} $output] [regexp {extract rtwo: wrote} $output]
} -result {0 1 1 1 1 1}

test extract-cli-2 {a failed run removes the files of an earlier good run} -body {
    set out [file join [makeDirectory cli_again] pex]
    set arguments [list -sections [file join $::drawn cell_sections.gds] -ring $::record(cell) -out $out]
    lassign [pemring $::project extract rtwo -loads none -first $::whole(cell) {*}$arguments] good
    set before [file exists [file join $out cell.spice]]
    lassign [pemring $::project extract rtwo -loads none -first $::cut(cell) {*}$arguments] bad
    list $good $before $bad [file exists [file join $out cell.spice]] [file exists [file join $out cell.fingers.spice]] \
        [file exists [file join $out cell.sections.csv]]
} -result {0 1 1 0 0 0}

test extract-cli-3 {a first netlist without the ring net fails and writes nothing} -body {
    set out [file join [makeDirectory cli_no_ring] pex]
    lassign [pemring $::project extract rtwo -loads none -first $::cut(line) -sections [file join $::drawn line_sections.gds] \
        -ring $::record(line) -out $out] status output
    list $status [lindex [split $output \n] 0] [file exists [file join $out line.spice]] [file exists [file join $out line.sections.csv]]
} -match glob -result {1 {pemring: the first extraction * has no net ring} 0 0}

test extract-cli-4 {a garbled JSON record fails and writes nothing} -body {
    set out [file join [makeDirectory cli_garbled] pex]
    set ring [variant $::record(line) garbled.json {"cell": "line",} {"cell": "line"}]
    lassign [pemring $::project extract rtwo -loads none -first $::whole(line) -sections [file join $::drawn line_sections.gds] \
        -ring $ring -out $out] status output
    list $status [string match "pemring: ring record * is not valid JSON*" $output] [file exists [file join $out line.spice]]
} -result {1 1 0}

test extract-cli-5 {without Magic on PATH the command fails and writes nothing} -body {
    set out [file join [makeDirectory cli_no_magic] pex]
    set status [catch {exec env PATH=[file dirname [auto_execok tclsh]] PDK_ROOT=$::env(PDK_ROOT) \
        tclsh [file join $::project bin pemring] extract rtwo -loads none -first $::whole(line) \
        -sections [file join $::drawn line_sections.gds] -ring $::record(line) -out $out 2>@1} output]
    list $status [lindex [split $output \n] 0] [file exists [file join $out line.spice]]
} -result {1 {pemring: magic is not on PATH} 0}

test extract-cli-6 {without the core layout the command says what to run} -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder extract rtwo] status output
    list $status [lindex [split $output \n] 0] [file exists [file join $folder build pex]]
} -result {1 {pemring: sectioned layout build/gds/rtwo_core_sections.gds is missing; run pemring layout rtwo first} 0}

cleanupTests
