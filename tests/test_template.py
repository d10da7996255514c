import pytest

from glidetrack import template

from conftest import ROOT


def shorter(folder, name, tracks):
    text = (ROOT / "templates" / f"{name}.toml").read_text()
    height = float(text.split("height = ")[1].split("\n")[0])
    path = folder / f"{name}_short.toml"
    count = int(text.split("tracks = ")[1].split("\n")[0])
    text = text.replace(f"tracks = {count}", f"tracks = {count - tracks}")
    path.write_text(text.replace(f"height = {height}", f"height = {round(height - 0.34 * tracks, 2)}"))
    return path


def test_gt9_bands_match_the_kit_edges(gt9):
    assert (gt9.bands["n"].bottom, gt9.bands["n"].top) == (235, 885)
    assert (gt9.bands["p"].bottom, gt9.bands["p"].top) == (1485, 2485)


def test_gt12_bands(gt12):
    assert (gt12.bands["n"].bottom, gt12.bands["n"].top) == (235, 1235)
    assert (gt12.bands["p"].bottom, gt12.bands["p"].top) == (1945, 3845)


def test_gt9_logic_parts_are_the_whole_bands(gt9):
    assert gt9.logic == gt9.bands


def test_gt12_logic_parts_stand_by_the_channel(gt12):
    assert (gt12.logic["n"].bottom, gt12.logic["n"].top) == (585, 1235)
    assert (gt12.logic["p"].bottom, gt12.logic["p"].top) == (1945, 2945)


def with_logic(folder, band, height):
    """gt12 with the logic part of one band set to height um."""
    parts = {"n": 0.65, "p": 1.0} | {band: height}
    return replaced(folder, "gt12", "[logic]\nn = 0.65\np = 1.0", f"[logic]\nn = {parts['n']}\np = {parts['p']}")


def test_a_template_without_logic_parts_is_refused(tmp_path, table):
    with pytest.raises(template.TemplateError, match="logic.n is missing"):
        template.load(replaced(tmp_path, "gt12", "[logic]\nn = 0.65\np = 1.0", ""), table)


@pytest.mark.parametrize("band, height", [("n", 1.0), ("p", 1.9)])
def test_a_logic_part_one_grid_step_taller_than_its_band_is_refused(tmp_path, table, band, height):
    template.load(with_logic(tmp_path, band, height), table)
    with pytest.raises(template.TemplateError, match=f"logic part of the {band} band, {height + 0.005:g} um, is taller"):
        template.load(with_logic(tmp_path, band, round(height + 0.005, 3)), table)


@pytest.mark.parametrize("band", ["n", "p"])
def test_a_logic_part_under_the_least_transistor_width_is_refused(tmp_path, table, band):
    template.load(with_logic(tmp_path, band, 0.42), table)
    with pytest.raises(template.TemplateError, match=f"logic part of the {band} band, 0.415 um, is under the least transistor width"):
        template.load(with_logic(tmp_path, band, 0.415), table)


@pytest.mark.parametrize("name", ["gt9", "gt12"])
def test_template_one_track_short_is_refused(tmp_path, table, name):
    with pytest.raises(template.TemplateError, match="bands: .* need .* and the row is"):
        template.load(shorter(tmp_path, name, 1), table)


def test_well_edge_past_its_budget_is_refused(tmp_path, table):
    text = (ROOT / "templates" / "gt9.toml").read_text().replace("bottom = 1.305", "bottom = 1.31")
    path = tmp_path / "late_well.toml"
    path.write_text(text)
    with pytest.raises(template.TemplateError, match="difftap.8"):
        template.load(path, table)


def test_missing_field_fails(tmp_path, table):
    path = tmp_path / "bare.toml"
    path.write_text('name = "bare"\nheight = 2.72\n')
    with pytest.raises(template.TemplateError, match="is missing"):
        template.load(path, table)


def test_missing_template_fails(tmp_path, table):
    with pytest.raises(template.TemplateError, match="no such template"):
        template.load(tmp_path / "none.toml", table)


def test_met1_tracks_clear_the_rails(gt9):
    assert gt9.met1_tracks["p"] == [1530, 1870, 2210]
    assert gt9.met1_tracks["n"] == [510, 850]


def replaced(folder, name, old, new):
    text = (ROOT / "templates" / f"{name}.toml").read_text()
    assert old in text
    path = folder / f"{name}_changed.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("name", ["gt9", "gt12"])
def test_island_at_its_least_inset_is_taken(name, request):
    row = request.getfixturevalue(name)
    assert row.island_inset - row.well_overhang == 1270


@pytest.mark.parametrize("name", ["gt9", "gt12"])
def test_island_one_grid_step_closer_to_the_side_is_refused(tmp_path, table, name):
    with pytest.raises(template.TemplateError, match="nwell.2a"):
        template.load(replaced(tmp_path, name, "inset = 1.46", "inset = 1.455"), table)


def test_island_beside_a_wider_well_overhang_is_refused(tmp_path, table):
    with pytest.raises(template.TemplateError, match="nwell.2a"):
        template.load(replaced(tmp_path, "gt9", "overhang = 0.19\n\n# the VDD", "overhang = 0.195\n\n# the VDD"), table)


def test_vdd_pin_on_the_edge_is_refused(tmp_path, table):
    with pytest.raises(template.TemplateError, match="VDD pin"):
        template.load(replaced(tmp_path, "gt9", "edge = 0.07", "edge = 0"), table)


def test_merged_band_spans_both_p_bands_and_the_middle_rail(gt9, gt12):
    assert (gt9.merged.bottom, gt9.merged.top) == (1485, 3955)
    assert gt12.merged.height == 4270
