Lock bench, settling run with behavioural oscillator and divider
@includes@
.options klu

* supplies
vvdd vdd 0 {vdd}

* reference through the pad driver's 50 ohm
vref ref_pin 0 pulse(0 {vdd} @ref_delay@ 100p 100p 9.9n 20n)
rref ref_pin ref 50
xref ref ref_clk vdd 0 ref_buf
* clock root to the detector and the logic, about 100 um
cw_ref_clk ref_clk 0 10f

* reset, released before the register writes
vrst rst_n 0 pwl(0 0 30n 0 30.1n {vdd})

* logic
@logic@

* behavioural oscillator, fitted to this run's transistor ring
* Its control is the fine code plus the drift latches' states left by the start-up
* writes, weighted by the measured drift step, both in fine units.
bcontrol control 0 v=@control@
aosc %v(control) dco_clk ring_model
.model ring_model d_osc cntl_array=[@control_points@] freq_array=[@frequencies@]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
* The divided clock is high for as many cycles as the transistor divider's measured duty.
adiv dco_clk div_count divider_model
.model divider_model d_fdiv div_factor=@ratio@ high_cycles=@high_cycles@ i_count=@start_count@
+ rise_delay=1p fall_delay=1p
* Sets the start phase of the divided clock to a fraction of an oscillator cycle.
ashift div_count div_shifted shift_model
.model shift_model d_buffer rise_delay=@shift@ fall_delay=@shift@
adivout [div_shifted] [div] logic_out
* divider to detector, about 50 um
cw_div div 0 5f

* detector
xpd ref_clk div pd_early vdd 0 bbpd
cw_pd_early pd_early 0 2f

.control
set num_threads=1
save v(ref_clk) v(div) v(control) v(loop_closed) v(decision)
tran 100p @stop@ 0 @max_step@
@checks@
let points = length(time)
echo "RESULT points $&points"
wrdata @wave@ v(ref_clk) v(div) v(control) v(loop_closed) v(decision)
.endc
.end
