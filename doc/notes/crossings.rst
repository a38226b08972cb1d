Crossings of the corner ranges
==============================

The specification's corners pair slow devices with heat and fast devices
with cold. Before the corners count as closed, the shortest bench of every
block is run once more at the crossings that the ranges allow. These runs are
not part of CI. `make crossings` runs the pd, unit, div and osc benches (osc
in its CI form) through benches/crossings.toml, which includes the sign-off
configuration and adds four corners. The runs use the spare cycles of a shared
machine, so each goes under ``nice -n 19`` with ``TXPLL_WORKERS=1`` and
``TXPLL_HEAVY_SLOTS=1``, which keeps one ngspice a bench process and one deck of
the whole dco at a time.

================= ======= ====== ====== =========== ===================================
Corner            Devices Supply Temp   Resistors,  Crosses
                          (V)    (C)    capacitors
================= ======= ====== ====== =========== ===================================
ss_cold           ss      1.71   -40    high        slow and cold
ff_hot_low        ff      1.71   125    low         fast and hot at the low supply
ss_passives_low   ss      1.71   125    low         slow devices, fast passives
ff_passives_high  ff      1.89   -40    high        fast devices, slow passives
================= ======= ====== ====== =========== ===================================

Every run is without mismatch, on the schematics.

Results
-------

Detector, bench pd (static error, decision delay after the clock edge), with
the detector driven and loaded as in txpll_analog and the figures of the
specification's own corners for comparison. The systematic limit is the
plan's 8 ps. The detector's deck holds no resistor or capacitor of the kit,
so the two crossings of the passives were not run again on the present
cells, and their last runs gave exactly the figures of ss and ff.

================= =========== ============= ======================================
Corner            Static (ps) Decision (ps) Run
================= =========== ============= ======================================
ss_cold           -1.59       416.1         sign-off configuration, ss at -40 C
ff_hot_low        +1.85       268.2         crossings configuration
ff_hot_low, -40 C +3.26       260.8         crossings configuration, cold row
tt                +1.16       337.2         sign-off configuration
ss                -1.12       437.8         sign-off configuration
ff                +3.51       217.8         sign-off configuration
================= =========== ============= ======================================

The 20 mismatch samples at ss and -40 C have a sigma of 1.66 ps, for a 3
sigma band of -7.16 to +2.82 ps against the specification's 20 ps (row
static_phase_error_cold_mismatch). The bands at tt, ss and ff are in the note
on the detector offset under the top level's loads.

Tuning units, bench unit. No row judges these figures. They are given beside
tt, ss and ff from the same cells, as they stood during these runs while the
unit block was still being reworked.

================= ========== ============== ============ ============== =============
Corner            delta_c_ff drift_units_q3 latch_errors switch_skew_ps array_load_ff
================= ========== ============== ============ ============== =============
ss_cold           1.274      15.999         0            247.2          609.6
ff_hot_low        1.269      15.999         0            180.3          622.9
ss_passives_low   1.255      15.996         0            236.9          603.3
ff_passives_high  1.313      15.999         0            136.7          628.0
tt                1.297      15.999         0            186.0          614.7
ss                1.255      15.996         0            236.9          603.3
ff                1.313      15.999         0            136.7          628.0
================= ========== ============== ============ ============== =============

Oscillator, bench osc in its CI form (merged dco decks checked against the
whole dco, drift at mid code for the reach). The last tt and ff runs of the
bench on the same cells are given for comparison. The merge check is the
bench's own, which fails a merged deck that runs more than 100 ppm from the
whole dco, and the core power is taken at the band nearest 1.1 GHz.

================= ====== ======= ======== ========= ========= ======== ======
Corner            Lowest Highest Overlap  Fine gain Fine gain Merge    Core
                  (GHz)  (GHz)   (steps)  min (ppm) max (ppm) check    (mW)
                                                              (ppm)
================= ====== ======= ======== ========= ========= ======== ======
Limit             0.8    1.1     0.25     250       500       100
ss_cold           0.539  1.263   2.55     296.5     453.4     +0.07    10.22
ff_hot_low        0.688  1.550   2.39     286.1     429.1     +4.83    13.22
ss_passives_low   0.631  1.443   2.43     287.9     435.9     +0.26    12.68
ff_passives_high  0.607  1.419   2.35     298.7     465.4     -10.3    14.02
tt                0.606  1.411   2.95     298.3     455.4     +0.10    13.41
ff                0.777  1.804   2.91     299.9     458.2     -0.28    18.05
================= ====== ======= ======== ========= ========= ======== ======

The limits are those of range_low (at most), range_high, band_overlap and
fine_gain_low (at least) and fine_gain_high (at most). Every row is met at
every crossing.

Divider, bench div, run under the crossings' own names with the fastest band of
each from the bench's table.

