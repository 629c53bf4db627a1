import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import column_noise
from ..flow import corners as corners_module, ngspice, wrdata

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "build" / "netlist"
RUNS = ROOT / "build" / "crosscheck"
BENCHES = ROOT / "benches"
CORE = "readout_core"

# Device to its instance in build/netlist/readout_core.spice. A vector instance such as
# XMg[0] to XMg[4] is a string of fingers in series on one gate.
INSTANCES = {
    "M3": "XM3", "M4": "XM4", "M3c": "XM3c", "M4c": "XM4c", "M5": "XM5", "Mt": "XM12",
    "M8": "XM8", "M6": "XM6", "M7": "XM7", "Mp": "XM15", "Mb": "XM11", "Mq": "XM16",
    "Ms": "XM13", "Ma": "XMa", "Mn": "XMn", "Mg": "XMg",
}
# The detectors inside the pixel, and the core's ports that come with them
DETECTOR_INSTANCES = {"M1": "XM1", "M1r": "XM1r"}
DETECTOR_PORTS = ("vant", "vant_ref", "rst", "rst_ref")
QUANTITIES = ("id", "gm_id", "vgs")
FIGURES = ("gain_db", "col_n")
NOISE_FIGURE = "noise_uvrms"
NOISE_GROUP = "noise_group"
NOISE_KEYS = ("noise_groups", "noise_devices")
# The model's Rch of M1 and M1r, which a core without them takes for its stand-ins
DETECTOR_FIGURE = "detector_ohm"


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
    NOISE_FIGURE: Tolerance(0.10, True),
    # A string of load fingers is taken as one long device, whose channel noise reads 5 to
    # 15 % high, and the cascodes' part follows the pair's gds at 0.15 V, within 15 %
    NOISE_GROUP: Tolerance(0.20, True),
    # M5 is a switch in triode. The model's tables are of saturated devices, and
    # its EKV current leaves out the mobility reduction at Vgs near 0.85 V.
    ("M5", "gm_id"): Tolerance(0.25, True),
    # Mg is a stack of fingers, most of them in triode under gs. The EKV slope of one
    # long finger read 12 to 18 % high for 16 fingers, and Mg's gm sets only its own noise.
    ("Mg", "gm_id"): Tolerance(0.25, True),
}

# A core without the pixel takes these in the noise deck for M1 and M1r in the dump state, at
# the model's Rch, each with Cint
STAND_INS = {"M1": "RM1", "M1r": "RM1r"}
INTEGRATION_CAPACITANCE = column_noise.INTEGRATION_CAPACITANCE
NOISE_START_HZ, NOISE_STOP_HZ = column_noise.BAND_HZ
NOISE_POINTS_PER_DECADE = column_noise.POINTS_PER_DECADE
DENSITY_FREQUENCIES = {"density_1hz": 1.0, "density_100hz": 100.0, "density_10khz": 10e3}
# Dummies, capacitors and the keeper are in no group. Their noise must stay under this
# share of the total, or the split has missed a device.
UNMAPPED_SHARE = 0.01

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
    # The fingers of a string from the rail end, or the instance alone
    fingers: tuple = ()


def _string(name, path, rows):
    """The instances of one device as a Device. A string is ordered from the finger
    whose source no other finger drives, each finger's drain the next one's source."""
    for fields in rows:
        model = fields[5].lower() if len(fields) > 5 else ""
        if "pfet" not in model and "nfet" not in model:
            raise CrosscheckError(f"{path}: {fields[0]} is not a kit MOS device ({' '.join(fields)})")
    if len({(fields[2], fields[4], fields[5].lower()) for fields in rows}) != 1:
        raise CrosscheckError(f"{path}: the fingers of {name} differ in gate, bulk or model")
    drains = {fields[1] for fields in rows}
    sources = {fields[3] for fields in rows}
    starts = [fields for fields in rows if fields[3] not in drains]
    if len(starts) != 1 or len(drains) != len(rows) or len(drains - sources) != 1:
        raise CrosscheckError(f"{path}: the fingers of {name} are not one string in series")
    chain = [starts[0]]
    while len(chain) < len(rows):
        following = [fields for fields in rows if fields[3] == chain[-1][1] and fields not in chain]
        if len(following) != 1:
            raise CrosscheckError(f"{path}: the fingers of {name} are not one string in series")
        chain.append(following[0])
    first, last = chain[0], chain[-1]
    model = first[5].lower()
    return Device(first[0], last[1], first[2], first[3], first[4], model, "pfet" in model,
                  tuple(fields[0] for fields in chain))


