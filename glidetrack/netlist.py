import dataclasses
import re
from pathlib import Path

from .errors import GlidetrackError
from .files import read_text
from .kit import KIT_MODELS
from .rules import GRID

# the parameters of a device line that the generator reads; any other one would change the device unseen
READ = ("w", "l", "m")
NUMBER = re.compile(r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?")


class NetlistError(GlidetrackError):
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
    _, body = subcircuit(path, cell)
    fingers, devices = [], {}
    for number, text, _ in body:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        found = _device(words, where)
        if found[0].device.lower() in devices:
            raise NetlistError(f"{where}: device {found[0].device} is given twice, first on line {devices[found[0].device.lower()]}")
        devices[found[0].device.lower()] = number
        fingers += found
    return fingers


def subcircuit(path, cell, error=NetlistError):
    """The ports of .subckt cell, in the order of its line, and the statements between that line and its .ends."""
    path = Path(path)
    found = statements(path, error)
    keywords = [text.split()[0].lower() if text.split() else "" for _, text, _ in found]
    for start, (_, text, _) in enumerate(found):
        words = text.split()
        if keywords[start] == ".subckt" and len(words) > 1 and words[1] == cell:
            if ".ends" not in keywords[start + 1:]:
                raise error(f"{path}: .subckt {cell} has no .ends")
            end = keywords.index(".ends", start + 1)
            return _ports(words[2:]), found[start + 1:end]
    raise error(f"{path}: no .subckt {cell}")


def statements(path, error=NetlistError):
    """(line number, text, comment) of each statement of a SPICE file.

    A continuation line is joined to the statement it continues, and what follows $ or ; on any of its lines is the
    statement's comment. A line that opens with * is a statement of its own, whole and with no comment.
    """
    path = Path(path)
    text = read_text(path, "schematic", error)
    found, last = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip().startswith("*"):
            found.append([number, line, "", True])
            continue
        body, *comment = re.split(r"[$;]", line, maxsplit=1)
        comment = comment[0].strip() if comment else ""
        if line.startswith("+") and last is not None:
            last[1] += " " + body[1:]
            last[2] = f"{last[2]} {comment}".strip()
        elif body.strip() or comment:
            last = [number, body, comment, False]
            found.append(last)
    # keep "w = 1" together as one word
    return [(number, line if remark else re.sub(r"\s*=\s*", "=", line), comment) for number, line, comment, remark in found]


def _ports(words):
    ports = []
    for word in words:
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word)
    return ports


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
