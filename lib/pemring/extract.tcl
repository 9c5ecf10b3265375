# ------------------------------------------------------------------------
# extract.tcl     own extraction of the ring, split into sections
# ------------------------------------------------------------------------

namespace eval ::pemring::extract {
    variable output build/pex
    variable config signoff/rtwo.toml
    variable layout build/gds/rtwo_core_sections.gds
    variable record build/layout/rtwo_core.ring.json

    # The kit's magicrc sets the substrate to sub!, which ext2spice writes
    # as sub; signoff writes the same node as 0
    variable substrate {0 sub}
    variable ground    {vss 0}

    # Conductor layers of the pieces, and the via of a stack piece
    variable conductors {TopMetal2 TopMetal1 Metal5}
    variable vias       {TopVia2 {strip TopMetal2}}

    # Port of a ring terminal, from the model and the cell's inner net on
    # its other side
    variable ports {
        npn13g2  {^(?:pair_base|half)_(a|b)$}              {\1}
        cap_cmim {^(?:gate|follower_base|half)_(a|b)$}     {\1}
        rppd     {^(?:pair_base|half)_(a|b)$}              {base_\1}
    }

    # Lengths that must agree in ring.json, in um
    variable tolerance 1e-4

    # Largest difference of the written ring capacitance from the first
    # extraction's total
    variable sum_tolerance 1e-3

    # MOS models whose fingers are collapsed, with z1 and wmin of the
    # kit's subcircuits (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib)
    variable mos_models {
        sg13_lv_nmos {z1 0.34e-6 wmin 0.15e-6}
        sg13_lv_pmos {z1 0.34e-6 wmin 0.15e-6}
        sg13_hv_nmos {z1 0.34e-6 wmin 0.15e-6}
        sg13_hv_pmos {z1 0.34e-6 wmin 0.15e-6}
    }
}

# ---------------------------------------------------------------- values

# SPICE number with an optional scale suffix
proc ::pemring::extract::value {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text - mantissa suffix]} {
        error "$where: '$text' is not a number" {} {PEMRING USAGE}
    }
    set number [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set number [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    return $number
}

proc ::pemring::extract::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing" {} {PEMRING USAGE}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows {line_number fields} of a comma-separated table whose first line
# must be its header; a row with another count of fields fails
proc ::pemring::extract::csv_rows {path what header} {
    set lines [split [string trim [slurp $path $what]] \n]
    if {[lindex $lines 0] ne $header} {
        error "$path: the first line is not the $what's header" {} {PEMRING USAGE}
    }
    set count [llength [split $header ,]]
    set rows {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "$path line $row: cannot read '$line'" {} {PEMRING USAGE}
        }
        lappend rows [list $row $fields]
    }
    return $rows
}

# ---------------------------------------------------------------- netlists

# Dict of file, cell, ports (empty without a .subckt) and elements, each
# a dict of name, kind, nodes, value or model and parameters, row and the
# lines as written. Reads signoff's flat netlist and Magic's ext2spice
# output, whose capacitors may carry a trailing **FLOATING.
proc ::pemring::extract::netlist_read {path what} {
    set text [slurp $path $what]

    set logical {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string index $line 0] eq "+"} {
            if {[llength $logical] == 0} {
                error "$path line $row: a continuation line with nothing to continue" {} {PEMRING USAGE}
            }
            lassign [lindex $logical end] first words lines
            lset logical end [list $first "$words [string range $line 1 end]" "$lines\n$line"]
            continue
        }
        lappend logical [list $row $line $line]
    }

    set cell     ""
    set ports    {}
    set state    outside
    set elements {}
    set names    {}
    foreach entry $logical {
        lassign $entry row words lines
        set where "$path line $row"
        set words [string trim $words]
        if {$words eq "" || [string index $words 0] eq "*"} {
            continue
        }
        if {[regexp -all -- {[^\x20-\x7e\t]} $words]} {
            error "$where: cannot read '$words'" {} {PEMRING USAGE}
        }
        set tokens [regexp -all -inline {\S+} $words]
        set head [string tolower [lindex $tokens 0]]
        switch -- $head {
            .subckt {
                if {$state ne "outside" || $cell ne "" || [llength $elements] > 0} {
                    error "$where: a second .subckt, or one after elements; the netlist must be flat" {} {PEMRING USAGE}
                }
                if {[llength $tokens] < 2} {
                    error "$where: .subckt without a name" {} {PEMRING USAGE}
                }
                set cell  [lindex $tokens 1]
                set ports [lrange $tokens 2 end]
                set state inside
                continue
            }
            .ends {
                if {$state ne "inside"} {
                    error "$where: .ends without .subckt" {} {PEMRING USAGE}
                }
                set state closed
                continue
            }
            .end {
                continue
            }
        }
        if {$state eq "closed" || ($cell ne "" && $state ne "inside")} {
            error "$where: '$words' lies outside the .subckt" {} {PEMRING USAGE}
        }

        # a trailing **FLOATING is Magic's remark on a capacitor
        if {[lindex $tokens end] eq "**FLOATING"} {
            set tokens [lrange $tokens 0 end-1]
        }
        set name [lindex $tokens 0]
        if {[dict exists $names [string tolower $name]]} {
            error "$where: element $name is named twice" {} {PEMRING USAGE}
        }
        dict set names [string tolower $name] 1
        set kind [string toupper [string index $name 0]]
        set element [dict create name $name kind $kind row $row lines $lines]
        switch -- $kind {
            C - R {
                if {[llength $tokens] != 4} {
                    error "$where: cannot read '$words'" {} {PEMRING USAGE}
                }
                dict set element nodes [lrange $tokens 1 2]
                dict set element value [value [lindex $tokens 3] $where]
            }
            X {
                set element [dict merge $element [subcircuit_call $tokens $where]]
            }
            default {
                error "$where: cannot read '$words'" {} {PEMRING USAGE}
            }
        }
        foreach node [dict get $element nodes] {
            if {[string first = $node] >= 0} {
                error "$where: cannot read '$words'" {} {PEMRING USAGE}
            }
        }
        lappend elements $element
    }
    if {$state eq "inside"} {
        error "$path: .subckt $cell has no .ends" {} {PEMRING USAGE}
    }
    if {[llength $elements] == 0} {
        error "$what $path holds no elements" {} {PEMRING USAGE}
    }
    return [dict create file $path cell $cell ports $ports elements $elements]
}

# Nodes, model and parameters of a subcircuit call, from its words
proc ::pemring::extract::subcircuit_call {tokens where} {
    set first [lsearch -glob $tokens *=*]
    if {$first < 0} {
        set first [llength $tokens]
    }
    set model [lindex $tokens $first-1]
    set parameters [lrange $tokens $first end]
    set garbled [expr {$first < 3 || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $model]}]
    foreach parameter $parameters {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $parameter]} {
            set garbled 1
        }
    }
    if {$garbled} {
        error "$where: cannot read '[join $tokens]'" {} {PEMRING USAGE}
    }
    return [dict create nodes [lrange $tokens 1 $first-2] model $model parameters $parameters]
}

# ---------------------------------------------------------------- ring.json

