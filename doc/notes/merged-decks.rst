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

The two agree within 1 ppm.

Structural check
----------------

A merge is exact by construction, so the benches check its structure rather than count the
whole deck again. ``txpll.structure`` flattens both decks down to kit devices, capacitors and
resistors, and compares them node by node. A net of the top level is named by what drives it
in the deck (the fine lines of a group become the group's line, every drift line held low
becomes one low line), and a net inside an instance is named by its place in the circuit: its
devices, their pins and the nets on their other pins, refined until the classes stop
splitting. Counts play no part in those names, so sixteen alike units and one unit scaled by
sixteen fall into one class. In each class the check then sums m and mult of every kit device
of the same model, sizes and pins, every capacitance and every conductance, and the two decks
must agree exactly (capacitance and conductance to 1e-5, because the scaled copies print six
digits). A caller whose scaled values print in full can pass a tighter tolerance. Any
difference fails the bench, and the message names the device and its nodes.

The check works on any pair of netlists that hold their subcircuits, given the top level of
each and the drive labels of their control nets. It refuses what it can't follow: a parameter
passed to a project subcircuit, a source or other element inside a level, or a value that is
not a plain number.

Where the benches stand:

=========  ==================================================  ==================================
Bench      Merged deck                                         Check
=========  ==================================================  ==================================
osc        curve, gain and check decks                         whole dco counted once a corner
handoff    four frequency decks, held drift groups tied        structural, in the run and in tests
power      band and fine search                                structural, in the run and in tests
loop       scan, band, target and temperature decks            structural in tests, and the noise
                                                               run's whole dco counts fine 24
=========  ==================================================  ==================================

The hand-off deck ties its held drift groups (only the drivers and gate capacitors stay, with
the state node on its rail), so its reference is the whole dco with each held cell tied on its
own. The tie itself is checked in frequency by the osc bench, whose merged decks tie their held
groups with the same function, against the whole dco at every corner.

The tests (tests/test_structure.py) plant bad merges in copies of a merged deck and require
each to fail: a group scaled one unit short, a gate capacitor moved to the other output, m
scaled with mult left alone, a wire capacitor left unscaled, a group placed on the swapped
outputs and a merged fine group moved to another stage of the dco.
