* Drift cell: outp outn (one stage's outputs) row col data strobe (written while all of strobe, row and col are high) preset (vdd for cells 0 to 15, else vss) therm_3..therm_1 therm_3_b..therm_1_b (band[7:6] quarter at least 3, 2, 1, from unit_decode) vdd vss

.subckt drift_cell outp outn row col data strobe preset therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd vss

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
* preset is a static tie
xmhn hold preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmhp hold preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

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
* The state node is high when the cell is set and drives the capacitor driver directly,
* to keep the strobe path at four gates. It takes data through a transmission gate while
* we is high, and the keeper is a tristate inverter cut off during the write. A deck can
* start the cell with .ic on state and on its complement, store.
* data is set up early, so its second inverter is off the timing path. It is sized to
* charge the driver's gate through the transmission gate.
xmdtn data_t data_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xmdtp data_t data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1 m=1
* the nmos passes most of a rising edge before we_b arrives, so it is the wider side
xmtn state we data_t vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xmtp state we_b data_t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1
xmkn store state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmkp store state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmf1n fb_n store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmf2n state we_b fb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmf1p fb_p store vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
xmf2p state we fb_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* capacitor driver
* Drives up to 136 gate capacitors, about 170 fF. This size was the fastest write path from
* strobe for half that load, where a larger driver loaded the state node more than it gained.
xmon drive state vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
xmop drive state vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1

* quarter muxes
* Each scaling group follows the cell once band[7:6] reaches its quarter and sits at the
* preset state below it. The transmission gates are twice minimum for up to 24 devices.
xmq1n sd_1 therm_1 drive vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmq1p sd_1 therm_1_b drive vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmh1n sd_1 therm_1_b hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmh1p sd_1 therm_1 hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

xmq2n sd_2 therm_2 drive vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmq2p sd_2 therm_2_b drive vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmh2n sd_2 therm_2_b hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmh2p sd_2 therm_2 hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

xmq3n sd_3 therm_3 drive vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmq3p sd_3 therm_3_b drive vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmh3n sd_3 therm_3_b hold vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
xmh3p sd_3 therm_3 hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1

* gate capacitors
* All 0.56 by 0.15 um, the fine unit's device. Groups of 40, 8, 8 and 12 give 40, 48, 56 and
* 68 devices in quarters 0 to 3, which is sixteen fine units of 2 x 0.7, 3 x 0.56, 2 x 0.98
* and 4 x 0.595 um. m and the kit's mult are set together so mismatch is drawn for every device.
xcp0 drive outp drive vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=40 mult=40
xcn0 drive outn drive vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=40 mult=40
xcp1 sd_1 outp sd_1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=8 mult=8
xcn1 sd_1 outn sd_1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=8 mult=8
xcp2 sd_2 outp sd_2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=8 mult=8
xcn2 sd_2 outn sd_2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=8 mult=8
xcp3 sd_3 outp sd_3 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=12 mult=12
xcn3 sd_3 outn sd_3 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nf=1 m=12 mult=12

* wiring
* about 15 um across the latch
cw_we we vss 1.5f
cw_addr_b addr_b vss 0.5f
cw_state state vss 1f
cw_store store vss 0.3f
* the drive net spans the 80 base devices, about 60 um
cw_drive drive vss 6f
cw_sd_1 sd_1 vss 1.5f
cw_sd_2 sd_2 vss 1.5f
cw_sd_3 sd_3 vss 2f

.ends drift_cell
