import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "build/venv/bin/python benches/write_benches.py"
LIBRARIES = ("gt9", "gt12")
BENCHES = ("mode_map", "drowsy", "wakeup", "retention")
# unit blocks in each header's rating
HEADERS = {"trimode_hdr_1": 1, "trimode_hdr_4": 4}
UNIT_INVERTERS = 64
UNIT_CAPACITANCE = "0.25p"
UNIT_CURRENT = 100e-6
HOLD = 1e-3
HOLD_STEP = 20e-6
STEP_LIMIT = 5000
HOLD_LIMIT_MV = 10
WAKE_WINDOW = 50e-9
WAKE_STEP = 0.1e-9
EDGE = 0.1e-9
# retention: two writes, drowsy entry, a hold, wake and read, as one transient
# the hold counts time constants of the rail on the rated block at tt, the slower corner (Studies, retention hold):
# those in which VPWR comes within the limit of its drowsy point from entry, and a margin after them
RAIL_TIME_CONSTANT = 1.28e-3
SETTLING_TIME_CONSTANTS = 5.4
MARGIN_TIME_CONSTANTS = 3
RETENTION_HOLD = (SETTLING_TIME_CONSTANTS + MARGIN_TIME_CONSTANTS) * RAIL_TIME_CONSTANT
RETENTION_STEP = 10e-6
RETENTION_STEP_LIMIT = 5000
RETENTION_LOAD = "2f"
FIRST_EDGE = 2e-9
DATA_CHANGE = 5e-9
SECOND_EDGE = 8e-9
CLOCK_HIGH = 2e-9
DROWSY_RISE = 20e-9
SLEEP_RISE = 30e-9
# a stored level within this share of VDD of its rail counts as that level
RAIL_SHARE = 0.1
# a state of SLEEP and DROWSY, and the mode of Table I that it must give
STATES = (("00", 0, 0, "active"), ("01", 0, 1, "active"), ("10", 1, 0, "sleep"), ("11", 1, 1, "drowsy"))
MODES = ("active", "sleep", "drowsy")


class BenchError(Exception):
    pass


def index(cell):
    return cell.rsplit("_", 1)[1]


def corners(library):
    path = ROOT / "signoff" / f"{library}.limits.toml"
    found = [(entry["name"], float(entry["vdd"]), float(entry["temp"])) for entry in tomllib.loads(path.read_text())["corner"]]
    if not found:
        raise BenchError(f"{path} names no corner")
    return found


def read_table(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(row for row in handle if not row.startswith("#")))
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for number, row in enumerate(rows, 2):
        if set(row) != set(columns) or any(value in (None, "") for value in row.values()):
            raise BenchError(f"{path}: row {number} does not hold the columns {', '.join(columns)}")
    return rows


def number(path, row, column):
    try:
        return float(row[column])
    except ValueError:
        raise BenchError(f"{path}: {column} = {row[column]!r} is not a number") from None


def levels(library, targets_path=None, levels_path=None):
    """{corner: {"vdd", "temp", "sleep_max", "drowsy_band", cell: target}} for every corner of the library."""
    targets_path = targets_path or ROOT / "benches" / "drowsy_targets.csv"
    levels_path = levels_path or ROOT / "benches" / "mode_levels.csv"
    targets = read_table(targets_path, ("library", "cell", "corner", "target_v", "run"))
    stated = read_table(levels_path, ("corner", "sleep_max_v", "drowsy_band_mv"))
    found = {}
    for corner, vdd, temp in corners(library):
        rows = [row for row in stated if row["corner"] == corner]
        if len(rows) != 1:
            raise BenchError(f"{levels_path}: corner {corner} needs one row, not {len(rows)}")
        found[corner] = {"vdd": vdd, "temp": temp, "sleep_max": number(levels_path, rows[0], "sleep_max_v"),
                         "drowsy_band": number(levels_path, rows[0], "drowsy_band_mv") / 1000}
        for cell in HEADERS:
            rows = [row for row in targets if (row["library"], row["cell"], row["corner"]) == (library, cell, corner)]
            if len(rows) != 1:
                raise BenchError(f"{targets_path}: {library} {cell} at {corner} needs one target, not {len(rows)}")
            found[corner][cell] = number(targets_path, rows[0], "target_v")
    return found


