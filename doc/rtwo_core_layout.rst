RTWO core layout
================

rtwo_core holds the ring, the four gain cells, their direction stubs, the
supply rails, the tail bias mirror and the Metal1 ground plane.
``pemring layout rtwo`` draws it from designs/rtwo.json with
klayout/rtwo_core.py, after it has drawn rtwo_cell. It writes three files:

- build/gds/rtwo_core.gds, the layout that is signed off;
- build/gds/rtwo_core_sections.gds, the same layout with the ring and the
  stubs cut at every section boundary and each piece labelled apart;
- build/layout/rtwo_core.ring.json, the record of the ring's sections, taps,
  stubs and landings, which the own extraction attaches every terminal by.

Sections 1 to 10 give the first layout, drawn from the design point of
commit 71d8392 (segment 503.205 um, varactors of 22 fingers at 0.13 um),
unless a row names another run. Section 11 gives the core as sized again in
its post-layout form, which the figures of sections 8 to 10 led to.

1 Floor plan
------------

The ring is a square centred on the origin. Each gain cell sits inside the
ring at the middle of a side, with its landings towards the conductors and
its followers towards the centre. Cell k is turned clockwise by k quarter
turns, so the wave runs clockwise from cell 0 on the top side. The placement
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Note
   * - Centre line half side
     - 230.89 um
     - half a segment less one 45-degree cross-over's extra path
   * - Conductors
     - 10 um TopMetal2, 50 um apart
     - inner lane at 205.89 um, outer at 255.89 um from the centre
   * - Gain cell origin
     - 130.89 um from the centre
     - 75 um below the inner conductor's centre line
   * - Supply rails
     - TopMetal1, 3 um, 7.5 um to 27.5 um below each cell
     - vcc, vccbuf, vtune, vref and ibias as square loops
   * - Stub channel
     - 40 um below each cell
     - the two stubs 4 um either side of a 2 um vss shield
   * - Spoke ends
     - 62 um from the centre
     - y0 to y7 labelled on Metal3
   * - Free centre
     - 124 um square
     - left for phase_select
   * - Conductor length
     - 4025.61 um
     - eight segments, to the 5 nm grid
   * - Cell area
     - 315597 um2
     - signoff's figure rtwo_core.area_um2

The gain cell brings its supplies, its tail gate and its follower outputs to
its lower edge on columns of their own (klayout/rtwo_cell.py, access
columns), so that the core feeds every cell from below without passing over
it.

2 Cross-overs
-------------

Every segment holds three cross-over structures at the same places along its
path: a straight structure at a quarter of the path, a corner structure at
the middle, and a straight structure at three quarters. On a square ring with
the cells at the middle of the sides, the inner and outer conductors differ
in length only at the corners, by 50 um each way. A corner that is not
crossed therefore gives one of a segment's two runs 100 um more than the
other, about 9 degrees. Every corner is therefore a real cross-over, drawn
as two L shapes that are mirror images about the corner's diagonal, so both
paths have the length of the centre line. The fourth segment's quarter
structure is also real, which makes the count five. The structures of each
segment are listed below.

.. list-table::
   :header-rows: 1

   * - Segment
     - Quarter
     - Corner
     - Three quarters
   * - 0 to 2
     - dummy
     - real
     - dummy
   * - 3
     - real
     - real
     - dummy

A straight structure runs both conductors across at 45 degrees over 50 um,
which adds 20.7 um to each path. A real one crosses the two bands at right
angles. A dummy turns each band back at the centre line, so the two tips meet
over the same 100 um2 rotated square and each path gains the same 20.7 um.
In both, the conductor that passes under is cut to TopMetal1 for 16 um
around the crossing, with a 10 um TopVia2 zone at each end. The conductor
that passes under alternates from one structure to the next along the ring.

Because each tap-to-tap run crosses exactly one corner on a real
cross-over, every run has the length of one segment. In the fourth segment
the run is three quarters on one lane and one quarter on the other, which on
parallel straight lanes changes no length.

3 Taps and feeders
------------------

