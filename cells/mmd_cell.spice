* Divide-by-2/3 cell in static CMOS, for the slower stages of the modulus chain
* fo is clk/2, or clk/3 once while mod_in is high and p is set, and mod_out is a one-period pulse taken from mod_in
* kill is fo AND NOT clk, which the last cell gives the retiming flop as its clear window.
.subckt mmd_cell clk mod_in p fo mod_out kill vdd vss

* program input and local clocks
* The p line enters through its own inverter, then a second one restores its sense.
xpi1 pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xni1 pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xpi2 pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xni2 pt pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, static line
xpc1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ the only load on the previous cell's fo
xnc1 clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ half of xpc1
xpc2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ drives both flops' transmission gates
xnc2 clki clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ half of xpc2

* fo flop input, AOI21 gives NOR(fo, mod AND p)
xpa1 fa_a mod_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ parallel pair with xpa2, 3x minimum for two in series
xpa2 fa_a pt vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ parallel pair with xpa1
xpa3 fo_d fo_s fa_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ series with the pair
xna1 fo_d fo_s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width
xna2 fo_d mod_s fa_b vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ series pair with xna3
xna3 fa_b pt vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ series pair with xna2

* fo flop, master
xft1 fo_d clkb fo_m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ master gate, open while the clock is low
xft2 fo_d clki fo_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ master gate, open while the clock is low
xfi1 fo_m2 fo_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ master inverter
xfi2 fo_m2 fo_m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ master inverter
xfk1 fo_k1 fo_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum
xfk2 fo_m1 clkb fo_k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is high
xfk3 fo_m1 clki fo_k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is high
xfk4 fo_k2 fo_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum

* fo flop, slave
xft3 fo_m2 clki fo_s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ slave gate, open while the clock is high
xft4 fo_m2 clkb fo_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ slave gate, open while the clock is high
xfi3 fo_s fo_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ slave inverter, fo_s is fo
xfi4 fo_s fo_s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ slave inverter
xfk5 fo_k3 fo_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum
xfk6 fo_s1 clki fo_k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is low
xfk7 fo_s1 clkb fo_k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is low
xfk8 fo_k4 fo_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum
xfo1 fo fo_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ output inverter, drives the next cell's clock and wire
xfo2 fo fo_s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ half of xfo1

* mod flop input, NAND(fo, mod_in)
xpm1 mod_d fo_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ NAND pull-up
xpm2 mod_d mod_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ NAND pull-up
xnm1 mod_d fo_s nm_a vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ series pair with xnm2
xnm2 nm_a mod_in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ series pair with xnm1

* mod flop, master
xmt1 mod_d clkb mod_m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ master gate
xmt2 mod_d clki mod_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ master gate
xmi1 mod_m2 mod_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ master inverter
xmi2 mod_m2 mod_m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ master inverter
xmk1 mod_k1 mod_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum
xmk2 mod_m1 clkb mod_k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is high
xmk3 mod_m1 clki mod_k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is high
xmk4 mod_k2 mod_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum

* mod flop, slave
* The flop stores NOT mod, so the slave node mod_s1 holds mod itself.
xmt3 mod_m2 clki mod_s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ slave gate
xmt4 mod_m2 clkb mod_s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ slave gate
xmi3 mod_sb mod_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ slave inverter
xmi4 mod_sb mod_s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ slave inverter
xmk5 mod_k3 mod_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum
xmk6 mod_s1 clki mod_k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is low
xmk7 mod_s1 clkb mod_k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ keeper on while the clock is low
xmk8 mod_k4 mod_sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ weak keeper, minimum
xmb1 mod_s mod_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ local copy of mod for the AOI
xmb2 mod_s mod_sb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ local copy of mod for the AOI
xmo1 mod_out mod_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 m=1  $ output to the previous cell
xmo2 mod_out mod_sb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 m=1  $ half of xmo1

* clear window for the retiming flop, NOR(NOT fo, clk)
* The slave node only moves while clki is high, when kill is held low, so the window has no glitch.
xkp1 kill_a fo_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ two PMOS in series, 2x minimum
xkp2 kill clki kill_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair with xkp1
xkn1 kill fo_s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width, the window edges are not timed
xkn2 kill clki vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ lvt minimum width

* wiring
cw_kill kill vss 1f
cw_clkb clkb vss 1f
cw_clki clki vss 1.5f
cw_fo_s fo_s vss 0.5f
cw_fo fo vss 2f
cw_mod_out mod_out vss 2f
.ends mmd_cell