class Subcircuit(NamedTuple):
    ports: list
    rows: list


def _subcircuits(lines, path):
    """Each subcircuit of the netlist, by lower-case name, with its ports and instance lines."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CrosscheckError(f"{path}: a .subckt line inside a subcircuit or without a name")
            name = words[1].lower()
            current = Subcircuit([word for word in words[2:] if "=" not in word], [])
            found.setdefault(name, []).append(current)
        elif keyword == ".ends":
            if current is None:
                raise CrosscheckError(f"{path}: .ends without a .subckt")
            current = None
        elif current is not None and keyword[:1] == "x":
            current.rows.append(words)
    if current is not None:
        raise CrosscheckError(f"{path}: a subcircuit has no .ends")
    return found


def _flatten(subcircuits, name, path, nets=None, prefix="", depth=0):
    """The leaf instances under a subcircuit, each as its path of instance names, its nets and
    the rest of its line. A net inside a child cell is named by its instance path, as ngspice
    names it under the core."""
    if depth > 8:
        raise CrosscheckError(f"{path}: the subcircuits nest deeper than 8 levels")
    cell = subcircuits[name][0]
    nets = nets or {}

    def resolved(net):
        if net in nets:
            return nets[net]
        return net if not prefix or net == "0" else f"{prefix}{net}"

    rows = []
    for words in cell.rows:
        model = [index for index, word in enumerate(words) if "=" not in word][-1]
        if model < 2:
            raise CrosscheckError(f"{path}: instance {words[0]} has no nets")
        here = [resolved(net) for net in words[1:model]]
        child = words[model].lower()
        if child in subcircuits:
            ports = subcircuits[child][0].ports
            if len(ports) != len(here):
                raise CrosscheckError(f"{path}: {words[0]} gives {len(here)} nets to {child}, "
                                      f"which has {len(ports)} ports")
            rows += _flatten(subcircuits, child, path, dict(zip(ports, here)),
                             f"{prefix}{words[0].lower()}.", depth + 1)
        else:
            rows.append([f"{prefix}{words[0]}", *here, *words[model:]])
    return rows


class Core(NamedTuple):
    path: Path
    ports: list
    rows: list


def read_netlist(netlist=NETLIST):
    """The core's ports and every leaf instance under it, through its child cells."""
    path = Path(netlist) / f"{CORE}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CrosscheckError(f"{path}: cannot read ({error.strerror}); "
                              "run python3 -m tairo.flow.build netlist") from None
    subcircuits = _subcircuits(_joined(text), path)
    for name, found in subcircuits.items():
        if len(found) != 1:
            raise CrosscheckError(f"{path}: {len(found)} subcircuits named {name}, not one")
    if CORE not in subcircuits:
        raise CrosscheckError(f"{path}: 0 subcircuits named {CORE}, not one")
    return Core(path, subcircuits[CORE][0].ports, _flatten(subcircuits, CORE, path))


def _find(core, name, instance):
    """The instance, or the fingers of the vector, whose last name is instance, in one cell."""
    pattern = re.compile(r"(?:\S+\.)?" + re.escape(instance) + r"(\[\d+\])?", re.IGNORECASE)
    found = [fields for fields in core.rows if pattern.fullmatch(fields[0])]
    if not found:
        raise CrosscheckError(f"{core.path}: no instance {instance} for {name}")
    cells = {fields[0].lower().rpartition(".")[0] for fields in found}
    if len(cells) > 1:
        raise CrosscheckError(f"{core.path}: {instance} is in more than one cell ({', '.join(sorted(cells))})")
    if len(found) == 1 and found[0][0].lower().rpartition(".")[2] != instance.lower():
        raise CrosscheckError(f"{core.path}: {name} is one finger of a vector ({found[0][0]})")
    return _string(name, core.path, found)


def read_core(netlist=NETLIST):
    """Ports of the core and its mapped devices, from the schematic netlist."""
    core = read_netlist(netlist)
    return core.ports, {name: _find(core, name, instance) for name, instance in INSTANCES.items()}


def detector_mode(ports):
    """True for the core that holds the pixel with M1 and M1r, False for the core of the pair
    alone, whose pix and ref take the stand-ins."""
    held = [port for port in DETECTOR_PORTS if port in ports]
    if held and len(held) != len(DETECTOR_PORTS):
        raise CrosscheckError(f"the core has {', '.join(held)} but not all of {', '.join(DETECTOR_PORTS)}")
    return bool(held)


