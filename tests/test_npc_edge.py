import subprocess
import sys

import pytest

from glidetrack import cell, plan, reader, retarget, row, rules, writers
from glidetrack.geometry import Shape

from conftest import CASES, cell_plan
from drawn_rules import licons_near_npc

sys.path.insert(0, str(CASES))
from verdicts import CASE_FILES, discover  # noqa: E402

# the headers take twenty seconds to draw and retarget, and signoff's abutment check of each library sets them beside
# the kit's cells
CELLS = ["inv_1", "dff_1", "tap_1"]


def npc_edge_faults(layout, table):
    """npc that ends nearer than npc.2 to a side of the cell without reaching it, as sentences. The kit's cells draw
    npc up to their sides, so such npc breaks npc.2 beside them. layout is a reader.Layout."""
    space = table.rules["npc.2"].nm
    faults = []
    for polygon in layout.layers["npc"].each():
        box = polygon.bbox()
        for side, gap in (("left", box.left), ("right", layout.width - box.right)):
            if 0 < gap < space:
                faults.append(f"{layout.cell}: npc at y {box.bottom / 1000:g} to {box.top / 1000:g} um ends {gap / 1000:g} um "
                              f"from the {side} side, under npc.2")
    return faults


def layouts(table, gt9, gt12, folder):
    """{(library, name): GDS} of every library cell and drawn case, drawn in gt9 and retargeted to gt12."""
    found = {}
    sources = {name: (cell_plan(name), CASES.parent.parent / "cells" / name / "gt9.spice") for name in CELLS}
    for case, kind in discover(CASES).items():
        drawer, circuit = CASE_FILES[kind]
        sources[case] = (CASES / case / drawer, CASES / case / circuit)
    for name, (source, circuit) in sources.items():
        gds = folder / f"sky130_gt_sc_gt9__{name}.gds"
        if isinstance(source, plan.Plan) or source.name == "plan.toml":
            writers.gds(cell.build(source if isinstance(source, plan.Plan) else plan.load(source), gt9, table), gds)
        else:
            subprocess.run([sys.executable, str(source), str(gds)], check=True, capture_output=True)
        found["gt9", name] = gds
        again = retarget.retarget(reader.recover(gds, circuit), gt12, table)
        found["gt12", name] = writers.gds(again, folder / f"{again.name}.gds")
    return found


@pytest.fixture(scope="module")
def drawn(table, gt9, gt12, tmp_path_factory):
    return layouts(table, gt9, gt12, tmp_path_factory.mktemp("npc_edge"))


def test_every_cell_and_case_keeps_npc_off_its_sides_or_carries_it_to_them(table, drawn):
    faults = [fault for gds in drawn.values() for fault in npc_edge_faults(reader.Layout(gds), table)]
    assert len(drawn) == 2 * (len(CELLS) + len(discover(CASES)))
    assert faults == []


def test_every_cell_and_case_keeps_npc_licon_4_from_its_diffusion_licons(table, drawn):
    faults = {key: found for key, gds in drawn.items() if (found := licons_near_npc(reader.Layout(gds).layers, table))}
    assert faults == {}


@pytest.mark.parametrize("side", ["left", "right"])
def test_npc_edge_check_passes_npc_2_and_the_edge_and_catches_one_step_less(table, gt9, tmp_path, side):
    space = table.rules["npc.2"].nm
    width = 2 * gt9.site_width
    for gap, found in ((space, 0), (space - rules.GRID, 1), (0, 0), (rules.GRID, 1)):
        left, right = (gap, gap + 370) if side == "left" else (width - gap - 370, width - gap)
        shapes = [Shape("npc", left, 975, right, 1345), Shape("boundary", 0, 0, width, gt9.height)]
        drawn = row.Drawn("sky130_gt_sc_gt9__probe", gt9, width, gt9.height, shapes, [], [], "gated", "core")
        faults = npc_edge_faults(reader.Layout(writers.gds(drawn, tmp_path / f"probe_{gap}.gds")), table)
        assert len(faults) == found and all(side in fault for fault in faults)


def test_npc_edge_check_reads_the_npc_as_merged(table, gt9, tmp_path):
    # a pad's npc 0.1 um from the side that another npc carries to the side is one shape that reaches it
    width = 2 * gt9.site_width
    shapes = [Shape("npc", 100, 975, 470, 1345), Shape("npc", 0, 975, 200, 1345), Shape("boundary", 0, 0, width, gt9.height)]
    drawn = row.Drawn("sky130_gt_sc_gt9__probe", gt9, width, gt9.height, shapes, [], [], "gated", "core")
    assert npc_edge_faults(reader.Layout(writers.gds(drawn, tmp_path / "probe.gds")), table) == []
