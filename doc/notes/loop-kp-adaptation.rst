Kp adapted to the loop's own jitter
===================================

A bang-bang detector's gain is sqrt(2/pi) / sigma, where sigma is the loop's own jitter at
the detector, so the loop gain that sets the jitter-transfer bandwidth and peaking is
K G Kp = sqrt(2/pi) Kp g T_ref / sigma. The gain calibration holds Kp g at the register
target, but sigma still changes by a factor of 1.8 between the corners. With Kp g held at
44 ppm the loop bench gave 1.06 to 2.46 MHz over the corners and bands, and 0.98 dB of
peaking at ss, against rows of 0.6 to 2.5 MHz and 1 dB. No single target holds both rows
with margin, because peaking is worst in the narrowest loop (ss) and the bandwidth row is set
by the widest (ff).

We therefore let the logic measure the loop gain from the decisions themselves and adjust Kp
until it is the same at every corner. The calibration still gives the starting word.

Operation
---------

``kp_adapt`` sits between the sequencer's calibrated Kp and the PI filter. In tracking gear
it sums e[k] e[k-1] and e[k] e[k-2] of the detector's decisions (e = +1 early, -1 late) over a
window of 4096 decisions. At the end of each window it compares the lag-2 sum with the target
(in 1/128) times the lag-1 sum and steps Kp by Kp >> rate, up when the lag-2 sum is the larger
(a slow loop, whose decisions stay correlated over two cycles) and down when it is the smaller
or the lag-1 sum is not positive (a fast loop, whose decisions alternate). Ki is Kp >> ki_shift
in the filter, so the integral path follows. Kp stays between three quarters and twice the
calibrated word.

White timing noise at the detector (the reference, the detector, the modulator's phase steps)
scales both sums alike, so their ratio follows the loop gain. The modulator's steps are white
only when they are dithered, so in tracking gear the sigma-delta adds d[k] - d[k-1] to its sum,
where d[k] is the sum of two 16-bit LFSR words (triangular over 0 to 2 units). That makes the
phase steps white with a variance of G^2/4 whatever the fraction of y, against G^2/12 plain
(note on the Kp adaptation on a quiet ring).

The adaptation holds Kp and starts its window again whenever the filter leaves tracking gear:
during the 64 cycles of acquisition gear after a drift hand-off, while lock is lost in gear 0,
and always in gear 1 (acquisition held). While it is off, and in every sequencer state before
the loop runs (calibration, and the 8192 cycles of the hold with Ki at 0), Kp is the calibrated
word. A window whose decisions lean more than an eighth one way (|sum of e| over 512) leaves
Kp as it is (see below). Kp in use reads at 0x16.

================  ==========  ======  ===========================================================
Field (0x0D)      Bits        Reset   Meaning
================  ==========  ======  ===========================================================
on                0           1       Adaptation on
rate              7:4         8       Kp steps by Kp >> rate a window (8 gives 0.39%)
target            15:8        74      Ratio of the lag-2 to the lag-1 sum it holds, signed, in 1/128
================  ==========  ======  ===========================================================

The register reads 0x4A81 after reset. We leave the adaptation on after reset because the
jitter-transfer rows are only held with it. It can't act in a deck that holds acquisition gear
(gear 1), where Kp is the calibrated word exactly as before, so the lock bench's decks see no
change whether it is on or off.

Choice of lag and target
------------------------

This section records how the first form, a lag-1 correlation held at 72/128, was chosen. The
ratio of the lag-2 to the lag-1 correlation, the dither and the bounds replaced it once the
logic was run from reset until Kp settled at each corner's noise (note on the Kp adaptation on
a quiet ring). Every figure in this section comes from ``python3 -m txpll.model.adaptation`` on the block
figures and noise sources of the loop bench at tt (``signoff sim signoff/txpll.toml loop
--corner tt``, schematic, model estimate, before this change), with the oscillator's noise
scaled by -2.0 and +2.7 dB to stand for ff and ss (their phase noise at 1 MHz is 2.0 dB below
and 2.7 dB above tt's). The time-domain loop ran 200,000 cycles at each fixed Kp, and the
linearised loop was analysed at the same Kp.

For each lag, the table gives the target that puts the tt loop at 1.75 MHz, and the
linearised bandwidth and peaking that the same target gives at the other noise levels. The
last row is the calibration alone at 44 ppm.

================  ========  ===================  ===================  ===================
Lag               Target    ff noise (-2.0 dB)   tt noise             ss noise (+2.7 dB)
================  ========  ===================  ===================  ===================
1                 0.565     1.83 MHz, 0.68 dB    1.75 MHz, 0.71 dB    1.84 MHz, 0.68 dB
2                 0.301     1.63 MHz, 0.74 dB    1.75 MHz, 0.71 dB    2.11 MHz, 0.64 dB
3                 0.186     1.49 MHz, 0.78 dB    1.75 MHz, 0.71 dB    2.21 MHz, 0.63 dB
4                 0.152     1.47 MHz, 0.78 dB    1.75 MHz, 0.71 dB    2.10 MHz, 0.64 dB
Kp g = 44 ppm               2.20 MHz, 0.62 dB    1.64 MHz, 0.73 dB    0.99 MHz, 1.02 dB
================  ========  ===================  ===================  ===================

Lag 1 holds the bandwidth within 5% over the 4.7 dB of noise, and longer lags let it spread
by up to 48%. With one cycle of latency the loop's limit cycle is + + - -, which lag 1 does
not see and lag 2 sees fully, but here the loop is dominated by the oscillator's noise (sigma
of 4 to 7 ps against a proportional step under 1 ps), and the limit cycle barely shows. Lag 1
then measures the loop gain against the noise most directly, while longer lags also weigh the
shape of the noise spectrum, which differs between the sources.

