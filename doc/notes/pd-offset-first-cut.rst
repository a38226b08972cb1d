Detector offset of the first cut
================================

With two inverters on the clock and two on the true path of div, the balance
point lay near +62 ps, because the latch samples its inputs some 40 to 60 ps
after the tail clock crosses mid-rail. We moved the true path to four
inverters (the complement path to a pass gate and three inverters), which put
the balance point at -4 ps at tt.

With div from a kit inverter, the pd bench then gave -14.2 ps at ss, -8.8 ps
at tt and -2.6 ps at ff (schematic, no mismatch). That spread alone takes
most of the systematic budget of 8 ps.

Fix: the clock driver inside the detector grew from 2/4 um to 3/6 um, which
sharpens the edge on the tail. The same bench, run with a 5 ps largest time
step while sizing, then gave -5.3, -2.3 and +2.1 ps at ss, tt and ff.
