Model pull-in from every start phase
====================================

After calibration the sequencer presets the integral from the two counts and closes the loop
with Ki = 0 for 8192 cycles. During this hold the filter's acquisition gear runs Kp x 16, the
hold gear, and only after it do Ki (x 16 in acquisition gear, with Kp back to x 4), the drift
tracker and the lock test start. In the RTL the hold gear is the filter's third Kp shift,
taken when Ki is disabled in acquisition gear (``pi_filter``), and the model uses the same
shift (``txpll.model.fixed.HOLD_SHIFT`` = 4). A loop held in tracking gear by the gear
register still closes at Kp x 1.

The detector samples the divided clock on the reference edge, and the divided clock is high
for a share D of its period. So a divided edge up to D T before the reference edge reads
early, one up to (1 - D) T after it reads late, and the decision wraps at the divided clock's
falling edge, D T early. With Ki held at 0 only the proportional path acts. Every decision
moves the ring by 16 Kp g (704 ppm at the 44 ppm target), always towards the rising edge, and
the falling edge repels the phase from both sides. A start can therefore only slip in its
first cycles, before the first code arrives, or later if the integral winds up while the
phase is still far away.

The slow direction is across the early span D T for a fast ring and across the late span
(1 - D) T for a slow one, because there the proportional step works against the preset error
e. The pull-in from the furthest start takes about ::

    cycles = span / (T (16 Kp g - |e|))

so it ends inside the hold when the net step is at least 1e6 span / (8192 T) ppm (85 ppm for a
span of 0.7 T, which allows a preset error of 619 ppm at the 44 ppm target). This is sufficient,
not necessary, because a run whose phase is nearly in when Ki starts usually still locks. A
preset error beyond the step itself (704 ppm) can't be pulled in at all. Note that a lower Kp
target shrinks the proportional step and with it this margin.

How the model runs it
---------------------

``txpll.model.timedomain.run`` takes the duty (``duty``, default 0.5), a count of cycles with
the integral path, the drift tracker and the lock detector idle and acquisition gear in the
hold gear (``hold``, default 0), and
whether the loop starts in lock (``locked``, default true). The detector's input wraps into
-D T to (1 - D) T, and a slip is counted each time the phase leaves that window. The
metastable window stays at the rising edge. With the defaults, traces of the drift and noise
runs are the same as before, element by element.

``txpll.model.pullin.pull_in(duty, gain_ppm, ratio, preset_error_ppm)`` builds a ring of
constant fine gain, calibrates it with the sequencer's counts at fine 12 and 36 and the model's
own Kp target and integral shift (read from the calibration and fixed modules at the call),
and offsets the ring so that it runs ``preset_error_ppm`` off target (positive fast) at the
preset of error-free counts. Five pairs of count errors are run: none, then one count either
way at each code. Equal errors move the preset by one count (61 ppm), and opposite ones move
the measured gain and so Kp. Each pair starts from 64 phases one sixty-fourth of a period
apart, the first half a step past the falling edge, so no start sits on an edge. The loop holds
Ki at 0 in the hold gear for 8192 cycles and runs 16384 cycles in all (328 µs at 50 MHz). The
runs are noiseless, the lock detector's count test is taken as passed, and the first cycle runs
at the preset's nearest code.

================================  ===================================================
Figure                            Meaning
================================  ===================================================
``pullin_runs``                   starts run (320)
``pullin_slips``                  slips over every run
``pullin_slipped_runs``           runs with at least one slip
``pullin_failures``               runs not in lock at cycle 16384, never locked or lost
``pullin_worst_pull_in_cycles``   most cycles from closing to the first crossing of the
                                  rising edge, -1 if a run never crossed
``pullin_worst_lock_cycles``      most cycles from closing to lock, -1 if a run never
                                  locked
================================  ===================================================

A bench calls it with its own duty, fine gain, ratio and preset error. In the lock bench that
is ``opened["duty"]``, ``gain``, ``RATIO`` and ``preset_error_ppm``. The call takes 25 to 45
CPU-seconds.

The test ``test_sequence_from_reset_to_lock`` (``tests/test_rtl.py``, Icarus) checks the filter
and modulator of ``txpll_logic`` against ``fixed.LoopState`` bit for bit on every edge from the
closing to 512 cycles after Ki starts, at N = 20 with even duty and at N = 22 with 68% duty.
It also checks that every hold edge moves the level by exactly Kp x 16.

Results
-------

