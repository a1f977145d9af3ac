"""DC operating point and DC plan of the LNA"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import root

from vilmar import gmid
from vilmar.gmid import TableError
from vilmar.kit import CORNERS, CROSSINGS, SPEC_CORNERS
from vilmar.lna import distortion, passives
from vilmar.lna.model import ModelError
from vilmar.spiral import Spiral, dc_resistance

NMOS = "sg13_lv_nmos"
STACK = ("M1", "M2", "M3")
DEVICES = ("Mref", "Mrep") + STACK


class PlanError(Exception):
    """The DC operating point cannot be found, or the plan cannot meet its own constraints."""


class StackError(PlanError):
    """The stack's operating point cannot be found or leaves the tables, which a change of its current can mend."""


@dataclass
class Device:
    """One transistor at its operating point: sizes in um, voltages in V, current in A."""

    name: str
    w: float
    l: float
    fingers: int
    vgs: float = math.nan
    vds: float = math.nan
    vsb: float = math.nan
    current: float = math.nan
    vdsat: float = math.nan

    @property
    def headroom(self):
        return self.vds - self.vdsat


@dataclass
class Operating:
    """The LNA's DC operating point at one corner, IBIAS and VDD."""

    corner: str
    ibias: float
    vdd: float
    nodes: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    divider_current: float = math.nan

    @property
    def stack_current(self):
        return self.devices["M1"].current

    @property
    def supply_current(self):
        """VDD's current with IBIAS fed from VDD, as the dc bench reads it."""
        return self.stack_current + self.ibias + self.divider_current


@dataclass(frozen=True)
class Sizes:
    """What the DC point depends on, read from the schematic's netlist."""

    mos: dict
    spirals: dict
    resistors: dict

    @classmethod
    def from_circuit(cls, circuit):
        """Sizes of a vilmar.lna.model Circuit of the LNA, in um."""
        mos, spirals, resistors = {}, {}, {}
        try:
            for name in DEVICES:
                device = circuit.element(name)
                if device.model != NMOS:
                    raise PlanError(f"{name} is a {device.model}, not a {NMOS}")
                fingers = device.sizes["ng"]
                if fingers != int(fingers):
                    raise PlanError(f"{name} has ng = {fingers:g}, not a whole number of fingers")
                mos[name] = (device.sizes["w"] * 1e6, device.sizes["l"] * 1e6, int(fingers))
            for name in ("Ls", "Ld", "LL"):
                sizes = circuit.element(name).sizes
                spirals[name] = Spiral(*(round(sizes[key] * 1e6, 9) for key in ("w", "s", "d")), int(sizes["nr_r"]))
            for name in ("RL", "Rdiv1", "Rdiv2"):
                sizes = circuit.element(name).sizes
                resistors[name] = (sizes["w"] * 1e6, sizes["l"] * 1e6)
        except ModelError as error:
            raise PlanError(str(error)) from None
        return cls(mos, spirals, resistors)


def _table(corner, tables):
    try:
        return gmid.load(NMOS, corner, tables)
    except TableError as error:
        raise PlanError(str(error)) from None


def inside(table, vgs, vds, vsb):
    """The bias held inside the table's grid, so that a solver can cross its edges on the way."""
    _, vds_axis, vsb_axis, vgs_axis = table.axes
    return (min(max(vgs, vgs_axis[0]), vgs_axis[-1]), min(max(vds, vds_axis[0]), vds_axis[-1]),
            min(max(vsb, vsb_axis[0]), vsb_axis[-1]))


def current(table, w, l, vgs, vds, vsb):
    """Drain current in A of a device of width w um from the table, the bias held inside its grid."""
    vgs, vds, vsb = inside(table, vgs, vds, vsb)
    return w * table.lookup("ID_W", L=l, VDS=vds, VSB=vsb, VGS=vgs)


def _check_inside(table, name, corner, ibias, vdd, vgs, vds, vsb):
    if inside(table, vgs, vds, vsb) != (vgs, vds, vsb):
        kind = StackError if name in STACK else PlanError
        raise kind(f"{name} at {corner}, IBIAS {ibias * 1e6:g} uA, VDD {vdd:g} V lies outside the tables: "
                   f"VGS {vgs:.3f} V, VDS {vds:.3f} V, VSB {vsb:.3f} V")