Each cell's a landing joins the inner conductor and its b landing the outer
one, in every cell. Both join at the cell's axis, so that the two taps of a
cell sit at the same place along the ring: a landing 28 um apart would make
the steps alternate by about 2.5 degrees. The a node runs on TopMetal2 to a
bar and a 10 um neck into the inner conductor. The b node runs on TopMetal1
from its coupling capacitor's plate, under the a bar and the inner conductor,
to a TopVia2 array in the outer conductor.

The b feeder's TopMetal1 neck lies 4.9 um over the plane and gave the b tap
about 11 fF more capacitance to ground than the a tap in the first
extraction. A TopMetal1 ballast plate (24 um by 40 um) beside each cell, on
the a node, brings the a tap to the b tap's value; section 7 gives the
result.

With every cell's a on the inner lane, the conductor visits the taps in the
order below, and the follower outputs are named after it.

.. list-table::
   :header-rows: 1

   * - Cell
     - ya
     - yb
   * - 0
     - y0
     - y4
   * - 1
     - y5
     - y1
   * - 2
     - y2
     - y6
   * - 3
     - y7
     - y3

cells/rtwo_core.spice follows the same order (``drawn_taps`` in
lib/pemring/ring.tcl).

4 Direction stubs
-----------------

Each pair's base stub leaves its base port on Metal5, drops below the rails,
runs round the inside of the ring in the channel, and rises beside the
upstream cell to its tap on the opposite conductor. The stub that lands on the
outer conductor passes under the inner one on Metal5. The two stubs of a cell
run 4 um either side of a vss shield, which is tied to the plane every
100 um. No stub crosses a cross-over structure. The stubs are brought to one
length, 351.08 um, by a detour in the channel on the shorter ones.

The stubs land 48 um downstream of the upstream cell's axis, beside the cell,
with the two lanes at 44 um and 52 um. The offset from the collector's
antiphase tap is therefore 459.2 um and 451.2 um, or 41.1 and 40.3 degrees,
where the pre-layout model deck lands the stubs at 45 degrees with a stub of
one segment. The direction margin of the drawn offset is measured by the
direction bench on the extracted core, which is not built; signoff/pending
carries both differences.

5 Supplies, spokes and lines from the centre
---------------------------------------------

The five rails are square loops on TopMetal1 below the cells. Each cell's
access columns drop to their rail and join it through a via stack. The tail
bias mirror (sg13_lv_nmos, 20 um / 0.3 um, two fingers, diode-connected)
sits below cell 0 with its own vss bus and tie, and its gate and drain rise
on Metal4 to the ibias rail.

Each follower output runs from its cell on Metal5 through the rails, then on
Metal3 towards the centre, and ends 62 um from the centre line, so all eight
spokes have the same length. A cell's stubs and shield cross its ya spoke.
Three vss pieces of the same widths cross the yb spoke at the same place, so
that both spokes of a cell carry the same crossings.

Three 1 um Metal3 tracks per segment run from the centre region out across
the channel, the rails and both conductors, 64 um to 70 um downstream of each
cell, and are tied to vss. They hold the places where the lines of
phase_select leave the centre, so that every segment carries the same set of
crossings.

6 Ground plane
--------------

The plane is a set of square Metal1 annuli from 62 um out to 20 um past the
outer conductor, each at most 25 um wide with 2 um gaps, joined by 4 um
radial bridges. The gaps run along the ring, so the return current under
each conductor flows along solid metal, and the plane needs no slit layer.
The plane is cut back 1.5 um round each cell and the bias mirror, and
overlaps each cell's vss bus along its lower edge.

7 Sections and extraction
-------------------------

The conductor is cut into 199 sections of at most 50 um, with a boundary at
every change between TopMetal2, a TopVia2 zone and TopMetal1. Each tap lies in
a 17 um section of its own that holds the whole feeder neck, each landing in
a 9 um section, and each bend of a TopMetal2 band in a 14 um section, so that
every cut crosses the whole band. Each stub is cut into 7 sections from its
cell end, and its last 4 um and via stack stay with the landing's section.
The sectioned copy cuts a 2 um gap at every boundary and labels each piece
with its section's name. A piece on a 45-degree band carries its label on a
2 um square that stands out of the band's edge, because Magic lost labels
that lay inside a 45-degree band.

