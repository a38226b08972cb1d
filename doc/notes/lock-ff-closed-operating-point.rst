Closed deck found no operating point at ff
==========================================

In the fresh-clone CI run on commit 98f3979 (lock bench, ff, schematic, ``signoff run``) the
first pass of the closed deck (``loop_probe``) failed dynamic gmin, true gmin and source
stepping, started ngspice's transient operating point and ran past the bench's time limit.
The open counts of the same run (``open_loop`` and ``open_whole``) failed dynamic gmin
stepping too but completed true gmin stepping.

Cause
-----

The two merged decks are the same netlist. They differ in how the fine lines are driven: the
open count drives each line from a PWL source through 1 kohm, and the closed deck drove it
through the same 1 kohm from a B source, ``v = time < T ? level : v(fine_k)``, which gives the
code-24 level until the handover and the logic's bridged line after it. We ran the CI's
``loop_probe`` deck from its operating point only (a 40 ps transient, ff, one thread) in two
forms:

=======================================  ===============================================
Form                                     Operating point
=======================================  ===============================================
B sources replaced by DC sources at the  dynamic gmin failed, true gmin completed in
same levels, nothing else changed        65 s, the same solution as ``open_loop`` on
                                         every node of ``xtop``
B sources kept, ``.nodeset`` of the 677  dynamic gmin failed, and true gmin had not
``xtop`` nodes from ``open_loop``'s      completed after 124 s, when the run was stopped
initial solution
=======================================  ===============================================

The B sources alone turn a hard operating point into one that ngspice does not find, even
from the open count's solution. A ``.nodeset`` of every node is also refused by KLU on nodes
that hold no diagonal element in the matrix ("The needed element doesn't exist in the
matrix"), so it is not a fix here.

Fix
---

The handover is now made on the digital side. Each of the logic's fine outputs goes through an
XSPICE gate, an OR with a hold line for the units that are on at code 24 and an AND with its
inverse for the others, into a dac bridge of its own (100 ps edges, as for every logic output),
and from there through the 1 kohm to the port. The hold line comes from a PWL source through an
adc bridge and falls at the handover. Up to the handover every fine port is driven by an ideal
source at its code-24 level through 1 kohm, as in the open count. The same 40 ps check of the
closed deck at ff then completed true gmin stepping in 63 s, and its solution matched ``open_loop``
within 1 mV on every common node of ``xtop``.

Runs: one-off decks (not kept) from the CI run's ff netlist (schematic), band 157,
and then the lock bench at ff through ``signoff sim`` (see the note on the merged decks for
its figures).
