"""Lumped model of the TM2 spiral inductor."""

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.constants import epsilon_0, mu_0
from scipy.optimize import brentq

# Octagon perimeter per flat-to-flat diameter, 8 tan(22.5 deg)
OCTAGON = 8 * math.tan(math.pi / 8)

# Current-sheet and modified Wheeler coefficients for an octagon (Mohan et al., JSSC 1999)
SHEET_COEFFICIENTS = (1.07, 2.29, 0.0, 0.19)
WHEELER_COEFFICIENTS = (2.25, 3.55)

# TopMetal2 thickness in um, t_tm2 of the kit's EM cross-section (xsect/sg13g2_for_EM.xs)
TM2_THICKNESS = 3.0

# Capacitances of the kit's Magic tech file, nominal variant of its extract section
# (ihp-sg13g2.tech includes them from ihp-sg13g2-extract.tech). TopMetal2 (metal7) to
# substrate in aF/um^2 and aF/um, and TopMetal2 over TopMetal1 (metal6) in aF/um^2.
TM2_AREA_CAP = 3.233
TM2_FRINGE_CAP = 31.175
TM2_TM1_AREA_CAP = 12.965

# Oxide around TopMetal2, ER of oxTopMetal2 in the kit's ITF stack (parasitics/itf/sg13g2_typ.itf)
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9

# Silicon of the kit's openEMS stack: an EPI layer of 3.75 um at 20 ohm cm over the bulk at 50 ohm cm.
# The depth of bulk that the lumped branch counts is fitted to that EM result (doc/spiral.md).
EPI_RESISTIVITY = 20.0
EPI_DEPTH = 3.75
SUBSTRATE_RESISTIVITY = 50.0
SUBSTRATE_DEPTH = 27.0

# Skin-effect ladder in units of Rdc and Rdc/(2 pi f0), fitted by fit_skin_ladder()
SKIN_RUNGS = ((0.4672, 1.505), (1.643, 0.33), (0.2508, 0.1647))
SKIN_LADDER_INDUCTANCE = 2.0
SKIN_FIT_BAND = (0.1e9, 20e9)
SKIN_FIT_SHEETS = (0.007, 0.011, 0.015)

BAND_CENTRE = 4e9
UM = 1e-6
AF = 1e-18


class SpiralError(ValueError):
    """A spiral that cannot be drawn, or a model value that cannot be computed."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SpiralError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SpiralError(f"{name} = {value!r} must be a positive length in um")
    return float(value)


class Spiral:
    """A symmetric octagonal spiral on TM2, with lengths in um.

    d is the inner flat-to-flat diameter of the innermost turn, as the kit's LVS deck
    reads it, so track i (0 innermost) has its centreline at d + w + 2 i (w + s).
    """

    def __init__(self, w, s, d, turns):
        self.w = _positive("w", w)
        self.s = _positive("s", s)
        self.d = _positive("d", d)
        if isinstance(turns, bool) or not isinstance(turns, numbers.Real) or not math.isfinite(turns):
            raise SpiralError(f"turns = {turns!r} is not a number")
        if turns != int(turns) or turns < 1:
            raise SpiralError(f"turns = {turns!r} must be a whole number of at least 1")
        self.turns = int(turns)

    def __repr__(self):
        return f"Spiral(w={self.w:g}, s={self.s:g}, d={self.d:g}, turns={self.turns})"

    @property
    def inner_diameter(self):
        return self.d

    @property
    def outer_diameter(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def mean_diameter(self):
        return (self.inner_diameter + self.outer_diameter) / 2

    @property
    def fill_ratio(self):
        inner, outer = self.inner_diameter, self.outer_diameter
        return (outer - inner) / (outer + inner)

    @property
    def track_length(self):
        """Centreline length of every turn, in um."""
        n = self.turns
        return OCTAGON * (n * (self.d + self.w) + n * (n - 1) * (self.w + self.s))

    @property
    def metal_area(self):
        return self.track_length * self.w

    @property
    def perimeter(self):
        """Both edges of the track, in um."""
        return 2 * self.track_length

    @property
    def crossings(self):
        return self.turns - 1

    @property
    def gap_length(self):
        """Centreline length of the gaps between adjacent turns, in um."""
        gaps = self.turns - 1
        return OCTAGON * (gaps * (self.d + self.w) + gaps**2 * (self.w + self.s))


def current_sheet_inductance(spiral):
    """Inductance in H from the current-sheet expression of Mohan et al."""
    c1, c2, c3, c4 = SHEET_COEFFICIENTS
    rho = spiral.fill_ratio
    scale = mu_0 * spiral.turns**2 * spiral.mean_diameter * UM * c1 / 2
    return scale * (math.log(c2 / rho) + c3 * rho + c4 * rho**2)


def wheeler_inductance(spiral):
    """Inductance in H from the modified Wheeler expression of Mohan et al."""
    k1, k2 = WHEELER_COEFFICIENTS
    return k1 * mu_0 * spiral.turns**2 * spiral.mean_diameter * UM / (1 + k2 * spiral.fill_ratio)


def dc_resistance(spiral, rsheet):
    """Track resistance in ohm at DC, from the TM2 sheet resistance in ohm/sq."""
    if not rsheet > 0:
        raise SpiralError(f"TM2 sheet resistance {rsheet!r} ohm/sq must be positive")
    return rsheet * spiral.track_length / spiral.w


def skin_frequency(rsheet, thickness=TM2_THICKNESS):
    """f0 in Hz, the frequency at which the skin depth is half the strip's thickness in um."""
    if not rsheet > 0:
        raise SpiralError(f"TM2 sheet resistance {rsheet!r} ohm/sq must be positive")
    return 4 * rsheet / (math.pi * mu_0 * thickness * UM)


