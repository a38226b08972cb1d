* Divide-by-2/3 cell for the full DCO rate, true single-phase clocked
* fo is clk/2, or clk/3 once while mod_in is high and p is set, and mod_out is a one-period pulse taken from mod_in
.subckt mmd_cell_tspc clk mod_in p fo mod_out vdd vss

* program and modulus inputs
* The p line enters through its own inverter, then a second one restores its sense.
xpi1 pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xni1 pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xpi2 pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xni2 pt pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xpi3 mod_inb mod_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ mod_in settles within one cycle, so 2x minimum
xni3 mod_inb mod_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width

* fo flop, samples NOR(fo, mod AND p)
* Its stage-3 node is fo itself, which never stays high over an edge, so the TSPC output glitch cannot reach the next cell's clock.
xp1 fo_a fo_z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ three PMOS in series, 4x minimum to charge X in half a cycle
xp2 fo_b mod_z fo_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ parallel pair with xp3
xp3 fo_b pt fo_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ parallel pair with xp2
xp4 fo_x clk fo_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ clock gate of stage 1, next to X
xn1 fo_x fo_z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ single device to ground, small to keep fo_z load low
xn2 fo_x mod_z fo_c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair with xn3, 2x to match xn1
xn3 fo_c pt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair with xn2
xp5 fo_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ precharge, Y rises in half a cycle
xn4 fo_y fo_x fo_d vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ fast Y discharge keeps the stage-3 dip short
xn5 fo_d clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ same as xn4
xp6 fo_z fo_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ rising fo_z is the critical edge to the next cell
xn6 fo_z clk fo_e vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair with xn7
xn7 fo_e fo_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair with xn6

* fo buffer to the next cell
xp7 fob fo_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ small first stage to spare fo_z
xn8 fob fo_z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width
xp8 fo fob vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 m=1  $ drives the next cell's clock inverter and wire
xn9 fo fob vss vss sky130_fd_pr__nfet_01v8_lvt w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nf=1 m=1  $ half of xp8

* mod flop, samples fo AND mod_in
xp9 mod_a fob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ series pair with xp10, 4x minimum
xp10 mod_b mod_inb mod_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ series pair with xp9
xp11 mod_x clk mod_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ clock gate of stage 1
xn10 mod_x fob vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ NOR pull-down, minimum is enough
xn11 mod_x mod_inb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ NOR pull-down, minimum is enough
xp12 mod_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ precharge
xn12 mod_y mod_x mod_d vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ fast Y discharge
xn13 mod_d clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ same as xn12
xp14 mod_z mod_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ stage 3 drives the fo gate and the buffer
xn14 mod_z clk mod_e vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair with xn15
xn15 mod_e mod_y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair with xn14

* mod_out buffer to the retiming flop
xp15 modb mod_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ small first stage
xn16 modb mod_z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width
xp16 mod_out modb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ drives the retiming flop and wire
xn17 mod_out modb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ half of xp16

* wiring
cw_fo_z fo_z vss 0.5f
cw_mod_z mod_z vss 0.5f
cw_fo fo vss 2f
cw_mod_out mod_out vss 2f
cw_mod_inb mod_inb vss 0.5f
.ends mmd_cell_tspc