proc ::pemring::extract::field {entry key where {kind string}} {
    set value [::pemring::design::require $entry $key $where]
    switch -- $kind {
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$where: $key '$value' is not a name" {} {PEMRING USAGE}
            }
        }
        number {
            set value [::pemring::line::number $value "$where: $key"]
        }
        positive {
            set value [::pemring::line::positive $value "$where: $key"]
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                error "$where: $key '$value' is not a count" {} {PEMRING USAGE}
            }
        }
        list {
            if {[catch {llength $value}]} {
                error "$where: $key is not a list" {} {PEMRING USAGE}
            }
        }
    }
    return $value
}

# Sections along one conductor, checked to follow on from 0 without a gap
proc ::pemring::extract::sections_read {list where layers} {
    variable tolerance
    set found {}
    set s 0.0
    foreach entry $list {
        set name  [field $entry name "$where section" name]
        set here  "$where section $name"
        set layer [field $entry layer $here]
        if {$layer ni $layers} {
            error "$here: layer $layer is not one of [join $layers {, }]" {} {PEMRING USAGE}
        }
        set start  [field $entry start_um  $here number]
        set end    [field $entry end_um    $here number]
        set length [field $entry length_um $here positive]
        set width  [field $entry width_um  $here positive]
        if {abs($start - $s) > $tolerance} {
            error "$here starts at $start um, not at $s um where the one before it ends" {} {PEMRING USAGE}
        }
        if {abs($end - $start - $length) > $tolerance} {
            error "$here: length $length um is not end minus start ([expr {$end - $start}] um)" {} {PEMRING USAGE}
        }
        set section [dict create name $name layer $layer start $start end $end length $length width $width vias 0]
        if {$layer eq "TopVia2"} {
            dict set section vias [field $entry vias $here count]
        }
        lappend found $section
        set s $end
    }
    if {[llength $found] == 0} {
        error "$where has no sections" {} {PEMRING USAGE}
    }
    return $found
}

# Dict of cell, net, instances, sections (ring), stubs and terminals,
# with every name resolved
proc ::pemring::extract::ring_read {path} {
    variable conductors
    variable vias
    set data [::pemring::design::json $path "ring record"]

    set cell      [field $data cell $path name]
    set net       [field $data net $path name]
    set instances [field $data instances $path list]
    foreach instance $instances {
        if {![regexp {^[a-z][a-z0-9_]*$} $instance]} {
            error "$path: instance '$instance' is not a lower-case name" {} {PEMRING USAGE}
        }
    }
    field $data generator $path
    set sections [sections_read [field $data sections $path list] $path [list {*}$conductors {*}[dict keys $vias]]]
    set by_name {}
    foreach section $sections {
        if {[dict exists $by_name [dict get $section name]]} {
            error "$path: section [dict get $section name] is named twice" {} {PEMRING USAGE}
        }
        dict set by_name [dict get $section name] [dict merge $section {kind ring}]
    }

    set stubs {}
    foreach entry [field $data stubs $path list] {
        set name     [field $entry name "$path stub" name]
        set where    "$path stub $name"
        set instance [field $entry instance $where]
        set port     [field $entry port $where name]
        if {$instance ni $instances} {
            error "$where: instance $instance is not listed in instances" {} {PEMRING USAGE}
        }
        set landing [field $entry landing $where]
        set section [field $landing section "$where landing"]
        set s       [field $landing s_um "$where landing" number]
        if {![dict exists $by_name $section] || [dict get $by_name $section kind] ne "ring"} {
            error "$where lands on $section, which is no section of the ring" {} {PEMRING USAGE}
        }
        inside [dict get $by_name $section] $s "$where landing"
        set pieces [sections_read [field $entry sections $where list] $where $conductors]
        foreach piece $pieces {
            set piece_name [dict get $piece name]
            if {[dict exists $by_name $piece_name]} {
                error "$where: section $piece_name is named twice" {} {PEMRING USAGE}
            }
            dict set by_name $piece_name [dict merge $piece [list kind stub stub $name]]
        }
        dict set stubs $name [dict create name $name instance $instance port $port landing $section s $s sections $pieces]
    }

    set terminals {}
    foreach entry [field $data terminals $path list] {
        set instance [field $entry instance "$path terminal"]
        set port     [field $entry port "$path terminal" name]
        set where    "$path terminal $instance $port"
        set node     [field $entry node $where]
        set section  [field $entry section $where]
        set s        [field $entry s_um $where number]
        if {$instance ni $instances} {
            error "$where: instance $instance is not listed in instances" {} {PEMRING USAGE}
        }
        if {$node ni {tap stub}} {
            error "$where: node '$node' is neither tap nor stub" {} {PEMRING USAGE}
        }
        if {![dict exists $by_name $section]} {
            error "$where names section $section, which ring.json does not hold" {} {PEMRING USAGE}
        }
        set kind [dict get $by_name $section kind]
        if {($node eq "tap") != ($kind eq "ring")} {
            error "$where: a $node terminal on $section, which is a $kind section" {} {PEMRING USAGE}
        }
        if {$kind eq "stub"} {
            set stub [dict get $stubs [dict get $by_name $section stub]]
            if {[dict get $stub instance] ne $instance || [dict get $stub port] ne $port} {
                error "$where lies on [dict get $stub name], the stub of [dict get $stub instance] [dict get $stub port]" {} {PEMRING USAGE}
            }
        }
        inside [dict get $by_name $section] $s $where
        if {[dict exists $terminals [list $instance $port]]} {
            error "$where is recorded twice" {} {PEMRING USAGE}
        }
        dict set terminals [list $instance $port] [dict create instance $instance port $port node $node section $section s $s]
    }

    set result [dict create file $path cell $cell net $net instances $instances sections $sections \
        stubs $stubs terminals $terminals by_name $by_name]

    # Where each cell is drawn, for inner nets that the first extraction
    # leaves unnamed; a record without it names every inner net
    if {[dict exists $data cells]} {
        set cells {}
        foreach entry [field $data cells $path list] {
            set instance [field $entry instance "$path cell"]
            set where    "$path cell $instance"
            set origin   [field $entry origin_um $where list]
            set box      [field $entry box_um $where list]
            set turns    [field $entry turns $where]
            if {$instance ni $instances || [llength $origin] != 2 || [llength $box] != 4
                    || ![string is integer -strict $turns] || $turns < 0 || $turns > 3} {
                error "$where: a cell needs a listed instance, an origin of two numbers, a box of four and 0 to 3 turns" {} {PEMRING USAGE}
            }
            foreach number [list {*}$origin {*}$box] {
                value $number $where
            }
            lappend cells [dict create instance $instance origin $origin box $box turns $turns]
        }
        dict set result cells $cells
    }
    return $result
}

proc ::pemring::extract::inside {section s where} {
    variable tolerance
    if {$s < [dict get $section start] - $tolerance || $s > [dict get $section end] + $tolerance} {
        error "$where: s = $s um lies outside [dict get $section name] ([dict get $section start] um to [dict get $section end] um)" {} {PEMRING USAGE}
    }
}

# ---------------------------------------------------------------- nodes

