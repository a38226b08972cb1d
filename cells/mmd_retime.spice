* Output flop of the divider, retimed on the DCO clock
* div rises on the first clk edge that sees set high, and falls on the clk edge after the sampler
* has seen kill high. The release is a level held for several clk cycles, never an edge, so a
* missed sample only delays it by one cycle. With kill tied to set it is a plain retiming flop.
.subckt mmd_retime clk set kill div vdd vss

* kill sampler, h_z holds NOT kill from the last edge
xhp1 h_a kill vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ plain TSPC stage 1
xhp2 h_x clk h_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ clock gate of stage 1
xhn1 h_x kill vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width
xhp3 h_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ precharge
xhn2 h_y h_x h_b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ evaluate
xhn3 h_b clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ evaluate
xhp4 h_z h_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ stage 3, drives two gates
xhn4 h_z clk h_c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ series pair, minimum
xhn5 h_c h_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ series pair, minimum

* output flop, a_x is NOT (set OR (a AND h_z))
xap1 a_a set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ three PMOS in series, 4x minimum
xap2 a_b a a_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ parallel pair with xap3
xap3 a_b h_z a_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ parallel pair with xap2
xap5 a_x clk a_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ clock gate of stage 1
xan1 a_x set vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ set path, the timed edge
xan2 a_x a a_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ hold path
xan3 a_d h_z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ hold path
xap6 a_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ precharge
xan5 a_y a_x a_e vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ fast Y discharge keeps the stage-3 dip short
xan6 a_e clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ same as xan5
xap7 a_z a_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ stage 3, a_z is NOT div
xan7 a_z clk a_f vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ weaker than stage 2 so the dip on a held-high a_z stays small
xan8 a_f a_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ series pair with xan7

* output buffer
xbp1 a a_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ feedback copy of div
xbn1 a a_z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width
xbp2 divb a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 m=1  $ taper, a third of xbp3
xbn2 divb a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ half of xbp2
* The detector's balance follows the edge of div at about 0.2 ps for every ps of rise time, so
* div is driven as hard as ref_clk. Into the detector, the logic's clock buffer and 180 um of
* wire its 20 to 80% rise is 38 ps at tt and 46 ps at ss and -40 C.
xbp3 div divb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1  $ the output stage of ref_buf
xbn3 div divb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1  $ half of xbp3

* wiring
cw_h_z h_z vss 0.5f
cw_a_z a_z vss 0.5f
cw_a a vss 0.5f
cw_div div vss 10f
.ends mmd_retime
