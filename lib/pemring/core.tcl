# ------------------------------------------------------------------------
# core.tcl        command benches of the extracted core
# ------------------------------------------------------------------------

namespace eval ::pemring::core {
    variable benches {tap tune}
    variable record  build/layout/rtwo_core.ring.json
    variable table   build/pex/rtwo_core.sections.csv
    variable design  designs/rtwo.json

    # kicked at the taps
    variable kick    1e-3
    variable decay   5e9

    # A corner run settles 4 ns and measures 2 ns at 1 ps. A mismatch
    # sample runs finger by finger at a third of that cost, which held the
    # tap figures within 0.01 GHz and 0.05 degrees of the corner timing.
    # The check of the collapse runs both netlists at the sample timing,
    # each as written.
    variable timing {
        corner {step 1e-12    settle 4e-9   stop 6e-9}
        sample {step 1.25e-12 settle 1.5e-9 stop 2.5e-9}
        check  {step 1.25e-12 settle 1.5e-9 stop 2.5e-9}
    }

    # Largest differences between the collapsed and the finger-by-finger
    # netlist in the check of the collapse
    variable form_tolerance {f_ghz 0.01 step_deg 0.05}
}

# ---------------------------------------------------------------- inputs

proc ::pemring::core::environment {} {
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VBUF SIGNOFF_VTUNE_MIN SIGNOFF_VTUNE_MAX}
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$name is not set; pemring core runs as a signoff command bench" {} {PEMRING USAGE}
        }
    }
    foreach name [lrange $names 3 end] {
        if {![string is double -strict $::env($name)]} {
            error "$name = '$::env($name)' is not a number" {} {PEMRING USAGE}
        }
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
    set seed   [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    return [dict create header $::env(SIGNOFF_HEADER) netlist $::env(SIGNOFF_NETLIST) folder $::env(SIGNOFF_DIR) \
        vdd $::env(SIGNOFF_VDD) vbuf $::env(SIGNOFF_VBUF) vtune_min $::env(SIGNOFF_VTUNE_MIN) \
        vtune_max $::env(SIGNOFF_VTUNE_MAX) corner $corner seed $seed kind [kind $seed]]
}

# A run with a seed is a mismatch sample, any other a corner run
proc ::pemring::core::kind {seed} {
    return [expr {$seed eq "" ? "corner" : "sample"}]
}

proc ::pemring::core::timing {kind} {
    variable timing
    if {![dict exists $timing $kind]} {
        error "no run timing for a run of kind '$kind'" {} {PEMRING USAGE}
    }
    return [dict get $timing $kind]
}

# The netlist text as a run of this kind takes it, with the count of
# instances written finger by finger. A mismatch sample runs its MOS
# fingers apart, because the kit draws the width and length offsets once
# per instance; a corner run takes the collapsed instances as extracted.
proc ::pemring::core::device_form {text kind where} {
    timing $kind
    if {$kind eq "sample"} {
        return [::pemring::extract::expand $text $where]
    }
    return [list $text 0]
}

# The sections table: resistor name to {layer length l}
proc ::pemring::core::sections_table {path} {
    set rows {}
    foreach entry [::pemring::extract::csv_rows $path "sections table" resistor,layer,length_um,c_ground_f,c_other_f,l_h] {
        lassign $entry row fields
        lassign $fields name layer length ground other inductance
        foreach value [list $length $ground $other $inductance] {
            ::pemring::extract::value $value "$path line $row"
        }
        if {[dict exists $rows $name]} {
            error "$path line $row: $name is listed twice" {} {PEMRING USAGE}
        }
        dict set rows $name [dict create layer $layer length [expr {$length * 1e-6}] l $inductance]
    }
    if {[dict size $rows] == 0} {
        error "$path lists no section" {} {PEMRING USAGE}
    }
    return $rows
}

# ---------------------------------------------------------------- line

# The rise of R' over its DC value at f0 and at 3 f0, per metre, for the
# ring's TopMetal2 line with the plane's return and for the stub's strip
proc ::pemring::core::excess {design} {
    set stack    [dict get $design stack]
    set f0       [dict get $design f0]
    set f_high   [expr {min(3.0 * $f0, 100e9)}]
    set found    {}
    set line     [dict get $design line]
    set high     [::pemring::line::model $stack [dict get $design width] [dict get $design spacing] $f_high \
        [dict get $design loss_tangent]]
    dict set found ring [list [expr {[dict get $line r] - [dict get $line r_dc]}] \
        [expr {[dict get $high r] - [dict get $line r_dc]}]]
    set stub [dict get $design stub]
    dict set found stub [list [expr {[dict get $stub r] - [dict get $stub r_dc]}] \
        [expr {[dict get $stub r] - [dict get $stub r_dc]}]]
    return [list $f0 $f_high $found]
}

# The extracted netlist at top level, each section resistor followed by its
# inductor and, where the line's loss rises with frequency, a branch of R
# and L in parallel fitted so that the section's resistance is its DC value
# plus the line model's rise at f0 and at 3 f0
proc ::pemring::core::netlist {text table design ring} {
    lassign [excess $design] f0 f_high rises
    set ring_net [dict get $ring net]
    set lines {}
    set seen {}
    set fitted 0
    set skipped 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.subckt .ends}} {
            continue
        }
        set name [lindex $words 0]
        if {![dict exists $table $name]} {
            lappend lines $line
            continue
        }
        if {[llength $words] != 4} {
            error "section resistor line '$line' is not R name node node value" {} {PEMRING USAGE}
        }
        lassign $words name from to value
        set r_dc [::pemring::extract::value $value "section $name"]
        set row [dict get $table $name]
        set kind [expr {[string match "R${ring_net}_s*" $name] ? "ring" : "stub"}]
        lassign [dict get $rises $kind] rise_low rise_high
        set length [dict get $row length]
        set middle "${name}_l"
        lappend lines "$name $from $middle $r_dc"
        set branch {}
        if {$rise_low > 0 && $rise_high > $rise_low} {
            set catch [catch {::pemring::line::skin_branch $r_dc [expr {$r_dc + $rise_low * $length}] \
                [expr {$r_dc + $rise_high * $length}] $f0 $f_high} branch]
            if {$catch} {
                set branch {}
            }
        }
        if {[llength $branch] == 3} {
            lassign $branch r0 r1 l1
            lappend lines "L${name} $middle ${name}_s [dict get $row l]"
            lappend lines "R${name}_skin ${name}_s $to $r1"
            lappend lines "L${name}_skin ${name}_s $to $l1"
            incr fitted
        } else {
            # a strip thinner than its skin depth: its AC rise is a resistor
            lappend lines "L${name} $middle ${name}_s [dict get $row l]"
            lappend lines "R${name}_ac ${name}_s $to [expr {max($rise_low * $length, 1e-6)}]"
            incr skipped
        }
        dict set seen $name 1
    }
    set missing [lmap name [dict keys $table] {expr {[dict exists $seen $name] ? [continue] : $name}}]
    if {[llength $missing] > 0} {
        error "the netlist has no resistor for [llength $missing] sections of the table, such as [lindex $missing 0]" {} {PEMRING USAGE}
    }
    return [list [join $lines \n] $fitted $skipped]
}

