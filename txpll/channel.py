"""Band gate capacitors with the channel simulated by the kit's own non-quasi-static model."""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

from txpll import merge, spice

BAND_CELL = "band_array"
SUFFIX = "__nqs"
SWITCH = "trnqsmod=1"


class ChannelError(ValueError):
    pass


def _device(line):
    """An X line as (instance, nets, cell)."""
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def is_gate_capacitor(line):
    """A kit MOSFET with its drain and source on one net, which only its gate can charge."""
    if not line or line[0].lower() != "x":
        return False
    _, nets, cell = _device(line)
    return cell.lower().startswith(merge.KIT_PREFIX) and len(nets) == 4 and nets[0] == nets[2]


def gate_capacitors(leaves, cell=BAND_CELL):
    """{instance: (kit device, drive line)} of the gate capacitors of one cell."""
    found = merge.subckts(leaves)
    if cell.lower() not in found:
        raise ChannelError(f"the netlist has no subcircuit {cell}")
    devices = {}
    for line in found[cell.lower()][1]:
        if is_gate_capacitor(line):
            instance, nets, device = _device(line)
            devices[instance] = (device.lower(), nets[0])
    if not devices:
        raise ChannelError(f"{cell} holds no gate capacitor")
    return devices


def drive_on(line, band, bits):
    """Whether a drive line is low, so that its gate capacitors are on, at a band code.

    drv_k follows band bit k, and drv_tn is on from the n-th code of the two top bits.
    """
    binary = re.fullmatch(r"drv_(\d+)", line)
    if binary and int(binary.group(1)) < bits - 2:
        return bool(band >> int(binary.group(1)) & 1)
    unary = re.fullmatch(r"drv_t([1-3])", line)
    if unary:
        return band >> (bits - 2) >= int(unary.group(1))
    raise ChannelError(f"gate capacitors on {line} follow no band bit")


def band_cell(band, cell=BAND_CELL):
    return f"{cell}_b{band}"


def channel_cell(leaves, band, bits, cell=BAND_CELL):
    """The cell at one band code, as its own subcircuit, with every gate capacitor that is on
    pointed at the channel copy of its device.

    Devices that are off keep the kit's quasi-static card. With the channel model their
    depletion charge would have to pass the channel too, which leaves an off device with little
    more than its overlap (0.20 against 2.16 fF for a 0.42 by 3.8 um nfet_01v8 at ss).
    """
    capacitors = gate_capacitors(leaves, cell)
    ports, body = merge.subckts(leaves)[cell.lower()]
    out = [f".subckt {band_cell(band, cell)} {' '.join(ports)}"]
    on = set()
    for line in body:
        words = line.split()
        if words[0] in capacitors and drive_on(capacitors[words[0]][1], band, bits):
            device = capacitors[words[0]][0]
            at = max(index for index, word in enumerate(words) if word.lower() == device)
            words[at] = device + SUFFIX
            on.add(words[0])
        out.append(" ".join(words))
    out.append(f".ends {band_cell(band, cell)}")
    return "\n".join(out) + "\n", on


def with_band_cell(level_text, band, cell=BAND_CELL):
    """A level's text with every call of the cell taken to its form at one band code."""
    out, count = [], 0
    for line in spice.joined_lines(level_text):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words and words[0][0].lower() == "x" and positional[-1].lower() == cell.lower():
            words[words.index(positional[-1])] = band_cell(band, cell)
            count += 1
        out.append(" ".join(words))
    if count == 0:
        raise ChannelError(f"the level calls no {cell}")
    return "\n".join(out) + "\n"


# Kit device copies

def model_files(header_text, folder):
    """The files that a deck header includes, in order, relative paths taken from folder."""
    files = []
    for line in header_text.splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
            path = Path(words[1])
            files.append(path if path.is_absolute() else Path(folder) / path)
    return files


def kit_definition(files, device):
    """(file, text) of one kit device subcircuit, from the one file among files that defines it."""
    opening = re.compile(rf"^\.subckt\s+{re.escape(device)}\s", re.IGNORECASE | re.MULTILINE)
    found = []
    for path in files:
        if not Path(path).is_file():
            raise ChannelError(f"the header includes {path}, which does not exist")
        text = Path(path).read_text(errors="replace")
        start = opening.search(text)
        if start is None:
            continue
        end = re.compile(r"^\.ends\b.*$", re.IGNORECASE | re.MULTILINE).search(text, start.end())
        if end is None:
            raise ChannelError(f"{device} in {path} has no .ends")
        found.append((path, text[start.start():end.end()]))
    if not found:
        raise ChannelError(f"no file of the header defines {device}")
    if len(found) > 1:
        raise ChannelError(f"{device} is defined in {', '.join(str(path) for path, _ in found)}")
    return found[0]


def kit_subckt(files, device):
    """The text of one kit device subcircuit, from the one file among files that defines it."""
    return kit_definition(files, device)[1] + "\n"


def nqs_subckt(text, device):
    """A copy of a kit device subcircuit, renamed, with trnqsmod=1 on its one MOSFET line.

    ngspice takes trnqsmod as an instance parameter of BSIM4, so the charge-deficit channel
    comes from the kit's own card. The copy keeps the original's name with SUFFIX, so that only
    the instances pointed at it change.
    """
    out, devices = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1].lower() != device.lower():
                raise ChannelError(f"the subcircuit is {words[1]}, not {device}")
            line = line.replace(words[1], device.lower() + SUFFIX, 1)
        elif words and words[0].lower().startswith(".ends"):
            line = f".ends {device.lower()}{SUFFIX}"
        elif words and words[0][0].lower() == "m":
            if "trnqsmod" in line.lower():
                raise ChannelError(f"{device} already sets trnqsmod on its device line")
            line = f"{line.rstrip()} {SWITCH}"
            devices += 1
        out.append(line)
    if not out or not out[0].lower().startswith(".subckt"):
        raise ChannelError(f"the text of {device} does not start with its .subckt line")
    if devices != 1:
        raise ChannelError(f"{device} holds {devices} MOSFET lines, not one")
    return "\n".join(out) + "\n"


def channel_netlist(leaves, header_text, folder, bands, bits, cell=BAND_CELL):
    """The leaf netlist followed by the cell's form at each band code and the channel copies of
    its gate capacitors' kit devices. Returns the text and {band: instances on}."""
    forms, on = [], {}
    for band in sorted(set(bands)):
        text, on[band] = channel_cell(leaves, band, bits, cell)
        forms.append(text)
    files = model_files(header_text, folder)
    devices = sorted({device for device, _ in gate_capacitors(leaves, cell).values()})
    copies = [nqs_subckt(kit_subckt(files, device), device) for device in devices]
    return leaves.rstrip("\n") + "\n\n" + "".join(forms) + "".join(copies), on


def channel_corner(corner, bands, bits, cell=BAND_CELL):
    """The corner with its netlist replaced by a copy in the run folder that holds the channel
    forms of the cell. Returns the corner, the copy's text and {band: instances on}."""
    text, on = channel_netlist(corner.netlist.read_text(errors="replace"), corner.header.read_text(errors="replace"),
                               corner.header.parent, bands, bits, cell)
    corner.run_dir.mkdir(parents=True, exist_ok=True)
    path = corner.run_dir / "cells_channel.spice"
    path.write_text(text)
    return dataclasses.replace(corner, netlist=path), text, on
