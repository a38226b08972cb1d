Band reach at ff and ss
=======================

Failure
-------

Pilot runs of the first cut (osc bench with bands 0 and 255 only, schematic, drift at
mid code) gave these frequencies.

+--------+------------------------+-------------------------+
| Corner | Band 0, fine 0 (GHz)   | Band 255, fine 48 (GHz) |
+========+========================+=========================+
| tt     | 1.475                  | 0.639                   |
+--------+------------------------+-------------------------+
| ss     | 1.139                  | 0.428                   |
+--------+------------------------+-------------------------+
| ff     | 1.953                  | 0.983                   |
+--------+------------------------+-------------------------+

At ff the slowest band only reached 0.98 GHz, against the 0.8 GHz row. The corner spread
grew with the band load: ff ran 1.32 times faster than tt at band 0 but 1.54 times at
band 255. Our first reading was that the tail current, which follows supply and
threshold as well as the resistor, was to blame. That reading was wrong.

Cause
-----

The band array was built from 0.97 um MIM squares. The kit's MIM model adds an edge term
(``sw_cap_mim_dw``, 0.15 um nominal, moved by 0.095 um at the cap corners) to both sides
of every square, on top of the area term (``sw_cap_mim_ca``, moved by about 11%). On a
square this small the edge term dominates. A small-signal run of one device at each
corner gave:

+-------------------------------------------+------------+------------+------------+
| Device (fF)                               | tt         | ss         | ff         |
+===========================================+============+============+============+
| MIM, 0.97 by 0.97 um                      | 2.51       | 3.29       | 1.87       |
+-------------------------------------------+------------+------------+------------+
| nfet_01v8 gate, 1 by 0.5 um, on minus off | 3.12       | 3.06       | 3.16       |
+-------------------------------------------+------------+------------+------------+

The band load therefore moved by -25% at ff and +31% at ss, while the fixed load at
band 0 (mostly gate capacitance in the fine and drift arrays and the ring) hardly moved.
That is why the spread grew with the band. No tail current can track a capacitor corner.

Attempts
--------

Each attempt was measured with the osc bench in its design-check form (bands 0 and 255,
or 0, 63 and 255), schematic, drift at mid code, at ss and ff, which bound the reach.

+---+--------------------------------------------+-----------------------+-----------------------+
| # | Change                                     | ss: band 0 / band 255 | ff: band 0 / band 255 |
|   |                                            | (GHz, gain in ppm)    | (GHz, gain in ppm)    |
+===+============================================+=======================+=======================+
| 1 | Band cells as thin-oxide gate capacitors   | 0.912 / 0.401         | 1.468 / 0.634         |
|   | (0.42 by 1.0 um LSB), ring unchanged       | 268 / 205             | 269 / 245             |
+---+--------------------------------------------+-----------------------+-----------------------+
| 2 | Fine and drift devices doubled, load       | 1.069 / 0.505         | 1.720 / 0.802         |
|   | 277 ohm, tail 2.2 mA, pair 56 um,          | 305 / 296             | 307 / 296             |
|   | band LSB 0.42 by 1.5 um                    |                       |                       |
+---+--------------------------------------------+-----------------------+-----------------------+
| 3 | Load 251 ohm, tail 2.4 mA, pair 60 um,     | 1.151 / 0.499         | 1.839 / 0.794         |
|   | band devices twice as long above the LSB   | 304 / 273             | 303 / 273             |
+---+--------------------------------------------+-----------------------+-----------------------+
| 4 | Quarter scaling 40, 48, 56, 64 drift       | 1.175 / 0.501         | 1.875 / 0.798         |
|   | devices, load 237 ohm, tail 2.6 mA,        | 363 / 259             | 367 / 258             |
|   | pair 64 um, band LSB 0.42 by 1.83 um       | (band 63: 280)        | (band 63: 282)        |
+---+--------------------------------------------+-----------------------+-----------------------+

Attempt 1 fixed the cause. The heavy end's spread between ff and ss fell from 2.30 to
1.58, the same as at band 0, and the fine gain became nearly the same at every corner.
It missed for two reasons. A gate capacitor that is off still loads the node, by about a
quarter of what it switches at the LSB's size against a sixth for a MIM square over its
switch (1.23 fF off for 5.13 fF switched, and 0.35 fF for 2.16 fF, at tt). That slowed
band 0 at ss to 0.91 GHz. And the fine gain fell to about 270 ppm at band 0, so
the last band of quarter 0 would have been near 205 ppm.

