import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from column import INTEGRATE_RST, settings as column_settings  # noqa: E402
from tairo.checks import row_change  # noqa: E402
from tairo.flow.corners import corners as specification_corners, deck_lines  # noqa: E402

CORNERS = specification_corners()
NETLISTS = ["bias.spice", "readout_core.spice", "pixel_pair.spice"]
PARALLEL = 3
# Overlap of the row lines, negative for a gap
TIMINGS = {"overlap": 1e-6, "gap": -1e-6}
ROWS = 6
PERIOD = 2e-3
SIGNAL_ROWS = (0, 2, 4)
MODES = ("floating", "integrating")
DIRECTIONS = {"top": (1, 1.45), "bottom": (-1, 0.95)}
READ = 1e-3
# Last reading of a row, before the next change starts
END = PERIOD - 5e-6
# Cint_r of the imbalance run, as a share of Cint
IMBALANCE = 0.01


# RUNNING NGSPICE
def fill(text, values):
    for name, value in values.items():
        text = text.replace("@" + name + "@", str(value))
    left = re.findall(r"@(\w+)@", text)
    if left:
        raise SystemExit(f"no value for {sorted(set(left))}")
    return text


def idle_rows(first, gates):
    return "\n".join(f"Xrow{index} col_out col_n tail {gates} vss vkeep vss pixel_pair"
                     for index in range(first, 32))


def spice(deck, folder, corner, values):
    """Fill a deck into folder and run it. Returns the log."""
    process, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = (HERE / deck).read_text()
    settings = dict(values, corner=deck_lines(process, temp).rstrip(),
                    netlist=ROOT / "build" / "netlist",
                    front_end=HERE / "front_end.spice", idle=idle_rows(2, "pix ref"),
                    idle_rows=idle_rows(1, "idle idle"))
    text = fill(text, settings)
    done = folder / "done"
    if done.exists() and (folder / "deck.sp").read_text() == text:
        return (folder / "log.txt").read_text()
    done.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "log.txt").write_text(log)
    if result.returncode != 0 or re.search(r"^error|simulation interrupted|aborted", log,
                                           re.M | re.I):
        raise SystemExit(f"ngspice failed in {folder.relative_to(HERE)}")
    done.write_text("")
    return log


def column_values(timing, mode, signal_rows=(), direction=1, extra=0.0):
    return column_settings(ROWS, PERIOD, TIMINGS[timing], mode, signal_rows, direction, extra)


def jobs(timing, corner):
    """The matched runs, and a trial of each signal run with equal detector
    currents in the signal rows."""
    base = HERE / "runs" / timing / corner
    found = []
    for mode in MODES:
        found.append(("column.sp", base / f"column_{mode}", corner, column_values(timing, mode)))
        for direction, (sign, target) in DIRECTIONS.items():
            values = dict(column_values(timing, mode, SIGNAL_ROWS, sign), direction=sign,
                          target=target)
            found.append(("memory.sp", base / f"memory_{mode}_{direction}_trial", corner, values))
    return found


def memory_job(timing, corner, mode, direction, source, name):
    """A signal run with each signal row's current scaled from the run in folder
    source, so that its pix - ref before the change approaches the one that puts
    row 0 at the window edge at DC. A floating pixel gains at its release and
    an integrating one drifts after its selection, and both depend on where
    col_out sat, so two corrections are made."""
    base = HERE / "runs" / timing / corner
    trial = base / f"memory_{mode}_{direction}_trial"
    printed = row_change.read_figures(trial / "log.txt")
    target = printed["difference_dc"]
    previous = base / source
    table = row_change.read_table(previous / "waves.txt")
    scales = {row: 1.0 for row in SIGNAL_ROWS}
    for line in (previous / "deck.sp").read_text().splitlines():
        found = re.match(r"Bdet(\d+) .* \* (\S+)$", line)
        if found:
            scales[int(found[1])] = float(found[2])
    for row in SIGNAL_ROWS:
        before = (row + 1) * PERIOD - 5e-6
        held = (row_change.sample(table, f"v(pix{row})", before)
                - row_change.sample(table, f"v(ref{row})", before))
        if held * target <= 0:
            raise SystemExit(f"{previous.relative_to(HERE)}: row {row} holds {held:g} V against "
                             f"{target:g} V at DC")
        scales[row] *= target / held
    sign, level = DIRECTIONS[direction]
    # The search is pinned to the trial's current, which the scales then share out
    pinned = math.log10(abs(printed["idet"]))
    values = dict(column_values(timing, mode, scales, sign), direction=sign, target=level,
                  low=f"{pinned:.9g}", high=f"{pinned:.9g}")
    return ("memory.sp", base / name, corner, values)


