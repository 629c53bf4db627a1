import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent.parent / "design" / "sizes.toml"

# Every key the cells read, with its type. A number must be positive.
SCHEMA = {
    "bias": {"vdd": float, "vant": float, "ibias_col_ua": float, "vcas": float,
             "vkeep": float},
    "pair": {"finger_w": float, "finger_l": float, "fingers": int,
             "dummies": int, "pattern": str},
    "cascode": {"w": float, "l": float},
    "keeper": {"w": float, "l": float},
    "row_switch": {"w": float, "l": float},
    "mirror": {"finger_w": float, "finger_l": float, "diode_fingers": int,
               "load_bias_fingers": int, "shifter_fingers": int, "dummies": int},
    "tail": {"finger_w": float, "finger_l": float, "fingers": int},
    "shifter": {"finger_w": float, "finger_l": float, "fingers": int},
    "load": {"m6_finger_w": float, "m7_finger_w": float, "finger_l": float,
             "fingers": int, "dummies": int, "pattern": str, "diode_w": float, "series": int},
    "gain_setting": {"diode_w": float, "diode_l": float, "sink_fingers": int},
    "compensation": {"finger_w": float, "finger_l": float, "fingers": int},
    "column_capacitor": {"finger_w": float, "finger_l": float, "fingers": int},
    "detector": {"finger_w": float, "finger_l": float, "fingers": int},
    "cint": {"unit_w": float, "unit_l": float, "units": int},
}

# Dummy counts may be zero
MAY_BE_ZERO = {"dummies"}


class SizesError(ValueError):
    pass


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read the sizes file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None
    return check(data, path)


def check(data, path="sizes"):
    for section, keys in SCHEMA.items():
        if section not in data:
            raise SizesError(f"{path}: section [{section}] is missing")
        table = data[section]
        if not isinstance(table, dict):
            raise SizesError(f"{path}: [{section}] is not a table")
        for key, kind in keys.items():
            if key not in table:
                raise SizesError(f"{path}: [{section}] {key} is missing")
            value = table[key]
            if kind is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise SizesError(f"{path}: [{section}] {key} = {value!r} is not a number")
                table[key] = float(value)
            elif not isinstance(value, kind) or isinstance(value, bool):
                raise SizesError(f"{path}: [{section}] {key} = {value!r} is not {kind.__name__}")
            if kind is not str:
                least = 0 if key in MAY_BE_ZERO else 0 + 1e-12
                if table[key] < least:
                    raise SizesError(f"{path}: [{section}] {key} = {value!r} must be positive")
        unknown = set(table) - set(keys)
        if unknown:
            raise SizesError(f"{path}: [{section}] has unknown keys {sorted(unknown)}")
    unknown = set(data) - set(SCHEMA)
    if unknown:
        raise SizesError(f"{path}: unknown sections {sorted(unknown)}")
    return data
