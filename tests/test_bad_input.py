import pytest

from glidetrack import cli

from conftest import INV_1_DEVICES, ROOT
from test_plan import edited

INV_1_SCHEMATIC = (ROOT / "cells" / "inv_1" / "gt9.spice").read_text()


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A project root of the repository's rules and copies of its templates, with an empty cells folder."""
    (tmp_path / "rules").symlink_to(ROOT / "rules")
    (tmp_path / "templates").mkdir()
    for name in ("gt9", "gt12"):
        (tmp_path / "templates" / f"{name}.toml").write_text((ROOT / "templates" / f"{name}.toml").read_text())
    (tmp_path / "cells").mkdir()
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    return tmp_path


def refusal(capsys, *argv):
    """The one line that the command prints on stderr, where it exits 1."""
    assert cli.main(list(argv)) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1, error
    return error


def plan_file(root, name, text, schematic=None):
    folder = root / "cells" / name
    folder.mkdir()
    (folder / "plan.toml").write_text(text)
    if schematic is not None:
        (folder / "gt9.spice").write_text(schematic)
    return folder / "plan.toml"


def template_edit(root, name, old, new):
    path = root / "templates" / f"{name}.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, key", [
    ('track_pitch = 0.34\n', 'track_pitch = 0.34\ncolour = "blue"\n', "colour"),
    ("[bands]\n", "[bands]\nq = 0.3\n", "bands.q"),
    ("[tap]\n", "[taps]\npitch = 30.0\n\n[tap]\n", "taps.pitch"),
])
def test_an_unknown_key_in_a_template_is_refused(root, capsys, old, new, key):
    path = template_edit(root, "gt9", old, new)
    plan_file(root, "inv_1", INV_1_DEVICES)
    error = refusal(capsys, "build", "inv_1", "--template", "gt9", "--no-mag")
    assert f"{path}: unknown key {key}" in error


@pytest.mark.parametrize("name, tracks, made", [("gt9", 9, 3.06), ("gt9", 7, 2.38), ("gt12", 11, 3.74), ("gt12", 13, 4.42)])
def test_tracks_that_disagree_with_the_row_height_are_refused(root, capsys, name, tracks, made):
    path = template_edit(root, name, "tracks = ", f"tracks = {tracks}\n# was ")
    plan_file(root, "inv_1", INV_1_DEVICES)
    error = refusal(capsys, "build", "inv_1", "--template", name, "--no-mag")
    height = {"gt9": 2.72, "gt12": 4.08}[name]
    assert f"{path}: " in error and f"{tracks} tracks of 0.34 um make {made:g} um, and the row is {height:g} um" in error


def test_a_template_without_its_track_count_is_refused(root, capsys):
    path = template_edit(root, "gt9", "tracks = ", "# tracks = ")
    plan_file(root, "inv_1", INV_1_DEVICES)
    assert f"{path}: tracks is missing" in refusal(capsys, "build", "inv_1", "--template", "gt9", "--no-mag")


@pytest.mark.parametrize("key, old", [
    ("track_pitch", "track_pitch = 0.34"), ("height", "height = 2.72"), ("pins.y_pitch", "y_pitch = 0.34"),
    ("pins.x_pitch", "x_pitch = 0.46"), ("site.width", "width = 0.46"), ("rails.mcon_pitch", "mcon_pitch = 0.46"),
    ("tracks", "tracks = 8"),
])
@pytest.mark.parametrize("sign", [0, -1])
def test_a_pitch_height_or_width_of_zero_or_less_is_refused(root, capsys, key, old, sign):
    name, value = old.split(" = ")
    path = template_edit(root, "gt9", f"{old}\n", f"{name} = {sign * (int(value) if key == 'tracks' else float(value))}\n")
    plan_file(root, "inv_1", INV_1_DEVICES)
    error = refusal(capsys, "build", "inv_1", "--template", "gt9", "--no-mag")
    assert f"{path}: {key} must be positive" in error


@pytest.mark.parametrize("device, old, new, problem", [
    ("MN", "width = 0.42\n", "width = 0.415\n", "device MN is 0.415 um wide, under the least transistor width of 0.42 um (difftap.2)"),
    ("MP", "width = 1.0\n", "width = 0.415\n", "device MP is 0.415 um wide, under the least transistor width of 0.42 um (difftap.2)"),
    ("MN", "length = 0.19\n", "length = 0.145\n", "device MN is 0.145 um long, under the least poly width of 0.15 um (poly.1a)"),
    ("MP", "length = 0.15\n", "length = 0.1\n", "device MP is 0.1 um long, under the least poly width of 0.15 um (poly.1a)"),
    ("MP", "width = 1.0\n", "width = 1.005\n", "device MP is 1.005 um wide, more than the 1 um p band of gt9"),
    ("MN", "width = 0.42\n", "width = 0.655\n", "device MN is 0.655 um wide, more than the 0.65 um n band of gt9"),
])
def test_a_device_the_rules_or_its_band_do_not_allow_is_refused(root, capsys, device, old, new, problem):
    path = plan_file(root, "inv_1", edited(INV_1_DEVICES, device, old, new))
    error = refusal(capsys, "build", "inv_1", "--template", "gt9", "--no-mag")
    assert error.startswith(f"glidetrack: {path}: ") and problem in error
    assert not (root / "build").exists()


@pytest.mark.parametrize("device, old, new", [
    ("MN", "width = 0.42\n", "width = 0.65\n"), ("MP", "width = 1.0\n", "width = 0.42\n"), ("MN", "length = 0.19\n", "length = 0.15\n"),
])
def test_a_device_at_its_least_or_greatest_size_is_drawn(root, capsys, device, old, new):
    plan_file(root, "inv_1", edited(INV_1_DEVICES, device, old, new))
    assert cli.main(["build", "inv_1", "--template", "gt9", "--no-mag"]) == 0
    assert (root / "build" / "gds" / "gt9" / "sky130_gt_sc_gt9__inv_1.gds").is_file()


