import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# The init lines that signoff gives its sky130 benches, with one thread a run
INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        "set ngbehavior=hsa")
# ngspice reports some failures with a zero exit status
FAILURE = re.compile(r"^\s*(error|fatal)|could not find a valid modelname|simulation interrupted"
                     r"|aborted|no simulations run", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def run(folder, deck, name="deck", outputs=(), timeout=900):
    """Runs one deck in its own folder with one thread and returns its log, which
    is also kept as name.log there. Stale outputs are removed first. A missing
    ngspice, a time-out, a non-zero exit or a failure in the log raises."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{name}.log"
    for stale in [log_path, *(folder / output for output in outputs)]:
        stale.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    # ngspice reads .spiceinit from the user's init folder too, so it is pointed here
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{folder / name}.sp: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"{folder / name}.sp: ngspice exited {result.returncode}; see {log_path}")
    failed = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failed:
        raise NgspiceError(f"{folder / name}.sp: {failed[0]}; see {log_path}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise NgspiceError(f"{folder / name}.sp: wrote no {missing[0]}; see {log_path}")
    return log


def printed(text, where="ngspice log", error=NgspiceError):
    """The 'name = value' lines that ngspice prints, lower-case names. A name
    printed twice with different values, or a value that is not a finite
    number, raises `error`."""
    found = {}
    for name, value in re.findall(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$", text, re.M):
        name = name.lower()
        try:
            number = float(value)
        except ValueError:
            raise error(f"{where}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise error(f"{where}: {name} = {value} is not finite")
        if name in found and found[name] != number:
            raise error(f"{where}: {name} is printed twice with different values")
        found[name] = number
    return found
