# ------------------------------------------------------------------------
# line.tcl        microstrip RLGC per unit length
# ------------------------------------------------------------------------

namespace eval ::pemring::line {
    variable pi   [expr {acos(-1)}]
    variable c0   299792458.0
    variable mu0  [expr {4e-7 * acos(-1)}]
    variable eta0 [expr {4e-7 * acos(-1) * 299792458.0}]

    # Conductors that the stack is read from
    variable conductors {TopMetal2 TopMetal1 Metal1}

    # Keys of each ITF line that must hold a positive number
    variable numeric {
        DIELECTRIC {thickness er}
        CONDUCTOR  {thickness rpsq}
        VIA        {area rpv}
    }
}

# ---------------------------------------------------------------- numbers

# Plain decimal numbers only: nan, inf, hex and a bare exponent are refused
proc ::pemring::line::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what = '$value' is not a number" {} {PEMRING USAGE}
    }
    set number [expr {double($value)}]
    if {abs($number) > 1e300} {
        error "$what = '$value' is out of range" {} {PEMRING USAGE}
    }
    return $number
}

proc ::pemring::line::positive {value what} {
    set number [number $value $what]
    if {$number <= 0} {
        error "$what = '$value' is not a positive number" {} {PEMRING USAGE}
    }
    return $number
}

# ---------------------------------------------------------------- ITF file

proc ::pemring::line::itf_path {{kit ""}} {
    return [file join [::pemring::kit::root $kit] libs.tech parasitics itf sg13g2_typ.itf]
}

# Dict of technology, file, layers (top to bottom, each a dict of kind,
# name, line and the attributes in lower case) and vias
proc ::pemring::line::itf_read {file} {
    variable numeric
    variable conductors

    if {![file isfile $file] || ![file readable $file]} {
        error "ITF file $file is missing" {} {PEMRING USAGE}
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set technology ""
    set layers     {}
    set vias       {}
    set row        0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "\$"} {
            continue
        }
        set where "$file line $row"

        if {[regexp {^TECHNOLOGY\s*=\s*(\S+)$} $line - name]} {
            if {$technology ne ""} {
                error "$where: TECHNOLOGY is given twice" {} {PEMRING USAGE}
            }
            set technology $name
            continue
        }
        if {![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+([^\s\{\}]+)\s*\{([^\{\}]*)\}$} $line - kind name body]} {
            error "$where: cannot read '$line'" {} {PEMRING USAGE}
        }

        set entry [dict create kind $kind name $name line $row]
        foreach word [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $body =]] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word - key value]} {
                error "$where: cannot read '$word' in $name" {} {PEMRING USAGE}
            }
            set key [string tolower $key]
            if {[dict exists $entry $key]} {
                error "$where: [string toupper $key] is given twice in $name" {} {PEMRING USAGE}
            }
            dict set entry $key $value
        }
        foreach key [dict get $numeric $kind] {
            if {![dict exists $entry $key]} {
                error "$where: $kind $name has no [string toupper $key]" {} {PEMRING USAGE}
            }
            dict set entry $key [positive [dict get $entry $key] "$where: [string toupper $key] of $name"]
        }

        if {$kind eq "VIA"} {
            foreach key {from to} {
                if {![dict exists $entry $key]} {
                    error "$where: VIA $name has no [string toupper $key]" {} {PEMRING USAGE}
                }
            }
            lappend vias $entry
        } else {
            if {$kind eq "DIELECTRIC" && [dict get $entry er] < 1} {
                error "$where: ER of $name is below 1" {} {PEMRING USAGE}
            }
            lappend layers $entry
        }
    }

    if {[llength $layers] == 0} {
        error "ITF file $file holds no layers" {} {PEMRING USAGE}
    }
    if {$technology eq ""} {
        error "ITF file $file has no TECHNOLOGY line" {} {PEMRING USAGE}
    }
    foreach name $conductors {
        set lines {}
        foreach layer $layers {
            if {[dict get $layer kind] eq "CONDUCTOR" && [dict get $layer name] eq $name} {
                lappend lines [dict get $layer line]
            }
        }
        if {[llength $lines] == 0} {
            error "ITF file $file has no CONDUCTOR $name" {} {PEMRING USAGE}
        }
        if {[llength $lines] > 1} {
            error "ITF file $file lists CONDUCTOR $name on lines [join $lines { and }]" {} {PEMRING USAGE}
        }
    }
    return [dict create technology $technology file $file layers $layers vias $vias]
}

# ---------------------------------------------------------------- stack

