Band search inside one transient
================================

The lock bench used to search the band with ``alterparam`` and ``reset`` between trials,
and at ff each new operating point of the whole dco needed true gmin stepping (see the note
on the ff operating point). The search now computes one operating point and changes the band
lines between trials inside one transient, so the trials cost only their time points.

The band lines are driven by DC sources through 1 kohm. Each trial sets its band with
``alter vband_k dc = ...``, and ``resume`` runs on to the next ``stop when time > T``
breakpoint. A trial pauses twice. The first pause comes 3 ns plus two and a half cycles of a
0.4 GHz ring after the trial starts, where the deck measures the first period after the 3 ns
settle. The second comes 7.5 of those periods after the first counted edge, so six cycles are
counted with a margin of one and a half periods. The binary decision, the new band and the next
trial follow. After the ninth trial the chosen band runs 28 ns and the transient stays stopped
there, with 20 cycles counted in it. Each breakpoint must be removed with ``delete all`` before
the next is set, because a ``stop when`` that stays armed fires again at once on resume. The
deck stops 19 times.

ngspice reports every stop as an interrupted simulation, which ``txpll.spice.run`` treats
as a failure unless it is given the number of stops the deck sets (``pauses``). It then counts
the lines ``condition met: stop`` and ``simulation interrupted`` against that number and drops
them before the usual error scan. Note that the first stop prints no
``doAnalyses: pause requested`` line, so that line can't be counted. The first version
counted it and failed on 10 against 11.

At tt (signoff sim, schematic, merged deck) the first form of the search, with fixed 12 ns
trials, visited bands 128, 64, 96, 80, 72, 76, 78, 79 and 80 and chose 80 in about 9 minutes
for 136 ns, against 12 minutes for the old search and sweep with their ten operating points.

Trials that end on edges
------------------------

With fixed 12 ns trials the search failed at ss (125 C) in the fresh-clone CI run on commit
98f3979 (lock bench, ss, schematic, ``signoff run``). The first trial, band 128, found its
first edge at 3.96 ns and had no seventh edge before its pause at 12 ns
(``meas tran trial_b ... rise=7 td=3e-09``, out of interval), because the ring at ss runs
near 0.68 GHz on that band and down to 0.488 GHz on the top band (osc bench reach at ss).
The later trials counted and ended on band 23.

The trials now end on a count of edges as described above, so a trial lasts about 9.3 ns at
1 GHz and up to about 20 ns on a 0.49 GHz ring. A ring slower than 0.4 GHz stops the run on
a failed measure.

In the runs through ``signoff sim`` (schematic, merged deck) the search at ss counted band 128
at 0.682 GHz in its first trial, whose count ended at 14.97 ns, and chose band 23 after
104.7 ns of trials, in 6.7 minutes. At ff it chose band 157 in 13.1 minutes, and its operating
point needed true gmin stepping. Both searches visited the same bands as the CI run's.
