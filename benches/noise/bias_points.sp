* dco noise bench, device noise at bias points of the cycle

* include
@INCLUDES@
@CELLS@

* options
* KLU breaks .noise, so the sparse solver stays.
.option method=trap

* supply and bias
vdd vdd 0 @VDD@
vconv vdd_conv 0 @VDD@
xbias nbias vdd 0 @BIAS_CELL@

* DUT
@DUT@

* next stage
xconv outp outn clk nbias vdd_conv 0 cml2cmos

* ring nodes held at the cycle's voltages
@FORCE@

* output
* The sense node carries the ring node currents weighted by their phase sensitivity,
* in radians a femtocoulomb, so each device's contribution is already its phase noise drive.
@SENSE@
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* control
.control
set num_threads=1
set sqrnoise
set filetype=ascii
@STEPS@
.endc

.end
