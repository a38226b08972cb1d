Kicks shift the ring's phase by themselves in ngspice
=====================================================

The first ISF run kicked s1p and s1n of the collapsed ring with 2 fC at 24
phases each, 4 cycles apart, at 200 steps a cycle, and read each kick's phase
step from the rising crossings of v(s1p) - v(s1n) fitted with one period. It
gave Gamma_dc near +0.065 on every node against a Gamma_rms of 0.46. The fit
residual was 36 fs, and the crossings drifted by about 25 fs in the cycles
after each kick, whatever its phase.

The cause is the integrator, not the ring. Each kick's PWL corners are
breakpoints, so ngspice takes a run of short steps around every kick, and
trapezoidal integration at 200 steps a cycle has a phase error that depends
on the step (about 8e-5 of a cycle). A kick therefore moves the phase by a
fixed amount of its own, which reads as a constant added to the ISF and lands
in Gamma_dc, the figure that sets the flicker (1/f^3) part.

Fix: the ISF deck now holds an identical twin ring with its own bias and
converter that is never kicked. Both rings share every time step, so their
integration errors are the same, and the bench measures the kicked ring's
crossings against the twin's. With 4 fC kicks, 3 cycles apart, the residual
fell to 17 fs and Gamma_dc to between -0.002 and +0.010, with Gamma_rms 0.45.
The bias mirror's flicker, which goes through the ring's response to common
mode, fell by 1.1 dB. The runs are ``txpll.noise.dco_phase_noise`` at tt,
band 80, fine 24, drift 16, schematic, before and after the twin.
``tests/test_noise.py`` holds a synthetic case with a step-dependent error that
the twin removes.