# The line model's mutual capacitance and inductance between the two
# conductors: each ring section faces the sections half the ring further
# on, where the conductor passes on the other lane; the capacitance of each
# overlap goes half to the start nodes and half to the end nodes of the two
# sections, and the inductance couples the two sections' inductors by the
# overlap's share of each
proc ::pemring::core::mutual {ring design table} {
    set line [dict get $design line]
    set c_mutual [expr {([dict get $line c_odd] - [dict get $line c_even]) / 2.0}]
    set l_mutual [expr {([dict get $line l_even] - [dict get $line l_odd]) / 2.0}]
    set couplings {}
    set sections [dict get $ring sections]
    set ends [::pemring::extract::nodes $ring]
    set total 0.0
    foreach section $sections {
        set total [expr {$total + [dict get $section length]}]
    }
    set half [expr {$total / 2.0}]
    set lines {}
    set index 0
    foreach one $sections {
        set start [expr {[dict get $one start] + $half}]
        set end   [expr {[dict get $one end] + $half}]
        foreach other $sections {
            foreach shift [list 0.0 $total] {
                set low  [expr {max($start, [dict get $other start] + $shift)}]
                set high [expr {min($end, [dict get $other end] + $shift)}]
                if {$high - $low <= 1e-3} {
                    continue
                }
                set value [expr {$c_mutual * ($high - $low) * 1e-6 / 2.0}]
                lassign [dict get $ends [dict get $one name]] a0 a1
                lassign [dict get $ends [dict get $other name]] b0 b1
                lappend lines "Cmut[incr index] $a0 $b0 $value" "Cmut[incr index] $a1 $b1 $value"

                # each overlap once, from the section that comes first
                set pair [lsort [list [dict get $one name] [dict get $other name]]]
                if {[lindex $pair 0] ne [dict get $one name]} {
                    continue
                }
                set inductances [lmap name $pair {
                    if {![dict exists $table R$name]} {
                        error "section R$name has no row in the section table" {} {PEMRING USAGE}
                    }
                    dict get $table R$name l
                }]
                set mutual [expr {$l_mutual * ($high - $low) * 1e-6}]
                dict set couplings $pair [expr {[::pemring::extract::dict_value $couplings [list $pair]] + $mutual}]
            }
        }
    }
    set index 0
    dict for {pair mutual} $couplings {
        lassign $pair one other
        set product [expr {[dict get $table R$one l] * [dict get $table R$other l]}]
        if {!($product > 0)} {
            error "sections R$one and R$other need an inductance to couple" {} {PEMRING USAGE}
        }
        lappend lines [format "Kmut%d LR%s LR%s %.6g" [incr index] $one $other [expr {$mutual / sqrt($product)}]]
    }
    return $lines
}

