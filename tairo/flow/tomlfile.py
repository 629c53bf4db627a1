import tomllib
from pathlib import Path


def read(path, error=ValueError):
    """The TOML file at path as a dict, or error with the file's name."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as reason:
        raise error(f"{path}: cannot read ({reason.strerror})") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None
