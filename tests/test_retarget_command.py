import os
import subprocess
import sys

import pytest

from glidetrack import cli, reader, retarget

from conftest import ROOT

SOURCE = "sky130_gt_sc_gt9__inv_1"
TARGET = "sky130_gt_sc_gt12__inv_1"


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A project root of the repository's rules, templates and cells, with inv_1 drawn in gt9."""
    for folder in ("rules", "templates", "cells"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["build", "inv_1", "--template", "gt9", "--no-mag"]) == 0
    return tmp_path


def expected_line(root, table, gt12):
    """The line that retarget prints, from the same cell retargeted in this process."""
    source = reader.Layout(root / "build" / "gds" / "gt9" / f"{SOURCE}.gds")
    drawn = retarget.retarget(reader.recover(source, ROOT / "cells" / "inv_1" / "gt9.spice"), gt12, table)
    return f"{SOURCE} ({source.width / 1000:g} um) -> {TARGET}: {drawn.width / 1000:g} x 4.08 um\n", drawn.width


@pytest.mark.parametrize("mag", [True, False], ids=["with mag", "no mag"])
def test_retarget_through_the_command_writes_the_gt12_views(root, capsys, table, gt12, mag):
    line, width = expected_line(root, table, gt12)
    capsys.readouterr()
    source = root / "build" / "gds" / "gt9" / f"{SOURCE}.gds"
    assert cli.main(["retarget", str(source), "--to", "gt12"] + ([] if mag else ["--no-mag"])) == 0
    out = capsys.readouterr()
    assert out.out == line and out.err == ""
    gds = root / "build" / "gds" / "gt12" / f"{TARGET}.gds"
    layout = reader.Layout(gds)
    assert (layout.cell, layout.width, layout.height) == (TARGET, width, 4080)
    found = reader.recover(layout)
    assert sorted((device.band, device.gate, device.width) for device in found.plan.devices) == [("n", "A", 420), ("p", "A", 1000)]
    mag_path = root / "build" / "mag" / "gt12" / f"{TARGET}.mag"
    if mag:
        text = mag_path.read_text()
        assert text.startswith("magic\ntech sky130A\n") and "<< end >>" in text
        assert sorted(path.name for path in mag_path.parent.iterdir()) == [mag_path.name]
    else:
        assert not mag_path.parent.exists()
    assert sorted(path.name for path in gds.parent.iterdir()) == [gds.name]


def test_retarget_as_the_makefile_runs_it(root, table, gt12):
    line, width = expected_line(root, table, gt12)
    source = f"build/gds/gt9/{SOURCE}.gds"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "glidetrack", "retarget", source, "--to", "gt12"], cwd=root, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert (result.returncode, result.stdout, result.stderr) == (0, line, "")
    assert reader.Layout(root / "build" / "gds" / "gt12" / f"{TARGET}.gds").width == width
    assert (root / "build" / "mag" / "gt12" / f"{TARGET}.mag").read_text().startswith("magic\ntech sky130A\n")
