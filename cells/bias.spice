* Resistor-referenced NMOS current mirror for the ring tails and the CML converter

.subckt bias nbias vdd vss

* reference resistor
* Same mix as the ring loads (one part xhigh_po to five of high_po), so the swing tracks
* the resistor corners. About 9.3 kohm sets 100 uA at tt.
xrh vdd mid vss sky130_fd_pr__res_high_po w=0.69 l=15
xrx mid nbias vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.6

* diode
* one unit of the ring tails, so a tail of ten units carries 1.0 mA
xmd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=1 mult=1

* decoupling
* A 20 um square MIM, about 0.8 pF, filters the reference noise ahead of the tails.
xcd nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 mult=1

* wiring
* nbias runs about 200 um to the three tails and the converter
cw_nbias nbias vss 20f
cw_mid mid vss 2f

.ends bias
