Crossings of the corner ranges
==============================

The specification's corners pair slow devices with heat and fast devices
with cold. Before the corners count as closed, the shortest bench of every
block is run once more at the crossings that the ranges allow. These runs are
not part of CI. `make crossings` runs the pd, unit, div and osc benches (osc
in its CI form) through benches/crossings.toml, which includes the sign-off
configuration and adds four corners:

================= ======= ====== ====== =========== ===================================
Corner            Devices Supply Temp   Resistors,  Crosses
                          (V)    (C)    capacitors
================= ======= ====== ====== =========== ===================================
ss_cold           ss      1.71   -40    high        slow and cold
ff_hot_low        ff      1.71   125    low         fast and hot at the low supply
ss_passives_low   ss      1.71   125    low         slow devices, fast passives
ff_passives_high  ff      1.89   -40    high        fast devices, slow passives
================= ======= ====== ====== =========== ===================================

Every run is without mismatch, on the schematics.

Results
-------

Detector, bench pd (static error, decision delay after the clock edge), with
the figures of the specification's own corners for comparison. The systematic
limit is the plan's 8 ps.

================= =========== ============= ======================================
Corner            Static (ps) Decision (ps) Run
================= =========== ============= ======================================
ss_cold           -3.94       440.3         sign-off configuration, ss at -40 C
ff_hot_low        +2.02       295.1         crossings configuration
ff_hot_low, -40 C +3.23       295.2         crossings configuration, cold row
ss_passives_low   -2.16       466.7         crossings configuration
ff_passives_high  +4.45       241.0         crossings configuration
tt                +1.05       357.8         sign-off configuration
ss                -2.16       466.7         crossings configuration
ff                +4.45       241.0         crossings configuration
================= =========== ============= ======================================

At tt, the 20 mismatch samples of the sign-off configuration spread from
-1.98 to +3.51 ps with a sigma of 1.67 ps, which puts the 3 sigma band at
-4.16 to +5.89 ps against the specification's 20 ps.

Tuning units, bench unit. No row judges these figures. They are given beside
tt, ss and ff from the same cells, as they stood during these runs while the
unit block was still being reworked.

================= ========== ============== ============ ============== =============
Corner            delta_c_ff drift_units_q3 latch_errors switch_skew_ps array_load_ff
================= ========== ============== ============ ============== =============
ss_cold           1.274      15.999         0            247.2          609.6
ff_hot_low        1.269      15.999         0            180.3          622.9
ss_passives_low   1.255      15.996         0            236.9          603.3
ff_passives_high  1.313      15.999         0            136.7          628.0
tt                1.297      15.999         0            186.0          614.7
ss                1.255      15.996         0            236.9          603.3
ff                1.313      15.999         0            136.7          628.0
================= ========== ============== ============ ============== =============

The divider (div) and the oscillator (osc) have not been run at the crossings
yet, because both blocks are being reworked. `make crossings` runs them with
the others.

Detector
--------

The first run of the pd bench at ss_cold gave a static error of -17.6 ps,
far outside the plan's 8 ps of systematic error. The cause and the fix are in
pd-cold-offset.rst. The case is kept as the row static_phase_error_cold
(ss at -40 C) of the sign-off configuration, next to
static_phase_error_systematic, which holds the same 8 ps at tt, ss and ff.

The passive crossings give exactly the figures of ss and ff, for the detector
and for the tuning units alike. The headers of those runs do load the low and
high resistor and capacitor models, but bbpd, ref_buf, mmd_retime and the
cells of the unit bench contain no kit resistor or capacitor, and their wiring
capacitors are plain capacitors, so the passive corner cannot reach them
until a layout is extracted. The oscillator, whose bias and ring loads use
kit resistors, is where these two crossings matter.

Because the command line's corners replace each row's own, the cold row also
runs the pd bench at -40 C at every crossing given to `signoff sim`. Those
extra runs are harmless, and the one at ff_hot_low is shown above.
