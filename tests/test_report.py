import pytest

from glidetrack import cell, reader, report, writers

from conftest import ROOT, cell_plan


@pytest.mark.parametrize("target,missed", [(2300, False), (2305, True), (1840, False)])
def test_a_target_one_step_wider_than_its_source_is_a_miss(target, missed):
    row = report.Row("inv_1", 2300, target)
    assert bool(row.miss) == missed


def test_a_cell_that_fails_to_retarget_is_a_miss_with_its_reason():
    row = report.Row("nokit_cell", 2300, None, "fails to retarget: no diffusion")
    assert row.miss == "fails to retarget: no diffusion" and row.ratio is None


def test_misses_are_listed_whichever_row_comes_first():
    rows = [report.Row("wide", 460, 920), report.Row("narrow", 920, 460)]
    for order in (rows, rows[::-1]):
        assert report.misses(order) == ["- wide the target is 0.46 um wider than the source."]


def test_measure_reads_both_widths(table, gt9, gt12, tmp_path):
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    row = report.measure("inv_1", writers.gds(drawn, tmp_path / f"{drawn.name}.gds"), gt12, table)
    assert (row.source, row.target, row.miss) == (drawn.width, cell.build(cell_plan("inv_1"), gt12, table).width, "")


def test_measure_of_a_missing_layout_fails(gt12, table, tmp_path):
    with pytest.raises(reader.ReadError, match="no such layout"):
        report.measure("inv_1", tmp_path / "none.gds", gt12, table)


def test_a_layout_that_fails_to_retarget_is_a_miss(table, gt9, gt12, tmp_path):
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    path = writers.gds(drawn, tmp_path / f"{drawn.name}.gds")
    row = report.measure("inv_1", path, gt12, table, schematic=tmp_path / "missing.spice")
    assert row.target is None and "no schematic" in row.miss


def test_sleep_devices_report_their_fingers_in_both_templates(table, gt9, gt12, tmp_path):
    drawn = cell.build(cell_plan("trimode_hdr_1"), gt9, table)
    path = writers.gds(drawn, tmp_path / f"{drawn.name}.gds")
    row = report.measure("trimode_hdr_1", path, gt12, table, schematic=ROOT / "cells" / "trimode_hdr_1" / "gt9.spice")
    assert row.sleep == [("MM1", 4, 2470, 4270)]
    text = report.document("glidetrack widths", [row], [], gt9, gt12)
    assert "Sleep devices" in text and "     - 9.88" in text and "     - 17.08" in text


def test_a_cell_without_sleep_devices_adds_no_sleep_table(table, gt9, gt12, tmp_path):
    drawn = cell.build(cell_plan("inv_1"), gt9, table)
    row = report.measure("inv_1", writers.gds(drawn, tmp_path / f"{drawn.name}.gds"), gt12, table)
    assert row.sleep == [] and "Sleep devices" not in report.document("glidetrack widths", [row], [], gt9, gt12)


KIT_LEF = """MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__dfxtp_1
  SIZE 7.360 BY 2.720 ;
END sky130_fd_sc_hd__dfxtp_1
"""


def test_kit_widths_come_from_the_size_lines(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_text(KIT_LEF)
    assert report.kit_widths(path) == {"sky130_fd_sc_hd__inv_1": 1380, "sky130_fd_sc_hd__dfxtp_1": 7360}


@pytest.mark.parametrize("text,message", [
    (None, "no such LEF"),
    (KIT_LEF.replace("SIZE 7.360", "SIZE seven"), "SIZE of sky130_fd_sc_hd__dfxtp_1 is not a number"),
    (KIT_LEF.replace("  SIZE 1.380 BY 2.720 ;\n", ""), "has no SIZE for sky130_fd_sc_hd__inv_1"),
])
def test_a_missing_or_garbled_kit_lef_is_refused(tmp_path, text, message):
    path = tmp_path / "kit.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(reader.ReadError, match=message):
        report.kit_widths(path)


def test_the_report_sets_each_cell_against_its_kit_counterpart(table, gt9, gt12):
    library = [report.Row("inv_1", 1380, 1380), report.Row("dff_1", 10120, 9660), report.Row("tap_1", 460, 460)]
    text = report.document("glidetrack widths", library, [], gt9, gt12, {"sky130_fd_sc_hd__inv_1": 1380, "sky130_fd_sc_hd__dfxtp_1": 7360})
    kit = text[text.index("Against the kit"):text.index("Test cases")]
    assert "     - 1.38\n     - 1.38\n     - 1.00" in kit and "     - 10.12\n     - 7.36\n     - 1.38" in kit and "tap_1" not in kit
