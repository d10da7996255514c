import importlib.util
import re
import subprocess

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("write_benches", ROOT / "benches" / "write_benches.py")
write_benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_benches)

TABLE = {"tt_025C_1v80": {"vdd": 1.8, "temp": 25.0, "sleep_max": 0.9, "drowsy_band": 0.04,
                          "trimode_hdr_1": 1.5414, "trimode_hdr_4": 1.5414}}
# lines that void a run in signoff's reading of an ngspice log
VOIDING = re.compile(r"^\s*(Error|error:)|^Warning from checkvalid")
STOP = write_benches.retention_times()["stop"]


def judged(values, lines, tmp_path):
    """Run judging lines on vectors set in the const plot, as the benches leave them. Returns figures and voiding lines."""
    deck = ["judging lines on given values", "V1 a 0 1", "R1 a 0 1", ".control", "op", "setplot const"]
    deck += [f"let {name} = {value}" for name, value in values.items()] + lines + [".endc", ".end"]
    path = tmp_path / "judge.sp"
    path.write_text("\n".join(deck) + "\n")
    # ngspice writes its warnings and errors to stderr, which signoff's log holds too
    done = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=tmp_path)
    figures = {}
    for name, value in re.findall(r"(?m)^([a-z_0-9]+) = (\S+)$", done.stdout):
        figures.setdefault(name, []).append(float(value))
    return figures, [line for line in done.stdout.split("\n") if VOIDING.search(line)]


def settled(**changes):
    """Vectors of a mode_map run at tt in which every state gives its mode."""
    values = {"vdd_level": 1.8, "temperature": 25}
    levels = {"00": (1.8, 0.0, 3e-11), "01": (1.8, 0.0, 3e-11), "10": (0.3, 1.8, 2e-12), "11": (1.5414, 1.5414, 8e-12),
              "rated": (1.76, 0.0, 3e-11)}
    for state, (vpwr, gs, supply) in levels.items():
        values[f"s{state}_end"] = 1e-3
        for k in (1, 4):
            values |= {f"s{state}_vpwr{k}": vpwr, f"s{state}_gs{k}": gs, f"s{state}_supply{k}": supply * k,
                       f"s{state}_hold{k}": 1e-6, f"s{state}_receiver{k}": 1e-10}
    return values | changes


MODE_MAP_STATES = [("s00", "standby"), ("s01", "state_01"), ("s10", "sleep"), ("s11", "drowsy"), ("srated", "rated_current")]


def mode_map(values, tmp_path):
    lines = (write_benches.select_corner(TABLE) + write_benches.judge_holds(MODE_MAP_STATES)
             + write_benches.judge_supplies([("s00", "active standby"), ("s10", "sleep")])
             + write_benches.judge_mode_map() + write_benches.judge_rating())
    return judged(values, lines, tmp_path)


def test_mode_map_settled(tmp_path):
    figures, voiding = mode_map(settled(), tmp_path)
    assert voiding == []
    assert figures["mode_map_ok"] == [1, 1]
    assert figures["active_vpwr"] == pytest.approx([1.76 / 1.8] * 2, rel=1e-5)
    assert figures["sleep_ratio"] == pytest.approx([2e-12 / 3e-11] * 2, rel=1e-5)


@pytest.mark.parametrize("bad, good", [(1, 4), (4, 1)])
def test_mode_map_active_just_under_its_level(tmp_path, bad, good):
    figures, voiding = mode_map(settled(**{f"s01_vpwr{bad}": 0.95 * 1.8 - 1e-4, f"s01_vpwr{good}": 0.95 * 1.8 + 1e-4}), tmp_path)
    assert voiding == []
    assert figures["mode_map_ok"] == ([0, 1] if bad == 1 else [1, 0])


@pytest.mark.parametrize("vpwr, ok", [(0.9001, 0), (0.8999, 1)])
def test_mode_map_sleep_level(tmp_path, vpwr, ok):
    figures, _ = mode_map(settled(s10_vpwr1=vpwr), tmp_path)
    assert figures["mode_map_ok"] == [ok, 1]


@pytest.mark.parametrize("offset, ok", [(0.0401, 0), (-0.0401, 0), (0.0399, 1), (-0.0399, 1)])
def test_mode_map_drowsy_band(tmp_path, offset, ok):
    figures, _ = mode_map(settled(s11_vpwr4=1.5414 + offset, s11_gs4=1.5414 + offset), tmp_path)
    assert figures["mode_map_ok"] == [1, ok]


def test_mode_map_drowsy_with_gs_left_behind(tmp_path):
    figures, _ = mode_map(settled(s11_gs1=1.5414 - 0.1801), tmp_path)
    assert figures["mode_map_ok"] == [0, 1]


