# ------------------------------------------------------------------------
# ring.tcl        RTWO core schematic and RLGC model deck
# ------------------------------------------------------------------------

namespace eval ::pemring::ring {
    variable core_ports {vcc vccbuf vss vtune ibias vref}
}

# ---------------------------------------------------------------- taps

# Tap k sits at path position k of the conductor, which closes after 2N
# segments; cell k drives position k (a) and position k + N (b)
proc ::pemring::ring::outputs {cells} {
    return [lmap k [::pemring::ring::range [expr {2 * $cells}]] {string cat y $k}]
}

proc ::pemring::ring::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

proc ::pemring::ring::cell_line {name a b base_a base_b ya yb mirror} {
    return [format "%-8s %-6s %-6s %-6s %-6s vcc vccbuf vss vtune %s vref %-4s %-4s rtwo_cell" \
        $name $a $b $base_a $base_b $mirror $ya $yb]
}

# Landing of each base stub: pair_a's base at the tap offset segments
# upstream of b, pair_b's at the tap offset segments upstream of a
proc ::pemring::ring::landings {k cells {offset 1}} {
    set count [expr {2 * $cells}]
    return [list [expr {($k + $cells - $offset + $count) % $count}] [expr {($k - $offset + $count) % $count}]]
}

# Taps of the drawn ring: every corner is a real cross-over and the last
# segment adds one at its quarter point, so the conductor changes lane once in
# each segment but the last. Each cell's a sits on the inner lane, so its
# follower drives the tap whose place on the conductor has that lane.
proc ::pemring::ring::drawn_taps {cells} {
    set lane inner
    set taps {}
    for {set k 0} {$k < 2 * $cells} {incr k} {
        set cell [expr {$k % $cells}]
        dict set taps $cell [expr {$lane eq "inner" ? "ya" : "yb"}] y$k
        if {$cell != $cells - 1} {
            set lane [expr {$lane eq "inner" ? "outer" : "inner"}]
        }
    }
    return $taps
}

# ---------------------------------------------------------------- LVS schematic

