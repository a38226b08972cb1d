Drift cell against sixteen fine units in frequency
==================================================

The 15.06 units came from three-cycle windows. The hand-off is now measured in frequency on the dco with 20-cycle windows, see the note on the hand-off in frequency.

In capacitance a drift cell equals sixteen fine units. The capacitance form of the hand-off
bench (``make handoff``, bench handoff_c, tt, 20 mismatch samples, schematic) gives a residual
between -0.020 and +0.021 units with a sigma of 0.012 units.

In frequency it does not. The lock bench's open-loop sweep of the transistor ring at tt
(band 82, drift at mid, 50 steps a cycle, schematic, cells as they stood before the second
oscillator pass) gave a fine gain of 358 ppm a unit below code 24 and 236 ppm above it, and a
drift cell step of 15.06 fine units of the mean gain. The nominal hand-off residual is then
close to one unit, the limit of the handoff_residual row, before any mismatch.

Cause
-----

Not settled yet. The fine units below code 24 hold their disengaged devices in inversion and
those above hold them depleted, so the two halves of the array load the ring differently, and
a unit's share of the frequency depends on where it sits in the code. A capacitance bench on a
driven node does not see that, because it holds the node's swing and common mode fixed.

Fix
---

The frequency form of the hand-off bench switches one drift cell against the sixteen fine
units that the tracker trades (codes 36 down to 20, and 12 up to 28) at the end of every
quarter, with 23-period windows on a settled bias (note on the hand-off in frequency). At tt
without mismatch the worst trade is -0.072 units, so the step that the ring sweep showed at
code 24 does not survive long windows. The bench now runs in CI: the frequency form at every
corner and the capacitance form alone in each of the 20 mismatch samples.