The target of 72/128 (0.5625) centres the settled loop between the peaking row, which needs
about 1.2 MHz for 0.9 dB, and 2.375 MHz. The rate sets how far Kp wanders once settled,
because the sign of each window's sum is nearly random near the target. On the same figures
at tt (target 74, 64 windows after 96 of settling), rate 6 held Kp within 6972 to 8309 and the
linearised bandwidth within 1.38 to 1.91 MHz, and rate 8 within 7482 to 7836 and 1.57 to
1.72 MHz. We chose rate 8. A step of 0.39% a window is slow, so the loop bench gives every
run 256 windows (21 ms) to settle from the calibrated word before it looks at Kp.

What failed first
-----------------

With the adaptation acting on every window, the model's drift runs on the tt figures lost
lock 16 times, against none with Kp fixed. Kp fell from 7380 to 5748 during the temperature
ramps, because the decisions must lean about 37 to 63 to follow the ramp, and the lean comes
as short patterns (- - + - - +) whose lag-1 correlation sits at 0.50 to 0.60 instead of rising.
A lower Kp also lowers Ki, so the integral follows the ramp more slowly and runs grow past 512.

Without a ramp the decisions of a 4096-pair window never leaned by more than 0.09 in 400
windows at each noise level, and during the ramp they leaned by 0.19 to 0.28. Windows that
lean more than 0.125 now leave Kp alone, and the same drift runs held Kp within 7324 to 7380
with no loss of lock. A ramp slower than the specification's can still pull Kp down a little,
but then the loop needs less of its integral's speed.

How the loop bench uses it
--------------------------

The model runs the same fixed-point step as the logic (``txpll.model.fixed.KpAdapter``, checked
bit for bit against the RTL over 181,452 cycles in the Icarus test). At every band and both
local gains the loop bench runs the adaptation in the time-domain loop at that band's noise,
from the error-free calibration, for 256 windows to settle and 128 more, and analyses the
linearised loop at the lowest and highest Kp of those 128 windows. The rows take the lowest
and highest bandwidth and the highest peaking over all of them, and the jitter row the worst
of the target band's. A run whose halves differ by more than 8% fails the bench, and a run
held at a bound is settled there. The drift runs and the million locked cycles start from the target band's settled
Kp with the adaptation on.

The time-domain loop also measures the jitter transfer at the target band and its settled Kp,
held fixed, with a sinusoidal reference phase modulation of half the loop's jitter at thirteen
tones from 0.25 to 5 MHz (64,000 cycles each, fixed seeds). It gives a lower bandwidth than the
linearisation at the same Kp, as the describing function predicts.

Results
-------

The loop bench was run at each corner with the adaptation at its reset values (``signoff sim
signoff/txpll.toml loop --corner X``, schematic blocks, model estimate). The bandwidth and
peaking rows now hold at least 5% inside their limits at every corner, and drift_hold misses
at ff (see below).

