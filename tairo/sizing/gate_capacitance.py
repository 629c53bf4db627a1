import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..flow import ngspice
from ..flow.corners import CornerError, corners, deck_lines

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "build" / "netlist" / "readout_core.spice"
WORK = ROOT / "build" / "gate_capacitance"
FREQUENCY = 1e3


class CapacitanceError(ValueError):
    pass


# NETLIST
def device_line(netlist, name):
    """The one instance line of a device, named as in the schematic (Mcol is XMcol)."""
    wanted = {name.lower(), f"x{name}".lower()}
    found = [line for line in netlist.splitlines()
             if line.split() and line.split()[0].lower() in wanted]
    if len(found) != 1:
        raise CapacitanceError(f"device {name} is on {len(found)} lines of the netlist, not 1")
    return found[0]


def terminals(line):
    """Nets of an instance line: the words between the name and the model or value."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 3:
        raise CapacitanceError(f"cannot read the terminals of {line!r}")
    return words[:-1]


def deck(line, gate, level, corner_lines):
    """An AC deck that drives `gate` at `level` and grounds every other terminal."""
    nets = terminals(line)
    if gate not in nets:
        raise CapacitanceError(f"{gate} is not a terminal of {line.split()[0]}")
    words = line.split()
    count = len(nets)
    words[1:1 + count] = ["gate" if net == gate else "0" for net in nets]
    return "\n".join([
        f"gate capacitance of {words[0]} at {level:g} V",
        corner_lines.rstrip("\n"),
        f"Vgate gate 0 dc {level:g} ac 1",
        " ".join(words),
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let cgg_f = imag(-i(Vgate)) / (2 * pi * {FREQUENCY:g})",
        "print cgg_f",
        ".endc",
        ".end",
    ]) + "\n"


# READING
def read(output):
    """The capacitance that the deck prints, in farads."""
    found = re.findall(r"^cgg_f\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise CapacitanceError(f"cgg_f is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise CapacitanceError(f"cgg_f = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CapacitanceError(f"cgg_f = {found[0]} is not a positive capacitance")
    return value


def simulate(text, folder):
    try:
        log = ngspice.run(folder, text, timeout=300)
    except ngspice.NgspiceError as error:
        raise CapacitanceError(f"ngspice failed: {error}") from None
    return read(log)


def spread(values):
    """Least and greatest of a name to value mapping, each as (name, value)."""
    if not values:
        raise CapacitanceError("no values")
    least = min(values.items(), key=lambda item: item[1])
    greatest = max(values.items(), key=lambda item: item[1])
    return least, greatest


# RUN
def measure(netlist, device, gate, levels, jobs=3, work=WORK):
    line = device_line(netlist, device)
    jobs_list = [(corner, process, temp, level)
                 for corner, (process, temp) in corners().items() for level in levels]

    def one(job):
        corner, process, temp, level = job
        text = deck(line, gate, level, deck_lines(process, temp))
        return job, simulate(text, Path(work) / device / f"{corner}_{level:g}")

    found = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (corner, _, _, level), value in pool.map(one, jobs_list):
            found.setdefault(corner, {})[level] = value
    return line, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.sizing.gate_capacitance")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--device", default="Mcol")
    parser.add_argument("--gate", default="col_out")
    parser.add_argument("--levels", default="0.95,1.2,1.45")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        levels = [float(level) for level in args.levels.split(",")]
        netlist = Path(args.netlist).read_text()
        line, found = measure(netlist, args.device, args.gate, levels, args.jobs)
    except (OSError, ValueError, CornerError) as error:
        sys.exit(f"error: {error}")
    print(line)
    print("corner " + " ".join(f"{level:g}V_pf" for level in levels))
    for corner, values in found.items():
        print(corner + " " + " ".join(f"{values[level] * 1e12:.2f}" for level in levels))
    for level in levels:
        least, greatest = spread({corner: values[level] for corner, values in found.items()})
        print(f"at {level:g} V least {least[1] * 1e12:.2f} pF ({least[0]}) "
              f"greatest {greatest[1] * 1e12:.2f} pF ({greatest[0]})")


if __name__ == "__main__":
    main()