# ---------------------------------------------------------------- design point

# The bench's design point adds the line, stub and stack to the ring's
proc ::pemring::core::design {path} {
    set design [::pemring::bench::rtwo_design $path]
    set data [dict get $design data]
    set design [dict merge $design [::pemring::bench::design_numbers $data $path {
        width        {geometry width_m}
        spacing      {geometry spacing_m}
        loss_tangent {line loss_tangent}
    }]]
    foreach key {line stub stack} {
        if {![dict exists $data $key]} {
            error "design point $path has no $key" {} {PEMRING USAGE}
        }
        dict set design $key [dict get $data $key]
    }
    return $design
}

# ---------------------------------------------------------------- devices

# Pair transistors (npn13g2 with its collector on a ring node), as
# {name collector emitter base}, and every thin-oxide device of the
# netlist, with the nets of their terminals
proc ::pemring::core::devices {text net} {
    set pairs {}
    set thin {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
            continue
        }
        set model [string tolower [lsearch -inline -regexp $words {^[A-Za-z][A-Za-z0-9_]*$}]]
        set index [lsearch -exact [string tolower $words] npn13g2]
        if {$index == 5} {
            lassign [lrange $words 1 4] collector base emitter substrate
            if {$collector eq $net || [string match "${net}__*" $collector]} {
                lappend pairs [list [lindex $words 0] $collector $emitter $base]
            }
            continue
        }
        set index [lsearch -exact [string tolower $words] sg13_lv_nmos]
        if {$index == 5} {
            lappend thin [list [lindex $words 0] [lrange $words 1 4]]
        }
    }
    return [list $pairs $thin]
}

# Sides of the pairs: a side is its unit transistors on one emitter and
# one base
proc ::pemring::core::pair_sides {pairs} {
    return [llength [lsort -unique [lmap pair $pairs {lrange $pair 2 3}]]]
}

proc ::pemring::core::vector {net} {
    return [string map {. _ : _} "v_$net"]
}

# ---------------------------------------------------------------- tap bench

