Band array with short gate capacitors
=====================================

The drawn band array loses its reach once the channel of its 3.8 um gate capacitors is
simulated (see the note on channel resistance of the band devices). We looked for an array
whose devices are short enough that the channel no longer matters, together with the ring
and tuning-cell changes that win back the speed and the fine gain. Every figure below is
schematic, from merged dco decks built with the osc bench's deck functions and the
band_channel bench's forms and measures (drift at mid code, 20 counted cycles after 23 of
start and settling, 50 steps a cycle), run on copies of the cells by a scratch driver that
is not kept in the project. None of the project's cells has been changed.

Best candidate
--------------

The candidate called f10 below meets both reach budgets at ss and ff with the channel
simulated, starts at every code counted, and keeps the mean fine gain at drift mid code
inside 290 to 460 ppm at every quarter end. It has no margin left on the fine gain once the
drift states are counted (see open points).

============  ================================================================================
Cell          Change against the project's cells
============  ================================================================================
band_array    every gate capacitor a 0.8 um nfet_01v8_lvt, the LSB 1.494 um wide and every other
              device 2.988 um wide (two LSBs), in today's binary and unary counts, which
              switches about 1.45 times today's capacitance
osc_stage     load strips 0.75 times today's resistance (high_po 3.8 um wide, xhigh_po 7.64 um
              wide, lengths unchanged), tail of 31 bias copies (3.1 mA), input pair 72 um
              (m = 36)
fine_unit     gate capacitors 0.42 by 0.18 um (today 0.15 um), counts unchanged
drift_cell    gate capacitors 0.42 by 0.32 um at half the count (m = 32 and 8), so one
              device stands for two fine devices
============  ================================================================================

Devices
-------

A single-device AC run sets the trade (gate at 1.35 V, drive line at 0 V for on and at vdd
for off, 0.8 GHz, not kept in the project). The off share is the capacitance with the line
high over what the device switches.

====================================  ==============  ==========  =========
Device (ss, 125 C)                    Switched (fF)   Off (fF)    Off share
====================================  ==============  ==========  =========
nfet_01v8, 0.42 by 3.8 um (drawn)     10.19           2.18        0.214
nfet_01v8, 0.42 by 1.9 um (LSB)       4.99            1.27        0.254
nfet_01v8, 1.0 by 0.8 um              5.04            1.37        0.271
nfet_01v8_lvt, 1.0 by 0.8 um          4.83            1.24        0.257
nfet_01v8_lvt, 2.0 by 0.8 um          9.99            2.49        0.250
nfet_01v8_lvt, 1.0 by 0.9 um          5.46            1.34        0.245
nfet_g5v0d10v5, 1.0 by 1.0 um         1.80            1.25        0.698
nfet_05v0_nvt, 1.0 by 0.9 um          1.95            0.81        0.417
====================================  ==============  ==========  =========

A short thin-oxide device carries a fifth more off load than the drawn one for what it
switches, and a wide lvt gate does best. Thick-oxide devices are no use here. The kit MIM
was not tried again, because its corner spread broke the reach before (see the note on band
reach at ff and ss).

The tuning units turned out to be the larger lever. At tt the fine unit's 0.42 by 0.15 um
device switches 0.32 fF and holds 0.31 fF when off, and the drift cells put about 1200 of
them on every node. Longer devices switch much more for little more off load:

==============  ==============  ==========  =========
Length (tt)     Switched (fF)   Off (fF)    Off share
==============  ==============  ==========  =========
0.15 um         0.319           0.311       0.98
0.18 um         0.394           0.334       0.85
0.25 um         0.600           0.355       0.59
0.32 um         0.796           0.387       0.49
==============  ==============  ==========  =========

One 0.32 um device switches 1.0%, 0.4% and 1.1% more than two 0.18 um devices at tt, ss
and ff, so the half-count drift cell still holds sixteen fine units to about 1%, with 42%
less off load than two 0.18 um devices.

Channel
-------

With 0.8 um band devices the channel's share stays under 1%. Every on device was split in
two (band_channel forms series_2 and control_2), at band 255 and fine 48:

=========  =======  ===========  ============  =============  ===========
Candidate  Corner   Drawn (GHz)  Series (GHz)  Control (GHz)  Channel
=========  =======  ===========  ============  =============  ===========
f4         ss       0.47199      0.45930       0.45536        +0.87%
f4         ff       0.73924      0.71449       0.71027        +0.59%
f10        ss       0.47522      0.46209       0.45798        +0.90%
f10        ff       0.74680      0.72103       0.71657        +0.62%
=========  =======  ===========  ============  =============  ===========

The split itself runs 2.7% to 4.0% below the drawn array, because each inner end adds the
model's overlap, so the channel is read as series against control. The reach figures with
the channel are the drawn array raised by that share.

Results
-------

Reach codes (range_high at band 0 and fine 0, range_low at band 255 and fine 48):

==========  ==========  =============  =============  ==========  ========  ========
Candidate   ss band 0   ss band 255    ff band 255    ff band 0   Swing at  Core at
            (GHz)       (GHz)          (GHz)          (GHz)       ss (mV)   tt (mW)
==========  ==========  =============  =============  ==========  ========  ========
drawn       1.125       stops          0.963                      489       13.95
f4          1.202       0.472 (0.476)  0.739 (0.744)              394       15.97
f7          1.166       0.488          0.766                      395       15.97
f9          1.322       0.507          0.798          2.131       394       15.97
f10         1.278       0.475 (0.480)  0.747 (0.751)  2.060       393       15.97
f11         1.208       0.447          0.703                      392       (14.95)
f12         1.250       0.478          0.751                      392       14.96
==========  ==========  =============  =============  ==========  ========  ========

