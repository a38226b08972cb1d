Bias filter settling in short transient runs
============================================

The bias cell feeds the tails through a low-pass of about 189 kohm and 30 pF (see the note on
the bias mirror's flicker). It carries no DC current, so the operating point of nbias is the
diode's own, but a transient bench that starts the ring from its operating point sees the
filter move.

What failed
-----------

The open-loop check of the new cell against the old one put both cells in the loop bench's
ring deck (merged dco, band 79, fine 24, drift at mid, tt, 50 steps a cycle, one 40-cycle
window after 6 cycles of settling). The first run gave:

==========================  ================  ================  ==================
Bias cell                   Frequency (GHz)   nbias in window   Supply current
==========================  ================  ================  ==================
Old, diode on nbias         1.0011321         0.893518 V        7.4666 mA
New, filtered               1.0006784         0.893086 V        7.4460 mA
==========================  ================  ================  ==================

The new cell read 453 ppm low. Both operating points gave nbias = 0.893551 V, the same
supply current (95.68 uA into the bias cell) and 0.3 pV across the filter resistor.

Cause
-----

As the ring starts, the tails' drains change their mean level and pull about 14 fC through
the tails' gate capacitance onto nbias. The old cell's diode returns that within
nanoseconds. The filter returns it with its own time constant of 5.6 us, so nbias sits
0.47 mV low for the whole deck, and the collapsed ring moves by about 1 GHz/V on nbias.
The dip is complete within 1 ns of the start and then holds to within a few microvolts
over 50 ns.

Fix
---

The circuit is right and the check was wrong. With nbias held at the diode's level by an
ideal switch until 3 ns and then released, the same deck gave 1.0011359 GHz against the old
cell's 1.0011321 GHz (+3.9 ppm), nbias 0.893546 V in the window and 7.4680 mA of supply
current (+0.02%). Run: a one-off check deck on the loop bench's ring template (not kept), tt, schematic,
4.1 CPU-minutes for both decks.

Every other bench that counts the ring from its operating point reads about 450 ppm low at
tt for the first microseconds, while the dip decays by about 18% a microsecond. Gains and
steps taken as ratios within one deck are not affected. A bench that needs the settled
frequency can hold nbias at the diode's level (``v(xbias.diode)``) through the ring's start
in the same way. The loop bench does not. Its model takes gains and steps as ratios within a
deck, its merge check runs both dcos in one deck, and its absolute figures (f24_ghz and the
three temperature points) read about 450 ppm low, which moves neither the band choice nor a
TC of several hundred ppm/K.

The same filter changes what the loop bench's supply step measures. A 30 mV step held for a
few nanoseconds moved the ring by 182 MHz/V on the old cell and by 46 MHz/V on the new one,
because nbias no longer follows vdd within the window. The reference spur sits at 50 MHz,
far above the filter's pole, so the new figure is the one the spur estimate needs.

Power-up
--------

From power-up nbias rises with the same 5.6 us time constant, and the ring moves about
1000 ppm a millivolt of nbias. If reset is released with the supply, the band search's
binary steps run while nbias is still settling: about 4 mV (0.4%) low at 30 us, 0.6 mV at
41 us, and under 20 uV from 60 us on. The last binary steps (two bands, about 0.36%) can
therefore land a band or two off, which the comparison of neighbours at M = 1024 (41 to
82 us) partly corrects and the fine search absorbs. The gain calibration starts well after
that. No model run covers a start with the bias settling yet.