def cell_name(library, cell):
    return f"sky130_gt_sc_{library}__{cell}"


def block(library, cell, active_current):
    """The header's rated block on its own VDD source, as instances with no m=."""
    k = index(cell)
    inverter = cell_name(library, "inv_1")
    lines = [f"VDD_HDR{k} VDD_HDR{k} 0 {{vdd}}",
             f"XHDR{k} DROWSY SLEEP VDD_HDR{k} VGND VPWR_HDR{k} {cell_name(library, cell)}"]
    for unit in range(HEADERS[cell]):
        lines.append(f"* unit block {unit}: half of the inputs at VPWR, half at VGND")
        for n in range(UNIT_INVERTERS):
            level = f"VPWR_HDR{k}" if n < UNIT_INVERTERS // 2 else "VGND"
            lines.append(f"XBLOCK{k}_{unit}_{n} {level} VGND VGND VPWR_HDR{k} VPWR_HDR{k} BLOCK{k}_{unit}_{n} {inverter}")
        lines.append(f"CRAIL{k}_{unit} VPWR_HDR{k} VGND {UNIT_CAPACITANCE}")
    if active_current:
        lines.append(f"* rated active current, applied only where active_vpwr is measured")
        lines.append(f"IACTIVE{k} VPWR_HDR{k} VGND dc 0")
    return lines


def receivers():
    """Always-on receiver on VDD: 4 um of hvt PMOS in four fingers over 0.42 um of NMOS."""
    lines = [".subckt receiver A VDD VGND Y"]
    lines += [f"XP{n} Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" for n in range(4)]
    lines += ["XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ".ends"]
    for cell in HEADERS:
        k = index(cell)
        # the last inverter of the first unit block has its input at VGND, so its output is high
        lines += [f"VDD_RECEIVER{k} VDD_RECEIVER{k} 0 {{vdd}}",
                  f"XRECEIVER{k} BLOCK{k}_0_{UNIT_INVERTERS - 1} VDD_RECEIVER{k} VGND RECEIVED{k} receiver"]
    return lines


def circuit(library, bench, sleep, drowsy):
    lines = [f"{bench} bench of the {library} tri-modal headers with their rated blocks, written by {COMMAND}",
             "* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V",
             "* gear, since the trapezoidal rule rings from step to step at the long steps of a hold",
             ".options gmin=1e-15 method=gear",
             "VGND VGND 0 0",
             sleep, drowsy,
             "* the corner is told by VDD and the temperature",
             "BTEMPERATURE TEMPERATURE 0 V=temper"]
    for cell in HEADERS:
        lines += block(library, cell, bench == "mode_map")
    if bench == "drowsy":
        lines += ["* one unclamped always-on receiver on a high output of each block, on a VDD source of its own"]
        lines += receivers()
    return lines


def select_corner(table):
    """Control lines that set the stated levels of the corner that VDD and the temperature name."""
    lines = ["* levels stated for the corner", "let corner_found = 0"]
    for corner, stated in table.items():
        lines.append(f"if (abs(vdd_level - {stated['vdd']:.12g}) lt 1e-6) * (abs(temperature - {stated['temp']:.12g}) lt 1e-6)")
        lines.append(f"  let sleep_max = {stated['sleep_max']:.12g}")
        lines.append(f"  let drowsy_band = {stated['drowsy_band']:.12g}")
        for cell in HEADERS:
            lines.append(f"  let target{index(cell)} = {stated[cell]:.12g}")
        lines.append("  let corner_found = 1")
        lines.append("end")
    lines += ["if corner_found eq 0",
              "  echo Error: no levels are stated for VDD $&vdd_level V at $&temperature C",
              "end"]
    return lines


def hold(name, state, probes):
    """A transient from the state's own DC point, whose first point gives the figures, copied into the const plot."""
    lines = [f"* {name}: DC point and hold",
             f"tran {HOLD_STEP / 10:.12g} {HOLD:.12g} 0 {HOLD_STEP:.12g}",
             "let last = length(time) - 1",
             "let hold_end = time[last]",
             "let vdd_at = v(VDD_HDR1)[0]",
             "let temperature_at = v(TEMPERATURE)[0]"]
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let vpwr{k} = v(VPWR_HDR{k})[0]",
                  f"let hold{k} = abs(v(VPWR_HDR{k})[last] - vpwr{k})",
                  f"let gs{k} = v(XHDR{k}.GS)[0]",
                  f"let supply{k} = -i(VDD_HDR{k})[0]"]
        if "receiver" in probes:
            lines.append(f"let receiver{k} = -i(VDD_RECEIVER{k})[0]")
    lines += ["set state_plot = $curplot", "setplot const", f"let {state}_end = {{$state_plot}}.hold_end"]
    if state == "s00":
        lines += ["let vdd_level = {$state_plot}.vdd_at", "let temperature = {$state_plot}.temperature_at"]
    for cell in HEADERS:
        k = index(cell)
        for vector in ("vpwr", "hold", "gs", "supply", *(["receiver"] if "receiver" in probes else [])):
            lines.append(f"let {state}_{vector}{k} = {{$state_plot}}.{vector}{k}")
    return lines