# Both end nodes of every section: the ring closes on its first node, and
# each stub ends on the landing's node
proc ::pemring::extract::nodes {ring} {
    set net      [dict get $ring net]
    set sections [dict get $ring sections]
    set count    [llength $sections]
    set ends     {}
    for {set i 0} {$i < $count} {incr i} {
        set from [expr {$i == 0 ? $net : "${net}__[dict get [lindex $sections $i] name]"}]
        set next [expr {($i + 1) % $count}]
        set to   [expr {$next == 0 ? $net : "${net}__[dict get [lindex $sections $next] name]"}]
        dict set ends [dict get [lindex $sections $i] name] [list $from $to]
    }
    dict for {name stub} [dict get $ring stubs] {
        set pieces [dict get $stub sections]
        set landing [nearest $ends [dict get $ring by_name] [dict get $stub landing] [dict get $stub s]]
        for {set j 0} {$j < [llength $pieces]} {incr j} {
            set from "${net}__[dict get [lindex $pieces $j] name]"
            if {$j + 1 < [llength $pieces]} {
                set to "${net}__[dict get [lindex $pieces $j+1] name]"
            } else {
                set to $landing
            }
            dict set ends [dict get [lindex $pieces $j] name] [list $from $to]
        }
    }
    return $ends
}

# The end node of a section nearer to s; the start node when s lies
# exactly midway
proc ::pemring::extract::nearest {ends by_name section s} {
    set entry [dict get $by_name $section]
    lassign [dict get $ends $section] from to
    if {abs($s - [dict get $entry end]) < abs($s - [dict get $entry start])} {
        return $to
    }
    return $from
}

# ---------------------------------------------------------------- section values

proc ::pemring::extract::itf_conductor {itf name} {
    foreach layer [dict get $itf layers] {
        if {[dict get $layer kind] eq "CONDUCTOR" && [dict get $layer name] eq $name} {
            return $layer
        }
    }
    error "ITF file [dict get $itf file] has no CONDUCTOR $name" {} {PEMRING USAGE}
}

proc ::pemring::extract::itf_via {itf name} {
    foreach via [dict get $itf vias] {
        if {[dict get $via name] eq $name} {
            return $via
        }
    }
    error "ITF file [dict get $itf file] has no VIA $name" {} {PEMRING USAGE}
}

# Resistance in ohm and inductance in H of each section, by name. A via
# piece takes the per-via resistance over its count and the inductance of
# the strip it replaces.
proc ::pemring::extract::section_values {ring itf} {
    variable vias
    set values {}
    set per_length {}
    dict for {name section} [dict get $ring by_name] {
        set layer  [dict get $section layer]
        set length [dict get $section length]
        set width  [dict get $section width]
        if {[dict exists $vias $layer]} {
            set via   [itf_via $itf $layer]
            set r     [expr {[dict get $via rpv] / [dict get $section vias]}]
            set strip [dict get $vias $layer strip]
        } else {
            set r     [expr {[dict get [itf_conductor $itf $layer] rpsq] * $length / $width}]
            set strip $layer
        }
        set key [list $strip $width]
        if {![dict exists $per_length $key]} {
            set stack [::pemring::line::stack $itf $strip]
            dict set per_length $key [::pemring::line::inductance [expr {$width * 1e-6}] [dict get $stack h] [dict get $stack t]]
        }
        set l [expr {[dict get $per_length $key] * $length * 1e-6}]
        dict set values $name [dict create r $r l $l]
    }
    return $values
}

# ---------------------------------------------------------------- devices

proc ::pemring::extract::canonical {net} {
    variable substrate
    if {$net in $substrate} {
        return 0
    }
    return $net
}

# Instance and inner net of a cell's net, or {} for a net of no cell. The
# first extraction names a cell's inner net after the schematic only where
# the match tells the cells apart; a net that it leaves as net_X_Y or
# well_X_Y (a point
# of the net in um, n for minus) is placed by that point in the cell drawn
# there, and named by the half it lies in (half_a left of the cell's axis)
proc ::pemring::extract::inner {ring net} {
    foreach instance [dict get $ring instances] {
        if {[string first ${instance}_ $net] == 0} {
            return [list $instance [string range $net [string length ${instance}_] end]]
        }
    }
    if {[dict exists $ring adopted $net]} {
        return [dict get $ring adopted $net]
    }
    if {![dict exists $ring cells] || ![regexp {^(?:net|well)_((?:n?[0-9]+_?)+)$} $net - digits]} {
        return {}
    }
    set tokens [split $digits _]
    set readings {}
    switch [llength $tokens] {
        2 { lappend readings [list [lindex $tokens 0] [lindex $tokens 1]] }
        3 {
            lappend readings [list [join [lrange $tokens 0 1] .] [lindex $tokens 2]]
            lappend readings [list [lindex $tokens 0] [join [lrange $tokens 1 2] .]]
        }
        4 { lappend readings [list [join [lrange $tokens 0 1] .] [join [lrange $tokens 2 3] .]] }
        default { return {} }
    }
    set found {}
    foreach reading $readings {
        lassign [lmap word $reading {string map {n -} $word}] x y
        foreach cell [dict get $ring cells] {
            lassign [dict get $cell origin] ox oy
            set dx [expr {$x - $ox}]
            set dy [expr {$y - $oy}]
            # back to the cell's own frame: a quarter turn anticlockwise per turn
            for {set k 0} {$k < [dict get $cell turns]} {incr k} {
                lassign [list [expr {-$dy}] $dx] dx dy
            }
            lassign [dict get $cell box] left bottom right top
            if {$dx >= $left && $dx <= $right && $dy >= $bottom && $dy <= $top} {
                set half [expr {$dx < 0 ? "a" : "b"}]
                set pair [list [dict get $cell instance] half_$half]
                if {$pair ni $found} {
                    lappend found $pair
                }
            }
        }
    }
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    return {}
}

# Dict of element name to {instance port}, for every device with a node
# on the ring net
proc ::pemring::extract::identify {first ring} {
    variable ports
    set net [dict get $ring net]
    set found {}
    set alike {}
    foreach element [dict get $first elements] {
        if {$net ni [dict get $element nodes]} {
            continue
        }
        set name [dict get $element name]
        set kind [dict get $element kind]
        if {$kind eq "C"} {
            continue
        }
        if {$kind ne "X"} {
            error "element $name ([dict get $first file] line [dict get $element row]) on net $net is no device; its place on the ring has no record" {} {PEMRING USAGE}
        }
        set model [string tolower [dict get $element model]]
        set others [lsearch -all -inline -not -exact [dict get $element nodes] $net]
        set matches {}
        set cells 0
        foreach other $others {
            set pair [inner $ring $other]
            if {$pair eq ""} {
                continue
            }
            incr cells
            lassign $pair instance rest
            foreach {pattern expression template} $ports {
                if {$model eq $pattern && [regexp $expression $rest]} {
                    set port [regsub $expression $rest $template]
                    if {[list $instance $port] ni $matches} {
                        lappend matches [list $instance $port]
                    }
                }
            }
        }
        if {[llength $matches] > 1} {
            error "device $name ($model) on $net reaches [join $matches { and }], so its record is not one" {} {PEMRING USAGE}
        }
        if {[llength $matches] == 1} {
            set key [lindex $matches 0]
            if {![dict exists $ring terminals $key]} {
                error "device $name ($model) on $net belongs to [join $key { }], which has no record in [dict get $ring file]" {} {PEMRING USAGE}
            }
            dict set found $name $key
            continue
        }
        if {$cells > 0} {
            error "device $name ($model [join $others { }]) on $net: no rule gives its port, so its place on the ring has no record" {} {PEMRING USAGE}
        }
        lappend alike $element
    }
    return [dict merge $found [alike $alike $ring]]
}

