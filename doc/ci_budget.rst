======================
pemring CI time budget
======================

1 Measured times
================

The plan budgets 60 minutes for .ci/run on a machine of 2 cores, with at
least 10 % of the hour held free. The table below gives the wall time of
each step that tests/all.tcl printed in one run of .ci/run on a fresh clone
of main at commit 524a01a, with an empty HOME, held to 2 cores of an 8-core
machine by ``taskset -c 0,1`` (nproc then reports 2, so the ngspice pool and
signoff run two jobs at a time). The run took 1867 s, or 31.1 minutes, of
which 7 s went to the package install, and ended with 535 passed and 0
failed. The run at commit 7712f90 before it took 1520 s; the column on the
right gives its times.

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - Wall time (s)
     - At 7712f90 (s)
   * - amp.test
     - gm/ID tables at three corners, both buffer topologies sized, the
       varactor load and the GBW comparison
     - 87.9
     - 88.1
   * - cli.test
     - command line, errors and written files, with runs of pemring size rtwo
     - 176.0
     - 22.5
   * - core.test
     - tap measurement cases, the bench's netlist with the line, the skin
       branch by an AC run, tune figures, run kinds and the check of the
       collapse
     - 15.1
     - 12.6
   * - direction.test
     - travelling-wave measurement on synthetic taps
     - 3.0
     - 2.1
   * - extract.test
     - the splitter on drawn cases with six Magic runs, the finger cases,
       the loads worked by hand
     - 8.7
     - 8.5
   * - follower.test
     - follower bench at three corners and its measurement code
     - 20.9
     - 18.8
   * - gmid.test
     - gm/ID interpolation, one table point against a direct operating point
     - 23.5
     - 20.8
   * - kit.test
     - kit root, corners and run folders
     - 0.1
     - 0.2
   * - layout.test
     - layout check cases, the gain-cell generator and the core generator
     - 153.1
     - 122.5
   * - line.test
     - line model against hand calculations and scikit-rf
     - 1.1
     - 1.1
   * - loop.test
     - loop-gain measurement, the probe against a broken loop and a hand
       calculation
     - 3.4
     - 3.2
   * - netlist.test
     - design points and the netlist writer
     - 0.2
     - 0.2
   * - ring_check.test
     - the readback checks of the drawn ring on the clean core and on edited
       copies
     - 24.6
     - 21.7
   * - rtwo.test
     - equations, tap measurement, compare, runs of pemring size rtwo and of
       the model deck
     - 518.4
     - 299.5
   * - netlists
     - cells/rtwo_cell.spice rebuilt into build/cells
     - 0.1
     - 0.1
   * - layouts
     - build/gds/rtwo_cell.gds, rtwo_core.gds, its sectioned copy and the
       ring record
     - 15.6
     - 15.3
   * - extract
     - pemring extract rtwo: signoff extract, Magic on the sectioned copy,
       the split, the collapse of the fingers and the loads file
     - 16.6
     - 20.6
   * - check-ring
     - pemring check ring on the drawn core
     - 0.6
     - 0.6
   * - check-loads
     - pemring check loads: the committed varactor sized again on the loads
       just extracted
     - 3.9
     -
   * - check-fingers
     - pemring check fingers: the tap bench's corner run at typ on the
       collapsed netlist and with the fingers apart, side by side
     - 101.4
     - 144.0
   * - signoff
     - signoff run signoff/rtwo.toml whole: drc, lvs, pex, the spec check
       (the tap bench at three corners and 20 mismatch samples, the tune
       bench at three corners) and the two double_emitter fault entries
       (refused)
     - 665.3
     - 693.3
   * - check-form
     - pemring check form: the cell probe on the post-layout form and on
       signoff's extraction of rtwo_cell
     - 1.0
     -
   * - compare-core
     - pemring compare core against signoff's report
     - 0.2
     -
   * - buffer
     - signoff run signoff/tune_buffer.toml for both topologies, with the
       half_miller fault, on the schematic
     - 19.0
     - 16.6

