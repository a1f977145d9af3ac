"""LNA cells."""

import klayout.db as kdb

from vilmar.layout.primitives import Mos, SubstrateRing, _box, _ceil, contact_row
from vilmar.layout.tech import LayoutError
from vilmar.netlist import read_subckt

RING_ROWS = 2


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


def m1_cell(tech, netlist):
    """M1 in its substrate-tie ring, sized from the schematic netlist."""
    subckt = read_subckt(netlist, "lna_m1")
    device = subckt.instance("M1")
    w, l = device.number("w") * 1e6, device.number("l") * 1e6
    fingers = device.number("ng")
    if fingers != int(fingers):
        raise LayoutError(f"M1 has ng = {fingers:g}, which is not a whole number of fingers")
    mos = Mos(tech, device.model, round(w, 6), round(l, 6), int(fingers))
    return enclose_in_ring(tech, "lna_m1", mos)


def enclose_in_ring(tech, name, mos, ring_rows=RING_ROWS):
    """Place a MOS in a closed substrate-tie ring and bring G, D and S out over it on Metal2."""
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

    layout = kdb.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell(name)
    shapes.insert(top, tech)
    ring.insert(top)
    return layout


CELLS = {"lna_m1": m1_cell}
