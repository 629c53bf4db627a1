import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import corners as corners_module, ngspice, wrdata

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"
RUNS = ROOT / "build" / "crosscheck"
BENCHES = ROOT / "benches"
CORE = "readout_core"

# Device to its instance in build/netlist/readout_core.spice
INSTANCES = {
    "M3": "XM3", "M4": "XM4", "M3c": "XM3c", "M4c": "XM4c", "M5": "XM5", "Mt": "XM12",
    "M8": "XM8", "M6": "XM6", "M7": "XM7", "Mp": "XM15", "Mb": "XM11", "Mq": "XM16",
    "Ms": "XM13", "Ma": "XMa", "Mn": "XMn",
}
QUANTITIES = ("id", "gm_id", "vgs")
FIGURES = ("gain_db", "col_n")
NOISE_FIGURE = "noise_uvrms"


class Tolerance(NamedTuple):
    limit: float
    relative: bool


# Tolerances of the sizing model against ngspice, as doc/sizing.rst states them
TOLERANCES = {
    "id": Tolerance(0.10, True),
    "gm_id": Tolerance(0.10, True),
    "vgs": Tolerance(0.030, False),
    "gain_db": Tolerance(0.5, False),
    "col_n": Tolerance(0.030, False),
    NOISE_FIGURE: Tolerance(0.30, True),
    # M5 is a switch in triode. The model's tables are of saturated devices, and
    # its EKV current leaves out the mobility reduction at Vgs near 0.85 V.
    ("M5", "gm_id"): Tolerance(0.25, True),
}

# Noise bench elements standing in for the pixel's detector channel in the dump state and its Cint
DUMP_RESISTANCE = 3e3
INTEGRATION_CAPACITANCE = 8e-12
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 100e3
NOISE_POINTS_PER_DECADE = 20
DENSITY_FREQUENCIES = {"density_1hz": 1.0, "density_100hz": 100.0, "density_10khz": 10e3}
# Noise parts, each the root sum of squares of its elements' totals at col_out
NOISE_PARTS = {
    "pair_uvrms": ("M3", "M4"),
    "load_uvrms": ("M6", "M7"),
    "resistors_uvrms": ("Rpix", "Rref"),
}

# The mapped devices on vdd must carry the supply current within this share.
# With @m[id] per finger instead of per instance they would miss it by a factor.
SUPPLY_SHARE = 0.01
SUPPLY_FLOOR = 1e-9

RUN_TIMEOUT = 600


class CrosscheckError(ValueError):
    pass


# CORNERS AND NETLIST
class Setting(NamedTuple):
    lines: str
    temp: float


def corner_setting(corner, limits=corners_module.LIMITS):
    """Deck lines that put a run at a corner of the specification (the kit's
    library, the temperature and the supply), and its temperature."""
    try:
        found = corners_module.study_corners(limits)
        if corner not in found:
            raise CrosscheckError(f"{corner} is not a corner of {limits}; known are {list(found)}")
        process, temp = found[corner]
        lines = corners_module.deck_lines(process, temp)
        vdd = corners_module.supply(corner, limits)
    except corners_module.CornerError as error:
        raise CrosscheckError(str(error)) from None
    return Setting(lines + f".param vdd={vdd:g}\n", float(temp))


class Device(NamedTuple):
    instance: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    pfet: bool


def read_core(netlist=NETLIST):
    """Ports of the core and its mapped devices, from the schematic netlist."""
    path = Path(netlist) / f"{CORE}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CrosscheckError(f"{path}: cannot read ({error.strerror}); "
                              "run python3 -m tairo.build netlist") from None
    lines = _joined(text)
    headers = [line.split() for line in lines if line.lower().startswith(f".subckt {CORE} ")]
    if len(headers) != 1:
        raise CrosscheckError(f"{path}: {len(headers)} subcircuits named {CORE}, not one")
    ports = [word for word in headers[0][2:] if "=" not in word]
    by_name = {line.split()[0]: line.split() for line in lines if line[:1] in "xX"}
    devices = {}
    for name, instance in INSTANCES.items():
        fields = by_name.get(instance)
        if fields is None:
            raise CrosscheckError(f"{path}: no instance {instance} for {name}")
        model = fields[5].lower() if len(fields) > 5 else ""
        if "pfet" not in model and "nfet" not in model:
            raise CrosscheckError(f"{path}: {instance} is not a kit MOS device ({' '.join(fields)})")
        devices[name] = Device(instance, *fields[1:5], model, "pfet" in model)
    return ports, devices


