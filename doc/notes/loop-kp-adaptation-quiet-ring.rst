Kp adaptation on a quiet ring
=============================

The first adaptation held the decisions' lag-1 correlation at 72/128. Run from reset with
every register at its reset value, through the whole sequence, and then for 320 windows
(1.31 million cycles) around the cocotb plant, it walked Kp far below the calibrated word at
ff. The jitter transfer, linearised at the rms timing error that the plant showed at the
detector over the last 16 windows, was then out of its row. The plant ran at the extracted
ring's phase noise at 1 MHz with its own 100 kHz flicker corner, 1.2 ps of white detector
noise and a 1 ps metastable window.

====== ============== ========== ======= ========= =======
Corner Noise at 1 MHz Kp held,   Sigma   Bandwidth Peaking
       (dBc/Hz)       of the     (ps)    (MHz)     (dB)
                      word
====== ============== ========== ======= ========= =======
tt     -98.3          0.73       5.71    0.954     1.04
ss     -95.4          0.99       7.22    1.012     1.01
ff     -100.4         0.35       7.42    0.390     2.16
====== ============== ========== ======= ========= =======

These are the cases adapt_settled_tt, _ss and _ff of the logic bench (``benches/logic.py
--cases``, outside signoff, on the logic before this change). The loop bench had not shown it,
because its model runs the adaptation on its own noise spectrum with no detector noise and a
lock at a whole fine code.

Cause
-----

White timing noise at the detector lowers the lag-1 correlation without slowing the loop, so
the adaptation takes it for a fast loop and lowers Kp until the ring's own wander outweighs
it again. On a quiet ring that takes a narrow loop. The largest such term is the modulator's
own phase step, about G/sqrt(12) with G the fine unit's timing step over a cycle (1.7 ps at
300 ppm), next to 1.2 to 1.4 ps of ring wander a cycle at ff. In the model's time-domain loop
with a 60 ppm unit (G = 1.2 ps) the lag-based estimate of the loop gain came within 12% of
the linearisation, and with a 1000 ppm unit it was four to eight times too high.

The plain modulator's steps are also not white. With y held at a fraction f of a unit they
repeat with f, and a lock at f = 0.5 against f = 0 moved the settled Kp by up to 1.6 times in
the model (white FM with a 100 kHz flicker corner, -100.4 dBc/Hz, 350 ppm).

Fix
---

Three changes together, each checked in the model's time-domain loop, which runs the logic's
fixed-point arithmetic (``txpll.model.fixed``, bit for bit against the RTL in the Icarus
tests):

#. The adaptation holds the ratio of the lag-2 to the lag-1 correlation (target 74/128, 0.578)
   instead of the lag-1 correlation. White noise at the detector scales both alike, so the
   ratio follows the loop gain. At the loop bench's bands, with 1.2 ps of detector noise and
   without, the ratio settled within 8% of the same Kp, where the lag-1 correlation settled up
   to a quarter apart and its bandwidths up to 1.7 times apart.
#. In tracking gear the modulator is dithered with d[k] - d[k-1], d the sum of two 16-bit LFSR
   words (triangular over 0 to 2 units). Its phase steps are then white with a variance of
   G^2/4 whatever the fraction, against G^2/12 plain. The jitter this adds is in the loop
   bench's model (the sigma-delta line of the jitter by source).
#. Kp stays within three quarters and twice the calibrated word, from a quarter and four
   times. The lower bound covers a ring much quieter than ff, where the modulator's steps
   dominate the decisions, and the upper one a ring much noisier than ss with a high flicker
   corner, where the ratio alone widened the loop to 2.7 MHz in the model.

Attempts
--------

Each row is the model's time-domain loop settled over 300 to 384 windows from the calibrated
word and linearised at its rms timing error (scratch scripts on ``txpll.model.timedomain``, not
kept). The grids grew as the attempts went on:

- A: white FM with flicker corners of 100 and 300 kHz at -93.5 to -101.5 dBc/Hz and 250 and
  400 ppm, and the loop bench's fitted ff sources scaled by -2 to +6 dB at its three bands,
  each with 0 and 1.2 ps of detector noise, locked at a whole fine code.
- B: A, with locks at fractions 0 and 0.5 of a unit.
- C: white FM with flicker corners of 100 and 400 kHz at -95.4, -98.3 and -100.4 dBc/Hz, 276
  and 350 ppm, 0 and 1.2 ps of detector noise, locks at fractions 0 to 0.71.
- D: white FM with flicker corners of 100 kHz and 1 MHz at -95 to -105 dBc/Hz, 250 to 420 ppm,
  1.2 ps of detector noise, locked at a whole fine code.

The bandwidth row is 0.6 to 2.5 MHz and the peaking row 1 dB.

================================================= ==== ================== ========
Form                                              Grid Bandwidth (MHz)    Peaking
                                                                          (dB)
================================================= ==== ================== ========
lag-1 at 72, bounds 1/4 and 4 (as first built)    C    0.33 to 2.19       2.52
lag-1 minus lag-2 correlation, bounds 1/4 and 4   D    0.65 to 2.32       1.41
lag-1 at 72, bounds 3/4 and 3/2                   A    1.00 to 2.23       1.01
lag-1 at 68, bounds 3/4 and 3/2                   A    1.13 to 3.06       0.93
lag-2 over lag-1 at 70, bounds 3/4 and 3/2        A    1.12 to 2.16       0.93
lag-2 over lag-1 at 70, bounds 3/4 and 3/2        C    1.30 to 5.46       0.85
as the last, dithered with one LFSR word, at 78   B    1.09 to 2.83       0.95
two LFSR words, at 74, bounds 3/4 and 2 (kept)    B    1.11 to 2.12       0.95
================================================= ==== ================== ========

The first form was also held between three quarters and one and a half times the word alone,
and run around the plant. It kept ff at the bound but left ss at 0.99 of the word, 1.01 MHz and
1.01 dB, a miss by 0.01 dB.

Results
-------

The same three cases on the present logic, in the logic bench (``benches/logic.py --cases``,
outside signoff):

====== ========== ======= ========= =======
Corner Kp held,   Sigma   Bandwidth Peaking
       of the     (ps)    (MHz)     (dB)
       word
====== ========== ======= ========= =======
tt     1.06       5.36    1.559     0.75
ss     1.46       6.50    1.804     0.69
ff     0.88       4.62    1.495     0.77
====== ========== ======= ========= =======

The loop bench's model rerun on the ff run's saved inputs (``python3 benches/loop.py --model``,
not a sign-off figure) gave 1.28 to 1.55 MHz, 0.85 dB of peaking and 4.53 ps of jitter, of
which 3.03 ps comes from the dithered modulator (1.76 ps plain).
