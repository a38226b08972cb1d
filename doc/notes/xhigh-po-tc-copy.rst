xhigh_po body TC through a run-time copy of its card
====================================================

ngspice builds the body of sky130_fd_pr__res_xhigh_po as a behavioural resistor, because its
resistance is an expression of ``v()``, and a behavioural resistor ignores the tc1 and tc2 of
its card (see the note on xhigh_po's TC). The heads are plain resistors and keep theirs. Every
bench now runs on a copy of the kit's card in which the body carries its own TC, so the ring
load and the bias reference move with temperature as the kit documents.

How the copy is made
--------------------

``txpll.spice.Corner.from_env`` calls ``txpll.resistor_tc.card_copy``, which writes two files
into ``resistor_tc/`` of the bench's run folder. They are made at every run and never
committed.

* A copy of the kit file that defines the xhigh_po card (``models_resistors.spice`` of the
  combined continuous models). The body's ``r = {...}`` is multiplied by
  ``1 + tc1*(temper - tnom) + tc2*(temper - tnom)**2``, where tc1, tc2 and tnom are read from
  the card's own ``.model resbody`` line. ngspice evaluates ``temper`` inside a behavioural
  resistor at every temperature of the run.
* A copy of signoff's header that includes the file above in place of the kit's. Its
  ``.temp``, ``.option seed`` and parameters are kept.

The kit gives the body tc1 = -1.47e-3 - 5e-7 rs, so the copy follows the corner's sheet
resistance: -2.47e-3 /K at the nominal 2000 ohm/sq and -2.62e-3 /K at the high resistor
corner (2300 ohm/sq, ss). tc2 is 2.7e-6 and tnom 25 C. Note that the body at 27 C is then
0.5% lower than on the kit's own card, because the card's resistance is given at 25 C.

A card that is missing, defined twice, or not understood (a coefficient missing or not a
number or a braced expression, no single body resistor with an ``r = {...}``) stops the bench.
Signoff's own header stays reachable as ``Corner.kit_header``. Every other header that a bench
writes (the loop bench's temperature headers, the hand-off bench's nominal header, the band
channel's netlist copy) is made from the copy.

Check
-----

``tests/test_resistor_tc.py`` runs a lone 0.69 by 10 um strip at 1 uA, tt, on both headers.
The heads' share is taken from the kit's own run with the heads' card, and the body on the copy
must then follow the body's card within 1e-5.

===========  =================  ==========  ==========================
Temperature  Kit's card (ohm)   Copy (ohm)  Copy against the card's TC
===========  =================  ==========  ==========================
-40 C        31538.1            36930.5     -2.9e-7
25 C         31543.1            31543.1     0
125 C        31511.3            24612.3     +3.0e-7
===========  =================  ==========  ==========================

From -40 to 125 C the strip moves by -0.085% on the kit's card (its heads alone, 184 ohm) and
by -33.36% on the copy, against -33.44% for the body's polynomial alone.

Loop bench on the copy
----------------------

The loop bench's temperature decks now run on the copy, so ``tc_sim_ppm_per_k`` and the drift
rows (drift_hold, drift_spare) judge the ring with the kit's TC on every resistor. The same
target deck also runs at each temperature on signoff's own header, which gives
``tc_flat_body_ppm_per_k``, the TC with the body held flat as before, and the frequencies
``f_flat_body_*``. The analytic add-back (``tc_kit_estimate_ppm_per_k``) is dropped, because
the simulated figure replaces it. These decks add about 144 CPU-seconds at tt
(59, 49 and 36 s of wall time, one ngspice thread each) and 68 at ss, where the corner's own
temperature is 125 C and the curve has two points.

Runs of the loop bench on the schematic (``signoff sim signoff/txpll.toml loop --corner tt``,
then ``--corner ss``, at commit c4af8e8):

============================  ===========================  ===========================
Figure                        tt                           ss
============================  ===========================  ===========================
tc_sim_ppm_per_k (copy)       -152.2                       -132.5
tc_flat_body_ppm_per_k        -624.4                       -640.2
f at -40 / 27 / 125 C (GHz)   1.00836 / 0.99811 / 0.98335  1.01958 / no deck / 0.99753
same, signoff's header (GHz)  1.04235 / 0.99715 / 0.94030  1.05649 / no deck / 0.95058
drift_unlocks (drift_hold)    0                            0
drift_spare_pct               81.25                        81.25
jitter_ps                     4.438                        5.514
jtf_bw_min_mhz                1.718                        1.869
jtf_bw_max_mhz                2.167                        2.338
jtf_peaking_db                0.711                        0.677
CPU-minutes of the whole sim  16.2                         11.7
============================  ===========================  ===========================

By the kit's coefficients the ring drifts at a fifth to a quarter of the rate that ngspice
showed on the kit's own card. The model's drift runs over 100 K now use at most 3 of the 16
cells on either side of mid at both corners. With the flat body they used 13 at tt and 14 at ss
(18.75 and 12.5% spare, loop bench in the fresh-clone CI run of c8743c8, schematic). The
add-back that the bench printed before (0.227 of the load times the body's tc1, -64 ppm/K at tt
and -88 at ss, loop bench in the fresh-clone CI run of ccf5f96, schematic, on the same cells)
was about 90 ppm/K less negative than the copy at tt and 45 at ss. It took the ring's
frequency as 1/R of its load alone. The difference was not taken apart.

Oscillator bench on the copy
----------------------------

At ss (125 C) the body is about a quarter below its value on the kit's own card, and both ends
of the reach rise. The osc bench at ss on the schematic (``signoff sim signoff/txpll.toml
osc --corner ss``, commit c4af8e8, 22.7 CPU-minutes) gave:

======================  =================  ==========================================
Figure                  On the copy        Before the copy (fresh-clone CI of c8743c8)
======================  =================  ==========================================
fmin_ghz, fmax_ghz      0.518, 1.303       0.493, 1.243
fine_ppm_min, _max      268.2, 426.8       266.0, 430.5
======================  =================  ==========================================

Every osc row (range_low, range_high, band_overlap, fine_gain_low, fine_gain_high) is still met
there. The tt and ff corners of the osc bench and the other benches were not rerun on the copy.

Cost
----

The loop runs took 11.6 minutes of wall time at tt and 9.3 at ss, and the osc run 11.4, with
two workers each while other runs shared the machine. The CPU-minutes above are the user and
system time of the whole ``signoff sim`` (the loop bench itself printed 14.7 and 10.3, the osc
bench 22.6).