def _joined(text):
    """Netlist lines with + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _node(net, ports):
    return net if net in ports else f"xcore.{net}"


def _device_path(device):
    return f"m.xcore.{device.instance.lower()}.m{device.model}"


# DECKS
def bench_deck(name, setting, netlist):
    """A deck of benches/ at a corner on the schematic core, as signoff runs it
    on the extracted one, so the cross-check takes the signed-off operating point."""
    path = BENCHES / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise CrosscheckError(f"{path}: cannot read ({error.strerror})") from None
    netlist = Path(netlist)
    title, _, body = text.partition("\n")
    if ".control\n" not in body:
        raise CrosscheckError(f"{path}: no .control block")
    body = body.replace("$ROOT/build/netlist", str(netlist))
    return f"{title}\n{setting.lines}.include {netlist / f'{CORE}.spice'}\n{body}"


def op_deck(setting, netlist, ports, devices):
    """benches/dcgain.sp with the devices' op read before its gain."""
    control = ["op", "let supply_current = -i(Vdd)", "let col_n = v(col_n)"]
    names = ["supply_current", "col_n"]
    for device in devices.values():
        key = device.instance.lower()
        path = _device_path(device)
        control += [f"let id_{key} = @{path}[id]", f"let gm_{key} = @{path}[gm]"]
        names += [f"id_{key}", f"gm_{key}"]
        for terminal in ("drain", "gate", "source"):
            control.append(f"let {terminal}_{key} = v({_node(getattr(device, terminal), ports)})")
            names.append(f"{terminal}_{key}")
    control += [f"print {name}" for name in names]
    deck = bench_deck("dcgain", setting, netlist)
    return deck.replace(".control\n", ".control\n" + "\n".join(control) + "\n", 1)


def noise_deck(setting, netlist):
    """benches/op.sp with pix and ref fed through the dump-state resistors, and a
    .noise in place of its op."""
    driven = "Vpix pix 0 {vant}\nVref ref 0 {vant}\n"
    sources = ("Vant vant 0 {vant} ac 1\n"
               f"Rpix vant pix {DUMP_RESISTANCE:g}\n"
               f"Rref vant ref {DUMP_RESISTANCE:g}\n"
               f"Cpix pix vss {INTEGRATION_CAPACITANCE:g}\n"
               f"Cref ref vss {INTEGRATION_CAPACITANCE:g}\n")
    deck = bench_deck("op", setting, netlist)
    if driven not in deck:
        raise CrosscheckError("benches/op.sp no longer drives pix and ref from vant")
    control = [".control",
               # The last argument makes ngspice keep every generator's contribution
               f"noise v(col_out) Vant dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} "
               f"{NOISE_STOP_HZ:g} 1",
               "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               "wrdata spectrum.txt onoise_spectrum",
               "setplot noise2", "print all", ".endc", ".end"]
    deck = deck.replace(driven, sources)
    return deck[:deck.index(".control\n")] + "\n".join(control) + "\n"


# RUNS
def run_deck(run_dir, name, deck, temp):
    """Runs one deck in its folder and returns its log."""
    try:
        log = ngspice.run(run_dir, deck, name=name, timeout=RUN_TIMEOUT)
    except ngspice.NgspiceError as error:
        raise CrosscheckError(str(error)) from None
    check_log(log, temp, Path(run_dir) / f"{name}.log")
    return log


def check_log(log, temp, where="ngspice log"):
    """Fails on an error that ngspice reports without an exit status, and on a
    run at another temperature than the corner's."""
    for line in log.splitlines():
        if ngspice.FAILURE.search(line):
            raise CrosscheckError(f"{where}: {line.strip()}")
    temperatures = re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.M)
    if not temperatures:
        raise CrosscheckError(f"{where}: ngspice ran no analysis")
    for found in temperatures:
        if abs(float(found) - temp) > 1e-6:
            raise CrosscheckError(f"{where}: analysis at {found} C, not at the corner's {temp:g} C")


def read_printed(text, where="ngspice log"):
    return ngspice.printed(text, where, CrosscheckError)


def _take(printed, name, where):
    if name not in printed:
        raise CrosscheckError(f"{where}: ngspice printed no {name}")
    return printed[name]


