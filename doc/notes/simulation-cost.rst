Simulation cost
===============

A time point of a dco deck costs roughly in proportion to its kit device instances,
because every instance evaluates its model at every Newton iteration whether it switches
or not. The whole dco holds 3371 of them, and 91% sit in the fine units and drift cells.
Merging the units and cells that hold one state (see the note "Merged dco decks") leaves
the ring, the three band arrays and the decoder (299 instances) and one scaled copy of a
unit or cell for each group, so the saving depends on how many groups a deck needs.

All figures below are from ``signoff sim signoff/txpll.toml BENCH`` at the corner each
section names, on the schematic, one thread a run. The machine ran the other engineers'
benches at the same time (a load of 9 to 13 on 8 cores). The deck times are ngspice's total analysis time
(``rusage``), which is elapsed time and so includes the waits for a core, and peak memory
is its maximum program size. The CPU time of a whole run is the bench's own ``cpu_minutes``
figure, the user and system time of all its ngspice processes. On a quieter machine the
merged deck with 17 fine groups took 34 ms a point and the whole dco 113 ms, both in CPU
time.

Oscillator bench
----------------

The CI form counts the band curve on 14 bands and the local gains at two quarter ends. The
curve decks hold quarter 0 (bands 0, 15, 16, 31, 32, 47, 48 and 63), where the smallest
overlap and the largest band step lie, and both ends of quarters 1 to 3 (64, 127, 128, 191,
192 and 255). Each quarter has about one band step more overlap than the one before. In
the last CI run at ff the smallest overlap of each quarter was 2.90, 3.73, 4.56 and 6.06
band steps, the first three at the quarter's last band, so the carries of quarters 1 to 3
are no longer counted in CI. Since the bench simulates the band channel (note on the band
channel in the oscillator bench), a deck holds exactly one band, so the 14 bands are 14 curve
decks. The decks of bands 0 and 255 run first, and their counts size the time step and
windows of the others. Before that, a curve deck ended before its slowest band would need
1.4 times the points a cycle of its fastest, which gave three decks for the 14 bands.

The screen takes the quarter end with the lowest mean gain and the one with the highest, and
any within 0.5% of either. The same bands counted on two different time steps gave mean
gains within 0.2%, while the second lowest quarter end lay 0.7% to 0.9% above the lowest,
so the curves of all three corners in the last CI run pick one band a side (63 and 0). On
the filtered bias cell band 127 came within 0.44% of band 63 at tt, so that run counted
both. Each band picked gets one gain deck. It counts the five local steps at drift mid,
writes 13 drift cells (nine before the channel form) through the array's own row, column,
data and strobe lines, and counts the steps again at +13 cells (lowest band) or −13
(highest), in reverse order so the write falls at fine 48. One operating point and one start-up thus serve both drift states. After the write at band 63, ff, the period was
within 200 ppm one cycle after the strobe fell and within the time grid's 60 ppm a cycle
after two (scratch deck of code 48 with one write, merged, 4.1 CPU-minutes), and the first
window opened four cycles after the write. The ring settles far more slowly at ff, 1.71 V,
125 C with the low passives (note on the crossings), so the deck now starts 30 cycles ahead
of its first window and waits 24 cycles after the write, about 6% more points a gain deck.

In the merged decks the drift groups that hold their state for the whole deck keep only
their drivers and gate capacitors, with the latch's state node tied to its rail
(``tie_held`` in ``txpll.osc.merged_dco``). Their receivers, write enable and latch never
switch, yet they are 30 of a drift cell's 58 devices. The group that is written keeps its
whole cell. This takes a gain deck from 1297 to 1117 kit devices and a curve deck from 815 to
635. The gain lines' check deck at ff, run in both forms side by side, took 66 s against
85 s and moved by +0.05 ppm, and both merged forms still sit within 0.3 ppm of the whole dco
in the run below.

The whole-dco merge check counts ten cycles from the fifth (20 from the eighth before the
channel form). Its three decks run the same segments from the same start on one time grid,
so what a short window misreads is common to all three.

The bench runs two decks at a time unless TXPLL_WORKERS asks for fewer, because its two
gain decks are its critical path. Three corners at once then hold at most six merged decks of 1.7 GB
and the three whole-dco checks, which wait for the heavy slots as before.

Runs at ff
~~~~~~~~~~

``signoff sim signoff/txpll.toml osc --corner ff``, schematic, one thread a deck, with a load
of 7 to 10 on 8 cores. The last CI run (fresh clone, one worker) used the committed cells.
The first run of the new form used the same cells and full drift cells. The second added the
tied drift groups and started at 23:41 UTC on 20 December, after the bias cell had gained its
gate line filter (note on bias filter settling). Times are ngspice's analysis times in
seconds, which include the waits for a core.

