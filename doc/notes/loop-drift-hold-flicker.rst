Drift hold lost to the bias flicker below its filter
====================================================

The drift_hold row is judged by the model's drift runs: six starts, 100 K either way over
10 ms, each run once with every drift cell 17 units and once with 15 (the hand-off row's bound
of one unit), with the oscillator's noise by source from the ISF and .noise runs.

What failed
-----------

With the bias filtered, the loop bench at tt (``signoff sim signoff/txpll.toml loop --corner
tt``, schematic, model estimate) counted 457 losses of lock over the
twelve runs, down from 1709, with runs of equal decisions up to 679. The drift array kept
18.75% spare, and a million locked cycles without a temperature change never lost lock
(longest run 274). At ff the count was 391 and at ss 329, with the same spare.

Cause
-----

The drift runs were repeated on the same run's figures with the causes taken apart (one-off
scripts on txpll.model.drift, not kept, tt):

==========================================================  ==============  ===========
Case                                                        Losses of lock  Longest run
==========================================================  ==============  ===========
Bench case: noise, cells 17 and 15 units (12 runs)          461             687
No noise, cells 17 and 15 units (12 runs)                   74              644
Noise, cells exactly 16 units (12 runs)                     402             592
Noise, cells 16.5 and 15.5 units (12 runs)                  422             603
Noise, cells 16 units, no temperature change (6 runs)       0               384
Every source but the bias, cells 16 units (6 runs)          0               274
Bias alone, cells 16 units (6 runs)                         142             581
Bias flicker alone, cells 16 units (6 runs)                 103             570
Bias white alone, cells 16 units (6 runs)                   0               146
==========================================================  ==============  ===========

The losses come from noise, not from the hand-off residual. Without noise the one-unit
residual costs about one loss for each hand-off, in the 15-unit sign only, as the note on the
hand-off residual found. With noise and no residual at all the loss count barely falls.
Every loss needs both the temperature ramp and the bias source. The bias flicker below the
filter's pole (the model holds it as b/f^3 with b = 2.0e8 Hz^2 below 42 kHz) moves the ring
by about 50 ppm rms between 100 Hz and 42 kHz, 0.13 fine unit against a proportional step of
0.17 unit. The ramp (-676 ppm/K, 100 K in 10 ms) keeps the integral moving at about 0.14 ppm a
cycle, and together they hold the tracking gear's decisions on one side past its limit of
512.

The model takes the bias flicker as 1/f below 10 kHz, where the kit's diode falls about
8.3 dB a decade, so it overstates the wander at the lowest offsets by up to 3 dB at 100 Hz.

Fix
---

The integral now steps by Kp/64 instead of Kp/256, with the target at 44 ppm, so tracking
gear follows up to 0.69 ppm a cycle against the ramp's 0.14. The model's drift runs on the
same block figures then lost lock at no corner (see the note on the integral gain). The filter
can't remove noise below its own pole, and that is by design. A bias diode of larger area
would still widen the margin, because it lowers the flicker at every offset: four units at
400 uA (about 0.54 mW more) take 6 dB off, and a longer diode more at no power but with a
re-centred mirror. The drift tracker's 64 cycles of acquisition gear are the plan's and stay.

The bias cell now has three diode units at 300 uA, because the Kp adaptation lowers Ki with Kp
at the quietest corner and the drift runs at ff lost lock again without it (note on the Kp
adaptation).