proc ::pemring::core::tap_deck {context core_file taps pairs nets vtune} {
    variable kick
    variable decay
    dict with context {}
    set step [dict get [timing $kind] step]
    set stop [dict get [timing $kind] stop]
    set design_point [design $::pemring::core::design]
    set f0 [dict get $design_point f0]
    set outputs [::pemring::ring::outputs [dict get $design_point cells]]

    # a start from noise ramps every source and adds the start-up bench's
    # bursts of random phase at its end, in place of the kick
    set bursts [expr {[dict exists $context start] && [dict get $context start] eq "bursts"}]
    set ramp $::pemring::bench::ramp_time

    set lines {}
    lappend lines "* rtwo_core tap bench, extracted core with the line inductance, vtune $vtune V, [expr {$bursts ? "started from bursts" : "kicked forward"}]"
    lappend lines "* written by pemring core tap; rebuilt on every run"
    lappend lines "* [string repeat - 72]"
    lappend lines ""
    lappend lines ".include $header"
    lappend lines ".include $core_file"
    lappend lines ""
    lappend lines "* supplies and bias"
    foreach {name plus minus value} [list Vcc vcc 0 $vdd Vbuf vccbuf 0 $vbuf Vtune vtune 0 $vtune \
            Vref vref 0 $::pemring::size::vref Ibias 0 ibias $::pemring::size::ibias] {
        if {$bursts} {
            set value "pwl(0 0 $ramp $value)"
        }
        lappend lines [format "%-8s %-8s %-4s %s" $name $plus $minus $value]
    }
    lappend lines [format "%-8s %-8s %-4s %s" Vss vss 0 0]
    lappend lines ""
    lappend lines {*}[::pemring::bench::bank_lines $outputs]
    lappend lines ""
    if {$bursts} {
        lappend lines "* bursts of random phase at the end of the ramp, seed [dict get $context burst_seed]"
        lappend lines {*}[::pemring::bench::bursts $taps $::pemring::bench::burst_current $f0 $ramp [dict get $context burst_seed]]
    } else {
        lappend lines "* forward kick at the taps y0 to y7"
        set index 0
        foreach tap $taps {
            set phase [expr {-360.0 * $index / [llength $taps]}]
            lappend lines [format "Ik%-6d 0        %-16s sin(0 %g %g 0 %g %g)" $index $tap $kick $f0 $decay $phase]
            incr index
        }
    }
    lappend lines ""

    set names {}
    set lets {}
    foreach tap $taps {
        lappend lets "let [vector $tap] = v($tap)"
        lappend names [vector $tap]
    }
    foreach net $nets {
        if {$net ni $taps} {
            lappend lets "let [vector $net] = v($net)"
            lappend names [vector $net]
        }
    }
    lappend lets "let supply = i(vcc)"
    lappend names supply

    lappend lines ".options klu"
    lappend lines ""
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran $step $stop"
    lappend lines "rusage time"
    lappend lines {*}$lets
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    lappend lines "wrdata ring.txt [join $names]"
    lappend lines ".endc"
    lappend lines ".end"
    return [list "[join $lines \n]\n" $names]
}

# The decks of the kicked ring at each tuning voltage given, one run each
# in a folder of its own under the bench's folder, with what the
# measurement needs of the netlist
proc ::pemring::core::prepare {context vtunes} {
    variable record
    variable table
    variable design
    dict with context {}
    file mkdir $folder

    set ring [::pemring::extract::ring_read $record]
    set net [dict get $ring net]
    set ends [::pemring::extract::nodes $ring]
    set design_point [::pemring::core::design $design]
    set sections [sections_table $table]

    # the netlist with the line inductance and the mutual capacitance
    set text [::pemring::extract::slurp $netlist "netlist of rtwo_core"]
    lassign [device_form $text $kind $netlist] text expanded
    lassign [netlist $text $sections $design_point $ring] body fitted skipped
    set lines [list "* rtwo_core at top level, with each section's inductance and skin branch" \
        "* from [file normalize $netlist], $table and $record; written by pemring core" \
        $body "* mutual capacitance and inductance between the conductors, from the line model" \
        {*}[mutual $ring $design_point $sections]]
    set core_file [file normalize [file join $folder core.spice]]
    set channel [open $core_file w]
    puts $channel [join $lines \n]
    close $channel

    # taps in phase order, from the ring record
    set taps {}
    foreach key [tap_order $record] {
        set terminal [dict get $ring terminals $key]
        lappend taps [::pemring::extract::nearest $ends [dict get $ring by_name] [dict get $terminal section] [dict get $terminal s]]
    }

    lassign [devices $body $net] pairs thin
    set sides [pair_sides $pairs]
    if {$sides != 2 * [dict get $design_point cells]} {
        error "the netlist has [llength $pairs] npn13g2 with a collector on $net in $sides pair sides, not [expr {2 * [dict get $design_point cells]}]" {} {PEMRING MEASURE}
    }
    set nets {}
    foreach pair $pairs {
        foreach node [lrange $pair 1 2] {
            if {$node ni $nets} { lappend nets $node }
        }
    }
    foreach device $thin {
        foreach node [lindex $device 1] {
            if {$node ne "0" && $node ni $nets} { lappend nets $node }
        }
    }

    set jobs {}
    set names {}
    foreach vtune $vtunes {
        set run [file join $folder vtune-[format %.2f $vtune]]
        lassign [tap_deck $context $core_file $taps $pairs $nets $vtune] deck names
        lappend jobs [list $run tap.spice $deck]
    }
    return [dict create jobs $jobs names $names taps $taps pairs $pairs thin $thin kind $kind \
        fitted $fitted skipped $skipped expanded $expanded]
}

