=====================================
RTWO core sizing and pre-layout model
=====================================

1 Sizing
========

``pemring size rtwo -f0 17.5e9 -cells 4 -phases 8 -vcc 1.5`` sizes the core in
about 3 s on 8 cores. It reads the metal stack from the kit's ITF file, computes
the line model, runs the gain cell in ngspice at typ, ff and ss for each varactor
size of the ladder, picks the smallest varactor whose predicted tuning range at
ss reaches the sizing target, and sets the segment length from the round-trip
equation at typ and mid-tune. All output
is built under build/rtwo first, so a refused input writes nothing. The files
below are written on success.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - designs/rtwo.json
     - inputs, geometry, line model, stack, varactor attempts, per-corner Cn,
       frequencies, tuning range and headroom, phase-noise terms
   * - designs/rtwo_cell.json
     - the gain cell's design point with the chosen varactor
   * - cells/rtwo_cell.spice
     - the gain cell's schematic
   * - cells/rtwo_core.spice
     - the LVS schematic of the core: four rtwo_cell with a, b, base_a and
       base_b on the one net ring, the tail bias mirror on ibias, y0 to y7
   * - build/rtwo/rtwo_model.spice
     - the pre-layout model deck, subcircuit rtwo_model with the ports of
       rtwo_core and the tap nodes t0 to t7

Every figure in this document comes from that command, and from
``pemring bench tap``, ``pemring bench tune``, ``pemring bench op`` and
``pemring compare`` run after it, with ngspice 45 and the kit's models. The
direction circuit and its benches are described in doc/direction_study.rst.

2 Line model
============

The stack is read from parasitics/itf/sg13g2_typ.itf. Layers are listed top to
bottom, the stack height is the sum of the dielectric thicknesses, and each
conductor sits in the dielectric listed above it. The figures that the model
uses are given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - TopMetal2 thickness and sheet resistance
     - 3.0 um, 0.011 ohm
   * - Metal1 thickness and sheet resistance
     - 0.42 um, 0.110 ohm
   * - Metal1 top to TopMetal2 bottom (h)
     - 9.73 um, er 4.1
   * - TopMetal1 top to TopMetal2 bottom
     - 2.8 um, er 4.1

The single line follows Hammerstad and Jensen with their thickness correction,
and the coupled pair follows Kirschning and Jansen. The conductor's resistance
comes from Wheeler's incremental-inductance rule over the strip's walls, never
below its DC value, and the plane's return is the Metal1 foil impedance over
2 pi h + w. G comes from a loss tangent of 1e-3, which the ITF file does not
give and which is an assumption of the model. Air is taken above the strip, so
the oxide and nitride over TopMetal2 are left out and C' reads low. No field
solver is installed, so every figure of this section is a model. The figures
for two 10 um conductors 40 um apart at 17.5 GHz are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Single line
     - Odd mode
     - Even mode
   * - Z0
     - 65.20 ohm
     - 63.37 ohm
     - 66.53 ohm
   * - L'
     - 0.3622 nH/mm
     - 0.3473 nH/mm
     - 0.3748 nH/mm
   * - C'
     - 0.0852 pF/mm
     - 0.0865 pF/mm
     - 0.0847 pF/mm

R' is 2.646 ohm/mm at DC and 4.102 ohm/mm at f0, of which 2.547 ohm/mm is the
conductor and 1.556 ohm/mm the plane's return. At 52.5 GHz it is 6.041 ohm/mm.
G' is 7.9e-6 S/mm. The wave on the ring is differential, so the frequency
equation takes the odd-mode L' and C'.

tests/line.test holds Z0, L' and C' against a hand calculation written in the
test and against scikit-rf's microstrip line (agreement to six digits, since both
use the same formulas), and the resistance against a hand calculation that fails
if the DC value is used or the plane is left out. scikit-rf has no coupled
microstrip, so the pair is checked only for its limits (both modes within 1 % of
the single line at 400 um).

3 Node capacitance
==================

