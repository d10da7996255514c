import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

LIBRARIES = ("gt9", "gt12")


def inverter(library):
    return f"sky130_gt_sc_{library}__inv_1"


@pytest.fixture
def tree(tmp_path):
    """A copy of the study and the cells it reads, with each inv_1 drawn and then extracted."""
    root = tmp_path / "root"
    for folder in ("studies/drowsy_target", "studies/parts"):
        shutil.copytree(ROOT / folder, root / folder)
    shutil.copy(ROOT / "studies" / "common.sh", root / "studies")
    for cell in ("inv_1", "trimode_hdr_1", "trimode_hdr_4"):
        (root / "cells" / cell).mkdir(parents=True)
        for library in LIBRARIES:
            shutil.copy(ROOT / "cells" / cell / f"{library}.spice", root / "cells" / cell)
    for library in LIBRARIES:
        layout = root / "build" / "gds" / library / f"{inverter(library)}.gds"
        layout.parent.mkdir(parents=True, exist_ok=True)
        layout.write_bytes(b"")
        extracted = root / "build" / "extracted" / f"{inverter(library)}.spice"
        extracted.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "cells" / "inv_1" / f"{library}.spice", extracted)
        os.utime(layout, (1e9, 1e9))
        os.utime(extracted, (1e9 + 10, 1e9 + 10))
    return root


def run(root, tmp_path):
    # no kit stands at this PDK_ROOT, so the first simulation fails once the netlists are accepted
    environment = os.environ | {"PDK_ROOT": str(tmp_path / "nokit"), "STUDY_RUN_DIR": str(tmp_path / "runs")}
    done = subprocess.run(["sh", str(root / "studies" / "drowsy_target" / "run"), "tt"], capture_output=True, text=True,
                          env=environment)
    return done.returncode, done.stderr, list((tmp_path / "runs").rglob("*.log"))


def test_extracted_netlists_are_accepted(tree, tmp_path):
    status, message, logs = run(tree, tmp_path)
    assert status != 0
    assert "circuit failed" in message
    assert [log.name for log in logs] == ["circuit.log"]


@pytest.mark.parametrize("library", LIBRARIES)
def test_missing_extracted_netlist_stops_before_any_simulation(tree, tmp_path, library):
    (tree / "build" / "extracted" / f"{inverter(library)}.spice").unlink()
    status, message, logs = run(tree, tmp_path)
    assert status == 1
    assert f"{inverter(library)}.spice is missing" in message
    assert logs == []


@pytest.mark.parametrize("library", LIBRARIES)
def test_extraction_older_than_its_layout_stops(tree, tmp_path, library):
    os.utime(tree / "build" / "gds" / library / f"{inverter(library)}.gds", (1e9 + 20, 1e9 + 20))
    status, message, logs = run(tree, tmp_path)
    assert status == 1
    assert "is not newer than" in message
    assert logs == []


def test_missing_layout_stops(tree, tmp_path):
    (tree / "build" / "gds" / "gt12" / f"{inverter('gt12')}.gds").unlink()
    status, message, logs = run(tree, tmp_path)
    assert status == 1
    assert "is not newer than" in message
    assert logs == []


@pytest.mark.parametrize("library", LIBRARIES)
def test_extraction_with_other_port_order_stops(tree, tmp_path, library):
    extracted = tree / "build" / "extracted" / f"{inverter(library)}.spice"
    text = extracted.read_text()
    assert " A VGND VNB VPB VPWR Y\n" in text
    extracted.write_text(text.replace(" A VGND VNB VPB VPWR Y\n", " VGND A VNB VPB VPWR Y\n"))
    os.utime(extracted, (1e9 + 10, 1e9 + 10))
    status, message, logs = run(tree, tmp_path)
    assert status == 1
    assert "does not open with" in message
    assert logs == []


