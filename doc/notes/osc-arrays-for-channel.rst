Tuning arrays for the channel
============================

The band array, the tuning units and the ring were rebuilt together so that the reach holds
once the channel of the band devices is simulated, with one device in both tuning arrays.
Every band device is now a 0.8 um nfet_01v8_lvt, the fine unit and the drift cell share one
0.42 by 0.235 um nfet_01v8_lvt in groups of 3, 1, 1 and 1 (the drift cell exactly sixteen
times each group), and the ring runs on 3.2 mA a stage into a 174 ohm load of which nearly a
quarter is xhigh_po body.

=============  ==================================================================================
Cell           Design
=============  ==================================================================================
band_array     every gate capacitor a 0.8 um nfet_01v8_lvt, the LSB 1.463 um wide and every other
               device 2.926 um wide (two LSBs), in the old binary and unary counts, 1.42 times the
               capacitance that the 3.8 um array switched
fine_unit      nfet_01v8_lvt 0.42 by 0.235 um, groups of 3, 1, 1 and 1 a side (old: nfet_01v8 0.42
               by 0.15 um, 4, 1, 1 and 1)
drift_cell     the same device, groups of 48, 16, 16 and 16 a side
osc_stage      high_po 2 x 4.05 by 1.89 um and xhigh_po 5 x 8.13 by 0.86 um (about 127 and 48 ohm,
               40 ohm of it xhigh_po body, 174 ohm in all against 239), tail of 32 bias copies
               (3.2 mA against 2.6), input pair 72 um (m = 36, against 64 um)
bias           high_po 0.69 by 14.05 um and xhigh_po 0.69 by 0.74 um, about 9.5 kohm with the same
               share of xhigh_po body as the loads (0.227)
=============  ==================================================================================

