======================
pemring CI time budget
======================

1 Budget and measured times
===========================

The plan budgets 60 minutes for .ci/run on a machine of 2 cores. The table
below gives the steps that exist now, with the wall time that tests/all.tcl
printed for each in one run of .ci/run on a fresh clone of main, with an empty
HOME, on a machine of 8 cores. The whole run took 135 s, of which 6 s were the
package install.

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - Wall time (s)
   * - cli.test
     - command line, errors and written files
     - 2.3
   * - follower.test
     - follower bench at three corners on the gain cell and on the
       direct-coupled case, the deck that showed the fault, measurement code
     - 18.8
   * - kit.test
     - kit root, corners and run folders
     - 0.1
   * - layout.test
     - layout check cases and the gain-cell generator (21 KLayout runs)
     - 94.1
   * - netlist.test
     - design points and the netlist writer
     - 0.1
   * - netlists
     - cells/rtwo_cell.spice rebuilt into build/cells
     - 0.1
   * - layouts
     - build/gds/rtwo_cell.gds
     - 4.4
   * - signoff
     - signoff run signoff/rtwo.toml whole (drc 9 s, lvs 1 s, pex 1 s)
     - 9.8

The KLayout runs of layout.test and the layouts step run one at a time, because
the kit's PCell library writes a fixed file under /tmp while it loads, and
parallel generator runs were seen to fail on it. The time on 2 cores has not
been measured yet.