def set_inputs(sleep, drowsy):
    return [f"alter VSLEEP dc = {'$&vdd_level' if sleep else 0}", f"alter VDROWSY dc = {'$&vdd_level' if drowsy else 0}"]


def judge_holds(states):
    """Print how far VPWR moved in each hold, and void the run where a hold was cut short or ended over the limit."""
    lines = ["* holds"]
    for state, label in states:
        words = label.replace("_", " ")
        lines += [f"if {state}_end lt {HOLD * (1 - 1e-6):.12g}",
                  f"  echo Error: the {words} hold stopped at $&{state}_end s, short of {HOLD:.12g} s",
                  "end"]
        for cell in HEADERS:
            k = index(cell)
            lines += [f"let hold_mv = 1000 * {state}_hold{k}",
                      f"echo {label}_hold_mv = $&hold_mv",
                      f"if hold_mv gt {HOLD_LIMIT_MV}",
                      f"  echo Error: VPWR of {cell} ended the {words} hold $&hold_mv mV from its DC point",
                      "end"]
    return lines


def print_levels():
    lines = ["* VPWR and GS in each state"]
    for state, sleep, drowsy, mode in STATES:
        for cell in HEADERS:
            k = index(cell)
            lines += [f"echo vpwr_{state} = $&s{state}_vpwr{k}", f"echo gs_{state} = $&s{state}_gs{k}"]
    return lines


def judge_mode_map():
    lines = ["* modes by the stated levels"]
    for cell in HEADERS:
        k = index(cell)
        checks = []
        for state, sleep, drowsy, mode in STATES:
            vpwr, gs = f"s{state}_vpwr{k}", f"s{state}_gs{k}"
            found = {
                "active": f"({vpwr} ge 0.95 * vdd_level) * ({gs} le 0.1 * vdd_level)",
                "sleep": f"({vpwr} le sleep_max) * ({gs} ge 0.9 * vdd_level)",
                "drowsy": f"(abs({vpwr} - target{k}) le drowsy_band) * (abs({gs} - {vpwr}) le 0.1 * vdd_level)",
            }
            for other in MODES:
                lines.append(f"let {other}{state}_{k} = {found[other]}")
            # exactly its own mode, and no other
            others = " + ".join(f"{other}{state}_{k}" for other in MODES if other != mode)
            lines.append(f"let ok{state}_{k} = {mode}{state}_{k} * ({others} eq 0)")
            checks.append(f"ok{state}_{k}")
        lines += [f"let mode_map_ok = {' * '.join(checks)}", "echo mode_map_ok = $&mode_map_ok"]
    return lines


