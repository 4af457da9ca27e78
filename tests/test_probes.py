# Tests of the finger probes of the sweep testbenches
import pytest

from bench.probes import ROOT, ProbeError, assemble, devices, expand, map_fingers, read_spice

SCHEMATIC = """* pair and tail
.subckt pair vdd vss inp inn tail da db
xma da inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 $ matched
xmb db inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
xmt1 tail vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
xmt2 tail vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
xmt3 tail vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1
.ends pair
"""

EXTRACTED = """* pair, extracted
.subckt pair vdd vss inp inn tail da db
X0 da inp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
X1 tail inp da vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
X2 db inn tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
X3 db inn tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1
+ w=10 l=1
X4 vss vdd tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=2
X5 tail vdd vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=2
X6 tail vdd vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=0.5 l=2
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=1
Cw0 da db 1e-15
.ends pair
"""

TOP = """* top
xdut vdd vss inp inn tail da db pair
"""


def cell(text):
    return devices(read_spice(text)[1]["pair"])


def names(found):
    return {device: sorted(finger.name for finger in fingers) for device, fingers in found.items()}


def test_fingers_by_nets_and_size():
    print("mapping the schematic onto the extracted fingers")
    found = names(map_fingers(cell(SCHEMATIC), cell(EXTRACTED)))
    assert found == {"xma": ["x0", "x1"], "xmb": ["x2", "x3"], "xmt1": ["x4", "x5"], "xmt2": ["x4", "x5"],
                     "xmt3": ["x6"]}


def test_schematic_maps_to_itself():
    print("mapping the schematic onto itself")
    found = names(map_fingers(cell(SCHEMATIC), cell(SCHEMATIC)))
    assert found["xma"] == ["xma"] and found["xmt3"] == ["xmt3"] and found["xmt1"] == ["xmt1", "xmt2"]


def test_missing_device_fails():
    print("dropping both fingers of xmb")
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X2", "X3", "+")))
    with pytest.raises(ProbeError, match="xmb maps to no finger"):
        map_fingers(cell(SCHEMATIC), cell(text))


def test_other_size_fails():
    print("drawing the fingers of xmb 8 um wide")
    text = EXTRACTED.replace("X2 db inn tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10",
                             "X2 db inn tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=8").replace(
                             "+ w=10 l=1", "+ w=8 l=1")
    with pytest.raises(ProbeError, match="xmb .* another size: w=8 l=1"):
        map_fingers(cell(SCHEMATIC), cell(text))


def test_extra_finger_fails():
    print("adding a third finger to xma")
    text = EXTRACTED.replace("X7 vss vss vss vss", "X7 da inp tail vss")
    with pytest.raises(ProbeError, match="xma and its parallel twins have 2 fingers, the netlist 3"):
        map_fingers(cell(SCHEMATIC), cell(text))


def test_probe_lines():
    print("writing a margin and a current probe")
    top, cells = read_spice(TOP + EXTRACTED)
    schematics = read_spice(SCHEMATIC)[1]
    lines, fingers = expand("  ", "pa_mv", "margin", ["xdut.xma"], top, cells, schematics)
    assert lines == ["  let pa_mv = vector(2)",
                     "  let pa_mv[0] = @m.xdut.x0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x0.msky130_fd_pr__nfet_01v8[vdsat]",
                     "  let pa_mv[1] = -@m.xdut.x1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.msky130_fd_pr__nfet_01v8[vdsat]",
                     "  let pa_mv = vecmin(pa_mv) * 1000"]
    lines, fingers = expand("", "tail_ua", "current", ["xdut.xmt*"], top, cells, schematics)
    assert fingers == ["xdut.x4", "xdut.x5", "xdut.x6"]
    assert lines[0] == "let tail_ua = 0" and lines[-1] == "let tail_ua = tail_ua * 1e6" and len(lines) == 5


def test_part_of_parallel_devices_fails():
    print("probing one of two parallel tail devices")
    top, cells = read_spice(TOP + EXTRACTED)
    with pytest.raises(ProbeError, match="share fingers"):
        expand("", "tail_ua", "current", ["xdut.xmt1"], top, cells, read_spice(SCHEMATIC)[1])


def test_deck_takes_the_netlist(tmp_path):
    print("assembling a deck from a netlist and a fixture")
    (tmp_path / "pair.spice").write_text(SCHEMATIC)
    (tmp_path / "fixture.sp").write_text(TOP)
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    deck = tmp_path / "deck.sp"
    deck.write_text("* margins\n.lib models.lib tt\n.include pair.spice\n.include fixture.sp\n.control\nop\n"
                    "*probe pb_mv margin xdut.xmb\nprint pb_mv\n.endc\n.end\n")
    text, probes = assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", read_spice(SCHEMATIC)[1])
    lines = text.splitlines()
    assert lines[:3] == ["* margins", f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert lines[3:3 + len(TOP.splitlines())] == TOP.splitlines()
    assert "let pb_mv[1] = @m.xdut.x3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x3.msky130_fd_pr__nfet_01v8[vdsat]" in lines
    assert probes == ["pb_mv: xdut.xmb -> xdut.x2 xdut.x3"]


def test_nested_include_and_root(tmp_path):
    print("assembling a deck whose fixture includes the buffer and names the project's root")
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "buffer.sp").write_text(TOP + "* logic at $ROOT/build\n")
    (tmp_path / "bench" / "fixture.sp").write_text("* fixture\n.include buffer.sp\nvclk clk 0 0\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    deck = tmp_path / "bench" / "deck.sp"
    deck.write_text("* margins\n.include fixture.sp\n.control\nop\n*probe pb_mv margin xdut.xmb\nprint pb_mv\n.endc\n.end\n")
    text, probes = assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", read_spice(SCHEMATIC)[1])
    assert f"* logic at {ROOT}/build" in text.splitlines()
    assert "vclk clk 0 0" in text.splitlines()
    assert probes == ["pb_mv: xdut.xmb -> xdut.x2 xdut.x3"]


def test_missing_include_fails(tmp_path):
    print("assembling a deck whose fixture is missing")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    deck = tmp_path / "deck.sp"
    deck.write_text("* margins\n.include no_such_fixture.sp\n.end\n")
    with pytest.raises(OSError):
        assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", read_spice(SCHEMATIC)[1])


def test_unknown_device_fails():
    print("probing a device that the schematic lacks")
    top, cells = read_spice(TOP + EXTRACTED)
    with pytest.raises(ProbeError, match="no device xmc"):
        expand("", "c_mv", "margin", ["xdut.xmc"], top, cells, read_spice(SCHEMATIC)[1])
