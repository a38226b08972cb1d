Hand-off bench in frequency
===========================

The hand-off bench (bench handoff) measures one drift cell against the sixteen fine units
that the tracker trades for it. The residual splits into a systematic part, which we take
from the dco's open-loop frequency on nominal devices, and a random part, which we take from
the switched capacitance of the same units and cell with each device's own mismatch. The two
are judged apart, each at half of the specification's unit, so together they hold its one
unit by plain addition:

==================  ==============================  ==========================================
Row                 Figure                          Held to
==================  ==============================  ==========================================
handoff_frequency   handoff.residual_freq_units     plus or minus 0.5 unit at tt, ss and ff
handoff_random      handoff.residual_units          plus or minus 0.5 unit at 3 sigma, 20
                                                    samples at tt
handoff_residual    handoff.residual_units          the specification's one unit at 3 sigma,
                                                    on the same samples
==================  ==============================  ==========================================

A corner run (no seed) runs the frequency form alone, and a mismatch sample the capacitance
form alone, so no sample repeats the nominal frequency decks.

Frequency form
--------------

The frequency form runs the dco with its bias and the converter that loads it, open loop,
and steps the fine lines and writes drift cell 16 inside one transient. There is one deck
for the last band of every band[7:6] quarter (63, 127, 191 and 255), each at 50.5 steps of
its own period (see the time grid below). A deck visits four codes, each held for a window
of 23 periods:

+-------------+-------------------+------------------------------------------------------+
| Fine code   | Drift cell 16     | Use                                                  |
+=============+===================+======================================================+
| 36          | clear             | before the up trade, and the up gain with fine 28    |
+-------------+-------------------+------------------------------------------------------+
| 28          | clear             | after the down trade                                 |
+-------------+-------------------+------------------------------------------------------+
| 20          | set               | after the up trade, and the down gain with fine 12   |
+-------------+-------------------+------------------------------------------------------+
| 12          | set               | before the down trade                                |
+-------------+-------------------+------------------------------------------------------+

Cells 0 to 15 stay set, so cell 16 is the next cell of an up hand-off and the last of a
down one. The cell is written once a deck, between fine 28 and fine 20, through its own row,
column, data and strobe lines. The residual is the frequency change of the trade over the
local gain of the eight units next to it (units 28 to 35 for up, 12 to 19 for down), in fine
units, positive when the cell outweighs the sixteen units in either direction.

A window counts every rising zero crossing of the differential output and must hold at
least 20 whole cycles, so a period guess more than about 9% short fails the run instead of
measuring a short window. The first window opens 12 periods after nbias is released (see
below), the window after the write 6 periods after the data line steps (at least 4.5
periods after the strobe falls), and the others 4 periods after the fine step.