# OPERATING POINT
def operating_point(corner, printed, devices, where="ngspice log"):
    """The measurement from the printed figures of an op deck. id is the whole
    instance. vgs is taken from the physical source, the lower of drain and
    source for an nfet and the higher for a pfet, so it is Vsg for a pfet."""
    found = {}
    for name, device in devices.items():
        key = device.instance.lower()
        current = abs(_take(printed, f"id_{key}", where))
        transconductance = _take(printed, f"gm_{key}", where)
        drain, gate, source = (_take(printed, f"{terminal}_{key}", where)
                               for terminal in ("drain", "gate", "source"))
        if current == 0:
            raise CrosscheckError(f"{where}: {name} carries no current, so it has no gm/Id")
        if device.pfet:
            gate_source = max(drain, source) - gate
        else:
            gate_source = gate - min(drain, source)
        found[name] = {"id": current, "gm_id": transconductance / current, "vgs": gate_source}
    supply_current = _take(printed, "supply_current", where)
    on_supply = [name for name, device in devices.items() if "vdd" in (device.drain, device.source)]
    carried = sum(found[name]["id"] for name in on_supply)
    if abs(carried - supply_current) > SUPPLY_SHARE * abs(supply_current) + SUPPLY_FLOOR:
        raise CrosscheckError(
            f"{where}: the devices on vdd ({', '.join(on_supply)}) carry {carried * 1e6:.4f} uA "
            f"but vdd supplies {supply_current * 1e6:.4f} uA")
    return {"corner": corner, "devices": found,
            "gain_db": _take(printed, "gain_db", where),
            "col_n": _take(printed, "col_n", where)}


def measure(corner, run_dir, netlist=NETLIST):
    """Operating point, gain and col_n of the schematic core at a corner."""
    setting = corner_setting(corner)
    ports, devices = read_core(netlist)
    deck = op_deck(setting, netlist, ports, devices)
    run_dir = Path(run_dir)
    log = run_deck(run_dir, "op", deck, setting.temp)
    where = str(run_dir / "op.log")
    return operating_point(corner, read_printed(log, where), devices, where)


# NOISE
def noise_figures(corner, printed, spectrum, where="ngspice log"):
    total = _take(printed, "onoise_total", where)
    found = {"corner": corner, NOISE_FIGURE: total * 1e6}
    frequency, density = spectrum
    for name, at in DENSITY_FREQUENCIES.items():
        if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
            raise CrosscheckError(f"{where}: the spectrum does not reach {at:g} Hz")
        found[name] = float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))
    for part, elements in NOISE_PARTS.items():
        power = 0.0
        for element in elements:
            if element in INSTANCES:
                # A device's total is onoise_total.m.xcore.<instance>.<model>, and each of its
                # generators adds one more field
                prefix = f"onoise_total.m.xcore.{INSTANCES[element].lower()}."
                names = [name for name in printed
                         if name.startswith(prefix) and "." not in name[len(prefix):]]
            else:
                name = f"onoise_total_{element.lower()}"
                names = [name] if name in printed else []
            if len(names) != 1:
                raise CrosscheckError(f"{where}: {len(names)} noise totals for {element}, not one")
            power += printed[names[0]] ** 2
        found[part] = math.sqrt(power) * 1e6
    return found


