=====================================
RTWO core sizing and pre-layout model
=====================================

1 Sizing
========

``pemring size rtwo -f0 17.5e9 -cells 4 -phases 8 -vcc 1.5`` sizes the core in
about 17 s on 6 cores. It reads the metal stack from the kit's ITF file, computes
the line model, reads the loads of the last extraction from
designs/rtwo_loads.json, and runs the gain cell in ngspice at typ, ff and ss in
its post-layout form for each varactor of the ladder. It picks the smallest
varactor whose predicted tuning range at ss reaches the sizing target on a
segment that the core's floor plan holds, and sets the segment length from the
round-trip equation at typ and mid-tune. ``-loads none`` sizes a first pass
from the line model alone, and a missing or garbled loads file is refused. All
output is built under build/rtwo first, so a refused input writes nothing. The
files below are written on success.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - designs/rtwo.json
     - inputs, geometry, the ladder's attempts, the loads used, line model,
       stack, per-corner Cn, amplitude, frequencies, tuning range and headroom,
       phase-noise terms
   * - designs/rtwo_cell.json
     - the gain cell's design point with the chosen varactor
   * - cells/rtwo_cell.spice
     - the gain cell's schematic, for LVS
   * - cells/rtwo_core.spice
     - the LVS schematic of the core: four rtwo_cell with a, b, base_a and
       base_b on the one net ring, the tail bias mirror on ibias, y0 to y7
   * - build/rtwo/rtwo_cell.spice
     - the gain cell in its post-layout form, which the probe and the model
       deck include
   * - build/rtwo/rtwo_model.spice
     - the pre-layout model deck, subcircuit rtwo_model with the ports of
       rtwo_core and the tap nodes t0 to t7

Every figure in this document comes from that command at the commit that
adds section 8, unless a section names another run, and from
``pemring bench``, ``pemring check form`` and ``pemring compare`` run after it,
with ngspice 45 and the kit's models. The direction circuit and its benches are described in
doc/direction_study.rst.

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
run at its operating point with the tail mirror fed 300 uA, vref at 0.81 V and
the followers on the bank load of the follower bench. Antiphase AC currents go
into a and b, and ideal sources of the probe bench drive the base ports with
the phases that the forward wave gives them at their landings (base_a is b
advanced by one tap step, base_b is a delayed by it), returning the base
currents to ground. The admittance Y = I / V(a) gives the collector side,
Im(Y) / (2 pi f0), with the Miller terms of the pair, the coupled varactor, the
followers' tap capacitors and the feeds. The base port's own admittance gives
the base load that the stub carries to its landing tap, and Cn is the sum.

The cell is probed in the form that the extraction gives it. Each MOS device
is one finger of w / ng with pre_layout=0 and the fingers as m, which is the
collapsed form of ``pemring extract rtwo``, and each varactor gate carries the
fixed capacitance of its wiring from designs/rtwo_loads.json (17.1 fF). The
kit's MOS model keeps more bias-dependent gate charge in a multi-finger
device with pre_layout=1, so the schematic form overstated the varactor's
swing by half at L = 0.13 um. ``pemring check form`` runs the same probe on
signoff's extraction of rtwo_cell after a signoff run and holds the node swing
over vtune 0.2 V to 1.0 V at typ within 10 %. In .ci/run at commit 39aa65c it
read 83.48 fF in the post-layout form against 83.46 fF extracted. On the
cell of commit 4723c2b the extracted cell held 24 fF more at every tuning,
most of it the a node's own metal, which the core's extraction counts at the
tap (section 4).

The small-signal Cn is corrected in two ways for the ring's swing of about
0.23 V at each tap.

- The varactor's capacitance falls steeply between vtune 0.3 V and 0.6 V.
  The probe also steps vtune from -0.1 V to 1.3 V in 50 mV, which moves the
  gate-to-channel voltage as the gate's swing does, and takes the describing
  function of that curve, (2 / pi) times the integral over 0 to pi of
  Cn(v + A cos t) sin^2 t, with A the gate's swing (the probe's gate-to-tap
  ratio, about 0.9, times the tap amplitude).
- Through the base drive, the pair's small-signal transconductance reads as
  a capacitance of about -20 fF at typ, -53.5 fF at ff and +0.8 fF at ss (the
  probe with both bases held at the ring's common mode against the probe
  with the drive). A pair that switches its whole tail current gives only
  the fundamental of tanh(v / 2 VT) against its slope at zero, 0.20, 0.16 and
  0.26 of it at the predicted amplitude, so only that share is kept.