The drawn row is the channel-split array from the channel note (its swing that of the
unsplit array at band 80), with today's core power.
Figures in parentheses include the channel's share. Every ring ran at every code counted,
with its swing steady to within 1 mV over the window. The core power is the supply of the
dco and its bias over the counted cycles at tt, the same for every band. f11 was not run at
tt, and its figure is that of the same ring with f2's arrays. f12's ff band 255 is 0.755 GHz
with the channel share of f10 at ff, which was not counted on f12 itself.

Mean fine gain over the array in ppm a unit (fine 0 against fine 48, tt, drift at mid code):

==========  ======  ======  ======  ======  ======  ======  ======  ======
Band        0       63      64      127     128     191     192     255
==========  ======  ======  ======  ======  ======  ======  ======  ======
f4          348.3   251.9   313.7   245.7   293.8   241.8   281.6   238.7
f5          387.8   289.6           287.2
f7          416.4   310.8                                           306.0
f9          474.4   340.0                                           318.5
f12         478.1   341.9                                           319.8
f10         459.0   324.1   403.1   311.5   372.5   303.5   353.0   298.3
==========  ======  ======  ======  ======  ======  ======  ======  ======

For comparison, the last osc run at ff on the project's cells gave local gains of 405 ppm at
band 0 and 309 ppm at band 63 (fine 0 to 1, drift mid). The overlap at the quarter steps
(bands 63 to 64, 127 to 128 and 191 to 192, tt) is 2.69, 3.51 and 4.33 band steps for f10,
and 2.03, 2.72 and 3.40 for f4.

Candidates
----------

Every candidate uses the 0.8 um lvt band devices. The ring buys speed with current and a
lower load, and the swing at ss falls from 490 to about 390 mV because the stage gain drops
with the load.

==========  ========================================================  =========  =========
Candidate   Changes                                                   ss band 0  ss band
                                                                      (GHz)      255 (GHz)
==========  ========================================================  =========  =========
lvt08       band devices only, today's switched capacitance and ring  1.069      0.473
fast        band 1.2 times, load 0.88 times, tail 29, pair 68 um      1.124      0.466
f2          band 1.33 times, load 0.80 times, tail 29, pair 68 um     1.163      0.466
f3a         band 1.36 times, load 0.75 times, tail 31, pair 72 um     1.221      0.487
f3b         f3a with a 68 um pair (swing 382 mV)                      1.224      0.487
f4          band 1.42 times, load 0.75 times, tail 31, pair 72 um     1.202      0.472
f5          f4 with fine and drift devices 1.25 times as wide         1.077      0.450
f7          band 1.306 times, ring of f4, unit devices 0.18 um long   1.166      0.488
f8          f7 with the band at 1.42 times                            1.133      0.460
f9          band 1.333 times, ring of f4, fine devices 0.18 um,       1.322      0.507
            drift devices 0.32 um at half the count
f10         f9 with the band at 1.45 times                            1.278      0.475
f11         f10 with the ring of f2                                   1.208      0.447
f12         f9 with the ring of f2                                    1.250      0.478
==========  ========================================================  =========  =========

f2 also gave 0.730 GHz at ff band 255, 1.854 GHz at ff band 0 and 14.95 mW at tt.

The band devices alone cost 5% at band 0 (lvt08), and the ring at 16 mW wins that back with
room for a larger array (f4). That array meets both reach budgets, but the fine gain falls by
about a fifth, to 239 ppm at band 255, under fine_gain_low's 250 ppm. Unit devices 1.25
times as wide raise the gain by 11% to 17% but cost 10% of the speed at band 0 (f5), because
their off load is as large as what they switch. Longer fine devices do it for much less
(f7), and the half count of longer drift devices frees so much node capacitance (f9) that
the band array can grow again (f10).

Open points
-----------

- The fine gain of f10 spans 298 to 459 ppm at drift mid code, a ratio of 1.54 against the
  1.59 of the 290 to 460 window. On today's cells the drift states move the gain by about
  -3% (nine cells up) and +7% (nine cells down), which would take band 0 to about 490 ppm and
  band 255 to about 289 ppm. Both stay inside the rows (250 and 500 ppm) but not inside the
  plan's window. Quarter 0 alone spans 459 to 324 ppm, so the fix is a larger unit for quarters 1 to 3
  (band 255 ends 8% under band 63) together with a unit about 6% smaller overall. The local
  gains at fine 0, 12, 24, 36 and 47 were not counted.
- The drift cell no longer uses the fine unit's device. The match over the corners, the
  mismatch and the hand-off residual must be measured on the unit and handoff benches.
- The swing at ss is 390 mV against 490 mV today, which the cml2cmos converter, the phase
  noise and the start-up margin have to accept. The lighter ring of f2 (load 0.80 times, tail
  29, 15 mW at tt) keeps 1.208 GHz at ss with f10's arrays (f11) and 1.250 GHz with f9's
  (f12), but gives no more swing. f12 also meets both reach budgets at 1 mW less than f10,
  with its fine gain 4% higher (478 ppm at band 0), so it needs the same unit rescaling
  with a unit about 10% smaller.
- ff band 0 rises to 2.06 GHz, which sets the divider's fastest count.

Cost
----

The exploration took 86 CPU-minutes of ngspice on at most two processes (decks of 37
to 100 s and 0.55 to 0.58 GB each), plus a few seconds of single-device runs.

Installing f10 changes band_array, osc_stage, fine_unit and drift_cell. The osc bench must
rerun at tt, ss and ff (range_low, range_high, band_overlap and both fine gain rows), and so
must the band_channel bench, whose gate capacitor test has to accept the lvt device. The
unit bench (drift write, switching skew, fine and drift match), the handoff, power, div, pd,
lock and loop benches and the noise figures follow, because the core's gain, swing, power
and fastest band all move.
