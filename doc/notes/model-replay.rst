Model replay of the ten transistor cycles
=========================================

Row model_agreement compares the phase correction of the lock bench's ten transistor cycles
with the model's replay of them from the same start. The model must not borrow its gain from
the transistor deck, or it agrees whatever its own parameters are (review row P5). So
``txpll.lock_model`` makes its own block run of the dco at the lock bench's corner and band,
and takes from the transistor deck only its start (phase and held decision) and the preset's
frequency offset.

Block run
---------

The dco runs alone, open loop, in the loop bench's ring deck (its deck builders are loaded
from benches/loop.py), loaded by the converter and stepped through fine 24, then the code on
the preset's side of 24, then the other of 12 and 36. Each window counts 20 ring cycles at the
ten cycles' own 50 steps a cycle (20 ps at 1 GHz), after 12 cycles of settling from the start
and 5 after each step of the fine lines. The deck merges the held units and cells with the
loop bench's grouping. The whole dco repeats the first two windows, and the run fails when
the two count more than 100 ppm apart.

The lock bench runs the block run at every corner beside its ten transistor cycles. It needs
only the band and the side of 24 that the preset lies on, so it starts as soon as the open
counts give the preset code, and its two decks run one after the other to keep the bench at
two ngspice processes.

The model's gain is the local gain over the span that holds the preset (24 to 36 for a preset
above 24). The replay builds a constant-gain oscillator through the preset offset at the preset
code and runs nine reference cycles with the logic's fixed-point filter and sigma-delta in
acquisition gear, on the Kp word that the bench wrote to the logic. Both the local gain and the
gain of the model's own calibration (the sequencer's counts at 12 and 36 on its oscillator) are
printed, with the word that calibration gives (``model_calibrated_kp_units``).

The written word is part of the logic's start state, like the held decision below. The replay
first ran on the word of its own calibration. At ss, with the present detector and divider
output, that word was 9859 against the 9849 the bench wrote from the open counts. After eight
cycles the replay's modulator residue stood at 0.990 units where the logic's had passed 1.0, so
the ninth code was 18 in the replay and 19 in the logic, and model_error_pct read 26.1% (fresh
clone CI of 463e7db). On the written word the replay takes the logic's codes one for one, and
the same run gives 11.3% (tt 12.8%, ff 0.3%, unchanged). The model's own gain still sets every
step, so a wrong gain still shows as a wrong correction.

Start of the replay
-------------------

The replay starts from the transistor run's state at its first regular edge, which is more than
its phase. The closed deck hands the fine lines to the logic 2 ns before that edge, and on it the
logic registers the first cycle's code from the decision it holds from reset. In acquisition gear
that code lies 4 Kp above or below the preset, and the held decision is not the same in every run.
The earlier tt runs held a late decision, while the ss run below held an early one, so its first
cycle ran on code 26 instead of 25 and its phase rose by 0.9 ps. The bench reads the held decision
from the logic's first registered output (above the preset means early), prints it as
``transistor_first_early`` and passes it to the replay. Like the start phase it is part of the
state the run starts from, not a parameter of the model.

Preset offset
-------------

In the closed run the ring periods alternate, about 998.6 and 1000.7 ps at tt. The bench used to
take each divided period's ring period as the mean of the 19 intervals between its first and last
ring edge. That leaves one interval unpaired, and because a divided period holds an even number
of ring cycles the same one is left out every time, so the offset read 60 to 77 ppm low. A
divided period holds exactly 20 ring cycles, so the bench now takes its length over 20
(``txpll.lock.ring_periods``).

The divider's latency adds a smaller error. The ring cycles that a divided period counts begin
about 2 ns before its first edge, so a period that follows a code change holds about 2 ns of the
previous code, and the first period holds code 24 from before the handover. Only the periods on
the same code as the period before are fitted (``transistor_offset_periods``), and every period is
used when fewer than two of them remain or none lies within a unit of the preset.

The bench's analysis was repeated on the saved waveforms of five lock bench runs (schematic,
``signoff sim``). The first three are the runs from before this change at tt, ss and ff, the last two are the
runs in the table of results.

===================  ==================  ===============  ==================
Run                  Ring edges inside   Divided period   Steady periods
                     (ppm)               (ppm)            only (ppm)
