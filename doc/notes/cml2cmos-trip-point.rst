Converter inverter tripping below the mirror swing
==================================================

With the mirror load fixed, the mirror output swung from 0.64 to 1.8 V at
1.16 GHz, centred near 1.2 V. The first inverter (standard PMOS 2 um, lvt NMOS
1 um) trips near 0.8 V, so the swing spent too little time below the trip and
the inverter output never reached the top rail. The converter output toggled
between 1.44 and 1.82 V only.

The run that showed it was the same converter transient at tt, 1.16 GHz, on
the schematic, with a single-ended input amplitude of 0.2 V.

Fix: the first inverter uses a pfet_01v8_lvt at 3/0.35 um and a weak
standard-Vt NMOS at 0.42/0.15 um. A DC sweep put its trip at 1.09 V, and it
tracks the load diode over process because both are the same lvt PMOS.
