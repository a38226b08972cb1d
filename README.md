# elk-pacer: transmit clock PLL on SKY130

elk-pacer is the transmit clock of a multi-rate serial-link PHY: an integer-N digital bang-bang PLL on the SKY130 open PDK that makes 0.8 to 1.1 GHz in 50 MHz channels from a 50 MHz reference (N = 16 to 22). A sense-amplifier flop compares the reference with the divided clock, and its early bit drives a proportional-integral filter in logic, clocked by the reference, with a first-order sigma-delta on the last fine unit, dithered in tracking gear. The oscillator is a three-stage CML ring of source-coupled pairs with mixed poly-resistor loads, tuned by three capacitor arrays: an 8-bit band array set by band search, 48 thermometer fine units driven by the filter, and 32 latched drift cells (four rows by eight columns, each sixteen fine units) that track temperature while the loop is locked. A fine unit and a drift cell are built of one gate-capacitor device in cumulative groups, so a drift cell is exactly sixteen fine units in every band quarter. After reset the logic writes every drift cell, searches the band and the fine code, calibrates the loop gain from two counts, and closes the loop; while locked, its drift tracker trades one drift cell for sixteen fine units in a single reference cycle.

```
REF ─► ref_buf ─┬──────────────────────────────► ref_clk (logic clock)
                ▼
          bbpd (SA flop + SR latch) ── early ──► logic: sequencer, band and fine search,
                ▲ div                            gain calibration, PI filter and sigma-delta,
                │                                drift tracker, lock detector, registers
                │                                      │ band[7:0]  fine[47:0]
         mmd (÷16..22) ◄── ndiv                        │ drift row[3:0] col[7:0] data strobe
                ▲                                      ▼
            cml2cmos ◄──────────── dco (3-stage CML ring, band / fine / drift arrays) ◄─ bias
                │
            out_buf ─► CLKOUT
```

## Results

Every bench that holds the oscillator core simulates Magic's extraction of the drawn core (`layout/osc_core.py`), so every figure from the osc, hand-off, power, loop and lock benches is extracted; the other blocks are schematic. Every bench runs on a run-time copy of the kit's xhigh_po card that applies the card's own resistor TC to the body, which ngspice drops. Unless a row says otherwise a figure comes from one whole `make test` run on a fresh clone of commit 74c8015 (configurations `signoff/txpll.toml` and `signoff/core.toml`), and names its bench and corner. The full list of rows, met or pending, is printed by `make test`.

