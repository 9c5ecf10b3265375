==============================
pemring design review findings
==============================

1 Findings of the first review
==============================

The first review of the plan found nine cases, R1 to R9. The table below gives
each failing case in brief, its severity, the fix taken into the design, and the
test or run that covers it. Where the covering part is not built yet, the
signoff/pending row that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase-select switches on the taps see the ring DC level, never turn on,
       and overstress thin oxide when off.
     - high
     - An identical emitter follower on every tap (follower_a and follower_b in
       rtwo_cell), so the switch channels sit one VBE lower.
     - The tap bench on the extracted core loads the followers with the stated
       bank path, y0 selected (pemring:follower:bank_load until the
       phase-select bank exists), and holds lv_peak_v to 1.32 V at every
       corner by the project row lv_peak (0.99 V at typ, doc/rtwo_core_layout.rst
       section 9).
   * - R2
     - Inner and outer conductors of unequal length give 6.1 degrees of phase
       error with one cross-over.
     - high
     - Five real cross-overs: every corner of the square ring is a real
       cross-over drawn as two mirror-image L shapes, and the fourth segment's
       quarter structure is real (doc/rtwo_core_layout.rst, section 2, and
       case L1 below).
     - ``pemring check ring`` (tests/ring_check.test ring-1 and ring-2) reads
       the ring back from the GDS: 4025.44 um against 4025.64 um, five real
       cross-overs, taps 503.10 um to 503.26 um apart. The phase rows on the
       extracted core wait for the tap bench (rtwo:spec:phase_error).
   * - R3
     - An even cross-over count latches the ring, and a spread read from noise
       passes.
     - high
     - A ring without a travelling wave is a measured result with f_mid_ghz = 0,
       phase_error_deg = 180 and spread_db = 99.
     - The tap measurement returns these figures for a ring without a wave
       (tests/rtwo.test ring-latched), and a tap with fewer than ten rising
       crossings reads as no wave (tests/core.test measure-crossings); the tap
       bench on the extracted core prints them through signoff. The
       second_crossover fault entries are not built yet
       (pemring:fault:second_crossover:amplitude_spread,
       pemring:fault:second_crossover:f_mid).
   * - R4
     - A folded-cascode output stage cannot reach 1.0 V at ss with enough gain.
     - high
     - Both buffer topologies end in a common-source output stage: an nMOS
       common source with a pMOS current-source load, Miller capacitor and
       nulling resistor (designs/tune_buffer_twostage.json and
       designs/tune_buffer_foldedcascode.json, doc/tune_buffer_sizing.rst).
     - pemring size amp predicts the output range at typ, ff and ss from the
       gm/ID tables: 0.137 V to at least 1.089 V (twostage) and 0.142 V to at
       least 1.055 V (foldedcascode) at the worst corner. tests/amp.test holds
       the structure (size-structure-twostage, size-structure-foldedcascode),
       the predicted range against the limits (size-limits-twostage,
       size-limits-foldedcascode) and against a slow input ramp of the sized
       cell at typ (compare-figures-twostage, compare-figures-foldedcascode).
       The swing bench of signoff/tune_buffer.toml holds the schematic of
       both topologies to out_low and out_high at typ, ff and ss. The worst
       range is 0.135 V to 1.121 V (twostage) and 0.150 V to 1.114 V
       (foldedcascode), from ``make signoff-buffer``. The layout rows stay in
       signoff/pending (tune_buffer:spec:out_low, tune_buffer:spec:out_high).
   * - R5
     - Long transients for pushing and phase noise overrun the CI time.
     - high
     - Quasi-static pushing, jitter-based phase noise, short benches, and a budget
       in simulated ns.
     - .ci/run prints the time of each step and tests/all.tcl prints the wall
       time of every step and each tap run's seconds per simulated ns on the
       extracted core (5.0 s to 6.6 s for a corner run and 11.1 s to 16.4 s
       for a mismatch sample at commit 7712f90); doc/ci_budget.rst holds the
       measured times.
   * - R6
     - 30 to 100 fF of effective varactor per node gives 3.8 % to 9.6 % tuning at
       ss.
     - medium
     - The start point couples sg13_lv_nmos varactors of 160 um by 0.13 um
       through 25 um by 25 um cap_cmim. The probe
       tests/cases/varactor_probe.spice at ss and 17.5 GHz gave 191 fF,
       131 fF and 121 fF of effective capacitance, with a Q of 59 to 71, at
       vtune of 0.2 V, 0.6 V and 1.0 V.
     - pemring size rtwo sizes the varactor: the smallest of a ladder of
       lengths and finger counts that reaches 11.5 % at ss in the prediction
       on the cell in its post-layout form with the loads of the extraction,
       7 fingers of 10 um at 0.25 um (doc/rtwo_sizing.rst, section 5).
       tests/rtwo.test holds the prediction (size-prediction) and the
       prediction within 25 % of the model deck's tune bench at ss
       (prelayout-tuning-prediction); the model deck is no longer a gate
       (case H3). On the extracted core the tuning_range row reads 11.93 %,
       12.47 % and 11.28 % at typ, ff and ss (.ci/run at commit 37c84b0).
       The first core, sized on the schematic form, read 5.55 % at ss
       (doc/rtwo_core_layout.rst section 10).
   * - R7
     - The headroom stack at ss and ff was wrong, and a varactor gate at 1.15 V
       exceeds 1.32 V with the swing.
     - medium
     - The tail (sg13_lv_nmos, 200 um by 0.3 um, 20 fingers) has a PSP
       saturation voltage of 0.239 V at ss and 125 C for 3 mA at 0.25 V drain
       voltage, from the probe tests/cases/tail_probe.spice. The varactor
       gates are biased from vref, at most 1.0 V.
     - pemring size rtwo prints the stack per corner from ngspice operating
       points and refuses a VCC that leaves the tails out of saturation at ss
       (tests/rtwo.test size-vcc-past at 1.35 V, size-vcc-inside at 1.38 V).
       pemring bench op holds every tail's VDS over its saturation voltage and
       lv_peak_v at or below 1.32 V on the running model deck at typ, ff and ss
       (prelayout-tail-*, prelayout-lv-*). Start-up and the extracted core
       stand in pemring:lv_peak:startup.
   * - R8
     - A doubled emitter area moves a phase step by about 0.7 degrees, under the
       5 degree row.
     - medium
     - Two fault entries, one on spec:phase_error and one on the systematic
       row at typ (systematic_phase, at most 1 degree on the clean core).
     - The tap bench by hand on the faulty extraction gives 6.23 degrees and
       1.34 dB at typ against 0.65 degree and 0.140 dB clean
       (doc/rtwo_core_layout.rst section 11). Both entries stand as listed
       misses (rtwo:faults:double_emitter_phase_error and _systematic),
       because signoff refuses an extraction that differs from the schematic
       before it runs the row.
   * - R9
     - Inductance recovered from resistance is 2 % to 7 % long at each
       cross-over.
     - medium
     - The own extraction writes a side table with layer, length and inductance
       of each section, the inductance from the line model of the section's
       layer (TopVia2 pieces at the TopMetal2 value).
     - tests/extract.test extract-underpass-1 and extract-underpass-2, on a
       drawn TopMetal1 under-pass between two TopVia2 stacks, against a hand
       sum. On the first drawn core, ``pemring extract rtwo`` wrote 1.439 nH
       for the ring from the table. The tap and tune benches put each
       section's inductance from the table in series with its resistor
       (tests/core.test), and the f_mid row is met on the extracted core.

