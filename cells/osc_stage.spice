* One differential delay stage of the ring oscillator

.subckt osc_stage inp inn outp outn nbias vdd vss

* loads
* One part xhigh_po to five of high_po in resistance, which cancels the body TCs to first
* order. Two high_po strips of 2.85 by 2.2 um in parallel (about 197 ohm) and five xhigh_po
* strips of 5.73 by 0.5 um in parallel (about 42 ohm) give about 239 ohm at tt.
* The load is this low because the tuning arrays put about 0.9 pF on every node. The strips
* are 0.1 um shorter than the first cut's, which centres the reach between 1.1 GHz at ss
* and 0.8 GHz at ff with the grouped tuning units.
xrhp vdd midp vss sky130_fd_pr__res_high_po w=2.85 l=2.2 m=2 mult=2
xrhn vdd midn vss sky130_fd_pr__res_high_po w=2.85 l=2.2 m=2 mult=2
xrxp midp outp vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5 m=5 mult=5
xrxn midn outn vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5 m=5 mult=5

* input pair
* lvt at minimum length. 64 um keeps the loop gain of the first cut (28 um, 1.0 mA, 555 ohm)
* at 2.6 times the current and 0.41 times the load. A longer pair would add more node
* capacitance than the fine gain can afford.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=32 mult=32
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=32 mult=32

* tail
* 26 copies of the bias diode for 2.6 mA, long for output resistance and matching
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=26 mult=26

* wiring
* about 40 um from each load to the pair and on to the next stage
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_midp midp vss 1f
cw_midn midn vss 1f
cw_tail tail vss 3f

.ends osc_stage