def read_detectors(netlist=NETLIST):
    """M1 and M1r where the core holds them, else nothing."""
    core = read_netlist(netlist)
    if not detector_mode(core.ports):
        return {}
    return {name: _find(core, name, instance) for name, instance in DETECTOR_INSTANCES.items()}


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


def _device_path(device, instance=None):
    return f"m.xcore.{(instance or device.instance).lower()}.m{device.model}"


def _key(device):
    return re.sub(r"\W", "_", device.instance.lower())


# DECKS
def bench_deck(name, setting, netlist, ports):
    """A deck of benches/ at a corner on the schematic core, as signoff runs it
    on the extracted one, so the cross-check takes the signed-off operating point.
    The core's instance line is written from the netlist's ports, each on the net
    of its own name, so a bench of either core's port order serves."""
    path = BENCHES / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise CrosscheckError(f"{path}: cannot read ({error.strerror})") from None
    netlist = Path(netlist)
    title, _, body = text.partition("\n")
    if ".control\n" not in body:
        raise CrosscheckError(f"{path}: no .control block")
    lines = body.replace("$ROOT/build/netlist", str(netlist)).splitlines()
    instances = [index for index, line in enumerate(lines) if line.lower().startswith("xcore ")]
    if len(instances) != 1:
        raise CrosscheckError(f"{path}: {len(instances)} Xcore lines, not one")
    lines[instances[0]] = f"Xcore {' '.join(ports)} {CORE}"
    body = "\n".join(lines) + "\n"
    return f"{title}\n{setting.lines}.include {netlist / f'{CORE}.spice'}\n{body}"


def drive(deck, sources):
    """The deck with each net of sources driven by the given line alone. A bench's own
    voltage source from one of those nets is dropped, and the lines go in before Xcore."""
    title, _, body = deck.partition("\n")
    kept = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][:1].lower() == "v" and words[1] in sources:
            continue
        kept.append(line)
    index = next(index for index, line in enumerate(kept) if line.lower().startswith("xcore "))
    kept[index:index] = list(sources.values())
    return title + "\n" + "\n".join(kept) + "\n"


FINGER_VALUES = ("id", "gm", "gds", "gmbs")


def op_deck(setting, netlist, ports, devices):
    """benches/dcgain.sp with the devices' op read before its gain. ngspice takes
    no vector index in an @ name, so each finger of a string is shown instead."""
    control = ["op", "let supply_current = -i(Vdd)", "let col_n = v(col_n)"]
    names = ["supply_current", "col_n"]
    shown = []
    for device in devices.values():
        key = _key(device)
        if len(device.fingers) > 1:
            for finger in device.fingers:
                shown += [f"echo finger {finger.lower()}",
                          f"show {_device_path(device, finger)} : {' '.join(FINGER_VALUES)}"]
        else:
            path = _device_path(device)
            control += [f"let id_{key} = @{path}[id]", f"let gm_{key} = @{path}[gm]"]
            names += [f"id_{key}", f"gm_{key}"]
        for terminal in ("drain", "gate", "source"):
            control.append(f"let {terminal}_{key} = v({_node(getattr(device, terminal), ports)})")
            names.append(f"{terminal}_{key}")
    control += [f"print {name}" for name in names] + shown
    deck = bench_deck("dcgain", setting, netlist, ports)
    if detector_mode(ports):
        # M1 and M1r off, so that the sources on pix and ref set them
        deck = drive(deck, {"vant": "Vant vant 0 {vant}", "vant_ref": "Vant_ref vant_ref 0 {vant}",
                            "rst": "Vrst rst 0 0", "rst_ref": "Vrst_ref rst_ref 0 0"})
    return deck.replace(".control\n", ".control\n" + "\n".join(control) + "\n", 1)