2 Cases of the second review
============================

A second reading of the plan gave four more cases, C1 to C4. Each was checked
against the design as it stands, and the result is given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Result and rule
     - Covered by
   * - C1
     - The own extraction spreads the ring capacitance by length, so a local
       80 fF load beside one segment (a 5 degree phase miss) disappears.
     - high
     - pemring extract rtwo takes each section's capacitance to every net from
       a Magic run on the layout cut into labelled pieces, scales it to the
       whole-ring value of the first extraction, and fails when the written
       total differs from it by more than 0.1 %.
     - tests/extract.test extract-plate-1: a Metal5 plate under one section of
       a drawn line loads that section by 1 to 2 times the parallel-plate
       value and its neighbours by less than 1 % of it. On the drawn core the
       sections differ by up to 1.9 fF where a stub passes under one
       (doc/rtwo_core_layout.rst, section 8).
   * - C2
     - Nothing fixes the direction of rotation, so a select code can give the
       opposite phase after a restart.
     - high
     - Fixed in rtwo_cell and the model deck: each pair's base is reached
       through 400 ohm at the cell and a Metal5 stub landed one tap step
       upstream on the opposite conductor (doc/direction_study.rst).
     - pemring bench direction and pemring bench startup on the model deck
       (tests/rtwo.test prelayout-direction and prelayout-startup-ff); the
       project rows direction_margin and startup_direction of
       signoff/rtwo.toml wait for the extracted core.
   * - C3
     - The tap followers run out of headroom at the trough of the tap swing, and
       no bench measures the selected output.
     - high
     - Fixed in rtwo_cell. Each follower base is coupled to its tap through a
       4 um by 4 um cap_cmim, with a 4.5 um by 4.5 um cap_cmim to vss and a
       0.5 um by 3 um rppd from vccbuf. An AC run of the typ follower bench deck
       at 17.5 GHz gives a base swing of 0.357 of the tap swing. The follower
       is an npn13G2 with Nx = 4 and its sink is mirrored
       from a reference fed from vccbuf (D4). The first cell, with the follower
       wired straight to its tap, is kept as tests/cases/follower_headroom.spice
       (VBE down to 0.505 V at ss, output 0.192 V to 0.565 V) and as
       tests/cases/rtwo_cell_direct.json, on which the follower bench measures
       a least collector current below zero at every corner.
     - The follower bench (pemring bench follower, held by tests/follower.test)
       at typ, ff and ss. The phase and amplitude at out for all eight codes
       wait for the phase-select bank (pemring:review:follower_headroom:out_codes).
   * - C4
     - Buffer PSRR and phase margin have no stated output level and can pass at
       0.6 V only.
     - medium
     - pemring size amp predicts the phase margin and PSRR with the output at
       vtune_min, 0.6 V and vtune_max at typ, ff and ss, and sizes on the
       worst. PSRR binds at ss and 1.0 V (47.3 dB twostage, 42.2 dB
       foldedcascode), the phase margin at ff and 1.0 V (66.6 degrees
       twostage, 66.3 degrees foldedcascode). The loop and psrr benches run
       at the three levels at every corner and print the worst with its
       level.
     - tests/amp.test holds the predictions at all nine points against the
       limits (size-limits-twostage, size-limits-foldedcascode) and against
       an AC run of the sized cell at typ at the three levels
       (compare-figures-twostage, compare-figures-foldedcascode). The loop
       and psrr benches of signoff/tune_buffer.toml cover it for both
       topologies on the schematic. The worst phase margin lies at ff and
       1.0 V (62.77 and 63.10 degrees), and the worst PSRR at ss and 1.0 V
       (48.99 and 43.61 dB), from ``make signoff-buffer``. tests/loop.test
       holds the choice of the worst level (worst-orders).