The disengaged groups stay at their preset state (the dco's wiring is unchanged). The figures
of this note are on the 72 um pair. The pair was widened to 80 um afterwards, because 72 um
stopped the ring at the crossing of ff devices, 1.71 V and 125 C with the low resistors (note
on the ring stopped at ff, 1.71 V, 125 C), and the osc bench's runs on the 80 um pair are in
the README.

Simulating the channel
----------------------

The figures below come from merged dco decks built with the osc bench's deck functions on
scratch copies of the cells (20 counted cycles after 20 of start and 3 of settling, 50 steps
a cycle, schematic). The channel is simulated with a copy of the kit's nfet_01v8_lvt
subcircuit made at run time with trnqsmod=1 on its device line, used for every band device
that is on at the deck's band. Devices that are off keep the kit's own card, because the
charge-deficit model drops an off device's capacitance. With trnqsmod=1 on every band device
at band 0, where all of them are off, the first lvt candidate (attempt 3) ran at 2.148 GHz at
tt and 1.737 GHz at ss, against 1.652 and 1.320 GHz with the kit's cards. A deck that simulates
the channel must therefore select the devices that are on, as the band channel bench does for
its split forms. Reach codes at band 0 have no device on and need no channel at all.

Results
-------

Scratch merged dco decks on the installed cells (c3 below), schematic, drift at mid code
unless a drift state is given. The tt gains and the tt and ff band 0 figures were counted on
c2, whose load differs from the installed one only in its mix, which moved band 85 at tt by
0.08%. A swing is the mean peak-to-peak of v(outp) - v(outn) over the
counted cycles, and every ring held it to within 1 mV over its window.

======================================  ==========  ==========  ==========  ==========
Figure                                  Budget      tt          ss          ff
======================================  ==========  ==========  ==========  ==========
band 0, fine 0 (GHz)                    1.2 at ss   1.559       1.248       1.984
band 255, fine 48, channel (GHz)        0.79 at ff  0.602       0.492       0.764
swing at band 0 (mV)                                493         387         531
swing at band 255, fine 48 (mV)                     488         371         525
core power, dco and bias (mW)           17 at tt    16.5
======================================  ==========  ==========  ==========  ==========

On c2 the ss figure at band 0 was 1.251 GHz against 1.248 on the installed mix. The ring's reach
therefore holds 4.0% over the 1.2 GHz budget at ss band 0 and 3.3% under the 0.79 GHz budget
at ff band 255, fine 48. The ring runs at ss band 255 with the channel simulated, where the
3.8 um array stopped it. The power bench (``signoff sim signoff/txpll.toml power --corner tt``)
found 1.1 GHz at band 65, fine 28, and gave 18.789 mW for the analog top (the row's limit is
22 mW) and 17.24 mW for the ring, its bias and the converter together.

At the first quarter step, tt, drift mid, band 63 ran 1.12809 and 1.11209 GHz at fine 0 and
48 and band 64 ran 1.12574 and 1.10460 GHz, an overlap of 2.77 band steps and a band step of
0.31 of the fine range. The other steps were not counted.

Local gains in ppm a unit (one-unit steps from fine 0, 12, 24, 36 and 47, tt, 20 counted
cycles each, the channel of the on band devices simulated):

==============================  ======  ======  ======  ======  ======
Band, drift state               0       12      24      36      47
==============================  ======  ======  ======  ======  ======
0, mid minus 13 cells           437.9   440.5   434.5   433.2   446.1
64, mid minus 13 cells          430.6   427.2   427.2   423.3   432.0
63, mid plus 13 cells           272.1   273.9   274.3   269.6   283.4
==============================  ======  ======  ======  ======  ======

The same decks at the other corners and at more quarter ends at tt, on the installed cells:

==============================  ======  ======  ======  ======  ======
Corner, band, drift state       0       12      24      36      47
==============================  ======  ======  ======  ======  ======
ss, 0, mid minus 13 cells       421.4   423.7   419.1   416.2   432.2
ss, 63, mid plus 13 cells       268.8   271.9   268.9   266.6   280.1
tt, 127, mid plus 13 cells      286.7   284.8   283.5   283.7   293.7
tt, 128, mid minus 13 cells     416.4   413.4   416.5   412.0   418.4
tt, 255, mid plus 13 cells      299.5   293.8   294.4   296.3   305.0
ff, 0, mid minus 13 cells       441.7   443.0   427.8   433.5   446.4
ff, 63, mid plus 13 cells       273.0   276.5   270.4   273.8   282.7
==============================  ======  ======  ======  ======  ======

The local gains counted span 266.6 ppm (ss, band 63) to 446.4 ppm (ff, band 0), inside the
263 to 475 ppm window with 1.4% to spare at the bottom and 6.0% at the top. Band 0 and
band 63 were the extremes of every earlier screen, and band 64 at tt stays under band 0.
At tt, bands 127 and 255 sit 5% and 9% above band 63, and band 128 under band 0. Bands 191
and 192, and every quarter end but 0 and 63 at ss and ff, were not counted. The mean gain at tt band 0, drift mid, is 408 ppm (fine 0 against fine 48).
The unit bench on the installed cells (``signoff sim signoff/txpll.toml unit``, schematic)
gives drift_units of 15.999 at tt and ff in every quarter and 15.995 to 15.999 at ss, and a
unit that switches 1.507 fF at tt in quarter 0 (3.014 fF in quarter 3) with 1.748 fF off
load, against 1.297 fF and 2.158 fF for the 0.15 um unit. The drift cell's group 0 switches
within 180 ps of a fine unit at tt, 231 ps at ss and 133 ps at ff (switch_skew_ps).


Attempts
--------

Every attempt used the band array above (0.8 um lvt, 1.42 times the old capacitance) and the
same merged decks. The reach codes were counted at ss band 0, fine 0 and at ff band 255,
fine 48 with the channel simulated.

=========  ==================================================  =========  =========  ========
Attempt    Change                                              ss band 0  ff band    Core at
                                                               (GHz)      255 (GHz)  tt (mW)
=========  ==================================================  =========  =========  ========
1          unit nfet_01v8 0.42 by 0.18 um, groups 4, 1, 1, 1;  1.207      0.766      16.98
           tail 33, load 169 ohm (old mix), pair 72 um;
           every fine unit holding its disengaged groups off
2          attempt 1 with nfet_01v8 0.42 by 0.22 um, groups    1.227      0.770      16.98
           3, 1, 1, 1
3          attempt 2 with nfet_01v8_lvt                        1.320      0.794      16.98
4          attempt 3 with tail 32, load 174 ohm in the new     1.278      0.771      16.5
           mix (share 0.26), bias in the same mix, fine
           units at their preset state again
5 (c2)     attempt 4 with the unit device 0.235 um long        1.251      0.764      16.5
c3         attempt 5 with the load and bias at share 0.23      1.248      0.764      16.5
=========  ==================================================  =========  =========  ========

The core power of attempts 1 to 3 is that of attempt 3's ring at tt (the same ring in all
three). Attempt 1 met both budgets, with 0.6% to spare at ss band 0 and the core within
0.02 mW of its 17 mW. The 0.22 um device of attempt 2, three devices in quarter 0 against four,
gained 1.6% at ss band 0. The gains of attempts 1 and 2 were not counted. The lvt device of attempt 3 carries much less off load (see the unit bench figures
above), which gave 7.5% at ss band 0 but left ff band 255 at 0.794 GHz, over the 0.79 GHz
budget. Its local gains at tt band 255 were 266.0 to 301.5 ppm at drift mid and 283.1 to
289.6 ppm thirteen cells above it.

Attempt 4 spent that speed on 0.5 mW less power and the temperature mix. It met both reach
budgets, with local gains at tt of 402.1 to 420.1 ppm at band 0 thirteen cells below mid and
253.6 to 267.8 ppm at band 63 thirteen cells above, so the lowest gain missed the 263 ppm
floor. A 0.235 um device switches about 8% more, which moved every gain up by about 6%
(attempt 5) at a cost of 2% at ss band 0.

