* CLKOUT driver, four inverters tapered by about 2.7
.subckt out_buf in out vdd vss
xp1 b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ small input, about 3 fF on the converter output
xn1 b1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ half of xp1
xp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 nf=1 m=1  $ taper 2.7
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 nf=1 m=1  $ half of xp2
xp3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 nf=1 m=2 mult=2  $ taper 2.7
xn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78 nf=1 m=1  $ half of xp3
xp4 out b3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nf=1 m=4 mult=4  $ taper 2.7, 200 fF with edges near 50 ps
xn4 out b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 nf=1 m=4 mult=4  $ half of xp4

* wiring
cw_b1 b1 vss 1f
cw_b2 b2 vss 2f
cw_b3 b3 vss 4f
cw_out out vss 5f
.ends out_buf