3 Case D4 of the third review
=============================

The third reading of the plan gave cases D1 to D4. D4 concerns the gain cell
and is kept here. D1 to D3 are kept in section 5 with the direction and
start-up benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Result and rule
     - Covered by
   * - D4
     - The follower sink leaves saturation at the trough at ss, because a sink
       at the tail's current density needs 0.239 V there.
     - medium
     - A sink that shares vbias with the tail runs at the tail's gate voltage,
       so a wider sink draws more current at the same saturation voltage. Each
       sink (80 um by 0.13 um, 8 fingers) is therefore mirrored from one finger
       of its own (sink_reference, 10 um by 0.13 um) fed from vccbuf through a
       0.5 um by 4.5 um rppd. The follower's Nx = 4 and its base bias put the
       output at 0.357 V, 0.367 V and 0.372 V at typ, ff and ss (operating
       points of the bench decks). The figures below are from pemring bench
       follower on designs/rtwo_cell.json in ngspice 45 (0.36 V tap swing about
       1.20 V, 1.31 V and 1.09 V, ya on a selected switch path into 125 fF, yb
       on an unselected one). The sink's saturation voltage at the operating
       point is 0.193 V, 0.192 V and 0.204 V, so the plan's 0.15 V at ss is not
       met. PSP gives no less than about 0.145 V at 125 C at any current
       density, and three attempts at ss gave 0.230 V (tail density, the first
       cell), 0.204 V (own reference at 18 uA/um, the present cell) and 0.161 V
       (400 um at 3.7 uA/um, where the sink's drain capacitance cut the least
       collector current to 0.06 to 0.12 of its mean). The miss is listed as
       pemring:follower:sink_vdsat_ss.
     - The follower bench holds, at every corner: the sink's VDS above its
       saturation voltage over the cycle (least margin 72 mV, 79 mV and 79 mV
       at typ, ff and ss), the least collector current at least 0.2 of its mean
       (0.257, 0.258 and 0.309), and the output between 0.15 V and 0.55 V
       (0.248 V to 0.484 V over all corners).