The fine gain is limited by the arrays' own load. Every drift cell carries the devices of
all four quarters, so the arrays put about 630 times the unit's switched capacitance on
each node whatever the quarter (272 fF for a 0.43 fF unit on the unit bench), and the
gain cannot pass about 530 ppm however large the unit. Attempt 2 doubled the fine unit and the drift cell to raise the gain, which slowed
the ring by half again, and then lowered the load and raised the current to win the
speed back. Attempt 3 bought the last few percent of speed.

Attempt 4 changed the quarter scaling. With 16, 20, 25 and 32 drift devices a quarter
(doubled in attempt 2), the gain at the end of quarter 0 was the lowest of any band
(about 244 ppm at ss by interpolation). The load that the drift cells put on the ring is
set by the largest quarter alone, so the lower quarters can grow almost for free. We now
size each quarter for the node capacitance at its end (drift cells of 40, 48, 56 and 64
devices), which lifted the lowest gain to about 258 ppm and left ff's slowest band at
0.798 GHz, 0.2% inside the row.

Final sizes
-----------

The cells in the project are attempt 4 with three more changes: the band devices are 4%
longer for more span, quarter 3 has 68 drift devices (fine unit 4 x 0.595 um) so that
band 255 keeps its gain with the larger span, and the xhigh_po part of the load is five
strips of the first cut's 0.5 um length. The osc bench in its CI form (32 bands, schematic,
drift at mid code) gives:

+-----------------------+---------+---------+---------+---------------------------+
| Figure                | tt      | ss      | ff      | Specification (plan)      |
+=======================+=========+=========+=========+===========================+
| fmin_ghz              | 0.604   | 0.486   | 0.774   | at most 0.8 (0.76)        |
+-----------------------+---------+---------+---------+---------------------------+
| fmax_ghz              | 1.422   | 1.138   | 1.818   | at least 1.1 (1.16)       |
+-----------------------+---------+---------+---------+---------------------------+
| overlap_min_steps     | 2.05    | 2.07    | 2.02    | at least 0.25             |
+-----------------------+---------+---------+---------+---------------------------+
| fine_ppm_min          | 254.4   | 251.7   | 255.7   | at least 250 (290)        |
+-----------------------+---------+---------+---------+---------------------------+
| fine_ppm_max          | 350.4   | 349.4   | 352.3   | at most 500 (430)         |
+-----------------------+---------+---------+---------+---------------------------+
| core_mw               | 13.4    | 10.0    | 18.1    |                           |
+-----------------------+---------+---------+---------+---------------------------+

Every row holds at every corner, but the lowest fine gain is within 2% of its limit. It lies
at band 191, the end of quarter 2, at every corner. The gains at the ends of the quarters were
272, 262, 254 and 266 ppm at tt (bands 63, 127, 191 and 255), so quarters 1 and 2 are a little
small. Drift groups of 40, 12, 8 and 8 (52 and 60 devices in quarters 1 and 2, fine units of
2 x 0.91 and 3 x 0.7 um) should lift those two ends by 7 to 8% without adding load, because
the largest quarter is unchanged. That estimate has not been simulated.

Power
-----

The core and its bias draw 13.4 mW at tt near 1.1 GHz (bench osc, tt, schematic), against
the plan's 9 mW budget for a -95 dBc/Hz core. The power row (22 mW for the whole analog side
at tt) still holds if the other blocks stay within their planned 6 mW, which the power bench
has to confirm.

Open points
-----------

- The plan's margins (0.76 GHz or below, 1.16 GHz or above) are not met at every corner.
  More span costs fine gain at band 255, and more speed costs power. The rows themselves
  hold.
- The drift cell's driver now carries up to 136 gate capacitors instead of 64, so the
  hand-off switching skew and the unit bench's figures must be measured again.
- Longer gate capacitors in the fine unit and drift cell (0.3 um rather than 0.15 um)
  would switch more per unit of off-state load and raise the gain ceiling. That is a
  change of the unit itself and was not tried here.
