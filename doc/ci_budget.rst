======================
pemring CI time budget
======================

1 Measured times
================

The plan budgets 60 minutes for .ci/run on a machine of 2 cores, with at
least 10 % of the hour held free. The table below gives the wall time of
each step that tests/all.tcl printed in one run of .ci/run on a fresh clone
of main at commit 39aa65c, with an empty HOME, held to 2 cores of an 8-core
machine by ``taskset -c 0,1`` (nproc then reports 2, so the ngspice pool and
signoff run two jobs at a time). The run took 2389 s, or 39.8 minutes, of
which 7 s went to the package install, and ended with 540 passed and 0
failed. The column on the right gives the run at commit 524a01a (1867 s).

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - At 39aa65c (s)
     - At 524a01a (s)
   * - amp.test
     - gm/ID tables at three corners, both buffer topologies sized, the
       varactor load and the GBW comparison
     - 84.6
     - 87.9
   * - cli.test
     - command line, errors and written files, with runs of pemring size rtwo
     - 96.5
     - 176.0
   * - core.test
     - tap measurement cases, the bench's netlist with the line, the skin
       branch by an AC run, tune figures, run kinds and the check of the
       collapse
     - 14.8
     - 15.1
   * - direction.test
     - travelling-wave measurement on synthetic taps
     - 3.7
     - 3.0
   * - extract.test
     - the splitter on drawn cases with six Magic runs, the finger cases,
       the loads worked by hand
     - 8.2
     - 8.7
   * - follower.test
     - follower bench at three corners and its measurement code
     - 20.5
     - 20.9
   * - gmid.test
     - gm/ID interpolation, one table point against a direct operating point
     - 17.9
     - 23.5
   * - kit.test
     - kit root, corners and run folders
     - 0.1
     - 0.1
   * - layout.test
     - layout check cases, the gain-cell generator and the core generator
     - 165.3
     - 153.1
   * - line.test
     - line model against hand calculations and scikit-rf
     - 1.2
     - 1.1
   * - loop.test
     - loop-gain measurement, the probe against a broken loop and a hand
       calculation
     - 3.2
     - 3.4
   * - netlist.test
     - design points and the netlist writer
     - 0.2
     - 0.2
   * - ring_check.test
     - the readback checks of the drawn ring on the clean core and on edited
       copies
     - 23.2
     - 24.6
   * - rtwo.test
     - equations, tap measurement, compare, runs of pemring size rtwo and of
       the model deck
     - 446.9
     - 518.4
   * - netlists
     - cells/rtwo_cell.spice rebuilt into build/cells
     - 0.1
     - 0.1
   * - layouts
     - build/gds/rtwo_cell.gds, rtwo_core.gds, its sectioned copy and the
       ring record
     - 15.5
     - 15.6
   * - extract
     - pemring extract rtwo: signoff extract, Magic on the sectioned copy,
       the split, the collapse of the fingers and the loads file
     - 17.4
     - 16.6
   * - check-ring
     - pemring check ring on the drawn core
     - 0.5
     - 0.6
   * - check-loads
     - pemring check loads: the committed varactor sized again on the loads
       just extracted
     - 3.4
     - 3.9
   * - check-fingers
     - pemring check fingers: the tap bench's corner run at typ on the
       collapsed netlist and with the fingers apart, side by side
     - 35.5
     - 101.4
   * - signoff
     - signoff run signoff/rtwo.toml whole: drc, lvs, pex, the spec check
       (the tap bench at three corners and 60 mismatch samples, of which
       phase_error_mc shares the first 20, the tune bench at three corners)
       and the two double_emitter fault entries (refused)
     - 1405.7
     - 665.3
   * - check-form
     - pemring check form: the cell probe on the post-layout form and on
       signoff's extraction of rtwo_cell
     - 0.8
     - 1.0
   * - compare-core
     - pemring compare core against signoff's report
     - 0.2
     - 0.2
   * - buffer
     - signoff run signoff/tune_buffer.toml for both topologies, with the
       half_miller fault, on the schematic
     - 16.3
     - 19.0