================= ======== ============ ========= ============ ========
Corner            Fastest  Miscounts    Miscounts Start        div duty
                  band     (0.76 and    (fastest  miscounts    N = 22
                  (GHz)    1.16 GHz)    band)
================= ======== ============ ========= ============ ========
Limit                      0            0         0
ff_hot_low        2.21     0            0         0            54.6%
ss_cold           1.37     0            0         0            59.0%
ss_passives_low   1.52     0            0         0            59.1%
ff_passives_high  2.21     0            0         0            54.5%
================= ======== ============ ========= ============ ========

Every row of the divider is met at every crossing, and every seeded start was
right from its first counted period. ff_hot_low and ss_cold were run again
once mmd_retime had its present output stage and gave the same figures. The
two crossings of the passives were not run again on it.

Runs
----

Every run is one ``signoff sim`` with ``TXPLL_WORKERS=1`` and
``TXPLL_HEAVY_SLOTS=1`` in the environment, as `make crossings` gives it:

.. code-block:: sh

   nice -n 19 signoff sim benches/crossings.toml osc --corner ff_hot_low --samples 0
   nice -n 19 signoff sim benches/crossings.toml div \
       --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 2

The other osc runs differ only in the corner. The CPU time is user plus system
time of the whole ``signoff sim`` from ``/usr/bin/time``. The div run took 42.4
minutes and 70.8 CPU-minutes for the four crossings, two at a time with three
ngspice each, on a machine that ran three lock benches beside it. A first
ff_passives_high osc run was stopped after 54.4 minutes in its second gain
deck, and the one in the table ran to the end beside three lock benches.

================ ================= ========= ========== ==================
Bench            Corner            Wall      CPU        Gain decks
                                   (min)     (min)
================ ================= ========= ========== ==================
osc              ff_hot_low        47.8      41.6       2
osc              ss_cold           91.3      81.6       4
osc              ss_passives_low   48.5      43.7       2
osc              ff_passives_high  76.7      76.3       3
div              all four          42.4      70.8
================ ================= ========= ========== ==================

Oscillator on the rebuilt arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table above is on the 3.8 um band array and the kit's quasi-static cards. The osc part of
`make crossings` was run again on the arrays rebuilt for the channel, with the channel of every
on band device simulated. On the 72 um pair the ring stopped at ff_hot_low from band 64 on
(band 0 ran at 1.733 GHz with 140 mV of swing), which the note on the ring stopped at ff, 1.71
V, 125 C takes apart. On the installed 80 um pair and three-unit bias cell (``signoff sim
benches/crossings.toml osc --corner ff_hot_low,ss_cold,ss_passives_low,ff_passives_high
--samples 0 -j 4`` with ``TXPLL_WORKERS=1`` and ``TXPLL_HEAVY_SLOTS=1``, the same cells as
ccf5f96):

================= ====== ======= ======== ========= ========= ======== ====== ======
Corner            Lowest Highest Overlap  Fine gain Fine gain Merge    Core   CPU
                  (GHz)  (GHz)   (steps)  min (ppm) max (ppm) check    (mW)   (min)
                                                              (ppm)
================= ====== ======= ======== ========= ========= ======== ====== ======
Limit             0.8    1.1     0.25     250       500       100
ss_cold           0.535  1.396   2.15     274.8     449.8     -0.10    12.82  36.8
ff_hot_low        0.703  1.718   2.10     270.2 (1) 417.7     -0.06    16.63  40.3
ss_passives_low   0.643  1.603   2.18     250.7     425.6     +0.20    15.97  33.4
ff_passives_high  0.600  1.565   2.17     276.2     449.0     -0.53    17.60  43.2
================= ====== ======= ======== ========= ========= ======== ====== ======

(1) On the osc bench as it is now, which waits 30 cycles from the start and 24 after the drift
write (``signoff sim benches/crossings.toml osc --corner ff_hot_low --samples 0 -j 2`` with
``TXPLL_WORKERS=2``, the commit after 12ba772 that sets these waits, cells unchanged). With the
four cycles after the write of the earlier run, the first step counted after the write (band 63,
drift +13 cells, fine 47 to 48) read 86.7 ppm, because the period was still moving by 322 ppm
within the window. At this crossing the ring runs at every band with about 180 mV of
differential swing, and after a disturbance its period error falls to only 0.77 of itself each
cycle (to a tenth each cycle at tt and ff), so it took about 20 cycles after the write and 35
after the start to come within the time grid. With the longer waits the largest creep in a gain
window is 59 ppm and every row is met, the lowest gain being 270.2 ppm at that same step. The
other columns of this row are from the new run, the CPU time included.

