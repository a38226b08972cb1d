Tuning units of one device in cumulative groups
===============================================

The fine unit and the drift cell are now built from one device, the kit's smallest thin-oxide
gate capacitor (``sky130_fd_pr__nfet_01v8``, 0.42 by 0.15 um), in four cumulative groups. The
fine unit holds groups of 4, 1, 1 and 1 devices on each output and the drift cell exactly 64,
16, 16 and 16, sixteen times each group. Band quarter q (band[7:6]) engages groups 0 to q,
so a unit is 4, 5, 6 and 7 devices in quarters 0 to 3. This replaces the swapped devices of
the first loop (see the note "Tuning unit"), whose drift cell matched sixteen units only in
total width. Because every device is the same, the match no longer depends on how the kit's
corners shift one width bin against another, and only mismatch separates a drift cell from
sixteen units.

A disengaged group sits at the state that its unit has at the preset codes (fine 24, drift
16 cells set). Group g of 1 to 3 is driven by one gate, sd_g = not(bit and engage_g or
hold_g). Units that are off at the preset codes take therm_g on engage_g and vss on hold_g,
which makes the gate a NAND. Units that are on at them take vdd on engage_g and therm_g_b on
hold_g, a NOR. Group 0 follows the bit through an inverter. The drift cell's state drives the
same gates. We kept one cell for both kinds, with a tied pair of devices a group, because a
second leaf cell would have to be added to the library and to every bench's cell list at
once. A fine unit is now 20 transistors and 8 gate-capacitor lines (28 and 8 before). The
quarter lines therm_3 to therm_1 and their complements come from ``unit_decode`` unchanged.
Its one-hot sel lines no longer have a load in the dco.

+-------------+------------------------------------------------------------------------+
| Cell        | Ports, in order                                                        |
+=============+========================================================================+
| fine_unit   | outp outn bit engage_3 engage_2 engage_1 hold_3 hold_2 hold_1 vdd vss  |
+-------------+------------------------------------------------------------------------+
| drift_cell  | outp outn row col data strobe engage_3 engage_2 engage_1 hold_3 hold_2 |
|             | hold_1 vdd vss                                                         |
+-------------+------------------------------------------------------------------------+

Choosing the split
------------------

A unit's gain at the end of a quarter is its switched capacitance over the node there, and
every device of both arrays loads every node whatever the quarter, so a larger unit costs
reach. We sized the split on a collapsed ring in a scratch deck: the three real stages, the
bias and the three band arrays, with the fine and drift devices lumped by their drive
waveform onto ideal drive nodes (one instance a lump, m and mult set to its count). The
lowest local gain is at the last band of a quarter with the drift array 9 cells above mid and
fine 45 to 48, the highest at the first band with 9 cells below mid and fine 0 to 3. Each
figure is a 20-cycle window after settling, at 50 steps a cycle. These are design figures of
the scratch deck, not the official ones, which come from the osc bench on the whole dco.

With n = (4, 1, 1, 1) and the first loop's core, the collapsed ring gave (schematic):

+---------------------------------+---------+---------+---------+
| Figure                          | tt      | ss      | ff      |
+=================================+=========+=========+=========+
| band 0, fine 0 (GHz)            | 1.395   | 1.110   | 1.784   |
+---------------------------------+---------+---------+---------+
| band 255, fine 48 (GHz)         | 0.598   | 0.480   | 0.768   |
+---------------------------------+---------+---------+---------+
| lowest gain, quarter ends,      | 307.5   | 298.9   | 307.8   |
| drift mid + 9 (ppm)             |         |         |         |
+---------------------------------+---------+---------+---------+
| same at drift mid (ppm)         | 321.6   | 312.3   | 322.5   |
+---------------------------------+---------+---------+---------+
| highest gain, band 0, drift     | 444.5   | 431.2   | 441.6   |
| mid - 9 (ppm)                   |         |         |         |
+---------------------------------+---------+---------+---------+
| core and bias (mW)              | 13.4    | 10.0    | 18.1    |
+---------------------------------+---------+---------+---------+

