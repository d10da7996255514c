import tomllib
from pathlib import Path


def read_toml(path, noun, error):
    """The TOML file as a dict; a missing or unreadable file raises error naming it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {noun}")
    try:
        return tomllib.loads(path.read_text())
    except UnicodeDecodeError as problem:
        raise error(f"{path}: not a text file: {problem}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML: {problem}") from None
