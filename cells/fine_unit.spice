* Fine unit: outp outn (one stage's outputs) bit (thermometer bit, high adds capacitance) preset (vdd if the unit is on at fine 24, else vss) sel_3..sel_0 sel_3_b..sel_0_b (one-hot band[7:6] quarter from unit_decode) vdd vss

.subckt fine_unit outp outn bit preset sel_3 sel_2 sel_1 sel_0 sel_3_b sel_2_b sel_1_b sel_0_b vdd vss

* bit and preset receivers
xmbn bit_b bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
* pmos at twice the nmos width for equal edges
xmbp bit_b bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
* preset is a static tie, so a minimum inverter is enough
xmhn hold preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmhp hold preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* quarter muxes
* The engaged device follows bit_b and the other three sit at the preset state, so
* a band[7:6] change moves no capacitance at the preset codes. Minimum transmission
* gates settle an 8 fF drive node in about 40 ps.
xmq0n sd_0 sel_0 bit_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmq0p sd_0 sel_0_b bit_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh0n sd_0 sel_0_b hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh0p sd_0 sel_0 hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

xmq1n sd_1 sel_1 bit_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmq1p sd_1 sel_1_b bit_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh1n sd_1 sel_1_b hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh1p sd_1 sel_1 hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

xmq2n sd_2 sel_2 bit_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmq2p sd_2 sel_2_b bit_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh2n sd_2 sel_2_b hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh2p sd_2 sel_2 hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

xmq3n sd_3 sel_3 bit_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmq3p sd_3 sel_3_b bit_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh3n sd_3 sel_3_b hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmh3p sd_3 sel_3 hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* gate capacitors
* Gate on the ring node, source and drain tied to the drive node: 0 V puts the channel in
* strong inversion and vdd leaves it depleted, so both states hold over the swing. The outp
* and outn devices share a drive node, where their differential currents cancel.
* All devices are 0.15 um long and 0.55 to 1.0 um wide, one model bin, because the kit's
* corners shift the capacitance per width differently in each bin. Sixteen units equal the
* drift cell's 40, 48, 56 and 68 devices of 0.56 um, so the unit grows by 1.2, 1.17 and 1.21
* from quarter to quarter, roughly in step with the node capacitance at the end of each
* quarter. Quarter 3 is a little larger because its last band carries the most band load.
* quarter 0, 40 drift devices over 16
xcp0 sd_0 outp sd_0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1 m=2 mult=2
xcn0 sd_0 outn sd_0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 nf=1 m=2 mult=2
* quarter 1, three drift devices
xcp1 sd_1 outp sd_1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=3 mult=3
xcn1 sd_1 outn sd_1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=3 mult=3
* quarter 2, 56 drift devices over 16
xcp2 sd_2 outp sd_2 vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54 nf=1 m=2 mult=2
xcn2 sd_2 outn sd_2 vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54 nf=1 m=2 mult=2
* quarter 3, 68 drift devices over 16
xcp3 sd_3 outp sd_3 vss sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 ad=0.1726 as=0.1726 pd=1.77 ps=1.77 nf=1 m=4 mult=4
xcn3 sd_3 outn sd_3 vss sky130_fd_pr__nfet_01v8 w=0.595 l=0.15 ad=0.1726 as=0.1726 pd=1.77 ps=1.77 nf=1 m=4 mult=4

* wiring, about 5 um a drive node and 8 um for bit_b
cw_bit_b bit_b vss 0.8f
cw_sd_0 sd_0 vss 0.5f
cw_sd_1 sd_1 vss 0.5f
cw_sd_2 sd_2 vss 0.5f
cw_sd_3 sd_3 vss 0.5f

.ends fine_unit
