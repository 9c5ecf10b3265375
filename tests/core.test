# ------------------------------------------------------------------------
# core.test       tap bench of the extracted core and its measurement
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------- synthetic taps

# Eight taps at f, tap k lagging tap 0 by the sum of the first k steps, over
# 2 ns at 0.5 ps; amplitudes per tap, 0.3 V by default
proc waves {steps {amplitudes {}} {f 17.5e9}} {
    set pi [expr {acos(-1)}]
    set data [dict create time {}]
    for {set k 0} {$k < 8} {incr k} {
        dict set data t$k {}
    }
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {$n * 0.5e-12}]
        dict lappend data time $t
        set phase 0.0
        for {set k 0} {$k < 8} {incr k} {
            set amplitude [expr {[llength $amplitudes] ? [lindex $amplitudes $k] : 0.3}]
            dict lappend data t$k [expr {1.2 + $amplitude * sin(2 * $pi * $f * $t - $phase * $pi / 180.0)}]
            set phase [expr {$phase + [lindex $steps $k]}]
        }
    }
    return $data
}

set ::names {t0 t1 t2 t3 t4 t5 t6 t7}
set ::even  [lrepeat 8 45.0]

test measure-past-5 {steps of 50.01 and 39.99 degrees give a phase error just past 5} -body {
    set figures [::pemring::measure::ring [waves {50.01 39.99 45 45 45 45 45 45}] $::names]
    list [format %.2f [dict get $figures phase_error_deg]] [format %.2f [dict get $figures phase_error_fundamental_deg]]
} -result {5.01 5.01}

test measure-inside-5 {steps of 49.99 and 40.01 degrees give a phase error just inside 5} -body {
    set figures [::pemring::measure::ring [waves {49.99 40.01 45 45 45 45 45 45}] $::names]
    format %.2f [dict get $figures phase_error_deg]
} -result 4.99

# 0.3 V against 0.3 V x 10^(-1.01 / 20) = 0.26731 V reads 1.01 dB
test measure-past-1db {one tap 1.01 dB under the others gives a spread just past 1 dB} -body {
    set low [expr {0.3 * pow(10, -1.01 / 20.0)}]
    set figures [::pemring::measure::ring [waves $::even [list 0.3 0.3 0.3 0.3 $low 0.3 0.3 0.3]] $::names]
    format %.2f [dict get $figures spread_db]
} -result 1.01

# Over 2 ns, 4.75 GHz rises through its mean 9 times and 5.25 GHz 10 times
test measure-crossings {nine rising crossings read as no wave, ten as a wave} -body {
    set nine [::pemring::measure::ring [waves $::even {} 4.75e9] $::names]
    set ten  [::pemring::measure::ring [waves $::even {} 5.25e9] $::names]
    list [format %.2f [dict get $nine f_ghz]] [format %.0f [dict get $nine phase_error_deg]] \
        [format %.0f [dict get $nine spread_db]] [dict get $ten wave] [format %.2f [dict get $ten f_ghz]]
} -result {0.00 180 99 1 5.25}

# Taps lagging by 0, 47, 89, 135, 182, 225, 268 and 315 degrees: the steps by
# hand are 47 42 46 47 43 43 47 45 (the last closes to 360), forward
test measure-hand {known phases give the hand steps in order and a forward sense} -body {
    set figures [::pemring::measure::ring [waves {47 42 46 47 43 43 47 45}] $::names]
    list [lmap step [dict get $figures fundamental_steps] {format %.2f $step}] [dict get $figures direction] \
        [format %.2f [dict get $figures phase_error_fundamental_deg]]
} -result {{47.00 42.00 46.00 47.00 43.00 43.00 47.00 45.00} 1 3.00}

test measure-hand-reverse {the same phases turned the other way give a reverse sense} -body {
    set figures [::pemring::measure::ring [waves {-47 -42 -46 -47 -43 -43 -47 -45}] $::names]
    list [dict get $figures direction] [format %.2f [dict get $figures phase_error_fundamental_deg]]
} -result {-1 3.00}

