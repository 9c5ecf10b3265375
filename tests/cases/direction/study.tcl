# ------------------------------------------------------------------------
# study.tcl       one variant of the direction circuit on the model deck
# ------------------------------------------------------------------------
#
# tclsh tests/cases/direction/study.tcl NAME ?key value ...?
#
# Sizes the variant in a copy of the tool under build/study/NAME, runs the
# direction launches at the corners, noise-started runs at typ for each
# seed and the tap bench at typ, and prints one line per result. Keys:
# base_l and bias_l (rppd lengths in metres), stub_w (metres), offset
# (landing, in segments; 0 is the symmetric ring), vref (volts), bias_scale
# (the tail reference current and mirror width as a multiple), corners,
# seeds, starts ({corner vtune} runs of seed 1), tap and tune (0 or 1).

set project [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set arguments [lassign $argv name]
set settings [dict merge [dict create bias_scale 1 corners {typ ff ss} seeds {1 2 3 4 5} starts {} tap 1 tune 0] $arguments]

# copy of the tool
set folder [file join $project build study $name]
file delete -force $folder
file mkdir $folder
foreach part {bin lib designs cells} {
    file copy [file join $project $part] $folder
}
cd $folder
lappend auto_path [file join $folder lib]
package require pemring

# variant: a key not given keeps the design's value
foreach {device model nodes params} $::pemring::size::cell_devices {
    if {[string match base_resistor_a $device] && ![dict exists $settings base_l]} {
        dict set settings base_l [dict get $params l]
    }
    if {[string match bias_a $device] && ![dict exists $settings bias_l]} {
        dict set settings bias_l [dict get $params l]
    }
}
foreach {key setting} {stub_w stub_width offset landing_offset vref vref} {
    if {![dict exists $settings $key]} {
        dict set settings $key [set ::pemring::size::$setting]
    }
}
set devices {}
foreach {device model nodes params} $::pemring::size::cell_devices {
    if {[string match base_resistor_* $device]} {
        dict set params l [dict get $settings base_l]
    }
    if {[string match bias_? $device]} {
        dict set params l [dict get $settings bias_l]
    }
    lappend devices $device $model $nodes $params
}
set ::pemring::size::cell_devices $devices
set ::pemring::size::stub_width [dict get $settings stub_w]
set ::pemring::size::landing_offset [dict get $settings offset]
set ::pemring::size::vref [dict get $settings vref]
set scale [dict get $settings bias_scale]
set ::pemring::size::ibias [expr {$::pemring::size::ibias * $scale}]
dict set ::pemring::size::reference w [expr {[dict get $::pemring::size::reference w] * $scale}]
dict set ::pemring::size::reference ng [expr {int(round([dict get $::pemring::size::reference ng] * $scale))}]

# sizing, whose table is printed first
::pemring::size::rtwo [dict create kit ihp-sg13g2 f0 17.5e9 cells 4 phases 8 vcc 1.5 itf ""]
set data [::json::json2dict [read [set file [open designs/rtwo.json]]]]
close $file

proc show {label figures} {
    set words [list $label]
    dict for {key value} $figures {
        if {[string is double -strict $value]} {
            set value [format %.4g $value]
        }
        lappend words "$key=$value"
    }
    puts [join $words]
}

set head "$name [dict get $settings corners] base_l=[dict get $settings base_l] bias_l=[dict get $settings bias_l] stub_w=[dict get $settings stub_w] offset=[dict get $settings offset] vref=[dict get $settings vref] bias_scale=$scale"
puts "$head fingers=[dict get $data geometry varactor_fingers] segment_mm=[format %.4f [expr {[dict get $data geometry segment_m] * 1e3}]]"

# launches
set cases [lmap corner [dict get $settings corners] {list $corner 0}]
set figures [::pemring::bench::direction_runs $cases [dict get $::pemring::size::vtune mid]]
foreach case $cases {
    show "$name direction [lindex $case 0]" [dict get $figures $case]
}

# noise-started runs at typ
set runs [lmap seed [dict get $settings seeds] {
    list typ [dict get $::pemring::size::vtune mid] $seed $::pemring::bench::all_sources 0
}]
if {[llength $runs]} {
    foreach result [::pemring::bench::startup_runs $runs] {
        show "$name startup typ seed [lindex [dict get $result run] 2]" [dict remove $result run folder]
    }
}

# noise starts at chosen corners and tunings
set runs [lmap start [dict get $settings starts] {
    list {*}$start 1 $::pemring::bench::all_sources 0
}]
if {[llength $runs]} {
    foreach result [::pemring::bench::startup_runs $runs] {
        show "$name start [lrange [dict get $result run] 0 1]" [dict remove $result run folder]
    }
}

# tune bench at ss
if {[dict get $settings tune]} {
    foreach row [::pemring::bench::ring_bench tune ss] {
        puts "$name tune [join $row]"
    }
}

# tap bench at typ
if {[dict get $settings tap]} {
    set result [lindex [::pemring::bench::ring_runs {{typ 0.6}}] 0]
    show "$name tap typ" [dict create f_ghz [dict get $result f_ghz] \
        f_predicted_ghz [expr {[dict get $data corners typ f_mid_hz] / 1e9}] \
        phase_error_deg [dict get $result phase_error_deg] \
        phase_error_fundamental_deg [dict get $result phase_error_fundamental_deg] \
        spread_db [dict get $result spread_db] spur_dbc [dict get $result spur_dbc] \
        amplitude_v [dict get $result amplitude_min_v] direction [dict get $result direction]]
}