==========================  ============  ============  ============  ==================
Figure                      tt            ss            ff            Row
==========================  ============  ============  ============  ==================
jtf_bw_min_mhz              1.504         1.697         1.385         0.6 min (0.63)
jtf_bw_max_mhz              2.060         2.188         1.949         2.5 max (2.375)
jtf_peaking_db              0.769         0.714         0.812         1.0 max (0.9)
jitter_ps                   4.98          5.96          4.35          15 (12)
ref_spur_dbc                -93.3         -90.0         -100.8        -35 max
drift_unlocks               0             0             1             0 max
drift_spare_pct             18.75         18.75         18.75         10 min
drift_longest_run           253           130           547
locked_longest_run          205           106           539
locked_unlocks              0             0             1
kp_word (calibrated)        7661          7819          8157
kp_settled_word             7979          10794         6970
Settled Kp g over bands     41.1-49.7     55.5-63.5     33.8-41.0     ppm
jtf_bw_time_mhz             1.315         1.501         1.261
jtf_bw_lin_same_mhz         1.628         1.895         1.501
CPU minutes (wall)          22.1 (19.3)   21.7 (19.7)   26.3 (24.2)
==========================  ============  ============  ============  ==================

kp_settled_word is the mean of the target band's two settled runs, from which the drift runs
and the locked run start. The time-domain bandwidth is 19 and 21% below the linearised one at
the same Kp and gain at tt and ss, and 16% below at ff. At tt the block figures were the same
as in the run before this change, so the tt column is also the model rerun on those figures
that chose the target.

The logic bench (``signoff sim signoff/txpll.toml logic``) runs the adaptation around the plant
at each corner's noise (tt -97.6, ss -94.9 and ff -99.6 dBc/Hz at 1 MHz) from 0.4 and 2 times
the calibrated Kp, with tracking gear held and the rate at 5, and compares the Kp that the RTL
holds over its last 24 windows with the model's time-domain loop on the same ring and noise. A
ramp between flat spans checks that Kp never moves within a window of a hand-off, and a case
with the adaptation off checks that Kp holds the written word and moves once it is on again.

The signoff run of the logic bench (``signoff sim signoff/txpll.toml logic``, 12.8 minutes,
18.4 CPU-minutes) passed every earlier case and the million locked cycles at ss with the
adaptation on at its reset values, and missed four checks in two adaptation cases. In
adapt_tt_from_low and adapt_ff_from_high the model's reference run stopped at the loop bench's
guard (the halves of its span differed by 8.6% and 8.5% against 8%), which is set for the
reset rate and the bench's 128-window span, so there was no figure to compare with. The case
now passes the guard a 20% limit for its rate of 5 and 24-window span, and the eight
adaptation cases were run again alone (``benches/logic.py --cases`` with the eight names, 9.2
minutes):

==================  ==========  ============  ==========  ==========  ======
Case                Calibrated  Start         RTL holds   Model       Misses
==================  ==========  ============  ==========  ==========  ======
tt from low         9946        3978          8874        8488        0
tt from high        9946        19892         8549        8575        0
ss from low         9859        3944          10605       12622       0
ss from high        9859        19718         10877       13054       0
ff from low         10498       4199          5234        6537        0
ff from high        10498       20996         5710        6374        0
==================  ==========  ============  ==========  ==========  ======

The two starts at each corner meet within 9%. The RTL around the plant settles 16 to 20% below
the model's loop at ss and ff, close to the case's 20% limit. The plant has its own duty,
detector noise and fine-code curvature that the model's linear oscillator leaves out, so the
limit is loose, and the cases mainly check that the RTL gets there from both sides. The case
with ramps between flat spans (four hand-offs, Kp changes only in the flat spans and never
within a window of a hand-off) and the case with the adaptation off (Kp held the written
word for 50,000 cycles at rate 1, then moved once it was on) passed in both runs.

Drift hold at ff
----------------

The results above are on the first loop's cells. At ff the drift runs lost lock once
(drift_hold, longest run 547) and the million locked cycles once (longest run 539), against
none with Kp g held at 44 ppm (longest runs 244 and 107). On the rebuilt tuning arrays the
loop bench at ff gave 2 losses (longest run 575), with the bandwidth and peaking rows met
(1.41 to 1.98 MHz, 0.80 dB). The adaptation holds K G Kp, so at ff, the quietest corner, it
settles at a Kp g of 34 to 41 ppm, and Ki g, which follows Kp, falls by the same factor to
about 0.59 ppm a cycle. ff also has the highest flicker corner in its bias source (b/a of 315
kHz against 160 kHz at ss), so the integral follows the slow wander less well and the longest
runs reach the limit of 512.

Three attempts are recorded, each judged by the model's drift runs at ff:

