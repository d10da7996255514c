import os
import shutil
import subprocess
import sys
import time

import pytest

from glidetrack import cell, reader, writers

from conftest import ROOT, cell_plan

LIBRARIES = ("gt9", "gt12")


def made_cells():
    """The cells that the Makefile draws, from its CELLS list and the lists that it names."""
    lists = {}
    for line in (ROOT / "Makefile").read_text().splitlines():
        name, _, value = line.partition(" := ")
        if value and name.isupper():
            lists[name] = value.split()

    def expand(words):
        return [cell for word in words for cell in (expand(lists[word[2:-1]]) if word.startswith("$(") else [word])]

    cells = expand(lists["CELLS"])
    assert "inv_1" in cells and "trimode_hdr_1" in cells
    return cells


def copy_project(folder):
    """The repository without build/, with the built venv linked in, so that make sees it installed."""
    venv = ROOT / "build" / "venv"
    assert (venv / ".installed").is_file(), "the test needs the venv that make builds"
    # copytree keeps the times of the files, so the venv stays newer than pyproject.toml
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", ".pytest_cache", "*.egg-info", "__pycache__"))
    (folder / "build").mkdir()
    (folder / "build" / "venv").symlink_to(venv)
    return folder


def stand_in_views(project):
    """Files at every path that make builds, all of one time, newer than every source, whose copies keep their old times."""
    now = time.time_ns()
    paths = [project / "build" / "lef" / f"{library}.lef" for library in LIBRARIES] + [project / "build" / "width_report.rst"]
    for library in LIBRARIES:
        for name in made_cells():
            full = f"sky130_gt_sc_{library}__{name}"
            paths += [project / "build" / "gds" / library / f"{full}.gds", project / "build" / "mag" / library / f"{full}.mag"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stand-in\n")
        os.utime(path, ns=(now, now))


@pytest.mark.parametrize("source", ["cells/inv_1/plan.toml", "templates/gt9.toml", "cells/inv_1/gt9.spice"])
def test_make_stops_and_names_a_missing_source(tmp_path, source):
    project = copy_project(tmp_path / "project")
    stand_in_views(project)
    before = subprocess.run(["make", "-n", "all"], cwd=project, capture_output=True, text=True)
    assert before.returncode == 0 and "glidetrack" not in before.stdout, before.stdout + before.stderr
    (project / source).unlink()
    after = subprocess.run(["make", "-n", "all"], cwd=project, capture_output=True, text=True)
    assert after.returncode != 0 and source in after.stderr, after.stdout + after.stderr


def test_a_build_that_fails_at_the_mag_leaves_the_old_gds_and_mag(tmp_path):
    for folder in ("rules", "templates", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    full = "sky130_gt_sc_gt9__inv_1"
    gds, mag = tmp_path / "build" / "gds" / "gt9" / f"{full}.gds", tmp_path / "build" / "mag" / "gt9" / f"{full}.mag"
    for path in (gds, mag):
        path.parent.mkdir(parents=True)
        path.write_text("old\n")
    (tmp_path / "bin").mkdir()
    # a PATH without magic
    environment = dict(os.environ, PATH=str(tmp_path / "bin"), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "glidetrack", "build", "inv_1", "--template", "gt9"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and "needs magic" in result.stderr
    assert gds.read_text() == "old\n" and mag.read_text() == "old\n"
    assert [path.name for path in gds.parent.iterdir()] == [gds.name] and [path.name for path in mag.parent.iterdir()] == [mag.name]


def test_two_builds_write_the_same_gds_bytes(table, gt9, tmp_path):
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    first = writers.gds(drawn, tmp_path / "first.gds").read_bytes()
    # a GDS stamps its time in whole seconds, so let one pass
    time.sleep(1.1)
    assert writers.gds(drawn, tmp_path / "second.gds").read_bytes() == first


def test_views_moves_the_gds_and_the_mag_into_place_together(table, gt9, tmp_path):
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    gds, mag = writers.views(drawn, tmp_path / "gds" / f"{drawn.name}.gds", tmp_path / "mag" / f"{drawn.name}.mag")
    assert reader.Layout(gds).cell == drawn.name and mag.read_text().splitlines()[1] == "tech sky130A"
    assert sorted(path.name for path in tmp_path.glob("*/*")) == sorted([gds.name, mag.name])
