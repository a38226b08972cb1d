Lock bench on the register-driven logic
=======================================

Every co-simulated deck of the lock bench runs ``txpll_logic``, the logic that ships, through
its wrapper ``txpll_logic_cosim`` (``build/cosim/txpll_logic_cosim.so``), and starts it through
its register port. The first loop's core, which took the band, Kp and integral on preset pins,
has been removed. The move took two attempts. The first started the ring at the logic's reset
band and failed its merge check at ss. The second holds the band lines at the run's band
until the logic puts it out, and is installed.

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
                                  integral's fraction, and six more. The logic puts out the
                                  band at about 5 ns, 3 ns before the open counts start.
Start-up writes                   No writes. The registers keep their reset values (auto
                                  start, N = 20), because a manual start skips the drift
                                  writes. The deck runs 75 cycles and reads the sequencer's
                                  state through the status register, which must be the band
                                  search (2), instead of waiting for the loop to close.
Settling run                      Reset at 30.1 ns, the manual start on 1 ns pulses from 31 ns
                                  with six pulses after the control write, and the reference
                                  from 50 ns instead of 10 ns.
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
first edge. And until the manual start the logic's band output reads 0x80, the band the
sequencer starts from, where the core put out the run's band. The decks of the analog top
therefore hold their band lines (see below).

The control word of the manual start writes the gear field explicitly (acquisition gear held,
``txpll.cosim.GEAR_ACQUIRE``), so a module that acts in tracking gear only leaves the decks
alone.

Band lines
----------

In every deck of the analog top but the band search, the band lines hold the run's band from
time zero. Each line goes through a gate on the digital side (an or-gate with the hold line
for a one, an and-gate with its complement for a zero), as the fine lines do up to the
handover. At 6.8 ns the deck reads the logic's own band output back through a bridge of its
own (``logic_band``), and at 7 ns, 1 ns before the first open count, the gates let go. The
bench fails a deck whose logic put out another band. Where the two agree the release changes
no line, so the ring runs on one band from its start.

tests/test_lock.py co-simulates the logic with the closed deck's writes and band 79, which
differs from 0x80 in every bit. The band lines read 79 at 1.5 ns while the logic still puts
out 0x80, and at 5 ns and after the release. With the writes set to band 80 instead, the lines
follow the logic to 80 after the release and the bench's check fails the deck.

Attempt 1: modulator residue at the first edge
----------------------------------------------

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

Attempt 1: figures
------------------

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

Attempt 1: runs at ss and ff with the fix
-----------------------------------------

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

The next attempt was to hold the band lines of the analog top at the run's band from time
zero, as the fine lines are held at code 24 until the handover, and to check in each deck that
the logic's own band output has reached the same band.

Attempt 2: band lines held
--------------------------

The second attempt holds the band lines as described above and keeps everything else of the
first, its residue fix included. Every run was ``signoff sim signoff/txpll.toml lock --corner
X`` on the schematic, two corners side by side, on a shared machine that ran other decks at
a load of 7 to 12 on 8 cores.

The first runs at tt and ss still counted the whole top in the bench. Its merge check read
16.0 ppm at tt and 20.3 ppm at ss, where attempt 1 read 731.4 ppm at ss, and the band search's
deck and the loop deck agreed within 23.6 and 16.6 ppm at fine 24. Every row was met at tt.
At ss every row was met but model_agreement, which read 42.8%.

Cause of the miss at ss: the ten cycles applied code 25 alone, and only the first divided
period held code 26 for part of its length, a time-weighted code of 25.07. The fit of the log
frequency against the code took its slope from that one period, and carried its period noise
0.64 unit to the preset, so the preset's offset read -89.6 ppm where the periods at code 25
and the open counts' gain give +14.2 ppm. The model's replay started 104 ppm off and its phase
fell 26.0 ps against the transistor's 45.4 ps. At tt the codes spanned 0.93 unit, and the fit
held.

Fix: where the periods' codes span less than half a unit, each period is carried to the preset
with the open counts' slope and the mean is taken (``txpll.lock.preset_offset``, tested in
tests/test_lock.py with the case of ss). The replay of the ss run's own outputs with the fix
read 1.57%, and the tt figures do not change.

The second runs at tt, ss and ff had the fix, and no whole-top count in the bench. A
structural test of the merged decks against the whole top replaces the count (see the note on
the lock bench's merged decks), and the osc bench keeps its whole-dco count at each corner.
The second run at tt gave every figure of the first to the digits printed.

=============================  ===================  ===================  ===================
Figure (schematic)             tt, second run       ss, second run       ff, second run
=============================  ===================  ===================  ===================
band, fine gain                79, 379.2 ppm        23, 370.4 ppm        157, 350.2 ppm
deck_check_ppm                 23.6                 16.6                 17.5
preset, its offset             25.734, +23.2 ppm    25.640, +14.2 ppm    25.062, +35.3 ppm
settling run                   settled after 145    settled after 130    settled after 52
                               from +39.8 ps        from +38.6 ps        from +39.2 ps
ten cycles                     +60.8 to +17.9 ps    +61.4 to +16.0 ps    +60.7 to +13.2 ps
codes applied                  2                    1                    2
judged, wrong, miscounts       9, 0, 0              9, 0, 0              9, 0, 0
phase fall, model and run      46.4 and 42.9 ps     44.7 and 45.4 ps     52.8 and 47.5 ps
model_error_pct                8.09                 1.57                 11.16
pull-in failures (model)       0 of 320             0 of 320             0 of 320
=============================  ===================  ===================  ===================

Rows lock_typical, lock_every_corner, lock_every_corner_count, lock_every_corner_sign,
model_agreement and pull_in_every_phase were met at each of the three corners in these runs.

Cost of each run, from ``/usr/bin/time`` around ``signoff sim`` (CPU of ngspice and Python):

=================================  ===========  ============  ===========  ==========
Run                                CPU minutes  Wall minutes  Whole count  Ten cycles
=================================  ===========  ============  ===========  ==========
tt, first run                      66.2         47.5          9.3          25.9
ss, first run                      56.3         40.2          7.5          19.3
tt, second run                     54.5         33.5                       19.1
ss, second run                     52.0         33.2                       17.2
ff, second run                     73.0         48.6                       25.8
=================================  ===========  ============  ===========  ==========

Without the whole-top count the bench saves its CPU (7.5 to 9.3 minutes here, up to 38 at
ff in earlier runs). The count ran on the worker beside the ten cycles, so it saves little
wall time. The 14 minutes between the two runs at tt came from the machine's load, since the
same ten cycles took 25.9 and 19.1 minutes. The run's length is set by the band search, the
loop deck's open count and the ten cycles in a row (10.0, 12.1 and 25.8 minutes at ff), so at
ff the bench still takes more than the 40 minutes aimed at for three corners side by side.
