Band channel in the oscillator bench
====================================

The kit's MOSFET cards are quasi-static, so a transient never sees the channel between a
gate capacitor's charge and its source and drain (see the note on channel resistance of the
band devices). The osc bench now simulates that channel in every deck it runs. The kit's
BSIM4 cards can do it themselves: ngspice takes ``trnqsmod=1`` as an instance parameter,
which turns on the charge-deficit (non-quasi-static) channel of the kit's own card. Because
the kit wraps each device in a subcircuit whose parameters do not include ``trnqsmod``, the
bench copies that subcircuit at run time, adds ``trnqsmod=1`` to its MOSFET line and points
only the band array's gate capacitors that are on at the copy.

How the bench builds its decks
------------------------------

``txpll.channel`` does the rewriting and the bench calls it once a run:

- The gate capacitors are read from the band_array subcircuit of ``$SIGNOFF_NETLIST``: every
  kit MOSFET whose drain and source are on one net. Their kit devices (today
  ``sky130_fd_pr__nfet_01v8``, after the rebuild whatever the cell names) are found in the
  model files that ``$SIGNOFF_HEADER`` includes, and each is copied as
  ``DEVICE__nqs`` with ``trnqsmod=1`` on its MOSFET line. No other line of the copy changes.
- For every band that a deck runs, the netlist gains a subcircuit ``band_array_bN`` in which
  the gate capacitors that are on at band N (drive line ``drv_k`` low for band bit k, or
  ``drv_tn`` low from the n-th code of band[7:6]) call the copy, and the rest keep the kit's
  device. A drive line that follows no band bit fails the bench.
- The netlist with these cells is written into the run folder (``cells_channel.spice``) and
  is never committed. The level, whole or merged, calls ``band_array_bN`` in a deck at band N.

A deck can therefore hold only one band, so every curve deck now counts one band at fine 0
and fine 48. The curve decks of the first and last band run first from the period table,
and their counts size every other deck, because the table only holds the cells it was
measured on. The merge check runs on the same forms at band 128, so it checks the decks as
they are run. The bench prints a line that names the device and the lines switched.

Why the devices that are off keep the kit's card
------------------------------------------------

The first form put ``trnqsmod=1`` on every band gate capacitor. It ran, but a single-device
run shows that it is wrong for a device that is off. BSIM4's charge-deficit model makes the
whole intrinsic gate charge relax through the channel, and an off device has almost no
channel, so its depletion charge, which the body supplies at once in silicon, never follows
the gate. What is left is the overlap. Gate at 1.4 V with 0.2 V at 1 GHz, source and drain
on the supply, w = 0.42 um (scratch runs, not kept in the project):

=====================================  ========  ======================  ===================
Device                                 Corner    Quasi-static (fF)       trnqsmod=1 (fF)
=====================================  ========  ======================  ===================
nfet_01v8, l = 3.8 um                  tt        2.189                   0.207
nfet_01v8, l = 3.8 um                  ss        2.163                   0.200
nfet_01v8, l = 1.9 um                  ss        1.260                   0.201
nfet_01v8, l = 0.8 um                  ss        0.636                   0.204
nfet_01v8_lvt, l = 0.8 um              ss        0.500                   0.188
=====================================  ========  ======================  ===================

At band 0, where every device is off, that would remove about 250 fF from each ring node of
today's array, so range_high would read far too high. Only the devices that are on get the
copy, as the band_channel bench splits only those.

Single-device check
-------------------

The copy was first checked on one device against the known figures for a 0.42 by 3.8 um
nfet_01v8 driven at 1 GHz around 1.5 V at tt with source and drain at 0 V (9% less peak
current and 41 ps of lag with ``trnqsmod=1``; 0.4% and 1.8 ps at 0.8 um). With 0.1 V of
drive, over three whole cycles after the start, the copy gives 5.0% less current at the
fundamental and 47.3 ps (17.0 degrees) of lag at 3.8 um, and 0.18% and 2.1 ps at 0.8 um. In
the first cycle after the start the peak current is 8.1% to 9.0% lower, depending on the time
step. The lag agrees within 15%, and the size of the effect scales with the length as it
should. ``tests/test_channel.py`` keeps this case (47 ps within 40 to 55 ps at 3.8 um, under
3.5 ps at 0.8 um).

