import itertools
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from glidetrack import netlist, plan, schematic
from glidetrack.netlist import Finger, NetlistError

from conftest import CASES, ROOT, SCHEMATIC_CASES as NEW

P, N = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"
# the cases whose plans still list their devices, with a schematic written from the plan
LISTED = ["pads_aoi211", "pads_nand3", "pads_nor4", "pads_oai211", "router_buffer", "router_interleaved", "router_nand2"]


def full(name):
    return f"sky130_gt_sc_gt9__{name}"


def case(name):
    return netlist.read(CASES / name / "gt9.spice", full(name))


def written(folder, *lines, cell="cut"):
    path = folder / "gt9.spice"
    path.write_text("\n".join([f".subckt {cell} A VGND VNB VPB VPWR Y", *lines, ".ends"]) + "\n")
    return path


def test_inv_1_reads_as_two_fingers():
    fingers = netlist.read(ROOT / "cells" / "inv_1" / "gt9.spice", full("inv_1"))
    assert fingers == [Finger("XMP", "XMP", "p", P, "A", "VPWR", "Y", "VPB", 1000, 150),
                       Finger("XMN", "XMN", "n", N, "A", "VGND", "Y", "VNB", 420, 190)]


def test_header_reads_sixteen_sleep_fingers_past_its_comment():
    fingers = netlist.read(ROOT / "cells" / "trimode_hdr_4" / "gt9.spice", full("trimode_hdr_4"))
    sleep = [finger for finger in fingers if finger.device == "XMS"]
    assert [finger.name for finger in sleep] == [f"XMS.{k}" for k in range(16)]
    assert {(finger.band, finger.width, finger.gate, finger.drain) for finger in sleep} == {("p", 2470, "GS", "VPWR")}
    assert len(fingers) == 24


def test_tap_reads_as_no_fingers():
    assert netlist.read(ROOT / "cells" / "tap_1" / "gt9.spice", full("tap_1")) == []


def test_m_gives_one_finger_each(tmp_path):
    path = written(tmp_path, f"XMP Y A VPWR VPB {P} w=1 l=0.15 m=3", f"XMN Y A VGND VNB {N} w=0.42 l=0.15 m=1")
    fingers = netlist.read(path, "cut")
    assert [finger.name for finger in fingers] == ["XMP.0", "XMP.1", "XMP.2", "XMN"]
    assert {finger.device for finger in fingers[:3]} == {"XMP"}


