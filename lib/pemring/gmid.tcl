# ------------------------------------------------------------------------
# gmid.tcl        gm/ID tables of the thin-oxide devices
# ------------------------------------------------------------------------

namespace eval ::pemring::gmid {
    variable folder build/gmid

    # Grid: lengths in metres, voltages in volts as magnitudes
    variable grid {
        l   {0.13e-6 0.2e-6 0.3e-6 0.5e-6 0.7e-6 1e-6 1.5e-6 2e-6}
        vds {0.05 0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1.0 1.3}
        vsb {0 0.2 0.4 0.6 0.8}
        vgs {0.14 1.3 0.02}
    }

    # Reference device: every table row is for this width and finger count
    variable width   10e-6
    variable fingers 2

    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable operating {ids gm gds gmb vth vdss cgg cgsol cgdol cdd cjd cgs cgd csb cjs}
    variable columns {l vgs vds vsb id_w gm_id gm_gds ft cgg_w cdd_w gds_w vth vdsat gmb_gm cgs_w cgd_w csb_w}

    # Tables read in this process, by path
    variable cache [dict create]

    # Benchmark subset: lengths and gate voltages at one drain voltage
    variable benchmark {
        l   {0.13e-6 0.5e-6 2e-6}
        vds {0.6}
        vsb {0}
        vgs {0.3 0.68 0.02}
    }
}

# ---------------------------------------------------------------- grid

proc ::pemring::gmid::steps {start stop step} {
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [format %.6g [expr {$start + $i * $step}]]
    }
    return $values
}

proc ::pemring::gmid::gate_values {grid} {
    return [steps {*}[dict get $grid vgs]]
}

proc ::pemring::gmid::point_count {grid} {
    return [expr {[llength [dict get $grid l]] * [llength [dict get $grid vds]] \
        * [llength [dict get $grid vsb]] * [llength [gate_values $grid]]}]
}

proc ::pemring::gmid::table_path {device corner} {
    variable folder
    return [file join $folder ${device}_$corner.csv]
}

proc ::pemring::gmid::check_device {device} {
    variable devices
    if {$device ni $devices} {
        error "no gm/ID table is made for $device; the devices are [join $devices {, }]" {} {PEMRING USAGE}
    }
}

# ---------------------------------------------------------------- sweep deck

# One instance per length, drain and body voltage, all on one swept gate;
# the pMOS deck mirrors every voltage so that the table holds magnitudes
proc ::pemring::gmid::instance {li di bi} {
    return x${li}_${di}_$bi
}

proc ::pemring::gmid::vectors {device grid} {
    variable operating
    set names {}
    foreach li [::pemring::ring::range [llength [dict get $grid l]]] {
        foreach di [::pemring::ring::range [llength [dict get $grid vds]]] {
            foreach bi [::pemring::ring::range [llength [dict get $grid vsb]]] {
                foreach parameter $operating {
                    lappend names "@n.[instance $li $di $bi].n$device\[$parameter\]"
                }
            }
        }
    }
    return $names
}

