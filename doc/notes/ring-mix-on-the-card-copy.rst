Ring load mix on the xhigh_po card copy
=======================================

Each ring load is a high_po strip group in series with an xhigh_po strip group, and the bias
reference uses the same mix, so the swing follows the resistor corners. The xhigh_po body falls
by about 2.5e-3 /K as it warms, which cancels the slowing of the pair, the tail and the arrays
with temperature. The share of the load in xhigh_po body therefore sets the ring's frequency TC.

Once the benches simulated the body with its card's own TC (note on the xhigh_po body TC
through a run-time copy of its card), the old mix of 0.227 of the load in body left the ring at
-152.2 ppm/K at tt and -132.5 at ss. The mix was chosen again on that copy, and with it the
pair, because more body lowers the load most where the ring has least gain, at ff devices,
1.71 V, 125 C and the low resistors (the crossing ff_hot_low).

Installed
---------

========================  ==================================  ==================================
Cell                      Before                              Installed
========================  ==================================  ==================================
osc_stage, high_po        2 x 4.05 by 1.89 um, about 127 ohm  2 x 4.05 by 1.54 um, about 113 ohm
osc_stage, xhigh_po       5 x 8.13 by 0.86 um, about 48 ohm   7 x 5.73 by 1.13 um, about 62 ohm
                          (40 of it body)                     (54 of it body)
osc_stage, body share     0.227                               0.309
osc_stage, pair           80 um (m = 40)                      96 um (m = 48)
bias, one of three legs   0.69 by 14.05 um high_po and 0.69   0.69 by 12.37 um high_po and 0.69
                          by 0.74 um xhigh_po, body 0.226     by 0.99 um xhigh_po, body 0.310
========================  ==================================  ==================================

The load stays at about 174 ohm at tt and the bias legs at about 9.5 kohm, so the tail
current and the power at tt are unchanged. The xhigh_po strips now use 5.73 um, one of the
kit's fixed widths, at about the same total width as before (seven strips against five of
8.13 um). Resistances and shares are from the kit's nominal formulas (txpll.load_mix).

Figures
-------

Every figure is schematic. The loop bench's figures come from ``signoff sim
signoff/txpll.toml loop --corner CORNER`` on the cells of each attempt. The scratch decks use the
benches' own deck functions outside signoff, on the card copy of signoff's tt header and of
headers written the same way for the other corners:

* the loop bench's temperature decks (merged dco, near 1.0 GHz, fine 24, drift at mid, 20
  cycles at -40 and 125 C) for the TC. At tt on the 80 um pair they agreed with the loop
  bench's own decks within 3 ppm.
* the osc bench's curve deck at one band (band channel simulated, 12 cycles of start, then a
  step from fine 0 to 48) for the swing and the settling factor at band 255 at ff_hot_low, and
  for the mean fine gain at ss band 63. The swing and the factor are the osc bench's own
  (``slow_swing_mv``, ``slow_settle_factor``), and the factor is also given as fitted from the
  deck's start.

From 0.227 to 0.289 of body on the 80 um pair the TC at tt rose by 158 ppm/K, about
+25 ppm/K for each 0.01 of body share, and 8 um more pair moved it by about -55 ppm/K.

Attempts
--------

The swing and the two settling factors are those of band 255, fine 48 at ff_hot_low.

=====  ======  ========  =======  ========  =========  ======================================
Pair   Body    TC at tt  Swing    Factor    Factor     Result
(um)   share   (ppm/K)   (mV)     after     from the
                                  the step  start
=====  ======  ========  =======  ========  =========  ======================================
80     0.227   -152.2    100      0.97      0.75       before, TC too negative
80     0.289   +5.9      stops                         ring stops at ff_hot_low
96     0.289   -49.5     242      0.66      0.57       TC at the edge of the aim
96     0.309   +4.4      237      0.67      0.57       installed
104    0.289             275      0.57      0.49
104    0.321             269      0.58      0.50       not kept, fine gain at ss
112    0.289             297      0.51      0.43
112    0.330             291      0.50      0.44       not kept, fine gain at ss
=====  ======  ========  =======  ========  =========  ======================================

The TCs of 0.227 (commit c4af8e8), 0.289 and 0.309 are the loop bench's tc_sim_ppm_per_k at
tt, and -49.5 is from the scratch decks. The attempt on 80 um with 0.289 cost 11.9
CPU-minutes of loop bench. On the installed cells the scratch decks gave +3.6 ppm/K at tt,
+43.7 at ss (band 52) and -25.4 at ff (band 145), within 3 ppm/K of the loop bench.

On the 80 um pair with 0.289 of body the ring at ff_hot_low band 255 swung 0.7 V after its
start and then decayed, to 69 mV by the end of the deck, so the osc bench would stop there.
The old mix on the same pair ran, but at 100 mV, the bench's own limit for a running ring, and
its period error after the step fell by only 3% a cycle. The card copy alone had already put
the 80 um pair at the edge of oscillation at this crossing.

A wider pair buys the gain back. It lowers the fine gain, because its capacitance adds to
every ring node. The curve decks at ss band 63 gave a mean fine gain of 287.3 ppm on the old
cells, 284.7 on 96 um with 0.309 of body, and 283.0 on 104 um with 0.321. The osc bench at ss
on the installed cells puts the lowest local gain at 263.5 ppm, just over the plan's 263, so
104 um and more were not kept. The extra body costs little gain at the crossing (242 against
237 mV on 96 um).

Installed cells at tt, ss and ff
--------------------------------

The loop bench (``signoff sim signoff/txpll.toml loop --corner CORNER``) and the osc bench
(``signoff sim signoff/txpll.toml osc --corner CORNER``) on the installed cells, commit
7661f43. The CPU-minutes are the user and system time of each whole ``signoff sim``.

=============================  ==============  ==============  ==============  ============
Figure                         tt              ss              ff              Plan
=============================  ==============  ==============  ==============  ============
tc_sim_ppm_per_k               +4.4            +44.9           -23.2           aim +-50
tc_flat_body_ppm_per_k         -640.7          -649.6          -622.4
Target band                    91              53              149
drift_spare_pct                93.75           87.5            93.75
jitter_ps                      5.11            5.37            3.91
jtf_bw_min_mhz, max            1.434, 2.118    1.896, 2.394    1.654, 2.162    0.63, 2.375
Loop CPU-minutes               13.9            13.6            16.3
fmin_ghz                       0.610           0.530           0.747           0.79 at ff
fmax_ghz (band 0)              1.559           1.319           1.917           1.2 at ss
fine_ppm_min, max              267.8, 435.7    263.5, 418.0    268.0, 435.2    263, 475
core_mw                        16.90           13.47           21.76           17 at tt
slow_swing_mv                  504             397             538
slow_settle_factor             0.096 (step)    0.235 (step)    0.069 (start)
Osc CPU-minutes                25.2            22.3            32.7
=============================  ==============  ==============  ==============  ============

Every row of both benches is met at the three corners. Against the plan, the TC is inside
+-50 ppm/K at all three, though ss is only 5 ppm/K from its edge, and the reach, the fine gains
and the core power at tt keep their margins. The lowest fine gain at ss (263.5 ppm) is 0.5 ppm
over the plan's 263. The highest jitter-transfer bandwidth at ss, 2.394 MHz, is 4.2% inside
the row's 2.5 MHz, short of the 5% that the plan asks (2.338 MHz on the old cells on the copy).
The drift array now uses at most 2 of 16 cells over 100 K at ss.

The crossings on these cells are in the note on the crossings of the corner ranges.
