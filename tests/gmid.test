# ------------------------------------------------------------------------
# gmid.test       gm/ID tables, their reader and interpolation
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] tables.tcl]

# ---------------------------------------------------------------- helpers

proc case {name} {
    return [file join $::project tests cases gmid $name]
}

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

proc gmid_error {script} {
    set status [catch {uplevel 1 $script} message options]
    if {!$status} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne {PEMRING GMID}} {
        return "wrong error code [dict get $options -errorcode]: $message"
    }
    return $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A copy of the small table with its text changed, read afresh
proc garbled {name map} {
    set path [file join [makeDirectory garbled] $name.csv]
    spill $path [string map $map [slurp [case small.csv]]]
    return $path
}

set small [::pemring::gmid::read [case small.csv]]

# ---------------------------------------------------------------- grid

test grid-count "the grid has 8 lengths, 14 drain, 5 body and 59 gate voltages" -body {
    set grid $::pemring::gmid::grid
    list [llength [dict get $grid l]] [llength [dict get $grid vds]] [llength [dict get $grid vsb]] \
        [llength [::pemring::gmid::gate_values $grid]] [::pemring::gmid::point_count $grid]
} -result {8 14 5 59 33040}

test grid-lengths "the grid holds the lengths 0.13, 0.2, 0.3, 0.5, 1 and 2 um" -body {
    set lengths [lmap l [dict get $::pemring::gmid::grid l] {format %.3g [expr {$l * 1e6}]}]
    lmap l {0.13 0.2 0.3 0.5 1 2} {expr {$l in $lengths}}
} -result {1 1 1 1 1 1}

test deck-one-load "a sweep deck loads the models once and sweeps one gate for every device" -body {
    set text [::pemring::gmid::deck sg13_lv_pmos ss $::pemring::gmid::grid]
    list [regexp -all -line {^\.lib .*cornerMOSlv\.lib mos_ss$} $text] [regexp -all -line {^x\d+_\d+_\d+ } $text] \
        [regexp -all -line {^dc vg -0.14 -1.3 -0.02$} $text] [regexp -all -line {^\.temp 125$} $text]
} -result {1 560 1 1}

# ---------------------------------------------------------------- interpolation

test lookup-on-grid "a grid point returns the table's values" -body {
    list [format %.7g [::pemring::gmid::lookup $small id_w 1e-6 0.4 0.2 0]] \
        [format %.7g [::pemring::gmid::lookup $small gm_id 2e-6 0.5 0.6 0.4]] \
        [format %.7g [::pemring::gmid::lookup $small gm_gds 2e-6 0.3 0.6 0]]
} -result {65.51778 14.2 40.6}

# gm_gds between l = 1 and 2 um at its mean: (10.2 + 40.2) / 2 = 25.2;
# id_w between 0.3 and 0.4 V is exponential, so its log-interpolation at
# 0.35 V is exp(3.5) x 1.2 = 39.74 within the table's 7 digits
test lookup-between "points between grid values interpolate by hand" -body {
    list [format %.4f [::pemring::gmid::lookup $small gm_gds 1.5e-6 0.3 0.2 0]] \
        [format %.2f [::pemring::gmid::lookup $small id_w 1e-6 0.35 0.2 0]] \
        [format %.4f [::pemring::gmid::lookup $small gm_id 1.25e-6 0.325 0.3 0.1]]
} -result {25.2000 39.74 19.5500}

# gm_id falls with vgs and rises with l: the same interpolation from
# either neighbour, in either order of the values
test lookup-orders "unequal neighbours interpolate alike in both orders" -body {
    lmap {column l vgs} {gm_id 1e-6 0.45 gm_id 1.5e-6 0.3 gm_gds 1.75e-6 0.3 gm_gds 1.25e-6 0.3} {
        format %.4f [::pemring::gmid::lookup $small $column $l $vgs 0.2 0]
    }
} -result {14.0000 20.5000 32.7000 17.7000}

