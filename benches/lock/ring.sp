Lock bench, the analog top open loop with its control lines held
@includes@
.options klu
.param band_code=@band@

* supplies
vvdd vdd 0 {vdd}

* Reference held low, so the detector and the divider's load stay as in the loop.
vref ref_pin 0 0
rref ref_pin ref 50

* control lines, each through 1 kohm from its driver
@controls@

xtop ref clkout ref_clk div_clk pd_early
@ports@
+ vdd 0 txpll_analog
* CLKOUT pad and its trace
cload clkout 0 200f

* drift latches at mid code, and a start-up kick for the ring
@initial@

.control
set num_threads=1
save v(xtop.clk)
@search@
@sweep@
.endc
.end
