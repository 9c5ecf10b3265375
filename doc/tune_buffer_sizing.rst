======================================
Tuning buffer sizing from gm/ID tables
======================================

1 Design
========

The tuning buffer drives the varactor bank of the RTWO core from vbuf. It is a
non-inverting amplifier with a gain of 2, set by two equal rppd resistors from
out to vss, and its input spans 0.1 V to 0.5 V for an output of 0.2 V to
1.0 V. Both topologies use a pMOS input pair with its body at vbuf and end in
an nMOS common-source output stage with a pMOS current-source load. A Miller
capacitor (cap_cmim) in series with a nulling resistor (rppd) runs from the
output device's gate to out, so that the compensation and the first-stage
mirror refer to vss. A cap_cmim across the upper feedback resistor equals the
feedback node's own capacitance at typ, which keeps the divider flat.

The ports of both cells are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - in
     - input, 0.1 V to 0.5 V
   * - out
     - tuning voltage, 0.2 V to 1.0 V, to the varactor bank
   * - vbuf
     - supply, 1.2 V at typ
   * - vss
     - ground
   * - ibias
     - bias current of 10 uA drawn out of the cell into the bench's source,
       through a pMOS diode from vbuf

In the two-stage version the pair works into an nMOS mirror, whose output node
drives the output device. The folded-cascode version folds the pair
into nMOS sinks with nMOS cascodes. Two equal pMOS current sources from vbuf
feed the cascodes, and the sinks are mirrored from the cascode drain on the
pair's inverting side, so that a ripple current of the top sources reaches both
sides of the fold alike. Every pMOS current source is made of units of one
finger group that carries 5 uA, mirrored from the bias diode.

The sizes that ``pemring size amp -topology twostage -load varactor`` and
``pemring size amp -topology foldedcascode -load varactor`` wrote are given
below, width over length in um with the finger count.

.. list-table::
   :header-rows: 1

   * - Device
     - twostage
     - foldedcascode
   * - bias (pMOS diode)
     - 96.2 / 0.5, 20
     - 96.2 / 0.5, 20
   * - tail (pMOS)
     - 192.4 / 0.5, 40
     - 192.4 / 0.5, 40
   * - input pair (pMOS)
     - 28.5 / 0.5, 6
     - 28.5 / 0.5, 6
   * - mirror (nMOS)
     - 4.49 / 2, 1
     -
   * - sinks (nMOS)
     -
     - 3.97 / 1, 1
   * - cascodes (nMOS)
     -
     - 3.1 / 0.5, 1
   * - top sources (pMOS)
     -
     - 96.2 / 0.5, 20
   * - cascode bias (pMOS source, nMOS diode)
     -
     - 48.1 / 0.5, 10 and 0.37 / 2, 1
   * - output (nMOS)
     - 14.49 / 0.5, 3
     - 7.74 / 0.5, 2
   * - load (pMOS)
     - 625.3 / 0.5, 130
     - 673.4 / 0.5, 140
   * - tail current
     - 20 uA
     - 20 uA
   * - output current
     - 65 uA
     - 70 uA
   * - Miller capacitor
     - 952.1 fF
     - 952.1 fF
   * - nulling resistor
     - 1557 ohm
     - 1826 ohm
   * - feedback resistors
     - 20.0 kohm each
     - 20.0 kohm each
   * - feedback capacitor
     - 99.5 fF
     - 98.7 fF

The design points are designs/tune_buffer_twostage.json and
designs/tune_buffer_foldedcascode.json, and their netlists are
cells/tune_buffer_twostage.spice and cells/tune_buffer_foldedcascode.spice.
Each design point also holds the designer's choices, the targets, the binding
corner of every choice, the candidates tried, the load and every predicted
figure. The cells are sized and not drawn.

2 gm/ID tables
==============

