======================
pemring CI time budget
======================

1 Budget and measured times
===========================

The plan budgets 60 minutes for .ci/run on a machine of 2 cores. The table
below gives the steps that exist now, with the wall time that tests/all.tcl
printed for each in one run of .ci/run on a fresh clone of main, with an empty
HOME, held to 2 cores of an 8-core machine by ``taskset -c 0,1`` (nproc then
reports 2, so the ngspice pool runs two jobs at a time). The whole run took
313 s, of which 5 s were the package install.

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - Wall time (s)
   * - cli.test
     - command line, errors and written files, with three runs of
       pemring size rtwo
     - 17.1
   * - follower.test
     - follower bench at three corners on the gain cell and on the
       direct-coupled case, the deck that showed the fault, measurement code
     - 18.9
   * - kit.test
     - kit root, corners and run folders
     - 0.1
   * - layout.test
     - layout check cases and the gain-cell generator (21 KLayout runs)
     - 84.9
   * - line.test
     - line model against hand calculations and scikit-rf
     - 1.0
   * - netlist.test
     - design points and the netlist writer
     - 0.2
   * - rtwo.test
     - equations, tap measurement, compare, twelve runs of pemring size rtwo
       (eight of them refused), and
       five 6 ns transients of the model deck (typ, ff and ss at mid-tune, ss
       at both tuning ends)
     - 162.9
   * - netlists
     - cells/rtwo_cell.spice rebuilt into build/cells
     - 0.1
   * - layouts
     - build/gds/rtwo_cell.gds
     - 5.3
   * - signoff
     - signoff run signoff/rtwo.toml whole
     - 17.3

The tuning buffer's steps were timed on their own after that run, held to
2 cores by ``taskset -c 0,1``. tests/loop.test took 3.7 s and 4.4 s in two
runs, and ``make signoff-buffer`` (both topologies with the half_miller fault,
no KLayout job) took 25.1 s.

The KLayout runs of layout.test and the layouts step run one at a time, because
the kit's PCell library writes a fixed file under /tmp while it loads, and
parallel generator runs were seen to fail on it. Each model-deck transient takes
about 40 s of one core, and its measurement about 2 s of Tcl.