=======================  ===========  ===========  ===========
Part                     CI           New form     Tied groups
=======================  ===========  ===========  ===========
check_whole              390          304          378
merged checks (2)        147          141          120
curve decks              1126 (4)     544 (3)      356 (3)
gain decks               3129 (5)     2521 (2)     2144 (2)
CPU-minutes              74.7         55.5         50.2
Wall minutes             81.2         30.5         26.3
=======================  ===========  ===========  ===========

A gain deck now holds about 27000 time points, twice the old one, and took 1048 to 1096 s
with tied groups against 1256 to 1265 s with full ones.

=======================  ===========  ===========  ===========
Figure                   CI           New form     Tied groups
=======================  ===========  ===========  ===========
merge_check_ppm          −0.377       −0.377       −0.282
fmin_ghz                 0.777684     0.777698     0.777275
fmax_ghz                 1.80436      1.80436      1.80356
overlap_min_steps        2.9044       2.9044       2.9066
fine_ppm_min             290.565      296.618      299.902
fine_ppm_max             456.004      460.359      458.204
fine_ppm_min_mid         not counted  307.819      306.911
fine_ppm_max_mid         not counted  428.731      430.051
fine_ppm_min_plus9       290.565      296.618      299.902
fine_ppm_max_plus9       312.780      311.464      309.273
fine_ppm_min_minus9      424.774      426.002      423.737
fine_ppm_max_minus9      456.004      460.359      458.204
fine_mean_ppm_min        320.669      320.669      321.498
fine_mean_ppm_max        417.211      417.211      419.166
core_mw                  18.1125      18.1153      18.0510
band_step_max_pct        0.45405      0.45405      0.45601
=======================  ===========  ===========  ===========

The quarter 0 deck is the same in CI and the new form, and its bands came out identical.
The bands of quarters 1 to 3 moved by up to 590 ppm at a four-cycle window, because their
decks now have a different time step. The local gains also moved by up to 2% between CI and
the new form at the same band and drift state. The deck's time step now comes from the mid
state, which is faster than the +9 state alone, so this is how far the 20-cycle count
repeats when the grid moves. The lowest gain of the CI run (290.6 ppm, band 191, +9, fine
12) came from a band the screen no longer picks, and the same step read 316 ppm at tt, so it
was most likely the grid as well. ``make osc-full`` still counts every quarter end.

The second run reads every band 440 to 570 ppm slower. That is the bias filter's start-up
dip (note on bias filter settling), not the tied groups, which moved the check deck by
0.05 ppm. The dip differs between fine 0 and fine 48 of one band by up to 94 ppm (band 0),
so it also moves the mean gains by up to 0.5%, and the screen's 0.5% no longer holds twice
the spread it was sized on. The bench does not hold nbias through the start-up yet.

Run at tt
~~~~~~~~~

The same command at tt on the tied form and the filtered bias cell started at 00:10 UTC on
21 December, at a load of 5 to 7. It counted three gain decks (bands 63 and 127 at mid and
+9, band 0 at mid and −9), so the third ran alone after the first two.

=======================  ===========  ===========
Part                     CI           Tied groups
=======================  ===========  ===========
check_whole              269          182
merged checks (2)        122          102
curve decks              1112 (4)     300 (3)
gain decks               2732 (5)     3176 (3)
CPU-minutes              66.1         63.1
Wall minutes             71.8         40.7
=======================  ===========  ===========

=======================  ===========  ===========
Figure                   CI           Tied groups
=======================  ===========  ===========
merge_check_ppm          −0.092       +0.104
fmin_ghz                 0.606600     0.606325
fmax_ghz                 1.41178      1.41122
overlap_min_steps        2.9709       2.9531
fine_ppm_min             296.597      298.333
fine_ppm_max             460.302      455.427
fine_ppm_min_mid         not counted  310.674
fine_ppm_max_mid         not counted  429.546
fine_ppm_min_plus9       296.597      298.333
fine_ppm_max_plus9       328.801      313.836
fine_ppm_min_minus9      426.949      422.985
fine_ppm_max_minus9      460.302      455.427
fine_mean_ppm_min        319.970      321.276
fine_mean_ppm_max        418.671      420.505
core_mw                  13.4490      13.4051
band_step_max_pct        0.46372      0.46365
=======================  ===========  ===========

The lowest gain stays at band 63, +9, fine 0 (298.3 against 296.6 ppm). The highest +9 gain
of the CI run (328.8 ppm) was band 255's last step, which the screen no longer picks.

Channel form
~~~~~~~~~~~~