``pemring extract rtwo`` runs ``signoff extract`` with the own view switched
off, Magic on the sectioned copy, and the split (lib/pemring/extract.tcl).
Every device terminal on the ring is attached by its record in ring.json.
The first extraction names a cell's inner nets after the schematic only where
the match tells the four cells apart; an inner net that it leaves as
net_X_Y or well_X_Y is placed by that point in the cell that ring.json draws
there, and the tails' emitter nets are given the cell of the devices that
join them to such a net. The split writes build/pex/rtwo_core.spice and
build/pex/rtwo_core.sections.csv in 16 s, and signoff's pex check passes on
it.

8 Extracted capacitance
-----------------------

The figures below come from ``pemring layout rtwo`` and ``pemring extract
rtwo`` at commit 71d8392. The line model's C' of a 10 um TopMetal2 line over
Metal1 is 0.0852 fF/um (0.0865 fF/um in the odd mode of the pair).

.. list-table::
   :header-rows: 1

   * - Pieces
     - Count
     - Extracted capacitance
   * - TopMetal2 sections over 20 um, nothing under them
     - 73
     - 0.094 to 0.131 fF/um, mean 0.105 fF/um
   * - TopMetal2 sections over 20 um with a stub passing under
     - 11
     - up to 0.151 fF/um (2.7 fF to the stub)
   * - TopMetal1 under-passes
     - 12
     - 0.27 to 0.32 fF/um
   * - Stubs, Metal5 with the shield
     - 8
     - 0.084 to 0.088 fF/um, against 0.063 fF/um for a lone strip
   * - a taps (feeder, ballast and the cell's node metal)
     - 4
     - 24.0 to 26.1 fF
   * - b taps
     - 4
     - 25.3 to 26.0 fF

The plain conductor reads 10 % to 54 % over the line model's C'. The model
leaves out the fringe to the plane's slot edges and to the tracks and stubs
that pass under the conductors, which Magic counts. The capacitance of the
conductor between a tap and the next, with half of each tap section, is
86.6 fF to 94.7 fF. The runs y0 to y3 pass under two of their segment's
three cross-overs and the runs y4 to y7 under one, and a run with two reads
about 7.5 fF more; with about 290 fF on each node, that is near 0.3 degree on
each step, either way of 45 degrees. The largest difference between two
TopMetal2 sections of the same length is 1.9 fF (0.094 against 0.151 fF/um
over 33.8 um), where a stub passes under one of them.

The whole ring net of the first extraction, with the stubs, the feeders and
the cells' node metal, holds 988 fF; the ring's pieces alone hold 726 fF, or
0.180 fF/um along the conductor.

Checks run on this layout: ``signoff run signoff/rtwo.toml --only
drc,lvs,pex`` passed for rtwo_cell and rtwo_core (KLayout deck 77 s, LVS
5 s, pex on the own extraction 4 s).

9 Tap bench on the extracted core
---------------------------------

``pemring core tap`` is a signoff command bench of rtwo_core
(lib/pemring/core.tcl). It reads signoff's netlist of the own extraction,
puts after each section resistor the section's inductance from
build/pex/rtwo_core.sections.csv and a branch of R and L in parallel, fitted
so that the section's resistance is its extracted DC value plus the line
model's rise at f0 and at 3 f0 (conductor skin effect and the Metal1 plane's
return, case F4 of the review). The stub sections, whose 2 um Metal5 is
thinner than its skin depth, take the line model's rise at f0 as a resistor.
Between facing sections of the two conductors (half the ring apart along the
conductor) it adds the line model's mutual capacitance, 0.90 fF/mm, which
neither extraction holds. The follower outputs carry the stated bank load of
the follower bench with y0 selected. ngspice runs with the KLU solver. The
ring is kicked forward at mid-tune (vtune 0.6 V). A corner run takes the
MOS devices as the own extraction collapses them (one instance with m for
each drawn device), settles for 4 ns and measures the last 2 ns at 1 ps. A
mismatch sample writes each instance as its fingers again, because the kit
draws the width and length offsets once per instance, and settles for
1.5 ns and measures 1 ns at 1.25 ps; doc/ci_budget.rst gives the check of
both. The phase of each tap comes from its rising crossings of its own
level, which is the mean over whole periods between its first and last
crossing in the window.