Every other row is met at every crossing. The lowest fine gain apart from that step is 250.7
ppm at ss_passives_low (band 63, drift +13), 0.7 ppm over the row. The machine ran the
fresh-clone CI run beside these four, which had the four under ``nice -n 19`` for most of
their time, so their wall times (33 to 97 minutes) say little.

The fastest bands (band 0, fine 0) rise to 1.396 GHz at ss_cold and 1.603 GHz at
ss_passives_low, so the div bench's table now holds 1.47 and 1.69 GHz for them (fastest band
plus 5%). The div bench was not run again at the crossings.

Oscillator on the card copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the xhigh_po body carried its card's TC, the hot load fell further, and the load mix
was chosen again for a near-zero TC (note on the ring load mix on the xhigh_po card copy).
The pair is now 96 um and 0.31 of the load is xhigh_po body. The osc part of `make crossings`
was run on these cells and the card copy (``nice -n 19 signoff sim benches/crossings.toml osc
--corner ff_hot_low,ss_cold,ss_passives_low,ff_passives_high --samples 0 -j 2 --out
build/crossings/osc`` with ``TXPLL_WORKERS=1``, commit 7661f43, schematic). The osc bench now
prints the differential swing (``slow_swing_mv``, peak to peak of outp - outn over the counted
window) and the settling factor (``slow_settle_factor``, the ratio by which the period error
falls each cycle) at band 255, fine 48. The factor is fitted after the step from fine 0 to 48,
or after the deck's start where the step's error sinks into the time grid's noise within two
periods.

================= ====== ======= ======== ========= ========= ======== ====== ===== ======== ======
Corner            Lowest Highest Overlap  Fine gain Fine gain Merge    Core   Swing Settling CPU
                  (GHz)  (GHz)   (steps)  min (ppm) max (ppm) check    (mW)   (mV)  factor   (min)
                                                              (ppm)
================= ====== ======= ======== ========= ========= ======== ====== ===== ======== ======
Limit             0.8    1.1     0.25     250       500       100
ff_hot_low        0.747  1.799   2.19     265.2     399.5     -0.06    17.61  237   0.669    22.9
ss_cold           0.512  1.326   2.15     271.5     437.8     -0.72    12.18  482   0.057    25.5
                                                                                    (start)
ss_passives_low   0.684  1.682   2.22     265.9     413.2     +0.27    16.88  297   0.584    25.6
ff_passives_high  0.576  1.491   2.16     274.5     446.9     -0.03    16.76  555   0.072    32.5
                                                                                    (start)
================= ====== ======= ======== ========= ========= ======== ====== ===== ======== ======

Every osc row is met at every crossing. The CPU column is the bench's own count of its ngspice
runs. The whole ``signoff sim`` took 58.1 minutes of wall time and 106.9 CPU-minutes for the
four, two at a time, with two gain decks each.

At ff_hot_low the slowest band swings 237 mV, against about 180 mV on the 80 um pair before
the copy, and its period error falls to 0.67 of itself a cycle, against 0.77 then. The
factors of this table and of the earlier 0.77 come from different disturbances, and a fit
from the deck's start reads lower (0.57 on the same deck). ss_passives_low, which also has
heat and the low resistors, settles nearly as slowly (0.58). The cold crossings swing about
twice as much and settle within a cycle or two.

The fastest bands reach 1.799 GHz at ff_hot_low and 1.682 GHz at ss_passives_low, and 1.319
GHz at ss (osc bench at ss, same cells), so the div bench's table now holds 1.77 GHz for
ss_passives_low and 1.39 GHz for ss (fastest band plus 5%). The div bench met every row at ss
(``signoff sim signoff/txpll.toml div --corner ss``, 5.7 CPU-minutes) but failed at
ss_passives_low (``nice -n 19 signoff sim benches/crossings.toml div --corner ss_passives_low
--samples 0 --out build/crossings/div`` with ``TXPLL_WORKERS=1``, 5.5 CPU-minutes). At 1.77
GHz the converter's clock toggled on every input cycle, but the divider's output never rose
in the 53.7 ns of the start deck at N = 16, nor in the counting deck at the same frequency,
so the bench stopped with no divided period to count. The div bench last passed at this
crossing at 1.52 GHz, and the entry of 1.69 GHz was never run, so the divider's limit there
lies somewhere between 1.52 and 1.77 GHz. The ring's fastest band at this crossing (1.682
GHz) may therefore lie above what the divider can count, and this stays open until the
divider is run between those frequencies or made faster.

Detector
--------

The first run of the pd bench at ss_cold gave a static error of -17.6 ps,
far outside the plan's 8 ps of systematic error. The cause and the fix are in
pd-cold-offset.rst. The case is kept as the row static_phase_error_cold
(ss at -40 C) of the sign-off configuration, next to
static_phase_error_systematic, which holds the same 8 ps at tt, ss and ff.