The lowest gain is nearly the same at all four quarter ends (298.9 to 300.2 ppm at ss), so
the split follows the node as intended. The highest gain stays under the specification's
500 ppm but above the plan's 430 ppm at tt and ff.

Reach
-----

The gain target holds, but the reach misses the plan's margins: 1.110 GHz at ss against
1.2 GHz, and 0.768 GHz at ff against 0.76 GHz. Both margins together need the ratio of the
fastest code at ss to the slowest at ff to reach 1.2 / 0.76 = 1.58, and this deck gives
1.446. A faster core alone does not change that ratio, and more band span lowers the gain at
the quarter ends, so the units must grow, which adds load and costs speed again. Each
attempt below was run on the collapsed ring (schematic, drift at mid for the reach).

+---+--------------------------------------+------------------+-----------------+-----------------+
| # | Change from the first loop's core    | ss: band 0       | ff: band 255    | lowest gain at  |
|   |                                      | (GHz)            | fine 48 (GHz)   | ss (ppm)        |
+===+======================================+==================+=================+=================+
| 1 | tail 30 units, load 217 ohm,         | 1.234            | about 0.85      | 298.9           |
|   | pair 72 um (about 15.4 mW at tt)     |                  | (estimated)     |                 |
+---+--------------------------------------+------------------+-----------------+-----------------+
| 2 | as 1 with load 195 ohm and band      | 1.256            | 0.799           | 254.3           |
|   | devices 25% longer                   |                  |                 |                 |
+---+--------------------------------------+------------------+-----------------+-----------------+
| 3 | as 1 with band devices 16% longer    | 1.184            | not run         | 271.0           |
+---+--------------------------------------+------------------+-----------------+-----------------+
| 4 | first loop's core, high_po strips    | 1.130            | 0.781           | 298.5           |
|   | 2.2 um instead of 2.3 um (chosen)    |                  |                 |                 |
+---+--------------------------------------+------------------+-----------------+-----------------+

Attempt 1 reached 1.2 GHz at ss, but only by moving the whole band curve up, so the
slowest code at ff would have been near 0.85 GHz and the specification's 0.8 GHz row would
fail. Attempt 2 bought the span with longer band devices and reached both 1.2 GHz at ss and
0.8 GHz at ff, but the larger band load and the lower load resistance cut the lowest gain to
254 ppm. Attempt 3 split the difference and missed all three targets. We kept the first
loop's current (13.4 mW at tt) and shortened the high_po strips by 0.1 um, which centres the
reach between the two specification rows with about 2.5% margin each. The plan's margins
for extraction (1.2 GHz at ss, 0.76 GHz at ff) stay unmet. Closing them needs a core whose
speed varies less from ss to ff (today 1.61 to 1) or more power than the 16 mW the budget
allows.

The chosen cells on the same collapsed ring (schematic, ss and ff without the highest gain):

+---------------------------------+---------+---------+---------+
| Figure                          | tt      | ss      | ff      |
+=================================+=========+=========+=========+
| band 0, fine 0 (GHz)            | 1.419   | 1.130   | 1.813   |
+---------------------------------+---------+---------+---------+
| band 255, fine 48 (GHz)         | 0.609   | 0.490   | 0.781   |
+---------------------------------+---------+---------+---------+
| lowest gain, quarter ends,      | 307.2   | 298.5   | 308.0   |
| drift mid + 9 (ppm)             |         |         |         |
+---------------------------------+---------+---------+---------+
| highest gain, band 0, drift     | 443.0   | not run | not run |
| mid - 9 (ppm)                   |         |         |         |
+---------------------------------+---------+---------+---------+
| core and bias (mW)              | 13.4    | 10.0    | 18.1    |
+---------------------------------+---------+---------+---------+

