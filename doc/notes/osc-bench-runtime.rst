Oscillator bench run time
=========================

The osc bench measures the frequency at fine 0 and fine 48 for all 256
bands, with the whole dco (ring, three band arrays, 48 fine units, 32 drift
cells and the quarter decoder), the bias and the converter. That netlist
expands to about 3000 kit transistors and 16700 circuit equations. With the
KLU solver a time point takes about 70 ms on an idle core (three Newton
iterations, device evaluation about 70% of it), against about 0.35 ms for
the three stages alone.

Restarting a transient for every code would add a circuit reload of about
15 s (``reset`` reparses the deck and the models in ngspice 45) and a start-up
of several nanoseconds each time. The bench therefore runs eight decks of 32
bands, two at a time, and steps the band and fine lines from PWL sources
behind 1 kohm inside one transient. Each code change kicks the ring, which
needs about two cycles to settle (seen on the tt pilot, where the first
cycle after a fine step read up to 15% off), so every segment is two
periods of settling and three of measurement.

That is about 2600 cycles a corner, or about 130000 time points at 50 a
cycle. The tt pilot (bands 0 and 255, about 2000 time points) took 3.4
minutes on a shared machine, about 85 ms a point, so the full sweep is
estimated at about two hours a corner on two workers, against the 10 minutes
in the plan. The full sweep has not
been run yet at any corner. Fewer points are not an option at 50 steps a cycle,
and fewer bands would not measure the rows as written. The run time is a
property of the array's transistor count, most of it in the fine units
(26 transistors each) and the drift cells (45 each).