# Devices on the ring whose other nets are shared by all cells (the feeds
# from vcc) cannot be told apart by their nets. They must be alike in
# model, parameters and nets, so any order of them over the taps writes the
# same circuit with the devices' names exchanged; they are taken by name
# and laid on the tap records in the order of ring.json. An rppd's two ends
# are interchangeable, its body terminal is not.
proc ::pemring::extract::alike {elements ring} {
    if {[llength $elements] == 0} {
        return {}
    }
    set net [dict get $ring net]
    set signatures {}
    set written {}
    foreach element $elements {
        set model [string tolower [dict get $element model]]
        set nodes [lmap node [dict get $element nodes] {expr {$node eq $net ? "*" : [canonical $node]}}]
        if {$model eq "rppd"} {
            set nodes [list {*}[lsort [lrange $nodes 0 1]] {*}[lrange $nodes 2 end]]
        }
        dict set written [dict get $element name] [lsearch -all -inline -not -exact [dict get $element nodes] $net]
        dict lappend signatures [list $model [lsort [dict get $element parameters]] $nodes] [dict get $element name]
    }
    if {[dict size $signatures] > 1} {
        set first [lindex [dict keys $signatures] 0]
        foreach {signature names} $signatures {
            if {$signature ne $first} {
                set name [lindex $names 0]
                error "device $name ([lindex $signature 0] [join [dict get $written $name] { }]) on $net belongs to no cell by its nets and differs from [lindex [dict get $signatures $first] 0], so its place on the ring has no record" {} {PEMRING USAGE}
            }
        }
    }
    set names [lsort -dictionary [lindex [dict values $signatures] 0]]
    set taps {}
    dict for {key terminal} [dict get $ring terminals] {
        if {[dict get $terminal node] eq "tap"} {
            lappend taps $key
        }
    }
    if {[llength $names] != [llength $taps]} {
        error "[llength $names] alike devices on $net ([join $names {, }]) belong to no cell by their nets, and [llength $taps] tap records are there to take one each" {} {PEMRING USAGE}
    }
    set found {}
    foreach name $names key $taps {
        dict set found $name $key
    }
    return $found
}

# ---------------------------------------------------------------- capacitance

# Pieces of the sectioned extraction and their capacitance: {pieces
# pairs}, pieces a dict of section to net to farads, pairs a dict of
# sorted section pair to farads
proc ::pemring::extract::piece_capacitance {sectioned ring} {
    set by_name [dict get $ring by_name]
    set pieces {}
    set pairs  {}
    foreach element [dict get $sectioned elements] {
        if {[dict get $element kind] ne "C"} {
            continue
        }
        lassign [dict get $element nodes] one two
        set value [dict get $element value]
        set first  [dict exists $by_name $one]
        set second [dict exists $by_name $two]
        if {$first && $second} {
            if {$one ne $two} {
                set key [lsort [list $one $two]]
                dict set pairs $key [expr {[dict_value $pairs [list $key]] + $value}]
            }
        } elseif {$first || $second} {
            if {$second} {
                lassign [list $two $one] one two
            }
            set other [canonical $two]
            dict set pieces $one $other [expr {[dict_value $pieces [list $one $other]] + $value}]
        }
    }
    foreach name [dict keys $by_name] {
        set seen [dict exists $pieces $name]
        foreach key [dict keys $pairs] {
            if {$name in $key} {
                set seen 1
            }
        }
        if {!$seen} {
            error "section $name is not in the sectioned extraction [dict get $sectioned file]: its label is missing, or its piece is joined to another" {} {PEMRING USAGE}
        }
    }
    return [list $pieces $pairs]
}

proc ::pemring::extract::dict_value {dictionary keys} {
    if {[dict exists $dictionary {*}$keys]} {
        return [dict get $dictionary {*}$keys]
    }
    return 0.0
}

# Pairs of sections that touch across a cut: along the ring, along a stub,
# and a stub's last piece with its landing section
proc ::pemring::extract::neighbours {ring} {
    set found {}
    set names [lmap section [dict get $ring sections] {dict get $section name}]
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set next [lindex $names [expr {($i + 1) % $count}]]
        if {$next ne [lindex $names $i]} {
            dict set found [lsort [list [lindex $names $i] $next]] 1
        }
    }
    dict for {name stub} [dict get $ring stubs] {
        set pieces [lmap section [dict get $stub sections] {dict get $section name}]
        foreach one [lrange $pieces 0 end-1] two [lrange $pieces 1 end] {
            dict set found [lsort [list $one $two]] 1
        }
        dict set found [lsort [list [lindex $pieces end] [dict get $stub landing]]] 1
    }
    return $found
}

# A net that neither extraction names after a cell (the tails' emitter
# nets, which the first calls emitter, emitter_ and so on) belongs to the
# cell of the inner nets that its devices join it to; it takes no side
proc ::pemring::extract::adopt {first ring net} {
    set found {}
    foreach element [dict get $first elements] {
        if {[dict get $element kind] ne "X" || $net ni [dict get $element nodes]} {
            continue
        }
        foreach node [dict get $element nodes] {
            if {$node eq $net} {
                continue
            }
            set pair [inner $ring $node]
            if {$pair ne "" && [lindex $pair 0] ni $found} {
                lappend found [lindex $pair 0]
            }
        }
    }
    if {[llength $found] != 1} {
        return {}
    }
    return [list [lindex $found 0] adopted]
}

# Tap node of a cell's inner net: a net ending in _a goes to the a tap,
# one ending in _b to the b tap, any other half to each
proc ::pemring::extract::inner_nodes {ring ends net} {
    lassign [inner $ring $net] instance rest
    if {[regexp {_(a|b)$} $rest - side]} {
        set sides [list $side]
    } else {
        set sides {a b}
    }
    set found {}
    foreach side $sides {
        set key [list $instance $side]
        if {![dict exists $ring terminals $key]} {
            error "net $net takes its ring capacitance at the $side tap of $instance, which has no record" {} {PEMRING USAGE}
        }
        set terminal [dict get $ring terminals $key]
        lappend found [nearest $ends [dict get $ring by_name] [dict get $terminal section] [dict get $terminal s]]
    }
    return $found
}

