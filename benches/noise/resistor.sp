* dco noise bench, thermal noise that ngspice leaves out of behavioural resistor bodies

* include
@INCLUDES@

* devices held at a small bias
@DEVICES@

* control
.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
@MEASURES@
.endc

.end
