Tuning unit
===========

The units described here were replaced by one device in cumulative groups, see the note on tuning units of one device in cumulative groups.

A fine unit is a pair of thin-oxide NMOS gate capacitors (``sky130_fd_pr__nfet_01v8``), one on
each output of a ring stage. The gate sits on the ring node and the source and drain are tied
to a drive node that the unit's own inverter pulls to a rail through a quarter mux. At 0 V the channel is in strong
inversion, because the ring node never falls below about vdd - 0.5 V, and at vdd the channel is
depleted with no inversion layer. Both states are flat over the swing, so the switched
capacitance does not depend on where in the cycle the ring is. The outp and outn devices
share one drive node, so their differential currents cancel there and the drive sees only
common-mode ripple.

Every gate capacitor is 0.15 um long and 0.55 to 1.0 um wide. At that length the switched
capacitance at tt is 0.773 fF per um of width at any width, but the kit's ss and ff corners move
it by up to 2% between model bins and by about 1% across one bin. Sixteen fine units must equal a
drift cell at every corner, so all devices sit in the 0.55 to 1.0 um bin and, where possible, are
the same 0.56 um device.

Band scaling
------------

band[7:6] selects one of four device groups in every fine unit, growing by about 1.2 from
quarter to quarter (see the table below). The selected group follows the thermometer bit and the other three sit at the state that the unit
has at the preset codes (on for units 0 to 23, off for 24 to 47), so changing band[7:6] at the
preset codes moves no capacitance. The preset state comes in on the ``preset`` port, which the
dco ties to vdd or vss.

We swap devices rather than adding one a quarter because an added device would have to be
about a quarter of the base device. The smallest gate capacitor the kit allows
(0.42 by 0.15 um) already switches 0.325 fF, so adding devices in steps of 1.25 needs a base of
four such devices, or 1.3 fF a unit, and a 1.2 pF node to keep the gain near 360 ppm. That is
three times the node the power budget allows.

The drift cell does add devices, because sixteen units' worth of increment is a whole number of
devices. It is built from 0.56 by 0.15 um devices in groups of 40, 8, 8 and 12, and each quarter
engages one more group. The fine-unit widths are chosen so that sixteen of them equal the drift
cell in every quarter. In quarter 1 the fine unit uses the drift cell's own device (three of
them), so the match there holds at any corner. In the other quarters the widths differ inside
one model bin, which costs up to about 1% (0.15 units) at ss and ff.

The sizes were set by the oscillator's fine-gain window (see the note on band reach at ff and
ss). The load that the drift cells put on the ring is set by the largest quarter, so each quarter
is sized for the node capacitance at the end of its own band range, where its gain is lowest.

+---------+-------------------+-----------------------------+--------------------------+
| Quarter | band[7:6]         | Fine unit device (W, um)    | Drift cell devices (each |
|         |                   |                             | 0.56 um, per output)     |
+=========+===================+=============================+==========================+
| 0       | 00 (highest band) | two of 0.7                  | 40                       |
+---------+-------------------+-----------------------------+--------------------------+
| 1       | 01                | three of 0.56               | 48                       |
+---------+-------------------+-----------------------------+--------------------------+
| 2       | 10                | two of 0.98                 | 56                       |
+---------+-------------------+-----------------------------+--------------------------+
| 3       | 11                | four of 0.595               | 68                       |
+---------+-------------------+-----------------------------+--------------------------+

The quarter lines come from ``unit_decode``, a small leaf that receives band_7 and band_6
through its own inverters and drives one-hot lines (sel_3 to sel_0, for the fine units) and
thermometer lines (therm_3 to therm_1, for the drift cells), each with its complement.

Drift cell
----------

The drift cell is a static latch and a driver. Row and col, which are set up half a cycle early,
are combined first, and the write enable is high only while they and strobe are all high. While
strobe is low it cannot rise, whatever row, col or data do, and a logic reset that drops every
line leaves the state alone. The latch node holds the true state and drives the capacitor driver
directly. It takes data through a transmission gate, and its keeper is a tristate inverter that
is cut off during the write. The latch powers up in either state, which is why the sequencer
writes all 32 cells after a reset. A deck can start a cell with .ic on its state node (high when
set) and on store, the complement.

The driver is 2 um nmos and 4 um pmos. It was sized for up to 64 gate capacitors, switching
within the 200 ps that the hand-off allows between the drift and fine arrays, and now carries up
to 136. The gate
capacitors are written with ``m`` and the kit's ``mult`` set to the group size, so that a group's
mismatch is drawn for every device in it (see the note on drift cell mismatch).

Ports
-----

