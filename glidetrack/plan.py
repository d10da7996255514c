import dataclasses
from pathlib import Path

from .files import read_toml

from .template import nm

RAILS = {"p": "VPWR", "n": "VGND"}


class PlanError(Exception):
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

    def band(self, kind):
        return [device for device in self.devices if device.band == kind]


def load(path):
    path = Path(path)
    data = read_toml(path, "plan", PlanError)
    try:
        devices = [_device(entry) for entry in data.get("device", [])]
        taps = [Tap(entry["band"], entry["net"]) for entry in data.get("tap", [])]
        plan = Plan(data["name"], data["domain"], list(data["ports"]), list(data.get("pins", [])), devices, taps,
                    list(data.get("uncontacted", [])), list(data.get("labels", [])))
    except (KeyError, TypeError, ValueError) as error:
        raise PlanError(f"{path}: {error.__class__.__name__} {error}") from None
    problems = list(_problems(plan))
    if problems:
        raise PlanError(f"{path}: " + "; ".join(problems))
    return plan


def _device(entry):
    under = entry.get("under")
    if under is not None:
        name, _, index = under.partition(".")
        under = (name, int(index))
    return Device(entry["name"], entry["model"], entry["band"], int(entry["fingers"]), nm(entry["width"]), nm(entry["length"]),
                  entry["source"], entry["gate"], entry["drain"], entry["body"], under, entry.get("role", ""))


def _problems(plan):
    names = {device.name: device for device in plan.devices}
    if plan.domain not in ("gated", "always-on"):
        yield f"domain {plan.domain!r} is neither gated nor always-on"
    for device in plan.devices:
        if device.band not in RAILS:
            yield f"{device.name} is in band {device.band!r}, which is neither n nor p"
        if device.fingers < 1 or device.width <= 0 or device.length <= 0:
            yield f"{device.name} needs at least one finger and a positive size"
        if ("pfet" in device.model) != (device.band == "p"):
            yield f"{device.name}, a {device.model}, is in the {device.band} band"
        if device.under:
            other = names.get(device.under[0])
            if other is None or other.band == device.band or not 0 <= device.under[1] <= other.fingers - device.fingers:
                yield f"{device.name} is under {'.'.join(map(str, device.under))}, which is no gate of a device in the other band"
            elif other.gate != device.gate:
                yield f"{device.name} shares a poly line with {other.name}, whose gate is another net"
    for tap in plan.taps:
        if tap.band not in RAILS or tap.net != RAILS[tap.band]:
            yield f"a tap in band {tap.band!r} must tie {RAILS.get(tap.band, 'a rail')}"
    for pin in plan.pins:
        if pin not in plan.ports:
            yield f"pin {pin} is no port"
    gates = {device.gate for device in plan.devices}
    for net in plan.uncontacted:
        if net in plan.ports or net in gates or net in plan.labels:
            yield f"net {net} is a port, a gate or a label, and can't be drawn with no contact"
    for net in plan.labels:
        if net in plan.ports:
            yield f"net {net} is a port, so it is labelled as a pin already"
