"""LNA cells."""

import klayout.db as kdb

from vilmar.layout.cmim import Cmim
from vilmar.layout.primitives import Mos, Shapes, SubstrateRing, _box, _ceil, contact_row
from vilmar.layout.rppd import Rppd
from vilmar.layout.spiral import Spiral
from vilmar.layout.tech import LayoutError
from vilmar.netlist import read_subckt

# M1's ring as drawn, and the least ring that the guard-ring rule accepts (width in um)
RING_ROWS = 2
RING_LEAST_ROWS = 2
RING_LEAST_WIDTH = 0.64


def via1_array(tech, shapes, box):
    """Fill a box, already drawn on Metal1 and Metal2, with Via1 cuts inside their enclosures."""
    d = tech.to_dbu
    grid = d(tech.grid)
    via, space = d(tech.rule("V1_a")), d(tech.rule("V1_b"))
    margin = max(d(tech.rule("V1_c1")), d(tech.rule("Mn_c1")))
    xs = contact_row(box.left + margin, box.right - margin, via, space, grid)
    ys = contact_row(box.bottom + margin, box.top - margin, via, space, grid)
    if len(xs) > tech.rule("V1_b1_nr") and len(ys) > tech.rule("V1_b1_nr"):
        ys = contact_row(box.bottom + margin, box.top - margin, via, d(tech.rule("V1_b1")), grid)
    for x in xs:
        for y in ys:
            shapes.add("Via1", _box(x, y, x + via, y + via))
    return len(xs) * len(ys)


def mos_of(tech, device):
    """The MOS primitive of a netlist instance, its sizes in metres turned into um."""
    w, l = device.number("w") * 1e6, device.number("l") * 1e6
    fingers = device.number("ng")
    if fingers != int(fingers):
        raise LayoutError(f"{device.name} has ng = {fingers:g}, which is not a whole number of fingers")
    return Mos(tech, device.model, round(w, 6), round(l, 6), int(fingers))


def m1_cell(tech, netlist):
    """M1 in its substrate-tie ring, sized from the schematic netlist."""
    device = read_subckt(netlist, "lna_m1").instance("M1")
    return enclose_in_ring(tech, "lna_m1", mos_of(tech, device))


def enclose_in_ring(tech, name, mos, ring_rows=RING_ROWS):
    """Place a MOS in a closed substrate-tie ring and bring G, D and S out over it on Metal2."""
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    ringed(tech, layout, name, mos, ring_rows)
    return layout


