Converter too slow on the real bias at the slow corner
======================================================

Until now the div bench fed the converter tails from a stand-in mirror of its
own, set near the 150 uA a tail that the converter was designed for. On the
real bias cell the tails (3/0.5 um against the 5/0.5 um diode) carried only
3/5 of the bias current. An operating point gave these tail currents:

======  ==========  ============
Corner  Bias (uA)   Tail (uA)
======  ==========  ============
tt      96          53
ss      75          43
ff      122         67
======  ==========  ============

At ff the bench still counted every ratio right at 2.05 GHz, with a converter
duty of 46.5% at 1.16 GHz. At ss the converter output stayed high at 1.2 GHz
(the fastest band plus 5%), so no divided edge came at all, and at 1.16 GHz its
duty fell to 41.6%, outside the 45 to 55% target. The runs that showed it were
the div bench at ff and ss on the schematic, with the real bias cell.

Fix: both converter tails are now 7.5/0.5 um, 1.5 bias diodes, which puts them
at about 144 uA at tt, 113 uA at ss and 183 uA at ff, back at the design point.
Short runs at N = 22 on the schematic then gave these converter duties:

======  ===========  =====
Corner  Input (GHz)  Duty
======  ===========  =====
tt      1.16         49.3%
ff      1.16         48.7%
ss      1.20         50.8%
ss      1.40         51.0%
======  ===========  =====

The divider counted 22 in each of them. The div bench at tt now gives 0.85 mW
for the converter at 1.1 GHz, and with the 0.17 mW of the bias cell that still
fits the 1.5 mW budget for the bias and converter.
Note that the osc, lock and power benches use the same converter, so their
figures move with this change.
