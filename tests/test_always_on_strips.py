import klayout.db as db
import pytest

from glidetrack import cell, plan, reader, writers
from glidetrack.router import RouteError

# row 0 holds a NAND3, whose N devices are listed out of their order along the strip, and beside it an inverter of
# a strip of its own; row 1 holds an inverter
DEVICES = [
    ("P1", "p", 0, "VDD", "A", "Y", None),
    ("P2", "p", 0, "Y", "B", "VDD", None),
    ("P3", "p", 0, "VDD", "C", "Y", None),
    ("P4", "p", 0, "VDD", "D", "Z", None),
    ("N1", "n", 0, "VGND", "A", "S1", "P1.0"),
    ("N3", "n", 0, "S2", "C", "Y", "P3.0"),
    ("N2", "n", 0, "S1", "B", "S2", "P2.0"),
    ("N4", "n", 0, "VGND", "D", "Z", "P4.0"),
    ("P5", "p", 1, "VDD", "E", "W", None),
    ("N5", "n", 1, "VGND", "E", "W", "P5.0"),
]
PINS = ["A", "B", "C", "D", "E", "W", "Y", "Z"]
MODELS = {"p": "sky130_fd_pr__pfet_01v8_hvt", "n": "sky130_fd_pr__nfet_01v8"}


def strip_plan(folder):
    lines = ['name = "strips"', 'domain = "always-on"', "rows = 2", f"ports = {sorted(PINS + ['VDD', 'VGND', 'VPWR'])}",
             f"pins = {PINS}", "", "[[tap]]", 'band = "n"', 'net = "VGND"', "", "[[tap]]", 'band = "p"', 'net = "VDD"']
    for name, band, row, source, gate, drain, under in DEVICES:
        lines += ["", "[[device]]", f'name = "{name}"', f'model = "{MODELS[band]}"', f'band = "{band}"', f"row = {row}",
                  "fingers = 1", "width = 0.42", "length = 0.15", f'source = "{source}"', f'gate = "{gate}"', f'drain = "{drain}"',
                  f'body = "{"VDD" if band == "p" else "VGND"}"'] + ([f'under = "{under}"'] if under else [])
    path = folder / "strips" / "plan.toml"
    path.parent.mkdir()
    path.write_text("\n".join(lines).replace("'", '"') + "\n")
    return plan.load(path)


def test_n_devices_joined_out_of_order_share_one_diffusion_and_a_strip_of_its_own_stays_apart(table, gt12, tmp_path):
    # N2, listed last, meets N1 and then N3, which must carry N1 along; gt9's P band has no met1 track for Y's strap
    drawn = cell.build(strip_plan(tmp_path), gt12, table)
    n_band = gt12.bands["n"]
    diffusion = db.Region([db.Box(shape.left, shape.bottom, shape.right, shape.top) for shape in drawn.shapes
                           if shape.layer == "diff" and shape.top <= n_band.top])
    pieces = sorted((piece.bbox().left, piece.bbox().right) for piece in diffusion.merged().each())
    assert len(pieces) == 2, pieces
    gates = {net: [(shape.left + shape.right) // 2 for shape in drawn.shapes if shape.layer == "poly" and shape.net == net
                   and shape.bottom <= n_band.top and shape.top >= n_band.bottom] for net in "ABCD"}
    for net, piece in zip("ABCD", [0, 0, 0, 1]):
        assert gates[net] and all(pieces[piece][0] < x < pieces[piece][1] for x in gates[net]), (net, gates[net], pieces)

    found = reader.recover(reader.Layout(writers.gds(drawn, tmp_path / f"{drawn.name}.gds")))
    read = {(device.band, device.row, device.gate): device for device in found.plan.devices}
    names = {net: net for net in PINS + ["VDD", "VGND"]}
    for name, band, row, source, gate, drain, _ in DEVICES:
        device = read[band, row, gate]
        # the reader may give a device's ends in either order; each inner net reads back as one net throughout
        orders = [(source, drain), (drain, source)]
        fits = [order for order in orders if all(names.get(net, got) == got for net, got in zip(order, (device.source, device.drain)))]
        assert fits, f"{name}: drawn {source}, {drain}, read back {device.source}, {device.drain}, known {names}"
        names.update(zip(fits[0], (device.source, device.drain)))
    assert len(set(names.values())) == len(names), names


@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="listed miss: gt9's P band of a two-row cell has no met1 track that reaches all of Y's strips")
def test_the_same_cell_draws_in_gt9(table, gt9, tmp_path):
    cell.build(strip_plan(tmp_path), gt9, table)
