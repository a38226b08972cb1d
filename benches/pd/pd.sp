* pd bench: bang-bang detector behind the reference buffer
@INCLUDES@
.include "@LOGIC_CELLS@"
.param skew=0 shift1=0 width1=4n
.param t1=@T1@ t2=@T2@ ramp=0.5n

* supplies
vdd_main vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vss vss 0 0

* reference pin
* 50 ohm source and 1 pF of pad and ESD, edges of 0.4 ns (10 to 90%)
vref ref_src 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t1+10n} {vdd} {t1+10n+ramp} 0
+ {t2} 0 {t2+ramp} {vdd} {t2+10n} {vdd} {t2+10n+ramp} 0)
rref ref_src ref_pin 50
cpad ref_pin 0 1p
xref ref_pin clk vdd vss ref_buf

* clock root, loaded as in txpll_analog
* The logic's inputs are the kit's standard cells that the flow puts there: the root buffer of
* the ref_clk tree, the buffer of the div_clk tree and the input buffer of pd_early.
cw_ref_clk clk vss 10f
xroot clk vss vss vdd vdd root sky130_fd_sc_hd__clkbuf_4
cw_root root vss 20f

* divided clock
* The divider output is retimed on a 1 GHz DCO clock as in the loop. With kill tied to set, div
* rises on the first clock edge that sees set high. Its pulses sit near the reference edges at t1
* and t2, all shifted by skew and the first also by shift1. lead roughly cancels the reference buffer.
.param lead=0.25n period=1n
vdco dco_src 0 pulse({vdd} 0 {lead+skew} 50p 50p {period/2-50p} {period})
xmdco_n dco dco_src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
xmdco_p dco dco_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
vset set 0 pwl(0 0
+ {t1+lead+skew+shift1-period/2} 0 {t1+lead+skew+shift1-period/2+50p} {vdd}
+ {t1+lead+skew+shift1+width1-period/2} {vdd} {t1+lead+skew+shift1+width1-period/2+50p} 0
+ {t2+lead+skew-period/2} 0 {t2+lead+skew-period/2+50p} {vdd}
+ {t2+lead+skew+4n-period/2} {vdd} {t2+lead+skew+4n-period/2+50p} 0)
xretime dco set set div_drv vdd vss mmd_retime

* divided clock to the detector and the logic, as in txpll_analog
cw_div_clk div_drv vss 8f
xgray div_drv vss vss vdd vdd gray_clk sky130_fd_sc_hd__clkbuf_1
cw_gray gray_clk vss 5f

* current probe for kickback
vkick div_drv div 0

* detector
xdut clk div early vdd_pd vss bbpd

* decision to the logic, as in txpll_analog
cw_pd_early early vss 2f
xdecision early vss vss vdd vdd decision sky130_fd_sc_hd__buf_1
cw_decision decision vss 2f

.control
set num_threads=1
let vh = @VDD@ / 2

* loop state lives in the const plot, because every tran opens a new plot
let lo = @SKEW_LO@
let hi = @SKEW_HI@
let step = 0
let trial = 0
let offset = 0
let zero_skew = 0
let pass = 0

* bisection on the skew at the first edge
alterparam width1 = 4n
alterparam shift1 = 0
while step < @STEPS@
  if step = 0
    let trial = lo
  else
    if step = 1
      let trial = hi
    else
      let trial = (lo + hi) / 2
    end
  end
  alterparam skew = $&trial
  reset
  tran @STEP@ @T_TRIAL@
  meas tran clk1 when v(clk)=vh rise=1
  meas tran div1 when v(div)=vh rise=1
  meas tran outa find v(xdut.outa) at=@T_READ@
  meas tran outb find v(xdut.outb) at=@T_READ@
  meas tran early1 find v(early) at=@T_READ@
  let pin = div1 - clk1
  echo "RESULT step{$&step}_skew $&trial"
  echo "RESULT step{$&step}_pin $&pin"
  echo "RESULT step{$&step}_outa $&outa"
  echo "RESULT step{$&step}_outb $&outb"
  echo "RESULT step{$&step}_early $&early1"
  if step > 1
    if outa < outb
      let lo = trial
    else
      let hi = trial
    end
  end
  let step = step + 1
end

* zero skew at the pins, detector preset late and then early
let offset = pin - trial
let zero_skew = -offset
while pass < @ZERO_RUNS@
  if pass = 0
    alterparam shift1 = 5n
  else
    alterparam shift1 = -1n
  end
  alterparam width1 = 3n
  alterparam skew = $&zero_skew
  reset
  tran @STEP@ @T_FULL@
  let idd = -i(vdd_pd)
  let qdiv = integ(i(vkick))
  meas tran clk1 when v(clk)=vh rise=1
  meas tran clk2 when v(clk)=vh rise=2
  meas tran div2 when v(div)=vh rise=1 from=@T_MID@
  meas tran early1 find v(early) at=@T_HOLD1@
  meas tran early2 find v(early) at=@T_HOLD2@
  meas tran early_fast find v(early) at=@T_FAST2@
  meas tran kick_start find qdiv at=@T_KICK0@
  meas tran kick_max max qdiv from=@T_KICK0@ to=@T_KICK1@
  meas tran kick_min min qdiv from=@T_KICK0@ to=@T_KICK1@
  meas tran idd_peak max idd from=@T_MID@ to=@T_FULL@
  meas tran idd_charge integ idd from=@T_MID@ to=@T_FULL@
  echo "RESULT zero{$&pass}_clk1 $&clk1"
  echo "RESULT zero{$&pass}_clk2 $&clk2"
  echo "RESULT zero{$&pass}_div2 $&div2"
  echo "RESULT zero{$&pass}_early1 $&early1"
  echo "RESULT zero{$&pass}_early2 $&early2"
  echo "RESULT zero{$&pass}_early_fast $&early_fast"
  echo "RESULT zero{$&pass}_kick_start $&kick_start"
  echo "RESULT zero{$&pass}_kick_max $&kick_max"
  echo "RESULT zero{$&pass}_kick_min $&kick_min"
  echo "RESULT zero{$&pass}_idd_peak $&idd_peak"
  echo "RESULT zero{$&pass}_idd_charge $&idd_charge"

  * a decision that moved early is timed here, the other one in the second pass
  if early2 > vh
    if early1 < vh
      meas tran decided when v(early)=vh rise=1 from=@T_MID@
      echo "RESULT zero{$&pass}_decided $&decided"
    end
  else
    if early1 > vh
      meas tran decided when v(early)=vh fall=1 from=@T_MID@
      echo "RESULT zero{$&pass}_decided $&decided"
    end
  end
  let pass = pass + 1
end

.endc
.end
