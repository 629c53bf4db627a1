import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..flow import ngspice, sizes as sizes_module
from ..flow.corners import CornerError, corners as corner_table, deck_lines
from ..primitives import mim

ROOT = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "build" / "extracted" / "pixel.spice"
WORK = ROOT / "build" / "pixel_balance"
FREQUENCY = 1e3
NODES = ("pix", "ref")
# Parts of a node's capacitance that the deck measures apart
PARTS = ("capacitor", "gate", "diffusion")
CORE = ROOT / "build" / "netlist"
OP_BENCH = ROOT / "benches" / "op.sp"
# The pixel's inner nets and column nets, which an op of the schematic readout
# core at each corner gives, and where the inner nets lie in that op's deck
CORE_NETS = ("tail", "cs", "d3", "d4", "col_n", "col_out")
CORE_INSTANCE = "xcore.xpixel"
# rst and rst_ref in the integrate state (Readout core, Row changes)
INTEGRATE_RST = 1.3
# vant and vant_ref sit this far below pix and ref. At Vds = 0 BSIM4 gives the
# terminal it takes for the drain 15 fF and the other 6 fF of M1's channel at
# tt_85, and ngspice's op lands on either side of zero by round-off, so M1 and
# M1r read apart by 9 fF with both at 0.8 V.
DETECTOR_OFFSET = 0.001
# A selection moves col_out by about 25 mV for each 1 % of difference between
# pix and ref (Readout core, Selection step), and the bench row allows 2 mV.
LIMIT_PCT = 2.0 / 25.0
# The parts of a node must add up to its whole within this share
SUM_TOLERANCE = 0.005
# The kit's gate capacitance of a pair device in weak inversion, in fF/um2
# (Sizing study, Model)
GATE_DENSITY = 4.0


class BalanceError(ValueError):
    pass


# NETLIST
def base(node):
    """The net of a node of the RC netlist, where a net's pieces are NET__*."""
    return node.split("__")[0]


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise BalanceError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise BalanceError(f"{where}: {word} is not finite")
    return value


def parse(text):
    """Ports, devices and capacitors of the one subcircuit of an extracted netlist.
    A device is (name, terminals, model, parameters) and a capacitor (a, b, farads)."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise BalanceError(f"the netlist has {len(heads)} subcircuits, not 1")
    ports = lines[heads[0]].split()[2:]
    devices, capacitors = [], []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith(".ends"):
            break
        kind = words[0][0].upper()
        if kind == "C" and len(words) == 4:
            capacitors.append((words[1], words[2], number(words[3], words[0])))
        elif kind == "R" and len(words) == 4:
            number(words[3], words[0])
        elif kind == "X":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if len(models) != 1 or models[0] < 3:
                raise BalanceError(f"cannot read the device line {line!r}")
            at = models[0]
            devices.append((words[0], words[1:at], words[at], words[at + 1:]))
        else:
            raise BalanceError(f"unparsed line {line!r}")
    else:
        raise BalanceError("the subcircuit has no .ends")
    for node in NODES:
        if node not in ports:
            raise BalanceError(f"the subcircuit has no port {node}")
    return ports, devices, capacitors


def part(device, node):
    """Which part of node's capacitance a device is, or None where it does not touch node."""
    name, terminals, model, _ = device
    nets = [base(terminal) for terminal in terminals]
    if node not in nets:
        return None
    if "cap_mim" in model:
        return "capacitor"
    if re.search(r"[np]fet", model) and len(nets) == 4:
        if nets[1] == node:
            return "gate"
        if node in (nets[0], nets[2]):
            return "diffusion"
    raise BalanceError(f"device {name} ({model}) is on {node} in a way the measurement does not split")


def wiring(capacitors, node):
    """The extracted wiring from node to each other net, in farads."""
    found = {}
    for a, b, value in capacitors:
        nets = base(a), base(b)
        if nets.count(node) != 1:
            continue
        other = nets[1] if nets[0] == node else nets[0]
        found[other] = found.get(other, 0.0) + value
    return found


def levels(sizes, core, rst=INTEGRATE_RST):
    """Every net's level, from the biases of the sizes and the core's inner and column nets."""
    missing = [net for net in CORE_NETS if net not in core]
    if missing:
        raise BalanceError(f"no level of the core for {', '.join(missing)}")
    bias = sizes["bias"]
    source = bias["vant"] - DETECTOR_OFFSET
    found = {"pix": bias["vant"], "ref": bias["vant"], "vant": source, "vant_ref": source,
             "rst": rst, "rst_ref": rst, "row": bias["vcas"], "vkeep": bias["vkeep"], "vss": 0.0}
    found.update({net: core[net] for net in CORE_NETS})
    return found