#. Ki following Kp, as above: 1 loss on the first loop's cells, 2 on the rebuilt arrays.
#. Ki taken from the calibrated word (Ki = Kp_calibrated >> ki_shift) while Kp adapts, in a
   scratch script on ``txpll.model.drift`` and ``txpll.model.timedomain`` with the ff run's
   block figures on the first loop's cells (not kept). The drift runs held lock (longest run
   265) and so did the million locked cycles (longest 252). But the adaptation then walked Kp
   down to 3183 in the locked run, because a relatively stronger integral path changes the
   decisions' correlation at a given loop gain, and at Kp 6296 the linearised peaking is
   already 1.00 to 1.09 dB. With Ki fixed the correlation falls as Kp falls, so the
   adaptation runs away, and this form was dropped.
#. Less wander instead of a faster integral. The note on the drift hold lost to the bias
   flicker found that every loss needs the bias diode's flicker below the filter's pole, and
   that four diode units at 400 uA take 6 dB off it. The loop bench's model was rerun on the
   rebuilt arrays' ff and ss block figures (``python3 benches/loop.py --model`` on the runs'
   model_inputs.json, not a sign-off figure) with the bias source's flicker coefficient scaled:

   ======================  ===============  ===============  ===============
   Figure                  ff, flicker      ff, flicker      ss, flicker
                           -3 dB            -6 dB            -6 dB
   ======================  ===============  ===============  ===============
   jtf_bw_min_mhz          1.690            1.937            1.940
   jtf_bw_max_mhz          2.135            2.230            2.296
   jtf_peaking_db          0.713            0.663            0.663
   drift_unlocks           0                0                0
   drift_longest_run       253              195              124
   locked_longest_run      104              95               179
   ======================  ===============  ===============  ===============

   The bias cell first took four diode units at 400 uA with its reference resistors four in
   parallel, so nbias and every tail current were as before and the cell took 0.54 mW more.
   That put the dco and its bias at 17.04 mW at tt (osc bench, band 64, fine 48, 1.110 GHz),
   over the plan's 17 mW, so the cell now has three units at 300 uA (4.8 dB, 0.36 mW), between
   the two model cases above. Ki follows Kp as the plan has it.

Results on the rebuilt arrays
-----------------------------

The loop bench on the rebuilt arrays with the four-unit bias cell, the 72 um pair and the
adaptation at its reset values (``signoff sim signoff/txpll.toml loop --corner X``, schematic blocks, model
estimate, commit "Bias cell on four diode units at 400 uA"):

==========================  ============  ============  ============  ==================
Figure                      tt            ss            ff            Row
==========================  ============  ============  ============  ==================
jtf_bw_min_mhz              1.866         1.869         1.907         0.6 min (0.63)
jtf_bw_max_mhz              2.170         2.318         2.175         2.5 max (2.375)
jtf_peaking_db              0.674         0.678         0.667         1.0 max (0.9)
jitter_ps                   4.31          5.60          3.62          15 (12)
ref_spur_dbc                -96.2         -92.3         -107.6        -35 max
drift_unlocks               0             0             0             0 max
drift_spare_pct             25            18.75         31.25         10 min
drift_longest_run           117           164           211
locked_longest_run          315           179           94
locked_unlocks              0             0             0
dco_l_1mhz_dbc              -98.2         -95.0         -100.5
kp_word (calibrated)        8216          9071          8337
kp_settled_word             8543          12759         7281
Settled Kp g over bands     44.2-47.8     58.1-63.9     37.0-41.2     ppm
jtf_bw_time_mhz             1.635         1.636         1.641
jtf_bw_lin_same_mhz         2.038         2.141         2.040
jtf_peaking_time_db         1.04          0.97          0.98
tc_sim / tc_kit (ppm/K)     -588 / -26
==========================  ============  ============  ============  ==================

Every loop row holds at every corner, the jitter-transfer rows with the plan's margins. The
time-domain loop, at the target band's settled Kp with a sinusoidal reference phase
modulation of half the loop's jitter, gives a bandwidth 20 to 24% under the linearisation at
the same Kp and about 1 dB of peaking against the linearisation's 0.67 to 0.68. The rows are
the specification's linearised figures, and the time-domain ones are printed beside them. With
a modulation that small against the loop's own jitter, each tone's estimate over 64,000
cycles still carries noise. We read the difference as the describing function's lower
effective gain against the same integral path, so the linearised peaking does not bound the
time-domain one.

On the three-unit bias cell and the 80 um pair that the crossings later called for (note on
the ring stopped at ff, 1.71 V, 125 C), the loop figures are those of the README, from the
fresh-clone CI run that it names.
