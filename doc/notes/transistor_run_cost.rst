Cost of the whole transistor run
================================

The whole transistor deck is the analog top (``txpll_analog``) with the co-simulated
logic. Its size, counted from the cell files, is:

===================================  ==========  ==========================
Part                                 MOSFET      Devices counting ``m``
                                     instances
===================================  ==========  ==========================
DCO (ring, band, fine, drift arrays)  3113        6582
Divider                               236         236
Converter, buffer, bias, detector     90          97
Total                                 3439        6915
===================================  ==========  ==========================

It also holds 656 estimated wire loads and 14 resistors. The drift array (32 cells of 48
instances) and the fine array (48 units of 28) are 84% of the instances, and every
instance is evaluated at every Newton iteration whether it switches or not.

Measured cost
-------------

ngspice spends about 6 us a MOSFET instance an iteration on the kit's models, and the
deck takes about 3.2 iterations a time point. The table gives the runs made at tt. They
ran while the other benches of the project shared the machine (a load of about 8 on
8 cores), so an idle machine is faster by up to a third.

===================================================  ===========  ===========  ============
Run                                                  Time points  Iterations   Analysis (s)
===================================================  ===========  ===========  ============
Open loop, 26 ns at 200 steps a cycle                5267         17090        501
===================================================  ===========  ===========  ============

At 200 steps a cycle the ten reference cycles and the 25 ns before them need about
45000 time points, which is over an hour a corner on this machine. That does not fit the
lock bench's 40 minutes, so the bench runs the transistor deck at 50 steps a cycle. The
0.13% frequency shift that trapezoidal integration gives at 50 steps is common to the
open-loop count that sets the preset and to the closed run, so the closed run still
starts within a few ppm of lock.