``pemring gmid`` sweeps sg13_lv_nmos and sg13_lv_pmos at typ, ff and ss, with
one ngspice run and so one model load per device and corner. Each run holds one
instance per length, drain voltage and body voltage, all on one gate source
that a DC sweep steps, and writes PSP's operating-point values of every instance
into a binary rawfile. The pMOS deck mirrors every voltage, so that both tables
hold magnitudes. Every instance is 10 um wide in 2 fingers, the reference
device of the tables. The grid is given below.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - L
     - 0.13, 0.2, 0.3, 0.5, 0.7, 1, 1.5 and 2 um
   * - VDS
     - 0.05, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0
       and 1.3 V
   * - VSB
     - 0, 0.2, 0.4, 0.6 and 0.8 V
   * - VGS
     - 0.14 V to 1.3 V in steps of 20 mV, 59 values

Each table holds 33040 points in build/gmid/DEVICE_CORNER.csv. Its columns are
L, VGS, VDS, VSB, ID/W, gm/ID, gm/gds, fT, Cgg/W, Cdd/W, gds/W, VTH, VDSAT,
gmb/gm, Cgs/W, Cgd/W and Csb/W. The capacitances add PSP's overlap and
junction parts to its intrinsic values, which leave them out. The drain
voltages are dense below 0.2 V because the output's headroom at ss lies
there. The gate axis starts at 0.14 V, because the pMOS at ff with 0.8 V of
body voltage gives a negative gm at 0.12 V. Far below threshold gm can still
be negative at 0.14 V for the largest body voltage, and the table keeps it.

``pemring gmid`` wrote the six tables in 61.3 s on 2 cores
(``taskset -c 0,1 tclsh bin/pemring gmid``). One run alone took 5.3 s to 5.6 s
of one core (the pMOS at ss, ``taskset -c 0 ngspice -b sweep.spice`` twice on a
copy of its run folder), and the reading and writing of the tables takes the
rest.

The interpolation is multilinear over the four axes. ID/W is interpolated in
its logarithm, because it is exponential below threshold. A point outside any
axis fails, and so does a missing or garbled table (a word where a number
stands, a short row, a missing row, rows out of grid order, a wrong header or a
current that is not positive). The gate voltage for a current density or a
gm/ID is found by bisection over the gate axis, and a target that the grid does
not reach fails. The checks of the tables against ngspice are given below,
each from tests/gmid.test.

.. list-table::
   :header-rows: 1

   * - Check
     - Test
     - Tolerance
   * - ID/W, gm/ID and gm/gds of a grid point against a direct operating point
       (sg13_lv_nmos at typ, sg13_lv_pmos at ss)
     - ``table-direct-*``
     - 2 %
   * - Cgg/W and Cdd/W against an AC run of the same device
     - ``table-capacitance-*``
     - 5 %
   * - gm/ID against the slope of ln ID between the currents 20 mV either side
     - ``table-gm-id-hand``
     - 3 %
   * - fT against gm / (2 pi Cgg)
     - ``table-ft-hand``
     - 0.1 %

3 Benchmark
===========

``pemring gmid benchmark`` times one sweep of a subset of 60 points (3 lengths,
20 gate voltages, VDS of 0.6 V, VSB of 0 V) against one ngspice run per point
of the same subset, one run at a time on one core. It also holds the gm of
every point of both against each other. The command
``taskset -c 0 tclsh bin/pemring gmid benchmark`` gave the figures below for
sg13_lv_nmos at typ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - one sweep of the 60 points
     - 0.31 s
   * - 60 runs, one per point
     - 16.24 s
   * - ratio
     - 51.9
   * - one table point by point, estimated
     - 8943 s
   * - largest gm difference between the two
     - 0.00033 %

The model load dominates a single run, so the ratio grows with the number of
points swept in one run.

4 Load
======

The load is the varactor bank as seen at the tuning net. ``pemring size amp``
runs the gain cell of designs/rtwo_cell.json with its two ring nodes and its
two base ports on one node, as the ring conductor is at the buffer's
frequencies, and reads the capacitance at vtune from an AC run at 1 MHz with
vtune at 0.2 V, 0.6 V and 1.0 V. The bank is that capacitance times the 4 cells of designs/rtwo.json,
plus 0.3 pF of wiring. The wiring figure is an assumption for the loop and
0.5 mm of route at about 0.1 fF/um, kept until the core is extracted. The bank
is given below, as the runs of both ``pemring size amp`` commands of section 1
read it.

