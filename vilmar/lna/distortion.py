"""Weakly nonlinear drain currents and the two-tone intercept"""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from vilmar.gmid import TableError
from vilmar.lna.model import INPUT, OUTPUT, REFERENCE, ModelError

# the two-tone bench's tones, drive and source
TONE_LOW = 3.99e9
TONE_HIGH = 4.01e9
PIN_DBM = -30.0

# the default fit window: VGS steps either side of the bias and VDS lines nearest to it
VGS_STEPS = 5
VDS_LINES = 5

# the orders of the series that the intercept reads
ORDERS = ((2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))


class DistortionError(ModelError):
    """A fit or an intercept that cannot be made as asked."""


@dataclass(frozen=True, eq=False)
class Taylor:
    """The drain current about its operating point as a series in vgs and vds.

    coefficients[m, n] multiplies vgs^m vds^n, so it is d^(m+n) ID / dVGS^m dVDS^n divided by m! n!, in
    A/V^(m+n). The current flows into the drain. The series of a PMOS is in the magnitudes of its table,
    as fit gives it, and the intercept turns it to the sense of the drain current.
    """

    current: float
    coefficients: np.ndarray = field(repr=False)

    def __post_init__(self):
        values = np.array(self.coefficients, dtype=float)
        if values.shape != (4, 4) or not np.all(np.isfinite(values)):
            raise DistortionError("the series needs a finite 4 x 4 array of coefficients")
        if np.any(values[np.add.outer(range(4), range(4)) > 3]):
            raise DistortionError("the series holds a term above the third order")
        values.flags.writeable = False
        object.__setattr__(self, "coefficients", values)

    def derivative(self, vgs_order, vds_order):
        """The partial derivative d^(m+n) ID / dVGS^m dVDS^n."""
        return self.coefficients[vgs_order, vds_order] * math.factorial(vgs_order) * math.factorial(vds_order)

    def scaled(self, factor):
        """The series of a device factor times as wide."""
        return Taylor(self.current * factor, self.coefficients * factor)

    @classmethod
    def from_terms(cls, current=0.0, **terms):
        """A series from named terms, c20 for the coefficient of vgs^2 and c12 for vgs vds^2."""
        values = np.zeros((4, 4))
        for name, value in terms.items():
            if len(name) != 3 or name[0] != "c" or not name[1:].isdigit():
                raise DistortionError(f"{name} names no term; use c followed by the VGS and VDS orders")
            values[int(name[1]), int(name[2])] = value
        return cls(current, values)


# fit from the tables
def _along_length(values, lengths, length):
    """Values at one L, linear between the lengths as the table's lookup is."""
    upper = int(np.searchsorted(lengths, length))
    if lengths[upper] == length:
        return values[upper]
    fraction = (length - lengths[upper - 1]) / (lengths[upper] - lengths[upper - 1])
    return values[upper - 1] * (1 - fraction) + values[upper] * fraction


def _across_vsb(values, lines, vsb):
    """Values at one VSB from the four lines nearest to it, by a cubic through them.

    A straight line between two VSB lines mixes two thresholds about 50 mV apart and moves the
    third-order coefficients by up to about 10%, where the cubic stays within about 1%.
    """
    nearest = np.sort(np.argsort(np.abs(lines - vsb), kind="stable")[:4])
    weights = np.ones(len(nearest))
    for row, j in enumerate(nearest):
        for k in nearest:
            if k != j:
                weights[row] *= (vsb - lines[k]) / (lines[j] - lines[k])
    return np.tensordot(values[:, nearest, :], weights, axes=([1], [0]))


def _inside(table, name, value, axis):
    low, high = float(axis[0]), float(axis[-1])
    tolerance = 1e-9 * max(1.0, abs(high))
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or not low - tolerance <= value <= high + tolerance:
        raise TableError(f"{name} {value!r} is outside the table's {low:g} to {high:g} "
                         f"({table.device} at {table.corner})")
    return min(max(float(value), low), high)


