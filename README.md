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
`make test` installs scikit-rf from PyPI when python3 lacks it. `.ci/run`
installs the Debian packages that both commands use (tcl, tcllib, make, rsync,
patch, git) and checks that the tools below are present.

`pemring size rtwo` reads the kit's metal stack from its ITF file, computes the
microstrip line model, and reads designs/rtwo_loads.json, the capacitance of the
tap wiring, the varactor gates' wiring, the drawn conductor and the stubs from
the last extraction (`-loads none` sizes a first pass without it). It measures
the gain cell's node capacitance with ngspice at every corner in the form that
the extraction writes it (each MOS finger with m and pre_layout=0), averaged
over the ring's swing, for each varactor of a ladder of lengths and finger
counts. It picks the smallest varactor whose predicted tuning range at ss
reaches 11.5 % on a segment of at least 490 um, which the floor plan needs,
sets the segment length from the round-trip equation, and prints every
predicted figure (line RLGC, loads, each ladder step, Cn, segment length,
frequencies and tuning range per corner, harmonic count, Leeson estimate,
headroom per corner) with its unit. It writes designs/rtwo.json,
designs/rtwo_cell.json, cells/rtwo_cell.spice, cells/rtwo_core.spice, the cell
in its post-layout form build/rtwo/rtwo_cell.spice and the pre-layout model deck
build/rtwo/rtwo_model.spice. The line figures are a closed-form model, because
no field solver is installed. doc/rtwo_sizing.rst describes the method, the
figures and the passes of sizing, layout and extraction, and
doc/direction_study.rst the direction circuit and its benches.

The core is drawn and extracted from the design point:

    bin/pemring layout rtwo
    bin/pemring extract rtwo

`pemring extract rtwo` also writes designs/rtwo_loads.json for the next
sizing. After a signoff run, `pemring check form` holds the node swing of the
sizing's cell probe within 10 % of the same probe on signoff's extraction of
rtwo_cell, and `pemring compare core` holds the predicted f_mid within 10 % of
the extracted core's at typ, ff and ss.

The core is signed off on its own extraction, in which the ring and the
direction stubs are split into sections of at most 50 um with their
capacitance from a Magic run on a sectioned copy of the layout. The parallel
fingers of each drawn MOS device (same model, w, l and four nets, drain and
source in either order) are written as one instance with m, carrying the
fingers' summed junction areas and perimeters divided by m; a finger written
with as=0 first takes the areas that the kit's model computes for it. The
fingers apart go to build/pex/rtwo_core.fingers.spice, and
`pemring check fingers` runs the tap bench at typ on both netlists, at the
mismatch sample's timing, and holds
the frequency within 0.01 GHz and each adjacent-tap step within 0.05 degrees.
doc/rtwo_core_layout.rst describes the layout, the sections and the extracted
capacitance, and doc/ci_budget.rst the cost of the benches.

The benches on the extracted core run ngspice with the KLU solver. A corner
run takes the collapsed instances, kicks the ring, settles 4 ns and measures
2 ns at a 1 ps step. A mismatch sample (a run that signoff gives a seed)
writes every instance with m as its fingers again, because the kit draws the
width and length offsets once per instance, and settles 1.5 ns and measures
1 ns at a 1.25 ps step.

The tuning buffer is sized from gm/ID tables, which `pemring gmid` makes first:

    bin/pemring gmid
    bin/pemring size amp -topology twostage -load varactor
    bin/pemring size amp -topology foldedcascode -load varactor
    bin/pemring compare gbw

The buffer is signed off on its schematic, for each topology in turn:

    signoff run signoff/tune_buffer.toml
    signoff run signoff/tune_buffer.toml -D topology=foldedcascode

`pemring size amp` reads the tables, measures the varactor bank at the tuning
net and the rppd and cap_cmim passives with ngspice, sizes the buffer at the
corner that binds each choice, prints every predicted figure at typ, ff and ss
and at 0.2 V, 0.6 V and 1.0 V out, and writes designs/tune_buffer_TOPOLOGY.json
and cells/tune_buffer_TOPOLOGY.spice. doc/tune_buffer_sizing.rst describes the
method, the benchmark of the sweep and the figures. signoff/tune_buffer.toml
runs the loop, psrr and swing benches through `pemring buffer` at typ, ff and ss
on the closed loop with the varactor bank, and plants the half_miller fault. The
step bench runs with `signoff sim signoff/tune_buffer.toml step --schematic`.

