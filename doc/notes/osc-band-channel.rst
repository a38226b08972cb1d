Channel resistance of the band devices
======================================

The band cells are thin-oxide nfets 0.42 um wide and 3.8 um long (the LSB 1.9 um), with
the gate on the ring node and source and drain on one drive line. In a cell that is on, the
channel is inverted and the charge that the ring node moves reaches the drive line through
the channel. The kit's nfet cards set trnqsmod = 0 and acnqsmod = 0, so every device is
quasi-static: its channel charge follows the gate at once, and the channel's resistance
never appears in series with the gate capacitance.

For a 3.8 um channel that resistance is large. The model's own DC current at 1.4 V on the
gate and 10 mV across the channel gives 83 kohm from end to end at ss and 125 C, and
33 kohm at ff and -40 C. Fed from both ends, the channel acts as the gate capacitance C
with about a twelfth of that resistance R in series. Across the ring node this shows up as
a conductance of roughly w^2 C^2 R / 12 for each device that is on, in parallel with the
230 ohm load. It shortens the stage's time constant, so the ring runs faster, and it cuts
the stage gain. Because it grows with C^2 R, it is largest on the bands with many cells on.

A single-device transient (not kept in the project) shows the size of it. One 3.8 um
device split into four, with 0.25 V at 0.8 GHz on its gate around 1.4 V, loads the node
with 10.2 fF and 18 uS at ss and 125 C, where the whole device shows 12.4 fF and 0.4 uS.
At ff and -40 C (0.78 GHz) the split device shows 12.6 fF and 9.3 uS. With 127 such
devices on a node at band 255, 9.3 uS each is about 1.2 mS beside the load's 4.3 mS.

Bench
-----

``make band-channel`` runs benches/band_channel.py through ``signoff sim`` at ss and ff
(configuration benches/band_channel/band_channel.toml, schematic). The script reads the
band_array subcircuit from $SIGNOFF_NETLIST, derives the other forms of it, writes them
beside the netlist's cells, and runs each form on the osc bench's merged dco deck. Every
deck holds fine 24 (and fine 48 where the reach is counted) with the drift array at mid
code, and the ring is kicked from an unbalanced first stage. A frequency is counted over
20 cycles after 23 cycles of start and settling, at 50 steps a cycle. The swing is the mean
peak-to-peak of v(outp) - v(outn) over the same cycles. A ring whose swing is under 0.1 V
at the end of the window, or falls by more than 10% across it, counts as stopped.

==================  ===========================================================================
Form                Band devices
==================  ===========================================================================
drawn               as drawn
series_N            every device that is on at the deck's band split into N devices in series,
                    gates tied, with no diffusion at the inner ends
control_N           the same N short devices side by side, both ends of each on the drive line
cap19, cap095       every device cut into devices of at most 1.9 or 0.95 um in parallel, each
                    with its own diffusion (a change of layout)
cap19_series_2      the capped devices that are on, each split in two in series
cap19_control_2     the same halves side by side (and likewise for cap095)
==================  ===========================================================================

Only the devices that are on are split. An off device has no channel to resist, and
splitting it only adds the overlap of its inner ends on nodes that float. The first run
split every device. The inner nodes of the off devices then sat near 1.16 V and each off
device gained about 0.35 fF (single-device AC run at ss), which pulled the split arrays
down by a spurious amount, so that run's figures are not used.

A split device also carries model terms that the whole device does not have: the overlap of
every inner end, the length offset of each segment, and the parameters of a shorter bin. The
control form has the same short devices without the channel between them. Series against
control is therefore the channel alone, and control against drawn is the error of the
segmentation itself. At ss band 80 the controls run 0.67%, 1.40% and 2.82% below the drawn
array at 2, 4 and 8 segments, and at ff band 255 the four-segment control runs 2.9% below.

Number of segments
------------------

Bench band_channel, ss, band 80, fine 24, schematic:

========  ============  ============  ================  ==================
Segments  Series (GHz)  Control       Series against    Series against
                        (GHz)         drawn             control
========  ============  ============  ================  ==================
1         0.79835       0.79835       0                 0
2         0.99452       0.79304       +24.6%            +25.4%
4         1.06566       0.78716       +33.5%            +35.4%
8         1.07972       0.77586       +35.2%            +39.2%
========  ============  ============  ================  ==================

Going from four segments to eight moves the frequency by 14.1 MHz, 0.053 of the 267.3 MHz
that the first split to four moved it, so the bench uses four segments. Against the
controls the channel's share still grows by 0.107 of itself from four to eight segments, so
the four-segment figures understate the effect by up to about a tenth. Every conclusion
below holds with the larger figure.

Results
-------

Bench band_channel (``make band-channel``), schematic, merged dco decks, drift at mid code.
The bench prints rings_stopped = 1 at ss and fails there, because the split array stops at
band 255.

At ss the ring's band 80 was counted at fine 24, and the two reach codes at their fine
codes (range_low at band 255, fine 48, and range_high at band 0, fine 0).

