Converter duty outside 50 +- 5% at the fast corner
===================================================

The single-path converter (one mirror amplifier, then inverters) gave these
duty cycles at 1.16 GHz with a 0.2 V single-ended input amplitude, on the
schematic:

=======  ======
Corner   Duty
=======  ======
tt       52.4%
ss       47.5%
ff       55.4%
=======  ======

The mirror output rises through the PMOS mirror and falls through the pair,
and its midpoint moves against the inverter trip with process and supply, so
the duty error changes sign across corners. At ff it left the 45 to 55% window.

Fix: two mirror amplifiers of opposite sense drive two first inverters, which
are tied by a weak cross-coupled inverter pair. Each edge of the used path is
then roughly the mean of a rising edge of one path and a falling edge of the
other, which cancels most of the error. The same runs then gave 49.4% (tt),
51.3% (ss) and 48.5% (ff), and 51.2% (ss) and 48.4% (ff) with a 0.1 V
amplitude. The cost
is a second 150 uA tail and twice the input capacitance, about 10 fF an input.

These runs fed the tails from a stand-in mirror at about 150 uA. The figures on
the real bias cell are in the note "Converter too slow on the real bias at the
slow corner".
