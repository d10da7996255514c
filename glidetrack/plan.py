import dataclasses
import re
from pathlib import Path

from . import netlist, schematic
from .errors import GlidetrackError
from .files import read_toml
from .kit import ISLAND_SUPPLY, KIT_MODELS, RAILS
from .rules import GRID
from .template import nm

KINDS = {
    "a string": lambda value: isinstance(value, str),
    "an integer": lambda value: isinstance(value, int) and not isinstance(value, bool),
    "a number of um": lambda value: isinstance(value, int | float) and not isinstance(value, bool),
    "a list of names": lambda value: isinstance(value, list) and all(isinstance(item, str) for item in value),
    "a list of tables": lambda value: isinstance(value, list) and all(isinstance(item, dict) for item in value),
    "a table of names": lambda value: isinstance(value, dict) and set(value) <= {"p", "n"}
    and all(isinstance(names, list) and all(isinstance(name, str) for name in names) for names in value.values()),
}
# the template whose schematic a plan's devices come from where the plan lists none
SOURCE = "gt9"

# every key a plan may hold: (kind, whether it must be given)
KEYS = {
    "plan": {
        "name": ("a string", True),
        "domain": ("a string", True),
        "rows": ("an integer", False),
        "ports": ("a list of names", False),
        "pins": ("a list of names", False),
        "device": ("a list of tables", False),
        "tap": ("a list of tables", False),
        "uncontacted": ("a list of names", False),
        "labels": ("a list of names", False),
        "order": ("a table of names", False),
    },
    "device": {
        "name": ("a string", True),
        "model": ("a string", True),
        "band": ("a string", True),
        "row": ("an integer", False),
        "fingers": ("an integer", True),
        "width": ("a number of um", True),
        "length": ("a number of um", True),
        "source": ("a string", True),
        "gate": ("a string", True),
        "drain": ("a string", True),
        "body": ("a string", True),
        "under": ("a string", False),
        "role": ("a string", False),
    },
    "tap": {
        "band": ("a string", True),
        "net": ("a string", True),
    },
}


