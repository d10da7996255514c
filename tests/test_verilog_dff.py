import re
import subprocess

import pytest

from conftest import ROOT

LIBRARIES = ("gt9", "gt12")
RISING = "if (clock === 1'b0 && CLK === 1'b1)"
FALLING = "if (clock === 1'b1 && CLK === 1'b0)"

# CLK, D and VPWR at each step, one input changing at a time
EDGES = [("0", "0", "1"), ("1", "0", "1"), ("1", "1", "1"), ("0", "1", "1"), ("0", "0", "1"), ("0", "1", "1"),
         ("1", "1", "1"), ("1", "0", "1"), ("0", "0", "1"), ("0", "1", "1"), ("0", "0", "1"), ("1", "0", "1"),
         ("1", "1", "1"), ("0", "1", "1"), ("1", "1", "1"), ("0", "1", "1")]
# drowsy (VPWR at x) keeps the bit, sleep (VPWR at 0) loses it, and an edge on an unpowered flop stores nothing
SUPPLY = [("0", "1", "x"), ("0", "0", "x"), ("0", "0", "1"), ("0", "0", "0"), ("0", "0", "1"), ("1", "0", "1"),
          ("0", "0", "1"), ("0", "1", "1"), ("0", "1", "x"), ("1", "1", "x"), ("1", "1", "1"), ("0", "1", "1"),
          ("1", "1", "1")]


def expected(steps, supplied):
    """Q after each step: D taken at each rising edge of CLK only, held otherwise."""
    stored, clock, shown = "x", None, []
    for clk, d, vpwr in steps:
        powered = not supplied or vpwr == "1"
        if supplied and vpwr not in ("1", "x"):
            stored = "x"
        if clock == "0" and clk == "1":
            stored = d if powered else "x"
        clock = clk
        shown.append(stored if powered else "x")
    return shown


def bench_text(module, steps, supplied):
    lines = ["`timescale 1ns / 1ps", "module dff_model_tb;", "    reg clk, d, vpwr;", "    wire q;"]
    if supplied:
        lines.append(f"    {module} dut (.CLK(clk), .D(d), .VGND(1'b0), .VNB(1'b0), .VPB(vpwr), .VPWR(vpwr), .Q(q));")
    else:
        lines.append(f"    {module} dut (.CLK(clk), .D(d), .Q(q));")
    lines += ["    initial begin"]
    before = (None, None, None)
    for number, step in enumerate(steps):
        changes = [f"{name} = 1'b{value};" for name, value, old in zip(("clk", "d", "vpwr"), step, before) if value != old]
        lines.append(f"        {' '.join(changes)} #1 $display(\"step {number} %b\", q);")
        before = step
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def shown(model, library, steps, supplied, tmp_path):
    """Q after each step, as iverilog simulates the model file."""
    bench = tmp_path / "dff_model_tb.v"
    bench.write_text(bench_text(f"sky130_gt_sc_{library}__dff_1", steps, supplied))
    binary = tmp_path / "dff_model"
    defines = ["-DUSE_POWER_PINS"] if supplied else []
    subprocess.run(["iverilog", *defines, "-o", str(binary), str(model), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    found = re.findall(r"(?m)^step (\d+) (\w)$", output)
    assert [int(number) for number, _ in found] == list(range(len(steps)))
    return [value for _, value in found]


def mismatches(model, library, steps, supplied, tmp_path):
    return [(number, step, got, want) for number, (step, got, want)
            in enumerate(zip(steps, shown(model, library, steps, supplied, tmp_path), expected(steps, supplied))) if got != want]


def swapped(library, tmp_path):
    text = (ROOT / "verilog" / f"{library}.v").read_text()
    assert text.count(RISING) == 1
    path = tmp_path / f"{library}_falling.v"
    path.write_text("// deliberate test bug: dff_1 takes D at the falling edge of CLK\n" + text.replace(RISING, FALLING))
    return path


@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("supplied", [False, True])
def test_dff_takes_d_at_the_rising_edge_only(tmp_path, library, supplied):
    assert mismatches(ROOT / "verilog" / f"{library}.v", library, EDGES, supplied, tmp_path) == []


@pytest.mark.parametrize("library", LIBRARIES)
def test_dff_keeps_its_bit_in_drowsy_only(tmp_path, library):
    assert mismatches(ROOT / "verilog" / f"{library}.v", library, EDGES + SUPPLY, True, tmp_path) == []


@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("supplied", [False, True])
def test_dff_with_the_edge_swapped_fails(tmp_path, library, supplied):
    missed = mismatches(swapped(library, tmp_path), library, EDGES, supplied, tmp_path)
    # the first rising edge stores nothing, and the first falling edge stores D
    assert {1, 3} <= {number for number, *_ in missed}


def test_reference_of_the_check():
    assert expected(EDGES, False) == ["x", "0", "0", "0", "0", "0", "1", "1", "1", "1", "1", "0", "0", "0", "1", "1"]
    assert expected(SUPPLY, True)[:6] == ["x", "x", "x", "x", "x", "0"]
