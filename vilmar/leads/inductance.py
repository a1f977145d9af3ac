"""Partial inductance and resistance of straight leads, straps and via stacks."""

import functools
import math
import re
from typing import NamedTuple

import klayout.db as kdb
import mpmath

from vilmar.kit import Kit, KitError
from vilmar.layout import vias
from vilmar.layout.primitives import Shapes
from vilmar.layout.tech import LayoutError, Tech

# Sheet resistance in ohm/sq, the nominal style of the kit's Magic extraction file,
# and thickness in um, from the kit's EM cross-section for KLayout's xsection tool.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
THICKNESS = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
             "TopMetal1": 2.0, "TopMetal2": 3.0}

# mu0 / 4 pi in H/m, and one um in m
PERMEABILITY = 1e-7
METRE = 1e-6

# the kit's files that give via heights and the resistance of one cut
CROSS_SECTION = "libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs"
INTERCONNECT = "libs.tech/parasitics/itf/sg13g2_typ.itf"
HEIGHT_NAMES = {"Via1": "t_via1", "Via2": "t_via2", "Via3": "t_via3", "Via4": "t_via4",
                "TopVia1": "t_topvia1", "TopVia2": "t_topvia2"}
THICKNESS_NAMES = {"Metal1": "t_metal1", "Metal2": "t_metal2", "Metal3": "t_metal3", "Metal4": "t_metal4",
                   "Metal5": "t_metal5", "TopMetal1": "t_tm1", "TopMetal2": "t_tm2"}

FEEDS = ("end", "middle")


class Segment(NamedTuple):
    """One strap segment between two taps, each "feed" or a finger group's index."""

    start: object
    end: object
    inductance: float


class Strap(NamedTuple):
    segments: list
    effective: float


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{name} = {value!r} is not a positive number")
    return float(value)


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{name} = {value!r} is not a finite number")
    return float(value)


def thickness_of(layer):
    if layer not in THICKNESS:
        raise LayoutError(f"no thickness for layer {layer!r} (known: {', '.join(THICKNESS)})")
    return THICKNESS[layer]


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a long straight bar, sizes in um.

    The long-bar approximation after Grover's Inductance Calculations (straight conductors of
    rectangular section), 2e-7 l (ln(2l / (w + t)) + 1/2 + (w + t) / 3l), in the form with the end term
    (w + t) / 3l. It is off by more than a percent once the bar is shorter than about three times w + t;
    self_inductance holds at any length.
    """
    length, width, thickness = (positive(name, value) for name, value in
                                (("length", length), ("width", width), ("thickness", thickness)))
    section = (width + thickness) * METRE
    length *= METRE
    return 2 * PERMEABILITY * length * (math.log(2 * length / section) + 0.5 + section / (3 * length))


def _corner(x, y, z):
    """Hoer and Love's function, whose sixth mixed derivative (two in each axis) is 1 / r."""
    r = mpmath.sqrt(x * x + y * y + z * z)
    total = (x**4 + y**4 + z**4 - 3 * (x * x * y * y + y * y * z * z + z * z * x * x)) * r / 60
    for a, b, c in ((x, y, z), (y, z, x), (z, x, y)):
        # skip the terms whose factor vanishes where their log or atan has no value
        weight = (b * b * c * c / 4 - b**4 / 24 - c**4 / 24) * a
        if weight:
            total += weight * mpmath.asinh(a / mpmath.sqrt(b * b + c * c))
        if a and b and c:
            total -= a * b * c**3 / 6 * mpmath.atan(a * b / (c * r))
    return total


def _axis(size_a, size_b, offset):
    """The four corner distances along one axis and their signs, bar b starting at offset."""
    return ((offset + size_b, 1), (offset + size_b - size_a, -1), (offset, -1), (offset - size_a, 1))


def _box_mutual(size_a, size_b, offset):
    """Partial mutual inductance in H of two parallel bars, (length, width, thickness) in um.

    The exact closed form of Hoer and Love, Exact Inductance Equations for Rectangular Conductors
    with Applications to More Complicated Geometries, the equation for two parallel bars; a bar with
    itself gives its partial self-inductance, as Ruehli defines it in Inductance Calculations in a
    Complex Integrated Circuit Environment. Bar b's corner sits at offset (along, across, up) from
    bar a's.
    """
    # carry enough digits: the corner terms grow as the fifth power of the largest distance
    # and cancel down to the result, so a long thin bar loses about 5 digits a decade of aspect
    sizes = [*size_a, *size_b]
    span = max(sizes + [abs(value) for value in offset])
    digits = 20 + math.ceil(5 * math.log10(span / min(sizes)))
    with mpmath.workdps(digits):
        # sum the function over the corners
        axes = [_axis(*(mpmath.mpf(value) for value in triple)) for triple in zip(size_a, size_b, offset)]
        total = mpmath.mpf(0)
        for x, sign_x in axes[0]:
            for y, sign_y in axes[1]:
                for z, sign_z in axes[2]:
                    total += sign_x * sign_y * sign_z * _corner(x, y, z)
        areas = size_a[1] * size_a[2] * size_b[1] * size_b[2]
        return float(PERMEABILITY * METRE * total / areas)