Against the series split
------------------------

The band_channel bench splits every device that is on into N devices in series, and its
control form puts the same short devices side by side. Single devices at 1 GHz (0.8 GHz at
ff), gate at 1.4 V with 50 mV, source and drain at 0 V, as capacitance and parallel
conductance seen at the gate:

===============  =============  =============  ==============  ===============  ===============
Device, corner   Quasi-static   trnqsmod=1     Series 4        Series 8         Control 4 / 8
===============  =============  =============  ==============  ===============  ===============
3.8 um, ss       12.39 fF,      9.51 fF,       9.38 fF,        9.20 fF,         12.78 /
                 0.66 uS        32.4 uS        24.0 uS         24.6 uS          13.30 fF
1.9 um, ss       6.27 fF,       6.13 fF,       6.40 fF,        6.87 fF,         6.65 /
                 0.17 uS        5.36 uS        5.89 uS         6.84 uS          7.20 fF
0.8 um, ss       2.711 fF,      2.702 fF,      2.841 fF,       3.114 fF,        2.844 /
                 0.031 uS       0.436 uS       0.404 uS (2)    0.631 uS (4)     3.120 fF
3.8 um, ff       12.60 fF,      12.18 fF,      12.46 fF,       12.89 fF,        13.04 /
                 0.43 uS        11.0 uS        10.5 uS         11.9 uS          13.61 fF
lvt 0.8 um, ss   2.369 fF,      2.363 fF,      2.483 fF,       2.708 fF,        2.485 /
                 0.024 uS       0.283 uS       0.277 uS (2)    0.459 uS (4)     2.711 fF
lvt 0.8 um, ff   2.416 fF,      2.411 fF,      2.546 fF,       2.805 fF,        2.546 /
                 0.016 uS       0.081 uS       0.077 uS (2)    0.116 uS (4)     2.805 fF
===============  =============  =============  ==============  ===============  ===============

The 0.8 um rows give two and four segments, because a segment under 0.15 um has no model,
and the lvt rows are nfet_01v8_lvt of the same size.
The series split converges on a conductance near 24.5 uS for the 3.8 um device at ss (16
segments gave 24.4 uS), while the charge-deficit model, which has a single time constant,
gives 32 uS, a third more. There the product of frequency and channel RC is about 6, far past
the single pole's range. At 1.9 um and at ff the two agree within about 20%, and at 0.8 um,
near the length planned for the rebuilt array, they agree within 8% on a conductance that no longer
matters, for nfet_01v8_lvt within 5%. The model therefore reads today's 3.8 um devices as
lossier than the split does, and short devices the same as the split.

