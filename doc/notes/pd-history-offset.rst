Detector offset set by the previous decision
============================================

The NAND SR latch first hung directly on the latch outputs. Its input
capacitance depends on the state it holds, so outa and outb were loaded
unequally according to the previous decision. In a trial sizing (clock driver
3/6 um, last div stages 0.84/1.68 um) the pd bench at ss, schematic, no
mismatch, stopped with "the zero-skew decision depends on the previous one":
at zero skew the detector said early after an early decision and late after
a late one.

Fix: each latch output drives two minimum inverters before the SR latch. The
first inverter always starts a decision from the same state, because the
latch outputs are precharged high, so its load no longer carries history.
The bench keeps the check. Its two zero-skew runs preset the SR latch to
opposite states and must decide alike.
