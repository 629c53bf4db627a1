import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = {
    "tt_27": ("tt", 27),
    "tt_m40": ("tt", -40),
    "tt_85": ("tt", 85),
    "ss_m40": ("ss", -40),
    "ss_85": ("ss", 85),
    "ff_m40": ("ff", -40),
    "ff_85": ("ff", 85),
}
HERE = Path(__file__).resolve().parent


def run(deck, corner, values):
    process, temp = CORNERS[corner]
    text = (HERE / deck).read_text()
    text = text.replace("{process}", process).replace("{temp}", str(temp))
    for name, value in values.items():
        text = text.replace("{" + name + "}", value)
        pattern = r"\{" + name + r"([+-])([0-9.]+(?:e[+-]?[0-9]+)?)\}"
        for sign, number in set(re.findall(pattern, text)):
            total = float(value) + float(sign + number)
            text = text.replace("{" + name + sign + number + "}", repr(total))
    label = values.get("label") or "_".join(f"{name}{value}" for name, value in values.items())
    folder = HERE / "runs" / "_".join(filter(None, [Path(deck).stem, label])) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((HERE / ".spiceinit").read_text())
    for name in ["core.spice"] + re.findall(r"^\.include (\S+)", text, re.M):
        source = HERE / name
        if source.exists():
            (folder / name).write_text(source.read_text())
    (folder / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    figures = re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)
    return corner, figures


# MAIN
if __name__ == "__main__":
    deck = sys.argv[1]
    values = dict(a.split("=", 1) for a in sys.argv[2:] if "=" in a)
    corners = [a for a in sys.argv[2:] if "=" not in a] or list(CORNERS)
    with ThreadPoolExecutor(max_workers=3) as pool:
        for corner, figures in pool.map(lambda c: run(deck, c, values), corners):
            print(corner, " ".join(f"{name}={value}" for name, value in figures))