The signoff step grew by 740 s with the project row phase_error_mc_tail,
which runs the tap bench's figure over 60 mismatch samples where
phase_error_mc runs 20; signoff runs each seed once for both rows, so the
row adds 40 samples of about 37 s each, two at a time. The runs of pemring
size rtwo take about 35 s each on 2 cores, because the cell is probed at 33
levels of vtune for the swing-averaged Cn; rtwo.test and cli.test run it
eight times between them. A ladder ends at the first length whose fewest
fingers leave too short a segment, so the two refused f0 of 30 GHz and
100 GHz probe 12 cells instead of 48. The check of the collapse runs at the
sample timing, 2.5 ns at 1.25 ps. The run at commit d9b0193 took 1580 s on
the same machine and pinning, with the signoff step at 629.9 s.

The run at commit 6945b7b, before the collapse of the fingers, took 3222 s
on the same machine and pinning, of which 2545 s went to signoff.

2 The benches on the extracted core
===================================

2.1 Collapsed fingers and KLU
-----------------------------

``pemring extract rtwo`` writes the parallel fingers of each drawn MOS
device as one instance with m. Fingers belong together when their model, w,
l, other parameters and four nets agree, with drain and source taken in one
order. The instance carries the fingers' summed junction areas and
perimeters divided by m, and a finger written with as=0 first takes the
values of the kit's model (w z1 for as and ad, 2 (w + z1) for ps and pd). On
the present core the 330 fingers become 29 instances. Every bench on the
extracted core runs ngspice with ``.options klu``.

The cost of each run is ngspice's analysis time over the simulated time.
In the run of section 1 the tap bench's corner runs took 40.9 s to 51.1 s
for 6 ns, or 6.8 s (ss) to 8.5 s (ff) per simulated ns, under the ceiling
of 10 s. The tune bench's two runs took 6.2 s to 8.0 s per simulated ns. In
the run at commit 6945b7b the tap runs, finger by finger without KLU, took
22 s to 27 s per simulated ns.

2.2 Check of the collapse
-------------------------

``pemring check fingers`` runs the tap bench at typ on
build/pex/rtwo_core.spice and on build/pex/rtwo_core.fingers.spice, which
the extraction writes with the fingers apart, and holds the frequency within
0.01 GHz, each adjacent-tap step within 0.05 degree and the direction alike.
It ran at the corner timing until commit 524a01a, when both read
14.34551 GHz on the first core (commit 7712f90) and the same eight steps to
three decimals (44.801 to 45.510 degrees). It now runs at the sample timing
of section 2.3; on the core of commit 524a01a both read 17.02226 GHz and the
same steps to three decimals, in a run by hand.

A mismatch sample does not run the extraction's fingers but the collapsed
instances written out again, m fingers each with the instance's averaged
areas. The junction model is linear in the areas and perimeters, so the two
agree without mismatch. Runs by hand at ff on the working tree before commit
e580480, which still took each tap's level over the whole window, gave
14.6731 GHz on all three netlists and phase errors of 0.679748 (collapsed),
0.679765 (fingers as extracted) and 0.679758 degrees (written out again).

2.3 Timing of a mismatch sample
-------------------------------

A mismatch sample runs finger by finger and so costs about three times a
corner run per simulated ns. Its run is therefore shorter: the kick is
unchanged, the ring settles for 1.5 ns and is measured for 1 ns, at a
1.25 ps step instead of 1 ps. ``tclsh tests/cases/core/runs_study.tcl
timing``, with the bench code of commit 7712f90 on an 8-core machine,
compared this timing with the corner run's on the same netlist written
finger by finger, at the three corners without mismatch and on samples 1 to
3 at typ. The table below gives the differences.

.. list-table::
   :header-rows: 1

   * - Case
     - f_mid difference (GHz)
     - Largest step difference (degree)
   * - typ
     - 0.0039
     - 0.026
   * - ff
     - 0.0027
     - 0.018
   * - ss
     - 0.0055
     - 0.024
   * - sample 1
     - 0.0038
     - 0.022
   * - sample 2
     - 0.0043
     - 0.024
   * - sample 3
     - 0.0038
     - 0.025

Every case lies within the tolerances of section 2.2 (0.01 GHz and
0.05 degree). Most of the frequency difference comes from the step, since
the trapezoidal rule lengthens the period at a coarser step. In runs by
hand of the collapsed netlist at 1.25 ps over the full 6 ns, the frequency
over the corner run's window read 0.0002 GHz (ff) to 0.0043 GHz (ss) under
the 1 ps runs, and the sample's window (1.5 ns to 2.5 ns) read at most
0.0024 GHz under that. A run by hand at ss with a 1.5 ps step (2 ns
settled, 1.5 ns measured) lay 0.0103 GHz off, so that step is not used. The phase steps do not depend on the window from 1 ns of settling on,
because each tap's level is taken over whole periods. In the run of
section 1 a sample took 24.9 s to 36.9 s of analysis (9.9 s to 14.8 s per
simulated ns), 32.2 s on average.