proc ::pemring::gmid::deck {device corner grid} {
    variable width
    variable fingers
    check_device $device
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    lassign [dict get $grid vgs] start stop step

    set lines {}
    lappend lines "* $device gm/ID sweep, $corner corner"
    lappend lines "* written by pemring gmid; rebuilt on every run"
    lappend lines "* [string repeat - 72]"
    lappend lines ""
    lappend lines {*}[::pemring::kit::library_lines $corner]
    lappend lines ""
    lappend lines "* gate, drains and bodies"
    lappend lines [format "%-8s %-8s %-4s %s" Vg g 0 0]
    set index 0
    foreach vds [dict get $grid vds] {
        lappend lines [format "%-8s %-8s %-4s %s" Vd$index d$index 0 [expr {$sign * $vds}]]
        incr index
    }
    set index 0
    foreach vsb [dict get $grid vsb] {
        lappend lines [format "%-8s %-8s %-4s %s" Vb$index b$index 0 [expr {-$sign * $vsb}]]
        incr index
    }
    lappend lines ""
    lappend lines "* devices, [llength [dict get $grid l]] lengths"
    set li 0
    foreach length [dict get $grid l] {
        foreach di [::pemring::ring::range [llength [dict get $grid vds]]] {
            foreach bi [::pemring::ring::range [llength [dict get $grid vsb]]] {
                lappend lines [format "%-10s d%-3s g 0 b%-3s %s w=%s l=%s ng=%d" [instance $li $di $bi] $di $bi \
                    $device [::pemring::netlist::microns $width] [::pemring::netlist::microns $length] $fingers]
            }
        }
        incr li
    }
    set names [vectors $device $grid]
    lappend lines ""
    lappend lines ".save [join $names]"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "dc vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]"
    lappend lines "set filetype=binary"
    lappend lines "write sweep.raw"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- sweep output

# A binary rawfile of one real plot: the variable names, as ngspice lists
# them without their i() or v() wrapper, and the values point by point
proc ::pemring::gmid::raw {path} {
    if {![file readable $path]} {
        error "sweep output $path is missing" {} {PEMRING GMID}
    }
    set channel [open $path rb]
    set text [::read $channel]
    close $channel
    set mark [string first "\nBinary:\n" $text]
    if {$mark < 0} {
        error "$path is not a binary rawfile" {} {PEMRING GMID}
    }
    set header [split [string range $text 0 $mark] \n]
    set body [string range $text [expr {$mark + 9}] end]
    set count ""
    set points ""
    set names {}
    set listing 0
    foreach line $header {
        if {$listing} {
            if {![regexp {^\s+(\d+)\s+(\S+)\s} $line - index name]} {
                continue
            }
            if {$index != [llength $names]} {
                error "$path: variable $index is listed out of order" {} {PEMRING GMID}
            }
            regexp {^[iv]\((.*)\)$} $name - name
            lappend names $name
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^Flags: (.*)$}            {set flags [lindex $match 1]}
            {^No\. Variables: (\d+)$} {set count [lindex $match 1]}
            {^No\. Points: (\d+)$}    {set points [lindex $match 1]}
            {^Variables:$}             {set listing 1}
        }
    }
    if {![info exists flags] || [string trim $flags] ne "real"} {
        error "$path does not hold one real plot" {} {PEMRING GMID}
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        error "$path: the header lists [llength $names] variables, not the $count it announces" {} {PEMRING GMID}
    }
    if {[string length $body] != 8 * $count * $points} {
        error "$path holds [string length $body] bytes of values where $count variables at $points points need [expr {8 * $count * $points}]" {} {PEMRING GMID}
    }
    binary scan $body q* values
    return [dict create names $names points $points values $values]
}

# Table rows from the rawfile of a sweep, in grid order: length, drain,
# body, gate, the gate fastest
proc ::pemring::gmid::sweep_rows {path device grid} {
    variable operating
    set raw [raw $path]
    set names [dict get $raw names]
    set count [llength $names]
    set values [dict get $raw values]
    set gates [gate_values $grid]
    if {[dict get $raw points] != [llength $gates]} {
        error "$path holds [dict get $raw points] gate voltages, not [llength $gates]" {} {PEMRING GMID}
    }
    set positions [dict create]
    foreach name $names position [::pemring::ring::range $count] {
        dict set positions $name $position
    }
    set sweep [lsearch -exact $names v-sweep]
    foreach vgs $gates point [::pemring::ring::range [llength $gates]] {
        set value [lindex $values [expr {$point * $count + $sweep}]]
        if {$sweep < 0 || abs(abs($value) - $vgs) > 1e-6} {
            error "$path point $point: the gate is not at the grid's $vgs V" {} {PEMRING GMID}
        }
    }
    if {[regexp -nocase {nan|inf} $values]} {
        error "$path holds a value that is not a number" {} {PEMRING GMID}
    }

    set rows {}
    set li 0
    foreach length [dict get $grid l] {
        set di 0
        foreach vds [dict get $grid vds] {
            set bi 0
            foreach vsb [dict get $grid vsb] {
                set columns {}
                foreach parameter $operating {
                    set name "@n.[instance $li $di $bi].n$device\[$parameter\]"
                    if {![dict exists $positions $name]} {
                        error "$path has no vector $name" {} {PEMRING GMID}
                    }
                    lappend columns [dict get $positions $name]
                }
                foreach vgs $gates point [::pemring::ring::range [llength $gates]] {
                    set base [expr {$point * $count}]
                    set point_values [lmap column $columns {lindex $values [expr {$base + $column}]}]
                    lappend rows [list $length $vgs $vds $vsb {*}[figures $point_values]]
                }
                incr bi
            }
            incr di
        }
        incr li
    }
    return $rows
}