# Dict of caps ({node net} to farads), shares (section to net to farads,
# after scaling), pairs kept ({node node} to farads), and the sums
proc ::pemring::extract::capacitance {first sectioned ring ends} {
    set net [dict get $ring net]

    # whole-ring totals of the first extraction, by the net as written
    set totals {}
    set self 0.0
    foreach element [dict get $first elements] {
        if {[dict get $element kind] ne "C" || $net ni [dict get $element nodes]} {
            continue
        }
        lassign [dict get $element nodes] one two
        if {$one eq $two} {
            set self [expr {$self + [dict get $element value]}]
            continue
        }
        set other [expr {$one eq $net ? $two : $one}]
        dict set totals $other [expr {[dict_value $totals [list $other]] + [dict get $element value]}]
    }

    lassign [piece_capacitance $sectioned $ring] pieces pairs

    set caps   {}
    set shares {}
    set ruled  0.0
    set ruled_nodes {}
    dict for {other total} $totals {
        if {$total == 0} {
            continue
        }
        set key [canonical $other]
        set sum 0.0
        dict for {section values} $pieces {
            set sum [expr {$sum + [dict_value $values [list $key]]}]
        }
        if {$sum > 0} {
            set scale [expr {$total / $sum}]
            dict for {section values} $pieces {
                if {![dict exists $values $key]} {
                    continue
                }
                set share [expr {[dict get $values $key] * $scale}]
                dict set shares $section $key [expr {[dict_value $shares [list $section $key]] + $share}]
                foreach node [dict get $ends $section] {
                    dict set caps [list $node $other] [expr {[dict_value $caps [list [list $node $other]]] + $share / 2}]
                }
            }
            continue
        }
        if {[inner $ring $other] eq ""} {
            set adopted [adopt $first $ring $other]
            if {$adopted eq ""} {
                error "net $other holds [format %.4g [expr {$total * 1e15}]] fF to $net in [dict get $first file], but no piece of [dict get $sectioned file] has any capacitance to it" {} {PEMRING USAGE}
            }
            dict set ring adopted $other $adopted
        }
        set nodes [inner_nodes $ring $ends $other]
        foreach node $nodes {
            dict set caps [list $node $other] [expr {[dict_value $caps [list [list $node $other]]] + $total / [llength $nodes]}]
            dict set ruled_nodes $node [expr {[dict_value $ruled_nodes [list $node]] + $total / [llength $nodes]}]
        }
        set ruled [expr {$ruled + $total}]
    }

    # capacitance between pieces: dropped across a cut, kept otherwise
    set neighbours [neighbours $ring]
    set kept    {}
    set dropped 0.0
    set other_by_section {}
    dict for {pair value} $pairs {
        if {[dict exists $neighbours $pair]} {
            set dropped [expr {$dropped + $value}]
            continue
        }
        lassign $pair one two
        foreach section $pair {
            dict set other_by_section $section [expr {[dict_value $other_by_section [list $section]] + $value}]
        }
        foreach from [dict get $ends $one] {
            foreach to [dict get $ends $two] {
                if {$from eq $to} {
                    set dropped [expr {$dropped + $value / 4}]
                    continue
                }
                set key [lsort [list $from $to]]
                dict set kept $key [expr {[dict_value $kept [list $key]] + $value / 4}]
            }
        }
    }

    # sectioned capacitance to nets that the first extraction does not name
    set named [lmap other [dict keys $totals] {canonical $other}]
    set unmatched 0.0
    dict for {section values} $pieces {
        dict for {other value} $values {
            if {$other ni $named} {
                set unmatched [expr {$unmatched + $value}]
            }
        }
    }

    return [dict create caps $caps shares $shares kept $kept other $other_by_section totals $totals \
        ruled $ruled ruled_nodes $ruled_nodes dropped [expr {$dropped + $self}] unmatched $unmatched]
}

# ---------------------------------------------------------------- split

proc ::pemring::extract::sum_check {written total} {
    variable sum_tolerance
    if {!($total > 0) || abs($written - $total) > $sum_tolerance * $total} {
        error [format "the ring capacitance written (%.6g fF) differs from the first extraction's (%.6g fF) by more than %.1f %%" \
            [expr {$written * 1e15}] [expr {$total * 1e15}] [expr {$sum_tolerance * 100}]] {} {PEMRING CHECK}
    }
}

# Netlist text and section table of the split ring, and a summary
# Capacitor lines Cring<n> from a dict of {node node} to farads, numbered
# on from index; returns {lines next_index sum as written}
proc ::pemring::extract::capacitor_lines {caps index taken} {
    set lines {}
    set sum 0.0
    foreach key [lsort -dictionary [dict keys $caps]] {
        set name Cring$index
        incr index
        if {[dict exists $taken [string tolower $name]]} {
            error "capacitor $name is named in the first extraction already" {} {PEMRING USAGE}
        }
        set text [format %.6g [dict get $caps $key]]
        set sum [expr {$sum + $text}]
        lappend lines "$name [join $key { }] $text"
    }
    return [list $lines $index $sum]
}

