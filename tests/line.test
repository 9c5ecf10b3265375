# ------------------------------------------------------------------------
# line.test       microstrip line model, by hand and scikit-rf
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set pi  [expr {acos(-1)}]
set mu0 [expr {4e-7 * $pi}]
set c0  299792458.0

# The kit's figures in SI, written out
set hand [dict create \
    t          3e-6 \
    rpsq_top   0.011 \
    rho_top    3.3e-8 \
    t_plane    0.42e-6 \
    rpsq_plane 0.11 \
    rho_plane  4.62e-8 \
    h          9.73e-6 \
    er         4.1 \
    h_under    2.8e-6 \
    er_under   4.1]

# ---------------------------------------------------------------- helpers

proc case {name} {
    return [file join tests cases line $name]
}

proc kit_stack {} {
    return [::pemring::line::stack [::pemring::line::itf_read [::pemring::line::itf_path]]]
}

proc deviation {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [format "%.6g against %.6g" $value $expected]
}

proc micro {value} {
    return [format %.6g [expr {$value * 1e6}]]
}

# Air-line inductance of Hammerstad and Jensen, by hand
proc hand_inductance {w h t} {
    set pi   [expr {acos(-1)}]
    set u    [expr {$w / $h}]
    set th   [expr {$t / $h}]
    set coth [expr {1 / tanh(sqrt(6.517 * $u))}]
    set u1   [expr {$u + $th / $pi * log(1 + 4 * exp(1) / ($th * $coth * $coth))}]
    set fu   [expr {6 + (2 * $pi - 6) * exp(-pow(30.666 / $u1, 0.7528))}]
    return [expr {$::mu0 / (2 * $pi) * log($fu / $u1 + sqrt(1 + pow(2 / $u1, 2)))}]
}

# Real part of r0 + r1 || j 2 pi f l1
proc branch_resistance {branch f} {
    lassign $branch r0 r1 l1
    set x [expr {2 * $::pi * $f * $l1}]
    return [expr {$r0 + $r1 * $x * $x / ($r1 * $r1 + $x * $x)}]
}

# ---------------------------------------------------------------- kit ITF

test line-itf-kit {the kit's ITF gives h 9.73 um, t 3.0 um, rpsq 0.011 and h_under 2.8 um} -body {
    set stack [kit_stack]
    list [micro [dict get $stack h]] [micro [dict get $stack t]] \
        [format %.6g [dict get $stack rpsq_top]] [micro [dict get $stack h_under]]
} -result {9.73 3 0.011 2.8}

test line-itf-kit-plane {the kit's Metal1 is 0.42 um at 0.11 ohm and every gap is er 4.1} -body {
    set stack [kit_stack]
    list [micro [dict get $stack t_plane]] [format %.6g [dict get $stack rpsq_plane]] \
        [format %.6g [dict get $stack rho_top]] [format %.6g [dict get $stack rho_plane]] \
        [format %.6g [dict get $stack er]] [format %.6g [dict get $stack er_under]]
} -result {0.42 0.11 3.3e-08 4.62e-08 4.1 4.1}

test line-itf-kit-twice {oxTopMetal2, listed twice in the kit, is read twice} -body {
    set itf [::pemring::line::itf_read [::pemring::line::itf_path]]
    set names [lmap layer [dict get $itf layers] {dict get $layer name}]
    list [dict get $itf technology] [llength $names] [llength [lsearch -all $names oxTopMetal2]] \
        [llength [dict get $itf vias]]
} -result {sg13g2 23 2 8}

test line-itf-small {a small stack gives h, h_under and the series permittivity by hand} -body {
    set stack [::pemring::line::stack [::pemring::line::itf_read [case small_stack.itf]]]

    # Metal1 top at 1.42 um, TopMetal1 top at 8.0, TopMetal2 bottom at 10.8
    set er [expr {9.38 / (2.58 / 6.0 + 2.0 / 4.0 + 4.8 / 4.1)}]
    list [micro [dict get $stack h]] [micro [dict get $stack h_under]] \
        [deviation [dict get $stack er] $er 1e-9] [format %.6g [dict get $stack er_under]]
} -result {9.38 2.8 ok 4.1}

# ---------------------------------------------------------------- garbled ITF

