* Reference buffer: two inverters from the 50 MHz reference pin to the detector clock and the logic clock root

.subckt ref_buf in out vdd vss

xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1  $ keeps the pin load near 3 fF
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1  $ twice the nmos for equal edges
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1  $ fan-out of four, about 50 ps edges into 50 fF
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1  $ twice the nmos

* wiring, about 5 um
cw_mid mid vss 0.5f

.ends ref_buf
