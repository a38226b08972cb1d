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
nbias does nothing at 1 MHz, and an RC filter can't help there either,
because its resistor's own 4kTR is white below its pole. A pole at 500 kHz
from 4 pF needs 80 kohm, whose 36 nV/rtHz is worse than the diode.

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
bias cell is not changed yet, so the row stays open. This is the first
recorded attempt.
