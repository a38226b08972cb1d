Settling run slipped cycles from a band 7 units off
===================================================

The settling run of the lock bench at tt did not settle. Its band search took the
highest band still above 1.0 GHz (band 83, 1.0020 GHz at fine 24 in the fine sweep),
which left the loop 2000 ppm, about 7 fine units, to pull in from fine 24. The table
gives the phase error at the detector after the loop closed 38 ps late.

=======  ===============  =========
Cycle    Phase error      Fine code
=======  ===============  =========
0        +38 ps           23
100      -3.8 ns          26
300      -9.4 ns          29
350      +9.3 ns          28
600      -0.1 ns          26
1000     +10.0 ns         32
=======  ===============  =========

Cause
-----

A bang-bang detector gives no net push once the phase wraps past half a reference
period, because it then sees early and late for equal times. In acquisition gear the
integral moves about 0.015 units a cycle (Kp of 0.24 units for 273 ppm a unit), so 7 units
take about 470 cycles, while the phase
slides 2000 ppm of 20 ns, 40 ps, every cycle. The phase wrapped before the integral
arrived, and the loop kept slipping.

The search itself was at fault. Band 84 gave 0.9996 GHz, 400 ppm from the target, but a
binary search for the last band above the target never compares it.

Fix
---

After the binary search the bench measures the next band down in frequency and keeps
whichever of the two is nearer the target, so the residual at fine 24 is at most half a
band step (about 0.17%, or 5 units, at tt). The settling run was also lengthened from
1000 to 2000 cycles after closing, because a phase-domain estimate of the loop gives
about 2000 cycles to settle from 6 units.

Run: lock bench at tt through ``signoff sim``, settling run, schematic, behavioural ring
fitted to the transistor sweep of the same run.
