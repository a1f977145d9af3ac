"""Operating point of a bench run"""

import math
from dataclasses import dataclass
from pathlib import Path

from vilmar import raw
from vilmar.measure import MeasureError

FILE = "op.raw"
SUPPLY = "vdd"

# a node further than this outside VSS and VDD marks a false operating point
RAIL_MARGIN = 0.5


@dataclass
class OperatingPoint:
    path: Path
    voltages: dict
    currents: dict


def _bare(name, prefix, suffix=""):
    if name.startswith(prefix + "(") and name.endswith(")"):
        return name[len(prefix) + 1:-1]
    return name.removesuffix(suffix)


def read(path):
    """Node voltages and branch currents of the one operating point plot of an ASCII raw file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None
    try:
        plots = raw.parse(text, str(path))
    except raw.RawError as error:
        raise MeasureError(str(error)) from None
    if len(plots) != 1:
        raise MeasureError(f"{path} holds {len(plots)} plots, not one operating point")
    plot = plots[0]
    if plot.name != "Operating Point" or plot.points != 1 or plot.complex:
        raise MeasureError(f"{path} holds the plot '{plot.name}' of {plot.points} points, not an operating point")

    # sort the vectors by the type ngspice gave them
    voltages, currents = {}, {}
    for name, values in plot.vectors.items():
        value = values[0]
        kind = plot.kinds[name]
        if kind == "notype":
            continue
        if kind == "voltage":
            # OSDI lists a model's branch flows among its nodes, but they hold currents
            if "#flow(" in name:
                continue
            voltages[_bare(name, "v")] = value
        elif kind == "current":
            currents[_bare(name, "i", "#branch")] = value
        else:
            raise MeasureError(f"{path}: {name} has the type '{kind}', which an operating point does not hold")
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite ({value})")
    return OperatingPoint(path, voltages, currents)


def outside_rails(voltages, vdd, margin=RAIL_MARGIN):
    """(node, voltage, excess) of every node more than margin below 0 V or above vdd, furthest out first."""
    found = []
    for node, volts in voltages.items():
        excess = max(-margin - volts, volts - (vdd + margin))
        if excess > 0:
            found.append((node, volts, excess))
    return sorted(found, key=lambda item: item[2], reverse=True)


def check_rails(path, supply=SUPPLY, margin=RAIL_MARGIN):
    """The run's operating point; refuse it when a node lies more than margin outside VSS (0 V) and VDD."""
    point = read(path)
    if supply not in point.voltages:
        raise MeasureError(f"{point.path} holds no node {supply}, so the supply rail is unknown")
    vdd = point.voltages[supply]
    outside = outside_rails(point.voltages, vdd, margin)
    if outside:
        node, volts, _ = outside[0]
        count = len(outside) - 1
        others = f", and {count} more {'node lies' if count == 1 else 'nodes lie'} outside too" if count else ""
        raise MeasureError(f"false operating point in {point.path}: node {node} sits at {volts:.6g} V, more than "
                           f"{margin:g} V outside the rails of 0 and {vdd:.6g} V{others}")
    return point


def supply_current_ma(path, source=SUPPLY):
    """Current that a voltage source delivers at the operating point, in mA."""
    point = read(path)
    if source not in point.currents:
        raise MeasureError(f"{point.path} holds no current of the source {source}")
    return -point.currents[source] * 1e3
