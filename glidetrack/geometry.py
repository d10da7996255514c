import dataclasses


@dataclasses.dataclass
class Shape:
    """A rectangle in nm. In an item its x is relative to the item's position.

    names are what the shape counts as in the rule table. Shapes of one group may touch, and a shape
    that joins may touch any shape of its own net; exempt lists the groups that a shape may overlap.
    """

    layer: str
    left: int
    bottom: int
    right: int
    top: int
    net: str | None = None
    group: str = ""
    names: tuple = ()
    joins: bool = False
    exempt: frozenset = frozenset()

    def __post_init__(self):
        if not self.names:
            self.names = (self.layer,)
        if self.left > self.right or self.bottom > self.top:
            raise ValueError(f"a {self.layer} shape of {self.group or self.net} has negative size")

    def moved(self, dx):
        return dataclasses.replace(self, left=self.left + dx, right=self.right + dx)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


@dataclasses.dataclass
class Item:
    """Shapes that move together in x: a contact column, a gate, a pad."""

    name: str
    order: float
    shapes: list
    snap: tuple | None = None  # (pitch, offset) of a pin track, and the pin shape's left and right where it is not centred
    x: int = 0

    def placed(self):
        return [shape.moved(self.x) for shape in self.shapes]


@dataclasses.dataclass
class Label:
    text: str
    layer: str  # li1, met1, nwell or pwell
    x: int
    y: int
    box: tuple | None = None  # the pin shape, where the label marks a pin
