Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults they could show. A second review of the plan added cases R2-1 to R2-4. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test is not built yet, the row says so and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A fine unit of the smallest kit varactor switches about 1.25 fF (940 ppm) on a 0.45 pF node, twice the 500 ppm ceiling, and the off-state load of 560 unit equivalents puts 1.1 GHz out of reach.
     - serious
     - Units must meet four requirements (switched capacitance for 290 to 430 ppm, matching within 3%, both states saturated, scalable with band[7:6]). Kit varactors are ruled out and the off-state load is counted in the node budget.
     - Unit bench (``make unit``), see the tuning unit note. Rows range_low, range_high, fine_gain_low and fine_gain_high on the osc bench.
   * - 2
     - The varactor's mismatch (about 55% of 1.25 fF) gives a hand-off residual near 9.6 units at 3 sigma against the row's 1.
     - serious
     - Matching requirement on the unit. The kit models a gate capacitor's mismatch only through Vth, so its simulated matching is optimistic and the datasheet says so.
     - Unit bench with 20 samples (see the tuning unit note). Row handoff_residual on the hand-off bench, 20 samples.
   * - 3
     - A drift cell written as one instance with m=16 takes one mismatch draw for sixteen devices, so its sigma is four times too large, or too small where mult is not passed.
     - serious
     - Sixteen separate instances, or m and mult both 16. The two forms are compared once.
     - The comparison deck in the note on drift cell mismatch (sixteen instances, m=16 with mult=16, and m=16 alone, 20 seeds at tt). The drift cell keeps m and mult together.
   * - 4
     - In tracking gear at -92 dBc/Hz, runs of 48 equal decisions are normal, so a run-length lock test drops lock and can't re-assert.
     - serious
     - Lock asserts in acquisition gear and drops in tracking gear only on the frequency window or a run of 512. Thresholds are registers set from the model's run-length statistics.
     - Not built yet (lock detector, logic bench with a million locked cycles, row drift_hold): pending.
   * - 5
     - After a hand-off with a one-unit residual the proportional path can't cancel it, decisions stay one-sided for about 250 cycles and each hand-off trips loss of lock.
     - serious
     - 64 cycles of acquisition gear after each hand-off with the run test blanked. The model's drift runs apply the hand-off bench's 3 sigma residual in both signs.
     - Not built yet (drift tracker, model drift runs, rows drift_hold and drift_spare): pending.
   * - 6
     - Drift latches power up and survive a reset in any state, so a hand-off into an already set cell steps frequency by 16 units.
     - serious
     - The logic writes all 32 cells after every reset. Co-simulated latches start unknown.
     - Row logic_reset (Icarus reset test), the drift start-up test in tests/test_rtl.py and row drift_write_hold, and the lock bench's settling run, whose transistor drift latches start with no preset.
   * - 7
     - Three unary and four binary band cells make 6 bits, and the top band step (2.2%) exceeds the fine range, leaving gaps.
     - serious
     - 8-bit band array, three geometric unary cells on band[7:6] and six binary cells, so a band step is at most half the fine range.
     - Row band_overlap on the osc bench.
   * - 8
     - With equal MSB cells the band quarters span 1.35 to 1.17 in capacitance and corners add 1.22, so a 300 to 420 ppm window can't hold.
     - minor
     - Geometric MSB cells, unit scaling in steps of about 1.25, and a 290 to 430 ppm budget.
     - Rows fine_gain_low and fine_gain_high on the osc bench.
   * - 9
     - Ki = Kp/64 puts the PI zero too close to crossover, giving 0.86 to 1.2 dB of peaking.
     - serious
     - Ki = Kp/256, Kp times g of 65 ppm, gain calibration at M = 16384. The model sets the final registers.
     - Ki = Kp/256 is the logic's default, covered by the PI filter test. Rows jtf_peaking and jtf_bandwidth_*: model not built yet, pending.
   * - 10
     - The jitter budget assumed 6 ps of PD input jitter, while the self-consistent loop gives 8.5 to 11 ps at -92 dBc/Hz.
     - minor
     - The DCO core is sized for -95 dBc/Hz at 1 MHz and the budget is restated at both noise levels.
     - Rows jitter and jitter_stretch: model not built yet, pending.
   * - 11
     - The whole transistor loop at the 200 steps a cycle that phase needs takes hours a corner to settle.
     - serious
     - The lock bench uses the specification's two-run form at every corner. A whole-transistor settling run at tt is a make target.
     - Rows lock_typical, lock_typical_count, lock_typical_sign and lock_every_corner*. ``make lock-full`` is the whole-transistor settling run (not run yet). The cost is recorded in the note on the transistor run.
   * - 12
     - The loop pulls in only about 60 ppm a cycle, so a preset taken from other benches' fits can leave tens of ps of error.
     - serious
     - The transistor run's preset comes from an open-loop count in the same deck with the same options, and runs start in acquisition gear.
     - Rows lock_typical_sign and lock_every_corner_sign (the preset error is printed by the lock bench). Row model_agreement waits for the model.
   * - R2-1
     - The divided clock is not 50% duty (the last 2/3 cell holds it high for about 8 of 22 cycles), so a loop that closes with 1000 ppm of error at an unlucky phase can slip cycles in acquisition gear and never lock.
     - serious
     - Not fixed yet, because the sequencer is not built. The sequencer must preset I from the two gain-calibration counts and close with Ki = 0 for 8192 cycles before enabling Ki and the lock test, and the model must use the divider's real duty and try every start phase. The div bench now prints the divided clock's duty.
     - div bench figure div_duty_pct (68% high at N = 22 at tt). The settling-run slip recorded in the note on the lock band residual is the same mechanism. Sequencer and model: pending (review-duty-start).
   * - R2-2
     - A ratio written to the register never restarts the search, the band is held, and lock can assert at the old frequency.
     - serious
     - Not fixed yet, because registers, sequencer and lock detector are not built. Any ratio change must open the loop, clear lock and rerun the whole sequence, a register start bit starts it, and lock needs the frequency count inside its window.
     - Pending (review-channel).
   * - R2-3
     - Start-up writes to the drift latches changed row, column or data while the strobe was still high, so the previous cell could take the next cell's data and a later hand-off stepped frequency by 16 units.
     - serious
     - The logic writes one cell every two cycles and keeps the strobe low for at least half a cycle before and after any change of row, column or data. The drift cell's write enable can only rise while the strobe is high.
     - Drift start-up test in tests/test_rtl.py and row drift_write_hold (logic.drift_write_hazards at most 0, Icarus).
   * - R2-4
     - Band search can try the fastest band (1.35 GHz and more at some corners), and if the converter and divider drop edges the count reads low and the search runs away to cal_fail.
     - serious
     - The converter and divider must count right up to the fastest band plus 5% at every corner. The converter's tails were widened when the real bias left it short of current at ss.
     - Row divider_count_fastest_band (div.miscounts_fast at most 0, at 1.55, 1.20 and 2.05 GHz at tt, ss and ff). The crossings are not run yet (pending).

