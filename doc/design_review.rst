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
     - The comparison deck in the note on drift cell mismatch (sixteen instances, m=16 with mult=16, and m=16 alone, 20 seeds at tt). The drift cell keeps m and mult together. The hand-off bench draws mismatch only in its capacitance form, where units 20 to 35 and cell 16 are their own instances, and its merged frequency decks run with the kit's mismatch switched off.
   * - 4
     - In tracking gear at -92 dBc/Hz, runs of 48 equal decisions are normal, so a run-length lock test drops lock and can't re-assert.
     - serious
     - Lock asserts in acquisition gear and drops in tracking gear only on the frequency window or a run of 512. Thresholds are registers set from the model's run-length statistics.
     - Lock detector built with register thresholds. The cocotb logic bench's case locked_million_ss (a million locked cycles with model noise at -92 dBc/Hz) saw no loss of lock and a longest run of 249. Row drift_hold on the loop bench: no loss of lock at tt, ss and ff with Kp adapted and Ki = Kp/64 (longest runs 327, 132 and 282 against 512, model, fresh-clone CI run of c8743c8), notes on the integral gain and the Kp adaptation.
   * - 5
     - After a hand-off with a one-unit residual the proportional path can't cancel it, decisions stay one-sided for about 250 cycles and each hand-off trips loss of lock.
     - serious
     - 64 cycles of acquisition gear after each hand-off with the run test blanked. The model's drift runs apply the hand-off bench's 3 sigma residual in both signs.
     - Drift tracker built. The cocotb bench's temperature_ramp_tt case holds lock through hand-offs both ways, each exactly 16 units. The model's drift runs apply a one-unit residual in both signs and show that 64 cycles of acquisition gear are too short for it at Ki = Kp/256 (note on the hand-off boost). With Kp adapted and Ki = Kp/64, rows drift_hold and drift_spare are met on the loop bench (0 losses, and 18.75, 12.5 and 25% spare at tt, ss and ff, model, fresh-clone CI run of c8743c8).
   * - 6
     - Drift latches power up and survive a reset in any state, so a hand-off into an already set cell steps frequency by 16 units.
     - serious
     - The logic writes all 32 cells after every reset. Co-simulated latches start unknown.
     - Row logic_reset (Icarus reset test, now covering txpll_logic and every new module), the drift start-up test in tests/test_rtl.py and row drift_write_hold, the lock bench's settling run, whose transistor drift latches start with no preset, and the cocotb case reset_while_tracking_ff.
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
     - Ki = Kp >> ki_shift (reset 6, so Kp/64), gain calibration at M = 16384 for Kp times g of 44 ppm, and since R3-6 Kp adapted to the loop's own jitter. The model set the final registers: at Kp/256 and Kp/128 the loop could not hold lock through the temperature ramp inside the bandwidth row (note on the integral gain).
     - Icarus PI filter and register tests and the cocotb logic bench. Loop bench rows jtf_peaking (0.79, 0.68 and 0.70 dB at tt, ss and ff), jtf_bandwidth_low and jtf_bandwidth_high (1.45 to 2.04, 1.86 to 2.26 and 1.78 to 2.18 MHz) and drift_hold (0 at every corner), model, fresh-clone CI run of c8743c8.
   * - 10
     - The jitter budget assumed 6 ps of PD input jitter, while the self-consistent loop gives 8.5 to 11 ps at -92 dBc/Hz.
     - minor
     - The DCO core is sized for -95 dBc/Hz at 1 MHz and the budget is restated at both noise levels.
     - Rows jitter and jitter_stretch on the loop bench: 5.13 (tt), 5.64 (ss) and 3.70 ps (ff) with Kp adapted, model estimate on schematic blocks with the filtered bias (DCO -97.6, -95.1 and -100.4 dBc/Hz at 1 MHz), fresh-clone CI run of c8743c8.
   * - 11
     - The whole transistor loop at the 200 steps a cycle that phase needs takes hours a corner to settle.
     - serious
     - The lock bench uses the specification's two-run form at every corner. The whole-transistor settling target, which co-simulated the first loop's core, went with that core (R3-3) and was never run.
     - Rows lock_typical, lock_typical_count, lock_typical_sign and lock_every_corner*, met at tt, ss and ff. The cost is recorded in the note on the transistor run.
   * - 12
     - The loop pulls in only about 60 ppm a cycle, so a preset taken from other benches' fits can leave tens of ps of error.
     - serious
     - The transistor run's preset comes from an open-loop count in the same deck with the same options, and runs start in acquisition gear.
     - Rows lock_typical_sign and lock_every_corner_sign (the preset error is printed by the lock bench), and row model_agreement, whose replay takes the preset's offset from the same deck (P5).
   * - R2-1
     - The divided clock is not 50% duty (the last 2/3 cell holds it high for about 8 of 22 cycles), so a loop that closes with 1000 ppm of error at an unlucky phase can slip cycles in acquisition gear and never lock.
     - serious
     - The sequencer presets I from the two gain-calibration counts and closes with Ki = 0 for 8192 cycles, during which acquisition gear runs Kp x 16 (704 ppm a decision at the 44 ppm target), then Kp returns to x 4 and Ki starts. The divider's release is now four input cycles long, so the divided clock is high for about N - 9 cycles (54.6 to 59.1% at N = 22). The model runs the closing from every start phase at the divider's duty (txpll.model.pullin).
     - test_sequence_from_reset_to_lock in tests/test_rtl.py (Icarus, with 68% duty at N = 22, the filter matching the model bit for bit from the closing to 512 cycles after Ki starts), the cocotb case reset_lock_ss_n22, div bench figure div_duty_pct, tests/test_model_pullin.py and the note on the model's pull-in: at the lock bench's last tt, ss and ff figures no start slips and every start locks within 9472 cycles, and every start is clean up to 600 ppm of preset error either way at duty 0.3 to 0.7 (model). The lock bench prints pullin_failures for its own row pull_in_every_phase at every corner.
   * - R2-2
     - A ratio written to the register never restarts the search, the band is held, and lock can assert at the old frequency.
     - serious
     - A write of the ratio register or the start bit opens the loop, clears lock and reruns the whole sequence, and in tracking gear lock drops when the frequency count leaves its window.
     - test_ratio_write_reruns_the_sequence and test_start_bit_reruns_and_manual_mode_closes_at_once (Icarus), and the cocotb case ratio_change_tt_n20_n21 (row logic_bench). That case first showed the band search ending one band slow, which the final step's comparison of both neighbours mended (note on the band search neighbour).
   * - R2-3
     - Start-up writes to the drift latches changed row, column or data while the strobe was still high, so the previous cell could take the next cell's data and a later hand-off stepped frequency by 16 units.
     - serious
     - The logic writes one cell every two cycles and keeps the strobe low for at least half a cycle before and after any change of row, column or data. The drift cell's write enable can only rise while the strobe is high.
     - Drift start-up test in tests/test_rtl.py and row drift_write_hold (logic.drift_write_hazards at most 0, Icarus).
   * - R2-4
     - Band search can try the fastest band (1.35 GHz and more at some corners), and if the converter and divider drop edges the count reads low and the search runs away to cal_fail.
     - serious
     - The converter and divider must count right up to the fastest band plus 5% at every corner. The converter's tails were widened when the real bias left it short of current at ss.
     - Row divider_count_fastest_band (div.miscounts_fast at most 0, now at 1.68, 1.37 and 2.21 GHz at tt, ss and ff, from the operating point), and the div bench at ss and -40 C (note on the crossings).

