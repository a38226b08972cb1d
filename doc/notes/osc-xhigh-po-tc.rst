xhigh_po loses its temperature coefficient in ngspice
=====================================================

The ring loads and the bias reference mix xhigh_po and high_po at about one
part to five in resistance. By the kit's own coefficients this cancels the
first-order TC of the load: the xhigh_po body is given tc1 of about
-2.5e-3 /K and the high_po body +0.51e-3 /K.

In ngspice the xhigh_po body keeps no TC at all. Its resistance is an
expression of the voltage across it (the kit's voltage coefficient), so
ngspice builds it as a behavioural resistor, and a behavioural resistor
ignores the tc1 and tc2 of its model card. Only the two heads keep their TC.
A one-resistor deck shows it: a plain ``r`` with a model of tc1 = -2e-3 reads
80 ohm at 125 C, and the same resistor written as an expression of ``v()``
reads 100 ohm. In a resistor check at tt, a high_po of 5.73 by 3.3 um rose
4.8% from 27 C to 125 C and four xhigh_po strips of 5.73 by 0.5 um in parallel
fell 4.4% (their heads alone), so a one-to-five load rises by about 3% in
simulation where the kit's coefficients say it should hardly move.

We keep the mix that the coefficients call for, because that is what the
silicon is expected to do, and do not tune it to the simulator. The
consequence is that every schematic figure at ss (125 C) reads the ring about
3% slower than the kit's coefficients imply, and every figure at ff (-40 C)
about 2% faster. Both errors eat into the band reach at the ends where it is
tightest, so the reach figures are pessimistic rather than optimistic. A TC
figure of the ring from ngspice will show about -350 ppm/K from this alone
and must not be used to set the drift budget without this correction.

Fix
---

Every bench now runs on a run-time copy of the kit's card whose body expression carries the
card's own tc1 and tc2 (see the note on the xhigh_po body TC through a run-time copy of its
card). The errors above apply to runs made before the copy, and the loop bench prints the TC on
signoff's own header beside the one on the copy.