def test_continuation_comments_and_case(tmp_path):
    path = written(tmp_path, "* a comment line", f"xmp Y A VPWR", f"+ VPB {P} $ drawn first", "+ W = 0.84 L=0.15 ; sized",
                   f"MMN Y A VGND VNB {N} w=4.2e-1 l=.15", cell="cut")
    path.write_text(path.read_text().replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS"))
    fingers = netlist.read(path, "cut")
    assert [(finger.name, finger.band, finger.width, finger.length) for finger in fingers] == [
        ("xmp", "p", 840, 150), ("MMN", "n", 420, 150)]


def test_only_the_named_subckt_is_read(tmp_path):
    path = written(tmp_path, f"XMP Y A VPWR VPB {P} w=1 l=0.15")
    path.write_text(f".subckt other A Y\nX1 A Y inverter\n.ends\n" + path.read_text())
    assert [finger.name for finger in netlist.read(path, "cut")] == ["XMP"]


BAD = {
    "garbled line": (["XMP Y A VPWR VPB"], "XMP is an instance of VPB, which is no MOS device of the kit"),
    "line of no device": ([f"R1 Y A 1k"], "R1 Y A 1k is no MOS device line"),
    "nested subckt": ([".subckt inner A"], ".subckt inner A is no MOS device line"),
    "unknown model": ([f"MMP Y A VPWR VPB sky130_fd_pr__pfet_01v9 w=1 l=0.15"],
                      "MMP has model sky130_fd_pr__pfet_01v9, which is no MOS device of the kit"),
    "model of no kit": ([f"XMP Y A VPWR VPB nokit_fd_pr__pfet_01v8 w=1 l=0.15"],
                        "XMP is an instance of nokit_fd_pr__pfet_01v8, which is no MOS device of the kit"),
    "instance of a subckt": (["X1 A Y VGND VNB VPB VPWR inverter"], "X1 is an instance of inverter, which is no MOS device"),
    "three nodes": ([f"XMP Y A VPWR {P} w=1 l=0.15"], "XMP has 3 nodes, where a MOS device has drain, gate, source and body"),
    "missing w": ([f"XMP Y A VPWR VPB {P} l=0.15"], "XMP gives no w"),
    "missing l": ([f"XMP Y A VPWR VPB {P} w=1"], "XMP gives no l"),
    "w off the grid": ([f"XMP Y A VPWR VPB {P} w=0.421 l=0.15"], "XMP has w 0.421 um, which is off the 0.005 um grid"),
    "w just off the grid": ([f"XMP Y A VPWR VPB {P} w=0.4201 l=0.15"], "XMP has w 0.4201 um, which is off the 0.005 um grid"),
    "l off the grid": ([f"XMP Y A VPWR VPB {P} w=1 l=0.152"], "XMP has l 0.152 um, which is off the 0.005 um grid"),
    "w with a unit": ([f"XMP Y A VPWR VPB {P} w=1u l=0.15"], "XMP has w=1u, where a positive number of um is needed"),
    "w of zero": ([f"XMP Y A VPWR VPB {P} w=0 l=0.15"], "XMP has w=0, where a positive number of um is needed"),
    "nf": ([f"XMP Y A VPWR VPB {P} w=1 l=0.15 nf=2"], "XMP sets nf, which the generator does not draw"),
    "diffusion area": ([f"XMP Y A VPWR VPB {P} w=1 l=0.15 ad=0.2"], "XMP sets ad, which the generator does not draw"),
    "w twice": ([f"XMP Y A VPWR VPB {P} w=1 l=0.15 W=0.5"], "XMP sets w twice"),
    "fractional m": ([f"XMP Y A VPWR VPB {P} w=1 l=0.15 m=1.5"], "XMP has m=1.5, where a whole number of fingers is needed"),
    "m of zero": ([f"XMP Y A VPWR VPB {P} w=1 l=0.15 m=0"], "XMP has m=0, where a whole number of fingers is needed"),
    "word after the sizes": ([f"XMP Y A VPWR VPB {P} w=1 l=0.15 extra"], "XMP holds extra, where KEY=VALUE is needed"),
    "device twice": ([f"XMP Y A VPWR VPB {P} w=1 l=0.15", f"xmp Y A VPWR VPB {P} w=1 l=0.15"],
                     "device xmp is given twice, first on line 3"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_line_is_refused_naming_file_and_line(tmp_path, name):
    lines, problem = BAD[name]
    path = written(tmp_path, f"XMN Y A VGND VNB {N} w=0.42 l=0.15", *lines)
    with pytest.raises(NetlistError) as refused:
        netlist.read(path, "cut")
    message = str(refused.value)
    assert message.startswith(f"{path}:{len(lines) + 2}: ") and problem in message


@pytest.mark.parametrize("value, nm", [("0.425", 425), ("0.42", 420), ("1", 1000), ("2.47", 2470), ("0.15", 150)])
def test_sizes_on_the_grid_read(tmp_path, value, nm):
    path = written(tmp_path, f"XMP Y A VPWR VPB {P} w={value} l=0.15")
    assert netlist.read(path, "cut")[0].width == nm


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="no such schematic"):
        netlist.read(tmp_path / "nokit.spice", "cut")


def test_missing_subckt_is_refused(tmp_path):
    path = written(tmp_path, f"XMP Y A VPWR VPB {P} w=1 l=0.15")
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}: no .subckt other"):
        netlist.read(path, "other")


def test_unclosed_subckt_is_refused(tmp_path):
    path = written(tmp_path, f"XMP Y A VPWR VPB {P} w=1 l=0.15")
    path.write_text(path.read_text().replace(".ends\n", ""))
    with pytest.raises(NetlistError, match="has no .ends"):
        netlist.read(path, "cut")


def test_statements_join_continuations_and_keep_comments(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(f"* a note $ kept whole\nXMS Y GS VDD VDD\n+ {P} w = 1 $ role=sleep\n* between\n+ l=0.15 ; second\n$ alone\n")
    found = [(number, text.split(), comment) for number, text, comment in netlist.statements(path)]
    assert found == [(1, ["*", "a", "note", "$", "kept", "whole"], ""), (2, ["XMS", "Y", "GS", "VDD", "VDD", P, "w=1", "l=0.15"], "role=sleep second"),
                     (4, ["*", "between"], ""), (6, [], "alone")]


def test_a_schematic_that_is_not_text_is_refused_naming_it(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_bytes(b".subckt cut A Y\n\xff\n.ends\n")
    with pytest.raises(NetlistError, match=f"{re.escape(str(path))}: line 2 holds byte 0xff"):
        netlist.read(path, "cut")
    with pytest.raises(schematic.SchematicError, match=f"{re.escape(str(path))}: line 2 holds byte 0xff"):
        schematic.pins(path, "cut")


def test_pins_and_devices_come_from_one_reading_of_the_subckt(tmp_path):
    path = written(tmp_path, "*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O", f"XMP Y A VPWR VPB {P} w=1 l=0.15 $ role=sleep")
    path.write_text(path.read_text().replace(" Y\n", " Y $ the output\n", 1))
    assert schematic.pins(path, "cut")[-1] == ("Y", "O")
    assert [finger.name for finger in netlist.read(path, "cut")] == ["XMP"]
    path.write_text(path.read_text().replace(".ends\n", ""))
    with pytest.raises(schematic.SchematicError, match="has no .ends"):
        schematic.pins(path, "cut")


@pytest.mark.parametrize("name", NEW)
def test_new_case_reads_within_the_sizes_of_its_brief(name):
    fingers = case(name)
    assert fingers and len({finger.name for finger in fingers}) == len(fingers)
    for finger in fingers:
        assert finger.model == (P if finger.band == "p" else N)
        assert finger.body == ("VPB" if finger.band == "p" else "VNB")
        assert finger.length == 150
        assert (420 <= finger.width <= 1000) if finger.band == "p" else (420 <= finger.width <= 650)


@pytest.mark.parametrize("name", NEW)
def test_new_case_plan_names_its_folder_and_pins_of_its_schematic(name):
    data = tomllib.loads((CASES / name / "plan.toml").read_text())
    assert set(data) <= {"name", "domain", "pins", "order"}
    assert (data["name"], data["domain"]) == (name, "gated")
    ports = schematic.pins(CASES / name / "gt9.spice", full(name))
    supplies = ["VGND", "VNB", "VPB", "VPWR"]
    inputs = [port for port, direction in ports if direction == "I" and port not in supplies]
    outputs = [port for port, direction in ports if direction == "O"]
    assert [port for port, _ in ports] == inputs + supplies + outputs
    assert sorted(data["pins"]) == sorted(inputs + outputs)
    devices = {finger.device for finger in case(name)}
    for band, names in data.get("order", {}).items():
        assert band in ("p", "n") and set(names) <= devices


def test_schematic_cases_are_the_plans_that_list_no_ports():
    found = [path.parent.name for path in sorted(CASES.glob("*/plan.toml")) if "ports" not in tomllib.loads(path.read_text())]
    assert found == sorted(NEW)


@pytest.mark.parametrize("name", LISTED)
def test_listed_case_schematic_matches_its_plan(name):
    drawn = plan.load(CASES / name / "plan.toml")
    expected = sorted((device.band, device.model, device.gate, *sorted((device.source, device.drain)), device.width, device.length)
                      for device in drawn.devices for _ in range(device.fingers))
    found = sorted((finger.band, finger.model, finger.gate, *sorted((finger.source, finger.drain)), finger.width, finger.length)
                   for finger in case(name))
    assert found == expected


# each combinational case's inputs and its outputs as a function of them
LOGIC = {
    "router_aoi211": (["A1", "A2", "B1", "C1"], lambda a1, a2, b1, c1: {"Y": not (a1 and a2 or b1 or c1)}),
    "router_oai221": (["A1", "A2", "B1", "B2", "C1"], lambda a1, a2, b1, b2, c1: {"Y": not ((a1 or a2) and (b1 or b2) and c1)}),
    "router_majority": (["A", "B", "CIN"], lambda a, b, cin: {"COUT": a + b + cin >= 2}),
    "router_nand2": (["A", "B"], lambda a, b: {"Y": not (a and b)}),
    "strips_o2bb2ai": (["A1_N", "A2_N", "B1", "B2"], lambda a1, a2, b1, b2: {"Y": not ((not a1 or not a2) and (b1 or b2))}),
    # with EN low Y floats, and the 10 Mohm load that every output has holds it at half the supply
    "router_clocked_inverter": (["A", "EN"], lambda a, en: {"Y": (not a) if en else None}),
}
# from each time in ns the latch's D and GATE, and the Q that must stand before the next change
LATCH = [(0, 1, 1, 0), (10, 1, 0, 0), (15, 0, 0, 0), (30, 0, 1, 1), (40, 0, 0, 1), (45, 1, 0, 1), (60, 1, 1, 0)]


def test_case_logic_at_tt(tmp_path):
    """Every vector of each combinational case by operating point, and the latch by a transient, against the kit's models."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert kit.is_file(), f"no kit models at {kit}"
    deck = ["logic of the router cases", f'.lib "{kit}" tt', ".temp 25", "VDD VPWR 0 1.8", "VSS VGND 0 0", "VMID MID 0 0.9"]
    deck += [f".include {CASES / name / 'gt9.spice'}" for name in [*LOGIC, "router_tg_latch"]]
    checks = []
    for name, (inputs, function) in LOGIC.items():
        ports = [port for port, _ in schematic.pins(CASES / name / "gt9.spice", full(name))]
        for vector in itertools.product((0, 1), repeat=len(inputs)):
            tag = f"{name.removeprefix('router_')}_{''.join(map(str, vector))}"
            levels = dict(zip(inputs, vector))
            nets = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}
            nets |= {port: "VPWR" if levels[port] else "VGND" for port in inputs}
            for output, value in function(*vector).items():
                nets[output] = f"{tag}_{output}".lower()
                deck.append(f"R{tag}_{output} {nets[output]} MID 10meg")
                checks.append((nets[output], value))
            deck.append(f"X{tag} {' '.join(nets[port] for port in ports)} {full(name)}")
    deck.append(f"Xlatch D GATE VGND VGND VPWR VPWR Q {full('router_tg_latch')}")
    for index, source in ((0, "D"), (1, "GATE")):
        points, level = [], None
        for time, *levels in LATCH:
            if level is not None:
                points.append(f"{time}n {level}")
            level = 1.8 * levels[index]
            points.append(f"{time + 0.1}n {level}" if points else f"0 {level}")
        deck.append(f"V{source} {source} 0 PWL({' '.join(points)})")
    deck.append("CQ Q 0 2f")
    deck += [".control", "op"] + [f"print v({net})" for net, _ in checks] + ["tran 0.02n 70n"]
    # Q just before each change of the inputs
    ends = [time for time, *_ in LATCH[1:]] + [70]
    deck += [f"meas tran q{k} find v(Q) at={end - 1}n" for k, end in enumerate(ends)] + [".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "logic.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "logic.sp"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=tmp_path)
    errors = [line for line in done.stdout.splitlines() if line.lower().startswith("error")]
    assert done.returncode == 0 and not errors, done.stdout[-2000:]
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(?:v\()?([a-z0-9_]+)\)? *= *([-+0-9.eE]+)", done.stdout)}
    for net, value in checks:
        assert net in found, f"no level of {net} in the log"
        wanted = 0.9 if value is None else 1.8 if value else 0.0
        assert found[net] == pytest.approx(wanted, abs=0.05), net
    for k, (*_, q) in enumerate(LATCH):
        assert f"q{k}" in found, f"no measure q{k} in the log"
        assert found[f"q{k}"] == pytest.approx(1.8 * q, abs=0.05), f"Q before change {k + 1} of the latch's inputs"
