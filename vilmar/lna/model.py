"""Small-signal model of the LNA"""

import math
import numbers
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

from vilmar.measure import noise as noise_measure
from vilmar.measure import sparams
from vilmar.netlist import NetlistError, read_subckt, spice_number
from vilmar.spiral import LumpedModel, Spiral, SpiralError

REFERENCE = 50.0
ZERO_CELSIUS = 273.15
INPUT = "RFIN"
OUTPUT = "RFOUT"
PORTS = ("RFIN", "RFOUT", "IBIAS", "VDD", "VSS")

# VDD and VSS are AC ground in every bench, and 0 and gnd are ngspice's own ground
GROUNDS = ("VDD", "VSS", "0", "GND")

# the sweeps of the sp and noise benches
SP_SWEEP = np.linspace(0.1e9, 20e9, 399)
NOISE_SWEEP = np.linspace(2e9, 6e9, 41)

# kind, net count and required sizes of each model
MODELS = {
    "sg13_lv_nmos": ("mos", 4, ("w", "l", "ng")),
    "sg13_lv_pmos": ("mos", 4, ("w", "l", "ng")),
    "rppd": ("resistor", 3, ("w", "l")),
    "cap_cmim": ("capacitor", 2, ("w", "l")),
    "inductor": ("spiral", 3, ("w", "s", "d", "nr_r")),
    "inductor2": ("spiral", 3, ("w", "s", "d", "nr_r")),
}

# the letter xschem puts before a schematic name, besides X
LETTERS = {"mos": "M", "resistor": "R", "capacitor": "C", "spiral": "L"}

# substrate options of models/inductor2.lib in SI units, and their scale to the units of LumpedModel
SPIRAL_OPTIONS = {
    "rho_sub": ("substrate_resistivity", 100.0),
    "h_sub": ("substrate_depth", 1e6),
    "rho_epi": ("epi_resistivity", 100.0),
    "h_epi": ("epi_depth", 1e6),
}


class ModelError(ValueError):
    """A netlist, a device value or a frequency that the model cannot use."""


@dataclass(frozen=True)
class SmallSignal:
    """Small-signal figures of one whole MOS at its operating point.

    Conductances are in S and capacitances in F, with the drain current taken into the drain,
    so gm is positive for a PMOS too. gamma sets the channel noise 4 k T gamma gm. The
    temperature is in C and must be that of the corner. cds joins drain and source.
    """

    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    gamma: float
    temperature: float
    cds: float = 0.0
    cdg: float | None = None
    csg: float | None = None
    csd: float | None = None

    def capacitances(self):
        """The 4 x 4 capacitance matrix over gate, drain, source and bulk, which charge conservation closes.

        Entry (i, j) is dQi/dVj: the diagonal is each terminal's own capacitance and an off-diagonal entry is the
        negative of the capacitance between the two. cdg, csg and csd, where given, are the drain's and the
        source's capacitances to a driven gate and the source's to a driven drain, which a MOS in saturation
        need not share with cgd, cgs and cds.
        """
        between = {("g", "d"): self.cgd, ("g", "s"): self.cgs, ("g", "b"): self.cgb, ("d", "b"): self.cdb,
                   ("s", "b"): self.csb, ("d", "s"): self.cds}
        terminals = "gdsb"
        matrix = np.zeros((4, 4))
        for (a, b), value in between.items():
            i, j = terminals.index(a), terminals.index(b)
            matrix[i, j] -= value
            matrix[j, i] -= value
            matrix[i, i] += value
            matrix[j, j] += value

        # replace the entries that a driven gate or drain gives, then close the bulk row and column
        for (row, column), value in ((("d", "g"), self.cdg), (("s", "g"), self.csg), (("s", "d"), self.csd)):
            if value is not None:
                matrix[terminals.index(row), terminals.index(column)] = -value
        matrix[3, :3] = -matrix[:3, :3].sum(axis=0)
        matrix[:, 3] = 0.0
        matrix[:, 3] = -matrix.sum(axis=1)
        return matrix

    @classmethod
    def of(cls, name, value):
        """A record from a SmallSignal or a mapping of its fields, checked."""
        if isinstance(value, cls):
            record = value
        else:
            try:
                record = cls(**dict(value))
            except (TypeError, ValueError) as error:
                raise ModelError(f"small-signal figures of {name}: {error}") from None
        for item in fields(cls):
            number = getattr(record, item.name)
            if number is None and item.name in ("cdg", "csg", "csd"):
                continue
            if isinstance(number, bool) or not isinstance(number, numbers.Real) or not math.isfinite(number):
                raise ModelError(f"{item.name} = {number!r} of {name} is not a finite number")
        for key in ("gm", "gds", "gamma"):
            if getattr(record, key) < 0:
                raise ModelError(f"{key} = {getattr(record, key)!r} of {name} is negative")
        return record


