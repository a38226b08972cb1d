* dco noise bench, open-loop run of the whole dco or of its collapsed ring

* include
@INCLUDES@
@CELLS@

* options
.option method=trap klu

* supply and bias
vdd vdd 0 @VDD@
vconv vdd_conv 0 @VDD@
xbias nbias vdd 0 bias

* DUT
@DUT@

* next stage
xconv outp outn clk nbias vdd_conv 0 cml2cmos

* control lines
@SOURCES@

* charge kicks
@KICKS@

* start-up
@INITIAL@

* control
.control
set num_threads=1
set wr_singlescale
@SAVE@
tran @STEP@ @STOP@ 0 @STEP@
@WRITE@
echo "RESULT stop_ns @STOP_NS@"
.endc

.end
