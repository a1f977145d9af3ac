"""The whole LNA."""

import math

import klayout.db as kdb

from vilmar.layout.cmim import Cmim
from vilmar.layout.lna import RING_ROWS, _size, ringed, spiral_of, via1_array
from vilmar.layout.primitives import Mos, Shapes, SubstrateRing, _box
from vilmar.layout.rppd import Rppd
from vilmar.layout.spiral import LEAD as SPIRAL_LEAD
from vilmar.layout.tech import LayoutError
from vilmar.layout.vias import via_stack
from vilmar.netlist import read_subckt

# floorplan in um
EDGE = 10.0
SPINE = 200.0
RAIL = 20.0
RAIL_GAP = 2.0
SIDE_STRIP = 18.0
CLUSTER = 100.0
CHANNEL_GAP = 3.0
LS_X = 55.0
LS_DROP = 95.0
S1_LENGTH = 12.0
CIN_LEFT = 26.0
COUT_INSET = 70.0
VDD_GAP = 12.0
IBIAS_X = 21.0
CAP_GAP = 4.0
PART_GAP = 8.0
RF_WIDTH = 4.0
GATE_WIDTH = 3.0
LEAD_IN = 1.5
VDD_WIDTH = 6.0
SOURCE_WIDTH = 10.0
GROUND_WIDTH = 16.0
BIAS_WIDTH = 0.6
STRAP_INTO_RING = 0.3
CUT_INSET = 1.0
PIN = 6.0
GROUND_PIN_OFFSET = 20.0
RISER = 3.0
RESISTOR_SEGMENT = 20.0

# the spirals, and the spacings between them as multiples of the smaller outer diameter
SPIRALS_DRAWN = ("Lg", "Ls", "Ld", "LL", "Lout")
SPIRAL_SPACING = 1.0

# M1's straps: a wide source bus for the source path and a tall gate strap for the gate resistance
M1_BUS = 4.0
M1_GATE_STRAP = 2.0
STAGE2_BUS = 2.0
BIAS_BUS = 1.0

# most fingers the kit draws in one device; a longer device is drawn in parts side by side, in parallel
MOST_FINGERS = 100


def segments_for(tech, length):
    """The fewest series segments of at most RESISTOR_SEGMENT um, each on the grid."""
    count = max(1, math.ceil(length / RESISTOR_SEGMENT - 1e-9))
    for count in range(count, count + 64):
        if tech.on_grid(length / count):
            return count
    raise LayoutError(f"an rppd of {length:g} um cannot be split into segments on the {tech.grid:g} um grid")


def mos_parts(tech, device, bus):
    """The MOS primitives of one instance: one, or parts of as near equal finger counts as the kit allows in one device."""
    w, l = device.number("w") * 1e6, device.number("l") * 1e6
    fingers = device.number("ng")
    if fingers != int(fingers) or fingers < 1:
        raise LayoutError(f"{device.name} has ng = {fingers:g}, which is not a whole number of fingers")
    fingers = int(fingers)
    finger = w / fingers
    parts = math.ceil(fingers / MOST_FINGERS)
    shares = [fingers // parts + (1 if index < fingers % parts else 0) for index in range(parts)]
    return [Mos(tech, device.model, round(finger * share, 6), round(l, 6), share, bus=bus) for share in shares]


def strong_gate(tech, mos, height):
    """Grow the gate strap's Metal1 away from the channel, so that the strap has less resistance."""
    gate = mos.ports["G"][1]
    grown = _box(gate.left, gate.top - tech.to_dbu(height), gate.right, gate.top)
    mos.shapes.add("Metal1", grown)
    mos.ports["G"] = ("Metal1", grown)
    return mos


class Block:
    """The top cell's placements and wiring, in um."""

    def __init__(self, tech, name):
        self.tech = tech
        self.layout = kdb.Layout()
        self.layout.dbu = tech.dbu
        self.top = self.layout.create_cell(name)
        self.shapes = Shapes()
        self.ports = {}
        self.leads = {}

    def d(self, value):
        grid = self.tech.to_dbu(self.tech.grid)
        return round(self.tech.to_dbu(value) / grid) * grid

    def box(self, x0, y0, x1, y1):
        return _box(self.d(x0), self.d(y0), self.d(x1), self.d(y1))

    def um(self, box):
        dbu = self.tech.dbu
        return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu

    def insert(self, name, cell, ports, bbox, x, y, turn=kdb.Trans.R0):
        """Place a child cell, turned, so that its box's lower left lands on x, y."""
        turned = bbox.transformed(turn)
        trans = kdb.Trans(kdb.Vector(self.d(x) - turned.left, self.d(y) - turned.bottom)) * turn
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        self.ports[name] = {port: box.transformed(trans) for port, (_, box) in ports.items()}
        self.ports[name]["BOX"] = bbox.transformed(trans)
        return self.ports[name]

    def place(self, name, primitive, x, y, turn=kdb.Trans.R0, cell_name=None):
        cell = self.layout.create_cell(cell_name or f"lna_{name.lower()}")
        primitive.insert(cell)
        return self.insert(name, cell, primitive.ports, primitive.shapes.bbox(), x, y, turn)

    def at(self, name, port):
        box = self.ports[name][port]
        return box.center().x * self.tech.dbu, box.center().y * self.tech.dbu

    def edges(self, name, port):
        return self.um(self.ports[name][port])

    def wire(self, layer, width, *points, lead=None):
        """A Manhattan wire through points in um, square at its ends and corners, counted under a lead's name."""
        half = width / 2
        length = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
                raise LayoutError(f"wire from ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) is not Manhattan")
            self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            length += abs(x1 - x0) + abs(y1 - y0)
        if lead:
            self.note(lead, layer, width, length)

    def note(self, lead, layer, width, length):
        """Add a straight piece to a lead, as its layer, width and length in um."""
        self.leads.setdefault(lead, []).append((layer, width, length))

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.add(layer, self.box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def stack(self, x0, y0, x1, y1, bottom, top):
        via_stack(self.tech, self.shapes, self.box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)), bottom, top)

    def stack_at(self, x, y, bottom, top, size=RISER):
        half = size / 2
        self.stack(x - half, y - half, x + half, y + half, bottom, top)

    def via1(self, x0, y0, x1, y1):
        """Join Metal1 and Metal2 over a box with a Via1 array."""
        box = self.box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.add("Metal1", box)
        self.shapes.add("Metal2", box)
        if via1_array(self.tech, self.shapes, box) == 0:
            raise LayoutError(f"no Via1 fits the pad {box}")

    def label(self, layer, x0, y0, x1, y1, text):
        self.shapes.label(layer, self.box(x0, y0, x1, y1), text)

    def finish(self):
        self.shapes.insert(self.top, self.tech)
        return self.layout




