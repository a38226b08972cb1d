Loop jitter set by the bias mirror's flicker noise
==================================================

The loop bench feeds the model with the dco's phase noise by source from the ISF and .noise
runs, at the target band, fine 24 and drift at mid. Each source is taken as L(f) = a/f^2 +
b/f^3 with a and b read at 1 MHz. The detector is linearised at the loop's own jitter, so a
noisier oscillator also narrows the loop.

What failed
-----------

At tt (loop bench, schematic, model estimate, band 79) the oscillator read -91.5 dBc/Hz at
1 MHz in total, and the model gave:

============================  =======================  ==================
Figure                        Model                    Specification
============================  =======================  ==================
Integrated jitter             41.7 ps rms              15 (stretch 12)
rms error at the detector     42.2 ps
Bandwidth over bands          0.21 to 0.32 MHz         0.6 to 2.5
Peaking                       0.99 dB                  1
============================  =======================  ==================

The jitter splits by source (rms, 10 kHz to 25 MHz) as bias mirror 40.3 ps, input pairs
6.7 ps, tails 6.6 ps, loads 3.3 ps, sigma-delta 2.2 ps and the detector's own quantisation
3.8 ps. The detector's and divider's device noise are not simulated by any bench, so only the
detector's metastable window (0.05 ps) stands for them. A run of the same bench an hour
earlier, on the cells as they stood then (band 75), gave 40.9 ps and the same split. The plot
doc/plots/phase_noise_tt.png shows the later run.

In a million locked cycles without drift, tracking gear saw runs of equal decisions up to 658
long and the lock detector dropped 66 times, so the tracking-gear run limit of 512 does not
hold at this noise either.

Cause
-----

The bias mirror's noise reaches the three tails in common, and its flicker dominates. At
1 MHz the bias source alone reads about -94 dBc/Hz, nearly all of it 1/f^3, against about
-101 for the pairs. Rising 30 dB a decade below that, it puts most of the phase error at offsets where
a bang-bang loop of a few hundred kHz can't follow, and the loop's gain falls as the jitter
at its detector grows.

Fix
---

Open, and it belongs to the bias. The plan already calls for filtering the mirror if its
noise dominates. An RC low-pass on nbias with its corner well below the loop bandwidth would
remove this source above the corner, and the loop's own bandwidth then recovers because
sigma falls. The bandwidth and jitter rows stay unmet until the oscillator's noise is redone
with the filtered mirror.
