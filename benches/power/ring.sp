Power bench, @TITLE@ on the DCO with its bias and converter
@INCLUDES@
.option method=trap klu
.param band_code=@BAND@ fine_code=@FINE@

vvdd vdd 0 {vdd}
xbias nbias vdd 0 bias
cw_nbias nbias 0 15f

@DCO@
@DCO_CALL@
cw_dco_p dco_p 0 2f
cw_dco_n dco_n 0 2f

* converter with the wiring to the buffer and divider
xconv dco_p dco_n clk nbias vdd 0 cml2cmos
cw_clk clk 0 4f

* band and fine lines, through 1 kohm a unit
@CONTROLS@

* drift latches at mid code, and a kick to start the ring
@INITIAL@

@CONTROL@
.end