@dataclass
class Element:
    """One instance of the netlist, by its schematic name (the instance name without xschem's letter)."""

    name: str
    instance: str
    model: str
    kind: str
    nets: tuple
    sizes: dict
    options: dict


def _number(name, params, key):
    try:
        value = spice_number(params[key])
    except KeyError:
        raise ModelError(f"instance {name} has no parameter {key}") from None
    except NetlistError:
        raise ModelError(f"parameter {key}={params[key]} of instance {name} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {key} of instance {name} is not finite")
    return value


def _schematic_name(instance, kind):
    if len(instance) > 1 and instance[0].upper() in ("X", LETTERS[kind]):
        return instance[1:]
    return instance


def _element(instance):
    name = instance.name
    model = instance.model.lower()
    if model not in MODELS:
        raise ModelError(f"instance {name} is of model {instance.model}, which the model does not know "
                         f"(known: {', '.join(MODELS)})")
    kind, count, required = MODELS[model]
    if len(instance.nets) != count:
        raise ModelError(f"instance {name} of {model} has {len(instance.nets)} nets, not {count}")
    params = {key.lower(): value for key, value in instance.params.items()}

    # check the multiplier
    if "m" in params and _number(name, params, "m") != 1:
        raise ModelError(f"instance {name} has m={params['m']}, and only m=1 is modelled")

    # read the sizes
    sizes = {}
    for key in required:
        value = _number(name, params, key)
        if value <= 0:
            raise ModelError(f"parameter {key}={params[key]} of instance {name} is not positive")
        sizes[key] = value

    # read the spiral's shunt switch and substrate
    options = {}
    if kind == "spiral":
        if "shunt" in params:
            options["shunt"] = _number(name, params, "shunt") != 0
        for key, (option, scale) in SPIRAL_OPTIONS.items():
            if key in params:
                options[option] = _number(name, params, key) * scale
    nets = tuple(net.upper() for net in instance.nets)
    return Element(_schematic_name(name, kind), name, model, kind, nets, sizes, options)