Holding every fine unit's disengaged groups off (attempts 1 to 3) keeps the band curve
monotonic, because a unit that is on then adds its next group at the quarter step. It was
dropped once the lvt device had made room, so that the dco and the hand-off bench keep their
wiring, and its share of the reach was not counted on its own. The same lever on the drift
cells would move by a whole group of up to 29 cells at each quarter step, and no unary band
cell can cancel that at every drift state, so it was not tried.


Temperature coefficient
-----------------------

The loop bench's temperature decks were repeated on scratch decks at tt, fine 24, drift
mid, at -40, 27 and 125 C, with the channel of the on band devices simulated. The TC is the
mean slope of ln f over the range, as the loop bench prints it.

=============================  =======  =========  =========  =========  ==========  =========
Ring                           Band     -40 C      27 C       125 C      Simulated   Kit's
                                        (GHz)      (GHz)      (GHz)      (ppm/K)     (ppm/K)
=============================  =======  =========  =========  =========  ==========  =========
old cells                      79       1.04882    1.00059    0.93810    -676        -355
c2 (xhigh_po body 0.259)       85       1.06393    1.02231    0.97253    -544        +95
installed (body 0.227)         85       1.06393    1.02148    0.96997    -560        +1
=============================  =======  =========  =========  =========  ==========  =========

The kit's figure adds back what ngspice drops, the xhigh_po body's share of the load times
its tc1 of -2.47e-3 /K. The loop bench now reads that share from osc_stage with the kit's
nominal sheet and head formulas, and counts the body alone, because ngspice keeps the TC of
the heads. The old constant, 42/232, counted the whole xhigh_po strip and gave -229 ppm/K
for the old ring. The old figure here matches the loop bench's -677 ppm/K (note on the drift
array against the ring's simulated temperature coefficient).

The drift rows are judged on the simulated curve, which now drifts 17% less than before.
At the lowest local gain counted (269.6 ppm) a drift cell is about 4300 ppm, so 100 K at
-560 ppm/K takes about 13 of the 16 cells on one side, 19% spare against the 10% that the
rows need. That is an estimate from these decks, and the loop bench's drift rows must
confirm it. The swing at band 85 falls from 508 mV at -40 C to 396 mV at 125 C.


Open points
-----------

- The osc bench has not run on these cells. Its reach decks are being changed to simulate the
  channel, and the figures above are those of scratch decks, which count the same windows on
  the same merged dco. A deck that gives trnqsmod=1 to every band device reads band 0 about
  30% fast (see above).
- The swing at ss falls from about 490 mV to 387 mV at band 0, which the cml2cmos converter, the
  phase noise and the start-up margin have to accept, as for the earlier candidates.
- ff band 0 rises to 1.984 GHz, which the divider's fastest-band table covers with 5% to
  spare at tt, ss and ff. The div bench at ff (``signoff sim signoff/txpll.toml div --corner
  ff``, schematic, the bias in its new mix) counted 0 wrong periods at 0.76 GHz, 1.16 GHz and
  2.21 GHz and 0 from the seeded starts. The crossings' entries are scaled estimates until
  the crossings run.
- The hand-off bench's capacitance form and the lock, loop, pd and noise figures follow the
  new swing, gain and power and must rerun.


Cost
----

The scratch decks took about 260 minutes of ngspice analysis time over 45 decks, at most three at a
time on a shared machine: reach decks of 1 to 3 minutes, ten-code gain decks of 8 to 15
minutes and 0.55 GB, and the attempt 3 gain decks with two drift states of 35 minutes and
1.7 GB each. The unit bench took 1.9, 2 and 2.9 minutes at tt, ff and ss, the power bench
12.1 minutes (11.7 CPU-minutes) at tt, and the div bench 14.0 minutes (22.6 CPU-minutes) at ff
on two processes.

Every band and quarter end
--------------------------

``make osc-full`` ran once at tt and once at ss on the installed cells (12ba772, schematic,
``OSC_FULL_WORKERS=3``, merged decks with the channel of the on band devices simulated, the
osc bench's waits of that commit: 20 cycles from the start and 4 after the drift write). It
counts all 256 bands and the five local steps at all eight quarter ends in all three drift
states.

========================= ========= =========
Figure                    tt        ss
========================= ========= =========
Lowest band (GHz)         0.604     0.493
Highest band (GHz)        1.559     1.243
Smallest overlap (steps)  2.19      2.19
Largest band step (%)     0.60      0.57
Local gain min (ppm)      271.4     270.1
Local gain max (ppm)      444.2     428.5
Mean gain min (ppm)       295.8     289.2
Mean gain max (ppm)       403.8     391.1
Merge check (ppm)         +0.37     +0.45
Core power (mW)           16.84     12.61
CPU-minutes               331.2     312.2
========================= ========= =========

Every reach, overlap and gain row is met at every band and quarter end. The lowest gain lies
at band 63 with 13 cells set at both corners, and the highest at band 0 with 13 cleared,
the same places that the CI screen picks. The largest creep within a gain window was 17 ppm
(tt) and 11 ppm (ss), so the longer waits that the bench has since taken for ff, 1.71 V,
125 C would not move these figures beyond the time grid.
