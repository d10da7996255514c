import re
from pathlib import Path

# the letters of the kit's CDL *.PININFO comment
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class SchematicError(Exception):
    pass


def pins(path, cell):
    """[(port, direction letter)] of the cell's .subckt, in the order of its .subckt line, with the directions of its *.PININFO line."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    ports, info = None, []
    for line in _lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = _ports(words[2:])
            continue
        if keyword == ".ends":
            break
        if keyword == "*.pininfo":
            info.append(words[1:])
    if ports is None:
        raise SchematicError(f"{path}: no .subckt {cell}")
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


def _lines(text):
    """The lines of a SPICE file with each continuation line joined to the line it continues."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _ports(words):
    ports = []
    for word in words:
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word)
    return ports
