# ------------------------------------------------------------------------
# netlist.test    design points and the netlist writer
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

proc case {name} {
    return [file join tests cases $name]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- writer

test netlist-1 {device lines and ports follow the design point} -body {
    set design [::pemring::design::read [case pair_only.json]]
    ::pemring::netlist::text $design [case pair_only.json]
} -result [slurp [case pair_only.spice]]

test netlist-2 {the gain cell has every port of its schematic} -body {
    set design [::pemring::design::read designs/rtwo_cell.json]
    set lines [split [::pemring::netlist::text $design designs/rtwo_cell.json] \n]
    lindex $lines 2
} -result {.subckt rtwo_cell a b base_a base_b vcc vccbuf vss vtune vbias vref ya yb}

test netlist-3 {the gain cell uses kit devices only} -body {
    set design [::pemring::design::read designs/rtwo_cell.json]
    lsort -unique [lmap device [dict get $design devices] {dict get $device model}]
} -result {cap_cmim npn13G2 rppd sg13_lv_nmos}

test netlist-4 {both unit transistors of each pair side reach its base port through one base resistor} -body {
    set design [::pemring::design::read designs/rtwo_cell.json]
    lmap name {pair_a pair_outer_a pair_b pair_outer_b base_resistor_a base_resistor_b} {
        dict get [::pemring::design::device $design $name] nodes
    }
} -result {{a pair_base_a emitter vss} {a pair_base_a emitter vss} {b pair_base_b emitter vss} {b pair_base_b emitter vss} {base_a pair_base_a vss} {base_b pair_base_b vss}}

test netlist-5 {lengths print in microns without rounding noise} -body {
    list [::pemring::netlist::microns 0.3e-6] [::pemring::netlist::microns 2.8e-6] [::pemring::netlist::microns 200e-6]
} -result {0.3u 2.8u 200u}

test netlist-6 {written files are whole} -body {
    set target [file join [makeDirectory out] pair_only.spice]
    ::pemring::netlist::write [::pemring::design::read [case pair_only.json]] [case pair_only.json] $target
    list [expr {[slurp $target] eq [slurp [case pair_only.spice]]}] [file exists $target.partial]
} -result {1 0}

# ---------------------------------------------------------------- post-layout form

# The tail of 20 fingers of 10 um is written as the extraction writes it,
# one finger with m; the other devices stay as drawn, and the loads follow
test netlist-post-1 {the post-layout form writes each MOS finger with m and pre_layout=0, and the loads} -body {
    set design [::pemring::design::read [case pair_only.json]]
    set lines [split [::pemring::netlist::text $design [case pair_only.json] post_layout {{wire_a a vss 1.5e-14}}] \n]
    list [lindex [regexp -inline {sg13_lv_nmos\s+.*$} [lsearch -inline -glob $lines Xtail*]] 0] \
        [regexp {npn13G2\s+Nx=2$} [lsearch -inline -glob $lines Xpair_a*]] \
        [regexp -all -inline {\S+} [lsearch -inline -glob $lines Cwire_a*]] \
        [regexp {post-layout form} [lindex $lines 2]]
} -result {{sg13_lv_nmos w=10u l=0.3u pre_layout=0 m=20} 1 {Cwire_a a vss 1.5e-14} 1}

test netlist-post-2 {one finger takes no m, and the schematic form is unchanged by the option} -body {
    list [::pemring::netlist::post_layout sg13_lv_nmos {w 4e-6 l 0.13e-6 ng 1}] \
        [expr {[::pemring::netlist::text [::pemring::design::read [case pair_only.json]] [case pair_only.json] schematic] eq [slurp [case pair_only.spice]]}]
} -result {{w=4u l=0.13u pre_layout=0} 1}

test netlist-post-bad {a form that is neither schematic nor post_layout is an error} -body {
    usage_error {::pemring::netlist::text [::pemring::design::read [case pair_only.json]] [case pair_only.json] layout}
} -result {netlist form layout is neither schematic nor post_layout}

# ---------------------------------------------------------------- bad input

test netlist-bad-1 {a missing key is an error} -body {
    usage_error {::pemring::design::read [case missing_params.json]}
} -result {tests/cases/missing_params.json device feed_a has no key 'params'}

test netlist-bad-2 {a garbled file is an error} -body {
    usage_error {::pemring::design::read [case garbled.json]}
} -match glob -result {design point tests/cases/garbled.json is not valid JSON*}

test netlist-bad-3 {a missing file is an error} -body {
    usage_error {::pemring::design::read [case no_such_design.json]}
} -result {design point tests/cases/no_such_design.json is missing}

test netlist-bad-4 {a length just under 0.1 um is an error} -body {
    usage_error {::pemring::design::read [case short_length.json]}
} -match glob -result {*feed_a: l = '0.099e-6' is not a length*}

test netlist-bad-5 {a length of exactly 0.1 um is accepted} -body {
    dict get [::pemring::design::device [::pemring::design::read [case pair_only.json]] couple] params l
} -result 0.1e-6

test netlist-bad-6 {a wrong node count is an error} -body {
    usage_error {::pemring::design::read [case wrong_nodes.json]}
} -match glob -result {*npn13G2 takes 4 nodes (c b e bn), not 3}

test netlist-bad-7 {a port that reaches no device is an error} -body {
    usage_error {::pemring::design::read [case floating_port.json]}
} -result {tests/cases/floating_port.json: port vout reaches no device}

test netlist-bad-8 {an ideal element is refused} -body {
    usage_error {::pemring::design::read [case unknown_model.json]}
} -match glob -result {*model ideal_resistor is not a kit device*}

test netlist-bad-9 {a JSON array is not a design point} -setup {
    set path [makeFile {[1, 2, 3]} array.json]
} -body {
    usage_error {::pemring::design::read $path}
} -match glob -result {*is not a JSON object}

test netlist-bad-10 {a garbled file writes nothing} -body {
    set target [file join [temporaryDirectory] garbled.spice]
    catch {::pemring::netlist::write [::pemring::design::read [case garbled.json]] [case garbled.json] $target}
    file exists $target
} -result 0

cleanupTests
