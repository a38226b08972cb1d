Lock bench on the register-driven logic
=======================================

The lock bench still co-simulates the first loop's core (``txpll_core`` through
``build/cosim/txpll_cosim.so``) with its band, Kp and integral on preset pins. We moved every
co-simulated deck of the bench to ``txpll_logic``, set up through its register port, and took
the change out again after the run at ss failed its merge check. This note keeps that attempt,
its two faults and the next step. The form below was built and run, and is not installed.

How each deck starts
--------------------

The logic's clock is the reference or-ed with the write pulses, so every write is over
before the first reference edge that the logic is meant to see.

================================  ============================================================
Deck                              Start
================================  ============================================================
Ring, open counts, ten cycles     The three quick reference pulses as before, then 16 pulses
                                  of 0.2 ns with 20 ps edges from 1.0 ns: three for the reset
                                  synchroniser, ratio (N = 20), manual band, Kp, integral,
                                  control (start, manual, acquisition gear held), the
                                  integral's fraction, and six more. The band is in place at
                                  about 5 ns, 3 ns before the open counts start.
Start-up writes                   No writes. The registers keep their reset values (auto
                                  start, N = 20), because a manual start skips the drift
                                  writes. The deck runs 75 cycles and reads the sequencer's
                                  state through the status register, which must be the band
                                  search (2), instead of waiting for the loop to close.
Settling run                      Reset at 30.1 ns, the manual start on 1 ns pulses from 31 ns
                                  with six pulses after the control write, and the reference
                                  from 50 ns instead of 10 ns.
Whole run (``make lock-full``)    Auto start, so the sequencer writes the 32 cells and goes on
                                  to the band search by the 71st reference edge. A manual
                                  start held on the register lines across edge 76 closes the
                                  loop on edge 83. Not run.
================================  ============================================================

A manual start closes the loop on the seventh edge after the control write. In the
ten-cycle deck we give seven pulses after it, so the loop is already closed on the last pulse
and the first regular edge applies the decision that the detector took on the quick pulses,
as the core did. With six, the first regular edge would close the loop, its output would be
the preset, and ``transistor_first_early`` would always read late. The settling deck keeps
six, so its first reference edge closes the loop and the first correction acts on that
edge's own decision. There the core closed on the third edge after the reset, and the bench
counts from the edge after the closing one in both cases.

Two things differ from the core. The logic holds the preset and its code from the edges
after the control write, so at the handover, 2 ns before the first regular edge, the fine
lines go from code 24 to a code next to the preset rather than staying at 24 until the
first edge. And during the start-up writes the band lines read 0x80, the band the sequencer
uses, where the core put out the run's band.

Modulator residue at the first edge
-----------------------------------

The first tt run with the writes above (``signoff sim signoff/txpll.toml lock --corner tt``,
schematic, 68.3 CPU-minutes, 42.2 minutes) met every lock row except ``model_agreement``,
which read 28.2% against 0.39% in the last run on the core. The ten cycles applied the codes
25, 26, 25, 25, 25, 25, 25, 26, 25, 25, and the phase rose on cycles 2 and 8. The model's
replay applied 26 on cycle 4 and rose on cycle 5, like the run on the core.

Cause: the integral takes the manual preset on the first edge after the control write, and
the sigma-delta modulator adds the preset's fraction on each of the six edges up to the
closing one. The first regular edge therefore found a residue of six times 0.7575 units,
where the core, which kept code 24 until it closed, left none. The replay starts the
modulator from the preset with no residue. Replaying the run's decisions through
``txpll.model.fixed.LoopState`` with that residue gives exactly the codes of the transistor
run.

Fix: the integral's fraction is written twice. Before the control write it is set so that,
on the one edge it takes part in, it cancels the five that follow, and the preset's own
fraction is written on the first pulse after the control write. The modulator then holds no
residue on the first regular edge, and the logic's codes from that edge equal those of
``LoopState`` started from the preset (tests/test_lock.py, co-simulated in ngspice for four
presets and both held decisions). The deck's circuit up to the handover is unchanged, because
the fine lines are held at code 24 until then.