def fit(table, L, VGS, VDS, VSB=0.0, width=1.0, vgs_steps=VGS_STEPS, vds_lines=VDS_LINES):
    """The Taylor series of a device of width um at one bias, from ID, gm and gds of the table.

    One polynomial in VGS and VDS is fitted by least squares to the current and both of its slopes at
    every grid point of the window, vgs_steps points either side of the bias in VGS and the vds_lines
    lines nearest to it in VDS. The slopes come from the model's own gm and gds, which resolve the
    curvature along the coarse VDS grid that the current alone cannot.
    """
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not math.isfinite(width) or width <= 0:
        raise DistortionError(f"width {width!r} um is not a positive number")
    if vgs_steps < 2 or vds_lines < 3:
        raise DistortionError(f"a window of {vgs_steps} VGS steps either side and {vds_lines} VDS lines is too "
                              "small for a third-order fit")
    lengths, vds_axis, vsb_axis, vgs_axis = table.axes
    length = _inside(table, "L", L, lengths)
    vgs = _inside(table, "VGS", VGS, vgs_axis)
    vds = _inside(table, "VDS", VDS, vds_axis)
    vsb = _inside(table, "VSB", VSB, vsb_axis)
    if 2 * vgs_steps + 1 > len(vgs_axis) or vds_lines > len(vds_axis) or len(vsb_axis) < 4:
        raise DistortionError(f"the table at {table.path} is too small for the fit window")

    # read the window's surfaces at the device's L and VSB
    nearest = int(np.argmin(np.abs(vgs_axis - vgs)))
    first = min(max(nearest - vgs_steps, 0), len(vgs_axis) - 2 * vgs_steps - 1)
    columns = np.arange(first, first + 2 * vgs_steps + 1)
    rows = np.sort(np.argsort(np.abs(vds_axis - vds), kind="stable")[:vds_lines])
    surfaces = []
    for figure in ("ID_W", "GM_W", "GDS_W"):
        values = _across_vsb(_along_length(table.grid(figure), lengths, length), vsb_axis, vsb)
        surfaces.append(values[np.ix_(rows, columns)])
    current, gm, gds = surfaces

    # fit in coordinates scaled to the window
    gate_span = float(np.max(np.abs(vgs_axis[columns] - vgs)))
    drain_span = float(np.max(np.abs(vds_axis[rows] - vds)))
    u, w = np.meshgrid((vgs_axis[columns] - vgs) / gate_span, (vds_axis[rows] - vds) / drain_span)
    u, w = u.ravel(), w.ravel()
    gate_degree = min(6, vgs_steps + 1)
    drain_degree = min(6, max(3, 2 * vds_lines - 4))
    terms = [(m, n) for m in range(gate_degree + 1) for n in range(drain_degree + 1)]
    value = np.stack([u ** m * w ** n for m, n in terms], axis=1)
    slope_gate = np.stack([m * u ** max(m - 1, 0) * w ** n for m, n in terms], axis=1)
    slope_drain = np.stack([n * u ** m * w ** max(n - 1, 0) for m, n in terms], axis=1)
    matrix = np.vstack([value, slope_gate, slope_drain])
    target = np.concatenate([current.ravel(), gate_span * gm.ravel(), drain_span * gds.ravel()])
    scale = float(np.max(np.abs(current)))
    if not scale > 0 or not np.all(np.isfinite(target)):
        raise DistortionError(f"no current to fit at VGS {vgs:g} V, VDS {vds:g} V, VSB {vsb:g} V "
                              f"({table.device} at {table.corner})")
    solution = np.linalg.lstsq(matrix / scale, target / scale, rcond=None)[0]

    # read the series off at the bias
    coefficients = np.zeros((4, 4))
    constant = 0.0
    for (m, n), number in zip(terms, solution):
        if m == 0 and n == 0:
            constant = number
        elif m + n <= 3:
            coefficients[m, n] = number / gate_span ** m / drain_span ** n
    return Taylor(constant, coefficients).scaled(width)


