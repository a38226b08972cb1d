Loop bandwidth above its row once the bias is filtered
======================================================

A bang-bang detector's gain is sqrt(2/pi) / sigma, so the loop's bandwidth is set by the
proportional step and by the loop's own jitter. The gain calibration holds Kp times the fine
gain at the register target (kp_target, 65 ppm after reset), and the rest follows from sigma.

What failed
-----------

With the bias mirror's flicker filtered, sigma at the detector fell from 42 ps to 4.6 ps, and
the loop bench at tt (``signoff sim signoff/txpll.toml loop --corner tt``, schematic, model estimate) gave a jitter-transfer bandwidth of 2.96 to
3.49 MHz over its three bands and both calibration count errors, against 0.6 to 2.5 MHz. The
widest case is band 54 (N = 22), local gain 333.7 ppm, calibrated 325.5 ppm, Kp word 13086.
At ff the bandwidth was 4.08 to 4.73 MHz (sigma 3.87 ps,
widest at band 246), and at ss 1.92 to 2.12 MHz, inside the
row.

Cause
-----

The loop is now quiet enough that 65 ppm a decision is a wide loop. The bandwidth rises
faster than the gain, because a wider loop also lowers sigma. The linear model on the same
run's block figures (a one-off script on txpll.model.linear, not kept, tt) gives:

==========  ====================  =========  ========
kp_target   Bandwidth over bands  Peaking    Jitter
==========  ====================  =========  ========
65 ppm      2.95 to 3.48 MHz      0.14 dB    4.55 ps
50 ppm      1.60 to 1.85 MHz      0.20 dB    5.21 ps
40 ppm      0.89 to 1.03 MHz      0.29 dB    6.61 ps
32 ppm      0.40 to 0.49 MHz      0.56 dB    11.2 ps
==========  ====================  =========  ========

Fix
---

The target alone can't fix this, because a narrower loop holds slow wander less well. At
50 ppm the model's drift runs on the same figures (a one-off script on txpll.model.drift, not
kept) lost lock 1601 times (777 with every cell exactly 16 units) against 461 and 402 at
65 ppm. The integral step therefore went up to Kp/64 and the target down to 44 ppm, which
puts the bandwidth inside its row at every corner in the model, with 2.46 MHz at ff the
closest (see the note on the integral gain). The bandwidth moves steeply with the target, so
the loop bench must be run at every corner after any change to either register.
