# ------------------------------------------------------------------------
# cli.test        command line, errors and written files
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------- errors

test cli-1 {an unknown command exits non-zero and writes nothing} -setup {
    set folder [sandbox]
    set before [listing $folder]
} -body {
    lassign [pemring $folder sizes rtwo] status output
    list $status [string match "*unknown command 'sizes'*" $output] [expr {[listing $folder] eq $before}]
} -result {1 1 1}

test cli-2 {an unknown option exits non-zero and writes nothing} -setup {
    set folder [sandbox]
    set before [listing $folder]
} -body {
    lassign [pemring $folder size rtwo -freq 17.5e9] status output
    list $status [string match "*unknown option -freq*" $output] [expr {[listing $folder] eq $before}]
} -result {1 1 1}

test cli-3 {an option without a value exits non-zero} -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder netlist rtwo_cell -o] status output
    list $status [string match "*option -o needs a value*" $output]
} -result {1 1}

test cli-4 {a missing PDK_ROOT exits non-zero and writes nothing} -setup {
    set folder [sandbox]
    set before [listing $folder]
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    lassign [pemring $folder size rtwo] status output
    list $status [string match "*PDK_ROOT is not set*" $output] [expr {[listing $folder] eq $before}]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1 1}

test cli-5 {the kit nokit exits non-zero and writes nothing} -setup {
    set folder [sandbox]
    set before [listing $folder]
} -body {
    lassign [pemring $folder size rtwo -kit nokit] status output
    list $status [string match "*kit nokit is not installed*" $output] [expr {[listing $folder] eq $before}]
} -result {1 1 1}

test cli-6 {layout with the kit nokit writes no GDS} -setup {
    set folder [sandbox]
    set before [listing $folder]
} -body {
    lassign [pemring $folder layout rtwo_cell -kit nokit] status output
    list $status [string match "*kit nokit is not installed*" $output] [expr {[listing $folder] eq $before}]
} -result {1 1 1}

test cli-7 {an unknown corner exits non-zero} -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder kit -corner tt] status output
    list $status [string match "*unknown corner tt*" $output]
} -result {1 1}

test cli-8 {a cell without a design point exits non-zero and writes nothing} -setup {
    set folder [sandbox]
    set before [listing $folder]
} -body {
    lassign [pemring $folder netlist rtwo_nocell] status output
    list $status [string match "*designs/rtwo_nocell.json is missing*" $output] [expr {[listing $folder] eq $before}]
} -result {1 1 1}

# ---------------------------------------------------------------- size rtwo inputs

foreach {name arguments pattern} {
    f0-low     {-f0 0.999e9}              {*-f0 0.999e9 is outside 1 GHz to 100 GHz*}
    f0-high    {-f0 100.1e9}              {*-f0 100.1e9 is outside*}
    f0-text    {-f0 fast}                 {*-f0 fast is outside*}
    cells-one  {-cells 1 -phases 2}       {*at least 2 gain cells*}
    phases-odd {-cells 4 -phases 7}       {*-phases must be 8*}
    phases-off {-cells 4 -phases 10}      {*-phases must be 8*}
    vcc-high   {-vcc 2.01}                {*-vcc 2.01 is outside*}
} {
    test cli-size-$name "size rtwo refuses $arguments and writes nothing" -setup {
        set folder [sandbox]
        set before [listing $folder]
    } -body {
        lassign [pemring $folder size rtwo {*}$arguments] status output
        list $status [string match $pattern $output] [expr {[listing $folder] eq $before}]
    } -result {1 1 1}
}

# At 1 GHz the range check passes, and the cell with its base offset reads
# a negative Cn, which is refused with its own reason
test cli-size-f0-lowest "size rtwo -f0 1e9 passes the range check and is refused for its negative Cn" -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder size rtwo -f0 1e9] status output
    list $status [regexp {at f0 1 GHz the cell with its base offset of one tap step reads Cn = -[0-9.]+ fF} $output] \
        [regexp {outside 1 GHz to 100 GHz} $output]
} -result {1 1 0}

# At 100 GHz the range check passes, and no varactor leaves a segment that
# the core's floor plan holds, which is refused with its own reason
test cli-size-f0-highest "size rtwo -f0 100e9 passes the range check and is refused for the floor plan" -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder size rtwo -f0 100e9] status output
    list $status [regexp {no varactor leaves a segment of at least 0.49 mm for the floor plan} $output] \
        [regexp {outside 1 GHz to 100 GHz} $output]
} -result {1 1 0}

test cli-size-cells-two "size rtwo accepts -cells 2 -phases 4" -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder size rtwo -cells 2 -phases 4] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {size rtwo: wrote designs/rtwo.json, designs/rtwo_cell.json, cells/rtwo_cell.spice, cells/rtwo_core.spice, build/rtwo/rtwo_model.spice, build/rtwo/rtwo_cell.spice}}

# ---------------------------------------------------------------- normal use

test cli-9 {netlist rebuilds the committed gain cell schematic} -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder netlist rtwo_cell -o build/rtwo_cell.spice] status output
    set channel [open [file join $folder build rtwo_cell.spice]]
    set built [read $channel]
    close $channel
    set channel [open cells/rtwo_cell.spice]
    set committed [read $channel]
    close $channel
    list $status [expr {$built eq $committed}]
} -result {0 1}

test cli-10 {help lists every command} -setup {
    set folder [sandbox]
} -body {
    lassign [pemring $folder help] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {help: 12 commands}}

cleanupTests