.. list-table::
   :header-rows: 1

   * - Corner
     - One cell at 0.2 V, 0.6 V, 1.0 V
     - Bank with wiring at 0.2 V, 0.6 V, 1.0 V
   * - typ
     - 847, 542, 508 fF
     - 3.687, 2.467, 2.333 pF
   * - ff
     - 877, 546, 511 fF
     - 3.807, 2.484, 2.345 pF
   * - ss
     - 830, 542, 508 fF
     - 3.621, 2.468, 2.331 pF

The same runs probe rppd at 0.5 um width and two lengths, which gives its
sheet and head resistance per corner (253.9, 226.3 and 285.0 ohm per square
and 140, 149 and 127 ohm at typ, ff and ss), and two square cap_cmim, which
give 1.50, 1.35 and 1.65 fF/um2 and 0.04 fF/um of edge. tests/amp.test holds
these against the kit's model values by hand (``load-passives``).

tests/amp.test also holds the cell's reading at 0.2 V and typ between 1 and 1.3
times its two gates held at vref (``load-hand``). At the buffer's frequencies
the gate's bias resistor of 0.5 um by 1.5 um holds the gate node at vref, far
below the coupling capacitor's reactance: in a copy of the load deck at typ
that prints the gate node, its AC voltage is 0.18 % of that at vtune at
1 MHz. Each cell thus loads vtune with its two full gates (717 fF from the typ
table's Cgg/W at a gate-source voltage of 0.65 V) and their junctions, and the
reading of 847 fF is 1.18 times the gates. An earlier form of the test took
each gate in series with its coupling capacitor, which is wrong at these
frequencies, and failed once the cell changed.

5 Sizing
========

The sizing evaluates every candidate at typ, ff and ss and at 0.2 V, 0.6 V and
1.0 V out. The operating point of each device comes from the tables at its own
terminal voltages, solved with the bias current, the feedback current and the
node voltages of the cell. The predicted figures come from the cell's
small-signal network, built from the tables' gm, gds, gmb and capacitances of
every device with the measured passives and the load, and solved as complex
node voltages. The figures are taken as below.

- DC gain and GBW: the open-loop gain with the loop broken at the inverting
  input, GBW being the DC gain times the -3 dB frequency.
- Loop unity-gain frequency and phase margin: the loop gain of the gain-2 loop.
- PSRR at 1 MHz: the closed loop with its input held and vbuf driven.
- Output range: the static error of the closed loop, the differential input
  that holds the output over the feedback factor, from the balance of the first
  stage. The range ends where the error reaches 1 % of the output, the
  accuracy that the out_low and out_high rows name. Where the tables end
  (a drain voltage under 0.05 V) the range is given as at least that level.

The limits are those of signoff/tune_buffer.limits.toml. The sizing has two
targets of its own: a phase margin of 65 degrees and a PSRR of 42 dB. The
designer's choices and the corner that binds each are given below, as
``pemring size amp`` printed them.

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
     - Binding corner
   * - pMOS sources (bias, tail, load, top sources)
     - L = 0.5 um, gm/ID = 20 at ss
     - ss, the lowest headroom of the load at 1.0 V out
   * - input pair
     - L = 0.5 um, gm/ID = 20
     - typ, where GBW is compared
   * - two-stage mirror and output device
     - L = 2 um and 0.5 um, widths that keep the pair 30 mV above its
       saturation voltage at 0.2 V out
     - ss
   * - folded-cascode sinks and cascodes
     - gm/ID = 10 and 15, cascode gate between the two margins
     - typ
   * - folded-cascode output device
     - L = 0.5 um, gate at the mirror node, no systematic offset at 0.6 V
     - typ
   * - Miller capacitor
     - 0.25 of the largest load
     - ff, 0.2 V out
   * - nulling resistor
     - 1 / gm of the output device at 0.6 V
     - ss
   * - tail current
     - least number of 5 uA units whose least PSRR meets 42 dB
     - ss, 1.0 V out
   * - output current
     - least number of 5 uA units whose least phase margin meets 65 degrees
     - ff, 1.0 V out

For each tail current from 5 uA up, the output current grows until the least
phase margin over all corners and levels meets its target. The first tail whose
least PSRR then meets its target is kept. Both topologies stopped at 20 uA of
tail, where the two-stage version needed 65 uA of output current and the
folded-cascode version 70 uA (the tried candidates are in the design points).

6 Predicted figures
===================

The figures that ``pemring size amp`` predicted for the two-stage version are
given below, at typ, ff and ss and at 0.2 V, 0.6 V and 1.0 V out.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - ff
     - ss
   * - DC gain (dB)
     - 48.5, 53.1, 52.5
     - 49.6, 53.9, 53.8
     - 43.1, 51.4, 46.5
   * - GBW (MHz)
     - 28.2, 29.6, 29.0
     - 38.0, 39.9, 39.4
     - 19.4, 21.3, 19.6
   * - loop UGF (MHz)
     - 12.5, 13.0, 12.5
     - 16.5, 17.2, 16.4
     - 8.8, 9.5, 8.7
   * - phase margin (deg)
     - 70.6, 71.4, 68.1
     - 69.3, 70.5, 66.6
     - 71.7, 71.2, 69.8
   * - PSRR at 1 MHz (dB)
     - 50.5, 50.5, 54.0
     - 52.0, 51.9, 53.8
     - 48.8, 48.7, 47.3
   * - output range (V)
     - 0.136 to at least 1.148
     - 0.137 to at least 1.209
     - 0.137 to at least 1.089

The figures for the folded-cascode version are given below in the same form.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - ff
     - ss
   * - DC gain (dB)
     - 59.3, 62.7, 59.6
     - 62.0, 64.2, 62.7
     - 50.1, 54.6, 44.0
   * - GBW (MHz)
     - 27.2, 28.6, 27.8
     - 37.5, 38.7, 38.0
     - 17.8, 20.5, 18.2
   * - loop UGF (MHz)
     - 11.6, 12.2, 11.5
     - 15.6, 16.1, 15.3
     - 7.9, 8.8, 7.9
   * - phase margin (deg)
     - 68.7, 70.5, 67.7
     - 67.2, 69.7, 66.3
     - 70.1, 70.3, 70.3
   * - PSRR at 1 MHz (dB)
     - 50.3, 50.6, 54.0
     - 52.2, 52.3, 54.8
     - 47.7, 47.7, 42.2
   * - output range (V)
     - 0.099 to at least 1.148
     - 0.085 to at least 1.209
     - 0.142 to at least 1.055

The worst figure of each row against its limit is given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - twostage
     - foldedcascode
   * - psrr
     - at least 40 dB
     - 47.3 dB at ss, 1.0 V
     - 42.2 dB at ss, 1.0 V
   * - phase_margin
     - at least 60 deg
     - 66.6 deg at ff, 1.0 V
     - 66.3 deg at ff, 1.0 V
   * - out_low
     - at most 0.2 V
     - 0.137 V at ff
     - 0.142 V at ss
   * - out_high
     - at least 1.0 V
     - at least 1.089 V at ss
     - at least 1.055 V at ss

PSRR binds at ss and 1.0 V out, where the load's 140 mV of headroom lies just
under its saturation voltage of 143 mV. At 0.2 V and 0.6 V out the pair's body
at vbuf sets it, because the body moves the tail node with the supply. The
bench deck of section 7 for the two-stage version at typ, edited by hand to tie
the pair's body to its source, gave 59.2 dB and 59.1 dB at 0.2 V and 0.6 V in
place of 50.5 dB and 51.1 dB, and 55.0 dB in place of 55.9 dB at 1.0 V. The body
stays at vbuf because it raises the pair's gate-source voltage at the lowest
input, which the pair's headroom at 0.2 V out needs. The folded-cascode version
has the higher DC gain and the lower PSRR at ss and 1.0 V. Its output device
runs at a gm/ID of 9.3 there against 12.1 in the two-stage version (operating
points of the sizing), and its GBW at ss is lower.

7 Check against simulation
==========================

``pemring compare gbw`` runs one ngspice deck per topology at typ. It holds two
copies of the cell, each driving four gain cells of designs/rtwo_cell.json at
their vtune port with the 0.3 pF of wiring. One copy has its loop broken at the
inverting input through 1 TH to the feedback node and 1 F to ground. The other
is closed, with AC on its vbuf and a slow ramp of its input. The bench netlist
of the broken copy is written from the same design point, with only the
inverting gate taken out to a port. The comparison of GBW at 0.6 V is given
below, with the phase margins beside it.

.. list-table::
   :header-rows: 1

   * - Topology
     - GBW predicted
     - GBW simulated
     - Ratio
     - Phase margin predicted
     - Phase margin simulated
   * - twostage
     - 29.62 MHz
     - 29.57 MHz
     - 0.998
     - 71.4 deg
     - 71.2 deg
   * - foldedcascode
     - 28.60 MHz
     - 28.79 MHz
     - 1.006
     - 70.5 deg
     - 70.3 deg

Both lie within the 20 % that pemring compare allows. The other figures of the
same runs are held in tests/amp.test (``compare-figures-twostage`` and
``compare-figures-foldedcascode``), within 2 dB for the DC gain, 20 % for the
loop unity-gain frequency, 5 degrees for the phase margin, 4 dB for the PSRR
and 30 mV for each end of the output range. The largest differences were
0.7 dB of DC gain, 1.9 dB of PSRR (the two-stage version at 1.0 V, 54.0 dB
predicted and 55.9 dB simulated) and 7 mV at the low end of the output range.

``pemring compare gbw -corner ff`` and ``pemring compare gbw -corner ss`` gave
ratios of 0.997 and 0.998 for the two-stage version and 0.999 and 1.000 for the
folded-cascode version. The same runs simulated the binding points: a phase
margin at ff and 1.0 V of 66.5 and 65.9 degrees (66.6 and 66.3 predicted), and
a PSRR at ss and 1.0 V of 49.0 dB and 43.6 dB (47.3 dB and 42.2 dB predicted).
These runs are not part of the tests.

8 Limits of the method
======================

- The wiring of the tuning net is an assumed 0.3 pF until the core is
  extracted.
- The tables are for fingers of 5 um. The folded-cascode's cascode bias diode
  is 0.37 um wide and its sinks and cascodes are single fingers of 3.1 um to
  4.0 um, where narrow-width effects of PSP are not in the tables. The
  agreement of section 7 includes these devices.
- The output range holds the static error of a design without mismatch. A
  random offset adds to it.
- The predictions are checked against simulation at typ in the tests, and at ff
  and ss once. Section 9 gives the sign-off benches, whose loop probe reads
  the phase margin about 3 degrees under these predictions.
- The tests take 142 s (tests/amp.test, with the tables made afresh) and 39 s
  (tests/gmid.test) on 2 cores, timed with ``taskset -c 0,1``.

9 Sign-off on the schematic
===========================

signoff/tune_buffer.toml signs off the schematic of one topology, named by the
variable topology (twostage by default, ``-D topology=foldedcascode`` for the
other). The cells are not drawn, so each row is held to the schematic and its
layout row stands in signoff/pending. Every bench is a command bench,
``pemring buffer BENCH``, which writes its deck from signoff's header and
netlist, runs one ngspice job in signoff's run folder and prints its figures.
The benches are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - loop
     - double injection at the inverting gate, AC at vtune_min, 0.6 V and
       vtune_max
     - pm_deg, pm_level_v, ugf_mhz, gain_db
   * - psrr
     - AC on vbuf of the closed loop at the same three levels
     - psrr_1mhz_db, psrr_level_v
   * - step
     - input step from 0.2 V to 0.4 V, settled within 1 % of the step
     - settle_ns, overshoot_pct
   * - swing
     - DC ramp of the input from 0.02 V to 0.6 V, range within 1 % of the
       target
     - vout_min_v, vout_max_v

Each bench drives the eight varactors of the four gain cells (sg13_lv_nmos,
220 um by 0.13 um in 22 fingers) with their gates on a 0.85 V vref source, as
their bias resistors hold them at these frequencies, and a stated wiring
capacitor of 0.3 pF. tests/loop.test (``bank-load``) holds this load against
the bank of section 4 within 1 %. It read 3.687, 2.467 and 2.333 pF at typ.

The loop and psrr benches print the worst figure of the three levels with the
level at which it occurred. The loop probe moves the inverting gate to a net of
its own in a copy of the cell's netlist. A voltage source between the feedback
net and the gate, and a current source into the gate, are driven in two runs
per level. The voltage and current loop gains Tv and Ti of the two runs give
the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2).