# Bottom and top of each layer in um above the bottom of the stack. Layers
# run top to bottom: the dielectrics stack up, and a conductor sits on the
# dielectric listed directly below it.
proc ::pemring::line::levels {itf} {
    set layers [dict get $itf layers]
    set file   [dict get $itf file]
    set levels [lrepeat [llength $layers] {}]

    set z 0.0
    for {set i [expr {[llength $layers] - 1}]} {$i >= 0} {incr i -1} {
        set layer [lindex $layers $i]
        if {[dict get $layer kind] eq "DIELECTRIC"} {
            set top [expr {$z + [dict get $layer thickness]}]
            lset levels $i [list $z $top]
            set z $top
        }
    }
    for {set i 0} {$i < [llength $layers]} {incr i} {
        set layer [lindex $layers $i]
        if {[dict get $layer kind] ne "CONDUCTOR"} {
            continue
        }
        set below [lindex $layers [expr {$i + 1}]]
        if {$below eq "" || [dict get $below kind] ne "DIELECTRIC"} {
            error "$file line [dict get $layer line]: CONDUCTOR [dict get $layer name] has no DIELECTRIC listed below it" {} {PEMRING USAGE}
        }
        set bottom [lindex $levels [expr {$i + 1}] 1]
        lset levels $i [list $bottom [expr {$bottom + [dict get $layer thickness]}]]
    }
    return $levels
}

proc ::pemring::line::conductor {itf name} {
    set index 0
    foreach layer [dict get $itf layers] {
        if {[dict get $layer kind] eq "CONDUCTOR" && [dict get $layer name] eq $name} {
            return $index
        }
        incr index
    }
    error "ITF file [dict get $itf file] has no CONDUCTOR $name" {} {PEMRING USAGE}
}

# Thickness and series permittivity of the dielectric between two heights
proc ::pemring::line::gap {itf levels low high what} {
    if {$high <= $low} {
        error "ITF file [dict get $itf file]: $what is empty ([format %g [expr {$high - $low}]] um)" {} {PEMRING USAGE}
    }
    set sum 0.0
    foreach layer [dict get $itf layers] level $levels {
        if {[dict get $layer kind] ne "DIELECTRIC"} {
            continue
        }
        lassign $level bottom top
        set part [expr {min($top, $high) - max($bottom, $low)}]
        if {$part > 0} {
            set sum [expr {$sum + $part / [dict get $layer er]}]
        }
    }
    set h [expr {$high - $low}]
    return [list [expr {$h * 1e-6}] [expr {$h / $sum}]]
}

# The strip is TopMetal2 unless another conductor is named; the gap of
# the cross-over stays the one from TopMetal1 to TopMetal2
proc ::pemring::line::stack {itf {layer TopMetal2}} {
    set levels [levels $itf]
    set layers [dict get $itf layers]
    set top    [conductor $itf $layer]
    set over   [conductor $itf TopMetal2]
    set under  [conductor $itf TopMetal1]
    set plane  [conductor $itf Metal1]
    if {$top == $plane} {
        error "the strip cannot be the plane's own layer Metal1" {} {PEMRING USAGE}
    }

    set bottom_top   [lindex $levels $top 0]
    set t            [expr {[dict get [lindex $layers $top] thickness] * 1e-6}]
    set rpsq_top     [dict get [lindex $layers $top] rpsq]
    set t_plane      [expr {[dict get [lindex $layers $plane] thickness] * 1e-6}]
    set rpsq_plane   [dict get [lindex $layers $plane] rpsq]

    lassign [gap $itf $levels [lindex $levels $plane 1] $bottom_top "the gap from Metal1 to $layer"] h er
    lassign [gap $itf $levels [lindex $levels $under 1] [lindex $levels $over 0] "the gap from TopMetal1 to TopMetal2"] h_under er_under

    return [dict create \
        t          $t \
        rpsq_top   $rpsq_top \
        rho_top    [expr {$rpsq_top * $t}] \
        t_plane    $t_plane \
        rpsq_plane $rpsq_plane \
        rho_plane  [expr {$rpsq_plane * $t_plane}] \
        h          $h \
        er         $er \
        h_under    $h_under \
        er_under   $er_under]
}

# ---------------------------------------------------------------- single line

# Hammerstad and Jensen (1980), zero thickness: the line in air
proc ::pemring::line::z_air {u} {
    variable pi
    variable eta0
    set fu [expr {6 + (2 * $pi - 6) * exp(-pow(30.666 / $u, 0.7528))}]
    return [expr {$eta0 / (2 * $pi) * log($fu / $u + sqrt(1 + 4 / ($u * $u)))}]
}

