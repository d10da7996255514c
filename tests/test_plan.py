import os
import re
from pathlib import Path

import pytest

from glidetrack import cli, kit, plan

from conftest import INV_1_DEVICES, ROOT, SCHEMATIC_CASES

INV_1 = INV_1_DEVICES
TAP_1 = (ROOT / "cells" / "tap_1" / "plan.toml").read_text()


def edited(text, device, old, new):
    """The plan text with old replaced by new in the table of one device."""
    blocks = text.split("[[device]]")
    found = [n for n, block in enumerate(blocks) if f'name = "{device}"\n' in block]
    assert len(found) == 1 and old in blocks[found[0]]
    blocks[found[0]] = blocks[found[0]].replace(old, new)
    return "[[device]]".join(blocks)


def written(folder, text, name="inv_1"):
    path = folder / "cells" / name / "plan.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


BAD = {
    "unknown key at the top": (INV_1.replace('domain = "gated"\n', 'domain = "gated"\nheight = 2.72\n'), "inv_1",
                               "the plan has unknown key 'height'"),
    "unknown key in a device": (edited(INV_1, "MN", "fingers = 1\n", "fingers = 1\nnf = 2\n"), "inv_1",
                                "device MN has unknown key 'nf'"),
    "width off the grid": (edited(INV_1, "MN", "width = 0.42\n", "width = 0.421\n"), "inv_1",
                           "device MN: width 0.421 um is off the 0.005 um grid"),
    "width just off the grid": (edited(INV_1, "MN", "width = 0.42\n", "width = 0.4201\n"), "inv_1",
                                "device MN: width 0.4201 um is off the 0.005 um grid"),
    "length off the grid": (edited(INV_1, "MP", "length = 0.15\n", "length = 0.152\n"), "inv_1",
                            "device MP: length 0.152 um is off the 0.005 um grid"),
    "model of no kit": (edited(INV_1, "MN", "sky130_fd_pr__nfet_01v8", "nokit_fd_pr__nfet_01v8"), "inv_1",
                        "device MN: model nokit_fd_pr__nfet_01v8 is no MOS device of the kit"),
    "name other than the folder": (INV_1, "inv_9", "name 'inv_1' differs from its folder inv_9"),
    "missing key in a device": (edited(INV_1, "MP", 'drain = "Y"\n', ""), "inv_1", "device MP has no key drain"),
    "missing key at the top": (INV_1.replace('domain = "gated"\n', ""), "inv_1", "the plan has no key domain"),
    "missing key in a tap": (TAP_1.replace('net = "VGND"\n', ""), "tap_1", "tap 1 has no key net"),
    "fractional finger count": (edited(INV_1, "MP", "fingers = 1\n", "fingers = 2.5\n"), "inv_1",
                                "device MP: fingers must be an integer, found 2.5"),
    "finger count as a string": (edited(INV_1, "MP", "fingers = 1\n", 'fingers = "1"\n'), "inv_1",
                                 "device MP: fingers must be an integer, found '1'"),
    "device given twice": (edited(INV_1, "MN", 'name = "MN"\n', 'name = "MP"\n'), "inv_1", "device MP is given twice"),
    "under of no form": (edited(INV_1, "MN", 'under = "MP.0"\n', 'under = "MP"\n'), "inv_1",
                         "device MN: under 'MP' is not DEVICE.INDEX"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_plan_is_refused_naming_file_device_and_problem(tmp_path, case):
    text, folder, problem = BAD[case]
    path = written(tmp_path, text, folder)
    with pytest.raises(plan.PlanError) as refused:
        plan.load(path)
    message = str(refused.value)
    assert message.startswith(f"{path}: ") and problem in message and "\n" not in message


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_plan_stops_the_build_with_one_line(tmp_path, monkeypatch, capsys, case):
    text, folder, problem = BAD[case]
    path = written(tmp_path, text, folder)
    for name in ("rules", "templates"):
        (tmp_path / name).symlink_to(ROOT / name)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["build", folder, "--template", "gt9", "--no-mag"]) != 0
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and str(path) in error and problem in error
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("width", [0.425, 0.42, 0.65, 1])
def test_sizes_on_the_grid_load(tmp_path, width):
    text = edited(INV_1, "MN", "width = 0.42\n", f"width = {width}\n")
    drawn_plan = plan.load(written(tmp_path, edited(text, "MN", "length = 0.19\n", "length = 0.18\n")))
    device = next(device for device in drawn_plan.devices if device.name == "MN")
    assert (device.width, device.length) == (round(width * 1000), 180)


def test_role_is_a_device_key(tmp_path):
    drawn_plan = plan.load(written(tmp_path, edited(INV_1, "MN", 'under = "MP.0"\n', 'under = "MP.0"\nrole = "sleep"\n')))
    assert next(device.role for device in drawn_plan.devices if device.name == "MN") == "sleep"


@pytest.mark.parametrize("name", ["inv_1", "tap_1"])
def test_cell_plans_load(name):
    assert plan.load(ROOT / "cells" / name / "plan.toml").name == name


def test_every_case_plan_is_named_as_its_folder():
    for path in sorted((ROOT / "tests" / "cases").glob("*/plan.toml")):
        if path.parent.name not in SCHEMATIC_CASES:
            assert plan.load(path).name == path.parent.name


def test_kit_models_are_the_mos_devices_of_the_installed_kit():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set, so the kit's models can't be read"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    found = set()
    for path in models.rglob("*.spice"):
        found |= set(re.findall(r"^\.subckt\s+(sky130_fd_pr__\w*[np]fet\w*)", path.read_text(errors="replace"), re.M | re.I))
    # the _base subcircuits are parts that the kit's g5v0d16v0 devices are built from
    assert kit.KIT_MODELS == {name for name in found if not name.endswith("_base")}
