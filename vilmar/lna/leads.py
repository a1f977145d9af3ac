"""Leads of the drawn LNA"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from vilmar.extract import ExtractError, _texts, read_layout, shunt_names
from vilmar.leads.inductance import mutual_parallel, path_inductance, resistance, stack_height, via_stack
from vilmar.layout.tech import LayoutError
from vilmar.netlist import Instance, NetlistError, read_subckt, spice_number
from vilmar.spiral import LumpedModel, Spiral, SpiralError

BLOCK = "lna"

# a lead below this share of the inductance of the spiral on its node is left out
SHARE = 0.02

# TopMetal2 sheet of the tt corner; a spiral's inductance does not depend on it
SHEET = 0.011

# layers on which the drawn GDS must equal the generator's redraw, so that the leads read from the generator are drawn
COMPARED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# finger groups of M1 along its source bus
GROUPS = 8

# the straps of M1, which are not plain leads
SOURCE_BUS = "M1's source bus"
GATE_STRAP = "M1's gate strap"


class LeadsError(RuntimeError):
    """The leads netlist cannot be written as asked, so none is written."""


@dataclass(frozen=True)
class Lead:
    """Where a lead goes: the spiral on its node, and the terminals on its far side as (device, net) of the schematic."""

    node: str
    spiral: str
    far: tuple


# Each drawn lead, the spiral its 2% threshold is taken from (None where its node has no spiral, so it is always
# put in) and the terminals it detaches onto a node of its own. RL joins LL's LB and Rb2 joins M2's gate in the
# drawing, so they move with them.
LEADS = {
    "RFIN to Cin": Lead("rfin_cin", None, (("Cin1", "RFIN"), ("Cin2", "RFIN"))),
    "a: Cin to Lg": Lead("a_lg", "Lg", (("Lg", "a"),)),
    "g: M1 to Lg": Lead("g_lg", "Lg", (("Lg", "g"),)),
    "s1: M1's source to Ls": Lead("s1_ls", "Ls", (("Ls", "s1"),)),
    SOURCE_BUS: Lead("s1_bus", "Ls", (("M1", "s1"),)),
    GATE_STRAP: Lead("g_strap", "Lg", (("M1", "g"),)),
    "Ls to RFIN's ground pin": Lead("vss_ls", "Ls", (("Ls", "VSS"),)),
    "x: M1 to Ld": Lead("x_ld", "Ld", (("Ld", "x"),)),
    "x: to Cd1 and Cd2": Lead("x_cd", "Ld", (("Cd1", "x"), ("Cd2", "x"))),
    "y: Ld to M2's sources": Lead("y_ld", "Ld", (("Ld", "y"),)),
    "g2: Cd to M2": Lead("g2_m2", None, (("M2", "g2"), ("Rb2", "g2"))),
    "o: M3 to Cout": Lead("o_cout", "LL", (("Cout1", "o"), ("Cout2", "o"))),
    "o: LL to the o wire": Lead("o_ll", "LL", (("LL", "o"), ("RL", "o"))),
    "o2: Cout to Lout": Lead("o2_lout", "Lout", (("Lout", "o2"),)),
    "RFOUT: Lout to the pin": Lead("rfout_lout", "Lout", (("Lout", "RFOUT"),)),
    "VDD: the pin to LL": Lead("vdd_ll", "LL", (("LL", "VDD"),)),
}

# the ports of the ground pins beside RFIN and RFOUT in the returns netlist
RETURN_PORTS = ("VSS_IN", "VSS_OUT")

# The generator stacks each ground pin beside RFIN and RFOUT from Metal3 up to its TopMetal2, GROUND_WIDTH wide;
# the lower pin beside RFIN is as tall as Ls's ground strap, those beside RFOUT are square.
PIN_STACK = ("Metal3", "TopMetal2")

# Send and return pairs drawn side by side, as (lead, the lead it runs beside). Ls's ground strap runs left under
# M1's source bus, which carries the same current right to Ls's LA lead. Every parallel pair of pieces of the wide
# ground is found from their places.
SIDE_BY_SIDE = (("Ls to RFIN's ground pin", "M1's source bus"),)

# the wide ground is Metal1 to Metal3 in parallel; its inductance is taken as one bar on Metal3
GROUND_LAYERS = ("Metal1", "Metal2", "Metal3")

# The devices whose ground terminal lands on the wide ground at a drawn point, as (device, terminal, ground node).
# Every other VSS terminal (bias, substrate, spiral shunts, Magic's C) stays on the VSS pin.
RETURNED = (
    ("M1", "bulk", "ground_pin_in"),
    ("Cbyp1", "VSS", "ground_bypass"),
    ("Cbyp2", "VSS", "ground_bypass"),
    ("M2", "bulk", "ground_m2"),
    ("M3", "bulk", "ground_m3"),
    ("Cdec", "VSS", "ground_cdec"),
)

# size parameters that find a drawn device of a schematic one; an rppd is drawn in segments, so only its width
SIZES = {"inductor": ("w", "s", "d", "nr_r"), "cap_cmim": ("w", "l"), "rppd": ("w",), "sg13_lv_nmos": ("w", "l", "ng")}


def lead_figures(pieces):
    """Partial self-inductance in H and resistance in ohm of straight pieces in series."""
    # take a strapped stack ("Metal2 to TopMetal2") as its top metal, which carries most of the current
    metal = [(layer.split()[-1], width, length) for layer, width, length in pieces]
    return path_inductance(metal), sum(resistance(length, width, layer) for layer, width, length in metal)


def spiral_inductance(instance):
    """The lumped model's inductance of a schematic spiral, in H."""
    try:
        geometry = Spiral(instance.number("w") * 1e6, instance.number("s") * 1e6, instance.number("d") * 1e6,
                          round(instance.number("nr_r")))
        return LumpedModel(geometry, SHEET).ls
    except (NetlistError, SpiralError) as error:
        raise LeadsError(f"spiral {instance.name}: {error}") from None