def skin_factor(f, rsheet, thickness=TM2_THICKNESS):
    """R/Rdc of a strip that carries its current on both broad faces, in the form of Yue and Wong.

    The conducting depth on each face is delta (1 - exp(-t / (2 delta))), so with u = t / (2 delta)
    the factor is u / (1 - exp(-u)), and u^2 = f / f0.
    """
    u = np.sqrt(np.asarray(f, dtype=float) / skin_frequency(rsheet, thickness))
    with np.errstate(invalid="ignore", divide="ignore"):
        factor = np.where(u > 1e-9, u / -np.expm1(-np.maximum(u, 1e-9)), 1.0)
    return factor


def ladder_factor(x, rungs=SKIN_RUNGS):
    """Z/Rdc of the ladder's rungs at x = f/f0: 1 plus each rung, a Rdc in parallel with b Rdc/(2 pi f0)."""
    point = 1j * np.asarray(x, dtype=float)
    total = np.ones_like(point)
    for a, b in rungs:
        total = total + a * b * point / (a + b * point)
    return total


def fit_skin_ladder(rungs=3, bound=SKIN_LADDER_INDUCTANCE, band=SKIN_FIT_BAND, sheets=SKIN_FIT_SHEETS, points=300):
    """Rungs (a, b) whose ladder follows skin_factor over the band at every sheet, the b together at most bound.

    R/Rdc depends on f/f0 alone, so one fit in these units serves every spiral and corner.
    """
    from scipy.optimize import least_squares

    f0 = [skin_frequency(sheet) for sheet in sheets]
    x = np.geomspace(band[0] / max(f0), band[1] / min(f0), points)
    u = np.sqrt(x)
    target = u / -np.expm1(-u)

    # the b share the bound, so the rungs' inductance is exactly the bound
    def split(p):
        shares = np.exp(p[rungs:] - p[rungs:].max())
        return np.exp(p[:rungs]), bound * shares / shares.sum()

    def residual(p):
        a, b = split(p)
        return (ladder_factor(x, list(zip(a, b))).real - target) / target

    best = None
    for start in range(6):
        spread = np.linspace(-1.5, 1.5, rungs) * (1 + start / 3)
        fitted = least_squares(residual, np.concatenate([spread * 0.5, -spread]), xtol=1e-12, ftol=1e-12)
        if best is None or fitted.cost < best.cost:
            best = fitted
    a, b = split(best.x)
    order = np.argsort(b)[::-1]
    return tuple((float(a[i]), float(b[i])) for i in order)


def oxide_capacitance(spiral):
    """Capacitance in F of each half of the spiral to the substrate surface."""
    return (spiral.metal_area * TM2_AREA_CAP + spiral.perimeter * TM2_FRINGE_CAP) * AF / 2