def centre_of(box):
    x0, y0, x1, y1 = box
    return (x0 + x1) / 2, (y0 + y1) / 2


def _outward(block, name, port):
    """+1 where a port lies right of its device's centre, -1 where it lies left."""
    box, whole = block.ports[name][port], block.ports[name]["BOX"]
    return 1 if box.center().x > whole.center().x else -1


def top_plate_riser(block, name, port, y):
    """TopMetal1 and TopMetal2 on a cap's top-plate port, grown outwards, at height y; returns its centre."""
    x0, _, x1, _ = block.edges(name, port)
    side = _outward(block, name, port)
    left, right = (x0, x1 + 2.0) if side > 0 else (x0 - 2.0, x1)
    block.stack(left, y - RISER / 2, right, y + RISER / 2, "TopMetal1", "TopMetal2")
    return (left + right) / 2, y


def bottom_plate_riser(block, name, port, y):
    """Metal5 out of a cap's bottom-plate port and a stack to TopMetal2 clear of the top plate; returns its centre."""
    x0, _, x1, _ = block.edges(name, port)
    side = _outward(block, name, port)
    if side > 0:
        block.rect("Metal5", x0, y - RISER / 2, x1 + 1.0 + RISER, y + RISER / 2)
        left = x1 + 1.0
    else:
        block.rect("Metal5", x0 - 1.0 - RISER, y - RISER / 2, x1, y + RISER / 2)
        left = x0 - 1.0 - RISER
    block.stack(left, y - RISER / 2, left + RISER, y + RISER / 2, "Metal5", "TopMetal2")
    return left + RISER / 2, y


def head_pad(block, name, port):
    """A Via1 pad over a resistor head; returns its centre."""
    x0, y0, x1, y1 = block.edges(name, port)
    block.via1(x0, y0, x1, y1)
    return (x0 + x1) / 2, (y0 + y1) / 2


def lead_stack(block, name, port, top):
    """Metal2 up to a metal over a MOS lead end; returns its centre."""
    x0, y0, x1, y1 = block.edges(name, port)
    least = 2.0 if top in ("TopMetal1", "TopMetal2") else 0.0
    if x1 - x0 < least or y1 - y0 < least:
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        x0, x1 = min(x0, cx - least / 2), max(x1, cx + least / 2)
        y0, y1 = min(y0, cy - least / 2), max(y1, cy + least / 2)
        block.rect("Metal2", x0, y0, x1, y1)
    block.stack(x0, y0, x1, y1, "Metal2", top)
    return (x0 + x1) / 2, (y0 + y1) / 2