The probe is checked twice. In tests/loop.test (``probe-hand``) it reads a
two-pole loop of controlled sources, with a resistive break that halves the
loop gain, within 0.2 degrees of the hand margin of 60.33 degrees. There the
voltage injection alone misses by more than 2 degrees. ``pemring buffer break``
breaks the same loop with 1 TH and 1 F, and puts the gate's Cgg from its
operating point back on the feedback net as a capacitor. The two methods are
compared below at 1.0 V out, the level that binds, for every corner of the
``make signoff-buffer`` run. tests/loop.test (``probe-break-*``) holds them
within 2 degrees at typ.

.. list-table::
   :header-rows: 1

   * - Topology
     - Corner
     - Probe (deg)
     - Broken loop (deg)
   * - twostage
     - typ
     - 65.15
     - 65.43
   * - twostage
     - ff
     - 62.77
     - 63.09
   * - twostage
     - ss
     - 67.44
     - 67.69
   * - foldedcascode
     - typ
     - 65.25
     - 65.19
   * - foldedcascode
     - ff
     - 63.10
     - 63.01
   * - foldedcascode
     - ss
     - 68.26
     - 68.24

The gate loads the feedback net with about 70 fF at typ (Cgg of the input
device). The break of section 7 takes the gate off that net without putting it
back. At typ and 0.6 V it read 71.2 and 70.3 degrees, where the probe reads
68.14 and 67.91 degrees. This loading is why the margins below lie about
3 degrees under the predictions of section 6, which were checked against that
break.

