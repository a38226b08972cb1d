* One differential delay stage of the ring oscillator

.subckt osc_stage inp inn outp outn nbias vdd vss

* loads
* About 0.31 of the load's resistance is xhigh_po body, whose tc1 of -2.47e-3 /K by the kit's
* coefficients pulls the load down as it warms and cancels the slowing of the pair, the tail and
* the arrays. Two high_po strips of 4.05 by 1.54 um in parallel (about 113 ohm) and seven
* xhigh_po strips of 5.73 by 1.13 um in parallel (about 62 ohm, 54 of it body) give about
* 174 ohm at tt. With the body's TC simulated, the ring's frequency TC near 1.0 GHz is
* +4.4 ppm/K at tt, where 0.23 of body left -152. The load is this low because the arrays put
* 1.2 pF on every node at band 0.
xrhp vdd midp vss sky130_fd_pr__res_high_po w=4.05 l=1.54 m=2 mult=2
xrhn vdd midn vss sky130_fd_pr__res_high_po w=4.05 l=1.54 m=2 mult=2
xrxp midp outp vss sky130_fd_pr__res_xhigh_po w=5.73 l=1.13 m=7 mult=7
xrxn midn outn vss sky130_fd_pr__res_xhigh_po w=5.73 l=1.13 m=7 mult=7

* input pair
* lvt at minimum length. 96 um keeps the ring running at ff, 1.71 V and 125 C with the low
* resistors, where the body's TC takes the load lowest: band 255 swings 237 mV across the
* outputs there and its period error falls to 0.67 of itself a cycle. 80 um stopped at that
* band once the body's TC was simulated. Each 8 um more moves the ring's TC by about
* -55 ppm/K, which the mix makes up, and takes fine gain at ss, whose lowest local gain is
* 263 ppm on this pair. A longer pair would add more node capacitance than the reach can afford.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=48 mult=48
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=48 mult=48

* tail
* 32 copies of the bias diode for 3.2 mA, long for output resistance and matching. The core
* and its bias then take 16.9 mW at tt near 1.1 GHz, inside the 17 mW that the reach at ss
* band 0 may use.
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=32 mult=32

* wiring
xwire outp outn midp midn tail vss osc_stage_wiring

.ends osc_stage

* Estimated wire loads of one stage, kept apart from its devices so that the drawn core's LVS
* schematic can leave them out and its extraction replaces them

.subckt osc_stage_wiring outp outn midp midn tail vss
* about 40 um from each load to the pair and on to the next stage
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_midp midp vss 1f
cw_midn midn vss 1f
cw_tail tail vss 3f
.ends osc_stage_wiring
