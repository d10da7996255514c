import dataclasses
import re

import pytest

from glidetrack import (always_on, cell, channel, cli, compactor, netlist, order, plan, reader, report, retarget, router, rules,
                        schematic, template, writers)
from glidetrack.errors import GlidetrackError
from glidetrack.template import Band

from conftest import CASES, ROOT, cell_plan

ERRORS = [rules.RuleError, template.TemplateError, plan.PlanError, netlist.NetlistError, schematic.SchematicError, order.OrderError,
          compactor.CompactionError, router.RouteError, channel.ProblemError, reader.ReadError, writers.LefError, writers.WriteError]

# a plan whose net N1 joins two contact columns of one band, which a met1 strap would join, and is marked uncontacted
STRAPPED = """\
name = "strap_aon"
domain = "always-on"
rows = 2
ports = ["A", "B", "C", "VDD", "VGND", "VPWR", "X"]
pins = ["A", "B", "C", "X"]
uncontacted = ["N1"]

[[tap]]
band = "n"
net = "VGND"

[[tap]]
band = "p"
net = "VDD"
""" + "".join(f"""
[[device]]
name = "{name}"
model = "sky130_fd_pr__pfet_01v8_hvt"
band = "p"
row = {row}
fingers = 1
width = 0.42
length = 0.15
source = "{source}"
gate = "{gate}"
drain = "{drain}"
body = "VDD"
""" for name, row, source, gate, drain in (("MP0", 0, "VDD", "A", "N1"), ("MP1", 0, "N1", "B", "VDD"), ("MP2", 0, "VDD", "C", "N1"),
                                           ("MP3", 1, "VDD", "A", "X")))


def project(folder, gt9=None, plans=()):
    """A folder that the command line runs in: the repository's rules and cells, a gt9 template of the given text,
    and plans {name: text} of cells of its own."""
    (folder / "rules").symlink_to(ROOT / "rules")
    (folder / "templates").mkdir()
    for name in ("gt9", "gt12"):
        path = folder / "templates" / f"{name}.toml"
        path.write_text((ROOT / "templates" / f"{name}.toml").read_text())
        if name == "gt9" and gt9 is not None:
            path.write_bytes(gt9)
    (folder / "cells").mkdir()
    for found in (ROOT / "cells").iterdir():
        (folder / "cells" / found.name).symlink_to(found)
    for name, text in dict(plans).items():
        (folder / "cells" / name).mkdir()
        (folder / "cells" / name / "plan.toml").write_text(text)
    return folder


def refusal(monkeypatch, capsys, folder, argv):
    """The one line that the command prints on stderr as it exits 1."""
    monkeypatch.setattr(cli, "ROOT", folder)
    assert cli.main(argv) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("glidetrack: "), error
    return error


def test_every_error_of_the_project_derives_from_one_base():
    assert all(issubclass(error, GlidetrackError) for error in ERRORS)
    assert not any(issubclass(error, (ValueError, RuntimeError)) for error in ERRORS)


@pytest.mark.parametrize("fault", [ValueError, KeyError, RuntimeError, StopIteration])
def test_a_programming_error_escapes_the_command_line(monkeypatch, fault):
    def planted(*args):
        raise fault("planted")

    monkeypatch.setattr(cli, "ROOT", ROOT)
    monkeypatch.setattr(cell, "build", planted)
    with pytest.raises(fault, match="planted"):
        cli.main(["build", "inv_1", "--template", "gt9", "--no-mag"])


def test_a_programming_error_is_no_row_of_the_width_report(monkeypatch, tmp_path, table, gt9, gt12):
    def planted(*args):
        raise ValueError("planted")

    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    gds = writers.gds(drawn, tmp_path / f"{drawn.name}.gds")
    monkeypatch.setattr(retarget, "retarget", planted)
    with pytest.raises(ValueError, match="planted"):
        report.measure("inv_1", gds, gt12, table)


