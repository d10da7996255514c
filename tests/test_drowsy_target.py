import os
import shutil
import subprocess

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
