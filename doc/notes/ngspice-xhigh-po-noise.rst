xhigh_po has no body noise in ngspice
=====================================

The first .noise runs of the ring listed noise for the two heads of every
xhigh_po strip and none for its body. The body's resistance is an expression
of the voltage across it (the kit's voltage coefficient), so ngspice builds it
as a behavioural resistor, and a behavioural resistor is noiseless. This is
the same cause as the lost temperature coefficient in the note on xhigh_po's
TC. high_po bodies are plain resistors and keep their thermal noise.

The missing part is large. In a calibration deck at tt, 27 C, each xhigh_po
device held at 10 mV, the heads gave this share of the 4kT/R that the whole
device must show:

=======================================  ==========  ============  =================
Device                                   R (ohm)     Heads' share  Injector (ohm)
=======================================  ==========  ============  =================
Ring load, five 5.73 by 0.5 um strips    41.69       25.5%         55.9
Bias reference, 0.69 by 0.6 um           1890        9.7%          2094
=======================================  ==========  ============  =================

Fix: the noise bench measures each behavioural resistor of the stage and the
bias in that calibration deck (resistance from the operating point, heads'
noise from .noise) and puts the missing body noise back. A probed copy of the
cell adds, across the device, a current-controlled current source copying
the current of a 0 V source that closes a loop with a plain resistor of the
injector value. That loop carries no DC current, so it changes no bias point,
and its resistor's thermal noise is exactly the missing 4kT/R times the
body's share. The noise bench reports the injector's noise as the load's
(or the bias's), and ``tests/test_noise.py`` checks the injector lines.
The run is ``txpll.noise.dco_phase_noise`` at tt, band 80, fine 24, drift
16, on the schematic.
