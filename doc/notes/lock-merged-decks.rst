Lock bench on merged decks
==========================

The lock bench runs every deck of the analog top in one form, the loop deck: the top with the
co-simulated logic and a running reference, at 50 steps a ring cycle. The decks differ in
which lines come from sources and in how the dco's held units are merged.

==============  ===============================  ===========================================
Run             Netlist                          What it does
==============  ===============================  ===========================================
``ring``        merged, fine 24 held             band search in one transient, then 20
                                                 cycles at fine 24 on the chosen band
``open_loop``   merged, units near the preset    20 cycles at fine 24 and at two codes that
                alone                            bracket the target, the divider's duty
``loop``        the same as ``open_loop``        ten reference cycles closed, from the preset
``start_up``    32 drift cells, no ring          the start-up writes
``settle``      behavioural ring and divider     settling run, 2000 cycles
==============  ===============================  ===========================================

Merging
-------

``txpll.merge`` turns the dco's instances that hold one state through a run into one
instance of a scaled copy of the cell. The bench maps the lines it holds together onto one
net, and the merged net is driven from the top-level line of the first port mapped onto it,
so the logic and the sources drive the lines as they would for the whole top.

* The drift rows and columns are held low in every run once the latches are set by
  ``.ic``, so they merge into ``drift_rows`` and ``drift_cols``. The 32 cells become six
  groups (set or cleared, on each stage), and each group's ``.ic`` goes to its first member.
* In the ring deck the fine lines are held at 24, so the units merge into six groups (on or
  off, on each stage).
* In the loop deck every unit from 4 below the lower of 24 and the lower bracketing code up
  to 4 above the higher of 24 and the upper code stays alone, and the rest merge into
  ``fine_on`` and ``fine_off``. Over the ten cycles the code moves by the proportional step
  (about one unit in acquisition gear) and the sigma-delta's unit either side.

At tt the dco's kit device lines were 3371 whole, 791 in the ring deck and 1211 in the loop
deck (lone units 14 to 28).

Mismatch samples (``SIGNOFF_SEED`` set) get the whole top everywhere, because a merged group
draws one mismatch for all its members.

The check
---------

The merged decks are checked against the whole top by a test (tests/test_lock_merge.py),
not by a simulation in the bench. It runs the benches' structural check (``txpll.structure``,
see the note on merged dco decks) on the whole top and each merged top. A top net of the whole
deck is labelled by the net that drives its dco port in the merged deck, so the fine lines of
a group all carry the group's line. Every scaled value in these decks prints in full, so
capacitance and conductance must agree to 1e-9 rather than the check's usual tolerance, and
every kit line must keep m equal to mult. The decks checked are the band search's deck, the
loop decks of rings 1% slow, on target and 1% fast at fine 24, and the loop deck with every
unit alone (0 to 48). The test also shows that a group scaled by one unit too many, or a unit
put into the wrong group, fails. The osc bench's whole-dco count stays as the one merge check
in simulation at each corner.

Merging is exact only while the lines of a group carry the same level. The ring deck holds
fine 24 and the open counts apply codes inside the lone units by construction, and the bench
fails a ten-cycle run whose applied codes leave the lone units.

The bench still compares its two merged decks at fine 24, the band search's last count
against the loop deck's first window, and fails above 100 ppm (``deck_check_ppm``). Both start
from the same band, code and drift state, so a difference there comes from how a deck starts.
That is how the first register-driven form of the bench failed at ss (note on the lock bench
on the register-driven logic).

Up to the first runs on the register-driven logic with held band lines, the whole top also
ran the loop deck's open count at fine 24 in the bench (``open_whole``), at 7 to 38 minutes a
corner. The merged decks counted within 24.5 ppm of it in every run, and within 16.0 ppm (tt)
and 20.3 ppm (ss) in those last runs.

Preset, gain and duty
---------------------

The ring deck's count at fine 24 places two codes 3 units either side of the code that a gain
of 360 ppm a unit predicts, the middle of the allowed 290 to 430 ppm, so the bracket holds for
any gain in that range. The preset is interpolated on a log scale between the two counts of
the loop deck, and the bench fails if they do not bracket the target. The same two counts
give the local fine gain, which sets Kp for the target of the sequencer's gain calibration
(``txpll.model.calibration.KP_TARGET_PPM``, 65 ppm) and is printed as ``ring_fine_ppm``.

The settling run's behavioural oscillator takes its table from the loop deck's three counts,
and its divider stays high for the number of ring cycles nearest to the duty of the
transistor divider in the ``open_loop`` run (``div_duty``, ``settle_high_cycles``).

The preset's frequency offset is read from the ten cycles themselves. Each divided period holds
exactly 20 ring cycles, so its length over 20 is its mean ring period. The log of that mean
frequency is fitted against the applied code, and the fit at the preset code gives
``preset_error_ppm`` (see the note on the model replay for why the ring edges inside the
period are not used).

