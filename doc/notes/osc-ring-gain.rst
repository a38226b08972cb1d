Ring start-up margin at ss
==========================

The first cut of the ring used an input pair of 64 um at 0.3 um (twice the
minimum length) with 1.55 mA a tail and a 390 ohm load. In a three-stage
prototype with a plain capacitor on every node, it ran at tt, but at ss and
125 C with 0.6 pF a node the swing decayed to 50 mV within 30 ns. The pair
sits with its source near 0.75 V, so body effect lifts its threshold to about
0.67 V and its gm/Id is only about 12, so the loop gain at the balance point
was too close to 2 once ss and 125 C took their share.

The long pair also put about 0.27 pF of its own on every node, more than half
of the node budget that the fine-unit gain needs. We moved the pair to the
minimum length (28 um at 0.15 um), raised the load to about 555 ohm and cut
the tail to 1.0 mA, which keeps the swing near 0.56 V. This gives more loop
gain for less node capacitance. The price is flicker noise from a smaller
gate area and a DCO core of about 5.5 mW instead of the 9 mW that the noise
budget was sized for, so the phase noise must be checked against the
-95 dBc/Hz assumption once ISF and .noise runs exist.

The second pass kept the pair at minimum length but scaled the stage for the heavier
tuning arrays (see the note on band reach at ff and ss): 64 um of pair, 2.6 mA a tail and
about 230 ohm of load. gm and current grow together at the same current density, so by hand
estimate the product of gm and load stays near the first cut's. The loop gain was not
measured again, but the ring starts at tt, ss and ff in the osc bench. The
core and its bias now take 13.4 mW at tt (bench osc, tt, schematic), above the 9 mW that
the power budget gave them.
