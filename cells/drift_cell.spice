* Drift cell: outp outn (one stage's outputs) row col data strobe (written while all of strobe, row and col are high) engage_3..engage_1 hold_3..hold_1 (band[7:6] quarter lines, wired as for fine_unit) vdd vss

.subckt drift_cell outp outn row col data strobe engage_3 engage_2 engage_1 hold_3 hold_2 hold_1 vdd vss

* input receivers
xmrn row_b row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmrp row_b row vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmcn col_b col vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmcp col_b col vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
* strobe at twice minimum, because it starts the write path that must keep up with the fine units
xmsn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmsp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xmdn data_b data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmdp data_b data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

* write enable
* High only while strobe, row and col are all high, so it stays low through any change of
* row, col or data with strobe low, and through a reset. Row and col are set up half a
* cycle early, so they are combined first and strobe sees a two-high stack.
* series pmos at four times the nmos width for balanced edges
xma1p addr_1 row_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xma2p addr col_b addr_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xma1n addr row_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xma2n addr col_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmabn addr_b addr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmabp addr_b addr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
* strobe is the timing edge, so its pmos sits next to the output and the stack is 3.36 um
xmw1p we_1 addr_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1 m=1
xmw2p we strobe_b we_1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1 m=1
xmw1n we addr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmw2n we strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
* we_b closes the keeper and opens the pmos side of the write gate, so it is twice minimum
xmwbn we_b we vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmwbp we_b we vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1

* latch
* The state node is high when the cell is set and drives the group drivers directly, to
* keep the strobe path at four gates. It takes data through a transmission gate while we
* is high, and the keeper is a tristate inverter cut off during the write. A deck can
* start the cell with .ic on state and on its complement, store.
* data is set up early, so its second inverter is off the timing path. It and the
* transmission gate are 1.5 times the first cut's, because the state node now also carries
* the three AOI gates and a driver twice as wide.
xmdtn data_t data_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 m=1
xmdtp data_t data_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 nf=1 m=1
* the nmos passes most of a rising edge before we_b arrives, so it is the wider side
xmtn state we data_t vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 m=1
xmtp state we_b data_t vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 m=1
xmkn store state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmkp store state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmf1n fb_n store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmf2n state we_b fb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmf1p fb_p store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmf2p state we fb_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* group drivers
* Group 0 follows the state in every quarter. Its inverter drives 96 gate capacitors, about
* 76 fF when on, and at 4 um / 8 um it switches within 180 ps of a fine unit at tt (231 ps at
* ss) when strobe and bit rise together. A 2 um / 4 um driver left 260 ps on the first cut.
xm0n sd_0 state vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1
xm0p sd_0 state vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1

* Groups 1 to 3 are AOI gates, sd_g = not(state and engage_g or hold_g), wired as a NAND or
* a NOR exactly as in fine_unit. They drive 32 devices each. The state inputs are minimum
* to keep the write path light, and the tied inputs twice minimum.
xm1na sd_1 state n1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm1nb n1_mid engage_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm1nc sd_1 hold_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm1pa p1_mid state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm1pb p1_mid engage_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xm1pc sd_1 hold_1 p1_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xm2na sd_2 state n2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm2nb n2_mid engage_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm2nc sd_2 hold_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm2pa p2_mid state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm2pb p2_mid engage_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xm2pc sd_2 hold_2 p2_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xm3na sd_3 state n3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm3nb n3_mid engage_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm3nc sd_3 hold_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xm3pa p3_mid state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xm3pb p3_mid engage_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xm3pc sd_3 hold_3 p3_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1

* gate capacitors
* Exactly sixteen times each of the fine unit's groups, of the same lvt 0.42 by 0.235 um device.
* m and the kit's mult are set together so mismatch is drawn for every device.
xcp0 sd_0 outp sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=48 mult=48
xcn0 sd_0 outn sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=48 mult=48
xcp1 sd_1 outp sd_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
xcn1 sd_1 outn sd_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
xcp2 sd_2 outp sd_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
xcn2 sd_2 outn sd_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
xcp3 sd_3 outp sd_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16
xcn3 sd_3 outn sd_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16 mult=16

* wiring
* about 15 um across the latch
cw_we we vss 1.5f
cw_addr_b addr_b vss 0.5f
cw_state state vss 1f
cw_store store vss 0.3f
* the drive nets span their groups, about 0.45 um of wire a device
cw_sd_0 sd_0 vss 5.8f
cw_sd_1 sd_1 vss 1.4f
cw_sd_2 sd_2 vss 1.4f
cw_sd_3 sd_3 vss 1.4f

.ends drift_cell
