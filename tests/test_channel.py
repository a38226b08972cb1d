import os
import re
from pathlib import Path

import numpy as np
import pytest

from txpll import channel, merge, spice

BAND = """\
.subckt band_array outp outn band_7 band_6 band_0 vdd vss
xmi0n band_b_0 band_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xmd0n drv_0 band_b_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xc0p drv_0 outp drv_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.8 m=2 mult=2
xc0n drv_0 outn
+ drv_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 m=1
xct2p drv_t2 outp drv_t2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.8 m=32 mult=32
cw_outp outp vss 12f
.ends band_array
"""

UNIT = """\
.subckt fine_unit outp outn bit vdd vss
xc0 bit outp bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=1
.ends fine_unit
"""

KIT = """\
* two devices of a made-up model file
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = 0
+ delvto = 0
.model nshort_model.1 nmos
+ level = 54 trnqsmod = 0
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
.model nlowvt_model.1 nmos
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
.ends sky130_fd_pr__pfet_01v8
"""


def _kit(tmp_path, text=KIT):
    folder = tmp_path / "kit"
    folder.mkdir(exist_ok=True)
    (folder / "params.spice").write_text(".param sw_vth0 = 0\n")
    (folder / "fets.spice").write_text(text)
    return f'.include {folder / "params.spice"}\n.include "kit/fets.spice"\n.temp 27\n'


def test_gate_capacitors_are_the_devices_with_drain_on_source():
    assert channel.gate_capacitors(BAND) == {"xc0p": ("sky130_fd_pr__nfet_01v8_lvt", "drv_0"),
                                             "xc0n": ("sky130_fd_pr__nfet_01v8", "drv_0"),
                                             "xct2p": ("sky130_fd_pr__nfet_01v8_lvt", "drv_t2")}
    with pytest.raises(channel.ChannelError, match="no gate capacitor"):
        channel.gate_capacitors(UNIT.replace("fine_unit", "band_array").replace("xc0 bit outp bit", "xc0 bit outp vss"))
    with pytest.raises(channel.ChannelError, match="no subcircuit band_array"):
        channel.gate_capacitors(UNIT)


def test_drive_lines_follow_their_band_bits():
    assert [channel.drive_on("drv_0", band, 8) for band in (0, 1, 2, 255)] == [False, True, False, True]
    assert [channel.drive_on("drv_5", band, 8) for band in (31, 32, 63, 64)] == [False, True, True, False]
    # drv_t2 is on from code 128, whatever the low bits
    assert [channel.drive_on("drv_t2", band, 8) for band in (127, 128, 191, 255)] == [False, True, True, True]
    assert [channel.drive_on("drv_t1", band, 8) for band in (63, 64)] == [False, True]
    for line in ("drv_6", "drv_t4", "drive_0", "drv_x"):
        with pytest.raises(channel.ChannelError, match="no band bit"):
            channel.drive_on(line, 0, 8)


def test_band_form_switches_only_the_devices_that_are_on():
    text, on = channel.channel_cell(BAND, 129, 8)
    cell = merge.subckts(text)["band_array_b129"]
    cells = {line.split()[0]: line.split()[5] for line in cell[1] if line.startswith("x")}
    assert on == {"xc0p", "xc0n", "xct2p"}
    assert cells == {"xmi0n": "sky130_fd_pr__nfet_01v8", "xmd0n": "sky130_fd_pr__nfet_01v8",
                     "xc0p": "sky130_fd_pr__nfet_01v8_lvt__nqs", "xc0n": "sky130_fd_pr__nfet_01v8__nqs",
                     "xct2p": "sky130_fd_pr__nfet_01v8_lvt__nqs"}
    assert cell[0] == merge.subckts(BAND)["band_array"][0]
    # at band 128 the LSB is off and keeps the kit's quasi-static card, and at 1 the unary cell
    text, on = channel.channel_cell(BAND, 128, 8)
    assert on == {"xct2p"} and "xc0p drv_0 outp drv_0 vss sky130_fd_pr__nfet_01v8_lvt w=1" in text
    assert channel.channel_cell(BAND, 1, 8)[1] == {"xc0p", "xc0n"}
    assert channel.channel_cell(BAND, 0, 8)[1] == set()