def test_mode_map_swapped_inputs(tmp_path):
    # SLEEP and DROWSY exchanged: state 01 sleeps and state 10 is active
    values = settled()
    for k in (1, 4):
        values |= {f"s01_vpwr{k}": 0.3, f"s01_gs{k}": 1.8, f"s10_vpwr{k}": 1.8, f"s10_gs{k}": 0.0}
    figures, _ = mode_map(values, tmp_path)
    assert figures["mode_map_ok"] == [0, 0]


@pytest.mark.parametrize("hold, voided", [(10.01e-3, True), (9.99e-3, False)])
def test_hold_limit(tmp_path, hold, voided):
    figures, voiding = mode_map(settled(s11_hold4=hold), tmp_path)
    assert bool(voiding) == voided
    assert pytest.approx(hold * 1000, rel=1e-4) in figures["drowsy_hold_mv"]


def test_hold_cut_short(tmp_path):
    _, voiding = mode_map(settled(s10_end=0.9999e-3), tmp_path)
    assert any("sleep hold stopped" in line for line in voiding)


def test_unknown_corner(tmp_path):
    _, voiding = mode_map(settled(vdd_level=1.7), tmp_path)
    assert any("no levels are stated" in line for line in voiding)


def test_missing_vector(tmp_path):
    values = settled()
    del values["s10_supply4"]
    _, voiding = mode_map(values, tmp_path)
    assert voiding


def test_supply_current_of_wrong_sign(tmp_path):
    _, voiding = mode_map(settled(s00_supply1=-3e-11), tmp_path)
    assert any("no leakage" in line for line in voiding)


def drowsy(values, tmp_path):
    lines = (write_benches.select_corner(TABLE) + write_benches.judge_holds([("s00", "standby"), ("s11", "drowsy")])
             + write_benches.judge_supplies([("s00", "active standby"), ("s11", "drowsy")]) + write_benches.judge_drowsy())
    return judged(values, lines, tmp_path)


def test_drowsy_figures(tmp_path):
    figures, voiding = drowsy(settled(s11_vpwr1=1.5414 + 0.0251, s11_gs1=1.5414 + 0.0251 + 0.0101, s11_vpwr4=1.5414 - 0.0251), tmp_path)
    assert voiding == []
    assert figures["drowsy_error"] == pytest.approx([25.1, 25.1], rel=1e-4)
    assert figures["drowsy_gs_offset"][0] == pytest.approx(10.1, rel=1e-4)
    assert figures["drowsy_gs_offset"][1] == pytest.approx(1.5414e3 - 1e3 * (1.5414 - 0.0251), rel=1e-4)
    assert figures["bare_block_saving"][0] == pytest.approx(1 - 8e-12 / 3e-11, rel=1e-5)
    assert figures["one_receiver_saving"][0] == pytest.approx(1 - (8e-12 + 1e-10) / (3e-11 + 1e-10), rel=1e-5)
    assert "drowsy_saving" not in figures


def test_drowsy_missing_receiver(tmp_path):
    values = settled()
    del values["s11_receiver4"]
    _, voiding = drowsy(values, tmp_path)
    assert voiding


def wakeup(values, tmp_path):
    lines = write_benches.judge_wakeup()
    base = {"sleep_wake_end": 1.00005e-3, "sleep_wake_stop": 1.00005e-3, "drowsy_wake_end": 1.00005e-3, "drowsy_wake_stop": 1.00005e-3}
    return judged(base | values, lines, tmp_path)


@pytest.mark.parametrize("sleep, drowsy_wake, order", [(1.2e-9, 0.5e-9, 1), (0.5e-9, 1.2e-9, 0), (0.7e-9, 0.7e-9, 0)])
def test_wake_order(tmp_path, sleep, drowsy_wake, order):
    values = {"sleep_wake1": sleep, "drowsy_wake1": drowsy_wake, "sleep_wake4": 10.01e-9, "drowsy_wake4": 9.99e-9}
    figures, voiding = wakeup(values, tmp_path)
    assert voiding == []
    assert figures["wake_order"] == [order, 1]
    assert figures["wake_sleep_ns"] == pytest.approx([sleep * 1e9, 10.01], rel=1e-5)
    assert figures["wake_drowsy_ns"] == pytest.approx([drowsy_wake * 1e9, 9.99], rel=1e-5)


def test_wake_cut_short(tmp_path):
    values = {"sleep_wake1": 1e-9, "drowsy_wake1": 5e-10, "sleep_wake4": 1e-9, "drowsy_wake4": 5e-10, "drowsy_wake_end": 1.00004e-3}
    _, voiding = wakeup(values, tmp_path)
    assert any("wake from drowsy stopped" in line for line in voiding)


