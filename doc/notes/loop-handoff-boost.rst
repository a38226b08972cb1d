Hand-off residual against 64 cycles of acquisition gear
=======================================================

After a drift hand-off the logic runs 64 cycles in acquisition gear (Kp times 4, Ki times 16)
with the run test blanked, so that the difference between one drift cell and the sixteen fine
units taken off the integral is absorbed before tracking gear resumes. The model's drift runs
apply that difference at 3 sigma, in both signs, at every hand-off. We take it at the bound
that the specification's hand-off row allows, one fine unit, because the loop bench has no
mismatch samples of its own.

What failed
-----------

The time-domain model (``txpll.model.timedomain``, no noise, 300 ppm a unit, Kp g of 65 ppm,
a frequency ramp of 0.07 ppm a cycle, about the rate of 100 K in 10 ms at -350 ppm/K) was run
through one hand-off in each direction with the cell 15 and 17 units in frequency:

========  ============  ==========================  ====================================
Residual  Acquisition   Longest run after hand-off  Largest phase error after hand-off
========  ============  ==========================  ====================================
-1 unit   64 cycles     512 (lock drops)            181 ps falling ramp, 141 ps rising
+1 unit   64 cycles     179 and 231                 31 and 50 ps
-1 unit   96 cycles     59 and 123                  17 and 16 ps
-1 unit   128 cycles    32 and 33                   17 and 16 ps
+1 unit   128 cycles    10                          21 ps
========  ============  ==========================  ====================================

With 0.5 unit the 64 cycles suffice (longest run 69, 18 ps).

Cause
-----

A one-unit error is more than the proportional step of acquisition gear (0.87 unit at this
gain), so the decisions stay one-sided while the integral moves 0.013 unit a cycle. That takes
about 75 cycles, longer than the 64 of acquisition gear. What is left when tracking gear
resumes moves at a sixteenth of that rate, and the run of equal decisions reaches the
tracking-gear limit of 512.

Fix
---

Not applied, because the drift tracker is logic outside the model. Either the acquisition gear
after a hand-off lasts 128 cycles, which leaves runs of 33 at most in these cases, or the
hand-off residual is held to half a unit at 3 sigma in frequency. Until one of them holds, the
drift_hold row is judged with the 64 cycles that the logic has, and it can report losses of
lock at the bound of the hand-off row.
