# ------------------------------------------------------------------------
# compare.tcl     predictions against simulated figures
# ------------------------------------------------------------------------

namespace eval ::pemring::compare {
    # figure, prediction in designs/rtwo.json, simulated figure, scale of
    # the prediction to the simulated unit, tolerance
    variable frequency_tolerance 0.10

    # the buffer's GBW at typ and 0.6 V out
    variable gbw_tolerance 0.20
    variable gbw_level     0.6
}

# ---------------------------------------------------------------- inputs

proc ::pemring::compare::prediction {path corner} {
    set data [::pemring::design::json $path "prediction file" "; run pemring size rtwo first"]
    if {[catch {dict get $data corners $corner f_mid_hz} value] || ![::pemring::ngspice::number $value] || $value <= 0} {
        error "prediction file $path has no f_mid_hz for $corner" {} {PEMRING USAGE}
    }
    return $value
}

# Rows corner,figure,value,... of a bench's results.csv
proc ::pemring::compare::simulated {path corner figure} {
    if {![file readable $path]} {
        error "simulated figures $path are missing; run pemring bench tap first" {} {PEMRING USAGE}
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    if {[lrange $header 0 2] ne {corner figure value}} {
        error "$path: the header is not corner,figure,value,..." {} {PEMRING USAGE}
    }
    set found {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path line $row: [llength $fields] fields where the header names [llength $header]" {} {PEMRING USAGE}
        }
        lassign $fields at name value
        if {$at ne $corner || $name ne $figure} {
            continue
        }
        if {![::pemring::ngspice::number $value]} {
            error "$path line $row: $figure = '$value' is not a number" {} {PEMRING USAGE}
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] rows of $figure at $corner, not one" {} {PEMRING USAGE}
    }
    return [lindex $found 0]
}

# ---------------------------------------------------------------- verdict

# Ratio of simulation to prediction and the verdict within a tolerance
proc ::pemring::compare::judge {predicted simulated tolerance} {
    if {!($predicted > 0)} {
        error "the prediction $predicted is not positive" {} {PEMRING USAGE}
    }
    set ratio [expr {double($simulated) / $predicted}]
    set verdict [expr {abs($ratio - 1.0) <= $tolerance ? "pass" : "fail"}]
    return [list $ratio $verdict]
}

proc ::pemring::compare::run {design results} {
    variable frequency_tolerance
    set predicted [expr {[prediction $design typ] / 1e9}]
    set measured [simulated $results typ f_mid_ghz]
    lassign [judge $predicted $measured $frequency_tolerance] ratio verdict

    set rows [list [list "f0 at typ, mid-tune" [format %.4g $predicted] [format %.4g $measured] \
        [format %.4f $ratio] [format "within %g %%" [expr {100 * $frequency_tolerance}]] $verdict]]
    ::pemring::cli::table {figure prediction simulation ratio tolerance verdict} $rows
    puts "compare: prediction from $design, simulation from $results (pre-layout model deck)"
    if {$verdict ne "pass"} {
        puts "compare: the frequency misses by [format %.1f [expr {100 * abs($ratio - 1)}]] %"
        error "the predicted frequency misses the simulation" {} {PEMRING CHECK}
    }
    puts "compare: 1 of 1 figures within tolerance"
}

# ---------------------------------------------------------------- extracted core

