Rebuilt arrays and the loop gain
================================

We rebuilt the tuning arrays for the band devices' channel, gave the osc bench a form that
simulates that channel, and added a Kp adaptation to the logic and the model. Each part met
its own rows, but on the first try they did not hold every loop row together (drift_hold at
ff with the adaptation), so they were first kept in the project's history unused, under the
commit "Rebuilt arrays, channel form of the osc bench and Kp adaptation, not installed". With
the bias diode's flicker cut by more diode units (note on the Kp adaptation) every loop
row held, and the three parts are now installed together. The notes on the tuning arrays for
the channel, on the band channel in the oscillator bench and on the Kp adaptation give every
run in full. Figures are schematic unless they say model.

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

Installed
---------

A bias cell of four diode units came with the installation, later three (note on the Kp
adaptation). On four the loop bench met every row at every corner with the adaptation at its
reset values (table in the note on the Kp adaptation: 1.87 to 2.32 MHz, at most 0.68 dB, no
loss of lock). The lock bench on the same cells (``signoff sim signoff/txpll.toml lock --corner X``, with co-simulated txpll_logic, the
72 um pair) met every lock row at every corner:

================================  ============  ============  ============
Figure                            tt            ss            ff
================================  ============  ============  ============
model_error_pct                   7.26          0.22          1.23
phase over the ten cycles (ps)    57.5 to 14.5  57.8 to 14.4  58.7 to 17.4
preset_error_ppm                  +6.6          -6.7          -3.2
wrong counts, wrong signs         0, 0          0, 0          0, 0
ring_open_error_ppm               -1841         -1682         -472
settle_cycles                     1020          843           56
wall minutes, machine shared      52.3          40.7          64.4
================================  ============  ============  ============

The settling run starts at fine 24 with the ring as far off its target as the open count at the
chosen band says (ring_open_error_ppm), at tt and ss about five fine units. The proportional
step covers 44 ppm a cycle, so the integral must walk the rest, and at ss the phase reached
2.1 ns before it turned. Each run then settled within 30 ps and held it to its end (2000
cycles). The 3.8 um arrays, with a finer band step, had left the ring 145 and 130 cycles from
settling at tt and ss. In the product the sequencer presets the integral from its two counts,
which the settling run does not use.

The whole set of benches then ran again on the three-unit bias cell and the 80 um pair, which
the crossing of ff devices, 1.71 V and 125 C with the low resistors needed (note on the ring
stopped at ff, 1.71 V, 125 C). Those figures are the README's, from the fresh-clone CI run
that it names.
