* Resistor-referenced NMOS current mirror for the ring tails and the CML converter, with its gate line filtered

.subckt bias nbias vdd vss

* reference resistor
* Same mix as the ring loads (0.31 of the resistance in xhigh_po body), so the swing tracks
* the resistor corners and the temperature. Three legs of about 9.5 kohm set 300 uA at tt,
* 100 uA a diode unit, so the current density and nbias are those of one unit at 100 uA.
xrh vdd mid vss sky130_fd_pr__res_high_po w=0.69 l=12.37 m=3 mult=3
xrx mid diode vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.99 m=3 mult=3

* diode
* Three units of the ring tails, so a tail of 32 units carries 3.2 mA. Three units rather
* than one take 4.8 dB off the diode's flicker and the reference's noise on nbias (about
* 0.36 mW more, which keeps the dco and bias inside 17 mW): below the filter's pole that
* flicker moves the ring by tens of ppm, which the loop's integral must follow while the
* drift tracker holds lock.
xmd diode diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=3 mult=3

* gate line filter
* The diode's flicker reaches all three tails at once and would set the ring's phase noise,
* so the tails take their gate through a low-pass at about 28 kHz. The loop removes what
* stays below that, and the line still settles within 60 us of power-up (time constant
* 5.6 us). Only gates hang on nbias, so no DC current flows in the resistor and the bias
* point is the diode's own.
xrf diode nbias vss sky130_fd_pr__res_xhigh_po w=0.69 l=60  $ about 189 kohm, its own 4kTR rolled off by the same pole
xcf vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 m=40 mult=40  $ about 30 pF of inverted gate, 7.5 fF/um2 against 2 for the MIM

* decoupling
* A 20 um square MIM, about 0.8 pF, holds nbias against the tails' kickback at the ring frequency.
xcd nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 mult=1

* wiring
* nbias runs about 200 um to the three tails and the converter
cw_nbias nbias vss 20f
cw_mid mid vss 2f

.ends bias
