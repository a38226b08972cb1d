Manual start took a stale decision on its first edge
====================================================

The manual mode closes the loop from a written band, Kp and integral, and a
deck clocks the writes in on short pulses before the reference starts. In the
first smoke run of the co-simulated ``txpll_logic`` (ngspice with d_cosim, 4 ns
write pulses, 40 reference cycles, integral preset of 30 units), the fine code read
30 with the detector held early and 29 with it held late at the instant the
reference started. The loop had already closed on the last write pulse and
taken a decision from the detector's output before the detector had seen a
reference edge. Reading the sequencer showed a second fault, the integral taking
the preset only one edge before the loop closed, so the fine code sat at 24 until
then.

Fix: while the sequencer clears after a restart in manual mode, its preset is
the manual integral, so the integral and the fine code hold the preset from the
third edge after the control write. The loop closes on the seventh edge, and
``txpll.cosim`` gives six pulses after the control write, so the first
reference edge is the one that closes the loop. The same run then read code 30
at the start in both cases, with the loop still open, and 31 or 29 after 40
cycles in acquisition gear.