def mirror(sizes, corner, ibias, vdd=None, tables=gmid.DEFAULT_FOLDER):
    """Mref's gate and drain and M2's gate in V; a mirror outside the tables raises PlanError."""
    info = CORNERS[corner]
    vdd = info.vdd if vdd is None else vdd
    table = _table(corner, tables)
    r_top, r_bottom = (passives.resistance(corner, *sizes.resistors[name]) for name in ("Rdiv1", "Rdiv2"))
    (w_ref, l_ref, _), (w_rep, l_rep, _) = (sizes.mos[name] for name in ("Mref", "Mrep"))

    # Mref carries IBIAS with its drain held down by the replica of M2, whose gate is M2's
    gate2 = vdd * r_bottom / (r_top + r_bottom)

    def balance(point):
        vref, drain = point
        return [(current(table, w_ref, l_ref, vref, drain, 0.0) - ibias) / ibias,
                (current(table, w_rep, l_rep, gate2 - drain, vref - drain, drain) - ibias) / ibias]

    try:
        found = root(balance, [0.65, 0.3], method="hybr", options={"xtol": 1e-10})
    except TableError as error:
        raise PlanError(f"no operating point of the mirror at {corner}, IBIAS {ibias * 1e6:g} uA: {error}") from None
    if not found.success or max(abs(value) for value in found.fun) > 1e-6:
        raise PlanError(f"no operating point of the mirror at {corner}, IBIAS {ibias * 1e6:g} uA: {found.message}")
    vref, replica = found.x
    _check_inside(table, "Mref", corner, ibias, vdd, vref, replica, 0.0)
    _check_inside(table, "Mrep", corner, ibias, vdd, gate2 - replica, vref - replica, replica)
    return vref, replica, gate2


def solve(sizes, corner, ibias, vdd=None, tables=gmid.DEFAULT_FOLDER):
    """The operating point of the stack, the mirror and the divider from the tables."""
    info = CORNERS[corner]
    vdd = info.vdd if vdd is None else vdd
    table = _table(corner, tables)
    sheet = info.tm2_rsheet
    r_ls, r_ld, r_ll = (dc_resistance(sizes.spirals[name], sheet) for name in ("Ls", "Ld", "LL"))
    r_load = passives.resistance(corner, *sizes.resistors["RL"])
    r_top, r_bottom = (passives.resistance(corner, *sizes.resistors[name]) for name in ("Rdiv1", "Rdiv2"))
    r_output = r_ll * r_load / (r_ll + r_load)
    (w1, l1, _), (w2, l2, _), (w3, l3, _) = (sizes.mos[name] for name in STACK)

    # the mirror comes first, because no change of the stack can move it
    vref, replica, gate2 = mirror(sizes, corner, ibias, vdd, tables)

    def stack(x, z):
        """M1's current for a drain voltage x, and M2's and M3's for it at M3's source z."""
        flowing = current(table, w1, l1, vref, x, 0.0)
        source1 = flowing * r_ls
        flowing = current(table, w1, l1, vref - source1, x - source1, source1)
        y = x + flowing * r_ld
        second = current(table, w2, l2, gate2 - y, z - y, y)
        output = vdd - flowing * r_output
        third = current(table, w3, l3, vdd - z, output - z, z)
        return flowing, source1, y, output, second, third

    def residual(point):
        flowing, _, _, _, second, third = stack(*point)
        return [(second - flowing) / flowing, (third - flowing) / flowing]

    try:
        solution = root(residual, [0.3, 0.62], method="hybr", options={"xtol": 1e-10})
    except TableError as error:
        raise PlanError(f"no operating point at {corner}, IBIAS {ibias * 1e6:g} uA: {error}") from None
    if not solution.success or max(abs(value) for value in solution.fun) > 1e-6:
        raise StackError(f"no operating point of the stack at {corner}, IBIAS {ibias * 1e6:g} uA: "
                         f"{solution.message}")
    x, z = solution.x
    flowing, source1, y, output, _, _ = stack(x, z)

    point = Operating(corner, ibias, vdd)
    point.nodes = dict(IBIAS=vref, r=replica, s1=source1, x=x, y=y, g2=gate2, vdiv=gate2, z=z, o=output, g=vref,
                       g3=vdd)
    point.divider_current = vdd / (r_top + r_bottom)
    biases = {
        "Mref": (vref, replica, 0.0, ibias),
        "Mrep": (gate2 - replica, vref - replica, replica, ibias),
        "M1": (vref - source1, x - source1, source1, flowing),
        "M2": (gate2 - y, z - y, y, flowing),
        "M3": (vdd - z, output - z, z, flowing),
    }
    for name, (vgs, vds, vsb, drain) in biases.items():
        w, l, fingers = sizes.mos[name]
        _check_inside(table, name, corner, ibias, vdd, vgs, vds, vsb)
        device = Device(name, w, l, fingers, vgs, vds, vsb, drain)
        device.vdsat = table.lookup("VDSAT", L=l, VDS=vds, VSB=vsb, VGS=vgs)
        point.devices[name] = device
    return point