@dataclass
class Placed:
    """A lead's figures and whether it is put in."""

    name: str
    lead: Lead
    layers: str
    widths: tuple
    length: float
    inductance: float
    resistance: float
    spiral_inductance: float = 0.0
    put_in: bool = True

    @property
    def threshold(self):
        return SHARE * self.spiral_inductance


@dataclass
class Strap:
    """M1's source bus: finger groups at their places along it, fed at one point."""

    length: float
    width: float
    layer: str
    feed: float
    fingers: list
    inductance: float = 0.0
    resistance: float = 0.0
    stack: tuple = ()
    left: float = 0.0
    middle: float = 0.0

    @property
    def centres(self):
        total, start, found = sum(self.fingers), 0, []
        for count in self.fingers:
            found.append(self.length * (start + count / 2) / total)
            start += count
        return found

    def segments(self):
        """The strap's pieces between neighbouring places, as (from, to, length, L, R, fingers beyond the piece).

        A place is a group's centre (its index) or the feed ("feed"). Each piece has the strap's inductance and
        resistance per length.
        """
        places = sorted([(centre, index) for index, centre in enumerate(self.centres)] + [(self.feed, "feed")],
                        key=lambda place: place[0])
        feed = next(number for number, (_, key) in enumerate(places) if key == "feed")
        pieces = []
        for number, ((start, first), (stop, second)) in enumerate(zip(places, places[1:]), 1):
            span = stop - start
            if span <= 0:
                continue
            side = range(number, len(places)) if number > feed else range(0, number)
            beyond = sum(self.fingers[key] for _, key in (places[index] for index in side) if key != "feed")
            pieces.append((first, second, span, self.inductance * span / self.length,
                           self.resistance * span / self.length, beyond))
        return pieces

    def risers(self):
        """Each group's share of the via stack under the bus, as (L, R), or none where the strap has no stack."""
        if not self.stack:
            return []
        total = sum(self.fingers)
        # take each share on the drawing grid, as via_stack counts its cuts
        return [via_stack(*self.stack, self.width, round(self.length * count / total / 0.005) * 0.005)
                for count in self.fingers]

    def runs(self):
        """Each segment's run along x, from its left place to its right one."""
        places = dict(enumerate(self.centres), feed=self.feed)
        return [Run(f"strap{number}", "x", self.middle, self.left + places[first], self.left + places[second])
                for number, (first, second, *_) in enumerate(self.segments(), 1)]

    def at_feed(self):
        """Groups whose centre is the feed, so that their source is the feed itself."""
        return [index for index, centre in enumerate(self.centres) if abs(centre - self.feed) < 1e-9]

    def effective(self):
        """Inductance and resistance seen from the feed when every finger draws the same current."""
        total = sum(self.fingers)
        inductance = sum(piece[3] * (piece[5] / total) ** 2 for piece in self.segments())
        resistance = sum(piece[4] * (piece[5] / total) ** 2 for piece in self.segments())
        return inductance, resistance