# 2 ns at 17.2 GHz hold 34.4 periods; a mean over the whole window would
# sit up to 5 mV off each tap's own level, by a different amount per tap
test measure-part-period {a window that ends part way through a period reads even taps as even} -body {
    set figures [::pemring::measure::ring [waves $::even {} 17.2e9] $::names]
    list [expr {[dict get $figures phase_error_deg] < 0.02}] [format %.3f [dict get $figures f_ghz]]
} -result {1 17.200}

# A sine of 1 V about 0.5 V from phase 0 over 2.25 periods: the window mean
# is 0.5 + 1 / (2 pi 2.25) = 0.5707 V, the mean over whole periods 0.5 V
test measure-cycle-mean {the level is taken over whole periods, not over the window} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set n 0} {$n <= 2250} {incr n} {
        set t [expr {$n * 1e-3}]
        lappend times $t
        lappend values [expr {0.5 + sin(2 * $pi * $t)}]
    }
    list [format %.4f [::pemring::measure::average $times $values]] [format %.4f [::pemring::measure::cycle_mean $times $values]]
} -result {0.5707 0.5000}

# From 0.5 to 1 the line runs from 1 to 2 (area 0.75), from 1 to 1.5 it
# stays at 2 (area 1.0), so the mean over 1 is 1.75
test measure-average-between {the mean between two times cuts the segments at both ends} -body {
    list [::pemring::measure::average_between {0 1 2} {0 2 2} 0.5 1.5] \
        [catch {::pemring::measure::average_between {0 1 2} {0 2 2} 1.5 1.5}]
} -result {1.75 1}

# ---------------------------------------------------------------- netlist with the line

set ::design [::pemring::core::design designs/rtwo.json]

proc section_table {rows} {
    set lines [list resistor,layer,length_um,c_ground_f,c_other_f,l_h]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    return [makeFile [join $lines \n] sections.csv]
}

set ::small_ring [dict create net ring]
set ::small_text [join {
    {.subckt rtwo_core vcc vss}
    {Rring_s000 ring ring__ring_s001 0.5}
    {Rring_s001 ring__ring_s001 ring 0.25}
    {C1 ring vss 1f}
    {.ends rtwo_core}
} \n]

test netlist-line {each section resistor takes its inductor and skin branch, and the subcircuit opens} -body {
    set table [::pemring::core::sections_table [section_table {
        {Rring_s000 TopMetal2 45 1e-15 0 1.6e-11}
        {Rring_s001 TopMetal2 22.5 5e-16 0 8e-12}
    }]]
    lassign [::pemring::core::netlist $::small_text $table $::design $::small_ring] body fitted skipped
    set lines [split $body \n]
    list $fitted $skipped [llength [lsearch -all -regexp $lines {^\.subckt|^\.ends}]] \
        [lsearch -inline -regexp $lines {^Rring_s000 }] [lsearch -inline -regexp $lines {^LRring_s000 }] \
        [llength [lsearch -all -regexp $lines {_skin }]]
} -result {2 0 0 {Rring_s000 ring Rring_s000_l 0.5} {LRring_s000 Rring_s000_l Rring_s000_s 1.6e-11} 4}