@pytest.mark.parametrize("old, new, problem", [
    ("w=0.42", "w=0.36", "XMN is 0.36 um wide, under the least transistor width of 0.42 um (difftap.2)"),
    ("l=0.19", "l=0.1", "XMN is 0.1 um long, under the least poly width of 0.15 um (poly.1a)"),
    ("w=1 ", "w=1.2 ", "XMP is 1.2 um wide, more than the 1 um p band of gt9"),
])
def test_a_schematic_device_the_rules_or_its_band_do_not_allow_is_refused_naming_the_schematic(root, capsys, old, new, problem):
    plan_file(root, "inv_1", 'name = "inv_1"\ndomain = "gated"\npins = ["A", "Y"]\n', INV_1_SCHEMATIC.replace(old, new))
    error = refusal(capsys, "build", "inv_1", "--template", "gt9", "--no-mag")
    assert error.startswith(f"glidetrack: {root / 'cells' / 'inv_1' / 'gt9.spice'}: ") and problem in error


@pytest.mark.parametrize("pins", ['pins = ["A", "Y"]\n', ""])
def test_a_cell_with_no_devices_is_refused(root, capsys, pins):
    ports = "A VGND VNB VPB VPWR Y" if pins else "VGND VNB VPB VPWR"
    schematic = f".subckt sky130_gt_sc_gt9__empty {ports}\n*.PININFO {' '.join(f'{port}:I' for port in ports.split())}\n.ends\n"
    path = plan_file(root, "empty", f'name = "empty"\ndomain = "gated"\n{pins}', schematic)
    error = refusal(capsys, "build", "empty", "--template", "gt9", "--no-mag")
    assert error.startswith(f"glidetrack: {path}: ")
    assert f"the plan lists no devices, and .subckt sky130_gt_sc_gt9__empty of {path.parent / 'gt9.spice'} holds none" in error
    assert not (root / "build").exists()


def test_a_plan_named_other_than_its_folder_says_so_before_reading_its_schematic(root, capsys):
    path = plan_file(root, "inv_2", 'name = "inv_1"\ndomain = "gated"\npins = ["A", "Y"]\n', INV_1_SCHEMATIC.replace("inv_1", "inv_2"))
    error = refusal(capsys, "build", "inv_2", "--template", "gt9", "--no-mag")
    assert error == f"glidetrack: {path}: name 'inv_1' differs from its folder inv_2\n"


@pytest.mark.parametrize("where", ["plan", "schematic", "template", "rules"])
def test_a_byte_that_is_not_utf8_is_refused_naming_its_file_and_line(root, capsys, where):
    path = plan_file(root, "inv_1", 'name = "inv_1"\ndomain = "gated"\npins = ["A", "Y"]\n', INV_1_SCHEMATIC)
    if where == "schematic":
        path = path.parent / "gt9.spice"
    elif where == "template":
        path = root / "templates" / "gt9.toml"
    elif where == "rules":
        (root / "rules").unlink()
        (root / "rules").mkdir()
        path = root / "rules" / "sky130.toml"
        path.write_text((ROOT / "rules" / "sky130.toml").read_text())
    lines = path.read_bytes().split(b"\n")
    lines[1] += b" \xe9"
    path.write_bytes(b"\n".join(lines))
    error = refusal(capsys, "build", "inv_1", "--template", "gt9", "--no-mag")
    assert error.startswith("glidetrack: ") and error.endswith(f" {path}: line 2 holds byte 0xe9, which is not UTF-8\n")


@pytest.fixture
def built(root):
    """The root with tap_1 drawn in gt9, which the widths and lef commands read."""
    (root / "cells" / "tap_1").symlink_to(ROOT / "cells" / "tap_1")
    (root / "tests" / "cases").mkdir(parents=True)
    assert cli.main(["build", "tap_1", "--template", "gt9", "--no-mag"]) == 0
    return root


@pytest.mark.parametrize("command", [["widths", "tap_1"], ["lef", "--template", "gt9", "tap_1"]])
def test_output_naming_a_folder_is_refused(built, capsys, command):
    folder = built / "reports"
    folder.mkdir()
    capsys.readouterr()
    error = refusal(capsys, *command, "--output", str(folder))
    assert error == f"glidetrack: {folder}: is a folder, where a file is to be written\n"
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("command", [["widths", "tap_1"], ["lef", "--template", "gt9", "tap_1"]])
def test_output_into_a_new_folder_is_written(built, capsys, command):
    path = built / "reports" / "out.txt"
    assert cli.main([*command, "--output", str(path)]) == 0
    assert path.read_text().strip()


def test_a_layout_path_that_is_a_folder_is_refused(root, capsys):
    (root / "cells" / "tap_1").symlink_to(ROOT / "cells" / "tap_1")
    folder = root / "build" / "gds" / "gt9" / "sky130_gt_sc_gt9__tap_1.gds"
    folder.mkdir(parents=True)
    error = refusal(capsys, "build", "tap_1", "--template", "gt9", "--no-mag")
    assert error == f"glidetrack: {folder}: is a folder, where a file is to be written\n"
    assert list(folder.iterdir()) == []


def test_widths_without_the_cases_folder_is_refused(built, capsys):
    (built / "tests" / "cases").rmdir()
    capsys.readouterr()
    error = refusal(capsys, "widths", "tap_1")
    assert error == f"glidetrack: {built / 'tests' / 'cases'}: no such folder of test cases, whose widths the report gives\n"