def read_spectrum(path):
    names, data = wrdata.read(path, CrosscheckError)
    if names != ["frequency", "onoise_spectrum"]:
        raise CrosscheckError(f"{path}: columns {names}, not frequency and onoise_spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CrosscheckError(f"{path}: frequencies are not positive and rising")
    if np.any(density <= 0):
        raise CrosscheckError(f"{path}: a noise density is not positive")
    return frequency, density


def noise(corner, run_dir, netlist=NETLIST):
    """Output noise of the schematic core at col_out, with pix and ref on the
    dump-state stand-ins. Integrated noise and the parts in uVrms, densities in
    V/rtHz."""
    setting = corner_setting(corner)
    # The netlist must still hold every device that the parts are named by
    read_core(netlist)
    deck = noise_deck(setting, netlist)
    run_dir = Path(run_dir)
    (run_dir / "spectrum.txt").unlink(missing_ok=True)
    log = run_deck(run_dir, "noise", deck, setting.temp)
    where = str(run_dir / "noise.log")
    return noise_figures(corner, read_printed(log, where), read_spectrum(run_dir / "spectrum.txt"),
                         where)


# COMPARISON
class Row(NamedTuple):
    corner: str
    item: str
    quantity: str
    model: float | None
    ngspice: float | None
    error: float
    tolerance: Tolerance
    passed: bool


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return float(value)


def _quantities(value):
    return value if isinstance(value, dict) else {}


def _row(corner, item, quantity, model, measured, tolerance):
    model, measured = _number(model), _number(measured)
    if model is None or measured is None:
        return Row(corner, item, quantity, model, measured, math.inf, tolerance, False)
    error = measured - model
    if tolerance.relative:
        error = error / abs(model) if model else (0.0 if error == 0 else math.inf)
    return Row(corner, item, quantity, model, measured, error, tolerance,
               abs(error) <= tolerance.limit)


def compare(predicted, measured, tolerances=TOLERANCES):
    """A row for each device quantity and figure of one corner. A quantity on
    one side only is a failed row."""
    corner = predicted.get("corner")
    if corner != measured.get("corner"):
        raise CrosscheckError(f"prediction for {corner} against a measurement for "
                              f"{measured.get('corner')}")
    model_devices = _quantities(predicted.get("devices"))
    found_devices = _quantities(measured.get("devices"))
    rows = []
    for device in list(model_devices) + [name for name in found_devices if name not in model_devices]:
        model = _quantities(model_devices.get(device))
        found = _quantities(found_devices.get(device))
        for quantity in QUANTITIES:
            tolerance = tolerances.get((device, quantity), tolerances[quantity])
            rows.append(_row(corner, device, quantity, model.get(quantity), found.get(quantity),
                             tolerance))
    figures = list(FIGURES)
    if NOISE_FIGURE in predicted or NOISE_FIGURE in measured:
        figures.append(NOISE_FIGURE)
    for figure in figures:
        rows.append(_row(corner, "core", figure, predicted.get(figure), measured.get(figure),
                         tolerances[figure]))
    return rows


def worst(rows):
    """The row that uses the largest share of its tolerance, the first of equals."""
    if not rows:
        raise CrosscheckError("no rows to pick from")
    return max(rows, key=lambda row: abs(row.error) / row.tolerance.limit)


# PREDICTIONS
def load_predictions(path, corners=None):
    """The predictions file: a list of corners in the measurement's shape, each
    with an optional noise_uvrms."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise CrosscheckError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise CrosscheckError(f"{path}: not valid JSON ({error})") from None
    known = list(corners_module.study_corners()) if corners is None else list(corners)
    if not isinstance(data, list) or not data:
        raise CrosscheckError(f"{path}: not a list of corners")
    found = {}
    for entry in data:
        if not isinstance(entry, dict):
            raise CrosscheckError(f"{path}: an entry is not an object")
        corner = entry.get("corner")
        if corner not in known:
            raise CrosscheckError(f"{path}: corner {corner!r} is not one of {known}")
        if corner in found:
            raise CrosscheckError(f"{path}: corner {corner} is given twice")
        unknown = set(entry) - {"corner", "devices", *FIGURES, NOISE_FIGURE}
        if unknown:
            raise CrosscheckError(f"{path}: {corner} has unknown keys {sorted(unknown)}")
        devices = entry.get("devices", {})
        if not isinstance(devices, dict):
            raise CrosscheckError(f"{path}: {corner} devices is not an object")
        values = [(f"{corner} {figure}", entry[figure]) for figure in (*FIGURES, NOISE_FIGURE)
                  if figure in entry]
        for device, quantities in devices.items():
            if not isinstance(quantities, dict):
                raise CrosscheckError(f"{path}: {corner} {device} is not an object")
            unknown = set(quantities) - set(QUANTITIES)
            if unknown:
                raise CrosscheckError(f"{path}: {corner} {device} has unknown keys {sorted(unknown)}")
            values += [(f"{corner} {device} {quantity}", value)
                       for quantity, value in quantities.items()]
        for label, value in values:
            if _number(value) is None:
                raise CrosscheckError(f"{path}: {label} = {value!r} is not a finite number")
        found[corner] = entry
    return found


# TABLE
# Quantity: scale, unit and decimals of its values (None for four significant
# digits), and the unit of an absolute error
UNITS = {
    "id": (1e6, "uA", None),
    "gm_id": (1.0, "/V", 2),
    "vgs": (1.0, "V", 4),
    "gain_db": (1.0, "dB", 2),
    "col_n": (1.0, "V", 4),
    NOISE_FIGURE: (1.0, "uVrms", 1),
}
ABSOLUTE_ERROR_UNITS = {"V": (1e3, "mV", 1), "dB": (1.0, "dB", 2)}
HEADER = ["Corner", "Device", "Quantity", "Model", "ngspice", "Error", "Tolerance", "Pass"]


def _value(quantity, value):
    if value is None:
        return "missing"
    scale, unit, decimals = UNITS[quantity]
    if decimals is None:
        return f"{value * scale:.4g} {unit}"
    return f"{value * scale:.{decimals}f} {unit}"


def _spread(quantity, value, tolerance, signed):
    if not math.isfinite(value):
        return "none"
    sign = "+" if signed else ""
    if tolerance.relative:
        return f"{value * 100:{sign}.1f} %"
    scale, unit, decimals = ABSOLUTE_ERROR_UNITS[UNITS[quantity][1]]
    return f"{value * scale:{sign}.{decimals}f} {unit}"


def cells(row):
    return [row.corner, row.item, row.quantity, _value(row.quantity, row.model),
            _value(row.quantity, row.ngspice), _spread(row.quantity, row.error, row.tolerance, True),
            _spread(row.quantity, row.tolerance.limit, row.tolerance, False),
            "yes" if row.passed else "FAIL"]


def text_table(rows):
    lines = [HEADER] + [cells(row) for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADER))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines) + "\n"


def rst_table(rows, title="Operating point against the sizing model"):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [HEADER] + [cells(row) for row in rows]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines) + "\n"


SUMMARY_HEADER = ["Device", "Quantity", "Tolerance", "Worst error", "At", "Passed"]


def summary(rows):
    """One line for each device quantity and core figure: its worst row over the
    corners, and how many of its rows passed."""
    groups = {}
    for row in rows:
        groups.setdefault((row.item, row.quantity), []).append(row)
    lines = []
    for (item, quantity), group in groups.items():
        chosen = worst(group)
        lines.append([item, quantity, _spread(quantity, chosen.tolerance.limit, chosen.tolerance, False),
                      _spread(quantity, chosen.error, chosen.tolerance, True), chosen.corner,
                      f"{sum(row.passed for row in group)} of {len(group)}"])
    return lines


def summary_rst(rows, title="Worst error of the sizing model over the corners"):
    lines = [".. Generated by python3 -m tairo.crosscheck (make crosscheck). Do not edit.", "",
             f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [SUMMARY_HEADER] + summary(rows):
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines) + "\n"


def noise_lines(results):
    lines = []
    for found in results:
        densities = ", ".join(f"{found[name]:.3g} V/rtHz at {at:g} Hz"
                              for name, at in DENSITY_FREQUENCIES.items())
        lines.append(f"{found['corner']} noise at col_out {found[NOISE_FIGURE]:.1f} uVrms, "
                     f"M3 with M4 {found['pair_uvrms']:.1f}, M6 with M7 {found['load_uvrms']:.1f}, "
                     f"resistors {found['resistors_uvrms']:.1f} uVrms; {densities}")
    return lines


# COMMAND
def check_corner(corner, prediction, runs=RUNS, netlist=NETLIST):
    run_dir = Path(runs) / corner
    measured = measure(corner, run_dir, netlist)
    found_noise = None
    if NOISE_FIGURE in prediction:
        found_noise = noise(corner, run_dir, netlist)
        measured[NOISE_FIGURE] = found_noise[NOISE_FIGURE]
    return compare(prediction, measured), found_noise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.crosscheck")
    parser.add_argument("--predictions", required=True, help="JSON list of predicted corners")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--corners", nargs="+", help="corners to run, all predicted by default")
    parser.add_argument("--table", help="write the table here as an RST list-table")
    parser.add_argument("--summary", help="write the worst row of each quantity here as an RST list-table")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        predictions = load_predictions(args.predictions)
        selected = list(dict.fromkeys(args.corners or predictions))
        missing = [corner for corner in selected if corner not in predictions]
        if missing:
            raise CrosscheckError(f"{args.predictions} predicts no {', '.join(missing)}")
        read_core()
    except CrosscheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    def one(corner):
        try:
            return check_corner(corner, predictions[corner]), None
        except CrosscheckError as error:
            return None, f"{corner}: {error}"

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, selected))
    rows = [row for found, _ in results if found for row in found[0]]
    noise_results = [found[1] for found, _ in results if found and found[1]]
    errors = [error for _, error in results if error]
    if rows:
        print(text_table(rows), end="")
        for line in noise_lines(noise_results):
            print(line)
        row = worst(rows)
        print(f"worst: {row.corner} {row.item} {row.quantity} at "
              f"{_spread(row.quantity, row.error, row.tolerance, True)} against "
              f"{_spread(row.quantity, row.tolerance.limit, row.tolerance, False)}")
    # A table that lacks a corner is not written
    if args.table and rows and not errors:
        Path(args.table).write_text(rst_table(rows))
    if args.summary and rows and not errors:
        Path(args.summary).write_text(summary_rst(rows))
    failed = [row for row in rows if not row.passed]
    print(f"{len(rows) - len(failed)} of {len(rows)} rows pass, "
          f"{len(selected) - len(errors)} of {len(selected)} corners measured")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
