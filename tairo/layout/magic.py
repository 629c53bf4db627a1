import os
import subprocess
from pathlib import Path

from .drawing import LayoutError


def rcfile():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise LayoutError(f"Magic's start-up file {path} is missing")
    return path


def run(script, workdir, log_name="magic.log", timeout=600):
    """Run a Magic Tcl script in batch mode. Any error line fails the run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "script.tcl"
    path.write_text(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(path.resolve())],
        cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (workdir / log_name).write_text(log)
    bad = [line for line in log.splitlines()
           if line.startswith(("Error", "error")) or "invalid command" in line
           or "couldn't" in line.lower()]
    if result.returncode != 0 or bad:
        raise LayoutError(f"Magic failed in {workdir}: " + "; ".join(bad[:5] or [f"exit {result.returncode}"]))
    return log