Cn is the gain cell's node capacitance at f0 in the forward wave. The cell is
run at its operating point with the tail mirror fed 300 uA, vref at 0.85 V and
the followers on the bank load of the follower bench. Antiphase AC currents go
into a and b, and ideal sources of the probe bench drive the base ports with
the phases that the forward wave gives them at their landings (base_a is b
advanced by one tap step, base_b is a delayed by it), returning the base
currents to ground. The admittance Y = I / V(a) gives the collector side,
Im(Y) / (2 pi f0), with the Miller terms of the pair, the coupled varactor, the
followers' tap capacitors and the feeds. The base port's own admittance gives
the base load that the stub carries to its landing tap, and Cn is the sum. The
figures of the chosen cell (22 fingers) are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cn at vtune 0.2 V
     - Cn at 0.6 V
     - Cn at 1.0 V
     - Base load at 0.6 V
   * - typ
     - 278.6 fF
     - 203.9 fF
     - 197.1 fF
     - 10.4 fF, 1.16 mS
   * - ff
     - 254.6 fF
     - 177.9 fF
     - 170.4 fF
     - 11.0 fF, 1.01 mS
   * - ss
     - 289.0 fF
     - 216.6 fF
     - 210.3 fF
     - 9.4 fF, 1.32 mS

Outside the cell, each segment carries three cross-over structures. Each passes
a 10 um TopMetal1 under-pass 2.8 um beneath the other conductor, taken as a plate
widened by the gap on each side (2.12 fF), and each conductor sees it twice in
the odd mode, so every segment adds 12.7 fF. Each base stub runs one segment of
2 um Metal5 (0.063 pF/mm from the line model, 31.8 fF), and its capacitance is
added to C' in the round trip.

4 Frequency, varactor and segment length
========================================