The tap amplitude for both is the current-limited amplitude of section 6, at
the segment that the small-signal Cn gives. The figures of the chosen cell
(7 fingers of 10 um at L = 0.25 um) are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cn at vtune 0.2 V
     - Cn at 0.6 V
     - Cn at 1.0 V
     - Base load at 0.6 V
     - Cn at 0.6 V over the swing
   * - typ
     - 209.2 fF
     - 128.0 fF
     - 125.7 fF
     - 10.4 fF, 1.17 mS
     - 150.5 fF
   * - ff
     - 183.9 fF
     - 99.2 fF
     - 96.8 fF
     - 11.0 fF, 1.01 mS
     - 151.7 fF
   * - ss
     - 221.6 fF
     - 145.0 fF
     - 141.8 fF
     - 9.4 fF, 1.32 mS
     - 152.4 fF

4 Loads of the extraction
=========================

``pemring extract rtwo`` writes designs/rtwo_loads.json with its generator
line. Capacitance to the other conductor and between stubs counts twice, as
in the odd mode. Its figures are given below, from the extraction of the core
drawn at the segment of this commit.

.. list-table::
   :header-rows: 1

   * - Load
     - Value
     - From
   * - tap wiring, mean of 8
     - 34.8 fF (33.6 fF to 35.7 fF)
     - the tap's section less the plain conductor over its length, with the
       cell's inner nets taken at the tap
   * - varactor gate wiring, mean of 8
     - 17.1 fF
     - every capacitor on the gate net
   * - conductor with its under-passes
     - 0.1477 pF/mm
     - the ring's sections less the tap excess, over the ring's length
   * - plain TopMetal2 conductor
     - 0.1033 pF/mm
     - sections over 20 um with nothing under them (for reference)
   * - stub
     - 0.1149 pF/mm
     - the stubs' sections over their length
   * - stub length over the segment
     - 0.684
     - 342.2 um of stub against 494.4 um of segment

size rtwo puts the gate wiring into the cell, adds the tap wiring to Cn, and
takes the conductor's figure as C' of the ring and the stub's figure times its
share of the segment as C' of the stub. The cross-over plates of the line
model are then left out, because the drawn conductor holds its under-passes.
Without a loads file (``-loads none``) the line model's odd-mode C', the
stub's line model over one segment and the cross-over plates stand in.

5 Frequency, varactor and segment length
========================================

