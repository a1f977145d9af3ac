"""MOS and substrate-tie ring on klayout.db."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from vilmar.layout.tech import LayoutError

MOS_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def _box(x0, y0, x1, y1):
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _ceil(value, grid):
    """The least multiple of the grid at or above a length in database units."""
    return math.ceil(value / grid - 1e-9) * grid


def contact_row(start, stop, size, space, grid):
    """Lower edges of the most cuts of one size that fit in [start, stop], centred on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = ((stop - start - used) // 2) // grid * grid
    return [start + offset + index * (size + space) for index in range(count)]


@dataclass
class Shapes:
    """Boxes and polygons drawn by one primitive, by layer name, in database units."""

    layers: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)

    def add(self, layer, shape):
        self.layers.setdefault(layer, []).append(shape)

    def on(self, layer):
        return self.layers.get(layer, [])

    def bbox(self):
        total = kdb.Box()
        for shapes in self.layers.values():
            for shape in shapes:
                total += shape.bbox()
        return total

    def label(self, layer, box, text):
        """A pin shape and a text on a metal, as the kit's decks and Magic read them."""
        self.add(f"{layer}.pin", box)
        self.texts.append((f"{layer}.text", box.center(), text))

    def insert(self, cell, tech, offset=(0, 0)):
        shift = kdb.Trans(kdb.Vector(*offset))
        for name, shapes in self.layers.items():
            index = cell.layout().layer(*tech.layer(name))
            for shape in shapes:
                cell.shapes(index).insert(shape.transformed(shift))
        for name, point, text in self.texts:
            index = cell.layout().layer(*tech.layer(name))
            cell.shapes(index).insert(kdb.Text(text, shift * kdb.Trans(kdb.Vector(point.x, point.y))))


