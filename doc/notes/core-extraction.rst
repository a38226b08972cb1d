The drawn core in the benches
=============================

Once ``osc_core`` has a ``layout`` key, signoff extracts it with Magic, matches it against its
schematic with netgen and hands every bench that lists the core the extraction in place of
the schematic. We tried this on a small cell drawn by Magic's own device generator (two
nfet fingers and an xhigh_po 5.73 µm wide), listed in a scratch configuration of kind
models beside a second cell left as a schematic, with a command bench that copied
``$SIGNOFF_NETLIST``, and then with ``signoff extract signoff/core.toml`` on the first drawn
core. The netlist that a bench reads holds:

- the extracted cell first, under the line ``* osc_core, extracted by Magic``, as one flat
  subcircuit with the schematic's ports in their order;
- then the schematic of every other cell that the bench lists, each under its own name.

A local copy of ``signoff/txpll.toml`` whose ``osc_core`` entry named the GDS as its
``layout`` and the core's LVS schematic (``make core-lvs-schematic``) as its ``schematic``
gave a bench that lists ``osc_core``, ``bias`` and ``fine_unit`` exactly that: the extracted
core, then the schematics of ``bias`` and of ``fine_unit`` with its wiring subcircuit. The
LVS schematic is the one to name there, because LVS refuses the wire estimates that the
cell file's core calls. The stage and unit cells that the schematic core calls are no longer there, so a bench that
instantiates ``fine_unit`` itself (the hand-off bench's capacitance form) lists it among its
cells. signoff writes the extraction only once the match passes. While it failed on the
small cell, ``signoff extract`` wrote nothing.

The extraction's form
---------------------

=====================  =================================================================
Part                   Form in the extraction
=====================  =================================================================
Kit MOSFET             ``X12 d g s b sky130_fd_pr__nfet_01v8 ad=… pd=… as=… ps=… w=… l=…``,
                       one line for each finger, no m, mult or nf, drain and source in
                       the order that Magic found them
Poly resistor          ``X7 r0 r1 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13`` for the
                       kit's fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 µm), with l
                       alone. Other widths keep the generic name with w and l
Parasitic capacitor    ``Cw40 xf0_sd_0 vss 1.554e-16``, in farads
Nets                   the schematic's flat names (``xf5_sd_0``, ``xs1_tail``), and
                       ``net_X_Y`` from the coordinates where the match names none
=====================  =================================================================

The kit's ``sky130_fd_pr__res_xhigh_po_5p73`` calls the generic xhigh_po with w = 5.73 µm,
so the run-time card copy with the body's TC applies to it as well. Magic gives the whole
area and perimeter of a shared diffusion to one of the devices on it and zero to the rest.

What the benches do with it
---------------------------

The merged decks, the noise ring and the structural check read the core by net names
(note on the core as a flat netlist), so the extraction goes the same way as the flat form
of the schematic. Three things are new:

- A net that the match left unnamed goes to the unit whose devices reach it. Such a unit
  forms a class of its own, because its net's name differs from every other unit's, and a
  stage device that reaches the net fails the bench.
- The noise run treats a fixed-width xhigh_po as the behavioural resistor that it is, so its
  body noise is still injected.
- The hand-off bench lists ``fine_unit``.

``tests/cases/extracted_core_small.spice`` holds a small core written in this form: fingers
in place of m, drain and source swapped on some of them, fixed-width xhigh_po, capacitors in
farads between members of a group and to units outside it, and one unit net without a
name. Its tests merge it, check the merge node by node, find the ring's roles and collapse
the noise ring.

The first drawn core
--------------------

The GDS written by ``layout/osc_core.py`` at 804f597 matches its LVS schematic. Its
extraction holds 1830 kit devices and 5094 capacitors (1.67 pF in all, about 107 fF on each
ring net), and every net has its schematic name. Two things in it cost the merged decks:

- Magic gives a shared diffusion's whole junction area and perimeter to one finger and zero
  to the others, and which finger gets it differs from unit to unit. The 48 units thus fell
  into 29 classes in place of the schematic's six. A unit's class now leaves the junctions
  out, a group keeps every member's devices with their own junctions, and the structural
  check sums areas and perimeters (times m) like the counts. The units fall into six classes
  again.
- Each pair, tail and load is drawn as fingers, 294 lines in place of 21. Alike devices in
  parallel (same model, nets and parameters, so junctions too) become one line with m and
  mult summed, which leaves 48 lines for the stages. Fingers whose drain and source Magic
  wrote the other way round stay apart.

The merged core of the core bench's deck (band 0, fine 0, drift mid) then holds 261 device
lines for the extraction's 1830 and passes the structural check. A line with m on
``sky130_fd_pr__res_xhigh_po_5p73`` multiplies through the kit's two levels of subcircuit: at
tt with 0.1 V across, m=3 and three separate lines both passed 700.102 µA, as did the generic
xhigh_po 5.73 µm wide with m=3.

The core bench on it
--------------------

``signoff sim signoff/core.toml core`` at each corner on this extraction counts 1.42614 GHz
at tt, 1.21844 at ss and 1.71286 at ff at band 0, fine 0 and drift mid, against 1.56338,
1.32297 and 1.92213 on the LVS schematic. The extraction thus takes 8.8% at tt, 7.9% at ss and
10.9% at ff, and ss stays 10.8% above the row's 1.1 GHz. The frequency plan allowed 8% at ss,
so ss band 0 keeps the margin that the plan meant, with little to spare. The note on
simulation cost gives each run's CPU-minutes.

The osc bench on it
-------------------

The same local copy of ``signoff/txpll.toml`` ran ``signoff sim … osc --corner tt`` on the
extraction (the other cells schematic). Its merged decks stood 0.7 and 1.7 ppm from the whole
dco with the extracted core at band 128, fine 24.

==========================================  ================  ==================
Figure at tt                                 Extracted core    Schematic (CI run
                                                               of 42495ed)
==========================================  ================  ==================
Reach (GHz)                                  0.5876 to 1.4261  0.610 to 1.559
Lowest and highest local fine gain (ppm)     256.4 to 399.6    267.8 to 435.7
Smallest band overlap (band steps)           2.184             2.18
CPU-minutes                                  48.3              24.3
==========================================  ================  ==================

The lowest local gain (band 63, 13 drift cells set, fine 24) still meets the row's 250 ppm but
not the plan's 263 with 5% of margin, as the extraction's added capacitance dilutes each
unit's step. The screen picked three quarter ends for gain decks (0, 63 and 64) where the CI
run picked two, and each gain deck took 750 to 875 s, which accounts for most of the doubled
cost.
