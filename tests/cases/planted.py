"""Shared planted inputs."""

import random
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from vilmar.layout.spiral import Spiral


def unreadable(name, folder, seed):
    """The path of a missing or garbled GDS for those two case names, else None."""
    path = Path(folder) / f"{name}.gds"
    if name == "missing":
        path.unlink(missing_ok=True)
        return path
    if name == "garbled":
        path.write_bytes(random.Random(seed).randbytes(4096))
        return path
    return None


def two_spirals(tech, path, gap):
    """Two equal two-turn spirals in a cell named lna, their metal gap um apart."""
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell("lna")
    spiral = Spiral(tech, 5.0, 2.0, 60.0, 2)
    cell = layout.create_cell("spiral")
    spiral.insert(cell)
    step = tech.to_dbu(spiral.outer_diameter + gap)
    for x in (0, step):
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
    layout.write(str(path))
    return spiral


def write_all(planted, build, default, arguments):
    """Write every planted case of a module into the folder named on the command line, or into its default."""
    from vilmar.layout.tech import Tech

    folder = Path(arguments[1] if len(arguments) > 1 else default)
    folder.mkdir(parents=True, exist_ok=True)
    tech = Tech()
    for name, description in planted.items():
        print(f"{name}: {description}, written to {build(name, folder, tech)}")


def run_script(script, what, *arguments):
    """Run a rule script from the project's root as make does, and print what it ran on, its exit code, time and last line."""
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=Path(script).resolve().parents[1],
                            capture_output=True, text=True, timeout=60)
    result.seconds = time.monotonic() - started
    lines = (result.stdout + result.stderr).strip().splitlines()
    print(f"{what} -> exit {result.returncode} in {result.seconds:.1f} s, {lines[-1] if lines else 'no output'}")
    return result
