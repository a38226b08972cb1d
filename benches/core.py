"""Core bench: the highest frequency of the drawn core, at band 0, fine 0 and drift mid, inside
the dco with its schematic band arrays, drift array, decoder and bias."""

import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from txpll import channel, core, merge, osc, scripts, spice, structure
from txpll.report import figure

OSC_BENCH = Path(__file__).parent / "osc.py"

# cells around the core, from the project's cell files
AROUND = ("bias", "band_array", "drift_cell", "unit_decode", "cml2cmos")

BAND = 0
CODE = 0
DRIFT = "mid"

# The ring settles to 0.01% of its period within about 14 cycles of its start at band 0, and
# the window counts 20 cycles after that. Both are sized on the schematic's period, which
# also sets the time step.
START = 24
SETTLE = 6
WINDOW = 20

# An extracted ring runs at 0.45 to 0.8 of its bare schematic, so the window stays open long
# enough for 20 cycles of a ring that slow.
SLOWEST = 0.45


bench = scripts.load(OSC_BENCH, "osc_bench")


@dataclass
class CoreDeck(bench.Deck):
    def period_ns(self, band, code, drift, corner_name, level):
        period, margin = super().period_ns(band, code, drift, corner_name, level)
        return period, margin / SLOWEST


class CoreError(ValueError):
    pass


def cell_netlist(corner, cells=AROUND):
    """The corner with its netlist replaced by a copy in the run folder that adds the cells
    around the core from the cell files. Fails unless the corner's netlist holds the core."""
    text = corner.netlist.read_text(errors="replace")
    defined = merge.subckts(text)
    if core.CORE not in defined:
        raise CoreError(f"{corner.netlist} holds no {core.CORE}")
    added = []
    for cell in cells:
        if cell in defined:
            raise CoreError(f"{corner.netlist} holds {cell}, which this bench takes from the cell files")
        added.append(corner.cell_path(cell).read_text())
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    path = corner.run_dir / "cells_core.spice"
    path.write_text(text.rstrip("\n") + "\n\n" + "\n".join(added))
    return replace(corner, netlist=path)


def check_core(deck_text, leaves, lines):
    """The merged core of a deck against the core it was merged from, node by node.

    Each core goes inside a wrapper of its own ports, so that its nets are inner nodes, which
    the check colours by what sits on them. Returns the kit devices compared (m counted) and
    the capacitors of the core.
    """
    flat = core.flat_core(leaves)
    merged = [name for name in merge.subckts(deck_text) if name.endswith("__core")]
    if len(merged) != 1:
        raise CoreError(f"the deck holds {len(merged)} merged cores, not one")

    def wrapped(text, cell, ports):
        call = " ".join(["xcore", *ports, cell])
        return f"{text}\n.subckt wrap {' '.join(ports)}\n{call}\n.ends wrap\n"

    whole = wrapped(flat.text(), flat.name, flat.ports)
    merged_text = wrapped(deck_text, merged[0], merge.ports(deck_text, merged[0]))
    devices = structure.check(whole, "wrap", merged_text, "wrap", lines)
    capacitors = sum(1 for element in flat.elements if element.letter == "c")
    return devices, capacitors


def main() -> int:
    begin = time.monotonic()
    try:
        corner = cell_netlist(spice.Corner.from_env())
        level = bench.read_level(corner)
        whole = corner.seed is not None

        # band channel
        corner, leaves, on = channel.channel_corner(corner, {BAND}, level.bands)
        level = replace(level, leaves=leaves, channel=True)
        print(f"band {BAND}: {len(on[BAND])} band_array gate capacitors on, each with its channel simulated "
              f"({channel.SWITCH})", file=sys.stderr)

        deck = CoreDeck("core_reach", [(BAND, CODE, DRIFT, SETTLE, WINDOW)], START, (CODE,), whole)
        if not whole:
            nets, _ = bench.fine_lines(level, deck.line_codes)
            devices, capacitors = check_core(bench.build(deck, corner, level), leaves, nets)
            print(f"merged core matches {core.CORE} node by node: {devices:.0f} kit devices (m counted) "
                  f"and {capacitors} capacitors", file=sys.stderr)

        costs = {}
        results = bench.run([deck], corner, level, costs)
        _, _, _, frequency, power = results[deck.name][0]
        if not math.isfinite(frequency):
            raise CoreError(f"the ring does not run at band {BAND}, fine {CODE}, drift {DRIFT}")
    except (spice.SpiceError, osc.OscError, merge.MergeError, channel.ChannelError, CoreError,
            ValueError, OSError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        return 1

    cpu_minutes = bench.print_costs(costs)
    print(f"band {BAND}, fine {CODE}, drift {DRIFT}: {frequency / 1e9:.6f} GHz over {WINDOW} cycles from "
          f"{deck.windows[0][0]:.2f} ns, the period moving {deck.creep[0]:+.0f} ppm from the first half to the "
          f"second; core and bias {power:.3f} mW", file=sys.stderr)
    print(f"dco form: {'whole (mismatch sample)' if whole else 'merged'}; "
          f"{(time.monotonic() - begin) / 60:.1f} minutes, {cpu_minutes:.1f} CPU-minutes", file=sys.stderr)
    figure("fmax_ghz", frequency / 1e9)
    figure("cpu_minutes", cpu_minutes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
