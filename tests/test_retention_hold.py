import importlib.machinery
import importlib.util
import math

import pytest

from conftest import ROOT

loader = importlib.machinery.SourceFileLoader("retention_hold", str(ROOT / "studies" / "retention_hold" / "run"))
spec = importlib.util.spec_from_loader("retention_hold", loader)
hold = importlib.util.module_from_spec(spec)
loader.exec_module(hold)

CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}


def figures(**changes):
    """Figures of a run at tt as the study's lines print them, with a rail of about 1.28 ms."""
    values = {"drowsy_dc_vpwr": 1.53624, "retention_vpwr_error": 0.44, "retained": 1,
              "study_rail_conductance": 3.6e-10, "study_rail_capacitance": 4.61e-13,
              "study_header_conductance": 2.87e-10, "study_header_current": 1.364e-11,
              "study_crossing0": 5.206943e-3, "study_crossing1": 6.255066e-3, "study_crossing2": 7.241067e-3}
    return values | changes


def log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_settling_of_a_bare_diode_has_a_closed_form():
    capacitance, current, conductance, start, level = 0.5e-12, 14e-12, 0.3e-9, 0.26, 0.01
    slope = current / conductance
    expected = capacitance / conductance * math.log(math.expm1(start / slope) / math.expm1(level / slope))
    assert hold.settling(capacitance, current, conductance, 0, start, level) == pytest.approx(expected, rel=1e-6)


def test_settling_of_a_linear_rail_is_exponential():
    # MS's current is negligible, so the block's conductance alone discharges the rail
    found = hold.settling(1e-12, 1e-21, 1e-18, 1e-9, 0.2, 0.01)
    assert found == pytest.approx(1e-3 * math.log(20), rel=1e-4)


def test_settling_slows_with_less_block_conductance():
    faster = hold.settling(0.46e-12, 13.6e-12, 0.287e-9, 0.073e-9, 0.264, 0.01)
    slower = hold.settling(0.46e-12, 13.6e-12, 0.287e-9, 0.0, 0.264, 0.01)
    assert slower > faster


@pytest.mark.parametrize("arguments", [(0, 1e-11, 3e-10, 7e-11, 0.26, 0.01), (5e-13, 0, 3e-10, 7e-11, 0.26, 0.01),
                                       (5e-13, 1e-11, 0, 7e-11, 0.26, 0.01), (5e-13, 1e-11, 3e-10, -1e-12, 0.26, 0.01),
                                       (5e-13, 1e-11, 3e-10, 7e-11, 0.01, 0.01), (5e-13, 1e-11, 3e-10, 7e-11, 0.26, 0)])
def test_settling_refuses_a_rail_that_cannot_settle(arguments):
    with pytest.raises(hold.StudyError, match="no settling"):
        hold.settling(*arguments)


def test_settling_beyond_the_step_count_fails():
    # a 1 mV slope and no block conductance take about a thousand time constants from 1 V
    with pytest.raises(hold.StudyError, match="does not come within"):
        hold.settling(1e-12, 1e-12, 1e-9, 0, 1.0, 0.01)


def test_time_constant_of_an_exponential():
    assert hold.time_constant(1e-3, 1e-3 + 2e-3 * math.log(2), 0.02, 0.01) == pytest.approx(2e-3, rel=1e-12)


@pytest.mark.parametrize("arguments", [(2e-3, 1e-3, 0.02, 0.01), (1e-3, 2e-3, 0.01, 0.02), (1e-3, 2e-3, 0.02, 0), (1e-3, 1e-3, 0.02, 0.01)])
def test_time_constant_refuses_no_decay(arguments):
    with pytest.raises(hold.StudyError, match="no decay"):
        hold.time_constant(*arguments)


def test_read_log_takes_each_figure_once():
    values = hold.read_log(log(figures()), 0, "here")
    assert values["study_crossing1"] == 6.255066e-3
    assert values["retained"] == 1


@pytest.mark.parametrize("name", ["study_header_current", "study_crossing2", "drowsy_dc_vpwr"])
def test_read_log_missing_figure(name):
    values = figures()
    del values[name]
    with pytest.raises(hold.StudyError, match=f"prints {name} 0 times"):
        hold.read_log(log(values), 0, "here")


def test_read_log_figure_twice():
    with pytest.raises(hold.StudyError, match="prints study_crossing0 2 times"):
        hold.read_log(log(figures()) + "study_crossing0 = 5e-3\n", 0, "here")


def test_read_log_garbled_figure():
    with pytest.raises(hold.StudyError, match="is not a number"):
        hold.read_log(log(figures(study_rail_capacitance="4.6e-13x")), 0, "here")