| Command | Action |
|---|---|
| pemring size rtwo -f0 HZ -cells N -phases N -vcc V [-itf FILE] [-loads FILE\|none] | sizes the core with the loads of the last extraction, writes the design points, netlists and model deck, prints each predicted figure |
| pemring bench tap [-corner typ] | kicks the model deck forward at mid-tune and prints frequency, phase steps, spread, spur, VCE peak and core current |
| pemring bench tune [-corner ss] | runs the model deck at vtune of 0.2 V, 0.6 V and 1.0 V and prints the tuning range and the strongest non-harmonic line; the range is judged on the extracted core only |
| pemring bench op [-corner typ,ff,ss] | holds every tail's VDS over its saturation voltage and every thin-oxide device under 1.32 V on the running model deck |
| pemring bench direction [-corner typ,ff,ss] [-mc N] | launches a forward and a reverse wave of about 1 mV and holds the direction margin to 4 |
| pemring bench startup [-corner typ] [-seed N] [-mc N] [-ramp all\|LIST] | ramps the supplies, starts the ring from seeded bursts at vtune_min and vtune_max, and holds the start time, the forward order and 1.32 V |
| pemring bench follower [-corner typ,ff,ss] [-design FILE] | drives the gain cell's taps at the tap swing, judges the tap followers at each corner, writes build/bench/follower/results.csv |
| pemring compare [-design FILE] [-simulated FILE] | holds the predicted f0 at typ within 10 % of the model deck's tap bench |
| pemring compare core [-design FILE] [-report FILE] | holds the predicted f_mid at typ, ff and ss within 10 % of the extracted core's, from build/signoff/rtwo/report.json and the spec/values.csv beside it |
| pemring gmid [-corner typ,ff,ss] | sweeps sg13_lv_nmos and sg13_lv_pmos with one ngspice run per device and corner and writes the gm/ID tables to build/gmid |
| pemring gmid benchmark [-corner typ] [-device sg13_lv_nmos] | times one sweep of 60 points against one ngspice run per point and prints the ratio |
| pemring size amp -topology twostage\|foldedcascode -load varactor | sizes the tuning buffer from the gm/ID tables, writes its design point and netlist, prints each predicted figure |
| pemring compare gbw [-topology NAME] [-corner typ] [-design FILE] [-simulated FILE] | holds the buffer's predicted GBW within 20 % of an AC run of the sized cell, with the phase margin beside it |
| pemring core tap | a signoff command bench of the extracted rtwo_core: adds each ring section's inductance and skin branch and the line model's mutual capacitance and inductance between facing sections to SIGNOFF_NETLIST, kicks the ring at mid-tune, settles and measures (corner run or mismatch sample, above), prints its cost per simulated ns from ngspice's analysis time, and prints f_mid_ghz, phase_error_deg, phase_error_fundamental_deg, spread_db, spur_dbc, vce_peak_v, core_ma, lv_peak_v and direction |
| pemring core tune | a signoff command bench of the extracted rtwo_core: the tap bench's kicked ring at vtune_min and at vtune_max, printing range_pct, f_min_ghz, f_max_ghz and kvco_ghz_per_v |
| pemring buffer loop\|psrr\|step\|swing\|break | a signoff command bench of the tuning buffer: writes its deck in SIGNOFF_DIR from SIGNOFF_HEADER and SIGNOFF_NETLIST, runs ngspice and prints its figures as "name = value" |
| pemring netlist CELL [-o FILE] | writes the schematic of designs/CELL.json |
| pemring layout CELL | draws build/gds/CELL.gds with the KLayout layer |
| pemring layout rtwo | draws rtwo_cell, then the core build/gds/rtwo_core.gds, its sectioned copy build/gds/rtwo_core_sections.gds and the ring record build/layout/rtwo_core.ring.json |
| pemring extract rtwo [-first NETLIST] [-sections GDS] [-ring FILE] [-out FOLDER] [-loads FILE\|none] | runs signoff extract with -D pex= (or takes -first), Magic on build/gds/rtwo_core_sections.gds, splits net ring into the sections of build/layout/rtwo_core.ring.json and collapses the MOS fingers; writes build/pex/rtwo_core.spice, build/pex/rtwo_core.fingers.spice, build/pex/rtwo_core.sections.csv and the loads designs/rtwo_loads.json |
| pemring check ring [-gds FILE] [-design FILE] [-ring FILE] | reads the ring back from build/gds/rtwo_core.gds and holds its length, cross-overs, structure places and stub landings to the design point |
| pemring check fingers [-corner typ] [-netlist FILE] [-fingers FILE] | runs the tap bench at the sample timing on the collapsed netlist and on the fingers apart, side by side, and holds f_mid within 0.01 GHz, each step within 0.05 degrees and the direction alike |
| pemring check form [-extracted NETLIST] [-cell FILE] [-loads FILE] | runs the sizing's cell probe at typ on the cell in its post-layout form and on signoff's extraction of rtwo_cell, and holds the node swing over the tuning range within 10 % |
| pemring kit [-corner typ,ff,ss] | prints the kit folder and the corner's model sections |