proc ::pemring::ring::core_text {cell design} {
    variable core_ports
    set cells [dict get $design cells]
    set reference [::pemring::size::reference_words]

    set lines {}
    lappend lines "* rtwo_core.spice    RTWO core, LVS schematic; the ring is one net"
    lappend lines "* [dict get $design generator]"
    lappend lines ".include rtwo_cell.spice"
    lappend lines ""
    lappend lines ".subckt rtwo_core [join $core_ports] [join [outputs $cells]]"
    set taps [drawn_taps $cells]
    for {set k 0} {$k < $cells} {incr k} {
        lappend lines [cell_line Xcell$k ring ring ring ring [dict get $taps $k ya] [dict get $taps $k yb] ibias]
    }
    lappend lines "Xbias    ibias  ibias  vss vss sg13_lv_nmos $reference"
    lappend lines ".ends rtwo_core"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- model deck

# The conductor as 2N segments of RLGC sections: series R with the skin
# branch, L, C and G to vss at each section's end; facing sections of the
# two conductors share the mutual C and a coupling K; each cross-over
# structure adds its plate between the facing nodes
proc ::pemring::ring::model_text {cell design} {
    variable core_ports
    set cells     [dict get $design cells]
    set line      [dict get $design line]
    set length    [dict get $design length]
    set per       [dict get $design sections]
    set f0        [dict get $design f0]
    set total     [expr {2 * $cells * $per}]
    set piece     [expr {$length / $per}]
    set reference [::pemring::size::reference_words]

    set l_self  [expr {([dict get $line l_even] + [dict get $line l_odd]) / 2.0}]
    set mutual  [expr {([dict get $line l_even] - [dict get $line l_odd]) / 2.0}]
    set coupling [expr {$mutual / $l_self}]
    set c_mutual [expr {([dict get $line c_odd] - [dict get $line c_even]) / 2.0}]
    set outside  [dict get $design outside]
    set loaded   [expr {[dict get $design loads] ne ""}]

    # the drawn conductor's excess over the line model's odd mode goes to vss
    set c_ground [expr {[dict get $line c_even] + [dict get $outside line] - [dict get $line c_odd]}]
    # skin branch fitted at f0 and 3 f0 (the line model stops at 100 GHz);
    # where R' has not risen over its DC value at f0 there is none to fit
    set f_high [expr {min(3.0 * $f0, 100e9)}]
    set r_high [dict get [::pemring::line::model [dict get $design stack] [dict get $design width] \
        [dict get $design spacing] $f_high [dict get $design loss_tangent]] r]
    if {[catch {::pemring::line::skin_branch [dict get $line r_dc] [dict get $line r] $r_high $f0 $f_high} branch]} {
        set skin "none ($branch)"
        set branch [list [dict get $line r] 0 0]
    } else {
        set skin [format "fitted at %.4g GHz and %.4g GHz" [expr {$f0 / 1e9}] [expr {$f_high / 1e9}]]
    }
    lassign $branch r0 r1 l1

    set lines {}
    lappend lines "* rtwo_model.spice   RTWO core, ring as RLGC sections (pre-layout model)"
    lappend lines "* [dict get $design generator]"
    lappend lines "* line values are a closed-form microstrip model; no field solver is installed"
    if {$loaded} {
        lappend lines [format "* loads of %s: conductor %.4g pF/mm with its under-passes, stub %.4g pF/mm of segment, %.4g fF on each tap" \
            [dict get $design loads file] [expr {[dict get $outside line] * 1e9}] [expr {[dict get $outside stub] * 1e9}] \
            [expr {[dict get $outside tap] * 1e15}]]
    }
    lappend lines [format "* segment %.4g um, %d sections each, L' %.4g nH/mm (self), K %.4g, C' %.4g pF/mm to vss, %.4g pF/mm mutual" \
        [expr {$length * 1e6}] $per [expr {$l_self * 1e6}] $coupling [expr {$c_ground * 1e9}] [expr {$c_mutual * 1e9}]]
    lappend lines [format "* R' %.4g ohm/mm at DC, %.4g at f0, %.4g at %.4g GHz; G' %.4g S/mm; skin branch %s" \
        [expr {[dict get $line r_dc] * 1e-3}] [expr {[dict get $line r] * 1e-3}] [expr {$r_high * 1e-3}] \
        [expr {$f_high / 1e9}] [expr {[dict get $line g] * 1e-3}] $skin]
    lappend lines ".include rtwo_cell.spice"
    lappend lines ""
    set taps [lmap k [range [expr {2 * $cells}]] {string cat t $k}]
    lappend lines ".subckt rtwo_model [join $core_ports] [join [outputs $cells]] [join $taps]"
    lappend lines ""
    lappend lines "* gain cells and tail mirror"
    for {set k 0} {$k < $cells} {incr k} {
        lappend lines [cell_line Xcell$k t$k t[expr {$k + $cells}] sa$k sb$k y$k y[expr {$k + $cells}] ibias]
    }
    lappend lines "Xbias    ibias  ibias  vss vss sg13_lv_nmos $reference"
    lappend lines ""
    lappend lines {*}[stub_lines $design]
    lappend lines ""
    lappend lines "* ring sections"
    for {set p 0} {$p < $total} {incr p} {
        set from [node $p $per]
        set to   [node [expr {($p + 1) % $total}] $per]
        if {$r1 > 0} {
            lappend lines [format "R%-4d %-6s m%-4d %.6g" $p $from $p [expr {$r0 * $piece}]]
            lappend lines [format "Rs%-3d m%-5d n%-4d %.6g" $p $p $p [expr {$r1 * $piece}]]
            lappend lines [format "Ls%-3d m%-5d n%-4d %.6g" $p $p $p [expr {$l1 * $piece}]]
        } else {
            lappend lines [format "R%-4d %-6s n%-4d %.6g" $p $from $p [expr {$r0 * $piece}]]
        }
        lappend lines [format "L%-4d n%-5d %-5s %.6g" $p $p $to [expr {$l_self * $piece}]]
        lappend lines [format "C%-4d %-6s vss   %.6g" $p $to [expr {$c_ground * $piece}]]
        if {[dict get $line g] > 0} {
            lappend lines [format "Rg%-3d %-6s vss   %.6g" $p $to [expr {1.0 / ([dict get $line g] * $piece)}]]
        }
    }
    lappend lines ""
    lappend lines "* facing sections"
    set half [expr {$total / 2}]
    for {set p 0} {$p < $half} {incr p} {
        set q [expr {$p + $half}]
        lappend lines [format "Cm%-3d %-6s %-6s %.6g" $p [node [expr {($p + 1) % $total}] $per] [node [expr {($q + 1) % $total}] $per] [expr {$c_mutual * $piece}]]
        lappend lines [format "K%-4d L%-4d L%-4d %.6g" $p $p $q $coupling]
    }
    lappend lines ""
    if {$loaded} {
        lappend lines "* tap wiring of the last extraction; the cross-overs are in the drawn conductor's C'"
        foreach tap $taps {
            lappend lines [format "Cw%-4s %-6s vss   %.6g" $tap $tap [dict get $outside tap]]
        }
        lappend lines ".ends rtwo_model"
        return "[join $lines \n]\n"
    }
    lappend lines "* cross-over structures at the quarter points and the middle of each segment"
    set plate [dict get $design crossover_single]
    set count 0
    for {set k 0} {$k < $cells} {incr k} {
        foreach fraction {0.25 0.5 0.75} {
            set p [expr {$k * $per + int(round($fraction * $per))}]
            set q [expr {$p + $half}]
            lappend lines [format "Cx%-3d %-6s %-6s %.6g" $count [node $p $per] [node $q $per] $plate]
            incr count
        }
    }
    lappend lines ".ends rtwo_model"
    return "[join $lines \n]\n"
}

# Section ends at a cell position are the tap ports, the others are r nodes
proc ::pemring::ring::node {p per} {
    if {$p % $per == 0} {
        return t[expr {$p / $per}]
    }
    return r$p
}

# Each base stub as a ladder of R, L and C to vss from its landing tap to
# the cell's base port, at the stub's R' at f0
proc ::pemring::ring::stub_lines {design} {
    set cells [dict get $design cells]
    set stub [dict get $design stub]
    set per [dict get $design stub_sections]
    set piece [expr {[dict get $design length] / $per}]
    set lines {}
    lappend lines [format "* base stubs: %s %g um, L' %.4g nH/mm, C' %.4g pF/mm, R' %.4g ohm/mm, %d sections" \
        [dict get $design stub_layer] [expr {[dict get $design stub_width] * 1e6}] [expr {[dict get $stub l] * 1e6}] \
        [expr {[dict get $design outside stub] * 1e9}] [expr {[dict get $stub r] * 1e-3}] $per]
    for {set k 0} {$k < $cells} {incr k} {
        foreach side {a b} landing [landings $k $cells [dict get $design landing_offset]] {
            set name s$side$k
            for {set i 0} {$i < $per} {incr i} {
                set from [expr {$i == 0 ? "t$landing" : "${name}_$i"}]
                set to [expr {$i == $per - 1 ? $name : "${name}_[expr {$i + 1}]"}]
                lappend lines [format "R%s_%-3d %-8s %sm%-3d %.6g" $name $i $from $name $i [expr {[dict get $stub r] * $piece}]]
                lappend lines [format "L%s_%-3d %sm%-3d %-8s %.6g" $name $i $name $i $to [expr {[dict get $stub l] * $piece}]]
                lappend lines [format "C%s_%-3d %-8s vss %.6g" $name $i $to [expr {[dict get $design outside stub] * $piece}]]
            }
        }
    }
    return $lines
}
