Simulation cost
===============

A time point of a dco deck costs roughly in proportion to its kit device instances,
because every instance evaluates its model at every Newton iteration whether it switches
or not. The whole dco holds 3371 of them, and 91% sit in the fine units and drift cells.
Merging the units and cells that hold one state (see the note "Merged dco decks") leaves
the ring, the three band arrays and the decoder (299 instances) and one scaled copy of a
unit or cell for each group, so the saving depends on how many groups a deck needs.

All figures below are from ``signoff sim signoff/txpll.toml BENCH --corner tt``, on the
schematic, one thread a run. The machine ran the other engineers' benches at the same time
(a load of 9 to 13 on 8 cores). The deck times are ngspice's total analysis time
(``rusage``), which is elapsed time and so includes the waits for a core, and peak memory
is its maximum program size. The CPU time of a whole run is the bench's own ``cpu_minutes``
figure, the user and system time of all its ngspice processes. On a quieter machine the
merged deck with 17 fine groups took 34 ms a point and the whole dco 113 ms, both in CPU
time.

Oscillator bench, tt
--------------------

One run of the CI form, on the cells committed before the rebuild of the tuning cells.
The check decks count band 128, fine 24 for 20 cycles. The curve decks hold one fine line
for units 0 to 23 and one for 24 to 47, which the preset ties split anyway, so their dco
has 6 fine and 6 drift groups. The gain decks step nine fine lines (units 0, 1 to 11, 12,
13 to 23 and so on), which gives 17 fine groups, and 6 drift groups at mid code or 9 off
it.

=======================  ===========  ===========  ==========  ========  =========
Deck                     dco groups   Time points  ms a point  Time (s)  Peak (MB)
=======================  ===========  ===========  ==========  ========  =========
check_whole              whole        1599         172         275       2813
check_gain_lines         17 + 6       1599         62          99        938
check_curve_lines        6 + 6        1599         40          65        684
curve_00 to curve_03     6 + 6        33829        40          1369      834
gain, drift mid (3)      17 + 6       40568        60          2423      1281
gain, drift off mid (3)  17 + 9       40598        64          2613      1465
=======================  ===========  ===========  ==========  ========  =========

The gain decks ran at bands 0, 127 and 191, at mid code and at −9 (band 0) or +9 cells.
The run took 60.7 minutes on two workers and 75.8 CPU-minutes, against the 20 that CI
allows a corner. Shared out by the analysis times, the check took about 5 CPU-minutes,
the curve 15 and the six gain decks 56.

The merged decks agreed with the whole one to +0.0002 ppm (17 + 6 groups) and +1.7 ppm
(6 + 6 groups) at band 128, fine 24 (849.26696 MHz on the whole dco).

What the osc bench costs
------------------------

The old CI form (32 bands at fine 0 and 48, three-cycle windows, whole dco) took 17 to 20
minutes a corner on two workers, about 36 CPU-minutes. The same content on merged decks is
the four curve decks, about 15 CPU-minutes in this run, with longer windows and start-up.

The local gains are what make the bench expensive. One local gain is two windows of at
least 20 cycles, so a band and drift state with its five local steps is about 260 cycles
with the start-up and settling, 13500 points, or about 9 CPU-minutes on this machine. The
full set that the rows ask for (eight quarter ends in three drift states) is 24 such decks,
which with the 256-band curve of ``make osc-full`` comes to about six CPU-hours a corner.
The CI form therefore screens the quarter ends by their mean gain from the curve and counts
the local gains only where the extremes lie: the band with the lowest mean (and any within
3% of it) at drift mid and +9, and the band with the highest mean at mid and −9. At tt that
was bands 127 and 191 against band 0, six gain decks.

Without the near tie (band 127 was within 3% of band 191) the run would have needed four
gain decks and about 57 CPU-minutes. Counting only the drift state that moves the gain
outward (no drift-mid local gains in CI) would leave two gain decks and about 39. Neither
meets 20, and the second gives up the drift-mid figures. Which to keep is open.

A merged deck with 17 fine groups costs 1.5 times one with 6, and the ring, band arrays
and decoder are about a third of it, so no regrouping of the lines saves more than a
fraction of a gain deck. ``.option bypass=1`` cut 17% of the time on a merged deck but
moved the frequency by 360 ppm (1.41152 against 1.41101 GHz at band 0, fine 24), so it is
not used.

Power bench, tt
---------------

Two runs, one after the other, on the working tree's cells of that time (the tuning cells
were being rebuilt, so these differ from the osc run's), at the same load. The search steps
band and fine by alterparam and reset, ten short trials that each find a new operating
point. The merged form holds units 0 to 23 and 24 to 47 on one line each, and its check
counts both forms at the found band, fine 24, over ten cycles. The power comes from the
whole analog top in both.

=======================  ===========  ===========  ==========  =========
Run                      dco          Time points  Time        Peak (MB)
=======================  ===========  ===========  ==========  =========
search, merged           merged       about 2500   1.4 min     628
count_whole              whole        731          102 s       2845
count_merged             merged       731          40 s        686
top                      whole top    1344         4 to 5 min  not logged
search, whole            whole        about 2500   9.6 min     not logged
=======================  ===========  ===========  ==========  =========

The merged run took 8.7 minutes and 8.2 CPU-minutes, and its count agreed with the whole
one to +0.99 ppm (1.1037139 GHz). The same bench with the search on the whole dco took
13.6 minutes and 10.4 CPU-minutes, and gave the same band, fine code and power (15.706 mW).
The search is where merging pays, because each trial's operating point and start-up are
most of its cost, so the bench keeps the merged search with its check. The top run stays
whole: merging it would need a merged copy of txpll_analog and a check of its own, for one
reference cycle.

Other benches
-------------

Figures from each bench's own run with ``signoff sim`` at the corner named, schematic,
on the same shared machine (load 9 to 14 on 8 cores), so wall times run long.

=========================  ========  ==============  ===========================================
Bench                      Corner    CPU-minutes     Largest parts
=========================  ========  ==============  ===========================================
div                        tt        17.1            nine seeded start states and the operating
                                                     point at three input frequencies
div                        ss        19.1            (25 minutes wall)
div                        ff        29.5            40 points a cycle at 0.76 GHz
lock (parts, wall)         tt        about 104       whole-deck check count 31, ten cycles 27,
                                                     start-up writes 12.7, settling run 12.7,
                                                     open count 12.5, band search 8.1
loop                       tt        about 36        block decks 23 (whole-deck check 5, band
                                                     scan 3.4), ISF and .noise 10, model 3
noise (in loop)            tt        7.3             whole dco 5, reduced ring and .noise 2.3
handoff, frequency form    tt        35.9            two merged decks of 1.9 GB, 14 each
handoff, seeded run        tt        about 32        so 20 samples need about 12 CPU-hours
logic                      none      about 10        a million locked cycles in cocotb 6.5
=========================  ========  ==============  ===========================================

The loop and hand-off benches therefore run outside CI (``make loop``, ``make handoff``,
configuration benches/long.toml) until they fit, and their rows stay pending. The lock
bench's whole-deck check count is its largest part, and the decks that hold the
co-simulated logic take about 76 time points a nanosecond against 52 without it.