+-------------+-----------------------------------------------------------------------------+
| Cell        | Ports, in order                                                             |
+=============+=============================================================================+
| fine_unit   | outp outn bit preset sel_3 sel_2 sel_1 sel_0 sel_3_b sel_2_b sel_1_b        |
|             | sel_0_b vdd vss                                                             |
+-------------+-----------------------------------------------------------------------------+
| drift_cell  | outp outn row col data strobe preset therm_3 therm_2 therm_1 therm_3_b      |
|             | therm_2_b therm_1_b vdd vss                                                 |
+-------------+-----------------------------------------------------------------------------+
| unit_decode | band_7 band_6 sel_3 sel_2 sel_1 sel_0 sel_3_b sel_2_b sel_1_b sel_0_b       |
|             | therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd vss               |
+-------------+-----------------------------------------------------------------------------+

A fine unit or drift cell loads one stage. 48 fine units make 16 a stage. The 32 drift cells
can't split evenly over three stages, so they go 11, 11 and 10. One stage then carries 13 to
27 fF less than the others, a few percent of a node. To first order the ring's period depends
on the sum of the three nodes, so this shifts the phase spacing slightly and not the gain.

Unit bench
----------

The bench drives each output between vdd and vdd - 0.5 V (common mode vdd - 0.25 V), as a CML
stage with resistor loads swings, with 150 ps edges at 1 GHz through 50 ohm. The ring stage
now in the project is sized for about 0.56 V. The second run, with the common mode 0.1 V lower,
takes the low level past that. Capacitance is the charge that the node takes between
vlow + 20 mV and vhigh - 20 mV on each edge, divided by the step, averaged over rising and falling
edges. The same charge split at mid-swing gives the capacitance over each half of the swing,
which is how we check that both states are saturated. One run covers the four quarters and a
second common mode 0.1 V lower, and each unit sits on its own pair of driven nodes:

- a fine unit that is off at the preset codes, switched by its bit at 5 ns,
- a fine unit that is on at the preset codes, switched the same way,
- a drift cell of each preset kind, cleared at 0.5 ns and set at 5 ns. After the write, row, col
  and data fall with strobe low, and a last strobe comes with row and col low, which the latch
  must ignore.

+----------------------+----------------------------------------------------------------------+
| Figure               | Meaning                                                              |
+======================+======================================================================+
| delta_c_ff           | switched capacitance per output, quarter 0                           |
+----------------------+----------------------------------------------------------------------+
| c_off_ff, c_on_ff    | load of one output with the bit low and high, quarter 0, unit off at |
|                      | the preset codes                                                     |
+----------------------+----------------------------------------------------------------------+
| delta_c_q1_ff .. q3  | switched capacitance in quarters 1 to 3                              |
+----------------------+----------------------------------------------------------------------+
| scale_step_min, max  | smallest and largest ratio between neighbouring quarters             |
+----------------------+----------------------------------------------------------------------+
| swing_change_pct     | switched capacitance over the upper half of the swing against the    |
|                      | lower half, worst over outputs and quarters                          |
+----------------------+----------------------------------------------------------------------+
| cm_change_pct        | switched capacitance with the common mode 0.1 V lower                |
+----------------------+----------------------------------------------------------------------+
| output_imbalance_pct | outp against outn, worst over units and quarters                     |
+----------------------+----------------------------------------------------------------------+
| preset_gap_pct       | preset-on unit against preset-off unit                               |
+----------------------+----------------------------------------------------------------------+
| drift_units_q0 .. q3 | drift cell's switched capacitance in fine units (16 is exact)        |
+----------------------+----------------------------------------------------------------------+
| drift_c_off_ff, on   | load of one output of a drift cell fully off and fully on            |
+----------------------+----------------------------------------------------------------------+
| array_load_ff        | load that the fine and drift arrays put on one stage output at the   |
|                      | preset codes (fine 24, drift 16)                                     |
+----------------------+----------------------------------------------------------------------+
| latch_errors         | windows in which a drift cell's driver left its expected rail        |
+----------------------+----------------------------------------------------------------------+
| switch_skew_ps       | drift cell's drive node against a fine unit's, when strobe and the   |
|                      | bit rise together (quarter 0, both common modes)                     |
+----------------------+----------------------------------------------------------------------+

Results
-------

The table gives the mean and sigma over 20 mismatch samples (bench unit, corner tt, 20
samples, schematic). Capacitances are per output. These results and the corner table below were
measured with the earlier sizes (one 0.56 um device in quarter 0, drift groups of 16, 4, 5 and 7)
and have not been repeated since the rescaling.

