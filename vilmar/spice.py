"""ngspice runs, one thread and one folder a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT = 600
PRINTED = re.compile(r"^\s*([A-Za-z_][\w()\[\].:#]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    """ngspice did not run a deck, or printed less than was asked for."""


def run(deck, folder, name="deck.sp", timeout=TIMEOUT, kit=None):
    """Run a deck in batch mode in its own folder; return what it printed as name = value.

    With a kit, the kit's .spiceinit goes into the folder so that its models load.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(deck)
    environment = None
    if kit is not None:
        shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
        environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.pdk_root))
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {path} within {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*(Error|ERROR)\b|.*\bfatal\b", line)]
    if done.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {done.returncode}"
        raise SpiceError(f"ngspice failed on {path}: {detail}")
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_deck(deck, folder, kit, timeout=TIMEOUT):
    """Run a deck that loads the kit's models, for what it writes rather than prints."""
    return run(deck, folder, timeout=timeout, kit=kit)
