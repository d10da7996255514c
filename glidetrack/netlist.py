import dataclasses
import re
from pathlib import Path

from .files import read_text
from .plan import KIT_MODELS
from .rules import GRID

# the parameters of a device line that the generator reads; any other one would change the device unseen
READ = ("w", "l", "m")
NUMBER = re.compile(r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?")


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    """One finger of a MOS device of a schematic, with its width and length in nm."""

    name: str
    device: str
    band: str
    model: str
    gate: str
    source: str
    drain: str
    body: str
    width: int
    length: int


def read(path, cell):
    """The fingers of the devices of .subckt cell, in the order of their lines."""
    path = Path(path)
    inside, fingers, devices = False, [], {}
    for number, line in _statements(read_text(path, "schematic", NetlistError)):
        words = line.split()
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".subckt" and len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            return fingers
        where = f"{path}:{number}"
        found = _device(words, where)
        if found[0].device.lower() in devices:
            raise NetlistError(f"{where}: device {found[0].device} is given twice, first on line {devices[found[0].device.lower()]}")
        devices[found[0].device.lower()] = number
        fingers += found
    if inside:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    raise NetlistError(f"{path}: no .subckt {cell}")


def _statements(text):
    """(line number, text) of each statement, with comments dropped and continuation lines joined to the line they continue."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip().startswith("*"):
            continue
        line = re.split(r"[$;]", line, maxsplit=1)[0]
        if line.startswith("+") and statements:
            statements[-1][1] += " " + line[1:]
        elif line.strip():
            statements.append([number, line])
    # keep "w = 1" together as one word
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in statements]


def _device(words, where):
    name = words[0]
    if name[0].upper() not in "XM" or len(words) < 3:
        raise NetlistError(f"{where}: {' '.join(words)} is no MOS device line")
    named = next((k for k, word in enumerate(words) if "=" in word), len(words))
    nodes, settings = words[1:named - 1], words[named:]
    model = words[named - 1]
    if model not in KIT_MODELS:
        kind = "is an instance of" if name[0].upper() == "X" else "has model"
        raise NetlistError(f"{where}: {name} {kind} {model}, which is no MOS device of the kit")
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {name} has {len(nodes)} nodes, where a MOS device has drain, gate, source and body")
    values = {}
    for word in settings:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value:
            raise NetlistError(f"{where}: {name} holds {word}, where KEY=VALUE is needed")
        if key not in READ:
            raise NetlistError(f"{where}: {name} sets {key}, which the generator does not draw; it reads w, l and m alone")
        if key in values:
            raise NetlistError(f"{where}: {name} sets {key} twice")
        values[key] = value
    sizes = [_size(name, key, values.get(key), where) for key in ("w", "l")]
    count = values.get("m", "1")
    if not re.fullmatch(r"[0-9]+", count) or int(count) < 1:
        raise NetlistError(f"{where}: {name} has m={count}, where a whole number of fingers is needed")
    count = int(count)
    drain, gate, source, body = nodes
    band = "p" if "pfet" in model else "n"
    names = [name] if count == 1 else [f"{name}.{index}" for index in range(count)]
    return [Finger(finger, name, band, model, gate, source, drain, body, *sizes) for finger in names]


def _size(name, key, value, where):
    """A w or l given in um, as nm on the manufacturing grid."""
    if value is None:
        raise NetlistError(f"{where}: {name} gives no {key}")
    if not NUMBER.fullmatch(value) or float(value) <= 0:
        raise NetlistError(f"{where}: {name} has {key}={value}, where a positive number of um is needed")
    nm = float(value) * 1000
    if abs(nm - round(nm / GRID) * GRID) > 1e-6:
        raise NetlistError(f"{where}: {name} has {key} {value} um, which is off the {GRID / 1000:g} um grid")
    return round(nm)
