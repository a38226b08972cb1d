* Tuning unit capacitance on ring-like drive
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
vsp3 srcp3 0 pulse({vlow} {vhigh} 0.2n 150p 150p 350p 1n)
vsn3 srcn3 0 pulse({vhigh} {vlow} 0.2n 150p 150p 350p 1n)
vsp4 srcp4 0 pulse({vlow} {vhigh} 0.2n 150p 150p 350p 1n)
vsn4 srcn4 0 pulse({vhigh} {vlow} 0.2n 150p 150p 350p 1n)
rsp1 srcp1 p1 50
rsn1 srcn1 n1 50
rsp2 srcp2 p2 50
rsn2 srcn2 n2 50
rsp3 srcp3 p3 50
rsn3 srcn3 n3 50
rsp4 srcp4 p4 50
rsn4 srcn4 n4 50

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* logic lines
* Driven through 1 kohm with 100 ps edges. The fine bits rise at 5 ns. Both drift cells
* are cleared by a strobe at 0.5 ns and set by one at 5 ns. Row, column and data then fall
* with strobe low, and a last strobe comes with row and column low. The latch must ignore both.
vbit bit_src 0 pwl(0 0 5n 0 5.1n {vdd})
rbit bit_src bit 1k
vband7 b7_src 0 {b7}
rband7 b7_src band_7 1k
vband6 b6_src 0 {b6}
rband6 b6_src band_6 1k
vrow row_src 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
rrow row_src row 1k
vcol col_src 0 pwl(0 {vdd} 7.5n {vdd} 7.6n 0)
rcol col_src col 1k
vdata data_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 8n {vdd} 8.1n 0)
rdata data_src data 1k
vstrobe strobe_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0 8.5n 0 8.6n {vdd} 9n {vdd} 9.1n 0)
rstrobe strobe_src strobe 1k

* units under test
* Each kind of unit and cell is wired as in the dco: off at the preset codes with its groups
* engaged by therm_g, or on at them with its groups held on by therm_g_b.
xdecode band_7 band_6 sel_3 sel_2 sel_1 sel_0 sel_3_b sel_2_b sel_1_b sel_0_b therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd vss unit_decode
xfine_off p1 n1 bit therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xfine_on p2 n2 bit vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xdrift_off p3 n3 row col data strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xdrift_on p4 n4 row col data strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell

.options reltol=1e-5 abstol=1e-15 chgtol=1e-18 method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
@RUNS@
.endc
.end
