* loop bench, dco open loop with stepped control lines
@INCLUDES@
@DCO@

* options
.option method=trap klu

* supplies
* The dco and its bias share vdd, which steps in the supply-sensitivity window.
vdd vdd 0 @SUPPLY@
vconv vdd_conv 0 {vdd}
xbias nbias vdd 0 bias

* DUT
xdco outp outn nbias @PORTS@ vdd 0 @CELL@

* next stage
xconv outp outn clk nbias vdd_conv 0 cml2cmos

* control lines
* Each line is a source behind 1 kohm, roughly a logic output.
@SOURCES@

* start-up
* Drift latches at mid code, cells 0 to 15 set, and an unbalanced first stage to kick the ring.
@INITIAL@

.control
set num_threads=1
set wr_singlescale
tran @STEP@ @STOP@ 0 @STEP@
let vdiff = v(outp) - v(outn)
wrdata @WAVE@ vdiff
let points = length(time)
echo "RESULT points $&points"
.endc

.end