def split_fingers(fingers, groups=GROUPS):
    """Finger counts of the groups, as near equal as whole fingers allow."""
    if fingers < 1 or fingers != int(fingers):
        raise LeadsError(f"{fingers} fingers cannot be split into groups")
    groups = min(groups, int(fingers))
    return [int(fingers) // groups + (1 if index < int(fingers) % groups else 0) for index in range(groups)]


def source_strap(block, fingers, groups=GROUPS):
    """M1's source bus as the generator draws it, fed where Ls's LA lead meets it."""
    x0, y0, x1, y1 = block.edges("M1", "S")
    if x1 - x0 <= y1 - y0:
        raise LeadsError(f"M1's source bus from ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) does not run along x")
    feed = (block.edges("Ls", "LA")[0] + block.edges("Ls", "LA")[2]) / 2 - x0
    if not 0 <= feed <= x1 - x0:
        raise LeadsError(f"Ls's LA lead meets M1's source bus {feed:g} um from its left end, off the bus")
    layer = block.leads.get(SOURCE_BUS, [("", 0, 0)])[0][0]
    if not layer:
        raise LeadsError(f"the generator draws no {SOURCE_BUS}")
    # the stack the generator draws over the whole bus, from its lower metal up to TopMetal2
    bottom, _, top = layer.partition(" to ")
    strap = Strap(x1 - x0, y1 - y0, layer, feed, split_fingers(fingers, groups), stack=(bottom, top) if top else (),
                  left=x0, middle=(y0 + y1) / 2)
    strap.inductance, strap.resistance = lead_figures([(layer, strap.width, strap.length)])
    return strap


@dataclass(frozen=True)
class Run:
    """Where an inductor runs straight: its axis, its place across it, and its ends along it from its first node to
    its second."""

    inductor: str
    axis: str
    across: float
    start: float
    end: float

    @property
    def length(self):
        return abs(self.end - self.start)


@dataclass
class Ground:
    """A piece of the return path between two of its nodes: a stretch of the wide ground or a pin's via stack.

    A stretch runs along its run; a stack (bottom and top metal) is as tall as length, width by depth um.
    """

    name: str
    first: str
    second: str
    length: float
    width: float
    inductance: float = 0.0
    resistance: float = 0.0
    run: Run = None
    depth: float = 0.0
    stack: tuple = ()

    def label(self):
        return f"{self.name}: {self.first} to {self.second}"


@dataclass(frozen=True)
class Coupling:
    """Mutual inductance M in H between two inductors that run side by side, and their overlap and distance in um."""

    first: str
    second: str
    mutual: float
    overlap: float
    distance: float


def mutual_of(first, second):
    """Signed mutual inductance in H of two runs, as a coupling, or None where they do not run side by side.

    Runs side by side lie on one axis at a distance across it and overlap along it. The sign is that of currents
    flowing from each run's first node to its second: a send and its return that both run one way get M > 0, and
    their opposite currents take 2 M off the loop.
    """
    if first.axis != second.axis:
        return None
    distance = abs(first.across - second.across)
    low_a, high_a = sorted((first.start, first.end))
    low_b, high_b = sorted((second.start, second.end))
    overlap = min(high_a, high_b) - max(low_a, low_b)
    # skip pieces of one strip, which share their metal
    if distance <= 0 or overlap <= 0:
        return None
    mutual = mutual_parallel(high_a - low_a, high_b - low_b, low_b - low_a, distance)
    if (first.end > first.start) != (second.end > second.start):
        mutual = -mutual
    return Coupling(first.inductor, second.inductor, mutual, overlap, distance)


def ground_pins(tech, gds):
    """The VSS pins of the built GDS: (x, y) of those on TopMetal2 at the RF ports, and the one on Metal3."""
    try:
        layout, top = read_layout(gds)
    except ExtractError as error:
        raise LeadsError(str(error)) from None
    top_pins = [(point.x * layout.dbu, point.y * layout.dbu) for text, point in _texts(layout, top, tech, "TopMetal2.text")
                if text == "VSS"]
    supply = [(point.x * layout.dbu, point.y * layout.dbu) for text, point in _texts(layout, top, tech, "Metal3.text")
              if text == "VSS"]
    if len(supply) != 1:
        raise LeadsError(f"{gds} has {len(supply)} VSS pins on Metal3, not one")
    return top_pins, supply[0]


def ground_mesh(tech, block, dims, gds):
    """The wide ground as the generator draws it: rails, side strips and the VSS strip, between the return points."""
    from vilmar.layout.block import RAIL, RAIL_GAP, SIDE_STRIP

    pins, supply = ground_pins(tech, gds)
    right = dims["right"]
    left_pins = sorted(y for x, y in pins if x < right / 2)
    right_pins = sorted(y for x, y in pins if x > right / 2)
    if len(left_pins) != 2 or len(right_pins) != 2:
        raise LeadsError(f"{gds} has {len(left_pins)} ground pins beside RFIN and {len(right_pins)} beside RFOUT, "
                         "not two each")
    low = dims["bottom"] + RAIL_GAP + RAIL / 2
    high = dims["top"] - RAIL_GAP - RAIL / 2
    left, far = SIDE_STRIP / 2, right - SIDE_STRIP / 2

    def centre(*names):
        return sum((block.edges(name, "BOX")[0] + block.edges(name, "BOX")[2]) / 2 for name in names) / len(names)

    # places along the low rail and the high rail, from the left strip to the right strip
    low_rail = sorted([(SIDE_STRIP / 2, "ground_left_low"), (centre("Cbyp1", "Cbyp2"), "ground_bypass"),
                       (supply[0], "ground_strip"), (centre("M2a", "M2b"), "ground_m2"),
                       (right - SIDE_STRIP / 2, "ground_right_low")])
    high_rail = sorted([(SIDE_STRIP / 2, "ground_left_high"), (centre("M3a", "M3b"), "ground_m3"),
                        (centre("Cdec"), "ground_cdec"), (right - SIDE_STRIP / 2, "ground_right_high")])
    # each stretch from its first end to its second, as (first, second, width, axis, across, start, end)
    stretches = [(a, b, RAIL, "x", y, x0, x1) for rail, y in ((low_rail, low), (high_rail, high))
                 for (x0, a), (x1, b) in zip(rail, rail[1:])]
    stretches += [
        ("ground_left_low", "ground_left_high", SIDE_STRIP, "y", left, low, high),
        ("ground_right_low", "ground_right_high", SIDE_STRIP, "y", far, low, high),
        # RFIN's lower pin, where Ls returns, up the left strip; the upper pin is tied to it at the bench
        ("ground_left_high", "ground_pin_in", SIDE_STRIP, "y", left, high, left_pins[0]),
        ("ground_strip", "VSS", RAIL, "y", supply[0], low, supply[1]),
    ]
    # RFOUT's two pins either side of the high rail's end, both on VSS_OUT
    stretches += [("ground_right_high", f"ground_pin_out{number}", SIDE_STRIP, "y", far, high, y)
                  for number, y in enumerate(right_pins, 1)]
    pieces = []
    for number, (first, second, width, axis, across, start, end) in enumerate(stretches, 1):
        name = f"ground{number}"
        piece = Ground(name, first, second, abs(end - start), width, run=Run(name, axis, across, start, end))
        if piece.length <= 0:
            raise LeadsError(f"the ground from {piece.first} to {piece.second} has no length")
        piece.inductance = lead_figures([(GROUND_LAYERS[-1], piece.width, piece.length)])[0]
        piece.resistance = 1 / sum(1 / resistance(piece.length, piece.width, layer) for layer in GROUND_LAYERS)
        pieces.append(piece)

    # stack each pin down to the wide ground
    from vilmar.layout.block import GROUND_WIDTH

    strap = block.leads.get("Ls to RFIN's ground pin", [("", 0, 0)])[0][1]
    if not strap:
        raise LeadsError("the generator draws no Ls to RFIN's ground pin, so RFIN's ground pin has no size")
    stacks = [("ground_pin_in", "VSS_IN", strap)]
    stacks += [(f"ground_pin_out{number}", "VSS_OUT", GROUND_WIDTH) for number in range(1, len(right_pins) + 1)]
    for number, (first, second, depth) in enumerate(stacks, 1):
        piece = Ground(f"stack{number}", first, second, stack_height(*PIN_STACK), GROUND_WIDTH, depth=depth,
                       stack=PIN_STACK)
        piece.inductance, piece.resistance = via_stack(*PIN_STACK, GROUND_WIDTH, depth)
        pieces.append(piece)
    return pieces


def lead_runs(block, strap):
    """The runs of the leads in SIDE_BY_SIDE, each from its near node to its far one, as the generator draws them."""
    ls_ground, m1_box = block.edges("Ls", "LB"), block.edges("M1", "BOX")
    from vilmar.layout.block import LEAD_IN

    # Ls's ground strap from RFIN's ground pin at the left edge to Ls's LB, below M1 by 2 um
    middle = (ls_ground[1] + LEAD_IN + m1_box[1] - 2.0) / 2
    runs = {"Ls to RFIN's ground pin": [Run("lead_vss_ls", "x", middle, 0.0, ls_ground[2])],
            SOURCE_BUS: strap.runs() if strap else []}
    return runs


def couplings(block, placed, strap, ground=()):
    """Every coupling of the drawn send and return pairs, and of the parallel pieces of the wide ground."""
    runs = lead_runs(block, strap)
    put_in = {lead.name for lead in placed if lead.put_in}
    found = []
    for send, back in SIDE_BY_SIDE:
        if send not in put_in or back not in put_in:
            continue
        found += [coupling for first in runs[send] for second in runs[back]
                  for coupling in [mutual_of(first, second)] if coupling]
    stretches = [piece.run for piece in ground if piece.run]
    found += [coupling for index, first in enumerate(stretches) for second in stretches[index + 1:]
              for coupling in [mutual_of(first, second)] if coupling]
    return found


def check_layout(tech, schematic, gds):
    """The generator's block, once the drawn GDS equals its redraw on every metal."""
    from vilmar.layout.block import lna_cell

    try:
        layout, top = read_layout(gds)
    except ExtractError as error:
        raise LeadsError(str(error)) from None
    if top.name != BLOCK:
        raise LeadsError(f"layout {gds} holds cell {top.name}, not {BLOCK}")
    try:
        block, dims, _ = lna_cell(tech, schematic)
    except (LayoutError, NetlistError) as error:
        raise LeadsError(f"the generator cannot draw {schematic}: {error}") from None
    leads = {name: list(pieces) for name, pieces in block.leads.items()}
    redraw = block.finish()
    for name in COMPARED:
        drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))
        again = kdb.Region(redraw.top_cell().begin_shapes_rec(redraw.layer(*tech.layer(name))))
        if not (drawn ^ again).is_empty():
            raise LeadsError(f"{gds} differs from what the generator draws from {schematic} on {name}; "
                             "run make layouts")
    block.leads = leads
    block.dims = dims
    return block