# two-tone intercept
@dataclass
class Intercept:
    """Output powers into the 50 ohm load and the input intercept, as the two-tone bench gives them.

    The lower side pairs the lower tone with its product at 2 f1 - f2, and the upper side the upper
    tone with 2 f2 - f1. parts holds each device's share of the lower product at RFOUT, in V.
    """

    fundamentals_dbm: tuple
    products_dbm: tuple
    sides_dbm: tuple
    gain_db: float
    iip3_dbm: float
    parts: dict


def _power_dbm(amplitude):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(abs(amplitude) ** 2 / (2 * REFERENCE) / 1e-3))


class _Devices:
    """Each MOS's nodes and series, with a PMOS's even orders turned to the sense of its drain current."""

    def __init__(self, model, taylor):
        circuit = model.circuit
        given = {}
        for key, value in taylor.items():
            element = circuit.element(key)
            if element.kind != "mos":
                raise DistortionError(f"{key} is a {element.model}, not a MOS")
            if not isinstance(value, Taylor):
                raise DistortionError(f"the series of {key} is not a Taylor")
            given[element.name] = value
        missing = [name for name in circuit.names("mos") if name not in given]
        if missing:
            raise DistortionError(f"no Taylor series for {', '.join(missing)}")
        self.entries = []
        for name, series in given.items():
            element = circuit.element(name)
            drain, gate, source, _ = (model.nodes.get(net) for net in element.nets)
            coefficients = series.coefficients.copy()
            if element.model.endswith("pmos"):
                for m, n in ORDERS:
                    if (m + n) % 2 == 0:
                        coefficients[m, n] = -coefficients[m, n]
            self.entries.append((name, drain, gate, source, coefficients))


def _inject(size, drain, source, current):
    """Node currents of a channel current that enters the drain and leaves by the source."""
    vector = np.zeros(size, dtype=complex)
    if drain is not None:
        vector[drain] -= current
    if source is not None:
        vector[source] += current
    return vector


def _controls(vector, gate, drain, source):
    """vgs and vds of a device in a vector of node voltages, ground being None."""
    def voltage(node):
        return vector[node] if node is not None else 0.0

    return voltage(gate) - voltage(source), voltage(drain) - voltage(source)


def _second_current(c, a, b):
    """The second-order channel current of two first-order (vgs, vds), symmetric in them."""
    (xa, ya), (xb, yb) = a, b
    return c[2, 0] * xa * xb + c[1, 1] * (xa * yb + xb * ya) / 2 + c[0, 2] * ya * yb


def _third_current(c, a, b, mixed_ab, mixed_aa):
    """The third-order channel current at 2 fa - fb, symmetric over (fa, fa, -fb).

    a and b are the first-order (vgs, vds) at fa and -fb, mixed_ab and mixed_aa the second-order
    ones at fa - fb and 2 fa.
    """
    (xa, ya), (xb, yb) = a, b

    # add the direct cubic terms
    cubic = (c[3, 0] * xa * xa * xb
             + c[2, 1] * (xa * xa * yb + 2 * xa * xb * ya) / 3
             + c[1, 2] * (xb * ya * ya + 2 * xa * ya * yb) / 3
             + c[0, 3] * ya * ya * yb)

    # add the square terms of a first-order voltage with a second-order one
    mixed = 0j
    for (x1, y1), (x2, y2) in ((a, mixed_ab), (a, mixed_ab), (b, mixed_aa)):
        mixed += 2 * c[2, 0] * x1 * x2 + c[1, 1] * (x1 * y2 + y1 * x2) + 2 * c[0, 2] * y1 * y2
    return cubic + mixed / 3