Bad input (an unknown command or option, a missing PDK_ROOT, a kit that is not
installed, an unknown corner, a missing or garbled design point, ITF file or
loads file, f0
outside 1 GHz to 100 GHz, fewer than 2 cells, a phase count that is not twice
the cell count, a VCC that leaves the tails out of saturation at ss, an f0 for
which no varactor leaves a segment that the floor plan holds, an unknown
buffer topology or load, a missing or garbled gm/ID table, a buffer that the
tables cannot reach) gives a message, exit status 1, and no file written. Each
bench also exits 1 when a check misses its limit or when ngspice fails or its
output cannot be read; the last line of its table names every check that failed.

`pemring check ring` reads the core's GDS flattened with klayout.db in
$PYTHON_EXE (python3 when it is unset), so it needs no KLayout lock. The lanes,
the gain cells and their taps are taken from the drawn shapes. From
designs/rtwo.json it takes only the designed segment, width, spacing, structures
per segment and landing offset, and from the ring record only the landing shift
and stub pitch. The checks and their tolerances are given below.

| Check | Rule | Tolerance |
|---|---|---|
| length | conductor area in the ring band over its width, via zones counted once, against 8 segments | 1 um |
| crossover | each structure real or dummy from the nets in a box round its crossing, an odd real count, the design's count per segment | none |
| positions | each structure's place along both runs of its segment, the same in all four segments | 0.5 um spread |
| landings | each stub followed on Metal5 to its base port, its landing at the upstream tap plus the landing shift and plus (base_a) or minus (base_b) the stub pitch, on the tap's lane, and not within half an under-pass plus one width of a crossing | 1 um |

A check that cannot run fails, and the command exits 1 when any check fails.

## Tools

The project needs these tools on PATH: tclsh with tcllib, ngspice, KLayout (with
the IHP PCell library under PDK_ROOT), Magic, Netgen, flock (which keeps the
project's KLayout jobs apart) and `signoff`. The tests
also need python3 with scikit-rf, the second implementation of the line model.

`signoff` is the project's sign-off command. `make test` runs
`signoff run signoff/rtwo.toml` whole on what it has just built, and
`make signoff-buffer` runs `signoff run signoff/tune_buffer.toml` for both
topologies, with no KLayout job. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failure listed in signoff/pending with its reason, and is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| bin/pemring | launcher for tclsh |
| lib/pemring/ | the Tcl package (kit, design, netlist, layout, check, ngspice, measure, line, rtwo, ring, bench, size, gmid, amp, loop, compare, cli) |
| klayout/ | the KLayout Python layer |
| designs/ | design points in JSON |
| cells/ | schematic netlists written from the design points |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tcltest files, tests/cases/ for inputs the project writes, tests/faults/ for planted patches |
| doc/ | design review and method notes |