def self_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight rectangular bar, sizes in um, exact at any aspect ratio."""
    size = tuple(positive(name, value) for name, value in
                 (("length", length), ("width", width), ("thickness", thickness)))
    return _box_mutual(size, size, (0.0, 0.0, 0.0))


def _filament(x, distance):
    """Second antiderivative along the axis of 1 / r between two parallel filaments."""
    return x * math.asinh(x / distance) - math.hypot(x, distance)


def mutual_parallel(length_a, length_b, offset, distance):
    """Partial mutual inductance in H of two parallel filaments, sizes in um.

    Grover's formula for parallel filaments of unequal length, from Inductance Calculations, the chapter
    on straight filaments. Filament b starts offset um along the axis from the start of filament a (any
    sign; overlap allowed), both carrying current the same way, at centre distance distance.
    """
    length_a, length_b = positive("length_a", length_a), positive("length_b", length_b)
    offset, distance = finite("offset", offset), positive("distance", distance)
    total = sum(sign * _filament(x, distance) for x, sign in _axis(length_a, length_b, offset))
    return PERMEABILITY * METRE * total


def mutual_bars(length, width, thickness, spacing):
    """Partial mutual inductance in H of two equal bars side by side at an edge spacing, sizes in um.

    Exact, by Hoer and Love's closed form for the two bars (no filament or mean-distance approximation).
    """
    size = tuple(positive(name, value) for name, value in
                 (("length", length), ("width", width), ("thickness", thickness)))
    spacing = positive("spacing", spacing)
    return _box_mutual(size, size, (0.0, size[1] + spacing, 0.0))


def _piece(piece):
    """Layer, width, length and thickness of one (layer, width, length) piece."""
    try:
        layer, width, length = piece
    except (TypeError, ValueError):
        raise LayoutError(f"piece {piece!r} is not (layer, width, length)") from None
    return layer, positive("width", width), positive("length", length), thickness_of(layer)


def path_inductance(pieces):
    """Inductance in H of straight (layer, width, length) pieces in series, sizes in um.

    The pieces are taken to turn at right angles, where partial mutual inductance is zero, so the
    path is the sum of its pieces' self-inductances. Parallel pieces of one path are not looked for.
    """
    pieces = list(pieces)
    if not pieces:
        raise LayoutError("a path needs at least one piece")
    total = 0.0
    for piece in pieces:
        _, width, length, thickness = _piece(piece)
        total += self_inductance(length, width, thickness)
    return total


def loop_inductance(send, back, spacing):
    """Loop inductance in H of a send and a return run side by side, L_send + L_back - 2 M.

    Each run is (layer, width, length) in um; both start at the same end, edge spacing um apart
    across their width. Runs on two metals sit at their heights in the kit's cross-section.
    """
    send_layer, send_width, send_length, send_thickness = _piece(send)
    back_layer, back_width, back_length, back_thickness = _piece(back)
    spacing = positive("spacing", spacing)
    send_size = (send_length, send_width, send_thickness)
    back_size = (back_length, back_width, back_thickness)
    rise = _elevation(back_layer) - _elevation(send_layer) if send_layer != back_layer else 0.0
    mutual = _box_mutual(send_size, back_size, (0.0, send_width + spacing, rise))
    return self_inductance(*send_size) + self_inductance(*back_size) - 2 * mutual


def _kit_value(text, name, path):
    match = re.search(rf"^\s*{name}\s*=\s*([0-9.]+)\s*$", text, re.MULTILINE)
    if not match:
        raise KitError(f"{path} gives no {name}")
    return float(match.group(1))


@functools.cache
def kit_stack():
    """The kit's rules, and from its files each cut layer's height in um and resistance in ohm
    and each metal's thickness in um."""
    tech = Tech(Kit())
    path = tech.kit.file(CROSS_SECTION)
    text = path.read_text()
    heights = {cut: _kit_value(text, name, path) for cut, name in HEIGHT_NAMES.items()}
    thicknesses = {metal: _kit_value(text, name, path) for metal, name in THICKNESS_NAMES.items()}
    path = tech.kit.file(INTERCONNECT)
    text = path.read_text()
    cuts = {}
    for cut in vias.CUTS:
        match = re.search(rf"^\s*VIA\s+{cut}\s*\{{[^}}]*\bRPV\s*=\s*([0-9.]+)", text, re.MULTILINE)
        if not match:
            raise KitError(f"{path} gives no resistance for {cut}")
        cuts[cut] = float(match.group(1))
    return tech, heights, thicknesses, cuts


