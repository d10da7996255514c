import importlib.util
import subprocess

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("fo4_sweep", ROOT / "studies" / "fo4_inv_1" / "sweep.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

OUTPUT = CASES / "fo4_sweep" / "fo4_output.txt"


def point(label, mean_tt, skew_tt=0.1, skew_ss=0.1, sites=4):
    corners = {"tt": {"rise_ps": mean_tt + 10, "fall_ps": mean_tt - 10, "fo4_skew": skew_tt},
               "ss": {"rise_ps": 1.6 * mean_tt, "fall_ps": 1.6 * mean_tt, "fo4_skew": skew_ss}}
    return sweep.Point(label, 1, 1.0, 0.42, 0.19, sites * 0.46, sites, corners)


def test_figures_are_read_from_the_deck_output():
    figures = sweep.read_figures(OUTPUT)
    assert figures["rise_ps"] == 130.738 and figures["switching_fj"] == 42.6157
    assert set(figures) == set(sweep.FIGURES)


@pytest.mark.parametrize("change, reason", [
    (("switching_fj = 42.6157\n", ""), "switching_fj is missing"),
    (("fo4_skew = 0.13899", "fo4_skew = 0.13.899"), "is not a number"),
    (("fall_ps = 113.748", "fall_ps = nan"), "is not finite"),
    (("cycle_charge ", "Error: measure  cycle_charge  failed! "), "failed"),
    (("Circuit:", "Error: no such vector rise_ps\nCircuit:"), "no such vector"),
])
def test_a_missing_or_garbled_figure_or_a_failure_in_the_output_fails(tmp_path, change, reason):
    path = tmp_path / "fo4.log"
    text = OUTPUT.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change))
    with pytest.raises(sweep.SweepError, match=reason):
        sweep.read_figures(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no such log"):
        sweep.read_figures(tmp_path / "fo4.log")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_skew_at_the_margin_meets_and_just_past_it_does_not(corner):
    at = point("at", 120)
    at.corners[corner]["fo4_skew"] = 0.18
    past = point("past", 120)
    past.corners[corner]["fo4_skew"] = 0.1801
    assert sweep.meets(at) and not sweep.meets(past)


def test_a_point_without_both_corners_fails():
    lone = point("lone", 120)
    del lone.corners["ss"]
    with pytest.raises(sweep.SweepError, match="not tt and ss"):
        sweep.meets(lone)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_mean_delay_is_chosen_in_either_order(order):
    points = [point("slow", 130), point("fast", 120)][::order]
    assert sweep.choose(points).label == "fast"


@pytest.mark.parametrize("order", [1, -1])
def test_a_faster_sizing_past_the_margin_is_passed_over(order):
    points = [point("fast", 110, skew_ss=0.1801), point("slow", 130)][::order]
    assert sweep.choose(points).label == "slow"


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_sites_within_the_width_gain_are_taken(order):
    points = [point("wide", 100, sites=5), point("narrow", 105, sites=4)][::order]
    assert sweep.choose(points).label == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_sites_just_past_the_width_gain_are_not_taken(order):
    points = [point("wide", 100, sites=5), point("narrow", 105.1, sites=4)][::order]
    assert sweep.choose(points).label == "wide"


def test_no_sizing_within_the_margin_fails():
    with pytest.raises(sweep.SweepError, match="no sizing meets"):
        sweep.choose([point("a", 100, skew_tt=0.19), point("b", 110, skew_ss=0.2)])


def test_kit_width_is_read_for_the_named_macro_only():
    lef = CASES / "fo4_sweep" / "kit.lef"
    assert sweep.kit_width(lef, "sky130_fd_sc_hd__inv_1") == 1.38
    assert sweep.kit_width(lef, "sky130_fd_sc_hd__inv_12") == 5.98
    with pytest.raises(sweep.SweepError, match="no SIZE"):
        sweep.kit_width(lef, "sky130_fd_sc_hd__inv_2")
    with pytest.raises(sweep.SweepError, match="no SIZE"):
        sweep.kit_width(lef, "nokit_inv_1")


def test_schematic_writes_one_line_for_each_finger():
    lines = sweep.schematic((2, 0.7, 0.42, 0.19)).splitlines()
    assert lines[1:4] == ["XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15",
                          "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15",
                          "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.19"]
    assert not any(" m=" in line for line in lines)


def test_a_sizing_is_drawn_from_a_plan_in_a_folder_of_its_name(tmp_path):
    sizing = (1, 1.00, 0.42, 0.19)
    width, sites = sweep.draw(sizing, tmp_path / sweep.label_of(sizing))
    assert (width, sites) == (1.38, 3)
    assert (tmp_path / sweep.label_of(sizing) / "sky130_gt_sc_gt9__inv_1.gds").is_file()


INPUT = ROOT / "studies" / "fo4_inv_1" / "input_capacitance.awk"
EXTRACTED = CASES / "fo4_sweep" / "inv_1_extracted.spice"


def input_capacitance(path):
    return subprocess.run(["awk", "-f", str(INPUT), str(path)], capture_output=True, text=True)


def test_the_input_capacitance_is_the_gate_oxide_and_the_wiring_on_a():
    # 1.0 x 0.15 um at 8.163 fF/um2, 0.42 x 0.19 um at 8.325 fF/um2, and 0.03 + 0.15 fF on A
    result = input_capacitance(EXTRACTED)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "2.0688\n"


@pytest.mark.parametrize("change, expected", [
    (("Cw1 VNB A", "Cw1 A VNB"), "2.0688\n"),
    (("Cw2 VNB Y 1e-16", "Cw2 VNB A 1e-16"), "2.1688\n"),
    (("Cw0 A VGND 3e-17", "Cw0 Y VGND 3e-17"), "2.0388\n"),
])
def test_only_capacitors_on_a_count_whichever_node_they_name_first(tmp_path, change, expected):
    path = tmp_path / "inv_1.spice"
    path.write_text(EXTRACTED.read_text().replace(*change))
    assert input_capacitance(path).stdout == expected


@pytest.mark.parametrize("change, reason", [
    (("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt "), "no oxide capacitance for sky130_fd_pr__nfet_01v8_lvt"),
    ((" l=0.19", ""), "no plain w and l on X1"),
    (("w=0.42", "w=0.42u"), "no plain w and l on X1"),
    (("3e-17", "3e-17f"), "the value of Cw0 is not a plain number"),
])
def test_a_garbled_device_or_capacitor_fails(tmp_path, change, reason):
    path = tmp_path / "inv_1.spice"
    text = EXTRACTED.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change))
    result = input_capacitance(path)
    assert result.returncode != 0 and result.stdout == ""
    assert reason in result.stderr


def test_a_netlist_with_no_device_or_no_file_fails(tmp_path):
    path = tmp_path / "inv_1.spice"
    path.write_text("".join(line + "\n" for line in EXTRACTED.read_text().splitlines() if not line.startswith("X")))
    result = input_capacitance(path)
    assert result.returncode != 0 and "no device" in result.stderr
    assert input_capacitance(tmp_path / "none.spice").returncode != 0