def place_leads(block, schematic_block):
    """Every drawn lead with its figures and whether it is put in, in the generator's order."""
    unknown = [name for name in block.leads if name not in LEADS]
    if unknown:
        raise LeadsError(f"the lead table does not know the drawn lead{'s' if len(unknown) > 1 else ''} "
                         f"{', '.join(repr(name) for name in unknown)}")
    missing = [name for name in LEADS if name not in block.leads]
    if missing:
        raise LeadsError(f"the generator draws no lead {', '.join(repr(name) for name in missing)}")
    placed = []
    strap = None
    for name, pieces in block.leads.items():
        lead = LEADS[name]
        layers = ", ".join(sorted({layer for layer, _, _ in pieces}))
        widths = sorted({width for _, width, _ in pieces})
        if name == SOURCE_BUS:
            strap = source_strap(block, schematic_block.instance("M1").number("ng"))
            inductance, resistance = strap.effective()
            widths, length = (strap.width,), strap.length
        elif name == GATE_STRAP:
            # The generator notes a third of the strap; it is fed from one end and every finger draws along it.
            length = 3 * sum(piece for _, _, piece in pieces)
            whole = lead_figures([(pieces[0][0], widths[0], length)])
            inductance, resistance = whole[0] / 3, whole[1] / 3
        else:
            inductance, resistance = lead_figures(pieces)
            length = sum(piece for _, _, piece in pieces)
        found = Placed(name, lead, layers, tuple(widths), length, inductance, resistance)
        if lead.spiral:
            found.spiral_inductance = spiral_inductance(schematic_block.instance(lead.spiral))
            found.put_in = inductance >= found.threshold
        placed.append(found)
    return placed, strap


