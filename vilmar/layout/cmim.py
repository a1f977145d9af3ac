"""MIM capacitor on klayout.db."""

import math

import klayout.db as kdb

from vilmar.kit import KitError
from vilmar.layout.primitives import Shapes, _box, contact_row
from vilmar.layout.tech import LayoutError
from vilmar.layout.vias import least_stack_width, via_stack

SI_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def si_value(tech, name):
    """One value of the kit's tech JSON in SI units, such as '1.5m' for 1.5e-3 F/m2.

    Tech.rule reads a trailing 'm' as millimetres and cannot read 'p' or 'f', so the capacitance
    values of cmim are parsed here.
    """
    try:
        value = tech.params[name]
    except KeyError:
        raise KitError(f"the kit's tech JSON has no value {name}") from None
    text = str(value).strip()
    scale = SI_SUFFIXES.get(text[-1:].lower(), None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise KitError(f"{name} = {value!r} in the kit's tech JSON is not a number") from None


def _number(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{what} = {value!r} is not a number")
    if value <= 0:
        raise LayoutError(f"{what} = {value!r} is not a positive value")
    return float(value)


def _farads(value):
    if abs(value) < 1e-12:
        return f"{value * 1e15:.6g} fF"
    return f"{value * 1e12:.6g} pF"


def _um(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


class Cmim:
    """A cap_cmim with both plates brought down to Metal2 beside the plate.

    The MIM plate sits with its lower left corner at the origin. The top plate (PLUS) leaves on a
    TopMetal1 tab to the right, and the bottom plate (MINUS) on a Metal5 tab to the left.
    """

    def __init__(self, tech, w, l):
        self.tech = tech
        w, l = _number("w", w), _number("l", l)

        # check the plate against the kit's limits
        least = max(tech.rule("cmim_minLW"), tech.rule("Mim_a"))
        most = tech.rule("cmim_maxLW")
        for name, value in (("w", w), ("l", l)):
            if value < least - 1e-9:
                raise LayoutError(f"{name} = {_um(value)} um is below {_um(least)} um (cmim_minLW)")
            if value > most + 1e-9:
                raise LayoutError(f"{name} = {_um(value)} um is above {_um(most)} um (cmim_maxLW)")
            tech.check_grid(name, value)
        area = w * l
        least_area, most_area = tech.rule("Mim_f"), tech.rule("Mim_g")
        if area < least_area - 1e-9:
            raise LayoutError(f"plate area {area:g} um2 ({_um(w)} x {_um(l)} um) is below {least_area:g} um2 (Mim_f)")
        if area > most_area + 1e-9:
            raise LayoutError(f"plate area {area:g} um2 ({_um(w)} x {_um(l)} um) is above {most_area:g} um2 (Mim_g)")
        capacitance = self.capacitance_of(tech, w, l)
        least_c, most_c = si_value(tech, "cmim_minC"), si_value(tech, "cmim_maxC")
        if capacitance < least_c * (1 - 1e-9):
            raise LayoutError(f"capacitance {_farads(capacitance)} of {_um(w)} x {_um(l)} um is below "
                              f"{_farads(least_c)} (cmim_minC)")
        if capacitance > most_c * (1 + 1e-9):
            raise LayoutError(f"capacitance {_farads(capacitance)} of {_um(w)} x {_um(l)} um is above "
                              f"{_farads(most_c)} (cmim_maxC)")

        self.w, self.l = w, l
        self.capacitance = capacitance
        self.shapes = Shapes()
        self.ports = {}
        self._draw()

    @staticmethod
    def capacitance_of(tech, w, l):
        """Capacitance in F of a w by l um plate, from the area and perimeter values of the kit."""
        area = si_value(tech, "cmim_caspec") * w * l * 1e-12
        perimeter = si_value(tech, "cmim_cpspec") * 2 * (w + l) * 1e-6
        return area + perimeter

    @classmethod
    def for_capacitance(cls, tech, farads):
        """The square plate on the grid with the least capacitance at or above a value in F."""
        farads = _number("capacitance", farads)
        least_c, most_c = si_value(tech, "cmim_minC"), si_value(tech, "cmim_maxC")
        if not least_c * (1 - 1e-9) <= farads <= most_c * (1 + 1e-9):
            raise LayoutError(f"capacitance {_farads(farads)} is outside {_farads(least_c)} to {_farads(most_c)} "
                              "(cmim_minC to cmim_maxC)")

        # start from the smallest legal square
        grid = tech.grid
        least = max(tech.rule("cmim_minLW"), tech.rule("Mim_a"), math.sqrt(tech.rule("Mim_f")))
        first = math.ceil(least / grid - 1e-6)

        # solve the quadratic, then walk to the exact grid step
        area_c = si_value(tech, "cmim_caspec") * 1e-12
        edge_c = 4 * si_value(tech, "cmim_cpspec") * 1e-6
        side = (-edge_c + math.sqrt(edge_c**2 + 4 * area_c * farads)) / (2 * area_c)
        steps = max(first, math.ceil(side / grid))

        def meets(count):
            side = round(count * grid, 6)
            return cls.capacitance_of(tech, side, side) >= farads * (1 - 1e-12)

        while steps > first and meets(steps - 1):
            steps -= 1
        while not meets(steps):
            steps += 1
        side = round(steps * grid, 6)
        reached = cls.capacitance_of(tech, side, side)
        if reached > most_c * (1 + 1e-9):
            raise LayoutError(f"the least square plate that holds {_farads(farads)} ({_um(side)} um) gives "
                              f"{_farads(reached)}, above {_farads(most_c)} (cmim_maxC)")
        return cls(tech, side, side)

    def _draw(self):
        tech = self.tech
        d = tech.to_dbu
        grid = d(tech.grid)
        width, length = d(self.w), d(self.l)

        # draw the MIM and the Metal5 bottom plate
        mim = kdb.Box(0, 0, width, length)
        bottom_plate = mim.enlarged(d(tech.rule("Mim_c")), d(tech.rule("Mim_c")))
        self.shapes.add("MIM", mim)
        self.shapes.add("Metal5", bottom_plate)
        self.plate = mim

        # fill the MIM with Vmim
        cut, space = d(tech.rule("TV1_a")), d(tech.rule("TV1_b"))
        in_mim, in_top = d(tech.rule("Mim_d")), d(tech.rule("TV1_d"))
        xs = self._cut_row(width, cut, space, in_mim, in_top, grid)
        ys = self._cut_row(length, cut, space, in_mim, in_top, grid)
        for x in xs:
            for y in ys:
                self.shapes.add("Vmim", _box(x, y, x + cut, y + cut))
        self.vmim_cuts = len(xs) * len(ys)

        # cover the cuts with the top plate, at least TM1_a wide
        cuts = _box(xs[0], ys[0], xs[-1] + cut, ys[-1] + cut)
        top_plate = mim + cuts.enlarged(in_top, in_top)
        top_plate = self._widen(top_plate, d(tech.rule("TM1_a")), grid)
        self.shapes.add("TopMetal1", top_plate)

        # Keep both stacks beyond the widest Metal5 space from the bottom plate. Being at least
        # Mim_c + Mn_b from the MIM, this also meets Magic's 'spacing mimcap via4/m5' for every Via4.
        metal5_space = max(d(tech.rule(name)) for name in ("Mn_b", "Mn_e", "Mn_f"))
        clearance = d(tech.rule("Mim_c")) + metal5_space
        side = d(least_stack_width(tech, "Metal2", "TopMetal1"))

        # Run both stacks along the whole top plate, because a lone TopVia1 and a few Via2 to Via4
        # cuts would add ohms in series with the capacitor.
        band = self._widen(_box(0, top_plate.bottom, side, top_plate.top), side, grid)
        low, high = band.bottom, band.top

        # bring the top plate down to Metal2 on the right
        plus = _box(width + clearance, low, width + clearance + side, high)
        self.port_cuts = {"PLUS": via_stack(tech, self.shapes, plus, "Metal2", "TopMetal1")}
        self.shapes.add("TopMetal1", _box(top_plate.left, low, plus.right, high))

        # bring the bottom plate down to Metal2 on the left
        minus = _box(-clearance - side, low, -clearance, high)
        self.port_cuts["MINUS"] = via_stack(tech, self.shapes, minus, "Metal2", "Metal5")
        self.shapes.add("Metal5", _box(minus.left, low, mim.left, high))

        self.ports = {"PLUS": ("Metal2", plus), "MINUS": ("Metal2", minus)}

    @staticmethod
    def _cut_row(length, cut, space, in_mim, in_top, grid):
        """Cut positions along one side, with the top plate's enclosure kept inside the MIM where it fits."""
        margin = max(in_mim, in_top)
        row = contact_row(margin, length - margin, cut, space, grid)
        if not row:
            # Fall back to the MIM enclosure alone on a plate narrower than TV1_a + 2 TV1_d. The top
            # plate then reaches past the MIM edge over the bottom plate, as in the kit's PCell.
            row = contact_row(in_mim, length - in_mim, cut, space, grid)
        return row

    @staticmethod
    def _widen(box, least, grid):
        grow_x = max(0, least - box.width())
        grow_y = max(0, least - box.height())
        left = (grow_x // 2) // grid * grid
        bottom = (grow_y // 2) // grid * grid
        return _box(box.left - left, box.bottom - bottom, box.right + grow_x - left, box.top + grow_y - bottom)

    def insert(self, cell, offset=(0, 0)):
        self.shapes.insert(cell, self.tech, offset)