def gain_job(timing, corner, mode):
    """The gain deck at the operating points that the matched run left."""
    folder = HERE / "runs" / timing / corner / f"column_{mode}"
    table = row_change.read_table(folder / "waves.txt")
    points = []
    for entry in row_change.jumps(table, row_change.change_times(ROWS, PERIOD)):
        points += [f"alter Vpix dc = {entry['pix_after']:.9g}",
                   f"alter Vref dc = {entry['ref_after']:.9g}",
                   "dc Vdelta -1m 1m 50u",
                   f"wrdata gain_{entry['row']}.txt v(col_out)"]
    return ("gain.sp", folder / "gain", corner, {"points": "\n".join(points)})


def run_all(found):
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for job in pool.map(lambda job: (spice(*job), job)[1], found):
            print(f"ran {job[0]} in {job[1].relative_to(HERE)}", flush=True)


# FIGURES
def load(timing, corner, name):
    return row_change.read_table(HERE / "runs" / timing / corner / name / "waves.txt")


def jump_figures(timing, corner, mode):
    changes = row_change.change_times(ROWS, PERIOD)
    table = load(timing, corner, f"column_{mode}")
    found = row_change.jumps(table, changes)
    for entry in found:
        sweep = row_change.read_table(HERE / "runs" / timing / corner / f"column_{mode}" / "gain"
                                      / f"gain_{entry['row']}.txt")
        entry["gain_db"] = row_change.gain_db(row_change.slope_at_zero(sweep))
    return found


def settle_times(timing, corner, mode, direction):
    """Settling of each measured change, infinite where the previous row still
    leaves 1 mV at the last reading of the next row."""
    changes = row_change.change_times(ROWS, PERIOD)
    base = load(timing, corner, f"column_{mode}")
    signal = load(timing, corner, f"memory_{mode}_{direction}")
    found = []
    for row in range(1, ROWS):
        if row - 1 not in SIGNAL_ROWS:
            continue
        try:
            found.append(row_change.settle_time(signal, base, changes[row - 1],
                                                changes[row - 1] + END))
        except row_change.RowChangeError as error:
            if "not within" not in str(error):
                raise
            found.append(math.inf)
    return found


def memory_figures(timing, corner, mode, direction, row_time):
    changes = row_change.change_times(ROWS, PERIOD)
    measured = [changes[row - 1] for row in range(1, ROWS) if row - 1 in SIGNAL_ROWS]
    base = load(timing, corner, f"column_{mode}")
    signal = load(timing, corner, f"memory_{mode}_{direction}")
    found = row_change.memory(signal, base, measured, (READ, row_time, END))
    for entry, time, settle in zip(found, measured, settle_times(timing, corner, mode, direction)):
        entry["row"] = round(time / PERIOD)
        entry["settle"] = settle
    return found


def select_figures(timing, corner, mode, row_time):
    changes = row_change.change_times(ROWS, PERIOD)
    table = load(timing, corner, f"column_{mode}")
    return {delay: row_change.select_offsets(table, changes, delay) for delay in (READ, row_time)}


def span(values, scale=1.0, digits=2):
    low, high = min(values) * scale, max(values) * scale
    if f"{low:.{digits}f}" == f"{high:.{digits}f}":
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def settle_span(values):
    finite = [value for value in values if math.isfinite(value)]
    if len(finite) == len(values):
        return span(values, 1e3)
    text = f"not within 1 mV by {PERIOD * 1e3:g} ms"
    return f"{span(finite, 1e3)}, {text} once" if finite else text