# f_mid of the extracted core at a corner, from signoff's run: the row's
# figures in spec/values.csv beside report.json, whose worst figure must
# be one of them
proc ::pemring::compare::extracted {report corner} {
    set data [::pemring::design::json $report "signoff report" "; run signoff run signoff/rtwo.toml first"]
    if {[catch {dict get $data figures spec.f_mid} worst] || ![::pemring::ngspice::number $worst]} {
        error "signoff report $report has no figure spec.f_mid" {} {PEMRING USAGE}
    }
    set table [file join [file dirname $report] spec values.csv]
    set values {}
    set found {}
    foreach entry [::pemring::extract::csv_rows $table "values table" row,where,value,unit,netlist] {
        lassign $entry row fields
        lassign $fields name where value unit
        if {$name ne "f_mid"} {
            continue
        }
        if {![::pemring::ngspice::number $value] || $unit ne "GHz"} {
            error "$table line $row: f_mid = '$value $unit' is no frequency in GHz" {} {PEMRING USAGE}
        }
        lappend values $value
        if {$where eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$table holds [llength $found] rows of f_mid at $corner, not one" {} {PEMRING USAGE}
    }
    set held 0
    foreach value $values {
        if {abs($value - $worst) <= 1e-4 * abs($worst)} {
            set held 1
        }
    }
    if {!$held} {
        error "$report gives f_mid $worst GHz, which $table does not hold" {} {PEMRING USAGE}
    }
    return [lindex $found 0]
}

# The prediction at typ, ff and ss against the extracted core's f_mid
proc ::pemring::compare::core {design report} {
    variable frequency_tolerance
    set rows {}
    set failed {}
    foreach corner {typ ff ss} {
        set predicted [expr {[prediction $design $corner] / 1e9}]
        set measured [extracted $report $corner]
        lassign [judge $predicted $measured $frequency_tolerance] ratio verdict
        lappend rows [list "f_mid at $corner" [format %.4g $predicted] [format %.4g $measured] \
            [format %.4f $ratio] [format "within %g %%" [expr {100 * $frequency_tolerance}]] $verdict]
        if {$verdict ne "pass"} {
            lappend failed $corner
        }
    }
    ::pemring::cli::table {figure prediction extracted ratio tolerance verdict} $rows
    puts "compare: prediction from $design, f_mid of the extracted core from $report"
    if {[llength $failed] > 0} {
        error "the predicted f_mid misses the extracted core at [join $failed {, }]" {} {PEMRING CHECK}
    }
    puts "compare: 3 of 3 corners within tolerance"
}

# ---------------------------------------------------------------- buffer GBW

# Predicted GBW and phase margin of a buffer design point at a corner
proc ::pemring::compare::buffer_prediction {path corner level} {
    set data [::pemring::design::json $path "prediction file" "; run pemring size amp first"]
    set result [dict create]
    foreach key {gbw_hz phase_margin_deg} {
        if {[catch {dict get $data prediction $corner $level $key} value] || ![::pemring::ngspice::number $value] || $value <= 0} {
            error "prediction file $path has no $key for $corner at $level V" {} {PEMRING USAGE}
        }
        dict set result $key $value
    }
    return $result
}

# Predicted GBW against the AC run of the buffer at a corner, with the
# phase margins beside it; rows {topology figure prediction simulation
# ratio tolerance verdict}
proc ::pemring::compare::gbw {topology design results corner} {
    variable gbw_tolerance
    variable gbw_level
    set predicted [buffer_prediction $design $corner $gbw_level]
    set gbw [expr {[dict get $predicted gbw_hz] / 1e6}]
    set measured [simulated $results $corner gbw_mhz_$gbw_level]
    set margin [simulated $results $corner pm_deg_$gbw_level]
    lassign [judge $gbw $measured $gbw_tolerance] ratio verdict
    return [list \
        [list $topology "GBW at $corner, $gbw_level V (MHz)" [format %.4g $gbw] [format %.4g $measured] [format %.4f $ratio] \
            [format "within %g %%" [expr {100 * $gbw_tolerance}]] $verdict] \
        [list $topology "phase margin at $corner, $gbw_level V (deg)" [format %.4g [dict get $predicted phase_margin_deg]] \
            [format %.4g $margin] [format %.4f [expr {$margin / [dict get $predicted phase_margin_deg]}]] "" shown]]
}

proc ::pemring::compare::buffers {topologies design simulated {corner typ}} {
    set rows {}
    set failed {}
    foreach topology $topologies {
        set path $design
        if {$path eq ""} {
            set path designs/tune_buffer_$topology.json
        }
        set results $simulated
        if {$results eq ""} {
            if {![file readable $path]} {
                error "prediction file $path is missing; run pemring size amp -topology $topology -load varactor first" {} {PEMRING USAGE}
            }
            set results [::pemring::amp::simulate $topology $corner]
        }
        foreach row [gbw $topology $path $results $corner] {
            lappend rows $row
            if {[lindex $row end] eq "fail"} {
                lappend failed $topology
            }
        }
        puts "compare: $topology prediction from $path, simulation from $results"
    }
    ::pemring::cli::table {topology figure prediction simulation ratio tolerance verdict} $rows
    if {[llength $failed] > 0} {
        puts "compare: the GBW of [join $failed {, }] misses its simulation"
        error "the predicted GBW misses the simulation" {} {PEMRING CHECK}
    }
    puts "compare: [llength $topologies] of [llength $topologies] GBW figures within tolerance"
}
