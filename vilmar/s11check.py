"""Own S11 check of the LNA"""

import shutil
from dataclasses import dataclass
from pathlib import Path

from vilmar.kit import CORNERS, Kit
from vilmar.lna import evaluate
from vilmar.measure import MeasureError
from vilmar.measure.operating import FILE, check_rails
from vilmar.measure.sparams import BAND, MODELS, read, worst_match
from vilmar.netlist import NetlistError, read_subckt, spice_number
from vilmar.spice import SpiceError, run

CORNER = "tt"
IBIAS = "100u"
BLOCK = "lna"
PORTS = ("RFIN", "RFOUT", "IBIAS", "VDD", "VSS")

# the s11 row's max in signoff/lna.limits.toml
LIMIT = -10.0

# Resistors, capacitors and inductors with a value stay as they are, and so do couplings between inductors.
# Every other instance of these kinds calls a subcircuit of the kit or of models/inductor2.lib, so it is
# written with an X.
KINDS = "RCLMXK"


class CheckError(RuntimeError):
    """The check could not run, so it gives no verdict."""


@dataclass
class Worst:
    decibels: float
    frequency: float
    model: str = "pi"
    limit: float = LIMIT

    @property
    def passed(self):
        return self.decibels <= self.limit


def _value(text):
    try:
        spice_number(text)
    except NetlistError:
        return False
    return True


def simulation_form(netlist):
    """The lna subcircuit of a netlist in LVS or simulation form, written for ngspice."""
    try:
        Path(netlist).read_text()
        block = read_subckt(netlist, BLOCK)
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read netlist {netlist}: {getattr(error, 'strerror', None) or error}") from None
    except NetlistError as error:
        raise CheckError(str(error)) from None
    if tuple(port.upper() for port in block.ports) != PORTS:
        raise CheckError(f"{netlist}: subcircuit {block.name} has the ports {' '.join(block.ports)}, "
                         f"not {' '.join(PORTS)} in that order")
    if not block.instances:
        raise CheckError(f"{netlist}: subcircuit {block.name} holds no instance")

    # write each instance again
    lines = [f".subckt {BLOCK} {' '.join(PORTS)}"]
    taken = set()
    for name, instance in block.instances.items():
        kind = name[0].upper()
        if kind not in KINDS:
            raise CheckError(f"{netlist}: instance {name} is neither a resistor, capacitor, inductor, MOS "
                             "nor a subcircuit call")
        if len(instance.nets) < 2:
            raise CheckError(f"{netlist}: instance {name} has fewer than two nets")
        params = " ".join(f"{key}={value}" for key, value in instance.params.items())
        if kind == "K" and (len(instance.nets) != 2 or params or not _value(instance.model)):
            raise CheckError(f"{netlist}: coupling {name} is not two inductors and a coefficient")
        if kind in "RCLK" and _value(instance.model):
            words = [name, *instance.nets, instance.model]
        else:
            words = [name if kind == "X" else f"X{name}", *instance.nets, instance.model]
        if words[0].upper() in taken:
            raise CheckError(f"{netlist}: instance {name} would be written as {words[0]}, which is taken")
        taken.add(words[0].upper())
        lines.append(" ".join(words + ([params] if params else [])))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def worst(folder, band=BAND):
    """The worst S11 over the band of a finished sp run, the worse of the single-pi and ladder spirals."""
    folder = Path(folder)
    found = []
    for model, (touchstone, point) in MODELS.items():
        try:
            check_rails(folder / point)
            frequencies, s = read(folder / touchstone)
            value, frequency = worst_match(frequencies, s[:, 0, 0], band)
        except MeasureError as error:
            raise CheckError(f"{model} spirals: {error}") from None
        found.append(Worst(value, frequency, model))
    return max(found, key=lambda result: result.decibels)


def check(netlist, folder, report=print):
    """Simulate S11 of the netlist's lna at tt in the sp bench, in its own folder, and return the worst point."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    bench = evaluate.DECKS / "sp.spice"
    if not bench.is_file():
        raise CheckError(f"no bench deck {bench}; run make benches")
    cells = simulation_form(netlist)

    # start from an empty run folder
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    written = folder / "lna.spice"
    written.write_text(f"* lna of {netlist}, written for ngspice by vilmar check-s11\n{cells}")

    # build the tt deck and hold it to one thread
    text = evaluate.deck("sp", written.resolve(), CORNER, IBIAS)
    if "set num_threads=1" not in text:
        raise CheckError(f"the deck built from {bench} does not set num_threads=1")
    info = CORNERS[CORNER]
    report(f"{netlist} in the sp bench at {CORNER} ({info.vdd:g} V, {info.temp:g} C, IBIAS {IBIAS}A) in {folder}")

    try:
        run(text, folder, name="sp.sp", kit=Kit())
    except SpiceError as error:
        raise CheckError(str(error)) from None
    return worst(folder)