# CORE LEVELS
def probe(net, instance=CORE_INSTANCE):
    """The core's port nets are the deck's own, its inner nets lie in its instance."""
    return f"v({net})" if net in ("tail", "col_n", "col_out") else f"v({instance}.{net})"


def core_deck(corner_lines, folder=CORE, instance=CORE_INSTANCE, bench=OP_BENCH):
    """The op bench of the schematic readout core at balance, with a print of the
    pair's inner nets and the column nets in place of its own control block."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise BalanceError(f"{bench}: cannot read ({error.strerror})") from None
    title, _, body = text.partition("\n")
    if "\n.control\n" not in "\n" + body:
        raise BalanceError(f"{bench}: no .control block")
    body = body[:("\n" + body).index("\n.control\n")].replace("$ROOT/build/netlist", str(folder))
    return "\n".join([
        title,
        corner_lines.rstrip("\n"),
        ".param vdd=1.8",
        f".include {Path(folder) / 'readout_core.spice'}",
        body.rstrip("\n"),
        ".control", "set num_threads=1", "op",
        "print " + " ".join(probe(net, instance) for net in CORE_NETS),
        ".endc", ".end",
    ]) + "\n"


def read_core(output, instance=CORE_INSTANCE):
    printed = ngspice.printed(output, "core op", BalanceError)
    found = {}
    for net in CORE_NETS:
        name = probe(net, instance).lower()
        if name not in printed:
            raise BalanceError(f"the core's op prints no {name}")
        if not 0 < printed[name] < 1.8:
            raise BalanceError(f"the core's op puts {net} at {printed[name]} V, outside 0 to 1.8 V")
        found[net] = printed[name]
    return found


# DECK
def copy_name(piece, node):
    return f"{piece}_{node}"


def deck(devices, capacitors, voltages, corner_lines):
    """An AC deck with every net held at its level and, for each node and each
    part, a copy of that part whose node is driven alone. A copy's current is
    its capacitance."""
    nets = sorted({base(terminal) for _, terminals, _, _ in devices for terminal in terminals}
                  | {base(node) for a, b, _ in capacitors for node in (a, b)})
    missing = [net for net in nets if net not in voltages]
    if missing:
        raise BalanceError(f"no level for net {', '.join(missing)}")
    lines = ["capacitance on pix and ref at balance", corner_lines.rstrip("\n"), "* LEVELS"]
    lines += [f"V{net} {net} 0 dc {voltages[net]:g}" for net in nets]
    copies = []
    for node in NODES:
        for piece in PARTS + ("whole",):
            copy = copy_name(piece, node)
            copies.append(copy)
            lines.append(f"* {copy.upper()}")
            lines.append(f"V{copy} {copy} 0 dc {voltages[node]:g} ac 1")
            for name, terminals, model, parameters in devices:
                if piece != "whole" and part((name, terminals, model, parameters), node) != piece:
                    continue
                renamed = [copy if base(t) == node else base(t) for t in terminals]
                lines.append(" ".join([f"{name}_{copy}"] + renamed + [model] + parameters))
            if piece == "whole":
                for index, (a, b, value) in enumerate(capacitors):
                    ends = [copy if base(t) == node else base(t) for t in (a, b)]
                    if ends[0] != ends[1]:
                        lines.append(f"C{index}_{copy} {ends[0]} {ends[1]} {value:.6e}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for copy in copies:
        lines.append(f"let c_{copy} = imag(-i(V{copy})) / (2 * pi * {FREQUENCY:g})")
    lines.append("print " + " ".join(f"c_{copy}" for copy in copies))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(output):
    """Each copy's capacitance in farads. A part may be zero, a whole may not."""
    found = {}
    for node in NODES:
        for piece in PARTS + ("whole",):
            copy = copy_name(piece, node)
            values = re.findall(rf"^c_{copy}\s*=\s*(\S+)", output, re.M)
            if len(values) != 1:
                raise BalanceError(f"c_{copy} is printed {len(values)} times, not once")
            value = number(values[0], f"c_{copy}")
            if value < 0 or (piece == "whole" and value == 0):
                raise BalanceError(f"c_{copy} = {values[0]} is not a capacitance")
            found[copy] = value
    return found


# JUDGEMENT
def figures(measured, capacitors):
    """Each node's parts, extracted wiring and whole, in farads."""
    found = {}
    for node in NODES:
        parts = {piece: measured[copy_name(piece, node)] for piece in PARTS}
        parts["wiring"] = sum(wiring(capacitors, node).values())
        parts["whole"] = measured[copy_name("whole", node)]
        found[node] = parts
    return found