These are model runs, with the calibration at a 44 ppm Kp target and Ki = Kp/64 (Kp word 7609,
Ki word 118 at 378.8 ppm a unit). Every row has 320 starts. The preset error is that of error-free
counts, and the count errors spread it by 61 ppm either way.

At the figures of the last lock bench run at each corner (``signoff sim signoff/txpll.toml
lock --corner``, schematic, N = 20), given to ``pull_in`` as the bench would give them:

======  ======  =====  ============  =====  ========  =============  ==========
Corner  Duty    Gain   Preset error  Slips  Failures  Worst pull-in  Worst lock
                (ppm)  (ppm)                          (cycles)       (cycles)
======  ======  =====  ============  =====  ========  =============  ==========
tt      0.4993  378.8  -61.1         0      0         849            9216
ss      0.4999  371.1  -46.5         0      0         827            9216
ff      0.4995  354.4  -86.9         0      0         885            9472
======  ======  =====  ============  =====  ========  =============  ==========

At the div bench's measured duties at N = 22 (0.5456 at tt, 0.5911 at ss) and the 68% of the
Icarus test, at 378.8 ppm a unit and 120 ppm either way (``python -m txpll.model.pullin
--duties 0.5456,0.5911,0.68 --ratio 22 --errors=-120,120``), no run slipped or failed. The worst
pull-in was 1288 cycles and every run locked within 9472 cycles.

Hold gear
---------

The hold gear was chosen from a sweep of the preset error at duty 0.3, 0.5 and 0.7 with the
gear as the only change (``fixed.HOLD_SHIFT`` = 2, 3 and 4 in
``txpll.model.pullin.pull_in(duty, gain, 20, error)``, model). The errors were stepped outwards
from 0 by 20 ppm for x 4 and 50 ppm for x 8 and x 16, and each direction stopped at its first
row with a slip or a failure. The table gives the largest preset errors of error-free counts
with no slip and no failure in any of the 320 runs, at 376 ppm a unit, and the first row that
missed.

=====  =====  ================  ==========================================
Gear   Duty   Clean (ppm)       First miss (ppm: slipped runs, failed runs)
=====  =====  ================  ==========================================
x 4    0.3    -60 to +100       -80: 2, 2 and +120: 3, 1
x 4    0.5    -100 to +100      -120: 3, 0 and +120: 3, 0
x 4    0.7    -100 to +60       -120: 3, 1 and +80: 3, 3
x 8    0.3    -250 to +250      -300: 26, 21 and +300: 5, 0
x 8    0.5    -250 to +250      -300: 5, 0 and +300: 5, 0
x 8    0.7    -250 to +250      -300: 5, 0 and +300: 26, 21
x 16   0.3    -600 to +600      -650: 26, 21 and +650: 5, 1
x 16   0.5    -600 to +600      -650: 5, 0 and +650: 5, 0
x 16   0.7    -600 to +600      -650: 5, 1 and +650: 26, 21
=====  =====  ================  ==========================================

At 354 and 366 ppm a unit only the x 16 rows at -400 and +400 ppm were run, at each of the
three duties, and all twelve were clean (worst pull-in 2857 cycles, worst lock 9472). The gain
hardly matters here, because the calibration scales Kp to the measured gain.

At x 16 the clean range ends where the preset error of the worst count pair (the nominal error
plus 61 ppm) passes the proportional step of 704 ppm. The x 8 range ends the same way at its
step of 352 ppm. The x 4 range is limited by the pull-in time instead, as the rule above says.

A larger gear also makes the hold's limit cycle larger. These figures come from runs of
``timedomain.run`` with the same calibration at 376 ppm a unit, 16 start phases a row and
error-free counts (duty 0.5 at 0 ppm, and duty 0.7 and 0.3 at +-100 ppm, model):

=====  ================  ==============  ===============  =============  ==========
Gear   Phase swing in    Fine codes in   Largest phase    Longest run    Lock
       the hold (ps pp)  the hold        after Ki (ps)    after Ki       (cycles)
=====  ================  ==============  ===============  =============  ==========
x 4    15                23 to 25        957              132            9216 to 9728
x 8    30                23 to 25        19               15             9216
x 16   60                22 to 26        32               15             9216
=====  ================  ==============  ===============  =============  ==========

