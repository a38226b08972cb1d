Hand-off bench in frequency
===========================

The hand-off bench (bench handoff) measures one drift cell against the sixteen fine units
that the tracker trades for it, as a change of the dco's open-loop frequency. It runs the
whole dco with its bias and the converter that loads it in the loop, and steps the control
lines inside one transient. At the last band of every band[7:6] quarter (63, 127, 191 and
255) it visits four codes, each held for a 23-period window after 4 periods of settling (8
after a band change), at 50 steps a period of the fastest band in the deck:

+-------------+-------------------+------------------------------------------------------+
| Fine code   | Drift cell 16     | Use                                                  |
+=============+===================+======================================================+
| 36          | clear             | before the up trade, and the up gain with fine 28    |
+-------------+-------------------+------------------------------------------------------+
| 28          | clear             | after the down trade                                 |
+-------------+-------------------+------------------------------------------------------+
| 20          | set               | after the up trade, and the down gain with fine 12   |
+-------------+-------------------+------------------------------------------------------+
| 12          | set               | before the down trade                                |
+-------------+-------------------+------------------------------------------------------+

Cells 0 to 15 stay set, so cell 16 is the next cell of an up hand-off and the last of a
down one. The residual is the frequency change of the trade over the local gain of the
eight units next to it (units 28 to 35 for up, 12 to 19 for down), in fine units, positive
when the cell outweighs the sixteen units in either direction. A window counts every rising
zero crossing of the differential output and must hold at least 20 whole cycles, so a
period guess more than 13% short fails the run instead of measuring a short window.

Figures
-------

+--------------------------------+---------------------------------------------------------+
| Figure                         | Meaning                                                 |
+================================+=========================================================+
| residual_freq_units            | worst trade in frequency, over quarters and directions  |
+--------------------------------+---------------------------------------------------------+
| residual_freq_qQ_up_units,     | each trade                                              |
| residual_freq_qQ_down_units    |                                                         |
+--------------------------------+---------------------------------------------------------+
| residual_cap_units,            | the capacitance form of this run (units 20 to 35 and    |
| residual_cap_qQ_units          | cell 16 on driven nodes, each unit its own instance)    |
+--------------------------------+---------------------------------------------------------+
| residual_units                 | worst over quarters and directions of the frequency     |
|                                | residual plus the same quarter's capacitance residual   |
+--------------------------------+---------------------------------------------------------+
| merge_check_ppm                | merged deck against the whole dco at band 63, fine 36,  |
|                                | cell 16 clear (corner runs only)                        |
+--------------------------------+---------------------------------------------------------+

residual_units adds the two forms quarter by quarter rather than adding the two worst
figures, because the worst frequency trade and the worst capacitance sample can sit in
different quarters with opposite signs. The bench handoff_c runs the capacitance form alone.

Merged deck
-----------

The dco is merged with txpll.merge. Fine units 0 to 11 (always on), 36 to 47 (always off) and
the drift rows and columns that never write are mapped onto shared lines, so the units and
cells that hold their state merge into one instance a stage and kind. The 24 units that
trade (12 to 35) and cell 16 keep their own instances, and the bench fails if merging takes
any of them. The merged dco holds 1893 kit device lines against 3499 in the whole one.

In a mismatch sample the merged deck is the sample's deck. Its merged groups carry their
mismatch through the kit's mult, which draws one value scaled for the group (the note on drift
cell mismatch shows that this gives the same sigma as separate devices), and every device
that trades has its own draw. The frequency form therefore holds this sample's mismatch
as well, and adding the capacitance form's sample counts the random part twice, which errs on
the safe side. A sample has no whole deck with the same draws to agree with, so the merge
check runs only in the corner runs.

The row handoff_residual takes residual_units from 20 samples at tt. The own row
handoff_frequency holds residual_freq_units to one unit at tt, ss and ff without mismatch.

Results
-------

Bench handoff, tt, schematic, no mismatch (signoff sim, configuration txpll), in fine units:

+---------+-------+---------------+-----------------+-----------------+
| Quarter | Band  | Local gain    | Up trade        | Down trade      |
|         |       | (ppm a unit)  |                 |                 |
+=========+=======+===============+=================+=================+
| 0       | 63    | 323           | -0.061          | +0.035          |
+---------+-------+---------------+-----------------+-----------------+
| 1       | 127   | 322           | -0.045          | -0.014          |
+---------+-------+---------------+-----------------+-----------------+
| 2       | 191   | 324           | -0.067          | -0.003          |
+---------+-------+---------------+-----------------+-----------------+
| 3       | 255   | 323           | -0.063          | -0.022          |
+---------+-------+---------------+-----------------+-----------------+

(The local gain is that of units 28 to 35 with cell 16 clear.) A drift cell now trades for
sixteen units within 0.07 units in frequency. With the first loop's swapped devices, a drift
cell measured 15.93 units over 20-cycle windows at band 80 (15.06 over three-cycle windows,
see the note on the drift cell against sixteen fine units in frequency). The same run's capacitance form gave at most 0.0002 units. The frequency form
has not been run at ss and ff, nor with mismatch.

Cost
----

On the shared machine, the corner run at tt took 34.7 minutes and 35.9 CPU-minutes in all:
4.3 minutes for the capacitance form, 20.3 and 21.2 minutes for the two frequency decks side
by side (1.9 GB each), and 9 minutes for the whole-deck check (2.8 GB). The merged deck agreed
with the whole dco to 7e-8 ppm (merge_check_ppm). A mismatch sample runs the same decks
without the check, one at a time to halve its memory. That is about 32 CPU-minutes a sample,
or some 12 CPU-hours for the 20 samples and three corners. This is far over
the hour that the bench was given. The frequency form's cost is set by the 1893 kit devices of
the merged deck, of which the 24 trading units (672) and the merged drift groups (744) are
most, and by the 430 periods that 16 windows of 20 periods need. We did not find a form that
keeps a frequency measurement in every sample within the hour.
