Model pull-in from every start phase
====================================

After calibration the sequencer presets the integral from the two counts and closes the loop
in acquisition gear (Kp x 4) with Ki = 0 for 8192 cycles, and only then enables Ki (x 16 in
acquisition gear), the drift tracker and the lock test. The detector samples the divided clock
on the reference edge, and the divided clock is high for a share D of its period. So a divided
edge up to D T before the reference edge reads early, one up to (1 - D) T after it reads late,
and the decision wraps at the divided clock's falling edge, D T early. With Ki held at 0 only
the proportional path acts. Every decision moves the ring by 4 Kp g (176 ppm at the present
44 ppm target), always towards the rising edge, and the falling edge repels the phase from
both sides. A start can therefore only slip in its first cycles, before the first code
arrives, or later if the integral winds up while the phase is still far away.

The slow direction is across the early span D T for a fast ring and across the late span
(1 - D) T for a slow one, because there the proportional step works against the preset error
e. The pull-in from the furthest start takes about ::

    cycles = span / (T (4 Kp g - |e|))

so it ends inside the hold when the net step is at least 1e6 span / (8192 T) ppm (85 ppm for a
span of 0.7 T, which allows a preset error of 91 ppm at the 44 ppm target). This is sufficient,
not necessary, because a run whose phase is nearly in when Ki starts usually still locks. Note
that a lower Kp target shrinks the proportional step and with it this margin.

How the model runs it
---------------------

``txpll.model.timedomain.run`` takes the duty (``duty``, default 0.5), a count of cycles with
the integral path, the drift tracker and the lock detector idle (``hold``, default 0), and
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
Ki at 0 for 8192 cycles and runs 16384 cycles in all (328 µs at 50 MHz). The runs are
noiseless, the lock detector's count test is taken as passed, and the first cycle runs at the
preset's nearest code.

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
tt      0.4993  378.8  -61.1         0      0         8287           9728
ss      0.4999  371.1  -46.5         0      0         7194           9216
ff      0.4995  354.4  -86.9         0      0         8409           11008
======  ======  =====  ============  =====  ========  =============  ==========

Over duty and preset error, at 378.8 ppm a unit (``python -m txpll.model.pullin``, and
``--duties 0.5456,0.5911,0.68 --ratio 22 --errors=-120,120`` for the div bench's measured
duties at N = 22 at tt and ss and the plan's 0.68). Each cell gives the slipped and failed runs,
then the worst cycles to lock, with "none" where a run never got there.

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

The worst pull-in was 8400 cycles in the rows without a slip, 8507 in those where every run
locked and 8550 in the failing ones. The rows nearly mirror each other, as the wrap says:
duty D with error e behaves as duty 1 - D with error -e.

With error-free counts only (64 starts a row), the first failure appears at a fast ring at duty
0.7 between 120 and 140 ppm:

=====  ==================================================================
Duty   Ring fast by 60, 80, 100, 120, 140, 160, 180 ppm: failed runs
=====  ==================================================================
0.3    0, 0, 0, 0, 0, 0, 0 (2 runs slipped at 180)
0.5    0, 0, 0, 0, 0, 0, 0 (2 runs slipped at 180)
0.7    0, 0, 0, 0, 2, 12, 21
=====  ==================================================================

The sweeps at this calibration took 25 CPU-minutes, two processes at a time on a shared
machine.

Runs that fail
--------------

Every failing run has a preset error near or above the proportional step and starts where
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

At the duty and preset errors that the lock bench measures, the hold keeps every start of the
model free of slips, and every start locks within 11008 cycles. The margin is small at the
44 ppm target. A ring 140 ppm or more fast at duty 0.7 (or as slow at 0.3) can empty the drift
array, at 0.6 and 0.4 some starts fail once the count errors take the preset to 181 ppm, and so
do 6 of 320 starts at the div bench's 0.59 (N = 22, ss). This stays open. The next attempt is a
larger proportional gear while Ki is held at 0 (Kp x 8 gives a step of 352 ppm at the 44 ppm
target, enough for 181 ppm over a span of 0.7 T by the rule above), tried first in the model
and then in the logic's Icarus test of the sequence.