foreach {name message} {
    unparsed_line.itf  {tests/cases/line/unparsed_line.itf line 8: cannot read 'LAYER TopMetal1         {THICKNESS=2.0   RPSQ=0.018 }'}
    missing_brace.itf  {tests/cases/line/missing_brace.itf line 9: cannot read 'DIELECTRIC ox5a *ER=4.0'}
    thickness_word.itf {tests/cases/line/thickness_word.itf line 8: THICKNESS of TopMetal1 = 'two' is not a number}
    thickness_nan.itf  {tests/cases/line/thickness_nan.itf line 8: THICKNESS of TopMetal1 = 'nan' is not a number}
    no_topmetal2.itf   {ITF file tests/cases/line/no_topmetal2.itf has no CONDUCTOR TopMetal2}
    empty.itf          {ITF file tests/cases/line/empty.itf holds no layers}
    no_such_file.itf   {ITF file tests/cases/line/no_such_file.itf is missing}
} {
    test line-itf-bad-[file rootname $name] "reading $name is an error" -body {
        usage_error {::pemring::line::itf_read [case $name]}
    } -match glob -result $message
}

# ---------------------------------------------------------------- single line by hand

test line-single-hand {L', C' and Z0 of w 10 um over h 9.73 um, t 3 um, er 4.1 match Hammerstad and Jensen by hand} -body {
    set w  10e-6
    set h  9.73e-6
    set t  3e-6
    set er 4.1
    set eta0 [expr {$::mu0 * $::c0}]

    # widths added by the thickness, in air and in the dielectric
    set u    [expr {$w / $h}]
    set th   [expr {$t / $h}]
    set coth [expr {1 / tanh(sqrt(6.517 * $u))}]
    set du1  [expr {$th / $::pi * log(1 + 4 * exp(1) / ($th * $coth * $coth))}]
    set dur  [expr {0.5 * (1 + 1 / cosh(sqrt($er - 1))) * $du1}]
    set u1   [expr {$u + $du1}]
    set ur   [expr {$u + $dur}]

    # air impedances at u1 and ur
    foreach name {u1 ur} {
        set x [set $name]
        set fu [expr {6 + (2 * $::pi - 6) * exp(-pow(30.666 / $x, 0.7528))}]
        set z($name) [expr {$eta0 / (2 * $::pi) * log($fu / $x + sqrt(1 + pow(2 / $x, 2)))}]
    }

    # effective permittivity at ur
    set a [expr {1 + log((pow($ur, 4) + pow($ur / 52, 2)) / (pow($ur, 4) + 0.432)) / 49
                   + log(1 + pow($ur / 18.1, 3)) / 18.7}]
    set b [expr {0.564 * pow(($er - 0.9) / ($er + 3), 0.053)}]
    set e [expr {($er + 1) / 2 + ($er - 1) / 2 * pow(1 + 10 / $ur, -$a * $b)}]

    # thick strip
    set z0  [expr {$z(ur) / sqrt($e)}]
    set eps [expr {$e * pow($z(u1) / $z(ur), 2)}]
    set l   [expr {$z0 * sqrt($eps) / $::c0}]
    set c   [expr {sqrt($eps) / ($z0 * $::c0)}]

    set model [::pemring::line::model $::hand $w 40e-6 17.5e9 0]
    list [deviation [dict get $model l] $l 0.01] [deviation [dict get $model c] $c 0.01] \
        [deviation [dict get $model z0] $z0 0.01]
} -result {ok ok ok}

test line-single-skrf {L', C' and Z0 of w 10 um match scikit-rf's MLine within 2 %} -body {
    set output [exec python3 [file join $::project tests line_skrf.py] 10e-6 9.73e-6 3e-6 4.1 2>@1]
    set model  [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0]
    set found {}
    foreach key {z0 l c} {
        if {![regexp -line "^$key (\\S+)$" $output - value]} {
            return "no $key from line_skrf.py: $output"
        }
        lappend found $key [deviation [dict get $model $key] $value 0.02]
    }
    set found
} -result {z0 ok l ok c ok}

test line-single-kit {the kit's stack gives the figures of the written-out one} -body {
    set kit    [::pemring::line::model [kit_stack] 10e-6 40e-6 17.5e9 0.01]
    set manual [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0.01]
    lmap key {z0 l c r g c_odd l_even} {deviation [dict get $kit $key] [dict get $manual $key] 1e-9}
} -result {ok ok ok ok ok ok ok}