# Figures of one finished run of a prepared set
proc ::pemring::core::measure_run {prepared folder} {
    dict with prepared {}
    set data [::pemring::ngspice::table [file join $folder ring.txt] [list time {*}$names]]
    set window [::pemring::measure::window $data [dict get [timing $kind] settle]]
    set figures [::pemring::measure::ring $window [lmap tap $taps {vector $tap}]]
    set vce 0.0
    foreach pair $pairs {
        lassign $pair name collector emitter
        foreach c [dict get $window [vector $collector]] e [dict get $window [vector $emitter]] {
            set vce [expr {max($vce, $c - $e)}]
        }
    }
    set devices [lmap device $thin {
        list [lindex $device 0] [lmap node [lindex $device 1] {expr {$node eq "0" ? "0" : [vector $node]}}]
    }]
    lassign [::pemring::measure::terminal_peak $data $devices] lv_peak lv_device
    set current [expr {-1e3 * [::pemring::measure::average [dict get $window time] [dict get $window supply]]}]
    dict set figures vce_peak_v $vce
    dict set figures core_ma $current
    dict set figures lv_peak_v $lv_peak
    dict set figures lv_device $lv_device
    return $figures
}

# Runs the kicked ring for each context at the tuning voltages given, all
# in one pool; returns for each context the figures per voltage, the
# analysis seconds and the prepared set
proc ::pemring::core::run_sets {contexts vtunes} {
    set sets [lmap context $contexts {prepare $context $vtunes}]
    set jobs {}
    foreach prepared $sets {
        lappend jobs {*}[dict get $prepared jobs]
    }
    set outputs [::pemring::ngspice::run_many $jobs]
    set found {}
    set first 0
    foreach prepared $sets {
        set count [llength [dict get $prepared jobs]]
        set seconds [analysis_seconds [lrange $outputs $first [expr {$first + $count - 1}]]]
        set results [lmap job [dict get $prepared jobs] {measure_run $prepared [lindex $job 0]}]
        lappend found [list $results $seconds $prepared]
        incr first $count
    }
    return $found
}

# Runs the kicked ring at each tuning voltage given; returns one dict of
# figures per voltage, the analysis seconds and the netlist's counts
proc ::pemring::core::runs {context vtunes} {
    lassign [lindex [run_sets [list $context] $vtunes] 0] results seconds prepared
    return [list $results $seconds [dict get $prepared fitted] [dict get $prepared skipped] [dict get $prepared expanded]]
}

# A context for a run outside signoff, with the kit's sections of the
# corner (and the mismatch sections for a seed) as its header
proc ::pemring::core::kit_context {folder corner seed netlist kind} {
    set entry [::pemring::kit::corner $corner]
    file mkdir $folder
    set header [file normalize [file join $folder header.spice]]
    set sample [expr {$seed eq "" ? 0 : $seed}]
    set channel [open $header w]
    puts $channel [join [list "* $corner, the kit's corner sections" {*}[::pemring::kit::library_lines $corner "" $sample]] \n]
    close $channel
    set vtune $::pemring::size::vtune
    return [dict create header $header netlist [file normalize $netlist] folder $folder \
        vdd [dict get $entry vcc] vbuf [dict get $entry vbuf] vtune_min [dict get $vtune min] \
        vtune_max [dict get $vtune max] corner $corner seed $seed kind $kind]
}

