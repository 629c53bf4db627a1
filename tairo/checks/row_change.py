import math
import re
from pathlib import Path

import numpy as np

from ..flow import wrdata

GAIN_FLOOR_DB = 40.0
SETTLE_TOLERANCE = 1e-3
# A swing smaller than this gives no memory figure worth the name
LEAST_SWING = 5e-3


class RowChangeError(ValueError):
    pass


# READING
def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: the first
    column is the scale (time or the swept source), one column per vector."""
    names, data = wrdata.read(path, RowChangeError)
    if np.any(np.diff(data[:, 0]) < 0):
        raise RowChangeError(f"{path}: the scale {names[0]} goes backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_figures(path):
    """The 'name = value' lines that ngspice prints, last value of each name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RowChangeError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise RowChangeError(f"{path}: {name} = {value!r} is not a number") from None
    if not figures:
        raise RowChangeError(f"{path}: no figures")
    return figures


def read_results(path, *labels):
    """Lines of a results file that begin with the given labels, as dictionaries
    of their name=value fields."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RowChangeError(f"{path}: cannot read ({error.strerror})") from None
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:len(labels)] != list(labels):
            continue
        fields = {}
        for word in words[len(labels):]:
            name, equals, value = word.partition("=")
            if not equals:
                raise RowChangeError(f"{path}: {word!r} in {line!r} is not name=value")
            try:
                fields[name] = float(value)
            except ValueError:
                raise RowChangeError(f"{path}: {word!r} is not a number") from None
        found.append(fields)
    if not found:
        raise RowChangeError(f"{path}: no line begins with {' '.join(labels)!r}")
    return found


def sample(table, name, time):
    vector = _vector(table, name)
    scale = _scale(table)
    if not scale[0] <= time <= scale[-1]:
        raise RowChangeError(f"{name} is not recorded at {time:g}")
    return float(np.interp(time, scale, vector))


def change_times(rows, period):
    """Start of each row change: row k rises at k * period."""
    if rows < 2 or period <= 0:
        raise RowChangeError("a row change needs two rows and a positive period")
    return [index * period for index in range(1, rows)]


# CASE 1, COMMON-MODE JUMP
def jumps(table, changes, before=5e-6, after=10e-6):
    """Jump of pix and ref of the newly selected row k at the k-th change:
    the value after the change minus the value before it, in volts."""
    found = []
    for row, time in enumerate(changes, start=1):
        pix = [sample(table, f"v(pix{row})", time + offset) for offset in (-before, after)]
        ref = [sample(table, f"v(ref{row})", time + offset) for offset in (-before, after)]
        window = _window(table, time - before, time + after)
        found.append({
            "row": row,
            "pix_after": pix[1],
            "ref_after": ref[1],
            "pix_jump": pix[1] - pix[0],
            "ref_jump": ref[1] - ref[0],
            "difference": (pix[1] - pix[0]) - (ref[1] - ref[0]),
            "tail_least": float(_vector(table, "v(tail)")[window].min()),
        })
    return found


def _vector(table, name):
    if name not in table:
        raise RowChangeError(f"no vector {name}")
    return table[name]


def _window(table, start, stop):
    scale = _scale(table)
    inside = (scale >= start) & (scale <= stop)
    if not inside.any():
        raise RowChangeError(f"no samples between {start:g} and {stop:g}")
    return inside


def slope_at_zero(table, name="v(col_out)"):
    """Slope of a DC sweep at the sweep's zero, as benches/dcgain.sp takes it."""
    scale = _scale(table)
    vector = _vector(table, name)
    if not scale[0] < 0 < scale[-1]:
        raise RowChangeError("the sweep does not cross zero")
    step = float(np.min(np.diff(scale)))
    if step <= 0:
        raise RowChangeError("the sweep repeats a point")
    low, high = np.interp([-step, step], scale, vector)
    return (high - low) / (2 * step)