proc ::pemring::line::eps_single {u er} {
    set a [expr {1 + log((pow($u, 4) + pow($u / 52, 2)) / (pow($u, 4) + 0.432)) / 49
                   + log(1 + pow($u / 18.1, 3)) / 18.7}]
    set b [expr {0.564 * pow(($er - 0.9) / ($er + 3), 0.053)}]
    return [expr {($er + 1) / 2.0 + ($er - 1) / 2.0 * pow(1 + 10 / $u, -$a * $b)}]
}

# Widths added by the strip thickness: {du1 dur}, for the air and the
# dielectric line
proc ::pemring::line::widening {u t_h er} {
    variable pi
    set du1 [expr {$t_h / $pi * log(1 + 4 * exp(1) / $t_h * pow(tanh(sqrt(6.517 * $u)), 2))}]
    set dur [expr {$du1 * (1 + 1 / cosh(sqrt($er - 1))) / 2}]
    return [list $du1 $dur]
}

# Hammerstad and Jensen's thick strip: the air line at u1 sets L', the
# dielectric line at ur sets Z0
proc ::pemring::line::thick {z_air_u1 z_air_ur eps_ur} {
    set z0  [expr {$z_air_ur / sqrt($eps_ur)}]
    set eps [expr {$eps_ur * pow($z_air_u1 / $z_air_ur, 2)}]
    return [list $z0 $eps]
}

proc ::pemring::line::single {w h t er} {
    set u [expr {$w / $h}]
    lassign [widening $u [expr {$t / $h}] $er] du1 dur
    set u1 [expr {$u + $du1}]
    set ur [expr {$u + $dur}]
    return [thick [z_air $u1] [z_air $ur] [eps_single $ur $er]]
}

proc ::pemring::line::inductance {w h t} {
    variable c0
    set u [expr {$w / $h}]
    lassign [widening $u [expr {$t / $h}] 1.0] du1
    return [expr {[z_air [expr {$u + $du1}]] / $c0}]
}

# ---------------------------------------------------------------- coupled pair

# Kirschning and Jansen (1984), zero thickness
proc ::pemring::line::eps_even {u g er} {
    set v [expr {$u * (20 + $g * $g) / (10 + $g * $g) + $g * exp(-$g)}]
    set a [expr {1 + log((pow($v, 4) + pow($v / 52, 2)) / (pow($v, 4) + 0.432)) / 49
                   + log(1 + pow($v / 18.1, 3)) / 18.7}]
    set b [expr {0.564 * pow(($er - 0.9) / ($er + 3), 0.053)}]
    return [expr {($er + 1) / 2.0 + ($er - 1) / 2.0 * pow(1 + 10 / $v, -$a * $b)}]
}

proc ::pemring::line::eps_odd {u g er} {
    set single [eps_single $u $er]
    set a [expr {0.7287 * ($single - ($er + 1) / 2.0) * (1 - exp(-0.179 * $u))}]
    set b [expr {0.747 * $er / (0.15 + $er)}]
    set c [expr {$b - ($b - 0.207) * exp(-0.414 * $u)}]
    set d [expr {0.593 + 0.694 * exp(-0.562 * $u)}]
    return [expr {(($er + 1) / 2.0 + $a - $single) * exp(-$c * pow($g, $d)) + $single}]
}

proc ::pemring::line::q_even {u g} {
    set q1 [expr {0.8695 * pow($u, 0.194)}]
    set q2 [expr {1 + 0.7519 * $g + 0.189 * pow($g, 2.31)}]
    set q3 [expr {0.1975 + pow(16.6 + pow(8.4 / $g, 6), -0.387)
                  + (10 * log($g) - log(1 + pow($g / 3.4, 10))) / 241}]
    return [expr {2 * $q1 / ($q2 * (exp(-$g) * pow($u, $q3) + (2 - exp(-$g)) * pow($u, -$q3)))}]
}