On one merged dco deck (osc bench deck functions, drift at mid code, 20 cycles counted after
23, schematic, today's cells):

====================  ==============  ==============  ==============  ======================
Code                  Drawn (GHz)     Series 4        Control 4       trnqsmod=1 on the
                                      (GHz)           (GHz)           devices that are on
====================  ==============  ==============  ==============  ======================
ss, band 80, fine 24  0.79835         1.06566         0.78716         does not run
ff, band 255, fine 24 0.78301         0.97568         0.75996         1.02641
ff, band 255, fine 48 0.77694         0.96276         0.75425         1.01090 (388 mV)
====================  ==============  ==============  ==============  ======================

At ss band 80 the split ring runs with 235 mV of swing, against 489 mV drawn, and the
charge-deficit ring decays from its kick to 3 mV within 15 ns. At ff band 255 the drawn array
raised by the split's channel share (series against control, +28.4% and +27.6%) gives 1.0053
and 0.9915 GHz, and the charge-deficit form runs 2.1% and 2.0% above that. The ss band 80
decks ran again beside the new one and matched the figures in the note on channel
resistance to the last digit.

Run at tt on today's cells
--------------------------

``signoff sim signoff/txpll.toml osc --corner tt``, schematic, on the cells of the product
loop (3.8 um band devices). The bench failed, as it must, because the ring stops at the
slow bands with the channel simulated. It took 7.1 minutes and 10.7 CPU-minutes, and stopped
before the gain decks.

======  =========================  =========================
Band    Fine 0 (GHz)               Fine 48 (GHz)
======  =========================  =========================
0       1.41122                    1.38303
15      1.39189                    1.36305
16      1.39563                    1.36647
31      1.37462                    1.34484
32      1.37845                    1.34836
47      1.35634                    1.32546
48      1.36030                    1.32901
63      1.33752                    1.30556
64      1.34600                    1.30555
127     1.26639                    1.22614
128     1.27822                    1.22788
191     does not run               does not run
192     does not run               does not run
255     does not run               does not run
======  =========================  =========================

Band 0 reads 1.41122 GHz, the same as the last quasi-static run, because no band device is
on there. At every carry that the curve counts (15 to 16, 31 to 32, 47 to 48, 63 to 64 and
127 to 128) the upper band runs faster than the lower one at fine 0, because the long
devices that switch on lose part of their capacitance to the channel, so the curve is no
longer monotonic. The ring does not run from band 191 on. The merge check at band 128, fine 24 read 1.24324 GHz on the whole
dco and on both merged forms. These are the readings the note on channel resistance
expected of the 3.8 um devices, and they are why the band array is being rebuilt with short
devices. No cell was changed for this run.

Near the bands that stop, the ring has so little gain to spare that it takes tens of cycles
to settle. At band 128 its swing fell from 396 to 221 mV over about 20 cycles after the
start, and its period was still moving by about 60 ppm a cycle at the end of the fine 0
window and by 1000 ppm a cycle in the fine 48 window, so the 4.0% between those two counts is
not the fine range. Band 0 and band 63 settled within a few cycles (568 and 400 mV). The bench
now prints how far the period moves between the halves of its windows, so an unsettled count
shows in its output.

Gain decks with 13 cells
------------------------

The gain decks now count at drift mid and 13 cells either side, the furthest state that the
model's drift runs reach, instead of nine. A merged deck writes the 13 cells with one strobe
and the whole dco writes them row by row (row 2 and five cells of row 3 for +13). The first
window after the write still opens four cycles after the strobe.

Because the tt run stopped before its screen, the two gain decks that the last quasi-static
runs picked (band 63 with +13, band 0 with −13) were run on their own with the bench's deck
functions, the channel forms and the curve counts of that run (tt, today's cells, merged,
scratch driver not kept). Local gain in ppm a unit, one unit step at each fine code:

==========  ========  ======  ======  ======  ======  ======
Band        Drift     0 to 1  12      24      36      47
==========  ========  ======  ======  ======  ======  ======
63          mid       496.9   503.2   491.2   492.7   512.1
63          +13       444.8   443.5   438.2   434.9   451.0
0           mid       407.9   403.1   400.5   404.3   428.2
0           −13       459.6   454.3   450.0   447.7   464.6
==========  ========  ======  ======  ======  ======  ======

Band 0 holds no band device that is on and reads as the quasi-static runs did (429.5 ppm at
most at drift mid in the last tt run). At band 63 the 63 long devices that are on hand part
of their capacitance to the channel, so the fine unit's share of the node grows and the gain
rises from about 310 ppm (the lowest at drift mid in the last quasi-static run at tt) to
between 491 and 512 ppm, past the 500 ppm of fine_gain_high. The 13 cells cost
10.5% of the gain at band 63 and add 12.7% at band 0, about 0.8% and 1.0% a cell. Both latch
groups that the decks wrote ended in their new state. Each deck held about 27600 time points
and took 1163 and 1179 s (1.75 GB), against 1048 to 1096 s for the nine-cell decks at ff.

Rebuilt arrays at ss and ff
---------------------------

The arrays rebuilt for the channel (0.8 um nfet_01v8_lvt band devices, one 0.42 by 0.235 um
nfet_01v8_lvt device in the fine unit and the drift cell, the ring on 3.2 mA into 174 ohm)
were run with ``TXPLL_WORKERS=1 signoff sim signoff/txpll.toml osc --corner ss,ff -j 2``
(schematic, merged decks, one ngspice run a corner). The bench found the new device and the
same drive lines without a change, and put the charge-deficit copy on 18 lines at band 255
and none at band 0. Every ring settled within three cycles of its start.

The first run stopped at the screen, because the end bands' periods had taken the name of the
quarter ends in the bench (fixed, and the run repeated). Its curve and check decks are the
same decks as the second run's.

=========================  ===========  ===========  ===========
Figure                     Limit        ss           ff
=========================  ===========  ===========  ===========
fmin_ghz (range_low)       0.8 at most  0.49242      0.76408
fmax_ghz (range_high)      1.1 at least 1.24843      1.98431
overlap_min_steps          0.25         2.204        2.183
(band_overlap)                          (band 31)    (band 31)
band_step_max_pct                       0.540        0.558
mean gain over the array   (screen)     290.2 (63)   297.9 (63)
(ppm, band)                             to 394.0 (0) to 408.4 (0)
merge check (ppm)          100 at most  +0.0, +0.4   +0.1, +0.2
=========================  ===========  ===========  ===========

Both reach rows and the overlap row are met at ss and ff with the channel simulated, and the
plan's budgets as well (1.2 GHz or above at ss band 0, 0.79 GHz or below at ff band 255,
fine 48), with 4.0% and 3.4% to spare. The smallest overlap moved from the quarter ends to the
band[5] carry of quarter 0 (31 to 32), which the curve counts for that reason. The merge check
compares the whole dco at band 128, fine 24 (0.7089759 GHz at ss, 1.1068323 GHz at ff) with
the gain decks' and the curve decks' merged forms.