With the band channel simulated every curve deck holds one band, so the curve costs 14
operating points and start-ups instead of three. The run at tt on the product loop's cells
(``signoff sim signoff/txpll.toml osc --corner tt``, started at 20:04 UTC on 21 December at a
load of about 11, with the whole-dco check at ten cycles from the eighth) stopped after the
curve, because the ring does not run from band 191 on:

=======================  ==============  ===========  ==============
Part                     Quasi-static    Channel      Time points
                         (tied groups)                a deck
=======================  ==============  ===========  ==============
check_whole              182             158          1036
merged checks (2)        102             77           1036
curve decks              300 (3)         517 (14)     1488 to 1504
=======================  ==============  ===========  ==============

A curve deck takes 31 to 42 s, of which the operating point and the 16 cycles before its
first window are more than half. The curve therefore costs about 3.6 CPU-minutes more a
corner than before. The whole-dco check counted ten cycles instead of 20, which saved about
a sixth of its time (most of it is the operating point), and it now starts counting at the
fifth cycle instead of the eighth. The two gain decks of the
13-cell form (band 63 with +13 and band 0 with −13, tt, run on their own) held about 27600
time points each and took 1163 and 1179 s, as the nine-cell decks did.

On the arrays rebuilt for the channel, ss and ff ran side by side, one ngspice run each
(``TXPLL_WORKERS=1 signoff sim signoff/txpll.toml osc --corner ss,ff -j 2``, from 21:34 UTC on
21 December at a load of 8 to 11, after a first run that stopped at the screen):

=======================  ===========  ===========
Part (s)                 ss           ff
=======================  ===========  ===========
check_whole              86           137
merged checks (2)        50           62
curve decks (14)         369          466
gain deck at band 63     903          959
gain deck at band 0      784          838
CPU-minutes              36.3         40.7
Wall minutes             38.0         42.4
=======================  ===========  ===========

The first run's curve and check decks took 382 and 421 s (curves) and 110 and 193 s (whole
dco) at ss and ff. A gain deck at band 63 held 26930 time points and 1.6 GB. One corner on one
ngspice run takes as long in wall time as in CPU time, so a corner that runs its decks two at
a time finishes in a little over half that.

What is still over
~~~~~~~~~~~~~~~~~~

The aim is about 25 minutes and 45 CPU-minutes a corner. The ff run took 26.3 and 50.2,
with the gain decks 71% of it, and the tt run 40.7 and 63.1 because it counted three gain
decks. A third gain deck runs alone after the first two, so splitting every deck into its
two drift states when the count is odd would save about 6 of its 41 minutes, for one more
operating point and start-up a deck. Each of the four drift states costs about 240 cycles of
20-cycle windows with their settling, and the ring, band arrays, decoder and fine groups
(775 of a gain deck's 1117 devices) switch in every deck. Shorter settling (two cycles
instead of three) and a tighter window margin would save about 5% of a gain deck, at the
price of a bias of about 0.25% on the local gains after the larger code steps, so they are
not used. ss has not been run on this form yet.

On the rebuilt arrays the channel form took 36.3 CPU-minutes at ss and 40.7 at ff, against
38.5 and 43.2 in the fresh-clone CI run of 283b31c, with two gain decks a corner in both. It
adds about 4 CPU-minutes a corner to the curve, because each of its 14 bands needs its own
operating point and start-up, and saves 1 to 4 on the whole-dco check.
A gain deck at band 63 took 903 s at ss, against 1048 to 1096 s for the nine-cell decks at
ff before, with about the same number of time points (26930). The gain decks are still most
of the cost, and their 20-cycle windows and three cycles of settling are what their figures
need, so no further lever that keeps every figure was taken.

The full set (``make osc-full``) is 16 gain decks, one with mid and +9 and one at −9 for each
quarter end, and every band in the curve.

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

The two counts are gone since the merged search dco is checked node by node against the
whole dco (note on merged dco decks), which takes under a second. On the cells of this commit
(``signoff sim signoff/txpll.toml power --corner tt``, one ngspice process, load about 10 on
8 cores) the bench took 5.96 minutes and 5.18 CPU-minutes, against 8.7 and 8.2 with the
counts: search 1.2 minutes, top run 4.7 minutes (1344 points). It found band 53, fine 32, and
15.72 mW at 1.1006 GHz, as before.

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
lock                       tt        66.6            42.4 minutes wall: whole-deck count 16.5,
                                                     probe and ten cycles 21.4, ring 9.1,
                                                     start-up writes 7.8, open count 7.6
lock                       ss        58.8            47.6 minutes wall, whole-deck count 19.3
lock                       ff        98.8            67.9 minutes wall: whole-deck count 37.7,
                                                     probe and ten cycles 32.1, open count 16.6
