Divider bench start-up and run time
===================================

The div bench runs 22 transients in two ngspice sessions: every ratio from 16
to 22 at 0.76 GHz, 1.16 GHz and the provisional fastest band of 1.6 GHz, and
one run at 1.1 GHz, N = 22, for power. Every counting run must hold four
divided periods after start-up.

The first version allowed 18 input cycles of start-up. At ff, 1.6 GHz, the
first regular divided edge came 40 to 44 cycles into the run (N = 17 to 22),
so the bench stopped with "only 3 divided periods after start-up" and gave no
figure. Every period it did count held exactly N cycles. The cause is the
retiming flop, which can power up high. It then falls only after fo_3 falls,
and the first timed rising edge waits for the next mod_0, which takes up to
two output periods. Each run now lasts 2N + 10 cycles of start-up plus four
periods.

That makes about 2640 simulated input cycles. With a time step of a fiftieth
of a cycle, ngspice takes about 52 time points a cycle and four to five Newton
iterations a point, and each iteration evaluates about 290 kit transistors.
That comes to about 0.25 s a cycle on an idle core and 0.3 to 0.4 s with the
machine loaded. With the shorter start-up the bench took 5 min 53 s at tt and
5 min 31 s at ss through ``signoff sim`` on the schematic, against a budget of
5 minutes a corner, so the longer runs are further over.

Looser tolerances did not help much. With ``reltol=2e-3`` ngspice took 3% fewer
time points, and the KLU solver saved about 5%, because device evaluation takes
70% of the time.
Presetting the retiming flop low (or the whole chain to the state one cycle
before mod_0 fires) would remove most of the start-up, about a third of the
cycles. This has not been done yet.