| Row or record | Limit | Result | Run |
|---|---|---|---|
| Band reach, drift at mid | 0.8 GHz or below, 1.1 GHz or above | 0.588 to 1.431 GHz (tt), 0.515 to 1.222 GHz (ss), 0.702 to 1.718 GHz (ff), extracted | bench osc, each corner, the channel of every on band device simulated, merged dco checked against the whole dco (within 3.6 ppm) |
| Drawn core's reach (core_reach_high, configuration `signoff/core.toml`) | 1.1 GHz or above at band 0, fine 0, drift mid | 1.431 (tt), 1.222 (ss), 1.718 GHz (ff) extracted; 1.563, 1.323 and 1.922 GHz on the core's LVS schematic | bench core at each corner, merged deck checked node by node against the extraction (a whole extracted deck at tt agreed within 3.5 ppm); the schematic figures from `signoff sim --schematic` outside this run. The same configuration passes DRC in both of the kit's decks, LVS (1365 devices, 63 ports) and the layout fault, and ends SIGNOFF PASS. The implant enclosure of diffusion and tap (nsd.5a, psd.5a), which neither deck checks, shows no violation in tests/test_layout.py |
| Fine gain, lowest and highest local gain | 250 to 500 ppm a unit | 255.7 to 401.5 (tt), 249.7 to 395.2 (ss, under the row, pending), 254.9 to 402.1 (ff), extracted; 267.8 to 435.7, 263.5 to 418.0 and 268.0 to 435.2 on the schematic in the run of 42495ed | bench osc, one unit step at fine 0, 12, 24, 36 and 48 over 20 ring cycles, at the screened quarter ends at drift mid and 13 cells off mid |
| Smallest band overlap | 0.25 band steps | 2.19 (tt), 2.21 (ss), 2.18 (ff), extracted | bench osc, each corner |
| Hand-off residual (handoff_residual, and own rows handoff_random and handoff_frequency) | 1 fine unit at 3 sigma (own rows 0.5 unit each) | random part -0.0082 to +0.0087 units at 3 sigma (mean 0.0002, sigma 0.0028, 20 samples at tt); worst trade +0.097 (tt), +0.096 (ss), +0.097 units (ff) without mismatch, extracted | bench handoff: frequency form on nominal merged decks at each corner, checked node by node against the whole dco; capacitance form alone in each mismatch sample |
| Divider miscounts, N = 16 to 22 at 0.76 and 1.16 GHz and the fastest band plus 5%, from the operating point | 0 | 0 at tt, ss and ff | bench div, each corner |
| Divider miscounts from nine seeded power-up states (own row) | 0 | 0 at tt, ss and ff | bench div, each corner |
| Static phase error (static_phase_error, and own rows static_phase_error_corners and static_phase_error_cold_mismatch) | 20 ps at 3 sigma | -2.1 to +3.5 (tt), -5.4 to +1.8 (ss), +1.1 to +5.2 (ff), -7.2 to +2.8 ps (ss at -40 C), sigma 0.93, 1.19, 0.69 and 1.66 ps | bench pd, 20 mismatch samples at each corner, the detector driven and loaded as in txpll_analog |
| Static phase error without mismatch (own rows) | 8 ps | 1.16 (tt), -1.12 (ss), 3.51 (ff), -1.59 ps (ss at -40 C) | bench pd, each corner |
| Power at 1.1 GHz, N = 22, with 200 fF on CLKOUT | 22 mW | 19.20 mW (17.66 mW in the ring, its bias and the converter), extracted | bench power, tt (band 52, merged search dco checked node by node against the whole dco) |
| Lock, settling run (lock_typical, lock_every_corner) | settled | 1 at tt (538 cycles), ss (601) and ff (80), each from about 39 ps, starting at fine 24, extracted ring | bench lock at each corner: behavioural oscillator and divider fitted to this run's transistor ring, with the transistor divider's duty, transistor detector and reference buffer, co-simulated txpll_logic started through its register port (Ki = Kp/64, 44 ppm) |
| Lock, ten transistor cycles: wrong divider counts and corrections of the wrong sign | 0 and 0 | 0 and 0 at every corner (9 corrections judged at each); the phase went from 58.4 to 15.8 ps (tt), 58.2 to 18.8 ps (ss) and 60.4 to 18.3 ps (ff), presets +19.5, +24.1 and -8.5 ppm off, extracted | bench lock at each corner: whole transistor loop with merged held units (checked node by node against the whole top in tests/test_lock_merge.py), co-simulated txpll_logic with the band lines held at the run's band until the logic puts it out, started in lock from a preset bracketed by two 20-cycle counts in the same deck, 50 steps a ring cycle |
| Model against the ten cycles (model_agreement) | 20% | 12.85% (tt), 11.26% (ss), 0.32% (ff), extracted | bench lock at each corner, txpll.lock_model's own merged dco block run at the Kp word that the logic was given |
| Model pull-in from every start phase (own row pull_in_every_phase) | 0 failures | 0 of 320 starts at tt, ss and ff | bench lock at each corner, txpll.model.pullin at the run's duty (0.499 to 0.500), gain and preset error (model) |
| Logic outputs unknown after reset, drift write hazards | 0, 0 | 0, 0 | bench logic (Icarus) |
| Self-checking logic bench (logic_bench) | 0 failures | 0 failures in 21 cases, including a million locked cycles, two calibration failures, eight cases of the Kp adaptation (from a fifth below and a quarter above the calibrated word at each corner's noise, frozen through hand-offs, and off) and three of Kp settled from reset at each corner's noise (1.31 million cycles after lock; 1.56, 1.80 and 1.50 MHz with 0.75, 0.69 and 0.77 dB of peaking at tt, ss and ff, linearised at the plant's own jitter) | bench logic (cocotb and Icarus around a plant fed from the model) |
| Integrated jitter, 10 kHz to 25 MHz | 15 ps (stretch 12) | 5.51 (tt), 6.08 (ss), 4.53 ps (ff) | bench loop, each corner on the extracted core, Kp adapted (register 0x0D at reset) and Ki = Kp/64; model estimate from simulated sensitivities and device noise |
| Jitter-transfer bandwidth over bands | 0.6 to 2.5 MHz (plan: 5% inside) | 1.44 to 1.72 (tt), 1.75 to 1.98 (ss), 1.28 to 1.55 MHz (ff); the model's time-domain loop at the target band gives 1.33, 1.58 and 1.32 MHz where the linearisation at the same Kp gives 1.50, 1.90 and 1.48. Every corner sits at least 5% inside the row | bench loop, each corner on the extracted core, Kp adapted, model (linearised at the loop's own jitter, as the specification defines the row) |
| Peaking, reference spur, drift spare | 1 dB (plan: 0.9), -35 dBc, 10% | 0.79 / 0.70 / 0.85 dB, -93.2 / -91.6 / -95.2 dBc, 87.5 / 87.5 / 93.75% at tt / ss / ff; the time-domain loop at the target band shows 1.17 / 0.94 / 1.14 dB, which the specification's linearised row does not judge (note on the Kp adaptation) | bench loop, each corner on the extracted core, model |
| Losses of lock over temperature (drift_hold) | 0 | 0 at tt, ss and ff (longest runs 100, 94 and 117 against the run limit of 512) | bench loop, each corner on the extracted core, model, Kp adapted, on the temperature curve of the xhigh_po card copy |
| Ring frequency TC at the target band, drift rows' curve (own figure) | near zero, the resistor mix's aim | +37.3 (tt), +59.9 (ss), +36.7 ppm/K (ff) on the card copy; -607.1, -634.7 and -560.9 ppm/K on signoff's own header, whose xhigh_po body keeps no TC | bench loop, each corner on the extracted core, target deck at -40, the corner's and 125 C (0.31 of the load in xhigh_po body, 96 um pair) |
| DCO phase noise at 1 MHz | budget -95 dBc/Hz | -98.3 (tt), -95.4 (ss), -100.4 dBc/Hz (ff) | txpll.noise inside bench loop on the extracted ring, target band, fine 24, drift at mid |
| Whole sign-off run | 60 minutes and 420 CPU-minutes on 8 cores | 58.6 minutes and 429.0 CPU-minutes with pytest beside it, on the extracted core (pending ci-time); 5db1469, on the same decks but for the logic bench's order, took 71.5 minutes and 509.4 CPU-minutes earlier the same day, when each bench printed about a fifth more; the osc bench at ss ends the run | `.ci/run` on a fresh clone of 74c8015, no swap |

The static phase error holds for the loads that the bench puts on the detector's nets, which are those of txpll_analog (10 fF of wire on ref_clk, 8 fF on div_clk and 2 fF on pd_early) and, standing for the logic's inputs until the logic has a gate netlist, the kit's sky130_fd_sc_hd__clkbuf_4 on ref_clk, clkbuf_1 on div_clk and buf_1 on pd_early, each about 2.1 fF of input in the kit's typical Liberty. The balance moves with the edge of div_clk, so a heavier load there shifts it. In nominal runs of the pd bench on the present cells (outside CI, note on the detector offset under the top level's loads), 10 fF more on div_clk moved it by -3.1 ps at tt and -6.5 ps at ss and -40 C, 10 fF more on ref_clk by +1.6 and +3.4 ps, and a clkbuf_16 at the ref_clk root by +0.7 and +1.2 ps. The power row is measured with 200 fF on CLKOUT, a pad and its trace, and a heavier pad adds its own C V^2 f to it.

The hand-off residual is judged in two halves, each at half of the specification's unit. The corner runs of the hand-off bench measure the systematic part in frequency (one drift cell against the sixteen fine units that the tracker trades, both directions, at the end of every band quarter), and each mismatch sample measures only the capacitance form, about a CPU-minute a sample. Their sum stays within the specification's one unit, which handoff_residual still judges on the samples. The kit's cards are quasi-static and leave out a gate capacitor's channel, so the osc bench simulates the channel of every band device that is on in each of its decks (a run-time copy of the kit's card with trnqsmod=1), and the reach, overlap and fine-gain rows are judged there. The loop gain adapts to the loop's own jitter (register 0x0D), so the jitter-transfer rows hold with the same margin at every corner. The tuning curve at tt (osc bench, schematic), the lock transient at tt and the phase noise by source at tt are in `doc/plots/`.

![Tuning curve at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

![Layout of the oscillator core](doc/plots/osc_core_layout.png)

What is not built or not met yet is listed in `signoff/pending`: the monitor, the logic's OpenROAD flow, the circuit and logic faults, the datasheet, the CI time, the lowest fine gain at ss on the extracted core (0.1% under the row) and the plan's 5% margin on it at tt and ff, the crossings not yet run on the extracted core and the fine gain at the crossing ff_hot_low, and the divider at the crossing of ss devices with the low passives, where the faster ring's top band plus 5% (1.77 GHz) is not counted.

## Registers

The logic has 32 addresses of 16 bits on ref_clk. A write takes `reg_addr`, `reg_wdata` and `reg_we` on a rising edge, and `reg_rdata` shows the addressed register combinationally. Bits not listed read as zero and ignore writes, and so do the unmapped addresses.

Writing the ratio register, or the control register with its start bit set, opens the loop, clears lock and reruns the whole sequence from the drift writes, starting one cycle after the write. The manual bit and the manual values take effect at the next restart, the kp target and band window during the next calibration, and the other settings at once. After a reset the sequence runs in automatic mode with the reset values below.

| Address | Field | Reset | Access | Meaning |
|---|---|---|---|---|
| 0x00 | control[0] start | 0 | W | Writing 1 restarts the sequence. Reads as 0. |
| 0x00 | control[1] manual | 0 | RW | At the next restart, skip the drift writes and the calibration and close the loop at once from the manual band, Kp and integral. |
| 0x00 | control[3:2] gear | 0 | RW | 0 follows lock (acquisition until lock asserts, then tracking), 1 holds acquisition gear, 2 holds tracking gear. In modes 0 and 2 every drift hand-off still forces 64 cycles of acquisition gear. |
| 0x00 | control[4] tracker_off | 0 | RW | 1 stops the drift tracker from making hand-offs. |
| 0x01 | ratio[2:0] | 4 | RW | P of the divider, N = 16 + P (4 gives N = 20, 1.0 GHz). A write restarts the sequence. |
| 0x02 | kp_target[15:0] | 44 | RW | Kp times the measured fine gain after calibration, in ppm. |
| 0x03 | run_acquire[15:0] | 16 | RW | Longest run of equal decisions allowed in a clean 256-cycle window out of lock. |
| 0x04 | lock_windows[7:0] | 4 | RW | Clean windows in a row needed for lock. |
| 0x05 | run_track[15:0] | 512 | RW | A run of this length drops lock. |
| 0x06 | freq_window[7:0] | 2 | RW | Largest distance of the frequency count (M = 1024) from 1024 for lock. Lock asserts only with the last count inside, and a count outside drops it. |
| 0x07 | band_window[7:0] | 8 | RW | Largest distance of the chosen band's count (M = 1024, fine 24) from 1024. Further off sets cal_fail. |
| 0x08 | manual_band[7:0] | 0x80 | RW | Band of the manual mode. |
| 0x09 | manual_kp[15:0] | 0x3000 | RW | Kp of the manual mode, in fine units with 16 fractional bits. |
| 0x0A | manual_integral[21:16] | 24 | RW | Integer part of the manual mode's integral preset, in fine units. |
| 0x0B | manual_integral[15:0] | 0 | RW | Fraction of the manual mode's integral preset. |
| 0x0C | ki_shift[3:0] | 6 | RW | Ki is Kp >> ki_shift in tracking gear (6 gives Kp/64), and acquisition gear multiplies it by 16. Takes effect at once. |
| 0x0D | adapt[0] on | 1 | RW | Kp adaptation on. Off, Kp is the calibrated word. |
| 0x0D | adapt[7:4] rate | 8 | RW | At the end of each window of 4096 decisions in tracking gear, Kp steps by Kp >> rate (8 gives 0.39%). |
| 0x0D | adapt[15:8] target | 74 | RW | Ratio of the decisions' lag-2 correlation to their lag-1 correlation that the adaptation holds, signed, in 1/128 (74 gives 0.578). Kp steps up when the window's ratio is above it and down when below or when the lag-1 correlation is not positive, stays within three quarters and twice the calibrated word, and holds outside tracking gear, through the 64 cycles after a hand-off and in windows whose decisions lean more than an eighth one way. |
| 0x10 | status | 0 | R | Bit 0 lock, 1 cal_fail, 2 loop closed, 3 tracking gear, 4 Ki enabled, 5 drift array full, 6 drift array empty, bits 11:8 sequencer state (table below). |
| 0x11 | band[7:0] | 0x80 | R | Band in use. |
| 0x12 | fine | 24 | R | Bits 5:0 the fine code in use, bits 13:8 the fine search result. |
| 0x13 | drift_level[5:0] | 16 | R | Drift cells set (cells 0 to level - 1 are set). |
| 0x14 | count_low[15:0] | 0 | R | Count at fine 12 over M = 16384. |
| 0x15 | count_high[15:0] | 0 | R | Count at fine 36 over M = 16384. The fine gain in ppm is (count_low - count_high) / 0.393216. |
| 0x16 | kp[15:0] | 0x3000 | R | Kp in use (tracking gear), in fine units with 16 fractional bits: the calibrated word, or the adaptation's while it runs. Ki is Kp >> ki_shift. |
| 0x17 | integral[21:16] | 24 | R | Integer part of the PI filter's integral. |
| 0x18 | integral[15:0] | 0 | R | Fraction of the integral. |
| 0x19 | freq_count[15:0] | 0 | R | The last count of the frequency counter. |

The sequencer's states, as read in status bits 11:8:

| State | Name | What happens |
|---|---|---|
| 0 | clear | Five cycles with the loop open while the writer, tracker and counter restart |
| 1 | write | All 32 drift cells written, 0 to 15 set and 16 to 31 cleared |
| 2 | band | Binary search over band[7:0] at fine 24, M = 256 a step |
| 3 | band_final | The band found and each neighbour at M = 1024, the nearest kept |
| 4 | fine | Binary search over the fine code, M = 1024 a step |
| 5 | cal_low | Count at fine 12, M = 16384 |
| 6 | cal_high | Count at fine 36, M = 16384 |
| 7 | gain | Kp from the two counts |
| 8 | offset | Integral preset from the two counts |
| 9 | close | Preset loaded, loop still open |
| 10 | hold | Loop closed with Ki = 0 for 8192 cycles, acquisition gear running Kp x 16 |
| 11 | run | Ki enabled, lock test and drift tracker running |
| 12 | manual | Loop closed from the manual values, Ki enabled, lock test and tracker running |
| 13 | fail | cal_fail set, loop open at fine 24 |

For example, a bench that wants the loop closed at once at band 82 with Kp of 0.2166 units and the integral at 26.5 units writes 82 to 0x08, 0x3773 to 0x09, 26 to 0x0A, 0x8000 to 0x0B and then 0b0111 to 0x00 (start, manual, acquisition gear held). The integral and the fine code hold the preset from the third rising edge after the control write, and the loop closes on the seventh. The gear field is always written, so a bench that holds acquisition gear says so. Until the manual start takes effect the band output reads the reset band 0x80. `txpll.cosim.manual_start` gives this sequence and `txpll.cosim.Schedule` clocks it in on short pulses before the reference starts, which is how the lock bench starts its decks. Its decks of the analog top hold the band lines at the run's band from time zero and let them go at 7 ns, once the logic's band output has been read back equal to it.

## Sign-off

`signoff` is a tool this project needs: it is installed on the build machine and judges every row of the specification against the project's benches. Only a run whose last line reads SIGNOFF PASS is signed off. `signoff/txpll.toml` holds the whole clock's rows, and `signoff/core.toml` the drawn oscillator core on its own (DRC in the kit's KLayout runset and Magic's full rules, LVS, extraction, its reach on the extraction, and the layout fault). Until every row is met and every part is built, `signoff run` ends SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason; CI prints that list.

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python venv under `build/` with cocotb, the co-simulation library) and then run:

| Command | What it does |
|---|---|
| `make lock` | The main job: the lock check at the typical corner (`signoff sim signoff/txpll.toml lock --corner tt`) |
| `make test` | The tests: pytest over the measurement code, the model and the logic, beside `signoff run` on each configuration in `signoff/` (side by side, each logged to `build/signoff-NAME.log` and printed when it ends), then the pending list |

One target runs each bench at tt: `make unit`, `make osc`, `make div`, `make pd`, `make power`, `make logic`. `make handoff` runs the hand-off bench as CI does (tt with its 20 mismatch samples, then ss and ff). `make loop` runs the loop bench (block measurements, ISF, .noise and the phase-domain model) at tt. Other runs outside CI are `make osc-full` (every band, and the local gains at every quarter end in all three drift states, at tt; `make osc-full OSC_CORNER=ss` at ss; about six CPU-hours a corner), `make crossings` (each block's shortest bench at the crossings of the specification's ranges, configuration `benches/crossings.toml`), and the core's own targets: `make core-flat` writes the oscillator core in the flat form that its extraction will take (nets x1/n as x1_n, devices renumbered, wire estimates as parasitic capacitors), `make core-forms` runs the osc, loop and lock benches at tt on the cell files and on that flat form, `make core-lvs-schematic` writes the core's schematic for LVS without the wire estimates, `make core-gds` draws the core (`layout/osc_core.py`, run with `$PYTHON_EXE`, which has the klayout module) into `build/gds/osc_core.gds`, `make core-png` draws its picture, and `make core-reach` runs the core bench at tt on the drawn core's extraction (`make core-reach CORE_REACH_FLAGS=--schematic` on its LVS schematic). Every bench that holds the core simulates Magic's extraction of the drawn core; `--schematic -D core=cells/osc_core.spice` runs one on the cell files instead. A whole `.ci/run` took 58.6 minutes on eight cores on a fresh clone of 74c8015 with every bench on the extracted core (5db1469 took 71.5 minutes earlier the same day on a slower spell of the same machine, and the schematic core's run of 42495ed 45.9 minutes), and the osc bench at ss ended it.

The machine must already hold ngspice 45, Verilator, Icarus Verilog, `signoff` and the SKY130 PDK under `$PDK_ROOT`. Every package that the specification names is served here.

## Layout of the project

| Folder | Contents |
|---|---|
| `layout/` | The klayout.db script that draws the oscillator core, the implant enclosure check, and the script that draws a layout's picture |
| `cells/` | One hand-written SPICE subcircuit a block, with the wire estimates of the core's cells in their own wiring subcircuits, the oscillator core `osc_core` (the part that is drawn), and the levels `dco`, `mmd` and `txpll_analog` |
| `rtl/` | Synthesisable SystemVerilog of the logic, one module a file, and the co-simulation wrapper |
| `benches/` | One bench script a row group with its ngspice deck templates, the cocotb logic bench, and the configurations for runs outside CI |
| `txpll/` | Measurement code used by the benches, merged decks, the DCO noise analysis, and the phase-domain model (`txpll/model/`) |
| `tests/` | pytest tests, RTL testbenches, and test inputs in `tests/cases/` |
| `signoff/` | The configurations (`txpll.toml` for the whole clock, `core.toml` for the drawn core alone), their locked limits and the pending list |
| `doc/` | Design review, notes on each design failure, plots |