# Four sections of 10 um close a ring of 40 um, so s000 faces s002 and s001
# faces s003 over their whole length. By hand: each overlap puts half its
# mutual capacitance on each pair of ends, and couples its two inductors by
# l_mutual x 10 um over the geometric mean of their inductances
test mutual-hand {facing sections take the line model's mutual capacitance and one coupling each} -body {
    set sections {}
    foreach index {0 1 2 3} {
        lappend sections [dict create name ring_s00$index start [expr {10.0 * $index}] end [expr {10.0 * $index + 10}] length 10.0]
    }
    set ring [dict create net ring sections $sections stubs {}]
    set table {}
    foreach index {0 1 2 3} {
        dict set table Rring_s00$index [dict create layer TopMetal2 length 10e-6 l [expr {$index % 2 ? 4.0e-12 : 3.6e-12}]]
    }
    set lines [::pemring::core::mutual $ring $::design $table]
    set line [dict get $::design line]
    set c_mutual [expr {([dict get $line c_odd] - [dict get $line c_even]) / 2.0}]
    set l_mutual [expr {([dict get $line l_even] - [dict get $line l_odd]) / 2.0}]
    set capacitors [lsearch -all -inline -regexp $lines {^Cmut}]
    set couplings [lsearch -all -inline -regexp $lines {^Kmut}]
    list [llength $capacitors] [expr {abs([lindex $capacitors 0 3] - $c_mutual * 10e-6 / 2) < 1e-6 * $c_mutual * 10e-6}] \
        [lmap coupling $couplings {lrange $coupling 1 2}] \
        [expr {abs([lindex $couplings 0 3] - $l_mutual * 10e-6 / 3.6e-12) < 1e-5}] \
        [expr {abs([lindex $couplings 1 3] - $l_mutual * 10e-6 / 4.0e-12) < 1e-5}]
} -result {8 1 {{LRring_s000 LRring_s002} {LRring_s001 LRring_s003}} 1 1}

test mutual-missing {a facing section without a row in the table is refused} -body {
    set sections {}
    foreach index {0 1 2 3} {
        lappend sections [dict create name ring_s00$index start [expr {10.0 * $index}] end [expr {10.0 * $index + 10}] length 10.0]
    }
    set ring [dict create net ring sections $sections stubs {}]
    usage_error {::pemring::core::mutual $ring $::design {Rring_s000 {layer TopMetal2 length 1e-5 l 3.6e-12}}}
} -result {section Rring_s002 has no row in the section table}

test deck-start {a start from bursts ramps every source and leaves out the kick; the default kicks} -body {
    set context [::pemring::core::kit_context [makeDirectory deck_start] typ "" designs/rtwo.json corner]
    set kicked [lindex [::pemring::core::tap_deck $context core.spice {t0 t1} {} {} 0.6] 0]
    dict set context start bursts
    dict set context burst_seed 3
    set started [lindex [::pemring::core::tap_deck $context core.spice {t0 t1} {} {} 0.6] 0]
    list [regexp -line {^Vcc +vcc +0 +pwl\(0 0 100e-12 1.5\)$} $started] [regexp -line {^Vtune +vtune +0 +pwl\(0 0 100e-12 0.6\)$} $started] \
        [regexp {bursts of random phase at the end of the ramp, seed 3} $started] [regexp {forward kick} $started] \
        [regexp -line {^Vcc +vcc +0 +1.5$} $kicked] [regexp {forward kick} $kicked] [regexp {pwl} $kicked]
} -result {1 1 1 0 1 1 0}

# Two unit transistors on one base and emitter are one side of a pair; a
# unit on another emitter is a side of its own, and a follower off the ring
# is no pair transistor
test pair-sides {unit transistors in parallel count as one pair side} -body {
    set text [join {
        {X1 ring__ring_s000 base_a emitter vss npn13g2 nx=1}
        {X2 ring__ring_s000 base_a emitter vss npn13g2 nx=1}
        {X3 ring__ring_s003 base_b emitter vss npn13g2 nx=1}
        {X4 ring__ring_s003 base_b emitter_other vss npn13g2 nx=1}
        {X5 vccbuf follower_base_a y0 vss npn13g2 nx=4}
    } \n]
    set pairs [lindex [::pemring::core::devices $text ring] 0]
    list [llength $pairs] [::pemring::core::pair_sides [lrange $pairs 0 2]] [::pemring::core::pair_sides $pairs] \
        [lindex $pairs 0]
} -result {4 2 3 {X1 ring__ring_s000 emitter base_a}}

