import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("write_benches", ROOT / "benches" / "write_benches.py")
write_benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_benches)

LIBRARY = "gt9"
CELLS = ("dff_1", "trimode_hdr_1", "inv_1")


def project(tmp_path, extracted=True):
    """A copy of what benches/upset reads, with the schematics standing in for the extracted netlists."""
    for path in ("benches/upset", "benches/gt9/retention.sp", "benches/gt12/retention.sp",
                 "tests/faults/retention_upset.patch", f"signoff/{LIBRARY}.limits.toml",
                 *(f"cells/{cell}/{LIBRARY}.spice" for cell in CELLS)):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    for cell in CELLS:
        name = f"sky130_gt_sc_{LIBRARY}__{cell}"
        layout = tmp_path / "build" / "gds" / LIBRARY / f"{name}.gds"
        layout.parent.mkdir(parents=True, exist_ok=True)
        layout.write_bytes(b"")
        if extracted:
            netlist = tmp_path / "build" / "extracted" / f"{name}.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / "cells" / cell / f"{LIBRARY}.spice", netlist)
            os.utime(netlist, (layout.stat().st_mtime + 1, layout.stat().st_mtime + 1))
    return tmp_path


def upset(root, *corners):
    environment = {name: value for name, value in os.environ.items() if name != "UPSET_RUN_DIR"}
    return subprocess.run([sys.executable, str(root / "benches" / "upset"), LIBRARY, *corners],
                          capture_output=True, text=True, env=environment)


def extracted(root, cell):
    return root / "build" / "extracted" / f"sky130_gt_sc_{LIBRARY}__{cell}.spice"


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    mtime = path.stat().st_mtime
    path.write_text(text.replace(old, new))
    os.utime(path, (mtime, mtime))


def test_missing_netlist(tmp_path):
    done = upset(project(tmp_path, extracted=False), "tt")
    assert done.returncode == 1
    assert "sky130_gt_sc_gt9__dff_1.spice is missing" in done.stderr


def test_netlist_older_than_layout(tmp_path):
    root = project(tmp_path)
    layout = root / "build" / "gds" / LIBRARY / "sky130_gt_sc_gt9__trimode_hdr_1.gds"
    later = extracted(root, "trimode_hdr_1").stat().st_mtime + 1
    os.utime(layout, (later, later))
    done = upset(root, "tt")
    assert done.returncode == 1
    assert "sky130_gt_sc_gt9__trimode_hdr_1.spice is not newer than" in done.stderr


def test_netlist_with_other_ports(tmp_path):
    root = project(tmp_path)
    edit(extracted(root, "inv_1"), "A VGND VNB VPB VPWR Y", "Y VGND VNB VPB VPWR A")
    done = upset(root, "tt")
    assert done.returncode == 1
    assert "does not open with the .subckt line" in done.stderr


def test_netlist_without_the_struck_node(tmp_path):
    root = project(tmp_path)
    path = extracted(root, "dff_1")
    text = path.read_text()
    path.write_text(text.replace(" SB ", " n7 "))
    done = upset(root, "tt")
    assert done.returncode == 1
    assert "has no net SB" in done.stderr


def test_unknown_corner(tmp_path):
    done = upset(project(tmp_path), "ff")
    assert done.returncode == 1
    assert "has no corner of process ff" in done.stderr


def test_patch_that_no_longer_applies(tmp_path):
    root = project(tmp_path)
    edit(root / "benches" / LIBRARY / "retention.sp", "CQ1 Q1 VGND 2f", "CQ1 Q1 VGND 3f")
    done = upset(root, "tt")
    assert done.returncode == 1
    assert "does not apply to the committed decks" in done.stderr


def test_run_cut_short(tmp_path):
    root = project(tmp_path)
    edit(root / "benches" / LIBRARY / "retention.sp", "stop after 5000", "stop after 200")
    done = upset(root, "tt")
    assert done.returncode == 1
    assert "the retention transient stopped" in done.stderr


def test_upset_loses_the_bit_on_the_schematics(tmp_path):
    done = upset(project(tmp_path), "tt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("upset gt9 tt_025C_1v80: retained = 0, retention_steps = ")


def test_upset_without_charge_keeps_the_bit(tmp_path):
    root = project(tmp_path)
    fault = root / "tests" / "faults" / "retention_upset.patch"
    fault.write_text(fault.read_text().replace("pulse(0 100u 8e-08", "pulse(0 0 8e-08"))
    done = upset(root, "tt")
    assert done.returncode == 1
    assert "kept both bits under the planted upset (retained = 1)" in done.stderr


def test_fault_applies_to_the_committed_decks(tmp_path):
    for library in ("gt9", "gt12"):
        (tmp_path / "benches" / library).mkdir(parents=True)
        shutil.copy(ROOT / "benches" / library / "retention.sp", tmp_path / "benches" / library)
    done = subprocess.run(["patch", "-p1", "-F0", "--batch", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / "retention_upset.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    for library in ("gt9", "gt12"):
        planted = (tmp_path / "benches" / library / "retention.sp").read_text()
        assert "IUPSET XFF1.SB VGND pulse(0 100u 8e-08 1e-10 1e-10 1e-09 1)" in planted
    # 50 ns after SLEEP rises
    assert write_benches.SLEEP_RISE + 50e-9 == pytest.approx(8e-08, rel=1e-9)
