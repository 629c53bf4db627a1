import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..layout import magic
from . import sizes as sizes_module
from ..cells.colload import colload
from ..cells.pixel import pixel
from ..cells.readout_core import readout_core
from ..primitives.guard_ring import guard_ring
from ..primitives.mim import mim_array, unit_spice
from ..primitives.mirror import bench_include, cascoded_mirror
from ..primitives.pair import pair
from ..primitives.switch import row_switch, signed_off as switch_cells

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build"

# The primitive is signed off at a small size and at the size the core uses.
PAIR_SMALL = dict(finger_w=2.0, finger_l=1.0, fingers=2, dummies=1, pattern="ABBA")
# A psub ring of the rows' width close round one nfet, and a wider nwell ring
# round a pfet in a box of a pfet row's size
RING_PSUB = dict(kind="psub", inner_w=6.0, inner_h=6.0, width=0.41)
RING_NWELL = dict(kind="nwell", inner_w=40.0, inner_h=20.0, width=0.61, device_w=4.0)

# MiM arrays: a small one, Cint of the pixel (8 pF extracted at tt in two
# columns, 40 um wide) and one of the kit's narrowest and longest units
MIM_ARRAYS = {
    "mim_small": dict(unit_w=5.0, unit_l=5.0, rows=2, columns=2),
    "mim_cint": dict(unit_w=19.4, unit_l=24.4, rows=4, columns=2),
    "mim_edge": dict(unit_w=2.0, unit_l=30.0, rows=1, columns=3),
}


def primitives(sizes):
    core = sizes["pair"]
    large = dict(finger_w=core["finger_w"], finger_l=core["finger_l"], fingers=core["fingers"],
                 dummies=core["dummies"], pattern=core["pattern"])
    return {
        "pair_small": pair(name="pair_small", **PAIR_SMALL),
        "pair_large": pair(name="pair_large", **large),
        "ring_psub": guard_ring(name="ring_psub", **RING_PSUB),
        "ring_nwell": guard_ring(name="ring_nwell", **RING_NWELL),
        **{name: mim_array(name=name, **shape) for name, shape in MIM_ARRAYS.items()},
        # The row switch at the pixel's cascode pair, at M5 and as a pfet pair
        **{name: row_switch(*shape, name=name) for name, shape in switch_cells(sizes).items()},
        **{name: cascoded_mirror(name=name, **parameters)
           for name, (parameters, _) in mirror_cells(sizes).items()},
    }


# The mirror is signed off at the column mirror's unit and at a provisional
# size for the buffer's folding sources, each with its bench levels.
def mirror_cells(sizes):
    unit = sizes["mirror"]
    small = dict(kind="n", mirror_w=unit["finger_w"], mirror_l=unit["finger_l"],
                 cascode_w=2.0, cascode_l=1.0, ratio=(4, 2), dummies=unit["dummies"])
    large = dict(kind="p", mirror_w=20.0, mirror_l=2.0, cascode_w=20.0, cascode_l=1.0,
                 ratio=(4, 8), dummies=1)
    return {
        "mirror_small": (small, dict(input_ua=sizes["bias"]["ibias_col_ua"], out=0.6, headroom=0.2)),
        "mirror_large": (large, dict(input_ua=10.0, out=1.0, headroom=0.3)),
    }


def drawings(sizes):
    found = {name: p.drawing for name, p in primitives(sizes).items()}
    found["pixel"] = pixel(sizes)
    found["colload"] = colload(sizes)
    found["readout_core"] = readout_core(sizes)
    return found


def layout(sizes, jobs, cells=None):
    gds = BUILD / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    found = drawings(sizes)
    if cells:
        unknown = [name for name in cells if name not in found]
        if unknown:
            raise SystemExit(f"no cell named {', '.join(unknown)}; known are {', '.join(found)}")
        found = {name: found[name] for name in cells}

    def one(item):
        name, drawing = item
        magic.run(drawing.tcl(str(gds / f"{name}.gds")), BUILD / "mag" / name)
        return name

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name in pool.map(one, found.items()):
            print(f"layout {name}: build/gds/{name}.gds")