# ---------------------------------------------------------------- losses

test line-skin-depths {skin depths at 17.5 GHz are 0.69 um in TopMetal2 and 0.82 um in Metal1} -body {
    set model [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0]
    list [format %.2f [expr {[dict get $model delta_top] * 1e6}]] \
        [format %.2f [expr {[dict get $model delta_plane] * 1e6}]]
} -result {0.69 0.82}

test line-r-conductor-hand {the conductor at 17.5 GHz is Wheeler's rule on its own walls, by hand} -body {
    set w 10e-6
    set h 9.73e-6
    set t 3e-6
    set rs [expr {sqrt($::pi * 17.5e9 * $::mu0 * 3.3e-8)}]

    # sides and top recede 1 nm into the strip, its bottom 1 nm away from the plane
    set n  1e-9
    set dl [expr {([hand_inductance [expr {$w - 2 * $n}] [expr {$h + $n}] [expr {$t - 2 * $n}]]
                   - [hand_inductance $w $h $t]) / $n}]
    set expected [expr {$rs / $::mu0 * $dl}]

    set model [::pemring::line::model $::hand $w 40e-6 17.5e9 0]
    deviation [dict get $model r_conductor] $expected 0.002
} -result ok

test line-r-plane-hand {the plane at 17.5 GHz is its sheet over 2 pi h + w with the thin-foil rise, by hand} -body {
    set delta [expr {sqrt(4.62e-8 / ($::pi * 17.5e9 * $::mu0))}]
    set x     [expr {0.42e-6 / $delta}]
    set expected [expr {0.11 * (1 + 4 * pow($x, 4) / 45) / (2 * $::pi * 9.73e-6 + 10e-6)}]

    set model [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0]
    deviation [dict get $model r_plane] $expected 0.002
} -result ok

test line-r-total-hand {r at 17.5 GHz is the skin conductor and the plane, within 0.5 %} -body {
    set w  10e-6
    set h  9.73e-6
    set t  3e-6
    set n  1e-9
    set rs [expr {sqrt($::pi * 17.5e9 * $::mu0 * 3.3e-8)}]
    set dl [expr {([hand_inductance [expr {$w - 2 * $n}] [expr {$h + $n}] [expr {$t - 2 * $n}]]
                   - [hand_inductance $w $h $t]) / $n}]
    set conductor [expr {$rs / $::mu0 * $dl}]
    set plane     [expr {0.11 / (2 * $::pi * $h + $w)}]

    set model [::pemring::line::model $::hand $w 40e-6 17.5e9 0]
    deviation [dict get $model r] [expr {$conductor + $plane}] 0.005
} -result ok

test line-r-dc {r_dc is the strip's DC value and the plane's sheet over 2 pi h + w} -body {
    set expected [expr {3.3e-8 / (10e-6 * 3e-6) + 0.11 / (2 * $::pi * 9.73e-6 + 10e-6)}]
    set model [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0]
    deviation [dict get $model r_dc] $expected 1e-9
} -result ok

test line-r-thin {a 0.3 um conductor at 1 GHz keeps its DC resistance} -body {
    set thin  [dict merge $::hand {t 0.3e-6}]
    set model [::pemring::line::model $thin 10e-6 40e-6 1e9 0]
    deviation [dict get $model r] [dict get $model r_dc] 0.001
} -result ok

test line-g-hand {G' is omega C' tan delta scaled by the filling factor, by hand} -body {
    set model [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0.02]
    set eps   [dict get $model eps_eff]
    set expected [expr {2 * $::pi * 17.5e9 * [dict get $model c] * 0.02 * 4.1 * ($eps - 1) / ($eps * 3.1)}]
    deviation [dict get $model g] $expected 1e-9
} -result ok

# ---------------------------------------------------------------- coupled pair

test line-pair-far {at 400 um spacing both modes are the single line within 1 %} -body {
    set model [::pemring::line::model $::hand 10e-6 400e-6 17.5e9 0]
    set found {}
    foreach mode {odd even} {
        foreach key {z0 l c} {
            lappend found ${key}_$mode [deviation [dict get $model ${key}_$mode] [dict get $model $key] 0.01]
        }
    }
    set found
} -result {z0_odd ok l_odd ok c_odd ok z0_even ok l_even ok c_even ok}

