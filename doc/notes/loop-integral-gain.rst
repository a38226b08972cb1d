Integral gain for drift hold and the bandwidth row
==================================================

The PI filter's integral step is Kp >> ki_shift. The register ki_shift (address 0x0C) resets
to 6, so in tracking gear Ki = Kp/64, and acquisition gear still multiplies Kp by 4 and Ki by
16. The gain calibration now sets Kp times the measured fine gain to 44 ppm, the new reset
value of kp_target. The model holds the same two numbers as
``txpll.model.fixed.INTEGRAL_SHIFT`` and ``txpll.model.calibration.KP_TARGET_PPM``. The first
loop's core (txpll_core, since removed) had no register file and tied its shift to 6.

What failed
-----------

With Ki = Kp/256 and a 65 ppm target the loop bench (``signoff sim signoff/txpll.toml loop
--corner X``, schematic blocks, model estimate) lost lock 459, 329 and 391 times in the drift
runs at tt, ss and ff, and its bandwidth reached 3.49 MHz at tt and 4.73 MHz at ff against
the 2.5 MHz row.

Cause
-----

In tracking gear the integral moves by at most Ki g a cycle, which is Kp g / 256 or 0.25 ppm
at 65 ppm. The temperature ramp (-676 ppm/K, 100 K in 10 ms) asks for 0.14 ppm a cycle, so the
decisions must lean 78 to 22 just to follow it, and the bias flicker below the filter's pole
then stretches runs past 512 (see the note on drift hold and the bias flicker). A lower target
narrows the loop but also slows the integral by the same factor, which is why 50 ppm lost lock
1601 times at tt. With Kp/64 the integral follows up to 0.69 ppm a cycle at 44 ppm, and the
decisions only need to lean 60 to 40.

Sweep
-----

Every figure below is the loop bench's own model run on the block figures of the last bench
runs at each corner (schematic, the runs behind the fresh-clone CI figures), with the shift and
the target changed in a scratch script. Bandwidths are the lowest and highest over the three
bands and both count errors. Peaking and jitter are the worst corner, which is ss for both.

==========  ==========  ==============  ==============  ==============  =========  ========
Ki          kp_target   Bandwidth tt    Bandwidth ss    Bandwidth ff    Peaking    Jitter
==========  ==========  ==============  ==============  ==============  =========  ========
Kp/256      65 ppm      2.95-3.48 MHz   1.92-2.11 MHz   4.08-4.72 MHz   0.18 dB    5.82 ps
Kp/256      55 ppm      2.00-2.33 MHz   1.34-1.47 MHz   2.76-3.21 MHz   0.22 dB    6.43 ps
Kp/256      50 ppm      1.60-1.85 MHz   1.09-1.19 MHz   2.19-2.55 MHz   0.26 dB    6.92 ps
Kp/256      45 ppm      1.23-1.42 MHz   0.86-0.94 MHz   1.69-1.95 MHz   0.31 dB    7.63 ps
Kp/128      65 ppm      3.21-3.75 MHz   2.04-2.24 MHz   4.40-5.04 MHz   0.33 dB    5.66 ps
Kp/128      55 ppm      2.25-2.61 MHz   1.47-1.60 MHz   3.10-3.58 MHz   0.40 dB    6.13 ps
Kp/128      50 ppm      1.85-2.12 MHz   1.22-1.32 MHz   2.53-2.91 MHz   0.46 dB    6.50 ps
Kp/128      45 ppm      1.48-1.69 MHz   0.99-1.07 MHz   2.03-2.32 MHz   0.53 dB    7.01 ps
Kp/128      40 ppm      1.15-1.30 MHz   0.78-0.84 MHz   1.57-1.79 MHz   0.63 dB    7.76 ps
Kp/64       65 ppm      3.37-3.91 MHz   2.14-2.34 MHz   4.58-5.20 MHz   0.63 dB    5.61 ps
Kp/64       55 ppm      2.43-2.79 MHz   1.57-1.70 MHz   3.33-3.81 MHz   0.75 dB    6.02 ps
Kp/64       50 ppm      2.03-2.31 MHz   1.32-1.43 MHz   2.77-3.15 MHz   0.84 dB    6.33 ps
Kp/64       45 ppm      1.67-1.89 MHz   1.10-1.18 MHz   2.27-2.57 MHz   0.95 dB    6.75 ps
Kp/64       44 ppm      1.60-1.81 MHz   1.06-1.13 MHz   2.17-2.46 MHz   0.98 dB    6.85 ps
Kp/64       43 ppm      1.53-1.73 MHz   1.01-1.09 MHz   2.08-2.35 MHz   1.00 dB    6.96 ps
Kp/64       42 ppm      1.47-1.65 MHz   0.97-1.04 MHz   1.99-2.25 MHz   1.04 dB    7.08 ps
Kp/64       40 ppm      1.34-1.50 MHz   0.89-0.96 MHz   1.82-2.05 MHz   1.10 dB    7.33 ps
Kp/32       65 ppm      3.45-3.97 MHz   2.23-2.42 MHz   4.63-5.21 MHz   1.20 dB    5.67 ps
Kp/32       55 ppm      2.57-2.91 MHz   1.69-1.81 MHz   3.46-3.91 MHz   1.41 dB    6.07 ps
Kp/32       50 ppm      2.18-2.46 MHz   1.44-1.55 MHz   2.93-3.30 MHz   1.55 dB    6.36 ps
Kp/32       45 ppm      1.83-2.04 MHz   1.22-1.30 MHz   2.45-2.74 MHz   1.73 dB    6.75 ps
==========  ==========  ==============  ==============  ==============  =========  ========

