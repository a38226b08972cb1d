.control
set num_threads=1

* bisection over band at fine @FINE_START@
* Code up lowers the frequency, so we keep the highest band still above the target.
* Once a band has failed, no later trial is slower, so its period sets the trial length.
let band = 0
let bit = 128
let f_kept = 0
let f_failed = 0
while bit >= 1
  let trial = band + bit
  alterparam band_code = $&trial
  reset
  let trial_stop = @TRIAL_STOP@
  if f_failed > 0
    let trial_stop = @STOP_PERIODS@ / f_failed + @STOP_MARGIN@
  end
  if trial_stop > @TRIAL_STOP@
    let trial_stop = @TRIAL_STOP@
  end
  tran @STEP@ $&trial_stop 0 @STEP@
  meas tran edge_a when v(clk)=@LEVEL@ rise=@FIRST_RISE@
  meas tran edge_b when v(clk)=@LEVEL@ rise=@LAST_RISE@
  let f_trial = 1 / (edge_b - edge_a)
  echo "band trial $&trial at $&f_trial Hz"
  if f_trial > @TARGET@
    let band = trial
    let f_kept = f_trial
  else
    let f_failed = f_trial
  end
  let bit = floor(bit / 2)
end

* band 0 itself is never a trial
if f_kept eq 0
  alterparam band_code = 0
  reset
  tran @STEP@ @TRIAL_STOP@ 0 @STEP@
  meas tran edge_a when v(clk)=@LEVEL@ rise=@FIRST_RISE@
  meas tran edge_b when v(clk)=@LEVEL@ rise=@LAST_RISE@
  let f_kept = 1 / (edge_b - edge_a)
end

* second fine code at the kept band, a few percent slower at most
alterparam band_code = $&band
alterparam fine_code = @FINE_OTHER@
reset
let trial_stop = @STOP_PERIODS@ * @OTHER_SLOWER@ / f_kept + @STOP_MARGIN@
tran @STEP@ $&trial_stop 0 @STEP@
meas tran edge_a when v(clk)=@LEVEL@ rise=@FIRST_RISE@
meas tran edge_b when v(clk)=@LEVEL@ rise=@LAST_RISE@
let result_f_other = 1 / (edge_b - edge_a)
let supply_power = -v(vdd) * i(vvdd)
meas tran ring_power avg supply_power from=edge_a to=edge_b

let result_f_start = f_kept
echo "RESULT band $&band"
print result_f_start
print result_f_other
echo "RESULT ring_power $&ring_power"
rusage
.endc
