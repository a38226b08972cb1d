Drift cell against fine units at the process corners
====================================================

Failure
-------

The first cut built the fine unit from single devices of 0.525, 0.655, 0.815 and 1.025 um (one
a quarter) and the drift cell from 0.42 um devices in groups giving 20, 25, 31 and 39 devices. All
were 0.15 um long. At tt a drift cell came to 15.99 to 16.02 fine units in every quarter, but at
the other corners it did not (bench unit, schematic, no mismatch):

+---------+------------------+------------------+------------------+------------------+
| Corner  | drift_units_q0   | drift_units_q1   | drift_units_q2   | drift_units_q3   |
+=========+==================+==================+==================+==================+
| ss      | 15.763           | 15.738           | 15.754           | 15.830           |
+---------+------------------+------------------+------------------+------------------+
| ff      | 16.168           | 16.056           | 15.934           | 15.896           |
+---------+------------------+------------------+------------------+------------------+

An error of a quarter unit is half the hand-off budget before any mismatch.

Cause
-----

The kit's nfet_01v8 models are binned by width (0.42 to 0.55, 0.55 to 1.0 and 1.0 to 3.0 um at
this length), and the ss and ff corners shift each bin differently. A small-signal scan of the
switched capacitance per width (gate at 1.55 V, 27 °C, kit FET corners) shows it:

+---------+---------+---------+---------+---------+---------+---------+
| Corner  | 0.42 um | 0.525   | 0.56    | 0.7     | 0.875   | 1.025   |
+=========+=========+=========+=========+=========+=========+=========+
| tt      | 0.7728  | 0.7733  | 0.7733  | 0.7736  | 0.7733  | 0.7732  |
+---------+---------+---------+---------+---------+---------+---------+
| ss      | 0.7635  | 0.7753  | 0.7812  | 0.7771  | 0.7736  | 0.7712  |
+---------+---------+---------+---------+---------+---------+---------+
| ff      | 0.7717  | 0.7635  | 0.7671  | 0.7710  | 0.7738  | 0.7750  |
+---------+---------+---------+---------+---------+---------+---------+

(fF per um of width.) At tt the figure is flat, which is why the first cut matched there. The
drift devices sat in the lowest bin and most fine devices in the next two, and even inside one
bin the figure moves by about 1% at ss and ff.

Fix
---

Every device now sits in the 0.55 to 1.0 um bin. The drift cell uses 0.56 um devices in groups
giving 16, 20, 25 and 32. The fine unit uses one of those devices in quarter 0, two in quarter 3,
and single 0.7 and 0.875 um devices in quarters 1 and 2. Quarters 0 and 3 then match at any
corner, and the scan above predicts 16.08 and 16.16 units at ss and 15.92 and 15.86 at ff for
quarters 1 and 2. The bench confirms this (see the tuning unit note for the figures).
