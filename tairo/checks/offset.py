import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from ..flow import ngspice, tomlfile

ROOT = Path(__file__).resolve().parent.parent.parent


class OffsetError(ValueError):
    pass


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OffsetError(f"{what} = {value!r} is not a finite number")
    return float(value)


def _positive(value, what):
    if not _finite(value, what) > 0:
        raise OffsetError(f"{what} = {value!r} must be positive")
    return float(value)


# HAND FIGURE
POINT = ("avt_nfet_mv_um", "avt_pfet_mv_um", "abeta_pfet_pct_um", "gm_id_m3", "gm_id_m7",
         "gm_id_ma", "current_ma_over_m3", "pair_area_um2", "load_area_um2", "diode_area_um2")


def sigma_by_hand(point):
    """Pelgrom's sigma of the input offset in mV, from the pair's threshold
    mismatch, the load's current mismatch and the gain-setting diodes' threshold
    mismatch, each referred to the input through the pair's gm. The constants
    are of a pair of devices, as the sizing study's kit model gives them, and the
    areas are of one device of the pair, one side of the load and one diode."""
    values = {key: _positive(point.get(key), key) for key in POINT if key != "abeta_pfet_pct_um"}
    values["abeta_pfet_pct_um"] = _finite(point.get("abeta_pfet_pct_um"), "abeta_pfet_pct_um")
    if values["abeta_pfet_pct_um"] < 0:
        raise OffsetError(f"abeta_pfet_pct_um = {values['abeta_pfet_pct_um']} is negative")
    pair = values["avt_nfet_mv_um"] / math.sqrt(values["pair_area_um2"])
    # At balance M7 carries M3's current, so its relative mismatch over gm/Id of M3
    load_relative = math.hypot(values["gm_id_m7"] * values["avt_pfet_mv_um"] * 1e-3,
                               values["abeta_pfet_pct_um"] * 1e-2)
    load = load_relative / math.sqrt(values["load_area_um2"]) / values["gm_id_m3"] * 1e3
    # A threshold step between Ma and Mn moves gm of Ma times the step from col_n's
    # side to col_out's, which the pair's two sides must take up
    diode = (values["current_ma_over_m3"] * values["gm_id_ma"] / values["gm_id_m3"]
             * values["avt_pfet_mv_um"] / math.sqrt(values["diode_area_um2"]))
    return math.sqrt(pair ** 2 + load ** 2 + diode ** 2)


def compare(case):
    """Each corner's recorded sigma beside its hand figure, as {corner:
    (measured, hand)} in mV. The case is a TOML file with the run's command and
    commit and, per corner, offset_sigma_mv and the figures of POINT."""
    case = Path(case)
    data = tomlfile.read(case, OffsetError)
    for key in ("command", "commit"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise OffsetError(f"{case}: no {key}")
    corners = {name: entry for name, entry in data.items() if isinstance(entry, dict)}
    if not corners:
        raise OffsetError(f"{case}: no corner")
    found = {}
    for name, entry in corners.items():
        try:
            measured = _positive(entry.get("offset_sigma_mv"), "offset_sigma_mv")
            found[name] = (measured, sigma_by_hand(entry))
        except OffsetError as error:
            raise OffsetError(f"{case}: {name}: {error}") from None
    return found


# MISMATCH SAMPLES
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
FIGURE = "vos_mv"


def read_samples(folder):
    """vos_mv of every mismatch sample of an offset run, as {corner: {index:
    value}}, from the run.log of each CORNER_sample_N folder that signoff
    leaves under spec/offset. A sample without the figure fails, because the
    bench prints none when it finds no crossing."""
    folder = Path(folder)
    if not folder.is_dir():
        raise OffsetError(f"{folder}: no such folder of offset runs")
    found = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(run.name)
        if not match or not run.is_dir():
            continue
        log = run / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise OffsetError(f"{log}: cannot read ({error.strerror})") from None
        figures = ngspice.printed(text, str(log), OffsetError)
        if FIGURE not in figures:
            raise OffsetError(f"{log}: no {FIGURE} printed; the bench found no crossing or failed")
        found.setdefault(match["corner"], {})[int(match["index"])] = figures[FIGURE]
    if not found:
        raise OffsetError(f"{folder}: no mismatch sample runs")
    return found


def summary(values, expected):
    """Count, mean, sigma and the sample of the largest offset either way, in
    mV. Fewer or more samples than expected fail, so that a run that lost some
    is not summarised as whole."""
    if len(values) != expected:
        raise OffsetError(f"{len(values)} samples, not the {expected} asked for")
    if expected < 2:
        raise OffsetError(f"{expected} samples give no sigma")
    numbers = [_finite(value, f"sample {index}") for index, value in values.items()]
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1))
    index = max(values, key=lambda key: abs(values[key]))
    return {"samples": len(numbers), "mean": mean, "sigma": sigma,
            "worst": values[index], "worst_sample": index}


def report_text(summaries, command, commit):
    lines = ["Mismatch samples of the offset bench, written by python3 -m tairo.checks.offset", "",
             f"Command: {command}", f"Commit: {commit}",
             "Netlist: the RC-extracted readout core", ""]
    for corner, found in summaries.items():
        lines += [f"Corner {corner}, {found['samples']} samples, vos_mv",
                  f"  mean   {found['mean']:+.4f} mV",
                  f"  sigma  {found['sigma']:.4f} mV",
                  f"  worst  {found['worst']:+.4f} mV (sample {found['worst_sample']})", ""]
    return "\n".join(lines)


def commit_of(root):
    """The commit of the working tree, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise OffsetError(f"{root}: cannot read the commit ({error})") from None
    return head + (" with uncommitted changes" if changes else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.checks.offset",
                                     description="Sigma, mean and worst of the offset bench's mismatch samples")
    parser.add_argument("runs", help="spec/offset folder of a signoff run or sim")
    parser.add_argument("--samples", type=int, required=True, help="samples asked for at each corner")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--report", help="file for the report")
    arguments = parser.parse_args(argv)
    try:
        found = read_samples(arguments.runs)
        summaries = {corner: summary(values, arguments.samples) for corner, values in found.items()}
        text = report_text(summaries, arguments.command, commit_of(ROOT))
    except OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if arguments.report:
        Path(arguments.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