The ring's start pulls about 14 fC off nbias, which the bias filter returns only over
microseconds (note on the bias filter's settling), and an unsettled bias would drift the
ring by some 8 ppm over a deck, about 0.025 units. Each deck therefore holds nbias at the
diode's level (``xbias.diode``, through a voltage-controlled copy and an ideal switch) until
3 ns and then releases it. Should the bias cell lose that node, the copy senses a floating
node and the deck's operating point fails with a singular matrix, so the run fails instead
of running without the hold.

Merged deck
-----------

The frequency decks use a merged dco. Every fine unit is put on one of five lines, and the
units of a line on the same stage and with the same hold wiring merge into one instance with
m and mult scaled on the device lines (txpll.merge):

============  ==========  ===============================
Line          Units       Level at fine 36, 28, 20, 12
============  ==========  ===============================
fine_set      0 to 11     on, on, on, on
fine_low      12 to 19    on, on, on, off
fine_mid      20 to 27    on, on, off, off
fine_high     28 to 35    on, off, off, off
fine_clear    36 to 47    off, off, off, off
============  ==========  ===============================

Units 20 to 23 hold their disengaged groups on and 24 to 27 hold them off, so fine_mid
gives six groups and the other lines three each. The drift cells that hold their state are
merged by state and stage and keep only their drivers and gate capacitors, as in the osc
bench (``tie_held`` in ``txpll.osc.merged_dco``). Cell 16 keeps its whole cell and its own
latch, and the bench fails if the merged dco holds any other latch. The merged dco holds
1029 kit device lines against 3499 in the whole one (the previous form, with the 24 trading
units as separate instances and full drift groups, held 1893).

Before it simulates, every corner run checks the merged dco node by node against the whole
dco with each held drift cell tied on its own (``txpll.structure``, note on merged dco decks),
with the fine lines and the held drift lines labelled by what drives them in these decks. On
the cells of this commit both hold 10774 kit devices counted by m. The bench fails on any difference,
and no whole dco is counted in this bench any more. Until the structural check came in, every
corner run also counted the whole dco for the first window of band 63 and read the merged
deck within +0.57 to +2.84 ppm of it (results below).

Mismatch
--------

The frequency decks always run on nominal devices. The bench copies the corner's model
header with the kit's mismatch switch set off (``.param MC_MM_SWITCH=0``) and fails if the
header does not set that switch exactly once, so a merged group never draws mismatch.

The random part comes from the capacitance form, which a mismatch sample runs on its own
header, so it carries that sample's mismatch. Fine units 20 to 35 and cell 16 are each their
own instance on driven nodes (a CML swing between vdd and vdd - 0.5 V), and the form compares
the capacitance that cell 16 switches with that of the sixteen units, in units of their mean,
at each quarter. It counts two rising and two falling edges before the switch and as many
after it. Without mismatch it reads within 0.005 units of zero at every corner (results
below), so almost all of a sample's residual is its mismatch.

The deck runs at reltol 3e-4 with a 10 ps ceiling on the step. On the same header and cells,
seed 1 read in quarters 0 to 3:

===========================  =======  =======  =======  =======  ===========
Settings                     q0       q1       q2       q3       CPU-minutes
===========================  =======  =======  =======  =======  ===========
reltol 1e-5, 5 ps (before)   +0.0003  +0.0062  +0.0058  +0.0056  3.1
reltol 1e-4, 10 ps           +0.0002  +0.0062  +0.0058  +0.0057  1.2
reltol 1e-4, 20 ps           +0.0002  +0.0062  +0.0058  +0.0056  1.3
reltol 3e-4, 10 ps (used)    +0.0003  +0.0062  +0.0058  +0.0056  1.0
===========================  =======  =======  =======  =======  ===========

No quarter moved by more than 1.3e-4 units, against a sample sigma of about 0.012.

Figures
-------

+--------------------------------+---------------------------------------------------------+
| Figure                         | Meaning                                                 |
+================================+=========================================================+
| residual_freq_qQ_up_units,     | systematic part, each trade (corner runs)               |
| residual_freq_qQ_down_units    |                                                         |
+--------------------------------+---------------------------------------------------------+
| residual_freq_units            | worst systematic trade, with its sign (corner runs)     |
+--------------------------------+---------------------------------------------------------+
| residual_cap_qQ_units          | random part, each quarter (mismatch samples)            |
+--------------------------------+---------------------------------------------------------+
| residual_units                 | worst quarter of the random part, with its sign         |
|                                | (mismatch samples)                                      |
+--------------------------------+---------------------------------------------------------+
| cpu_minutes                    | user and system time of the run's ngspice processes     |
+--------------------------------+---------------------------------------------------------+

Time grid
---------

A window's frequency comes from zero crossings interpolated on the transient's time grid.
When a period holds a whole number of steps, each crossing falls at nearly the same place on
the grid as the one before, and the interpolation error drifts slowly instead of averaging
out over the window. We met this when the period guesses were set from the counts of the
first runs, which put every deck at 50.0 steps a period. The same tt decks gave, in fine
units:

=======  =========  ==================  ==========  ==========
Quarter  Direction  49.4 to 49.6 steps  50.0 steps  50.5 steps
=======  =========  ==================  ==========  ==========
0        up         -0.034              -0.019      -0.013
0        down       +0.033              +0.033      +0.036
1        up         -0.044              -0.050      -0.056
1        down       -0.003              +0.003      +0.004
2        up         -0.066              -0.070      -0.060
2        down       -0.029              -0.016      -0.037
3        up         -0.072              -0.065      -0.046
3        down       -0.025              +0.067      -0.032
=======  =========  ==================  ==========  ==========

The first column is the first corner run (period guesses from the schematic's band curve,
about 1% long), the second the nominal decks of two seeded runs, and the third the corner
run of the results below. At 50.0 steps the down trade of quarter 3 moved by 0.09 units.
Between the two grids off a whole number no trade moved by more than 0.026 units, and at ss
(51.0 to 53.0 steps against 50.5) by no more than 0.011 units, so we take the form's
resolution as about 0.03 units.

The four codes move the period by about 0.4% either way, so 50.5 steps keep the fraction of
a step between about 0.3 and 0.7 and the crossing error changes sign every few cycles. The
period guesses (``PERIOD_NS``) are straight lines through the counts at bands 63 and 255 of
these runs (63 and 127 at ff), which lie within 0.1% of the other two bands.

Results
-------

Bench handoff in its CI form, schematic, on the cells of this commit (before the tuning
arrays are rebuilt)
(``signoff sim signoff/txpll.toml handoff --corner tt``, which runs the tt corner run and the
20 samples, then ``--corner ss --samples 0`` and ``--corner ff --samples 0``). Systematic part,
in fine units:

=======  =========  ======  ======  ======
Quarter  Direction  tt      ss      ff
=======  =========  ======  ======  ======
0        up         -0.013  -0.026  -0.028
0        down       +0.036  +0.023  +0.029
1        up         -0.056  -0.042  -0.051
1        down       +0.004  +0.001  +0.008
2        up         -0.060  -0.057  -0.070
2        down       -0.037  -0.020  -0.020
3        up         -0.046  -0.065  -0.079
3        down       -0.032  -0.034  -0.032
=======  =========  ======  ======  ======

residual_freq_units is -0.060 (tt), -0.065 (ss) and -0.079 (ff), so row handoff_frequency is met
at every corner. The frequency decks are those of the first form, and every trade at tt and
ss repeats its earlier figure to the printed digit.

Random part, 20 samples at tt (capacitance form with each sample's mismatch):

==============================  =======  =======  =======  =======  ==============
Figure                          q0       q1       q2       q3       residual_units
==============================  =======  =======  =======  =======  ==============
mean                            -0.0022  -0.0006  +0.0003  -0.0003  -0.0018
sigma                           0.0121   0.0103   0.0106   0.0092   0.0136
==============================  =======  =======  =======  =======  ==============

The samples' residual_units run from -0.028 to +0.018, and mean plus or minus 3 sigma is
-0.043 to +0.039 units, so rows handoff_random (0.5 unit) and handoff_residual (the
specification's one unit) are met. The same samples at reltol 1e-4 gave a mean of -0.0019 and
a sigma of 0.0137. With the worst systematic trade the two parts add to
about 0.12 units. The kit models a thin-oxide gate capacitor's mismatch only through its
threshold, which barely moves it in strong inversion, so this matching is optimistic and the
datasheet must say so.

Results of the first form
~~~~~~~~~~~~~~~~~~~~~~~~~

Before the bench came into CI, every run ran both forms, and residual_units added them
quarter by quarter.

Bench handoff, schematic, frequency form on nominal devices, capacitance form without
mismatch (``signoff sim signoff/txpll.toml handoff --corner C --samples 0``, before the bench moved to the
configuration for long benches), in fine units:

=======  =========  ======  ======  ======
Quarter  Direction  tt      ss      ff
=======  =========  ======  ======  ======
0        up         -0.013  -0.026  -0.028
0        down       +0.036  +0.023  +0.029
1        up         -0.056  -0.042  -0.051
1        down       +0.004  +0.001  +0.008
2        up         -0.060  -0.057  -0.070
2        down       -0.037  -0.020  -0.020
3        up         -0.046  -0.065  -0.079
3        down       -0.032  -0.034  -0.032
=======  =========  ======  ======  ======

================================  =======  =======  =======
Figure                            tt       ss       ff
================================  =======  =======  =======
residual_freq_units               -0.060   -0.065   -0.079
residual_cap_units (no mismatch)  +0.0002  -0.0049  +0.0002
residual_units                    -0.060   -0.070   -0.079
merge_check_ppm                   +1.53    +0.57    +2.84
cpu_minutes                       24.6     23.6     28.0
================================  =======  =======  =======

The local gains of units 28 to 35 and of units 12 to 19, above and below code 24, lie
within 0.8% of each other at every quarter end and corner (319 to 324 ppm at tt, 310 to
316 ppm at ss, 319 to 331 ppm at ff), so the step at code 24 that the earlier ring sweep
showed is gone. Every trade is below 0.08 units, about half the proportional step of 0.15
to 0.2 units.

Seeded runs at tt (``--samples 2``) print the same systematic part as the corner run, since
their frequency decks are the same nominal decks (the figures agree to every printed digit),
and their own capacitance residuals (the final seeded runs, ``signoff sim`` on a scratch configuration
that holds only the handoff bench, so that the corner run is not repeated):

====  =======  =======  =======  =======  ==============  ===========
Seed  Cap. q0  Cap. q1  Cap. q2  Cap. q3  residual_units  CPU-minutes
====  =======  =======  =======  =======  ==============  ===========
1     +0.0003  +0.0062  +0.0058  +0.0056  -0.054          20.1
2     +0.0025  +0.0061  +0.0023  -0.0030  -0.058          17.6
====  =======  =======  =======  =======  ==============  ===========

The capacitance form's 20 samples of the previous bench (bench handoff_c, tt) gave a sigma of
0.012 units, so the random part at 3 sigma is about 0.04 units against a systematic part of
at most 0.079 units (ff, quarter 3 up). Two samples say nothing about the sigma, and the row
needs its 20.

Cost
----

CPU-minutes are the bench's own cpu_minutes figure (user and system time of its ngspice
processes), on the shared machine at a load of 8 to 11 on 8 cores, with one ngspice process
a bench run (``TXPLL_WORKERS=1``, ``-j 2`` for tt with its samples). Deck seconds are
ngspice's analysis time, which includes waits for a core.

===================  ============  =====================  ==========================
Run                  CPU-minutes   Wall minutes           Decks
===================  ============  =====================  ==========================
tt corner run        13.7          about 14                four, 196 to 207 s each
ss corner run        14.7          18.1                    four, 251 to 270 s each
ff corner run        17.3          18.4                    four, 249 to 322 s each
20 samples at tt     0.84 to 1.44  0.8 to 1.5 each         one capacitance deck each
                     (20.9 in all)
===================  ============  =====================  ==========================

The tt command with its samples took 24.3 minutes of wall time and 34.8 CPU-minutes with
signoff itself. A corner run's merged decks hold about 1.0 GB and 6180 time points, at 33 to
41 ms a point. The capacitance deck holds 0.46 GB and about 5100 points over its four
quarters. Each quarter is a new circuit (``alterparam`` and ``reset``), and the analysis time
that the run prints (9 to 21 s) is the last quarter's alone. We also tried all four quarters
in one transient, with band[7:6] stepped at the start of each 8 ns segment. At reltol 1e-5
that deck had used 5.5 CPU-minutes on seed 1 when we stopped it, against 3.1 for the four
separate quarters, so the deck keeps one transient a quarter.

The bench's CI cost is therefore about 67 CPU-minutes (three corner runs and 20
samples), against 6.3 CPU-hours of samples in the first form. The whole-dco check, 198 to
333 s and 2.96 GB a corner, is gone.

Cost of the first form
~~~~~~~~~~~~~~~~~~~~~~

CPU-minutes are the bench's own cpu_minutes figure (user and system time of its ngspice
processes), on the shared machine at a load of 9 to 15 on 8 cores. Deck seconds are
ngspice's analysis time, which includes waits for a core.

