import dataclasses
import math
from pathlib import Path

from .errors import GlidetrackError
from .files import read_toml

GRID = 5  # nm, the manufacturing grid

KINDS = ("width", "spacing", "enclosure", "enclosure_end", "extension", "area")
LAYERS = frozenset({"diff", "ndiff", "pdiff", "tap", "ntap", "ptap", "gate_diff", "poly", "gate", "pgate", "licon", "npc",
                    "li1", "mcon", "met1", "via", "met2", "nwell", "nsdm", "psdm", "hvtp",
                    "poly_licon", "difftap_licon"})

# rule names of the SkyWater SKY130 design rule manual, section "Periphery Rules", for the layers above
KNOWN = frozenset("""
    difftap.1 difftap.2 difftap.3 difftap.8 difftap.9 difftap.10 difftap.11
    poly.1a poly.1b poly.2 poly.3 poly.4 poly.5 poly.6 poly.7 poly.8 poly.9 poly.11 poly.13
    licon.1 licon.1b licon.1c licon.2 licon.3 licon.4 licon.5 licon.5a licon.5b licon.5c licon.6 licon.7 licon.8
    licon.8a licon.9 licon.10 licon.11 licon.14 licon.15 licon.16
    npc.1 npc.2 li.1 li.3 li.5 li.6 li.7 li.8 ct.1 ct.2 ct.3 ct.4
    m1.1 m1.2 m1.3ab m1.4 m1.4a m1.5 m1.6 m1.7 via.1a via.2 via.3 via.4a via.5a
    m2.1 m2.2 m2.3ab m2.4 m2.5 m2.6 m2.7
    nwell.1 nwell.2a nwell.4 nwell.5a nwell.6 nwell.7 nwell.8 nwell.9
    nsd.1 nsd.2 nsd.5a nsd.5b nsd.10b psd.1 psd.2 psd.5 psd.5a psd.5b psd.10b hvtp.1 hvtp.2 hvtp.4
""".split())


class RuleError(GlidetrackError):
    pass


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layers: tuple
    value: float

    @property
    def nm(self):
        """The value in nm, rounded up to the grid; areas stay in um2."""
        if self.kind == "area":
            return self.value
        return math.ceil(round(self.value * 1000, 6) / GRID) * GRID


class RuleTable:
    def __init__(self, rules, source="(table)"):
        self.source = source
        self.rules = {rule.name: rule for rule in rules}
        self._rows = {}
        for rule in self.rules.values():
            self._rows.setdefault((rule.kind, rule.layers), []).append(rule)
        self._spacings = {}  # the compactor asks for the same pairs of names many times

    def __contains__(self, name):
        return name in self.rules

    def find(self, kind, *layers):
        """The rows of this kind on these layers, spacing rows in either order."""
        found = list(self._rows.get((kind, layers), []))
        if kind == "spacing" and layers[0] != layers[1]:
            found += self._rows.get((kind, layers[::-1]), [])
        return found

    def get(self, kind, *layers, default=None):
        """The largest value in nm of the rows of this kind on these layers, or default."""
        found = self.find(kind, *layers)
        return max(rule.nm for rule in found) if found else default

    def need(self, kind, *layers):
        value = self.get(kind, *layers)
        if value is None:
            raise RuleError(f"{self.source} has no {kind} row for {' and '.join(layers)}")
        return value

    def spacing(self, names_a, names_b):
        """The least spacing in nm between shapes that count as names_a and names_b, or None where no row applies."""
        key = (tuple(names_a), tuple(names_b))
        if key not in self._spacings:
            values = [value for a in names_a for b in names_b if (value := self.get("spacing", a, b)) is not None]
            self._spacings[key] = max(values) if values else None
        return self._spacings[key]

    def largest_spacing(self):
        """The largest spacing in nm that any row asks, and never less than one grid step."""
        return max([GRID] + [rule.nm for rule in self.rules.values() if rule.kind == "spacing"])

    def half_spacing(self, names):
        """How far a shape keeps from the cell edge, so that a mirrored copy keeps the full spacing."""
        value = self.spacing(names, names)
        return GRID if value is None else max(GRID, math.ceil(value / 2 / GRID) * GRID)


def load(path):
    path = Path(path)
    data = read_toml(path, "rule table", RuleError)
    if set(data) - {"rule"} or not isinstance(data.get("rule", []), list):
        raise RuleError(f"{path}: a rule table holds only [[rule]] rows, found {', '.join(sorted(data))}")
    rules = []
    for number, row in enumerate(data.get("rule", []), 1):
        where = f"{path}: row {number}" + (f" ({row['name']})" if isinstance(row.get("name"), str) else "")
        rules.append(_row(row, where))
        if [rule.name for rule in rules].count(rules[-1].name) > 1:
            raise RuleError(f"{where}: {rules[-1].name} is given twice")
    if not rules:
        raise RuleError(f"{path}: holds no rule")
    return RuleTable(rules, str(path))


def _row(row, where):
    if set(row) != {"name", "kind", "layers", "value"}:
        raise RuleError(f"{where}: a row has name, kind, layers and value, found {', '.join(sorted(row))}")
    name, kind, layers, value = row["name"], row["kind"], row["layers"], row["value"]
    if not isinstance(name, str) or name not in KNOWN:
        raise RuleError(f"{where}: {name!r} is no rule of the design rule manual")
    if kind not in KINDS:
        raise RuleError(f"{where}: kind {kind!r} is none of {', '.join(KINDS)}")
    count = 1 if kind in ("width", "area") else 2
    if not isinstance(layers, list) or len(layers) != count or not all(layer in LAYERS for layer in layers):
        raise RuleError(f"{where}: layers must be {count} of {', '.join(sorted(LAYERS))}, found {layers!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 100:
        raise RuleError(f"{where}: value must be a positive number of um, found {value!r}")
    return Rule(name, kind, tuple(layers), float(value))
