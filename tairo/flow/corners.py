import os
from pathlib import Path

from . import tomlfile

LIMITS = Path(__file__).resolve().parent.parent.parent / "signoff" / "column.limits.toml"


class CornerError(ValueError):
    pass


def _entries(path):
    path = Path(path)
    data = tomlfile.read(path, CornerError)
    entries = data.get("corner", [])
    if not entries:
        raise CornerError(f"{path}: no corners")
    return entries


def corners(path=LIMITS):
    """The specification's corners, name to (process, temperature), in its order."""
    found = {}
    for entry in _entries(path):
        try:
            found[entry["name"]] = (entry["process"], entry["temp"])
        except KeyError as error:
            raise CornerError(f"{path}: a corner has no {error.args[0]}") from None
    return found


def _entry(name, path):
    for entry in _entries(path):
        if entry.get("name") == name:
            return entry
    raise CornerError(f"{path}: no corner {name}")


def supply(name, path=LIMITS):
    """The supply of a corner of the specification, or of the room-temperature point."""
    if name in ROOM:
        return ROOM_VDD
    value = _entry(name, path).get("vdd")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CornerError(f"{path}: corner {name} has no positive vdd")
    return float(value)


CAP_CORNERS = ("typ", "high", "low")


def cap(name, path=LIMITS):
    """The kit's capacitor corner (typ, high or low) of a corner of the
    specification. A corner that names none takes typ."""
    value = _entry(name, path).get("cap", "typ")
    if value not in CAP_CORNERS:
        raise CornerError(f"{path}: corner {name} has cap = {value!r}, none of {', '.join(CAP_CORNERS)}")
    return value


# The plan's room-temperature point, beside the specification's corners, where
# the sizing study compares its noise with a .noise run
ROOM = {"tt_27": ("tt", 27)}
ROOM_VDD = 1.8


def study_corners(path=LIMITS):
    """The specification's corners and the room-temperature point."""
    found = corners(path)
    found.update(ROOM)
    return found


def model_library():
    """The kit's combined model library for ngspice."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    path = kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CornerError(f"the model library {path} is missing")
    return path


def deck_lines(process, temp):
    """The lines that put an ngspice deck at a corner."""
    return f".lib {model_library()} {process}\n.temp {temp}\n"
