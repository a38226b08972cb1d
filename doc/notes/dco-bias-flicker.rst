Bias mirror flicker sets the dco's phase noise
==============================================

The plan budgets the dco at -95 dBc/Hz at 1 MHz (-92 as the pessimistic
case). The first ISF and .noise run (``txpll.noise.dco_phase_noise`` on the
schematic, with the osc bench's tt header and leaf netlist) at band 80, fine
24, drift 16 gave -91.6 dBc/Hz, which misses both. The whole dco ran at
0.99912 GHz there, and the collapsed ring was within 0.1% of it and 0.12% of
its swing.

===========  ==================  =============  ===============
Source       L(1 MHz) (dBc/Hz)   White part     Flicker part
===========  ==================  =============  ===============
Ring pair    -99.9               -99.9          -132.9
Loads        -106.1              -106.1         none
Tails        -104.0              -105.2         -110.2
Bias mirror  -92.8               -105.9         -93.0
Total        -91.6               -97.4          -92.9
===========  ==================  =============  ===============

The rebuilt tuning units change this by under 0.2 dB (the whole dco at
0.99752 GHz, total -91.6 dBc/Hz, bias mirror -92.8 dBc/Hz).

The cause is the flicker noise of the bias diode. One unit (5 by 0.5 um at
100 uA) sets the gate of 78 tail units and the converter, so its gate noise
moves all three tails together and the ring's frequency follows. Pushing the
collapsed ring by 2 mV on nbias gives 1.003 GHz/V, and nbias carries
28.1 nV/rtHz at 1 MHz, almost all from the diode's flicker. The 0.8 pF MIM on
nbias does nothing at 1 MHz. An RC filter with its pole near the offsets that
matter can't help either, because its resistor's own 4kTR is white below its
pole. A pole at 500 kHz from 4 pF needs 80 kohm, whose 36 nV/rtHz is worse
than the diode. A pole far below the loop bandwidth is another matter (see
the second attempt).

With the other sources at -97.8 dBc/Hz together, the bias mirror must come
down to -98.3 dBc/Hz (5.5 dB) for the total to reach -95. Two changes of the
bias cell were tried in scratch copies and judged by pushing (K^2 S / 2f^2,
which reads 1.2 dB below the ISF figure for the present cell):

=================================================  ==============  ===============  ===================
Change                                             nbias at 1 MHz  Bias, pushing    Cost
=================================================  ==============  ===============  ===================
Present cell, one unit at 100 uA                   28.1 nV/rtHz    -94.0 dBc/Hz     none
Four units at 400 uA (resistors four in parallel)  14.1 nV/rtHz    -100.0 dBc/Hz    0.54 mW
One diode of 20 by 2 um at 100 uA                  10.4 nV/rtHz    -102.7 dBc/Hz    nbias falls 61 mV
=================================================  ==============  ===============  ===================

Four units take the total to about -95.2 dBc/Hz by the ISF figures, only
just inside the budget. The long diode gains more and costs no power, but its
threshold differs from the 0.5 um tails, so nbias falls from 0.894 V to
0.833 V and the mirror ratio must be re-centred before it can be judged. The
bias cell was not changed in this first attempt.

Second attempt: a low-pass far below the loop bandwidth
-------------------------------------------------------

The diode now drives nbias through 189 kohm of xhigh_po (0.69 by 60 um) into
about 30 pF of inverted thin-oxide gate (40 nfet_01v8 of 10 by 10 um), a pole
near 28 kHz. Only gates hang on nbias, so the resistor carries no DC current
and the operating point is unchanged: nbias 0.893551 V under a load of 81
tail units on both cells, 95.68 uA into the bias cell on both, 0.3 pV across
the resistor. On the merged dco at band 79, fine 24, tt, the ring ran at
1.0011359 GHz against 1.0011321 GHz on the old cell (+3.9 ppm) once nbias was
held at the diode's level through the ring's start (see the note on the bias
filter's settling, which also explains a first reading of -453 ppm).

Above the pole the resistor's noise falls with the diode's. Below it both
pass, and the loop, at about 3 MHz, removes them. The .noise of the two
cells under the same load (tt, operating point, body noise of the xhigh_po
not included) gave on nbias:

=========  ==============  ==============
Offset     Old cell        New cell
=========  ==============  ==============
10 kHz     190 nV/rtHz     177 nV/rtHz
100 kHz    72.5 nV/rtHz    18.3 nV/rtHz
1 MHz      28.1 nV/rtHz    0.73 nV/rtHz
=========  ==============  ==============

The resistor's body noise (56 nV/rtHz, put back by the noise bench's
injector) adds about 1.6 nV/rtHz at 1 MHz. The loop bench at tt
(``signoff sim signoff/txpll.toml loop --corner tt``,
schematic, model estimate, band 79) then gave:

===========  ==================  =============  ===============
Source       L(1 MHz) (dBc/Hz)   White part     Flicker part
===========  ==================  =============  ===============
Ring pair    -99.7               -99.7          -132.8
Loads        -105.9              -105.9         none
Tails        -104.0              -105.3         -109.9
Bias mirror  -117.3              -118.2         -124.4
Total        -97.6               -97.9          -109.7
===========  ==================  =============  ===============

The dco meets the plan's -95 dBc/Hz at tt and at ff (-99.6), and sits on it at
ss (-94.9, where the pairs read -96.6 and the bias mirror -118.5). The bias
source is no longer a power law, so the loop model fits every source as
``(a/f^2 + b/f^3) / (1 + (f/p)^2)`` over the offsets. The bias fitted a pole
of 42 kHz within 0.7 dB at tt, and every other source fitted no pole.

What remains of the bias is its flicker below the pole, which the loop sees
as slow frequency wander. It does not move the jitter (1.6 ps of 4.5), but
it is what now breaks the drift_hold row (see the note on drift hold and the
bias flicker). A larger diode would lower it at every offset, and costs
either power (more units) or a re-centred mirror (a longer one).


The diode is now three units at 300 uA with its reference resistors three in parallel, which
keeps nbias, takes 4.8 dB off its noise and costs 0.36 mW (note on the Kp adaptation, third
attempt).