def _signature(instance, sizes):
    try:
        return tuple(f"{spice_number(instance.params[key]):.4g}" for key in sizes)
    except (KeyError, NetlistError):
        return None


def _ends(instance):
    """Positions of the terminals a lead can detach: drain, gate and source of a MOS, the two ends of the rest."""
    return (0, 1, 2) if instance.model.lower().startswith("sg13_") else (0, 1)


@dataclass
class Netlist:
    """The extracted block being rewritten, with the Magic net of each schematic net."""

    ports: list
    instances: dict
    nets: dict
    lines: list = field(default_factory=list)
    taken: set = field(default_factory=set)
    inductors: dict = field(default_factory=dict)

    def net(self, name):
        if name not in self.nets:
            raise LeadsError(f"no net of the extraction is the schematic net {name}")
        return self.nets[name]

    def terminals(self, schematic_block, device, net):
        """(instance name, position) of each drawn device of the schematic device's model and size on the net.

        The net "bulk" stands for a MOS's fourth terminal.
        """
        reference = schematic_block.instance(device)
        model = reference.model.lower()
        if model not in SIZES:
            raise LeadsError(f"{device} is a {reference.model}, which no lead detaches")
        signature = _signature(reference, SIZES[model])
        magic = self.net(net) if net != "bulk" else None
        found = []
        for name, instance in self.instances.items():
            if instance.model.lower() != model or _signature(instance, SIZES[model]) != signature:
                continue
            if net == "bulk":
                found += [(name, 3)] if len(instance.nets) == 4 and model.startswith("sg13_") else []
                continue
            positions = [index for index in _ends(instance) if instance.nets[index] == magic]
            if len(positions) > 1:
                raise LeadsError(f"{device}'s drawn {name} has two terminals on {net}")
            found += [(name, position) for position in positions]
        if not found:
            raise LeadsError(f"no drawn {reference.model} of {device}'s size has a terminal on {net} ({magic})")
        return found

    def detach(self, name, position, node):
        """Move one terminal onto a node, with a spiral's own shunt branch at that port."""
        if (name, position) in self.taken:
            raise LeadsError(f"two leads detach terminal {position} of {name}")
        self.taken.add((name, position))
        instance = self.instances[name]
        old = instance.nets[position]
        instance.nets[position] = node
        if instance.model.lower() == "inductor":
            label = name[1:] if name.upper().startswith("X") else name
            oxide = shunt_names(label)[position][0]
            if oxide in self.instances and self.instances[oxide].nets[0] == old:
                self.instances[oxide].nets[0] = node

    def series(self, label, near, far, inductance, ohms):
        middle = f"{label}_middle"
        self.inductors[label] = inductance
        self.lines.append(f"L{label} {near} {middle} {inductance:.6g}")
        self.lines.append(f"R{label} {middle} {far} {ohms:.6g}")

    def resistor(self, label, near, far, ohms):
        self.lines.append(f"R{label} {near} {far} {ohms:.6g}")

    def couple(self, coupling):
        """A K element between two written inductors; none where either is left out."""
        if coupling.first not in self.inductors or coupling.second not in self.inductors:
            return
        factor = coupling.mutual / math.sqrt(self.inductors[coupling.first] * self.inductors[coupling.second])
        # a coupling of 1 or more has no physical inductance matrix, and ngspice refuses it
        if not abs(factor) < 1:
            raise LeadsError(f"L{coupling.first} and L{coupling.second} would couple at k = {factor:.3f}")
        self.lines.append(f"K{coupling.first}_{coupling.second} L{coupling.first} L{coupling.second} {factor:.6g}")