The screen picked band 63 (lowest mean gain) and band 0 (highest) at both corners. Local gain
in ppm a unit of the second run, one unit step at each fine code, 20 counted cycles:

==========  ======  ========  ======  ======  ======  ======  ======
Corner      Band    Drift     0 to 1  12      24      36      47
==========  ======  ========  ======  ======  ======  ======  ======
ss          63      mid       282.7   285.5   283.8   281.1   294.5
ss          63      +13       273.6   271.3   271.3   271.5   280.2
ss          0       mid       380.1   384.0   380.8   378.0   401.4
ss          0       −13       425.9   423.1   424.3   419.7   433.0
ff          63      mid       288.5   285.7   290.2   289.5   298.0
ff          63      +13       276.3   274.6   273.5   272.8   287.5
ff          0       mid       389.1   394.2   387.1   389.9   411.5
ff          0       −13       435.8   435.5   432.8   429.7   450.0
==========  ======  ========  ======  ======  ======  ======  ======

The period moved by 12 ppm at most between the halves of a 20-cycle window (and by 165 ppm
at most across the four-cycle windows of the curve). Both fine gain rows are met at both
corners: the lowest local gain is 271.3 ppm at ss (band 63, +13 cells, fine 12) and the
highest 450.0 ppm at ff (band 0, −13 cells, fine 47), inside the plan's 263 to 475 ppm window
as well. The 13 cells take 3.2% to 5.8% off band 63 and add 7.9% to 12.0% to band 0, so the
drift states, not the fine code, set both extremes. The core drew 12.34 mW at ss (band 16,
fine 48, 1.123 GHz) and 22.20 mW at ff (band 127, fine 48, 1.103 GHz). The tt corner was not
run on the rebuilt arrays.
