# ------------------------------------------------------------------------
# rtwo.tcl        RTWO frequency, harmonics and phase noise
# ------------------------------------------------------------------------

namespace eval ::pemring::rtwo {
    variable boltzmann  1.380649e-23
    variable charge     1.602176634e-19
    variable epsilon0   8.8541878128e-12
}

proc ::pemring::rtwo::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$name = '$value' is not a positive number" {} {PEMRING USAGE}
    }
}

# ---------------------------------------------------------------- frequency

# Round trip: a wave passes all 2N segments once per period, equation (2.19)
proc ::pemring::rtwo::frequency {inductance capacitance length cn cells} {
    foreach {name value} [list L' $inductance C' $capacitance s $length cells $cells] {
        positive $name $value
    }
    if {$cn < 0} {
        error "Cn = $cn is negative" {} {PEMRING USAGE}
    }
    return [expr {1.0 / (2.0 * $cells * sqrt($inductance * $length * ($capacitance * $length + $cn)))}]
}

# Segment length for f0: L' C' s^2 + L' Cn s - 1 / (2 N f0)^2 = 0
proc ::pemring::rtwo::segment_length {inductance capacitance cn cells f0} {
    foreach {name value} [list L' $inductance C' $capacitance cells $cells f0 $f0] {
        positive $name $value
    }
    set product [expr {1.0 / pow(2.0 * $cells * $f0, 2)}]
    set a [expr {$inductance * $capacitance}]
    set b [expr {$inductance * $cn}]
    return [expr {(-$b + sqrt($b * $b + 4.0 * $a * $product)) / (2.0 * $a)}]
}

# Span over the centre of the two ends, as the specification's row reads
proc ::pemring::rtwo::tuning_range {low high} {
    if {!($low > 0 && $high > 0)} {
        error "tuning ends $low and $high are not both positive" {} {PEMRING USAGE}
    }
    return [expr {200.0 * abs($high - $low) / ($high + $low)}]
}

# ---------------------------------------------------------------- harmonics

# Odd harmonics below the cut-off of the loaded line: the cut-off lies at
# 2N / pi times f0, equation (2.16), so (2 nh + 1) f0 < 2N f0 / pi, (2.20)
proc ::pemring::rtwo::harmonics {cells} {
    if {![string is integer -strict $cells] || $cells < 2} {
        error "cells = '$cells' is not a whole number of at least 2" {} {PEMRING USAGE}
    }
    set pi [expr {acos(-1)}]
    return [expr {max(0, int(floor($cells / $pi - 0.5)))}]
}

# ---------------------------------------------------------------- phase noise

proc ::pemring::rtwo::thermal_voltage {kelvin} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * $kelvin / $charge}]
}

# Noise factor of the bipolar pair, equations (3.15) and (3.16): base
# resistance thermal noise and collector shot noise sampled in the window
# of 4 VT around each zero crossing; the shot term is 1/2
proc ::pemring::rtwo::noise_factor {base_resistance tail_current harmonics kelvin} {
    set vt [thermal_voltage $kelvin]
    set base [expr {$base_resistance * $tail_current / (4.0 * $vt)}]
    return [expr {1.0 + ($base + 0.5) / ($harmonics + 1.0)}]
}

# Leeson with the RTWO's half coefficient, equation (3.8): L = F k T Rp /
# (2 V0^2) (f0 / (Q df))^2, V0 the differential amplitude
proc ::pemring::rtwo::leeson {factor kelvin resistance amplitude f0 quality offset} {
    variable boltzmann
    foreach {name value} [list F $factor T $kelvin Rp $resistance V0 $amplitude f0 $f0 Q $quality offset $offset] {
        positive $name $value
    }
    set ratio [expr {$f0 / ($quality * $offset)}]
    return [expr {10.0 * log10($factor * $boltzmann * $kelvin * $resistance / (2.0 * $amplitude * $amplitude) * $ratio * $ratio)}]
}

# ---------------------------------------------------------------- loaded ring

# Per tap node: the line loss of one segment as a parallel conductance
# (travelling wave, Z0 of the odd mode) and the feed resistor
proc ::pemring::rtwo::node_conductance {resistance conductance z0 length feed} {
    return [expr {$length * ($resistance / ($z0 * $z0) + $conductance) + 1.0 / $feed}]
}

# Current-limited differential amplitude of one cell: the fundamental of
# the switched tail current, 4/pi Itail/2, into the cell's differential
# resistance of two node resistances in series
proc ::pemring::rtwo::amplitude {tail_current node_conductance} {
    set pi [expr {acos(-1)}]
    return [expr {2.0 / $pi * $tail_current * 2.0 / $node_conductance}]
}

# ---------------------------------------------------------------- cross-overs

# One cross-over passes one conductor's TopMetal1 under-pass beneath the
# other; the plate is widened by the gap on each side to hold the fringe
proc ::pemring::rtwo::crossover_capacitance {width gap permittivity} {
    variable epsilon0
    return [expr {$epsilon0 * $permittivity * pow($width + $gap, 2) / $gap}]
}
