# ------------------------------------------------------------------------
# cases.tcl       synthetic tap waveforms for the direction tests
# ------------------------------------------------------------------------

# Eight taps at 17.5 GHz about 1.2 V, sampled every 2 ps for 1.5 ns. Each
# wave grows as a logistic from a0 to a_final at rate sigma:
#   a(t) = a_final / (1 + (a_final / a0 - 1) exp(-sigma t))
# so it reaches 0.9 a_final at t90 = ln(9 (a_final / a0 - 1)) / sigma.
# A forward wave puts tap k+1 one step of 45 degrees behind tap k.

namespace eval ::cases {
    variable f0     17.5e9
    variable step   2e-12
    variable stop   1.5e-9
    variable level  1.2
}

proc ::cases::logistic {t a0 final sigma} {
    if {$a0 <= 0} {
        return 0.0
    }
    return [expr {$final / (1.0 + ($final / $a0 - 1.0) * exp(-$sigma * $t))}]
}

# waves: list of {sense a0 final sigma}; sense 1 forward, -1 reverse
proc ::cases::write {path waves {taps 8} {levels {}}} {
    variable f0
    variable step
    variable stop
    variable level
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    set names [list time]
    for {set k 0} {$k < $taps} {incr k} {
        lappend names t$k
    }
    puts $channel [join $names]
    for {set n 0} {$n * $step <= $stop + 1e-15} {incr n} {
        set t [expr {$n * $step}]
        set row [list [format %.6e $t]]
        for {set k 0} {$k < $taps} {incr k} {
            set v [expr {[llength $levels] ? [lindex $levels $k] : $level}]
            foreach wave $waves {
                lassign $wave sense a0 final sigma
                set a [logistic $t $a0 $final $sigma]
                set v [expr {$v + $a * cos(2 * $pi * $f0 * $t - $sense * $k * $pi / 4.0)}]
            }
            lappend row [format %.7e $v]
        }
        puts $channel [join $row]
    }
    close $channel
    return $path
}

proc ::cases::all {folder} {
    file mkdir $folder
    write [file join $folder forward.txt]  {{1 1e-4 0.3 2e10}}
    write [file join $folder reverse.txt]  {{-1 1e-4 0.3 2e10}}
    write [file join $folder standing.txt] {{1 1e-4 0.15 2e10} {-1 1e-4 0.15 2e10}}
    write [file join $folder late.txt]     {{1 1e-7 0.3 2e9}}
    write [file join $folder latched.txt]  {} 8 {1.499 0.901 1.499 0.901 0.901 1.499 0.901 1.499}
    write [file join $folder half.txt]     {{1 1e-4 0.3 1e10}}
    return $folder
}
