"""Shunt admittance of an extracted spiral against its model."""

import math
from dataclasses import dataclass
from pathlib import Path

from vilmar.extract import shunt_names
from vilmar.netlist import NetlistError, read_subckt, spice_number
from vilmar.spice import SpiceError, run
from vilmar.spiral import LumpedModel, Spiral

LOW = 100e6
BAND = (2e9, 4e9, 6e9)
TOLERANCE = 0.05
SHEET = 0.011
# blocks whose spirals are carved out one at a time; any other cell is a lone spiral
BLOCKS = ("lna",)


class ShuntError(ValueError):
    """A netlist whose spirals cannot be compared with the model."""


@dataclass
class Comparison:
    what: str
    extracted: float
    model: float

    @property
    def error(self):
        return self.extracted / self.model - 1

    @property
    def passed(self):
        return abs(self.error) <= TOLERANCE

    def line(self):
        verdict = "pass" if self.passed else "fail"
        return f"{self.what}: extracted {self.extracted:.5g}, expected {self.model:.5g}, {self.error:+.2%}: {verdict}"


def spirals_of(netlist, cell):
    """The inductor instances of an extracted netlist, as model geometries."""
    try:
        subckt = read_subckt(netlist, cell)
    except NetlistError as error:
        raise ShuntError(str(error)) from None
    found = []
    for instance in subckt.instances.values():
        if instance.model.lower() not in ("inductor", "inductor2"):
            continue
        try:
            sizes = [instance.number(key) * 1e6 for key in ("w", "s", "d")]
            turns = instance.number("nr_r")
        except NetlistError as error:
            raise ShuntError(str(error)) from None
        found.append((instance, Spiral(*(round(size, 6) for size in sizes), int(turns))))
    if not found:
        raise ShuntError(f"{netlist} holds no spiral in {cell}, so its shunt cannot be compared")
    return subckt, found


def tied_admittance(netlist, library, cell, tied, folder, frequencies):
    """The admittance from the tied ports to the rest, grounded, at each frequency, by ngspice."""
    subckt = read_subckt(netlist, cell)
    nodes = ["t" if port in tied else "0" for port in subckt.ports]
    lines = [f"* tied admittance of {cell}",
             f".include {Path(library).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".param tm2_rsheet={SHEET}",
             "Vt t 0 dc 0 ac 1",
             f"Xcell {' '.join(nodes)} {cell}",
             ".control",
             "set num_threads=1"]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let re{index} = -real(i(vt))",
                  f"let im{index} = -imag(i(vt))",
                  f"print re{index} im{index}"]
    lines += [".endc", ".end"]
    values = run("\n".join(lines) + "\n", folder, "tied.sp")
    admittances = []
    for index in range(len(frequencies)):
        try:
            admittances.append(complex(values[f"re{index}"], values[f"im{index}"]))
        except KeyError:
            raise ShuntError(f"ngspice printed no admittance at {frequencies[index]:g} Hz") from None
    return admittances


def reference_netlist(netlist, instance):
    """The same netlist with the explicit shunt of one spiral taken out and the model's own shunt on."""
    name = instance[1:] if instance.upper().startswith("X") else instance
    dropped = {element.upper() for trio in shunt_names(name) for element in trio}
    lines = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in dropped:
            continue
        if words and words[0].upper() == instance.upper():
            words = [word for word in words if not word.lower().startswith("shunt=")] + ["shunt=1"]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def compare(netlist, library, cell, folder):
    """Im(Y)/omega at 100 MHz against the model's total shunt C, and Y at 0.1, 2, 4 and 6 GHz against the full model."""
    subckt, spirals = spirals_of(netlist, cell)
    if len(spirals) != 1:
        raise ShuntError(f"{cell} holds {len(spirals)} spirals; the tied comparison needs a lone one")
    instance, spiral = spirals[0]
    tied = set(instance.nets[:2])
    if len(tied) != 2 or instance.nets[2] in tied:
        raise ShuntError(f"{instance.name} has its ends on {', '.join(instance.nets)}, so they cannot be tied apart")
    if not tied <= set(subckt.ports):
        raise ShuntError(f"{instance.name} has an end on an inner net, so it cannot be driven from a port")
    model = LumpedModel(spiral, SHEET)
    frequencies = (LOW, *BAND)
    folder = Path(folder)
    measured = tied_admittance(netlist, library, cell, tied, folder / "extracted", frequencies)
    reference = folder / "reference.spice"
    folder.mkdir(parents=True, exist_ok=True)
    reference.write_text(reference_netlist(netlist, instance.name))
    expected = tied_admittance(reference, library, cell, tied, folder / "reference", frequencies)

    # the extracted shunt against the model's total, then against the full model with the same wiring
    results = [Comparison("C at 100 MHz against the model's total (F)",
                          measured[0].imag / (2 * math.pi * LOW), model.shunt_capacitance)]
    for frequency, got, want in zip(frequencies, measured, expected):
        results.append(Comparison(f"Re Y at {frequency / 1e9:g} GHz (S)", got.real, want.real))
        results.append(Comparison(f"Im Y at {frequency / 1e9:g} GHz (S)", got.imag, want.imag))
    return results