def substrate_elements(spiral, resistivity=SUBSTRATE_RESISTIVITY, depth=SUBSTRATE_DEPTH,
                       epi_resistivity=EPI_RESISTIVITY, epi_depth=EPI_DEPTH):
    """Rsub in ohm and Csub in F of each half, from the EPI layer over the bulk, in ohm cm and um."""
    for name, value in (("substrate resistivity", resistivity), ("substrate depth", depth),
                        ("EPI resistivity", epi_resistivity), ("EPI depth", epi_depth)):
        if not value > 0:
            raise SpiralError(f"{name} {value!r} must be positive")
    area = spiral.metal_area * UM**2
    resistance_area = (resistivity * depth + epi_resistivity * epi_depth) * 1e-2 * UM
    capacitance_area = SILICON_PERMITTIVITY * epsilon_0 / ((depth + epi_depth) * UM)
    return 2 * resistance_area / area, 0.5 * area * capacitance_area


def crossing_capacitance(spiral):
    """Overlap capacitance in F of the TM1 underpasses below TM2."""
    return spiral.crossings * spiral.w**2 * TM2_TM1_AREA_CAP * AF


def turn_capacitance(spiral):
    """Turn-to-turn coupling in F as it appears across the whole spiral.

    Each gap carries about V/turns, so its sidewall capacitance counts 1/turns^2 for the
    same stored energy.
    """
    per_length = OXIDE_PERMITTIVITY * epsilon_0 * TM2_THICKNESS / spiral.s
    return per_length * spiral.gap_length * UM / spiral.turns**2


