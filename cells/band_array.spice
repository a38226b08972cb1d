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

* binary line drivers
* sized for bit 5, whose drive inverter is the only load, so these are generous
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
* Each output drives one drive inverter.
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

* drive inverters
* The outp and outn devices of a cell share one drive line, where their differential currents
* cancel, so the drivers only see common-mode ripple.
xmd0n drv_0 en_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmd0p drv_0 en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmd1n drv_1 en_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmd1p drv_1 en_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmd2n drv_2 en_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmd2p drv_2 en_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmd3n drv_3 en_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmd3p drv_3 en_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmd4n drv_4 en_4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmd4p drv_4 en_4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmd5n drv_5 en_5 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmd5p drv_5 en_5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmdt1n drv_t1 en_t1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmdt1p drv_t1 en_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1
xmdt2n drv_t2 en_t2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmdt2p drv_t2 en_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1
xmdt3n drv_t3 en_t3 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmdt3p drv_t3 en_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1

* gate capacitors
* Thin-oxide nmos with the gate on the ring node and source and drain on a drive line, as in
* the fine unit. A low drive line inverts the channel (cell on), a high one leaves it depleted.
* We use these instead of MIM squares because a 0.97 um MIM square moves by -25% at ff and
* +31% at ss with the kit's edge term, while a gate capacitor moves by under 2%.
* Every device is 0.8 um long, because the charge of an on device reaches its drive line
* through the channel, whose resistance the kit's quasi-static cards leave out. At 3.8 um it
* stopped the ring at ss, at 0.8 um it moves the frequency by under 1%. lvt switches the most
* for its off load. The LSB is one 1.463 um device (about 7 fF switched) and every other cell
* uses devices twice as wide, so each is worth two LSBs. The array switches 1.42 times the
* capacitance of the 3.8 um array, which together with the faster ring sets the reach at
* both ends. The three unary cells hold 64 LSBs each, one more than the binary cells
* together, so the band curve stays monotonic across the band[7:6] steps.
xc0p drv_0 outp drv_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.463 l=0.8 ad=0.4243 as=0.4243 pd=3.506 ps=3.506 nf=1 m=1
xc0n drv_0 outn drv_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.463 l=0.8 ad=0.4243 as=0.4243 pd=3.506 ps=3.506 nf=1 m=1
xc1p drv_1 outp drv_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=1
xc1n drv_1 outn drv_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=1
xc2p drv_2 outp drv_2 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=2 mult=2
xc2n drv_2 outn drv_2 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=2 mult=2
xc3p drv_3 outp drv_3 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=4 mult=4
xc3n drv_3 outn drv_3 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=4 mult=4
xc4p drv_4 outp drv_4 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=8 mult=8
xc4n drv_4 outn drv_4 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=8 mult=8
xc5p drv_5 outp drv_5 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=16 mult=16
xc5n drv_5 outn drv_5 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=16 mult=16
xct1p drv_t1 outp drv_t1 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=32 mult=32
xct1n drv_t1 outn drv_t1 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=32 mult=32
xct2p drv_t2 outp drv_t2 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=32 mult=32
xct2n drv_t2 outn drv_t2 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=32 mult=32
xct3p drv_t3 outp drv_t3 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=32 mult=32
xct3n drv_t3 outn drv_t3 vss sky130_fd_pr__nfet_01v8_lvt w=2.926 l=0.8 ad=0.8485 as=0.8485 pd=6.432 ps=6.432 nf=1 m=32 mult=32

* wiring
* about 120 um of each output across the array
cw_outp outp vss 12f
cw_outn outn vss 12f
* drive lines, about 0.4 um of wire for each LSB they reach
cw_drv_0 drv_0 vss 0.5f
cw_drv_1 drv_1 vss 0.5f
cw_drv_2 drv_2 vss 0.5f
cw_drv_3 drv_3 vss 0.6f
cw_drv_4 drv_4 vss 1.3f
cw_drv_5 drv_5 vss 2.6f
cw_drv_t1 drv_t1 vss 5.1f
cw_drv_t2 drv_t2 vss 5.1f
cw_drv_t3 drv_t3 vss 5.1f
cw_en_t1 en_t1 vss 1f
cw_en_t2 en_t2 vss 1f
cw_en_t3 en_t3 vss 1f

.ends band_array
