import dataclasses
from pathlib import Path

from .errors import GlidetrackError
from .files import read_toml

from .rules import GRID


class TemplateError(GlidetrackError):
    pass


def nm(microns):
    return round(microns * 1000)


@dataclasses.dataclass
class Band:
    kind: str  # "n" or "p"
    bottom: int
    top: int

    @property
    def height(self):
        return self.top - self.bottom


@dataclasses.dataclass
class Template:
    """A row template in nm. Everything two abutting cells must agree on is here."""

    name: str
    path: Path
    height: int
    track_pitch: int
    tracks: int
    site: str
    site_width: int
    site_lef: str
    rail_width: int
    rail_li1_width: int
    mcon_pitch: int
    mcon_offset: int
    pin_x: tuple  # (pitch, offset)
    pin_y: tuple
    bands: dict  # kind: Band
    contact_y: int
    well_bottom: int
    well_overhang: int
    island_inset: int
    nsdm_top: int
    psdm_bottom: int
    implant_overhang: int
    hvtp_bottom: int
    tap_pitch: int
    vdd_edge: int = 0
    logic: dict = dataclasses.field(default_factory=dict)  # kind: Band, the part of each band by the channel
    met1_tracks: dict = dataclasses.field(default_factory=dict)  # band kind: [y]

    @property
    def merged(self):
        """The merged band of a two-row cell: both P bands and the middle VPWR rail between them."""
        return Band("p", self.bands["p"].bottom, 2 * self.height - self.bands["p"].bottom)

    def island(self, width):
        """(left, bottom, right, top) of the VDD n-well island of a two-row cell of this width."""
        return (self.island_inset, self.well_bottom, width - self.island_inset, 2 * self.height - self.well_bottom)

    def pin_ys(self, low, high):
        pitch, offset = self.pin_y
        first = -(-(low - offset) // pitch)
        return [offset + n * pitch for n in range(first, (high - offset) // pitch + 1)]

    def snap_pin_x(self, x):
        pitch, offset = self.pin_x
        return offset + -(-(x - offset) // pitch) * pitch


FIELDS = {
    "name": str, "height": float, "track_pitch": float, "tracks": int,
    "site.name": str, "site.width": float, "site.lef": str,
    "rails.met1_width": float, "rails.li1_width": float, "rails.mcon_pitch": float, "rails.mcon_offset": float,
    "pins.x_pitch": float, "pins.x_offset": float, "pins.y_pitch": float, "pins.y_offset": float,
    "bands.n": float, "bands.p": float, "logic.n": float, "logic.p": float, "channel.contact_y": float,
    "well.bottom": float, "well.overhang": float, "island.inset": float,
    "implant.nsdm_top": float, "implant.psdm_bottom": float, "implant.overhang": float,
    "hvtp.bottom": float, "tap.pitch": float, "vdd.edge": float,
}
# pitches that the loader divides by or steps along, and sizes that no budget reaches
POSITIVE = ("height", "track_pitch", "tracks", "site.width", "rails.met1_width", "rails.li1_width", "rails.mcon_pitch",
            "pins.x_pitch", "pins.y_pitch", "bands.n", "bands.p", "tap.pitch")


def _keys(data, prefix=""):
    for key, value in data.items():
        if isinstance(value, dict):
            yield from _keys(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}"


def _fields(data, path):
    unknown = [key for key in _keys(data) if key not in FIELDS and not any(field.startswith(f"{key}.") for field in FIELDS)]
    if unknown:
        raise TemplateError(f"{path}: unknown key {', '.join(unknown)}")
    found = {}
    for key, kind in FIELDS.items():
        value = data
        for part in key.split("."):
            value = value.get(part) if isinstance(value, dict) else None
        if value is None:
            raise TemplateError(f"{path}: {key} is missing")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise TemplateError(f"{path}: {key} must be a number of um, found {value!r}")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise TemplateError(f"{path}: {key} must be a whole number, found {value!r}")
        if kind is str and not isinstance(value, str):
            raise TemplateError(f"{path}: {key} must be a string")
        if key in POSITIVE and value <= 0:
            raise TemplateError(f"{path}: {key} must be positive, found {value!r}")
        found[key] = value
    return found


def load(path, rules):
    path = Path(path)
    data = read_toml(path, "template", TemplateError)
    field = _fields(data, path)
    value = {key: nm(number) if FIELDS[key] is float else number for key, number in field.items()}
    edge = rules.half_spacing(["poly"]) + rules.need("extension", "poly", "diff")
    height = value["height"]
    n_bottom = edge
    p_top = height - edge
    template = Template(
        name=field["name"], path=path, height=height, track_pitch=value["track_pitch"], tracks=value["tracks"],
        site=field["site.name"], site_width=value["site.width"], site_lef=field["site.lef"],
        rail_width=value["rails.met1_width"], rail_li1_width=value["rails.li1_width"],
        mcon_pitch=value["rails.mcon_pitch"], mcon_offset=value["rails.mcon_offset"],
        pin_x=(value["pins.x_pitch"], value["pins.x_offset"]), pin_y=(value["pins.y_pitch"], value["pins.y_offset"]),
        bands={"n": Band("n", n_bottom, n_bottom + value["bands.n"]), "p": Band("p", p_top - value["bands.p"], p_top)},
        contact_y=value["channel.contact_y"], well_bottom=value["well.bottom"], well_overhang=value["well.overhang"],
        island_inset=value["island.inset"], nsdm_top=value["implant.nsdm_top"], psdm_bottom=value["implant.psdm_bottom"],
        implant_overhang=value["implant.overhang"], hvtp_bottom=value["hvtp.bottom"], tap_pitch=value["tap.pitch"],
        vdd_edge=value["vdd.edge"])
    n, p = template.bands["n"], template.bands["p"]
    template.logic = {"n": Band("n", n.top - value["logic.n"], n.top), "p": Band("p", p.bottom, p.bottom + value["logic.p"])}
    failed = list(budget(template, rules))
    if failed:
        raise TemplateError(f"{path}: the template does not fit under {rules.source}: " + "; ".join(failed))
    template.met1_tracks = met1_tracks(template, rules)
    return template


def budget(template, rules):
    """Each budget of the template that the rule table does not allow, as a sentence."""
    t, n, p = template, template.bands["n"], template.bands["p"]
    um = lambda value: f"{value / 1000:g} um"  # noqa: E731
    if t.tracks * t.track_pitch != t.height:
        yield f"{t.tracks} tracks of {um(t.track_pitch)} make {um(t.tracks * t.track_pitch)}, and the row is {um(t.height)}"
    if t.height % t.pin_y[0]:
        yield f"the height {um(t.height)} is no whole number of pin tracks"
    if t.site_width % GRID or t.pin_x[0] % t.site_width:
        yield "the pin pitch is no whole number of sites"
    least = rules.need("width", "gate_diff")
    for band in (n, p):
        if band.height < least:
            yield f"the {band.kind} band of {um(band.height)} is under the least transistor width {um(least)} (difftap.2)"
        logic = t.logic[band.kind]
        if logic.height < least:
            yield f"the logic part of the {band.kind} band, {um(logic.height)}, is under the least transistor width {um(least)} (difftap.2)"
        if logic.height > band.height:
            yield f"the logic part of the {band.kind} band, {um(logic.height)}, is taller than the band's {um(band.height)}"
    licon, to_diff = rules.need("width", "licon"), rules.need("spacing", "licon", "diff")
    channel = to_diff * 2 + licon
    if p.bottom - n.top < channel:
        yield (f"bands: {um(n.bottom)} below the N band, {um(n.height)} of N band, {um(channel)} of channel for a poly contact "
               f"and {um(p.height)} of P band need {um(n.bottom + n.height + channel + p.height + t.height - p.top)}, "
               f"and the row is {um(t.height)}")
        return
    if t.contact_y - licon // 2 - n.top < to_diff or p.bottom - (t.contact_y + licon // 2) < to_diff:
        yield f"the channel contact at {um(t.contact_y)} is within {um(to_diff)} of a band (licon.14)"
    if t.psdm_bottom - (t.contact_y + licon // 2) < rules.need("spacing", "poly_licon", "psdm"):
        yield "the channel contact is too near psdm (licon.9)"
    if p.bottom - t.well_bottom < rules.need("enclosure", "nwell", "pdiff"):
        yield f"the n-well at {um(t.well_bottom)} does not enclose the P band by difftap.8"
    if t.well_bottom - n.top < rules.need("spacing", "ndiff", "nwell"):
        yield f"the n-well at {um(t.well_bottom)} is within difftap.9 of the N band"
    if t.nsdm_top - n.top < rules.need("enclosure", "nsdm", "diff") or p.bottom - t.psdm_bottom < rules.need("enclosure", "psdm", "diff"):
        yield "the implants do not enclose the bands (nsd.5a, psd.5a)"
    if t.psdm_bottom < t.nsdm_top:
        yield "nsdm and psdm overlap"
    if p.bottom - t.hvtp_bottom < rules.need("enclosure", "hvtp", "pgate"):
        yield "hvtp does not enclose the P band (hvtp.4)"
    # the island beside a neighbour whose well reaches well.overhang past the shared edge
    apart = rules.need("spacing", "nwell", "nwell")
    if t.island_inset - t.well_overhang < apart:
        yield (f"the island {um(t.island_inset)} inside the cell is {um(t.island_inset - t.well_overhang)} from a neighbour's well, "
               f"under {um(apart)} (nwell.2a)")
    if 2 * t.well_bottom < apart:
        yield f"the island is {um(2 * t.well_bottom)} from the well of the row beyond a two-row cell, under {um(apart)} (nwell.2a)"
    if t.vdd_edge <= 0:
        yield "the VDD pin must keep a positive distance from the cell edges, so that no abutment joins two"
    tap = tap_implants(template, rules)
    for layer, low, high in tap:
        if high - low < rules.need("width", layer):
            yield f"the tap's {layer} from {um(low)} to {um(high)} is under its least width"
    for band in (n, p):
        if not contact_span(template, rules, band, rail_net=False):
            yield f"no contact fits the {band.kind} band clear of its li1 rail"


def tap_implants(template, rules):
    """(layer, bottom, top) of the implants in a tap cell, which keeps the row's own implants continuous."""
    t, over = template, template.implant_overhang
    nsdm_width, psdm_width = rules.need("width", "nsdm"), rules.need("width", "psdm")
    return [("nsdm", -over, -over + nsdm_width),
            ("psdm", -over + nsdm_width, t.psdm_bottom - rules.need("spacing", "psdm", "psdm")),
            ("nsdm", t.nsdm_top + rules.need("spacing", "nsdm", "nsdm"), t.height + over - psdm_width),
            ("psdm", t.height + over - psdm_width, t.height + over)]


def rail_clearance(template, rules):
    """How far from a row edge a licon of a net other than the rail's starts, its li1 keeping li.3 from the rail's li1."""
    return template.rail_li1_width // 2 + rules.need("spacing", "li1", "li1") + rules.need("enclosure_end", "li1", "licon")


def met1_clearance(template, rules):
    """How far from a row edge an mcon's centre stands, its met1 cover keeping m1.2 from the met1 rail."""
    half = rules.need("width", "mcon") // 2 + rules.need("enclosure", "met1", "mcon")
    return template.rail_width // 2 + rules.need("spacing", "met1", "met1") + half


def contact_span(template, rules, band, rail_net):
    """(bottom, top) for contacts in a band's full diffusion. Contacts of other nets than the band's rail keep li.3 from it."""
    t = template
    end = rules.need("enclosure_end", "diff", "licon")
    low, high = band.bottom + end, band.top - end
    clear = rail_clearance(template, rules)
    if not rail_net:
        if band.kind == "n":
            low = max(low, clear)
        else:
            high = min(high, t.height - clear)
    return (low, high) if high - low >= rules.need("width", "licon") else None


def met1_tracks(template, rules):
    """y of the met1 tracks over each band, clear of the met1 rails."""
    t = template
    clear = met1_clearance(template, rules)
    tracks = {}
    for kind, band in t.bands.items():
        low, high = max(band.bottom, clear), min(band.top, t.height - clear)
        tracks[kind] = t.pin_ys(low, high)
    return tracks