A wave passes all 2N segments once per period, so
f0 = 1 / (2 N sqrt(L' s ((C' + C'stub) s + Cn))), equation (2.19) of the thesis
with the stub running beside each segment. The segment length s solves this
equation at typ and mid-tune, and the same s then gives the frequency at every
corner and tuning. The tuning range is the span over the centre of the two
ends, (f_max - f_min) / ((f_max + f_min) / 2), as the specification defines it.
The plan asks 10 % at ss from the pre-layout tune bench. With 12 fingers the
prediction gave 10.12 % where the tune bench gave 9.36 %, so the varactor is
sized for 11.5 % predicted. The ladder runs from 8 to 24 fingers of 10 um at
L = 0.13 um, and the predicted range at ss of each size tried is given below.

.. list-table::
   :header-rows: 1

   * - Fingers
     - Tuning range at ss
   * - 8
     - 7.35 %
   * - 10
     - 8.41 %
   * - 12
     - 9.26 %
   * - 14
     - 9.97 %
   * - 16
     - 10.54 %
   * - 18
     - 11.00 %
   * - 20
     - 11.38 %
   * - 22
     - 11.69 %

With 22 fingers the segment is 0.503 mm and the loop 2.013 mm. The predicted
frequencies are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 0.2 V
     - f at 0.6 V
     - f at 1.0 V
     - Tuning range
   * - typ
     - 15.62 GHz
     - 17.50 GHz
     - 17.71 GHz
     - 12.6 %
   * - ff
     - 16.15 GHz
     - 18.34 GHz
     - 18.60 GHz
     - 14.1 %
   * - ss
     - 15.40 GHz
     - 17.13 GHz
     - 17.31 GHz
     - 11.7 %

Far below about 12 GHz the base offset of one tap step makes the pair's current
lead the node voltage, so the cell reads as a negative capacitance, and
`pemring size rtwo` refuses such an f0 with that reason.

5 Harmonics and phase noise
===========================

The loaded line's cut-off lies at 2N / pi times f0, equation (2.16), and an odd
harmonic is sustained while (2 nh + 1) f0 stays below it, so
nh = floor(N / pi - 1/2), equation (2.20). Four cells give nh = 0, five give 1
and eight give 2.

The noise factor of the bipolar pair follows equations (3.15) and (3.16). The
pair passes noise only in the window of 4 VT around each zero crossing, so the
collector shot noise contributes 1/2 whatever the device size, and the base
resistance contributes rb Itail / (4 VT). Both are shared over nh + 1, because
the harmonics steepen the zero crossing. So F = 1 + (rb Itail / (4 VT) + 1/2) /
(nh + 1). The Leeson estimate carries the RTWO's half coefficient of equation
(3.8): L = F k T Rp / (2 V0^2) (f0 / (Q df))^2, with V0 the differential
amplitude.

The terms are taken from the sized ring as follows. Each tap node loses the
line loss of one segment, s (R' / Z0^2 + G') with the odd-mode Z0, its feed
resistor, the base load that its stub carries, and the varactor gate's bias
resistor, which the coupling capacitor's small reactance puts almost directly
on the node. The cell's amplitude is current-limited, V0 = 4 / pi Itail / g_node,
and the whole ring acts as N cells in parallel, Rp = 2 / (N g_node), with
Q = 2 pi f0 ((C' + C'stub) s + Cn) / g_node. rb is 1 / gx of the pair at typ. The
varactor's own and the followers' losses and the tail's noise are left out, as
the thesis leaves out the tail. The figures at typ are given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - base resistance rb
     - 28.5 ohm
   * - feed resistance
     - 199 ohm
   * - gate bias resistance
     - 902 ohm
   * - node resistance 1 / g_node
     - 127.8 ohm
   * - loaded Q
     - 4.10
   * - tap amplitude V0 / 2
     - 0.231 V
   * - noise factor F
     - 2.28
   * - phase noise at 1 MHz
     - -105.9 dBc/Hz

tests/rtwo.test holds the frequency equation (tight enough that dropping the
factor 2 of the round trip fails, which tests/faults/no_round_trip.patch plants
in a copy), the harmonic count at four, five and eight cells, the noise factor,
the amplitude, the cross-over plate and the Leeson estimate against hand
calculations written in the test.

6 Headroom
==========

Each corner's operating point of the cell gives the stack below, at the corner's
VCC (the typ value scaled by the kit's spread). A VCC that leaves the tails below
their saturation voltage at ss is refused. The edge lies between 1.36 V and
1.37 V at typ, and tests/rtwo.test holds 1.35 V refused and 1.38 V sized.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC
     - Feed drop
     - Ring DC
     - VBE
     - Tail VDS
     - Tail VDSAT
     - Margin
   * - typ
     - 1.500 V
     - 0.282 V
     - 1.218 V
     - 0.840 V
     - 0.358 V
     - 0.185 V
     - 0.172 V
   * - ff
     - 1.575 V
     - 0.266 V
     - 1.309 V
     - 0.885 V
     - 0.406 V
     - 0.159 V
     - 0.248 V
   * - ss
     - 1.425 V
     - 0.303 V
     - 1.122 V
     - 0.769 V
     - 0.328 V
     - 0.230 V
     - 0.098 V

7 Pre-layout model deck
=======================

The model deck draws each conductor as 2N segments of 8 RLGC sections. Each
section has R' at DC in series with a resistor and inductor in parallel, fitted
so that the section's resistance matches the line model at f0 and 3 f0, then
the self inductance, and C' to vss with G'. Facing sections of the two
conductors share the mutual capacitance and a coupling K, and each cross-over
structure adds its plate between the facing nodes at the quarter points and the
middle of every segment. Cell k drives tap k and tap k + N, and its base stubs
run as ladders from their landings. The benches feed ibias from a 300 uA
source, set vref to 0.85 V, load y0 with a selected bank path and y1 to y7
with unselected ones into a shared 125 fF, and kick the ring with damped
currents at the taps in the forward phase order. They settle 4 ns and measure
from 4 ns to 6 ns. The figures are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and vtune
     - Figures
   * - tap
     - typ, 0.6 V
     - f of the fundamental 16.77 GHz, steps of the fundamental within
       0.039 degrees of 45 and of the zero crossings within 0.35 degrees,
       spread 0.006 dB, strongest non-harmonic line -48.5 dBc at 19 GHz,
       tap amplitude 0.193 V, peak VCE 0.991 V, core current 11.7 mA,
       direction 1
   * - tune
     - ss, 0.2 V to 1.0 V
     - 14.73 GHz to 16.43 GHz, range 10.96 %
   * - op
     - typ, ff, ss, 0.6 V
     - least tail margin 0.171 V, 0.247 V and 0.096 V; highest thin-oxide
       voltage 1.008 V, 1.000 V and 1.000 V, each on a varactor
   * - compare
     - typ, 0.6 V
     - prediction 17.50 GHz against 16.77 GHz, ratio 0.958, within 10 %

The tuning range at ss is 0.7 points under its prediction (10.96 % against
11.69 %), and the frequency at typ lies 4.2 % under it. The predicted tap
amplitude of 0.231 V is 19 % over the simulated 0.193 V, because the estimate
leaves out the varactor's own loss and the followers.

Before the direction circuit, the symmetric ring at typ carried a second
oscillation at 47 GHz, -10.7 dBc at the taps, the third mode of section 1.2.1 of
the plan. It moved the zero crossings, so the phase error from zero crossings
read 11.6 degrees while the fundamental's steps stayed within 0.063 degrees
(case P1 of doc/design_review.rst). With the base offset of the direction
circuit the mode no longer lives, and the two phase errors agree within
0.31 degrees.

The model deck's own checks are held by tests/rtwo.test: one segment holds the
odd-mode L' s and C' s of the line model within 0.1 %, and the deck has 64
sections, 12 cross-over plates and 4 cells.