class PlanError(GlidetrackError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    band: str
    fingers: int
    width: int
    length: int
    source: str
    gate: str
    drain: str
    body: str
    under: tuple | None = None  # (device, gate index) whose poly line this device's first gate shares
    role: str = ""
    row: int = 0  # 0 is the bottom row; a device of the merged band spans both


@dataclasses.dataclass
class Tap:
    band: str
    net: str


@dataclasses.dataclass
class Plan:
    name: str
    domain: str
    ports: list
    pins: list
    devices: list
    taps: list
    uncontacted: list = dataclasses.field(default_factory=list)  # nets drawn with no diffusion contact
    labels: list = dataclasses.field(default_factory=list)  # inner nets labelled in the layout
    rows: int = 1
    fingers: list | None = None  # from the schematic, where the plan lists no devices
    order: dict | None = None  # {band: [device names]}, a hint for the search of device order
    arrangement: object = None  # the strips and columns recovered from a layout, kept as they are

    def band(self, kind, row=None):
        return [device for device in self.devices if device.band == kind and (row is None or device.row == row)]

    def tap_net(self, band):
        """The net that a tap in this band ties: the band's rail, or VDD for the island of an always-on cell."""
        return ISLAND_SUPPLY if band == "p" and self.domain == "always-on" else RAILS.get(band)


def load(path, template=None, rules=None):
    """The plan at path. Where a template and a rule table are given, its devices are checked against both."""
    path = Path(path)
    data = read_toml(path, "plan", PlanError)
    problems = list(_entry_problems("the plan", data, "plan"))
    for section in ("device", "tap"):
        entries = data.get(section, [])
        if KINDS["a list of tables"](entries):
            for number, entry in enumerate(entries, 1):
                name = entry.get("name")
                where = f"{section} {name}" if isinstance(name, str) else f"{section} {number}"
                problems += _entry_problems(where, entry, section)
    if problems:
        raise PlanError(f"{path}: " + "; ".join(problems))
    devices = [_device(entry) for entry in data.get("device", [])]
    taps = [Tap(entry["band"], entry["net"]) for entry in data.get("tap", [])]
    plan = Plan(data["name"], data["domain"], list(data.get("ports", [])), list(data.get("pins", [])), devices, taps,
                list(data.get("uncontacted", [])), list(data.get("labels", [])), data.get("rows", 1), order=data.get("order"))
    # the schematic is found by the plan's name, so a name that differs from the folder is refused first
    if plan.name != path.parent.name:
        raise PlanError(f"{path}: name {plan.name!r} differs from its folder {path.parent.name}")
    schematic = path.parent / f"{SOURCE}.spice"
    if not devices and not taps:
        _from_schematic(plan, path, schematic)
        if not plan.fingers:
            raise PlanError(f"{path}: the plan lists no devices, and .subckt sky130_gt_sc_{SOURCE}__{plan.name} of {schematic} holds none")
    elif "ports" not in data:
        raise PlanError(f"{path}: the plan has no key ports")
    problems = list(_problems(plan))
    if problems:
        raise PlanError(f"{path}: " + "; ".join(problems))
    if template is not None and rules is not None:
        for where, found in ((path, [(f"device {device.name}", device) for device in plan.devices]),
                             (schematic, [(finger.device, finger) for finger in plan.fingers or ()])):
            problems = list(dict.fromkeys(_size_problems(found, template, rules)))
            if problems:
                raise PlanError(f"{where}: " + "; ".join(problems))
    return plan


def _size_problems(devices, template, rules):
    """Each device of [(name, device)] that the rule table's least sizes or the template's bands do not allow, as a sentence."""
    um = lambda value: f"{value / 1000:g} um"  # noqa: E731
    width, width_rule = _least(rules, "gate_diff")
    length, length_rule = _least(rules, "poly")
    bands = dict(template.bands, merged=template.merged)
    for name, device in devices:
        if device.width < width:
            yield f"{name} is {um(device.width)} wide, under the least transistor width of {um(width)} ({width_rule})"
        if device.length < length:
            yield f"{name} is {um(device.length)} long, under the least poly width of {um(length)} ({length_rule})"
        band = bands[device.band]
        if device.width > band.height:
            yield f"{name} is {um(device.width)} wide, more than the {um(band.height)} {device.band} band of {template.name}"


def _least(rules, layer):
    """The least width in nm on a layer, and the name of the rule that sets it."""
    value = rules.need("width", layer)
    return value, next(rule.name for rule in rules.find("width", layer) if rule.nm == value)


def _from_schematic(plan, where, path):
    """Take the devices and ports of a plan that lists no devices from its cell's schematic."""
    name = f"sky130_gt_sc_{SOURCE}__{plan.name}"
    try:
        plan.fingers = netlist.read(path, name)
        ports = [port for port, _ in schematic.pins(path, name)]
    except (netlist.NetlistError, schematic.SchematicError) as error:
        raise PlanError(f"{where}: the plan lists no devices, and its schematic can't give them: {error}") from None
    if plan.ports and plan.ports != ports:
        raise PlanError(f"{where}: the plan's ports {' '.join(plan.ports)} differ from its schematic's {' '.join(ports)}")
    plan.ports = ports
    names = {finger.device for finger in plan.fingers}
    for band, listed in (plan.order or {}).items():
        unknown = [device for device in listed if device not in names]
        if unknown:
            raise PlanError(f"{where}: the order hint names {', '.join(unknown)}, which the schematic does not hold")


def _entry_problems(where, entry, section):
    """What is wrong with the keys of one table of a plan, as sentences."""
    keys = KEYS[section]
    for key in entry:
        if key not in keys:
            yield f"{where} has unknown key {key!r}"
    for key, (kind, needed) in keys.items():
        if key not in entry:
            if needed:
                yield f"{where} has no key {key}"
        elif not KINDS[kind](entry[key]):
            yield f"{where}: {key} must be {kind}, found {entry[key]!r}"
        elif kind == "a number of um" and not _on_grid(entry[key]):
            yield f"{where}: {key} {entry[key]:g} um is off the {GRID / 1000:g} um grid"
    if section == "device":
        model = entry.get("model")
        if isinstance(model, str) and model not in KIT_MODELS:
            yield f"{where}: model {model} is no MOS device of the kit"
        under = entry.get("under")
        if isinstance(under, str) and not re.fullmatch(r"[^.]+\.[0-9]+", under):
            yield f"{where}: under {under!r} is not DEVICE.INDEX, such as MP.0"


def _on_grid(microns):
    return abs(microns * 1000 - round(microns * 1000 / GRID) * GRID) < 1e-6


def _device(entry):
    under = entry.get("under")
    if under is not None:
        name, _, index = under.partition(".")
        under = (name, int(index))
    return Device(entry["name"], entry["model"], entry["band"], entry["fingers"], nm(entry["width"]), nm(entry["length"]),
                  entry["source"], entry["gate"], entry["drain"], entry["body"], under, entry.get("role", ""), entry.get("row", 0))


def _problems(plan):
    names = {}
    for device in plan.devices:
        if device.name in names:
            yield f"device {device.name} is given twice"
        names[device.name] = device
    if plan.domain not in ("gated", "always-on"):
        yield f"domain {plan.domain!r} is neither gated nor always-on"
    # an always-on cell needs two rows for its island (glidetrack architecture, Supplies and wells)
    if (plan.rows, plan.domain) not in ((1, "gated"), (2, "always-on")):
        yield f"a {plan.domain} cell of {plan.rows} rows: gated cells have one row and always-on cells two"
    for device in plan.devices:
        if device.band not in ("n", "p", "merged"):
            yield f"device {device.name} is in band {device.band!r}, which is neither n, p nor merged"
        elif device.band == "merged" and plan.rows != 2:
            yield f"device {device.name} is in the merged band, which only a two-row cell has"
        if not 0 <= device.row < plan.rows:
            yield f"device {device.name} is in row {device.row} of a cell of {plan.rows} rows"
        if device.fingers < 1 or device.width <= 0 or device.length <= 0:
            yield f"device {device.name} needs at least one finger and a positive size"
        if ("pfet" in device.model) != (device.band in ("p", "merged")):
            yield f"device {device.name}, a {device.model}, is in the {device.band} band"
        if device.under:
            other = names.get(device.under[0])
            if (other is None or other.band != "p" or device.band != "n" or other.row != device.row
                    or not 0 <= device.under[1] <= other.fingers - device.fingers):
                yield f"device {device.name} is under {'.'.join(map(str, device.under))}, which is no gate of a P device in its row"
            elif other.gate != device.gate:
                yield f"device {device.name} shares a poly line with {other.name}, whose gate is another net"
    for tap in plan.taps:
        if tap.band not in RAILS or tap.net != plan.tap_net(tap.band):
            yield f"a tap in band {tap.band!r} must tie {plan.tap_net(tap.band) or 'a rail'}"
    for pin in plan.pins:
        if pin not in plan.ports:
            yield f"pin {pin} is no port"
    gates = {device.gate for device in plan.devices} | {finger.gate for finger in plan.fingers or ()}
    for net in plan.uncontacted:
        if net in plan.ports or net in gates or net in plan.labels:
            yield f"net {net} is a port, a gate or a label, and can't be drawn with no contact"
    for net in plan.labels:
        if net in plan.ports:
            yield f"net {net} is a port, so it is labelled as a pin already"