proc ::pemring::core::form_note {context expanded} {
    if {[dict get $context kind] eq "sample"} {
        return "netlist: mismatch sample, $expanded MOS instances with m written finger by finger"
    }
    return "netlist: corner run, MOS instances as the netlist gives them"
}

# Analysis seconds that ngspice printed, summed over the runs, or an
# empty string when a run printed none
proc ::pemring::core::analysis_seconds {outputs} {
    set sum 0.0
    foreach output $outputs {
        if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $output - seconds] ||
            ![string is double -strict $seconds]} {
            return ""
        }
        set sum [expr {$sum + $seconds}]
    }
    return $sum
}

# One core's seconds per simulated ns, from ngspice's analysis time
proc ::pemring::core::cost {name seconds count kind} {
    set stop [dict get [timing $kind] stop]
    set runs [format "%d %s run%s of %.3g ns" $count $kind [expr {$count == 1 ? "" : "s"}] [expr {$stop * 1e9}]]
    if {$seconds eq ""} {
        return "$name: $runs; ngspice printed no analysis time"
    }
    return [format "%s: %.1f s of analysis for %s, %.1f s per simulated ns" $name $seconds $runs \
        [expr {$seconds / ($count * $stop * 1e9)}]]
}

# Figures of the tap bench at mid-tune, as {name value} pairs in print order
proc ::pemring::core::tap {context} {
    set vtune [expr {([dict get $context vtune_min] + [dict get $context vtune_max]) / 2.0}]
    lassign [runs $context [list $vtune]] results seconds fitted skipped expanded
    set figures [lindex $results 0]
    set result {}
    foreach {name key} {
        f_mid_ghz                   f_ghz
        phase_error_deg             phase_error_deg
        phase_error_fundamental_deg phase_error_fundamental_deg
        spread_db                   spread_db
        spur_dbc                    spur_dbc
        vce_peak_v                  vce_peak_v
        core_ma                     core_ma
        lv_peak_v                   lv_peak_v
        direction                   direction
    } {
        lappend result $name [dict get $figures $key]
    }
    set notes [list [cost tap $seconds 1 [dict get $context kind]] [form_note $context $expanded] \
        "tap: $fitted ring sections with a fitted skin branch, $skipped with a constant rise; steps [join [lmap step [dict get $figures steps] {format %.2f $step}]]" \
        "tap: highest thin-oxide voltage on [dict get $figures lv_device]"]
    if {![dict get $figures wave]} {
        lappend notes "tap: no travelling wave was found at the taps"
    }
    return [list $result $notes]
}

# Frequency at both ends of the tuning range: the span over the centre and
# the slope; a ring without a wave at either end reads no range
proc ::pemring::core::tune {context} {
    set low  [dict get $context vtune_min]
    set high [dict get $context vtune_max]
    lassign [runs $context [list $low $high]] results seconds fitted skipped expanded
    lassign $results at_low at_high
    lassign [tune_figures $low $high [dict get $at_low f_ghz] [dict get $at_high f_ghz]] figures notes
    return [list $figures [list [cost tune $seconds 2 [dict get $context kind]] [form_note $context $expanded] {*}$notes]]
}

# The tune figures from the frequencies at the two tuning voltages
proc ::pemring::core::tune_figures {low high f_low f_high} {
    set notes {}
    if {$f_low <= 0 || $f_high <= 0} {
        lappend notes "tune: no travelling wave at [expr {$f_low <= 0 ? $low : $high}] V"
        set range 0.0
    } else {
        set range [::pemring::rtwo::tuning_range $f_low $f_high]
    }
    set f_min [expr {min($f_low, $f_high)}]
    set f_max [expr {max($f_low, $f_high)}]
    set kvco [expr {($f_high - $f_low) / ($high - $low)}]
    lappend notes [format "tune: %.4g GHz at %.2f V, %.4g GHz at %.2f V" $f_low $low $f_high $high]
    return [list [list range_pct $range f_min_ghz $f_min f_max_ghz $f_max kvco_ghz_per_v $kvco] $notes]
}

