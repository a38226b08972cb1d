Drift cell write path against the fine units
============================================

Failure
-------

In a hand-off the drift cell and sixteen fine units must switch within 200 ps of each other, so
that the frequency never steps by a whole drift cell. The first drift cell wrote through a
three-input NOR of the inverted strobe, row and col lines, a latch whose store node took data_b
and a separate state inverter, and a 2 um / 4 um driver. With its strobe rising together with a
fine bit, its drive node fell 257 ps after the fine unit's drive node at tt and 329 ps after it
at ss (bench unit, figure switch_skew_ps, schematic, no mismatch).

Cause
-----

A scratch run of the cell alone at tt put the five gates of the path at 40, 66, 65, 95 and 77 ps
after the strobe's own 50 ps edge, against 87 ps for the fine unit's inverter and transmission
gate. The three-high pmos stack of the NOR and the state inverter that fanned out to the driver
took the most.

Fix
---

Row and col are set up half a cycle before the strobe, so they are now combined first and the
strobe meets a two-input NOR. The latch node now holds the true state and drives the capacitor
driver directly, which removes one gate. Data passes a second inverter, off the timing path, and
reaches the latch node through a transmission gate with a 1.68 um nmos, because the nmos carries
most of a rising edge before we_b arrives. The same scratch run gave a skew of 171 ps at tt, and
the bench gave 212 ps at ss, still too slow. The strobe receiver, the strobe NOR and the we_b
inverter were then doubled in width, which a scratch run of the cell at ss put at 50 ps faster.

+---------+------------------------------+
| Corner  | switch_skew_ps after the fix |
+=========+==============================+
| tt      | 137.7                        |
+---------+------------------------------+
| ss      | 161.9                        |
+---------+------------------------------+
| ff      | 111.6                        |
+---------+------------------------------+

(bench unit, schematic, no mismatch.) The strobe input is now about 4 fF a cell, or about 0.13 pF
for the 32 cells on the line.
