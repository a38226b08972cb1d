Local fine gain below 250 ppm with the drift array off mid code
===============================================================

The fine gain rows now take the lowest and highest local gain, the frequency step of one
unit at fine 0, 12, 24, 36 and 47, each counted over 20 ring cycles after three cycles of
settling. The osc bench counts them at the quarter ends where the curve's mean gain is
lowest and highest, at drift mid code and at the drift state that moves the gain further.

The first run of this form (``signoff sim signoff/txpll.toml osc --corner tt``, schematic,
merged decks checked against the whole dco within 1.7 ppm, on the cells committed before
the rebuild of the tuning cells) missed fine_gain_low:

==========  ========  ======  ======  ======  ======  ======
Band        Drift     0 to 1  12      24      36      47
==========  ========  ======  ======  ======  ======  ======
0           mid       346.0   351.3   350.4   349.6   366.5
0           −9        366.9   369.0   365.6   363.3   382.8
127         mid       262.5   255.5   260.0   255.5   262.6
127         +9        245.3   246.9   245.2   247.5   253.4
191         mid       250.2   253.1   249.9   249.7   252.7
191         +9        225.6   246.6   238.3   241.7   247.8
==========  ========  ======  ======  ======  ======  ======

All figures are in ppm a unit. The mean over the array was 255.1 ppm at band 191 and 262.2
at band 127, so the old row would have passed, while the local gain at drift mid already
touches 249.7 ppm and nine cells up takes it to 238 to 248 ppm. That is the 3% to 6% drop
the review expected from the drift cells' capacitance, on a quarter end that had only 2%
of margin.

The cause is the unit scaling of quarter 2, which ends with the least margin. The fix
belongs to the tuning cells (a larger group for the quarter, or a smaller node capacitance
at its end), which were being rebuilt while this run was made, so these figures are the
baseline for the new cells.

The step from fine 0 to 1 at band 191 and +9 (225.6 ppm) stands 9% below the step from 12
to 13 on an identical unit of the same stage. Its two windows are flat to 0.02 ps over 20
cycles, so it is not settling. A change of 0.3 ps in a 1.45 ns period is 1% of the time
step at 50 steps a cycle, and a rerun of that deck at 100 steps would show whether the
step grid shifts the count. Until then the lowest figure is taken as it stands.
