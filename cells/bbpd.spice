* Bang-bang phase detector: StrongARM latch on the buffered reference, NAND SR latch holding early

.subckt bbpd clk div early vdd vss

* clock buffer
* The lvt nmos get faster in the cold and the pmos slower, so the clock path and the latch's
* own nmos delay are balanced by a slow pmos edge on clkd, and the div paths get quick pmos edges.
xmck1n clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ quick fall, about 3 fF on the reference buffer
xmck1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ the falling clock is not timed
xmck2n clkd clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=1  $ about 14 fF of tail, precharge and hold clock
xmck2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1 m=1  $ weak on purpose, its rise holds the pmos share of the clock delay

* true path of div
* Four stages match the clock buffer plus the sampling delay of the latch. The balance holds
* near zero skew while div has edges as sharp as the clock's, which mmd_retime gives it.
xmd1n div1 div vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ small load and kickback on div
xmd1p div1 div vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ twice the nmos
xmd2n div2 div1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ delay stage, fan-out of one
xmd2p div2 div1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 nf=1 m=1  $ six times the nmos, a quick timed rise
xmd3n div3 div2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ delay stage, fan-out of two
xmd3p div3 div2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ twice the nmos
xmd4n divp div3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ sets the offset near zero with the divider flop on div
xmd4p divp div3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 nf=1 m=1  $ four times the nmos, a quick timed rise

* complement path of div
* A pass gate, always on, takes the place of the first inverter, so the complement arrives with the true input.
xmc1n cmp1 vdd div vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ same as the first inverter
xmc1p cmp1 vss div vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ same as the first inverter
xmc2n cmp2 cmp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ matches xmd2n
xmc2p cmp2 cmp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ matches xmd2p
xmc3n cmp3 cmp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ matches xmd3n
xmc3p cmp3 cmp2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 nf=1 m=1  $ matches xmd2p, the timed rise of this path
xmc4n divn cmp3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ matches xmd4n
xmc4p divn cmp3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1 m=1  $ matches xmd4p

* hold clock
xmh1n clke_b clkd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, adds delay after the tail turns on
xmh1p clke_b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ twice the nmos
xmh2n clke clke_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ drives the two bypass gates
xmh2p clke clke_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 m=1  $ twice the nmos

* sampler
xmtail tail clkd vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=1  $ lvt and wide for a fast start of evaluation
xminp xa divp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1  $ about 10 mV offset, well under 1 ps at the input slew
xminn xb divn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1  $ same as xminp

* bypass
* div keeps moving after the sample and can turn off the winning input device mid-decision, which
* left both outputs parked near mid-rail. Equal bypass devices, on after the sampling window, give
* each side its own path to the tail.
xmbpa xa clke tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1  $ half the input device, common mode only
xmbpb xb clke tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1  $ same as xmbpa

* regenerative latch
xmlna outa outb xa vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 m=1  $ lvt for fast regeneration at ss
xmlnb outb outa xb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 m=1  $ same as xmlna
xmlpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1  $ only restores the high side to the rail
xmlpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1  $ same as xmlpa

* precharge
xmpoa outa clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, the whole low phase is available
xmpob outb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum
xmpxa xa clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, clears the inner node for the next decision
xmpxb xb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum

* latch output buffers
* The SR latch loads its inputs according to the state it holds, which moved the offset with the
* previous decision. Two small inverters a side keep that load off outa and outb.
xmba1n outa_b outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum load on the latch
xmba1p outa_b outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ twice the nmos
xmba2n set_n outa_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ minimum, drives one NAND input
xmba2p set_n outa_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ twice the nmos
xmbb1n outb_b outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ same as xmba1n
xmbb1p outb_b outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ same as xmba1p
xmbb2n reset_n outb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1  $ same as xmba2n
xmbb2p reset_n outb_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ same as xmba2p

* SR latch, early = nand(set_n, late) and late = nand(reset_n, early)
xmsa1p early set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ drives a few fF of logic input
xmsa2p early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ same as xmsa1p
xmsa1n early set_n sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair, twice minimum
xmsa2n sa late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ series pair, twice minimum
xmsb1p late reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ mirror of the early side
xmsb2p late early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ mirror of the early side
xmsb1n late reset_n sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ mirror of the early side
xmsb2n sb early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1  $ mirror of the early side

* wiring, 3 to 15 um a net
cw_clkb clkb vss 0.5f
cw_clkd clkd vss 1.5f
cw_div1 div1 vss 0.3f
cw_div2 div2 vss 0.3f
cw_div3 div3 vss 0.3f
cw_cmp1 cmp1 vss 0.3f
cw_cmp2 cmp2 vss 0.3f
cw_cmp3 cmp3 vss 0.3f
cw_clke_b clke_b vss 0.3f
cw_clke clke vss 0.5f
cw_divp divp vss 0.8f
cw_divn divn vss 0.8f
cw_tail tail vss 0.3f
cw_xa xa vss 0.3f
cw_xb xb vss 0.3f
cw_outa outa vss 0.5f
cw_outb outb vss 0.5f
cw_outa_b outa_b vss 0.3f
cw_outb_b outb_b vss 0.3f
cw_set_n set_n vss 0.3f
cw_reset_n reset_n vss 0.3f
cw_early early vss 0.5f
cw_late late vss 0.5f

.ends bbpd