@pytest.mark.parametrize("line", ["Error: the retention transient stopped", " meas tran crossing1 when v(vpwr_hdr1)=1.546 fall=1 failed!"])
def test_read_log_void_run(line):
    with pytest.raises(hold.StudyError, match="the run is void"):
        hold.read_log(log(figures()) + line + "\n", 0, "here")


def test_read_log_ngspice_failed():
    with pytest.raises(hold.StudyError, match="ngspice exited with 1"):
        hold.read_log(log(figures()), 1, "here")


def test_judge_gives_the_rail_and_the_hold():
    found = hold.judge(hold.read_log(log(figures()), 0, "here"), 1.8, 0.01)
    assert found["rail_time_constant_ms"] == pytest.approx(4.61e-13 / 3.6e-10 * 1e3, rel=1e-9)
    assert found["block_conductance_ns"] == pytest.approx(0.073, rel=1e-9)
    # the crossings are timed from SLEEP rising, 30 ns into the run
    assert found["waveform_10mv_ms"] == pytest.approx((6.255066e-3 - 30e-9) * 1e3, rel=1e-9)
    assert found["waveform_decay_ms"] == pytest.approx((6.255066e-3 - 5.206943e-3) / math.log(2) * 1e3, rel=1e-9)
    assert found["model_10mv_ms"] == found["model_settling_ms"]
    assert found["model_20mv_ms"] < found["model_10mv_ms"] < found["model_5mv_ms"]
    assert found["hold_needed_ms"] == pytest.approx(found["model_settling_ms"] + 3 * found["rail_time_constant_ms"], rel=1e-9)


def test_judge_refuses_a_header_that_carries_more_than_the_rail():
    with pytest.raises(hold.StudyError, match="no settling"):
        hold.judge(figures(study_header_conductance=3.7e-10), 1.8, 0.01)


@pytest.mark.parametrize("needed, short", [(10.75 - 1e-6, False), (10.75 + 1e-6, True)])
def test_hold_just_either_side_of_its_need(needed, short):
    assert hold.too_short({"hold_ms": 10.75, "hold_needed_ms": needed}) is short


def test_limit_from_the_specification():
    assert hold.limit("gt9") == pytest.approx(0.01)
    assert hold.limit("gt12") == pytest.approx(0.01)


@pytest.mark.parametrize("text, message", [("[[spec]]\nname = \"retained\"\nmin = 1\n", "needs one row"),
                                           ("[[spec]]\nname = \"retention_vpwr_error\"\n", "needs one row"),
                                           ("[[spec]\n", "gives no specification rows"), ("kind = \"cells\"\n", "gives no specification rows")])
def test_limit_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(hold.StudyError, match=message):
        hold.limit("gt9", path)


def test_limit_of_a_missing_file(tmp_path):
    with pytest.raises(hold.StudyError, match="gives no specification rows"):
        hold.limit("gt9", tmp_path / "absent.toml")


@pytest.mark.parametrize("library", ["gt9", "gt12"])
def test_deck_adds_the_probe_and_the_study_after_the_bench(monkeypatch, library):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = hold.deck(library, CORNER, ["a.spice", "b.spice"])
    bench = (ROOT / "benches" / library / "retention.sp").read_text()
    circuit, control = bench.split("\n.control\n")
    lines = text.split("\n")
    assert lines[:6] == [bench.split("\n")[0], '.lib "/kit/sky130A/libs.tech/combined/sky130.lib.spice" tt', ".temp 25",
                         ".param vdd=1.8", '.include "a.spice"', '.include "b.spice"']
    # the probe carries no DC current, so the bench's own figures stand
    assert hold.PROBE in lines and "dc 0" in hold.PROBE
    assert text.index(circuit.split("\n", 1)[1]) < text.index(hold.PROBE) < text.index(".control")
    assert text.count("set tran_plot = $curplot") == 1
    assert text.index("echo retained = $&retained") < text.index("ac lin 1 100 100") < text.rindex(".endc")
    assert text.rstrip().endswith(".end")


def test_deck_without_one_transient(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setattr(hold, "ROOT", tmp_path)
    path = tmp_path / "benches" / "gt9" / "retention.sp"
    path.parent.mkdir(parents=True)
    path.write_text((ROOT / "benches" / "gt9" / "retention.sp").read_text().replace("\ntran ", "\n* tran "))
    with pytest.raises(hold.StudyError, match="holds 0 tran lines"):
        hold.deck("gt9", CORNER, [])