4 Findings of the pre-layout model deck
=======================================

The model deck that pemring size rtwo writes gave one finding of its own. It is
given below with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Result and rule
     - Covered by
   * - P1
     - The symmetric ring at typ carries a 47 GHz oscillation beside the wanted
       one, at -10.7 dBc on the taps (pemring bench tap on the model deck). It
       moves the zero crossings, so the phase error from crossings reads
       11.6 degrees while the fundamental's steps stay within 0.063 degrees.
     - high
     - It is the third mode of the plan's section 1.2.1. The cell without the
       direction circuit still had -18.7 mS of negative conductance at 46 GHz
       against -21.1 mS at f0 (an AC sweep of the size probe deck). With the
       base offset of the direction circuit the mode no longer lives: the tap
       bench at typ shows the strongest non-harmonic line at -48.5 dBc and the
       phase errors from crossings and from the fundamental at 0.35 and
       0.04 degrees. The tap bench prints spur_dbc, the crossing frequency and
       both phase errors, and the tune bench the strongest line at each tuning.
     - pemring bench tap and tune (tests/rtwo.test prelayout-steps); the
       extracted core stands in rtwo:spec:phase_error.

5 Direction of rotation and start-up
====================================

The direction circuit and the direction and start-up benches answer the cases
below, from the reviews of the plan. Each row names the run that covers it.
The figures are from doc/direction_study.rst, on the pre-layout model deck.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Result and rule
     - Covered by
   * - D1
     - A noise-started direction row passes a ring that starts backwards
       half the time.
     - high
     - The figure is the margin m from a pure forward and a pure reverse
       launch. The symmetric ring gives m = 0 and its noise starts end in both
       directions; the chosen circuit gives m of 8.1 to 25.0 at three corners.
     - pemring bench direction (tests/rtwo.test prelayout-direction at typ,
       tests/direction.test for the measurement); project row
       direction_margin, pending on the extracted core.
   * - D2
     - A start-up with VCC ramped alone kicks the varactor gate over 1.32 V.
     - high
     - Kept as a case: pemring bench startup -ramp vcc. Every bench ramps all
       supplies and references together.
     - pemring bench startup; the VCC-alone run is recorded in
       doc/direction_study.rst.
   * - D3
     - The CI budget left out the fault rebuilds.
     - medium
     - The budget counts each fault entry with its rebuild (layouts and
       extraction, 36 s on 2 cores) and the runs of its row. The core faults
       come with the extracted core.
     - doc/ci_budget.rst section 3; pemring:fault:second_crossover:amplitude_spread
       and pemring:fault:second_crossover:f_mid.
   * - E6
     - The offset wire decides where the base resistor goes.
     - high
     - The resistor is at the cell and the wire is a stub of the ring, drawn
       as a ladder from the line model of 2 um Metal5.
     - pemring bench direction on the model deck; on the drawn core
       ``pemring check ring`` holds every landing to its place (section 8,
       F2), and the direction bench on the extracted core is not built
       (pemring:layout:stub_offset).
   * - F2
     - The direction circuit had no place in the cell, LVS or extraction.
     - high
     - rtwo_cell has the ports base_a and base_b and its layout passes drc,
       lvs and pex in signoff; the core layout records every landing in
       ring.json (section 8).
     - signoff run signoff/rtwo.toml (drc, lvs, pex) and ``pemring check
       ring`` (section 8, F2).
   * - F3
     - Start-up overstresses the varactor gate at ff.
     - high
     - The gate's bias resistor gives a time constant near 0.9 ns and vref is
       0.85 V. A shorter time constant alone was not enough, because the ring
       DC overshoots towards VCC while the tail mirror charges (section 4 of
       doc/direction_study.rst). lv_peak_v through start-up is 1.293 V at ff
       and vtune_max.
     - pemring bench startup at typ, ff and ss (tests/rtwo.test
       prelayout-startup-ff); pemring:lv_peak:extracted.
   * - G1
     - The frequency prediction left out the stubs.
     - high
     - Cn counts the stub from the line model of its layer, the base load and
       the cross-over plates; the prediction lies 4.2 % over the model deck at
       typ.
     - pemring compare (tests/rtwo.test prelayout-frequency and
       prelayout-compare).

