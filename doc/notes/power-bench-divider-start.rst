Power bench window inside the divider's start-up
================================================

The power bench counts the supply power of the whole analog top over one reference cycle,
and checks in the same window that the divided clock switches. The window used to open at
the first reference edge after 3 ns, which lies inside the divider's first two output
periods after power-up.

What failed
-----------

On the tuning arrays rebuilt for the channel (``signoff sim signoff/txpll.toml power --corner
tt``, schematic, band 65, fine 28, 1.1012 GHz) the bench stopped with "the divided clock
crossed 1 times in the window". In the top run's wave the divided clock fell at 2.67 ns, rose
at 14.49 ns after 13 ring cycles, and was still high at the end of the run (23.5 ns), more
than nine and a half ring cycles later, so no second edge fell inside the window of 3.14 to
23.14 ns. The supply power over that window was 18.78 mW.

Cause
-----

A divider that starts from its operating point may run its first output periods long. The
div bench's start row (divider_start) judges only the periods after the first two for that
reason. The power bench's window sat inside those two periods, and whether it held two edges
depended on where the divider's start-up left its phase, which the faster ring moved.

Fix
---

The window now opens at the first reference edge after two divided periods (43 ns), so the
top run simulates 63.5 ns instead of 23.5 ns. The same run then gave 18.789 mW at 1.1012 GHz
with the divider switching, in 12.1 minutes of wall time.