def _instance_line(instance):
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    return " ".join([instance.name, *instance.nets, instance.model] + ([params] if params else []))


def _split_m1(netlist, name, position, strap):
    """M1 as finger groups, each with its own source node on the strap."""
    whole = netlist.instances.pop(name)
    fingers = whole.number("ng")
    if sum(strap.fingers) != fingers:
        raise LeadsError(f"the strap's groups hold {sum(strap.fingers)} fingers, M1 {fingers:g}")
    feed = whole.nets[position]
    nodes = {"feed": feed}
    risers = strap.risers()
    for index, count in enumerate(strap.fingers):
        nets = list(whole.nets)
        nodes[index] = nets[position] = feed if index in strap.at_feed() else f"s1_group{index + 1}"
        # rise from the group's source on the bus's lower metal to the bus's top
        if risers:
            nets[position] = f"s1_riser{index + 1}"
            netlist.series(f"riser{index + 1}", nodes[index], nets[position], *risers[index])
        params = dict(whole.params)
        for key, value in whole.params.items():
            if key in ("w", "ad", "as", "pd", "ps"):
                scaled = spice_number(value) * count / fingers
                params[key] = f"{scaled * 1e12:.6g}p" if key in ("ad", "as") else f"{scaled * 1e6:.6g}u"
        params["ng"] = str(count)
        grouped = f"XM1_group{index + 1}"
        netlist.instances[grouped] = Instance(grouped, nets, whole.model, params)
    for number, (first, second, _, inductance, resistance, _) in enumerate(strap.segments(), 1):
        netlist.series(f"strap{number}", nodes[first], nodes[second], inductance, resistance)