test line-pair-near {at 40 um spacing c_odd > c > c_even and l_odd < l < l_even} -body {
    set model [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0]
    dict with model {
        list [expr {$c_odd > $c}] [expr {$c > $c_even}] [expr {$l_odd < $l}] [expr {$l < $l_even}]
    }
} -result {1 1 1 1}

test line-pair-mutual {c_mutual and l_mutual are half the mode differences} -body {
    set model [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0]
    dict with model {
        list [deviation $c_mutual [expr {($c_odd - $c_even) / 2}] 1e-12] \
            [deviation $l_mutual [expr {($l_even - $l_odd) / 2}] 1e-12]
    }
} -result {ok ok}

# ---------------------------------------------------------------- skin branch

test line-branch-fit {the skin branch reproduces r at f0 and 3 f0 within 1e-6} -body {
    set low    [::pemring::line::model $::hand 10e-6 40e-6 17.5e9 0]
    set high   [::pemring::line::model $::hand 10e-6 40e-6 52.5e9 0]
    set branch [::pemring::line::skin_branch [dict get $low r_dc] [dict get $low r] [dict get $high r] 17.5e9 52.5e9]
    list [deviation [lindex $branch 0] [dict get $low r_dc] 1e-12] \
        [deviation [branch_resistance $branch 17.5e9] [dict get $low r] 1e-6] \
        [deviation [branch_resistance $branch 52.5e9] [dict get $high r] 1e-6]
} -result {ok ok ok}

foreach {name arguments} {
    flat          {2646 4102 4102 17.5e9 52.5e9}
    falling       {2646 4102 4000 17.5e9 52.5e9}
    at_dc         {2646 2646 6041 17.5e9 52.5e9}
    below_dc      {2646 2000 6041 17.5e9 52.5e9}
    too_steep     {2646 2700 6041 17.5e9 52.5e9}
} {
    test line-branch-$name "a skin branch for $arguments is an error" -body {
        usage_error {::pemring::line::skin_branch {*}$arguments}
    } -match glob -result {*no skin branch fits*}
}

# ---------------------------------------------------------------- bad input

foreach {name arguments message} {
    width-zero        {0 40e-6 17.5e9 0.01}         {width = '0' is not a positive number}
    width-negative    {-10e-6 40e-6 17.5e9 0.01}    {width = '-10e-6' is not a positive number}
    width-word        {wide 40e-6 17.5e9 0.01}      {width = 'wide' is not a number}
    width-exponent    {1e 40e-6 17.5e9 0.01}        {width = '1e' is not a number}
    width-nan         {nan 40e-6 17.5e9 0.01}       {width = 'nan' is not a number}
    spacing-zero      {10e-6 0 17.5e9 0.01}         {spacing = '0' is not a positive number}
    spacing-negative  {10e-6 -40e-6 17.5e9 0.01}    {spacing = '-40e-6' is not a positive number}
    spacing-word      {10e-6 far 17.5e9 0.01}       {spacing = 'far' is not a number}
    frequency-low     {10e-6 40e-6 0.99e9 0.01}     {frequency = '0.99e9' is outside 1 GHz to 100 GHz}
    frequency-high    {10e-6 40e-6 100.1e9 0.01}    {frequency = '100.1e9' is outside 1 GHz to 100 GHz}
    frequency-word    {10e-6 40e-6 f0 0.01}         {frequency = 'f0' is not a number}
    loss-negative     {10e-6 40e-6 17.5e9 -0.01}    {loss tangent = '-0.01' is outside 0 to 1}
} {
    test line-bad-$name "a model with $arguments is an error" -body {
        usage_error {::pemring::line::model $::hand {*}$arguments}
    } -result $message
}

test line-frequency-ends {1 GHz and 100 GHz are inside the model's range} -body {
    lmap f {1e9 100e9} {llength [::pemring::line::model $::hand 10e-6 40e-6 $f 0.01]}
} -result {42 42}

test line-bad-stack {a stack without h is an error} -body {
    usage_error {::pemring::line::model [dict remove $::hand h] 10e-6 40e-6 17.5e9 0.01}
} -result {the stack has no h}

cleanupTests
