# ------------------------------------------------------------------------
# pkgIndex.tcl    package index for pemring
# ------------------------------------------------------------------------

package ifneeded pemring 0.1 [list apply {{dir} {
    foreach file {kit design netlist layout check ngspice measure line rtwo ring extract bench core size gmid amp loop compare cli} {
        source [file join $dir $file.tcl]
    }
    package provide pemring 0.1
}} $dir]