The figures below come from ``signoff run signoff/rtwo.toml`` at commit
7712f90, on an 8-core machine with eight runs at a time.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - ff
     - ss
     - Row
   * - f_mid_ghz
     - 14.35
     - 14.67
     - 14.02
     - 15 to 20, unmet
   * - phase_error_deg (zero crossings)
     - 0.51
     - 0.62
     - 0.38
     - at most 5
   * - phase_error_fundamental_deg
     - 0.55
     - 0.58
     - 0.51
     -
   * - spread_db
     - 0.108
     - 0.108
     - 0.106
     - at most 1
   * - spur_dbc
     - -49.1
     - -48.8
     - -63.3
     -
   * - vce_peak_v
     - 1.000
     - 1.021
     - 0.944
     - at most 1.5
   * - core_ma
     - 11.75
     - 12.35
     - 11.30
     - at most 15
   * - lv_peak_v
     - 0.991
     - 0.986
     - 0.987
     - at most 1.32 (project row)
   * - direction
     - 1
     - 1
     - 1
     -

Over the 20 mismatch samples at typ the phase error from zero crossings lies
between 1.42 and 4.14 degrees, the spread reaches 0.72 dB and the frequency
lies between 14.28 and 14.43 GHz. The systematic check (the clean core at typ,
every step within 1 degree of 45) reads 0.51 degree, with steps of 44.66 to
45.51 degrees.

The first run of this bench (commit f875135) took each tap's level as the
mean over the whole window. The window holds about 29.3 periods, and the
part period moved each tap's level, and so its crossings, by a different
amount. On the ff run the steps then changed by up to 0.4 degree when the
window was moved by 1 ns, and the phase error at typ, ff and ss read 0.68,
0.68 and 0.40 degrees. With the level over whole periods the steps of the
same run agree within 0.03 degree for any window from 1 ns on. The
frequency, spread, peak VCE, core current and thin-oxide voltage are those
of the first run to the printed digits, because the collapse of the fingers
is exact without mismatch. The mismatch samples draw other offsets than the
first run's, because the fingers are written in another order, and read
1.42 to 4.14 degrees against 1.17 to 3.69.

The frequency misses the 15 GHz row at every corner. The extracted loads
that the model deck leaves out (the cells' wiring, the feeders and the ballast
at about 25 fF a tap, the conductor's 0.105 fF/um against the model's 0.085,
the under-passes) put it 14 % under the model deck's 16.77 GHz at typ. The
segment length has not been set again from the extracted loads; signoff/pending
holds the row with these figures.

A corner run took 33 s to 43 s of ngspice analysis (5.4 s to 7.1 s per
simulated ns) and a mismatch sample 37 s to 44 s (14.6 s to 17.7 s per
simulated ns), eight runs at a time. The rows f_mid, phase_error,
amplitude_spread, vce_peak, core_current and lv_peak run once at each
corner, phase_error_mc 20 times at typ, and the systematic row shares the
typ run.

The double_emitter fault is described with the present core in section 11.

10 Tune bench on the extracted core
-----------------------------------

``pemring core tune`` runs the tap bench's kicked ring at vtune_min and
vtune_max, one run each, and prints range_pct (the span over the centre),
f_min_ghz, f_max_ghz and kvco_ghz_per_v. The figures below come from runs of
the command by hand at commit 1e5a84d on signoff's netlists and headers of
each corner from the run of section 9, with the model deck's tune bench at
typ beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 0.2 V
     - f at 0.6 V
     - f at 1.0 V
     - range_pct
     - kvco_ghz_per_v
   * - typ, model deck
     - 15.13 GHz
     - 16.77 GHz
     - 16.96 GHz
     - 11.43
     - 2.29
   * - typ
     - 13.62 GHz
     - 14.35 GHz
     - 14.43 GHz
     - 5.78
     - 1.01
   * - ff
     - 13.91 GHz
     - 14.67 GHz
     - 14.76 GHz
     - 5.98
     - 1.07
   * - ss
     - 13.34 GHz
     - 14.02 GHz
     - 14.10 GHz
     - 5.55
     - 0.95

