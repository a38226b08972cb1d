* osc bench, band curve segment run

* include
@INCLUDES@
.include "@DCO@"

* options
.option method=trap klu

* supply and bias
* The dco and its bias share vdd, whose current gives the core power.
vdd vdd 0 @VDD@
vconv vdd_conv 0 @VDD@
xbias nbias vdd 0 bias

* DUT
xdco outp outn nbias @BAND_PORTS@ @FINE_PORTS@ @DRIFT_PORTS@ drift_data drift_strobe vdd 0 dco

* next stage
xconv outp outn clk nbias vdd_conv 0 cml2cmos

* band and fine lines
* Each line is a source behind 1 kohm, roughly a logic output, stepped at the segment edges.
@SOURCES@

* drift lines
* Held low, so the latches keep the mid-code state they start in.
@DRIFT_TIES@

* start-up
* The latches start at mid code, cells 0 to 15 set. The ring starts from an unbalanced
* first stage, which kicks it into oscillation within a few cycles.
@INITIAL@

* control
.control
set num_threads=1
set wr_singlescale
tran @STEP@ @STOP@ 0 @STEP@
let vdiff = v(outp) - v(outn)
let supply = i(vdd)
wrdata @WAVE@ vdiff supply
echo "RESULT stop_ns @STOP_NS@"
.endc

.end