@dataclass
class Carving:
    instance: str
    results: list
    problem: str = ""

    @property
    def passed(self):
        return not self.problem and all(result.passed for result in self.results)


def element(subckt, name):
    """An element of SUBCKT by its name, in any case."""
    for candidate, found in subckt.instances.items():
        if candidate.upper() == name.upper():
            return found
    raise ShuntError(f"{subckt.name} has no {name}, so its spiral's shunt is missing")


def carve(subckt, instance):
    """The spiral INSTANCE of SUBCKT alone with its own explicit shunt elements, ends on LA and LB, substrate on SUB.

    An end and the substrate may share a net in the block (L2 ends on VSS), so each element's net
    is read by its place in the shunt: an oxide C joins an end to its node, a substrate R or C joins
    the node to the substrate.
    """
    if len(instance.nets) != 3:
        raise ShuntError(f"{instance.name} has {len(instance.nets)} nets, not two ends and the substrate")
    *ends, substrate = instance.nets
    name = instance.name[1:] if instance.name.upper().startswith("X") else instance.name
    title = f"{subckt.name}_{instance.name}"

    # copy the spiral onto the ports
    settings = [f"{key}={value}" for key, value in instance.params.items()]
    words = [instance.name, "LA", "LB", "SUB", instance.model, *settings]
    lines = [f"* {instance.name} of {subckt.name} with its own shunt elements only",
             f".subckt {title} LA LB SUB",
             " ".join(words)]
    own = {instance.name.upper()}
    nodes = []
    for trio, end, port in zip(shunt_names(name), ends, ("LA", "LB")):
        # read each end's oxide, substrate R and substrate C
        oxide, resistor, capacitor = (element(subckt, part) for part in trio)
        for part in (oxide, resistor, capacitor):
            try:
                spice_number(part.model)
            except NetlistError:
                raise ShuntError(f"{part.name} has no value in {' '.join([*part.nets, part.model])!r}") from None
            own.add(part.name.upper())

        # find the node under the oxide
        if len(oxide.nets) != 2 or end not in oxide.nets:
            raise ShuntError(f"{oxide.name} joins {', '.join(oxide.nets)}, not the end {end} of {instance.name}")
        node = oxide.nets[1] if oxide.nets[0] == end else oxide.nets[0]
        # a node named like a port would join that port in the carving
        if node in instance.nets or node.upper() in ("LA", "LB", "SUB"):
            raise ShuntError(f"{oxide.name} joins {end} to {node}, which is no node of its own")

        # check the substrate R and C
        for part in (resistor, capacitor):
            if sorted(part.nets) != sorted((node, substrate)):
                raise ShuntError(f"{part.name} joins {', '.join(part.nets)}, "
                                 f"not {node} and the substrate {substrate}")
        # write the oxide on its port, the substrate R and C on SUB
        lines += [f"{oxide.name} {port} {node} {oxide.model}",
                  f"{resistor.name} {node} SUB {resistor.model}",
                  f"{capacitor.name} {node} SUB {capacitor.model}"]
        nodes.append(node)

    # refuse a node that reaches beyond the shunt, which the carving would cut off
    for other in subckt.instances.values():
        reached = [node for node in nodes if node in other.nets]
        if reached and other.name.upper() not in own:
            raise ShuntError(f"{reached[0]} of {instance.name} also reaches {other.name}, outside its shunt")
    lines.append(".ends")
    return title, "\n".join(lines) + "\n"


def compare_each(netlist, library, cell, folder):
    """Each spiral of a block, carved out with its own shunt, compared as a lone one."""
    subckt, spirals = spirals_of(netlist, cell)
    folder = Path(folder)
    carvings = []
    # carve and compare each spiral, keeping a failure to its own spiral
    for instance, _ in spirals:
        place = folder / instance.name
        try:
            title, text = carve(subckt, instance)
            place.mkdir(parents=True, exist_ok=True)
            carved = place / f"{title}.spice"
            carved.write_text(text)
            carvings.append(Carving(instance.name, compare(carved, library, title, place)))
        except (ShuntError, SpiceError) as error:
            carvings.append(Carving(instance.name, [], str(error)))
    return carvings