# Table figures of one operating point, from the values of the operating
# parameters in their listed order; the capacitances add PSP's overlap and
# junction parts, which its intrinsic cgg and cdd leave out. Far below
# threshold with a large body voltage gm can turn negative, and is kept.
proc ::pemring::gmid::figures {values} {
    variable width
    lassign $values ids gm gds gmb vth vdss cgg cgsol cgdol cdd cjd cgs cgd csb cjs
    if {!($ids > 0) || !($gds > 0)} {
        error "a sweep point has ids $ids and gds $gds; the table needs positive values" {} {PEMRING GMID}
    }
    set gate  [expr {$cgg + $cgsol + $cgdol}]
    set drain [expr {$cdd + $cgdol + $cjd}]
    return [format "%.7g %.7g %.7g %.7g %.7g %.7g %.7g %.7g %.7g %.7g %.7g %.7g %.7g" \
        [expr {$ids / $width}] [expr {$gm / $ids}] [expr {$gm / $gds}] \
        [expr {$gm / (2 * acos(-1) * $gate)}] [expr {$gate / $width}] [expr {$drain / $width}] \
        [expr {$gds / $width}] [expr {abs($vth)}] [expr {abs($vdss)}] [expr {$gmb / $gm}] \
        [expr {($cgs + $cgsol) / $width}] [expr {($cgd + $cgdol) / $width}] [expr {($csb + $cjs) / $width}]]
}

# ---------------------------------------------------------------- tables

proc ::pemring::gmid::write_table {path device corner rows} {
    variable columns
    variable width
    variable fingers
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts $channel "# $device at the $corner corner ([::pemring::kit::corner $corner]); written by pemring gmid; rebuild it, do not edit"
    puts $channel "# one device of w = [::pemring::netlist::microns $width] in $fingers fingers; l in m, voltages as magnitudes in V, id_w in A/m, gm_id in 1/V, ft in Hz, capacitances per width (c*_w) in F/m, gds_w in S/m"
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    file rename -force $path.partial $path
    return $path
}

# Sweeps each device at each corner, one ngspice run per pair, and writes
# the tables; returns rows {device corner points path}
proc ::pemring::gmid::build {corners} {
    variable devices
    variable folder
    variable grid
    foreach corner $corners {
        ::pemring::kit::corner $corner
    }
    set jobs {}
    set keys {}
    foreach corner $corners {
        foreach device $devices {
            set run [file join $folder runs ${device}_$corner]
            file delete -force $run
            lappend jobs [list $run sweep.spice [deck $device $corner $grid]]
            lappend keys [list $device $corner $run]
        }
    }
    ::pemring::ngspice::run_many $jobs
    set written {}
    foreach key $keys {
        lassign $key device corner run
        set rows [sweep_rows [file join $run sweep.raw] $device $grid]
        set path [write_table [table_path $device $corner] $device $corner $rows]
        lappend written [list $device $corner [llength $rows] $path]
    }
    return $written
}

