Loop bench scan without the array's ends
========================================

The loop bench picks the band of each channel ratio (N = 16, 20 and 22) from a coarse scan of
the merged dco at fine 24, one 8 ns segment a band, and interpolates on log frequency.

What failed
-----------

The first run at ss (``signoff sim signoff/txpll.toml loop --corner ss``, schematic, 3.8 CPU-minutes) stopped after the scan with "1.1 GHz is
outside the scan's 0.5089 to 1.032 GHz". The scan ran bands 16 to 240 only.

Cause
-----

At ss the ring reaches 1.1 GHz only in the first bands of the array, and at ff 0.8 GHz lies
near its last (the osc bench's collapsed ring reaches 1.130 GHz at ss and 0.781 GHz at ff).
The scan left out both ends, so the bench could not place N = 22 at ss.

Fix
---

The scan now includes bands 0 and 255, ten segments in all. Where a channel lies beyond the
array's reach at a corner the bench still stops, because that band can't be measured.