def test_wake_without_crossing(tmp_path):
    _, voiding = wakeup({"sleep_wake1": 1e-9, "drowsy_wake1": 5e-10, "sleep_wake4": 1e-9}, tmp_path)
    assert voiding


def retention(values, tmp_path):
    return judged(values, write_benches.judge_retention(), tmp_path)


def written(**changes):
    """Vectors of a retention run at tt in which both flops were written, held and read back."""
    values = {"vdd_level": 1.8, "retention_end": STOP, "retention_stop": STOP, "retention_steps": 800,
              "first_q0": 1.8, "first_q1": 0.0, "second_q0": 0.0, "second_q1": 1.8, "read_q0": 0.0, "read_q1": 1.8,
              "hold_end_vpwr": 1.5371, "drowsy_dc_vpwr": 1.5342, "dc_sb0": 0.0, "dc_s0": 1.5342, "dc_sb1": 1.5342, "dc_s1": 0.0}
    return values | changes


def test_retention_figures(tmp_path):
    figures, voiding = retention(written(), tmp_path)
    assert voiding == []
    assert figures["retained"] == [1]
    assert figures["retention_steps"] == [800]
    assert figures["retention_vpwr_error"] == pytest.approx([2.9], rel=1e-4)


@pytest.mark.parametrize("offset", [0.01001, -0.01001, 0.00999, -0.00999])
def test_retention_vpwr_error_either_side(tmp_path, offset):
    figures, voiding = retention(written(hold_end_vpwr=1.5342 + offset), tmp_path)
    assert voiding == []
    assert figures["retention_vpwr_error"] == pytest.approx([abs(offset) * 1000], rel=1e-4)


@pytest.mark.parametrize("changes, kept", [({"read_q0": 0.18 + 1e-4}, 0), ({"read_q0": 0.18 - 1e-4}, 1),
                                           ({"read_q1": 1.62 - 1e-4}, 0), ({"read_q1": 1.62 + 1e-4}, 1),
                                           ({"read_q0": 1.8, "read_q1": 1.8}, 0), ({"read_q0": 1.8, "read_q1": 0.0}, 0)])
def test_retained_at_the_rail_share(tmp_path, changes, kept):
    figures, voiding = retention(written(**changes), tmp_path)
    assert voiding == []
    assert figures["retained"] == [kept]


def test_retention_cut_short(tmp_path):
    _, voiding = retention(written(retention_end=STOP * 0.9999), tmp_path)
    assert any("retention transient stopped" in line for line in voiding)


@pytest.mark.parametrize("changes, write", [({"first_q0": 1.62 - 1e-4}, "first"), ({"first_q1": 0.18 + 1e-4}, "first"),
                                            ({"second_q0": 0.18 + 1e-4}, "second"), ({"second_q1": 1.62 - 1e-4}, "second")])
def test_retention_write_not_taken(tmp_path, changes, write):
    _, voiding = retention(written(**changes), tmp_path)
    assert len(voiding) == 1 and f"the {write} write of" in voiding[0]


def test_retention_writes_just_taken(tmp_path):
    _, voiding = retention(written(first_q0=1.62 + 1e-4, first_q1=0.18 - 1e-4, second_q0=0.18 - 1e-4, second_q1=1.62 + 1e-4), tmp_path)
    assert voiding == []


@pytest.mark.parametrize("changes", [{"dc_sb1": 0.545, "dc_s1": 0.542}, {"dc_sb0": 0.9 * 1.5342, "dc_s0": 0.1 * 1.5342},
                                     {"dc_sb1": 0.9 * 1.5342 - 1e-4}, {"dc_s0": 0.9 * 1.5342 - 1e-4}])
def test_retention_reference_with_a_latch_astray(tmp_path, changes):
    _, voiding = retention(written(**changes), tmp_path)
    assert any("drowsy DC point does not hold the written data" in line for line in voiding)


def test_retention_reference_with_latches_just_set(tmp_path):
    _, voiding = retention(written(dc_sb0=0.1 * 1.5342 - 1e-4, dc_s0=0.9 * 1.5342 + 1e-4, dc_sb1=0.9 * 1.5342 + 1e-4,
                                   dc_s1=0.1 * 1.5342 - 1e-4), tmp_path)
    assert voiding == []


def test_retention_missing_vector(tmp_path):
    values = written()
    del values["read_q1"]
    _, voiding = retention(values, tmp_path)
    assert voiding


