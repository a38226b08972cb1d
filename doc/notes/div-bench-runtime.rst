Divider bench start-up and run time
===================================

The div bench runs 31 transients: every ratio from 16 to 22 at 0.76 GHz,
1.16 GHz and the fastest band that band search can try at the corner, one run at
1.1 GHz, N = 22, for power and the divided clock's duty, and nine runs from
seeded start states. The first 22 share four ngspice sessions, and each seeded
run has its own deck because ``.ic`` holds for a whole session. At most three
ngspice processes run at once.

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

The divider had no reset, so the next version started every run from a known state. The ring
source started at its positive peak, and ``.ic`` lines held every storage node of the four cells
and the retiming flop at the levels the chain has four input cycles before a divided edge at
N = 16. From this state the first divided edge came after 4.1 to 4.8 input cycles, and a
counting run lasted 4N + 9 cycles, about 1840 cycles in all with the power run.

======  ===============  ===========  ================
Corner  Fastest band     Miscounts    Time
======  ===============  ===========  ================
tt      1.55 GHz         0 and 0      4 min 16 s
ss      1.20 GHz         0 and 0      5 min 14 s
ff      2.05 GHz         0 and 0      4 min 40 s
======  ===============  ===========  ================

The preset hid the divider's stuck state at ss (see the note "Divider stuck in the whole
transistor loop at ss"), because a run never started the way the chip does.

Start from power-up
-------------------

The preset is gone. Every counting run now starts from the operating point with no ``.ic``,
and nine more runs start from seeded levels on all 24 storage nodes (the TSPC nodes of the first
cell and the retiming flop, and both latches of each static cell with their complements). The
seeds are 1 to 9, three a frequency, at N = 16, 19 and 22. Each seeded run prints every node's
voltage at the operating point, and the bench fails unless each is within 10% of the supply of
its level.

A run lasts 1.5N + 4 cycles for the first divided edge, two periods that are ignored, two
counted periods and three cycles of margin, about 5.5N + 7 cycles. The latest first edge seen
was 30.3 cycles at N = 22 from seed 3. A start whose first edge comes later leaves fewer than
two counted periods, and the bench fails.

To pay for the longer runs the time step is a thirtieth of a cycle. Against a fiftieth, on the
reproduction deck at ss and 1 GHz and at ff and 2.2 GHz, the divided edges moved by under 4 ps
and the converter duty by 0.02% (50.579 against 50.561% and 47.623 against 47.618%). ngspice
took about 31 points a cycle instead of 52. No figure of this bench is a frequency.

The fastest band was raised to 1.68 GHz at tt, 1.37 GHz at ss and 2.21 GHz at ff, which is
5% over the reach that the oscillator's redesign may bring. It must still follow the
oscillator.

Results
-------

One ``signoff sim`` of the div bench at each corner, on the schematic, two ngspice processes at
once, with the machine's load average between 9 and 12. The miscounts are those at 0.76 and
1.16 GHz, at the fastest band, and from the seeded starts.

======  ===========  ========  =========  ===========  ===========
Corner  Miscounts    div duty  Converter  Wall         CPU
                     N = 22    duty
======  ===========  ========  =========  ===========  ===========
tt      0, 0 and 0   54.6%     49.0%      11 min 52 s  17 min 3 s
ss      0, 0 and 0   59.1%     50.7%      25 min 9 s   19 min 8 s
ff      0, 0 and 0   54.6%     48.3%      23 min 22 s  29 min 30 s
======  ===========  ========  =========  ===========  ===========

The bench runs about 3500 cycles a corner, against 1840 with the preset, and it is over the
10 CPU-minutes we aimed for. Part of that is the load (the ss run shared the machine with a
whole test suite as well), but ff costs more points a cycle at 0.76 GHz (40 against 31 at
2.21 GHz). Fewer seeded runs, a shorter lead for the runs from the operating point (their
first edge came within 25.6 cycles) or one counted period in the seeded runs would each save
5 to 10%. In every corner one seeded run (seed 4, N = 16 at 1.16 GHz) had one wrong period
among its first two, and every other start was right from its first period. The bench stays
within its 40-minute limit.

Time-out in CI
--------------

In the fresh-clone run of .ci/run on commit 0618937 (82.6 minutes in all) the div bench at ff
started 5.7 minutes into the run, beside the osc, loop and power benches, and took 37.0
minutes of wall time against its limit of 40. The CI run of commit 899bb0c then ended with a
failed sign-off after 94.8 minutes, with every row that failed printed outside the part of the
log that was kept. A fresh-clone run of the same commit on this machine, with two more lock
benches running beside it (a load of 13 to 20 on 8 cores), had all three div corners stopped at
their 40-minute limit, each inside its second or third deck, while the other benches were
still within theirs. A bench that is stopped fails its rows, so the div bench's limit was the
weak point, and under that load the power bench (36 minutes against 40) and the loop bench at
ff (50 minutes against 60) came close as well.

The div bench now runs three decks at once instead of two. Its four operating-point sessions
take about half of its CPU time, so the longest worker holds about a third of the work
instead of a half. Its limit is now 60 minutes, and the loop and power benches have 90 and 60
minutes, well above what they took under that load.
