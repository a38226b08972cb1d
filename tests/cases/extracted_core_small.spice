* Small core in the form of Magic's extraction, for the tests: each device a line of its own with
* its fingers apart (no m), Magic's names and parameter order, xhigh_po of a fixed width named after
* it with l alone, a shared diffusion's junction on one finger, capacitors in farads, and one unit
* net that the match left unnamed
* osc_core, extracted by Magic
.subckt osc_core s1p s1n s2p s2n outp outn nbias fine_3 fine_2 fine_1 fine_0 vdd vss
X0 s1n outn xs1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 xs1_tail outn s1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 s1p outp xs1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X3 s1p outp xs1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X4 xs1_tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X5 xs1_tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X6 vdd xs1_midp vss sky130_fd_pr__res_high_po w=4.05 l=1.54
X7 xs1_midp s1p vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X8 s1p xs1_midp vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X9 vdd xs1_midn vss sky130_fd_pr__res_high_po w=4.05 l=1.54
X10 xs1_midn s1n vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X11 xs1_midn s1n vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X12 s2n s1p xs2_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X13 xs2_tail s1p s2n vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X14 s2p s1n xs2_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X15 s2p s1n xs2_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X16 xs2_tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X17 vss nbias xs2_tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X18 vdd xs2_midp vss sky130_fd_pr__res_high_po w=4.05 l=1.54
X19 xs2_midp s2p vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X20 s2p xs2_midp vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X21 vdd xs2_midn vss sky130_fd_pr__res_high_po w=4.05 l=1.54
X22 xs2_midn s2n vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X23 xs2_midn s2n vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X24 outn s2p xs3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X25 xs3_tail s2p outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X26 outp s2n xs3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X27 outp s2n xs3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X28 xs3_tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X29 xs3_tail nbias vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X30 vdd xs3_midp vss sky130_fd_pr__res_high_po w=4.05 l=1.54
X31 xs3_midp outp vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X32 outp xs3_midp vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X33 vdd xs3_midn vss sky130_fd_pr__res_high_po w=4.05 l=1.54
X34 xs3_midn outn vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X35 xs3_midn outn vss sky130_fd_pr__res_xhigh_po_5p73 l=1.13
X36 xf0_sd_0 fine_0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X37 xf0_sd_0 s1p xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.2436 ps=2.84 w=0.42 l=0.235
X38 xf0_sd_0 s1p xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.235
X39 xf0_sd_0 s1n xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X40 xf0_sd_0 s1n xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X41 xf3_sd_0 fine_3 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X42 xf3_sd_0 s1p xf3_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.235
X43 xf3_sd_0 s1p xf3_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.2436 ps=2.84 w=0.42 l=0.235
X44 xf3_sd_0 s1n xf3_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X45 xf3_sd_0 s1n xf3_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X46 xf1_sd_0 fine_1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X47 xf1_sd_0 s2p xf1_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X48 xf1_sd_0 s2p xf1_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X49 xf1_sd_0 s2n xf1_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X50 xf1_sd_0 s2n xf1_sd_0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X51 net_41_285_12_07 fine_2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X52 net_41_285_12_07 outp net_41_285_12_07 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X53 net_41_285_12_07 outp net_41_285_12_07 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X54 net_41_285_12_07 outn net_41_285_12_07 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
X55 net_41_285_12_07 outn net_41_285_12_07 vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.235
Cw0 fine_0 vss 9.1e-16
Cw1 fine_0 xf1_sd_0 1.3e-17
Cw2 fine_1 vss 1.3e-15
Cw3 fine_2 vss 1.1e-15
Cw4 fine_3 s1n 1.9e-17
Cw5 fine_3 vss 1.72e-15
Cw6 nbias vss 5e-15
Cw7 net_41_285_12_07 vss 5.9e-16
Cw8 net_41_285_12_07 xf3_sd_0 8e-18
Cw9 outp outn 7e-16
Cw10 outp vss 4.3e-15
Cw11 s1p vss 4.1e-15
Cw12 s1n vss 3.9e-15
Cw13 s1p xf0_sd_0 2.1e-16
Cw14 xf0_sd_0 vss 5.2e-16
Cw15 xf0_sd_0 xf3_sd_0 1.1e-17
Cw16 xf1_sd_0 vss 5.5e-16
Cw17 xf3_sd_0 vss 6.1e-16
Cw18 xs1_midp vss 1.1e-15
Cw19 xs1_tail vss 2.8e-15
Cw20 xs3_tail vss 3.2e-15
.ends osc_core
