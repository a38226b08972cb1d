Detector offset under the top level's loads
===========================================

The pd bench used to load the detector more lightly than txpll_analog does.
It left out the 8 fF of wire on div_clk, put 20 fF and a 2/4 um inverter on
the clock root where the top level has 10 fF, and drew its mismatch samples
at tt only. Once the bench drove and loaded the detector as the analog top
does (cw_ref_clk, cw_div_clk and cw_pd_early, and the kit's standard cells
that the logic's flow puts on ref_clk, div_clk and pd_early), the balance
moved well outside the plan's 8 ps at ss and at ss and -40 C, and the
specification's 20 ps at 3 sigma was missed at ss and -40 C.

Runs on the cells before the fix, the loaded bench, schematic, 20 mismatch
samples each, outside CI on a scratch copy of the bench:

=========== =========== ============ ===== =================
Corner      Nominal     Sample mean  Sigma 3 sigma band
            (ps)        (ps)         (ps)  (ps)
=========== =========== ============ ===== =================
tt          -5.87       -6.48        1.31  -10.41 to -2.56
ss          -12.38      -13.14       1.57  -17.86 to -8.43
ff          +0.95       +0.46        1.06  -2.72 to +3.63
ss, -40 C   -19.61      -20.27       2.22  -26.92 to -13.61
=========== =========== ============ ===== =================

Cause
-----

The balance follows the edge of div at about 0.2 ps for every picosecond of
rise time (note on the detector offset moved by the edge of div).
mmd_retime's 1.68/3.36 um output stage drove its own 10 fF, the top level's
8 fF, the detector and the logic, and at ss and -40 C the 20 to 80% rise of
div took 98 ps against 37 ps on ref_clk. The slower the devices and the
colder, the slower that edge, so the offset grew from about +1 ps at ff to
-20 ps at ss and -40 C.

Fix
---

The output stage of mmd_retime is now that of ref_buf (8/4 um, with a
2.52/1.26 um taper), so div is driven as hard as ref_clk. Its 20 to 80% rise
is 38 ps at tt and 46 ps at ss and -40 C (against 37 ps on ref_clk there).
That cut the spread over the corners from 20.6 to 2.8 ps and left the
balance near +6 ps everywhere. The clkd driver's pmos in bbpd then went from
1.8 to 2.1 um to bring the balance back to zero. The sense-amplifier flop, the
latch and the div paths are unchanged.

Trials
------

Each trial is one nominal run of the loaded pd bench at each corner, on a
scratch copy of the cells. Widths are in um, and ss_cold is ss at 1.71 V and
-40 C.

============================================================= ====== ====== ====== =======
Change from the cells before the fix                          tt     ss     ff     ss_cold
============================================================= ====== ====== ====== =======
none                                                          -5.87  -12.38 +0.95  -19.61
mmd_retime output 6.72/3.36, taper 2.52/1.26                  +4.68  +2.98  +7.01  +2.98
mmd_retime output 8/4, taper 2.52/1.26 (kept)                 +6.53  +5.32  +8.15  +6.57
as the last, div last stages 0.75 times as wide               +8.77  +8.25  +9.86  +9.40
kept output, pmos of the true path's last stage 5.04           +6.72  +5.57  +8.29  +6.76
kept output, div last stages 1.5 times as wide                +2.18  -0.24  +4.92  +1.29
as the last, clkd pmos 2.0                                    -1.63  -4.83  +1.60  -4.47
kept output, 1.8 fF on divp and divn (from 0.8 fF)            +5.55  +4.15  +7.31  +5.59
as the last, clkd pmos 2.0                                    +1.79  -0.44  +4.05  -0.12
kept output, clkd pmos 2.0                                    +2.77  +0.78  +4.87  +0.85
kept output, clkd pmos 2.2                                    -0.31  -2.88  +2.29  -3.79
kept output, clkd pmos 2.1 (kept)                             +1.16  -1.12  +3.51  -1.59
============================================================= ====== ====== ====== =======

Results
-------

The kept sizing through ``signoff sim signoff/txpll.toml pd`` at each
corner, schematic, 20 mismatch samples at every corner:

=========== =========== ============ ===== =================
Corner      Nominal     Sample mean  Sigma 3 sigma band
            (ps)        (ps)         (ps)  (ps)
=========== =========== ============ ===== =================
tt          +1.16       +0.68        0.93  -2.11 to +3.47
ss          -1.12       -1.80        1.19  -5.38 to +1.78
ff          +3.51       +3.17        0.69  +1.10 to +5.24
ss, -40 C   -1.59       -2.17        1.66  -7.16 to +2.82
=========== =========== ============ ===== =================

The sharper edge also lowered the random part, from a sigma of 1.31 to
0.93 ps at tt. The crossing ff_hot_low gave +1.85 ps
(``signoff sim benches/crossings.toml pd``). With the larger output stage the
div bench counted no wrong period at ss and ff (``signoff sim``) nor at the
crossings ss_cold and ff_hot_low.

The balance still depends on the loads, so the loads that the figures assume
are part of the detector's operating conditions. Moved one at a time from the
bench's loads (nominal runs on a scratch copy of the bench):

===================================================== ====== ====== ====== =======
Load changed                                          tt     ss     ff     ss_cold
===================================================== ====== ====== ====== =======
10 fF more on div_clk                                 -3.07  -4.00  -1.98  -6.50
10 fF more on ref_clk                                 +1.62  +2.41  +0.78  +3.42
clkbuf_16 in place of clkbuf_4 at the ref_clk root    +0.66  +1.07  +0.34  +1.20
the bench's former inverters as the logic's inputs    +1.01  +1.65  +0.47  +1.64
===================================================== ====== ====== ====== =======
