Power bench
===========

The band search of this bench now runs on a merged dco, see the note on simulation cost.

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

Result at tt
------------

The bench was run once at tt on the schematic (``signoff sim`` of bench
power, corner tt). The band trials went 128, 64, 32, 48, 56, 52, 54, 55,
and band 55 ran at 1.10072 GHz at fine 24 and 1.09478 GHz at fine 48, which
puts 1.1 GHz at fine 26.9.

================================================  ==========
Figure                                            Value
================================================  ==========
Supply power of the analog top (``total_mw``)     7.57 mW
CLKOUT frequency in the window (``f_ghz``)        1.1008 GHz
Band and fine code                                55 and 27
Dco, bias and converter alone (``ring_mw``)       6.01 mW
Bench run time                                    6.5 min
================================================  ==========

The specification's limit is 22 mW and the plan's analog budget is
15 mW. ``ring_mw`` comes from the search run at fine 48 over one ring
period, so it is a breakdown and not a second measurement of the row. The
run time depends on the load of the machine. The search took 3.7 minutes
and the top run (1344 time points) 2.9 minutes here. An earlier run on a
busier machine, before the 15 fF wire load on nbias was added to the
search, took 7.8 minutes and gave the same power to four digits. Power in
4 ns slices of the window varied from 7.46 to 7.70 mW with no trend, so
one reference cycle after the 3 ns start is enough.

Presetting the latches
----------------------

ngspice ignores an ``.ic`` on a node that does not exist and only writes a
warning to the log. The latch nodes of ``drift_cell`` have changed names
during design, and in one search run 320 initial conditions were dropped
this way while the run went on to its end. The bench checks that
``drift_cell`` still has its ``state`` and ``store`` nodes before it
starts, and fails any run whose log holds such a warning.
