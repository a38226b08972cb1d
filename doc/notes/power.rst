Power bench
===========

The power row is measured on the whole analog top (``txpll_analog``) as
transistors, open loop, with the ring set to 1.1 GHz and the divider at
N = 22 (ndiv = 6). The bench finds the codes for 1.1 GHz itself, because
the band that reaches it moves whenever the oscillator is revised.

Finding the codes
-----------------

The first run holds the dco with its bias, the converter and the wiring
of the top level, with the drift latches at mid code (cells 0 to 15 set
by ``.ic``) and fine at 24. In one ngspice session it bisects over band
in eight trials and keeps the highest band that still runs above
1.1 GHz. Each trial restarts the ring from a kick and times the period
between the third and fourth rising edges of the converter output, by
which point the period has settled to about 0.1%. A trial lasts 4.5
periods of the slowest band that has failed so far (5.2 ns before any
has), to save time points.

At the kept band we time fine 48 as well and interpolate linearly in
period, since every unit adds the same capacitance. The rounded code goes
to the second run. Band steps are at most half the fine range, so the
answer lies between fine 24 and 48 when the band curve is as planned. A
code outside 0 to 48 stops the bench with an error.

Measuring power
---------------

The second run is the analog top with every control line tied through
1 kohm to a static level, the reference at 50 MHz from a pulse source
with 100 ps edges behind 50 ohm, and CLKOUT into 200 fF. The ring is
kicked at the start and is running within 3 ns. The power is the mean of
the supply source's power over one whole reference cycle, from the first
buffered reference edge after 3 ns, and the frequency is counted on
CLKOUT in the same window. The bench fails when that frequency is more
than 0.5% from 1.1 GHz, or when the divided clock does not switch in the
window. One window holds one divided period at most, so the ratio itself
is left to the div bench.

Both runs use trapezoidal integration at 50 steps a 1.1 GHz cycle, so
the integration error in frequency is the same in the search and in the
top run.

Presetting the latches
----------------------

ngspice ignores an ``.ic`` on a node that does not exist and only writes a
warning to the log. The latch nodes of ``drift_cell`` were renamed twice
while this bench was written. In one run 320 initial conditions were
dropped this way, and the run reached its end with the complements free to
settle wherever the operating point put them. The bench now checks that
``drift_cell`` still has its ``state`` and ``store`` nodes before it
starts, and fails any run whose log holds such a warning.
