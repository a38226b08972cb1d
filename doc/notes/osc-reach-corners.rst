Band reach at ff and ss
=======================

Pilot runs of the osc bench with bands 0 and 255 only, on the schematic
(tuning cells as they stand, drift at mid code), gave these frequencies.

+--------+------------------------+-------------------------+
| Corner | Band 0, fine 0 (GHz)   | Band 255, fine 48 (GHz) |
+========+========================+=========================+
| tt     | 1.475                  | 0.639                   |
+--------+------------------------+-------------------------+
| ss     | 1.139                  | 0.428                   |
+--------+------------------------+-------------------------+
| ff     | 1.953                  | 0.983                   |
+--------+------------------------+-------------------------+

The top of the range holds at ss (1.139 GHz against the 1.1 GHz row, though
under the 1.16 GHz budget), but at ff the slowest band only reaches 0.98 GHz,
which misses the 0.8 GHz row. The spread between corners grows with the load:
ff runs 1.32 times faster than tt at band 0 and 1.54 times at band 255, while
the resistor and MIM corners alone account for about 1.3. Our reading is that
the tail current, set by (vdd - Vgs) over the reference resistor, moves with
supply, threshold and temperature on top of the resistor corner, and that
with the whole band array switched in the stage no longer settles fully within
a half period, so
the frequency follows the current as well as RC. This has not yet been
confirmed by a run that varies the tail current alone.

Adding band capacitance alone does not fix it. About 1.55 times the present
array would bring ff down to about 0.78 GHz, but at tt the fine gain at band
255 would then fall to about 235 ppm, under the 250 ppm row, with the fine
units as they are. The fix has to narrow the corner spread at the heavy end,
for example with a tail current that tracks the load resistor and not the
supply, or more current and a lower load for the same swing.