def test_level_calls_the_band_form():
    level = ".subckt dco outp outn\nxb1 s1p s1n b7 b6 b0 vdd vss band_array\nxb2 s2p s2n\n+ b7 b6 b0 vdd vss band_array\n" \
            "xf0 s1p s1n f0 vdd vss fine_unit\n.ends dco\n"
    text = channel.with_band_cell(level, 63)
    assert "xb1 s1p s1n b7 b6 b0 vdd vss band_array_b63" in text
    assert "xb2 s2p s2n b7 b6 b0 vdd vss band_array_b63" in text and "fine_unit" in text
    with pytest.raises(channel.ChannelError, match="calls no band_array"):
        channel.with_band_cell(".subckt dco a\n.ends dco\n", 63)


def test_model_files_from_the_header(tmp_path):
    header = _kit(tmp_path)
    assert channel.model_files(header, tmp_path) == [tmp_path / "kit" / "params.spice",
                                                     tmp_path / "kit" / "fets.spice"]


def test_kit_subckt_is_found_once(tmp_path):
    files = channel.model_files(_kit(tmp_path), tmp_path)
    text = channel.kit_subckt(files, "sky130_fd_pr__nfet_01v8")
    assert text.startswith(".subckt  sky130_fd_pr__nfet_01v8 ") and text.rstrip().endswith(".ends sky130_fd_pr__nfet_01v8")
    assert "nlowvt_model" not in text
    with pytest.raises(channel.ChannelError, match="no file of the header defines"):
        channel.kit_subckt(files, "sky130_fd_pr__nokit_01v8")
    with pytest.raises(channel.ChannelError, match="is defined in"):
        channel.kit_subckt(files + files[1:], "sky130_fd_pr__nfet_01v8")
    with pytest.raises(channel.ChannelError, match="does not exist"):
        channel.kit_subckt([tmp_path / "kit" / "missing.spice"], "sky130_fd_pr__nfet_01v8")


def test_nqs_copy_switches_only_its_device_line(tmp_path):
    files = channel.model_files(_kit(tmp_path), tmp_path)
    original = channel.kit_subckt(files, "sky130_fd_pr__nfet_01v8")
    copy = channel.nqs_subckt(original, "sky130_fd_pr__nfet_01v8")
    lines = copy.splitlines()
    assert lines[0] == ".subckt  sky130_fd_pr__nfet_01v8__nqs  d g s b  mult=1"
    assert lines[-1] == ".ends sky130_fd_pr__nfet_01v8__nqs"
    assert [line for line in lines if "trnqsmod=1" in line] == [
        "Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} trnqsmod=1"]
    # every other line is the kit's own, the model card's trnqsmod = 0 included
    assert [line for line in lines[1:-1] if "trnqsmod=1" not in line] == [
        line for line in original.splitlines()[1:-1] if not line.startswith("M")]