Figures
-------

Lock bench at tt, schematic, merged loop deck, against the last run on the core (fresh-clone
configuration, before the time-weighted offset fit):

===========================  ==================  ==================
Figure                       Core                Register logic
===========================  ==================  ==================
ring_band                    79                  79
ring_fine_ppm                378.8               378.3
preset_code                  25.7466             25.7575
preset_error_ppm             4.80                2.49
transistor phases (ps)       59.6 to 15.9        60.9 to 26.5
miscounts, wrong             0, 0 of 9           0, 0 of 10
transistor_first_early       0                   0
transistor_start_edge_ns     29.211              29.855
settle_cycles                146                 143
drift_written                1                   1
merge_check_ppm              24.0                31.3
model_error_pct              0.39                28.2
===========================  ==================  ==================

The register-logic column is the run before the residue fix (68.3 CPU-minutes, 3.1 GB
peak). A first attempt of the same run stopped after 25 minutes (24.4 CPU-minutes) because
the start-up deck measured the state bits without saving them, since the deck's save line
lists the vectors it keeps. The state bits are now in that list.

The ten-cycle deck of that run was then repeated with the fixed writes and nothing else
changed (the run's own deck with the register lines regenerated, same open count and first
edge, ngspice outside signoff, 18.2 CPU-minutes). Its figures, with the replay computed
offline on the run's model block gain (375.99 ppm):

==============================  ===================
Figure                          Residue fix
==============================  ===================
transistor phases (ps)          61.2 to 18.2
codes applied                   25 25 25 25 26 25...
miscounts, wrong                0, 0 of 9
transistor_first_early          0
preset_error_ppm                12.6
model phases (ps)               61.2 to 15.1
model_error_pct                 7.0
==============================  ===================

The phase now rises on cycle 5 in both the transistor run and the replay. The preset offset
moved from 2.5 to 12.6 ppm with the code pattern alone, because the fit sees the same ring
through a different mix of codes 25 and 26. The whole bench has not been run with the fix,
so the settling run and the counts above come from the run before it. The settling deck's
preset of 24 units has no fraction, so the fix does not change it.

Runs at ss and ff with the fix
------------------------------

The whole bench with the residue fix was then started at tt, ss and ff side by side
(``signoff sim signoff/txpll.toml lock --corner X``, schematic). At ss it stopped on its own
merge check: the band-search ring deck counted 0.999872 GHz at fine 24 and band 23, and the
whole analog top 0.999879 GHz against it in the same corner, 731.4 ppm apart (merged loop deck
against the whole top -6.7 ppm, the model's block run 0.006 ppm). The bench fails a merged deck
that runs more than 100 ppm from the whole one, so no row was judged.

Cause: the core held the run's band on its preset pins from time zero, while the register
logic puts out its reset band, 0x80, until the manual band is written about 5 ns into the run.
The ring thus starts at band 128 and changes to the run's band 3 ns before the first open count.
Against the run on the core at ss, the whole top's three windows read 700 ppm slow at fine 24
(8 to 28 ns), 26 ppm slow at fine 22 (37 to 57 ns) and 4 ppm slow at fine 29 (64 to 84 ns), so
the ring settles from the band change over some tens of ns, and the first window, the one the
merge check uses, catches most of it. The merged and whole top decks share the same start and
agree with each other, but not with the ring deck, which has the run's band from the start. At
tt the same effect moved the merge check from 24.0 to 31.3 ppm, which passed.

Next attempt: hold the band lines of the analog top at the run's band from time zero, as the
fine lines are held at code 24 until the handover, and check at the end of each deck that the
logic's own band output has reached the same band. Then run the three corners again before the
change goes in. Until then the row registers stays pending.
