Detector offset moved by the edge of div
========================================

The balance point depends on the rise time of div, because the first
inverter of each path switches away from mid-rail while the skew is taken at
mid-rail. When the kit-inverter stand-in was replaced by the divider output
flop (mmd_retime) in the pd bench, the 20 to 80% rise time of div fell from
102 to 63 ps and the balance point moved from -1.8 to +4.9 ps at tt
(schematic, no mismatch). Corners stayed close together (+7.0 at ss, +4.5 at
ff).

Fix: the last stage of both div paths grew from 1.26/2.52 to 1.68/3.36 um,
which put the balance point at +1.4, +0.3 and +0.9 ps at ss, tt and ff with
the flop driving div. Note that the load on div in the loop sets its edge,
so a large change of the wiring from the divider to the detector and the
logic moves the offset by roughly 0.2 ps for every picosecond of rise time.