def judge(found, limit_pct=LIMIT_PCT):
    """Findings: a node whose parts do not add up to its whole, and a difference
    between the wholes of pix and ref beyond the limit."""
    findings = []
    for node in NODES:
        parts = found[node]
        total = sum(parts[piece] for piece in PARTS + ("wiring",))
        if abs(total - parts["whole"]) > SUM_TOLERANCE * parts["whole"]:
            findings.append(f"{node}: the parts add up to {total * 1e12:.4f} pF, "
                            f"the whole is {parts['whole'] * 1e12:.4f} pF")
    percent = difference_pct(found)
    if abs(percent) > limit_pct:
        findings.append(f"pix and ref differ by {percent:+.4f} %, beyond {limit_pct:g} %")
    return findings


def difference_pct(found):
    pix, ref = found["pix"]["whole"], found["ref"]["whole"]
    return 100.0 * (pix - ref) / ((pix + ref) / 2)


# HAND CALCULATION
def by_hand(sizes):
    """Cint from the MiM's density and the pair's gate from its area, each in pF."""
    cint, pair = sizes["cint"], sizes["pair"]
    capacitor = mim.by_hand(cint["unit_w"], cint["unit_l"], cint["units"], 1)
    gate = GATE_DENSITY * pair["finger_w"] * pair["finger_l"] * pair["fingers"] / 1000
    return capacitor, gate


# RUN
def simulate(folder, text, name):
    try:
        return ngspice.run(folder, text, name=name, timeout=600)
    except ngspice.NgspiceError as error:
        raise BalanceError(f"ngspice failed: {error}") from None


def measure(text, voltages_at, corners, jobs=2, work=WORK):
    """Each corner's figures. voltages_at(corner lines, folder) gives every net's level."""
    _, devices, capacitors = parse(text)
    table = corner_table()
    unknown = [corner for corner in corners if corner not in table]
    if unknown:
        raise BalanceError(f"no corner {', '.join(unknown)}")

    def one(corner):
        process, temp = table[corner]
        folder = Path(work) / corner
        voltages = voltages_at(deck_lines(process, temp), folder)
        log = simulate(folder, deck(devices, capacitors, voltages, deck_lines(process, temp)), "deck")
        return corner, figures(read(log), capacitors)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def report(found):
    lines = ["| Corner | Node | Cint (pF) | Gate (pF) | Detector (fF) | Wiring (fF) | Whole (pF) |",
             "|---|---|---|---|---|---|---|"]
    for corner, nodes in found.items():
        for node in NODES:
            parts = nodes[node]
            lines.append(f"| {corner} | {node} | {parts['capacitor'] * 1e12:.4f} | "
                         f"{parts['gate'] * 1e12:.4f} | {parts['diffusion'] * 1e15:.2f} | "
                         f"{parts['wiring'] * 1e15:.2f} | {parts['whole'] * 1e12:.4f} |")
        difference = nodes["pix"]["whole"] - nodes["ref"]["whole"]
        lines.append(f"{corner}: pix - ref = {difference * 1e15:+.2f} fF, {difference_pct(nodes):+.4f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.checks.pixel_balance")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--sizes", default=str(sizes_module.DEFAULT))
    parser.add_argument("--corners", default="", help="comma-separated, every corner of the specification if empty")
    parser.add_argument("--rst", type=float, default=INTEGRATE_RST)
    parser.add_argument("--limit-pct", type=float, default=LIMIT_PCT)
    parser.add_argument("--core", default=str(CORE), help="folder of readout_core.spice and bias.spice")
    parser.add_argument("--core-instance", default=CORE_INSTANCE,
                        help="path of the pair's inner nets in the core's op, such as xcore.xpixel")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    def voltages_at(corner_lines, folder):
        log = simulate(folder, core_deck(corner_lines, args.core, args.core_instance), "core")
        return levels(sizes_data, read_core(log, args.core_instance), args.rst)

    try:
        text = Path(args.netlist).read_text()
        sizes_data = sizes_module.load(args.sizes)
        corners = args.corners.split(",") if args.corners else list(corner_table())
        found = measure(text, voltages_at, corners, args.jobs)
    except (OSError, ValueError, CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(found))
    capacitor, gate = by_hand(sizes_data)
    print(f"by hand: Cint {capacitor:.4f} pF, gate {gate:.4f} pF at {GATE_DENSITY:g} fF/um2, "
          f"together {capacitor + gate:.4f} pF")
    findings = [f"{corner}: {finding}" for corner, nodes in found.items()
                for finding in judge(nodes, args.limit_pct)]
    for finding in findings:
        print(f"FAIL {finding}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
