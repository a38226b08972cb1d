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

RESULTS_TABLE

## Sign-off

`signoff` is a tool this project needs: it is installed on the build machine and judges every row of the specification against the project's benches. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met and every part is built, `signoff run` ends SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason; CI prints that list.

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python venv under `build/`, the co-simulation library) and then run:

| Command | What it does |
|---|---|
| `make lock` | The main job: the lock check at the typical corner (`signoff sim signoff/txpll.toml lock --corner tt`) |
| `make test` | The tests: pytest over the measurement code and the logic, then `signoff run` on each configuration in `signoff/`, then the pending list |

One target runs each bench at tt: `make unit`, `make osc`, `make div`, `make pd`, `make power`, `make logic`. Longer runs outside CI are `make osc-full` (all 256 bands) and `make lock-full` (a whole-transistor settling run at tt).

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
