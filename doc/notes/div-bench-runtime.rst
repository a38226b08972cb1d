Divider bench start-up and run time
===================================

The div bench runs 22 transients in two ngspice sessions: every ratio from 16
to 22 at 0.76 GHz, 1.16 GHz and the fastest band that band search can try at
the corner, and one run at 1.1 GHz, N = 22, for power and the divided clock's
duty. Every counting run must hold four divided periods after start-up.

First version
-------------

The first version allowed 18 input cycles of start-up. At ff, 1.6 GHz, the
first regular divided edge came 40 to 44 cycles into the run (N = 17 to 22),
so the bench stopped with "only 3 divided periods after start-up" and gave no
figure. Every period it did count held exactly N cycles. The cause is the
retiming flop, which can power up high. It then falls only after fo_3 falls,
and the first timed rising edge waits for the next mod_0, which takes up to
two output periods. Each run was then given 2N + 10 cycles of start-up plus
four periods.

That made about 2700 simulated input cycles. With a time step of a fiftieth of
a cycle, ngspice takes about 52 time points a cycle and four to five Newton
iterations a point, and each iteration evaluates about 290 kit transistors.
That comes to about 0.25 s a cycle on an idle core and 0.3 to 0.4 s with the
machine loaded. Even with the shorter start-up the bench took 5 min 53 s at tt
and 5 min 31 s at ss through ``signoff sim`` on the schematic. Looser
tolerances did not help much. With ``reltol=2e-3`` ngspice took 3% fewer time
points, and the KLU solver saved about 5%, because device evaluation takes 70%
of the time.

Preset start
------------

The divider has no reset, so the bench now starts every run from a known
state. The ring source starts at its positive peak, where the converter output
is settled low, and ``.ic`` lines hold every storage node of the four cells and
the retiming flop at the logic levels the chain has four input cycles before a
divided edge at N = 16. We read that state from a free-running transient at
tt, 0.76 GHz. The p lines and their inverters are left free, because they
follow the ratio.

From this state the first divided edge comes after 4.1 to 4.8 input cycles at
every ratio, frequency and corner, and the period that it starts is already
N cycles long. The ratio made no difference to the first edge in these
runs, because the cells swallow only late in a period. A counting run now lasts
4N + 9 cycles (three cycles of settling ignored by the count, about two more
to the first edge, four periods and three cycles of margin at the end), about
1840 cycles in all with the power run.

Results
-------

Times are for one ``signoff sim`` of the div bench at each corner, two ngspice
sessions, on the schematic, with the converter tails of the note "Converter too
slow on the real bias at the slow corner". The load average of the machine was
about five at the time.

======  ===============  ===========  ================
Corner  Fastest band     Miscounts    Time
======  ===============  ===========  ================
tt      1.55 GHz         0 and 0      4 min 16 s
ss      1.20 GHz         0 and 0      5 min 14 s
ff      2.05 GHz         0 and 0      4 min 40 s
======  ===============  ===========  ================

The miscounts are those at 0.76 and 1.16 GHz together, then those at the
fastest band. The fastest band is the oscillator bench's band 0 at fine 0 plus
5%, and the table in the div bench script must follow the oscillator
whenever its reach changes.