The passive crossings give exactly the figures of ss and ff, for the detector
and for the tuning units alike. The headers of those runs do load the low and
high resistor and capacitor models, but bbpd, ref_buf, mmd_retime and the
cells of the unit bench contain no kit resistor or capacitor, and their wiring
capacitors are plain capacitors, so the passive corner cannot reach them
until a layout is extracted. The oscillator, whose bias and ring loads use
kit resistors, is where these two crossings matter.

Because the command line's corners replace each row's own, the cold row also
runs the pd bench at -40 C at every crossing given to `signoff sim`. Those
extra runs are harmless, and the one at ff_hot_low is shown above.

Oscillator
----------

The closest margins are range_high at ss_cold (1.263 GHz against 1.1 GHz),
range_low at ff_hot_low (0.688 GHz against 0.8 GHz, still wider than the
0.777 GHz of ff) and the lowest fine gain, also at ff_hot_low (286.1 ppm at
band 63, drift +9, fine 24, which is 36 ppm over fine_gain_low). The highest
gain is 453.4 ppm at ss_cold, at band 0 with drift -9, below the 458.2 ppm of
ff. The passive corners matter here, unlike for the detector and the tuning
units. With the same fast devices, supply and temperature, the high resistors
and capacitors pull band 0 from 1.804 GHz (ff) down to 1.419 GHz
(ff_passives_high).

The osc bench sizes the time step of its curve decks from a table of periods
that knows only tt, ss and ff, and gives any other corner its slowest guess
(0.87 ns at band 0). The curve decks at the crossings therefore ran with a step
limit of 17.4 ps, against 10.7 ps at ff. ngspice took about as many points
anyway (9020 in curve_00 at ff_hot_low, 8829 at ff), and the gain decks take
their periods from the curve's own counts, so we take the figures as they
are.

At ff_passives_high the screen kept three gain decks (bands 63 and 191 at
drift +9 and band 0 at -9). The lowest gain is 298.7 ppm (band 63, drift +9,
fine 12) and the highest 465.4 ppm (band 0, drift -9, fine 47), which is the
highest of every corner and crossing so far, 35 ppm under fine_gain_high.

The cost depends on how many gain decks the screen keeps. ss_cold kept four
(bands 63, 191 and 255 at drift +9 and band 0 at -9) and cost 81.6
CPU-minutes, while ff_hot_low kept two and cost 41.6. The ss_cold run also
waited about four minutes for the whole-dco slot while ff_hot_low held it.

Divider
-------

The div bench reads the fastest band that band search can try from its own
table (``FASTEST_BAND`` in benches/div.py), and a corner missing from it stops
the bench before it simulates. The table first held tt, ss and ff only, so
`make crossings` stopped at div. It now has an entry for each crossing, and
like the others each must follow the oscillator. From the osc runs above they
must be at least 1.33 GHz (ss_cold), 1.63 GHz (ff_hot_low), 1.52 GHz
(ss_passives_low) and 1.49 GHz (ff_passives_high). The table gives 1.37, 2.21,
1.52 and 2.21 GHz. The ss entry alone would not cover ss_passives_low, because
the low resistor and capacitor corner lifts the ring's reach at slow devices
(band 0 at 1.443 GHz, against 1.263 GHz at ss_cold).

Before the table had these entries, the same four cases were run as ss at
-40 C and ff at 1.71 V and 125 C through ``--at``, and the passive crossings
through a copy of the configuration that added the entries. They gave the same
rows, with one seeded start that had a wrong period among the two that the row
ignores.

On the extracted core
---------------------

Once the benches simulate the drawn core's extraction, the osc bench was run again at
ff_hot_low, where R4-1 found the ring nearest its oscillation limit (``signoff sim
benches/crossings.toml osc --corner ff_hot_low --samples 0`` on 867b63d, extracted, 19.5
CPU-minutes). The ring runs with 284 mV of differential swing at band 255, fine 48, and its
period error falls to 0.55 of itself a cycle, against 237 mV and 0.669 on the schematic, so
the extraction costs the ring none of its margin there. Reach 0.707 to 1.634 GHz and overlap
2.21 band steps hold.

The lowest local fine gain misses: 246.6 ppm (band 63, 13 drift cells set, the fine code
at the low end of the unit scan), against the row's 250. The highest is 396.5 ppm. Every
fF that the extraction adds to a ring node dilutes what a unit switches, and this crossing
combines the low passives' lighter load with the fast devices' smaller switched charge. The
first attempt, narrowing the ring wiring to minimum width between its contacts, took 3.5%
off each ring net's wiring and about 0.3% onto the fine gain (note on the drawn core). The
wiring left is mostly inside the units and the load heads. The miss stays in the pending
list as crossing-fine-gain-ff-hot-low, and ss_cold, ss_passives_low and ff_passives_high
have not been run on the extraction (pending crossings-extracted).