Review of the changes made while building the first loop
--------------------------------------------------------

The first loop changed the plan in six places: the fine unit swaps one of four devices by band[7:6] instead of adding one, the drift cell adds device groups sized to sixteen fine units in capacitance, the band array uses gate capacitors and three equal unary cells, the ring stage runs at 230 ohm and 2.6 mA with a minimum-length pair, and the ten-cycle transistor run uses 50 steps a ring cycle. These went through the same kind of review, by reading and calculation only, with the plan, the specification and the measured figures. Its findings are below. None is fixed yet, and each open one stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With the fine gain measured at 358 ppm a unit below code 24 and 236 above (band 82, tt, earlier ring), one drift cell (15.06 mean units) against the units that an up hand-off trades (20 to 35) leaves +0.9 local units, and against those of a down hand-off (12 to 27) about -2.1 units. A capacitance bench can't see this.
     - serious
     - Build the frequency form of the hand-off bench on the dco, both directions, at the end of each quarter and at every corner. If the step at code 24 comes from the preset-dependent hold of the disengaged devices, hold them all off.
     - Not built yet. Row handoff_residual pending, note on the drift cell against sixteen fine units in frequency.
   * - C2
     - The osc bench takes the fine gain as the mean over 48 units. With the same split, band 191 (254 ppm mean at tt) would give about 202 ppm a unit over codes 24 to 47, below the 250 ppm row, while the bench reports a pass.
     - serious
     - Also measure fine 24 and report the gain of each half of the array at every quarter end.
     - Not built yet (pending review-fine-gain-halves).
   * - C3
     - At 50 steps a cycle the correction over four cycles was 41 ps against 28 ps at 200 steps, 46% apart, so a model comparison at 50 steps would compare the model with an integration error. The count and the sign are unaffected, because the preset comes from the same deck.
     - serious
     - model_agreement must come from a 200-step run (five cycles took 42 minutes at tt), or stay pending.
     - Row model_agreement pending. Count and sign rows on the 50-step run.
   * - C4
     - The kit's nfet cards have trnqsmod = 0, so the channel resistance of the 3.8 um long band devices is not simulated. A hand estimate at ss and 125 C gives about 1.07 kohm in parallel with each 230 ohm load at 0.8 GHz, which would cut stage gain by about 19% where start-up margin was already small.
     - serious until checked
     - One check at ss (band 80) and ff (band 255) with the devices split into short segments, or a cap on their length near 1.9 um.
     - Not run yet (pending review-band-channel).
   * - C5
     - The ss fine gain minimum of 251.7 ppm holds at drift mid. Cooling by 100 K adds about 8.7 drift cells and lowers it to about 243 ppm.
     - minor
     - Regroup the drift devices toward the ends of quarters 1 and 2, and report the gain with the drift array at 16 plus and minus 9 cells.
     - Not run yet (pending review-fine-gain-drift).
   * - C6
     - The divided clock is high for 68% of its period at N = 22, so the late window is 6.4 ns, not 10 ns. A settling run that starts from fine 24 with half a band step of error (6.6 units at ss) can swing past it and slip.
     - minor
     - The sequencer's fine search brings the start within 3 units. Limit the divider's duty, or model it in the pull-in.
     - Lock bench settling run at every corner (rows lock_every_corner). Pending review-duty-start.
   * - C7
     - The lock bench took 58 minutes at tt against the plan's 20, because the whole loop is about 3685 transistor instances against about 2000, 85% of them in the fine and drift arrays.
     - minor
     - Share the band[7:6] selection among the units of a stage to cut the array's device count.
     - Recorded in the note on the cost of the whole transistor run.

One point of that review was checked and found wrong: it held that the kit models the gate oxide's mismatch as well as Vth. In the kit's nfet_01v8 subcircuit the oxide term is commented out, so only Vth mismatch is drawn, as the tuning unit note says.
