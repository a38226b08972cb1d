* CML-to-CMOS converter on the ring output
.subckt cml2cmos inp inn out nbias vdd vss

* two mirror amplifiers of opposite sense
* Each input sees about 10 fF (two pair gates, overlap and wire), small beside the ring node.
xta ta nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1 m=1  $ 1.5 bias diodes, about 144 uA at tt (113 at ss, 183 at ff), so the slow corner still passes 1.4 GHz
xa1 da1 inn ta vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=1  $ lvt for headroom at the high input common mode
xa2 da2 inp ta vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=1  $ matched to xa1
xla1 da1 da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1  $ lvt diode keeps the drains near 1.1 V so the pair stays saturated
xla2 da2 da1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1  $ mirror output, da2 follows inn
xtb tb nbias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 nf=1 m=1  $ same as xta
xb1 db1 inp tb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=1  $ same as xa1
xb2 db2 inn tb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=1  $ same as xa2
xlb1 db1 db1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1  $ same as xla1
xlb2 db2 db1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1  $ mirror output, db2 follows inp

* first inverters
xpa1 oa1 da2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=1  $ lvt PMOS puts the trip near 1.1 V, the middle of the mirror output swing
xna1 oa1 da2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak standard-Vt NMOS for the same reason
xpb1 ob1 db2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=1  $ same as xpa1
xnb1 ob1 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ same as xna1

* cross-coupled pair
* The latch makes each edge of oa1 the mean of a rising and a falling edge of the two paths, which cancels most of the duty error.
xpx1 oa1 ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ about a third of the first inverters
xnx1 oa1 ob1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width
xpx2 ob1 oa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ same as xpx1
xnx2 ob1 oa1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ same as xnx1

* output inverters
xpa2 oa2 oa1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1  $ taper
xna2 oa2 oa1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1  $ half of xpa2
xpb2 ob2 ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1  $ balances the load on ob1
xnb2 ob2 ob1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1  $ half of xpb2
xpa3 out oa2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 m=1  $ drives the divider clock, the retiming flop and the output buffer
xna3 out oa2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=1  $ half of xpa3

* wiring
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_da2 da2 vss 0.5f
cw_db2 db2 vss 0.5f
cw_oa1 oa1 vss 1f
cw_ob1 ob1 vss 1f
cw_oa2 oa2 vss 1f
cw_out out vss 5f
.ends cml2cmos
