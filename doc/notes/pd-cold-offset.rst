Detector offset at slow and cold
================================

The pd bench without mismatch, run at the crossing of slow devices, 1.71 V
and -40 C (schematic), gave a static error of -17.6 ps, against +1.3 ps at
ss (125 C), +0.2 ps at tt and +1.1 ps at ff. The bisection was clean at that
corner: the pin skew followed the source skew one for one, every trial split
the latch to the rails, and both zero-skew runs decided late, as a balance
point 17.6 ps below zero requires. The offset was real.

Cause
-----

We timed the inner edges at the balance point at ss and at ss at -40 C. The
balance point is the clock path (clk to clkd) plus the latch's own sampling
delay after clkd, minus the div path (div to the crossing of divp and divn).

=========================== ========= =========
Delay (ps)                  ss, 125 C ss, -40 C
=========================== ========= =========
clk to clkb, nmos fall      62.8      51.7
clkb to clkd, pmos rise     39.6      43.8
latch, after clkd           42.2      32.4
div to crossing             143.2     145.5
=========================== ========= =========

In the cold the lvt nmos get faster (about 19% on a fall) and the standard
pmos slower (about 10% on a rise), because the pmos threshold rises at 1.71 V.
The clock path and the latch were nearly all nmos delay, while the div path
is half pmos, so the clock side lost 16.7 ps and the div side gained 2.3 ps.

Fix
---

Both sides now carry about the same share of pmos delay. The first clock
inverter has a 1.68 um nmos for a quick fall, the clkd driver a weak
1.8 um pmos (from 6 um), and the timed rises of the div paths got pmos of
5.04 and 6.72 um (from 1.68 and 3.36 um). The latch and the first inverters
on div are unchanged, so kickback stays the same.

Trials
------

Each trial ran a shortened bisection (11 steps over +-200 ps, 4 ps largest
step, within 0.4 ps of the bench) on a scratch copy of the pd deck, schematic,
no mismatch. Widths are in um, and ss_cold is ss at -40 C and 1.71 V, while
ff_hot_low is ff at 125 C and 1.71 V. A dash is a corner not run.

========================================================= ===== ======= =====
Change from the first sizing                              ss    ss_cold ff
========================================================= ===== ======= =====
none                                                      +1.6  -17.3   --
div falls slow (nmos 0.42 and 0.84), rises fast (pmos 2x) -36.3 -43.6   --
clock nmos 2, pmos 2, clkd pmos 4                         -32.0 -43.7   --
both of the above                                         -69.1 -69.2   --
div pmos 5.04, 6.72, 5.04, clkd pmos 3                    +8.7  -3.2    --
div pmos 5.04, 6.72, 5.04, clkd pmos 2                    +18.8 +10.9   +15.4
as the last, div falls slow (nmos 0.42)                   -24.6 -27.1   --
as the last but one, clock nmos 1.68                      -6.3  -9.4    +1.4
as the last, clock nmos 1.47                              --    -6.9    +3.1
as the last but one, clkd pmos 1.8 (kept)                 --    -4.0    +4.5
========================================================= ===== ======= =====

The kept sizing, with the whole pd bench (14 steps, 2 ps largest step),
schematic, no mismatch:

=========== =========== ============= ============= ===========
Corner      Static (ps) Decision (ps) Kickback (aC) Supply
                                                    charge (fC)
=========== =========== ============= ============= ===========
ss_cold     -3.9        440           1.0           219
ss          -2.2        467           1.2           239
tt          +1.1        358           1.4           243
ff          +4.5        241           1.5           260
ff_hot_low  +2.0        295           1.9           290
=========== =========== ============= ============= ===========

The slowest decision fell from 505 ps (ss) to 467 ps. The supply charge a
decision rose by about 10% with the wider pmos.

Through signoff (sign-off configuration, schematic), the rows
static_phase_error_systematic and static_phase_error_cold gave +1.05 ps at tt,
-2.16 ps at ss, +4.45 ps at ff and -3.94 ps at ss at -40 C. The 20 mismatch
samples at tt have a sigma of 1.67 ps, for a 3 sigma band of -4.16 to
+5.89 ps (row static_phase_error).