def test_a_template_whose_tap_holds_no_contact_is_named(tmp_path, monkeypatch, capsys):
    # implants that stop 0.2 um short of the row edges leave the N band's tap too short for a licon
    text = (ROOT / "templates" / "gt9.toml").read_text()
    shallow = re.sub(r"(\[implant\][^\[]*overhang = )0\.19", r"\g<1>-0.2", text)
    assert shallow != text
    folder = project(tmp_path, gt9=shallow.encode())
    error = refusal(monkeypatch, capsys, folder, ["build", "tap_1", "--template", "gt9", "--no-mag"])
    assert str(folder / "templates" / "gt9.toml") in error and "the well tap of the n band" in error and "holds no contact" in error


def test_a_template_whose_tap_implant_misses_a_band_is_named(table, gt9):
    # an N band above the tap's psdm, which no loadable template has, since its budget asks the implants to enclose the bands
    lifted = dataclasses.replace(gt9, bands={"n": Band("n", gt9.psdm_bottom, gt9.psdm_bottom + 420), "p": gt9.bands["p"]})
    with pytest.raises(template.TemplateError) as refused:
        cell.build(cell_plan("tap_1"), lifted, table)
    assert str(refused.value) == f"{gt9.path}: no psdm of a tap reaches the n band, so its well tap has no implant"


def test_a_template_with_no_met1_track_over_the_p_band_is_named(table, gt9):
    bare = dataclasses.replace(gt9, met1_tracks={"p": [], "n": gt9.met1_tracks["n"]})
    with pytest.raises(template.TemplateError) as refused:
        always_on.build(cell_plan("trimode_hdr_1"), bare, table)
    assert str(refused.value).startswith(f"{gt9.path}: no met1 track lies over the P band") and "\n" not in str(refused.value)


@pytest.mark.parametrize("device", ["MP0", "MN0", "MP1", "MN1"])
def test_an_always_on_device_too_narrow_for_a_contact_is_named(table, gt9, device):
    found = plan.load(CASES / "always_on_buffer" / "plan.toml")
    narrow = dataclasses.replace(found, devices=[dataclasses.replace(each, width=200) if each.name == device else each for each in found.devices])
    with pytest.raises(plan.PlanError) as refused:
        cell.build(narrow, gt9, table)
    assert str(refused.value) == f"always_on_buffer: no contact fits the 0.2 um diffusion of {device}"


def test_a_strapped_net_drawn_with_no_contact_is_refused_in_one_line(tmp_path, monkeypatch, capsys):
    folder = project(tmp_path, plans={"strap_aon": STRAPPED})
    error = refusal(monkeypatch, capsys, folder, ["build", "strap_aon", "--template", "gt9", "--no-mag"])
    assert "strap_aon: " in error and "net N1 can't be routed: it has no contact in column" in error


def test_a_template_that_is_not_text_is_named(tmp_path, monkeypatch, capsys):
    text = (ROOT / "templates" / "gt9.toml").read_bytes()
    folder = project(tmp_path, gt9=text.replace(b"# source template", b"# source \xff template"))
    error = refusal(monkeypatch, capsys, folder, ["build", "inv_1", "--template", "gt9", "--no-mag"])
    assert f"{folder / 'templates' / 'gt9.toml'}: line 1 holds byte 0xff, which is not UTF-8" in error


def test_an_unreadable_layout_is_named(tmp_path, monkeypatch, capsys):
    garbage = tmp_path / "sky130_gt_sc_gt9__inv_1.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    error = refusal(monkeypatch, capsys, ROOT, ["retarget", str(garbage), "--to", "gt12", "--no-mag"])
    assert f"{garbage}: not a readable layout" in error


def test_a_kit_lef_that_is_not_text_is_named(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_bytes(b"MACRO sky130_fd_sc_hd__inv_1\n  SIZE \xff BY 2.72 ;\n")
    with pytest.raises(reader.ReadError, match=f"{re.escape(str(path))}: line 2 holds byte 0xff"):
        report.kit_widths(path)