=================  ==============  ==========  ===========  ==============  ==============
Form               Band 80 (GHz)   Against     Swing (mV)   Band 255,       Band 0,
                                   drawn                    fine 48 (GHz)   fine 0 (GHz)
=================  ==============  ==========  ===========  ==============  ==============
drawn              0.79835         0           489          0.48769         1.12548
series_4           1.06566         +33.5%      235          stops           not split
control_4          0.78716         -1.4%       493          0.47567
cap19              0.77693         -2.7%       491          0.48285         1.07737
cap19_series_2     0.81007         +1.5%       444          0.50635 (432)
cap19_control_2    0.77082         -3.4%       493          0.47579
cap095             0.75580         -5.3%       492          0.47603         1.03469
cap095_series_2    0.75427         -5.5%       480          0.47006 (479)
cap095_control_2   0.74504         -6.7%       493          0.46283
=================  ==============  ==========  ===========  ==============  ==============

Swings at band 255 are in parentheses where they differ from the drawn array's 490 mV by
more than a few millivolts. At ff the slowest band was counted at fine 24 and fine 48.

=================  ==============  ==============  ===========
Form               Fine 24 (GHz)   Fine 48 (GHz)   Swing at
                                                   fine 48 (mV)
=================  ==============  ==============  ===========
drawn              0.78301         0.77694         593
series_4           0.97568         0.96276         417
control_4          0.75996         0.75425         599
cap19              0.77383         0.76793         596
cap19_series_2     0.78737         0.78101         569
cap19_control_2    0.76028         0.75457         599
cap095             0.76097         0.75526         598
cap095_series_2    0.74441         0.73892         591
cap095_control_2   0.73758         0.73228         599
=================  ==============  ==============  ===========

The channel alone (series against control at the same segments) raises the frequency by
35.4% at ss band 80 and 28.4% at ff band 255, fine 24, for the drawn 3.8 um devices. For
1.9 um devices it is 5.1% and 3.6%, and for 0.95 um devices 1.2% and 0.9%. Every ring that
ran held its swing to within 0.2% over its window.

Verdict on C4
-------------

The finding holds, and the effect is larger than the hand estimate. At ss band 80 the
channel raises the frequency by a third and halves the swing. At ss band 255 the ring does
not run: after the kick its swing shrinks by a factor of about 0.67 a cycle (read from the
deck's wave, 275 mV to under 1 mV in 15 cycles), so the slowest bands at ss would not
oscillate at all. At ff the slowest code (band 255, fine 48) moves from 0.777 to 0.963 GHz,
20% above the 0.8 GHz of range_low. The quasi-static cards therefore hide a failure of
range_low at ff and of the ring itself at ss. range_high, counted at band 0 where every
band device is off, does not depend on the channel.

Fix
---

Shorter devices cut the loss, because for a fixed capacitance the conductance falls with
the square of the length. The price is the overlap of the added device ends, which loads
the ring node in every state and so lowers band 0 as well.

The reach codes with the channel simulated (four segments for the drawn devices, two for
the capped ones):

=============================  ==================  ==================  ==================
Array                          ss band 0, fine 0   ss band 255,        ff band 255,
                               (range_high,        fine 48 (GHz)       fine 48 (range_low,
                               at least 1.1 GHz)                       at most 0.8 GHz)
=============================  ==================  ==================  ==================
drawn, channel left out        1.125               0.488               0.777
drawn, channel split in four   1.125               stops               0.963
devices capped at 1.9 um       1.077               0.506               0.781 to 0.795
devices capped at 0.95 um      1.035               0.470               0.739 to 0.762
=============================  ==================  ==================  ==================

Band 0 holds every device off, so its figures are those of the unsplit arrays. The lower
figure of each range at ff is the split array, whose short devices add their own overlap,
and the upper one is the unsplit capped array raised by the channel's share against its
control, which leaves that error out.

Devices capped at 1.9 um hold range_low at ff and keep the ring running at ss band 255
(with 12% less swing), but band 0 at ss falls to 1.077 GHz, under the 1.1 GHz of
range_high. Capping at 0.95 um cuts the channel's share to about 1% and costs another 4%
at band 0. The array's redesign therefore needs 1.9 um devices together with at least 2.1%
more speed at ss band 0 (4.5% to keep today's margin), or fewer device ends on the node.
That is a decision for the band array and the ring, and it stays open.

Cost
----

One run of ``make band-channel`` (the figures above) took 48.2 CPU-minutes and 26 minutes
on two ngspice processes: the bench's cpu_minutes were 25.8 at ss (25 decks of 43 to 73 s,
0.57 to 0.86 GB) and 22.2 at ff (9 decks of 108 to 166 s, 0.59 to 0.90 GB). The first run,
with every device split, was stopped after about 25 CPU-minutes. A second run before the
capped controls were added gave the same figures for every deck the two share.

The figures come from the schematic cells as they stood at the time of the run (the bias
cell with its RC filter), without wire resistance on the drive lines, which would add to
the channel's. The tt corner was not run (``make band-channel`` plans tt as well, with the
drawn, split and control arrays), and nor were the fine gain rows, which the split array's
faster, lossier node will move.