loop                       tt        20.6            the noise module's whole dco now serves
                                                     the merge check, saving 5.1
loop                       ss        20.4
loop                       ff        27.5
handoff, corner run        tt        13.7            four nominal merged decks of 1.0 GB, no
                                                     whole dco (24.6 with it, before)
handoff, corner run        ss        14.7
handoff, corner run        ff        17.3
handoff, mismatch sample   tt        0.84 to 1.44    the capacitance form alone (17.6 to 20.1
                                                     with the frequency decks, before)
logic                      none      about 10        a million locked cycles in cocotb 6.5
=========================  ========  ==============  ===========================================

The hand-off bench ran outside CI while its seeded runs repeated the nominal frequency decks.
It is in CI now, with the frequency form in the corner runs and the capacitance form alone
in each sample (note on the hand-off in frequency). The loop bench joined CI once it fell to
about 20 CPU-minutes a corner. The decks that hold the co-simulated logic take about 76 time points a nanosecond against
52 without it.

The lock bench now runs its steps on two workers, without the probe pass of the closed deck,
and with the model's own block run of the dco beside its ten cycles. At tt on a machine
loaded with about twelve other runs (``signoff sim signoff/txpll.toml lock --corner tt``),
it took 43.5 minutes of wall time: band search 8.5, open count and start-up writes 8.6 side
by side, ten cycles 19.0, whole-deck count 17.4, model block run 9.1 and settling run 4.3
minutes. The whole deck was then cut to count at fine 24 alone, which is all the merge check
needs. At tt that count took 7 minutes on the same loaded machine, against 32 for the three
windows in an earlier run, and read the same 1.00064 GHz.

In the fresh-clone run of .ci/run on the same code (82.6 minutes, 520 CPU-minutes in all) the
lock bench took 44.8 (tt), 35.7 (ss) and 54.4 minutes (ff) of wall time, its whole-deck count
7.5, 6.2 and 18.2 of them. signoff started the ff corner 27 minutes into the run, after the pd
samples, the osc, div and loop benches and the other two lock corners, so the lock bench at ff
ended the run.

