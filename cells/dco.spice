* Digitally controlled oscillator: three-stage CML ring with its band, fine and drift arrays

.subckt dco outp outn nbias band_7 band_6 band_5 band_4 band_3 band_2 band_1 band_0 fine_47 fine_46 fine_45 fine_44 fine_43 fine_42 fine_41 fine_40 fine_39 fine_38 fine_37 fine_36 fine_35 fine_34 fine_33 fine_32 fine_31 fine_30 fine_29 fine_28 fine_27 fine_26 fine_25 fine_24 fine_23 fine_22 fine_21 fine_20 fine_19 fine_18 fine_17 fine_16 fine_15 fine_14 fine_13 fine_12 fine_11 fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 drift_row_3 drift_row_2 drift_row_1 drift_row_0 drift_col_7 drift_col_6 drift_col_5 drift_col_4 drift_col_3 drift_col_2 drift_col_1 drift_col_0 drift_data drift_strobe vdd vss

* core
* the three ring stages and the fine array, the part that is drawn
xcore s1p s1n s2p s2n outp outn nbias fine_47 fine_46 fine_45 fine_44 fine_43 fine_42 fine_41 fine_40 fine_39 fine_38 fine_37 fine_36 fine_35 fine_34 fine_33 fine_32 fine_31 fine_30 fine_29 fine_28 fine_27 fine_26 fine_25 fine_24 fine_23 fine_22 fine_21 fine_20 fine_19 fine_18 fine_17 fine_16 fine_15 fine_14 fine_13 fine_12 fine_11 fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd vss osc_core

* band arrays
xb1 s1p s1n band_7 band_6 band_5 band_4 band_3 band_2 band_1 band_0 vdd vss band_array
xb2 s2p s2n band_7 band_6 band_5 band_4 band_3 band_2 band_1 band_0 vdd vss band_array
xb3 outp outn band_7 band_6 band_5 band_4 band_3 band_2 band_1 band_0 vdd vss band_array

* quarter decode for the fine and drift arrays
xdec band_7 band_6 sel_3 sel_2 sel_1 sel_0 sel_3_b sel_2_b sel_1_b sel_0_b therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd vss unit_decode

* drift array
* Cell i answers row i/8 and column i mod 8 and sits on stage i mod 3, so the stages carry
* 11, 11 and 10 cells. Cells 0 to 15 are set at mid code and hold their disengaged groups on.
xd0 s1p s1n drift_row_0 drift_col_0 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd1 s2p s2n drift_row_0 drift_col_1 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd2 outp outn drift_row_0 drift_col_2 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd3 s1p s1n drift_row_0 drift_col_3 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd4 s2p s2n drift_row_0 drift_col_4 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd5 outp outn drift_row_0 drift_col_5 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd6 s1p s1n drift_row_0 drift_col_6 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd7 s2p s2n drift_row_0 drift_col_7 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd8 outp outn drift_row_1 drift_col_0 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd9 s1p s1n drift_row_1 drift_col_1 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd10 s2p s2n drift_row_1 drift_col_2 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd11 outp outn drift_row_1 drift_col_3 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd12 s1p s1n drift_row_1 drift_col_4 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd13 s2p s2n drift_row_1 drift_col_5 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd14 outp outn drift_row_1 drift_col_6 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd15 s1p s1n drift_row_1 drift_col_7 drift_data drift_strobe vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss drift_cell
xd16 s2p s2n drift_row_2 drift_col_0 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd17 outp outn drift_row_2 drift_col_1 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd18 s1p s1n drift_row_2 drift_col_2 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd19 s2p s2n drift_row_2 drift_col_3 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd20 outp outn drift_row_2 drift_col_4 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd21 s1p s1n drift_row_2 drift_col_5 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd22 s2p s2n drift_row_2 drift_col_6 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd23 outp outn drift_row_2 drift_col_7 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd24 s1p s1n drift_row_3 drift_col_0 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd25 s2p s2n drift_row_3 drift_col_1 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd26 outp outn drift_row_3 drift_col_2 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd27 s1p s1n drift_row_3 drift_col_3 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd28 s2p s2n drift_row_3 drift_col_4 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd29 outp outn drift_row_3 drift_col_5 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd30 s1p s1n drift_row_3 drift_col_6 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell
xd31 s2p s2n drift_row_3 drift_col_7 drift_data drift_strobe therm_3 therm_2 therm_1 vss vss vss vdd vss drift_cell

* wiring
* each ring net runs about 60 um between stages, past its arrays
cw_s1p s1p vss 6f
cw_s1n s1n vss 6f
cw_s2p s2p vss 6f
cw_s2n s2n vss 6f
cw_outp outp vss 6f
cw_outn outn vss 6f

.ends dco