+----------------------+-----------+-----------+---------------------------------------------+
| Figure               | Mean      | Sigma     | Requirement of the plan                     |
+======================+===========+===========+=============================================+
| delta_c_ff           | 0.4326    | 0.0011    | 0.4 to 0.6 fF on a 0.35 to 0.5 pF node      |
+----------------------+-----------+-----------+---------------------------------------------+
| c_off_ff             | 2.388     | 0.002     | counted in the node budget                  |
+----------------------+-----------+-----------+---------------------------------------------+
| c_on_ff              | 2.821     | 0.001     |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| delta_c_q1_ff        | 0.5411    | 0.0014    |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| delta_c_q2_ff        | 0.6757    | 0.0011    |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| delta_c_q3_ff        | 0.8651    | 0.0023    |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| scale_step_min       | 1.246     | 0.003     | steps of about 1.25                         |
+----------------------+-----------+-----------+---------------------------------------------+
| scale_step_max       | 1.280     | 0.004     |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| swing_change_pct     | 2.54      | 0.08      | both states saturated                       |
+----------------------+-----------+-----------+---------------------------------------------+
| cm_change_pct        | -1.22     | 0.05      |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| output_imbalance_pct | 0.09      | 0.99      | equal on both outputs                       |
+----------------------+-----------+-----------+---------------------------------------------+
| preset_gap_pct       | 0.13      | 0.69      |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| drift_units_q0       | 16.002    | 0.046     | 16                                          |
+----------------------+-----------+-----------+---------------------------------------------+
| drift_units_q1       | 15.990    | 0.040     |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| drift_units_q2       | 16.007    | 0.031     |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| drift_units_q3       | 16.003    | 0.042     |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| drift_c_off_ff       | 13.149    | 0.004     |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| drift_c_on_ff        | 26.991    | 0.003     |                                             |
+----------------------+-----------+-----------+---------------------------------------------+
| array_load_ff        | 272.4     | 0.03      | counted in the node budget                  |
+----------------------+-----------+-----------+---------------------------------------------+
| latch_errors         | 0         | 0         | 0                                           |
+----------------------+-----------+-----------+---------------------------------------------+
| switch_skew_ps       | 137       | 6         | 200 ps                                      |
+----------------------+-----------+-----------+---------------------------------------------+

The kit's mismatch gives sigma(dC)/dC of 0.26% for a unit in quarter 0 (0.0011 over 0.4326 fF),
well inside the 3% target, but see the first open point below. drift_units divides a drift cell
by one fine unit, so its sigma is mostly that unit's own mismatch times sixteen (16 x 0.26% is
0.042 units). The hand-off bench below compares a drift cell with sixteen separate units
instead. The output imbalance and preset gap compare single devices, so their sigma is that of
one device against another.

At the corners without mismatch (bench unit, corners tt, ss and ff, schematic):

+----------------------+---------+---------+---------+
| Figure               | tt      | ss      | ff      |
+======================+=========+=========+=========+
| delta_c_ff           | 0.4325  | 0.4276  | 0.4354  |
+----------------------+---------+---------+---------+
| delta_c_q3_ff        | 0.8650  | 0.8552  | 0.8707  |
+----------------------+---------+---------+---------+
| scale_step_min       | 1.250   | 1.244   | 1.255   |
+----------------------+---------+---------+---------+
| scale_step_max       | 1.280   | 1.292   | 1.268   |
+----------------------+---------+---------+---------+
| swing_change_pct     | 2.42    | 2.96    | 2.11    |
+----------------------+---------+---------+---------+
| cm_change_pct        | -1.22   | -1.65   | -1.00   |
+----------------------+---------+---------+---------+
| drift_units_q0       | 16.000  | 16.000  | 16.000  |
+----------------------+---------+---------+---------+
| drift_units_q1       | 15.996  | 16.077  | 15.914  |
+----------------------+---------+---------+---------+
| drift_units_q2       | 16.001  | 16.148  | 15.852  |
+----------------------+---------+---------+---------+
| drift_units_q3       | 16.000  | 16.000  | 16.000  |
+----------------------+---------+---------+---------+
| array_load_ff        | 272.4   | 265.2   | 278.8   |
+----------------------+---------+---------+---------+
| latch_errors         | 0       | 0       | 0       |
+----------------------+---------+---------+---------+
| switch_skew_ps       | 137.7   | 161.9   | 111.6   |
+----------------------+---------+---------+---------+

