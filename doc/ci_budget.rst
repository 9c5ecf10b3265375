======================
pemring CI time budget
======================

1 Budget and measured times
===========================

The plan budgets 60 minutes for .ci/run on a machine of 2 cores. The table
below gives the steps that exist now, with the wall time that tests/all.tcl
printed for each in one run of .ci/run on a fresh clone of main, with an empty
HOME, on a machine of 8 cores. The whole run took 140 s, of which 4 s were the
package install.

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - Wall time (s)
   * - cli.test
     - command line, errors and written files
     - 2.3
   * - kit.test
     - kit root, corners and run folders
     - 0.1
   * - layout.test
     - layout check cases and the gain-cell generator (20 KLayout runs)
     - 106.5
   * - netlist.test
     - design points and the netlist writer
     - 0.2
   * - netlists
     - cells/rtwo_cell.spice rebuilt into build/cells
     - 0.1
   * - layouts
     - build/gds/rtwo_cell.gds
     - 6.2
   * - signoff
     - signoff run signoff/rtwo.toml whole (drc 19 s, lvs 2 s, pex 2 s)
     - 20.6

The KLayout runs of layout.test and the layouts step run one at a time, because
the kit's PCell library writes a fixed file under /tmp while it loads, and
parallel generator runs were seen to fail on it. The time on 2 cores has not
been measured yet.
