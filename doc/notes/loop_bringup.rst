Loop bring-up
=============

The first closed loop was built in three stages, each swapping behavioural blocks for
transistors while the logic stayed the same co-simulated RTL (d_cosim with Verilator, the
library that ``make cosim`` builds). Every stage ran at 1.0 GHz with N = 20, in
acquisition gear, from the preset integral of 24 fine units. Every figure here is from
ngspice at tt with the kit's combined models.

Stage 1: behavioural loop
-------------------------

The oscillator was a d_osc whose control is the sum of the 48 bridged fine lines, with a
stand-in gain of 350 ppm a unit and fine 24 two units fast. A d_fdiv divided by 20 and a
d_dff clocked by the reference sampled the divided clock as the detector.

The loop locked, with the fine code settling at 26 as expected. Two things showed up:

* Started at an arbitrary phase, the loop closed 9.4 ns off after the start-up writes,
  and a bang-bang loop pulls that in only slowly (about 1700 cycles in a phase-domain
  estimate). We therefore place the divided clock so that the loop closes at the wanted
  phase. ``init_phase`` of d_osc does not move the edge linearly (above about 100 degrees
  the output gains a whole cycle), so the bench shifts the divider with d_fdiv's
  ``i_count`` (whole oscillator cycles early) and a d_buffer delay (the fraction).
* The loop held a static error of about +160 ps. The behavioural detector samples the
  divided clock through bridges whose timing follows the analog time points, and it was
  replaced in the next stage, so the offset was not pursued.

Stage 2: transistor detector and reference buffer
-------------------------------------------------

The reference came through ``ref_buf`` from a 50 ohm source, and ``bbpd`` took the bridged
divided clock. With the same stand-in oscillator the loop closed 37.5 ps late, settled
(phase error within 30 ps to the end) after 229 cycles and then stayed within about
-17 to +9 ps, with the code dithering between 25 and 27.

The 32 transistor drift cells were added for the start-up writes. All 32 latches came
out of the operating point set, and the writes left cells 0 to 15 set and 16 to 31
cleared. The cells cost about 95% of the CPU time of the deck (1536 device instances
against fewer than 100 for detector and buffer), and they do not switch again after the
writes because this logic has no drift tracker yet. The settling run therefore has two
parts: the start-up writes with the transistor cells, and the closed loop, whose
behavioural oscillator takes the drift states that the writes left.

Stage 3: transistor ring, converter and divider
-----------------------------------------------