# Reads a table and checks that it holds the whole grid in order: length,
# drain, body, gate, the gate fastest. The values are kept as one flat
# list, row after row.
proc ::pemring::gmid::read {path} {
    variable columns
    variable cache
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file readable $path]} {
        error "gm/ID table $path is missing; run pemring gmid first" {} {PEMRING GMID}
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    set skipped 0
    while {[llength $lines] > 0 && [string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr skipped
    }
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: the header is not [join $columns ,]" {} {PEMRING GMID}
    }
    set count [llength $columns]
    set rows [lrange $lines 1 end]
    set flat [split [join $rows ,] ,]
    if {[llength $flat] != $count * [llength $rows] || [llength $rows] == 0} {
        set row [expr {$skipped + 1}]
        foreach line $rows {
            incr row
            if {[llength [split $line ,]] != $count} {
                error "$path line $row: [llength [split $line ,]] fields where the header names $count" {} {PEMRING GMID}
            }
        }
        error "$path holds no rows" {} {PEMRING GMID}
    }
    set index 0
    set garbled [regexp -indices {[^-+.0-9eE,]} [join $flat ,] at]
    foreach field $flat {
        if {![string is double -strict $field] || ($garbled && ![::pemring::ngspice::number $field])} {
            set row [expr {$skipped + 2 + $index / $count}]
            error "$path line $row: [lindex $columns [expr {$index % $count}]] = '$field' is not a number" {} {PEMRING GMID}
        }
        incr index
    }
    set density [lsearch -exact $columns id_w]
    for {set index $density} {$index < [llength $flat]} {incr index $count} {
        if {!([lindex $flat $index] > 0)} {
            error "$path line [expr {$skipped + 2 + $index / $count}]: id_w = [lindex $flat $index] is not positive" {} {PEMRING GMID}
        }
    }

    set table [dict create path $path columns $columns count $count flat $flat]
    set axes [dict create]
    set size 1
    foreach axis {l vds vsb vgs} {
        set axis_values [lsort -real -unique [column $table $axis]]
        if {[llength $axis_values] < 2} {
            error "$path: the $axis axis has [llength $axis_values] value, two at least are needed" {} {PEMRING GMID}
        }
        dict set axes $axis $axis_values
        set size [expr {$size * [llength $axis_values]}]
    }
    if {$size != [llength $rows]} {
        error "$path holds [llength $rows] rows where its axes span $size" {} {PEMRING GMID}
    }
    set index 0
    foreach l [dict get $axes l] {
        foreach vds [dict get $axes vds] {
            foreach vsb [dict get $axes vsb] {
                foreach vgs [dict get $axes vgs] {
                    set found [lrange $flat [expr {$index * $count}] [expr {$index * $count + 3}]]
                    foreach axis {l vgs vds vsb} value $found {
                        if {$value != [set $axis]} {
                            error "$path line [expr {$skipped + 2 + $index}]: $axis = $value breaks the grid order" {} {PEMRING GMID}
                        }
                    }
                    incr index
                }
            }
        }
    }
    dict set table axes $axes
    dict set cache $path $table
    return $table
}

# Every value of one column, row after row
proc ::pemring::gmid::column {table name} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "[dict get $table path] has no column $name" {} {PEMRING GMID}
    }
    set count [dict get $table count]
    set flat [dict get $table flat]
    set values {}
    for {set i $index} {$i < [llength $flat]} {incr i $count} {
        lappend values [lindex $flat $i]
    }
    return $values
}

proc ::pemring::gmid::table {device corner} {
    check_device $device
    ::pemring::kit::corner $corner
    return [read [table_path $device $corner]]
}

# ---------------------------------------------------------------- interpolation