6 Case E4 of the buffer study
=============================

The buffer study gave case E4, on the supply rejection of the tuning buffer.
Its fix and the runs that cover it are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E4
     - The buffer's PSRR at 1 MHz is set by the output stage's reference and
       its headroom, and a pMOS common source from vbuf gave 23 dB to 28 dB.
     - high
     - Both topologies end in an nMOS common source with the Miller capacitor
       and mirror referred to vss, and the folded cascode's top sources feed
       both sides of the fold alike (doc/tune_buffer_sizing.rst).
     - The psrr bench of signoff/tune_buffer.toml at vtune_min, 0.6 V and
       vtune_max at typ, ff and ss, on the schematic of both topologies. The
       worst is 48.99 dB (twostage) and 43.61 dB (foldedcascode), both at ss
       and 1.0 V, from ``make signoff-buffer``. The layout row stays in
       signoff/pending (tune_buffer:spec:psrr).

7 Cases of the own extraction
=============================

The review of the direction stubs gave two cases on the own extraction. Its
rule for each and the tests that cover it are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Result and rule
     - Covered by
   * - G2
     - Attaching terminals to the nearest node puts a pair's collector on its
       own base stub and diode-connects the pair, and LVS passes.
     - high
     - Every device terminal on the ring is attached at the node of its record
       in ring.json, identified by the cell's inner net on its other side; the
       feeds, alike in every cell, are laid on the tap records in order. A
       device without a record stops the extraction.
     - tests/extract.test extract-g2-1 (a tap capacitor 2.9 um from a stub's
       cell end stays on its tap), extract-terminal-1 and -2, extract-bad-4
       and -5.
   * - G3
     - The coupling between a cell's two stubs reaches no netlist.
     - medium
     - Capacitance between cut pieces that are not neighbours is kept
       unscaled between their end nodes, and only the capacitance across a
       cut is dropped.
     - tests/extract.test extract-format-4, on a signoff-format core whose
       two stubs couple by 0.8 fF. The drawn core runs a vss shield between
       each cell's stubs, and its extraction keeps 47 fF between pieces that
       are not neighbours.

8 Cases of the core layout
==========================

