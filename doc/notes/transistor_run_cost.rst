Cost of the whole transistor run
================================

The whole transistor deck is the analog top (``txpll_analog``) with the co-simulated
logic. Its size for the cells of the recorded bench run at tt, counted from the cell
files, is:

======================================  =========  ======================
Part                                    MOSFET     Devices counting ``m``
                                        instances
======================================  =========  ======================
DCO (ring, band, fine, drift arrays)    3305       6774
Divider                                 236        236
Converter, buffer, bias, detector       90         97
Total                                   3631       7107
======================================  =========  ======================

It also holds 688 estimated wire loads and 14 resistors. The drift array (32 cells of 54
instances) and the fine array (48 units of 28) are 85% of the instances, and every
instance is evaluated at every Newton iteration whether it switches or not. The cells
have changed since, and the same count on the current files gives 3685 instances.

Measured cost
-------------

ngspice spends about 6 us a MOSFET instance an iteration on the kit's models, and the
deck needs about 3.2 iterations a time point at 200 steps a cycle. The runs below were
made at tt while other benches shared the machine (a load of 6 to 8 on 8 cores), so an
idle machine is faster by up to a third. Times are wall-clock times of the ngspice run,
one thread each.

=================================================  ===========  ==============
Run                                                Time points  Time (s)
=================================================  ===========  ==============
Open loop, 26 ns, 200 steps a cycle                5267         539
Open loop, 26 ns, 50 steps a cycle                 2050         284
Ten cycles from lock (225 ns), 50 steps a cycle    17161        2448
Five cycles from lock (124 ns), 200 steps a cycle  25229        2510
=================================================  ===========  ==============

The lock bench at tt took 58 minutes from start to end in that run: 12.4 for the
open-loop band search and fine sweep, 4.7 for the open count, 41 for the ten cycles,
and beside them 5.8 for the start-up writes and 4.2 for the settling run. At 200 steps a
cycle the ten cycles alone would take about 80 minutes on the same machine, as the
five-cycle run above shows.

At 50 steps a cycle the ring runs slower than at 200, by 805 ppm at fine 24 (1.000745
against 1.001551 GHz in the two open runs above). The preset comes from an open count at
the same steps in the same deck, so the closed run starts near its own lock either way.
The five-cycle run at 200 steps used the same sweep and its own open count (preset 30.56
against 27.15 at 50 steps). Both counted every divided period right and judged no
correction wrong (3 cycles judged at 200 steps, 6 at 50). Their phase errors at the
detector, in ps, were:

==========  =====  =====  =====  =====  =====
Steps       0      1      2      3      4
==========  =====  =====  =====  =====  =====
50          50.8   38.9   28.3   16.4   10.0
200         35.8   24.2   20.6   17.3   8.3
==========  =====  =====  =====  =====  =====

Both started from the earlier placement of the first edge, which aimed at 60 ps and
missed it by different amounts. The phase fell by 41 ps over four cycles at 50 steps
and by 28 ps at 200, so the two runs agree on the signs but not yet on the size of the
correction, and the model comparison should use runs at 200 steps.

A whole-transistor settling run (``make lock-full``, about 2000 cycles after the start-up
writes) would need some 8 million time points at 200 steps a cycle, which is days of CPU
at these rates. It has not been run.
