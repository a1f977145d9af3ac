"""Device sizes read back from a layout."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from vilmar.netlist import NetlistError, read_subckt, spice_number

MOS_KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = {
    "sg13_lv_nmos": ("w", "l", "ng"),
    "sg13_lv_pmos": ("w", "l", "ng"),
    "rppd": ("w", "l"),
    "cap_cmim": ("w", "l"),
    "inductor": ("w", "s", "d", "nr_r"),
}
COUNTS = ("ng", "nr_r")


class ReadbackError(ValueError):
    """A layout or schematic whose devices cannot be read back."""


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _describe(kind, sizes):
    if kind == "cap_cmim":
        return f"cap_cmim {_um(sizes['w'])} x {_um(sizes['l'])} um"
    words = [kind]
    for key in SIZES[kind]:
        value = sizes.get(key)
        if value is None:
            continue
        words.append(f"{key}={value}" if key in COUNTS else f"{key}={_um(value)}")
    return " ".join(words)


@dataclass
class Device:
    """One device found in the layout, its sizes in um under the schematic's parameter names.

    parts holds the (width, length) of every MOS finger or rppd segment, and where is the centre
    of the device in um.
    """

    kind: str
    sizes: dict
    where: tuple
    parts: list = field(default_factory=list)

    def describe(self):
        text = _describe(self.kind, self.sizes)
        if self.kind in MOS_KINDS:
            widths = sorted({width for width, _ in self.parts})
            lengths = sorted({length for _, length in self.parts})
            span = "/".join(_um(width) for width in widths)
            text += f" (fingers {span} x {'/'.join(_um(length) for length in lengths)} um)"
        elif self.kind == "rppd" and len(self.parts) > 1:
            text += f" (in {len(self.parts)} segments)"
        elif self.kind == "inductor" and self.sizes["nr_r"] == 1:
            text += " (one turn has no s)"
        return f"{text} at ({_um(self.where[0])}, {_um(self.where[1])}) um"


@dataclass
class Expected:
    """One device instance of the schematic, named by its path through the hierarchy, sizes in um."""

    name: str
    kind: str
    sizes: dict

    def describe(self):
        text = _describe(self.kind, self.sizes)
        if self.kind in MOS_KINDS and self.sizes["ng"] > 1:
            text += f" (fingers {_um(self.sizes['w'] / self.sizes['ng'])} um)"
        return text


@dataclass
class Match:
    """Schematic instances paired with drawn devices, and a line for each that did not pair."""

    pairs: list
    mismatches: list

    @property
    def ok(self):
        return not self.mismatches


class _Flat:
    """One cell of a GDS file with its layers read through the hierarchy."""

    def __init__(self, path, name, tech):
        path = Path(path)
        if not path.exists():
            raise ReadbackError(f"{path} does not exist")
        if not path.is_file():
            raise ReadbackError(f"{path} is not a file")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            message = (str(error).splitlines() or [type(error).__name__])[0].removesuffix(" in Layout.read")
            raise ReadbackError(f"cannot read {path} ({message})") from None
        if not layout.has_cell(name):
            tops = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
            raise ReadbackError(f"{path} has no cell {name} (its top cells: {tops})")
        cell = layout.cell(name)
        if cell.bbox().empty():
            raise ReadbackError(f"cell {name} in {path} is empty")
        self.path, self.name, self.tech = path, name, tech
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu

    def region(self, name):
        index = self.layout.find_layer(kdb.LayerInfo(*self.tech.layer(name)))
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index))

    def um(self, value):
        return round(value * self.dbu, 6)

    def where(self, box):
        centre = box.center()
        return (self.um(centre.x), self.um(centre.y))

    def at(self, box):
        x, y = self.where(box)
        return f"({_um(x)}, {_um(y)}) um"


def _covers(region, box):
    """Whether a region covers a box entirely, or touches it at all."""
    inside = region & kdb.Region(box)
    return (kdb.Region(box) - region).is_empty(), not inside.is_empty()


def _strips(box):
    """The four one-unit strips just outside a box's sides: top, bottom, left, right."""
    return (kdb.Box(box.left, box.top, box.right, box.top + 1),
            kdb.Box(box.left, box.bottom - 1, box.right, box.bottom),
            kdb.Box(box.left - 1, box.bottom, box.left, box.top),
            kdb.Box(box.right, box.bottom, box.right + 1, box.top))


