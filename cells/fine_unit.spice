* Fine unit: outp outn (one stage's outputs) bit (thermometer bit, high adds capacitance) engage_3..engage_1 hold_3..hold_1 (band[7:6] quarter lines from unit_decode, wired by the unit's preset state) vdd vss

.subckt fine_unit outp outn bit engage_3 engage_2 engage_1 hold_3 hold_2 hold_1 vdd vss

* group drives
* Group g of 1 to 3 is sd_g = not(bit and engage_g or hold_g). A unit that is off at the
* preset codes takes therm_g on engage_g and vss on hold_g, so the gate works as a NAND and
* holds the group off below quarter g. A unit that is on at the preset codes takes vdd on
* engage_g and therm_g_b on hold_g, a NOR that holds the group on. One cell serves both
* kinds, at two tied devices a group, because every bench and the library name one leaf.
* bit drives the gates directly, since the sd nodes are small and static between codes.
* group 0 follows the bit in every quarter and carries three devices a side
xm0n sd_0 bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm0p sd_0 bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

* groups 1 to 3 carry one device a side each, so minimum gates with the pmos at twice the nmos
xm1na sd_1 bit n1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm1nb n1_mid engage_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm1nc sd_1 hold_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm1pa p1_mid bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm1pb p1_mid engage_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm1pc sd_1 hold_1 p1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

xm2na sd_2 bit n2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm2nb n2_mid engage_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm2nc sd_2 hold_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm2pa p2_mid bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm2pb p2_mid engage_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm2pc sd_2 hold_2 p2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

xm3na sd_3 bit n3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm3nb n3_mid engage_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm3nc sd_3 hold_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm3pa p3_mid bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm3pb p3_mid engage_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm3pc sd_3 hold_3 p3_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

* gate capacitors
* Gate on the ring node, source and drain on the drive node: 0 V puts the channel in strong
* inversion and vdd leaves it depleted, so both states hold over the swing. The outp and
* outn devices share a drive node, where their differential currents cancel. Every device
* is an lvt 0.42 by 0.235 um, the one device of both tuning arrays, and the drift cell holds
* exactly sixteen times each group of it. At the kit's minimum length a device holds as much
* when off as it switches (0.31 against 0.32 fF at tt), while this one switches 0.50 fF and
* holds 0.29 fF, and the off load of the whole arrays is what the reach turns on. Groups of
* 3, 1, 1 and 1 make the unit 3, 4, 5 and 6 devices in quarters 0 to 3, a step of 1.33, 1.25
* and 1.2, about as the node grows across the band quarters. m and the kit's mult are set
* together so mismatch is drawn for every device.
xcp0 sd_0 outp sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=3 mult=3
xcn0 sd_0 outn sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=3 mult=3
xcp1 sd_1 outp sd_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1
xcn1 sd_1 outn sd_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1
xcp2 sd_2 outp sd_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1
xcn2 sd_2 outn sd_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1
xcp3 sd_3 outp sd_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1
xcn3 sd_3 outn sd_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1 mult=1

* wiring
xwire bit sd_0 sd_1 sd_2 sd_3 vss fine_unit_wiring

.ends fine_unit

* Estimated wire loads of one unit, kept apart from its devices so that the drawn core's LVS
* schematic can leave them out and its extraction replaces them

.subckt fine_unit_wiring bit sd_0 sd_1 sd_2 sd_3 vss
* about 10 um of bit line into the four gates
cw_bit bit vss 1f
cw_sd_0 sd_0 vss 0.8f
cw_sd_1 sd_1 vss 0.4f
cw_sd_2 sd_2 vss 0.4f
cw_sd_3 sd_3 vss 0.4f
.ends fine_unit_wiring
