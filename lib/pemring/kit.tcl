# ------------------------------------------------------------------------
# kit.tcl         process kit, corners and ngspice run folders
# ------------------------------------------------------------------------

namespace eval ::pemring::kit {
    variable default_kit ihp-sg13g2

    # Sections of cornerMOSlv, cornerRES, cornerCAP and cornerHBT, in the
    # mapping that signoff's header uses for the locked corners
    variable corners {
        typ {process tt temp 27  vcc 1.5   vbuf 1.2  mos mos_tt res res_typ cap cap_typ hbt hbt_typ}
        ff  {process ff temp -40 vcc 1.575 vbuf 1.26 mos mos_ff res res_bcs cap cap_bcs hbt hbt_bcs}
        ss  {process ss temp 125 vcc 1.425 vbuf 1.14 mos mos_ss res res_wcs cap cap_wcs hbt hbt_wcs}
    }
}

# ---------------------------------------------------------------- kit root

proc ::pemring::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2" {} {PEMRING USAGE}
    }
    if {![file isdirectory $::env(PDK_ROOT)]} {
        error "PDK_ROOT ($::env(PDK_ROOT)) is not a folder" {} {PEMRING USAGE}
    }
    return $::env(PDK_ROOT)
}

proc ::pemring::kit::root {{kit ""}} {
    variable default_kit
    if {$kit eq ""} {
        set kit $default_kit
    }
    set path [file join [pdk_root] $kit]
    if {![file isdirectory [file join $path libs.tech ngspice models]]} {
        error "kit $kit is not installed under PDK_ROOT ([pdk_root])" {} {PEMRING USAGE}
    }
    if {$kit ne $default_kit} {
        error "kit $kit is installed but pemring draws on $default_kit only" {} {PEMRING USAGE}
    }
    return $path
}

proc ::pemring::kit::models {{kit ""}} {
    return [file join [root $kit] libs.tech ngspice models]
}

proc ::pemring::kit::klayout_path {{kit ""}} {
    return [file join [root $kit] libs.tech klayout]
}

# ---------------------------------------------------------------- corners

proc ::pemring::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc ::pemring::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name; the corners are [join [corner_names] {, }]" {} {PEMRING USAGE}
    }
    return [dict get $corners $name]
}

# A sample above 0 takes the mismatch sections and draws with that seed
proc ::pemring::kit::library_lines {name {kit ""} {sample 0}} {
    set entry  [corner $name]
    set folder [models $kit]
    set lines {}
    set suffix ""
    if {$sample > 0} {
        lappend lines ".param mm_ok=1"
        lappend lines ".options seed=$sample"
        set suffix _mismatch
    }
    foreach {file key} {cornerMOSlv mos cornerRES res cornerCAP cap cornerHBT hbt} {
        lappend lines ".lib $folder/$file.lib [dict get $entry $key]$suffix"
    }
    lappend lines ".temp [dict get $entry temp]"
    return $lines
}

# ---------------------------------------------------------------- run folders

proc ::pemring::kit::prepare_run {folder {kit ""}} {
    set source [file join [root $kit] libs.tech ngspice .spiceinit]
    if {![file exists $source]} {
        error "the kit has no ngspice start-up file at $source" {} {PEMRING USAGE}
    }
    file mkdir $folder
    file copy -force $source [file join $folder .spiceinit]
    return $folder
}

proc ::pemring::kit::ngspice_environment {{kit ""}} {
    variable default_kit
    if {$kit eq ""} {
        set kit $default_kit
    }
    root $kit
    return [list PDK_ROOT [pdk_root] PDK $kit]
}