test netlist-missing {a section of the table with no resistor in the netlist is refused} -body {
    set table [::pemring::core::sections_table [section_table {
        {Rring_s000 TopMetal2 45 1e-15 0 1.6e-11}
        {Rring_s001 TopMetal2 22.5 5e-16 0 8e-12}
        {Rring_s002 TopMetal2 22.5 5e-16 0 8e-12}
    }]]
    usage_error {::pemring::core::netlist $::small_text $table $::design $::small_ring}
} -result {the netlist has no resistor for 1 sections of the table, such as Rring_s002}

test table-garbled {a table with a short row or a wrong header is refused} -body {
    set short [makeFile "resistor,layer,length_um,c_ground_f,c_other_f,l_h\nRring_s000,TopMetal2,45,1e-15" short.csv]
    set header [makeFile "name,layer\nRring_s000,TopMetal2" header.csv]
    list [regexp {line 2: cannot read} [usage_error {::pemring::core::sections_table $short}]] \
        [regexp {not the sections table's header} [usage_error {::pemring::core::sections_table $header}]]
} -result {1 1}

# ---------------------------------------------------------------- skin branch against the line model

# One 45 um section of the ring driven by 1 A of AC current: the real part
# of its voltage is its resistance, which must be the DC value plus the
# line model's rise at f0 and at 3 f0, within 5 %
test skin-ac {the section's resistance at f0 and 3 f0 is the line model's, by an AC run} -body {
    set table [::pemring::core::sections_table [section_table {{Rring_s000 TopMetal2 45 1e-15 0 1.6e-11}}]]
    set text "Rring_s000 a 0 0.5"
    lassign [::pemring::core::netlist $text $table $::design $::small_ring] body
    lassign [::pemring::core::excess $::design] f0 f_high rises
    lassign [dict get $rises ring] low high
    set deck [join [list "* one section" $body "Iac 0 a dc 0 ac 1" ".control" "set num_threads=1" \
        "ac lin 1 $f0 $f0" "print real(v(a))" "ac lin 1 $f_high $f_high" "print real(v(a))" ".endc" ".end"] \n]
    set output [::pemring::ngspice::run [makeDirectory skin_run] skin.spice $deck]
    set values [lmap {- value} [regexp -all -inline -line {^real\(v\(a\)\) = (\S+)$} $output] {set value}]
    set wanted [list [expr {0.5 + $low * 45e-6}] [expr {0.5 + $high * 45e-6}]]
    lmap value $values target $wanted {expr {abs($value / $target - 1) < 0.05}}
} -result {1 1}

# The plane carries the return over 2 pi h + w at its sheet resistance, since
# its 0.42 um is thinner than the skin depth at f0: 0.11 / 71.1 um
test plane-hand {the plane's share of R' at f0 is the sheet resistance over the return width} -body {
    set line  [dict get $::design line]
    set stack [dict get $::design stack]
    set width [expr {2 * acos(-1) * [dict get $stack h] + [dict get $::design width]}]
    set hand  [expr {[dict get $stack rpsq_plane] / $width}]
    set ratio [expr {[dict get $line r_plane] / $hand}]
    list [expr {$ratio > 0.98 && $ratio < 1.02}] [format %.0f $hand]
} -result {1 1546}

# ---------------------------------------------------------------- tune figures

# 16.0 and 17.33 GHz span 200 x 1.33 / 33.33 = 7.98 % of their centre, and
# 16.0 and 17.34 GHz 200 x 1.34 / 33.34 = 8.04 %
test tune-past-8 {a span just under 8 % and just over it, with the slope over 0.8 V} -body {
    lassign [::pemring::core::tune_figures 0.2 1.0 16.0 17.33] under
    lassign [::pemring::core::tune_figures 0.2 1.0 16.0 17.34] over
    list [format %.2f [dict get $under range_pct]] [format %.2f [dict get $over range_pct]] \
        [format %.4f [dict get $over kvco_ghz_per_v]]
} -result {7.98 8.04 1.6750}

test tune-orders {ends in either order give the same span, the least and the greatest, and the slope's sign} -body {
    lassign [::pemring::core::tune_figures 0.2 1.0 17.34 16.0] falling
    list [format %.2f [dict get $falling range_pct]] [dict get $falling f_min_ghz] [dict get $falling f_max_ghz] \
        [format %.4f [dict get $falling kvco_ghz_per_v]]
} -result {8.04 16.0 17.34 -1.6750}

test tune-no-wave {a ring without a wave at one end reads no range} -body {
    lassign [::pemring::core::tune_figures 0.2 1.0 0.0 17.34] figures notes
    list [dict get $figures range_pct] [lindex $notes 0]
} -result {0.0 {tune: no travelling wave at 0.2 V}}

# ---------------------------------------------------------------- the bench's vector table

# Tables as the bench writes them with wrdata: a value that is no number and
# a tap vector that is missing must stop the bench
test table-garbled-value {a value that is no number in ring.txt fails} -body {
    catch {::pemring::ngspice::table tests/cases/core/garbled_ring.txt {time v_ring v_ring__ring_s026 supply}} message
    regexp {line 5: 'nan\?' is not a number} $message
} -result 1

test table-missing-tap {a tap vector missing from ring.txt fails} -body {
    catch {::pemring::ngspice::table tests/cases/core/missing_tap_ring.txt {time v_ring v_ring__ring_s026 supply}} message
    regexp {no vector v_ring__ring_s026} $message
} -result 1

# ---------------------------------------------------------------- bench set-up

test environment-missing {the bench outside signoff says what is missing} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    usage_error {::pemring::core::environment}
} -cleanup {
    array set ::env $saved
} -result {SIGNOFF_HEADER is not set; pemring core runs as a signoff command bench}

# ---------------------------------------------------------------- corner runs and mismatch samples

proc signoff_environment {seed} {
    array set ::env [list SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice SIGNOFF_DIR run SIGNOFF_VDD 1.5 \
        SIGNOFF_VBUF 1.2 SIGNOFF_VTUNE_MIN 0.2 SIGNOFF_VTUNE_MAX 1.0 SIGNOFF_CORNER typ SIGNOFF_SEED $seed]
    return [::pemring::core::environment]
}

set ::collapsed_text [join {
    {.subckt fingers a g vss tune n1}
    {Xa1 a g vss vss sg13_lv_nmos w=10u l=0.13u pre_layout=0 as=2e-12 ad=1.8e-12 ps=1.04e-05 pd=1.036e-05 m=3}
    {Xv1 tune n1 tune vss sg13_lv_nmos w=10u l=0.2u pre_layout=0 as=2.45e-12 ad=2.65e-12 ps=1.484e-05 pd=1.553e-05 m=2}
    {Xs1 n1 g vss vss sg13_lv_nmos w=10u l=0.3u}
    {C1 a vss 1e-15}
    {.ends fingers}
} \n]

test sample-fingers {a mismatch sample gets the netlist finger by finger, a corner run the collapsed one} -setup {
    set saved [array get ::env SIGNOFF_*]
} -body {
    set result {}
    foreach seed {7 {}} {
        set context [signoff_environment $seed]
        lassign [::pemring::core::device_form $::collapsed_text [dict get $context kind] case] text expanded
        set mos [lsearch -all -inline -regexp [split $text \n] {sg13_lv_nmos}]
        lappend result [dict get $context kind] $expanded [llength $mos] [llength [lsearch -all -regexp $mos { m=}]]
    }
    set result
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -result {sample 2 6 0 corner 0 3 2}

test sample-timing {a mismatch sample runs shorter and with a longer step than a corner run, both with KLU} -body {
    set result {}
    foreach kind {corner sample} {
        set context [dict create header header.spice vdd 1.5 vbuf 1.2 kind $kind]
        lassign [::pemring::core::tap_deck $context core.spice {t0 t1 t2 t3 t4 t5 t6 t7} {} {} 0.6] deck
        lappend result [lsearch -inline -regexp [split $deck \n] {^tran }] [expr {".options klu" in [split $deck \n]}]
    }
    lappend result [usage_error {::pemring::core::timing nosuch}]
} -result {{tran 1e-12 6e-9} 1 {tran 1.25e-12 2.5e-9} 1 {no run timing for a run of kind 'nosuch'}}

test cost-analysis {the cost sums ngspice's analysis times, and a run that printed none gives no cost} -body {
    set one "No. of Data Rows : 6008\nTotal analysis time (seconds) = 40.5\n"
    set two "Total analysis time (seconds) = 41.5\n"
    set none [::pemring::core::analysis_seconds [list $one "no time here"]]
    list [::pemring::core::analysis_seconds [list $one $two]] $none \
        [::pemring::core::cost tune 82.0 2 corner] [::pemring::core::cost tap $none 1 sample]
} -result {82.0 {} {tune: 82.0 s of analysis for 2 corner runs of 6 ns, 6.8 s per simulated ns} {tap: 1 sample run of 2.5 ns; ngspice printed no analysis time}}

# ---------------------------------------------------------------- check of the collapse

proc run_figures {f steps {direction 1} {wave 1}} {
    return [dict create f_ghz $f steps $steps direction $direction wave $wave]
}

proc verdicts {rows} {
    return [lmap row $rows {string cat [lindex $row 0] : [lindex $row 5]}]
}

set ::even_steps {45 45 45 45 45 45 45 45}

test forms-frequency {0.0099 GHz apart passes and 0.0101 GHz fails, in both orders} -body {
    set result {}
    foreach {a b} {14.3 14.3099 14.3099 14.3 14.3 14.3101 14.3101 14.3} {
        lassign [::pemring::core::compare_forms [run_figures $a $::even_steps] [run_figures $b $::even_steps]] rows verdict
        lappend result $verdict
    }
    set result
} -result {pass pass fail fail}

test forms-step {a step 0.049 degrees apart passes, 0.051 fails and is named, in both orders} -body {
    set result {}
    foreach {a b} {45.049 45 45 45.049 45.051 45 45 45.051} {
        set one [lreplace $::even_steps 5 5 $a]
        set two [lreplace $::even_steps 5 5 $b]
        lassign [::pemring::core::compare_forms [run_figures 14.3 $one] [run_figures 14.3 $two]] rows verdict
        lappend result $verdict [lsearch -inline -glob [verdicts $rows] {*:fail}]
    }
    set result
} -result {pass {} pass {} fail {step y5 to y6:fail} fail {step y5 to y6:fail}}

test forms-direction {runs that turn different ways or hold no wave fail} -body {
    lassign [::pemring::core::compare_forms [run_figures 14.3 $::even_steps 1] [run_figures 14.3 $::even_steps -1]] rows turned
    lassign [::pemring::core::compare_forms [run_figures 14.3 $::even_steps] [run_figures 0.0 {} 0 0]] rows flat
    list $turned $flat [verdicts $rows]
} -result {fail fail wave:fail}

test forms-garbled {a run without steps, or with fewer steps than the other, cannot be compared} -body {
    set short [lrange $::even_steps 0 6]
    list [catch {::pemring::core::compare_forms [dict create f_ghz 14.3 direction 1 wave 1] [run_figures 14.3 $::even_steps]} one] $one \
        [catch {::pemring::core::compare_forms [run_figures 14.3 $short] [run_figures 14.3 $::even_steps]} two] $two
} -result {1 {the collapsed run gives no steps} 1 {the runs give 7 and 8 steps}}

test forms-missing {the check without the finger-by-finger netlist says what to run} -body {
    usage_error {::pemring::core::check_forms typ tests/cases/extract/core.spice [file join [temporaryDirectory] none.spice] [makeDirectory forms]}
} -match glob -result {netlist */none.spice is missing; run pemring extract rtwo first}

test bench-unknown {an unknown bench is refused} -body {
    usage_error {::pemring::core::bench nosuch {}}
} -result {pemring core knows tap, tune, not nosuch}

cleanupTests