proc ::pemring::extract::divide {first_path sectioned_path ring_path itf_path} {
    variable ground

    set ring      [ring_read $ring_path]
    set net       [dict get $ring net]
    set first     [netlist_read $first_path "first extraction"]
    set sectioned [netlist_read $sectioned_path "sectioned extraction"]
    set itf       [::pemring::line::itf_read $itf_path]

    set found 0
    foreach element [dict get $first elements] {
        if {$net in [dict get $element nodes]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "the first extraction $first_path has no net $net" {} {PEMRING USAGE}
    }
    if {[dict get $first cell] ne "" && [dict get $first cell] ne [dict get $ring cell]} {
        error "the first extraction is of [dict get $first cell], the ring record of [dict get $ring cell]" {} {PEMRING USAGE}
    }

    set ends     [nodes $ring]
    set values   [section_values $ring $itf]
    set attached [identify $first $ring]
    set result   [capacitance $first $sectioned $ring $ends]

    # element names taken already
    set taken {}
    foreach element [dict get $first elements] {
        dict set taken [string tolower [dict get $element name]] 1
    }

    # kept elements, ring devices moved to their records' nodes
    set elements {}
    foreach element [dict get $first elements] {
        set name [dict get $element name]
        if {$net ni [dict get $element nodes]} {
            lappend elements $element
            continue
        }
        if {[dict get $element kind] eq "C"} {
            continue
        }
        set terminal [dict get $ring terminals [dict get $attached $name]]
        set node [nearest $ends [dict get $ring by_name] [dict get $terminal section] [dict get $terminal s]]
        set nodes [lmap each [dict get $element nodes] {expr {$each eq $net ? $node : $each}}]
        dict set element nodes $nodes
        dict set element lines [join [list $name {*}$nodes [dict get $element model] {*}[dict get $element parameters]]]
        lappend elements $element
    }

    # parallel MOS fingers as one instance each; the fingers apart are
    # written too, for the check of the collapse
    set finger_lines [lmap element $elements {dict get $element lines}]
    lassign [collapse $elements $first_path] collapsed fingers instances
    set device_lines [lmap element $collapsed {dict get $element lines}]
    set lines {}

    # section resistors
    lappend lines "* ring sections, from the ring record [dict get $ring file]"
    set order [lmap section [dict get $ring sections] {dict get $section name}]
    dict for {stub entry} [dict get $ring stubs] {
        lappend order {*}[lmap section [dict get $entry sections] {dict get $section name}]
    }
    foreach name $order {
        set resistor R$name
        if {[dict exists $taken [string tolower $resistor]]} {
            error "resistor $resistor is named in the first extraction already" {} {PEMRING USAGE}
        }
        lappend lines [format "%s %s %s %.6g" $resistor {*}[dict get $ends $name] [dict get $values $name r]]
    }

    # capacitance, summed as written
    lappend lines "* ring capacitance: other nets by the sectioned extraction scaled to the first, cell inner nets at their tap"
    lassign [capacitor_lines [dict get $result caps] 0 $taken] written_lines index written
    lappend lines {*}$written_lines
    set total 0.0
    dict for {other value} [dict get $result totals] {
        set total [expr {$total + $value}]
    }
    sum_check $written $total
    lappend lines "* ring capacitance between pieces that are not neighbours, unscaled"
    lassign [capacitor_lines [dict get $result kept] $index $taken] kept_lines index kept
    lappend lines {*}$kept_lines

    # netlists, MOS fingers collapsed and apart
    set cell [dict get $first cell]
    set texts {}
    foreach {form devices} [list "" $device_lines ", MOS fingers apart" $finger_lines] {
        set text {}
        lappend text "* [expr {$cell ne {} ? $cell : [dict get $ring cell]}] own extraction, ring net $net split into its sections$form"
        lappend text "* written by pemring extract rtwo from $first_path, $sectioned_path and $ring_path; rebuild it, do not edit"
        if {$cell ne ""} {
            lappend text ".subckt $cell [join [dict get $first ports]]"
        }
        lappend text {*}$devices {*}$lines
        if {$cell ne ""} {
            lappend text ".ends $cell"
        }
        lappend texts "[join $text \n]\n"
    }

    # section table
    set rows [list resistor,layer,length_um,c_ground_f,c_other_f,l_h]
    set length_ring 0.0
    set length_stub 0.0
    set r_ring 0.0
    set r_stub 0.0
    set l_ring 0.0
    set l_stub 0.0
    foreach name $order {
        set section [dict get $ring by_name $name]
        set c_ground 0.0
        foreach other $ground {
            set c_ground [expr {$c_ground + [dict_value [dict get $result shares] [list $name $other]]}]
        }
        set c_other [dict_value [dict get $result other] [list $name]]
        set l [dict get $values $name l]
        lappend rows [format "R%s,%s,%.6g,%.6g,%.6g,%.6g" $name [dict get $section layer] [dict get $section length] $c_ground $c_other $l]
        if {[dict get $section kind] eq "ring"} {
            set length_ring [expr {$length_ring + [dict get $section length]}]
            set r_ring [expr {$r_ring + [dict get $values $name r]}]
            set l_ring [expr {$l_ring + $l}]
        } else {
            set length_stub [expr {$length_stub + [dict get $section length]}]
            set r_stub [expr {$r_stub + [dict get $values $name r]}]
            set l_stub [expr {$l_stub + $l}]
        }
    }

    set summary [dict create \
        ring_sections [llength [dict get $ring sections]] \
        stub_sections [expr {[llength $order] - [llength [dict get $ring sections]]}] \
        ring_length   $length_ring \
        stub_length   $length_stub \
        ring_r        $r_ring \
        stub_r        $r_stub \
        ring_l        $l_ring \
        stub_l        $l_stub \
        total         $total \
        written       $written \
        ruled         [dict get $result ruled] \
        kept          $kept \
        dropped       [dict get $result dropped] \
        unmatched     [dict get $result unmatched] \
        devices       [dict size $attached] \
        fingers       $fingers \
        instances     $instances]
    return [dict create netlist [lindex $texts 0] fingers [lindex $texts 1] table "[join $rows \n]\n" summary $summary \
        ends $ends values $values attached $attached result $result ring $ring elements $collapsed]
}

# ---------------------------------------------------------------- loads

# The loads that sizing adds to the cell and the line, from a split: the
# fixed capacitance of each tap (its section beyond the plain conductor,
# with the cell's inner nets taken at the tap), that of each varactor gate
# outside its devices, the conductor's capacitance per metre with the tap
# excess taken out, and the stub's. Capacitance to the other conductor
# counts twice, as in the odd mode.
proc ::pemring::extract::loads_of {split segment} {
    set ring   [dict get $split ring]
    set result [dict get $split result]
    set ends   [dict get $split ends]
    set net    [dict get $ring net]

    set section_c {}
    dict for {name entry} [dict get $ring by_name] {
        set c 0.0
        if {[dict exists $result shares $name]} {
            dict for {other value} [dict get $result shares $name] {
                set c [expr {$c + $value}]
            }
        }
        dict set section_c $name [expr {$c + 2.0 * [dict_value [dict get $result other] [list $name]]}]
    }

    # taps, and the plain conductor beside them
    set taps {}
    dict for {key terminal} [dict get $ring terminals] {
        if {[dict get $terminal node] eq "tap"} {
            dict set taps [dict get $terminal section] $terminal
        }
    }
    if {[dict size $taps] == 0} {
        error "the ring record [dict get $ring file] has no tap terminal" {} {PEMRING USAGE}
    }
    set plain_c 0.0
    set plain_length 0.0
    dict for {name entry} [dict get $ring by_name] {
        if {[dict get $entry kind] ne "ring" || [dict exists $taps $name] || [dict get $entry layer] ne "TopMetal2"
                || [dict_value [dict get $result other] [list $name]] > 0 || [dict get $entry length] < 20} {
            continue
        }
        set plain_c [expr {$plain_c + [dict get $section_c $name]}]
        set plain_length [expr {$plain_length + [dict get $entry length]}]
    }
    if {$plain_length <= 0} {
        error "the ring record [dict get $ring file] has no plain TopMetal2 section of 20 um or more" {} {PEMRING USAGE}
    }
    set plain [expr {$plain_c / $plain_length}]

    set tap_values {}
    dict for {name terminal} $taps {
        set node [nearest $ends [dict get $ring by_name] $name [dict get $terminal s]]
        set excess [expr {[dict get $section_c $name] - $plain * [dict get $ring by_name $name length]
            + [dict_value [dict get $result ruled_nodes] [list $node]]}]
        lappend tap_values $excess
    }

    set ring_c 0.0
    set ring_length 0.0
    set stub_c 0.0
    set stub_length 0.0
    dict for {name entry} [dict get $ring by_name] {
        if {[dict get $entry kind] eq "ring"} {
            set ring_c [expr {$ring_c + [dict get $section_c $name]}]
            set ring_length [expr {$ring_length + [dict get $entry length]}]
        } else {
            set stub_c [expr {$stub_c + [dict get $section_c $name]}]
            set stub_length [expr {$stub_length + [dict get $entry length]}]
        }
    }
    set tap_sum [::tcl::mathop::+ 0.0 {*}$tap_values]
    set conductor [expr {($ring_c - $tap_sum + [dict get $result ruled]) / ($ring_length * 1e-6)}]
    set stubs [dict size [dict get $ring stubs]]
    if {$stubs == 0 || $stub_length <= 0} {
        error "the ring record [dict get $ring file] has no stub" {} {PEMRING USAGE}
    }

    # varactor gates: MOS devices with drain and source on one net
    set gate_values {}
    set gates {}
    foreach element [dict get $split elements] {
        if {[dict get $element kind] ne "X" || ![dict exists $element model]} {
            continue
        }
        lassign [dict get $element nodes] drain gate source
        if {[string match sg13_*_nmos [dict get $element model]] && $drain eq $source && $gate ni $gates} {
            lappend gates $gate
        }
    }
    if {[llength $gates] == 0} {
        error "the extraction holds no varactor (a MOS device with drain and source on one net)" {} {PEMRING USAGE}
    }
    foreach gate $gates {
        set c 0.0
        foreach element [dict get $split elements] {
            if {[dict get $element kind] eq "C" && $gate in [dict get $element nodes]} {
                set c [expr {$c + [dict get $element value]}]
            }
        }
        lappend gate_values $c
    }

    set mean [list apply {{values} {expr {[::tcl::mathop::+ 0.0 {*}$values] / [llength $values]}}}]
    return [dict create \
        tap_f               [{*}$mean $tap_values] \
        tap_min_f           [tcl::mathfunc::min {*}$tap_values] \
        tap_max_f           [tcl::mathfunc::max {*}$tap_values] \
        gate_f              [{*}$mean $gate_values] \
        gate_min_f          [tcl::mathfunc::min {*}$gate_values] \
        gate_max_f          [tcl::mathfunc::max {*}$gate_values] \
        conductor_f_per_m   $conductor \
        plain_f_per_m       [expr {$plain / 1e-6}] \
        stub_f_per_m        [expr {$stub_c / ($stub_length * 1e-6)}] \
        stub_fraction       [expr {$stub_length / $stubs / $segment}] \
        segment_m           [expr {$segment * 1e-6}] \
        ring_length_m       [expr {$ring_length * 1e-6}] \
        taps                [llength $tap_values] \
        gates               [llength $gate_values]]
}

proc ::pemring::extract::loads_json {loads generator} {
    set pairs [list generator [json::write string $generator] \
        note [json::write string "capacitance outside the devices, from the own extraction; tap and gate figures are means over the taps and gates, to vss"]]
    dict for {key value} $loads {
        lappend pairs $key [expr {[string is integer -strict $value] ? $value : [format %.6g $value]}]
    }
    return "[json::write object {*}$pairs]\n"
}

# ---------------------------------------------------------------- fingers

# The drawn MOS fingers of one device become one instance with m. The
# kit's model reads as, ad, ps and pd per finger and multiplies by m, so
# the instance carries the fingers' sums divided by m.
proc ::pemring::extract::mos_parameters {element where} {
    set nodes [dict get $element nodes]
    if {[llength $nodes] != 4} {
        error "$where: [dict get $element name] has [llength $nodes] nodes, not drain, gate, source and bulk" {} {PEMRING USAGE}
    }
    set found {}
    foreach parameter [dict get $element parameters] {
        regexp {^([^=]+)=(.*)$} $parameter - key text
        set key [string tolower $key]
        if {[dict exists $found $key]} {
            error "$where: [dict get $element name] gives $key twice" {} {PEMRING USAGE}
        }
        dict set found $key $text
    }
    foreach key {w l} {
        if {![dict exists $found $key]} {
            error "$where: [dict get $element name] has no $key" {} {PEMRING USAGE}
        }
    }
    set numbers {}
    foreach key {w l as ad ps pd m ng} default {{} {} 0 0 0 0 1 1} {
        if {[dict exists $found $key]} {
            dict set numbers $key [value [dict get $found $key] "$where: $key of [dict get $element name]"]
        } else {
            dict set numbers $key $default
        }
    }
    set rest [lmap parameter [dict get $element parameters] {
        regexp {^([^=]+)=(.*)$} $parameter - key text
        if {[string tolower $key] in {w l as ad ps pd m}} {
            continue
        }
        set parameter
    }]
    return [list $numbers $rest]
}

# Areas and perimeters of one finger as the model takes them: with as at
# zero the model computes all four from w and z1 and ignores ad and pd
proc ::pemring::extract::finger_areas {model numbers} {
    variable mos_models
    dict with numbers {}
    if {$as > 1e-50} {
        return [list $as $ad $ps $pd]
    }
    set z1   [dict get $mos_models $model z1]
    set wmin [dict get $mos_models $model wmin]
    set width [expr {max($w, $wmin)}]
    set area [expr {$width * $z1}]
    set perimeter [expr {2 * ($width + $z1)}]
    return [list $area $area $perimeter $perimeter]
}

# Elements with every group of parallel MOS fingers written as one
# instance at the place of its first finger; returns the elements and the
# counts of fingers and instances. Fingers belong together when their
# model, w, l, other parameters and nets agree, drain and source taken in
# one order with their areas and perimeters.
proc ::pemring::extract::collapse {elements {where "netlist"}} {
    set groups {}
    set firsts {}
    set index 0
    foreach element $elements {
        if {![is_finger $element]} {
            incr index
            continue
        }
        set model [string tolower [dict get $element model]]
        lassign [mos_parameters $element $where] numbers rest
        lassign [dict get $element nodes] drain gate source bulk
        set areas [finger_areas $model $numbers]
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign $areas as ad ps pd
            set areas [list $ad $as $pd $ps]
        }
        if {[dict get $numbers ng] != 1} {
            set key [list alone $index]
        } else {
            set key [list $model $drain $gate $source $bulk [format %.6g [dict get $numbers w]] \
                [format %.6g [dict get $numbers l]] [string tolower $rest]]
        }
        set count [dict get $numbers m]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create nodes [list $drain $gate $source $bulk] m 0 sums {0.0 0.0 0.0 0.0} fingers 0]
            dict set firsts $index $key
        }
        set group [dict get $groups $key]
        dict set group m [expr {[dict get $group m] + $count}]
        dict set group sums [lmap sum [dict get $group sums] area $areas {expr {$sum + $count * $area}}]
        dict incr group fingers
        dict set groups $key $group
        incr index
    }

    # one instance per group, elements of no group as they were
    set result {}
    set index 0
    set fingers 0
    foreach element $elements {
        if {[dict exists $firsts $index]} {
            set group [dict get $groups [dict get $firsts $index]]
            incr fingers [dict get $group fingers]
            if {[dict get $group fingers] == 1} {
                lappend result $element
            } else {
                set m [dict get $group m]
                set kept [lmap parameter [dict get $element parameters] {
                    regexp {^([^=]+)=} $parameter - key
                    expr {[string tolower $key] in {as ad ps pd m} ? [continue] : $parameter}
                }]
                set areas [lmap name {as ad ps pd} sum [dict get $group sums] {
                    format %s=%.8g $name [expr {$sum / $m}]
                }]
                set name [dict get $element name]
                set nodes [dict get $group nodes]
                set model [dict get $element model]
                set parameters [list {*}$kept {*}$areas m=$m]
                dict set element nodes $nodes
                dict set element parameters $parameters
                dict set element lines [join [list $name {*}$nodes $model {*}$parameters]]
                lappend result $element
            }
        } elseif {![is_finger $element]} {
            lappend result $element
        }
        incr index
    }
    set instances [dict size $groups]
    return [list $result $fingers $instances]
}