foreach {name arguments pattern} {
    l-low    {1e-6 0.4 0.2 0 l 0.999e-6}   {l = 0.999e-6 lies outside the grid *}
    l-high   {1e-6 0.4 0.2 0 l 2.001e-6}   {l = 2.001e-6 lies outside the grid *}
    vgs-low  {1e-6 0.4 0.2 0 vgs 0.299}    {vgs = 0.299 lies outside the grid *}
    vgs-high {1e-6 0.4 0.2 0 vgs 0.501}    {vgs = 0.501 lies outside the grid *}
    vds-high {1e-6 0.4 0.2 0 vds 0.601}    {vds = 0.601 lies outside the grid *}
    vsb-low  {1e-6 0.4 0.2 0 vsb -0.001}   {vsb = -0.001 lies outside the grid *}
} {
    test lookup-outside-$name "a point just outside the grid fails ($name)" -body {
        lassign $arguments l vgs vds vsb axis value
        set $axis $value
        gmid_error {::pemring::gmid::lookup $small gm_id $l $vgs $vds $vsb}
    } -match glob -result $pattern
}

test lookup-column "a column the table does not hold fails" -body {
    gmid_error {::pemring::gmid::lookup $small gain 1e-6 0.4 0.2 0}
} -match glob -result {* has no column gain to interpolate}

# ---------------------------------------------------------------- inverse

# id_w = exp(10 vgs) x 1.2 at l = 1 um, vds = 0.2 V: 100 A/m at
# vgs = ln(100 / 1.2) / 10 = 0.44228 V; gm_id = 32 - 40 vgs = 15 at
# 0.425 V
test gate-for "the gate voltage for a current density and for a gm/ID" -body {
    list [format %.5f [::pemring::gmid::gate_for $small id_w 100 1e-6 0.2 0]] \
        [format %.5f [::pemring::gmid::gate_for $small gm_id 15 1e-6 0.2 0]]
} -result {0.44228 0.42500}

test gate-for-reach "a density or gm/ID the grid does not reach fails" -body {
    list [gmid_error {::pemring::gmid::gate_for $small id_w 300 1e-6 0.2 0}] \
        [gmid_error {::pemring::gmid::gate_for $small gm_id 20.5 1e-6 0.2 0}] \
        [gmid_error {::pemring::gmid::gate_for $small id_w -1 1e-6 0.2 0}]
} -match glob -result {{id_w = 300 is out of reach *} {gm_id = 20.5 is out of reach *} {id_w = -1 cannot be reached}}

# ---------------------------------------------------------------- bad tables

test table-missing "a missing table fails" -body {
    gmid_error {::pemring::gmid::read [case no_such_table.csv]}
} -match glob -result {gm/ID table */no_such_table.csv is missing; run pemring gmid first}

foreach {name map pattern} {
    word      {1e-6,0.4,0.2,0,65.51778 1e-6,0.4,0.2,0,65.5l778}        {*line 5: id_w = '65.5l778' is not a number}
    nan       {1e-6,0.4,0.2,0,65.51778 1e-6,0.4,0.2,0,nan}            {*line 5: id_w = 'nan' is not a number}
    short     {1e-6,0.4,0.2,0,65.51778,16,10.2,1 1e-6,0.4,0.2,0,65.51778,16}  {*line 5: 15 fields where the header names 17}
    extra     {1e-6,0.4,0.2,0,65 1e-6,0.45,0.2,0,65}                  {* holds 24 rows where its axes span 32}
    header    {l,vgs,vds,vsb,id_w l,vgs,vds,vsb,idw}                   {*the header is not l,vgs,vds,vsb,id_w,*}
    zero      {1e-6,0.4,0.2,0,65.51778 1e-6,0.4,0.2,0,0}              {*line 5: id_w = 0 is not positive}
} {
    test table-garbled-$name "a garbled table fails ($name)" -body {
        gmid_error {::pemring::gmid::read [garbled $name $map]}
    } -match glob -result $pattern
}

test table-missing-row "a table with a row left out fails" -body {
    set lines [split [string trim [slurp [case small.csv]]] \n]
    set path [spill [file join [makeDirectory cut] cut.csv] "[join [lreplace $lines 10 10] \n]\n"]
    gmid_error {::pemring::gmid::read $path}
} -match glob -result {* holds 23 rows where its axes span 24}

test table-order "a table with two rows swapped fails" -body {
    set lines [split [string trim [slurp [case small.csv]]] \n]
    set swapped [lreplace $lines 3 4 [lindex $lines 4] [lindex $lines 3]]
    set path [spill [file join [makeDirectory swap] swap.csv] "[join $swapped \n]\n"]
    gmid_error {::pemring::gmid::read $path}
} -match glob -result {* line 4: vgs = 0.4 breaks the grid order}