def noise_deck(setting, netlist, ports, detector_ohm=None):
    """benches/op.sp in the dump state with a .noise in place of its op. pix and ref
    are left to M1 and M1r, with rst and rst_ref at vdd and vant_ref on vant. A core
    without them takes a stand-in of the model's Rch from vant to each, with Cint."""
    driven = "Vpix pix 0 {vant}\nVref ref 0 {vant}\n"
    deck = bench_deck("op", setting, netlist, ports)
    if driven not in deck:
        raise CrosscheckError("benches/op.sp no longer drives pix and ref from vant")
    deck = deck.replace(driven, "")
    if detector_mode(ports):
        sources = {"vant": "Vant vant 0 {vant} ac 1", "vant_ref": "Vant_ref vant_ref vant 0",
                   "rst": "Vrst rst 0 {vdd}", "rst_ref": "Vrst_ref rst_ref 0 {vdd}"}
    else:
        if _number(detector_ohm) is None or not detector_ohm > 0:
            raise CrosscheckError(f"the core holds no M1, and the model gives no Rch for its stand-ins "
                                  f"({detector_ohm!r})")
        sources = {"vant": "Vant vant 0 {vant} ac 1",
                   "pix": f"{STAND_INS['M1']} vant pix {detector_ohm:.6g}\n"
                          f"Cpix pix vss {INTEGRATION_CAPACITANCE:g}",
                   "ref": f"{STAND_INS['M1r']} vant ref {detector_ohm:.6g}\n"
                          f"Cref ref vss {INTEGRATION_CAPACITANCE:g}"}
    deck = drive(deck, sources)
    control = [".control",
               # The last argument makes ngspice keep every generator's contribution
               f"noise v(col_out) Vant dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} "
               f"{NOISE_STOP_HZ:g} 1",
               "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               "wrdata spectrum.txt onoise_spectrum",
               "setplot noise2", "print all", ".endc", ".end"]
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
def finger_values(text, where="ngspice log"):
    """The id, gm, gds and gmbs that ngspice's show prints after each 'finger NAME' line."""
    found = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        marker = re.fullmatch(r"finger (\S+)", stripped)
        if marker:
            current = found.setdefault(marker.group(1).lower(), {})
            continue
        if current is None:
            continue
        value = re.fullmatch(r"(\w+)\s+(\S+)", stripped)
        if value and value.group(1) in FINGER_VALUES:
            try:
                number = float(value.group(2))
            except ValueError:
                raise CrosscheckError(f"{where}: {value.group(1)} = {value.group(2)!r} is not a number") from None
            if not math.isfinite(number):
                raise CrosscheckError(f"{where}: {value.group(1)} = {number} is not finite")
            current[value.group(1)] = number
        elif not stripped and current:
            current = None
    return found


def string_transconductance(fingers):
    """gm of a string of fingers on one gate, with both ends held, from each finger's gm, gmbs
    and gds, ordered from the rail end. Each finger carries gm vgs + gmbs vbs + gds vds."""
    count = len(fingers)
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    # Unknowns: the inner nodes v1 .. v(count - 1), then the string's current
    for index, finger in enumerate(fingers):
        if index > 0:
            matrix[index, index - 1] = -(finger["gm"] + finger["gmbs"] + finger["gds"])
        if index + 1 < count:
            matrix[index, index] = finger["gds"]
        matrix[index, count - 1] = -1.0
        right[index] = -finger["gm"]
    try:
        return abs(float(np.linalg.solve(matrix, right)[-1]))
    except np.linalg.LinAlgError:
        raise CrosscheckError("a string's fingers give a singular small-signal chain") from None


def operating_point(corner, printed, devices, where="ngspice log", fingers=None):
    """The measurement from the printed figures of an op deck. id is the whole
    instance. vgs is taken from the physical source, the lower of drain and
    source for an nfet and the higher for a pfet, so it is Vsg for a pfet. A
    string's current and gm come from its fingers' shown values."""
    found = {}
    fingers = fingers or {}
    for name, device in devices.items():
        key = _key(device)
        if len(device.fingers) > 1:
            chain = []
            for finger in device.fingers:
                values = fingers.get(finger.lower(), {})
                missing = [value for value in FINGER_VALUES if value not in values]
                if missing:
                    raise CrosscheckError(f"{where}: ngspice showed no {missing[0]} of {finger}")
                chain.append(values)
            current = abs(chain[0]["id"])
            transconductance = string_transconductance(chain)
        else:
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
    return operating_point(corner, read_printed(log, where), devices, where, finger_values(log, where))


# NOISE
def _device_part(name):
    """(instance path, generator) of a kit device's noise under the core, or None. ngspice
    names it by the instance path, then the kit subcircuit's own device, whose name alone
    begins with m, then the generator, if any."""
    prefix = "onoise_total.m.xcore."
    if not name.startswith(prefix):
        return None
    parts = name[len(prefix):].split(".")
    for index, part in enumerate(parts[1:], start=1):
        if part.startswith("m"):
            return ".".join(parts[:index]), parts[index + 1] if index + 1 < len(parts) else "total"
    return None