proc ::pemring::extract::is_finger {element} {
    variable mos_models
    return [expr {[dict get $element kind] eq "X" && [dict exists $mos_models [string tolower [dict get $element model]]]}]
}

# The netlist text with each MOS instance of m fingers written as m
# instances of one finger each, named NAME_fK, with the instance's areas;
# the kit draws the width and length offsets once per instance, so a
# mismatch sample needs the fingers apart
proc ::pemring::extract::expand {text {where "netlist"}} {
    set lines {}
    set row 0
    set expanded 0
    foreach line [split $text \n] {
        incr row
        set words [regexp -inline -all {\S+} $line]
        if {[string index [lindex $words 0] 0] eq "+"} {
            error "$where line $row: a continued line cannot be expanded" {} {PEMRING USAGE}
        }
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} {
            lappend lines $line
            continue
        }
        set element [dict merge [dict create name [lindex $words 0] kind X] [subcircuit_call $words "$where line $row"]]
        if {![is_finger $element]} {
            lappend lines $line
            continue
        }
        set m [dict get [lindex [mos_parameters $element "$where line $row"] 0] m]
        if {$m != round($m) || $m < 1} {
            error "$where line $row: m of [lindex $words 0] is not a whole number" {} {PEMRING USAGE}
        }
        if {$m == 1} {
            lappend lines $line
            continue
        }
        set kept [lmap parameter [dict get $element parameters] {
            expr {[string match -nocase m=* $parameter] ? [continue] : $parameter}
        }]
        for {set k 1} {$k <= $m} {incr k} {
            lappend lines [join [list [lindex $words 0]_f$k {*}[dict get $element nodes] [dict get $element model] {*}$kept]]
        }
        incr expanded
    }
    return [list [join $lines \n] $expanded]
}

