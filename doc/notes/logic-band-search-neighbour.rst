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

The final step now counts the band the search ends on, then its faster and its slower
neighbour, each over M = 1024, and keeps the nearest to 1024 (a tie keeps the band
counted first). At band 0 or 255 only the one neighbour that exists is counted, so the
band code never wraps. The band window and cal_fail act on the kept band's count as
before. The step costs one more count of about 1040 cycles, so the loop closes about
21 µs later than it did.

With the fixed sequencer, ``signoff sim signoff/txpll.toml logic --corner tt`` gave
failures = 0, with no misses in any of the ten cases. ``reset_lock_tt_n20_flicker``
now locks at fine codes 22 to 24 and ``ratio_change_tt_n20_n21`` at 26 to 28. The
final step took 3129 cycles in the automatic runs and 2086 in ``cal_fail_reach_n22``,
which ends at band 0.

``tb_logic`` can now widen the band step (``+band_step``) and run the ring fast during
the binary search only (``+search_ppm``). With bands 6000 ppm apart and the ring 7000 ppm
fast during the search, the search ends on band 51, 5878 ppm slow, and the final step
must pick band 50, 105 ppm fast. The sequencer before the fix kept band 51 there
(``test_final_step_takes_the_faster_neighbour`` in ``tests/test_rtl.py``). Two more
cases lock at bands 255 and 0 and check that only the existing neighbour is counted.
