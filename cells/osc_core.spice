* Oscillator core: the three ring stages with their loads, and the fine array with its gating

.subckt osc_core s1p s1n s2p s2n outp outn nbias fine_47 fine_46 fine_45 fine_44 fine_43 fine_42 fine_41 fine_40 fine_39 fine_38 fine_37 fine_36 fine_35 fine_34 fine_33 fine_32 fine_31 fine_30 fine_29 fine_28 fine_27 fine_26 fine_25 fine_24 fine_23 fine_22 fine_21 fine_20 fine_19 fine_18 fine_17 fine_16 fine_15 fine_14 fine_13 fine_12 fine_11 fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd vss

* ring
* stage 1 takes stage 3 crossed, which gives the one inversion the loop needs
xs1 outn outp s1p s1n nbias vdd vss osc_stage
xs2 s1p s1n s2p s2n nbias vdd vss osc_stage
xs3 s2p s2n outp outn nbias vdd vss osc_stage

* fine array
* Unit k is instance xfk on line fine_k and sits on stage k mod 3, so each stage carries 16
* units. Units 0 to 23 are on at fine 24 and hold their disengaged groups on, the others hold
* them off. Benches find a unit's devices in the flat netlist by these names.
xf0 s1p s1n fine_0 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf1 s2p s2n fine_1 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf2 outp outn fine_2 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf3 s1p s1n fine_3 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf4 s2p s2n fine_4 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf5 outp outn fine_5 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf6 s1p s1n fine_6 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf7 s2p s2n fine_7 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf8 outp outn fine_8 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf9 s1p s1n fine_9 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf10 s2p s2n fine_10 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf11 outp outn fine_11 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf12 s1p s1n fine_12 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf13 s2p s2n fine_13 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf14 outp outn fine_14 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf15 s1p s1n fine_15 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf16 s2p s2n fine_16 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf17 outp outn fine_17 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf18 s1p s1n fine_18 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf19 s2p s2n fine_19 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf20 outp outn fine_20 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf21 s1p s1n fine_21 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf22 s2p s2n fine_22 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf23 outp outn fine_23 vdd vdd vdd therm_3_b therm_2_b therm_1_b vdd vss fine_unit
xf24 s1p s1n fine_24 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf25 s2p s2n fine_25 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf26 outp outn fine_26 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf27 s1p s1n fine_27 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf28 s2p s2n fine_28 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf29 outp outn fine_29 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf30 s1p s1n fine_30 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf31 s2p s2n fine_31 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf32 outp outn fine_32 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf33 s1p s1n fine_33 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf34 s2p s2n fine_34 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf35 outp outn fine_35 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf36 s1p s1n fine_36 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf37 s2p s2n fine_37 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf38 outp outn fine_38 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf39 s1p s1n fine_39 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf40 s2p s2n fine_40 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf41 outp outn fine_41 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf42 s1p s1n fine_42 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf43 s2p s2n fine_43 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf44 outp outn fine_44 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf45 s1p s1n fine_45 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf46 s2p s2n fine_46 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit
xf47 outp outn fine_47 therm_3 therm_2 therm_1 vss vss vss vdd vss fine_unit

.ends osc_core