# ---------------------------------------------------------------- Magic

# Magic's flat netlist of one cell of a GDS, in a fresh run folder
proc ::pemring::extract::magic {gds cell folder} {
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH" {} {PEMRING USAGE}
    }
    if {![file isfile $gds]} {
        error "layout $gds is missing" {} {PEMRING USAGE}
    }
    set rc [file join [::pemring::kit::root] libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rc]} {
        error "the kit has no magicrc at $rc" {} {PEMRING USAGE}
    }
    file delete -force $folder
    file mkdir [file join $folder ext]
    set folder [file normalize $folder]
    set target [file join $folder $cell.spice]
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "crashbackups stop" \
        "if {\[catch {" \
        "    drc off" \
        "    gds readonly true" \
        "    gds read [list [file normalize $gds]]" \
        "    if {\[cellname list exists [list $cell]\] == 0} {error [list "no cell $cell in [file normalize $gds]"]}" \
        "    load [list $cell]" \
        "    extract path [list [file join $folder ext]]" \
        "    extract all" \
        "    ext2spice cthresh 0" \
        "    ext2spice -p [list [file join $folder ext]] -o [list $target] [list $cell]" \
        "} problem\]} {puts \"EXTRACT FAILED: \$problem\"} else {puts \"EXTRACT DONE\"}" \
        "quit -noprompt"] \n]
    close $channel

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $rc $script >& magic.log} message]
    } finally {
        cd $here
    }
    set log [slurp [file join $folder magic.log] "Magic log"]
    if {$status || ![regexp {EXTRACT DONE} $log] || ![file isfile $target]} {
        set reason [lindex [regexp -inline {EXTRACT FAILED: [^\n]*} $log] 0]
        error "Magic's extraction of $cell from $gds failed[expr {$reason ne {} ? ": $reason" : ""}]; see [file join $folder magic.log]" {} {PEMRING TOOL}
    }
    return $target
}

# ---------------------------------------------------------------- writing

proc ::pemring::extract::write_outputs {split folder cell} {
    file mkdir $folder
    set files {}
    foreach {suffix key} {.spice netlist .fingers.spice fingers .sections.csv table} {
        set path [file join $folder $cell$suffix]
        set channel [open $path.partial w]
        puts -nonewline $channel [dict get $split $key]
        close $channel
        lappend files $path
    }
    foreach path $files {
        file rename -force $path.partial $path
    }
    return $files
}

# The three steps: signoff's extraction unless a first netlist is given,
# Magic on the sectioned layout, the split
proc ::pemring::extract::rtwo {first_path sections_gds ring_path folder {loads_file designs/rtwo_loads.json}} {
    variable output
    variable config
    variable layout
    variable record
    foreach {name default} [list sections_gds $layout ring_path $record folder $output] {
        if {[set $name] eq ""} {
            set $name $default
        }
    }
    foreach {path what} [list $sections_gds "sectioned layout" $ring_path "ring record"] {
        if {![file isfile $path]} {
            error "$what $path is missing; run pemring layout rtwo first" {} {PEMRING USAGE}
        }
    }
    set ring [ring_read $ring_path]
    set cell [dict get $ring cell]
    set itf  [::pemring::line::itf_path]

    # A failed run must not leave an earlier run's files to be read as its own
    foreach suffix {.spice .fingers.spice .sections.csv} {
        file delete -force [file join $folder $cell$suffix]
    }

    if {$first_path eq ""} {
        if {[auto_execok signoff] eq ""} {
            error "signoff is not on PATH" {} {PEMRING USAGE}
        }
        set first_path [file join build extracted $cell.spice]
        file delete -force $first_path
        set status [catch {exec signoff extract $config -D pex= $cell 2>@1} message]
        if {$status || ![file isfile $first_path] || [regexp {SIGNOFF ERROR} $message]} {
            error "signoff extract $config -D pex= $cell failed:\n$message" {} {PEMRING TOOL}
        }
    }
    set netlist [magic $sections_gds ${cell}_sections [file join $folder ${cell}_sections]]
    set split [divide $first_path $netlist $ring_path $itf]
    set files [write_outputs $split $folder $cell]

    # loads for the next sizing pass, from the layout drawn at this segment
    if {$loads_file eq "none"} {
        return [dict merge $split [dict create files $files first $first_path sectioned $netlist loads {}]]
    }
    set record [::pemring::design::json $ring_path "ring record"]
    if {![dict exists $record segment_um] || ![string is double -strict [dict get $record segment_um]]} {
        error "ring record $ring_path has no segment_um" {} {PEMRING USAGE}
    }
    set loads [loads_of $split [dict get $record segment_um]]
    set target $loads_file
    file mkdir [file dirname $target]
    set channel [open $target.partial w]
    set here "[pwd]/"
    set sources [lmap path [list $first_path $netlist $ring_path] {
        expr {[string first $here $path] == 0 ? [string range $path [string length $here] end] : $path}
    }]
    puts -nonewline $channel [loads_json $loads "written by pemring extract rtwo from [join $sources {, }]; rebuild it, do not edit"]
    close $channel
    file rename -force $target.partial $target
    lappend files $target
    dict set split loads $loads
    return [dict merge $split [dict create files $files first $first_path sectioned $netlist]]
}
