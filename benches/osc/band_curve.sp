* osc bench, @TITLE@

* include
@INCLUDES@
@DCO@

* options
.option method=trap klu

* supply and bias
* The dco and its bias share vdd, whose current gives the core power.
vdd vdd 0 @VDD@
vconv vdd_conv 0 @VDD@
xbias nbias vdd 0 bias

* DUT
@DCO_CALL@

* next stage
xconv outp outn clk nbias vdd_conv 0 cml2cmos

* band and fine lines
* Each line is a source behind 1 kohm a unit, roughly a logic output, stepped at the segment edges.
@SOURCES@

* drift lines
* Held low, so the latches keep the state they start in, except where a gain deck writes
* its moving cells once between two drift states.
@HOLDS@

* start-up
* The latches start in the drift state of this deck. The ring starts from an unbalanced
* first stage, which kicks it into oscillation within a few cycles.
@INITIAL@

* control
.control
set num_threads=1
set wr_singlescale
tran @STEP@ @STOP@ 0 @STEP@
let vdiff = v(outp) - v(outn)
let supply = i(vdd)
wrdata @WAVE@ vdiff supply@WATCH@
echo "RESULT stop_ns @STOP_NS@"
rusage
.endc

.end