class Circuit:
    """The elements of one subcircuit with its ports, read from an xschem netlist in LVS or simulation form."""

    def __init__(self, name, ports, elements):
        self.name = name
        self.ports = tuple(port.upper() for port in ports)
        self.elements = tuple(elements)
        if sorted(self.ports) != sorted(PORTS):
            raise ModelError(f"subcircuit {name} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
        seen = {}
        for element in self.elements:
            key = element.name.upper()
            if key in seen:
                raise ModelError(f"instances {seen[key]} and {element.instance} both stand for {element.name}")
            seen[key] = element.instance

    @classmethod
    def from_netlist(cls, path, subckt="lna"):
        """Read the subcircuit of a netlist; every instance must be of a model in MODELS."""
        try:
            found = read_subckt(path, subckt)
        except NetlistError as error:
            raise ModelError(str(error)) from None
        return cls(found.name, found.ports, [_element(instance) for instance in found.instances.values()])

    def element(self, name):
        """An element by its schematic name (M1) or its instance name (MM1, XM1)."""
        matches = [e for e in self.elements if name.upper() in (e.name.upper(), e.instance.upper())]
        if not matches:
            raise ModelError(f"subcircuit {self.name} has no device {name}")
        if len(matches) > 1:
            raise ModelError(f"{name} names more than one device of {self.name}")
        return matches[0]

    def names(self, kind):
        """Schematic names of the elements of one kind (mos, resistor, capacitor or spiral)."""
        if kind not in LETTERS:
            raise ModelError(f"no element kind {kind}")
        return [element.name for element in self.elements if element.kind == kind]

    def resized(self, sizes):
        """A copy with new sizes, given as {name: {size: value}} in the netlist's SI units."""
        replaced = {}
        for name, values in sizes.items():
            element = self.element(name)
            required = MODELS[element.model][2]
            new = dict(element.sizes)
            for key, value in values.items():
                if key not in required:
                    raise ModelError(f"{element.name} ({element.model}) has no size {key} "
                                     f"(sizes: {', '.join(required)})")
                if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                        or value <= 0:
                    raise ModelError(f"size {key} = {value!r} of {element.name} is not a positive number")
                new[key] = float(value)
            replaced[element.instance] = new
        elements = [Element(e.name, e.instance, e.model, e.kind, e.nets, replaced.get(e.instance, dict(e.sizes)),
                            dict(e.options)) for e in self.elements]
        return Circuit(self.name, self.ports, elements)


def spiral_of(element, rsheet):
    """The lumped model of a spiral element at a TopMetal2 sheet resistance in ohm/sq."""
    sizes = element.sizes
    try:
        spiral = Spiral(round(sizes["w"] * 1e6, 9), round(sizes["s"] * 1e6, 9), round(sizes["d"] * 1e6, 9),
                        sizes["nr_r"])
        return LumpedModel(spiral, rsheet, **element.options)
    except SpiralError as error:
        raise ModelError(f"spiral {element.name}: {error}") from None


def _positive(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} = {value!r} is not a positive number")
    return float(value)


def _values(circuit, kind, given, what):
    """Caller values of one kind by schematic name, one for every element of that kind and no other."""
    values = {}
    for key, value in given.items():
        element = circuit.element(key)
        if element.kind != kind:
            raise ModelError(f"{key} is a {element.model}, not a {what}")
        if element.name in values:
            raise ModelError(f"{element.name} is given twice")
        values[element.name] = value
    missing = [name for name in circuit.names(kind) if name not in values]
    if missing:
        raise ModelError(f"no {what} value for {', '.join(missing)}")
    return values


@dataclass
class OutputNoise:
    """Output noise power densities in V^2/Hz at RFOUT, with each element's part."""

    frequency: np.ndarray
    total: np.ndarray
    source: np.ndarray
    load: np.ndarray
    parts: dict


class AmplifierModel:
    """The circuit with one corner's element values, solved by nodal analysis between 50 ohm ports.

    mos maps each MOS to a SmallSignal (or a mapping of its fields), resistors each rppd to its
    resistance in ohm and capacitors each cap_cmim to its capacitance in F. rsheet is the
    TopMetal2 sheet resistance in ohm/sq and temperature the corner's in C.
    """

    def __init__(self, circuit, mos, resistors, capacitors, rsheet, temperature):
        self.circuit = circuit
        if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) \
                or not math.isfinite(temperature) or temperature <= -ZERO_CELSIUS:
            raise ModelError(f"temperature {temperature!r} C is not a temperature")
        self.temperature = float(temperature)
        self.rsheet = _positive("TM2 sheet resistance", rsheet)
        self.mos = {name: SmallSignal.of(name, value) for name, value in _values(circuit, "mos", mos, "MOS").items()}
        self.resistors = {name: _positive(f"resistance of {name}", value)
                          for name, value in _values(circuit, "resistor", resistors, "resistor").items()}
        self.capacitors = {name: _positive(f"capacitance of {name}", value)
                           for name, value in _values(circuit, "capacitor", capacitors, "capacitor").items()}
        for name, record in self.mos.items():
            if abs(record.temperature - self.temperature) > 1e-6:
                raise ModelError(f"the figures of {name} are at {record.temperature:g} C, "
                                 f"not at the corner's {self.temperature:g} C")
        self.spirals = {element.name: spiral_of(element, self.rsheet)
                        for element in circuit.elements if element.kind == "spiral"}
        self._build()

    @property
    def kelvin(self):
        return self.temperature + ZERO_CELSIUS

    def _node(self, net):
        return None if net in GROUNDS else self.nodes[net]

    def _build(self):
        # number the nodes, ports first
        # a diode-connected device names one net twice, so add each net once
        nets = [INPUT, OUTPUT]
        for element in self.circuit.elements:
            for net in element.nets:
                if net not in GROUNDS and net not in nets:
                    nets.append(net)
        self.nodes = {net: index for index, net in enumerate(nets)}
        size = len(nets)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        self._sources = []
        thermal = 4 * BOLTZMANN * self.kelvin

        # terminate both ports
        self.conductance[0, 0] += 1 / REFERENCE
        self.conductance[1, 1] += 1 / REFERENCE

        # stamp the fixed elements
        for element in self.circuit.elements:
            nodes = [self._node(net) for net in element.nets]
            if element.kind == "resistor":
                a, b = nodes[:2]
                conductance = 1 / self.resistors[element.name]
                _stamp(self.conductance, a, b, conductance)
                self._sources.append((element.name, a, b, thermal * conductance))
            elif element.kind == "capacitor":
                _stamp(self.capacitance, *nodes, self.capacitors[element.name])
            elif element.kind == "mos":
                d, g, s, b = nodes
                record = self.mos[element.name]
                _transconductance(self.conductance, d, s, g, s, record.gm)
                _transconductance(self.conductance, d, s, b, s, record.gmb)
                _stamp(self.conductance, d, s, record.gds)
                terminals = (g, d, s, b)
                matrix = record.capacitances()
                for row, row_node in enumerate(terminals):
                    for column, column_node in enumerate(terminals):
                        if row_node is not None and column_node is not None:
                            self.capacitance[row_node, column_node] += matrix[row, column]
                self._sources.append((element.name, d, s, thermal * record.gamma * record.gm))

    def admittance(self, f):
        """Nodal admittance matrix with both ports terminated, shaped (len(f), nodes, nodes)."""
        f = _frequencies(f)
        omega = 2 * np.pi * f
        matrix = self.conductance + 1j * omega[:, None, None] * self.capacitance
        for element in self.circuit.elements:
            if element.kind == "spiral":
                for a, b, value in self._spiral_branches(element, f):
                    _stamp(matrix, a, b, value)
        return matrix

    def _spiral_branches(self, element, f):
        """The series branch LA to LB and the two shunt branches to SUB, each as (node, node, admittance)."""
        la, lb, sub = (self._node(net) for net in element.nets)
        y = self.spirals[element.name].y_parameters(f)
        return ((la, lb, -y[:, 0, 1]), (la, sub, y[:, 0, 0] + y[:, 0, 1]), (lb, sub, y[:, 1, 1] + y[:, 1, 0]))

    def impedance(self, f):
        """Nodal impedance matrix with both ports terminated, the inverse of the admittance, shaped like it."""
        return self._impedance(f)

    def _impedance(self, f):
        matrix = self.admittance(f)
        identity = np.broadcast_to(np.eye(matrix.shape[-1]), matrix.shape)
        try:
            impedance = np.linalg.solve(matrix, identity)
        except np.linalg.LinAlgError:
            raise ModelError(f"the nodal matrix of {self.circuit.name} is singular, so a node floats") from None
        if not np.all(np.isfinite(impedance)):
            raise ModelError(f"the nodal matrix of {self.circuit.name} gives a value that is not finite")
        return impedance

    def s_parameters(self, f):
        """S-parameters between RFIN and RFOUT in 50 ohm, shaped (len(f), 2, 2)."""
        impedance = self._impedance(f)[:, :2, :2]
        return 2 / REFERENCE * impedance - np.eye(2)

    def network(self, f=SP_SWEEP):
        """The two-port as a scikit-rf Network referred to 50 ohm."""
        f = _frequencies(f)
        frequency = skrf.Frequency.from_f(f, unit="Hz")
        return skrf.Network(frequency=frequency, s=self.s_parameters(f), z0=REFERENCE, name=self.circuit.name)

    def write_touchstone(self, path, f=SP_SWEEP):
        """Write the S-parameters to a .s2p file and return its path."""
        path = Path(path)
        if path.suffix.lower() != ".s2p":
            raise ModelError(f"{path} is not named .s2p")
        path.parent.mkdir(parents=True, exist_ok=True)
        self.network(f).write_touchstone(str(path))
        return path

    def output_noise(self, f=NOISE_SWEEP):
        """Output noise at RFOUT with the block driven from a 50 ohm source into a 50 ohm load, both at the corner."""
        f = _frequencies(f)
        impedance = self._impedance(f)
        thermal = 4 * BOLTZMANN * self.kelvin
        toward_output = impedance[:, 1, :]

        # collect every source as a current between two nodes
        sources = [(name, a, b, np.full(f.shape, density)) for name, a, b, density in self._sources]
        for element in self.circuit.elements:
            if element.kind == "spiral":
                for a, b, value in self._spiral_branches(element, f):
                    sources.append((element.name, a, b, thermal * value.real))
        parts = {}
        for name, a, b, density in sources:
            transfer = (toward_output[:, a] if a is not None else 0) - (toward_output[:, b] if b is not None else 0)
            parts[name] = parts.get(name, 0) + density * np.abs(transfer) ** 2
        parts = {name: np.broadcast_to(value, f.shape).astype(float) for name, value in parts.items()}

        source = thermal / REFERENCE * np.abs(impedance[:, 1, 0]) ** 2
        load = thermal / REFERENCE * np.abs(impedance[:, 1, 1]) ** 2
        total = source + load + sum(parts.values(), np.zeros(f.shape))
        return OutputNoise(f, total, source, load, parts)

    def noise_factor(self, f=NOISE_SWEEP):
        """F of the noise bench, F = 1 + (Ntot - Nsrc - Nload) T / (290 Nsrc)."""
        noise = self.output_noise(f)
        return noise_measure.noise_factor(noise.total, noise.source, noise.load, self.kelvin)

    def noise_figure_db(self, f=NOISE_SWEEP):
        return 10 * np.log10(self.noise_factor(f))

    def mu(self, f=SP_SWEEP):
        """Stability factor mu at every frequency."""
        return sparams.stability(self.s_parameters(f))

    def figures(self):
        """The figures of the sp and noise benches on their own sweeps."""
        values = sparams.figures(SP_SWEEP, self.s_parameters(SP_SWEEP))
        noise = self.output_noise(NOISE_SWEEP)
        values.update(noise_measure.band_figures(NOISE_SWEEP, noise.total, noise.source, noise.load,
                                                 self.temperature))
        return values


def _frequencies(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("the frequencies must be a list of positive numbers in Hz")
    return f


def _stamp(matrix, a, b, value):
    """Add an admittance between nodes a and b, either of which may be ground (None)."""
    if a is not None:
        matrix[..., a, a] += value
    if b is not None:
        matrix[..., b, b] += value
    if a is not None and b is not None:
        matrix[..., a, b] -= value
        matrix[..., b, a] -= value


def _transconductance(matrix, out_p, out_n, in_p, in_n, value):
    """Add a current g (v(in_p) - v(in_n)) that leaves node out_p and enters out_n."""
    for row, row_sign in ((out_p, 1), (out_n, -1)):
        for column, column_sign in ((in_p, 1), (in_n, -1)):
            if row is not None and column is not None:
                matrix[..., row, column] += row_sign * column_sign * value