==========================  ==========  ============  ===========  =====  ================================
Run                         Corner      Steps a       CPU-minutes  Wall   Decks
                                        period                     min.
==========================  ==========  ============  ===========  =====  ================================
first grid                  tt          49.4 to 49.6  22.8         16.2   two at a time
first grid                  ss          51.0 to 53.0  21.1         25.4   one at a time
grid of 50.0                tt, seed 1  50.0          17.5         18     one at a time, seeds side by side
grid of 50.0                tt, seed 2  50.0          17.9         18     one at a time, seeds side by side
final                       ss          50.5          23.6         23.8   one at a time
final                       ff          50.5          28.0         32.2   one at a time, waited for the
                                                                          whole-dco slot
final                       tt          50.5          24.6         25.0   one at a time
final                       tt, seed 1  50.5          20.1         20.4   one at a time
final                       tt, seed 2  50.5          17.6         17.6   one at a time
==========================  ==========  ============  ===========  =====  ================================

Within a run the capacitance deck's last quarter took 47 to 60 s (0.45 GB), the whole-dco
check 198 to 333 s (2.96 GB), and each merged band deck 198 to 343 s (1.0 GB) for about 6100
points.

A seeded run is the capacitance form (about 1 CPU-minute) and the four nominal frequency
decks (about 4 each), so it takes 17.5 to 20 CPU-minutes against the 4 that CI can give it.
The frequency decks cost about 35 ms a time point (1029 devices), and their length is set by
the 20 cycles that each of the 16 windows needs. The row's 20 samples therefore cost about
6.3 CPU-hours, and the three corner runs another 76 CPU-minutes, against about 12 CPU-hours
for the previous form. Two seeded runs side by side each take 18 to 20 minutes of wall time.

That kept the bench outside CI until each sample ran the capacitance form alone.