A wave passes all 2N segments once per period, so
f0 = 1 / (2 N sqrt(L' s ((C' + C'stub) s + Cn))), equation (2.19) of the thesis
with the stub running beside each segment. L' is the line model's odd mode,
C' and C'stub come from section 4, and Cn is the swing-averaged Cn of
section 3 with the tap wiring. The segment length s solves this equation at
typ and mid-tune, and the same s then gives the frequency at every corner and
tuning. The tuning range is the span over the centre of the two ends,
(f_max - f_min) / ((f_max + f_min) / 2), as the specification defines it.

The varactor is sized for 11.5 % predicted at ss, which leaves the margin of
the first sizing over the 10 % that the extracted core must reach. The ladder
takes each varactor length in turn (0.2 um, 0.25 um and 0.3 um) and, at
each, fingers of 10 um from 4 upward, probed four finger counts at a time. It
stops a length once the segment falls under 490 um, and ends where the
fewest fingers of a length already do, since a longer varactor only
shortens the segment. The core's floor plan needs at least 487.4 um, where the
b stub's detour to equal length meets the channel's corner (case K2 of
doc/design_review.rst). The steps that the ladder ran are given below. The
row of 0.13 um comes from the ladder of commit 37c84b0, which still began
there; 0.13 um is no longer tried.

.. list-table::
   :header-rows: 1

   * - Length
     - Fingers
     - Tuning range at ss
     - Segment
   * - 0.13 um
     - 4, 5, 6, 7, 8, 10
     - 2.04 %, 2.44 %, 2.80 %, 3.13 %, 3.43 %, 3.96 %
     - 550.1 um to 484.3 um
   * - 0.2 um
     - 4, 5, 6, 7, 8, 10
     - 5.79 %, 6.82 %, 7.73 %, 8.53 %, 9.25 %, 10.44 %
     - 541.2 um to 471.1 um
   * - 0.25 um
     - 4, 5, 6, 7
     - 8.30 %, 9.69 %, 10.89 %, 11.93 %
     - 535.0 um to 494.3 um

At 0.2 um the goal would need about 12 fingers, whose segment of 477 um the
floor plan cannot hold, so the ladder takes 7 fingers at 0.25 um. The
coupling capacitor stays at 25 um square, which the ladder does not vary; a
smaller one would pass less of the varactor's swing to the node and take
tuning range from a floor plan that has none to spare. The
segment is 0.4943 mm and the loop 1.977 mm. The predicted frequencies are
given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 0.2 V
     - f at 0.6 V
     - f at 1.0 V
     - Tuning range
   * - typ
     - 15.69 GHz
     - 17.50 GHz
     - 17.77 GHz
     - 12.4 %
   * - ff
     - 15.60 GHz
     - 17.47 GHz
     - 17.76 GHz
     - 13.0 %
   * - ss
     - 15.78 GHz
     - 17.45 GHz
     - 17.78 GHz
     - 11.9 %

Far below about 12 GHz the base offset of one tap step makes the pair's current
lead the node voltage, so the cell reads as a negative capacitance, and
`pemring size rtwo` refuses such an f0 with that reason. Far above 17.5 GHz no
varactor leaves a segment that the floor plan holds, which is refused too.

6 Harmonics and phase noise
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
Q = 2 pi f0 ((C' + C'stub) s + Cn) / g_node with the loads and the
swing-averaged Cn of sections 3 and 4. rb is 1 / gx of the pair's side (its
two unit transistors in parallel) at typ. The
varactor's own and the followers' losses and the tail's noise are left out, as
the thesis leaves out the tail. Noise on vtune, which the tuning buffer adds
and Kvco turns into phase noise, is also left out, so the estimate holds only
for a quiet vtune. V0 is the current-limited bound. The tap bench of the
model deck gives less (section 9), so the estimate is optimistic by
20 log10 of their ratio. The figures at typ are given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - base resistance rb
     - 27.6 ohm
   * - feed resistance
     - 199 ohm
   * - gate bias resistance
     - 902 ohm
   * - node resistance 1 / g_node
     - 127.9 ohm
   * - loaded Q
     - 4.18
   * - tap amplitude V0 / 2
     - 0.231 V
   * - noise factor F
     - 2.26
   * - phase noise at 1 MHz
     - -106.1 dBc/Hz

tests/rtwo.test holds the frequency equation (tight enough that dropping the
factor 2 of the round trip fails, which tests/faults/no_round_trip.patch plants
in a copy), the harmonic count at four, five and eight cells, the noise factor,
the amplitude, the cross-over plate and the Leeson estimate against hand
calculations written in the test.

7 Headroom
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
     - 0.357 V
     - 0.185 V
     - 0.172 V
   * - ff
     - 1.575 V
     - 0.266 V
     - 1.309 V
     - 0.886 V
     - 0.406 V
     - 0.159 V
     - 0.247 V
   * - ss
     - 1.425 V
     - 0.303 V
     - 1.122 V
     - 0.770 V
     - 0.327 V
     - 0.230 V
     - 0.098 V

8 Passes of sizing, layout and extraction
=========================================

The loads depend on the layout, and the layout on the segment, so sizing,
``pemring layout rtwo`` and ``pemring extract rtwo`` were repeated until the
segment moved by less than 1 %. Only the stubs and the conductor follow the
segment, so each pass moves it by a small part of the one before. The passes
are given below, each with the loads file of the extraction before it.

.. list-table::
   :header-rows: 1

   * - Pass
     - Loads from
     - Varactor
     - Segment
     - Outcome
   * - 1
     - the first core (22 x 10 um at 0.13 um, 503.2 um)
     - 8 x 10 um at 0.25 um
     - 509.2 um
     - drawn and extracted; a first try without the floor plan's limit took
       14 fingers at 0.2 um and 455.7 um, which the layout generator refuses
   * - 2
     - pass 1
     - 12 x 10 um at 0.2 um
     - 476.5 um
     - the cut layout joined two stub pieces (case K2), so the limit became
       490 um and the pass was taken again with 8 x 10 um at 0.25 um,
       513.1 um
   * - 3
     - pass 2
     - 8 x 10 um at 0.25 um
     - 513.3 um, +0.04 %
     - the tap bench on this extraction ran at 16.41, 16.78 and 15.95 GHz at
       typ, ff and ss, 6.6 % to 9.9 % under the prediction, which led to the
       swing-averaged Cn of section 3 (case K1)
   * - 4
     - pass 3, with the swing-averaged Cn
     - 7 x 10 um at 0.25 um
     - 496.6 um
     - drawn and extracted
   * - 5
     - pass 4
     - 7 x 10 um at 0.25 um
     - 496.293 um, -0.06 %
     - drawn (496.291 um on the 5 nm grid) and extracted, which sized to
       496.273 um; signoff's drc found the plane's bands overlapped (case
       K3), and the plane was mended
   * - 6
     - pass 5 drawn again with the mended plane (496.291 um)
     - 7 x 10 um at 0.25 um
     - 496.293 um, +0.004 % from 496.273 um
     - drawn and extracted
   * - 7
     - pass 6, with each pair side as two unit transistors
     - 7 x 10 um at 0.25 um
     - 495.905 um
     - drawn and extracted; the longer collector rail raised the tap wiring
       from 33.5 fF to 34.8 fF
   * - 8
     - pass 7
     - 7 x 10 um at 0.25 um
     - 494.354 um, -0.31 %
     - drawn and extracted; the committed designs/rtwo_loads.json
   * - 9
     - pass 8
     - 7 x 10 um at 0.25 um
     - 494.337 um, -0.003 %
     - the committed design point

9 Pre-layout model deck
=======================

The model deck draws each conductor as 2N segments of 8 RLGC sections. Each
section has R' at DC in series with a resistor and inductor in parallel, fitted
so that the section's resistance matches the line model at f0 and 3 f0, then
the self inductance, and C' to vss with G'. Facing sections of the two
conductors share the mutual capacitance and a coupling K. With a loads file,
the drawn conductor's excess over the line model's odd-mode C' goes to vss on
every section, each tap carries its wiring load, the stubs carry the drawn
stub's C', and the cross-over plates are left out because the drawn C' holds
them. The gain cells are included in their post-layout form with the gate
wiring (build/rtwo/rtwo_cell.spice). Cell k drives tap k and tap k + N, and its
base stubs run as ladders from their landings. The benches feed ibias from a
300 uA source, set vref to 0.81 V, load y0 with a selected bank path and y1 to
y7 with unselected ones into a shared 125 fF, and kick the ring with damped
currents at the taps in the forward phase order. They settle 4 ns and measure
from 4 ns to 6 ns. The figures are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and vtune
     - Figures
   * - tap
     - typ, ff, ss, 0.6 V
     - f of the fundamental 17.28, 17.82 and 16.65 GHz; steps of the
       fundamental within 0.039 degrees of 45 and of the zero crossings within
       0.061 degrees; spread under 0.006 dB; strongest non-harmonic line
       -48.5 dBc at 19.5 GHz (typ); least tap amplitude 0.191, 0.204 and
       0.154 V; peak VCE 0.986, 1.006 and 0.9225 V; core current 11.7, 12.3
       and 11.3 mA; direction 1
   * - tune
     - ss, 0.2 V to 1.0 V
     - 15.00 GHz to 16.81 GHz, range 11.42 %
   * - op
     - typ, ff, ss, 0.6 V
     - least tail margin 0.171 V, 0.246 V and 0.096 V; highest thin-oxide
       voltage 0.981 V, 0.975 V and 0.971 V, each on a varactor
   * - compare
     - typ, 0.6 V
     - prediction 17.50 GHz against 17.28 GHz, ratio 0.987, within 10 %

The tuning range at ss is 0.5 points under its prediction (11.42 % against
11.93 %). The model deck runs 1.7 %, 2.6 % and 0.8 % over the extracted core at
typ, ff and ss (section 10). Its tune bench prints the range and no longer
judges it, because the model deck holds no more of the layout than the loads
file gives it; the tuning_range row is judged on the extracted core.

A longer varactor falls further in capacitance towards vtune_max, so its
coupling capacitor passes a larger share of the ring swing to its gate there.
vref was lowered from 0.85 V to 0.81 V for this (case H4 of
doc/design_review.rst). The startup
bench at ff, with every source ramped in 100 ps and bursts of seed 1, gives
the figures below on the model deck of this commit.

.. list-table::
   :header-rows: 1

   * - vref
     - Highest thin-oxide voltage, vtune_max
     - Start time, vtune_min
     - Direction
   * - 0.81 V
     - 1.290 V (xcell1.varactor_b)
     - 2.51 ns
     - 1
   * - 0.85 V (run by hand with the bench's vref set to 0.85 V)
     - 1.302 V (xcell1.varactor_b)
     - 2.51 ns
     - 1

Before the direction circuit, the symmetric ring at typ carried a second
oscillation at 47 GHz, -10.7 dBc at the taps, the third mode of section 1.2.1 of
the plan. It moved the zero crossings, so the phase error from zero crossings
read 11.6 degrees while the fundamental's steps stayed within 0.063 degrees
(case P1 of doc/design_review.rst). With the base offset of the direction
circuit the mode no longer lives, and the two phase errors agree within
0.03 degrees.

The model deck's own checks are held by tests/rtwo.test: one segment holds the
odd-mode L' s of the line model and the drawn conductor's C' s within 0.1 %,
and the deck has 64 sections, a wiring load on each of the 8 taps, no
cross-over plate and 4 cells.

10 Extracted core against the prediction
========================================

``signoff run signoff/rtwo.toml`` judges the core on its own extraction, and
``pemring compare core`` holds the prediction of section 5 against its f_mid
at each corner. The figures below come from ``signoff run signoff/rtwo.toml
--only spec`` by hand on the extraction that wrote the committed
designs/rtwo_loads.json (segment 494.354 um, pass 8 of section 8), and
``pemring compare core`` on its report. .ci/run at commit 39aa65c, on the
layout of the committed design point (pass 9), read the same figures to the
printed digits, but for the mismatch samples (section 11 of
doc/rtwo_core_layout.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted f_mid
     - Extracted f_mid
     - Ratio
     - Predicted tuning
     - Extracted tuning
   * - typ
     - 17.50 GHz
     - 16.99 GHz
     - 0.971
     - 12.4 %
     - 11.84 %
   * - ff
     - 17.47 GHz
     - 17.37 GHz
     - 0.995
     - 13.0 %
     - 12.38 %
   * - ss
     - 17.45 GHz
     - 16.52 GHz
     - 0.947
     - 11.9 %
     - 11.21 %

The prediction runs over the extracted core by up to 5.3 %, at ss. The model
deck's tap bench lies 1.7 %, 2.6 % and 0.8 % over the extracted core at typ,
ff and ss, so at ss most of the error lies between the prediction and the
model deck, which the swing-averaged Cn of section 3 does not close there.
Its cause was not traced. The other rows of the tap bench stay met: phase
error 0.65, 0.67 and 0.46 degrees, 2.80 degrees at worst over the 20 mismatch
samples of phase_error_mc and 3.29 degrees over the 60 of the project row
phase_error_mc_tail, spread 0.143 dB, peak VCE 1.031 V, core current
12.30 mA, thin-oxide voltage 0.988 V and the systematic check 0.65 degrees,
each the worst over the corners.

11 Study of the varactors in the NQS form
=========================================

The benches and sign-off use the kit's quasi-static MOS model, which has no
channel resistance, so a longer varactor's loss does not show in them. The
study tests/cases/core/nqs_study.tcl runs the extracted core at ss with the
eight varactor instances as extracted and with rfmode=1 added, which selects
the kit's NQS form. Each run ramps every source in 100 ps, starts from the
start-up bench's bursts of random phase (seed 1) instead of a kick, and runs
16 ns at 1 ps. The start time is the time to 90 % of the final envelope, and
the amplitude is half the peak-to-peak of each tap over the last 2 ns. The
run was made by hand on the extraction of pass 6 of section 8 (segment
496.293 um, each pair side one npn13G2 of Nx = 2, the design point of commit
4723c2b), with ``tclsh tests/cases/core/nqs_study.tcl ss 1 16``; it was not
run again on the core of pass 8.

.. list-table::
   :header-rows: 1

   * - Varactor form
     - vtune
     - Start time
     - f
     - Tap amplitude, mean and least
     - Direction
   * - quasi-static
     - 0.2 V
     - 4.96 ns
     - 14.93 GHz
     - 0.179 V, 0.178 V
     - 1
   * - quasi-static
     - 0.6 V
     - 5.21 ns
     - 16.56 GHz
     - 0.164 V, 0.163 V
     - 1
   * - quasi-static
     - 1.0 V
     - 5.51 ns
     - 16.72 GHz
     - 0.161 V, 0.160 V
     - 1
   * - NQS
     - 0.2 V
     - 9.87 ns
     - 14.90 GHz
     - 0.119 V, 0.118 V
     - 1
   * - NQS
     - 0.6 V
     - 7.23 ns
     - 17.07 GHz
     - 0.138 V, 0.137 V
     - 1
   * - NQS
     - 1.0 V
     - 6.37 ns
     - 17.25 GHz
     - 0.143 V, 0.142 V
     - 1

In the NQS form the ring starts from noise at every tuning and keeps its
swing, in the forward order. The varactor's channel loss costs a third of the
swing at vtune 0.2 V, where the channel is in strong inversion, and 11 % to
16 % at 0.6 V and 1.0 V, and it doubles the start time at 0.2 V to 9.9 ns,
inside the 20 ns of the startup row. The NQS form also takes less
capacitance at f0 near mid-tune, so the ring runs 3 % faster at 0.6 V and
1.0 V, and the span over the tuning range grows from 11.3 % to 14.6 %. The
signed-off netlist stays in the quasi-static form, so these figures are a
study and no row is judged on them.
