Power bench, analog top open loop at 1.1 GHz
@INCLUDES@
.option method=trap klu

vvdd vdd 0 {vdd}

* reference through the pad driver's 50 ohm
vref ref_pin 0 pulse(0 {vdd} @REF_DELAY@ 100p 100p @REF_HIGH@ @REF_PERIOD@)
rref ref_pin ref 50

* control lines, each through 1 kohm from a static level
vline_high line_high 0 {vdd}
vline_low line_low 0 0
@CONTROLS@

xtop ref clkout ref_clk div_clk pd_early
@PORTS@
+ vdd 0 txpll_analog
* CLKOUT pad and its trace
cload clkout 0 200f

* drift latches at mid code, and a kick to start the ring
@INITIAL@

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let supply_current = i(vvdd)
wrdata @WAVE@ supply_current v(clkout) v(ref_clk) v(div_clk) v(xtop.clk)
let points = length(time)
echo "RESULT points $&points"
.endc
.end