@pytest.mark.parametrize("library", LIBRARIES)
@pytest.mark.parametrize("header", ("trimode_hdr_1", "trimode_hdr_4"))
def test_header_without_ms1_stops(tree, tmp_path, library, header):
    schematic = tree / "cells" / header / f"{library}.spice"
    lines = schematic.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("XMS1 ")]
    assert len(kept) == len(lines) - 1
    schematic.write_text("".join(kept))
    status, message, logs = run(tree, tmp_path)
    assert status == 1
    assert "gives no number for w of XMS1" in message
    assert logs == []


@pytest.mark.parametrize("garbled", ("w=0.42u", "w=", "w=0.42 w=0.42", "W=0.42"))
def test_garbled_width_of_ms1_stops(tree, tmp_path, garbled):
    schematic = tree / "cells" / "trimode_hdr_4" / "gt12.spice"
    text = schematic.read_text()
    assert "XMS1 GS SLEEP_B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 " in text
    schematic.write_text(text.replace("nfet_01v8 w=0.42 ", f"nfet_01v8 {garbled} ", 1))
    status, message, logs = run(tree, tmp_path)
    assert status == 1
    assert "gives no number for w of XMS1" in message
    assert logs == []


def test_ms_named_twice_stops(tree, tmp_path):
    schematic = tree / "cells" / "trimode_hdr_1" / "gt9.spice"
    line = next(line for line in schematic.read_text().splitlines() if line.startswith("XMS "))
    schematic.write_text(schematic.read_text() + line + "\n")
    status, message, logs = run(tree, tmp_path)
    assert status == 1
    assert "gives no number for w of XMS" in message
    assert logs == []


def simulate(tmp_path, name, **settings):
    """One deck of the study at tt with some of its .param lines replaced, and the figures it prints."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    (tmp_path / "kit.spice").write_text(f'.lib "{kit}" tt\n.temp 25\n.param vdd=1.8\n')
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = (ROOT / "studies" / "drowsy_target" / name).read_text()
    for setting, value in settings.items():
        deck, count = re.subn(rf"^\.param {setting}=.*$", f".param {setting}={value}", deck, flags=re.M)
        assert count == 1
    (tmp_path / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=tmp_path)
    figures = dict(re.findall(r"^([a-z][a-z0-9_]*) *= *([-+0-9.eE]+)\s", done.stdout, flags=re.M))
    errors = [line for line in done.stdout.splitlines() if line.lower().startswith("error")]
    return done.returncode, errors, {name: float(value) for name, value in figures.items()}


def device(tmp_path, **settings):
    return simulate(tmp_path, "device.sp", **settings)


def block(tmp_path, devices=True, **settings):
    """block.sp on a unit block of inv_1's schematic, with or without the subcircuit of its devices."""
    part = (ROOT / "studies" / "parts" / "unit_block.spice").read_text()
    if not devices:
        part = part.replace("standin_unit_devices", "standin_unit_rows")
    (tmp_path / "cells.spice").write_text((ROOT / "cells" / "inv_1" / "gt9.spice").read_text() + part)
    return simulate(tmp_path, "block.sp", **settings)


# trimode_hdr_4 of gt9 at tt, with the circuit figures of the study
GT9_HDR4 = {"width": 2.47, "fingers": 16, "block_current": 2.98e-11, "drowsy_level": 1.543, "sleep_level": 0.415,
            "rated_current": "400u", "capacitance": "1p"}


def test_gated_wake_adds_the_gate_to_the_rail(tmp_path):
    status, errors, figures = device(tmp_path, **GT9_HDR4)
    assert status == 0 and errors == []
    for mode in ("sleep", "drowsy"):
        assert figures[f"hand_gate_{mode}_ns"] > 0
        assert figures[f"hand_gated_wake_{mode}_ns"] == pytest.approx(
            figures[f"hand_gate_{mode}_ns"] + figures[f"hand_wake_{mode}_ns"], rel=1e-4)
    # from sleep GS falls from VDD, from drowsy from the drowsy level
    assert figures["hand_gate_sleep_ns"] > figures["hand_gate_drowsy_ns"]


