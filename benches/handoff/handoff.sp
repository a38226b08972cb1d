* Hand-off: one drift cell against the sixteen fine units it replaces
@INCLUDES@

* ring drive
.param swing=0.5
.param shift=0
.param vhigh={vdd+shift}
.param vlow={vdd+shift-swing}
.param quarter=0
.param b7={vdd*floor(quarter/2)}
.param b6={vdd*(quarter-2*floor(quarter/2))}

* The outputs are driven between vdd and vdd - 0.5 V, common mode vdd - 0.25 V, as a
* CML stage with resistor loads swings. 50 ohm keeps each edge within 1 ps of its source.
vsp1 srcp1 0 pulse({vlow} {vhigh} 0.2n 150p 150p 350p 1n)
vsn1 srcn1 0 pulse({vhigh} {vlow} 0.2n 150p 150p 350p 1n)
vsp2 srcp2 0 pulse({vlow} {vhigh} 0.2n 150p 150p 350p 1n)
vsn2 srcn2 0 pulse({vhigh} {vlow} 0.2n 150p 150p 350p 1n)
rsp1 srcp1 p1 50
rsn1 srcn1 n1 50
rsp2 srcp2 p2 50
rsn2 srcn2 n2 50

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* logic lines
* Driven through 1 kohm with 100 ps edges. The sixteen fine bits fall at 4 ns, as in an up
* hand-off from fine 36 to fine 20, and the drift cell is cleared at 0.5 ns and set at 4 ns.
vbit bit_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vband7 b7_src 0 {b7}
rband7 b7_src band_7 1k
vband6 b6_src 0 {b6}
rband6 b6_src band_6 1k
vrow row_src 0 {vdd}
rrow row_src row 1k
vcol col_src 0 {vdd}
rcol col_src col 1k
vdata data_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rdata data_src data 1k
vstrobe strobe_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
rstrobe strobe_src strobe 1k

* units under test
* Fine units 20 to 35 share one pair of driven nodes, so the pair takes the sum of their
* switched capacitance with a mismatch draw for each unit. Units 20 to 23 are on at the
* preset codes and 24 to 35 off, as in the dco. Drift cell 16 is off at the preset codes.
xdecode band_7 band_6 sel_3 sel_2 sel_1 sel_0 sel_3_b sel_2_b sel_1_b sel_0_b therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd vss unit_decode
@FINE_UNITS@
xdrift p2 n2 row col data strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell

* reltol 3e-4 and a 10 ps ceiling moved the residuals of seed 1 by at most 1.3e-4 units
* against 1e-5 and 5 ps, at a third of the CPU time.
.options reltol=3e-4 abstol=1e-15 chgtol=1e-18 method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
@RUNS@
.endc
.end