The switched capacitance changes by about 2.5% between the two halves of the swing and by about
1.2% for a 0.1 V lower common mode, which we take as both states saturated. The largest step
(1.28 to 1.29) is between quarters 2 and 3, where the fine unit goes from a 0.875 um device to
two 0.56 um devices. In quarters 1 and 2 a drift cell is off by up to 0.15 units at ss and ff,
because the fine unit's device there is wider than the drift cell's.

Hand-off bench
--------------

The hand-off bench places the sixteen fine units that an up hand-off switches (units 20 to 35,
each its own instance with its own mismatch) on one driven pair and drift cell 16 on another, and
prints the drift cell's switched capacitance less the sixteen units', in units of their mean
(residual_units, worst over the four quarters, with residual_q0_units to residual_q3_units).
It measures capacitance, not frequency. The ring's period depends on the sum of the node
capacitances to first order, but the oscillator's own frequency change is not measured. Three
mismatch samples run by hand at tt (seeds 1 to 3, schematic) gave -0.016, -0.013 and 0.014 units,
which suggests about 0.05 units at 3 sigma with the kit's mismatch. The 20-sample run that the
row needs has not been made yet. A frequency
measurement on the whole dco needs about 1 ppm of resolution and would take well over the
bench's two minutes a sample.

Candidates
----------

The kit's varactor (cap_var) is ruled out by the plan. By the design review's figures (Design
review of the plan, findings 1 and 2) a minimum device switches about 1.3 fF with a 55% sigma,
twice the gain ceiling and far from the matching target. We did not simulate it again.

Kit MIM units behind a coupling capacitor can be scaled to any size, and MIM matching in the kit
(0.47%·um) is excellent. The catch is that the unit's effective capacitance goes as the square of
the coupling ratio, and the capacitance behind the coupling moves with the fine and drift codes.
For a 0.4 fF unit from a 2.6 fF MIM the coupling ratio is about 0.35, with roughly 0.27 pF behind
the coupling on each node. The drift use that the plan expects over 100 K (six cells each way, or
about 77 fF behind the coupling a node) then moves the fine gain by about a third. This is a hand
estimate, and we did not simulate this option.

A thin-oxide NMOS gate capacitor switches 0.325 fF at the kit's minimum size (0.42 by 0.15 um),
close to the 0.4 to 0.6 fF target, and both states are flat over the swing. We compared these
ways of scaling it with band[7:6]. The first two are estimated from the on and off capacitance
per width of a small-signal scan at 1.55 V, and the last two were built and run on the unit
bench at tt:

+-------------------------------------------+-------------------------+---------------------+
| Scaling                                   | Unit in quarter 0       | Array load a node   |
|                                           |                         | at the preset codes |
+===========================================+=========================+=====================+
| Add one minimum device a quarter to a     | 1.3 fF                  | about 0.6 pF        |
| base of four                              |                         |                     |
+-------------------------------------------+-------------------------+---------------------+
| Four devices in every unit and every      | 0.41 fF                 | about 0.63 pF       |
| drift unit, one selected a quarter        |                         |                     |
+-------------------------------------------+-------------------------+---------------------+
| Selected device in fine units, added      | 0.41 fF                 | 0.25 pF (simulated) |
| groups of 0.42 um devices in drift cells  |                         |                     |
| (first cut, failed at ss and ff)          |                         |                     |
+-------------------------------------------+-------------------------+---------------------+
| The same with every device in one model   | 0.43 fF                 | 0.27 pF (simulated) |
| bin and 0.56 um drift devices (chosen)    |                         |                     |
+-------------------------------------------+-------------------------+---------------------+

The first cut matched a drift cell to sixteen fine units at tt but missed by up to a quarter
unit at ss and ff, because the kit's corners shift each width bin differently. The note "Drift
cell against fine units at the process corners" has the record.

Open points
-----------

The kit models a gate capacitor's mismatch only through Vth, which hardly moves the capacitance
in strong inversion or in depletion. The simulated sigma of the switched capacitance is therefore
optimistic, and the datasheet must say so. Gate area mismatch, which the kit does not model, will
set the real figure.

The arrays put about 0.27 pF on every stage output at the preset codes, most of it from the
drift cells. That is over half of the 0.35 to 0.5 pF node that the plan allows, and it must be
counted in the ring's node budget before the band array is sized.

The plan asks for one more device a unit in each quarter. The fine unit swaps devices instead,
and a drift cell is sixteen fine units in switched capacitance, built from the same device kind
at the same length, but not sixteen copies of the fine unit. Both are changes to the plan and
need the same review as any other architecture change.

The hand-off bench measures capacitance. A frequency measurement of the same hand-off on the
dco, at least once at tt, would confirm that the ring turns the capacitance match into a
frequency match.
