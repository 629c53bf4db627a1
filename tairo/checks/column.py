import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from ..flow import wrdata
from . import row_change

# 15 frames a second of 32 rows, less 32 us of mux reads a row, as in benches/column.sp
ROW_TIME = 2.05e-3
SETTLE_TOLERANCE = 1e-3
# A's swing from zero to the top of the window was 70 to 360 mV over the corners
# on a stand-in of the core, and one under 20 mV means that the trim did not take
LEAST_SWING = 20e-3
TOP = "column_top.txt"
ZERO = "column_zero.txt"
NEEDED = ("v(col_out)", "v(col_n)", "v(row_a)", "v(row_b)")


class ColumnError(ValueError):
    pass


# READING
def read_run(path):
    """One transient of the bench from its wrdata file, vector name to array."""
    names, data = wrdata.read(path, ColumnError)
    if names[0] != "time":
        raise ColumnError(f"{path}: the scale is {names[0]}, not time")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ColumnError(f"{path}: time goes backwards")
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise ColumnError(f"{path}: no vector {missing[0]}")
    return {name: data[:, index] for index, name in enumerate(names)}


def rises(run, line):
    """Times at which a row line starts to rise: the last sample at its low level
    before each crossing of half its high level. The source's corner is a
    breakpoint of the transient, so that sample is the corner itself."""
    time, level = run["time"], run[line]
    high = level.max()
    if not high > 0:
        raise ColumnError(f"{line} never rises")
    above = level > high / 2
    found = []
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        low = index - 1
        while low > 0 and level[low - 1] <= level[low] and level[low] > 1e-3 * high:
            low -= 1
        found.append(float(time[low]))
    return found


def one_rise(run, line, after=0.0):
    found = [time for time in rises(run, line) if time > after]
    if len(found) != 1:
        raise ColumnError(f"{line} rises {len(found)} times after {after * 1e3:g} ms, not once")
    return found[0]


def value(run, name, time):
    scale = run["time"]
    # A reading at the run's last time may land a rounding past it
    if not scale[0] - 1e-9 <= time <= scale[-1] + 1e-9:
        raise ColumnError(f"{name} is not recorded at {time * 1e3:g} ms, the run ends at "
                          f"{scale[-1] * 1e3:g} ms")
    return float(np.interp(time, scale, run[name]))


def balance(run, time):
    return value(run, "v(col_out)", time) - value(run, "v(col_n)", time)


def selection_jump(run, node, change, before=1e-6, after=10e-6):
    """Rise of a floating node over its row's selection, from before the change
    to after it, when the switching has settled."""
    return value(run, node, change + after) - value(run, node, change - before)


# FIGURES
def figures(top, zero, row_time=ROW_TIME, tolerance=SETTLE_TOLERANCE):
    """The bench's figures from its two transients, in volts and seconds. B's row
    takes over from A's at the same time in both, and A's row returns in the
    second alone."""
    change = one_rise(top, "v(row_b)")
    if abs(one_rise(zero, "v(row_b)") - change) > 1e-9:
        raise ColumnError("B's row is selected at different times in the two runs")
    back = one_rise(zero, "v(row_a)", after=change)
    swing = value(top, "v(col_out)", change) - value(zero, "v(col_out)", change)
    if abs(swing) < LEAST_SWING:
        raise ColumnError(f"A at the top is only {swing * 1e3:.3f} mV from A at zero")
    read = change + row_time
    left = value(top, "v(col_out)", read) - value(zero, "v(col_out)", read)
    selections = {"A to B": balance(zero, read), "B to A": balance(zero, back + row_time)}
    return {
        "swing": swing,
        "memory": left / swing,
        "selections": selections,
        "select": row_change.greatest(list(selections.values())),
        "settle": settle_time(top, zero, change, tolerance),
    }