def _transistors(drawn):
    active = drawn.region("Activ").merged()
    poly = drawn.region("GatPoly").merged()
    well = drawn.region("NWell").merged()
    thick = drawn.region("ThickGateOx")
    channels = active & poly
    found = []
    for area in active.each():
        own = channels & kdb.Region(area)
        if own.is_empty():
            continue
        at = drawn.at(area.bbox())

        # kind from the well
        if not (kdb.Region(area) & thick).is_empty():
            raise ReadbackError(f"the MOS at {at} is under ThickGateOx, which is no sg13_lv device")
        outside = kdb.Region(area) - well
        if not outside.is_empty() and not (kdb.Region(area) & well).is_empty():
            raise ReadbackError(f"the Activ of the MOS at {at} lies partly in NWell")
        kind = "sg13_lv_pmos" if outside.is_empty() else "sg13_lv_nmos"

        # each finger along its gate
        fingers = []
        for channel in own.each():
            box = channel.bbox()
            if not channel.is_box():
                raise ReadbackError(f"the gate over Activ at {drawn.at(box)} is not a rectangle")
            touched = [_covers(poly, strip)[1] for strip in _strips(box)]
            across, along = touched[0] or touched[1], touched[2] or touched[3]
            if across == along:
                raise ReadbackError(f"the gate over Activ at {drawn.at(box)} leaves the Activ on no side "
                                    "or on two crossing sides")
            width, length = (box.height(), box.width()) if across else (box.width(), box.height())
            position = box.center().x if across else box.center().y
            fingers.append((position, drawn.um(width), drawn.um(length)))
        fingers.sort()

        parts = [(width, length) for _, width, length in fingers]
        sizes = {"w": round(sum(width for width, _ in parts), 6), "l": max(length for _, length in parts),
                 "ng": len(parts)}
        found.append(Device(kind, sizes, drawn.where(area.bbox()), parts))
    return found


@dataclass
class _Segment:
    box: kdb.Box
    width: int
    length: int
    heads: list


def _segments(drawn):
    """Every rppd body as the kit's deck finds it, with its width, length and the two heads at its ends."""
    poly = drawn.region("GatPoly").merged()
    marked = drawn.region("PolyRes").merged()
    bodies = marked & drawn.region("pSD") & drawn.region("SalBlock")
    bodies = (bodies - drawn.region("nSD.block") - drawn.region("nSD")).merged()
    stray = (marked & poly) - bodies
    if not stray.is_empty():
        raise ReadbackError(f"PolyRes over GatPoly at {drawn.at(stray.bbox())} is no rppd body "
                            "(an rppd needs pSD and SalBlock over it and no nSD)")
    heads = poly.interacting(bodies) - bodies

    segments = []
    for body in bodies.each():
        box = body.bbox()
        at = drawn.at(box)
        if not body.is_box():
            raise ReadbackError(f"the rppd body at {at} is not a rectangle")
        if not (kdb.Region(body) - poly).is_empty():
            raise ReadbackError(f"the rppd body at {at} is not all on GatPoly")
        own = heads.interacting(kdb.Region(body))
        sides = [_covers(own, strip) for strip in _strips(box)]
        ends = [covered for covered, _ in sides]
        touched = [touch for _, touch in sides]
        if ends[0] and ends[1] and not touched[2] and not touched[3]:
            width, length = box.width(), box.height()
        elif ends[2] and ends[3] and not touched[0] and not touched[1]:
            width, length = box.height(), box.width()
        else:
            raise ReadbackError(f"the rppd body at {at} has no GatPoly head across each of two opposite ends")
        if own.count() != 2:
            raise ReadbackError(f"the rppd body at {at} has {own.count()} GatPoly heads, not 2")
        segments.append(_Segment(box, width, length, list(own.each())))
    return segments