The review cases on the core layout (F1, F2, G4) and the cases found while
the core was drawn and extracted (L1 to L4) are given below with the test or
run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Result and rule
     - Covered by
   * - F1
     - A dummy that passes under nothing leaves the fourth segment one
       cross-over load heavier, and a landing fell on a structure.
     - high
     - Every segment holds the same three structures at the same places. A
       dummy turns both bands back at the centre line, so its overlap (100
       um2) and added path (20.7 um) equal a real one's. No landing lies on a
       structure.
     - ``pemring check ring``: structure places agree across the four
       segments to 0.000 um, and the nearest landing is 73.8 um from a
       crossing (tests/ring_check.test ring-2, ring-6, ring-7).
   * - F2
     - The direction circuit had no place in the cell, LVS or extraction.
     - high
     - Each stub runs from its cell's base port to the upstream cell's tap on
       the opposite conductor, its landing is recorded in ring.json, and the
       own extraction splits it into sections with the base resistor at its
       cell end.
     - ``pemring check ring`` holds every landing to 44 um or 52 um past the
       upstream tap, on the conductor that the phase order asks for, within 1
       um; a landing moved by one section fails (tests/ring_check.test
       ring-3). The direction margin of the drawn offset waits for the
       direction bench (pemring:layout:stub_offset).
   * - G4
     - The lines from the centre crossed one segment only.
     - medium
     - Three 1 um Metal3 tracks per segment, 64 um to 70 um past each cell,
       tied to vss, cross the channel, the rails and both conductors at the
       same place in every segment; a cell's yb spoke carries vss pieces where
       its stubs cross the ya spoke.
     - Drawn by klayout/rtwo_core.py and covered by signoff's drc and lvs of
       rtwo_core; the use of the tracks by phase_select waits for rtwo
       (pemring:cell:rtwo).
   * - L1
     - The plan's scheme puts the fourth segment's two real cross-overs at its
       quarter points with a dummy at the corner; on a square ring with the
       cells at the middle of the sides one run then takes the whole corner on
       the outer lane and the other on the inner, 100 um apart, about 9
       degrees.
     - high
     - Every corner is real and the fourth segment's quarter structure is
       real, which keeps five and equal runs.
     - tests/layout.test core-2 (every tap one segment after the last along
       the drawn conductor) and ``pemring check ring`` (taps 503.10 um to
       503.26 um apart).
   * - L2
     - Taps of one cell 28 um apart along the ring (the cell's landings) make
       the steps alternate by about 2.5 degrees.
     - high
     - Both feeders join their conductors at the cell's axis.
     - ``pemring check ring`` finds every tap at its cell's axis (tap to tap
       503.10 um to 503.26 um).
   * - L3
     - The b feeder's TopMetal1 neck gave the b tap about 11 fF more than the
       a tap in the extraction, which alternates the steps.
     - high
     - A TopMetal1 ballast plate on each a feeder; the taps extract at 24.0 fF
       to 26.1 fF (a) and 25.3 fF to 26.0 fF (b).
     - ``pemring extract rtwo`` at commit 71d8392 (doc/rtwo_core_layout.rst,
       section 8). The systematic phase check on the extracted core waits for
       the tap bench.
   * - L4
     - Under-passes assigned by structure number gave one run all three of
       its segment's under-passes and another none, about 7.5 fF apart.
     - medium
     - The under-pass alternates between the two runs of each segment, so
       every run passes under one or two; runs y0 to y3 read about 7.5 fF more
       than y4 to y7, near 0.3 degree either way of 45 on each step.
     - ``pemring check ring`` prints the under-passes per run (2 2 2 2 1 1 1
       1); the phase rows wait for the tap bench.

9 Findings of the tap bench on the extracted core
=================================================

The cases of the pre-layout study and of the later reviews that the tap
bench on the extracted core covers are given below with the run that covers
each. The figures come from ``signoff run signoff/rtwo.toml`` at commit
7712f90 (doc/rtwo_core_layout.rst section 9).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Result and rule
     - Covered by
   * - E1
     - The ring is ten times more sensitive to cell imbalance than R8 and C1
       assumed.
     - high
     - The systematic row holds the clean core to 1 degree at typ, and the
       double emitter moves the steps by up to 6.7 degrees.
     - The rows systematic_phase (0.51 degree) and phase_error_mc (1.42 to
       4.14 degrees over 20 samples) in signoff; the fault run by hand.
   * - E2
     - A third mode lives at ff when the line loss is taken at DC.
     - high
     - Every ring section carries the skin branch fitted at f0 and 3 f0, and
       the bench prints the strongest line that is not a harmonic.
     - tests/core.test skin-ac (the branch against the line model within 5 %
       by an AC run); spur_dbc of -48.8 dBc at ff, -49.1 dBc at typ and
       -63.3 dBc at ss on the extracted core, with 0.62 degree at ff.
   * - F4
     - The ground return was missing from the line loss.
     - medium
     - The fitted resistance adds the line model's rise, which holds the
       plane's return over 2 pi h + w.
     - tests/core.test plane-hand (the return term within 2 % of 0.11 ohm/sq
       over 71.1 um) and skin-ac.

