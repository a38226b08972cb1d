Merged dco decks
================

Most of the dco's instances are fine units and drift cells that hold one state through a
run. Identical circuits in parallel with identical inputs are one circuit, so the benches
merge them with ``txpll.merge``: the instances of the dco level whose cell and control
lines agree become one instance of a scaled copy of the cell, in which every kit device
line has m and mult multiplied by the group's count, every wire capacitor is multiplied and
every resistor divided. We scale the device lines because m on the X call of one of our
subcircuits does not multiply through the kit's device subcircuits in ngspice.

Check against the whole deck
----------------------------

The dco at band 80, fine 24 and the drift array at mid code, tt, with the bias cell and no
converter, open loop at a 20 ps step (about 50 steps a cycle), counted over the 20 ring
cycles from the 6th to the 26th rising crossing of the differential output. In the merged
deck the 48 fine units become six instances (on and off on each stage) and the 32 drift
cells six more (set and cleared on each stage). Both decks ran on the same cells, one
thread each, on a shared machine.

==============  ===============  ==================  ===========  ================
Deck            Kit device lines Frequency (MHz)     Wall time    Peak memory
==============  ===============  ==================  ===========  ================
Whole dco       3371             997.8738            7 min 7 s    3.5 GB
Merged dco      791              997.8747            1 min 6 s    0.8 GB
==============  ===============  ==================  ===========  ================

The two agree within 1 ppm. Every bench that simulates a merged deck still counts the
whole deck once in the same run, at the same codes and steps a cycle, and prints the
difference, because a change of the cells could break the equivalence (a cell whose
devices interact across instances, or a scaled line the parser misreads).
