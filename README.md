# elk-pacer: transmit clock PLL on SKY130

elk-pacer is the transmit clock of a multi-rate serial-link PHY: an integer-N digital bang-bang PLL on the SKY130 open PDK that makes 0.8 to 1.1 GHz in 50 MHz channels from a 50 MHz reference (N = 16 to 22). A sense-amplifier flop compares the reference with the divided clock, and its early bit drives a proportional-integral filter in logic, clocked by the reference, with a first-order sigma-delta on the last fine unit. The oscillator is a three-stage CML ring of source-coupled pairs with mixed poly-resistor loads, tuned by three capacitor arrays: an 8-bit band array set by band search, 48 thermometer fine units driven by the filter, and 32 latched drift cells (four rows by eight columns, each sixteen fine units) that track temperature while the loop is locked.

```
REF ─► ref_buf ─┬──────────────────────────────► ref_clk (logic clock)
                ▼
          bbpd (SA flop + SR latch) ── early ──► logic: PI filter and sigma-delta,
                ▲ div                            drift start-up writer, presets
                │                                      │ band[7:0]  fine[47:0]
         mmd (÷16..22) ◄── ndiv                        │ drift row[3:0] col[7:0] data strobe
                ▲                                      ▼
            cml2cmos ◄──────────── dco (3-stage CML ring, band / fine / drift arrays) ◄─ bias
                │
            out_buf ─► CLKOUT
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and names its bench and corner in the configuration `signoff/txpll.toml`. The full list of rows, met or pending, is printed by `make test`.

| Row or record | Limit | Result | Run |
|---|---|---|---|
| Lock, settling run (lock_typical) | settled | 1 (settled after 182 cycles) | bench lock, tt: behavioural oscillator and divider fitted to this run's transistor ring, transistor detector and reference buffer, co-simulated logic, from fine 24 with a 40 ps phase error |
| Lock, ten transistor cycles: wrong divider counts (lock_typical_count) | 0 | 0 | bench lock, tt: whole transistor loop with the co-simulated logic, started in lock with a phase offset, 50 steps a ring cycle |
| Lock, ten transistor cycles: corrections of the wrong sign (lock_typical_sign) | 0 | 0 (10 cycles judged; the phase error went from 59.6 to 71.5 ps, see below) | same run |
| Lock at ss and ff (lock_every_corner) | settled, 0, 0 | not met: at ff the bench does not finish within its time limit (pending); at ss the divider stayed stuck after one edge in the ten transistor cycles (pending) | bench lock, ss and ff |
| Band reach, drift at mid | 0.8 GHz or below, 1.1 GHz or above | 0.604 to 1.422 GHz (tt), 0.486 to 1.138 GHz (ss), 0.774 to 1.818 GHz (ff) | bench osc, each corner |
| Fine gain over bands | 250 to 500 ppm a unit | 254.4 to 350.4 (tt), 251.7 to 349.4 (ss), 255.7 to 352.3 (ff) | bench osc, each corner, mean over the 48 units of a band |
| Smallest band overlap | 0.25 band steps | 2.05 (tt), 2.07 (ss), 2.02 (ff) | bench osc, each corner |
| Divider miscounts, N = 16 to 22 at 0.76 and 1.16 GHz, and at the fastest band plus 5% | 0 | 0 at tt, ss and ff | bench div, each corner |
| Static phase error | 20 ps at 3 sigma | -4.6 to +5.3 ps (mean 0.35 ps, sigma 1.64 ps) | bench pd, tt, 20 mismatch samples |
| Power at 1.1 GHz, N = 22 | 22 mW | 15.7 mW (13.9 mW in the ring and its bias) | bench power, tt |
| Logic outputs unknown after reset | 0 | 0 | bench logic (Icarus) |
| Drift start-up write hazards | 0 | 0 | bench logic (Icarus) |
| Whole transistor deck | | 3685 MOSFET instances | count of the cell files, see the note on the transistor run's cost |
| CPU time of the transistor runs | | ten cycles at 50 steps a cycle: 2448 s; five cycles at 200 steps a cycle: 2510 s | bench lock, tt, one thread, machine shared with other runs |
| Lock bench, whole | | about 58 minutes a corner | bench lock, tt |

The lock figures at tt are from the lock bench's simulations in a whole sign-off run on a fresh clone, on the final cells (band 80, open-loop count 0.999286 GHz, preset code 22.04). That run's own analysis stopped on time points that ngspice repeats at XSPICE events in the settling run's waveform. The reader now merges them, and the figures above come from running the fixed analysis on that run's saved waveforms, without simulating again. In the ten transistor cycles every correction had the right sign, but it was too small to beat the preset's error: the phase error grew by about 1.2 ps a cycle. The ring sweep put one drift cell at 13.4 mean fine units, so the interpolated preset was some 300 ppm off (see the note on the drift cell against sixteen fine units in frequency). An earlier run on the cells before the oscillator's second pass settled after 442 cycles and took the phase from 50.8 to -29.2 ps in the ten transistor cycles, with the same counts.

The osc bench measures the 32 bands where each of its figures takes its extreme value (both ends of each band[7:6] quarter and both sides of the largest carries), because the whole 256-band sweep takes about two and a half hours a corner. `make osc-full` runs every band and has not been run on these cells. The ten transistor cycles run at 50 steps a ring cycle, not the 200 of the plan, because 200 steps would take about 80 minutes a corner. The preset of that run comes from an open-loop count in the same deck with the same steps, so the count and the sign of the correction hold, but the size of the correction moves by tens of percent, and the model comparison will need 200 steps.

The tuning curve at tt (osc bench, schematic) and the lock transient at tt (lock bench, settling run) are in `doc/plots/`.

![Tuning curve at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

What is not built yet is listed in `signoff/pending`: the phase-domain model and the loop bench (jitter, bandwidth, peaking, spur, drift rows), the sequencer with band search and gain calibration, the drift tracker, lock detection, registers, the monitor, the logic's self-checking bench and OpenROAD flow, the oscillator layout, the four faults, the crossings and the datasheet.

## Sign-off

`signoff` is a tool this project needs: it is installed on the build machine and judges every row of the specification against the project's benches. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met and every part is built, `signoff run` ends SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason; CI prints that list.

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python venv under `build/`, the co-simulation library) and then run:

| Command | What it does |
|---|---|
| `make lock` | The main job: the lock check at the typical corner (`signoff sim signoff/txpll.toml lock --corner tt`) |
| `make test` | The tests: pytest over the measurement code and the logic, then `signoff run` on each configuration in `signoff/`, then the pending list |

One target runs each bench at tt: `make unit`, `make osc`, `make div`, `make pd`, `make power`, `make handoff`, `make logic`. Longer runs outside CI are `make osc-full` (all 256 bands) and `make lock-full` (a whole-transistor settling run at tt, days of CPU, not run). A whole `make test` takes about an hour and a half on eight cores, most of it the lock bench at each corner.

The machine must already hold ngspice 45, Verilator, Icarus Verilog, `signoff` and the SKY130 PDK under `$PDK_ROOT`. Every package that the specification names is served here.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and the levels `dco`, `mmd` and `txpll_analog` |
| `rtl/` | Synthesisable SystemVerilog of the logic and the co-simulation wrapper |
| `benches/` | One bench script a row group, with its ngspice deck templates |
| `txpll/` | Measurement code used by the benches |
| `tests/` | pytest tests, RTL testbenches, and test inputs in `tests/cases/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review, notes on each design failure, plots |