Level files
-----------

The bench copies ``dco``, ``mmd`` and ``txpll_analog`` into its run folder when it starts and
builds every deck from the copies. In the first run at tt the dco level was rewritten 9
minutes into the run, and the whole deck, built 12 minutes later from the new level with the
old leaf netlist, stopped on a fine unit with too few nodes.

Runs
----

The run at tt was ``signoff sim`` on the schematic (band 80), with the machine at a load of
11 to 13 on 8 cores. Its whole count stopped on the rewritten dco level, so the whole count
was run again on the same leaf netlist and the dco level of that run, and the bench's analysis
was then run on the saved outputs. Wall-clock times of the ngspice runs, one thread each:

===============  ===========  =========  ==================================================
Run              Time points  Minutes    Result
===============  ===========  =========  ==================================================
``ring``         10407        8.1        band 80, fine 24 at 0.9990709 GHz
``open_loop``    6632         12.5       fine 24, 18 and 25 at 0.9990474, 1.0009068 and
                                         0.9987610 GHz, duty 0.4997, gain 306.6 ppm a unit
``open_whole``   6629         31.1       0.9990464, 1.0008958 and 0.9987560 GHz
``start_up``                  12.7       all 32 latches written to mid code
``loop``         17077        27.0       started 4 ns off lock (see the note on the
                                         closed run's start); 30.4 minutes for the rerun
``settle``                    12.7       settled after 433 cycles from +39.3 ps
===============  ===========  =========  ==================================================

The bench now fails when the ten cycles do not start within 30 ps of their aimed +60 ps or
their phase error does not fall, because the sign row says nothing about a run out of lock.
The preset at fine 20.96 left the ring 154 ppm slow in the rerun of the ten cycles, within one
proportional step of 0.85 units (about 260 ppm).

The merged decks counted within 24.5 ppm of the whole deck (ring deck +24.5 ppm at fine 24,
loop deck +1.0, +11.0 and +5.0 ppm at fine 24, 18 and 25). The bench ran about 60 minutes at
this load, against 40 for its budget. The longest parts are the whole deck's check count and
the ten cycles, and both take about 76 time points a nanosecond (see the note on the step
density), so three corners side by side do not fit 40 minutes yet.

At ff (the bench's ring and open-count decks run outside signoff on the same cells) the merged
band search needed true gmin stepping once and finished in 14.9 minutes on band 157, with fine
24 at 0.9986169 GHz. The loop deck's open count then took 8.8 minutes: fine 24, 17 and 24
again at 0.9986005, 1.0005979 and 0.9986279 GHz, a gain of 282 ppm a unit, a preset of 19.12
and a duty of 0.4996. The ten cycles, the whole count, the start-up writes and the settling
run were not run at ff, and nothing was run at ss.

Runs at ss and ff
-----------------

``signoff sim signoff/txpll.toml lock --corner ss`` and ``--corner ff`` were run side by side
on the schematic, with the band search ending its trials on edges and the fine handover on
the digital side (see their notes), while the machine ran about nine other ngspice decks.
Both met lock_every_corner, lock_every_corner_count and lock_every_corner_sign.

=============================  ===================  ===================
Figure                         ss (125 C)           ff (-40 C)
=============================  ===================  ===================
band, fine 24 (whole deck)     23, 1.00093 GHz      157, 1.00089 GHz
fine gain                      371.1 ppm a unit     354.4 ppm a unit
preset, its offset             26.555, -46.5 ppm    26.595, -86.9 ppm
largest merge check            22.5 ppm             11.0 ppm
settling run                   settled after 462    settled after 413
                               cycles from +39.1 ps cycles from +39.4 ps
ten cycles                     +60.2 to +14.4 ps    +59.0 to +10.2 ps
judged, wrong, miscounts       9, 0, 0             7, 0, 0
wall minutes, CPU minutes      47.6, 58.8           67.9, 98.8
=============================  ===================  ===================

Wall-clock minutes of each part (ngspice, one thread each, two at a time):

===============  =====  =====
Part             ss     ff
===============  =====  =====
``ring``         6.7    13.1
``open_loop``    10.3   16.6
probe and loop   24.3   32.1
``settle``       6.2    6.0
``start_up``     14.0   15.7
``open_whole``   19.3   37.7
===============  =====  =====

At ff every deck of the dco needs true gmin stepping for its operating point (about a minute
of the merged deck), and the ring runs with more time points a nanosecond. The two threads of
the bench take about the same time at ff, 67.8 minutes for the ring, open count, ten cycles
and settling run, and 66.5 for the ring, start-up writes and whole count. So dropping the probe
alone would not shorten the run there.
