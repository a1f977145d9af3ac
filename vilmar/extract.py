"""Own extraction with the spirals put back."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from vilmar.netlist import Joined, NetlistError, read_subckt
from vilmar.spiral import LumpedModel, Spiral

MAGIC_TIMEOUT = 600
STYLES = {"tt": "ngspice()", "high": "ngspice(hrhc)", "low": "ngspice(lrlc)"}
SPIRAL_TEXT = re.compile(r"^inductor2", re.IGNORECASE)
LABEL = "vilmar_{name}_{port}"
SPIRAL_LAYERS = ("TopMetal2.drawing", "TopMetal1.drawing", "TopVia2.drawing")
CLEARED = ("IND.text", "TEXT.drawing", "PWell.block")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Magic's wiring resistors in an extresist netlist, named R0, R1, ...
WIRE = re.compile(r"R\d+", re.IGNORECASE)


class ExtractError(ValueError):
    """A layout or a tool run that the extraction cannot use."""


@dataclass
class Measured:
    """One spiral as read from its drawn metal, in um."""

    name: str
    w: float
    s: float
    d: float
    turns: int
    intact: bool
    ports: dict
    marker: kdb.Polygon


def _region(layout, cell, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _texts(layout, cell, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.position()))
        iterator.next()
    return found


def _least(pairs):
    distances = [pair.distance() for pair in pairs.each() if pair.distance() > 0]
    return min(distances) if distances else None


def read_layout(path):
    """The layout of a GDS file and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"layout {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractError(f"cannot read layout {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ExtractError(f"layout {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def measure(tech, layout, cell):
    """Every spiral of a cell, its geometry read the way the kit's LVS deck reads it."""
    markers = _region(layout, cell, tech, "IND.drawing")
    texts = _texts(layout, cell, tech, "TEXT.drawing")
    port_texts = _texts(layout, cell, tech, "IND.text")
    pins = _region(layout, cell, tech, "IND.pin")
    metal2 = _region(layout, cell, tech, "TopMetal2.drawing")
    metal1 = _region(layout, cell, tech, "TopMetal1.drawing")
    vias = _region(layout, cell, tech, "TopVia2.drawing")

    spirals = []
    marked = [polygon for polygon in markers.each()
              if any(SPIRAL_TEXT.match(string) and polygon.inside(point) for string, point in texts)]
    marked.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for number, marker in enumerate(marked, start=1):
        name = f"L{number}"
        inside = kdb.Region(marker)
        core = ((metal2 + metal1) & inside).merged()
        edges = inside.edges()
        ports = {}
        for label in ("LA", "LB"):
            points = [point for string, point in port_texts if string.upper() == label]
            shapes = [pin for pin in (pins & core).each() if kdb.Region(pin).interacting(edges).count()
                      and any(pin.bbox().enlarged(1, 1).contains(point) for point in points)]
            if len(shapes) != 1:
                raise ExtractError(f"spiral {name} at {marker.bbox().center().to_dtype(tech.dbu)} has "
                                   f"{len(shapes)} {label} ports on its marker edge, not one")
            ports[label] = shapes[0].bbox()

        metal2_core = (metal2 & inside).merged()
        turns = metal2_core.count()
        longest = max(edge.length() for edge in inside.edges().each())
        width = _least(metal2_core.width_check(longest, False, kdb.Metrics.Projection, None, 10))
        space = _least(metal2_core.space_check(longest, False, kdb.Metrics.Projection))
        if width is None or space is None or turns < 1:
            raise ExtractError(f"spiral {name} has no TopMetal2 turns to measure")
        extent = kdb.Region(core.bbox()).edges()
        touching = extent.interacting(kdb.Region([kdb.Polygon(box) for box in ports.values()]))
        across = extent.not_interacting(touching).length()
        diameter = max(across - 2 * (turns - 1) * space - 2 * turns * width, 0)

        intact = _traced(metal2 & inside, metal1 & inside, vias & inside, ports["LA"], ports["LB"])
        spirals.append(Measured(name, width * tech.dbu, space * tech.dbu, diameter * tech.dbu, turns,
                                intact, ports, marker))
    return spirals


def _traced(metal2, metal1, vias, start, stop):
    """Whether TopMetal2 and TopMetal1, joined by TopVia2, lead from one port box to the other."""
    pieces = [("TopMetal2", polygon) for polygon in metal2.merged().each()]
    pieces += [("TopMetal1", polygon) for polygon in metal1.merged().each()]
    regions = [kdb.Region(polygon) for _, polygon in pieces]
    links = {index: set() for index in range(len(pieces))}
    for via in vias.each():
        cut = kdb.Region(via)
        above = [i for i, (layer, _) in enumerate(pieces) if layer == "TopMetal2" and regions[i].interacting(cut).count()]
        below = [i for i, (layer, _) in enumerate(pieces) if layer == "TopMetal1" and regions[i].interacting(cut).count()]
        for i in above:
            for j in below:
                links[i].add(j)
                links[j].add(i)

    def at(box):
        target = kdb.Region(box)
        return {i for i, (layer, _) in enumerate(pieces) if layer == "TopMetal2" and regions[i].interacting(target).count()}

    reached = set(at(start))
    frontier = list(reached)
    while frontier:
        index = frontier.pop()
        for other in links[index] - reached:
            reached.add(other)
            frontier.append(other)
    return bool(reached & at(stop))


def strip(tech, layout, cell, spirals, path):
    """Write a flat copy of a cell without its spirals' metal, keeping labelled stubs at the ports."""
    copy = kdb.Layout()
    copy.assign(layout)
    top = copy.cell(cell.name)

    # keep only the top cell's own labels, because Magic joins every net that carries a child's port name (S, D, G)
    own = {index: [shape.text for shape in top.shapes(index).each(kdb.Shapes.STexts)] for index in copy.layer_indexes()}
    copy.flatten(top.cell_index(), -1, True)
    for index in copy.layer_indexes():
        shapes = top.shapes(index)
        for shape in list(shapes.each(kdb.Shapes.STexts)):
            shapes.erase(shape)
        for text in own.get(index, []):
            shapes.insert(text)
    markers = kdb.Region([spiral.marker for spiral in spirals])
    stubs = kdb.Region([kdb.Polygon(box) for spiral in spirals for box in spiral.ports.values()]) & markers

    for name in SPIRAL_LAYERS:
        index = copy.find_layer(*tech.layer(name))
        if index is None:
            continue
        region = kdb.Region(top.shapes(index))
        kept = region - markers
        if name == "TopMetal2.drawing":
            kept += region & stubs
        top.shapes(index).clear()
        top.shapes(index).insert(kept.merged())

    # texts and the well block inside markers confuse Magic, so drop them there
    for name in CLEARED:
        index = copy.find_layer(*tech.layer(name))
        if index is None:
            continue
        shapes = top.shapes(index)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        region = kdb.Region(shapes) - markers
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            if not markers.interacting(kdb.Region(kdb.Box(text.position(), text.position()).enlarged(1, 1))).count():
                shapes.insert(text)

    # label each stub so that its net can be found in Magic's netlist
    index = copy.layer(*tech.layer("TopMetal2.text"))
    for spiral in spirals:
        for port, box in spiral.ports.items():
            top.shapes(index).insert(kdb.Text(LABEL.format(name=spiral.name, port=port), kdb.Trans(box.center() - kdb.Point())))
    copy.write(str(path))
    return path


def run_magic(kit, gds, cell, folder, corner="tt", resistance=False):
    """Extract C, and R by extresist if asked, with Magic and the kit's tech file; return the netlist and .ext file."""
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on the PATH")
    if corner not in STYLES:
        raise ExtractError(f"unknown extraction corner {corner} (known: {', '.join(STYLES)})")
    rcfile = kit.file("libs.tech/magic/ihp-sg13g2.magicrc")
    folder = Path(folder)
    script = folder / "extract.tcl"
    script.write_text(
        "drc off\n"
        "crashbackups stop\n"
        f"gds read {Path(gds).resolve()}\n"
        f"load {cell}\n"
        "select top cell\n"
        f"extract style {STYLES[corner]}\n"
        + ("extract do resistance\n" if resistance else "")
        + "extract all\n"
        + ("extresist all\n" if resistance else "")
        + "ext2spice cthresh 0\n"
        "ext2spice rthresh 0\n"
        "ext2spice format ngspice\n"
        "ext2spice subcircuit top on\n"
        + ("ext2spice extresist on\n" if resistance else "")
        + f"ext2spice -o {cell}.magic.spice\n"
        "quit -noprompt\n"
    )
    environment = dict(os.environ, HOME=str(folder))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic did not finish {cell} within {MAGIC_TIMEOUT} s") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist, ext = folder / f"{cell}.magic.spice", folder / f"{cell}.ext"
    if done.returncode != 0 or not netlist.is_file() or not ext.is_file():
        raise ExtractError(f"Magic failed on {cell} (exit {done.returncode}); see {folder / 'magic.log'}")
    if resistance and not (folder / f"{cell}.res.ext").is_file():
        raise ExtractError(f"Magic wrote no resistance network {cell}.res.ext; see {folder / 'magic.log'}")
    return netlist, ext


def _equivalents(ext):
    """Classes of names that Magic's .ext file gives one node."""
    joined = Joined()
    for line in Path(ext).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("node", "port", "substrate") and len(words) > 1:
            joined.find(words[1].strip('"'))
        elif words[0] == "equiv" and len(words) == 3:
            joined.join(words[1].strip('"'), words[2].strip('"'))
    classes = {}
    for name in joined.names():
        classes.setdefault(joined.find(name), set()).add(name)
    return {name: members for members in classes.values() for name in members}


def _substrate(ext):
    for line in Path(ext).read_text().splitlines():
        words = line.split()
        if words and words[0] == "substrate" and len(words) > 1:
            return words[1].strip('"')
    raise ExtractError(f"{ext} names no substrate node")


def shunt_names(name):
    """The explicit shunt elements of spiral NAME at LA and at LB: oxide C, substrate R, substrate C."""
    return [(f"C{name}ox{port}", f"R{name}sub{port}", f"C{name}sub{port}") for port in "ab"]


def node_names(name):
    return [f"{name}_sub{port}" for port in "ab"]


def _value(value):
    return f"{value:.6g}"


def _number(text):
    """A SPICE number with an optional scale letter, as Magic writes it."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ExtractError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SI.get(match.group(2), 1.0)


def merge_fingers(body):
    """Join the single-finger MOS lines that share all four nets into one instance with their finger count."""
    groups = {}
    others = []
    for line in body:
        words = line.split()
        if len(words) < 6 or words[5] not in MOS_MODELS:
            others.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = _number(value)
        if not {"w", "l"} <= set(values):
            raise ExtractError(f"MOS line without w or l: {line!r}")
        if values.get("ng", 1) != 1:
            raise ExtractError(f"MOS line of more than one finger: {line!r}")
        key = (model, gate, bulk, values["l"], frozenset((drain, source)))
        group = groups.setdefault(key, dict(name=words[0], drain=drain, source=source, w=0.0, ng=0,
                                            ad=0.0, pd=0.0, **{"as": 0.0}, ps=0.0))
        swapped = drain != group["drain"]
        group["w"] += values["w"]
        group["ng"] += 1
        for own, other in (("ad", "as"), ("pd", "ps")):
            group[own] += values.get(other if swapped else own, 0.0)
            group[other] += values.get(own if swapped else other, 0.0)
    merged = []
    for (model, gate, bulk, length, _), group in groups.items():
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"w={group['w'] * 1e6:.6g}u l={length * 1e6:.6g}u ng={group['ng']} "
                      f"ad={group['ad'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u "
                      f"as={group['as'] * 1e12:.6g}p ps={group['ps'] * 1e6:.6g}u")
    return merged + others


def wires(body):
    """Magic's wiring resistors among the element lines, each checked for two ends and a value."""
    found = []
    for line in body:
        words = line.split()
        if not WIRE.fullmatch(words[0]):
            continue
        if len(words) < 4:
            raise ExtractError(f"wiring resistor without two ends and a value: {line!r}")
        _number(words[3])
        found.append(line)
    return found


def assemble(cell, ports, magic_netlist, ext, spirals, shunts, resistance=False, merge=True):
    """The own netlist: Magic's elements under the schematic's ports, and the spirals put back.

    With resistance the netlist must hold Magic's wiring resistors. Fingers are merged only where all four of their
    nets are one, which R extraction leaves rare, since each finger's terminals land on their own sub-nodes.
    """
    equivalents = _equivalents(ext)
    wanted = {name.upper() for name in ports}

    def canonical(name):
        members = equivalents.get(name, {name})
        for member in sorted(members):
            if member.upper() in wanted:
                return next(port for port in ports if port.upper() == member.upper())
        own = [member for member in sorted(members) if not member.startswith("vilmar_")]
        return own[0] if own else sorted(members)[0]

    joined = []
    for raw in Path(magic_netlist).read_text().splitlines():
        if not raw.strip() or raw.startswith("*"):
            continue
        if raw.startswith("+"):
            if not joined:
                raise ExtractError(f"{magic_netlist}: a continuation line opens the netlist")
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.strip())

    lines = []
    body = []
    found_subckt = False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            found_subckt = True
            continue
        if keyword == ".ends":
            continue
        if keyword.startswith(".") or len(words) < 3:
            raise ExtractError(f"{magic_netlist}: cannot read line {line!r}")
        renamed = [words[0]] + [word if "=" in word or word not in equivalents else canonical(word) for word in words[1:]]
        body.append(" ".join(renamed))
    if not found_subckt:
        raise ExtractError(f"{magic_netlist} has no .subckt line")
    # an R extraction without resistors is a failed one
    if resistance and not wires(body):
        raise ExtractError(f"{magic_netlist} holds no wiring resistor, so Magic extracted no R")

    substrate = canonical(_substrate(ext))
    lines.append(f".subckt {cell} {' '.join(ports)}")
    lines.extend(merge_fingers(body) if merge else body)
    for spiral in spirals:
        la = canonical(LABEL.format(name=spiral.name, port="LA"))
        lb = canonical(LABEL.format(name=spiral.name, port="LB"))
        cox, rsub, csub = shunts(spiral)
        lines.append(f"* {spiral.name}: w {spiral.w:g} um, s {spiral.s:g} um, d {spiral.d:g} um, "
                     f"{spiral.turns} turns, read from the drawn metal")
        if spiral.intact:
            lines.append(f"X{spiral.name} {la} {lb} {substrate} inductor w={spiral.w:g}e-6 s={spiral.s:g}e-6 "
                         f"d={spiral.d:g}e-6 nr_r={spiral.turns} shunt=0")
        else:
            lines.append(f"* {spiral.name}: LA and LB are not joined in the drawn metal, written as an open")
        for (oxide, resistor, capacitor), net, node in zip(shunt_names(spiral.name), (la, lb), node_names(spiral.name)):
            lines.append(f"{oxide} {net} {node} {_value(cox)}")
            lines.append(f"{resistor} {node} {substrate} {_value(rsub)}")
            lines.append(f"{capacitor} {node} {substrate} {_value(csub)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def model_shunts(spiral):
    """Each half's oxide C, substrate R and substrate C from the lumped model, in F and ohm."""
    # the shunt does not depend on the TopMetal2 sheet, so any corner's value serves
    model = LumpedModel(Spiral(spiral.w, spiral.s, spiral.d, spiral.turns), rsheet=0.011)
    return model.cox, model.rsub, model.csub


def extract(tech, cell, gds, schematic, output, folder, corner="tt", resistance=False, merge=True):
    """Write the own extracted netlist of a cell, with Magic's wiring R if asked; return its spirals as measured."""
    layout, top = read_layout(gds)
    if top.name != cell:
        raise ExtractError(f"layout {gds} holds cell {top.name}, not {cell}")
    try:
        ports = read_subckt(schematic, cell).ports
    except NetlistError as error:
        raise ExtractError(str(error)) from None
    spirals = measure(tech, layout, top)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    stripped = strip(tech, layout, top, spirals, folder / f"{cell}.stripped.gds")
    magic_netlist, ext = run_magic(tech.kit, stripped, cell, folder, corner, resistance)
    text = assemble(cell, ports, magic_netlist, ext, spirals, model_shunts, resistance, merge)
    parasitics = "Magic R and C" if resistance else "Magic C"
    fingers = "" if merge else ", fingers unmerged"
    header = (f"* {cell}: own extraction by vilmar extract, {parasitics} at the {corner} style "
              f"with the spirals put back{fingers}\n")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(header + text)
    return spirals
