from pathlib import Path

import numpy as np


def read(path, error):
    """Vector names and a numeric array from an ngspice wrdata file written with
    wr_singlescale and wr_vecnames set. Every fault raises `error`."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not text") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}: line {number} is not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise error(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: a value is not finite")
    return names, data
