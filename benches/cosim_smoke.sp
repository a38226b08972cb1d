* d_cosim smoke test of txpll_cosim, open loop with pd_early held

* Run from the project root after the library is built into build/cosim.

.param early_level=1.8

vhi hi 0 1.8
vlo lo 0 0
vref ref 0 pulse(0 1.8 5n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n 1.8)
vearly early 0 {early_level}

* Logic inputs, MSB first
ain [
* cfg_integral 24.0 units
+ lo hi hi lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo
* cfg_kp 0x3000, 0.1875 unit
+ lo lo hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo
* cfg_band 0xa5
+ hi lo hi lo lo hi lo hi
* cfg_ndiv 4
+ hi lo lo
* cfg_track, cfg_fast_start
+ lo hi
* pd_early, rst_n, ref_clk
+ early rst_n ref
+ ] [
+ in53 in52 in51 in50 in49 in48 in47 in46 in45
+ in44 in43 in42 in41 in40 in39 in38 in37 in36
+ in35 in34 in33 in32 in31 in30 in29 in28 in27
+ in26 in25 in24 in23 in22 in21 in20 in19 in18
+ in17 in16 in15 in14 in13 in12 in11 in10 in9
+ in8 in7 in6 in5 in4 in3 in2 in1 in0
+ ] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p

adut [
+ in53 in52 in51 in50 in49 in48 in47 in46 in45
+ in44 in43 in42 in41 in40 in39 in38 in37 in36
+ in35 in34 in33 in32 in31 in30 in29 in28 in27
+ in26 in25 in24 in23 in22 in21 in20 in19 in18
+ in17 in16 in15 in14 in13 in12 in11 in10 in9
+ in8 in7 in6 in5 in4 in3 in2 in1 in0
+ ] [
+ out102 out101 out100 out99 out98 out97 out96 out95 out94
+ out93 out92 out91 out90 out89 out88 out87 out86 out85
+ out84 out83 out82 out81 out80 out79 out78 out77 out76
+ out75 out74 out73 out72 out71 out70 out69 out68 out67
+ out66 out65 out64 out63 out62 out61 out60 out59 out58
+ out57 out56 out55 out54 out53 out52 out51 out50 out49
+ out48 out47 out46 out45 out44 out43 out42 out41 out40
+ out39 out38 out37 out36 out35 out34 out33 out32 out31
+ out30 out29 out28 out27 out26 out25 out24 out23 out22
+ out21 out20 out19 out18 out17 out16 out15 out14 out13
+ out12 out11 out10 out9 out8 out7 out6 out5 out4
+ out3 out2 out1 out0
+ ] txpll_logic
.model txpll_logic d_cosim simulation="build/cosim/txpll_cosim.so"

* Observed fields: fine_code, band, ndiv, loop_closed
aout [out80 out79 out78 out77 out76 out75 out55 out54 out53 out52 out51 out50 out49 out48 out72 out71 out70 out73]
+ [v80 v79 v78 v77 v76 v75 v55 v54 v53 v52 v51 v50 v49 v48 v72 v71 v70 v73] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 100p 2.1u
meas tran fine_code_start_80 find v(v80) at=90n
meas tran fine_code_start_79 find v(v79) at=90n
meas tran fine_code_start_78 find v(v78) at=90n
meas tran fine_code_start_77 find v(v77) at=90n
meas tran fine_code_start_76 find v(v76) at=90n
meas tran fine_code_start_75 find v(v75) at=90n
let fine_code_start = 32*(fine_code_start_80 gt 0.9) + 16*(fine_code_start_79 gt 0.9) + 8*(fine_code_start_78 gt 0.9) + 4*(fine_code_start_77 gt 0.9) + 2*(fine_code_start_76 gt 0.9) + 1*(fine_code_start_75 gt 0.9)
echo "RESULT fine_code_start $&fine_code_start"
meas tran fine_code_end_80 find v(v80) at=2.09u
meas tran fine_code_end_79 find v(v79) at=2.09u
meas tran fine_code_end_78 find v(v78) at=2.09u
meas tran fine_code_end_77 find v(v77) at=2.09u
meas tran fine_code_end_76 find v(v76) at=2.09u
meas tran fine_code_end_75 find v(v75) at=2.09u
let fine_code_end = 32*(fine_code_end_80 gt 0.9) + 16*(fine_code_end_79 gt 0.9) + 8*(fine_code_end_78 gt 0.9) + 4*(fine_code_end_77 gt 0.9) + 2*(fine_code_end_76 gt 0.9) + 1*(fine_code_end_75 gt 0.9)
echo "RESULT fine_code_end $&fine_code_end"
meas tran band_55 find v(v55) at=2.09u
meas tran band_54 find v(v54) at=2.09u
meas tran band_53 find v(v53) at=2.09u
meas tran band_52 find v(v52) at=2.09u
meas tran band_51 find v(v51) at=2.09u
meas tran band_50 find v(v50) at=2.09u
meas tran band_49 find v(v49) at=2.09u
meas tran band_48 find v(v48) at=2.09u
let band = 128*(band_55 gt 0.9) + 64*(band_54 gt 0.9) + 32*(band_53 gt 0.9) + 16*(band_52 gt 0.9) + 8*(band_51 gt 0.9) + 4*(band_50 gt 0.9) + 2*(band_49 gt 0.9) + 1*(band_48 gt 0.9)
echo "RESULT band $&band"
meas tran ndiv_72 find v(v72) at=2.09u
meas tran ndiv_71 find v(v71) at=2.09u
meas tran ndiv_70 find v(v70) at=2.09u
let ndiv = 4*(ndiv_72 gt 0.9) + 2*(ndiv_71 gt 0.9) + 1*(ndiv_70 gt 0.9)
echo "RESULT ndiv $&ndiv"
meas tran loop_closed_73 find v(v73) at=2.09u
let loop_closed = 1*(loop_closed_73 gt 0.9)
echo "RESULT loop_closed $&loop_closed"
.endc

.end
