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

The bias cell now filters nbias with a pole near 28 kHz, far below the loop bandwidth (see
the note on the bias mirror's flicker). The loop bench then gave, on the schematic blocks
with the model's estimates (``signoff sim signoff/txpll.toml loop --corner C``):

============================  ==================  ==================  ==================  ===============
Figure                        tt (tt2, band 79)   ss (ss3, band 23)   ff (ff1, band 157)  Specification
============================  ==================  ==================  ==================  ===============
DCO L(1 MHz)                  -97.6 dBc/Hz        -94.9 dBc/Hz        -99.6 dBc/Hz        (plan: -95)
Bias mirror at 1 MHz          -117.3 dBc/Hz       -118.5 dBc/Hz       -117.3 dBc/Hz
Integrated jitter             4.55 ps rms         5.81 ps rms         3.82 ps rms         15 (stretch 12)
rms error at the detector     4.60 ps             5.89 ps             3.87 ps
Bandwidth over bands          2.96 to 3.49 MHz    1.92 to 2.12 MHz    4.08 to 4.73 MHz    0.6 to 2.5
Peaking                       0.14 dB             0.17 dB             0.12 dB             1
Reference spur                -93.3 dBc           -90.0 dBc           -100.8 dBc          -35
Drift hold, losses of lock    459                 329                 391                 0
Drift array spare             18.75%              18.75%              18.75%              10
CPU time                      20.6 minutes        20.4 minutes        27.5 minutes
============================  ==================  ==================  ==================  ===============

At tt the jitter splits as pairs 2.54 ps, sigma-delta 2.36 ps, tails 1.60 ps, bias mirror
1.59 ps, detector quantisation 1.41 ps and loads 1.26 ps. At ss the pairs lead with 4.02 ps.
In a million locked cycles without drift lock never dropped at any corner (longest runs 277,
169 and 232). The plot doc/plots/phase_noise_tt.png shows the tt run. An earlier tt run
(tt1), before the scan took in the array's ends and the merge check moved to the noise run,
gave the same figures within 0.01 ps and 0.01 MHz, 457 losses of lock and 25.7 CPU-minutes.

The jitter rows are met at every corner. With sigma down by a factor of nine the bang-bang
gain rose by the same factor, so the bandwidth now overshoots the row's upper end at tt and ff
(see the note on the loop bandwidth at the lower noise), and drift_hold still misses (see the
note on drift hold and the bias flicker).
