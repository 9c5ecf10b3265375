======================
pemring CI time budget
======================

1 Budget and measured times
===========================

The plan budgets 60 minutes for .ci/run on a machine of 2 cores. The table
below gives the steps that exist now, with the wall time that tests/all.tcl
printed for each in one run of .ci/run on a fresh clone of main at commit
6945b7b, with an empty HOME, held to 2 cores of an 8-core machine by
``taskset -c 0,1`` (nproc then reports 2, so the ngspice pool and signoff run
two jobs at a time). The steps add up to 3222 s, or 53.7 minutes, with 5 s of
package install before them. In that run two direction tests failed on the
ten crossings that a wave now needs; commit 8401fb2 lengthened their window,
which changes no time.

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - Wall time (s)
   * - amp.test
     - gm/ID tables at three corners, both buffer topologies sized, the
       varactor load and the GBW comparison
     - 88.2
   * - cli.test
     - command line, errors and written files, with runs of pemring size rtwo
     - 19.5
   * - core.test
     - tap measurement cases, the bench's netlist with the line, the skin
       branch by an AC run, tune figures
     - 9.7
   * - direction.test
     - travelling-wave measurement on synthetic taps
     - 1.3
   * - extract.test
     - the splitter on drawn cases, with six Magic runs
     - 8.2
   * - follower.test
     - follower bench at three corners and its measurement code
     - 19.0
   * - gmid.test
     - gm/ID interpolation, one table point against a direct operating point
     - 18.9
   * - kit.test
     - kit root, corners and run folders
     - 0.1
   * - layout.test
     - layout check cases, the gain-cell generator and the core generator
     - 119.7
   * - line.test
     - line model against hand calculations and scikit-rf
     - 1.1
   * - loop.test
     - loop-gain measurement, the probe against a broken loop and a hand
       calculation
     - 3.3
   * - netlist.test
     - design points and the netlist writer
     - 0.2
   * - ring_check.test
     - the readback checks of the drawn ring on the clean core and on edited
       copies
     - 23.8
   * - rtwo.test
     - equations, tap measurement, compare, runs of pemring size rtwo and of
       the model deck
     - 310.0
   * - netlists
     - cells/rtwo_cell.spice rebuilt into build/cells
     - 0.2
   * - layouts
     - build/gds/rtwo_cell.gds, rtwo_core.gds, its sectioned copy and the
       ring record
     - 15.3
   * - extract
     - pemring extract rtwo: signoff extract, Magic on the sectioned copy and
       the split
     - 21.2
   * - check-ring
     - pemring check ring on the drawn core
     - 0.6
   * - signoff
     - signoff run signoff/rtwo.toml whole: drc (199 s), lvs, pex, the tap
       bench at three corners and 20 mismatch samples, the tune bench at
       three corners, and the two double_emitter fault entries (refused in
       28 s)
     - 2545.0
   * - buffer
     - signoff run signoff/tune_buffer.toml for both topologies, with the
       half_miller fault, on the schematic
     - 16.6

2 The benches on the extracted core
===================================

Each run of the tap bench simulates 6 ns of the extracted core and took
134 s to 164 s of one core in that run, 22 s to 27 s per simulated ns; the
line "cost of the tap bench on the extracted core" of tests/all.tcl prints
each. The plan's budget of 10 s per simulated ns does not hold on the
extracted core, which has 199 ring sections with their inductors and skin
branches and the cells' 330 transistor fingers. The spec check ran 23 tap
runs and 6 tune runs, about 4400 core-seconds, two at a time.

The benches that the remaining core rows need (start-up and direction on the
extracted core, at three corners and over mismatch samples) and the
second_crossover fault entries, each with a rebuild and extraction of the
core (case D3), are not in this budget. At the present cost per simulated ns
they do not fit in the 6 minutes that remain, so they need a cheaper run: a
coarser time step, a start-up bench that stops once the amplitude has
settled, and fewer nodes on the ring.

The KLayout runs of layout.test, ring_check.test and the layouts step run
one at a time under the project's lock (flock /tmp/pemring-klayout.lock),
because the kit's PCell library writes a fixed file under /tmp while it
loads; signoff's own KLayout deck runs under the same lock from the Makefile.
