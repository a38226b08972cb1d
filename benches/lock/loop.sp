Lock bench, whole transistor loop started in lock
@includes@
.options klu

* supplies
vvdd vdd 0 {vdd}

* reference through the pad driver's 50 ohm
* Started in lock, three short pulses leave the detector holding a decision before the
* register writes, and the regular edges then come at the chosen phase of the divided clock.
vref ref_pin 0 pwl(@reference@)
rref ref_pin ref 50

* reset
vrst rst_n 0 pwl(@reset@)

* logic
@logic@

* fine lines from sources in the open counts
@controls@

xtop ref clkout ref_clk div_clk pd_early
@ports@
+ vdd 0 @top@
* CLKOUT pad and its trace
cload clkout 0 200f

* start-up kick for the ring, and the drift latches at mid code when started in lock
@initial@

.control
set num_threads=1
save @saved@
@analysis@
@checks@
let points = length(time)
echo "RESULT points $&points"
wrdata @wave@ @saved@
.endc
.end