proc ::pemring::line::q_odd {u g} {
    set q2  [expr {1 + 0.7519 * $g + 0.189 * pow($g, 2.31)}]
    set q5  [expr {1.794 + 1.14 * log(1 + 0.638 / ($g + 0.517 * pow($g, 2.43)))}]
    set q6  [expr {0.2305 + (10 * log($g) - log(1 + pow($g / 5.8, 10))) / 281.3
                   + log(1 + 0.598 * pow($g, 1.154)) / 5.1}]
    set q7  [expr {(10 + 190 * $g * $g) / (1 + 82.3 * pow($g, 3))}]
    set q8  [expr {exp(-6.5 - 0.95 * log($g) - pow($g / 0.15, 5))}]
    set q9  [expr {log($q7) * ($q8 + 1 / 16.5)}]
    return [expr {[q_even $u $g] - $q5 / $q2 * exp($q6 * log($u) * pow($u, -$q9))}]
}

# Air impedance of one mode: the single line's, raised or lowered by the
# neighbour
proc ::pemring::line::z_mode {mode u g} {
    variable eta0
    set z [z_air $u]
    return [expr {$z / (1 - $z * [q_$mode $u $g] / $eta0)}]
}

# Jansen (1978) rule for thickness in a pair: {du_even du_odd}
proc ::pemring::line::mode_widening {du dt} {
    set even [expr {$du * (1 - 0.5 * exp(-0.69 * $du / $dt))}]
    return [list $even [expr {$even + $dt}]]
}

# Both modes as {z0_even eps_even z0_odd eps_odd}. The thickness enters as in
# the single line, so that a distant neighbour leaves the single line. Both
# widths take Jansen's dielectric gap term: with the air gap term on u1 the
# odd mode would lose capacitance to its neighbour.
proc ::pemring::line::pair {w s h t er} {
    set u   [expr {$w / $h}]
    set g   [expr {$s / $h}]
    set t_h [expr {$t / $h}]
    set dt  [expr {$t_h / ($g * $er)}]
    lassign [widening $u $t_h $er] du1 dur
    lassign [mode_widening $du1 $dt] du1_even du1_odd
    lassign [mode_widening $dur $dt] dur_even dur_odd

    set result {}
    foreach mode {even odd} d1 [list $du1_even $du1_odd] dr [list $dur_even $dur_odd] {
        set u1 [expr {$u + $d1}]
        set ur [expr {$u + $dr}]
        lappend result {*}[thick [z_mode $mode $u1 $g] [z_mode $mode $ur $g] [eps_$mode $ur $g $er]]
    }
    return $result
}

# ---------------------------------------------------------------- losses

proc ::pemring::line::skin_depth {rho f} {
    variable pi
    variable mu0
    return [expr {sqrt($rho / ($pi * $f * $mu0))}]
}

# Wheeler's incremental inductance over the strip's own walls: sides and top
# recede into the strip, its bottom moves away from the plane
proc ::pemring::line::wall_factor {w h t} {
    variable mu0
    set n [expr {1e-5 * min($w, $t)}]
    set receded [inductance [expr {$w - 2 * $n}] [expr {$h + $n}] [expr {$t - 2 * $n}]]
    set grown   [inductance [expr {$w + 2 * $n}] [expr {$h - $n}] [expr {$t + 2 * $n}]]
    return [expr {($receded - $grown) / (2 * $n * $mu0)}]
}

# Real part of the surface impedance of a foil carrying current on one face,
# (1+j) coth((1+j) t/delta), over rho/delta
proc ::pemring::line::foil {thickness delta} {
    set x [expr {2.0 * $thickness / $delta}]
    set e [expr {exp(-$x)}]
    return [expr {(1 - $e * $e + 2 * $e * sin($x)) / (1 + $e * $e - 2 * $e * cos($x))}]
}

# ---------------------------------------------------------------- model