def gain_db(slope):
    if slope == 0 or not math.isfinite(slope):
        raise RowChangeError(f"slope {slope} gives no gain")
    return 20 * math.log10(abs(slope))


def gain_misses(gains, floor=GAIN_FLOOR_DB):
    """Labels of the gains below the floor, least first."""
    if not gains:
        raise RowChangeError("no gains to check")
    misses = [(value, label) for label, value in gains.items() if value < floor]
    return [label for value, label in sorted(misses)]


# CASE 2, ROW MEMORY
def memory(signal, base, changes, delays, before=5e-6):
    """Share of the previous row's swing left on col_out after each change, in
    percent. The swing and the remainder are taken against a base run with
    every row at balance and the same row timing."""
    found = []
    for row, time in enumerate(changes, start=1):
        swing = _residue(signal, base, time - before)
        if abs(swing) < LEAST_SWING:
            raise RowChangeError(f"change to row {row}: the previous row swings only "
                                 f"{swing * 1e3:.3f} mV against the base")
        entry = {"row": row, "previous": sample(signal, "v(col_out)", time - before),
                 "swing": swing}
        for delay in delays:
            entry[delay] = 100 * _residue(signal, base, time + delay) / swing
        found.append(entry)
    return found


def _residue(signal, base, time):
    return sample(signal, "v(col_out)", time) - sample(base, "v(col_out)", time)


def settle_time(signal, base, change, stop, tolerance=SETTLE_TOLERANCE):
    """Time after the change from which the previous row leaves less than
    tolerance on col_out, up to stop."""
    scale = _scale(signal)
    inside = (scale > change) & (scale <= stop)
    if not inside.any():
        raise RowChangeError(f"no samples after the change at {change:g}")
    times = scale[inside]
    residue = (_vector(signal, "v(col_out)")[inside]
               - np.interp(times, _scale(base), _vector(base, "v(col_out)")))
    outside = np.nonzero(np.abs(residue) >= tolerance)[0]
    if len(outside) and outside[-1] == len(times) - 1:
        raise RowChangeError(f"col_out is not within {tolerance * 1e3:g} mV of the base by {stop:g}")
    if not len(outside):
        return 0.0
    return float(times[outside[-1] + 1] - change)


def _scale(table):
    return next(iter(table.values()))


# CASE 3, SELECTION STEP
def select_offsets(table, changes, delay):
    """col_out - col_n at delay after each change, in volts."""
    return [sample(table, "v(col_out)", time + delay) - sample(table, "v(col_n)", time + delay)
            for time in changes]


# PICKS
def greatest(values):
    """The entry of greatest magnitude, keeping its sign."""
    if not values:
        raise RowChangeError("nothing to pick from")
    return max(values, key=abs)


def least(values):
    if not values:
        raise RowChangeError("nothing to pick from")
    return min(values)


# HAND CALCULATIONS
def memory_by_hand(delay, gain, output_capacitance, transconductance):
    """Remainder of a row change on col_out, in percent: a single pole at
    Rout Cout with Rout = A / gm of one pair device."""
    for name, value in (("gain", gain), ("output capacitance", output_capacitance),
                        ("transconductance", transconductance)):
        if not value > 0:
            raise RowChangeError(f"{name} must be positive, not {value}")
    return 100 * math.exp(-delay * transconductance / (gain * output_capacitance))


def select_by_hand(jump, gain, pix_capacitance, ref_capacitance):
    """Offset left on col_out by a selection step that moves the same charge
    onto pix and ref: pix - ref = jump (1 - Cpix / Cref), and col_out falls
    with pix."""
    for name, value in (("gain", gain), ("pix capacitance", pix_capacitance),
                        ("ref capacitance", ref_capacitance)):
        if not value > 0:
            raise RowChangeError(f"{name} must be positive, not {value}")
    return -gain * jump * (1 - pix_capacitance / ref_capacitance)