def small_signal(table, device):
    """gm, gds, gmb, the five capacitances and gamma of a device at its operating point, for the whole width."""
    bias = dict(L=device.l, VDS=device.vds, VSB=device.vsb, VGS=device.vgs)
    width = device.w

    def per_width(figure):
        return width * table.lookup(figure, **bias)

    cgg, cgs, cgd, cdd, css, cds, cdg, csg, csd = (
        per_width(figure) for figure in ("CGG_W", "CGS_W", "CGD_W", "CDD_W", "CSS_W", "CDS_W", "CDG_W", "CSG_W",
                                         "CSD_W"))
    return dict(gm=per_width("GM_W"), gds=per_width("GDS_W"), gmb=per_width("GMB_W"), cgs=cgs, cgd=cgd,
                cgb=cgg - cgs - cgd, cdb=cdd - cgd - cds, csb=css - cgs - cds, cds=cds, cdg=cdg, csg=csg, csd=csd,
                gamma=table.lookup("GAMMA", **bias))


def nonlinear(table, device, vgs_steps=distortion.VGS_STEPS, vds_lines=distortion.VDS_LINES):
    """The Taylor series of a device's drain current in VGS and VDS at its operating point, for the whole width."""
    return distortion.fit(table, device.l, device.vgs, device.vds, device.vsb, device.w, vgs_steps, vds_lines)


SUPPLY_BIAS = 110e-6
HEADROOM_CORNERS = ("slow", "ss_cold")

# every DC point that the plan, the first cut and the refinement's model solve, as (corner, IBIAS, VDD)
PLAN_POINTS = tuple((corner, ibias, vdd) for corner in SPEC_CORNERS + CROSSINGS
                    for ibias, vdd in ((90e-6, None), (110e-6, None), (SUPPLY_BIAS, 1.2)))


def worst_supply(sizes, corners, tables=gmid.DEFAULT_FOLDER):
    """The greatest supply current at 1.2 V and 110 uA over the corners, and its corner."""
    points = {corner: solve(sizes, corner, SUPPLY_BIAS, 1.2, tables) for corner in corners}
    corner = max(points, key=lambda name: points[name].supply_current)
    return points[corner].supply_current, corner


def headroom(sizes, tables=gmid.DEFAULT_FOLDER, corners=HEADROOM_CORNERS, ibias=SUPPLY_BIAS):
    """The least VDS - VDsat of M1 and M2 over the corners, with the device and corner where it is least."""
    found = []
    for corner in corners:
        point = solve(sizes, corner, ibias, None, tables)
        for name in ("M1", "M2"):
            found.append((point.devices[name].headroom, name, corner))
    return min(found)


def covered(sizes, tables=gmid.DEFAULT_FOLDER, points=PLAN_POINTS):
    """The operating points at every point of the plan; the first that leaves the tables raises its PlanError."""
    return [solve(sizes, corner, ibias, vdd, tables) for corner, ibias, vdd in points]