The figures of ``make signoff-buffer`` are given below for the two-stage
version, each with the output level at which the loop and psrr benches found
their worst. The step figures come from
``signoff sim signoff/tune_buffer.toml step --schematic``, because no row reads
them.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - ff
     - ss
   * - phase margin (deg)
     - 65.15 at 1.0 V
     - 62.77 at 1.0 V
     - 67.44 at 1.0 V
   * - loop UGF (MHz) and gain (dB) at that level
     - 12.51, 46.8
     - 16.51, 48.0
     - 8.80, 41.4
   * - PSRR at 1 MHz (dB)
     - 50.55 at 0.2 V
     - 51.89 at 0.2 V
     - 48.99 at 1.0 V
   * - output range (V)
     - 0.129 to 1.191
     - 0.135 to 1.197
     - 0.134 to 1.121
   * - settling (ns) and overshoot (%)
     - 83.3, 13.3
     - 77.3, 21.4
     - 98.3, 6.2

The figures for the folded-cascode version are given below in the same form.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - ff
     - ss
   * - phase margin (deg)
     - 65.25 at 1.0 V
     - 63.10 at 1.0 V
     - 68.26 at 1.0 V
   * - loop UGF (MHz) and gain (dB) at that level
     - 11.68, 54.2
     - 15.39, 57.1
     - 8.04, 38.9
   * - PSRR at 1 MHz (dB)
     - 50.45 at 0.2 V
     - 52.07 at 0.2 V
     - 43.61 at 1.0 V
   * - output range (V)
     - 0.097 to 1.192
     - 0.083 to 1.199
     - 0.150 to 1.114
   * - settling (ns) and overshoot (%)
     - 88.8, 8.1
     - 76.8, 12.4
     - 110.3, 5.1