===================  ==================  ===============  ==================
tt, band 79          -61.1               +4.8             +2.7
ss, band 23          -46.5               +54.1            +3.2
ff, band 157         -86.9               -10.1            -24.0
tt, band 79, rerun                       +3.8             +0.7
ss, band 23, rerun                       +44.1            -4.4
===================  ==================  ===============  ==================

Both ss runs started with one period on code 26, which also holds 2 ns of code 24, and that
period set the slope of the fit. The steady periods agree with the
mean ring period on code 25 carried to the preset with the open counts' gain (-3.1 ppm in the
rerun).

Results
-------

The lock bench ran at tt, ss and ff side by side (``signoff sim signoff/txpll.toml lock --corner
CORNER``, schematic), with the ring period from the divided
period and the replay inside the bench. The held decision and the steady-period fit were added
while these runs were under way, so the bench used all periods and a late first decision. The
rows marked finished repeat the bench's analysis and the replay with the finished code on the
same saved decks and block runs.

==========================  ============  ============  ============
Figure                      tt            ss            ff
==========================  ============  ============  ============
band                        79            23            157
preset code                 25.747        25.698        25.137
preset offset (ppm)         +3.8          +44.1         +37.6
first decision held         late          early         late
phases (ps)                 +59.6 to      +60.5 to      +59.3 to
                            +7.8          +21.2         +9.9
model local gain (ppm)      376.0         365.4         354.2
model calibrated (ppm)      373.8         363.7         356.0
merged against whole (ppm)  0.002         0.006         -0.006
model phase fall (ps)       51.2          61.2          58.0
transistor phase fall (ps)  51.8          39.4          49.4
model_error_pct, bench      1.1           55.5          not printed
offset, finished (ppm)      +0.7          -4.4          +37.6
model_error_pct, finished   2.2           3.9           17.3
==========================  ============  ============  ============

The ff run did not finish. Its whole-deck count took 51 minutes at the machine's load, and
signoff stopped the bench at its 100-minute limit while the model's whole dco and the settling
run were still running, so no figure of it was printed. Its ff column comes from the bench's
analysis on the saved decks (ten cycles, open counts and the merged block run, which had
finished), and the merge check of its block run is from a separate run of the block run and
the settling run on the same netlist (19.7 CPU-minutes). On those
decks ff counted 0 miscounts and 0 wrong corrections of 7 judged, the merged loop deck came
within 18.6 ppm of the whole deck, and the settling run settled after 26 cycles from +39.4 ps.
At ff the code dithers between 24 and 25 with one cycle in three on 25, so fewer than two
steady periods lie within a unit of the preset, and every period is fitted.

The ss miss in the bench run is the start state and the offset together. The replay's first
cycle ran on code 24, 8 Kp below the transistor's code 26, and fell 13.3 ps against a rise of
0.9 ps. Its later cycles on code 25 fell 6.0 ps each against the transistor's 5.1 to 5.3 ps,
because the offset was 48 ppm high. The offline figures use the logic's integral shift of 8 (Ki
is Kp/256), which the co-simulated core in these decks has. Note that ``txpll.model.fixed`` now
shifts by 6 and the calibration aims Kp at 44 ppm, so the next lock bench run compares a model
with the new arithmetic against the co-simulated core until the lock bench runs the register
logic.

Dither
------