def _elevation(metal):
    """Height in um of a metal's bottom over Metal1's bottom."""
    thickness_of(metal)
    _, heights, _, _ = kit_stack()
    below = vias.METALS[:vias.METALS.index(metal)]
    return sum(THICKNESS[layer] + heights[cut] for layer, cut in zip(below, vias.CUTS))


def stack_height(bottom, top):
    """Height in um of a via stack from the middle of one metal to the middle of another."""
    return _elevation(top) - _elevation(bottom) + (thickness_of(top) - thickness_of(bottom)) / 2


def via_stack(bottom, top, side, depth=None):
    """Inductance in H and resistance in ohm of a via stack from one metal to another, side by depth um.

    The stack is square unless a depth is given. It is a solid bar of its footprint from the middle of the
    bottom metal to the middle of the top one. Its resistance is that of the cuts the layout draws in the
    footprint, in parallel on each cut layer, with the metals crossed through their thickness in series.
    """
    side = positive("side", side)
    depth = side if depth is None else positive("depth", depth)
    metals, cuts = vias.stack_layers(bottom, top)
    if not cuts:
        raise LayoutError(f"a via stack from {bottom} to {top} has no cut")
    tech, _, _, cut_ohms = kit_stack()

    # size the bar
    inductance = self_inductance(stack_height(bottom, top), side, depth)

    # count the cuts as drawn
    tech.check_grid("side", side)
    tech.check_grid("depth", depth)
    counts = vias.via_stack(tech, Shapes(), kdb.Box(0, 0, tech.to_dbu(side), tech.to_dbu(depth)), bottom, top)
    ohms = sum(cut_ohms[cut] / counts[cut] for cut in cuts)

    # cross the metals
    for metal in metals:
        share = 0.5 if metal in (bottom, top) else 1.0
        ohms += SHEET[metal] * THICKNESS[metal] * share * THICKNESS[metal] / (side * depth)
    return inductance, ohms


def _taps(length, groups, feed):
    """Each side of the feed as (group, distance from the feed) pairs, nearest first.

    A group draws its current at the middle of its share of the strap.
    """
    pitch = length / groups
    if feed == "end":
        return [[(index, (index + 0.5) * pitch) for index in range(groups)]]
    half = groups // 2
    return [[(index, length / 2 - (index + 0.5) * pitch) for index in reversed(range(half))],
            [(index, (index + 0.5) * pitch - length / 2) for index in range(half, groups)]]


def distributed_strap(length, width, thickness, groups, feed):
    """Segments and effective inductance in H of a strap that collects current evenly along its length.

    The strap of length um is split into groups equal shares, one finger group each, fed from one "end"
    (group 0 next to the feed) or the "middle" (an even count, groups 0 to groups/2 - 1 on one side).
    Each group draws its current at the middle of its share, so the segments run from the feed to the
    nearest tap and on from tap to tap. A segment's inductance is its share of the whole strap's
    partial self-inductance by length: the mutual inductance between the strap's parts is spread
    evenly, so the uniform strap is L/3 from one end and L/12 from the middle, and the ladder of
    segments reaches that as the groups grow, L (1/3 + 1/6 n^2) from an end.
    """
    length, width, thickness = (positive(name, value) for name, value in
                                (("length", length), ("width", width), ("thickness", thickness)))
    if isinstance(groups, bool) or not isinstance(groups, int) or groups < 1:
        raise LayoutError(f"groups = {groups!r} is not a positive whole number")
    if feed not in FEEDS:
        raise LayoutError(f"feed {feed!r} is not one of {', '.join(FEEDS)}")
    if feed == "middle" and groups % 2:
        raise LayoutError(f"a strap fed from the middle needs an even group count, not {groups}")
    per_length = self_inductance(length, width, thickness) / length

    # walk each side of the feed
    segments = []
    effective = 0.0
    for taps in _taps(length, groups, feed):
        start, reach = "feed", 0.0
        for count, (index, distance) in enumerate(taps):
            inductance = per_length * (distance - reach)
            segments.append(Segment(start, index, inductance))
            # weigh by the share of current still flowing
            effective += inductance * ((len(taps) - count) / groups) ** 2
            start, reach = index, distance
    return Strap(segments, effective)


def resistance(length, width, layer):
    """DC resistance in ohm of a bar on one metal, sizes in um."""
    if layer not in SHEET:
        raise LayoutError(f"no sheet resistance for layer {layer!r}")
    return SHEET[layer] * positive("length", length) / positive("width", width)