def settle_time(top, zero, change, tolerance=SETTLE_TOLERANCE):
    """Time from the change after which col_out of the first run stays within
    tolerance of the second's at the same time, or None if it is not there by
    the first run's end."""
    time = top["time"]
    after = time > change
    if after.sum() < 2:
        raise ColumnError(f"the run ends at the change, {change * 1e3:g} ms")
    times = time[after]
    if times[-1] > zero["time"][-1]:
        raise ColumnError("the run at zero ends before the run at the top")
    residue = top["v(col_out)"][after] - np.interp(times, zero["time"], zero["v(col_out)"])
    size = np.abs(residue)
    outside = np.nonzero(size >= tolerance)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return None
    # Between the last sample outside and the next, where the remainder meets the
    # tolerance, so that the figure does not move with the transient's step
    share = (size[last] - tolerance) / (size[last] - size[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - change)


def time_constant(top, zero, change, early=0.3e-3, late=1.0e-3):
    """Time constant of col_out's remainder, the first run less the second,
    from its values early and late after the change, in seconds."""
    if not 0 <= early < late:
        raise ColumnError(f"the remainder is read at {early * 1e3:g} and {late * 1e3:g} ms, "
                          "not at a time and a later one")
    first, second = (value(top, "v(col_out)", change + delay) - value(zero, "v(col_out)", change + delay)
                     for delay in (early, late))
    if first * second <= 0:
        raise ColumnError(f"the remainder goes from {first * 1e3:.6g} to {second * 1e3:.6g} mV, "
                          "which is no decay")
    if abs(second) >= abs(first):
        raise ColumnError(f"the remainder grows from {first * 1e3:.6g} to {second * 1e3:.6g} mV")
    return (late - early) / math.log(first / second)


def report(found, row_time=ROW_TIME, end=None):
    lines = [f"select_mv = {found['select'] * 1e3:.6g}",
             f"memory_pct = {found['memory'] * 100:.6g}"]
    if found["settle"] is None:
        lines.append(f"no row_settle_ms: col_out is not within {SETTLE_TOLERANCE * 1e3:g} mV "
                     "of its level after A at zero by the end of the held row")
    else:
        lines.append(f"row_settle_ms = {found['settle'] * 1e3:.6g}")
    selections = ", ".join(f"{name} {offset * 1e3:.4f} mV"
                           for name, offset in found["selections"].items())
    lines.append(f"selections at zero input: {selections}")
    lines.append(f"A's swing from zero to the top: {found['swing'] * 1e3:.2f} mV, "
                 f"read {row_time * 1e3:g} ms after each change")
    return "\n".join(lines)


# HAND CALCULATIONS
def memory_by_hand(gain, transconductance, output_capacitance, delay=ROW_TIME):
    """Share of the previous row left on col_out, in percent, for a single pole
    at Rout C(col_out) with Rout = A / gm(M3)."""
    try:
        return row_change.memory_by_hand(delay, gain, output_capacitance, transconductance)
    except row_change.RowChangeError as error:
        raise ColumnError(str(error)) from None


def settle_by_hand(gain, transconductance, output_capacitance, swing, tolerance=SETTLE_TOLERANCE):
    """Time for a swing to decay to tolerance at the same pole, in seconds."""
    if not abs(swing) > tolerance:
        raise ColumnError(f"a swing of {swing * 1e3:g} mV is already within tolerance")
    memory_by_hand(gain, transconductance, output_capacitance)
    return gain * output_capacitance / transconductance * math.log(abs(swing) / tolerance)


def select_by_hand(gain, offset, jump, pix_capacitance, ref_capacitance):
    """col_out - col_n after a selection at zero input, in volts. The systematic
    offset is the input at which col_out meets col_n, and col_out falls as pix
    rises, so an offset alone leaves +A vos. The selection's jump leaves the
    share that the two capacitances do not take equally."""
    try:
        kick = row_change.select_by_hand(jump, gain, pix_capacitance, ref_capacitance)
    except row_change.RowChangeError as error:
        raise ColumnError(str(error)) from None
    return gain * offset + kick


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.checks.column",
                                     description="figures of benches/column.sp from its waveforms")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("error: no run folder given and SIGNOFF_DIR is not set")
    folder = Path(args.folder)
    if not (folder / TOP).is_file() and not (folder / ZERO).is_file():
        sys.exit(f"error: {folder} holds neither {TOP} nor {ZERO}. The bench writes no "
                 "waveforms when A's trim search fails, and its log then says no trim.")
    try:
        found = figures(read_run(folder / TOP), read_run(folder / ZERO))
    except ColumnError as error:
        sys.exit(f"error: {error}")
    print(report(found))


if __name__ == "__main__":
    main()