10 Case H2 of the review of the post-layout sizing
==================================================

The case below is kept with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H2
     - The CI budget undercounted start-up and odd runs.
     - medium
     - The budget counts six start-up runs and every bench in whole rounds of
       two runs, the systematic check shares the typ tap run, and 10 % of the
       hour is held free. The extraction collapses the MOS fingers and the
       benches run with KLU; the mismatch samples run finger by finger at a
       shorter timing checked against the corner timing.
     - doc/ci_budget.rst from .ci/run on 2 cores at commit 7712f90: 25.3
       minutes now and 49.1 minutes with the runs to come, 18 % of the hour
       free; tests/core.test sample-fingers and sample-timing.

11 Cases of the post-layout sizing
==================================

The cases below came with the core sized in its post-layout form. H3 and H4
are cases of the plan's review, and K1 to K3 were found while the core was
sized again. Each is kept with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H3
     - The varactor was sized on the cell in its schematic form, whose MOS
       model keeps the bias-dependent charge that the extracted fingers lose,
       and the layout's loads were missing, so the first core passed the
       pre-layout 10 % gate and tuned 5.55 % at ss after extraction.
     - medium
     - size rtwo probes the cell in the post-layout form (one finger with m
       and pre_layout=0, the varactor gate's wiring from
       designs/rtwo_loads.json), adds the extraction's tap, conductor and
       stub loads, and chooses the varactor's length as well as its
       fingers. The model deck's tune bench is no longer a gate.
     - ``pemring check form`` in CI (node swing 83.48 fF against 83.46 fF on
       signoff's extraction of rtwo_cell); the tuning_range row, 11.21 % at
       ss on the extracted core; tests size-post-layout, loads-read,
       extract-loads-1 and netlist-post-1.
   * - H4
     - A longer varactor passes more of the ring swing to its gate at
       vtune_max and spends the thin-oxide margin at ff.
     - high
     - vref is 0.81 V instead of 0.85 V.
     - test prelayout-startup-ff: the startup bench at ff and vtune_max on
       the model deck in its post-layout form reads 1.290 V (1.302 V with
       vref 0.85 V, doc/rtwo_sizing.rst section 9); the lv_peak row on the
       extracted core.
   * - G1
     - The prediction left out the loads that only the layout knows and ran
       18 % over the first extracted core.
     - medium
     - The loads file of the last extraction feeds the sizing, and sizing,
       layout and extraction are repeated until the segment moves by less
       than 1 %.
     - ``pemring compare core`` in CI: ratios 0.971, 0.995 and 0.947 at typ,
       ff and ss; doc/rtwo_sizing.rst section 8 lists the passes.
   * - K1
     - The cell probe takes the pair's small-signal transconductance through
       the base drive, which reads as -20 fF at typ and -54 fF at ff, while
       the switching pair gives a fifth of that. With the loads in place the
       prediction still ran 5 % to 10 % over the model deck, most at ff.
     - medium
     - Cn is averaged over the varactor gate's swing, and the base drive's
       share is scaled by the pair's large-signal transconductance (the
       fundamental of tanh over its slope, at the predicted amplitude).
     - tests swing-parabola, pair-share and the compare above.
   * - K2
     - At a segment of 477 um the b stub's detour met the channel's corner,
       two pieces of the cut layout joined, and the extraction stopped.
     - medium
     - klayout/rtwo_core.py refuses a segment under 487.4 um for this reason,
       and size rtwo skips every varactor whose segment falls under 490 um.
     - tests core-7 (487 um refused, 488 um drawn), ladder-floor-plan and
       size-floor-plan.
   * - K3
     - At a half side of 227.6 um the ground plane's listed bands and the
       band under the inner conductor overlapped into a 41 um plate, which
       the kit's slit rule Slt.c.M1 rejects.
     - medium
     - A band that the listed ones pass already is left out.
     - signoff's drc on rtwo_core in CI.

12 Case of the mismatch tail
============================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The pair's area spread, drawn once per npn13G2, set a 5.19 degree
       step in one of 60 samples.
     - medium
     - Each pair side is two Nx = 1 units.
     - Row phase_error_mc_tail, 60 samples, in CI.