def ringed(tech, layout, name, mos, ring_rows=RING_ROWS):
    """Draw a MOS in its ring as a new cell of a layout; return the cell and its ports by name.

    G, D and S are the Metal2 lead ends, VSS the Metal1 of the ring's right side, and RING the ring's outer box.
    """
    d = tech.to_dbu
    grid = d(tech.grid)
    shapes = mos.shapes
    m1_space = max(d(tech.rule("M1_b")), d(tech.rule("M1_e")))
    m2_space = max(d(tech.rule("Mn_b")), d(tech.rule("Mn_e")))
    pad = d(mos.bus)
    ring_width = SubstrateRing.width_for_rows(tech, ring_rows)

    # gate strap out to the left, past the source bus
    gate = mos.ports["G"][1]
    source = mos.ports["S"][1]
    drain = mos.ports["D"][1]
    gate_pad_right = min(source.left, 0) - m2_space
    gate_pad = _box(gate_pad_right - pad, gate.bottom, gate_pad_right, gate.bottom + pad)
    gate_pad = gate_pad.moved(0, gate.center().y - gate_pad.center().y)
    shapes.add("Metal1", _box(gate_pad.left, gate.bottom, gate.right, gate.top))
    shapes.add("Metal1", gate_pad)
    shapes.add("Metal2", gate_pad)
    via1_array(tech, shapes, gate_pad)

    # ring around every shape but Metal2
    inner = kdb.Box()
    clear = {
        "Activ": d(tech.rule("pSD_d") + tech.rule("pSD_c1")),
        "GatPoly": d(tech.rule("Gat_d")),
        "Metal1": m1_space,
        "Cont": d(tech.rule("Cnt_b")),
    }
    for layer, margin in clear.items():
        for box in shapes.on(layer):
            inner += box.enlarged(margin, margin)
    gate_clear = d(tech.rule("pSD_j") + tech.rule("pSD_c1"))
    channel = _box(0, 0, mos.shapes.on("Activ")[0].bbox().right, d(mos.finger))
    inner += channel.enlarged(0, gate_clear)
    inner = _box(inner.left // grid * grid, inner.bottom // grid * grid, _ceil(inner.right, grid), _ceil(inner.top, grid))
    ring = SubstrateRing(tech, inner, ring_width)
    outer = ring.outer

    # Metal2 leads out over the ring
    reach = d(ring_width) + m2_space
    gate_lead = _box(outer.left - reach - pad, gate_pad.bottom, gate_pad.right, gate_pad.top)
    shapes.add("Metal2", gate_lead)
    drain_left = max(drain.left, (drain.center().x - pad) // grid * grid)
    drain_pad = _box(drain_left, drain.bottom, min(drain.right, drain_left + 2 * pad), drain.top)
    shapes.add("Metal2", drain_pad)
    via1_array(tech, shapes, drain_pad)
    drain_lead = _box(drain_pad.left, drain_pad.bottom, drain_pad.right, outer.top + reach + pad)
    shapes.add("Metal2", drain_lead)
    source_lead = _box(source.left, outer.bottom - reach - pad, source.right, source.top)
    shapes.add("Metal2", source_lead)

    # port labels at the lead ends and on the ring
    shapes.label("Metal2", _box(gate_lead.left, gate_lead.bottom, gate_lead.left + pad, gate_lead.top), "G")
    shapes.label("Metal2", _box(drain_lead.left, drain_lead.top - pad, drain_lead.right, drain_lead.top), "D")
    shapes.label("Metal2", _box(source_lead.left, source_lead.bottom, source_lead.right, source_lead.bottom + pad), "S")
    middle = outer.center().y // grid * grid
    shapes.label("Metal1", _box(inner.right, middle - pad // 2, outer.right, middle + pad // 2), "VSS")

    cell = layout.create_cell(name)
    shapes.insert(cell, tech)
    ring.insert(cell)
    ports = {
        "G": ("Metal2", _box(gate_lead.left, gate_lead.bottom, gate_lead.left + pad, gate_lead.top)),
        "D": ("Metal2", _box(drain_lead.left, drain_lead.top - pad, drain_lead.right, drain_lead.top)),
        "S": ("Metal2", _box(source_lead.left, source_lead.bottom, source_lead.right, source_lead.bottom + pad)),
        "VSS": ("Metal1", _box(inner.right, middle - pad // 2, outer.right, middle + pad // 2)),
        "RING": ("Metal1", outer),
    }
    return cell, ports


# input stage floorplan, in um
RFB_SEGMENTS = 1
RB_SEGMENTS = 3
WIRE_WIDTH = 1.0
CFB_GAP = 3.0
RESISTOR_GAP = 2.0
RB_SHIFT = 6.0
STRAP_GAP = 3.0
STRAP_WIDTH = 2.0
PORT_REACH = 2.0
PORT_SPACE = 2.0


def _placed(layout, top, name, primitive, trans):
    """Draw a primitive as a child cell, place it with a transformation, and return its ports so moved."""
    cell = layout.create_cell(name)
    primitive.insert(cell)
    top.insert(kdb.CellInstArray(cell.cell_index(), trans))
    return {port: (layer, box.transformed(trans)) for port, (layer, box) in primitive.ports.items()}


class Wires:
    """Manhattan wires and Via1 pads of the top cell, as boxes of one width."""

    def __init__(self, tech, shapes, width):
        self.tech, self.shapes, self.width = tech, shapes, width

    def path(self, layer, *points):
        half = self.width // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"wire from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
            self.shapes.add(layer, _box(x0, y0, x1, y1).enlarged(half, half))

    def pad(self, box):
        """Join Metal1 and Metal2 over a box with a Via1 array."""
        self.shapes.add("Metal1", box)
        self.shapes.add("Metal2", box)
        if via1_array(self.tech, self.shapes, box) == 0:
            raise LayoutError(f"no Via1 fits the pad {box}")


def _centre(box):
    return box.center().x, box.center().y


def _size(device, key):
    return round(device.number(key) * 1e6, 6)


def stage1_cell(tech, netlist):
    """The input stage: M1 in its ring, Rfb and Cfb from X to G, Rb from the mirror to G, and Mref."""
    stage = read_subckt(netlist, "lna_stage1")
    m1 = read_subckt(netlist, "lna_m1").instance("M1")
    for name, model in (("Rfb", "rppd"), ("Rb", "rppd"), ("Cfb", "cap_cmim"), ("x1", "lna_m1")):
        if stage.instance(name).model != model:
            raise LayoutError(f"{name} in lna_stage1 is a {stage.instance(name).model}, not a {model}")
    d = tech.to_dbu
    grid = d(tech.grid)

    def um(value):
        return _ceil(d(value), grid)

    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell("lna_stage1")
    shapes = Shapes()
    width = d(WIRE_WIDTH)
    wires = Wires(tech, shapes, width)

    # M1 in its ring at the origin
    m1_cell, m1_ports = ringed(tech, layout, "lna_m1", mos_of(tech, m1))
    top.insert(kdb.CellInstArray(m1_cell.cell_index(), kdb.Trans()))
    gate, drain = m1_ports["G"][1], m1_ports["D"][1]
    ring = m1_ports["RING"][1]

    # Cfb above M1, its top plate straight above the drain lead
    cfb_device = stage.instance("Cfb")
    cfb = Cmim(tech, _size(cfb_device, "w"), _size(cfb_device, "l"))
    plus, minus = cfb.ports["PLUS"][1], cfb.ports["MINUS"][1]
    plate_low = drain.top + um(CFB_GAP)
    offset = kdb.Vector(drain.center().x - plus.center().x, plate_low - cfb.shapes.bbox().bottom)
    offset = kdb.Vector(offset.x // grid * grid, offset.y // grid * grid)
    cfb_ports = _placed(layout, top, "lna_cfb", cfb, kdb.Trans(offset))
    plus, minus = cfb_ports["PLUS"][1], cfb_ports["MINUS"][1]
    wires.path("Metal2", (plus.center().x, drain.center().y), (plus.center().x, plus.center().y))

    # Rfb below the bottom plate's port, from fb down to the gate node
    rfb_device = stage.instance("Rfb")
    rfb = Rppd(tech, _size(rfb_device, "w"), _size(rfb_device, "l"), RFB_SEGMENTS)
    high = rfb.ports["M"][1]
    offset = kdb.Vector(minus.center().x - high.center().x, minus.bottom - um(RESISTOR_GAP) - high.top)
    offset = kdb.Vector(offset.x // grid * grid, offset.y // grid * grid)
    rfb_ports = _placed(layout, top, "lna_rfb", rfb, kdb.Trans(offset))
    to_gate, to_fb = rfb_ports["P"][1], rfb_ports["M"][1]
    wires.pad(to_gate)
    wires.pad(to_fb)
    wires.path("Metal2", _centre(to_fb), (to_fb.center().x, minus.center().y))

    # gate node: down from Rfb to the level of M1's gate lead, then across to it
    node_x = to_gate.center().x
    node_y = gate.center().y
    wires.path("Metal2", _centre(to_gate), (node_x, node_y), (gate.right, node_y))

    # Rb below the gate node, its upper head on the gate node
    rb_device = stage.instance("Rb")
    rb = Rppd(tech, _size(rb_device, "w"), _size(rb_device, "l"), RB_SEGMENTS)
    high = rb.ports["M"][1]
    offset = kdb.Vector(node_x + um(RB_SHIFT) - high.center().x, node_y - width // 2 - um(RESISTOR_GAP) - high.top)
    offset = kdb.Vector(offset.x // grid * grid, offset.y // grid * grid)
    rb_ports = _placed(layout, top, "lna_rb", rb, kdb.Trans(offset))
    to_mirror, to_node = rb_ports["P"][1], rb_ports["M"][1]
    wires.pad(to_mirror)
    wires.pad(to_node)
    wires.path("Metal2", _centre(to_node), (to_node.center().x, node_y))

    # Mref in its own ring below Rb, diode-connected
    mref_device = stage.instance("Mref")
    mref_cell, mref_local = ringed(tech, layout, "lna_mref", mos_of(tech, mref_device))
    mref_drain = mref_local["D"][1]
    offset = kdb.Vector(to_mirror.center().x - mref_drain.center().x,
                        to_mirror.bottom - um(RESISTOR_GAP) - mref_drain.top)
    offset = kdb.Vector(offset.x // grid * grid, offset.y // grid * grid)
    trans = kdb.Trans(offset)
    top.insert(kdb.CellInstArray(mref_cell.cell_index(), trans))
    mref = {name: (layer, box.transformed(trans)) for name, (layer, box) in mref_local.items()}
    mref_gate, mref_drain, mref_source = (mref[name][1] for name in ("G", "D", "S"))
    mref_ring = mref["RING"][1]
    wires.path("Metal2", _centre(mref_drain), (mref_drain.center().x, to_mirror.center().y))
    bias_x = mref_gate.center().x
    wires.path("Metal2", _centre(mref_drain), (bias_x, mref_drain.center().y), _centre(mref_gate))

    # tie Mref's source to its ring where the lead crosses the ring
    ring_width = d(SubstrateRing.width_for_rows(tech, RING_ROWS))
    tie = _box(mref_source.left, mref_ring.bottom, mref_source.right, mref_ring.bottom + ring_width)
    shapes.add("Metal2", _box(mref_source.left, mref_source.bottom, mref_source.right, tie.top))
    via1_array(tech, shapes, tie)

    # join the two rings on Metal1 below the resistors
    strap_y = min(mref_ring.bottom, ring.bottom) - um(STRAP_GAP)
    strap = d(STRAP_WIDTH) // 2
    shapes.add("Metal1", _box(mref_ring.left, strap_y - strap, ring.right, strap_y + strap))
    for side in (mref_ring, ring):
        shapes.add("Metal1", _box(side.left, strap_y, side.left + ring_width, side.bottom + ring_width))

    # G and IBIAS leave side by side on the left edge
    edge = min(shapes.bbox().left, top.bbox().left) - um(PORT_REACH)
    bias_y = node_y - width - um(PORT_SPACE)
    wires.path("Metal2", (node_x, node_y), (edge + width // 2, node_y))
    wires.path("Metal2", (bias_x, mref_drain.center().y), (bias_x, bias_y), (edge + width // 2, bias_y))
    shapes.label("Metal2", _box(edge, node_y - width // 2, edge + width, node_y + width // 2), "G")
    shapes.label("Metal2", _box(edge, bias_y - width // 2, edge + width, bias_y + width // 2), "IBIAS")
    shapes.label("Metal2", _box(plus.left, plus.top - width, plus.right, plus.top), "X")
    shapes.label("Metal2", m1_ports["S"][1], "S")
    shapes.label("Metal1", _box(ring.right - ring_width, strap_y - strap, ring.right, strap_y + strap), "VSS")
    shapes.insert(top, tech)
    return layout


TIE_GAP = 10.0
TIE_SIZE = 2.0


def spiral_of(tech, device):
    """The spiral primitive of an inductor instance, its sizes in metres turned into um."""
    if device.model != "inductor":
        raise LayoutError(f"{device.name} is a {device.model}, not an inductor")
    turns = device.number("nr_r")
    if turns != int(turns):
        raise LayoutError(f"{device.name} has nr_r = {turns:g}, which is not a whole number of turns")
    w, s, d = (round(device.number(key) * 1e6, 6) for key in ("w", "s", "d"))
    return Spiral(tech, w, s, d, int(turns))


def spiral_cell(tech, netlist, name):
    """A lone spiral with its leads labelled A and B and a substrate tie labelled VSS."""
    spiral = spiral_of(tech, read_subckt(netlist, name).instance("L1"))
    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(name)
    shapes = Shapes()
    spiral.insert(top)

    # leads on TopMetal2 below the marker
    for port, label in (("LA", "A"), ("LB", "B")):
        shapes.label("TopMetal2", spiral.ports[port][1], label)

    # substrate tie left of the leads, outside the marker
    d = tech.to_dbu
    lead = spiral.ports["LA"][1]
    size = d(TIE_SIZE)
    right = spiral.marker.bbox().left - d(TIE_GAP)
    inner = _box(right - size, lead.bottom, right, lead.bottom + size)
    tie = SubstrateRing(tech, inner)
    tie.insert(top)
    outer = tie.outer
    shapes.label("Metal1", _box(outer.left, outer.bottom, inner.left, outer.top), "VSS")
    shapes.insert(top, tech)
    return layout


def lna_cell(tech, netlist):
    """The whole LNA, drawn by vilmar.layout.block."""
    from vilmar.layout.block import lna_cell as whole

    return whole(tech, netlist)[0].finish()


CELLS = {
    "lna": lna_cell,
    "lna_m1": m1_cell,
    "lna_stage1": stage1_cell,
    "lna_spiral2": lambda tech, netlist: spiral_cell(tech, netlist, "lna_spiral2"),
    "lna_spiral3": lambda tech, netlist: spiral_cell(tech, netlist, "lna_spiral3"),
}