def test_gate_time_grows_with_the_fingers(tmp_path):
    sixteen, four = tmp_path / "sixteen", tmp_path / "four"
    sixteen.mkdir()
    four.mkdir()
    status, errors, wide = device(sixteen, **GT9_HDR4)
    assert status == 0 and errors == []
    status, errors, narrow = device(four, **(GT9_HDR4 | {"fingers": 4}))
    assert status == 0 and errors == []
    assert wide["hand_gate_sleep_ns"] == pytest.approx(4 * narrow["hand_gate_sleep_ns"], rel=1e-3)


@pytest.mark.parametrize("level, past", ((1.8, True), (1.799, False)))
def test_drowsy_level_at_vdd_fails(tmp_path, level, past):
    status, errors, figures = device(tmp_path, **(GT9_HDR4 | {"drowsy_level": level}))
    assert status == 0
    named = [error for error in errors if "are not inside 0 to 1.8 V" in error]
    assert len(named) == past and len(errors) == past


@pytest.mark.parametrize("level, past", ((-0.001, True), (0, False)))
def test_sleep_level_below_vgnd_fails(tmp_path, level, past):
    status, errors, figures = device(tmp_path, **(GT9_HDR4 | {"sleep_level": level}))
    assert status == 0
    named = [error for error in errors if "are not inside 0 to 1.8 V" in error]
    assert len(named) == past and len(errors) == past


@pytest.mark.parametrize("sleep, drowsy", (("0.2p", "0.3p"), ("0.3p", "0.2p")))
def test_loaded_wake_adds_the_blocks_to_the_rated_capacitance(tmp_path, sleep, drowsy):
    status, errors, figures = device(tmp_path, **(GT9_HDR4 | {"blocks": 4, "block_capacitance_sleep": sleep,
                                                              "block_capacitance_drowsy": drowsy}))
    assert status == 0 and errors == []
    for mode, capacitance in (("sleep", sleep), ("drowsy", drowsy)):
        loaded = 1 + 4 * float(capacitance[:-1])
        assert figures[f"hand_loaded_rail_{mode}_ns"] == pytest.approx(loaded * figures[f"hand_wake_{mode}_ns"], rel=1e-4)
        assert figures[f"hand_loaded_wake_{mode}_ns"] == pytest.approx(
            figures[f"hand_gate_{mode}_ns"] + figures[f"hand_loaded_rail_{mode}_ns"], rel=1e-4)


@pytest.mark.parametrize("setting, value, past", (("block_capacitance_sleep", 0, True),
                                                  ("block_capacitance_sleep", "1e-18", False),
                                                  ("block_capacitance_drowsy", 0, True),
                                                  ("blocks", 0, True)))
def test_missing_block_capacitance_fails(tmp_path, setting, value, past):
    status, errors, figures = device(tmp_path, **(GT9_HDR4 | {setting: value}))
    assert status == 0
    named = [error for error in errors if "give no block capacitance" in error]
    assert len(named) == past and len(errors) == past


def test_block_capacitance_is_its_charge_over_the_step(tmp_path):
    status, errors, figures = block(tmp_path, drowsy_level=1.543, sleep_level=0.415)
    assert status == 0 and errors == []
    for mode, level in (("sleep", 0.415), ("drowsy", 1.543)):
        assert figures[f"block_charge_{mode}_fc"] > 0
        assert figures[f"block_capacitance_{mode}_ff"] == pytest.approx(
            figures[f"block_charge_{mode}_fc"] / (0.95 * 1.8 - level), rel=1e-4)


@pytest.mark.parametrize("setting, level, past", (("drowsy_level", 1.7101, True), ("drowsy_level", 1.7099, False),
                                                  ("sleep_level", -0.001, True)))
def test_level_outside_the_step_fails(tmp_path, setting, level, past):
    status, errors, figures = block(tmp_path, **({"drowsy_level": 1.543, "sleep_level": 0.415} | {setting: level}))
    named = [error for error in errors if "are not inside 0 to 1.71 V" in error]
    assert len(named) == past


def test_block_without_its_devices_fails(tmp_path):
    status, errors, figures = block(tmp_path, devices=False, drowsy_level=1.543, sleep_level=0.415)
    assert status != 0 or errors
    assert "block_capacitance_sleep_ff" not in figures