Review of the changes made while building the first loop
--------------------------------------------------------

The first loop changed the plan in six places: the fine unit swaps one of four devices by band[7:6] instead of adding one, the drift cell adds device groups sized to sixteen fine units in capacitance, the band array uses gate capacitors and three equal unary cells, the ring stage runs at 230 ohm and 2.6 mA with a minimum-length pair, and the ten-cycle transistor run uses 50 steps a ring cycle. These went through the same kind of review, by reading and calculation only, with the plan, the specification and the measured figures. Its findings are below, with what has been built for each since. Each open one stands in signoff/pending.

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
     - Bench handoff in CI (note on the hand-off in frequency): worst trade +0.102, +0.092 and +0.096 units at tt, ss and ff without mismatch, the merged dco checked node by node against the whole dco, and the random part -0.0082 to +0.0087 units at 3 sigma over 20 samples at tt. Rows handoff_frequency, handoff_random and handoff_residual, met in the fresh-clone CI run of c8743c8.
   * - C2
     - The osc bench takes the fine gain as the mean over 48 units. With the same split, band 191 (254 ppm mean at tt) would give about 202 ppm a unit over codes 24 to 47, below the 250 ppm row, while the bench reports a pass.
     - serious
     - Also measure fine 24 and report the gain of each half of the array at every quarter end.
     - The osc bench now takes the local gain at fine 0, 12, 24, 36 and 48 (note on the local fine gain), rows fine_gain_low and fine_gain_high.
   * - C3
     - At 50 steps a cycle the correction over four cycles was 41 ps against 28 ps at 200 steps, 46% apart, so a model comparison at 50 steps would compare the model with an integration error. The count and the sign are unaffected, because the preset comes from the same deck.
     - serious
     - model_agreement must come from a 200-step run (five cycles took 42 minutes at tt), or stay pending.
     - The model's block run counts the dco at the ten cycles' own 50 steps a cycle, and the model takes only the start and the preset's offset from the transistor deck (P5, note on the model replay). Row model_agreement met: 2.71, 0.46 and 0.23% at tt, ss and ff (fresh-clone CI run of c8743c8). Count and sign rows on the same 50-step run.
   * - C4
     - The kit's nfet cards have trnqsmod = 0, so the channel resistance of the 3.8 um long band devices is not simulated. A hand estimate at ss and 125 C gives about 1.07 kohm in parallel with each 230 ohm load at 0.8 GHz, which would cut stage gain by about 19% where start-up margin was already small.
     - serious (confirmed)
     - One check at ss (band 80) and ff (band 255) with the devices split into short segments. It showed far more than the estimate, so the band array needs shorter devices and the ring more speed. A redesign with 0.8 um lvt band devices, a 16 mW ring and longer unit devices meets 1.278 GHz at ss and 0.751 GHz at ff with the channel simulated, but its fine gain window and drift match are still open and it is not installed.
     - ``make band-channel`` (note on the band devices' channel resistance): ss band 80 runs 33.5% faster with 235 mV of swing against 489, the ring stops at ss band 255, and ff band 255, fine 48 rises from 0.777 to 0.963 GHz. The arrays rebuilt for the channel (0.8 um lvt band devices) are installed, and the osc bench simulates the channel of the on band devices in every deck (R3-1).
   * - C5
     - The ss fine gain minimum of 251.7 ppm holds at drift mid. Cooling by 100 K adds about 8.7 drift cells and lowers it to about 243 ppm.
     - minor
     - Regroup the drift devices toward the ends of quarters 1 and 2, and report the gain with the drift array at 16 plus and minus 9 cells.
     - The osc bench counts the local gains at drift mid and at 13 cells off mid (the furthest state that the model's drift runs reach, Q2) on the side that moves each extreme outward, both in one deck that writes the drift array between them, and ``make osc-full`` counts every quarter end in all three states (note on the arrays rebuilt for the channel).
   * - C6
     - The divided clock is high for 68% of its period at N = 22, so the late window is 6.4 ns, not 10 ns. A settling run that starts from fine 24 with half a band step of error (6.6 units at ss) can swing past it and slip.
     - minor
     - The sequencer's fine search brings the start within 3 units. Limit the divider's duty, or model it in the pull-in.
     - Lock bench settling run at every corner (rows lock_every_corner): settled at tt after 524 cycles, ss after 113 and ff after 109 (fresh-clone CI run of c8743c8). The model's pull-in from every start phase at the divider's duty is row pull_in_every_phase: 0 failures of 320 starts at every corner (R2-1).
   * - C7
     - The lock bench took 58 minutes at tt against the plan's 20, because the whole loop is about 3685 transistor instances against about 2000, 85% of them in the fine and drift arrays.
     - minor
     - Share the band[7:6] selection among the units of a stage to cut the array's device count.
     - Recorded in the note on the cost of the whole transistor run.

One point of that review was checked and found wrong: it held that the kit models the gate oxide's mismatch as well as Vth. In the kit's nfet_01v8 subcircuit the oxide term is commented out, so only Vth mismatch is drawn, as the tuning unit note says.

Review of the first loop and of the revised plan
------------------------------------------------

The first loop was reviewed from its netlists, benches, notes and a whole sign-off run (L1 to L9), and the revised plan by reading and calculation (P1 to P5). The rows give what was built for each and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The drift cell was sixteen fine units of the same device only in quarter 1.
     - serious
     - Fine unit and drift cell of one 0.42 by 0.235 um nfet_01v8_lvt device in cumulative groups of 3, 1, 1, 1 and exactly sixteen times that, each group gated by a NAND or a NOR by the unit's preset state (R3-2).
     - Unit bench, outside CI (``make unit``, ``signoff sim``): drift_units 15.999 at tt and ff in every quarter and 15.995 to 15.999 at ss on the installed cells (note on the arrays rebuilt for the channel). Rows handoff_residual, handoff_random and handoff_frequency on the hand-off bench in CI.
   * - L2
     - The fine gain rows were judged on the mean over 48 units.
     - serious
     - The osc bench takes the local gain of one unit step at fine 0, 12, 24, 36 and 48, with the drift array at mid and 13 cells off mid (Q2).
     - Rows fine_gain_low and fine_gain_high on the osc bench, and ``make osc-full`` for every quarter end and drift state.
   * - L3
     - The divider stuck after one edge at ss.
     - serious
     - A timing hazard of the retiming flop's one-edge release, not a power-up state. The release is now a level four input cycles long.
     - Rows divider_count and divider_start (nine seeded power-up states and the operating point, every corner), note on the divider stuck at ss.
   * - L4
     - The ten transistor cycles passed the sign row while the phase grew, because the preset was 300 ppm off.
     - serious
     - The preset comes from two 20-cycle counts in the same deck that bracket the target, the divided edge is the open count's first edge at code 24 (within 0.31 ps of the former probe pass at every corner), the preset offset comes from the divided periods' lengths on periods that follow no code change, and the bench fails unless the run starts within 30 ps of its aim and the phase falls.
     - Rows lock_typical_sign and lock_every_corner_sign (fresh-clone CI run of c8743c8, on txpll_logic: tt +61.0 to +19.3 ps, preset -5.6 ppm; ss +60.6 to +18.2 ps, +0.5 ppm; ff +60.2 to +19.4 ps, +0.9 ppm). The bench prints preset_error_ppm and the phase of every cycle, and tests/test_lock.py holds a ring with alternating periods that the former averaging read 55 ppm off. Where the ten cycles apply one code, the sign is judged on the slope of the two bracketing open counts (note on one applied code).
   * - L5
     - CI took about 90 minutes on 8 cores with 16 GB of swap.
     - serious
     - Merged decks checked against the whole deck in the same run, at most three whole-dco decks at once, no swap. Since then one whole-dco check a corner (the osc bench's) and structural checks of every other merged deck (R3-5), with the loop and hand-off benches in CI.
     - Note on simulation cost, and the CI log: 34.7 minutes and 238.3 CPU-minutes in the fresh-clone CI run of c8743c8, the lock bench at 21, 18 and 23 minutes a corner with its model block run inside, against 85.3 minutes and 577 CPU-minutes for the same commit on a slower machine. Still open (pending ci-time).
   * - L6
     - At ff every band-search trial needed minutes of gmin stepping.
     - serious
     - The band lines are stepped between trials inside one transient, each trial ends on a count of ring edges, and the fine handover to the logic is made on the digital side, whose B sources had stopped the closed deck's operating point at ff.
     - Rows lock_every_corner at ss and ff (notes on the band search pauses and on the closed deck's operating point at ff).
   * - L7
     - The schematic reach at ss was 3.5% over the row.
     - serious
     - Four attempts at 1.2 GHz at ss and 0.76 GHz at ff together, none met both within the 16 mW core (note on the grouped tuning units). The arrays rebuilt for the channel are installed (R3-1, Q1), with the plan's later budgets of 1.2 GHz at ss band 0 and 0.79 GHz at ff band 255, fine 48, and a pair widened first to 80 um (note on the ring stopped at ff, 1.71 V, 125 C) and then to 96 um with the resistor mix chosen again on the kit's own resistor TC (R4-2).
     - Rows range_high and range_low on the osc bench in CI, with the channel simulated; the osc part of ``make crossings`` (note on the crossings).
   * - L8
     - The bias mirror's noise reaches all three tails at once.
     - minor
     - The noise analysis reports the bias mirror as its own source. It dominated (-92.8 of -91.6 dBc/Hz at tt), so nbias is now filtered at about 28 kHz (189 kohm of xhigh_po into 30 pF of gate), which leaves the DC bias unchanged, and the diode is three units at 300 uA, which takes 4.8 dB off its flicker below the filter's pole, where the loop's integral must follow it (R3-6).
     - Loop bench rows jitter, jitter_stretch and drift_hold in CI, the plot of phase noise by source, and the notes on the bias flicker, the bias filter's settling and the Kp adaptation.
   * - L9
     - The settling run's behavioural divider had 50% duty.
     - minor
     - The behavioural divider takes the transistor divider's duty measured in the same run.
     - Rows lock_every_corner at tt, ss and ff (figure settle_high_cycles).
   * - P1
     - With n = (3, 1, 1, 1) the lowest gain fell to about 272 ppm at the end of quarter 0.
     - serious
     - The first form took n = (4, 1, 1, 1) on a 0.42 by 0.15 um device. The arrays rebuilt for the channel use n = (3, 1, 1, 1) on the 0.42 by 0.235 um lvt device (R3-2, Q1), and the plan's gain window became the row's 250 to 500 ppm with 263 to 475 ppm as its margin (Q2). The lowest local gain stays at the end of quarter 0 with the drift array 13 cells above mid.
     - Row fine_gain_low on the osc bench.
   * - P2
     - ngspice applies no TC to the xhigh_po body.
     - serious
     - The loop bench measures the frequency at -40 and 125 C and the model's drift runs use it, with the kit-coefficient estimate beside it (-625 against -64 ppm/K at tt, fresh-clone CI run of c8743c8).
     - Rows drift_hold and drift_spare on the loop bench, met at tt, ss and ff (0 losses, 18.75, 12.5 and 25% spare, model, fresh-clone CI run of c8743c8).
   * - P3
     - Gating alone cut the arrays by a tenth.
     - serious
     - Merged decks in the osc, power, lock and loop benches.
     - Note on merged decks (the merged dco within 1 ppm of the whole one in a quarter of the time) and note on simulation cost.
   * - P4
     - The new osc and hand-off contents come to about 1100 core-minutes.
     - serious
     - The osc bench screens the quarter ends by mean gain (0.5% tie) and counts both drift states of each extreme in one deck, on merged decks whose held drift groups keep only drivers and gate capacitors. The hand-off in frequency runs in the corner runs of the hand-off bench and its samples run the capacitance form alone (R3-4).
     - Note on simulation cost (osc 18.9, 17.8 and 20.1 CPU-minutes at tt, ss and ff, hand-off 6.5, 6.1 and 7.1 and 8.3 for the samples, fresh-clone CI run of c8743c8). Pending ci-time.
   * - P5
     - A replay with the ring gain measured in the same deck agrees by construction.
     - serious
     - txpll.model.replay uses the model's own parameters and its own gain calibration, and takes only the start phase and the preset's offset from the transistor deck.
     - The lock bench runs txpll.lock_model's block run at every corner beside the ten cycles (merged, checked against the whole dco: +0.002, -0.004 and -0.23 ppm at tt, ss and ff, fresh-clone CI run of c8743c8) and prints model_error_pct with the model's local and calibrated gains, with tests/test_model_replay.py. The replay takes from the transistor deck only the start phase, the decision held at the start and the preset offset, which the bench fits against each divided period's time-weighted code (tests/test_lock.py). Row model_agreement, met on txpll_logic: 2.71% at tt, 0.46% at ss and 0.23% at ff (fresh-clone CI run of c8743c8, note on the model replay).

Review of the product loop and of the third plan
------------------------------------------------

The product loop was reviewed from its netlists, notes and a whole sign-off run (R3-1 to R3-8), and the plan revised for those findings by reading and calculation (Q1 to Q5). Figures are schematic unless they say model, and name their run. The rebuilt arrays, the osc bench's channel form and the Kp adaptation are installed together with a three-unit bias cell, and the ring's pair was widened to 80 um for the crossing of ff devices, 1.71 V and 125 C with the low resistors (96 um since R4-2). Where a row names the CI run, its figures are in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The band array's 3.8 um gate capacitors lose their reach once their channel is simulated, so range_low and range_high hold only on the kit's quasi-static cards.
     - serious
     - Installed: 0.8 um nfet_01v8_lvt band devices and a 3.2 mA ring into 174 ohm. The osc bench runs every deck at one band, with the band gate capacitors that are on calling a run-time copy of their kit card with trnqsmod=1 (the off ones keep the kit's card, whose charge-deficit form drops their capacitance).
     - Rows range_low, range_high and band_overlap judged in CI on the osc bench's decks with the channel simulated, at tt, ss and ff; tests/test_channel.py (only the on devices get the copy, the copy against the kit's card on a known answer, garbled inputs fail). Note on the band channel in the oscillator bench.
   * - R3-2
     - The candidate that met both reach budgets built the drift cell of a longer device standing for two fine devices.
     - serious (specification)
     - Installed: one nfet_01v8_lvt device of 0.42 by 0.235 um in both arrays, groups of 3, 1, 1 and 1 in the fine unit and exactly sixteen times each in the drift cell.
     - Unit bench, drift_units in every quarter at tt, ss and ff (``signoff sim``, outside CI, because no row of the sign-off reads it: 15.995 to 15.999). Rows handoff_frequency and handoff_random in CI.
   * - R3-3
     - The lock bench co-simulated the first loop's core, not the logic that ships.
     - serious
     - Every lock deck co-simulates txpll_logic through its register port, and txpll_core and its wrapper are gone.
     - Rows lock_typical, lock_every_corner, lock_every_corner_count, lock_every_corner_sign and model_agreement on txpll_logic, met at tt, ss and ff (``signoff sim``, note on the lock bench on the register-driven logic), and the Icarus testbenches tb_loop, tb_drift and tb_reset on txpll_logic.
   * - R3-4
     - Each hand-off sample repeated the four nominal frequency decks, so the row's 20 samples did not fit CI.
     - serious
     - A seeded run runs the capacitance form alone, a corner run the frequency form alone. Own rows handoff_random (random part, 0.5 unit at 3 sigma) and handoff_frequency (systematic worst trade, 0.5 unit at every corner).
     - Rows handoff_residual, handoff_random and handoff_frequency in CI (fresh-clone run of ccf5f96: random part -0.0082 to +0.0087 units at 3 sigma over 20 samples at tt, worst trade +0.102, +0.092 and +0.096 units at tt, ss and ff), tests/test_handoff_bench.py.
   * - R3-5
     - A whole CI run took 81.5 minutes and 496 CPU-minutes before the hand-off rows.
     - serious
     - One whole-dco merge check a corner (the osc bench's), every other merged deck checked structurally by txpll.structure in a test, the lock bench's whole-top count and the power bench's whole-dco counts removed, the hand-off capacitance deck at a looser tolerance checked against the tight one.
     - tests/test_structure.py and tests/test_lock_merge.py (planted bad merges must fail), the note on simulation cost and the CI log: 74.0 minutes and 480.8 CPU-minutes on a fresh clone of ccf5f96, and 34.7 minutes and 238.3 CPU-minutes in the fresh-clone CI run of c8743c8 on a machine about twice as fast, every simulating bench printing its CPU-minutes. Pending ci-time until the slower machine meets the aim too.
   * - R3-6
     - No single Kp times g holds the bandwidth and peaking rows with margin at every corner.
     - serious
     - Installed: kp_adapt, a sign-sign update of Kp on the lag-1 correlation of the decisions over 4096 pairs in tracking gear (register 0x0D), frozen outside tracking gear and in leaning windows, with Ki following Kp. Its first form lost lock in the model's drift runs at ff. Three attempts are recorded; the one kept cuts the bias diode's flicker with more diode units (6 dB with four in the loop bench's runs, 4.8 dB with the three installed for the 17 mW budget), and every loop row then held at every corner.
     - Rows jtf_bandwidth_low, jtf_bandwidth_high, jtf_peaking, jitter, drift_hold and drift_spare on the loop bench in CI, with the plan's margins; tests/test_model_adapt.py and the Icarus test of kp_adapt bit for bit against the model (tests/test_rtl.py); logic bench cases converging from far low and far high Kp at each corner's noise, frozen through hand-offs, and off. Note on the Kp adaptation.
   * - R3-7
     - The describing function overstates the bandwidth against a time-domain run of the same loop.
     - minor
     - The model's time-domain loop measures the jitter transfer with sinusoidal reference phase modulation at thirteen tones (fixed seeds), and the loop bench prints that bandwidth and peaking beside the linearised ones at the same Kp.
     - Figures jtf_bw_time_mhz, jtf_bw_lin_same_mhz and jtf_peaking_time_db of the loop bench; tests/test_model_transfer.py (a linear loop's closed form).
   * - R3-8
     - The resistor mix nulled the load's TC but left about -185 ppm/K of the devices' in the ring.
     - serious (specification)
     - Installed with the rebuilt arrays: about 0.23 of the load's resistance in xhigh_po body, which put the ring near 0 ppm/K by the kit's coefficients on the 72 um pair, but not on the installed 80 um pair. The drift rows stay on the simulated TC, and the loop bench prints both.
     - Figures tc_sim_ppm_per_k and tc_kit_estimate_ppm_per_k of the loop bench (-588 and -26 ppm/K at tt on the 72 um pair, ``signoff sim``); tests/test_load_mix.py. On the installed 80 um pair the kit-coefficient TC is -64 (tt), -88 (ss) and -22 (ff) ppm/K (fresh-clone CI of ccf5f96), a miss after three recorded attempts on the pair (72, 96 and 80 um, note on the ring stopped at ff, 1.71 V, 125 C), listed as pending review-mix-tc with that best figure. Superseded by R4-2: on the copy of the xhigh_po card with its own TC the 80 um pair's mix gave -152 (tt), -133 (ss) and -147 (ff) ppm/K, and the mix chosen again there (0.31 of the load in body, 96 um pair) gives +4.4, +44.9 and -23.2 ppm/K, so review-mix-tc is no longer pending.
   * - Q1
     - One device in both arrays reached only 1.166 GHz at ss band 0 and 0.766 GHz at ff band 255 at 16 mW.
     - serious
     - A longer lvt unit device (0.235 um) and a 3.2 mA ring, installed.
     - Rows range_low and range_high in CI with the channel simulated (reach at ss band 0 and ff band 255, fine 48, in the README).
   * - Q2
     - The gain screen stopped at 9 drift cells, while the drift runs reach 13.
     - serious
     - The osc bench counts the local gains at drift mid and 13 cells either side, installed.
     - Rows fine_gain_low and fine_gain_high in CI.
   * - Q3
     - Centring Kp times g between the corners takes ss over 1 dB of peaking.
     - serious
     - Taken into the adaptation of R3-6.
     - As R3-6.
   * - Q4
     - The plan's CPU budget sat under the measured cost before the hand-off rows.
     - serious
     - As R3-5.
     - As R3-5.
   * - Q5
     - Started through the register port alone, the whole-top deck ran at the logic's reset band for the first cycles.
     - serious
     - The decks of the analog top hold the band lines at the run's band from time zero and let go at 7 ns, once the logic's band output has been read back equal to it. The bench fails a deck where they differ.
     - tests/test_lock.py (band 79 held while the logic puts out 0x80, and a written band 80 failing the deck), rows lock_every_corner and model_agreement.

Review of the plan for the drawn core
-------------------------------------

Before the core is drawn, the plan for that step was reviewed for what the drawn core would break in the benches and in CI's time (R4-1 to R4-3, S1 to S5). Figures are schematic unless they say model, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - At ff devices, 1.71 V and 125 C with the low passives the ring ran with about 180 mV of differential swing at its slow bands, its period error falling only to 0.77 of itself a cycle, and the resistor TC and the extraction lower its margin further.
     - serious
     - The osc bench prints the differential swing (slow_swing_mv) and the settling factor (slow_settle_factor, the ratio by which the period error falls a cycle) at band 255, fine 48, and the crossings were run again on the xhigh_po card copy. With the mix chosen again there (R4-2) an 80 um pair stopped at ff_hot_low band 255, so the pair is 96 um (m = 48); 104 and 112 um ran with more margin but cost fine gain at ss (note on the ring's mix on the card copy, every attempt recorded).
     - ``signoff sim benches/crossings.toml osc`` at the four crossings on the copy and the installed cells (note on the crossings): 237 mV and 0.669 at ff_hot_low, 297 mV and 0.584 at ss_passives_low, 482 mV and 0.057 at ss_cold, 555 mV and 0.072 at ff_passives_high, every osc row met. On the extracted core the osc bench ran again at ff_hot_low: 284 mV and 0.55, so the ring keeps its margin, but the lowest fine gain is 246.6 ppm, under the row (pending crossing-fine-gain-ff-hot-low, note on the crossings). The other three crossings stay pending (crossings-extracted). At ss_passives_low the divider now fails at the ring's fastest band plus 5% (1.77 GHz), listed as pending crossing-div-ss-passives-low.
   * - R4-2
     - ngspice builds the xhigh_po body as a behavioural resistor and drops its card's tc1 and tc2, so every simulation left out about -2.5e-3/K on 0.227 of the load, and the drift rows were judged on a TC the kit does not give.
     - serious
     - Installed: every bench runs on a run-time copy of the kit's xhigh_po card in its run folder, with the body's expression multiplied by the card's own (1 + tc1 (T - tnom) + tc2 (T - tnom)^2), read from the card (txpll.resistor_tc, through Corner.from_env). The loop bench prints the TC on the copy (tc_sim_ppm_per_k, which the drift rows judge) and on signoff's own header (tc_flat_body_ppm_per_k). The mix was chosen again on the copy: 0.31 of the resistance in xhigh_po body in the ring loads and the bias reference, about 174 ohm at tt, with the 96 um pair of R4-1 (note on the ring's mix on the card copy).
     - tests/test_resistor_tc.py: a lone 0.69 by 10 um strip moves by -33.36% from -40 to 125 C on the copy against -33.44% for the body's polynomial alone, and by -0.085% on the kit's own card. Loop bench (``signoff sim``, installed cells): tc_sim_ppm_per_k +4.4 (tt), +44.9 (ss) and -23.2 (ff), tc_flat_body_ppm_per_k -640.7, -649.6 and -622.4. Rows drift_hold and drift_spare in CI on the copy.
   * - R4-3
     - The model's adaptation sweep imported the loop bench for its saved inputs.
     - minor
     - Installed: the loop bench's model inputs (save and load, the reference, the target ratio and the fine codes) live in txpll.model.inputs, which the bench and the sweep both import.
     - tests/test_model_bench.py checks that no module of txpll/model imports a bench. txpll/lock_model.py, which runs the lock bench's block run and is not part of the model package, still loads the loop bench's deck builders.
   * - S1
     - Run one after the other, the core's configuration would delay the lock bench at ff, which already ends the run, and the faults' reruns add to the end, which could take CI past the 120 minutes after which a run is refused.
     - serious
     - The Makefile runs every configuration in signoff/ side by side, each logged to build/signoff-NAME.log. signoff queues its runs by the order of the rows, the locked file's first, and neither the order of the [[bench]] entries nor their minutes moves it, so the lock bench keeps its place (51st of 61 runs) and nothing in the project's own files starts it earlier (note on simulation cost, start order, measured on a scratch configuration). The model fault on one own row at one corner, the second circuit fault on the detector's systematic row, and the flow on at most two threads come with the closing work.
     - The Makefile's signoff target, and the fresh-clone CI run of 42495ed: 45.9 minutes and 304.4 CPU-minutes on 8 cores with pytest, the lock bench at ff started 13 minutes in and ended the run (note on simulation cost). The timed fresh-clone run with all four faults is not made yet, because the faults are not built (pending fault-circuit-model, fault-circuit, fault-logic and fault-layout).
   * - S2
     - The ISF and .noise collapse needed osc_stage as a leaf and probed its devices by name, which a flat extracted core does not have.
     - serious
     - Installed: txpll.noise builds the ring from the core's flat form by net names (a gate on nbias is a tail, a gate on a ring net with its source on a tail net a pair device, a kit resistor on a ring net and the one in series with it to vdd a load, the parasitic capacitors on ring nets with the ring), with test sources and noise injectors labelled by stage and role, and the fine units' held nets probed by their node path in the core.
     - tests/test_noise.py on tests/cases/flat_ring_small.spice (roles, collapsed ring, probes, and a device that fits no role and two stages on one tail refused). The loop bench at tt gave the same figures to the last digit on the cell files and on the flat form of the schematic core (note on the core as a flat netlist). Rows jtf_*, jitter, ref_spur and drift_* now run on the extracted core at every corner (the CI run in the README's table).
   * - S3
     - Merging units of an extracted core by scaling one unit's copy fails, because their bit lines differ and a capacitor between two units fits no rule.
     - serious
     - Installed: txpll.core merges the core's units from its flat form by their lines and class, with each group carrying the sum of its members' own capacitors, a capacitor between members on the group's node and one to a lone unit kept between the group and that unit. The structural check colours nodes by devices alone and compares each class's devices times m and its capacitance with the whole deck.
     - tests/test_core.py on tests/cases/flat_core_small.spice (unequal bit-line capacitors, capacitors between members and to a lone unit), with a group scaled from one member caught; the planted merges of tests/test_structure.py and tests/test_lock_merge.py caught on the flat merge. The osc, loop, lock, power and hand-off benches at tt gave the same figures on the cell files and on the flat form (``make core-forms`` and the note on the core as a flat netlist).
   * - S4
     - The core's LVS schematic would hold the ideal wire capacitors of osc_stage and fine_unit, which LVS refuses, while removing them strips the schematic benches' wire estimates.
     - serious
     - Installed: each of osc_stage and fine_unit calls its own wiring subcircuit, defined in the same file, and ``make core-lvs-schematic`` (txpll.core) writes the core's schematic for LVS without those calls and subcircuits.
     - tests/test_core.py (the LVS schematic holds only kit devices, the same 1365 as the core, and refuses an unknown call). The schematic benches keep their wire loads: before the card copy the hand-off and power benches gave 0.1016 units and 19.147 mW at tt on the core with its wiring subcircuits, as in the CI run of c8743c8. LVS of the drawn core matches 1365 devices and 63 ports (``signoff run signoff/core.toml``, note on the drawn core).
   * - S5
     - After the core is drawn, a circuit fault planted in osc_stage or fine_unit changes nothing that the benches simulate, which read the extraction.
     - serious
     - The plan's fix, for the closing work: circuit faults go in blocks that stay schematic (drift_cell, bias, bbpd), or the patch changes the cell and the layout script with a build that draws and extracts again, each confirmed once to fail its row before it is committed.
     - Not built yet: pending fault-circuit-model and fault-circuit.

Review of the drawn core
------------------------

Drawing the core, extracting it and putting it back into the benches found the points below (D1 to D6). Figures are extracted unless they say schematic, and name their run. The single-bench runs were made with ``signoff sim`` on the extraction of ``layout/osc_core.py`` before its ring wiring was narrowed (D2), and the whole run is in the README's table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The extraction takes the ring's reach at ss band 0 from 1.323 GHz (the core's LVS schematic) to 1.218 GHz, 7.9% against the 8% that the frequency plan leaves for it.
     - serious
     - None needed: core_reach_high and range_high hold at every corner. The margin left is small, so every later change to the core's wiring must be measured at ss on the core bench (under a CPU-minute).
     - core_reach_high in ``signoff run signoff/core.toml``: 1.426 (tt), 1.218 (ss), 1.713 GHz (ff), and 1.222 GHz at ss after D2 (bench core). Row range_high on the osc bench at every corner.
   * - D2
     - The extraction lowers the fine gain, because every ring net carries about 107 fF of wiring and the units switch the same charge. The lowest local gain fell to 256.4 (tt), 251.1 (ss) and 252.5 ppm (ff) against the row's 250 and the plan's 263, from 267.8, 263.5 and 268.0 on the schematic, and to 255.7, 249.7 and 254.9 ppm on the narrowed layout in the whole run, under the row at ss.
     - serious
     - The ring wiring runs at minimum width between its contacts (fine array columns, stage risers, bus tracks, stage spines), which took 3.5% off each ring net. Of the 104 fF left, about 32 fF is inside the sixteen units on the net and 7.7 fF in the load heads, and Magic's fringe terms are nearly the same on every metal, so neither layer nor width moves much more (note on the drawn core). The row at ss and the plan's margin stay open, one attempt recorded; the next are in the cells (a larger group 0, or a lighter ring node).
     - Rows fine_gain_low and fine_gain_high on the osc bench at every corner; pending txpll:spec:fine_gain_low and fine-gain-margin-extracted. At the crossing ff_hot_low the extracted core's lowest gain is 246.6 ppm, under the row (pending crossing-fine-gain-ff-hot-low, note on the crossings).
   * - D3
     - Six met3 ring tracks over every row of units, as first planned, put 248 to 279 fF on each ring net from the array alone.
     - serious
     - Column c of the array loads stage c mod 3, so each column's two outputs rise on met2 straight to the ring bus, and every ring net has the same wire (four columns, one bus track, two stage stubs): about 63 fF from the array.
     - The extraction in ``signoff run signoff/core.toml`` (note on the drawn core).
   * - D4
     - Magic gives the whole area and perimeter of a shared diffusion to one finger and none to the others, and which finger differs from unit to unit, so the 48 units fell into 29 classes and the merged decks grew to near the whole deck.
     - serious
     - A unit's class leaves out junction areas and perimeters, a group keeps each member's, alike parallel fingers of a group go on one line, and the structural check sums areas and perimeters like the device counts. The merged core is 261 device lines against 1830 fingers.
     - tests/test_extracted_core.py on tests/cases/extracted_core_small.spice (a core in Magic's form: fingers, swapped drain and source, uneven junction areas, capacitors in farads, an unnamed unit net). A whole extracted deck at tt counted within 3.5 ppm of its merged deck (bench core), and the osc bench's whole-dco check within 1.7 ppm (note on the drawn core in the benches).
   * - D5
     - Magic writes a 5.73 um xhigh_po under the kit's fixed-width name, which the noise ring did not take for the behavioural resistor it is, so its body noise would have been left out without a word.
     - serious
     - txpll.noise treats the fixed-width xhigh_po subcircuits as behavioural and injects their body noise. The run-time card copy applies the body's TC to them too, because the kit's fixed-width subcircuit calls the generic one.
     - tests/test_extracted_core.py (the noise ring of the small core in Magic's form); bench loop at every corner on the extraction.
   * - D6
     - The extracted decks cost more than the schematic's: at tt the osc bench took 43.3 CPU-minutes against 24.3, the loop bench 32.3 against 12.2 and the lock bench 37.4 against 32.6 (single runs against the fresh-clone CI run of 42495ed). The loop bench's whole-dco check and its ISF and .noise ring still carry every stage finger of the extraction.
     - serious
     - The core's CPU bill was measured at tt before the layout key entered signoff/txpll.toml (note on the drawn core), and the whole run stays under the 100 minutes that CI allows. Merging the stage fingers in the loop bench's decks is the next lever.
     - The fresh-clone CI run in the README's table; pending ci-time.

Findings after the drawn core
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - With the top level's loads the detector balanced at -26.9 ps at 3 sigma (ss, -40 C), set by div's 98 ps edge.
     - serious
     - mmd_retime drives div like ref_buf (8/4 um), clkd pmos 2.1 um.
     - pd rows, 20 samples at every corner and ss, -40 C.
   * - E2
     - From reset at ff the lag-1 adaptation settled Kp at 0.35 of the word, giving 0.39 MHz and 2.16 dB.
     - serious
     - Lag-2 over lag-1 ratio, dithered modulator, Kp within 3/4 to 2 times the word.
     - Logic bench cases adapt_settled_tt, _ss and _ff; loop bench.
   * - E3
     - The model's replay calibrated its own Kp, 0.1% off the written word, so one modulator code moved a cycle and model_agreement read 26.1% at ss.
     - serious
     - The replay runs the Kp word written to the logic.
     - Row model_agreement; tests/test_model_replay.py.