def judge_supplies(states):
    lines = ["* supply currents must flow out of VDD"]
    for state, label in states:
        for cell in HEADERS:
            k = index(cell)
            lines += [f"if {state}_supply{k} le 0",
                      f"  echo Error: {cell} draws $&{state}_supply{k} A from VDD in {label}, which is no leakage",
                      "end"]
    return lines


def judge_rating():
    lines = ["* rating"]
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let active_vpwr = srated_vpwr{k} / vdd_level", "echo active_vpwr = $&active_vpwr"]
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let sleep_ratio = s10_supply{k} / s00_supply{k}", "echo sleep_ratio = $&sleep_ratio"]
    return lines


def judge_drowsy():
    lines = ["* drowsy level and GS"]
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let drowsy_vpwr = s11_vpwr{k}", "echo drowsy_vpwr = $&drowsy_vpwr",
                  f"let drowsy_error = 1000 * abs(s11_vpwr{k} - target{k})", "echo drowsy_error = $&drowsy_error"]
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let drowsy_gs_offset = 1000 * abs(s11_gs{k} - s11_vpwr{k})", "echo drowsy_gs_offset = $&drowsy_gs_offset"]
    lines.append("* savings without aoniso_2, which drowsy_saving needs: the bare block, and one unclamped receiver")
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let bare_block_saving = 1 - s11_supply{k} / s00_supply{k}",
                  "echo bare_block_saving = $&bare_block_saving",
                  f"let one_receiver_saving = 1 - (s11_supply{k} + s11_receiver{k}) / (s00_supply{k} + s00_receiver{k})",
                  "echo one_receiver_saving = $&one_receiver_saving"]
    return lines


def judge_wakeup():
    lines = ["* wake-up"]
    for start in ("sleep", "drowsy"):
        lines += [f"if {start}_wake_end lt {start}_wake_stop * {1 - 1e-6:.12g}",
                  f"  echo Error: the wake from {start} stopped at $&{start}_wake_end s, short of $&{start}_wake_stop s",
                  "end"]
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let wake_sleep_ns = 1e9 * sleep_wake{k}", "echo wake_sleep_ns = $&wake_sleep_ns",
                  f"let wake_drowsy_ns = 1e9 * drowsy_wake{k}", "echo wake_drowsy_ns = $&wake_drowsy_ns",
                  "let wake_order = wake_drowsy_ns lt wake_sleep_ns", "echo wake_order = $&wake_order"]
    return lines


def wake(start, drowsy):
    """From the settled mode, SLEEP falls after a hold; times are copied into the const plot."""
    edge = HOLD
    stop = HOLD + WAKE_WINDOW
    lines = [f"* wake from {start}",
             f"alter @VSLEEP[pwl] = [ 0 $&vdd_level {edge:.12g} $&vdd_level {edge + EDGE:.12g} 0 {stop:.12g} 0 ]",
             f"alter VDROWSY dc = {'$&vdd_level' if drowsy else 0}",
             f"tran {WAKE_STEP:.12g} {stop:.12g} 0 {HOLD_STEP:.12g}",
             "let last = length(time) - 1",
             "let wake_end = time[last]",
             "let half = vdd_level / 2",
             "let high = 0.95 * vdd_level"]
    for cell in HEADERS:
        k = index(cell)
        # trig and targ, since times of a nanosecond differ only in the seventh digit after a 1 ms hold
        lines += [f"meas tran wake{k} trig v(SLEEP) val=$&half fall=1 targ v(VPWR_HDR{k}) val=$&high rise=1 td={edge:.12g}",
                  f"let vpwr{k} = v(VPWR_HDR{k})[0]",
                  f"meas tran held{k} find v(VPWR_HDR{k}) at={edge:.12g}",
                  f"let hold{k} = abs(held{k} - vpwr{k})"]
    lines += ["set state_plot = $curplot", "setplot const",
              f"let {start}_wake_end = {{$state_plot}}.wake_end",
              f"let {start}_wake_stop = {stop:.12g}"]
    state = {"sleep": "s10", "drowsy": "s11"}[start]
    lines.append(f"let {state}_end = {{$state_plot}}.wake_end")
    for cell in HEADERS:
        k = index(cell)
        lines += [f"let {start}_wake{k} = {{$state_plot}}.wake{k}",
                  f"let {state}_vpwr{k} = {{$state_plot}}.vpwr{k}",
                  f"let {state}_hold{k} = {{$state_plot}}.hold{k}"]
    return lines


