Divider stuck in the whole transistor loop at ss
================================================

The lock bench at ss (run outside CI on the final cells, schematic) failed in its ten-cycle
whole-transistor run. The ring ran (226 converter edges in 226 ns), but the divided clock gave a
single edge at 0.83 ns and then stayed put, so the analysis found one divided edge nearest to
every reference edge and stopped. The open-loop count in the same deck had passed.

Reproduction
------------

A small deck holds the div bench's ring-like source, bias, converter, output buffer and the
divider, starts from its operating point with no ``.ic``, and runs 1 GHz at N = 20 for 60 ns
(schematic, 50 steps a cycle). At ss the four 2/3 cells ran (fo_3 rose at 16.1, 36.1 and
56.1 ns), but div rose once at 11.4 ns and stayed high to the end. At tt the same deck gave
20.000 ns periods from 23.3 ns on.

Cause
-----

The old retiming flop set div on mod_0 and released it on the first clk edge that saw its clear
input (fo_3) low while its own sampler still held fo_3 high from the edge before. fo_3 comes from
the last cell, about 2.9 ns after the clk edge that moves it at ss, so its phase against clk is
set by the frequency and the corner. At ss and 1 GHz it fell 0.1 ns before a clk edge. At that
edge the small sampler caught the fall (h_z went to 1.7 V), while the larger first stage of the
output flop charged a_x only to 0.2 V, so the flop missed its release. From then on h_z high
and div high hold each other, and the release edge came back at the same phase every period.

So this is a timing hazard of an edge-detected release, not a state left over from power-up.
Any start at a frequency that puts fo_3's fall in that window gets stuck at its first release.
The bench only ran at 0.76, 1.16 and 1.20 GHz at ss, and always from a preset state, so it
never met the window.

Fix
---

The release is now a level that lasts several clk cycles, so a sample taken too close to its
edge can only move div's fall by one cycle. The last cell gives the retiming flop a clear
window, kill = fo_3 AND NOT fo_2, which is high in the second half of fo_3's high phase. The
cells swallow only while fo_3 is low, so the window is four input cycles long at every ratio.
The flop samples kill in its own TSPC stage, and its output stage computes
div' = mod_0 OR (div AND NOT kill), with kill taken from that sample. The rising edge still
comes from mod_0 through the unchanged set path, so its timing is as before.

Every period holds one kill window, whatever the cells and the flop hold at power-up, so div
is cleared within one output period and the next mod_0 gives a regular edge. With kill tied to
set, as in the detector bench, the flop computes the same function as the old one with clear
tied to set.

The cells changed as follows. mmd_cell gained the NOR that gives kill (four devices, unused in
the first two static cells), and mmd_retime lost the clear branch of its first output stage.
The port list of mmd is unchanged.

The duty of div changed with it. div is now high for about N - 9 input cycles (7 at N = 16,
10 at N = 20 and 12 to 13 at N = 22 in the runs below), against 68% of the period at N = 22
before.

Runs
----

=======================================  ==============================================
Run on the small deck (schematic)          Result
=======================================  ==============================================
ss, 1 GHz, N = 20, old flop              one edge at 11.4 ns, then high to 60 ns
tt, 1 GHz, N = 20, old flop              20-cycle periods from 23.3 ns
ss, 1 GHz, N = 20, new flop              20-cycle periods from 11.4 ns, high 10 cycles
ss, 0.76 GHz, N = 22, new flop           22-cycle periods, high 12 cycles
ss, 1.37 GHz, N = 16 and 22, new flop    N-cycle periods, high 7 and 13 cycles
tt, 1.68 GHz, N = 16, new flop           16-cycle periods, high 7 cycles
ff, 2.2 GHz, N = 16 and 22, new flop     N-cycle periods, high 7 and 13 cycles
=======================================  ==============================================

The div bench now counts every ratio from the operating point and nine seeded start states at
every corner (see the note on the divider bench's start-up and run time). One ``signoff sim``
of it at each corner on the schematic gave no wrong period after the first two in any of the
31 runs, at tt, ss and ff, and also at ss and -40 C (``--at temp=-40``). The first divided edge
came within 30.3 input cycles of the start in every run.

The crossing of ff at 125 C and 1.71 V was not run through ``signoff sim``. We ran eight of the
bench's runs on our own header for it (the kit's ff devices with low resistors and capacitors,
schematic, the bench's deck at 30 steps a cycle): N = 16, 17 and 22 from the operating point
and seeds 7, 8 and 9 at 2.21 GHz, seed 3 at 0.76 GHz and N = 19 from the operating point at
1.16 GHz. Every period after the first two held N cycles, and so did every one of the first two.
