* Hand-off in frequency: one drift cell against the sixteen fine units it trades, open loop

* include
@INCLUDES@
.include "@DCO@"

* options
.option method=trap klu

* supply and bias
vdd vdd 0 @VDD@
vconv vdd_conv 0 @VDD@
xbias nbias vdd 0 bias

* DUT
xdco @PORTS@ @CELL@

* next stage
xconv outp outn clk nbias vdd_conv 0 cml2cmos

* control lines
* Each line is a source behind 1 kohm, roughly a logic output, stepped at the segment edges.
@SOURCES@

* start-up
* The latches start in their preset states with the switching cell as the first segment
* needs it, and the ring starts from an unbalanced first stage.
@INITIAL@

* control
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
