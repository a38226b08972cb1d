Model replay of the ten transistor cycles
=========================================

Row model_agreement compares the phase correction of the lock bench's ten transistor cycles
with the model's replay of them from the same start. The model must not borrow its gain from
the transistor deck, or it agrees whatever its own parameters are (review row P5). So
``txpll.lock_model`` makes its own block run of the dco at the lock bench's corner and band,
and takes from the transistor deck only the start phase and the preset's frequency offset.

Block run
---------

The dco runs alone, open loop, in the loop bench's ring deck (its deck builders are loaded
from benches/loop.py), loaded by the converter and stepped through fine 24, then the code on
the preset's side of 24, then the other of 12 and 36. Each window counts 20 ring cycles at the
ten cycles' own 50 steps a cycle (20 ps at 1 GHz), after 12 cycles of settling from the start
and 5 after each step of the fine lines. The deck merges the held units and cells with the
loop bench's grouping. The whole dco repeats the first two windows side by side with it, and
the run fails when the two count more than 100 ppm apart.

The model's gain is the local gain over the span that holds the preset (24 to 36 for a preset
above 24). The replay builds a constant-gain oscillator through the preset offset at the preset
code, calibrates Kp on it with the sequencer's counts at 12 and 36, and runs nine reference
cycles with the logic's fixed-point filter and sigma-delta in acquisition gear. Both the local
gain and the calibrated gain are printed.

The closed deck hands the fine lines to the logic 2 ns before its first regular edge, and on
that edge the logic registers the first cycle's code from the decision it holds from reset,
which is late. The first cycle therefore runs at the preset minus 4 Kp, not at code 24, and the
replay does the same (``first_decision=False``).

Results at tt
-------------

The block runs below were made by ``txpll.lock_model.model_agreement`` outside signoff, with
the header, the leaf netlist and the ten-cycle figures of the last tt lock bench run
(``signoff sim signoff/txpll.toml lock --corner tt``, schematic: band 79, preset 26.7382,
preset offset -6.82 ppm, Kp 0.1768 unit from the lock bench's 367.7 ppm, phases from +59.88 to
-6.30 ps).

=============================  =================  =================
Figure                         Settling 6 cycles  Settling 12 cycles
=============================  =================  =================
fine 12, 24, 36 (GHz)          1.00557, 1.00097,  1.00557, 1.00099,
                               0.996477           0.996483
merged against whole (ppm)     0.0023             0.0022
local gain 24 to 36 (ppm)      375.25             376.44
calibrated gain (ppm)          373.84             378.93
Kp (units)                     0.17386            0.17152
model phase fall (ps)          56.13              48.79
transistor phase fall (ps)     66.18              66.18
model_error_pct                15.2               26.3
ngspice CPU (minutes)          10.5               11.3
=============================  =================  =================

The whole dco gave the same local gain as the merged one to 0.01 ppm. A rerun of the second
form reproduced every figure (11.2 CPU-minutes). The peak memory was 3.1 GB, nearly all of it
the whole deck, which also takes about two thirds of the CPU time.

Start-up creep in the first window
----------------------------------

With 6 cycles of settling the first window read 27 ppm slow. The ring period creeps from
999.21 ps at the seventh cycle to 999.01 ps at the twentieth, while a step of the fine lines
settles within four cycles (1001.42, 996.36, 994.69, 994.50 ps after the step from 36 to 12).
Twelve cycles of settling moved fine 24 by 20 ppm and the local gain by 1.2 ppm.

Miss at tt (open)
-----------------

The second run misses the row with 26.3%. Two causes add up.

The preset offset that the lock bench prints is 60 to 77 ppm low. In the closed run the ring
periods alternate between about 998.6 and 1000.7 ps, and the bench takes each divided period's
ring period as the mean of the 19 intervals between its first and last ring edge, so every mean
carries half of one unpaired interval. The divided period itself holds exactly 20 ring cycles,
and it gives +326 ppm at code 26 and +70.0 ppm at the preset (the bench's own fit), against the
-6.82 ppm it printed. The transistor phase falls about 6.3 ps a cycle at code 26, and the
replay with -6.82 ppm falls 5.4 ps.

The other cause is the dither. At this preset the filter output starts 0.03 to 0.05 unit above
26 and falls 0.011 unit a cycle, so whether one cycle at code 25 lands in the nine is decided by
a few hundredths of a unit. One such cycle is about 7 ps, a tenth of the correction, and the
figure moves in steps of that size with Kp. The transistor run has its cycle at code 25 in
cycle 6. The model's calibrated Kp of 0.1715 unit (0.7% of it from the count quantisation of
the calibration) puts none in the nine, and the first run's 0.1739 put it in cycle 8.

Replayed offline with the same model (gain 376.44 ppm) and the offset from the divided periods,
the error is 5.4% (+70.0 ppm, phases 59.9, 52.9, 46.0, 39.0, 32.1, 25.1, 18.1, 11.2, 4.2, -2.7 ps).
With +54.7 ppm, the offset at the preset from code 26 by the lock bench's gain, it is 9.6%.
These are not bench runs. The next step is for the lock bench to take each ring period as its
divided period's length over the ring edges that it holds, and then to rerun the lock bench at
tt.

The first cycle of the transistor run falls 7.9 ps against about 6.3 ps for the later ones,
because its divided period still counts ring cycles run at code 24 before the fine lines
switched, through the divider's latency (about 2 ns of them, judged by the extra fall). The
replay leaves this out. It is about 1.6 ps, 2% of the correction.
