Tracking gear against a temperature ramp, and manual starts
===========================================================

The first temperature ramp of the cocotb logic bench (bench logic, case
``temperature_ramp_tt``, trial runs outside signoff) ramped the ring by 0.15 ppm a
reference cycle with the ring noise at -92 dBc/Hz and a 300 kHz flicker corner.
Lock dropped 36 times, each time on a run of 512 equal decisions, the first one
5677 cycles into the ramp, before any hand-off.

In tracking gear the integral moves by Ki = Kp/256 a decision, so it follows at
most Kp g / 256, about 0.25 ppm a cycle with Kp g = 65 ppm. At 0.15 ppm a cycle
the decisions must be early four times in five on average, which leaves little room
for the flicker wander. The phase-domain model (``txpll.model.timedomain.run``,
linear ring of 290 ppm, the same Kp and noise, tracker off) agrees: at 0.15 ppm a
cycle it slipped 18 to 19 cycles in 60000 at every flicker corner from 30 to
300 kHz, and at 0.1 ppm a cycle its longest run was 551 with a 300 kHz corner and
296 with 100 kHz.

The ramp now runs at 0.1 ppm a cycle, about the slope of 100 K in 10 ms, and the
bench's ring noise uses a 100 kHz flicker corner. No bench gives the ring's flicker
corner yet, so that figure is an estimate. The margin of tracking gear against
the fastest temperature slope belongs to the model's drift rows (drift_hold), which
must use the ring's measured noise.

The same trial runs showed that manual mode can't pull in from a large phase
error. It closes the loop with Ki on in acquisition gear at once, and from 7.8 ns
of phase error at tt the integral wound about 20 units past the lock code while the
proportional path slewed the phase, so the loop cycled through hand-offs and never
locked. The automatic sequence closes with Ki = 0 for 8192 cycles and did not show
this. The bench's manual starts now put the divided edge 40 ps before the reference
edge when the loop closes, as a start in lock.

The model's drift rows later showed that Kp/256 could not hold lock through the ramp at the
ring's measured noise, so Ki is now Kp/64 (register ki_shift) with a 44 ppm target, which
follows about 0.69 ppm a cycle (see the note on the integral gain).
