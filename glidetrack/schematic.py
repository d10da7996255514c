import re

from . import netlist
from .errors import GlidetrackError

# the letters of the kit's CDL *.PININFO comment
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class SchematicError(GlidetrackError):
    pass


def pins(path, cell):
    """[(port, direction letter)] of the cell's .subckt, in the order of its .subckt line, with the directions of its *.PININFO line."""
    ports, body = netlist.subcircuit(path, cell, SchematicError)
    info = [words[1:] for words in (text.split() for _, text, _ in body) if words and words[0].lower() == "*.pininfo"]
    if not info:
        raise SchematicError(f"{path}: .subckt {cell} has no *.PININFO line giving its pin directions")
    if len(info) > 1:
        raise SchematicError(f"{path}: .subckt {cell} has {len(info)} *.PININFO lines, where one is needed")
    directions = {}
    for word in info[0]:
        match = re.fullmatch(r"([^:\s]+):([A-Za-z])", word)
        if not match or match.group(2).upper() not in DIRECTIONS:
            raise SchematicError(f"{path}: *.PININFO of {cell} holds {word}, where PORT:I, PORT:O or PORT:B is needed")
        name = match.group(1)
        if name in directions:
            raise SchematicError(f"{path}: *.PININFO of {cell} gives {name} twice")
        directions[name] = match.group(2).upper()
    missing = [port for port in ports if port not in directions]
    extra = [name for name in directions if name not in ports]
    if missing or extra:
        problems = ([f"leaves out {', '.join(missing)}"] if missing else []) + ([f"names {', '.join(extra)}, which the .subckt line does not"] if extra else [])
        raise SchematicError(f"{path}: *.PININFO of {cell} disagrees with its ports: it {' and '.join(problems)}")
    return [(port, directions[port]) for port in ports]