def noise_elements(devices, detectors=None):
    """The noise generators' names of each mapped device: its instance or fingers, and M1 and
    M1r, or their stand-ins where the core holds no pixel."""
    elements = {name: [instance.lower() for instance in (device.fingers or (device.instance,))]
                for name, device in devices.items()}
    if detectors:
        elements.update({name: [device.instance.lower()] for name, device in detectors.items()})
    else:
        elements.update({name: [element.lower()] for name, element in STAND_INS.items()})
    return elements


def device_noise(printed, elements, where="ngspice log"):
    """Each mapped device's noise at col_out in uVrms, as its total and its channel (.id)
    and flicker (.1overf) generators, and the root sum of what no name maps."""
    totals = {}
    for name, value in printed.items():
        device = _device_part(name)
        if device:
            totals.setdefault(device[0], {})[device[1]] = value
            continue
        element = re.fullmatch(r"onoise_total_([a-z0-9]+)(?:_(\w+))?", name)
        if element:
            part = {"thermal": "id", "1overf": "1overf", None: "total"}.get(element.group(2))
            if part:
                totals.setdefault(element.group(1), {})[part] = value
    found = {}
    taken = set()
    for name, instances in elements.items():
        power = {"total": 0.0, "id": 0.0, "1overf": 0.0}
        for instance in instances:
            parts = totals.get(instance)
            if parts is None or "total" not in parts:
                raise CrosscheckError(f"{where}: no noise total for {instance} of {name}")
            for part in power:
                power[part] += parts.get(part, 0.0) ** 2
            taken.add(instance)
        found[name] = {"total": math.sqrt(power["total"]) * 1e6, "channel": math.sqrt(power["id"]) * 1e6,
                       "flicker": math.sqrt(power["1overf"]) * 1e6}
    unmapped = math.sqrt(sum(parts.get("total", 0.0) ** 2 for instance, parts in totals.items()
                             if instance not in taken)) * 1e6
    return found, unmapped


def noise_figures(corner, printed, spectrum, devices, where="ngspice log", detectors=None):
    total = _take(printed, "onoise_total", where)
    found = {"corner": corner, NOISE_FIGURE: total * 1e6}
    frequency, density = spectrum
    for name, at in DENSITY_FREQUENCIES.items():
        if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
            raise CrosscheckError(f"{where}: the spectrum does not reach {at:g} Hz")
        found[name] = float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))
    parts, unmapped = device_noise(printed, noise_elements(devices, detectors), where)
    if unmapped > UNMAPPED_SHARE * found[NOISE_FIGURE]:
        raise CrosscheckError(f"{where}: {unmapped:.2f} uVrms come from devices that no group takes")
    found["noise_devices"] = {name: values["total"] for name, values in parts.items()}
    found["noise_parts"] = parts
    found["noise_groups"] = {group: math.sqrt(sum(parts[name]["total"] ** 2 for name in members))
                             for group, members in column_noise.GROUPS.items()}
    found["unmapped_uvrms"] = unmapped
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