@pytest.mark.parametrize("library", write_benches.LIBRARIES)
def test_retention_deck_is_one_transient(library):
    text = (ROOT / "benches" / library / "retention.sp").read_text()
    circuit, control = text.split("\n.control\n")
    assert re.findall(r"(?m)^(?:tran|op|reset|\.ic|\.nodeset)\b.*", control) == [
        f"tran 1e-10 {STOP:.12g} 0 {write_benches.RETENTION_STEP:.12g}", "op"]
    assert not re.search(r"(?i)\buic\b|^\.ic\b|\.tran\b", text)
    assert re.search(r"(?m)^set num_threads=1\nstop after \d+$", control.replace("* bound the transient by its accepted steps\n", ""))
    # the only seed is the written data, which the first write overwrites
    assert re.findall(r"(?m)^\.nodeset.*", circuit) == [".nodeset v(XFF0.SB)=0 v(XFF0.S)={vdd} v(XFF1.SB)={vdd} v(XFF1.S)=0"]
    flop = f"sky130_gt_sc_{library}__dff_1"
    assert re.findall(rf"(?m)^XFF(\d) CLK D\1 VGND VGND VPWR_HDR1 VPWR_HDR1 Q\1 {flop}$", circuit) == ["0", "1"]
    # SLEEP is high for the hold
    sleep = re.search(r"(?m)^VSLEEP SLEEP 0 pwl\((.*)\)$", circuit).group(1).split()
    assert float(sleep[6]) - float(sleep[2]) == pytest.approx(write_benches.RETENTION_HOLD, rel=1e-9)


def test_committed_decks_are_as_written():
    assert write_benches.main(["--check"]) == 0


@pytest.mark.parametrize("library", write_benches.LIBRARIES)
@pytest.mark.parametrize("bench", write_benches.BENCHES)
def test_deck_holds_rated_blocks(library, bench):
    text = (ROOT / "benches" / library / f"{bench}.sp").read_text()
    assert text.split("\n")[0].endswith(f"written by {write_benches.COMMAND}")
    assert not re.search(r"(?im)^x.*\sm\s*=", text)
    inverter = f"sky130_gt_sc_{library}__inv_1"
    headers = ((1, 1),) if bench == "retention" else ((1, 1), (4, 4))
    assert len(re.findall(r"(?m)^XHDR\d ", text)) == len(headers)
    for k, units in headers:
        blocks = re.findall(rf"(?m)^XBLOCK{k}_\d+_\d+ (\S+) VGND VGND VPWR_HDR{k} VPWR_HDR{k} \S+ {inverter}$", text)
        assert len(blocks) == 64 * units
        assert blocks.count(f"VPWR_HDR{k}") == 32 * units
        assert len(re.findall(rf"(?m)^CRAIL{k}_\d+ VPWR_HDR{k} VGND 0.25p$", text)) == units
    assert ("IACTIVE1 VPWR_HDR1 VGND dc 0" in text) == (bench == "mode_map")


def test_targets_read_from_the_table():
    table = write_benches.levels("gt12")
    assert table["ss_100C_1v60"]["trimode_hdr_1"] == 1.3929
    assert table["tt_025C_1v80"]["vdd"] == 1.8


@pytest.mark.parametrize("name, message", [("targets_garbled.csv", "is not a number"), ("targets_no_ss.csv", "needs one target, not 0"),
                                           ("targets_twice.csv", "needs one target, not 2"), ("absent.csv", "No such file")])
def test_bad_targets(name, message):
    with pytest.raises(write_benches.BenchError, match=message):
        write_benches.levels("gt9", targets_path=CASES / "benches" / name)


def test_bad_levels():
    with pytest.raises(write_benches.BenchError, match="does not hold the columns"):
        write_benches.levels("gt9", levels_path=CASES / "benches" / "levels_short_row.csv")


@pytest.mark.parametrize("library", write_benches.LIBRARIES)
@pytest.mark.parametrize("cell", write_benches.HEADERS)
def test_verilog_mode_map(tmp_path, library, cell):
    binary = tmp_path / "header"
    subprocess.run(["iverilog", "-DUSE_POWER_PINS", f"-DHEADER=sky130_gt_sc_{library}__{cell}", "-o", str(binary),
                    str(ROOT / "verilog" / f"{library}.v"), str(CASES / "benches" / "header_model_tb.v")], check=True)
    shown = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    assert re.findall(r"(?m)^(state \w\w|vdd off|vdd off in drowsy) (\w)$", shown) == [
        ("state 00", "1"), ("state 01", "1"), ("state 10", "0"), ("state 11", "x"), ("state x0", "0"), ("state 1x", "0"),
        ("state 0x", "1"), ("vdd off", "0"), ("vdd off in drowsy", "0")]
