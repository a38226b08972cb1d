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

A whole-transistor settling run (about 2000 cycles after the start-up writes) would need
some 8 million time points at 200 steps a cycle, which is days of CPU at these rates. It was
never run, and its target has been removed.

Lock bench schedule
-------------------

The lock bench runs two ngspice processes at a time after the band search. The ten cycles wait
only for the loop deck's open count, so they take the first free worker after it, and the whole
deck's count, the model's block run (its merged and whole dco one after the other) and the
settling run follow on whichever worker is free. The settling run no longer waits for the ten
cycles, because it needs only the open counts and the start-up writes. The closed run starts on
the open count's divided edge instead of a probe pass of its own deck (see the note on the
closed run's start), which saves 2.7 minutes at tt, 4.6 at ss and 6.1 at ff at the earlier
loads. The bench prints each part's wall time (``time_*_s``) and the whole (``time_total_s``).

The three corners ran side by side (``signoff sim signoff/txpll.toml lock --corner CORNER``,
schematic, ``/usr/bin/time -v``) while other benches kept the
machine at a load of 10 to 19 on 8 cores, so every part ran 1.4 to 3.5 times longer than in
the earlier runs. Minutes of wall time:

=========================  ======  ======  ======
Part                       tt      ss      ff
=========================  ======  ======  ======
``ring``                   13.2    10.6    19.2
``open_loop``              26.6    17.7    28.4
``start_up``               28.0    26.8    26.8
ten cycles (``loop``)      35.1    32.5    39.7
``open_whole``             32.2    26.1    51.4
model block run            15.1    17.5    stopped
``settle``                 8.5     9.1     stopped
whole bench                88.5    78.4    100.0
CPU minutes                76.6    61.6    92.5
peak memory (GB)           3.1     3.1     3.0
=========================  ======  ======  ======

At ff signoff stopped the bench at its 100-minute limit, 8.5 minutes into the model's whole dco
(its merged deck had taken 4.3) and just after the settling run had started, so the ff figures
are the ngspice runs' own times and the CPU time up to the stop. The whole count alone took
51.4 minutes there, against 37.7 in the earlier ff run, and it started only when the open count
had finished, because the ten cycles go first.

The CPU time rose from 66.6 to 76.6 minutes at tt and from 58.8 to 61.6 at ss, because the
model's block run (about 11 CPU-minutes at tt) now runs inside the bench, less the probe pass
that is gone. The wall time does not meet the 40 minutes aimed at. Both workers carry about the same
work after the band search (at tt 70 minutes for the open count, the ten cycles and the
settling run, 75 for the start-up writes, the whole count and the block run), so no order of the parts shortens the run
by much. With the part times of the earlier runs at tt (ring 9.1, open count 7.6, ten cycles
18.7, start-up writes 7.8, whole count 16.5, settling run 4.3) and 11.3 for the block run, the
two workers would need 9.1 + (7.6 + 18.7 + 7.8 + 16.5 + 4.3 + 11.3) / 2 = 42.2 minutes even if
perfectly balanced. Meeting 40 minutes therefore needs less CPU, above all in the whole count
of the analog top, which is the largest part at every corner, or a third worker after the band
search.