def test_nqs_copy_refuses_a_garbled_device():
    two = KIT.split(".subckt  sky130_fd_pr__nfet_01v8_lvt")[0].replace("* + deltox = 0", "Mextra d g s b m l=1 w=1")
    with pytest.raises(channel.ChannelError, match="2 MOSFET lines"):
        channel.nqs_subckt(two.split("\n", 1)[1], "sky130_fd_pr__nfet_01v8")
    with pytest.raises(channel.ChannelError, match="0 MOSFET lines"):
        channel.nqs_subckt(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(channel.ChannelError, match="already sets trnqsmod"):
        channel.nqs_subckt(".subckt sky130_fd_pr__nfet_01v8 d g s b\nM1 d g s b n trnqsmod=1\n.ends\n",
                           "sky130_fd_pr__nfet_01v8")
    with pytest.raises(channel.ChannelError, match="not sky130_fd_pr__nfet_01v8"):
        channel.nqs_subckt(".subckt sky130_fd_pr__pfet_01v8 d g s b\nM1 d g s b p\n.ends\n",
                           "sky130_fd_pr__nfet_01v8")


def test_channel_netlist_adds_the_forms_and_copies(tmp_path):
    header = _kit(tmp_path)
    text, on = channel.channel_netlist(UNIT + BAND, header, tmp_path, {0, 128, 129}, 8)
    assert on == {0: set(), 128: {"xct2p"}, 129: {"xc0p", "xc0n", "xct2p"}}
    cells = merge.subckts(text)
    assert set(cells) == {"fine_unit", "band_array", "band_array_b0", "band_array_b128", "band_array_b129",
                          "sky130_fd_pr__nfet_01v8__nqs", "sky130_fd_pr__nfet_01v8_lvt__nqs"}
    # the netlist's own cells are unchanged, the fine unit's nfet_01v8 too
    assert cells["fine_unit"] == merge.subckts(UNIT)["fine_unit"]
    assert cells["band_array"] == merge.subckts(BAND)["band_array"]
    assert cells["band_array_b0"][1] == cells["band_array"][1]
    assert len(re.findall("trnqsmod=1", text)) == 2


def test_channel_netlist_fails_without_its_inputs(tmp_path):
    header = _kit(tmp_path)
    with pytest.raises(channel.ChannelError, match="no subcircuit band_array"):
        channel.channel_netlist(UNIT, header, tmp_path, {0}, 8)
    with pytest.raises(merge.MergeError, match="defined twice"):
        channel.channel_netlist(BAND + UNIT + BAND.replace("l=0.15", "l=0.3", 1), header, tmp_path, {0}, 8)
    with pytest.raises(channel.ChannelError, match="no file of the header defines"):
        channel.channel_netlist(BAND, ".temp 27\n", tmp_path, {0}, 8)
    no_lvt = KIT.split(".subckt  sky130_fd_pr__nfet_01v8_lvt")[0]
    with pytest.raises(channel.ChannelError, match="sky130_fd_pr__nfet_01v8_lvt"):
        channel.channel_netlist(BAND, _kit(tmp_path, no_lvt), tmp_path, {0}, 8)
    with pytest.raises(channel.ChannelError, match="drv_9 follow no band bit"):
        channel.channel_netlist(BAND.replace("drv_t2", "drv_9"), header, tmp_path, {0}, 8)


def test_channel_corner_writes_the_run_folder(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(_kit(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(UNIT + BAND)
    corner = spice.Corner("tt", "tt", 1.8, 27.0, None, header, netlist, tmp_path / "run", tmp_path)
    moved, text, on = channel.channel_corner(corner, [255], 8)
    assert moved.netlist == tmp_path / "run" / "cells_channel.spice" and moved.header == header
    assert moved.netlist.read_text() == text and "band_array_b255" in text and len(on[255]) == 3
    assert netlist.read_text() == UNIT + BAND


# Kit device driven at 1 GHz around 1.5 V with source and drain at 0 V, at tt

def _gate_currents(tmp_path, lengths):
    """{length: (change of the gate current's fundamental, lag in s)} of the channel copy."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    device = "sky130_fd_pr__nfet_01v8"
    copy = channel.nqs_subckt(channel.kit_subckt([models / "continuous" / "models_fet.spice"], device), device)
    (tmp_path / "copy.spice").write_text(copy)
    size = "w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1"
    lines, currents = [], []
    for number, length in enumerate(lengths):
        for form, cell in (("quasi", device), ("nqs", device + channel.SUFFIX)):
            lines.append(f"v{form}{number} g{form}{number} 0 sin(1.5 0.1 1g)")
            lines.append(f"x{form}{number} 0 g{form}{number} 0 0 {cell} {size.format(length=length)}")
            currents.append(f"let i{form}{number} = -i(v{form}{number})")
    names = " ".join(line.split()[1] for line in currents)
    deck = "\n".join(["single gate capacitors with and without their channel",
                      f".lib {models / 'sky130.lib.spice'} tt", f".include {tmp_path / 'copy.spice'}", ".temp 27",
                      *lines, ".control", "set num_threads=1", "set wr_singlescale", "tran 1p 6n 0 1p", "linearize",
                      *currents, f"wrdata wave.txt {names}", 'echo "RESULT done 1"', ".endc", ".end", ""])
    spice.run(deck, "gates", tmp_path)
    data = spice.read_wrdata(tmp_path / "gates" / "wave.txt")
    # three whole cycles after the start
    inside = (data[:, 0] >= 3e-9) & (data[:, 0] < 6e-9 - 1e-13)
    rotation = np.exp(-2j * np.pi * 1e9 * data[inside, 0])
    found = {}
    for number, length in enumerate(lengths):
        quasi, nqs = (2 * np.mean(data[inside, 1 + 2 * number + form] * rotation) for form in (0, 1))
        found[length] = (abs(nqs) / abs(quasi) - 1, np.angle(quasi / nqs) / (2 * np.pi) * 1e-9)
    return found


def test_kit_channel_copy_known_answer(tmp_path):
    found = _gate_currents(tmp_path, (3.8, 0.8))
    # 0.42 by 3.8 um: the fundamental of the gate current falls by 5.0% and lags by 47 ps
    change, lag = found[3.8]
    assert -0.065 < change < -0.035
    assert 40e-12 < lag < 55e-12
    # 0.8 um: the channel is nearly invisible, since it grows with the length squared
    change, lag = found[0.8]
    assert -0.004 < change < 0
    assert 1e-12 < lag < 3.5e-12
