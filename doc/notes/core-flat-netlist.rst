The core as a flat netlist
==========================

The oscillator core (``osc_core``: the three ring stages with their loads, and the 48 fine
units with their gating) is the part that gets drawn. Once it is, signoff hands every bench
that holds it the core's extraction: one flat subcircuit with the schematic's net names (a
net ``n`` inside instance ``x1`` becomes ``x1_n``), devices numbered afresh and parasitic
capacitors. The benches used to merge the fine units by their instance lines in the dco
level and probe the stages by device name, and none of that survives a flat netlist. They now
build everything from net names, and the schematic core goes the same way, so the drawn core
only swaps one netlist for another.

Cells
-----

``cells/osc_core.spice`` holds the core and ``cells/dco.spice`` calls it once as ``xcore``.
Unit k is instance ``xfk`` on line ``fine_k``, so its own nets are ``fine_k`` and every net
named ``xfk_...``. The estimated wire loads of ``osc_stage`` and ``fine_unit`` sit in their
own subcircuits (``osc_stage_wiring`` and ``fine_unit_wiring``), which each cell calls. LVS
refuses ideal elements and the extraction brings its own wiring, so ``make
core-lvs-schematic`` writes the core's schematic for LVS without them (``txpll.core``), and
the schematic benches keep every wire estimate they had. Signoff's netlist of ``osc_core``
carries the stage and unit cells it calls, so the benches that hold the core list only
``osc_core``.

Flat form and merged decks
--------------------------

``txpll.core.flat_core`` reads the core as it comes: a flat core (kit devices, capacitors and
resistors only) as it is, a hierarchical one flattened with the extraction's names and fresh
numbers (X0, X1, ... and C0, C1, ...), the wire estimates becoming capacitors like any
parasitic. ``make core-flat`` writes that form of the schematic core, and ``signoff sim
signoff/txpll.toml BENCH --schematic -D core=build/core/osc_core.flat.spice`` runs a bench on
it in place of the drawn core's extraction.

A merged deck groups the units that share a driven line and a class. A unit's class is its
devices, sizes and pins, with its own nets named by role, so units on different stages or
with different preset wiring never merge. A group is the first member's devices with m and
mult times the count. Every member's own capacitors go onto the group's nets and are summed,
never one member's times the count, because an extraction gives every bit line its own
length. A capacitor between two members lands on the group's node, one to a unit that stays
alone lands between the group and that unit, and everything else in the core stays as it is.
The structural check (``txpll.structure``) colours the nodes by devices alone and compares
each class's devices times m and its capacitance with the whole deck. The small flat core in
``tests/cases/flat_core_small.spice`` has unequal bit-line capacitors and capacitors between
members and to a lone unit; its tests catch a group scaled from one member, and the hand-off
and lock merge tests catch a group one unit short, a group moved to another stage and a group
scaled one unit too far.

The loop bench's ISF and .noise ring are built from the same flat core (``txpll.noise``): a
gate on ``nbias`` is a tail, a gate on a ring net with its source on a tail net is a pair
device, a kit resistor on a ring net (and the one in series with it to vdd) is a load, and
the parasitic capacitors on ring nets go with the ring. ``tests/cases/flat_ring_small.spice``
holds its test case.

Both forms at tt
----------------

``make core-forms`` runs the osc, loop and lock benches at tt on the cell files and on the
flat form, one bench at a time (schematic, ``TXPLL_WORKERS=2``). Every figure came out the
same in both forms to the last digit printed, so only the cost differs.

=====  ==========================================================  ==========  ==========
Bench  Figures (both forms)                                        CPU (min),  CPU (min),
                                                                   cells       flat
=====  ==========================================================  ==========  ==========
osc    reach 0.604487 to 1.55902 GHz, fine gain 273.94 to          25.69       24.66
       447.205 ppm, overlap 2.19428, merge check +0.37 ppm
loop   bandwidth 1.41203 to 2.04825 MHz, peaking 0.798 dB,         10.47       10.41
       jitter 5.17359 ps, spur -95.82 dBc, drift spare 18.75%,
       ring check -0.072% and +0.10% against the whole dco
lock   settled after 522 cycles, phase 60.997 to 19.319 ps,        30.86       27.91
       0 miscounts, 0 wrong corrections, model error 2.49593%,
       815 and 1235 devices in the ring and loop decks
=====  ==========================================================  ==========  ==========

The CPU-minutes are the benches' own (every ngspice run's user and system time). The osc and
lock runs were made on the cells of 69428b1, and the loop runs on the same cells with the
noise ring of d6bd8da, before the xhigh_po card copy went in. The loop figures differ from
the CI run of c8743c8 (jitter 5.13 ps, bandwidth 1.45 to 2.04 MHz) by up to 2.6%, and the
lock run settled after 522 cycles against 524 with a model error of 2.50% against 2.71%. The
merged decks now hold the core as one flat subcircuit in a different device order, which we
take to be the cause, but the earlier code was not run again beside them.
