# ------------------------------------------------------------------------
# tables.tcl      gm/ID tables shared by the sizing tests
# ------------------------------------------------------------------------

# The tables in build/gmid are rebuilt with pemring gmid when one is
# missing or older than the code that writes it, so that the test files
# that need them make them once between them

proc gmid_tables {} {
    set sources [lmap file {gmid kit ngspice} {file join $::project lib pemring $file.tcl}]
    set newest [tcl::mathfunc::max {*}[lmap file $sources {file mtime $file}]]
    set stale 0
    foreach corner {typ ff ss} {
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            set path [file join $::project build gmid ${device}_$corner.csv]
            if {![file exists $path] || [file mtime $path] < $newest} {
                set stale 1
            }
        }
    }
    if {$stale} {
        exec tclsh [file join $::project bin pemring] gmid
    }
    return [file join $::project build gmid]
}

# A sandbox that holds the shared tables
proc sized_sandbox {} {
    set folder [sandbox]
    set tables [gmid_tables]
    file mkdir [file join $folder build gmid]
    foreach path [glob -directory $tables *.csv] {
        file copy $path [file join $folder build gmid]
    }
    file copy [file join $::project signoff] $folder
    return $folder
}