def pwl(*points):
    return "pwl(" + " ".join(f"{time:.12g} {level}" for time, level in points) + ")"


def retention_times():
    """Times of the retention transient, in seconds."""
    wake = SLEEP_RISE + RETENTION_HOLD
    return {"first_read": FIRST_EDGE + CLOCK_HIGH + 0.5e-9, "second_read": SECOND_EDGE + CLOCK_HIGH + 0.5e-9,
            "hold_end": wake - 60e-9, "complement": wake - 50e-9, "wake": wake, "drowsy_fall": wake + 20e-9,
            "read": wake + 30e-9, "stop": wake + 40e-9}


def retention_circuit(library):
    times = retention_times()
    flop = cell_name(library, "dff_1")
    clock = []
    for edge in (FIRST_EDGE, SECOND_EDGE):
        clock += [(edge, 0), (edge + EDGE, "{vdd}"), (edge + CLOCK_HIGH, "{vdd}"), (edge + CLOCK_HIGH + EDGE, 0)]
    lines = [f"retention bench of two {library} dff_1 on trimode_hdr_1 with its rated block, written by {COMMAND}",
             "* gmin 1e-15, since the default 1e-12 S adds 1.8 pA a junction at 1.8 V",
             "* gear, since the trapezoidal rule rings from step to step at the long steps of a hold",
             ".options gmin=1e-15 method=gear",
             "* seed the slave latches at the written data for the DC points, since one solved from nothing leaves a",
             "* latch at its metastable point with crowbar current on VPWR. The first write overwrites the seed.",
             ".nodeset v(XFF0.SB)=0 v(XFF0.S)={vdd} v(XFF1.SB)={vdd} v(XFF1.S)=0",
             "VGND VGND 0 0",
             "* the first edge writes 1 into XFF0 and 0 into XFF1, the second 0 and 1, and CLK then stays low",
             f"VCLK CLK 0 {pwl((0, 0), *clock)}",
             "* D goes to the complement of the stored bit before the wake",
             f"VD0 D0 0 {pwl((0, '{vdd}'), (DATA_CHANGE, '{vdd}'), (DATA_CHANGE + EDGE, 0), (times['complement'], 0), (times['complement'] + EDGE, '{vdd}'))}",
             f"VD1 D1 0 {pwl((0, 0), (DATA_CHANGE, 0), (DATA_CHANGE + EDGE, '{vdd}'), (times['complement'], '{vdd}'), (times['complement'] + EDGE, 0))}",
             f"VDROWSY DROWSY 0 {pwl((0, 0), (DROWSY_RISE, 0), (DROWSY_RISE + EDGE, '{vdd}'), (times['drowsy_fall'], '{vdd}'), (times['drowsy_fall'] + EDGE, 0))}",
             f"VSLEEP SLEEP 0 {pwl((0, 0), (SLEEP_RISE, 0), (SLEEP_RISE + EDGE, '{vdd}'), (times['wake'], '{vdd}'), (times['wake'] + EDGE, 0))}"]
    lines += block(library, "trimode_hdr_1", False)
    lines.append("* the flops under test on the header's VPWR")
    for n in range(2):
        lines += [f"XFF{n} CLK D{n} VGND VGND VPWR_HDR1 VPWR_HDR1 Q{n} {flop}", f"CQ{n} Q{n} VGND {RETENTION_LOAD}"]
    return lines


