======================
pemring CI time budget
======================

1 Budget and measured times
===========================

The plan budgets 60 minutes for .ci/run on a machine of 2 cores. The table
below gives the steps that exist now, with the wall time that tests/all.tcl
printed for each in one run of .ci/run on a fresh clone of main (the merge of
the buffer benches), with an empty HOME, held to 2 cores of an 8-core machine by
``taskset -c 0,1`` (nproc then reports 2, so the ngspice pool runs two jobs at a
time). The whole run took 673 s, of which 5 s were the package install.

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - Wall time (s)
   * - amp.test
     - gm/ID tables at three corners, both buffer topologies sized, the
       varactor load and the GBW comparison
     - 97.1
   * - cli.test
     - command line, errors and written files, with runs of pemring size rtwo
     - 20.2
   * - direction.test
     - travelling-wave measurement on synthetic taps
     - 2.9
   * - follower.test
     - follower bench at three corners on the gain cell and on the
       direct-coupled case, the deck that showed the fault, measurement code
     - 18.8
   * - gmid.test
     - gm/ID interpolation, one table point against a direct operating point
     - 21.0
   * - kit.test
     - kit root, corners and run folders
     - 0.1
   * - layout.test
     - layout check cases and the gain-cell generator
     - 119.3
   * - line.test
     - line model against hand calculations and scikit-rf
     - 1.3
   * - loop.test
     - loop-gain measurement, the probe against a broken loop and a hand
       calculation
     - 3.9
   * - netlist.test
     - design points and the netlist writer
     - 0.2
   * - rtwo.test
     - equations, tap measurement, compare, runs of pemring size rtwo, five
       6 ns transients of the model deck (typ, ff and ss at mid-tune, ss at
       both tuning ends), a forward and a reverse launch at typ, and one 8 ns
       noise start at ff and vtune_max
     - 343.6
   * - netlists
     - cells/rtwo_cell.spice rebuilt into build/cells
     - 0.1
   * - layouts
     - build/gds/rtwo_cell.gds
     - 4.6
   * - signoff
     - signoff run signoff/rtwo.toml whole
     - 17.0
   * - buffer
     - signoff run signoff/tune_buffer.toml for both topologies, with the
       half_miller fault, on the schematic
     - 16.5

The KLayout runs of layout.test and the layouts step run one at a time, because
the kit's PCell library writes a fixed file under /tmp while it loads, and
parallel generator runs were seen to fail on it. Each model-deck transient takes
about 40 s of one core, and its measurement a few seconds of Tcl. The benches
that the core's rows will run on the extracted core (tap, tune, direction,
startup and their mismatch samples) are not in this budget yet.
