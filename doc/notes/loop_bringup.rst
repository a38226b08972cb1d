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
(phase error within 30 ps to the end of a 600-cycle run) after 229 cycles and then stayed
within -26 and +16 ps, with the code dithering between 25 and 28.

The 32 transistor drift cells were added for the start-up writes. All 32 latches came
out of the operating point set (with a later drift cell, all 32 cleared), and the writes
left cells 0 to 15 set and 16 to 31 cleared. The cells cost about 95% of the CPU time of the deck (1536 device instances
against fewer than 100 for detector and buffer), and they do not switch again after the
writes because this logic has no drift tracker yet. The settling run therefore has two
parts: the start-up writes with the transistor cells, and the closed loop, whose
behavioural oscillator takes the drift states that the writes left.

Stage 3: transistor ring, converter and divider
-----------------------------------------------

The ring, converter and divider were measured open loop through the analog top, with
its control lines held by sources through 1 kohm, and the same top then ran closed with
the logic for ten reference cycles. The first band search counted the ring's second to
fourth cycles after the start-up kick, but an open run of the transistor deck showed the ring wandering for about 3 ns
after the kick (periods of 0.84, 0.78, 1.16 and 1.0 ns), so the count now starts after
3 ns. The next run picked the band above the target instead of the nearer one below,
and its settling run slipped cycles (see the note on the band residual).

With both fixed, the bench gave the results below at tt. The bench script ran outside
``signoff sim``, with the header that signoff writes for tt and the leaf cells as they
stood at the start of the run, because the whole run took 58 minutes and the bench then
had 40. It has not yet run through ``signoff sim``, nor at ss and ff.

==========================================================  ======================
Figure                                                      Value
==========================================================  ======================
Band chosen, fine 24, drift at mid                          82
Ring at fine 12, 24, 36 (sweep, 50 steps a cycle)           1.00512, 1.00081,
                                                            0.99797 GHz
Mean fine gain over codes 12 to 36                          298 ppm a unit
One drift cell at fine 24                                   15.0 fine units
Open count of the transistor deck at fine 24                1.000745 GHz (+745 ppm)
Drift latches set out of the operating point                0 of 32
Drift latches after the start-up writes                     0 to 15 set, 16 to 31
                                                            cleared
Settling run, phase error when the loop closed              +37.6 ps
Settling run, first cycle of the final stretch in lock      442
Settling run, largest phase error in the last 200 cycles    13.7 ps
Settling test (``settled``)                                 1
Transistor run, preset fine code                            27.15
Transistor run, divided periods not of 20 ring cycles       0 of 10
Transistor run, corrections of the wrong sign               0 of 6 judged
==========================================================  ======================

The ten transistor cycles ran at 50 trapezoidal steps a ring cycle (see the note on the
cost of the whole transistor run). The phase error at the detector on each regular
reference edge was, in ps:

=====  =====  =====  =====  =====  =====  =====  =====  =====  =====
0      1      2      3      4      5      6      7      8      9
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====
50.8   38.9   28.3   16.4   10.0   -1.1   -13.3  -25.9  -28.1  -29.2
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The run was meant to start 60 ps late. The bench placed the first regular edge as if the
ring ran at the preset from the start pulses on, but the filter's first code is
registered on that edge, so the ring ran at fine 24 until then, as in the open count.
The bench now takes the open count's divided edge as it is. The phase fell by about
12 ps a cycle, where the proportional step alone (0.88 units in acquisition gear) gives
about 5 ps, so the preset left the ring roughly 300 ppm fast. The fine gain between
codes 24 and 36 is not even, and a preset read off three measured codes carries that
error.

The local fine gain is not even (358 ppm a unit between codes 12 and 24, 236 ppm
between 24 and 36), so the behavioural ring interpolates between the measured codes
rather than using one gain, and the transistor run's preset is read off the same table.

Judging the correction signs
----------------------------

A bang-bang loop corrects every cycle, and the sigma-delta moves the applied code by a
unit against the filter now and then, so the sign of one cycle's code change says
little. The bench judges cycle k from three measured things:

* the phase error at the detector on reference edge k (divided clock minus reference,
  taken on the transistor waveforms at the detector's inputs),
* the change of the filter output y, before the sigma-delta, registered on edge k + 1,
  which has the sign of the decision the logic took whatever the integral does, and
* the slope of the mean ring period against the applied code over the run's divided
  periods, which gives the ring's direction.

The correction of cycle k is right when the change of y times the sign of that slope
lengthens the period after a divided edge that came early, and shortens it after a late
one. Cycles within 20 ps of zero, the specification's static phase error, are not judged,
because a sound detector may call them either way. A dither step changes the code but
not y, so it can't turn a right verdict into a wrong one, and a swapped detector, filter
or ring sign turns every judged cycle wrong. The tests of ``txpll.lock`` hold these
cases.