def intercept(model, taylor, tone_low=TONE_LOW, tone_high=TONE_HIGH, pin_dbm=PIN_DBM):
    """IIP3 of the amplifier model by nonlinear currents to the third order, with the bench's tones and source.

    taylor maps every MOS of the circuit to its Taylor series at the corner and bias of the model.
    """
    for value in (tone_low, tone_high, pin_dbm):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise DistortionError(f"{value!r} is not a frequency or a power")
    if not 0 < tone_low < tone_high:
        raise DistortionError(f"the tones {tone_low:g} and {tone_high:g} Hz are not two rising frequencies")
    if not tone_high < 2 * tone_low:
        raise DistortionError(f"the product 2 f1 - f2 of the tones {tone_low:g} and {tone_high:g} Hz is not above DC")
    devices = _Devices(model, taylor).entries
    size = len(model.nodes)
    into, out = model.nodes[INPUT], model.nodes[OUTPUT]

    # solve the network at every frequency the products need; a negative one is the conjugate
    low, high = float(tone_low), float(tone_high)
    wanted = {"f1": low, "f2": high, "2f1": 2 * low, "2f2": 2 * high, "f2-f1": high - low,
              "2f1-f2": 2 * low - high, "2f2-f1": 2 * high - low}
    impedance = dict(zip(wanted, model.impedance(list(wanted.values()))))
    impedance["f1-f2"] = np.conj(impedance["f2-f1"])

    # find the first-order node voltages for a volt of source EMF
    first = {}
    for key in ("f1", "f2"):
        drive = np.zeros(size, dtype=complex)
        drive[into] = 1 / REFERENCE
        first[key] = impedance[key] @ drive
        first["-" + key] = np.conj(first[key])

    # inject the second-order currents at the sums and differences that the products need
    second = {}
    for key_a, key_b, target in (("f1", "f1", "2f1"), ("f2", "f2", "2f2"), ("f1", "-f2", "f1-f2"),
                                 ("f2", "-f1", "f2-f1")):
        currents = np.zeros(size, dtype=complex)
        for _, drain, gate, source, c in devices:
            a = _controls(first[key_a], gate, drain, source)
            b = _controls(first[key_b], gate, drain, source)
            currents += _inject(size, drain, source, _second_current(c, a, b))
        second[key_a, key_b] = impedance[target] @ currents

    # inject the third-order currents at 2 f1 - f2 and 2 f2 - f1, keeping each device's share
    outputs, shares = [], []
    for twice, once in (("f1", "f2"), ("f2", "f1")):
        target = f"2{twice}-{once}"
        parts = {}
        for name, drain, gate, source, c in devices:
            current = _third_current(c, _controls(first[twice], gate, drain, source),
                                     _controls(first["-" + once], gate, drain, source),
                                     _controls(second[twice, "-" + once], gate, drain, source),
                                     _controls(second[twice, twice], gate, drain, source))
            parts[name] = (impedance[target] @ _inject(size, drain, source, current))[out]
        outputs.append(sum(parts.values()))
        shares.append(parts)

    # refer the products to the input as the bench does
    emf = 2 * math.sqrt(2 * REFERENCE * 1e-3 * 10 ** (pin_dbm / 10))
    fundamentals = tuple(_power_dbm(emf * first[key][out]) for key in ("f1", "f2"))
    products = tuple(_power_dbm(0.75 * emf ** 3 * value) for value in outputs)
    if not all(math.isfinite(value) for value in products):
        raise DistortionError(f"{model.circuit.name} gives no third-order product, so it has no intercept")
    sides = tuple(pin_dbm + (fundamental - product) / 2 for fundamental, product in zip(fundamentals, products))
    gain = min(fundamental - pin_dbm for fundamental in fundamentals)
    parts = {name: 0.75 * emf ** 3 * value for name, value in shares[0].items()}
    return Intercept(fundamentals, products, sides, gain, min(sides), parts)
