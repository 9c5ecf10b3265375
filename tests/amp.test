# ------------------------------------------------------------------------
# amp.test        tuning buffer sizing, its checks and its simulation
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] tables.tcl]

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc error_code {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    return [list [dict get $options -errorcode] $message]
}

# Runs the tool in a folder and returns {status output}
proc tool {folder args} {
    set status [catch {exec tclsh [file join $folder bin pemring] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Runs commands {folder args} at once, one tclsh each, and returns their
# {status output} in order
proc tools {commands} {
    set pipes {}
    foreach command $commands {
        lassign $command folder
        lappend pipes [open |[list tclsh [file join $folder bin pemring] {*}[lrange $command 1 end] 2>@1]]
    }
    set results {}
    foreach pipe $pipes {
        set output [read $pipe]
        set status [catch {close $pipe}]
        lappend results [list $status [string trim $output]]
    }
    return $results
}

# A table written by wrdata with the columns given, one row per list
proc table_file {name header rows} {
    set lines [list " [join $header {    }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.7e $value}] { }]"
    }
    return [spill [file join [makeDirectory tables] $name] "[join $lines \n]\n"]
}

proc table_of {path names} {
    return [::pemring::ngspice::table $path $names]
}

# ---------------------------------------------------------------- synthetic responses

# Open loop A = A0 / (1 + j f / p1), loop gain beta A / (1 + j f / p2),
# supply response flat; 20 points a decade from 1 Hz to 1 GHz
proc response {a0 p1 beta p2 supply} {
    set rows {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {pow(10.0, $k / 20.0)}]
        set gain [expr {$a0 / hypot(1.0, $f / $p1)}]
        set loop [expr {$beta * $gain / hypot(1.0, $f / $p2)}]
        set phase [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
        lappend rows [list $f [expr {20 * log10($gain)}] [expr {20 * log10($loop)}] $phase $supply]
    }
    return $rows
}

set ::columns {frequency gain_db loop_db loop_deg supply_db}

# A0 = 1000 and p1 = 10 kHz give GBW = 10 MHz. The loop gain 500 with a
# second pole at 20 MHz reaches 1 where 5e6 / f = sqrt(1 + (f / 2e7)^2),
# f = 4.8507 MHz, and its phase margin is 180 - 89.882 - 13.636 = 76.48
test reader-open-loop "GBW, unity-gain frequency and phase margin of a two-pole response by hand" -body {
    set path [table_file two_pole.txt $::columns [response 1000 1e4 0.5 2e7 -50]]
    set figures [::pemring::amp::open_loop [table_of $path $::columns]]
    list [format %.2f [dict get $figures dc_gain_db]] [near [dict get $figures gbw_hz] 10e6 0.01] \
        [near [dict get $figures ugf_hz] 4.8507e6 0.01] [format %.1f [dict get $figures phase_margin_deg]]
} -result {60.00 1 1 76.5}

# With the second pole at 2.5 MHz the loop gain of 500 reaches 1 at
# 3.1240 MHz, and the margin is 180 - 89.817 - 51.333 = 38.85 degrees
test reader-open-loop-low-margin "a second pole at 2.5 MHz gives 38.85 degrees by hand" -body {
    set path [table_file low_margin.txt $::columns [response 1000 1e4 0.5 2.5e6 -50]]
    set figures [::pemring::amp::open_loop [table_of $path $::columns]]
    list [near [dict get $figures ugf_hz] 3.1240e6 0.01] [expr {abs([dict get $figures phase_margin_deg] - 38.85) < 0.3}]
} -result {1 1}

test reader-rejection "the supply rejection at 1 MHz is the negated supply response" -body {
    set path [table_file flat.txt $::columns [response 1000 1e4 0.5 2e7 -43.5]]
    format %.2f [::pemring::amp::rejection [table_of $path $::columns] 1e6]
} -result 43.50

# The first fall through a level is taken, whichever of two falls is
# deeper
test reader-first-fall "the first of two falls through a level is taken in either order" -body {
    set frequencies {1 10 100 1000 10000}
    list [::pemring::amp::falling $frequencies {10 -10 10 -20 -20} 0] [::pemring::amp::falling $frequencies {10 -20 10 -10 -10} 0] \
        [::pemring::amp::falling $frequencies {10 10 10 10 10} 0]
} -result {3.1622776601683795 2.154434690031884 {}}

foreach {name rows pattern} {
    small-gain   {{1 2.9 2 0 -50} {10 -1 1 -10 -50} {100 -5 -2 -20 -50}}       {*too small to read a bandwidth}
    no-corner    {{1 40 34 0 -50} {10 39 33 -1 -50} {100 38 32 -2 -50}}         {*never falls 3 dB*}
    loop-under   {{1 40 -0.1 0 -50} {10 30 -6 -10 -50} {100 20 -16 -80 -50}}    {*loop gain starts under 1}
    loop-never   {{1 40 34 0 -50} {10 30 24 -45 -50} {100 20 14 -90 -50}}       {*loop gain never falls to 1}
} {
    test reader-bad-$name "an open-loop table that cannot give its figures fails ($name)" -body {
        set path [table_file $name.txt $::columns $rows]
        error_code {::pemring::amp::open_loop [table_of $path $::columns]}
    } -match glob -result [list {PEMRING MEASURE} $pattern]
}

test reader-bad-outside "a rejection frequency outside the table fails" -body {
    set path [table_file short.txt $::columns {{1 40 34 0 -50} {10 30 24 -45 -50}}]
    error_code {::pemring::amp::rejection [table_of $path $::columns] 1e6}
} -result {{PEMRING MEASURE} {no point brackets 1e+06 Hz}}

test reader-bad-file "a missing and a garbled AC table fail" -body {
    set path [table_file garbled.txt $::columns {{1 40 34 0 -50} {10 30 24 -45 -50}}]
    spill $path [string map {3.0000000e+01 3.0000000e+0l} [slurp $path]]
    list [lindex [error_code {table_of [file join [makeDirectory none] ac0.txt] $::columns}] 0] \
        [lindex [error_code {table_of $path $::columns}] 0] \
        [lindex [error_code {::pemring::amp::open_loop [dict create frequency {1 10}]}] 0]
} -result {{PEMRING MEASURE} {PEMRING MEASURE} {PEMRING MEASURE}}

# ---------------------------------------------------------------- output range reader

# A ramp of the input from 0.05 V to 0.6 V in 10 mV steps; the output is
# twice the input with an error in per cent given by a script of vout
proc ramp {name script} {
    set rows {}
    for {set k 0} {$k <= 55} {incr k} {
        set vin [expr {0.05 + 0.01 * $k}]
        set target [expr {2 * $vin}]
        set error [apply [list v $script] $target]
        lappend rows [list $vin $vin [expr {$target * (1 + $error / 100.0)}]]
    }
    set path [table_file $name {v-sweep input output} $rows]
    return [table_of $path {v-sweep input output}]
}

# The error grows by 1 % per 100 mV below 0.3 V and by 1 % per 100 mV
# above 1.0 V: 1 % is reached at 0.2 V and at 1.1 V
test swing-edges "the output range ends where the error reaches 1 %" -body {
    set data [ramp linear.txt {expr {$v < 0.3 ? (0.3 - $v) * 10 : ($v > 1.0 ? ($v - 1.0) * 10 : 0.0)}}]
    lassign [::pemring::amp::swing $data 0.01] low low_end high high_end
    list [format %.3f $low] $low_end [format %.3f $high] $high_end
} -result {0.200 error 1.100 error}

# Errors of 0.99 % and 1.01 % below 0.55 V: the first keeps the range to
# the ramp's end (0.1 V and 0.99 % high), the second ends it
test swing-limit "an error of 0.99 % is inside the range and 1.01 % is past it" -body {
    set inside [ramp inside.txt {expr {$v < 0.55 ? 0.99 : 0.0}}]
    set past   [ramp past.txt {expr {$v < 0.55 ? 1.01 : 0.0}}]
    lassign [::pemring::amp::swing $inside 0.01] low low_end
    list [format %.4f $low] $low_end [lindex [::pemring::amp::swing $past 0.01] 1]
} -result {0.1010 ramp error}

# Unequal errors on the two sides, in both orders: each side ends at its
# own crossing
test swing-orders "each side of the range ends at its own crossing in either order" -body {
    set a [ramp steep_low.txt {expr {$v < 0.4 ? (0.4 - $v) * 20 : ($v > 0.9 ? ($v - 0.9) * 5 : 0.0)}}]
    set b [ramp steep_high.txt {expr {$v < 0.4 ? (0.4 - $v) * 5 : ($v > 0.9 ? ($v - 0.9) * 20 : 0.0)}}]
    list [format %.3f [lindex [::pemring::amp::swing $a 0.01] 0]] [format %.3f [lindex [::pemring::amp::swing $a 0.01] 2]] \
        [format %.3f [lindex [::pemring::amp::swing $b 0.01] 0]] [format %.3f [lindex [::pemring::amp::swing $b 0.01] 2]]
} -result {0.350 1.100 0.200 0.950}

test swing-bad "a ramp off its target at 0.6 V, with a zero input or too short fails" -body {
    set off [ramp off.txt {expr {2.0}}]
    list [lindex [error_code {::pemring::amp::swing $off 0.01}] 0] \
        [lindex [error_code {::pemring::amp::swing [dict create input {0 0.1 0.3} output {0 0.2 0.6}] 0.01}] 0] \
        [lindex [error_code {::pemring::amp::swing [dict create input {0.3 0.31} output {0.6 0.62}] 0.01}] 0]
} -result {{PEMRING MEASURE} {PEMRING MEASURE} {PEMRING MEASURE}}

# ---------------------------------------------------------------- limits and verdicts

set ::limits [::pemring::amp::limits [file join $::project signoff tune_buffer.limits.toml]]

test limits-read "the locked limits give the four rows and the 1 % accuracy" -body {
    list [dict get $::limits psrr min] [dict get $::limits phase_margin min] [dict get $::limits out_low max] \
        [dict get $::limits out_high min] [::pemring::amp::accuracy $::limits]
} -result {40 60 0.2 1.0 0.01}

foreach {name inside past} {
    psrr         40.01  39.99
    phase_margin 60.01  59.99
    out_low      0.1999 0.2001
    out_high     1.0001 0.9999
} {
    test limits-$name "$name of $inside passes and $past misses" -body {
        list [::pemring::amp::verdict [dict get $::limits $name] $inside] [::pemring::amp::verdict [dict get $::limits $name] $past]
    } -result {pass miss}
}

test limits-bad "a missing or garbled limits file fails" -body {
    set folder [makeDirectory limits]
    set text [slurp [file join $::project signoff tune_buffer.limits.toml]]
    set word [spill [file join $folder word.toml] [string map {{min    = 40} {min    = forty}} $text]]
    set both [spill [file join $folder both.toml] [string map {{min    = 60} "min    = 60\nmax    = 90"} $text]]
    set gone [spill [file join $folder gone.toml] [string map {{name   = "psrr"} {name   = "supply"}} $text]]
    lmap path [list [file join $folder none.toml] $word $both $gone] {lindex [error_code {::pemring::amp::limits $path}] 0}
} -result {{PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE} {PEMRING USAGE}}

test worst-orders "the worst of a figure is picked in either order" -body {
    set figures [dict create]
    foreach corner {typ ff ss} {
        foreach level {0.2 0.6 1.0} {
            dict set figures $corner $level psrr_1mhz_db 50.0
        }
        dict set figures $corner range [dict create out_low_v 0.1 out_high_v 1.1]
    }
    set first $figures
    dict set first typ 0.2 psrr_1mhz_db 41.0
    dict set first ss range out_low_v 0.15
    set last $figures
    dict set last ss 1.0 psrr_1mhz_db 41.0
    dict set last typ range out_low_v 0.15
    list [::pemring::amp::worst_figure $first psrr_1mhz_db least] [::pemring::amp::worst_figure $last psrr_1mhz_db least] \
        [::pemring::amp::worst_figure $first out_low_v greatest] [::pemring::amp::worst_figure $last out_low_v greatest]
} -result {{41.0 {typ 0.2 V}} {41.0 {ss 1.0 V}} {0.15 ss} {0.15 typ}}

test compare-tolerance "a GBW 19.9 % away passes and 20.1 % away fails on either side" -body {
    lmap factor {1.199 0.801 1.201 0.799} {lindex [::pemring::compare::judge 30.0 [expr {30.0 * $factor}] 0.20] 1}
} -result {pass pass fail fail}

# ---------------------------------------------------------------- small-signal network

# An RC low-pass of 1 kohm and 1 nF: at 1 / (2 pi R C) the output is
# 1 / sqrt(2) of the input, 45 degrees behind
test network-rc "an RC low-pass at its corner by hand" -body {
    set elements {{g in out 1e-3} {c out 0 1e-9}}
    lassign [dict get [::pemring::amp::solve $elements {in {1.0 0.0}} [expr {1.0 / (2 * acos(-1) * 1e-6)}]] out] re im
    list [format %.4f [expr {hypot($re, $im)}]] [format %.2f [expr {atan2($im, $re) * 180 / acos(-1)}]]
} -result {0.7071 -45.00}

# Two inverting transconductance stages (1 mS into 100 kohm and 10 pF,
# 2 mS into 10 kohm and 1 pF) and a divider of two 10 kohm resistors,
# which loads the output to 6.667 kohm: A0 = 100 x 13.33 = 1333, poles at
# 159.15 kHz and 23.87 MHz, loop gain 666.7 at DC. |T| = 1 where
# 666.7 = sqrt(1 + (f/p1)^2) sqrt(1 + (f/p2)^2), f = 47.58 MHz, and the
# phase margin is 180 - 89.81 - 63.36 = 26.8 degrees
test network-two-stage "two stages with a divider: DC gain, loop margin by hand" -body {
    set elements {
        {m n1 0 in 0 1e-3} {g n1 0 1e-5} {c n1 0 10e-12}
        {m out 0 n1 0 2e-3} {g out 0 1e-4} {c out 0 1e-12}
        {g out fb 1e-4} {g fb 0 1e-4}
    }
    set a0 [::pemring::amp::complex_magnitude [lindex [::pemring::amp::open_response $elements 1e-3] 0]]
    lassign [::pemring::amp::loop_margin $elements] ugf margin
    list [format %.0f $a0] [near $ugf 47.58e6 0.01] [format %.1f $margin]
} -result {1333 1 26.8}

test network-singular "a network with a floating node fails" -body {
    lindex [error_code {::pemring::amp::solve {{c a b 1e-12} {g in out 1e-3}} {in {1.0 0.0}} 0.0}] 0
} -result {PEMRING GMID}

# ---------------------------------------------------------------- load and passives

set ::loaded [sized_sandbox]
set ::here [pwd]
cd $::loaded
set ::load [::pemring::amp::load]
cd $::here

test load-order "the bank's capacitance falls as vtune rises at every corner" -body {
    lmap corner {typ ff ss} {
        lassign [dict values [dict get $::load $corner load]] low middle high
        expr {$low > $middle && $middle > $high}
    }
} -result {1 1 1}

# Each varactor at vtune 0.2 V is in inversion: its gate of the design
# point (the table's cgg_w at vgs of vref less 0.2 V), two per cell. At the
# buffer's frequencies the gate's bias resistor (0.9 kohm) holds it at vref,
# far below the coupling capacitor's reactance, so each gate loads vtune in
# full; the junctions add to this, so the cell's reading lies above it and
# within 30 % of it
test load-hand "the cell's load at 0.2 V against its two gates held at vref" -body {
    set table [::pemring::gmid::table sg13_lv_nmos typ]
    set varactor [dict get [::pemring::design::device [::pemring::design::read designs/rtwo_cell.json] varactor_a] params]
    set gate [expr {[::pemring::gmid::lookup $table cgg_w [dict get $varactor l] [expr {$::pemring::size::vref - 0.2}] 0.05 0] \
        * [dict get $varactor w]}]
    set hand [expr {2 * $gate}]
    set cell [dict get [dict get $::load typ cell] 0.2]
    list [expr {$cell > $hand}] [expr {$cell < 1.3 * $hand}]
} -result {1 1}

# rppd: 260 ohm per square over w + 6 nm, and two heads of 35e-6 / w,
# from the kit's model; cap_cmim: 1.5 fF/um2 and 0.04 fF/um at typ
test load-passives "the probed rppd and cap_cmim agree with the kit's values by hand within 5 %" -body {
    set probe [dict get $::load typ]
    list [near [dict get $probe sheet] [expr {260.0 * 0.5 / 0.506}] 0.05] [near [dict get $probe head] 140.0 0.05] \
        [near [dict get $probe cmim_area] 1.5e-3 0.05] [near [dict get $probe cmim_edge] 40e-12 0.05]
} -result {1 1 1 1}

# ---------------------------------------------------------------- sizing both topologies

set ::sized [dict create]
foreach topology {twostage foldedcascode} {
    dict set ::sized $topology [sized_sandbox]
}
set ::sizing [dict create]
foreach topology {twostage foldedcascode} result [tools [lmap topology {twostage foldedcascode} {
    list [dict get $::sized $topology] size amp -topology $topology -load varactor
}]] {
    dict set ::sizing $topology $result
}

proc design {topology} {
    return [::json::json2dict [slurp [file join [dict get $::sized $topology] designs tune_buffer_$topology.json]]]
}

foreach topology {twostage foldedcascode} {
    test size-runs-$topology "pemring size amp -topology $topology exits 0 and names its outputs" -body {
        lassign [dict get $::sizing $topology] status output
        list $status [lindex [split [string trim $output] \n] end]
    } -result [list 0 "size amp: wrote designs/tune_buffer_$topology.json, cells/tune_buffer_$topology.spice"]

    test size-rebuilt-$topology "the committed design point and netlist of $topology equal the rebuilt ones" -body {
        lmap path [list designs/tune_buffer_$topology.json cells/tune_buffer_$topology.spice] {
            expr {[slurp [file join [dict get $::sized $topology] $path]] eq [slurp [file join $::project $path]] ? "same" : "$path differs"}
        }
    } -result {same same}

    test size-figures-$topology "every predicted figure of $topology is printed at every corner and level" -body {
        set output [lindex [dict get $::sizing $topology] 1]
        set missing {}
        foreach label {"DC gain" GBW "loop UGF" "phase margin" "PSRR at 1 MHz" load "static error"} {
            if {![regexp -line "^$label\\s+\\S+(\\s+-?\[0-9.e+]+){9}$" $output]} {
                lappend missing $label
            }
        }
        foreach corner {typ ff ss} {
            foreach side {low high} {
                if {![regexp -line "^out_$side $corner\\s+\[0-9.]+\\s+V\\s" $output]} {
                    lappend missing "out_$side $corner"
                }
            }
        }
        set missing
    } -result {}

    test size-cell-$topology "the $topology cell has the ports in out vbuf vss ibias and a generator line" -body {
        set cell [::pemring::design::read [file join [dict get $::sized $topology] designs tune_buffer_$topology.json]]
        set text [slurp [file join [dict get $::sized $topology] cells tune_buffer_$topology.spice]]
        list [dict get $cell ports] [dict get $cell status] [lindex [split $text \n] 2] \
            [lsort -unique [lmap device [dict get $cell devices] {dict get $device model}]]
    } -result [list {in out vbuf vss ibias} "written by pemring size amp -topology $topology -load varactor; rebuild it, do not edit" \
        ".subckt tune_buffer_$topology in out vbuf vss ibias" {cap_cmim rppd sg13_lv_nmos sg13_lv_pmos}]

    # The output stage: an nMOS common source with a pMOS load, Miller
    # capacitor and nulling resistor from its gate to out, and the gain of
    # two set by two equal rppd
    test size-structure-$topology "$topology ends in an nMOS common source with Miller compensation and a gain of 2" -body {
        set cell [::pemring::design::read [file join [dict get $::sized $topology] designs tune_buffer_$topology.json]]
        set by [dict create]
        foreach device [dict get $cell devices] {
            dict set by [dict get $device name] $device
        }
        list [dict get $by output nodes] [dict get $by output model] [dict get $by load nodes] \
            [dict get $by compensation_resistor nodes] [dict get $by compensation_cap nodes] \
            [expr {[dict get $by feedback_top params] eq [dict get $by feedback_bottom params]}] \
            [dict get $by feedback_top nodes] [dict get $by feedback_bottom nodes]
    } -result {{out stage1 vss vss} sg13_lv_nmos {out ibias vbuf vbuf} {stage1 miller vss} {miller out} 1 {out fb vss} {fb vss vss}}

    test size-limits-$topology "the predicted figures of $topology meet every limit at every corner and level" -body {
        set data [design $topology]
        set misses {}
        foreach corner {typ ff ss} {
            foreach level {0.2 0.6 1.0} {
                if {[dict get $data prediction $corner $level phase_margin_deg] < 60} {
                    lappend misses "phase margin $corner $level"
                }
                if {[dict get $data prediction $corner $level psrr_1mhz_db] < 40} {
                    lappend misses "psrr $corner $level"
                }
            }
            if {[dict get $data prediction $corner range out_low_v] > 0.2} {
                lappend misses "out_low $corner"
            }
            if {[dict get $data prediction $corner range out_high_v] < 1.0} {
                lappend misses "out_high $corner"
            }
        }
        set misses
    } -result {}
}

# ---------------------------------------------------------------- bad input writes nothing

set ::outputs {designs/tune_buffer_twostage.json designs/tune_buffer_foldedcascode.json
    cells/tune_buffer_twostage.spice cells/tune_buffer_foldedcascode.spice}

# Each case changes a sandbox whose buffer outputs are removed, runs the
# command and reports the status, whether an output was written, and
# whether the message matched
proc refused {arguments pattern {change {}}} {
    set folder [sized_sandbox]
    apply [list folder $change] $folder
    foreach path $::outputs {
        file delete [file join $folder $path]
    }
    lassign [tool $folder {*}$arguments] status output
    set written [llength [lmap path $::outputs {expr {[file exists [file join $folder $path]] ? $path : [continue]}}]]
    list $status [expr {$written > 0}] [string match $pattern $output]
}

test refuse-topology "an unknown topology is refused" -body {
    refused {size amp -topology threestage -load varactor} {*-topology 'threestage': give twostage or foldedcascode*}
} -result {1 0 1}

test refuse-no-topology "a missing topology is refused" -body {
    refused {size amp -load varactor} {*-topology '': give twostage or foldedcascode*}
} -result {1 0 1}

test refuse-load "an unknown load is refused" -body {
    refused {size amp -topology twostage -load resistor} {*-load 'resistor': the load known is varactor*}
} -result {1 0 1}

test refuse-rtwo-option "an option of size rtwo is refused for size amp, and the reverse" -body {
    list [refused {size amp -topology twostage -f0 17.5e9} {*option -f0 belongs to pemring size rtwo*}] \
        [refused {size rtwo -topology twostage} {*option -topology belongs to pemring size amp*}]
} -result {{1 0 1} {1 0 1}}

test refuse-missing-table "a missing gm/ID table is refused" -body {
    refused {size amp -topology twostage -load varactor} {*gm/ID table build/gmid/sg13_lv_pmos_ss.csv is missing; run pemring gmid first*} {
        file delete [file join $folder build gmid sg13_lv_pmos_ss.csv]
    }
} -result {1 0 1}

test refuse-garbled-table "a garbled gm/ID table is refused" -body {
    refused {size amp -topology foldedcascode -load varactor} {*build/gmid/sg13_lv_nmos_ff.csv line 5000: * is not a number*} {
        set path [file join $folder build gmid sg13_lv_nmos_ff.csv]
        set lines [split [slurp $path] \n]
        lset lines 4999 [string map {, ,x} [lindex $lines 4999]]
        spill $path [join $lines \n]
    }
} -result {1 0 1}

# The pMOS tables cut to lengths up to 0.3 um leave the sources' 0.5 um
# outside the grid
test refuse-outside-grid "a design point outside the tables' grid is refused" -body {
    refused {size amp -topology twostage -load varactor} {*l = 0.5e-6 lies outside the grid of build/gmid/sg13_lv_pmos_ss.csv*} {
        foreach corner {typ ff ss} {
            set path [file join $folder build gmid sg13_lv_pmos_$corner.csv]
            set kept {}
            foreach line [split [string trim [slurp $path]] \n] {
                if {![regexp {^([0-9.e-]+),} $line - l] || $l <= 0.3e-6} {
                    lappend kept $line
                }
            }
            spill $path "[join $kept \n]\n"
        }
    }
} -result {1 0 1}

# ---------------------------------------------------------------- against the simulation at typ

set ::compared [tools [lmap topology {twostage foldedcascode} {list [dict get $::sized $topology] compare gbw -topology $topology}]]

proc simulated {topology} {
    set path [file join [dict get $::sized $topology] build amp bench $topology typ results.csv]
    set rows [dict create]
    foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {
        lassign [split $line ,] corner figure value
        dict set rows $figure $value
    }
    return $rows
}

foreach topology {twostage foldedcascode} result $::compared {
    test compare-gbw-$topology "the predicted GBW of $topology lies within 20 % of the AC run at typ, with the phase margin beside it" -body {
        lassign $result status output
        list $status [regexp -line "^$topology\\s+GBW at typ, 0.6 V \\(MHz\\)\\s+\\S+\\s+\\S+\\s+\\S+\\s+within 20 %\\s+pass$" $output] \
            [regexp -line "^$topology\\s+phase margin at typ, 0.6 V \\(deg\\)\\s+\[0-9.]+\\s+\[0-9.]+\\s" $output]
    } -result {0 1 1}

    # The second simulation of each kind of figure: DC gain within 2 dB,
    # unity-gain frequency within 20 %, phase margin within 5 degrees,
    # supply rejection within 4 dB, each output limit within 30 mV (the
    # prediction's upper limit is a lower bound where the grid ends)
    test compare-figures-$topology "the predicted figures of $topology agree with the AC run and the ramp at typ" -body {
        set data [design $topology]
        set sim [simulated $topology]
        set misses {}
        foreach level {0.2 0.6 1.0} {
            set predicted [dict get $data prediction typ $level]
            foreach {name key simulated tolerance kind} [list \
                "DC gain"  dc_gain_db       dc_gain_db_$level   2.0  absolute \
                "UGF"      ugf_hz           ugf_mhz_$level      0.20 ratio \
                "margin"   phase_margin_deg pm_deg_$level       5.0  absolute \
                "PSRR"     psrr_1mhz_db     psrr_1mhz_db_$level 4.0  absolute] {
                set p [dict get $predicted $key]
                set s [dict get $sim $simulated]
                if {$kind eq "ratio"} {
                    set p [expr {$p / 1e6}]
                    set off [expr {abs($s / $p - 1.0) > $tolerance}]
                } else {
                    set off [expr {abs($s - $p) > $tolerance}]
                }
                if {$off} {
                    lappend misses [format "%s at %s V: %.4g predicted, %.4g simulated" $name $level $p $s]
                }
            }
        }
        set range [dict get $data prediction typ range]
        if {abs([dict get $range out_low_v] - [dict get $sim out_low_v]) > 0.03} {
            lappend misses "out_low: [dict get $range out_low_v] predicted, [dict get $sim out_low_v] simulated"
        }
        if {[dict get $sim out_high_v] < [dict get $range out_high_v] - 0.03} {
            lappend misses "out_high: [dict get $range out_high_v] predicted, [dict get $sim out_high_v] simulated"
        }
        set misses
    } -result {}
}

test compare-gbw-past "pemring compare gbw exits 1 on a simulation 20.1 % over the prediction, 0 at 19.9 %" -body {
    set folder [dict get $::sized twostage]
    set predicted [dict get [design twostage] prediction typ 0.6 gbw_hz]
    set results {}
    foreach factor {1.201 1.199} {
        set rows [list "corner,figure,value" "typ,gbw_mhz_0.6,[expr {$predicted / 1e6 * $factor}]" "typ,pm_deg_0.6,70"]
        set path [spill [file join $folder shifted.csv] "[join $rows \n]\n"]
        lassign [tool $folder compare gbw -topology twostage -simulated $path] status output
        lappend results $status [lindex [split [string trim $output] \n] end]
    }
    set results
} -result {1 {pemring: the predicted GBW misses the simulation} 0 {compare: 1 of 1 GBW figures within tolerance}}

test compare-gbw-missing "pemring compare gbw without a design point or with garbled results fails" -body {
    set folder [sandbox]
    file delete [file join $folder designs tune_buffer_twostage.json]
    lassign [tool $folder compare gbw -topology twostage] missing
    set sized [dict get $::sized foldedcascode]
    set path [spill [file join $sized garbled.csv] "corner,figure,value\ntyp,gbw_mhz_0.6,fast\ntyp,pm_deg_0.6,70\n"]
    lassign [tool $sized compare gbw -topology foldedcascode -simulated $path] garbled
    list $missing $garbled
} -result {1 1}

test compare-options "the options of compare gbw are refused for the frequency comparison" -body {
    set folder [sandbox]
    list [lindex [tool $folder compare -topology twostage] 0] [lindex [tool $folder compare -corner ss] 0] \
        [string match "*option -corner belongs to pemring compare gbw*" [lindex [tool $folder compare -corner ss] 1]] \
        [string match "*unknown corner tt*" [lindex [tool $folder compare gbw -corner tt] 1]]
} -result {1 1 1 1}

cleanupTests