Every row is met at every corner by both topologies. The PSRR at ss and
1.0 V agrees with the ``pemring compare gbw -corner ss`` runs of section 7
(49.0 dB and 43.6 dB), which drove whole gain cells. The swing bench uses the
output-range measurement of section 5 on its own ramp.

The fault half_miller (tests/faults/half_miller.patch) halves the Miller
capacitor of both cells, from 25.14 um to 17.76 um square. signoff plants it in
a copy of the project and runs the phase_margin row alone. The run of
``make signoff-buffer`` caught it in both topologies at ff, as given below.

.. list-table::
   :header-rows: 1

   * - Topology
     - Clean margin (deg)
     - Margin with half_miller (deg)
   * - twostage
     - 62.77
     - 49.09
   * - foldedcascode
     - 63.10
     - 48.49

``make signoff-buffer`` runs both configurations with the fault in 25.1 s on
2 cores (``taskset -c 0,1``), and tests/loop.test took 3.7 s and 4.4 s in two
runs.

10 Resized for the post-layout varactor
=======================================

Sections 4 to 9 give the buffers sized against the bank of the first gain
cell, whose varactors were 220 um by 0.13 um in 22 fingers with their gates
at vref 0.85 V (commit fcc0b85). The core sized in its post-layout form
(doc/rtwo_sizing.rst) carries 70 um by 0.25 um in 7 fingers per varactor with
vref at 0.81 V, and ``pemring size amp`` sized both buffers again against it.
The bank with its 0.3 pF of wiring now reads as given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bank at 0.2 V, 0.6 V, 1.0 V out
   * - typ
     - 2.240, 1.030, 0.980 pF
   * - ff
     - 2.331, 1.031, 0.982 pF
   * - ss
     - 2.175, 1.048, 0.982 pF