# Lower index and weight of a value on an axis; a value off the axis fails
proc ::pemring::gmid::bracket {table axis value} {
    set values [dict get $table axes $axis]
    set low  [lindex $values 0]
    set high [lindex $values end]
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {![string is double -strict $value] || $value < $low - $slack || $value > $high + $slack} {
        error "$axis = $value lies outside the grid of [dict get $table path] ($low to $high)" {} {PEMRING GMID}
    }
    set i [lsearch -sorted -real -bisect $values $value]
    set i [expr {max(0, min($i, [llength $values] - 2))}]
    set x0 [lindex $values $i]
    set x1 [lindex $values [expr {$i + 1}]]
    set t [expr {max(0.0, min(1.0, ($value - $x0) / double($x1 - $x0)))}]
    return [list $i $t]
}

# Flat row indices and weights of the grid corners around a point; a
# corner of zero weight is left out
proc ::pemring::gmid::weights {table l vgs vds vsb} {
    set axes [dict get $table axes]
    set result {{0 1.0}}
    foreach axis {l vds vsb vgs} value [list $l $vds $vsb $vgs] {
        set size [llength [dict get $axes $axis]]
        lassign [bracket $table $axis $value] i t
        set next {}
        foreach entry $result {
            lassign $entry index weight
            if {$t < 1.0} {
                lappend next [list [expr {$index * $size + $i}] [expr {$weight * (1.0 - $t)}]]
            }
            if {$t > 0.0} {
                lappend next [list [expr {$index * $size + $i + 1}] [expr {$weight * $t}]]
            }
        }
        set result $next
    }
    return $result
}

# Multilinear interpolation over the four axes; the current density is
# interpolated in its logarithm, because it is exponential below threshold
proc ::pemring::gmid::lookup {table column l vgs vds vsb} {
    set offset [lsearch -exact [dict get $table columns] $column]
    if {$offset < 4} {
        error "[dict get $table path] has no column $column to interpolate" {} {PEMRING GMID}
    }
    return [interpolate $table $offset [weights $table $l $vgs $vds $vsb]]
}

proc ::pemring::gmid::interpolate {table offset weights} {
    set count [dict get $table count]
    set flat [dict get $table flat]
    set sum 0.0
    if {[lindex [dict get $table columns] $offset] eq "id_w"} {
        foreach entry $weights {
            lassign $entry index weight
            set sum [expr {$sum + $weight * log([lindex $flat [expr {$index * $count + $offset}]])}]
        }
        return [expr {exp($sum)}]
    }
    foreach entry $weights {
        lassign $entry index weight
        set sum [expr {$sum + $weight * [lindex $flat [expr {$index * $count + $offset}]]}]
    }
    return $sum
}

proc ::pemring::gmid::point {table l vgs vds vsb} {
    variable columns
    set weights [weights $table $l $vgs $vds $vsb]
    set result [dict create]
    set offset 4
    foreach column [lrange $columns 4 end] {
        dict set result $column [interpolate $table $offset $weights]
        incr offset
    }
    dict set result vgs $vgs
    return $result
}