def noise(corner, run_dir, netlist=NETLIST, detector_ohm=None):
    """Output noise of the schematic core at col_out, with the pixel and its reference in
    the dump state, or a core without them on stand-ins of detector_ohm. Integrated noise
    and the parts in uVrms, densities in V/rtHz."""
    setting = corner_setting(corner)
    ports, devices = read_core(netlist)
    detectors = read_detectors(netlist)
    deck = noise_deck(setting, netlist, ports, detector_ohm)
    run_dir = Path(run_dir)
    (run_dir / "spectrum.txt").unlink(missing_ok=True)
    log = run_deck(run_dir, "noise", deck, setting.temp)
    where = str(run_dir / "noise.log")
    return noise_figures(corner, read_printed(log, where), read_spectrum(run_dir / "spectrum.txt"),
                         devices, where, detectors)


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
    if "noise_groups" in predicted or "noise_groups" in measured:
        model_groups = _quantities(predicted.get("noise_groups"))
        found_groups = _quantities(measured.get("noise_groups"))
        for group in list(column_noise.GROUPS) + [name for name in {**model_groups, **found_groups}
                                                  if name not in column_noise.GROUPS]:
            rows.append(_row(corner, group, NOISE_FIGURE, model_groups.get(group), found_groups.get(group),
                             tolerances[NOISE_GROUP]))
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
        unknown = set(entry) - {"corner", "devices", *FIGURES, NOISE_FIGURE, *NOISE_KEYS, DETECTOR_FIGURE}
        if unknown:
            raise CrosscheckError(f"{path}: {corner} has unknown keys {sorted(unknown)}")
        for key in NOISE_KEYS:
            if key in entry and not isinstance(entry[key], dict):
                raise CrosscheckError(f"{path}: {corner} {key} is not an object")
        devices = entry.get("devices", {})
        if not isinstance(devices, dict):
            raise CrosscheckError(f"{path}: {corner} devices is not an object")
        values = [(f"{corner} {figure}", entry[figure]) for figure in (*FIGURES, NOISE_FIGURE, DETECTOR_FIGURE)
                  if figure in entry]
        values += [(f"{corner} {key} {name}", value) for key in NOISE_KEYS
                   for name, value in entry.get(key, {}).items()]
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
    lines = [".. Generated by python3 -m tairo.sizing.crosscheck (make crosscheck). Do not edit.", "",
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
        groups = ", ".join(f"{group} {value:.1f}" for group, value in found["noise_groups"].items())
        lines.append(f"{found['corner']} noise at col_out {found[NOISE_FIGURE]:.1f} uVrms ({groups}, "
                     f"unmapped {found['unmapped_uvrms']:.2f}); {densities}")
    return lines


def noise_table_rst(predictions, results, title="Noise at col_out per device, model / .noise, uVrms"):
    """One row a device and one column a corner, the model's part beside the .noise's,
    with each group's root sum after its devices."""
    corners = [found["corner"] for found in results]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Group", "     - Device"] + [f"     - {corner}" for corner in corners]

    def cell(model, measured):
        model = "missing" if _number(model) is None else f"{model:.1f}"
        return f"{model} / {measured:.1f}"

    for group, members in column_noise.GROUPS.items():
        for name in list(members) + ["all"]:
            lines += [f"   * - {group}", f"     - {name}"]
            for corner, found in zip(corners, results):
                predicted = predictions.get(corner, {})
                if name == "all":
                    lines.append(f"     - {cell(predicted.get('noise_groups', {}).get(group), found['noise_groups'][group])}")
                else:
                    lines.append(f"     - {cell(predicted.get('noise_devices', {}).get(name), found['noise_devices'][name])}")
    lines += ["   * - total", "     - "]
    lines += [f"     - {cell(predictions.get(corner, {}).get(NOISE_FIGURE), found[NOISE_FIGURE])}"
              for corner, found in zip(corners, results)]
    return "\n".join(lines) + "\n"


# COMMAND
def check_corner(corner, prediction, runs=RUNS, netlist=NETLIST):
    """The op and the .noise at one corner against its prediction. A prediction without
    noise fails its noise rows."""
    run_dir = Path(runs) / corner
    measured = measure(corner, run_dir, netlist)
    found_noise = noise(corner, run_dir, netlist, prediction.get(DETECTOR_FIGURE))
    measured[NOISE_FIGURE] = found_noise[NOISE_FIGURE]
    measured["noise_groups"] = found_noise["noise_groups"]
    return compare(prediction, measured), found_noise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.sizing.crosscheck")
    parser.add_argument("--predictions", required=True, help="JSON list of predicted corners")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--corners", nargs="+", help="corners to run, all predicted by default")
    parser.add_argument("--table", help="write the table here as an RST list-table")
    parser.add_argument("--summary", help="write the worst row of each quantity here as an RST list-table")
    parser.add_argument("--noise-table", help="write the noise per device and corner here as an RST list-table")
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="folder of readout_core.spice and bias.spice, build/netlist by default")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    # The decks run in their own folders
    args.netlist = Path(args.netlist).resolve()
    try:
        predictions = load_predictions(args.predictions)
        selected = list(dict.fromkeys(args.corners or predictions))
        missing = [corner for corner in selected if corner not in predictions]
        if missing:
            raise CrosscheckError(f"{args.predictions} predicts no {', '.join(missing)}")
        read_core(args.netlist)
    except CrosscheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    def one(corner):
        try:
            return check_corner(corner, predictions[corner], netlist=args.netlist), None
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
    if args.noise_table and noise_results and not errors:
        Path(args.noise_table).write_text(noise_table_rst(predictions, noise_results))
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