def write_leads(extracted, schematic, placed, strap, output, leave_out=(), header="", ground=None, coupled=()):
    """The extracted netlist with each put-in lead in series at its place; returns the text.

    With the wide ground's pieces, VSS is split at the drawn return points and the ground pins beside RFIN and
    RFOUT become the ports VSS_IN and VSS_OUT. A piece of the ground named in leave_out is shorted. Each coupling
    whose two inductors are written becomes a K element.
    """
    from vilmar.lna.attribution import AttributionError, net_names

    try:
        drawn = read_subckt(extracted, BLOCK)
        schematic_block = read_subckt(schematic, BLOCK)
        names = net_names(extracted, schematic)
    except (NetlistError, AttributionError) as error:
        raise LeadsError(str(error)) from None
    inverse = {}
    for magic, meaning in names.items():
        if inverse.setdefault(meaning, magic) != magic:
            raise LeadsError(f"the schematic net {meaning} is the Magic nets {inverse[meaning]} and {magic}")
    netlist = Netlist(drawn.ports, dict(drawn.instances), inverse)
    for instance in netlist.instances.values():
        instance.nets = list(instance.nets)

    # detach each lead's far terminals, and join them back through its L and R
    split = None
    for lead in placed:
        if lead.name in leave_out:
            continue
        terminals = [terminal for device, net in lead.lead.far
                     for terminal in netlist.terminals(schematic_block, device, net)]
        terminals = list(dict.fromkeys(terminals))
        if lead.name == SOURCE_BUS:
            if len(terminals) != 1:
                raise LeadsError(f"M1's source is {len(terminals)} drawn terminals, not one")
            split = terminals[0]
            continue
        near = netlist.net(lead.lead.far[0][1])
        if ground and lead.name == "Ls to RFIN's ground pin":
            near = "VSS_IN"
        node = f"lead_{lead.lead.node}"
        for name, position in terminals:
            netlist.detach(name, position, node)

        # keep the resistance of a lead whose inductance is left out, since the extraction holds no wiring R
        if lead.put_in:
            netlist.series(f"lead_{lead.lead.node}", near, node, lead.inductance, lead.resistance)
        else:
            netlist.resistor(f"lead_{lead.lead.node}", near, node, lead.resistance)

    # land each return on the wide ground, and write the ground's pieces
    ports = list(netlist.ports)
    if ground:
        vss = netlist.net("VSS")
        landed = {terminal: node for device, net, node in RETURNED
                  for terminal in netlist.terminals(schematic_block, device, net)}
        for (name, position), node in landed.items():
            netlist.detach(name, position, node)
        for piece in ground:
            first, second = (vss if end == "VSS" else end for end in (piece.first, piece.second))
            if piece.label() in leave_out:
                netlist.lines.append(f"V{piece.name} {first} {second} 0")
            else:
                netlist.series(piece.name, first, second, piece.inductance, piece.resistance)
        ports += list(RETURN_PORTS)

    # split M1 along its source bus
    if split:
        _split_m1(netlist, *split, strap)

    # couple the inductors that run side by side
    for coupling in coupled:
        netlist.couple(coupling)

    lines = [f".subckt {BLOCK} {' '.join(ports)}"]
    lines += [_instance_line(instance) for instance in netlist.instances.values()]
    lines += netlist.lines + [".ends"]
    text = header + "\n".join(lines) + "\n"
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return text