Fresh-clone run of 283b31c
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone of 283b31c (8 cores, no swap, nothing else running) took 81.5
minutes and 496 CPU-minutes, with pytest beside the sign-off run. The div bench now runs three
decks at once (note on the div bench's run time). Start and end of each bench, in minutes
from the start of the sign-off run:

=========  ===========  ===========  ===========  ====================
Bench      tt           ss           ff           CPU-minutes
=========  ===========  ===========  ===========  ====================
osc        0 to 69      0 to 51      0 to 56      56.3, 38.5, 43.2
div        3 to 28      5 to 26      5 to 39
loop       5 to 30      5 to 29      5 to 38
power      5 to 17
lock       17 to 57     26 to 57     28 to 80     ss 54.7 and ff 89.4 in
                                                  their own runs
=========  ===========  ===========  ===========  ====================

The lock bench at ff still ends the run. signoff starts the lock bench only after the pd
samples, osc, div, loop and power, so its ff corner starts 28 minutes in.

Hand-off rows and structural merge checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's budget is 420 CPU-minutes and 60 minutes on 8 cores for a whole run with the
hand-off rows in it. With the merge checks moved to the structural check, the osc bench keeps
the one whole-dco count a corner (the loop bench's noise run still counts the whole dco,
which its collapsed ring needs anyway). Bench by bench, from the runs named above and in the
note on the hand-off in frequency (schematic, on the cells of this commit before the tuning
arrays are rebuilt, shared machine):

==================================  ==================  =====================================
Change                              CPU-minutes         Run
==================================  ==================  =====================================
hand-off corner runs                +13.7, +14.7,       handoff at tt, ss and ff
                                    +17.3
hand-off samples                    +20.9 (20 of 1.0)   handoff at tt, 20 samples
power bench without its counts      -3.0 (5.2 from      power at tt
                                    8.2)
loop bench                          0 (22.1 in all,     loop at tt, unchanged
                                    20.6 before)
==================================  ==================  =====================================

The CI run of 283b31c took 496 CPU-minutes, so these put it near 560 CPU-minutes before the
osc and lock benches' own savings, over the 420 of the plan. The hand-off bench's largest part
is its twelve frequency decks (about 46 CPU-minutes), and its 20 samples take about 21. The
plan's lever for the frequency decks is to take the hand-off trades inside the osc bench's
gain decks, which already step the fine code and write drift cells from one operating point,
and that is not done yet.

Fresh-clone run of e6b14d1
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone of e6b14d1 (8 cores, no swap, empty HOME, nothing else running
for most of it) took 85.0 minutes of wall time and 561 CPU-minutes of user and system time,
pytest included, and ended SIGNOFF OPEN with 33 of 38 rows passed, the five failing rows being
the flow's. The hand-off bench is now in CI and the lock bench runs txpll_logic without its
whole-top count. CPU-minutes of the benches that print them:

=========  ======  ======  ======  ==========================
Bench      tt      ss      ff      Samples
=========  ======  ======  ======  ==========================
osc        58.2    39.5    46.3
handoff    15.4    15.0    17.8    20.8 for 20 at tt
power      4.8
=========  ======  ======  ======  ==========================

The lock bench took 48.8 (tt), 40.3 (ss) and 54.8 minutes (ff) of its own time, started at
about 17, 27 and 28 minutes into the sign-off run, so the ff corner again ended the run.

Fresh-clone run of ccf5f96
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone of ccf5f96 (8 cores, no swap, empty HOME) took 74.0 minutes of
wall time and 480.8 CPU-minutes of user and system time, pytest included (931 tests, 7.8
minutes beside the sign-off run), and ended SIGNOFF OPEN with 33 of 38 rows passed, the five
failing rows being the flow's. The rebuilt arrays, the osc bench's channel form and the Kp
adaptation are installed, and every simulating bench now prints its CPU-minutes. Four osc
runs of ``make crossings`` ran beside it under ``nice -n 19`` for its first 80 minutes, so
they took only cycles that the sign-off run left idle.

Start and end of each bench in minutes from the start of .ci/run (from the run folders' file
times, so within about a minute), and CPU-minutes as each bench printed them:

=========  ===========  ===========  ===========  ================================
Bench      tt           ss           ff           CPU-minutes (tt, ss, ff)
=========  ===========  ===========  ===========  ================================
osc        1 to 56      1 to 53      1 to 59      37.2, 35.4, 39.8
div        9 to 29      9 to 26      10 to 41     13.5, 11.8, 20.7
loop       10 to 34     11 to 32     11 to 41     17.6, 15.2, 20.3
power      11 to 25                               9.8
lock       25 to 64     26 to 61     29 to 74     46.5, 40.4, 56.3
handoff    34 to 54     41 to 57     41 to 60     12.6, 11.4, 13.5; samples 21.5
pd                                                1.0 a corner; samples 21.2
=========  ===========  ===========  ===========  ================================

The benches that print their cost add up to about 449 CPU-minutes; the logic bench, pytest
and the build make the rest. The osc bench took 112 CPU-minutes against 144 in the run of
e6b14d1, with one band a deck; the cause of the difference was not taken apart. The lock bench is now the largest (143 CPU-minutes), and its ff corner,
which signoff starts 29 minutes in, ends the run. The run is 14 minutes and 61 CPU-minutes over
the plan's aim (pending ci-time). The plan's levers not yet taken are the hand-off trades
inside the osc bench's gain decks (about 38 CPU-minutes of corner runs) and a shorter lock
bench at ff.

Fresh-clone run of c8743c8
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a fresh clone of c8743c8 (8 cores, no swap, empty HOME, nothing else running)
took 34.7 minutes of wall time and 238.3 CPU-minutes of user and system time, pytest included
(931 tests, 3.1 minutes beside the sign-off run), and ended SIGNOFF OPEN with 33 of 38 rows
passed, the five failing rows being the flow's. Every figure equals the run of ccf5f96 except the
osc bench's local gains, which moved with its longer waits (note on the crossings). The same
commit took 85.3 minutes and 577 CPU-minutes in the fresh-clone run of the review of the rebuilt
arrays. Each bench printed about half the CPU-minutes of the run of ccf5f96 on the same decks
(osc 18.9 against 37.2 at tt, lock 25.0 against 46.5), so the machine, not the project, makes
the difference. The aims of 60 minutes and 420 CPU-minutes are met on this machine only, and
ci-time stays pending until a run on the slower machine meets them too.

=========  ===========  ===========  ===========  ================================
Bench      tt           ss           ff           CPU-minutes (tt, ss, ff)
=========  ===========  ===========  ===========  ================================
osc        0 to 27      0 to 26      0 to 29      18.9, 17.8, 20.1
div        3 to 12      4 to 11      4 to 17      6.2, 5.5, 9.3
loop       4 to 15      4 to 14      4 to 18      8.8, 7.6, 9.9
power      4 to 11                                4.9
lock       11 to 32     11 to 29     12 to 35     25.0, 21.4, 28.6
handoff    15 to 26     17 to 26     18 to 29     6.5, 6.1, 7.1; samples 8.3
pd         20 to 21     21 to 21     21 to 22     0.5 a corner (0.5 at ss and -40 C); samples 9.2
=========  ===========  ===========  ===========  ================================

Start and end are minutes from the start of .ci/run, from the run folders' file times. The
benches that print their cost add up to 223 CPU-minutes; the logic bench, pytest and the build
make the rest. The lock bench at ff, started 12 minutes in, again ends the run.

Start order of a sign-off run
-----------------------------

signoff 1.6c keeps one queue of runs for each configuration, where a run is one bench at one
corner or one mismatch sample. It starts them in queue order, a new one as soon as one of the
``-j`` runs ends. A run takes the place of the first row that needs it. The rows of the
limits file come first, then those of any other included file, then the configuration's own.
The order of the ``[[bench]]`` entries and their ``minutes`` (a time-out) play no part.

We measured this on a scratch configuration of kind models with the specification's three
corners and command benches named as ours. Each bench counted a fixed loop of 2 to 32 million
steps (0.5 to 8 s), wrote its start, end and corner to a shared file and printed one figure.
The locked rows stood in the same order in an included limits file (four samples where ours
have 20), and the own rows in the configuration. At ``-j 1`` the file gives the exact start
order.

=============================================  ============================================
Scratch configuration                          Start order at ``-j 1``
=============================================  ============================================
Benches and rows as in ``txpll.toml``          osc, hand-off samples, detector samples,
                                               div, loop, power, lock, logic, hand-off
                                               corners, detector corners
``[[bench]]`` entries reversed or lock first   the same
``minutes`` unset, or 1 or 600 on lock         the same
Every row in the configuration itself          the same
Rows reversed                                  lock, logic, detector corners, hand-off
                                               corners, hand-off samples, div, power,
                                               loop, detector samples, osc
The two lock rows moved to the top             lock, then the rest as before
Own lock row first in the configuration        the same as the first line
Own lock row in another included file          the same as the first line, whether that
                                               file is listed before or after the limits
                                               file
=============================================  ============================================

At ``-j`` 2, 3 and 4 exactly that many ran at once. With the osc and lock runs 16 times
longer than the rest (``-j 4``), the three osc runs held three slots and the fourth took the
next run in the queue each time one ended, so the pool never waits for a batch. The corners
of one row are queued together, and their order among themselves varied between trials.

For ``signoff/txpll.toml`` the queue holds 61 runs: the osc corners, the 20 hand-off samples,
the 20 detector samples, div, loop, power at tt, lock, logic, the hand-off corners and the
four detector corners. The three lock corners are the 51st to 53rd. As far as their file
times show, the run folders of the fresh-clone run of c8743c8 started in this order. With
``-j 10`` the osc, div, loop and power runs hold all ten slots once the samples are done, so
the lock bench waits until the first of them ends (10.6 to 11.7 minutes into that run, 25 to
29 in the run of ccf5f96).

The lock bench's first row (lock_typical) sits in the locked limits file behind the osc,
hand-off, detector, divider, loop and power rows, so nothing in the project's own files
can start it earlier, and ``signoff/txpll.toml`` keeps its order. The number of slots does
move it. From the order above, 13 slots would start the three lock corners as the last
samples end, but 13 bench runs at once have not been checked against the machine's 23 GB
without swap, so ``SIGNOFF_JOBS`` stays at 10.

``make signoff`` starts every configuration in ``signoff/`` at once, each as its own
``signoff run -j $(SIGNOFF_JOBS)`` with its output in ``build/signoff-NAME.log``. A log is
printed when its run ends, the target fails if any run fails, and the pending list follows
once at the end. Each configuration has its own queue, so the drawn core's DRC, LVS,
extraction and core runs will share the cores with the lock bench instead of coming before
it. Benches that take a heavy slot use the same lock files (``build/locks`` unless
``TXPLL_LOCK_DIR`` names another folder) whichever configuration started them. The target
was tried on a scratch copy of the project with two small configurations of command benches,
both passing and then one failing, and not on the project's benches.

The core's flat form
--------------------

The benches now merge the fine units from the core's flat form by net names (note on the core
as a flat netlist). At tt the osc, loop and lock benches cost 25.69, 10.47 and 30.86
CPU-minutes on the cell files and 24.66, 10.41 and 27.91 on the flat form of the schematic
core, with the same figures (``make core-forms``, schematic). The flat form therefore adds no
cost of its own. An extracted core will add parasitic capacitors, which the merge sums into
the groups, so the merged decks keep their device count.

