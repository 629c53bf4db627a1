import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from tairo.checks import loop_gain  # noqa: E402
from tairo.flow.corners import corners as specification_corners, deck_lines  # noqa: E402

NETLIST = ROOT / "build" / "netlist"
CORNERS = list(specification_corners().values())
IDLE_ROWS = 31
# The level_ringing row's 8 % was set at 60 degrees in the schematic study
LEAST_MARGIN_DEG = 60

# Case: deck, idle rows, keepers in the idle rows
CASES = {
    "rows32": ("tian.sp", IDLE_ROWS, True),
    "core": ("tian.sp", 0, True),
    "rows32_no_keeper": ("tian.sp", IDLE_ROWS, False),
    "rows32_broken": ("broken.sp", IDLE_ROWS, True),
}


# STUDY COPIES
def replace_once(text, find, change, what):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if find(line)]
    if len(hits) != 1:
        raise SystemExit(f"{what}: {len(hits)} lines match, not one")
    changed = change(lines[hits[0]])
    if changed is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = changed
    return "\n".join(lines) + "\n"


def core_with_open_gate(text):
    """The core with XM8's gate on a new port gate8."""
    def gate(line):
        fields = line.split()
        if fields[2] != "col_n":
            raise SystemExit(f"XM8's gate is {fields[2]}, not col_n")
        fields[2] = "gate8"
        return " ".join(fields)
    text = replace_once(text, lambda line: line.startswith(".subckt readout_core "),
                        lambda line: line + " gate8", "readout_core header")
    return replace_once(text, lambda line: line.split()[:1] == ["XM8"], gate, "XM8")


def pair_without_keeper(text):
    return replace_once(text, lambda line: line.split()[:1] == ["XMk"], lambda line: None,
                        "pixel_pair keeper")


def idle_rows(count):
    lines = ["* Unselected rows of the column, row lines low"]
    lines += [f"Xidle{index} col_out col_n tail pix ref vss vkeep vss pixel_pair"
              for index in range(1, count + 1)]
    return "\n".join(lines) + "\n"


# RUNS
def corner_name(process, temp):
    return f"{process}_{'m40' if temp < 0 else temp}"


def run(case, process, temp, gmin=None):
    deck, rows, keepers = CASES[case]
    label = case if gmin is None else f"{case}_gmin{gmin}"
    folder = HERE / "runs" / label / corner_name(process, temp)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("probe.txt", "op.txt"):
        (folder / old).unlink(missing_ok=True)
    corner = deck_lines(process, temp)
    if gmin is not None:
        corner += f".option gmin={gmin}\n"
    (folder / "corner.inc").write_text(corner)
    (folder / "bias.spice").write_text((NETLIST / "bias.spice").read_text())
    (folder / "readout_core.spice").write_text(
        core_with_open_gate((NETLIST / "readout_core.spice").read_text()))
    pair = (NETLIST / "pixel_pair.spice").read_text()
    (folder / "pixel_pair.spice").write_text(pair if keepers else pair_without_keeper(pair))
    (folder / "idle.inc").write_text(idle_rows(rows))
    (folder / "deck.sp").write_text((HERE / deck).read_text())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise SystemExit(f"ngspice failed in {folder}; see ngspice.log there")
    return loop_gain.measure(folder / "probe.txt")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--jobs", type=int, default=2)
    # ngspice's default of 1e-12 S on every junction sets the level of a floating
    # island and pulls a kept one some millivolts off the tail
    parser.add_argument("--gmin", help="gmin in S for every run, in place of the default")
    args = parser.parse_args(argv)
    unknown = set(args.cases) - set(CASES)
    if unknown:
        parser.error(f"unknown cases {sorted(unknown)}; known are {list(CASES)}")
    for name in ("bias.spice", "readout_core.spice", "pixel_pair.spice"):
        if not (NETLIST / name).is_file():
            raise SystemExit(f"build/netlist/{name} is missing; run python3 -m tairo.flow.build netlist")
    jobs = [(case, process, temp) for case in args.cases for process, temp in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(lambda job: run(*job, gmin=args.gmin), jobs))
    suffix = "" if args.gmin is None else f"_gmin{args.gmin}"
    margins = {}
    lines = [" ".join(["# python3 study/level_loop/run.py"] + (argv if argv is not None else sys.argv[1:]))]
    for (case, process, temp), margin in zip(jobs, found):
        corner = corner_name(process, temp)
        margins.setdefault(case, {})[corner] = margin
        lines.append(f"{case}{suffix} {corner} dc_gain_db={margin.dc_gain_db:.2f} "
                     f"unity_gain_khz={margin.unity_gain_hz / 1e3:.1f} "
                     f"phase_margin_deg={margin.phase_margin_deg:.2f}")
    for case, corners in margins.items():
        corner, margin = loop_gain.worst(corners)
        lines.append(f"{case}{suffix} worst {corner} phase_margin_deg={margin.phase_margin_deg:.2f}")
    print("\n".join(lines))
    if "rows32" in margins:
        failed = loop_gain.failures(margins["rows32"], LEAST_MARGIN_DEG)
        for line in failed:
            print(f"rows32{suffix} {line}")
        if failed:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
