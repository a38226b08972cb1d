* Small flat core for the noise ring tests: three stages, three units and parasitic capacitors,
* with renumbered devices in no particular order, as an extraction gives them

.subckt osc_core s1p s1n s2p s2n outp outn nbias fine_0 fine_1 fine_2 vdd vss
X0 xf1_sd_0 s2p xf1_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X1 s1n outn xs1_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
X2 xs3_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1 mult=1
X3 s1p outp xs1_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
X4 vdd xs1_midp vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=1 mult=1
X5 xs1_midp s1p vss sky130_fd_pr__res_xhigh_po w=8.13 l=0.86 m=2 mult=2
X6 vdd s1n vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=1 mult=1
X7 xs1_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2
X8 xs2_tail s1n s2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
X9 s2n s1p xs2_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
X10 vss nbias xs2_tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2
X11 s2p vdd vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=1 mult=1
X12 vdd s2n vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=1 mult=1
X13 outn s2p xs3_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
X14 outp s2n xs3_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
X15 xs3_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1 mult=1
X16 vdd outp vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=1 mult=1
X17 outn vdd vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=1 mult=1
X18 xf0_sd_0 fine_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
X19 xf0_sd_0 s1p xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X20 xf0_sd_0 s1n xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X21 xf1_sd_0 fine_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
X22 xf1_sd_0 s2n xf1_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X23 xf2_sd_0 fine_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
X24 xf2_sd_0 s1p xf2_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X25 xf2_sd_0 s1n xf2_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
C0 s1p vss 4.1f
C1 s1n vss 3.9f
C2 xs1_midp vss 1.1f
C3 xs1_tail vss 2.8f
C4 s1p xf0_sd_0 0.21f
C5 outp outn 0.7f
C6 nbias vss 5f
C7 fine_1 vss 1.3f
C8 xf1_sd_0 vss 0.6f
C9 xs3_tail vss 3.2f
.ends osc_core