def figures(timing, corners, row_time):
    if row_time is None:
        settles = [settle for corner in corners for mode in MODES for direction in DIRECTIONS
                   for settle in settle_times(timing, corner, mode, direction)]
        if not all(map(math.isfinite, settles)):
            raise SystemExit("a previous row leaves 1 mV to the end of the next row, so no row "
                             "time is found; give one with --row-time")
        row_time = math.ceil(max(settles) / 1e-4 - 1e-9) * 1e-4
        print(f"row time, previous row within 1 mV: {row_time * 1e3:.1f} ms "
              f"(longest {max(settles) * 1e3:.3f} ms)")
    else:
        print(f"row time as given: {row_time * 1e3:.1f} ms")
    print()
    print(f"| Corner | Rch of M1 at rst = {INTEGRATE_RST:g} V (MOhm) | Cint + Cgg(M3), selected (pF) "
          "| Integrate time constant (ms) |")
    print("|---|---|---|---|")
    for corner in corners:
        op = operating_point(corner)
        resistance, capacitance = 1 / op["gch_integrate"], op["cint"] + op["cgg_selected"]
        print(f"| {corner} | {resistance / 1e6:.3g} | {capacitance * 1e12:.2f} "
              f"| {resistance * capacitance * 1e3:.3g} |")
    print()
    lines, gains = [], {}
    # CASE 1
    print("| Corner | Pixels | pix jump (mV) | ref jump (mV) | Difference (uV) | Gain after (dB) "
          "| Least tail level (V) |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        for mode in MODES:
            found = jump_figures(timing, corner, mode)
            for entry in found:
                gains[f"{corner} {mode} row {entry['row']}"] = entry["gain_db"]
                lines.append(f"{timing} {corner} {mode} row={entry['row']} "
                             f"pix_jump_mv={entry['pix_jump'] * 1e3:.3f} "
                             f"ref_jump_mv={entry['ref_jump'] * 1e3:.3f} "
                             f"difference_uv={entry['difference'] * 1e6:.3f} "
                             f"gain_db={entry['gain_db']:.2f} "
                             f"tail_least_v={entry['tail_least']:.4f}")
            print(f"| {corner} | {mode} "
                  f"| {span([e['pix_jump'] for e in found], 1e3)} "
                  f"| {span([e['ref_jump'] for e in found], 1e3)} "
                  f"| {span([e['difference'] for e in found], 1e6)} "
                  f"| {row_change.least([e['gain_db'] for e in found]):.2f} "
                  f"| {row_change.least([e['tail_least'] for e in found]):.3f} |")
    misses = row_change.gain_misses(gains)
    print()
    print("gain below 40 dB: " + (", ".join(misses) if misses else "none"))
    # CASE 2
    print()
    print(f"| Corner | Pixels | Previous row | col_out before (V) | memory_pct at 1 ms "
          f"| memory_pct at {row_time * 1e3:.1f} ms | Settled to 1 mV (ms) |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        for mode in MODES:
            for direction in DIRECTIONS:
                found = memory_figures(timing, corner, mode, direction, row_time)
                for entry in found:
                    lines.append(f"{timing} {corner} {mode} {direction} row={entry['row']} "
                                 f"previous_v={entry['previous']:.4f} "
                                 f"swing_mv={entry['swing'] * 1e3:.2f} "
                                 f"memory_pct_1ms={entry[READ]:.4f} "
                                 f"memory_pct_row={entry[row_time]:.4f} "
                                 f"memory_pct_end={entry[END]:.4f} "
                                 f"settle_ms={entry['settle'] * 1e3:.3f}")
                    lines[-1] = lines[-1].replace("settle_ms=inf", "settle_ms=never")
                print(f"| {corner} | {mode} | {direction} "
                      f"| {span([e['previous'] for e in found], digits=3)} "
                      f"| {span([e[READ] for e in found], digits=3)} "
                      f"| {span([e[row_time] for e in found], digits=3)} "
                      f"| {settle_span([e['settle'] for e in found])} |")
    # CASE 3
    print()
    print(f"| Corner | Pixels | select_mv at 1 ms | select_mv at {row_time * 1e3:.1f} ms |")
    print("|---|---|---|---|")
    for corner in corners:
        for mode in MODES:
            found = select_figures(timing, corner, mode, row_time)
            for row, (early, late) in enumerate(zip(found[READ], found[row_time]), start=1):
                lines.append(f"{timing} {corner} {mode} row={row} "
                             f"select_mv_1ms={early * 1e3:.4f} select_mv_row={late * 1e3:.4f}")
            print(f"| {corner} | {mode} | {span(found[READ], 1e3, 4)} "
                  f"| {span(found[row_time], 1e3, 4)} |")
    # HAND CALCULATION
    print()
    print(f"| Corner | Gain at balance (dB) | gm of M3 (uS) | Output capacitance (pF) "
          f"| Rout Cout (us) | By hand at 1 ms (%) | By hand at {row_time * 1e3:.1f} ms (%) "
          f"| Floating, top, at 1 ms (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in corners:
        op = operating_point(corner)
        gain, capacitance = abs(op["gain_balance"]), output_capacitance(op)
        found = memory_figures(timing, corner, "floating", "top", row_time)
        print(f"| {corner} | {row_change.gain_db(gain):.2f} | {op['gm_pair'] * 1e6:.2f} "
              f"| {capacitance * 1e12:.3f} | {gain * capacitance / op['gm_pair'] * 1e6:.0f} "
              f"| {row_change.memory_by_hand(READ, gain, capacitance, op['gm_pair']):.3f} "
              f"| {row_change.memory_by_hand(row_time, gain, capacitance, op['gm_pair']):.3f} "
              f"| {span([e[READ] for e in found], digits=3)} |")
    print()
    print("\n".join(lines))


def operating_point(corner):
    return row_change.read_figures(HERE / "runs" / "caps" / corner / "log.txt")


def output_capacitance(op):
    """Ccol and the device capacitances on col_out: M7, M3c and Ma of the core
    and M3c of the 31 idle rows."""
    return (40e-12 + op["cout_load"] + op["cout_cascode"] + op["cout_conductance"]
            + 31 * op["cout_idle_cascode"])


# COMPARISON
def compare(corners, row_time):
    """Make-before-break against the gap, over all corners and both pixel states."""
    found = {}
    for timing in TIMINGS:
        jumps, memories, selects = [], [], []
        for corner in corners:
            for mode in MODES:
                jumps += [dict(entry, key=(corner, mode, entry["row"]))
                          for entry in jump_figures(timing, corner, mode)]
                selects += select_figures(timing, corner, mode, row_time)[READ]
                for direction in DIRECTIONS:
                    memories += memory_figures(timing, corner, mode, direction, row_time)
        found[timing] = (jumps, memories, selects)
    overlap = {entry["key"]: entry["pix_jump"] for entry in found["overlap"][0]}
    shift = [entry["pix_jump"] - overlap[entry["key"]] for entry in found["gap"][0]]

    def row(label, pick):
        print(f"| {label} | " + " | ".join(pick(*found[timing]) for timing in TIMINGS) + " |")

    print("| Figure, all corners and both pixel states | Make-before-break, 1 us | Gap, 1 us |")
    print("|---|---|---|")
    row("Least tail level during a change (V)",
        lambda j, m, s: f"{row_change.least([e['tail_least'] for e in j]):.4f}")
    row("pix jump (mV)", lambda j, m, s: span([e["pix_jump"] for e in j], 1e3))
    print(f"| pix jump against make-before-break (mV) | 0 | {span(shift, 1e3)} |")
    row("Difference of the pix and ref jumps (uV)",
        lambda j, m, s: span([e["difference"] for e in j], 1e6))
    row("Least gain after a change (dB)",
        lambda j, m, s: f"{row_change.least([e['gain_db'] for e in j]):.2f}")
    row("select_mv at 1 ms", lambda j, m, s: span(s, 1e3, 4))
    row(f"memory_pct at {row_time * 1e3:.1f} ms", lambda j, m, s: span([e[row_time] for e in m],
                                                                       digits=3))
    row(f"Remainder on col_out at {row_time * 1e3:.1f} ms (mV)",
        lambda j, m, s: span([e[row_time] * e["swing"] * 10 for e in m]))
    row("Remainder before the next change (mV)",
        lambda j, m, s: span([e[END] * e["swing"] * 10 for e in m]))
    row("Time for the previous row to leave under 1 mV (ms)",
        lambda j, m, s: settle_span([e["settle"] for e in m]))


# IMBALANCE
def imbalance(corner):
    """Matched pixels but for Cint_r, floating, to hold select_mv against the hand
    calculation. Returns the rows of the comparison table."""
    folder = HERE / "runs" / "imbalance" / corner
    extra = IMBALANCE * 8e-12
    values = column_values("overlap", "floating", extra=extra)
    spice("column.sp", folder, corner, values)
    table = row_change.read_table(folder / "waves.txt")
    changes = row_change.change_times(ROWS, PERIOD)
    op = operating_point(corner)
    gain, pix_capacitance = abs(op["gain_balance"]), op["cint"] + op["cgg_selected"]
    found = []
    for entry, offset in zip(row_change.jumps(table, changes),
                             row_change.select_offsets(table, changes, READ)):
        print(f"imbalance {corner} row={entry['row']} extra_pf={extra * 1e12:.3f} "
              f"pix_jump_mv={entry['pix_jump'] * 1e3:.4f} ref_jump_mv={entry['ref_jump'] * 1e3:.4f} "
              f"select_mv_1ms={offset * 1e3:.4f}")
        hand = row_change.select_by_hand(entry["pix_jump"], gain, pix_capacitance,
                                         pix_capacitance + extra)
        found.append((entry["pix_jump"], entry["difference"], offset, hand))
    return (f"| {corner} | {span([f[0] for f in found], 1e3)} | {span([f[1] for f in found], 1e3, 3)} "
            f"| {span([f[2] for f in found], 1e3)} | {span([f[3] for f in found], 1e3)} |")


# MAIN
def main():
    parser = argparse.ArgumentParser(prog="study/row_change/run.py")
    parser.add_argument("command", choices=["simulate", "figures", "compare", "imbalance", "caps",
                                            "deck"])
    parser.add_argument("what", nargs="?", help="timing (overlap or gap), or a deck")
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--row-time", type=float, help="read time in seconds for figures")
    parser.add_argument("--set", action="append", default=[], help="name=value for a deck")
    args = parser.parse_args()
    missing = [name for name in NETLISTS if not (ROOT / "build" / "netlist" / name).is_file()]
    if missing:
        raise SystemExit(f"build the netlists first (python3 -m tairo.flow.build netlist): {missing}")
    if args.command in ("imbalance", "caps") and args.what:
        args.corners.insert(0, args.what)
    corners = args.corners or list(CORNERS)
    unknown = set(corners) - set(CORNERS)
    if unknown:
        raise SystemExit(f"unknown corners {sorted(unknown)}")
    if args.command in ("simulate", "figures") and args.what not in TIMINGS:
        raise SystemExit(f"timing is one of {sorted(TIMINGS)}")
    if args.command == "simulate":
        run_all([job for corner in corners for job in jobs(args.what, corner)])
        signal = [(corner, mode, direction) for corner in corners for mode in MODES
                  for direction in DIRECTIONS]
        run_all([memory_job(args.what, corner, mode, direction,
                            f"memory_{mode}_{direction}_trial",
                            f"memory_{mode}_{direction}_corrected")
                 for corner, mode, direction in signal])
        run_all([memory_job(args.what, corner, mode, direction,
                            f"memory_{mode}_{direction}_corrected", f"memory_{mode}_{direction}")
                 for corner, mode, direction in signal]
                + [gain_job(args.what, corner, mode) for corner in corners for mode in MODES])
    elif args.command == "figures":
        figures(args.what, corners, args.row_time)
    elif args.command == "compare":
        if args.row_time is None:
            raise SystemExit("compare needs --row-time")
        compare(([args.what] if args.what else []) + args.corners or list(CORNERS), args.row_time)
    elif args.command == "imbalance":
        rows = [imbalance(corner) for corner in corners]
        print()
        print("| Corner | pix jump (mV) | pix - ref (mV) | select_mv at 1 ms | By hand (mV) |")
        print("|---|---|---|---|---|")
        print("\n".join(rows))
    elif args.command == "caps":
        def one(corner):
            folder = HERE / "runs" / "caps" / corner
            return corner, spice("caps.sp", folder, corner, {"rst": f"{INTEGRATE_RST:g}"})
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            for corner, log in pool.map(one, corners):
                print(f"* {corner}")
                print("\n".join(line for line in log.splitlines() if re.match(r"^\w+\s*=", line)))
    else:
        values = dict(item.split("=", 1) for item in args.set)
        def one(corner):
            label = "_".join(f"{name}{value}" for name, value in values.items())
            folder = HERE / "runs" / "_".join(filter(None, [Path(args.what).stem, label])) / corner
            return corner, spice(args.what, folder, corner, values)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            for corner, log in pool.map(one, corners):
                found = re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)
                print(corner, " ".join(f"{name}={value}" for name, value in found))


if __name__ == "__main__":
    main()
