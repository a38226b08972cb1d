Band search inside one transient
================================

The lock bench used to search the band with ``alterparam`` and ``reset`` between trials,
and at ff each new operating point of the whole dco needed true gmin stepping (see the note
on the ff operating point). The search now computes one operating point and changes the band
lines between trials inside one transient, so the trials cost only their time points.

The band lines are driven by DC sources through 1 kohm. The control section starts the
transient with a ``stop when time > T`` breakpoint at the end of the first trial, counts six
ring cycles from 3 ns after the trial's start, takes the binary decision, sets each band
source with ``alter vband_k dc = ...`` and ``resume`` runs on to the next breakpoint. Eight
binary trials and the next band down take 12 ns each, and the chosen band is then counted
over 20 cycles. Each breakpoint must be removed with ``delete all`` before the next is set,
because a ``stop when`` that stays armed fires again at once on resume.

ngspice reports every stop as an interrupted simulation, which ``txpll.spice.run`` treats
as a failure, so the bench runs this deck through its own ``run_paused``. It counts the
lines ``condition met: stop`` and ``simulation interrupted`` against the number of stops the
deck sets and drops them before the usual error scan. Note that the first stop prints no
``doAnalyses: pause requested`` line, so that line can't be counted. The first version
counted it and failed on 10 against 11.

At tt (signoff sim, schematic, merged deck) the search visited bands 128, 64, 96, 80, 72,
76, 78, 79 and 80 and chose 80 in about 9 minutes for 136 ns, against 12 minutes for the
old search and sweep with their ten operating points.
