* Analog top of the transmit clock: bias, DCO, converter, output buffer, divider, reference buffer and detector

.subckt txpll_analog ref clkout ref_clk div_clk pd_early
+ band_7 band_6 band_5 band_4 band_3 band_2 band_1 band_0
+ fine_47 fine_46 fine_45 fine_44 fine_43 fine_42 fine_41 fine_40 fine_39 fine_38 fine_37 fine_36
+ fine_35 fine_34 fine_33 fine_32 fine_31 fine_30 fine_29 fine_28 fine_27 fine_26 fine_25 fine_24
+ fine_23 fine_22 fine_21 fine_20 fine_19 fine_18 fine_17 fine_16 fine_15 fine_14 fine_13 fine_12
+ fine_11 fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ drift_row_3 drift_row_2 drift_row_1 drift_row_0
+ drift_col_7 drift_col_6 drift_col_5 drift_col_4 drift_col_3 drift_col_2 drift_col_1 drift_col_0
+ drift_data drift_strobe ndiv_2 ndiv_1 ndiv_0 vdd vss

* bias
xbias nbias vdd vss bias
* mirror gate to the ring tails and the converter, about 150 um
cw_nbias nbias vss 15f

* oscillator
xdco dco_p dco_n nbias
+ band_7 band_6 band_5 band_4 band_3 band_2 band_1 band_0
+ fine_47 fine_46 fine_45 fine_44 fine_43 fine_42 fine_41 fine_40 fine_39 fine_38 fine_37 fine_36
+ fine_35 fine_34 fine_33 fine_32 fine_31 fine_30 fine_29 fine_28 fine_27 fine_26 fine_25 fine_24
+ fine_23 fine_22 fine_21 fine_20 fine_19 fine_18 fine_17 fine_16 fine_15 fine_14 fine_13 fine_12
+ fine_11 fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ drift_row_3 drift_row_2 drift_row_1 drift_row_0
+ drift_col_7 drift_col_6 drift_col_5 drift_col_4 drift_col_3 drift_col_2 drift_col_1 drift_col_0
+ drift_data drift_strobe vdd vss dco
* ring output to the converter, about 20 um a side
cw_dco_p dco_p vss 2f
cw_dco_n dco_n vss 2f

* converter, the ring's only load outside the DCO
xconv dco_p dco_n clk nbias vdd vss cml2cmos
* converter to the output buffer and the divider's first cell, about 40 um
cw_clk clk vss 4f

* output
xout clk clkout vdd vss out_buf

* divider
xmmd clk div_clk ndiv_2 ndiv_1 ndiv_0 vdd vss mmd
* divided clock to the detector and the logic, about 80 um
cw_div_clk div_clk vss 8f

* reference
xref ref ref_clk vdd vss ref_buf
* clock root to the detector and the logic, about 100 um
cw_ref_clk ref_clk vss 10f

* detector
xpd ref_clk div_clk pd_early vdd vss bbpd
* decision to the logic, about 20 um
cw_pd_early pd_early vss 2f

.ends txpll_analog