The drawn core's bench
----------------------

The core's own configuration (``signoff/core.toml``) has one bench, ``core``, with one merged
deck a corner: band 0, fine 0 and drift mid, 30 cycles of the schematic's period before a
window that holds 20 cycles of a ring down to 0.45 of that speed (about 4130 time points).
It was run with ``signoff sim signoff/core.toml core --corner C`` one corner at a time, with
``TXPLL_WORKERS=2``, on a machine with a load of 1 to 3. The schematic run is the LVS schematic
(``--schematic``, no wire estimates), and the extracted run is Magic's extraction of the GDS
written by ``layout/osc_core.py`` at 804f597.

======  ==============  ===========  ==============  ===========
Corner  Schematic GHz   CPU-minutes  Extracted GHz   CPU-minutes
======  ==============  ===========  ==============  ===========
tt      1.56338         0.43         1.42614         0.67
ss      1.32297         0.48         1.21844         0.68
ff      1.92213         0.73         1.71286         0.71
======  ==============  ===========  ==============  ===========

A deck takes 547 MB on the schematic and 586 MB on the extraction. The flat form of the
schematic with its wire estimates gave 1.55862 GHz at tt for 0.57 CPU-minutes. The same
extracted deck at tt with every unit and cell whole (3164 MB, 4.26 CPU-minutes) counted
1.426146 GHz against the merged deck's 1.426141 GHz, 3.5 ppm apart.