2.4 Mismatch in the two netlist forms
-------------------------------------

The kit scales the threshold and mobility spread with m but draws the width
and length offsets (4 nm and 2 nm) once per instance, so a collapsed device
carries them whole. ``tclsh tests/cases/core/runs_study.tcl forms``, with
the bench code of commit 7712f90, ran the CI's 20 samples (seeds 1 to 20 at
typ) on both forms at the sample timing. The table below gives the spread
of the figures.

.. list-table::
   :header-rows: 1

   * - Form
     - Worst phase error
     - Mean phase error
     - Worst spread
   * - collapsed
     - 3.58 degrees
     - 2.25 degrees
     - 0.753 dB
   * - finger by finger
     - 4.14 degrees
     - 2.33 degrees
     - 0.724 dB

Over these 20 samples the two forms spread alike, where the study of
seeds 701 to 710 on the first extracted core (pemring architecture, section
4.3) had given 4.61 degrees and 1.04 dB collapsed against 3.06 degrees and
0.55 dB finger by finger. A collapsed device draws a width and length offset
that the drawn fingers average, so the collapsed form can read a spread
that the silicon does not have, and the samples run finger by finger. The
finger-by-finger column is the signed-off one: the signoff run in .ci/run at
commit 524a01a read the same 1.42 to 4.14 degrees on phase_error_mc.

3 Share for the runs to come
============================

The runs that the remaining core rows and faults need are counted below at
8.5 s per simulated ns for a corner run (the tap bench's highest in the run
of section 1, at ff) and 16.4 s for a mismatch sample (the highest at commit
7712f90; the run of section 1 reached 14.8 s). Each bench is counted in
whole rounds of two runs, so that an odd run costs a whole round, and a
fault entry adds its rebuild (layouts and extraction, 36 s) to the runs of
its row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Rounds
     - Estimated wall time (s)
   * - startup at three corners and both tuning ends, stopped near 10 ns
     - 6 corner runs of 10 ns
     - 3 of 85 s
     - 255
   * - direction at three corners
     - 6 corner runs of 3 ns
     - 3 of 25.5 s
     - 77
   * - direction on 5 mismatch samples
     - 10 sample runs of 3 ns
     - 5 of 49 s
     - 245
   * - second_crossover on f_mid and on amplitude_spread
     - 2 rebuilds, 2 x 3 corner runs of 6 ns
     - 2 x 2 of 51 s
     - 276
   * - double_emitter on phase_error and on the systematic row
     - 2 rebuilds, 3 and 1 corner runs of 6 ns
     - 2 and 1 of 51 s
     - 225
   * - no_round_trip on pemring compare
     - the model deck's tap run and a sizing
     - 1
     - 70
   * - select at typ, 8 codes
     - 8 corner runs of 6 ns
     - 4 of 51 s
     - 204
   * - push at typ
     - 2 corner runs of 6 ns
     - 1 of 51 s
     - 51
   * - pnoise at typ
     - 1 corner run of 20 ns, counted at twice the cost for its noise sources
     - 1
     - 340
   * - total
     -
     -
     - 1743

Added to the 2389 s of the run at commit 39aa65c (section 1), less the 24 s
of the two double_emitter entries that are refused today, the total comes
to 4108 s, or 68.5 minutes: 8.5 minutes over the hour, and 868 s over the
54 minutes that keep 10 % of it free. The runs to come therefore no longer
fit, and about 870 s must come out of the present run before the next bench
is added. The places named so far are the sample timing (the 60 samples
take 1933 s of analysis, about 970 s of the signoff step on 2 cores; a window of 1.75 ns instead of 2.5 ns
would save near 290 s, if the check of section 2.3 holds it), the sizing's
probe (eight runs of pemring size rtwo in rtwo.test and cli.test, about
280 s, which a second small deck of the varactor branch alone for the grid
of vtune would shorten), and the check of the collapse on fewer sections.
None of them is made here. The KLayout runs of layout.test, ring_check.test
and the layouts step run one at a time under the project's lock (flock
/tmp/pemring-klayout.lock), because the kit's PCell library writes a fixed
file under /tmp while it loads; signoff's own KLayout deck runs under the
same lock from the Makefile.