@dataclass(frozen=True)
class LumpedModel:
    """The pi network of one spiral at one TM2 sheet resistance.

    The series branch is L0 and Rdc in series with the skin-effect rungs, each Rk in parallel
    with Lk, and Cp across it all. L0 is Ls less the rungs' inductance, so the branch reads Ls
    and Rdc at DC. Each port reaches SUB through Cox in series with Rsub parallel to Csub,
    unless shunt is False. Rsub and Csub count the EPI layer over a depth of bulk silicon as one
    section, with resistivities in ohm cm and depths in um.
    """

    spiral: Spiral
    rsheet: float
    substrate_resistivity: float = SUBSTRATE_RESISTIVITY
    substrate_depth: float = SUBSTRATE_DEPTH
    epi_resistivity: float = EPI_RESISTIVITY
    epi_depth: float = EPI_DEPTH
    shunt: bool = True

    def __post_init__(self):
        for name in ("rsheet", "substrate_resistivity", "substrate_depth", "epi_resistivity", "epi_depth"):
            value = getattr(self, name)
            number = isinstance(value, numbers.Real) and not isinstance(value, bool)
            if not number or not math.isfinite(value) or value <= 0:
                raise SpiralError(f"{name} = {value!r} must be a positive number")
        if self.l0 <= 0:
            raise SpiralError(f"{self.spiral} has less inductance than its skin-effect rungs at {self.rsheet} ohm/sq")

    @property
    def ls(self):
        return current_sheet_inductance(self.spiral)

    @property
    def r_dc(self):
        return dc_resistance(self.spiral, self.rsheet)

    @property
    def rungs(self):
        """(Rk, Lk) of each skin-effect rung, in ohm and H."""
        unit = self.r_dc / (2 * math.pi * skin_frequency(self.rsheet))
        return tuple((a * self.r_dc, b * unit) for a, b in SKIN_RUNGS)

    @property
    def l0(self):
        return self.ls - sum(inductance for _, inductance in self.rungs)

    @property
    def cp(self):
        return crossing_capacitance(self.spiral) + turn_capacitance(self.spiral)

    @property
    def cox(self):
        return oxide_capacitance(self.spiral)

    def _substrate(self):
        return substrate_elements(self.spiral, self.substrate_resistivity, self.substrate_depth,
                                  self.epi_resistivity, self.epi_depth)

    @property
    def rsub(self):
        return self._substrate()[0]

    @property
    def csub(self):
        return self._substrate()[1]

    def branch_impedance(self, f):
        """The series branch without Cp in ohm: L0, Rdc and the rungs."""
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        total = self.r_dc + 1j * omega * self.l0
        for resistance, inductance in self.rungs:
            total = total + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
        return total

    def _shunt_admittance(self, omega):
        if not self.shunt:
            return np.zeros_like(omega, dtype=complex)
        substrate = 1 / (1 / self.rsub + 1j * omega * self.csub)
        return 1 / (1 / (1j * omega * self.cox) + substrate)

    def _series_admittance(self, omega):
        return 1 / self.branch_impedance(omega / (2 * np.pi)) + 1j * omega * self.cp

    def y_parameters(self, f):
        """Y matrix in S at f in Hz, shaped f.shape + (2, 2)."""
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        series = self._series_admittance(omega)
        shunt = self._shunt_admittance(omega)
        return np.stack([np.stack([series + shunt, -series], -1), np.stack([-series, series + shunt], -1)], -2)

    def series_impedance(self, f):
        """Z = -1/Y21 in ohm, the series branch with Cp."""
        return -1 / self.y_parameters(f)[..., 1, 0]

    def inductance(self, f):
        """Im(Z)/omega in H."""
        return self.series_impedance(f).imag / (2 * np.pi * np.asarray(f, dtype=float))

    def resistance(self, f):
        """Re(Z) in ohm."""
        return self.series_impedance(f).real

    def quality(self, f):
        """Q = -Im(Y11)/Re(Y11), driven at LA with LB and SUB grounded."""
        y11 = self.y_parameters(f)[..., 0, 0]
        return -y11.imag / y11.real

    def floating_impedance(self, f):
        """Impedance in ohm from LA to LB with SUB left open, as a port across the spiral sees it."""
        y = self.y_parameters(f)
        shunt = y[..., 0, 0] + y[..., 0, 1]
        series = -y[..., 0, 1]
        if not self.shunt:
            return 1 / series
        return 1 / (series + shunt / 2)

    def tied_admittance(self, f):
        """Admittance in S from LA and LB tied together to SUB."""
        y = self.y_parameters(f)
        return y[..., 0, 0] + y[..., 0, 1] + y[..., 1, 0] + y[..., 1, 1]

    @property
    def shunt_capacitance(self):
        """Limit of Im(tied admittance)/omega as f goes to 0, in F.

        Rsub shorts Csub at low frequency, so the limit is 2 Cox. Above the substrate's
        relaxation frequency it falls towards 2 Cox Csub / (Cox + Csub).
        """
        return 2 * self.cox if self.shunt else 0.0

    def self_resonance(self):
        """Frequency in Hz where Im(Y11) with LB and SUB grounded turns from negative to positive.

        Returns math.inf when the network holds no capacitance (one turn, shunt False).
        """
        if not self.shunt and self.cp == 0:
            return math.inf

        def imaginary(f):
            return float(self.y_parameters(f)[0, 0].imag)

        grid = np.geomspace(1e6, 1e14, 801)
        values = self.y_parameters(grid)[:, 0, 0].imag
        if values[0] >= 0:
            raise SpiralError(f"{self.spiral} is not inductive at {grid[0]:g} Hz")
        turning = np.nonzero(values > 0)[0]
        if not turning.size:
            raise SpiralError(f"{self.spiral} has no self-resonance below {grid[-1]:g} Hz")
        index = turning[0]
        return brentq(imaginary, grid[index - 1], grid[index], xtol=1e-3, rtol=1e-13)


def describe(spiral, rsheet, **options):
    """A few lines of text on the spiral's model at the TM2 sheet rsheet in ohm/sq."""
    model = LumpedModel(spiral, rsheet, **options)
    band = BAND_CENTRE
    resonance = model.self_resonance()
    return [
        f"inductor2 w={spiral.w:g} s={spiral.s:g} d={spiral.d:g} um nr_r={spiral.turns}, "
        f"TM2 sheet {1e3 * rsheet:g} mohm/sq, outer diameter {spiral.outer_diameter:g} um",
        f"L {1e9 * model.inductance(1e9):.3f} nH at 1 GHz, "
        f"{1e9 * model.inductance(band):.3f} nH at {band / 1e9:g} GHz",
        f"R {model.r_dc:.3f} ohm at DC, {model.resistance(band):.3f} ohm and Q {model.quality(band):.2f} "
        f"at {band / 1e9:g} GHz",
        f"self-resonance {resonance / 1e9:.2f} GHz" if math.isfinite(resonance) else "no self-resonance",
        f"shunt capacitance {1e15 * model.shunt_capacitance:.2f} fF to SUB",
    ]