def retention_run():
    """The one transient from the write to the read, then the drowsy DC point; figures are copied into the const plot."""
    times = retention_times()
    lines = [".control",
             "set num_threads=1",
             "* bound the transient by its accepted steps",
             f"stop after {RETENTION_STEP_LIMIT}",
             "* write, drowsy entry, hold, wake and read, with no nodeset, ic or restart after the write",
             f"tran 1e-10 {times['stop']:.12g} 0 {RETENTION_STEP:.12g}",
             "let last = length(time) - 1",
             "let run_end = time[last]",
             "let steps = length(time)",
             "let vdd_at = v(VDD_HDR1)[0]"]
    for name, node, at in (("first_q0", "Q0", "first_read"), ("first_q1", "Q1", "first_read"),
                           ("second_q0", "Q0", "second_read"), ("second_q1", "Q1", "second_read"),
                           ("hold_vpwr", "VPWR_HDR1", "hold_end"), ("read_q0", "Q0", "read"), ("read_q1", "Q1", "read")):
        lines.append(f"meas tran {name} find v({node}) at={times[at]:.12g}")
    lines += ["set state_plot = $curplot", "setplot const",
              "let retention_end = {$state_plot}.run_end",
              f"let retention_stop = {times['stop']:.12g}",
              "let retention_steps = {$state_plot}.steps",
              "let vdd_level = {$state_plot}.vdd_at"]
    for name in ("first_q0", "first_q1", "second_q0", "second_q1", "read_q0", "read_q1"):
        lines.append(f"let {name} = {{$state_plot}}.{name}")
    lines += ["let hold_end_vpwr = {$state_plot}.hold_vpwr",
              "* the drowsy DC point, with D at its level in the hold, is only the reference for VPWR",
              "alter @VSLEEP[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]",
              "alter @VDROWSY[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]",
              "alter @VD0[pwl] = [ 0 0 1 0 ]",
              "alter @VD1[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]",
              "op",
              "let drowsy_vpwr = v(VPWR_HDR1)"]
    for n in range(2):
        lines += [f"let latch_sb{n} = v(XFF{n}.SB)", f"let latch_s{n} = v(XFF{n}.S)"]
    lines += ["set state_plot = $curplot", "setplot const",
              "let drowsy_dc_vpwr = {$state_plot}.drowsy_vpwr"]
    for n in range(2):
        lines += [f"let dc_sb{n} = {{$state_plot}}.latch_sb{n}", f"let dc_s{n} = {{$state_plot}}.latch_s{n}"]
    return lines


