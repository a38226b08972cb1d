Closed run started four ring cycles off
=======================================

The ten transistor cycles are placed from the open count: the bench finds the divided edge
nearest to 20 ns while the ring runs at fine 24, and puts the first regular reference edge
60 ps ahead of it. In the reworked bench the open count drives the fine lines from sources
through 1 kohm, so that it can step them to the bracketing codes, while the closed run took
them straight from the logic's bridges.

In the first run at tt (signoff sim, schematic, merged loop deck) the closed run's phase
error was -3963 ps on the first edge, and it moved by about 4 ps a cycle to -3928 ps. Every
divided period held 20 ring cycles and all ten judged corrections had the right sign, but the
loop was four ring cycles away from lock. The divider has no reset and starts from the
operating point, and the operating point differs when the fine lines are driven in another
way, so its first edge came 4 ns earlier than in the open count. The whole deck's open count
put the same edge at 13.1 ns against 17.1 ns in the merged deck, for the same reason.

Attempted fix
-------------

In the closed run each fine line is now driven through the same 1 kohm by a B source that
gives the code-24 level until 2 ns before the first regular edge and the logic's bridged line
after it (``fine_handover``), so up to that time the closed run is the open count's circuit.
The rerun (same cells, same open count, outside signoff) still started at -3943 ps and ended
at -3907 ps, with no miscount and no wrong correction in 10 judged cycles, and its divided
edge came at 13.1 ns like the whole deck's. The divider's first edge after the operating
point is therefore not reproducible from one deck to another, even between two decks that
are the same circuit until that edge.

Fix
---

The closed run now finds its own divided edge in a first pass of the very same deck, whose
regular reference edges and fine handover lie beyond its 36 ns stop, so the two passes are
one simulation up to the handover. The first divided edge after 12 ns in that pass sets the
run's first reference edge, 60 ps ahead of it less the delay from the reference pin to the
detector (the pad and the reference buffer), which the open count measures on its own first
regular edge. Leaving that delay out placed the start at -33.4 ps in the fresh-clone CI run.

With both, ``signoff sim signoff/txpll.toml lock --corner tt`` (schematic) started the ten
cycles at +59.9 ps and ended them at -6.3 ps, falling every cycle, with no miscount and no
wrong correction in 7 judged cycles and the preset 6.8 ppm off. The probe adds about 36 ns
of the closed deck, some 3 minutes at tt.

Handover on the digital side
----------------------------

The B sources of ``fine_handover`` were later replaced by gates on the digital side (see the
note on the closed deck's operating point at ff), after which the closed deck finds the same
operating point as the open count. The probe's first divided edge after 12 ns then matched
the open count's to 0.3 ps (lock bench through ``signoff sim``, schematic):

======  ===============  ================
Corner  ``open_loop``    ``loop_probe``
======  ===============  ================
tt      29.2110 ns       29.2110 ns
ss      23.9286 ns       23.9288 ns
ff      24.3777 ns       24.3780 ns
======  ===============  ================

So the 4 ns offset above most likely came from a different operating point that the B sources
led ngspice to, and not from the divider itself.

Probe replaced by the open count's edge
---------------------------------------

The probe cost one more operating point and 36 ns of the closed deck (2.7 minutes at tt, 4.6 at
ss and 6.1 at ff), so the closed run now starts on the open count's own first divided edge after
12 ns, which comes while the fine lines still hold code 24. The bench's analysis, repeated on the
saved waveforms of the three runs in the table above, finds that edge 0.04 ps after the probe's
at tt, 0.25 ps before it at ss and 0.31 ps before it at ff. An edge up to 1 ns after the open
count's first code step still counts, because the divider's latency keeps it on code-24 cycles.
The bench prints the edge as ``transistor_start_edge_ns``, and the 30 ps start check still
catches a closed deck whose divider starts elsewhere.
