* Band array of one ring stage: outp outn (stage outputs) band_7..band_0 (high adds capacitance) vdd vss

.subckt band_array outp outn band_7 band_6 band_5 band_4 band_3 band_2 band_1 band_0 vdd vss

* input receivers
* minimum inverters, since the lines are static after band search
xmi7n band_b_7 band_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi7p band_b_7 band_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmi6n band_b_6 band_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi6p band_b_6 band_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmi5n band_b_5 band_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi5p band_b_5 band_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmi4n band_b_4 band_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi4p band_b_4 band_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmi3n band_b_3 band_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi3p band_b_3 band_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmi2n band_b_2 band_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi2p band_b_2 band_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmi1n band_b_1 band_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi1p band_b_1 band_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmi0n band_b_0 band_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmi0p band_b_0 band_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

* binary switch drivers
* sized for bit 5, whose 64 switch gates load about 60 fF
xme5n en_5 band_b_5 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xme5p en_5 band_b_5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xme4n en_4 band_b_4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xme4p en_4 band_b_4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xme3n en_3 band_b_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xme3p en_3 band_b_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xme2n en_2 band_b_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xme2p en_2 band_b_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xme1n en_1 band_b_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xme1p en_1 band_b_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xme0n en_0 band_b_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xme0p en_0 band_b_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

* thermometer decode of band[7:6]
* en_t1 = band_7 or band_6, en_t2 = band_7, en_t3 = band_7 and band_6
* Each output drives 128 switch gates, about 120 fF, which is fine for a static line.
xmt1na en_t1 band_b_7 t1_mid vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmt1nb t1_mid band_b_6 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmt1pa en_t1 band_b_7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmt1pb en_t1 band_b_6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmt2n en_t2 band_b_7 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmt2p en_t2 band_b_7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmt3na en_t3 band_b_7 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmt3nb en_t3 band_b_6 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmt3pa t3_mid band_b_7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1
xmt3pb en_t3 band_b_6 t3_mid vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1

* switched capacitors
* Every cell is a whole number of one unit: a 0.97 um square MIM (about 2.5 fF) over a
* minimum nmos switch to ground (about 1 kohm, so the cell's Q stays near 40 at 1.5 GHz).
* The three unary cells hold 64 units each, one more than the binary cells together,
* so the band curve stays monotonic across the band[7:6] steps.
* An open switch leaves the bottom plate floating on its junction. It settles about one swing
* amplitude above ground, where the junction stays reverse biased.
xcb0p outp bot_b0p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=1
xmsb0p bot_b0p en_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xcb0n outn bot_b0n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=1
xmsb0n bot_b0n en_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xcb1p outp bot_b1p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=2 mult=2
xmsb1p bot_b1p en_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2 mult=2
xcb1n outn bot_b1n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=2 mult=2
xmsb1n bot_b1n en_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2 mult=2
xcb2p outp bot_b2p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=4 mult=4
xmsb2p bot_b2p en_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4
xcb2n outn bot_b2n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=4 mult=4
xmsb2n bot_b2n en_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 mult=4
xcb3p outp bot_b3p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=8 mult=8
xmsb3p bot_b3p en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8 mult=8
xcb3n outn bot_b3n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=8 mult=8
xmsb3n bot_b3n en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8 mult=8
xcb4p outp bot_b4p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=16 mult=16
xmsb4p bot_b4p en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
xcb4n outn bot_b4n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=16 mult=16
xmsb4n bot_b4n en_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
xcb5p outp bot_b5p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=32 mult=32
xmsb5p bot_b5p en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32 mult=32
xcb5n outn bot_b5n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=32 mult=32
xmsb5n bot_b5n en_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32 mult=32
xct1p outp bot_t1p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=64 mult=64
xmst1p bot_t1p en_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64
xct1n outn bot_t1n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=64 mult=64
xmst1n bot_t1n en_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64
xct2p outp bot_t2p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=64 mult=64
xmst2p bot_t2p en_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64
xct2n outn bot_t2n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=64 mult=64
xmst2n bot_t2n en_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64
xct3p outp bot_t3p sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=64 mult=64
xmst3p bot_t3p en_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64
xct3n outn bot_t3n sky130_fd_pr__cap_mim_m3_1 w=0.97 l=0.97 m=64 mult=64
xmst3n bot_t3n en_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64 mult=64

* wiring
* about 120 um of each output across the array
cw_outp outp vss 12f
cw_outn outn vss 12f
* switch gate lines, about 0.4 um of wire for each unit they reach
cw_en_0 en_0 vss 0.5f
cw_en_1 en_1 vss 0.5f
cw_en_2 en_2 vss 0.5f
cw_en_3 en_3 vss 0.6f
cw_en_4 en_4 vss 1.3f
cw_en_5 en_5 vss 2.6f
cw_en_t1 en_t1 vss 5.1f
cw_en_t2 en_t2 vss 5.1f
cw_en_t3 en_t3 vss 5.1f

.ends band_array
