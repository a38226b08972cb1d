The drawn oscillator core
=========================

The core (three ring stages, their loads and the 48 fine units) is drawn by
``layout/osc_core.py``, a klayout.db script that places the kit's devices by hand-written
rules and writes ``build/gds/osc_core.gds`` (``make core-gds``). Nothing of the kit's PCell
library is used, because its Python modules are missing here. The script draws one stage
cell and one unit cell, places them, routes the ring, the control lines and the supplies,
and flattens the top cell so that every port text sits on top-cell metal. ``make core-png``
draws the picture in ``doc/plots/osc_core_layout.png``.

.. image:: ../plots/osc_core_layout.png

Floorplan
---------

From the bottom up the block holds the fine array (four rows of twelve units), the ring bus
and the three stages side by side (xs1, xs2, xs3 from the left). It is 145.5 by 86.3 µm.

- **Stage.** 40 by 42.7 µm inside its own p-tap guard ring. The tail (32 fingers of 5 by
  0.5 µm) is at the bottom, the pair above it (48 fingers of 4 by 0.15 µm in units of two
  that share a source strip, in the common-centroid order abbabaab three times), and the
  loads on top, the outn side on the left and the outp side on the right as mirror images.
  The gate and drain buses of the pair change tracks at the centre, so both sides see the
  same wiring (inp and inn, outp and outn differ by at most 0.11 fF in the stage's own
  extraction). vss and vdd are met3 rails along the stage's bottom and top, so the three
  stages abut into continuous rails.
- **Fine unit.** 11.5 µm wide. The twelve lvt gate capacitors sit in a row at the bottom,
  with the unit's outp and outn buses on either side, and the gating (one inverter and three
  three-input gates) above them in an nfet row and a pfet row with their own taps. Every
  unit is the same cell. Only its straps differ: rows 0 and 1 (units on at the preset codes)
  tie engage to vdd and hold to the therm_b lines, rows 2 and 3 tie engage to the therm
  lines and hold to vss. The unit's tap strips run its whole width, so they join into one
  strip a row, and the array draws their implants 0.125 µm past both row ends.
- **Ring wiring.** Column c of the array loads stage c mod 3, so each column's outp and outn
  rise on met2 straight to the ring bus, one met3 track a ring net. Every ring net has the
  same wire: four columns, one bus track and two stage stubs. A first version ran six met3
  tracks over every row and put 248 to 279 fF on each ring net from the array alone, against
  about 63 fF with the columns.
- **Control lines.** Every fine line runs on met2 down to the array's bottom edge, where its
  port text is. Each row carries the three therm lines it uses. therm, nbias, vdd and vss have
  their port texts at the left edge.

Checks and cost
---------------

``signoff run signoff/core.toml`` runs the kit's KLayout runset (feol, beol and offgrid),
Magic's full DRC, the LVS match in netgen and the extraction (capacitance only), then the
core bench at tt, ss and ff on the extraction.

Neither DRC deck checks that nsdm and psdm cover diffusion and tap by 0.125 µm (nsd.5a and
psd.5a, with no enclosure at a butting edge). Magic reads the implants only to tell the
diffusion's type, and the KLayout runset has no such rule. ``layout/implants.py`` checks it
on the GDS, and ``tests/test_layout.py`` runs it on a freshly drawn core and on small cases
of known answer.

=====================  ============================================================
Check                  Result on the drawn core
=====================  ============================================================
DRC                    no violation in either deck, 5.5 s
Implant enclosure      no violation (nsd.5a, psd.5a), 0.2 s
LVS                    1365 devices and 63 ports match (1830 fingers extracted), 4.3 s
Extraction             1668 fF of wiring in all, 1651 fF once the ring wiring was narrowed, 5.4 s
Whole configuration    44.5 s wall and 2.2 CPU-minutes, the three core runs included
=====================  ============================================================

The layout fault (``tests/faults/core_ring_column_open.patch``) leaves the via2 off the met2
column that carries the s2n outputs of column 4. Applied to a copy and drawn again, it fails
LVS in 4 s with "port s2n lacks 16 nfet_01v8_lvt gate".

The extraction adds capacitance to every ring node, and the ring's own nets carry most of
it. On the first layout each ring net held about 107 fF of wiring: about 40 fF to vss, 17 fF to
its complement, 11.6 fF to a stage's tail and 10 fF to the units' drive nodes. A stage's own
output carries 26.6 fF of that, against the 4 fF that the schematic's wire estimate gave.
The fine units' bit lines extract at 4.5 to 8 fF, against the 1 fF of their estimate.

Drawing the ring wiring at minimum width between its contacts (the fine array's columns,
the stage risers, the bus tracks and the stages' spines and stubs) took 3.5% off each ring
net, leaving 102 to 105 fF, all six within 3.1 fF of each other. Most of the rest does not
move with layout alone. About 32 fF of each net sits inside the sixteen units on it, 7.7 fF
is the load heads, which Magic reads whole as contact, and Magic's fringe terms are about 37
to 41 aF/µm an edge on every metal, so a higher metal would save about 10% on the bus. Bus
pitches of 1.0, 1.4 and 3.0 µm gave totals within about 1 fF of the 2.0 µm kept, because
wider spacing trades coupling to the complement for coupling to vss.

The fine gain is what this costs. With the same switched charge on a heavier node, the
lowest local gain fell from 267.8, 263.5 and 268.0 ppm on the schematic to 255.7, 249.7 and
254.9 ppm at tt, ss and ff on the narrowed layout (whole run in the README's table), so
fine_gain_low misses at ss by 0.1% and stays in the pending list. The layout before the
narrowing gave 251.1 ppm at ss in a single run, because the gain decks that the osc bench's
screen keeps moved with the band curve. The next attempts are in the cells: a larger share
of group 0 in the unit, which both tuning arrays carry, or a lighter ring node.

The extracted deck's simulation against the schematic's, at tt, each a ``signoff sim`` of one
bench (CPU-minutes as the bench prints them; the schematic figures are the fresh-clone CI
run of 42495ed):

=========  =========  =========
Bench      Schematic  Extracted
=========  =========  =========
core       0.43       0.67
osc        24.3       43.3
loop       12.2       32.3
lock       32.6       37.4
handoff    8.7        12.4
power      5.3        6.9
=========  =========  =========

The osc bench's screen picked one gain deck more on the extraction, and the loop bench's
whole-dco check and its ISF and .noise ring still carry every stage finger of the
extraction, which is most of its rise.

The noise run's memory
----------------------

The first whole run on the extraction stopped the loop bench at ss in its bias-point deck,
after 455 of its results, with ngspice reporting 5134 MB of data against its limit of about
5333 MB. Every .noise and .tf analysis keeps its plot, and on the extracted ring the noise
plots hold a vector for each of its many more devices. The deck now destroys each plot once
it is written or echoed. Run again on the same deck, it held about 330 MB, went past the point
where it had stopped, and gave the same 455 results to the last printed digit.
