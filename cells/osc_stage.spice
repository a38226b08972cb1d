* One differential delay stage of the ring oscillator

.subckt osc_stage inp inn outp outn nbias vdd vss

* loads
* One part xhigh_po to five of high_po in resistance, which cancels the body TCs to first
* order. About 450 ohm of high_po (2.85 um, the narrowest standard width with a short head)
* and 104 ohm of xhigh_po (two 5.73 um strips in parallel) give 555 ohm and 0.56 V of swing.
xrhp vdd midp vss sky130_fd_pr__res_high_po w=2.85 l=2.7
xrhn vdd midn vss sky130_fd_pr__res_high_po w=2.85 l=2.7
xrxp midp outp vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5 m=2 mult=2
xrxn midn outn vss sky130_fd_pr__res_xhigh_po w=5.73 l=0.5 m=2 mult=2

* input pair
* lvt at minimum length. At 0.3 um the pair alone would put 0.1 pF on every ring node,
* leaving too little of the node budget for the tuning arrays. 28 um keeps the ring
* starting with margin at ss and 125 C.
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=14 mult=14
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=14 mult=14

* tail
* ten copies of the bias diode for 1.0 mA, long for output resistance and matching
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=10 mult=10

* wiring
* about 40 um from each load to the pair and on to the next stage
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_midp midp vss 1f
cw_midn midn vss 1f
cw_tail tail vss 2f

.ends osc_stage