# Tap records in phase order y0 to y7, as {instance port}
proc ::pemring::core::tap_order {path} {
    set data [::pemring::design::json $path "ring record"]
    set order {}
    foreach tap [lsort -dictionary -index 1 [lmap entry [dict get $data taps] {
        list $entry [dict get $entry tap]
    }]] {
        lassign $tap entry name
        lappend order [list [dict get $entry instance] [dict get $entry port]]
    }
    return $order
}

proc ::pemring::core::bench {name context} {
    variable benches
    if {$name ni $benches} {
        error "pemring core knows [join $benches {, }], not $name" {} {PEMRING USAGE}
    }
    return [$name $context]
}

# ---------------------------------------------------------------- check of the collapse

# Rows {figure collapsed fingers difference limit verdict} and the verdict
# of two tap runs, one on the collapsed netlist and one finger by finger
proc ::pemring::core::compare_forms {collapsed fingers} {
    variable form_tolerance
    set rows {}
    foreach figures [list $collapsed $fingers] name {collapsed fingers} {
        foreach key {f_ghz steps direction wave} {
            if {![dict exists $figures $key]} {
                error "the $name run gives no $key" {} {PEMRING CHECK}
            }
        }
        if {![dict get $figures wave]} {
            lappend rows [list wave $name - - - fail]
        }
    }
    if {[llength $rows] > 0} {
        return [list $rows fail]
    }
    set limit [dict get $form_tolerance f_ghz]
    set a [dict get $collapsed f_ghz]
    set b [dict get $fingers f_ghz]
    set difference [expr {abs($a - $b)}]
    lappend rows [list f_mid_ghz [format %.5f $a] [format %.5f $b] [format %.5f $difference] $limit \
        [expr {$difference <= $limit ? "pass" : "fail"}]]
    set steps_a [dict get $collapsed steps]
    set steps_b [dict get $fingers steps]
    if {[llength $steps_a] != [llength $steps_b] || [llength $steps_a] == 0} {
        error "the runs give [llength $steps_a] and [llength $steps_b] steps" {} {PEMRING CHECK}
    }
    set limit [dict get $form_tolerance step_deg]
    set k 0
    foreach a $steps_a b $steps_b {
        set difference [expr {abs($a - $b)}]
        lappend rows [list "step y$k to y[expr {($k + 1) % [llength $steps_a]}]" [format %.3f $a] [format %.3f $b] \
            [format %.3f $difference] $limit [expr {$difference <= $limit ? "pass" : "fail"}]]
        incr k
    }
    set a [dict get $collapsed direction]
    set b [dict get $fingers direction]
    lappend rows [list direction $a $b - - [expr {$a == $b ? "pass" : "fail"}]]
    set verdict [expr {[lsearch -exact -index 5 $rows fail] < 0 ? "pass" : "fail"}]
    return [list $rows $verdict]
}

# The tap bench at one corner on both netlists, run side by side in
# folders of their own at the sample timing, with the kit's corner
# sections as the header
proc ::pemring::core::check_forms {corner collapsed fingers folder} {
    ::pemring::kit::corner $corner
    foreach path [list $collapsed $fingers] {
        if {![file isfile $path]} {
            error "netlist $path is missing; run pemring extract rtwo first" {} {PEMRING USAGE}
        }
    }
    file delete -force $folder
    set contexts [lmap name {collapsed fingers} path [list $collapsed $fingers] {
        kit_context [file join $folder $name] $corner "" $path check
    }]
    set found [run_sets $contexts [list [dict get $::pemring::size::vtune mid]]]
    set figures [lmap one $found {lindex $one 0 0}]
    lassign [compare_forms {*}$figures] rows verdict
    set seconds [lmap one $found {lindex $one 1}]
    set seconds [expr {"" in $seconds ? "" : [tcl::mathop::+ {*}$seconds]}]
    return [list $rows $verdict $seconds]
}