The tuning range misses the 8 % row at every corner. Most of the tuning lies
between 0.2 V and 0.6 V in both decks. On the extracted core the span below
0.6 V is 5.1 % of f against 9.8 % on the model deck, so the varactor swings
the node capacitance by about 10 % against 20 %. The 36 % more capacitance
on each node explains a fall to about 14 %; the rest comes from the varactor
gate's own wiring (23 fF to vss, vtune and the ring in the first
extraction, mostly the Metal5 frame round the cell), which does not tune.
Both the frequency and the tuning range therefore ask for less fixed
capacitance on the node and on the varactor gate, which the cell and the
floor plan must be redrawn for; signoff/pending holds both rows with these
figures.

Two runs by hand on copies of the typ tune deck of commit 1e5a84d split the
shortfall further. With every ring section's inductance scaled to the line
model's odd-mode value (0.347 nH/mm instead of the single line's 0.362), the
frequency at 0.6 V rose from 14.35 GHz to 14.61 GHz, because the bench adds
no mutual inductance between the conductors. With the 84 wiring capacitors of
the eight varactor gates taken out, the ring ran at 13.80, 14.59 and
14.68 GHz at 0.2 V, 0.6 V and 1.0 V, 6.18 % of tuning against 5.78 %. From
the odd-mode run, each node holds about 419 fF against 318 fF on the model
deck; the ring's pieces, the stubs and the gate wiring account for about half
of the 101 fF, and the rest is not yet placed.

11 The core sized again
-----------------------

