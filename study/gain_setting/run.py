import itertools
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from tairo.flow.corners import corners as specification_corners, deck_lines  # noqa: E402

CORNERS = list(specification_corners().values())
DECKS = ["gain.sp", "transfer.sp"]
BASE = dict(wcas=10, lcas=1, vcas=1.1, vkeep=0.65, wp=8, lload=20, wload=20, mload=2,
            wg=4, lg=2, wsink=2, lsink=4, msink=1)


def run(name, params, process, temp):
    params = dict(params)
    folder = HERE / "runs" / name / f"{process}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(deck_lines(process, temp))
    for deck in ("gain.sp", "transfer.sp", "core.spice"):
        (folder / deck).write_text((HERE / deck).read_text())
    option = params.pop("option", "short")
    text = (HERE / f"{option}.inc").read_text()
    if option == "conductance":
        # Sink of x as a series stack of mirror fingers, a stack of one being a plain finger
        stack = int(params.pop("stack", 8))
        nodes = ["xs"] + [f"s{index}" for index in range(1, stack)] + ["vss"]
        text = text.splitlines()[:3]
        text += [f"XMg{index} {nodes[index]} ibias {nodes[index + 1]} vss sky130_fd_pr__nfet_01v8 w={{wsink}} l={{lsink}}"
                 for index in range(stack)]
        text = "\n".join(text) + "\n"
    (folder / "option.inc").write_text(text)
    (folder / "params.inc").write_text(
        ".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n")
    out = "".join(subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                 text=True, timeout=600).stdout for deck in DECKS)
    figures = {}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            try:
                figures[parts[0]] = float(parts[2])
            except ValueError:
                pass
    return name, process, temp, figures


def main():
    variants = {}
    for spec in sys.argv[1:]:
        name, _, rest = spec.partition(":")
        params = dict(BASE)
        for item in rest.split(","):
            if item:
                key, value = item.split("=")
                params[key] = value
        variants[name] = params
    jobs = [(n, p, c, t) for (n, p), (c, t) in itertools.product(variants.items(), CORNERS)]
    keys = ["icol_ua", "col_n_v", "col_out_v", "tail_v", "d3_v", "x_v", "ix_na", "gain_db", "vn_uvrms", "gain_up_db", "gain_down_db"]
    with ThreadPoolExecutor(max_workers=4) as pool:
        for name, process, temp, f in pool.map(lambda j: run(*j), jobs):
            print(name, f"{process}_{temp}", " ".join(f"{k}={f.get(k, float('nan')):.4g}" for k in keys), flush=True)


if __name__ == "__main__":
    main()
