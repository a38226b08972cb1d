* One differential delay stage of the ring oscillator

.subckt osc_stage inp inn outp outn nbias vdd vss

* loads
* Nearly a quarter of the load's resistance is xhigh_po body, whose tc1 of -2.47e-3 /K by the
* kit's coefficients pulls the load down as it warms. That cancelled the pair's, tail's and
* arrays' own slowing on the 72 um pair, where the ring's frequency TC by the kit's
* coefficients was near zero at 1.0 GHz; on the 80 um pair it is -64 ppm/K at tt and -88 at
* ss, and the mix is to be chosen again with the pair. Two high_po strips of 4.05 by 1.89 um in parallel (about 127 ohm) and five
* xhigh_po strips of 8.13 by 0.86 um in parallel (about 48 ohm, 40 of it body) give about
* 174 ohm at tt. The load is this low because the arrays put 1.2 pF on every node at band 0.
xrhp vdd midp vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=2 mult=2
xrhn vdd midn vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=2 mult=2
xrxp midp outp vss sky130_fd_pr__res_xhigh_po w=8.13 l=0.86 m=5 mult=5
xrxn midn outn vss sky130_fd_pr__res_xhigh_po w=8.13 l=0.86 m=5 mult=5

* input pair
* lvt at minimum length. 80 um keeps the ring running at ff, 1.71 V and 125 C with the low
* resistors, where 72 um left too little gain for any band past 0. A wider pair ran there with
* more swing but moved the ring's TC further negative (96 um: -702 ppm/K at ss against -616,
* and the drift array's spare fell below its row). A longer pair would add more node
* capacitance than the reach can afford.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=40 mult=40
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=40 mult=40

* tail
* 32 copies of the bias diode for 3.2 mA, long for output resistance and matching. The core
* and its bias then take about 16.8 mW at tt near 1.1 GHz, inside the 17 mW that the reach at
* ss band 0 may use.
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