The osc bench at tt on the same extraction, through a local copy of ``signoff/txpll.toml``
with the core's layout key, took 48.3 CPU-minutes against 24.3 in the fresh-clone run below.
Its screen picked three gain decks where that run picked two, each of 750 to 875 s, and its
whole-dco check deck took 73 s and 2832 MB.

Before alike fingers were put on one line, a netlist in Magic's form written from the flat
schematic (every m as separate fingers) cost the same deck 1.73 CPU-minutes and 784 MB at tt
against 0.57 and 548, and the loop bench at tt 30.4 CPU-minutes, where the fresh-clone run
below took 12.2 on the schematic. The merged decks now take the stages' fingers as one line each, but the loop
bench's whole-dco and noise-ring decks still hold every finger of the stages.

Fresh-clone run of 42495ed
--------------------------

The first whole run with the core as one cell, the merged decks built from its flat form, the
xhigh_po card copy in every bench, the 96 um pair with the mix chosen on that copy, and the
configurations run side by side. ``.ci/run`` on a fresh clone with an empty HOME, on 8 cores
with no swap and nothing else running, exited 0 after 45.9 minutes and 304.4 CPU-minutes (user
and system from ``/usr/bin/time``, pytest included), with SIGNOFF OPEN, 33 of 38 spec items
passed and only the flow rows failing.

=========  =====  ======  =====  ===========
Bench      Corner Start   End    CPU-minutes
=========  =====  ======  =====  ===========
osc        tt     0.5     35.7   24.3
osc        ss     0.5     32.4   21.8
osc        ff     0.5     36.5   25.9
div        tt     3.7     13.2   6.9
div        ss     3.8     12.5   6.1
div        ff     4.0     18.4   10.5
loop       tt     4.1     17.6   12.2
loop       ss     4.1     17.2   10.2
loop       ff     4.2     22.1   13.3
power      tt     4.3     12.1   5.3
lock       tt     12.1    39.4   32.6
lock       ss     12.5    35.5   27.9
lock       ff     13.2    45.9   40.7
handoff    tt     17.6    31.8   8.7
handoff    ss     18.4    32.2   8.6
handoff    ff     22.1    36.6   10.2
pd         tt     24.4    25.4   0.7
pd         ss     25.5    26.5   0.6
pd         ff     26.5    27.3   0.6
=========  =====  ======  =====  ===========