# SCHEMATICS
def xschem_sizes(sizes):
    """Tcl variables that the schematics read through tcleval()."""
    pair, load, mirror = sizes["pair"], sizes["load"], sizes["mirror"]
    tail, shifter, compensation = sizes["tail"], sizes["shifter"], sizes["compensation"]
    column = sizes["column_capacitor"]
    # Each device is written as fingers of one width with mult, as drawn, because
    # the kit's models bin and simulate a finger of W/nf differently from a
    # separate finger.
    values = {
        "pair_w": pair["finger_w"],
        "pair_l": pair["finger_l"],
        "pair_m": pair["fingers"],
        "pair_dummy_w": pair["finger_w"],
        "pair_dummy_m": 2 * pair["dummies"],
        "cascode_w": sizes["cascode"]["w"],
        "cascode_l": sizes["cascode"]["l"],
        "keeper_w": sizes["keeper"]["w"],
        "keeper_l": sizes["keeper"]["l"],
        "gain_diode_w": sizes["gain_setting"]["diode_w"],
        "gain_diode_l": sizes["gain_setting"]["diode_l"],
        "switch_w": sizes["row_switch"]["w"],
        "switch_l": sizes["row_switch"]["l"],
        "mirror_l": mirror["finger_l"],
        "diode_w": mirror["finger_w"],
        "diode_m": mirror["diode_fingers"],
        "load_bias_w": mirror["finger_w"],
        "load_bias_m": mirror["load_bias_fingers"],
        "shifter_bias_w": mirror["finger_w"],
        "shifter_bias_m": mirror["shifter_fingers"],
        "mirror_dummy_w": mirror["finger_w"],
        "mirror_dummy_m": 2 * mirror["dummies"],
        "tail_w": tail["finger_w"],
        "tail_l": tail["finger_l"],
        "tail_m": tail["fingers"],
        "shifter_w": shifter["finger_w"],
        "shifter_l": shifter["finger_l"],
        "shifter_m": shifter["fingers"],
        "m6_w": load["m6_finger_w"],
        "m7_w": load["m7_finger_w"],
        "load_l": load["finger_l"],
        "load_m": load["fingers"],
        "load_dummy_w": load["m7_finger_w"],
        "load_dummy_m": 2 * load["dummies"],
        "load_diode_w": load["diode_w"],
        "compensation_w": compensation["finger_w"],
        "compensation_l": compensation["finger_l"],
        "compensation_m": compensation["fingers"],
        "column_capacitor_w": column["finger_w"],
        "column_capacitor_l": column["finger_l"],
        "column_capacitor_m": column["fingers"],
        "detector_w": sizes["detector"]["finger_w"],
        "detector_l": sizes["detector"]["finger_l"],
        "detector_m": sizes["detector"]["fingers"],
        "cint_w": sizes["cint"]["unit_w"],
        "cint_l": sizes["cint"]["unit_l"],
        "cint_m": sizes["cint"]["units"],
    }
    lines = ["# Written by tairo.flow.build from design/sizes.toml"]
    lines += [f"set ::{key} {value:g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def bench_biases(sizes):
    """Biases for the benches, so that no bench searches or restates them."""
    bias = sizes["bias"]
    return ("* Written by tairo.flow.build from design/sizes.toml\n"
            f".param vant={bias['vant']:g} ibias_col={bias['ibias_col_ua']:g}u "
            f"vcas={bias['vcas']:g} vkeep={bias['vkeep']:g}\n")


def pixel_pair(sizes):
    """The pixel's part of the readout core, for benches that hang idle rows on a column."""
    pair, cascode = sizes["pair"], sizes["cascode"]
    keeper, switch = sizes["keeper"], sizes["row_switch"]
    nfet = "sky130_fd_pr__nfet_01v8"
    lines = [
        "* Written by tairo.flow.build from design/sizes.toml",
        ".subckt pixel_pair col_out col_n tail pix ref row vkeep vss",
        f"XM3 d3 pix cs vss {nfet} L={pair['finger_l']:g} W={pair['finger_w']:g} nf=1 m={pair['fingers']}",
        f"XM4 d4 ref cs vss {nfet} L={pair['finger_l']:g} W={pair['finger_w']:g} nf=1 m={pair['fingers']}",
    ]
    if pair["dummies"]:
        lines.append(f"XMd cs cs cs vss {nfet} L={pair['finger_l']:g} W={pair['finger_w']:g} nf=1 "
                     f"m={2 * pair['dummies']}")
    lines += [
        f"XM3c col_out row d3 vss {nfet} L={cascode['l']:g} W={cascode['w']:g} nf=1 m=1",
        f"XM4c col_n row d4 vss {nfet} L={cascode['l']:g} W={cascode['w']:g} nf=1 m=1",
        f"XM5 cs row tail vss {nfet} L={switch['l']:g} W={switch['w']:g} nf=1 m=1",
        f"XMk cs vkeep tail vss {nfet} L={keeper['l']:g} W={keeper['w']:g} nf=1 m=1",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


# Schematics that draw the load's strings and the sink stack as vectors of fingers
STRINGS = ("colload", "readout_core")


def check_strings(sizes, text):
    """The schematic draws M6, M7 and Mp as fixed vectors of fingers in series,
    so the sizes must give the same count."""
    series = sizes["load"]["series"]
    for device in ("M6", "M7", "M15"):
        found = len(re.findall(rf"^XM{device[1:]}\[\d+\] ", text, re.M))
        if found != series:
            raise SystemExit(f"the schematic draws {found} fingers in series for {device}, "
                             f"design/sizes.toml gives series = {series}")


def check_stack(sizes, text):
    """The schematic draws the sink Mg as a fixed vector of fingers in series, so the
    sizes must give the same count."""
    count = sizes["gain_setting"]["sink_fingers"]
    found = len(re.findall(r"^XMg\[\d+\] ", text, re.M))
    if found != count:
        raise SystemExit(f"the schematic draws {found} fingers in series for Mg, "
                         f"design/sizes.toml gives sink_fingers = {count}")


def netlist(sizes):
    out = BUILD / "netlist"
    out.mkdir(parents=True, exist_ok=True)
    (out / "bias.spice").write_text(bench_biases(sizes))
    print("netlist biases: build/netlist/bias.spice")
    (out / "pixel_pair.spice").write_text(pixel_pair(sizes))
    print("netlist pixel_pair: build/netlist/pixel_pair.spice")
    units = ["* Written by tairo.flow.build: one unit of each MiM array, for benches/mim.sp"]
    units += [unit_spice(name, **shape) for name, shape in MIM_ARRAYS.items()]
    (out / "mim_units.spice").write_text("\n".join(units))
    print("netlist mim_units: build/netlist/mim_units.spice")
    (out / "mirror_bench.spice").write_text(bench_include(mirror_cells(sizes)))
    print("netlist mirror_bench: build/netlist/mirror_bench.spice")
    for name, primitive in primitives(sizes).items():
        (out / f"{name}.spice").write_text(primitive.spice)
        print(f"netlist {name}: build/netlist/{name}.spice")
    work = BUILD / "xschem"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sizes.tcl").write_text(xschem_sizes(sizes))
    home = Path(os.environ.get("HOME") or work)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    for schematic in sorted((ROOT / "xschem").glob("*.sch")):
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                   "--tcl", "set lvs_netlist 1; set undo_type memory", "-o", str(out),
                   str(schematic)]
        environment = dict(os.environ, TAIRO_SIZES=str(work / "sizes.tcl"))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                                env=environment)
        target = out / f"{schematic.stem}.spice"
        log = result.stdout + result.stderr
        (work / f"{schematic.stem}.log").write_text(log)
        if result.returncode != 0 or not target.is_file() or "error" in log.lower():
            raise SystemExit(f"xschem failed on {schematic.name}; see build/xschem/{schematic.stem}.log")
        if ".subckt" not in target.read_text():
            raise SystemExit(f"xschem wrote no subcircuit for {schematic.name}")
        if schematic.stem in STRINGS:
            try:
                check_strings(sizes, target.read_text())
                check_stack(sizes, target.read_text())
            except SystemExit as error:
                raise SystemExit(f"{schematic.name}: {error}") from None
        print(f"netlist {schematic.stem}: build/netlist/{target.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.flow.build")
    parser.add_argument("step", choices=["layout", "netlist", "all"])
    parser.add_argument("--sizes", default=str(sizes_module.DEFAULT))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cells", nargs="+", help="lay out these cells only")
    args = parser.parse_args(argv)
    try:
        sizes = sizes_module.load(args.sizes)
    except sizes_module.SizesError as error:
        sys.exit(f"error: {error}")
    if args.step in ("netlist", "all"):
        netlist(sizes)
    if args.step in ("layout", "all"):
        layout(sizes, args.jobs, args.cells)


if __name__ == "__main__":
    main()