# Gate voltage at which a column reaches a target, at fixed length, drain
# and body. The column must be monotonic in the gate voltage over the part
# of the grid searched, so the segment is found by bisection: id_w rises
# over the whole axis, and gm_id falls above its peak, where the search
# starts. A target that the grid never reaches fails.
proc ::pemring::gmid::gate_for {table column target l vds vsb} {
    set gates [dict get $table axes vgs]
    set logarithm [expr {$column eq "id_w"}]
    if {![string is double -strict $target] || ($logarithm && !($target > 0))} {
        error "$column = $target cannot be reached" {} {PEMRING GMID}
    }
    set low 0
    set high [expr {[llength $gates] - 1}]
    if {$column eq "gm_id"} {
        set peak ""
        foreach vgs $gates index [::pemring::ring::range [llength $gates]] {
            set value [lookup $table $column $l $vgs $vds $vsb]
            if {$peak eq "" || $value > $peak} {
                set peak $value
                set low $index
            }
        }
        if {$low == $high} {
            error "$column has no falling part at l = $l, vds = $vds V, vsb = $vsb V in [dict get $table path]" {} {PEMRING GMID}
        }
    }
    set y_low  [lookup $table $column $l [lindex $gates $low] $vds $vsb]
    set y_high [lookup $table $column $l [lindex $gates $high] $vds $vsb]
    if {($y_low - $target) * ($y_high - $target) > 0 || $y_low == $y_high} {
        error [format "%s = %.4g is out of reach at l = %.3g um, vds = %.4g V, vsb = %.4g V in %s (%.4g to %.4g)" \
            $column $target [expr {$l * 1e6}] $vds $vsb [dict get $table path] $y_low $y_high] {} {PEMRING GMID}
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set y [lookup $table $column $l [lindex $gates $middle] $vds $vsb]
        if {($y_low - $target) * ($y - $target) <= 0} {
            set high $middle
            set y_high $y
        } else {
            set low $middle
            set y_low $y
        }
    }
    if {$logarithm} {
        set t [expr {log($target / $y_low) / log($y_high / $y_low)}]
    } else {
        set t [expr {($target - $y_low) / ($y_high - $y_low)}]
    }
    set v0 [lindex $gates $low]
    return [expr {$v0 + $t * ([lindex $gates $high] - $v0)}]
}

# ---------------------------------------------------------------- benchmark

proc ::pemring::gmid::point_deck {device corner length vgs vds vsb} {
    variable width
    variable fingers
    variable operating
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set lines {}
    lappend lines "* $device operating point, $corner corner"
    lappend lines "* written by pemring gmid benchmark; rebuilt on every run"
    lappend lines "* [string repeat - 72]"
    lappend lines ""
    lappend lines {*}[::pemring::kit::library_lines $corner]
    lappend lines ""
    lappend lines [format "%-8s %-8s %-4s %s" Vg g 0 [expr {$sign * $vgs}]]
    lappend lines [format "%-8s %-8s %-4s %s" Vd d 0 [expr {$sign * $vds}]]
    lappend lines [format "%-8s %-8s %-4s %s" Vb b 0 [expr {-$sign * $vsb}]]
    lappend lines [format "x1 d g 0 b %s w=%s l=%s ng=%d" $device [::pemring::netlist::microns $width] \
        [::pemring::netlist::microns $length] $fingers]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    foreach parameter $operating {
        lappend lines "let $parameter = @n.x1.n$device\[$parameter\]"
        lappend lines "echo $parameter = \$&$parameter"
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Times one sweep of the subset against one run per point of it, one run
# at a time; returns the figures and the largest gm difference
proc ::pemring::gmid::benchmark {device corner} {
    variable folder
    variable benchmark
    variable operating
    check_device $device
    ::pemring::kit::corner $corner
    set base [file join $folder benchmark]
    file delete -force $base

    set start [clock milliseconds]
    set run [file join $base sweep]
    ::pemring::ngspice::run $run sweep.spice [deck $device $corner $benchmark]
    set rows [sweep_rows [file join $run sweep.raw] $device $benchmark]
    set sweep_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    set index 0
    set difference 0.0
    foreach row $rows {
        lassign $row length vgs vds vsb
        set log [::pemring::ngspice::run [file join $base point$index] point.spice \
            [point_deck $device $corner $length $vgs $vds $vsb]]
        set values [::pemring::ngspice::values $log $operating "benchmark point $index"]
        set single [figures [lmap name $operating {dict get $values $name}]]
        set swept [lrange $row 4 end]
        set gm_single [expr {[lindex $single 0] * [lindex $single 1]}]
        set gm_swept  [expr {[lindex $swept 0] * [lindex $swept 1]}]
        set difference [expr {max($difference, abs($gm_single / $gm_swept - 1.0))}]
        incr index
    }
    set point_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [dict create points [llength $rows] sweep_s $sweep_seconds point_s $point_seconds \
        ratio [expr {$point_seconds / max($sweep_seconds, 0.001)}] gm_difference $difference]
}
