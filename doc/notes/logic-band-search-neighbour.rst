Band search stops one band too slow
===================================

In the cocotb logic bench (``signoff sim signoff/txpll.toml logic --corner tt``,
the bench's own plant, not transistors) the sequencer twice chose a band one step
slower than the nearest. In case ``ratio_change_tt_n20_n21`` it ended on band 90,
2687 ppm slow at fine 24, where band 89 is 856 ppm fast. In case
``reset_lock_tt_n20_flicker`` it ended on band 105, 3367 ppm slow, where band 104
is 267 ppm fast. Both loops still calibrated and locked, but at fine code 15 and 12
instead of near 24, so half of the fine range went on the band error and the
integral sat at the drift tracker's lower hand-off level. The other four automatic
runs of the bench chose the nearest band.

Cause
-----

The binary search keeps a trial bit while the count over M = 256 reference cycles
is at least 256. One count at M = 256 is 3906 ppm, more than one band step
(about 3400 ppm here), and the count carries one edge of error either way that
depends on the divided clock's phase when the window opens. A band that is 3367 ppm
slow expects 255.14 counts, so it reads 256 in about one window in seven and is
kept. The final step then compares that band with the next slower one at
M = 1024 and keeps the nearer, but it never tries the faster neighbour, which was
the right band.

Fix
---

The sequencer has not been changed yet. Its final step should
compare the band the search ends on with both neighbours (three counts at M = 1024,
about 3100 more cycles), or start its pair one band faster. Both cases stay in the
bench as listed misses (logic.failures counts them) until the sequencer changes.
