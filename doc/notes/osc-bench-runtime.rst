Oscillator bench run time
=========================

The bench described here was replaced by the merged form, see the notes on merged dco decks and on simulation cost.

The osc bench simulates the whole dco (ring, three band arrays, 48 fine units, 32 drift
cells and the quarter decoder) with its bias and the converter that loads it in the loop.
That netlist expands to about 3000 kit transistors and 16700 circuit equations. With the
KLU solver a time point costs 80 to 100 ms on the shared machine, and trapezoidal
integration at 50 steps a cycle puts 50 points in every period.

Restarting a transient for every code would add a circuit reload of about 15 s and a
ring start-up each time. The bench therefore steps the band and fine lines from PWL
sources behind 1 kohm inside one transient per deck, and runs two decks at a time.

Which bands CI measures
-----------------------

A full sweep of 256 bands at fine 0 and fine 48 is about 2600 cycles, or two hours a
corner on two workers. That does not fit CI, so the CI form measures 32 bands, chosen
where each figure has its extreme:

- Reach. The fastest code is band 0 at fine 0 and the slowest is band 255 at fine 48,
  because both arrays only add capacitance as their codes rise.
- Fine gain. Inside a band[7:6] quarter the fine unit's switched capacitance is fixed
  while the node capacitance grows with the band, so the gain is highest at the first
  band of a quarter and lowest at its last. We measure bands 0, 63, 64, 127, 128, 191,
  192 and 255.
- Overlap. The band step is largest at a carry, where the most cells change at once and
  their errors add. We measure both sides of the quarter boundaries (63/64, 127/128,
  191/192), the band[5] carries (31/32 in every quarter) and the band[4] carries (15/16
  and 47/48 in every quarter).

The full sweep stays in the same script as ``--all`` and runs outside CI.

Settling
--------

A code change kicks the ring. On a design run at ss and ff (bands 0 and 255), the period
after a fine step was 0.3% off in the first cycle and within 0.05% by the second. After
the 0 to 255 band step it took five cycles to come within 0.05%. The error shrinks with
the size of the step, so each segment settles for three periods after a band change and
two after a fine step, then measures over three periods. Every gain is a ratio of two
frequencies of the same band, and 0.1% of frequency error moves it by about 20 ppm,
which is why we do not cut these windows further.

Cost
----

The bench runs the 32 bands as four decks of eight neighbouring bands, two decks at a time,
so that each deck's time step (a fiftieth of its fastest period) also suits its slowest band.
A deck holds 88 periods and about 5300 time points. The bench took 18.3, 17.1 and 20.0 minutes
at tt, ss and ff on two workers (bench osc, schematic), about 100 ms a point on a machine shared
with other benches. That is more than the 15 minutes we aimed at. A measurement window of two periods
instead of three would save about a fifth, but its effect on the gain figures has not been
checked.

The full sweep (``--all``) is 32 decks and about 170000 points, so it takes about two and a
half hours a corner on two workers. It has not been run on the present cells.
