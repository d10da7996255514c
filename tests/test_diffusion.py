import itertools

import klayout.db as db
import pytest

from glidetrack import cell, plan, reader, retarget, row, rules, writers
from glidetrack.geometry import Shape

from conftest import CASES, ROOT, table_without

CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/plan.toml"))
DRAWN_CASES = sorted(path.parent.name for path in CASES.glob("*/plan.toml"))


def diffusion_faults(drawn, table):
    """Places where the diffusions of two strips overlap, touch or come closer than difftap.3, as sentences.

    A strip is the diffusion of one group, which the generator draws continuous and on one run of nets. Diffusion of
    no group can't be told apart from its neighbours, so it is a fault of its own.
    """
    space = table.rules["difftap.3"].nm
    strips = {}
    for shape in drawn.shapes:
        if shape.layer == "diff":
            strips.setdefault(shape.group, []).append(db.Box(shape.left, shape.bottom, shape.right, shape.top))
    faults = [f"diffusion at ({box.center().x / 1000:g}, {box.center().y / 1000:g}) belongs to no strip" for box in strips.pop("", [])]
    regions = {name: db.Region(boxes).merged() for name, boxes in strips.items()}
    for a, b in itertools.combinations(sorted(regions), 2):
        met = regions[a].interacting(regions[b])
        if not met.is_empty():
            box = met.bbox()
            faults.append(f"strips {a} and {b} overlap or touch at ({box.center().x / 1000:g}, {box.center().y / 1000:g})")
            continue
        for pair in regions[a].separation_check(regions[b], space).each():
            box = pair.bbox()
            faults.append(f"strips {a} and {b} at ({box.center().x / 1000:g}, {box.center().y / 1000:g}), under difftap.3")
    return faults


def case_plan(name):
    return plan.load((ROOT / "cells" if name in CELLS else CASES) / name / "plan.toml")


def drawn_in(name, library, table, gt9, gt12, folder):
    drawn = cell.build(case_plan(name), gt9, table)
    if library == "gt12":
        gds = writers.gds(drawn, folder / f"{drawn.name}.gds")
        # the headers' sleep devices are known from their schematics alone, as in the build
        schematic = ROOT / "cells" / name / "gt9.spice" if name in CELLS else None
        drawn = retarget.retarget(reader.recover(gds, schematic), gt12, table)
    return drawn


@pytest.mark.parametrize("library", ["gt9", "gt12"])
@pytest.mark.parametrize("name", CELLS + DRAWN_CASES)
def test_no_two_strips_come_within_difftap_3(table, gt9, gt12, tmp_path, name, library):
    drawn = drawn_in(name, library, table, gt9, gt12, tmp_path)
    assert any(shape.layer == "diff" for shape in drawn.shapes) or drawn.kind == "welltap"
    assert diffusion_faults(drawn, table) == []


def probe(gt9, shapes):
    return row.Drawn("probe", gt9, 4000, gt9.height, shapes, [], [], "gated", "core")


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("mirrored", [False, True])
def test_diffusion_check_passes_difftap_3_and_catches_one_step_less(table, gt9, axis, mirrored):
    space = table.rules["difftap.3"].nm
    for gap, found in ((space, 0), (space - rules.GRID, 1), (0, 1), (-100, 1)):
        # a second piece of strip b touches the first, which is no fault
        spans = [(0, 500, "a"), (500 + gap, 900 + gap, "b"), (900 + gap, 1300 + gap, "b")]
        if mirrored:
            spans = [(-high, -low, strip) for low, high, strip in spans]
        shapes = [Shape("diff", low, 200, high, 700, None, strip) if axis == "x" else Shape("diff", 200, low, 700, high, None, strip)
                  for low, high, strip in spans]
        faults = diffusion_faults(probe(gt9, shapes), table)
        assert len(faults) == found, faults
        assert all(fault.startswith("strips a and b") for fault in faults)


def test_diffusion_check_judges_the_least_gap_of_three_strips(table, gt9):
    space = table.rules["difftap.3"].nm
    for near in (("a", "b"), ("b", "c")):
        gaps = {pair: space - rules.GRID if pair == near else space for pair in (("a", "b"), ("b", "c"))}
        left = 500 + gaps["a", "b"]
        shapes = [Shape("diff", 0, 200, 500, 700, None, "a"), Shape("diff", left, 200, left + 500, 700, None, "b"),
                  Shape("diff", left + 500 + gaps["b", "c"], 200, left + 1000 + gaps["b", "c"], 700, None, "c")]
        faults = diffusion_faults(probe(gt9, shapes), table)
        assert len(faults) == 1 and faults[0].startswith(f"strips {near[0]} and {near[1]}")


def test_diffusion_of_no_strip_is_a_fault(table, gt9):
    shapes = [Shape("diff", 0, 200, 500, 700, None, "a"), Shape("diff", 2000, 200, 2500, 700, None, "")]
    assert diffusion_faults(probe(gt9, shapes), table) == ["diffusion at (2.25, 0.45) belongs to no strip"]


def test_diffusion_check_needs_difftap_3(tmp_path, gt9):
    with pytest.raises(KeyError, match="difftap.3"):
        diffusion_faults(probe(gt9, [Shape("diff", 0, 200, 500, 700, None, "a")]), table_without(tmp_path, "difftap.3"))
