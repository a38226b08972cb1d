* Small flat core for the merge tests: two ring nets, four units, and parasitic capacitors
* that differ from unit to unit, as an extraction gives them

.subckt osc_core a b nbias fine_0 fine_1 fine_2 fine_3 vdd vss
X0 a b xs1_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4
X1 xs1_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2
X2 vdd a vss sky130_fd_pr__res_high_po w=4.05 l=1.89 m=1 mult=1
X3 xf0_sd_0 fine_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
X4 xf0_sd_0 a xf0_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X5 xf1_sd_0 fine_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
X6 xf1_sd_0 a xf1_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X7 xf2_sd_0 fine_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
X8 xf2_sd_0 a xf2_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
X9 xf3_sd_0 fine_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
X10 xf3_sd_0 a xf3_sd_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.235 m=3 mult=3
C0 fine_0 vss 0.9f
C1 fine_1 vss 1.3f
C2 fine_2 vss 1.7f
C3 fine_3 vss 2.1f
C4 xf0_sd_0 vss 0.5f
C5 xf1_sd_0 vss 0.6f
C6 xf2_sd_0 vss 0.8f
C7 xf3_sd_0 vss 0.7f
C8 xf0_sd_0 xf1_sd_0 0.11f
C9 xf1_sd_0 fine_2 0.13f
C10 xf2_sd_0 xf3_sd_0 0.17f
C11 fine_3 a 0.19f
C12 a b 2.5f
C13 xs1_tail vss 3f
.ends osc_core