test table-empty "an empty table fails" -body {
    set path [spill [file join [makeDirectory empty] empty.csv] ""]
    gmid_error {::pemring::gmid::read $path}
} -match glob -result {*: the header is not *}

# ---------------------------------------------------------------- rawfile

proc rawfile {path names points values {flags real}} {
    set header "Title: test\nPlotname: DC transfer characteristic\nFlags: $flags\nNo. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    set channel [open $path wb]
    puts -nonewline $channel "${header}Binary:\n[binary format q* $values]"
    close $channel
    return $path
}

test raw-read "a binary rawfile gives its names without wrappers and its values" -body {
    set path [rawfile [file join [makeDirectory raw] good.raw] {v(v-sweep) i(@n.x0.n[ids]) v(a)} 2 {0.1 1e-6 0.5 0.2 2e-6 0.6}]
    set raw [::pemring::gmid::raw $path]
    join [list {*}[dict get $raw names] [dict get $raw points] {*}[lmap value [dict get $raw values] {format %g $value}]] " "
} -result {v-sweep @n.x0.n[ids] a 2 0.1 1e-06 0.5 0.2 2e-06 0.6}

test raw-bad "a missing, complex, short or foreign rawfile fails" -body {
    set folder [makeDirectory rawbad]
    set short [rawfile [file join $folder short.raw] {v(v-sweep) v(a)} 2 {0.1 0.5 0.2}]
    set complex [rawfile [file join $folder complex.raw] {v(v-sweep) v(a)} 1 {0.1 0.5} complex]
    set text [spill [file join $folder text.raw] "Title: x\nValues:\n0 1\n"]
    lmap path [list [file join $folder none.raw] $short $complex $text] pattern {
        {* is missing} {* holds 24 bytes of values where 2 variables at 2 points need 32} {* does not hold one real plot}
        {* is not a binary rawfile}
    } {
        string match $pattern [gmid_error {::pemring::gmid::raw $path}]
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------- tables against ngspice

set ::tables [gmid_tables]

# One device of the table's width and fingers at one bias: operating
# point, then AC on the gate and on the drain for the capacitances
proc direct {device corner l vgs vds vsb} {
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set lines [list "* direct operating point" {*}[::pemring::kit::library_lines $corner]]
    lappend lines "Vg g 0 dc [expr {$sign * $vgs}] ac 1" "Vd d 0 [expr {$sign * $vds}]" "Vb b 0 [expr {-$sign * $vsb}]"
    lappend lines "Vg2 g2 0 [expr {$sign * $vgs}]" "Vd2 d2 0 dc [expr {$sign * $vds}] ac 1"
    foreach {name drain gate} {x1 d g x2 d2 g2} {
        lappend lines "$name $drain $gate 0 b $device w=10u l=[::pemring::netlist::microns $l] ng=2"
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach parameter {ids gm gds} {
        lappend lines "let $parameter = @n.x1.n$device\[$parameter\]" "echo $parameter = \$&$parameter"
    }
    lappend lines "ac lin 1 1e6 1e6" "let cgg = -imag(i(vg)) / (2 * pi * 1e6)" "let cdd = -imag(i(vd2)) / (2 * pi * 1e6)"
    lappend lines "echo cgg = \$&cgg" "echo cdd = \$&cdd" ".endc" ".end"
    set folder [makeDirectory direct_${device}_$corner]
    set log [::pemring::ngspice::run $folder direct.spice "[join $lines \n]\n"]
    return [::pemring::ngspice::values $log {ids gm gds cgg cdd} "direct $device"]
}

foreach {device corner l vgs vds vsb} {
    sg13_lv_nmos typ 0.5e-6 0.5 0.6 0.2
    sg13_lv_pmos ss  1e-6   0.4 0.3 0.4
} {
    test table-direct-$device-$corner "a grid point of $device at $corner agrees with a direct operating point within 2 %" -body {
        set table [::pemring::gmid::table $device $corner]
        set point [::pemring::gmid::point $table $l $vgs $vds $vsb]
        set op [direct $device $corner $l $vgs $vds $vsb]
        set width 10e-6
        set pairs [list \
            id_w   [expr {[dict get $op ids] / $width}] \
            gm_id  [expr {[dict get $op gm] / [dict get $op ids]}] \
            gm_gds [expr {[dict get $op gm] / [dict get $op gds]}]]
        lmap {key value} $pairs {expr {[near [dict get $point $key] $value 0.02] ? "ok" : "$key [dict get $point $key] against $value"}}
    } -result {ok ok ok}

    # The tables add overlap and junction capacitance to PSP's intrinsic
    # cgg and cdd; an AC run of the same device measures the totals
    test table-capacitance-$device-$corner "Cgg and Cdd per width agree with an AC run within 5 %" -body {
        set table [::pemring::gmid::table $device $corner]
        set point [::pemring::gmid::point $table $l $vgs $vds $vsb]
        set op [direct $device $corner $l $vgs $vds $vsb]
        set width 10e-6
        list [near [expr {[dict get $point cgg_w] * $width}] [dict get $op cgg] 0.05] \
            [near [expr {[dict get $point cdd_w] * $width}] [dict get $op cdd] 0.05]
    } -result {1 1}
}

# gm / ID = d ln(ID) / d VGS: from the currents 20 mV either side of
# 0.4 V of sg13_lv_nmos at l = 1 um, vds = 0.6 V, typ, by hand
test table-gm-id-hand "gm/ID at one point matches the slope of ln ID between two nearby currents within 3 %" -body {
    set table [::pemring::gmid::table sg13_lv_nmos typ]
    set below [::pemring::gmid::lookup $table id_w 1e-6 0.38 0.6 0]
    set above [::pemring::gmid::lookup $table id_w 1e-6 0.42 0.6 0]
    set slope [expr {log($above / $below) / 0.04}]
    near [::pemring::gmid::lookup $table gm_id 1e-6 0.4 0.6 0] $slope 0.03
} -result 1

test table-ft-hand "fT is gm over 2 pi Cgg at one point" -body {
    set table [::pemring::gmid::table sg13_lv_pmos typ]
    set point [::pemring::gmid::point $table 0.2e-6 0.7 0.5 0]
    set gm [expr {[dict get $point gm_id] * [dict get $point id_w]}]
    near [dict get $point ft] [expr {$gm / (2 * acos(-1) * [dict get $point cgg_w])}] 0.001
} -result 1

# ---------------------------------------------------------------- command

test command-corner "pemring gmid -corner typ writes both tables of typ" -body {
    set folder [sandbox]
    lassign [pemring $folder gmid -corner typ] status output
    set table [::pemring::gmid::read [file join $folder build gmid sg13_lv_pmos_typ.csv]]
    list $status [regexp {gmid: wrote 2 tables in [0-9.]+ s, one ngspice run per device and corner} $output] \
        [regexp {gmid: grid of 8 lengths \(0.13, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2 um\), 14 drain and 5 body voltages, 59 gate voltages from 0.14 V to 1.3 V} $output] \
        [llength [dict get $table axes vgs]] [file exists [file join $folder build gmid sg13_lv_nmos_ff.csv]] \
        [string match "# sg13_lv_pmos at the typ corner *written by pemring gmid*" [slurp [file join $folder build gmid sg13_lv_pmos_typ.csv]]]
} -result {0 1 1 59 0 1}

foreach {name arguments pattern} {
    corner     {gmid -corner tt}                       {*unknown corner tt*}
    device     {gmid -device sg13_lv_nmos}             {*option -device belongs to pemring gmid benchmark*}
    word       {gmid tables}                           {*usage: pemring gmid*}
    bench-two  {gmid benchmark -corner typ,ff}         {*runs at one corner, not typ,ff*}
    bench-dev  {gmid benchmark -device npn13G2}        {*no gm/ID table is made for npn13G2*}
    option     {gmid -length 1u}                       {*unknown option -length*}
} {
    test command-refused-$name "pemring gmid refuses [lrange $arguments 1 end] and writes nothing" -body {
        set folder [sandbox]
        set before [listing $folder]
        lassign [pemring $folder {*}$arguments] status output
        list $status [string match $pattern $output] [expr {[listing $folder] eq $before}]
    } -result {1 1 1}
}

cleanupTests
