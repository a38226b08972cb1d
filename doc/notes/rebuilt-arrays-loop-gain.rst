Rebuilt arrays and the loop gain
================================

We rebuilt the tuning arrays for the band devices' channel, gave the osc bench a form that
simulates that channel, and added a Kp adaptation to the logic and the model. Each part met
its own rows, but together they do not yet hold every loop row, so none of the three is
installed. The cells, benches, logic and notes of all three are kept in the project's history
under the commit "Rebuilt arrays, channel form of the osc bench and Kp adaptation, not
installed", whose notes (on the tuning arrays for the channel, on the band channel in the
oscillator bench and on the Kp adaptation) give every run in full. Figures are schematic
unless they say model.

Rebuilt arrays
--------------

=============  ==================================================================================
Cell           Change against the installed cells
=============  ==================================================================================
band_array     every gate capacitor a 0.8 um nfet_01v8_lvt (LSB 1.463 um wide, the others twice
               that), 1.42 times today's switched capacitance
fine_unit      one nfet_01v8_lvt of 0.42 by 0.235 um in groups of 3, 1, 1 and 1
drift_cell     the same device, exactly sixteen times each fine group (48, 16, 16, 16)
osc_stage      tail of 32 bias copies (3.2 mA), 72 um pair, 174 ohm load with 0.23 of it in
               xhigh_po body, which puts the ring near 0 ppm/K by the kit's coefficients
bias           the same resistor mix
=============  ==================================================================================

The osc bench's channel form holds one band a deck, and the band gate capacitors that are on
call a run-time copy of their kit card with trnqsmod=1. The off ones keep the kit's card,
because the charge-deficit form leaves an off device little more than its overlap (0.50 fF
against 0.19 fF for a 0.42 by 0.8 um lvt device at ss), which would read band 0 about 30%
fast. On the installed cells this form stops the ring from band 191 on at tt, as the band
channel bench found.

Osc bench in its channel form on the rebuilt arrays (``signoff sim signoff/txpll.toml osc
--corner ss,ff``):

=========================  ==========  ==========
Figure                     ss          ff
=========================  ==========  ==========
fmin_ghz                   0.492       0.764
fmax_ghz                   1.248       1.984
overlap_min_steps          2.20        2.18
fine_ppm_min (13 off mid)  271.3       272.8
fine_ppm_max (13 off mid)  433.0       450.0
merge_check_ppm            0.389       0.157
CPU-minutes                36.3        40.7
=========================  ==========  ==========

Both budgets of the frequency plan hold with the channel simulated (1.2 GHz at ss band 0 and
0.79 GHz at ff band 255, fine 48). The unit bench gave drift_units of 15.995 to 15.999 in every
quarter at tt, ss and ff, the power bench 18.8 mW at tt, and the div bench at ff no miscount
up to 2.21 GHz. tt was not run in the channel form.

The hand-off bench on the rebuilt arrays at tt (``signoff sim signoff/txpll.toml handoff
--corner tt``, with its 20 mismatch samples) met all three hand-off rows: the worst trade in
frequency was +0.099 units (quarter 0, down), and the capacitance form gave -0.0082 to
+0.0087 units at 3 sigma (sigma 0.0028), against -0.043 to +0.039 on the installed 0.15 um
device. ss and ff were not run.

Loop rows on the rebuilt arrays
-------------------------------

The loop bench (``signoff sim signoff/txpll.toml loop``, model on schematic blocks) with Kp
times g at 44 ppm and Ki = Kp/64, as installed:

=========================  ==========  ==========  ================
Figure                     tt          ss          ff
=========================  ==========  ==========  ================
jtf_bw_min_mhz             1.749       1.013       2.321
jtf_bw_max_mhz             1.921       1.109       2.671 (missed)
jtf_peaking_db             0.700       1.004       0.601
                                       (missed)
jitter_ps                  4.41        7.08        3.55
drift_unlocks              0           0           0
drift_spare_pct            25          18.75       31.25
=========================  ==========  ==========  ================

The rebuilt ring is quieter at ff (-100.4 dBc/Hz at
1 MHz) and noisier at ss (-95.0), so a fixed Kp times g now misses at both ends, as the third
review foresaw.

Kp adaptation, attempt 1
------------------------

kp_adapt stepped Kp by Kp >> 8 in tracking gear from the lag-1 correlation of the decisions
over 4096 pairs, aimed at 72/128, with Ki following Kp. The model (loop bench, each corner)
held the bandwidth 5% inside both limits and the peaking under 0.9 dB at every corner and band
on the installed cells (1.38 to 2.19 MHz, at most 0.81 dB), and at ss and ff on the rebuilt
arrays (1.60 to 2.20 MHz and 0.74 dB at ss with no loss of lock, 1.41 to 1.98 MHz and 0.80 dB
at ff). tt was not run on the rebuilt arrays with the adaptation. Its own time-domain loop gave a bandwidth 16 to 21% under the
linearisation at the same Kp.

It misses drift_hold at ff: 1 loss of lock in the drift runs on the installed cells (longest
run 547) and 2 on the rebuilt arrays (longest run 575), against the run limit of 512. At ff,
the quietest corner, the adaptation settles Kp times g at 34 to 41 ppm, and Ki, which follows
Kp, slows the integral to about 0.59 ppm a cycle, too slow for the temperature ramp where the
bias flicker corner is highest. Taking Ki from the calibrated word held lock in the model, but
the stronger integral changed the decisions' correlation and the adaptation then walked Kp
down to where the peaking passes 1 dB, so the target must be chosen again for that form.

Next step
---------

Ki from the calibrated word, the adaptation's target and bounds chosen again in the model on
the rebuilt arrays' block figures at every corner, then the rebuilt arrays, the channel form
and the adaptation installed together and the lock, hand-off, div and crossings runs repeated
on them.
