Drift array against the ring's simulated temperature coefficient
================================================================

The loop bench measures the dco at fine 24, drift at mid, on the band that puts 1.0 GHz near
fine 24, at the corner's temperature and at both ends of the range. At tt (loop bench,
schematic, merged dco deck, band 80) it counted 1.04786 GHz at -40 C, 0.99905 GHz at 27 C and
0.93513 GHz at 125 C. That is -690 ppm/K on average, about -710 ppm/K in the cold half and
-675 ppm/K in the hot half. The plan budgeted about -350 ppm/K, the part that ngspice adds by
dropping the TC of the xhigh_po body (see the note on xhigh_po). By the kit's coefficients the
same ring would read about -240 ppm/K, taking the xhigh_po body as 42 of the 232 ohm of a
stage load and the frequency as 1/R of the load.

What failed
-----------

With the bench's other tt figures (fine gain 315 and 300 ppm a unit below and above fine 24,
one drift cell 15.68 units, Kp word 13618) the model's drift runs need 14 to 16 cells for a
100 K change at 10 K/ms, so the drift array has 0 to 6% spare against the specification's 10%.
The runs also lose lock: with every cell at its measured step (no mismatch added) 8 losses
over six runs, and with the hand-off row's bound of one unit added in both signs 179 losses
over twelve runs. These runs took the oscillator's noise as -95 dBc/Hz at 1 MHz with a
100 kHz flicker corner, an assumed level, because the ISF and .noise runs were not available
to the bench yet, so they are a design check and not the rows' figures.

Cause
-----

The ring itself drifts about twice as fast as the plan allowed, so the drift array is nearly
used up by temperature alone. The ramp is also hard on the loop. Tracking gear moves the
integral by Ki = Kp/256 a cycle, which at this gain follows at most 0.25 ppm a cycle, and a
ramp of 690 ppm/K at 10 K/ms asks for 0.14 ppm a cycle. The decisions then lean 78 to 22 on
average, and with the oscillator's noise on top a run of equal decisions reaches the
tracking-gear limit of 512. With every cell exactly 16 units and no noise the run from -40 C
stays below 18 decisions, and at 5 K/ms with noise its longest run is 355.

A later run of the bench on the cells as they stood an hour on (tt, band 79, fine gain 385
and 370 ppm a unit, one drift cell 15.73 units, -677 ppm/K simulated and about -230 ppm/K by
the kit's coefficients) used at most 13 cells, so 18.75% of the array stayed spare, because
the fine gain had risen. Its runs took the oscillator's noise from the ISF and .noise runs,
and they lost lock 1709 times with the one-unit residual and 844 times with the measured
cells alone. Most of those losses come from the noise itself (see the note on the bias
mirror's flicker), since the same loop dropped lock 66 times in a million cycles with no
drift at all.

Fix
---

Open, and it belongs to the oscillator. The ring's own TC (pair, tail and bias, beyond the
xhigh_po artefact) must come down to keep 10% of the drift array spare against the simulated
curve at the floor gain. That also halves the ramp's demand on tracking gear. The hand-off
residual is a separate limit, recorded in the note on the hand-off boost.