Unit bench
----------

Bench unit, tt, schematic, no mismatch (signoff sim, configuration txpll):

+----------------------+-----------+----------------------------------------------+
| Figure               | Value     | Note                                         |
+======================+===========+==============================================+
| delta_c_ff           | 1.2967    | quarter 0, four devices                      |
+----------------------+-----------+----------------------------------------------+
| delta_c_q1_ff .. q3  | 1.6209,   | exactly 5/4, 6/4 and 7/4 of quarter 0        |
|                      | 1.9451,   |                                              |
|                      | 2.2693    |                                              |
+----------------------+-----------+----------------------------------------------+
| drift_units_q0 .. q3 | 15.999    | every quarter                                |
+----------------------+-----------+----------------------------------------------+
| swing_change_pct     | 2.40      | both states saturated                        |
+----------------------+-----------+----------------------------------------------+
| cm_change_pct        | -1.22     |                                              |
+----------------------+-----------+----------------------------------------------+
| preset_gap_pct       | 0.0023    | NAND and NOR kinds switch the same           |
+----------------------+-----------+----------------------------------------------+
| array_load_ff        | 614.7     | fine and drift arrays on one output at the   |
|                      |           | preset codes                                 |
+----------------------+-----------+----------------------------------------------+
| latch_errors         | 0         |                                              |
+----------------------+-----------+----------------------------------------------+
| switch_skew_ps       | 186       | against 200 ps                               |
+----------------------+-----------+----------------------------------------------+

The skew was the one figure that the new gates made worse. The fine unit's group 0 now
switches through one inverter instead of an inverter and a transmission gate, and the drift
cell's state node carries three more gates. With the first cut's 2 um / 4 um driver the
skew was 259 ps at tt. A 4 um / 8 um driver gave 240 ps, minimum AOI inputs on the state node
221 ps, and a transmission gate and data inverter 1.5 times wider 186 ps. It has not been
run at ss, where the first loop's skew was 18% above tt's, so it is likely over 200 ps there.

Mismatch samples
----------------

Bench unit, tt, 20 mismatch samples, schematic (signoff sim with -j 2). Sample 17 failed:
ngspice stopped with "timestep too small" at 5 ns, on the strobe source's branch, where the
strobe and the fine bits rise together. The cause has not been found, and the bench must be
made to pass that sample before the row can stand. Over the other 19 samples:

+----------------------+-----------+-----------+
| Figure               | Mean      | Sigma     |
+======================+===========+===========+
| delta_c_ff           | 1.2969    | 0.0024    |
+----------------------+-----------+-----------+
| delta_c_q3_ff        | 2.2696    | 0.0040    |
+----------------------+-----------+-----------+
| drift_units_q0       | 15.9997   | 0.0289    |
+----------------------+-----------+-----------+
| drift_units_q1       | 15.9961   | 0.0283    |
+----------------------+-----------+-----------+
| drift_units_q2       | 15.9982   | 0.0260    |
+----------------------+-----------+-----------+
| drift_units_q3       | 15.9969   | 0.0284    |
+----------------------+-----------+-----------+
| swing_change_pct     | 2.47      | 0.06      |
+----------------------+-----------+-----------+
| preset_gap_pct       | 0.07      | 0.45      |
+----------------------+-----------+-----------+
| output_imbalance_pct | -0.09     | 0.66      |
+----------------------+-----------+-----------+
| array_load_ff        | 614.72    | 0.08      |
+----------------------+-----------+-----------+
| latch_errors         | 0         | 0         |
+----------------------+-----------+-----------+
| switch_skew_ps       | 184.3     | 4.9       |
+----------------------+-----------+-----------+

The kit's mismatch gives sigma(dC)/dC of 0.19% for a quarter-0 unit. As with the first loop's
units, the kit models a gate capacitor's mismatch only through Vth, so this is optimistic.
