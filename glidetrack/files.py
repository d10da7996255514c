import tomllib
from pathlib import Path


def read_text(path, noun, error):
    """The text of a UTF-8 file; a missing file, or a byte that is not UTF-8, raises error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {noun}")
    data = path.read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as problem:
        line = data.count(b"\n", 0, problem.start) + 1
        raise error(f"{path}: line {line} holds byte 0x{data[problem.start]:02x}, which is not UTF-8") from None


def read_toml(path, noun, error):
    """The TOML file as a dict; a missing or unreadable file raises error naming it."""
    text = read_text(path, noun, error)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML: {problem}") from None
