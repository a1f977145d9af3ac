"""rppd and cap_cmim values at a corner"""

import math
from functools import lru_cache
from pathlib import Path

from vilmar.kit import Kit, corner as kit_corner
from vilmar.spice import SpiceError, run

FOLDER = Path("build/lna/passives")

# two lengths of each rppd width and two square plates give the straight-line forms exactly
LENGTHS = (10.0, 50.0)
SIDES = (10.0, 50.0)
F_AC = 1e6


class PassiveError(RuntimeError):
    """A corner's passives could not be measured."""


def _deck(corner, width):
    info = kit_corner(corner)
    models = Kit().ngspice_models
    lines = [f"* rppd of w = {width:g} um and cap_cmim at {corner}"]
    for library, section in info.libraries():
        lines.append(f".lib {models / library} {section}")
    lines.append(f".temp {info.temp:g}")
    lines.append("vdrive drive 0 dc 1 ac 1")
    for index, length in enumerate(LENGTHS):
        lines.append(f"vr{index} drive r{index} 0")
        lines.append(f"xr{index} r{index} 0 0 rppd w={width:g}e-6 l={length:g}e-6 b=0 m=1")
    for index, side in enumerate(SIDES):
        lines.append(f"vc{index} drive c{index} 0")
        lines.append(f"xc{index} c{index} 0 cap_cmim w={side:g}e-6 l={side:g}e-6 m=1")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vr{index})" for index in range(len(LENGTHS))]
    lines.append(f"ac lin 1 {F_AC:g} {F_AC:g}")
    lines += [f"let c{index} = imag(i(vc{index})) / (2 * pi * {F_AC:g})" for index in range(len(SIDES))]
    lines += [f"print c{index}" for index in range(len(SIDES))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@lru_cache(maxsize=None)
def _measured(corner, width):
    """Head and per-micrometre resistance of one rppd width, and area and edge capacitance of cap_cmim."""
    folder = FOLDER / f"{corner}_w{width:g}"
    try:
        printed = run(_deck(corner, width), folder, kit=Kit())
        currents = [printed[f"i(vr{index})"] for index in range(len(LENGTHS))]
        capacitances = [printed[f"c{index}"] for index in range(len(SIDES))]
    except SpiceError as error:
        raise PassiveError(f"passives at {corner}: {error}") from None
    except KeyError as error:
        raise PassiveError(f"passives at {corner}: ngspice printed no {error}") from None
    resistances = [1 / abs(current) for current in currents]
    if not all(math.isfinite(value) and value > 0 for value in resistances + capacitances):
        raise PassiveError(f"passives at {corner}: unreadable values {resistances} ohm, {capacitances} F")
    per_um = (resistances[1] - resistances[0]) / (LENGTHS[1] - LENGTHS[0])
    head = resistances[0] - per_um * LENGTHS[0]

    # C = area a^2 + edge 4a for a square plate of side a
    (a0, a1), (c0, c1) = SIDES, capacitances
    edge = (c1 * a0**2 - c0 * a1**2) / (4 * a1 * a0**2 - 4 * a0 * a1**2)
    area = (c0 - 4 * a0 * edge) / a0**2
    return head, per_um, area, edge


def resistance(corner, w, l):
    """An rppd of w and l in um at a corner, in ohm."""
    head, per_um, _, _ = _measured(corner, round(float(w), 6))
    return head + per_um * l


def capacitance(corner, w, l):
    """A cap_cmim of w and l in um at a corner, in F."""
    _, _, area, edge = _measured(corner, 1.0)
    return area * w * l + edge * 2 * (w + l)