Start and end are minutes from the clone, from the run folders' file times. The 20 hand-off
samples took 8.8 CPU-minutes together and the 20 detector samples 9.4. Against the run of
c8743c8 on the same machine the loop bench costs about 3 CPU-minutes a corner more (the
temperature decks on signoff's own header), and the lock bench 4 to 12 more, and the lock
bench at ff again ends the run.

Fresh-clone run of 8d382dd, the extracted core
----------------------------------------------

The first whole run with every bench that holds the core on Magic's extraction of the drawn
core, beside the core's own configuration. ``.ci/run`` on a fresh clone with an empty HOME, on
8 cores with no swap and nothing else running, exited 0 after 66.2 minutes and 424.7
CPU-minutes (pytest included), with signoff/core.toml at SIGNOFF PASS and signoff/txpll.toml
at SIGNOFF OPEN (32 of 38 spec items, the flow rows and fine_gain_low at ss pending).

=========  =====  ======  =====  ===========
Bench      Corner Start   End    CPU-minutes
=========  =====  ======  =====  ===========
osc        tt     0.5     55.6   40.5
osc        ss     0.5     66.2   51.2
osc        ff     0.5     47.8   32.8
div        tt     5.2     16.8   8.2
div        ss     5.2     16.2   7.6
div        ff     5.6     22.4   12.3
loop       tt     5.7     42.7   28.1
loop       ss     5.8     40.0   25.6
loop       ff     5.8     49.6   30.5
power      tt     5.8     17.1   8.0
lock       tt     16.2    48.0   34.0
lock       ss     16.8    43.5   29.0
lock       ff     17.1    55.6   42.3
handoff    tt     29.0    42.5   8.4
handoff    ss     40.1    50.5   8.3
handoff    ff     42.5    52.9   9.4
pd         tt     42.7    43.5   0.5
pd         ss     43.5    44.2   0.5
pd         ff     43.5    44.2   0.5
=========  =====  ======  =====  ===========

The 20 hand-off samples took 12.0 CPU-minutes together and the 20 detector samples 12.3. The
core's configuration (DRC, LVS, extraction, three core runs and the layout fault) took under
three CPU-minutes. The osc bench at ss now ends the run: it costs 51.2 CPU-minutes on its one
worker against 21.8 on the schematic core, and the loop bench about twice its schematic figure,
because its whole-dco check and its ISF and .noise ring still carry every stage finger of the
extraction. Those fingers merged as the merged decks already merge them are the next lever.

Fresh-clone run of 5db1469
--------------------------

The run after the detector's top-level loads, the Kp adaptation on the lag-2 ratio and the
replay on the written Kp word. ``.ci/run`` on a fresh clone, as for 8d382dd, exited 0 after
71.5 minutes and 509.4 CPU-minutes (pytest included). Every bench printed about a fifth more
CPU-minutes than in the earlier run of 463e7db on the same decks (59.0 minutes and 420.8
CPU-minutes; osc 42.1 against 35.0 at tt), so the machine was slower during it.

=========  =====  ======  =====  ===========
Bench      Corner Start   End    CPU-minutes
=========  =====  ======  =====  ===========
osc        tt     0.7     63.2   42.1
osc        ss     0.7     71.5   50.9
osc        ff     0.7     54.5   34.3
div        tt     5.0     19.4   10.1
div        ss     5.2     18.3   8.8
div        ff     5.4     25.2   14.8
loop       tt     5.4     48.3   30.4
loop       ss     5.4     46.5   27.2
loop       ff     5.5     57.0   32.0
power      tt     5.8     19.0   9.2
lock       tt     18.3    58.0   39.3
lock       ss     19.0    51.0   33.2
lock       ff     19.4    65.9   47.4
logic             25.2    46.5   about 31
handoff    tt     46.5    59.4   9.1
handoff    ss     46.5    59.4   8.9
handoff    ff     48.3    62.3   9.9
pd         tt     51.0    52.2   0.9
pd         ss     52.2    53.7   1.0
pd         ff     53.7    54.9   0.8
pd         cold   54.5    55.8   0.8
=========  =====  ======  =====  ===========

The 20 hand-off samples took 12.0 CPU-minutes and the 80 detector samples (20 at each of tt,
ss, ff and ss at -40 C) 34.6, about 0.43 each. The logic bench prints no cost of its own; its
cocotb groups simulated for 31.0 minutes in all, two at a time, the three cases of the Kp
settling from reset 16.9 of them in one group.

That run took the logic bench 21.3 minutes of wall time, against signoff's time-out of 30
minutes for a bench that sets none, and its settling group 16.9 against the bench's own guard
of 25, so a machine about 1.4 times slower would have stopped it. The bench now sets 60 minutes, its
guard is 50 minutes a group, and it starts its groups longest first with the settling split by
corner. Alone on this machine (``signoff sim signoff/txpll.toml logic``) it then took 14.6
minutes of wall time and 28.5 CPU-minutes.

Fresh-clone run of 74c8015
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the logic bench's groups in that order, ``.ci/run`` on a fresh clone of 74c8015 exited 0
after 58.6 minutes and 429.0 CPU-minutes (pytest included), with every figure equal to the
run of 5db1469. The logic bench ran from minute 21.1 to 36.4 (15.3 minutes), the lock bench at
ff ended at 56.2 and the osc bench at ss at 58.6. The benches printed 380.9 CPU-minutes
against 458.0 in the run of 5db1469 (osc 34.0, 39.7 and 27.5 at tt, ss and ff, lock 35.3,
29.9 and 42.1, loop 23.5, 21.3 and 26.3), so the machine again set most of the difference.
The 80 detector samples took 31.6 CPU-minutes and the 20 hand-off samples 9.7. The run kept
at most 18.3 GB in use of the machine's 23 GB, read with ``free`` every 10 seconds.
