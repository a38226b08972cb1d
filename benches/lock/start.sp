Lock bench, start-up writes into the transistor drift array
@includes@
.options klu

* supplies
vvdd vdd 0 {vdd}

* reference through the pad driver's 50 ohm
vref ref_pin 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_pin ref 50
xref ref ref_clk vdd 0 ref_buf
* clock root to the detector and the logic, about 100 um
cw_ref_clk ref_clk 0 10f

* reset, released after a reference cycle
vrst rst_n 0 pwl(0 0 30n 0 30.1n {vdd})

* The loop stays open, so the detector's decision is held late.
vpd pd_early 0 0
* No divider runs, so the frequency counter stays at zero.
vdiv div_clk 0 0

* logic
@logic@

* drift array
* No ring runs here, so the cells see its common mode through the load resistance of a stage.
vcm ring_cm 0 {vdd-0.25}
rcm_p ring_cm ring_p 1k
rcm_n ring_cm ring_n 1k
xdecode band_7 band_6 sel_3 sel_2 sel_1 sel_0 sel_3_b sel_2_b sel_1_b sel_0_b
+ therm_3 therm_2 therm_1 therm_3_b therm_2_b therm_1_b vdd 0 unit_decode
@drift_cells@

.control
set num_threads=1
save v(ref_clk) v(loop_closed) v(drift_strobe) @states@
tran 100p @stop@ 0 2n
@checks@
let points = length(time)
echo "RESULT points $&points"
wrdata @wave@ v(ref_clk) v(loop_closed) v(drift_strobe)
.endc
.end