def judge_retention():
    lines = ["* retention",
             "if retention_end lt retention_stop * 0.999999",
             "  echo Error: the retention transient stopped after $&retention_steps steps at $&retention_end s before its end at $&retention_stop s",
             "end",
             "echo retention_steps = $&retention_steps",
             f"let low = {RAIL_SHARE:.12g} * vdd_level",
             f"let high = {1 - RAIL_SHARE:.12g} * vdd_level",
             "* a write that did not take would leave the read to chance",
             "if (first_q0 lt high) + (first_q1 gt low)",
             "  echo Error: the first write of 1 and 0 left Q0 at $&first_q0 V and Q1 at $&first_q1 V",
             "end",
             "if (second_q0 gt low) + (second_q1 lt high)",
             "  echo Error: the second write of 0 and 1 left Q0 at $&second_q0 V and Q1 at $&second_q1 V",
             "end",
             f"let dc_low = {RAIL_SHARE:.12g} * drowsy_dc_vpwr",
             f"let dc_high = {1 - RAIL_SHARE:.12g} * drowsy_dc_vpwr",
             "if (dc_sb0 gt dc_low) + (dc_s0 lt dc_high) + (dc_sb1 lt dc_high) + (dc_s1 gt dc_low)",
             "  echo Error: the drowsy DC point does not hold the written data with SB and S at $&dc_sb0 and $&dc_s0 V in XFF0 and $&dc_sb1 and $&dc_s1 V in XFF1",
             "end",
             "echo drowsy_dc_vpwr = $&drowsy_dc_vpwr",
             "echo hold_end_vpwr = $&hold_end_vpwr",
             "let retention_vpwr_error = 1000 * abs(hold_end_vpwr - drowsy_dc_vpwr)",
             "echo retention_vpwr_error = $&retention_vpwr_error",
             "echo q0_read = $&read_q0",
             "echo q1_read = $&read_q1",
             "let retained = (read_q0 lt low) * (read_q1 gt high)",
             "echo retained = $&retained"]
    return lines


def retention(library):
    lines = retention_circuit(library) + retention_run() + judge_retention() + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(library, bench, table):
    if bench == "retention":
        return retention(library)
    if bench == "wakeup":
        lines = circuit(library, bench, "VSLEEP SLEEP 0 pwl(0 0 1 0)", "VDROWSY DROWSY 0 dc 0")
    else:
        lines = circuit(library, bench, "VSLEEP SLEEP 0 dc 0", "VDROWSY DROWSY 0 dc 0")
    probes = ("receiver",) if bench == "drowsy" else ()
    lines += [".control", "* bound each transient by its accepted steps", f"stop after {STEP_LIMIT}"]
    # active standby comes first, since it also reads VDD and the temperature
    lines += hold("active standby", "s00", probes)
    if bench == "mode_map":
        lines += set_inputs(0, 1) + hold("state 01", "s01", probes)
        lines += set_inputs(1, 0) + hold("sleep", "s10", probes)
        lines += set_inputs(1, 1) + hold("drowsy", "s11", probes)
        lines += set_inputs(0, 0)
        for cell in HEADERS:
            lines.append(f"alter IACTIVE{index(cell)} dc = {UNIT_CURRENT * HEADERS[cell]:.12g}")
        lines += hold("rated current", "srated", probes)
        states = [("s00", "standby"), ("s01", "state_01"), ("s10", "sleep"), ("s11", "drowsy"), ("srated", "rated_current")]
    elif bench == "drowsy":
        lines += set_inputs(1, 1) + hold("drowsy", "s11", probes)
        states = [("s00", "standby"), ("s11", "drowsy")]
    else:
        lines += wake("sleep", 0) + wake("drowsy", 1)
        states = [("s00", "standby"), ("s10", "sleep"), ("s11", "drowsy")]
    lines += select_corner(table) + judge_holds(states)
    if bench == "mode_map":
        lines += judge_supplies([("s00", "active standby"), ("s10", "sleep")]) + print_levels() + judge_mode_map() + judge_rating()
    elif bench == "drowsy":
        lines += judge_supplies([("s00", "active standby"), ("s11", "drowsy")]) + judge_drowsy()
    else:
        lines += judge_wakeup()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the benches of the tri-modal headers.")
    parser.add_argument("--check", action="store_true", help="compare the committed decks with the ones written now")
    arguments = parser.parse_args(argv)
    stale = []
    try:
        for library in LIBRARIES:
            table = levels(library)
            for bench in BENCHES:
                path = ROOT / "benches" / library / f"{bench}.sp"
                text = deck(library, bench, table)
                if arguments.check:
                    if not path.exists() or path.read_text() != text:
                        stale.append(str(path.relative_to(ROOT)))
                else:
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(text)
    except BenchError as error:
        print(f"write_benches: {error}", file=sys.stderr)
        return 1
    if stale:
        print(f"write_benches: not as written now: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