The swing is measured over the last 1024 hold cycles and the rest over the first 2048 cycles
after Ki starts. The x 4 row's 957 ps and run of 132 come from duty 0.7 at +100 ppm, where
some starts were still pulling in when Ki started. At x 16 the phase is within 32 ps of the
rising edge when the gear drops to x 4 and Ki starts, so the integral only has to absorb the
preset error (0.27 units at 100 ppm), and every run passed the lock test at the first four
windows. The drift tracker, which starts with Ki, saw no hand-off in any of these runs. The
fine code moves by 1.9 units either way in the hold, far from the ends of the fine range at the
preset of a searched band.

Only the hold's gear changed. A noisy drift run in tracking gear and one in acquisition gear,
both without a hold, gave the same traces element by element with the fixed-point module before
and after the change, so the loop rows of the model do not move.

We chose x 16. It clears +-600 ppm of preset error at duty 0.3 to 0.7, ten times the 61 ppm of
one count error, at a cost of 60 ps of phase swing and two more fine codes during a hold in
which the output is not yet used. A stepped gear was not needed.

Hold at Kp x 4
--------------

The first design held Ki at 0 with Kp at x 4, a proportional step of 176 ppm. At the lock
bench's tt, ss and ff figures (above) no start slipped, and every start locked within 9728,
9216 and 11008 cycles (worst pull-in 8287, 7194 and 8409 cycles). Over duty and preset error,
at 378.8 ppm a unit (``python -m txpll.model.pullin``, and ``--duties 0.5456,0.5911,0.68
--ratio 22 --errors=-120,120``), each cell gives the slipped and failed runs, then the worst
cycles to lock, with "none" where a run never got there.

===========  ==============  ==============  ==============  ==============  ==============
Duty         -120 ppm        -60 ppm         0 ppm           +60 ppm         +120 ppm
===========  ==============  ==============  ==============  ==============  ==============
0.3          24/21, none     0/0, 11008      0/0, 9216       0/0, 9216       3/1, none
0.4          10/7, none      0/0, 10240      0/0, 9216       0/0, 9216       3/0, 12032
0.5          3/0, 12544      0/0, 9728       0/0, 9216       0/0, 9728       3/0, 12544
0.6          3/0, 12032      0/0, 9216       0/0, 9216       0/0, 10240      10/7, none
0.7          3/1, none       0/0, 9216       0/0, 9216       0/0, 11008      23/20, none
0.5456 N=22  3/0, 12288                                                      3/0, 12800
0.5911 N=22  3/0, 12032                                                      9/6, none
0.68 N=22    3/1, none                                                       21/18, none
===========  ==============  ==============  ==============  ==============  ==============

The rows nearly mirror each other, as the wrap says: duty D with error e behaves as duty 1 - D
with error -e. The sweeps at this gear took 25 CPU-minutes, two processes at a time on a shared
machine.

Runs that fail
--------------

Every failing run at x 4 has a preset error near or above the proportional step and starts where
its pull-in is slow. At duty 0.3, -181 ppm and a start 9.16 ns late, the phase crept from 9.16
to 9.99 ns over the hold, because the net step was only 5 ppm. Once Ki came on it wound the
integral by 11 ppm a cycle, the phase swung through the rising edge and past the falling one,
and the loop kept slipping. The drift tracker followed the swinging integral and cleared cells
until none was left (16 hand-offs by cycle 32768), after which the ring sat at fine 0 with no
cell and slipped every 10 cycles. A longer bound does not help. With 131072 cycles the same 21
runs still failed.

Without the hold (``--hold 0``) the loop slips far more, except at half duty:

=====  ====================  ====================
Duty   0 ppm                 +120 ppm
=====  ====================  ====================
0.3    105 failed of 320     105 failed of 320
0.5    0 failed, lock 4352   0 failed, lock 4352
0.7    105 failed of 320     105 failed of 320
=====  ====================  ====================

With the earlier calibration (65 ppm target, Ki = Kp/256, a proportional step of 260 ppm) all
25 cells of the duty and error grid were clean (worst lock 9472 cycles, worst pull-in 8328),
and without the hold duty 0.3 and 0.7 failed 55 to 61 of 320 starts while 0.5 failed none.

Status
------

With the hold at Kp x 16, every start of the model at the lock bench's tt, ss and ff figures
locks without a slip within 9472 cycles of the closing, and so does every start at the div
bench's duties at N = 22 and at 68%. The margin is +-600 ppm of preset error at duty 0.3 to 0.7,
against 60 to 100 ppm at x 4. The sweeps of the hold gear took 86 CPU-minutes, three
processes at a time on a shared machine.
