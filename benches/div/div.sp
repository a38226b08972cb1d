* div bench: CML-to-CMOS converter, modulus divider and output buffer on a ring-like source
@INCLUDES@
.include "@MMD@"
.param f=1.16e9 amp=@AMP@ p2v=0 p1v=0 p0v=0

* supplies, one for each block
vconv vdd_conv 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
vaux vdd_aux 0 {vdd}
vss vss 0 0

* ring output
* Sine of the ring's swing around its common mode, through a kit poly resistor of about the ring's 300 ohm load.
vcm cm 0 {vdd-0.25}
vsp sp cm sin(0 {amp} {f} 0 0 90)
vsn sn cm sin(0 {amp} {f} 0 0 270)
xrp sp inp vss sky130_fd_pr__res_high_po w=2 l=0.7
xrn sn inn vss sky130_fd_pr__res_high_po w=2 l=0.7

* tail bias
xbias nbias vdd_aux vss bias

* blocks under test
xconv inp inn clk nbias vdd_conv vss cml2cmos
xbuf clk clkout vdd_buf vss out_buf
xdiv clk div p_2 p_1 p_0 vdd_div vss mmd

* pad load, 200 fF of kit MIM
xcload clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* program lines from the logic
vp2 p_2 0 {p2v*vdd}
vp1 p_1 0 {p1v*vdd}
vp0 p_0 0 {p0v*vdd}

* detector and logic inputs on div
xmload_n div_b div vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1 m=1
xmload_p div_b div vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmpd_n pd_b div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1

* divider start state
* The divider has no reset. A run starts from the operating point, or from seeded levels on
* every storage node when this deck holds one start state.
@START@

.control
set num_threads=1
set wr_singlescale
option method=trap
@RUNS@
.endc
.end