def _resistors(drawn):
    segments = _segments(drawn)
    contacts = drawn.region("Cont")
    metal = drawn.region("Metal1").merged()
    blocked = drawn.region("Via1") + drawn.region("Metal1.pin")

    # Metal1 over the contacts of each head
    reached = {}
    for index, segment in enumerate(segments):
        for head in segment.heads:
            cuts = contacts.interacting(kdb.Region(head))
            for polygon in metal.interacting(cuts).each():
                reached.setdefault(polygon, []).append((index, head))

    # A Metal1 piece that joins two heads of two bodies and reaches nothing else is taken for a series
    # join, so the bodies read as one folded rppd. Two schematic resistors in series with a node of
    # their own would read as one too.
    group = list(range(len(segments)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    for polygon, ends in reached.items():
        if len(ends) != 2 or ends[0][0] == ends[1][0]:
            continue
        piece = kdb.Region(polygon)
        under = contacts.interacting(piece)
        own = under.interacting(kdb.Region([head for _, head in ends]))
        if not blocked.interacting(piece).is_empty() or under.count() != own.count():
            continue
        first, second = root(ends[0][0]), root(ends[1][0])
        if first == second:
            raise ReadbackError(f"rppd bodies at {drawn.at(polygon.bbox())} are joined in a loop")
        group[second] = first

    # one device per chain of bodies
    chains = {}
    for index in range(len(segments)):
        chains.setdefault(root(index), []).append(segments[index])
    found = []
    for chain in chains.values():
        outline = kdb.Box()
        for segment in chain:
            outline += segment.box
        widths = sorted({segment.width for segment in chain})
        if len(widths) > 1:
            listed = ", ".join(_um(drawn.um(width)) for width in widths)
            raise ReadbackError(f"the rppd bodies joined in series at {drawn.at(outline)} differ in width "
                                f"({listed} um)")
        parts = [(drawn.um(segment.width), drawn.um(segment.length)) for segment in chain]
        sizes = {"w": parts[0][0], "l": drawn.um(sum(segment.length for segment in chain)), "segments": len(chain)}
        found.append(Device("rppd", sizes, drawn.where(outline), parts))
    return found


def _capacitors(drawn):
    excluded = drawn.region("IND") + drawn.region("IND.pin") + drawn.region("PWell.block")
    found = []
    for plate in drawn.region("MIM").merged().each():
        box = plate.bbox()
        if not plate.is_box():
            raise ReadbackError(f"the MIM at {drawn.at(box)} is not a rectangle, so it has no w and l")
        if not excluded.interacting(kdb.Region(plate)).is_empty():
            raise ReadbackError(f"the MIM at {drawn.at(box)} meets IND or PWell.block, where the kit's deck "
                                "takes it for no cap_cmim")
        found.append(Device("cap_cmim", {"w": drawn.um(box.width()), "l": drawn.um(box.height())}, drawn.where(box)))
    return found


def _cut(metal, frame, horizontal):
    """The spans of metal along the straight line through the middle of a frame, left or below the middle first."""
    centre = frame.center()
    if horizontal:
        line = kdb.Edge(frame.left - 1, centre.y, frame.right + 1, centre.y)
    else:
        line = kdb.Edge(centre.x, frame.bottom - 1, centre.x, frame.top + 1)
    spans = []
    for edge in (kdb.Edges([line]) & metal).merged().each():
        if horizontal:
            spans.append((min(edge.x1, edge.x2), max(edge.x1, edge.x2)))
        else:
            spans.append((min(edge.y1, edge.y2), max(edge.y1, edge.y2)))
    return sorted(spans), centre.x if horizontal else centre.y


def _read_spiral(metal, frame, turns, horizontal):
    """Track width, spacing and inner diameter in database units along one cut, or None where the cut does not read."""
    spans, middle = _cut(metal, frame, horizontal)
    low = [span for span in spans if span[1] <= middle]
    high = [span for span in spans if span[0] >= middle]
    if len(low) != turns or len(high) != turns or len(low) + len(high) != len(spans):
        return None
    widths = {stop - start for start, stop in spans}
    gaps = {upper[0] - lower[1] for side in (low, high) for lower, upper in zip(side, side[1:])}
    if len(widths) != 1 or len(gaps) > 1:
        return None
    return widths.pop(), (gaps.pop() if gaps else None), high[0][0] - low[-1][1]


def _spirals(drawn):
    metal = drawn.region("TopMetal2")
    found = []
    for marker in drawn.region("IND").merged().each():
        frame = marker.bbox()
        at = drawn.at(frame)
        inside = (metal & kdb.Region(marker)).merged()
        if inside.is_empty():
            raise ReadbackError(f"the IND marker at {at} holds no TopMetal2")

        # The kit's deck counts the TopMetal2 pieces in the marker as turns. A cut through the
        # marker's middle must then cross every turn once on each side, on the straight sides where
        # the track is exactly w wide.
        turns = inside.count()
        readings = [_read_spiral(inside, frame, turns, horizontal) for horizontal in (True, False)]
        readings = [reading for reading in readings if reading is not None]
        if not readings:
            raise ReadbackError(f"the TopMetal2 in the IND marker at {at} does not read as a spiral of {turns} "
                                "turns: no cut through the marker's middle crosses each turn on both sides with "
                                "one track width and one spacing")
        width, space, diameter = readings[0]

        # take the narrowest track and the closest tracks anywhere in the marker, measured as the deck measures them
        narrow = inside.width_check(width, False, kdb.Metrics.Projection, None, 10)
        width = min([width, *(pair.distance() for pair in narrow.each() if pair.distance() > 0)])
        if space is not None:
            close = inside.space_check(space, False, kdb.Metrics.Projection)
            space = min([space, *(pair.distance() for pair in close.each())])
        sizes = {"w": drawn.um(width), "s": None if space is None else drawn.um(space), "d": drawn.um(diameter),
                 "nr_r": turns}
        found.append(Device("inductor", sizes, drawn.where(frame)))
    return found


def devices(gds, cell, tech):
    """Every MOS, rppd, cap_cmim and inductor in a cell and the cells it places, read from the drawn shapes.

    Returns Device records sorted by kind and place. A MOS is the Activ its gates cross, so a
    substrate or well tie (Activ with no gate) is no device.
    """
    drawn = _Flat(gds, cell, tech)
    found = _transistors(drawn) + _resistors(drawn) + _capacitors(drawn) + _spirals(drawn)
    return sorted(found, key=lambda device: (device.kind, device.where))


def _whole(instance, key, default=None):
    if key not in instance.params and default is not None:
        return default
    value = instance.number(key)
    if value != int(value) or value < 1:
        raise ReadbackError(f"{instance.name} has {key} = {instance.params[key]}, "
                            "which is not a whole number of at least 1")
    return int(value)


def _schematic_sizes(instance, model):
    sizes = {}
    for key in SIZES[model]:
        if key == "ng":
            sizes[key] = _whole(instance, key, 1)
        elif key == "nr_r":
            sizes[key] = _whole(instance, key)
        else:
            sizes[key] = round(instance.number(key) * 1e6, 6)
    return sizes


def _expand(netlist, name, prefix, found, above):
    if name.lower() in above:
        raise ReadbackError(f"subcircuit {name} of {netlist} places itself")
    subckt = read_subckt(netlist, name)
    for instance in subckt.instances.values():
        label = prefix + instance.name
        copies = 1
        if "m" in instance.params:
            copies = spice_number(instance.params["m"])
            if copies != int(copies) or copies < 1:
                raise ReadbackError(f"{label} has m = {instance.params['m']}, "
                                    "which is not a whole number of at least 1")
            copies = int(copies)
        names = [label] if copies == 1 else [f"{label}[{index}]" for index in range(copies)]

        model = instance.model.lower()
        if model in SIZES:
            sizes = _schematic_sizes(instance, model)
            found.extend(Expected(each, model, dict(sizes)) for each in names)
            continue
        for each in names:
            try:
                _expand(netlist, instance.model, each + "/", found, above | {name.lower()})
            except NetlistError as error:
                if f"has no subcircuit {instance.model}" not in str(error):
                    raise
                raise ReadbackError(f"{label} is a {instance.model}, which is no device the read-back knows "
                                    f"and no subcircuit of {netlist}") from None


def schematic_devices(netlist, name):
    """The device instances of a subcircuit and of the subcircuits it places, sizes in um."""
    found = []
    _expand(Path(netlist), name, "", found, frozenset())
    return found


def _near(first, second, tolerance):
    return abs(first - second) < tolerance


def _fits(item, device, tolerance):
    if item.kind != device.kind:
        return False
    wanted, drawn = item.sizes, device.sizes
    if item.kind in MOS_KINDS:
        finger = wanted["w"] / wanted["ng"]
        return drawn["ng"] == wanted["ng"] and all(
            _near(width, finger, tolerance) and _near(length, wanted["l"], tolerance) for width, length in device.parts)
    if item.kind == "rppd":
        return all(_near(width, wanted["w"], tolerance) for width, _ in device.parts) and \
            _near(drawn["l"], wanted["l"], tolerance)
    if item.kind == "cap_cmim":
        sides = zip(sorted((wanted["w"], wanted["l"])), sorted((drawn["w"], drawn["l"])))
        return all(_near(first, second, tolerance) for first, second in sides)
    if drawn["nr_r"] != wanted["nr_r"]:
        return False
    keys = ("w", "d") if wanted["nr_r"] == 1 else ("w", "s", "d")
    return all(_near(drawn[key], wanted[key], tolerance) for key in keys)


def _key(kind, sizes):
    """Sizes in a fixed order for sorting and for the distance between two devices; a plate's sides smaller first."""
    values = [sizes[key] if sizes.get(key) is not None else -1.0 for key in SIZES[kind]]
    if kind == "cap_cmim":
        values.sort()
    return tuple(float(value) for value in values)


def _distance(item, device):
    pairs = zip(_key(item.kind, item.sizes), _key(device.kind, device.sizes))
    return sum(abs(first - second) for first, second in pairs)


def match(found, expected, tech):
    """Pair each schematic instance with one drawn device of its kind and sizes.

    A size fits when it is closer than half a grid step, so a size one step off never fits. Every MOS
    finger must be w / ng wide and l long, every segment of an rppd w wide with the segments' lengths
    adding up to l, and a plate's two sides may be either way round. Devices of one kind and size are
    interchangeable. Whatever does not pair gets a line in mismatches: a schematic instance beside the
    nearest unpaired drawn device of its kind, then the rest on their own.
    """
    tolerance = tech.grid / 2
    wanted = sorted(expected, key=lambda item: (item.kind, _key(item.kind, item.sizes), item.name))
    drawn = sorted(found, key=lambda device: (device.kind, _key(device.kind, device.sizes), device.where))
    options = [[index for index, device in enumerate(drawn) if _fits(item, device, tolerance)] for item in wanted]

    # largest pairing by augmenting paths
    owner = {}

    def claim(index, seen):
        for option in options[index]:
            if option in seen:
                continue
            seen.add(option)
            if option not in owner or claim(owner[option], seen):
                owner[option] = index
                return True
        return False

    for index in range(len(wanted)):
        claim(index, set())
    pairs = sorted(((wanted[index], drawn[option]) for option, index in owner.items()), key=lambda pair: pair[0].name)

    # the nearest leftovers of one kind side by side
    lonely = [index for index in range(len(wanted)) if index not in owner.values()]
    spare = [index for index in range(len(drawn)) if index not in owner]
    near = sorted((_distance(wanted[first], drawn[second]), first, second)
                  for first in lonely for second in spare if wanted[first].kind == drawn[second].kind)
    mismatches = []
    for _, first, second in near:
        if first in lonely and second in spare:
            mismatches.append(f"{wanted[first].name}: schematic {wanted[first].describe()}, "
                              f"drawn {drawn[second].describe()}")
            lonely.remove(first)
            spare.remove(second)
    mismatches += [f"{wanted[index].name}: schematic {wanted[index].describe()}, not drawn" for index in lonely]
    mismatches += [f"drawn {drawn[index].describe()}, in no schematic instance" for index in spare]
    return Match(pairs, mismatches)


def compare(gds, cell, netlist, subckt, tech):
    """Read a cell's devices back and match them against a subcircuit of the schematic netlist."""
    return match(devices(gds, cell, tech), schematic_devices(netlist, subckt), tech)