class Mos:
    """A multi-finger thin-oxide MOS with a gate strap, a drain bus on Metal1 and a source bus on Metal2.

    The gate strap runs below the channel and the drain bus above it, so no drain metal crosses the gate.
    The source reaches its bus on Metal2 over the gate strap. A PMOS gets its NWell and an n+ well tie
    above the drain bus.
    """

    def __init__(self, tech, device, w, l, fingers, bus=1.0):
        if device not in MOS_DEVICES:
            raise LayoutError(f"device {device!r} is not one of {', '.join(MOS_DEVICES)}")
        kind = MOS_DEVICES[device]
        self.tech = tech
        self.device = device
        self.kind = kind
        if isinstance(fingers, bool) or not isinstance(fingers, int):
            raise LayoutError(f"finger count {fingers!r} is not a whole number")
        for name, value in (("w", w), ("l", l), ("bus", bus)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LayoutError(f"{name} = {value!r} is not a number")

        max_fingers = int(tech.rule(f"{kind}_maxNG"))
        if not 1 <= fingers <= max_fingers:
            raise LayoutError(f"finger count {fingers} is outside 1 to {max_fingers}")
        min_l, max_l = tech.rule(f"{kind}_minL"), tech.rule(f"{kind}_maxL")
        if not min_l - 1e-9 <= l <= max_l + 1e-9:
            raise LayoutError(f"l = {l:g} um is outside {min_l:g} to {max_l:g} um")
        tech.check_grid("l", l)

        finger = w / fingers
        contact_width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
        min_finger = max(tech.rule(f"{kind}_minW"), contact_width)
        max_finger = tech.rule(f"{kind}_maxW")
        if finger < min_finger - 1e-9:
            raise LayoutError(
                f"finger width {finger:g} um (w = {w:g} um over {fingers} fingers) is below {min_finger:g} um, "
                "the least that holds a source or drain contact"
            )
        if finger > max_finger + 1e-9:
            raise LayoutError(f"finger width {finger:g} um is above the kit's {max_finger:g} um")
        if not tech.on_grid(finger):
            raise LayoutError(
                f"finger width {finger:g} um (w = {w:g} um over {fingers} fingers) is off the {tech.grid:g} um grid"
            )
        tech.check_grid("bus", bus)
        min_bus = max(tech.rule("M1_a"), tech.rule("V1_a") + 2 * tech.rule("V1_c1"))
        if bus < min_bus - 1e-9:
            raise LayoutError(f"bus = {bus:g} um is below {min_bus:g} um")

        self.w, self.l, self.fingers, self.finger = w, l, fingers, finger
        self.bus = bus
        self.shapes = Shapes()
        self.ports = {}
        self._draw()

    def _draw(self):
        tech = self.tech
        d = tech.to_dbu
        grid = d(tech.grid)
        cut, cut_space = d(tech.rule("Cnt_a")), d(tech.rule("Cnt_b"))
        cut_in_active = d(tech.rule("Cnt_c"))
        cut_in_poly = d(tech.rule("Cnt_d"))
        cut_poly_to_active = d(tech.rule("Cnt_e"))
        cut_to_gate = d(tech.rule("Cnt_f"))
        endcap = d(tech.rule("Gat_c"))
        m1_end = d(tech.rule("M1_c1"))
        m1_space = max(d(tech.rule("M1_b")), d(tech.rule("M1_e")))
        via, via_space = d(tech.rule("V1_a")), d(tech.rule("V1_b"))
        via_in_m1, via_in_m1_end = d(tech.rule("V1_c")), d(tech.rule("V1_c1"))
        via_in_m2, via_in_m2_end = d(tech.rule("Mn_c")), d(tech.rule("Mn_c1"))
        m2_width = max(d(tech.rule("Mn_a")), via + 2 * via_in_m2)
        m1_column = max(d(tech.rule("M1_a")), cut + 2 * d(tech.rule("M1_c")), via + 2 * via_in_m1)
        m1_column += (m1_column - cut) % (2 * grid)

        width, length = d(self.finger), d(self.l)
        outer = max(cut_in_active + cut + cut_to_gate, d(tech.rule("Act_c")))
        between = 2 * cut_to_gate + cut
        pitch = length + between
        fingers = self.fingers
        active_length = 2 * outer + fingers * length + (fingers - 1) * between

        # active and gate fingers
        self.shapes.add("Activ", _box(0, 0, active_length, width))
        gates = [outer + index * pitch for index in range(fingers)]

        # source and drain contact columns
        cut_rows = contact_row(cut_in_active, width - cut_in_active, cut, cut_space, grid)
        columns = [outer - cut_to_gate - cut + index * pitch for index in range(fingers + 1)]
        column_low = cut_rows[0] - m1_end
        column_high = cut_rows[-1] + cut + m1_end
        # lengthen short columns for a via and the least Metal1 area
        least_area = tech.rule("M1_d") / tech.dbu**2
        least_span = max(via + 2 * via_in_m1_end, _ceil(least_area / m1_column, grid))
        if column_high - column_low < least_span:
            grow = least_span - (column_high - column_low)
            column_low -= (grow // 2) // grid * grid
            column_high = column_low + least_span
        for x in columns:
            for y in cut_rows:
                self.shapes.add("Cont", _box(x, y, x + cut, y + cut))

        # gate strap below the channel
        strap_cut_high = min(column_low - m1_space - m1_end, -endcap - cut_in_poly, -cut_poly_to_active)
        strap_cut_low = strap_cut_high - cut
        poly_low = strap_cut_low - cut_in_poly
        gate_cuts = [g + length // 2 - cut // 2 for g in gates]
        gate_cuts = [x // grid * grid for x in gate_cuts]
        for g in gates:
            self.shapes.add("GatPoly", _box(g, poly_low, g + length, width + endcap))
        poly_left = min(gates[0], gate_cuts[0] - cut_in_poly)
        poly_right = max(gates[-1] + length, gate_cuts[-1] + cut + cut_in_poly)
        self.shapes.add("GatPoly", _box(poly_left, poly_low, poly_right, strap_cut_high + cut_in_poly))
        for x in gate_cuts:
            self.shapes.add("Cont", _box(x, strap_cut_low, x + cut, strap_cut_high))
        gate_m1 = _box(gate_cuts[0] - m1_end, strap_cut_low - m1_end, gate_cuts[-1] + cut + m1_end, strap_cut_high + m1_end)
        least_length = _ceil(least_area / gate_m1.height(), grid)
        if gate_m1.width() < least_length:
            gate_m1 = _box(gate_m1.right - least_length, gate_m1.bottom, gate_m1.right, gate_m1.top)
        self.shapes.add("Metal1", gate_m1)

        # drain columns up to the drain bus
        drain_bus_low = column_high + m1_space
        drain_bus = _box(0, drain_bus_low, active_length, drain_bus_low + d(self.bus))
        source_columns = columns[0::2]
        drain_columns = columns[1::2]
        m2_low = gate_m1.bottom - d(self.bus)
        for x in columns:
            left = x + cut // 2 - m1_column // 2
            if x in drain_columns:
                self.shapes.add("Metal1", _box(left, column_low, left + m1_column, drain_bus_low))
                continue
            self.shapes.add("Metal1", _box(left, column_low, left + m1_column, column_high))
            vias = contact_row(column_low + via_in_m1_end, column_high - via_in_m1_end, via, via_space, grid)
            via_left = x + cut // 2 - via // 2
            for y in vias:
                self.shapes.add("Via1", _box(via_left, y, via_left + via, y + via))
            m2_left = x + cut // 2 - m2_width // 2
            self.shapes.add("Metal2", _box(m2_left, m2_low, m2_left + m2_width, vias[-1] + via + via_in_m2_end))
        self.shapes.add("Metal1", drain_bus)

        # source bus on Metal2 below the gate strap
        first = source_columns[0] + cut // 2 - m2_width // 2
        source_bus = _box(first, m2_low, active_length - first, m2_low + d(self.bus))
        self.shapes.add("Metal2", source_bus)
        self.ports = {"G": ("Metal1", gate_m1), "D": ("Metal1", drain_bus), "S": ("Metal2", source_bus)}

        if self.kind == "pmos":
            self._draw_well(active_length, width, drain_bus)

    def _draw_well(self, active_length, width, drain_bus):
        tech = self.tech
        d = tech.to_dbu
        grid = d(tech.grid)
        cut, cut_space = d(tech.rule("Cnt_a")), d(tech.rule("Cnt_b"))
        cut_in_active = d(tech.rule("Cnt_c"))
        m1_space = max(d(tech.rule("M1_b")), d(tech.rule("M1_e")))
        gate_in_psd = d(tech.rule("pSD_i"))
        active_in_psd = d(tech.rule("pSD_c"))
        psd = _box(-active_in_psd, -gate_in_psd, active_length + active_in_psd, width + gate_in_psd)
        self.shapes.add("pSD", psd)

        # n+ well tie above the drain bus
        tie_height = max(d(tech.rule("Act_a")), cut + 2 * cut_in_active)
        tie_low = max(drain_bus.top + m1_space, psd.top + d(tech.rule("pSD_d1")), width + d(tech.rule("Act_b")))
        tie = _box(0, tie_low, active_length, tie_low + tie_height)
        self.shapes.add("Activ", tie)
        for x in contact_row(cut_in_active, active_length - cut_in_active, cut, cut_space, grid):
            self.shapes.add("Cont", _box(x, tie_low + cut_in_active, x + cut, tie_low + cut_in_active + cut))
        self.shapes.add("Metal1", tie)
        self.ports["B"] = ("Metal1", tie)

        well_margin = max(d(tech.rule("NW_c")), d(tech.rule("NW_e")))
        self.shapes.add("NWell", _box(-well_margin, -well_margin, active_length + well_margin, tie.top + well_margin))

    def insert(self, cell, offset=(0, 0)):
        self.shapes.insert(cell, self.tech, offset)


class SubstrateRing:
    """A closed p+ substrate-tie ring on Activ with contacts and Metal1 around an inner box."""

    def __init__(self, tech, inner, width=None):
        d = tech.to_dbu
        self.tech = tech
        min_width = self.width_for_rows(tech, 1)
        if width is None:
            width = min_width
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
            raise LayoutError(f"ring width {width!r} is not a number")
        if width < min_width - 1e-9:
            raise LayoutError(f"ring width {width:g} um is below {min_width:g} um, the least that holds a contact")
        tech.check_grid("ring width", width)
        psd_margin = tech.rule("pSD_c1")
        min_inner = max(tech.rule("Act_b"), tech.rule("M1_b"), tech.rule("pSD_b") + 2 * psd_margin,
                        math.sqrt(tech.rule("pSD_l")) + 2 * psd_margin, math.sqrt(tech.rule("Act_e")))
        for side, size in (("width", inner.width()), ("height", inner.height())):
            if size * tech.dbu < min_inner - 1e-9:
                raise LayoutError(f"ring inner {side} {size * tech.dbu:g} um is below {min_inner:g} um")
            tech.check_grid(f"ring inner {side}", size * tech.dbu)
        self.width = width
        self.inner = inner
        self.outer = inner.enlarged(d(width), d(width))
        self.shapes = Shapes()
        self._draw()

    @staticmethod
    def width_for_rows(tech, rows):
        """The least ring width that holds rows of contacts side by side."""
        cut, space = tech.rule("Cnt_a"), tech.rule("Cnt_b")
        width = rows * cut + (rows - 1) * space + 2 * tech.rule("Cnt_c")
        width = max(width, tech.rule("Act_a"), tech.rule("M1_a"), tech.rule("pSD_a") - 2 * tech.rule("pSD_c1"))
        return tech.snap_up(width)

    def _draw(self):
        tech = self.tech
        d = tech.to_dbu
        grid = d(tech.grid)
        cut, cut_in_active = d(tech.rule("Cnt_a")), d(tech.rule("Cnt_c"))
        width = d(self.width)
        inner, outer = self.inner, self.outer
        ring = kdb.Region(outer) - kdb.Region(inner)
        for layer in ("Activ", "Metal1"):
            for polygon in ring.each():
                self.shapes.add(layer, polygon)
        margin = d(tech.rule("pSD_c1"))
        for polygon in (kdb.Region(outer.enlarged(margin, margin)) - kdb.Region(inner.enlarged(-margin, -margin))).each():
            self.shapes.add("pSD", polygon)

        rows = contact_row(cut_in_active, width - cut_in_active, cut, d(tech.rule("Cnt_b")), grid)
        space = d(tech.rule("Cnt_b1")) if len(rows) > tech.rule("Cnt_b1_nr") else d(tech.rule("Cnt_b"))

        # bottom and top sides over the whole length
        along = contact_row(outer.left + cut_in_active, outer.right - cut_in_active, cut, space, grid)
        for y0 in (outer.bottom, inner.top):
            for y in rows:
                for x in along:
                    self.shapes.add("Cont", _box(x, y0 + y, x + cut, y0 + y + cut))

        # left and right sides between them
        low = outer.bottom + rows[-1] + cut + space
        high = inner.top + rows[0] - space
        along = contact_row(low, high, cut, space, grid)
        for x0 in (outer.left, inner.right):
            for x in rows:
                for y in along:
                    self.shapes.add("Cont", _box(x0 + x, y, x0 + x + cut, y + cut))

    def insert(self, cell, offset=(0, 0)):
        self.shapes.insert(cell, self.tech, offset)
