Detector latch parked near mid-rail
===================================

The first StrongARM latch of the detector had no path to ground other than
the input pair. When div crossed its complement during the decision, the
input device of the winning side turned off before regeneration had finished.
Both latch outputs then stayed between the rails for the rest of the
reference high phase (1.42 and 0.69 V at tt, 2.9 ns after the clock edge),
with no gain left to resolve them. In the loop this happens on every cycle,
because div lands on the reference edge once locked.

It showed in a bisection deck at tt on the schematic, with div from a kit
inverter, at skews between 62 and 71 ps, before the pd bench existed.

Fix: two equal lvt NMOS bypass devices (1/0.15 um) connect the inner nodes
to the tail. Their gate is the sampling clock delayed by two inverters, so
they turn on after the sampling window and let the cross-coupled pair
regenerate whatever the input does. Being equal, they add common-mode current
only. The pd bench now checks that the latch outputs sit within 10% of
opposite rails at the end of every trial.
