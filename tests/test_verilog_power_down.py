import re
import subprocess

import pytest

from conftest import CASES, ROOT

LIBRARIES = ("gt9", "gt12")
HEADERS = ("trimode_hdr_1", "trimode_hdr_4")

# Q of the flops written 1 and 0, read in active after each disturbance
EXPECTED = {
    "written": "10",
    "vdd off": "xx",
    "vdd off, controls held": "xx",
    "vdd unknown": "xx",
    "vdd off in drowsy": "xx",
    "sleep unknown": "xx",
    "drowsy unknown": "xx",
    "drowsy": "10",
    "sleep": "xx",
    "drowsy unknown in active": "10",
}

HEADER_BEFORE = """    assign VPWR = (VDD !== 1'b1 || VGND !== 1'b0) ? 1'bx :
                  (SLEEP === 1'b0) ? 1'b1 :
                  (SLEEP === 1'b1 && DROWSY === 1'b0) ? 1'b0 : 1'bx;
"""


def read_back(model, library, header, tmp_path):
    """Q of both flops after each phase of the bench, as iverilog simulates the model file."""
    binary = tmp_path / "power_down"
    prefix = f"sky130_gt_sc_{library}__"
    subprocess.run(["iverilog", "-DUSE_POWER_PINS", f"-DHEADER={prefix}{header}", f"-DINVERTER={prefix}inv_1",
                    f"-DFLOP={prefix}dff_1", "-o", str(binary), str(model), str(CASES / "benches" / "power_down_tb.v")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    phases = re.findall(r"(?m)^([a-z ,]+): ([01xz]{2})$", output)
    assert [name for name, _ in phases] == list(EXPECTED)
    return dict(phases)


def wrong_phases(model, library, header, tmp_path):
    return {name: got for name, got in read_back(model, library, header, tmp_path).items() if got != EXPECTED[name]}


def header_driving_x_when_off(library, tmp_path):
    text = (ROOT / "verilog" / f"{library}.v").read_text()
    blocks = re.findall(r"(?s)(?<=    output VPWR;\n\n).*?assign VPWR = [^;]*;\n", text)
    assert len(blocks) == len(HEADERS)
    for block in blocks:
        text = text.replace(block, HEADER_BEFORE)
    path = tmp_path / f"{library}_x_when_off.v"
    path.write_text("// deliberate test bug: the headers drive VPWR to x while VDD is off or a control is unknown\n"
                    "// as the models did before, and dff_1 keeps its bit on that x\n" + text)
    return path


@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("header", HEADERS)
def test_flop_loses_its_bit_unless_drowsy_or_active(tmp_path, library, header):
    assert wrong_phases(ROOT / "verilog" / f"{library}.v", library, header, tmp_path) == {}


@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("header", HEADERS)
def test_header_driving_x_when_off_keeps_the_bit(tmp_path, library, header):
    wrong = wrong_phases(header_driving_x_when_off(library, tmp_path), library, header, tmp_path)
    # with CLK and D at x while VDD is off, the flop stores x whichever rail it sees
    assert wrong == {"vdd off, controls held": "10", "vdd unknown": "10", "vdd off in drowsy": "10",
                     "sleep unknown": "10", "drowsy unknown": "10"}
