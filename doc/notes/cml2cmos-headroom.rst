Converter pair in triode at the ring's common mode
==================================================

The first cut of the converter had an NMOS lvt pair (4/0.15 um), a 200 uA tail
and a mirror load of standard-Vt PMOS at 2/0.15 um. The ring's output sits near
VDD - 0.25 V, so the pair's sources settle near 0.8 V and its drains must stay
above about 1.1 V for the pair to stay saturated. The standard-Vt PMOS diode
needs about 1.2 V of source-gate voltage at 100 uA and 2 um, so the drains sat
at 0.61 V. The pair was deep in triode and the converter gave no output.

The run that showed it was a transient of the converter, divider and output
buffer at tt, 1.6 GHz, on the schematic, whose initial operating point put
both drains at 0.61 V and the converter output stuck high.

Fix: the mirror load is pfet_01v8_lvt at 8/0.35 um, the pair is 6/0.15 um and
the tail runs at 150 uA. The drains now sit at 1.14 V at tt.
