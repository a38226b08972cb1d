DCO phase noise from the ISF and .noise
=======================================

``txpll.noise.dco_phase_noise`` gives the dco's L(f) by source at one corner
and one code (band, fine, drift). ngspice has no periodic noise analysis and
its devices are silent in transient, so the figures are estimates built from
simulated sensitivities and device noise, and the loop model says so.

How it works
------------

A transient of the whole dco at 200 steps a cycle would take hours, so the
ISF and .noise runs use the three ring stages with every array collapsed onto
them. We run the whole dco once, open loop at the asked codes, and record
every net that an array device on a ring node connects to (the drive lines of
the gate capacitors). In the collapsed ring each such device is kept, those
nets become ideal sources at the recorded voltages, and alike devices are
merged into one line by summing m and mult. The collapsed ring must match the
whole dco's frequency within 0.5% and its single-ended swing within 5% in
runs at the same step. The result carries that check and the caller must test
``result.check.ok``.

============  ===============================================================  =====================
Run           What it gives                                                    Steps a cycle
============  ===============================================================  =====================
whole         Frequency and swing of the whole dco over 21 cycles, held nets   50
resistor      Missing body noise of each xhigh_po device (see the note on it)  operating point
ring_check    Frequency and swing of the collapsed ring                        50, same step
ring_isf      48 charge kicks of 4 fC, 24 on s1p and 24 on s1n, 3 cycles      200
              apart, against an unkicked twin ring in the same deck
bias_points   .noise, .tf and the node capacitance at 24 points of the cycle   sparse solver
============  ===============================================================  =====================

The kicks give psi(theta), the phase step per injected charge, of s1p and
s1n (Gamma = psi times q_max). The other four nodes take the ISF of the
kicked node on their side, shifted by their measured delay. At each of the 24
bias points the ring nodes are held by voltage sources at the clean cycle's
voltages. A chain of current-controlled sources sums each node's source
current times that node's psi, so the .noise contribution of every device at
this sense node is already its phase-noise drive at that point, with the bias
mirror's noise reaching all three tails at once, as in the circuit. .noise
gives each generator's density at the offsets and at f0 to 11 f0, and .tf of a
0 A source across each device gives the sign of its transfer. The phase noise
of one generator is then ::

  L(f) = ( Psi_0(f)^2 + 2 sum_n |Psi_n|^2 ) / (2 (2 pi f)^2)

where Psi_n is the n-th Fourier coefficient over the cycle of the signed root
of its density. For white noise through one ISF this is Hajimiri and Lee's
Gamma_rms^2 i^2 / (2 q_max^2 (2 pi f)^2), and for flicker only Psi_0, the mean
of the effective ISF, is left. Devices of the stages are sorted by role (a
resistor is a load, a gate on nbias a tail, the rest the pair), every device
of the bias cell is the bias mirror, and the converter and array devices are
"other", taken without their signs, which bounds them from above.

The white coefficient a (L = a / f^2) and the flicker coefficient b
(L = b / f^3) are taken at 1 MHz, and the flicker corner is b / a. The loop
model should use the L(f) arrays where it can, because the kit's flicker
slope is not exactly 1/f (the bias diode's density falls about 8.3 dB a decade).

At tt the five runs take 7.3 CPU-minutes, about 5 of them in the whole dco.
The whole dco's frequency at the asked codes and step is in the result
(``check.whole_hz`` and ``check.step_s``), so a bench that needs the same
count for a merged deck can take it from there instead of running it again.
A bench can also pass its own step (``step_s``). The loop bench does, and its
merge check compares its merged deck at fine 24 with this count. On the loop
bench's tt run the two decks differed by 2.7 ppm, all of it from the decks
themselves (ideal control lines against lines behind 1 kohm, and other
windows), since the merged and the whole dco in the same deck agreed within
0.002 ppm.

A filtered bias also changes what the runs see (see the note on the bias
filter's settling). The dco runs about 450 ppm slow at tt for microseconds
after its start, which the ring check shares, and the bias points take the
settled operating point.

Caveats
-------

The bias points are quasi-static: the sign of a transfer comes from DC, its
size at n f0 from .noise with the ring nodes held. The four nodes that are not
kicked rely on the stages being alike. A kick of 4 fC is about 2% of q_max,
and kicks of 8 fC gave the same L(1 MHz) within 0.15 dB and the same Gamma_rms
(tt, band 80, fine 24, drift 16, rebuilt tuning units).

Cross-check
-----------

The bias mirror's noise can also be found by pushing. On the collapsed ring at
tt, band 80, 2 mV on nbias moved the frequency by 1.003 GHz/V, and .noise of
the bias cell with the ring at its operating point gave 28.1 nV/rtHz on nbias
at 1 MHz. K^2 S / (2 f^2) gives -94.0 dBc/Hz at 1 MHz, against -92.8 dBc/Hz
from the ISF and bias points.