proc ::pemring::line::model {stack width spacing frequency loss_tangent} {
    variable pi
    variable c0

    set w [positive $width width]
    set s [positive $spacing spacing]
    set f [number $frequency frequency]
    if {$f < 1e9 || $f > 100e9} {
        error "frequency = '$frequency' is outside 1 GHz to 100 GHz" {} {PEMRING USAGE}
    }
    set tand [number $loss_tangent "loss tangent"]
    if {$tand < 0 || $tand >= 1} {
        error "loss tangent = '$loss_tangent' is outside 0 to 1" {} {PEMRING USAGE}
    }
    foreach key {t rho_top t_plane rho_plane h er} {
        if {[catch {dict get $stack $key} value]} {
            error "the stack has no $key" {} {PEMRING USAGE}
        }
        set $key [positive $value "stack $key"]
    }
    if {$er <= 1} {
        error "stack er = '$er' must exceed 1" {} {PEMRING USAGE}
    }

    # Air fills the space above the strip in Hammerstad and Jensen; the kit's
    # oxide and nitride over TopMetal2 are left out, so eps_eff and C' read low
    lassign [single $w $h $t $er] z0 eps_eff
    set l [expr {$z0 * sqrt($eps_eff) / $c0}]
    set c [expr {sqrt($eps_eff) / ($z0 * $c0)}]

    # coupled pair
    lassign [pair $w $s $h $t $er] z0_even eps_even z0_odd eps_odd
    set l_even [expr {$z0_even * sqrt($eps_even) / $c0}]
    set c_even [expr {sqrt($eps_even) / ($z0_even * $c0)}]
    set l_odd  [expr {$z0_odd * sqrt($eps_odd) / $c0}]
    set c_odd  [expr {sqrt($eps_odd) / ($z0_odd * $c0)}]

    # conductor, never below its DC value
    set delta_top   [skin_depth $rho_top $f]
    set r_dc_top    [expr {$rho_top / ($w * $t)}]
    set r_skin      [expr {$rho_top / $delta_top * [wall_factor $w $h $t]}]
    set r_conductor [expr {max($r_dc_top, $r_skin)}]

    # The plane's DC share keeps the spread 2 pi h + w; a true DC return
    # spreads wider, over whatever ground the chip has
    set delta_plane [skin_depth $rho_plane $f]
    set spread      [expr {2 * $pi * $h + $w}]
    set r_dc_plane  [expr {$rho_plane / ($t_plane * $spread)}]
    set r_plane     [expr {$rho_plane / $delta_plane * [foil $t_plane $delta_plane] / $spread}]

    # dielectric loss, scaled by the filling factor
    set filling [expr {$er * ($eps_eff - 1) / ($eps_eff * ($er - 1))}]
    set g [expr {2 * $pi * $f * $c * $tand * $filling}]

    return [dict create \
        z0          $z0 \
        eps_eff     $eps_eff \
        l           $l \
        c           $c \
        r_dc        [expr {$r_dc_top + $r_dc_plane}] \
        r           [expr {$r_conductor + $r_plane}] \
        r_conductor $r_conductor \
        r_plane     $r_plane \
        delta_top   $delta_top \
        delta_plane $delta_plane \
        g           $g \
        z0_even     $z0_even \
        z0_odd      $z0_odd \
        eps_even    $eps_even \
        eps_odd     $eps_odd \
        l_even      $l_even \
        l_odd       $l_odd \
        c_even      $c_even \
        c_odd       $c_odd \
        l_mutual    [expr {($l_even - $l_odd) / 2}] \
        c_mutual    [expr {($c_odd - $c_even) / 2}]]
}

# ---------------------------------------------------------------- skin branch

# {r0 r1 l1} with Re(r0 + r1 || j w l1) = R_F1 at F1 and R_F2 at F2. With
# x = w l1 / r1 the branch gives r1 x^2 / (1 + x^2), so the ratio of the two
# excesses fixes l1 / r1 and the first excess then fixes r1.
proc ::pemring::line::skin_branch {r_dc r_f1 r_f2 f1 f2} {
    variable pi
    set r0 [positive $r_dc "DC resistance"]
    set ra [positive $r_f1 "resistance at F1"]
    set rb [positive $r_f2 "resistance at F2"]
    set fa [positive $f1 F1]
    set fb [positive $f2 F2]
    if {$fb <= $fa} {
        error "F2 = $f2 Hz is not above F1 = $f1 Hz" {} {PEMRING USAGE}
    }
    if {$ra <= $r0} {
        error "resistance $r_f1 at F1 is not above the DC value $r_dc: no skin branch fits" {} {PEMRING USAGE}
    }
    if {$rb <= $ra} {
        error "resistance $r_f2 at F2 is not above $r_f1 at F1: no skin branch fits" {} {PEMRING USAGE}
    }
    set ratio [expr {($rb - $r0) / ($ra - $r0)}]
    set k2    [expr {pow($fb / $fa, 2)}]
    if {$ratio >= $k2} {
        error "the rise over DC grows by (F2/F1)^2 or more from F1 to F2: no skin branch fits" {} {PEMRING USAGE}
    }

    set wa  [expr {2 * $pi * $fa}]
    set wb  [expr {2 * $pi * $fb}]
    set tau [expr {sqrt(($k2 - $ratio) / ($wb * $wb * ($ratio - 1)))}]
    set xa2 [expr {pow($wa * $tau, 2)}]
    set r1  [expr {($ra - $r0) * (1 + $xa2) / $xa2}]
    return [list $r0 $r1 [expr {$r1 * $tau}]]
}