def lna_cell(tech, netlist):
    """The LNA between its RF ports, with its spirals in two rows about a spine of devices."""
    lna = read_subckt(netlist, "lna")
    block = Block(tech, "lna")
    dbu = tech.dbu
    drawn = []

    def device(name, model):
        instance = lna.instance(name)
        if instance.model != model:
            raise LayoutError(f"{name} in lna is a {instance.model}, not a {model}")
        drawn.append(instance.name)
        return instance

    def cmim(name):
        instance = device(name, "cap_cmim")
        return Cmim(tech, _size(instance, "w"), _size(instance, "l"))

    def rppd(name):
        instance = device(name, "rppd")
        length = _size(instance, "l")
        return Rppd(tech, _size(instance, "w"), length, segments_for(tech, length))

    def measure(primitive, turn=kdb.Trans.R0):
        box = primitive.shapes.bbox().transformed(turn)
        return box.width() * dbu, box.height() * dbu

    def ringed_parts(name, bus, gate_strap=None):
        """Every part of a MOS as a ringed cell, with its ports and box."""
        parts = mos_parts(tech, device(name, "sg13_lv_nmos"), bus)
        cells = []
        for index, part in enumerate(parts):
            if gate_strap:
                strap = strong_gate(tech, part, gate_strap).ports["G"][1]
                block.note(f"{name}'s gate strap", "Metal1", strap.height() * dbu, strap.width() * dbu / 3)
            label = name if len(parts) == 1 else f"{name}{'ab'[index]}"
            cell, ports = ringed(tech, block.layout, f"lna_{label.lower()}", part)
            cells.append((label, cell, ports))
        return cells

    def put_parts(cells, x, y, turn=kdb.Trans.R0):
        names = []
        for label, cell, ports in cells:
            placed = block.insert(label, cell, ports, cell.bbox(), x, y, turn)
            x = placed["BOX"].right * dbu + PART_GAP
            names.append(label)
        return names

    def tip(name, port):
        """A point 1 um in from the outer end of a spiral's lead, so that a wire joined there stays out of the marker."""
        x0, y0, x1, y1 = block.edges(name, port)
        m0, n0, m1, n1 = block.edges(name, "BOX")
        if y0 < n0:
            return (x0 + x1) / 2, y0 + 1.0
        if y1 > n1:
            return (x0 + x1) / 2, y1 - 1.0
        if x0 < m0:
            return x0 + 1.0, (y0 + y1) / 2
        return x1 - 1.0, (y0 + y1) / 2

    # spirals: the lower row mirrored so that LA stays on the left and the ports face the spine
    spiral = {name: spiral_of(tech, device(name, "inductor")) for name in SPIRALS_DRAWN}
    half = {name: primitive.marker.bbox().width() / 2 * dbu for name, primitive in spiral.items()}
    clearance = {name: half[name] - primitive.outer_diameter / 2 for name, primitive in spiral.items()}

    def apart(first, second):
        """Least distance between two markers that keeps the spirals' metal one outer diameter apart."""
        least = SPIRAL_SPACING * min(spiral[first].outer_diameter, spiral[second].outer_diameter)
        return least - clearance[first] - clearance[second]

    # Ld and LL below the spine with their ports up, Lout above it with its ports down, and Lg at the top left
    # turned so that both its ports face the input at RFIN, where Cin, M1 and Ls sit in a column
    bottom = EDGE + 2 * half["Ld"]
    top = bottom + SPINE
    lg_centre = (CLUSTER + half["Lg"], top + half["Lg"])
    corner = {"Ld": (EDGE, EDGE), "Lg": (CLUSTER, top)}
    corner["LL"] = (EDGE + 2 * half["Ld"] + apart("Ld", "LL"), bottom - 2 * half["LL"])
    corner["Lout"] = (CLUSTER + 2 * half["Lg"] + apart("Lg", "Lout"), top)
    corner["Ls"] = (LS_X - half["Ls"], max(lg_centre[1] - LS_DROP - half["Ls"], top + RAIL_GAP))
    turns = {"Lg": kdb.Trans.R270, "Lout": kdb.Trans.R0, "Ls": kdb.Trans.R180, "Ld": kdb.Trans.M0,
             "LL": kdb.Trans.M0}
    for name, (x, y) in corner.items():
        cell = block.layout.create_cell(f"lna_{name.lower()}")
        spiral[name].insert(cell)
        block.insert(name, cell, spiral[name].ports, spiral[name].marker.bbox(), x, y, turns[name])
    right = max(block.edges(name, "BOX")[2] for name in corner) + RAIL_GAP + SIDE_STRIP
    height = max(block.edges(name, "BOX")[3] for name in corner) + EDGE
    low_rail = (bottom + RAIL_GAP, bottom + RAIL_GAP + RAIL)
    high_rail = (top - RAIL_GAP - RAIL, top - RAIL_GAP)
    band = (low_rail[1] + 4.0, high_rail[0] - 4.0)
    over_low = low_rail[0] + 6.0
    over_high = high_rail[1] - 8.0
    lg_a, lg_g = tip("Lg", "LA"), tip("Lg", "LB")
    channel = block.edges("Lg", "LA")[0] - CHANNEL_GAP - RF_WIDTH / 2

    # M1 mirrored, its gate to the right at Lg's LB, its drain up and its source bus down onto Ls's LA
    ((m1, m1_cell, m1_ports),) = ringed_parts("M1", M1_BUS, M1_GATE_STRAP)
    turned = m1_cell.bbox().transformed(kdb.Trans.M90)
    m1_low = block.edges("Ls", "LA")[3] + S1_LENGTH
    put_parts([(m1, m1_cell, m1_ports)], channel - RF_WIDTH / 2 - CHANNEL_GAP - turned.width() * dbu, m1_low,
              kdb.Trans.M90)
    m1_box = block.edges("M1", "BOX")

    # Cfb over M1, turned so that its top plate meets M1's drain, and Rfb between its bottom plate and the gate wire
    cfb = cmim("Cfb")
    block.place("Cfb", cfb, block.edges("M1", "D")[0] - 2.0 - 1.64, m1_box[3] + 3.0, kdb.Trans.R180)
    rfb = rppd("Rfb")
    block.place("Rfb", rfb, block.edges("Cfb", "BOX")[2] + 3.0, block.edges("Cfb", "BOX")[1] + 1.0)

    # Rb1 left of M1, its heads up
    block.place("Rb1", rppd("Rb1"), SIDE_STRIP + 6.0, m1_box[1] + 8.0, kdb.Trans.M0)

    # Cin1 over Cin2 above them, bottom plates on RFIN at the edge, top plates on a at Lg's LA
    cin_low = block.edges("Cfb", "BOX")[3] + 4.0
    for index, name in enumerate(("Cin2", "Cin1")):
        plate = cmim(name)
        _, plate_height = measure(plate)
        block.place(name, plate, CIN_LEFT, cin_low + index * (plate_height + CAP_GAP))
    rfin_y = (block.edges("Cin1", "BOX")[1] + block.edges("Cin2", "BOX")[3]) / 2

    # Cd1 and Cd2 along the band's top, turned so that their top plates face the drain wire on the left
    cd_left = channel + 16.0
    for name in ("Cd1", "Cd2"):
        plate = cmim(name)
        width, plate_height = measure(plate)
        block.place(name, plate, cd_left, band[1] - plate_height, kdb.Trans.R180)
        cd_left += width + 14.0

    # Cbyp1 and Cbyp2 along the band's bottom right of Ld's ports
    byp_left = tip("Ld", "LB")[0] + 12.0
    for name in ("Cbyp1", "Cbyp2"):
        plate = cmim(name)
        width, _ = measure(plate)
        block.place(name, plate, byp_left, band[0] + 4.0)
        byp_left += width + 8.0

    # M2 and M3, each in two halves, M3 over M2
    stage_x = max(byp_left, cd_left) + 20.0
    m2 = put_parts(ringed_parts("M2", STAGE2_BUS), stage_x, band[0] + 14.0)
    m3_y = max(block.edges(name, "BOX")[3] for name in m2) + 14.0
    m3 = put_parts(ringed_parts("M3", STAGE2_BUS), stage_x, m3_y)

    # Cout1 over Cout2 between LL's and Lout's ports, turned so that the top plates (o) face left
    cout_left = tip("Lout", "LA")[0] - COUT_INSET
    for index, name in enumerate(("Cout1", "Cout2")):
        plate = cmim(name)
        _, plate_height = measure(plate)
        block.place(name, plate, cout_left, band[1] - (index + 1) * plate_height - index * CAP_GAP, kdb.Trans.R180)

    # bias: the mirror, divider and Rb2 between Ld and Lout, Cdec between Lg and LL
    bias_left = block.edges("Ld", "BOX")[2] + 6.0
    mref = put_parts(ringed_parts("Mref", BIAS_BUS), bias_left, 60.0)
    mrep = put_parts(ringed_parts("Mrep", BIAS_BUS), bias_left, 110.0)
    strip = (bias_left + 26.0, bias_left + 26.0 + RAIL)
    cdiv = cmim("Cdiv")
    block.place("Cdiv", cdiv, strip[1] + 4.0, 20.0)
    block.place("Rdiv2", rppd("Rdiv2"), strip[1] + 6.0, 100.0, kdb.Trans.M90)
    block.place("Rb2", rppd("Rb2"), strip[1] + 40.0, 100.0, kdb.Trans.M90)
    vdd_x = strip[1] + 80.0
    block.place("Rdiv1", rppd("Rdiv1"), vdd_x - 12.0, 90.0, kdb.Trans.M90)
    cdec_left = block.edges("Lg", "BOX")[2] + 6.0 + 10.0 + 4.0
    block.place("Cdec", cmim("Cdec"), cdec_left, high_rail[1] + 12.0)
    block.place("Rg3", rppd("Rg3"), block.edges("Cdec", "BOX")[2] - 20.0, block.edges("Cdec", "BOX")[3] + 6.0)
    vdd_riser = min(block.edges("Cout1", "BOX")[0], block.edges("Lout", "BOX")[0]) - VDD_GAP
    block.place("RL", rppd("RL"), tip("LL", "LB")[0] + 6.0, band[0] + 6.0)
    wire = block.wire

    # ground: rails along the spine, strips at the sides, to the VSS pin and beside Cdec, Metal1 to Metal3
    def ground(x0, y0, x1, y1):
        # Inset the cuts, so that the arrays of two abutting pieces keep their big-array spacing.
        for layer in ("Metal1", "Metal2", "Metal3"):
            block.rect(layer, x0, y0, x1, y1)
        block.stack(x0 + CUT_INSET, y0 + CUT_INSET, x1 - CUT_INSET, y1 - CUT_INSET, "Metal1", "Metal3")

    ground(0.0, low_rail[0], right, low_rail[1])
    ground(0.0, high_rail[0], right, high_rail[1])
    ground(right - SIDE_STRIP, EDGE, right, low_rail[0])
    ground(right - SIDE_STRIP, low_rail[1], right, high_rail[0])
    ground(right - SIDE_STRIP, high_rail[1], right, height - EDGE)
    ground(0.0, low_rail[1], SIDE_STRIP, high_rail[0])
    ground(0.0, high_rail[1], SIDE_STRIP, height - EDGE)
    ground(strip[0], 0.0, strip[1], low_rail[0])
    cdec_strip = (block.edges("Lg", "BOX")[2] + 6.0, block.edges("Lg", "BOX")[2] + 16.0)
    ground(cdec_strip[0], high_rail[1], cdec_strip[1], block.edges("Cdec", "BOX")[3])
    block.label("Metal3", strip[0], 0.0, strip[1], PIN, "VSS")

    # RFIN between two ground pins, joined to the bottom plates of Cin1 and Cin2
    plates = [bottom_plate_riser(block, name, "MINUS", centre_of(block.edges(name, "BOX"))[1])
              for name in ("Cin1", "Cin2")]
    wire("TopMetal2", RF_WIDTH, plates[0], plates[1], lead="RFIN to Cin")
    wire("TopMetal2", RF_WIDTH, (RF_WIDTH / 2, rfin_y), (plates[0][0], rfin_y), lead="RFIN to Cin")
    block.label("TopMetal2", 0.0, rfin_y - RF_WIDTH / 2, PIN, rfin_y + RF_WIDTH / 2, "RFIN")

    # Ls's ground end tied to RFIN's lower ground pin by a wide TopMetal2 strap under M1
    ls_ground = block.edges("Ls", "LB")
    strap = (ls_ground[1] + LEAD_IN, m1_box[1] - 2.0)
    block.rect("TopMetal2", 0.0, strap[0], ls_ground[2], strap[1])
    block.note("Ls to RFIN's ground pin", "TopMetal2", strap[1] - strap[0], ls_ground[2])
    pins = [strap, (block.edges("Cin1", "BOX")[3] - GROUND_WIDTH, block.edges("Cin1", "BOX")[3])]
    for low, high in pins:
        block.stack(0.0, low, GROUND_WIDTH, high, "Metal3", "TopMetal2")
        block.label("TopMetal2", 0.0, low, PIN, high, "VSS")

    # a: the top plates of Cin1 and Cin2 down to Lg's LA
    plates = [top_plate_riser(block, name, "PLUS", centre_of(block.edges(name, "BOX"))[1]) for name in ("Cin1", "Cin2")]
    a_x = plates[0][0]
    wire("TopMetal2", RF_WIDTH, (a_x, plates[0][1]), (a_x, lg_a[1]), lg_a, lead="a: Cin to Lg")

    # g: M1's gate to Lg's LB on TopMetal1, which passes under the drain wire
    m1_gate = lead_stack(block, "M1", "G", "TopMetal1")
    gate_x = block.edges("Lg", "LB")[0] + 1.5
    wire("TopMetal1", GATE_WIDTH, m1_gate, (gate_x, m1_gate[1]), (gate_x, lg_g[1]), lead="g: M1 to Lg")
    block.stack_at(gate_x, lg_g[1], "TopMetal1", "TopMetal2", 2.0)

    # s1: M1's source bus straight down onto Ls's LA
    x0, y0, x1, y1 = block.edges("M1", "S")
    block.stack(x0, y0, x1, y1, "Metal2", "TopMetal2")
    la = block.edges("Ls", "LA")
    block.rect("TopMetal2", la[0], la[3] - SPIRAL_LEAD, la[2], y1)
    block.note("s1: M1's source to Ls", "TopMetal2", la[2] - la[0], y1 - la[3])
    block.note("M1's source bus", "Metal2 to TopMetal2", y1 - y0, (x1 - x0) / 2)

    # x: M1's drain up into Cfb's top plate, then down the channel beside Lg to Ld's LA, Cd1 and Cd2
    drain = lead_stack(block, "M1", "D", "TopMetal2")
    cfb_plus = top_plate_riser(block, "Cfb", "PLUS", drain[1] + 6.0)
    drain_y = drain[1] + 2.0
    ld_x = tip("Ld", "LA")
    wire("TopMetal2", RF_WIDTH, cfb_plus, (drain[0], cfb_plus[1]), (drain[0], drain_y))
    wire("TopMetal2", RF_WIDTH, (drain[0], drain_y), (channel, drain_y), (channel, over_low), (ld_x[0], over_low), ld_x,
         lead="x: M1 to Ld")
    feeds = [top_plate_riser(block, name, "PLUS", centre_of(block.edges(name, "BOX"))[1]) for name in ("Cd1", "Cd2")]
    x_y = band[1] - 60.0
    wire("TopMetal2", RF_WIDTH, (channel, x_y), (max(x for x, _ in feeds), x_y), lead="x: to Cd1 and Cd2")
    for x, y in feeds:
        wire("TopMetal2", RF_WIDTH, (x, x_y), (x, y))

    # fb: Rfb's lower head to Cfb's bottom plate, its upper head to the gate wire
    low = head_pad(block, "Rfb", "P")
    high = head_pad(block, "Rfb", "M")
    minus = block.edges("Cfb", "MINUS")
    wire("Metal2", BIAS_WIDTH, low, ((minus[0] + minus[2]) / 2, low[1]), ((minus[0] + minus[2]) / 2, minus[1] + 1.0))
    wire("Metal2", BIAS_WIDTH, high, (gate_x, high[1]))
    block.stack_at(gate_x, high[1], "Metal2", "TopMetal1", 2.0)

    # y: Ld's LB along the lower rail to Cbyp1, Cbyp2 and the sources of M2
    ld_y = tip("Ld", "LB")
    sources = []
    for name in m2:
        x0, y0, x1, y1 = block.edges(name, "S")
        block.stack(x0, y0, x1, y1, "Metal2", "TopMetal2")
        sources.append(((x0 + x1) / 2, y0))
    byp = [top_plate_riser(block, name, "PLUS", (block.edges(name, "BOX")[1] + block.edges(name, "BOX")[3]) / 2)
           for name in ("Cbyp1", "Cbyp2")]
    y_bus = over_low
    wire("TopMetal2", RF_WIDTH, ld_y, (ld_y[0], y_bus), (max(x for x, _ in sources + byp), y_bus),
         lead="y: Ld to M2's sources")
    for x, y in sources + byp:
        wire("TopMetal2", RF_WIDTH, (x, y_bus), (x, y))
    for name in ("Cbyp1", "Cbyp2"):
        x0, y0, x1, _ = block.edges(name, "MINUS")
        block.rect("Metal2", x0, low_rail[1] - 2.0, x1, y0 + 1.0)

    # g2: the bottom plates of Cd1 and Cd2 over the upper rail to the gates of M2, left of each part
    feeds = [bottom_plate_riser(block, name, "MINUS", (block.edges(name, "BOX")[1] + block.edges(name, "BOX")[3]) / 2)
             for name in ("Cd1", "Cd2")]
    g2_x = block.edges(m2[0], "BOX")[0] - 10.0
    for x, y in feeds:
        wire("TopMetal2", RF_WIDTH, (x, y), (x, over_high))
    wire("TopMetal2", RF_WIDTH, (feeds[0][0], over_high), (g2_x, over_high), lead="g2: Cd to M2")
    gates = [lead_stack(block, name, "G", "TopMetal2") for name in m2]
    g2_y = block.edges(m2[0], "G")[3] + RF_WIDTH / 2 - 1.0
    wire("TopMetal2", RF_WIDTH, (g2_x, over_high), (g2_x, g2_y), (gates[-1][0], g2_y), lead="g2: Cd to M2")

    # z: each M2 drain up to the M3 source above it, and the two M3 sources joined
    for lower, upper in zip(m2, m3):
        x0, y0, x1, _ = block.edges(lower, "D")
        block.rect("Metal2", x0, y0, x1, block.edges(upper, "S")[3])
    first, second = block.edges(m3[0], "S"), block.edges(m3[1], "S")
    block.rect("Metal2", first[2] - 1.0, first[1], second[0] + 1.0, first[3])

    # o: the drains of M3 up to a bus that LL's LB, RL and the top plates of Cout1 and Cout2 share
    o_y = band[1] - 14.0
    drains = [lead_stack(block, name, "D", "TopMetal2") for name in m3]
    outs = [top_plate_riser(block, name, "PLUS", (block.edges(name, "BOX")[1] + block.edges(name, "BOX")[3]) / 2)
            for name in ("Cout1", "Cout2")]
    o_x = outs[0][0]
    for x, y in drains:
        wire("TopMetal2", RF_WIDTH, (x, y), (x, o_y))
    wire("TopMetal2", RF_WIDTH, (drains[0][0], o_y), (o_x, o_y), lead="o: M3 to Cout")
    wire("TopMetal2", RF_WIDTH, (o_x, outs[1][1]), (o_x, o_y))
    ll_o = tip("LL", "LB")
    wire("TopMetal2", RF_WIDTH, ll_o, (ll_o[0], o_y), lead="o: LL to the o wire")

    # o2: the bottom plates of Cout1 and Cout2 up to Lout's LA
    outs = [bottom_plate_riser(block, name, "MINUS", centre_of(block.edges(name, "BOX"))[1]) for name in ("Cout1", "Cout2")]
    lout_a = tip("Lout", "LA")
    wire("TopMetal2", RF_WIDTH, outs[1], (outs[1][0], over_high), (lout_a[0], over_high), lout_a, lead="o2: Cout to Lout")

    # RFOUT from Lout's LB to the right edge, between two ground pins
    lout_b = tip("Lout", "LB")
    rfout_y = over_high
    wire("TopMetal2", RF_WIDTH, lout_b, (lout_b[0], rfout_y), (right - RF_WIDTH / 2, rfout_y), lead="RFOUT: Lout to the pin")
    block.label("TopMetal2", right - PIN, rfout_y - RF_WIDTH / 2, right, rfout_y + RF_WIDTH / 2, "RFOUT")
    for low in (rfout_y - GROUND_PIN_OFFSET - GROUND_WIDTH, rfout_y + GROUND_PIN_OFFSET):
        block.stack(right - GROUND_WIDTH, low, right, low + GROUND_WIDTH, "Metal3", "TopMetal2")
        block.label("TopMetal2", right - PIN, low, right, low + GROUND_WIDTH, "VSS")

    # rings tied to the rails and the strip on Metal1
    # Each strap reaches only half-way into the ring's side, so that it cannot touch the device inside.
    ring = block.edges("M1", "RING")
    block.rect("Metal1", SIDE_STRIP - 1.0, ring[1] - 1.7, ring[0] + STRAP_INTO_RING, ring[1] + STRAP_INTO_RING)
    for name in m2:
        ring = block.edges(name, "RING")
        block.rect("Metal1", ring[2] - 2.0, low_rail[1] - 1.0, ring[2], ring[1] + STRAP_INTO_RING)
    for name in m3:
        ring = block.edges(name, "RING")
        block.rect("Metal1", ring[2] - 2.0, ring[3] - STRAP_INTO_RING, ring[2], high_rail[0] + 1.0)
    for name in mref + mrep:
        ring = block.edges(name, "RING")
        middle = (ring[1] + ring[3]) / 2
        block.rect("Metal1", ring[2] - STRAP_INTO_RING, middle - 1.0, strip[0] + 1.0, middle + 1.0)

    # the mirror: Mref's source to the strip, its drain to Mrep's source
    source = centre_of(block.edges(mref[0], "S"))
    wire("Metal2", BIAS_WIDTH, source, (strip[0] + 1.0, source[1]))
    drain = centre_of(block.edges(mref[0], "D"))
    wire("Metal2", BIAS_WIDTH, drain, (drain[0], centre_of(block.edges(mrep[0], "S"))[1]))

    # IBIAS: the pin, Mref's gate, Mrep's drain and Rb1
    ibias_x = bias_left - 3.0
    ibias_y = low_rail[1] + 2.0
    wire("Metal4", BIAS_WIDTH, (ibias_x, BIAS_WIDTH / 2), (ibias_x, ibias_y))
    block.label("Metal4", ibias_x - BIAS_WIDTH / 2, 0.0, ibias_x + BIAS_WIDTH / 2, PIN, "IBIAS")
    x, y = lead_stack(block, mref[0], "G", "Metal4")
    wire("Metal4", BIAS_WIDTH, (ibias_x, y), (x, y))

    # Mrep's drain on Metal2, which passes under the vdiv wire from Mrep's gate
    drain = centre_of(block.edges(mrep[0], "D"))
    over = drain[1] + 4.0
    wire("Metal2", BIAS_WIDTH, drain, (drain[0], over), (ibias_x, over))
    block.stack_at(ibias_x, over, "Metal2", "Metal4", 1.0)
    wire("Metal4", BIAS_WIDTH, (ibias_x, ibias_y), (ibias_x, over))
    # up the left side to Rb1's first head
    pad = head_pad(block, "Rb1", "P")
    up = (pad[0], pad[1] + 3.0)
    wire("Metal2", BIAS_WIDTH, pad, up)
    block.stack_at(up[0], up[1], "Metal2", "Metal4", 1.0)
    wire("Metal4", BIAS_WIDTH, (ibias_x, ibias_y), (IBIAS_X, ibias_y), (IBIAS_X, up[1]), up)

    # Rb1's other head over M1 to the gate wire on Metal4
    pad = head_pad(block, "Rb1", "M")
    over = (pad[0], m1_box[3] + 1.5)
    wire("Metal2", BIAS_WIDTH, pad, over)
    block.stack_at(over[0], over[1], "Metal2", "Metal4", 1.0)
    wire("Metal4", BIAS_WIDTH, over, (gate_x, over[1]))
    block.stack_at(gate_x, over[1], "Metal4", "TopMetal1", 2.0)

    # vdiv: a Metal4 bus over the divider joins Mrep's gate, Rdiv1, Rdiv2, Rb2 and Cdiv
    vdiv_y = 140.0
    drops = [lead_stack(block, mrep[0], "G", "Metal4")]
    for name in ("Rdiv1", "Rdiv2", "Rb2"):
        port = "M" if name == "Rdiv1" else "P"
        pad = head_pad(block, name, port)
        wire("Metal2", BIAS_WIDTH, pad, (pad[0], pad[1] - 3.0))
        block.stack_at(pad[0], pad[1] - 3.0, "Metal2", "Metal4", 1.0)
        drops.append((pad[0], pad[1] - 3.0))
    plus = block.edges("Cdiv", "PLUS")
    drops.append(((plus[0] + plus[2]) / 2, plus[3] - 1.0))
    for x, y in drops:
        wire("Metal4", BIAS_WIDTH, (x, y), (x, vdiv_y))
    wire("Metal4", BIAS_WIDTH, (min(x for x, _ in drops), vdiv_y), (max(x for x, _ in drops), vdiv_y))

    # Rdiv2 and Cdiv to the strip
    pad = head_pad(block, "Rdiv2", "M")
    wire("Metal2", BIAS_WIDTH, pad, (pad[0], pad[1] - 2.0), (strip[1] - 1.0, pad[1] - 2.0))
    minus = block.edges("Cdiv", "MINUS")
    block.rect("Metal2", strip[1] - 1.0, minus[1], minus[2], minus[1] + 4.0)

    # Rb2 to M2's first gate on TopMetal1, clear of the vdiv bus
    pad = head_pad(block, "Rb2", "M")
    up = (pad[0] - 3.0, pad[1] - 2.0)
    wire("Metal2", BIAS_WIDTH, pad, (pad[0], up[1]), up)
    block.stack_at(up[0], up[1], "Metal2", "TopMetal1", 2.0)
    gate = centre_of(block.edges(m2[0], "G"))
    wire("TopMetal1", 2.0, up, (up[0], vdiv_y + 10.0), (gate[0] + 2.0, vdiv_y + 10.0), (gate[0] + 2.0, gate[1]), gate)

    # g3: Cdec's top plate, Rg3 and the gates of M3 on Metal4
    plus = block.edges("Cdec", "PLUS")
    g3_x = plus[2] + 3.0
    g3_top = (plus[1] + plus[3]) / 2
    gates = [lead_stack(block, name, "G", "Metal4") for name in m3]
    wire("Metal4", RF_WIDTH / 2, (plus[0], g3_top), (g3_x, g3_top), (g3_x, gates[0][1]), (gates[0][0], gates[0][1]))
    minus = block.edges("Cdec", "MINUS")
    block.rect("Metal2", cdec_strip[1] - 1.0, minus[1], minus[2], minus[3])
    pad = head_pad(block, "Rg3", "M")
    wire("Metal2", BIAS_WIDTH, pad, (pad[0], pad[1] + 2.0), (g3_x, pad[1] + 2.0))
    block.stack_at(g3_x, pad[1] + 2.0, "Metal2", "Metal4", 1.0)
    wire("Metal4", RF_WIDTH / 2, (g3_x, g3_top), (g3_x, pad[1] + 2.0))

    # VDD on TopMetal1: the pin, Rdiv1, LL's LA, RL and up beside Cout to Rg3
    vdd_low = low_rail[1] + 9.0
    rg3 = head_pad(block, "Rg3", "P")
    ll_vdd = tip("LL", "LA")
    wire("TopMetal1", VDD_WIDTH, (vdd_x, VDD_WIDTH / 2), (vdd_x, vdd_low), (ll_vdd[0], vdd_low), lead="VDD: the pin to LL")
    wire("TopMetal1", RF_WIDTH, (ll_vdd[0], vdd_low), ll_vdd, lead="VDD: the pin to LL")
    wire("TopMetal1", VDD_WIDTH, (ll_vdd[0], vdd_low), (vdd_riser, vdd_low), (vdd_riser, rg3[1]))
    block.label("TopMetal1", vdd_x - VDD_WIDTH / 2, 0.0, vdd_x + VDD_WIDTH / 2, PIN, "VDD")
    block.stack_at(ll_vdd[0], ll_vdd[1], "TopMetal1", "TopMetal2")
    wire("Metal2", BIAS_WIDTH, rg3, (vdd_riser, rg3[1]))
    block.stack_at(vdd_riser, rg3[1], "Metal2", "TopMetal1", 2.0)
    pad = head_pad(block, "Rdiv1", "P")
    wire("Metal2", BIAS_WIDTH, pad, (pad[0], pad[1] - 3.0), (vdd_x, pad[1] - 3.0))
    block.stack_at(vdd_x, pad[1] - 3.0, "Metal2", "TopMetal1", 2.0)
    pad = head_pad(block, "RL", "P")
    wire("Metal2", BIAS_WIDTH, pad, (pad[0], pad[1] - 2.0), (vdd_riser, pad[1] - 2.0))
    block.stack_at(vdd_riser, pad[1] - 2.0, "Metal2", "TopMetal1", 2.0)
    pad = head_pad(block, "RL", "M")
    ll_o = tip("LL", "LB")
    wire("Metal2", BIAS_WIDTH, pad, (pad[0], pad[1] + 2.0), (ll_o[0], pad[1] + 2.0))
    block.stack_at(ll_o[0], pad[1] + 2.0, "Metal2", "TopMetal2")

    unused = set(lna.instances) - set(drawn)
    if unused:
        raise LayoutError(f"lna instances not drawn: {', '.join(sorted(unused))}")
    return block, dict(bottom=bottom, top=top, right=right, height=height, band=band, strip=strip, vdd_x=vdd_x), drawn