The lighter load let the sizing shrink both output stages and their Miller
capacitors (cap_cmim of 19.66 um square against 25.14 um). The two-stage
buffer's tail fell from 192.4 um to 144.3 um and its input pair from 28.5 um
to 21.4 um. Its predicted GBW and phase margin at typ and 0.6 V out are
35.8 MHz and 73.0 degrees, and those of the folded-cascode buffer 46.3 MHz
and 73.6 degrees.

``signoff run signoff/tune_buffer.toml`` on the resized schematics, for both
topologies, gave the worst figures below (runs by hand at the commit that
adds this section).

.. list-table::
   :header-rows: 1

   * - Row
     - Two-stage
     - Folded cascode
     - Limit
   * - psrr
     - 46.96 dB (ss, 1.0 V out)
     - 45.51 dB (ss, 1.0 V out)
     - at least 40 dB
   * - phase_margin
     - 62.56 degrees (ff, 1.0 V out)
     - 60.25 degrees (ff, 0.2 V out)
     - at least 60 degrees
   * - out_low
     - 0.121 V (ss)
     - 0.139 V (ss)
     - at most 0.2 V
   * - out_high
     - 1.109 V (ss)
     - 1.108 V (ss)
     - at least 1.0 V

The half_miller patch was written again for the new capacitor (19.66 um to
13.90 um square). It still fails phase_margin, at 47.44 degrees (two-stage)
and 42.11 degrees (folded cascode) at ff. The folded-cascode margin of
60.25 degrees at ff and 0.2 V out is 0.25 degrees over the row, closer than
the 2 degrees to which tests/loop.test holds the probe against the broken
loop, so this margin is thin. With the extracted core's tuning net as its
load, the folded-cascode buffer misses the row at ff and 0.2 V out.