The runs of pemring size rtwo grew from about 4 s to about 35 s each on
2 cores, because the cell is now probed at 33 levels of vtune for the
swing-averaged Cn and the ladder covered four varactor lengths; rtwo.test
and cli.test run it eight times between them. The commit after 524a01a took
three steps out of that run's time. The ladder no longer tries 0.13 um,
which cuts a full sizing from 60 probe runs to 36 (17 s against 30 s on
6 cores, runs by hand). A ladder ends at the first length whose fewest
fingers leave too short a segment, so the two refused f0 of 30 GHz and
100 GHz probe 12 cells instead of 48 (5.6 s against about 20 s). The check
of the collapse runs at the sample timing, 2.5 ns at 1.25 ps (44 s of
ngspice analysis on 6 cores, run by hand, against 101 s of wall time on 2
cores). The run of .ci/run at commit d9b0193, which holds the three, on the
same machine and pinning took 1580 s, or 26.3 minutes, and ended with 538
passed and 0 failed: cli.test 104.3 s, rtwo.test 401.6 s, check-fingers
30.2 s and signoff 629.9 s, the other steps within a few seconds of the
table.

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
In the run of section 1 the tap bench's corner runs took 30.2 s to 39.7 s
for 6 ns, or 5.0 s (typ) to 6.6 s (ff) per simulated ns, under the ceiling
of 10 s. The tune bench's two runs took 4.7 s to 6.6 s per simulated ns. In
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
section 1 a sample took 27.8 s to 41.0 s (11.1 s to 16.4 s per simulated
ns).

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
finger-by-finger column is the signed-off one: the signoff run of section 1
read the same 1.42 to 4.14 degrees on phase_error_mc.

3 Share for the runs to come
============================

The runs that the remaining core rows and faults need are counted below at
7.5 s per simulated ns for a corner run (the tune bench's highest in the run
of section 1) and 16.4 s for a mismatch sample (the highest at commit
7712f90; the run of section 1 reached 15.7 s). Each bench is counted in whole
rounds of two runs, so that an odd run costs a whole round, and a fault
entry adds its rebuild (layouts and extraction, 36 s) to the runs of its
row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Rounds
     - Estimated wall time (s)
   * - startup at three corners and both tuning ends, stopped near 10 ns
     - 6 corner runs of 10 ns
     - 3 of 75 s
     - 225
   * - direction at three corners
     - 6 corner runs of 3 ns
     - 3 of 22.5 s
     - 68
   * - direction on 5 mismatch samples
     - 10 sample runs of 3 ns
     - 5 of 49 s
     - 245
   * - second_crossover on f_mid and on amplitude_spread
     - 2 rebuilds, 2 x 3 corner runs of 6 ns
     - 2 x 2 of 45 s
     - 252
   * - double_emitter on phase_error and on the systematic row
     - 2 rebuilds, 3 and 1 corner runs of 6 ns
     - 2 and 1 of 45 s
     - 207
   * - no_round_trip on pemring compare
     - the model deck's tap run and a sizing
     - 1
     - 70
   * - select at typ, 8 codes
     - 8 corner runs of 6 ns
     - 4 of 45 s
     - 180
   * - push at typ
     - 2 corner runs of 6 ns
     - 1 of 45 s
     - 45
   * - pnoise at typ
     - 1 corner run of 20 ns, counted at twice the cost for its noise sources
     - 1
     - 300
   * - total
     -
     -
     - 1592

Added to the 1580 s of the run at commit d9b0193 (section 1), less the
25 s of the two double_emitter entries that are refused today, the total
comes to 3147 s, or 52.5 minutes, which leaves 7.5 minutes (12.5 %) of the
hour free. The margin is small, so a step that adds runs takes time out
where it can: the sizing's probe can take its grid of vtune in a second
small deck of the varactor branch alone, and the check of the collapse can
run on fewer sections. The KLayout runs of layout.test, ring_check.test and the layouts
step run one at a time under the project's lock (flock
/tmp/pemring-klayout.lock), because the kit's PCell library writes a fixed
file under /tmp while it loads; signoff's own KLayout deck runs under the
same lock from the Makefile.
