"""Unsalicided p+ poly resistor."""

import math

from vilmar.layout.primitives import Shapes, _box, _ceil, contact_row
from vilmar.layout.tech import LayoutError


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{name} = {value!r} is not a number")
    return float(value)


class Rppd:
    """An rppd drawn as straight bodies side by side, joined in series by Metal1 at alternate ends.

    Each body is GatPoly (marked PolyRes) under SalBlock, pSD and EXTBlock, with a contact head at
    either end. Segment 1 starts at P on the lower head and the last segment ends at M.
    """

    def __init__(self, tech, w, l, segments=1):
        self.tech = tech
        self.segment_length = self.check(tech, w, l, segments)
        self.w, self.l, self.segments = float(w), float(l), segments
        self.resistance = self.resistance_of(tech, w, l, segments)
        self.shapes = Shapes()
        self.ports = {}
        self._draw()

    @staticmethod
    def check(tech, w, l, segments=1):
        """Refuse a size the kit cannot draw and return the length of one segment in um."""
        w, l = _number("w", w), _number("l", l)
        if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
            raise LayoutError(f"segment count {segments!r} is not a whole number of at least 1")

        min_w = max(tech.rule("rppd_minW"), tech.rule("Rppd_a"))
        max_w = tech.rule("rppd_maxW")
        if w < min_w - 1e-9:
            raise LayoutError(f"w = {w:.10g} um is below the kit's rppd_minW of {min_w:.10g} um")
        if w > max_w + 1e-9:
            raise LayoutError(f"w = {w:.10g} um is above the kit's rppd_maxW of {max_w:.10g} um")
        tech.check_grid("w", w)

        min_l = max(tech.rule("rppd_minL"), tech.rule("Rppd_e"))
        max_l = tech.rule("rppd_maxL")
        if l < min_l - 1e-9:
            raise LayoutError(f"l = {l:.10g} um is below the kit's rppd_minL of {min_l:.10g} um")
        if l > max_l + 1e-9:
            raise LayoutError(f"l = {l:.10g} um is above the kit's rppd_maxL of {max_l:.10g} um")
        tech.check_grid("l", l)

        segment = l / segments
        if segment < min_l - 1e-9:
            raise LayoutError(
                f"segment length {segment:.10g} um (l = {l:.10g} um in {segments} segments) is below "
                f"the kit's rppd_minL of {min_l:.10g} um"
            )
        if not tech.on_grid(segment):
            raise LayoutError(
                f"segment length {segment:.10g} um (l = {l:.10g} um in {segments} segments) is off "
                f"the {tech.grid:.10g} um grid"
            )
        return round(segment, 6)

    @classmethod
    def resistance_of(cls, tech, w, l, segments=1):
        """Typical resistance in ohm of a size, from the kit's sheet and head values, without drawing it.

        Every segment counts its own two heads, as the kit's symbol does for one straight body. The
        Metal1 joins between segments add well under an ohm and are left out.
        """
        segment = cls.check(tech, w, l, segments)
        sheet = tech.rule("rppdG2_rspec")
        head = tech.rule("rppd_rzspec") / (w * 1e-6)
        width_offset = tech.rule("rppdG2_lwd")
        return segments * (2 * head + sheet * segment / (w + width_offset))

    def _draw(self):
        tech = self.tech
        d = tech.to_dbu
        grid = d(tech.grid)
        cut, cut_space = d(tech.rule("Cnt_a")), d(tech.rule("Cnt_b"))
        cut_in_poly = d(tech.rule("Cnt_d"))
        cut_to_block = d(tech.rule("Rppd_c"))
        m1_end = d(tech.rule("M1_c1"))
        m1_over_cut = max(m1_end, d(tech.rule("rppd_met_over_cont")))
        block_over_poly = d(tech.rule("Sal_c"))
        implant_over_poly = max(d(tech.rule("Rppd_b")), d(tech.rule("Rppd_d")))
        side_margin = max(implant_over_poly, block_over_poly)

        width, length = d(self.w), d(self.segment_length)
        head = cut_to_block + cut + cut_in_poly
        metal_overhang = m1_end - cut_in_poly
        gap = max(d(tech.rule("Gat_b")), d(tech.rule("rppd_minPS")), d(tech.rule("M1_b")) + 2 * metal_overhang)
        gap = _ceil(gap, grid)
        pitch = width + gap
        count = self.segments
        right = count * width + (count - 1) * gap

        # draw bodies and heads
        for index in range(count):
            x = index * pitch
            self.shapes.add("GatPoly", _box(x, -head, x + width, length + head))
            self.shapes.add("PolyRes", _box(x, 0, x + width, length))

        # block salicide over the bodies only, so the heads take silicide
        self.shapes.add("SalBlock", _box(-block_over_poly, 0, right + block_over_poly, length))

        # cover the whole resistor with pSD and EXTBlock
        outline = _box(-side_margin, -head - implant_over_poly, right + side_margin, length + head + implant_over_poly)
        self.shapes.add("pSD", outline)
        self.shapes.add("EXTBlock", outline)

        # place head contacts and Metal1, lower then upper
        heads = []
        least_area = tech.rule("M1_d") / tech.dbu**2
        for index in range(count):
            x = index * pitch
            columns = contact_row(x + cut_in_poly, x + width - cut_in_poly, cut, cut_space, grid)
            pair = []
            for low, direction in ((-cut_to_block - cut, -1), (length + cut_to_block, 1)):
                for column in columns:
                    self.shapes.add("Cont", _box(column, low, column + cut, low + cut))
                metal = _box(x + cut_in_poly - m1_end, low - m1_over_cut, x + width - cut_in_poly + m1_end,
                             low + cut + m1_over_cut)
                # lengthen a short head away from the body for the least Metal1 area
                grow = _ceil(least_area / metal.width(), grid) - metal.height()
                if grow > 0 and direction < 0:
                    metal = _box(metal.left, metal.bottom - grow, metal.right, metal.top)
                elif grow > 0:
                    metal = _box(metal.left, metal.bottom, metal.right, metal.top + grow)
                pair.append(metal)
            heads.append(pair)

        # join upper heads after odd segments and lower heads after even ones
        for index in range(count - 1):
            end = 1 - index % 2
            first, second = heads[index][end], heads[index + 1][end]
            self.shapes.add("Metal1", _box(first.left, first.bottom, second.right, first.top))

        # leave the two free heads as the ports
        plus, minus = heads[0][0], heads[count - 1][count % 2]
        self.shapes.add("Metal1", plus)
        self.shapes.add("Metal1", minus)
        self.ports = {"P": ("Metal1", plus), "M": ("Metal1", minus)}

    def insert(self, cell, offset=(0, 0)):
        self.shapes.insert(cell, self.tech, offset)
