# pemring

pemring sizes a multiphase rotary travelling-wave oscillator (RTWO) on IHP SG13G2
from its design equations, writes the ngspice decks that check each prediction,
and draws the layout with the kit's SG13_dev PCells. It is one Tcl tool that runs
under tclsh, with a thin KLayout Python layer for layout.

## Commands

The main job sizes the RTWO on its default point:

    bin/pemring size rtwo -f0 17.5e9 -cells 4 -phases 8 -vcc 1.5

The tests build every netlist and layout from source, run the sign-off and end
with a line "N passed, N failed":

    make test

Both commands need PDK_ROOT pointing at the folder that holds ihp-sg13g2.
`.ci/run` installs the Debian packages that they use (tcl, tcllib, make, rsync,
patch, git) and checks that the tools below are present.

In this first version `pemring size rtwo` checks its inputs, writes the gain-cell
schematic cells/rtwo_cell.spice from the start point in designs/rtwo_cell.json and
prints that point. The line model, the node capacitance from ngspice and the
predicted figures are not built yet, and stand in signoff/pending.

| Command | Action |
|---|---|
| pemring size rtwo -f0 HZ -cells N -phases N -vcc V | checks the inputs, writes cells/rtwo_cell.spice, prints the design point |
| pemring netlist CELL [-o FILE] | writes the schematic of designs/CELL.json |
| pemring bench follower [-corner typ,ff,ss] [-design FILE] | drives the gain cell's taps at the tap swing, judges the tap followers at each corner, writes build/bench/follower/results.csv |
| pemring layout CELL | draws build/gds/CELL.gds with the KLayout layer |
| pemring kit [-corner typ,ff,ss] | prints the kit folder and the corner's model sections |

Bad input (an unknown command or option, a missing PDK_ROOT, a kit that is not
installed, an unknown corner, a missing or garbled design point) gives a message,
exit status 1, and no file written. `pemring bench follower` also exits 1 when a
check misses its limit or when ngspice fails or its output cannot be read; the
last line of its table names every check that failed.

## Tools

The project needs these tools on PATH: tclsh with tcllib, ngspice, KLayout (with
the IHP PCell library under PDK_ROOT), Magic, Netgen and `signoff`.

`signoff` is the project's sign-off command. `make test` runs
`signoff run signoff/rtwo.toml` whole on what it has just built. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failure listed in signoff/pending with its reason, and is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| bin/pemring | launcher for tclsh |
| lib/pemring/ | the Tcl package (kit, design, netlist, layout, ngspice, measure, bench, size, cli) |
| klayout/ | the KLayout Python layer |
| designs/ | design points in JSON |
| cells/ | schematic netlists written from the design points |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tcltest files, tests/cases/ for inputs the project writes |
| doc/ | design review and method notes |
