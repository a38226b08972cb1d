* Hand-off in frequency, @TITLE@

* include
@INCLUDES@
@DCO@

* options
.option method=trap klu

* supply and bias
vdd vdd 0 @VDD@
vconv vdd_conv 0 @VDD@
xbias nbias vdd 0 bias

* bias hold
* The ring's start pulls charge off nbias, which the bias filter returns only over
* microseconds, so nbias is held at the diode's level until the ring has started.
ehold bias_hold 0 xbias.diode 0 1
shold nbias bias_hold hold_on 0 bias_switch
vhold hold_on 0 pwl(0 1 @RELEASE@ 1 @RELEASED@ 0)
.model bias_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* DUT
xdco @PORTS@ @CELL@

* next stage
xconv outp outn clk nbias vdd_conv 0 cml2cmos

* control lines
* Each line is a source behind 1 kohm a unit, roughly a logic output, stepped at the segment edges.
@SOURCES@

* start-up
* Cells 0 to 15 start set and the switching cell clear, and the ring starts from an
* unbalanced first stage.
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
rusage
.endc

.end
