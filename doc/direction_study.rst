==================================================
Direction of rotation on the pre-layout model deck
==================================================

1 Circuit
=========

Each pair's base leaves rtwo_cell through its own port (base_a, base_b) and a
base resistor at the cell (rppd, 1 um by 1.3 um, about 400 ohm). Outside the
cell, a Metal5 stub of 2 um runs one segment to its landing, the tap one
segment upstream on the opposite conductor. pair_a's base, whose collector
drives tap k, lands at tap k + N - 1, and pair_b's base, whose collector
drives tap k + N, lands at tap k - 1. The forward wave reaches the base 45
degrees early, which cancels the lag of the base resistor and the pair, and the
reverse wave reaches it 45 degrees late, which doubles it. Every cell stays
identical. In the LVS schematic the stubs and base ports are part of the one
ring net, and the model deck draws each stub as a ladder of 8 sections.

The stub's values come from the line model for a 2 um Metal5 strip 3.59 um over
the Metal1 plane: L' = 0.478 nH/mm, C' = 0.063 pF/mm and R' = 48.5 ohm/mm at
17.5 GHz. The vss shield between the two stubs of a cell is not in this model,
so C' reads low. `pemring size rtwo` counts each stub's capacitance in the
round trip (it runs one segment, so it adds to C') and the base load that the
stub carries to its landing. The cell probe drives the base ports with the
phases that the forward wave gives them (ideal sources of the probe bench
build base_a from b advanced by one tap step and base_b from a delayed by it),
so Cn holds the collector side with its Miller terms, and the base load is
taken at the base port.

Two more changes serve the start-up of section 4. The varactor gate's bias
resistor is 0.5 um by 1.5 um (902 ohm at typ), which with the 0.94 pF coupling
capacitor gives a time constant near 0.9 ns, and vref is 0.85 V. The varactor
is then sized again for the tuning target and has 22 fingers of 10 um, and the
round trip gives 0.503 mm segments.

2 Benches and measurement
=========================

Both benches run the model deck build/rtwo/rtwo_model.spice with the bank load
of the other benches (y0 selected).

The direction bench (``pemring bench direction``) launches a forward and a
reverse wave in two runs of 2 ns with no noise. The launch is a current into
every tap with the phase pattern of one direction under a Gaussian envelope of
30 ps (1.5 uA peak), which leaves a wave of about 1 mV and starts and ends
without a step that would excite the other direction. The eight taps are mixed
down at f0, averaged over one period, and split into the forward and reverse
waves by their phase pattern. Each growth rate is the slope of the log of the
launched wave from 150 ps (the end of the launch) over at most 0.4 ns, while
the wave stays under a tenth of its final amplitude and leads the other
direction. A_noise is the kT/C noise of one tap node, with C the line over one
segment, Cn, the stub and the cross-over loads. The margin is
m = (sigma_f - sigma_r) / sigma_f x ln(A_final / A_noise). A ring that does not
reach ten times A_noise has not started, and its margin is 0.

The startup bench (``pemring bench startup``) ramps VCC, vccbuf, vref, vtune and
ibias together in 100 ps. At the end of the ramp every tap gets a damped current
burst of 0.2 uA (decay 5e9 /s) with a phase drawn from a seeded generator, so
the seed decides the weights of the two directions. ngspice's transient noise
sources were not used. The run stops at 8 ns, a fixed count of at most 16000
steps, and not once the amplitude has settled (a listed miss). t_start_ns is
the first time the larger of the two waves reaches 90 % of its final value.
The direction comes from the phases of the fundamental over the last 1 ns: 1 for
the order of the plan (tap k+1 lagging tap k by 45 degrees), -1 for the reverse,
0 for no travelling wave. lv_peak_v is the largest voltage across two terminals
of any thin-oxide device over the whole run.

tests/direction.test holds the measurement code on synthetic taps written by
tests/cases/direction/cases.tcl: a forward wave whose growth rate (2e10 /s) and
90 % time (0.510 ns, from the logistic by hand) are worked in the test, a
reverse wave, a wave at half the rate, a standing wave, a latched ring, a ring
that starts after the window, margins just either side of 4, and a missing
vector and a garbled line, which must fail.

3 The symmetric ring
====================

The symmetric ring lands each base at the opposite tap of its own cell
(landing offset 0) and is otherwise the chosen circuit. It was run with
``tclsh tests/cases/direction/study.tcl symmetric offset 0 tap 0``, and its
figures are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_f
     - sigma_r
     - Margin m
   * - typ
     - 7.79e9 /s
     - 7.79e9 /s
     - 0.0
   * - ff
     - 1.66e10 /s
     - 1.66e10 /s
     - 0.0
   * - ss
     - -8.5e7 /s
     - -8.5e7 /s
     - 0, no start

Both launches grow at the same rate to every digit printed, so the ring has no
preference, and at ss the base resistor's lag without the offset leaves it
without the gain to start. Five noise starts at typ (seeds 1 to 5) ended in the
directions 1, -1, -1, 1 and 1, each at 14.46 GHz. The direction is therefore set
by the seed of the bursts and not by the deck: the ring is the same under a
shift of one segment, because every cell and stub is identical and a cell's two
halves are alike, and only the bank load (y0 selected) breaks that symmetry.
The symmetric ring of the first gain cell (bases tied inside the cell, with no
base resistor) gave the same picture: m = 0 at typ and the directions -1, 1, -1,
1 and 1 over the same seeds, with a 47 GHz third mode at -10.7 dBc.


4 Start-up and the varactor gate
================================

When the supplies come up together in 100 ps, the tail mirror's gates charge
from the 300 uA reference for about 2 ns, so the tails carry little current and
the ring DC rises towards VCC (1.52 V at ff) before it settles at 1.31 V. The
varactor gate follows the ring through its coupling capacitor, so its peak is
set by this overshoot, by the coupling ratio and by how fast its bias pulls it
back to vref. The steady gate peak is 1.00 V on the op bench. The attempts at
ff and vtune_max, the worst case, are given below. Each was sized again for the
tuning target (so the finger count changes) and run with
``tclsh tests/cases/direction/study.tcl NAME vref V bias_l L corners '' seeds ''
tap 0 starts '{ff 1.0} {typ 1.0}'``.

.. list-table::
   :header-rows: 1

   * - Variant
     - Bias time constant
     - vref
     - Fingers
     - lv_peak_v at ff, vtune 1.0 V
     - lv_peak_v at typ, vtune 1.0 V
   * - f3_tau19_vref10
     - 1.9 ns (3.4 um)
     - 1.0 V
     - 18
     - 1.386 V
     - 1.343 V
   * - f3_tau09_vref10
     - 0.9 ns (1.5 um)
     - 1.0 V
     - 18
     - 1.345 V
     - 1.307 V
   * - f3_tau09_vref09
     - 0.9 ns
     - 0.9 V
     - 20
     - 1.312 V
     - 1.276 V
   * - chosen
     - 0.9 ns
     - 0.85 V
     - 22
     - 1.293 V
     - 1.258 V

Bringing the time constant under 2.3 ns, as case F3 of the review asks, is not
enough on its own, because the peak comes within 0.5 ns of the ramp. A
reference current of twice and four times the value, with the mirror scaled so
that the tails keep their current, charges the tail gates faster. On the first
variant it lowered the peak at ff from 1.386 V to 1.379 V and 1.364 V
(``study.tcl NAME vref 1.0 bias_l 3.4e-6 bias_scale 2`` and ``bias_scale 4``,
with the same other keys), and it is not used. The chosen circuit lowers vref to 0.85 V and keeps 27 mV below
1.32 V at ff. The case of D2, with VCC ramped alone (``pemring bench startup
-corner typ,ff -ramp vcc``), is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Varactor gate peak
     - lv_peak_v
     - Start
     - Direction
   * - typ
     - 1.596 V
     - 1.596 V, varactor at vtune 1.0 V
     - 0.90 ns
     - 1
   * - ff
     - 1.603 V
     - 1.603 V, varactor at vtune 1.0 V
     - 0.56 ns
     - 1

With VCC ramped alone, vref and vtune stand at their values from the start, the
ring steps up under the gate, and the gate peaks 0.75 V over vref. This is the
case the review described, and it stays a case: every bench ramps all supplies
and references together, and a system that powers VCC first would need the
gate clamped.


5 Variants of the base resistor
===============================

Three base resistors were compared with everything else as chosen, each with
``tclsh tests/cases/direction/study.tcl NAME base_l L seeds ''``. The figures
are given below, with the tap bench at typ.

.. list-table::
   :header-rows: 1

   * - Variant
     - Base resistor
     - Fingers
     - m at typ, ff, ss
     - Amplitude at ss
     - f at typ
     - Phase error (crossings, fundamental)
     - Spread
   * - r300
     - 0.9 um, about 300 ohm
     - 20
     - 8.75, 7.18, 13.47
     - 0.185 V
     - 16.37 GHz
     - 0.27, 0.041 deg
     - 0.006 dB
   * - chosen
     - 1.3 um, about 400 ohm
     - 22
     - 11.2, 8.09, 25.0
     - 0.158 V
     - 16.77 GHz
     - 0.35, 0.039 deg
     - 0.006 dB
   * - r500
     - 1.67 um, about 500 ohm
     - 24
     - 15.3, 9.33, 32.1
     - 0.0016 V
     - 16.90 GHz
     - 0.21, 0.036 deg
     - 0.006 dB

A larger base resistor adds lag for both waves: the reverse wave decays faster,
and the forward wave grows more slowly. At 500 ohm the ring at ss settles at
1.6 mV, which is no oscillation. 300 ohm keeps more amplitude, and its reverse
wave still grows slightly at ff (sigma_r = 1.1e9 /s). 400 ohm, the value of the
plan's study, keeps the reverse wave decaying at every corner with a margin of
at least 8 and 0.158 V at ss.


6 The chosen circuit
====================

The chosen circuit was run with the commands below on the design point that
``pemring size rtwo`` writes. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Command
     - Figures
   * - pemring bench direction
     - m = 11.2, 8.09 and 25.0 at typ, ff and ss; sigma_f = 1.41e10, 2.53e10
       and 5.08e9 /s; sigma_r = -7.22e9, -1.84e9 and -1.29e10 /s; A_final =
       0.196, 0.207 and 0.158 V against A_noise of 0.119, 0.110 and 0.134 mV
   * - pemring bench direction -corner typ -mc 5
     - least m 11.26 (sample 1) over mismatch samples 1 to 5
   * - pemring bench startup -corner typ,ff,ss
     - direction 1 at both tuning ends of every corner; latest start 2.75 ns,
       2.52 ns and 5.37 ns; lv_peak_v 1.258 V, 1.293 V and 1.213 V, each on a
       varactor at vtune 1.0 V
   * - pemring bench startup -corner typ -mc 5
     - direction 1 for every sample at both tuning ends; latest start
       2.78 ns; lv_peak_v at most 1.261 V
   * - pemring bench tune -corner ff
     - 15.52 GHz to 17.48 GHz; the strongest line that is not a harmonic lies
       under -48 dBc at vtune 0.2 V, 0.6 V and 1.0 V, at the leakage floor of
       the window, so no other mode lives at the tuning ends
   * - pemring bench tap
     - 16.77 GHz at typ, steps within 0.35 degrees at the zero crossings and
       0.039 degrees on the fundamental, spread 0.006 dB

The margin of 4 is met at every corner and sample with room, and every
noise-started run at every corner, tuning end and sample settles forward. The
benches run on the pre-layout model deck; the rows direction_margin and
startup_direction of signoff/rtwo.toml wait for the extracted core.