A few hundredths of a unit of the filter output decide whether a cycle on the next code down lands
in the nine, and one such cycle is about 7 ps, a tenth of the correction. The figure therefore
moves in steps of that size with Kp. At tt the filter output starts 0.03 to 0.05 unit above the
code and falls by Ki a cycle, so a 0.7% change of the calibrated Kp from the count quantisation
of the calibration can move one cycle in or out. With the current arithmetic (an integral step of
Kp/4 a cycle in acquisition gear, against Kp/16 in the decks' core) the replay of the ss rerun
puts such a cycle in cycle 7, and the figure rises from 3.9% to 14.7%.

Fresh-clone CI run
------------------

The lock bench in the fresh-clone run of .ci/run (schematic, logic with Ki = Kp/64 and a 44 ppm
target, model and co-simulated logic on the same arithmetic):

======  ====  ==========  ==========  =============  ===============  ===============  ========
Corner  Band  Preset      Offset      Merge check    Model gain,      Phase fall,      Error
              code        (ppm)       (ppm)          calibrated       transistor and
                                                     (ppm)            model (ps)
======  ====  ==========  ==========  =============  ===============  ===============  ========
tt      79    25.747      +4.8        0.002          376.0, 373.8     43.7, 43.9       0.39%
ss      23    25.698      -3.1        0.006          365.4, 366.2     31.5, 30.8       2.45%
ff      157   25.137      +40.6       -0.006         354.2, 356.0     41.9, 51.5       22.9%
======  ====  ==========  ==========  =============  ===============  ===============  ========

At ff both runs step the phase alternately by a large and a small amount as the code toggles
(about 7.0 and 1.5 ps in the transistor run, 8.9 and 1.8 ps in the replay), so the replay runs
about a fifth fast on every cycle. The model's local gain and Kp agree with the bench's within
0.4%, so the offset is the suspect.

At ff the code alternates between 24 and 25 on every cycle, so no period follows one of its own
code and the offset is fitted on all ten. Each divided period is labelled with its code, but
holds about 2 ns of the code before it, so the fitted slope comes out near 280 ppm a unit
against the 355 ppm of the open counts, and carried from the mean code (24.5) to the preset
(25.137) it reads the offset about 40 ppm high. Fitted against the time-weighted code of each
period (a tenth of the previous code), the same ten periods of the CI run's ff deck give a slope
of 337 ppm a unit and an offset of -0.9 ppm, and the replay with that offset gives 5.0% (44.0 ps
against 41.9). This was worked out on the saved waveform with a one-off script, not in the bench.
The bench now fits the time-weighted code, below.

Time-weighted code
------------------

The bench now labels each divided period with the time-weighted mean of the code over the ring
cycles it counts (``counted_codes`` in the lock bench, ``held_means`` in txpll.lock). A divided
edge leaves the retiming flop about 196 ps after the ring clock edge that made it, so those
cycles lie between the clock edges before the period's two divided edges, and the code is read
on a 10 ps grid between them. At tt the run started with 24.935 (the 2 ns of code 24 before the
handover) and the periods after a change read 25.934 and 25.066.

Runs with the first loop's core, each ``signoff sim signoff/txpll.toml lock --corner X``,
schematic, with the bench's own replay:

======  ============  ==============  ==================  =========  ===========================
Corner  Offset (ppm)  Replay (%)      Transistor (ps)     CPU (min)  Run
======  ============  ==============  ==================  =========  ===========================
tt      +6.8          1.2             59.6 to 15.9        none       earlier tt deck, offline
ss      +0.6          0.33            60.5 to 29.0        54.7       whole bench, 32.3 min wall
ff      +15.8         12.2            59.3 to 17.5        89.4       whole bench, 57.2 min wall
======  ============  ==============  ==================  =========  ===========================

At ff the offset falls from +40.6 to +15.8 ppm and the row is met with 7.8 points to spare. The
earlier one-off estimate of -0.9 ppm assumed that every period after a change held 2 ns of the
previous code, where the measured share includes the flop's delay and varies from period to
period. The bench now fits every divided period, so ``transistor_offset_periods`` is ten. The
lock bench now runs the register-driven logic (note on the lock bench on the register-driven
logic), and its runs are given there.

Earlier offline runs at tt
--------------------------

Before the bench called it, ``txpll.lock_model.model_agreement`` was run outside signoff on the
header, leaf netlist and ten-cycle figures of an earlier tt lock bench run (band 79, preset
26.7382, offset -6.82 ppm as the bench then read it, phases from +59.88 to -6.30 ps). With 12
cycles of settling before the first window it gave a local gain of 376.44 ppm, a calibrated
gain of 378.93 ppm and 26.3%, in 11.3 CPU-minutes, nearly all of it and 3.1 GB of memory for the
whole dco. The whole dco gave the same local gain as the merged one to 0.01 ppm. With the offset
from the divided periods (+70.0 ppm) the same replay gave 5.4%.

With 6 cycles of settling the first window read 27 ppm slow. The ring period creeps from 999.21
ps at the seventh cycle to 999.01 ps at the twentieth, while a step of the fine lines settles
within four cycles (1001.42, 996.36, 994.69, 994.50 ps after the step from 36 to 12), so the block
run now settles for 12 cycles first and 5 after each step.

The first cycle of a transistor run falls about 1.6 ps more than the replay, because its divided
period still counts about 2 ns of code-24 cycles through the divider's latency. That is 2% of
the correction and is left out of the replay.
