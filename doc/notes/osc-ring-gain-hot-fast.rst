Ring stopped at ff, 1.71 V, 125 C with the low resistors
=======================================================

What failed
-----------

The osc bench at the crossing ff_hot_low (ff devices, 1.71 V, 125 C, low resistors and
capacitors; ``make crossings``, configuration benches/crossings.toml) stopped after its first
two curve decks on the rebuilt arrays with a 72 um input pair: band 0 ran at 1.733 GHz (fine
0) with a differential swing of only 140 mV peak to peak, and band 255 did not run at all.

Scratch merged dco decks built with the osc bench's deck functions (schematic, 12 cycles of
start, the band channel simulated unless a line says otherwise) then found:

=======================================================  ==========================
Deck                                                     Result
=======================================================  ==========================
bands 64, 128, 160, 192, 224, 240, 255                   ring stops
bands 192 and 255, kit's quasi-static cards              ring stops
band 192, 60 cycles of start                             swing decays about 25% every 10 ns
band 64, nominal resistors and capacitors                1.097 GHz
band 64, 1.89 V                                          1.289 GHz
band 64, 27 C                                            1.328 GHz
ss_passives_low (ss, 1.71 V, 125 C, low passives),       1.616, 1.187 and 0.655 GHz
bands 0, 64, 255
=======================================================  ==========================

Cause
-----

The stage has too little gain at that crossing. The ring stops with the kit's quasi-static
cards too, so the band channel is not the cause, and its swing decays from the start instead
of growing slowly. Each of the three conditions alone (heat, low supply, low resistors) leaves
the ring running, so only their sum takes the stage gain below the ring's need. The low
resistors lower the load, and the tail current, set by a resistor of the same mix, rises by
the same factor, so the swing holds while gm R falls, by the square-root law about as the
square root of the resistance. Heat lowers the pair's mobility as well. The rebuild for the
channel cut the load from 239 to 174 ohm for the reach and widened the pair only from 64 to
72 um, which by the same law leaves about 14% less stage gain than the first loop's ring had,
and that ring ran at this crossing on the kit's cards. Why the ss devices still run at the
same crossing (ss_passives_low) was not taken apart. The gain was not measured directly; the
decks show only whether the ring runs and with what swing.

Fix
---

A wider pair raises gm at the same current and adds only gate capacitance. The same scratch
decks at ff_hot_low (swing as differential peak to peak over the last 30% of the deck) and at
ss band 0, fine 0 (the plan's reach budget of 1.2 GHz):

=========  ============  ============  ============  ==============
Pair       ff_hot_low    ff_hot_low    ff_hot_low    ss band 0
           band 0        band 128      band 255      (GHz)
=========  ============  ============  ============  ==============
72 um      140 mV (1)    stops         stops         1.248
88 um      286 mV        249 mV        243 mV        1.237
96 um      314 mV        284 mV        281 mV        1.231
108 um     341 mV        317 mV        314 mV        1.221
=========  ============  ============  ============  ==============

(1) From the crossing run's own curve deck (12 cycles of start), the others from scratch decks
with the band channel simulated.

The pair was first widened to 96 um (m = 48), which kept 2.6% over the reach budget at ss
band 0. The loop bench at ss on it (``signoff sim signoff/txpll.toml loop --corner ss``,
three-unit bias cell) then missed drift_spare: the wider pair had moved the ring's TC further
negative, so the drift array spent more cells over the 100 K changes. The same bench on three
pairs at ss:

=========  ==============  ==============  ===============  ===============
Pair       tc_sim          tc_kit          drift_spare_pct  Bias cell
           (ppm/K)         (ppm/K)
=========  ==============  ==============  ===============  ===============
72 um      -616            -55             18.75            four units
80 um      -650            -88             12.5             three units
96 um      -702            -141            6.25 (missed)    three units
=========  ==============  ==============  ===============  ===============

The bias cell's units do not move the TC (same current density, same nbias). The pair is now
80 um (m = 40). At ff_hot_low the osc bench's curve on it ran at every band, with about 180 mV
of differential swing at the slow bands (curve decks of ``make crossings``, note on the
crossings), about half of what ss has at its own corner, so the margin there is small. At ff
the loop bench met every row (drift_spare 25%, no loss of lock). The fine gain falls by about
the pair's share of the node capacitance, which the osc bench judges at every corner.

The mix that nulled the ring's TC by the kit's coefficients (R3-8) was set on the 72 um pair,
and on 80 um the kit-coefficient TC at ss is -88 ppm/K. Moving more of the load into xhigh_po
body would bring it back toward zero, but it lowers the load when hot, and with it the gain at
this very crossing, so the pair, the load and the mix must be chosen again together. That is
left open (pending review-mix-tc). A load of 15% more resistance also ran at ff_hot_low (0.645
GHz at band 255) but cost 7.8% of the frequency at band 0, which the reach budget at ss can't
afford.

The crossing stays a run of ``make crossings`` (note on the crossings), whose osc part was
run again on the 80 um pair. The first gain step counted after the drift write at band 63
read 86.7 ppm there, because the ring had not settled (the period moved by 322 ppm within the
window). The ring's period error falls to 0.77 of itself each cycle at this crossing, against
a tenth at tt and ff, so the osc bench now waits 30 cycles from its start and 24 after the
write. The crossing then met every row, with a lowest gain of 270.2 ppm (note on the
crossings). The slow settling is what is left of the small gain margin here.

On the card copy
----------------

With the xhigh_po body's own TC simulated, the load at this crossing falls further, and the 80
um pair with the old mix ran at band 255 with only 100 mV of swing. The pair is now 96 um with
0.31 of the load in xhigh_po body, which holds the ring's TC near zero and runs the crossing
with 237 mV at band 255 and a settling factor of 0.67 (notes on the ring load mix on the
xhigh_po card copy and on the crossings).
