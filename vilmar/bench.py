"""LNA testbenches run on a network of one's own"""

import os
import re
import subprocess
import sys
from pathlib import Path

from vilmar.spice import PRINTED, SpiceError, run

DECKS = Path("build/benches/lna")
POST = Path("benches/post")
BLOCK = "lna"
LIBRARY = Path("models/inductor2.lib")


def assemble(deck, includes=(), params=None, temp=None):
    """A bench deck with xschem's empty copy of the block dropped and the test network, parameters and temperature put in.

    The parameters go after the deck's own, because the last .param of a name is the one ngspice keeps.
    """
    lines = deck.splitlines()
    kept = []
    inside = False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == BLOCK:
            inside = True
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                inside = False
            continue
        kept.append(line)
    if inside:
        raise SpiceError("the bench deck's copy of the block has no .ends")
    if not kept or kept[-1].strip().lower() != ".end":
        raise SpiceError("the bench deck does not end with .end")
    added = [f".include {Path(path).resolve()}" for path in includes]
    if temp is not None:
        added.append(f".temp {temp:g}")
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(kept[:1] + added + kept[1:-1] + overrides + kept[-1:]) + "\n"


def run_bench(bench, folder, includes=(), params=None, temp=None, decks=DECKS, post=True):
    """Run one bench deck in its own folder, then its post script; return every printed figure."""
    deck = Path(decks) / f"{bench}.spice"
    if not deck.exists():
        raise SpiceError(f"no bench deck {deck}; run make benches")
    folder = Path(folder)

    # include the spiral model first, as signoff does, because the sp deck switches its form; once only,
    # because ngspice reads a second copy of the library as calls with one parameter too many
    includes = [Path(path) for path in includes]
    if all(path.resolve() != LIBRARY.resolve() for path in includes):
        includes.insert(0, LIBRARY)
    figures = run(assemble(deck.read_text(), includes, params, temp), folder)
    script = POST / f"{bench}.py"
    if post and script.exists():
        environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
        if temp is not None:
            environment["SIGNOFF_TEMP"] = f"{temp:g}"
        done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            detail = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
            raise SpiceError(f"post script {script} failed in {folder}: {detail}")
        # every line of a post script is a figure, so one that does not parse is an error
        for line in done.stdout.splitlines():
            if not line.strip():
                continue
            match = PRINTED.match(line)
            if not match:
                raise SpiceError(f"post script {script} printed a line that is no figure: {line.strip()!r}")
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