doc/rtwo_sizing.rst sizes the core on the cell in its post-layout form with
the loads of the last extraction. The layout below is the one that wrote the
committed designs/rtwo_loads.json (pass 8 of section 8 of that document),
drawn from a segment of 494.354 um with varactors of 7 fingers of 10 um at
0.25 um. The floor plan is that of section 1, shrunk with the segment. Its
figures are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Centre line half side
     - 226.465 um
   * - Gain cell origin
     - 126.465 um from the centre
   * - Conductor length
     - 3954.81 um
   * - Stub length
     - 342.18 um
   * - Cell area
     - 305732 um2 (signoff's figure rtwo_core.area_um2)

Each side of the gain cell's pair is two npn13G2 of Nx = 1 in parallel, side
by side on one base strip, emitter bar and collector rail, because the kit
draws the npn13G2's area spread (10 % at one sigma) once per instance
whatever its Nx. The base resistor sits beside the tail, so that its stub
runs down between the vbias and vccbuf access columns, and the generator
refuses a cell whose base stub would come within 1.5 um of either.
``tclsh tests/cases/core/mismatch_study.tcl classes`` runs the tap bench at
typ with the mismatch of one class of device at a time (HBT, MOS, resistors,
MIM capacitors), and ``hbt`` with the HBT mismatch on the pairs or on the
followers alone.

Three changes of the generator came with the shorter segment. The b stub's
detour to equal length sits 70 um along the channel from the cell's axis, and
under 487.4 um of segment the channel's corner reaches it, so the generator
refuses such a segment (case K2 of doc/design_review.rst). The ground plane's
listed bands ended at 192 um while the band under the inner conductor started
at 191.6 um, and the two merged into a plate wider than the kit's slit rule
allows; a band that the listed ones pass already is now left out (case K3).
At the segment of pass 9 the cells' lower edge lies 0.46 um over the end of
the listed band at 126 um, under Metal1's 0.6 um space to wide metal (M1.f);
a band that ends less than 0.7 um under that edge now ends 0.7 um under it.

The extracted capacitance of the pieces is given below, from
``pemring extract rtwo`` on that layout (the sections table
build/pex/rtwo_core.sections.csv, ground and other pieces summed).

.. list-table::
   :header-rows: 1

   * - Pieces
     - Count
     - Extracted capacitance
   * - TopMetal2 sections over 20 um, nothing under them
     - 50
     - 0.097 to 0.126 fF/um, mean 0.105 fF/um
   * - TopMetal2 sections over 20 um with capacitance to another piece
     - 22
     - 0.093 to 0.148 fF/um, mean 0.115 fF/um
   * - TopMetal1 under-passes
     - 12
     - 0.27 to 0.32 fF/um
   * - Stubs, Metal5 with the shield
     - 56
     - 0.079 to 0.098 fF/um, mean 0.084 fF/um
   * - a taps (feeder, ballast and the cell's node metal)
     - 4
     - 25.4 to 27.2 fF
   * - b taps
     - 4
     - 26.5 to 27.2 fF

The ring's pieces hold 726.8 fF (0.184 fF/um along the conductor) and the
whole ring net of the first extraction 984.1 fF. ``signoff run
signoff/rtwo.toml --only spec`` on this extraction (8 cores, 337 s) met every
row of the tap and tune benches, with the worst figures below. drc and lvs
passed for rtwo_cell and rtwo_core in ``--only drc,lvs`` on the layout of the
committed design point (pass 9, 494.337 um), with the plane's band mended.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
   * - f_mid
     - 16.52 GHz (16.99 GHz at typ, 17.37 GHz at ff)
     - ss
     - 15 to 20 GHz
   * - tuning_range
     - 11.21 % (11.84 % at typ, 12.38 % at ff)
     - ss
     - at least 8 %
   * - phase_error
     - 0.67 degrees
     - ff
     - at most 5 degrees
   * - phase_error_mc
     - 2.80 degrees
     - typ sample 10
     - at most 5 degrees
   * - phase_error_mc_tail (project row)
     - 3.29 degrees; mean 1.88, standard deviation 0.63
     - typ sample 30 of 60
     - at most 5 degrees
   * - amplitude_spread
     - 0.143 dB
     - ff
     - at most 1 dB
   * - vce_peak
     - 1.031 V
     - ff
     - at most 1.5 V
   * - core_current
     - 12.30 mA
     - ff
     - at most 15 mA
   * - systematic_phase
     - 0.65 degrees
     - typ
     - at most 1 degree
   * - lv_peak
     - 0.988 V
     - typ
     - at most 1.32 V

.ci/run at commit 39aa65c, on the layout of the committed design point,
read the same corner figures to the printed digits. Its 60 samples reached
2.96 degrees at worst (sample 15, which phase_error_mc shares), with a mean
of 1.89 and a standard deviation of 0.56 degrees.

The tap and tune benches also couple facing sections of the two conductors
by the line model's mutual inductance (0.0138 nH/mm), in the overlap's share
of each section's inductance. On the first layout this raised f at typ from
14.35 GHz to 14.68 GHz. The systematic check reads 0.65 degrees against
0.51 degrees on the first layout. Its steps are 44.35 to 45.38 degrees at
typ, the same pattern at every corner, and the tap wiring spreads from
33.6 fF to 35.7 fF over the eight taps, which is the likeliest source; it
was not traced further.

The double_emitter fault doubles the emitter area of the pair side on the a
tap of cell 0 in the own extraction (tests/faults/double_emitter.patch, both
unit transistors written with nx=2). signoff compares the extracted netlist
with the schematic before it simulates and refuses the run, so neither fault
entry reaches its row; both stand as listed misses. A run by hand of the tap
bench's code (::pemring::core::tap) at typ, with the kit's typ sections, on
the extraction of this layout with the patch applied gives the figures in
the table below; the clean column is the signoff run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean core, typ
     - Doubled emitter, typ
     - Row
   * - phase_error_deg
     - 0.65
     - 6.23
     - at most 5; systematic at most 1
   * - phase_error_fundamental_deg
     - 0.67
     - 6.97
     -
   * - spread_db
     - 0.140
     - 1.342
     - at most 1
   * - f_mid_ghz
     - 16.99
     - 16.84
     -

The faulty core would fail phase_error, the systematic row and
amplitude_spread, so the fault is visible to the rows that R8 and E1 of the
review expect; only the place where it is planted keeps signoff from
running them.
