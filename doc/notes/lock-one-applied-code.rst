Ten cycles on one applied code
==============================

The verdict on each correction of the ten transistor cycles needs the sign of the ring's
response to the code. The bench took it from the run itself, by fitting the mean ring period
of each divided period against its applied code, and it failed when the code never changed.

The tt run after the ss and ff fixes (``signoff sim signoff/txpll.toml lock --corner tt``,
schematic) chose band 79, whose fine 24 counted 1.000665 GHz. The open counts at fine 24, 22
and 29 gave 1.0006364, 1.0014200 and 0.9987685 GHz, so the preset was 25.747 at a gain of
379 ppm a unit. The ten cycles ran from +59.6 to +7.7 ps with no miscount, and every decision
was late, so the filter output fell by the same 0.0105 units each cycle, from 25.060 to
24.955. The applied code stayed at 25 in all ten divided periods, and the bench stopped with
"the applied code never changed, so the oscillator's response can't be judged". The earlier
tt run had a preset of 20.96, whose dither changed the code every few cycles.

Fix
---

When the run applies one code only, the ring's sign and gain are taken from the two
bracketing open counts of the same deck, which are 7 units apart and 20 cycles long. The
verdict then compares the direction of each change of the filter output with that sign, as
before. The preset's offset (``preset_error_ppm``) is the mean frequency of the run carried
from the applied code to the preset with the open counts' gain. Before, it was the mean
frequency at the applied code itself, which in this run gave +221.6 ppm for code 25. A run
whose code changes is judged as before. The bench prints the number of codes applied
(``transistor_codes_applied``).

The bench's analysis, repeated on the saved waveforms of that run, gave 0 wrong corrections
of 7 judged and the preset 61.1 ppm slow. The ten cycles at ss and ff applied more than one
code (9 and 7 judged), so their verdicts do not change.

The rerun with this fix (``signoff sim signoff/txpll.toml lock --corner tt``, schematic, 42.4
minutes of wall clock and 66.6 of CPU) chose band 79 again and met every lock row at tt:
settled after 203 cycles from +39.7 ps, ten cycles from +59.6 to +7.7 ps on one applied code,
0 miscounts, 0 wrong corrections of 7 judged, and the preset 61.1 ppm slow.
