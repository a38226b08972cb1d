Ring counts depend on the deck they are made in
===============================================

The first cut of the reworked lock bench searched the band and counted the ring at fine 12,
24 and 36 in a deck of the analog top alone (control lines from sources, reference held low),
and took the preset from counts in the loop deck (the same top with the co-simulated logic
and a running reference). Both ran with a 20 ps maximum step, 50 steps a ring cycle at
1 GHz, and both had the dco merged.

At tt, band 80, fine 24, the two decks disagreed by 518 ppm: 0.9985322 GHz in the ring deck
against 0.9990489 GHz in the loop deck (20 cycles each, schematic, runs in the bench's own
scratch folder). Merging was not the cause. The loop deck takes about 76 time points a
nanosecond all through the run, where the ring deck takes 52, so its trapezoidal
integration error is smaller and its ring runs faster. The cost note already gives 805 ppm
between 50 and 200 steps a cycle, and this is the same effect.

Fix
---

Every count that feeds the preset or a merge check is now made in the loop deck. The band
search runs in the loop deck with the band lines from sources (altered at each pause, see the
note on the band search) and the fine lines held at 24, and the whole deck's check count is
the same loop deck without merging. With that, the band search deck counted 0.9990709 GHz
at fine 24 and band 80, 22 ppm from the loop deck with its other grouping (lock bench, tt,
schematic, signoff sim).

The steps a cycle that a deck asks for is therefore not enough to compare two counts. A
merge check compares decks that differ in their grouping only.