The drift runs (twelve a corner, the bench's seeds) gave these losses of lock and longest
runs of equal decisions. The first row is the bench's own. Blank cells were not run, because
the pair already misses a row at tt or in the table above.

======  =========  =========  =========  =========  ==========  ==========  ==========
Ki      kp_target  Losses tt  Losses ss  Losses ff  Longest tt  Longest ss  Longest ff
======  =========  =========  =========  =========  ==========  ==========  ==========
Kp/256  65 ppm     459        329        391        681         689         682
Kp/256  55 ppm     1213                             772
Kp/256  50 ppm     1608                             822
Kp/256  45 ppm     1991                             902
Kp/128  65 ppm     0                                324
Kp/128  55 ppm     1                                521
Kp/128  50 ppm     6                                544
Kp/128  45 ppm     63         27         35         567         557         563
Kp/128  40 ppm     339        225        282        621         628         639
Kp/64   65 ppm     0                                79
Kp/64   55 ppm     0                                151
Kp/64   50 ppm     0                                197
Kp/64   45 ppm     0          0          0          269         245         213
Kp/64   44 ppm     0          0          0          271         450         242
Kp/64   43 ppm     0          1          0          328         515         258
Kp/64   42 ppm     0          0          0          315         355         269
Kp/64   40 ppm     0          0          0          499         497         322
Kp/32   65 ppm     0                                84
Kp/32   55 ppm     0                                121
Kp/32   50 ppm     0                                79
Kp/32   45 ppm     0                                126
======  =========  =========  =========  =========  ==========  ==========  ==========

Kp/128 still loses lock at 45 ppm, and every Kp/32 case peaks above 1 dB. Only Kp/64 holds
lock, and there the two linear rows leave a window of about one ppm. At 45 ppm ff reaches
2.57 MHz, and at 43 ppm and below ss peaks at 1.0 dB or more. The window is narrow because
the loop's own jitter sets the detector gain. The same registers give a loop 2.2 times wider
at ff (sigma 3.9 ps) than at ss (6.9 ps), and peaking is worst in the narrowest loop while
the bandwidth row is set by the widest.

We chose Kp/64 at 44 ppm. Its drift runs were repeated with four more noise seeds at every
corner, and none of the 144 runs lost lock. The longest run of each set of twelve was 197 to
473, so the tail of the run lengths reaches within 10% of the limit of 512 about one time in
fifteen sets.

Note that the design review turned Kp/64 down once (row 9) because of its peaking, 0.86 to
1.2 dB at 65 ppm. At 44 ppm the model gives 0.62 to 0.98 dB over the corners, inside the
1 dB row but close to it.

Loop bench with the chosen registers
------------------------------------

The loop bench was run at every corner with the new reset values (``signoff sim
signoff/txpll.toml loop --corner X``, schematic blocks, model estimate). Its block figures
matched the runs behind the sweep, and every loop row was met.

=====================  =========  =========  =========  ==========
Figure                 tt         ss         ff         Row
=====================  =========  =========  =========  ==========
jtf_bw_min_mhz         1.605      1.058      2.177      0.6 min
jtf_bw_max_mhz         1.810      1.136      2.462      2.5 max
jtf_peaking_db         0.741      0.977      0.620      1.0 max
jitter_ps              4.85       6.84       3.87       15 (12)
ref_spur_dbc           -93.3      -90.0      -100.8     -35 max
drift_unlocks          0          0          0          0 max
drift_spare_pct        18.75      18.75      18.75      10 min
drift_longest_run      275        270        244
locked_longest_run     117        163        107
kp_word                7661       7819       8157
CPU minutes            21.0       17.8       27.2
=====================  =========  =========  =========  ==========

Start-up and manual mode
------------------------

The cocotb logic bench (``signoff sim signoff/txpll.toml logic``) passed every case with the
new reset values, including the starts from reset at tt, ss and ff, which lock from the
sequencer's preset after the 8192 cycles with Ki held at zero. Its million locked cycles at
ss (Kp word 0x262E) had a longest run of 237.

Manual mode closes the loop with Ki on at once. With Kp/64 the pull-in from the start phase
in held acquisition gear swings the integral across both hand-off thresholds for up to about
2000 cycles in the Icarus tracker tests (Kp word 14195), where Kp/256 never reached them.
The sets and clears cancel, and the tests compare only the hand-offs after the ramp begins.

Open
----

Both linear rows are met with little margin (0.04 MHz at ff and 0.02 dB at ss), so any change
to the ring's noise or gain moves them. Less bias flicker, the next step in the note on drift
hold, would let the target come down without costing drift margin.
