# ------------------------------------------------------------------------
# kit.test        kit root, corners and run folders
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------- kit root

test kit-root-1 {the installed kit is found} -body {
    file tail [::pemring::kit::root ihp-sg13g2]
} -result ihp-sg13g2

test kit-root-2 {a missing PDK_ROOT is an error} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    usage_error {::pemring::kit::root ihp-sg13g2}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {PDK_ROOT is not set*}

test kit-root-3 {an empty PDK_ROOT is an error} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
} -body {
    usage_error {::pemring::kit::root ihp-sg13g2}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {PDK_ROOT is not set*}

test kit-root-4 {a kit that is not installed is an error} -body {
    usage_error {::pemring::kit::root nokit}
} -match glob -result {kit nokit is not installed under PDK_ROOT*}

test kit-root-5 {a PDK_ROOT without the kit is an error} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory empty_pdk_root]
} -body {
    usage_error {::pemring::kit::root ihp-sg13g2}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {kit ihp-sg13g2 is not installed*}

# ---------------------------------------------------------------- corners

test kit-corner-1 {typ maps to the typical sections} -body {
    lmap line [::pemring::kit::library_lines typ] {lrange [file tail $line] end-1 end}
} -result {{cornerMOSlv.lib mos_tt} {cornerRES.lib res_typ} {cornerCAP.lib cap_typ} {cornerHBT.lib hbt_typ} {.temp 27}}

test kit-corner-2 {ff maps to fast devices and best-case passives} -body {
    lmap line [::pemring::kit::library_lines ff] {lrange [file tail $line] end-1 end}
} -result {{cornerMOSlv.lib mos_ff} {cornerRES.lib res_bcs} {cornerCAP.lib cap_bcs} {cornerHBT.lib hbt_bcs} {.temp -40}}

test kit-corner-3 {ss maps to slow devices and worst-case passives} -body {
    lmap line [::pemring::kit::library_lines ss] {lrange [file tail $line] end-1 end}
} -result {{cornerMOSlv.lib mos_ss} {cornerRES.lib res_wcs} {cornerCAP.lib cap_wcs} {cornerHBT.lib hbt_wcs} {.temp 125}}

test kit-corner-4 {every named section exists in its library} -body {
    set missing {}
    foreach corner [::pemring::kit::corner_names] {
        foreach line [lrange [::pemring::kit::library_lines $corner] 0 end-1] {
            lassign $line - path section
            set channel [open $path]
            set text [read $channel]
            close $channel
            if {![regexp -line "^\\.LIB $section\\s*$" $text]} {
                lappend missing "$corner $section"
            }
        }
    }
    set missing
} -result {}

test kit-corner-5 {the corner supplies follow the locked limits} -body {
    lmap corner {typ ff ss} {list [dict get [::pemring::kit::corner $corner] vcc] [dict get [::pemring::kit::corner $corner] vbuf]}
} -result {{1.5 1.2} {1.575 1.26} {1.425 1.14}}

test kit-corner-6 {an unknown corner is an error} -body {
    usage_error {::pemring::kit::library_lines tt}
} -result {unknown corner tt; the corners are typ, ff, ss}

test kit-corner-7 {a corner name differing only in case is an error} -body {
    usage_error {::pemring::kit::corner SS}
} -match glob -result {unknown corner SS*}

# ---------------------------------------------------------------- run folders

test kit-run-1 {a run folder gets the kit's start-up file} -body {
    set folder [::pemring::kit::prepare_run [makeDirectory run_typ]]
    set channel [open [file join $folder .spiceinit]]
    set text [read $channel]
    close $channel
    regexp {psp103\.osdi} $text
} -result 1

test kit-run-2 {a run folder for a kit that is not installed is not made} -body {
    set folder [file join [temporaryDirectory] run_nokit]
    list [usage_error {::pemring::kit::prepare_run $folder nokit}] [file exists $folder]
} -match glob -result {{kit nokit is not installed*} 0}

test kit-run-3 {ngspice is told the kit's name} -body {
    dict get [::pemring::kit::ngspice_environment] PDK
} -result ihp-sg13g2

cleanupTests
