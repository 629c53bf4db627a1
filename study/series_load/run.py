import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from tairo.flow import sizes as sizes_module  # noqa: E402

NETLIST = ROOT / "build" / "netlist"
OUT = ROOT / "build" / "series_load"
# The load and its diode, each drawn by the schematic as one finger of finger_l
STRINGS = ("XM6", "XM7", "XM15")


def strings(text, series):
    """The schematic's netlist with each load device written as a string of series fingers,
    XM6[0] at the drain and XM6[series - 1] on vdd."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in STRINGS:
            lines.append(line)
            continue
        name, drain, gate, source, body = fields[:5]
        inner = f"{name[1:].lower()}_n"
        for finger in range(series):
            top = drain if finger == 0 else f"{inner}[{finger}]"
            bottom = source if finger == series - 1 else f"{inner}[{finger + 1}]"
            lines.append(" ".join([f"{name}[{finger}]", top, gate, bottom, body, *fields[5:]]))
    return "\n".join(lines) + "\n"


def main():
    series = sizes_module.load()["load"]["series"]
    OUT.mkdir(parents=True, exist_ok=True)
    text = (NETLIST / "readout_core.spice").read_text()
    if not all(f"\n{name} " in text for name in STRINGS):
        sys.exit("the netlist draws the load as strings already, or lacks it; run make netlist")
    (OUT / "readout_core.spice").write_text(strings(text, series))
    (OUT / "bias.spice").write_text((NETLIST / "bias.spice").read_text())
    command = [sys.executable, "-m", "tairo.sizing.crosscheck", "--predictions", "build/sizing/predictions.json",
               "--jobs", "3", "--netlist", str(OUT.relative_to(ROOT)), "--table", "build/sizing/crosscheck.rst",
               "--summary", "build/sizing/crosscheck_summary.rst",
               "--noise-table", "build/sizing/crosscheck_noise.rst"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (HERE / "results.txt").write_text(" ".join(["python3", *command[1:]]) + "\n" + result.stdout + result.stderr)
    sys.stdout.write(result.stdout + result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
